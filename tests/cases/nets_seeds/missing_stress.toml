trees_per_cell = 10
acceptance = 5
short = 6
