.lib no_endl
.lib "no_endl.lib.spice" alpha
.endl no_endl
.lib loose_ends
.include "loose_ends.spice"
.endl loose_ends
.lib mixed
.include "mixed.spice"
.endl mixed
.lib missing_file
.include "absent.spice"
.endl missing_file
