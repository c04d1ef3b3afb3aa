[[acceptance]]
draw = 1
seed = 5
trees = 10

[[short]]
draw = 1
seed = 6

[[stress]]
draw = 1
seed = 7
trees = 1

[[long]]
draw = 2
seed = 8
trees = 2

[[long]]
draw = 3
seed = 9
trees = 2
