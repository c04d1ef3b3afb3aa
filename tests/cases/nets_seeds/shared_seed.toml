trees_per_cell = 10
acceptance = 5
short = 5
stress = 7
