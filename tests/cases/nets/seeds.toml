# Seeds of the nets that gipicap nets grows. The acceptance seed serves the acceptance set
# and nothing else; tree k of the c-th cell draws acceptance + 1000 c + k.
trees_per_cell = 10
acceptance = 310517
short = 52001
stress = 77003
