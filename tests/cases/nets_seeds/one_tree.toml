trees_per_cell = 1
acceptance = 5
short = 6
stress = 7
