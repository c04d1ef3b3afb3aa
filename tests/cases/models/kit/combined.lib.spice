* Stand-in combined library with two sections, in the layout of the kit's own
.lib alpha
.param switch_a=1
.include "parameters/alpha.spice"
.include "models/global.spice"
.include "models/fets.spice"
.include "models/diodes.spice"
.include "corners/alpha.spice"
.endl alpha

.lib beta
.param switch_a=0
.include "parameters/beta.spice"
.include "models/global.spice"
.include "models/fets.spice"
.endl beta
