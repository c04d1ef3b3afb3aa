# Integrated clock gate: a latch, open while CLK is low, holds GATE, and GCLK is CLK AND
# the latch. There is no timing path from GATE to GCLK, so the output arc is CLK->GCLK
# with GATE captured high, and GATE is constrained against the rising edge of CLK.
name = "sky130_fd_sc_hd__dlclkp_4"
clock_gating_integrated_cell = "latch_posedge"

# one stimulus window is base + per_pf * load + twice the input ramp
[window]
base_ns = 1.5
per_pf_ns = 7.0
step_ps = 100.0

[[pin]]
name = "CLK"
direction = "input"
clock = true
clock_gate = "clock"
node = "clk"

[[pin]]
name = "GATE"
direction = "input"
clock_gate = "enable"
node = "gate"

[[pin]]
name = "GCLK"
direction = "output"
state_function = "(CLK*M0)"
clock_gate = "out"
node = "gclk"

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

[statetable]
inputs = "CLK GATE"
internal = "M0"
table = "L L : - : L,L H : - : H,H - : - : N"

# GATE is high when CLK rises. Its side level is the one it takes while CLK is high, since a
# low GATE enters the latch as CLK falls and races the GCLK fall; the slower state is kept.
[[arc]]
pin = "GCLK"
related_pin = "CLK"
timing_type = "combinational"
timing_sense = "positive_unate"
deck = "clock_gate"
tables = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
side_states = [{ GATE = 1 }, { GATE = 0 }]
