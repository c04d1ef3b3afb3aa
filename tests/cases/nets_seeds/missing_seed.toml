[[acceptance]]
draw = 1
seed = 5
trees = 10

[[short]]
draw = 1
seed = 6

[[stress]]
draw = 1
trees = 1
