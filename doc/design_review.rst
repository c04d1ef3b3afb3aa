Cases from the second review of the plan
=========================================

The cases below were raised against the plan by reading it. Each was checked with the
shortest run or calculation that shows it, at tt with the kit's plain netlists. None of the
parts concerned is built yet, so each rule now stands in ``docs/design.md`` and each case on
``signoff/pending``.

Only the cases that held for the plan are entered here.

1. Setup and hold search accepts the first sight of capture
-----------------------------------------------------------

Holds in part. The capture boundary of dfrtp_1 setup (D rising, slews 0.0531329 ns, load
0.0035228 pF) is at 33.99 ps, where CLK->Q is pushed out from 207.6 ps to between 319 ps and
1221 ps, depending only on how far the bisection runs. On dlclkp_4 the GATE limit shows the
same push-out. The runt pulse on GCLK was not seen at any of 132 GATE times from 300 ps
before to 80 ps after CLK, nor at a CLK slew of 1.5 ns. The latch did not flip in any of
them, so that part of the case does not hold.

Rule: a constraint point passes only within 10 % push-out of the settled clock-to-output
delay and with the output correct to the end of the clock phase.

Pending row: ``spec:review:constraint_pushout``.

2. The two-pole sink model is unstable for mid-line sinks
---------------------------------------------------------

Holds. For R_d = 1 kOhm and three 20 fF nodes joined by 500 Ohm, the middle sink's moments are
1, -4, 15.75 and -62.125 (unit 20 ps), and the matched model (1 - 0.5 s)/(1 + 3.5 s - 1.75 s^2)
has a pole at +2.254. It crosses 50 % at 25.7 ps and then diverges. ngspice gives 55.59 ps.
With equal nodes, the middle sink is unstable for segments from 0.193 to 1.0 times R_d.

Rule: sink waveforms come from the state equations of the whole tree by eigen-decomposition.

Pending row: ``spec:review:sink_eigen``.

3. No block owns the receivers' pin capacitance
-----------------------------------------------

Holds. OpenSTA 3.1.0, given a made-up library with 2.5 fF input pins, two receivers and 10 fF
of SPEF wire capacitance, reports 15 fF in total and uses 15 fF in ``report_dcalc``. The plan
has no step that adds pin capacitance before reduction, which was checked by reading.

Rule: SPEF holds wire capacitance only, and measured pin capacitance is added at each sink
before reduction.

Pending row: ``spec:review:receiver_pins``.

4. Driver-pin and sink slews are never checked
----------------------------------------------

Holds in part. For an exponential edge the arithmetic holds exactly: the fitted ramp is
1.661 tau and the reported slew 1.610 tau, 16.1 % above the table's 1.386 tau. A real
dfrtp_1 Q edge on 65.9 fF at tt is not exponential (0.436 of the rising 20/80 span lies
before 50 %), so the error on a capacitive net runs from -0.5 % to +15.6 % as R_d C goes from
100 to 500 ps. The plan gates no slew.

Rule: verify measures and bounds the driver-pin and sink slews, and the driver fit also
matches the table's 80 % crossing.

Pending row: ``spec:review:net_slews``.

5. A planted fault can count as caught where the correct program also fails
---------------------------------------------------------------------------

Holds for the plan as written, which chooses a fault's net by running the patched copy only
and allows stress nets. No simulation was needed.

Rule: a fault is caught only where the unpatched program passes the same verify on the same
net and corner in the same CI run.

Pending row: ``spec:review:fault_control``.
