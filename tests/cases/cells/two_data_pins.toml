name = "test_dfrtp"

[window]
base_ns = 1.0
per_pf_ns = 20.0
step_ps = 50.0

[[pin]]
name = "CLK"
direction = "input"
clock = true
node = "clk"

[[pin]]
name = "D"
direction = "input"
node = "d"

[[pin]]
name = "RESET_B"
direction = "input"
node = "rn"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"
node = "q"

[[pg_pin]]
name = "VGND"
pg_type = "primary_ground"
node = "vgnd"

[[pg_pin]]
name = "VPWR"
pg_type = "primary_power"
node = "vpwr"

[ff]
state = "IQ"
state_inverted = "IQ_N"
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"

[[arc]]
pin = "Q"
related_pin = "RESET_B"
timing_type = "clear"
timing_sense = "positive_unate"
deck = "flop_clear"
tables = ["cell_fall", "fall_transition"]
side_states = [{ CLK = "data", D = "data" }]
