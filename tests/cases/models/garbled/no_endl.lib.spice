.lib alpha
.param switch_a=1
