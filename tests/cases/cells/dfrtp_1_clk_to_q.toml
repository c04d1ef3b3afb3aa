# sky130_fd_sc_hd__dfrtp_1 with its CLK->Q arc only, for engine tests
name = "sky130_fd_sc_hd__dfrtp_1"

[window]
base_ns = 1.5
per_pf_ns = 25.0
step_ps = 100.0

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

[ff]
state = "IQ"
state_inverted = "IQ_N"
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"

[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
deck = "flop_clk_to_q"
tables = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
