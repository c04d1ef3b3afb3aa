* corner container: its own statements and two includes
.param nokit_corner = 2
.include "../models/special.spice"
.include "../parameters/special.spice"
