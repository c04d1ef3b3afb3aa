[[acceptance]]
draw = 1
seed = 5
trees = 1

[[short]]
draw = 1
seed = 6

[[stress]]
draw = 1
seed = 7
trees = 1
