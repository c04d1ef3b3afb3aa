# Seeds of the nets that gipicap nets grows, one table a part of a set. The acceptance seed
# serves the acceptance set and nothing else.
#
# Draw 1 fixes a tree's load, sink count and receivers by its cell and number, and tree k of the
# c-th cell grows from seed + 1000 c + k, so a new seed moves only the geometry. The committed
# acceptance and short sets and the first stress tree of each cell keep it, so that they stay
# byte for byte as committed. Draw 2 draws every free choice of a tree (the driving output, the
# sink count, the receivers, the load within the cell's range and the geometry; on a long run
# the taps and stubs, with the length sized to the limits) from the seed, the cell's place and
# the tree's number, so a new seed gives a new set.
#
# Draw 3 serves the long set only and takes no trees. It gives each output that the set's
# earlier parts left without a met1 or a met2 run one run in met1 and then one in met2,
# output by output in the order of the cell file, numbered after the cell's earlier runs.
# Draw 2 draws the driving output, so its runs can miss an output of a cell with two; draw 3
# draws the rest of each run from its seed as draw 2 does, and sizes it the same way.

[[acceptance]]
draw = 1
seed = 310517
trees = 10

[[short]]
draw = 1
seed = 52001

[[stress]]
draw = 1
seed = 77003
trees = 1

[[stress]]
draw = 2
seed = 77019
trees = 9

# tree 0 of each cell in met1, tree 1 in met2
[[long]]
draw = 2
seed = 640271
trees = 2

# one met1 and one met2 run on each output still without both; dfxbp_2 Q here
[[long]]
draw = 3
seed = 640283
