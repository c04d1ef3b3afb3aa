# Kind, kit and limits of signoff/gipicap.limits.toml, at the typical process and 100 C.

kind = "models"
kit = "sky130hd"

[limits]
arc_error_pct = 5
arc_error_ps = 2
reference_plain_pct = 25
reference_extracted_pct = 10

[[corner]]
name = "tt_100C_1v80"
process = "tt"
vdd = 1.8
temp = 100
