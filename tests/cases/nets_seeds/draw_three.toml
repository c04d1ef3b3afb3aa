[[acceptance]]
draw = 1
seed = 5
trees = 10

[[short]]
draw = 1
seed = 6

[[stress]]
draw = 3
seed = 7
trees = 1
