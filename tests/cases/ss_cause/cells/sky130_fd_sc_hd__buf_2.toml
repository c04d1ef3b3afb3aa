# Buffer, two stages.
name = "sky130_fd_sc_hd__buf_2"

# one stimulus window is base + per_pf * load + twice the input ramp
[window]
base_ns = 1.5
per_pf_ns = 25.0
step_ps = 100.0

[[pin]]
name = "A"
direction = "input"
node = "a"

[[pin]]
name = "X"
direction = "output"
function = "A"
node = "out"

[[pg_pin]]
name = "VGND"
pg_type = "primary_ground"
node = "vgnd"

[[pg_pin]]
name = "VNB"
pg_type = "pwell"
node = "vgnd"

[[pg_pin]]
name = "VPB"
pg_type = "nwell"
node = "vpwr"

[[pg_pin]]
name = "VPWR"
pg_type = "primary_power"
node = "vpwr"

[[arc]]
pin = "X"
related_pin = "A"
timing_type = "combinational"
timing_sense = "positive_unate"
deck = "buffering"
tables = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
