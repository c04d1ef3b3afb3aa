Cases from the second review of the plan
=========================================

The cases below were raised against the plan by reading it. Each was checked with the
shortest run or calculation that shows it, at tt with the kit's plain netlists, and each
figure names the committed study under ``tests/cases/`` that makes it again. Each rule stands
in the design notes. The sink waveforms, the receivers' pin capacitance and the net slews are
built to their rules; the constraints and the planted faults are not, and their cases stand on
``signoff/pending``.

Only the cases that held for the plan are entered here.

1. Setup and hold search accepts the first sight of capture
-----------------------------------------------------------

Holds in part. The capture boundary of dfrtp_1 setup (D rising, slews 0.0531329 ns, load
0.0035228 pF) is at 33.98 ps, where CLK->Q is pushed out from its settled 207.5 ps to
anywhere from 317.8 ps after 8 bisection steps to 811.8 ps after 24. On dlclkp_4 the GATE
limits show the same push-out, up to 6.9 times the settled CLK->GCLK. The runt pulse on GCLK
was not seen at any of 132 GATE falls from 300 ps before to 80 ps after CLK, at a CLK slew of
0.0531329 ns or of 1.5 ns. GCLK either gave a full pulse or stayed below 11 mV, so that part
of the case does not hold. Study: ``tests/cases/constraint_pushout/run``.

Rule: a constraint point passes only within 10 % push-out of the settled clock-to-output
delay and with the output correct to the end of the clock phase (41.04 ps setup in the same
case).

Pending row: ``spec:review:constraint_pushout``.

2. The two-pole sink model is unstable for mid-line sinks
---------------------------------------------------------

Holds. For R_d = 1 kOhm and three 20 fF nodes joined by 500 Ohm, the middle sink's moments are
1, -4, 15.75 and -62.125 (unit 20 ps), and the matched model (1 - 0.5 s)/(1 + 3.5 s - 1.75 s^2)
has a pole at +2.254. It crosses 50 % at 25.67 ps and then diverges. The tree's own response
and ngspice both give 55.59 ps. With equal nodes, the middle sink is unstable for segments
from 0.193 to 1.0 times R_d. Study: ``tests/cases/sink_two_pole/run``.

Rule: sink waveforms come from the state equations of the whole tree by eigen-decomposition.

Built: the test "response: the middle-sink tree ..." in ``tests/unit/test_response.cpp``
crosses 50 % at 55.6 ps after a step, within 0.5 ps of ngspice.

3. No block owns the receivers' pin capacitance
-----------------------------------------------

Holds. OpenSTA 3.1.0, given a made-up library with 2.5 fF input pins, two receivers and 10 fF
of SPEF wire capacitance, reports 15 fF for the net, and its ``report_dcalc`` drives a pi
model of 15 fF in all (effective capacitance 14.94 fF rising). With the pins written into the
SPEF as well, it reports 20 fF, counting them twice. Study: ``tests/cases/receiver_pins/run``.
The plan had no step that adds pin capacitance before reduction, which was checked by reading.

Rule: SPEF holds wire capacitance only, and measured pin capacitance is added at each sink
before reduction.

Built: the pi model adds each receiver's rise or fall capacitance at its sink, and
``gipicap verify`` runs the short net of the clock gate driving eight dfrtp_1 clock pins with
the receivers' own transistor netlists (``make verify-report``). There the delays and slews
stay within 1.9 %, but the Ceff is 18.1 % above the lumped load of equal delay, because part
of each pin's charge flows after its 50 % crossing (``tests/cases/receiver_charge/run``). The
clock gate is left out of what verify claims, with that error.

4. Driver-pin and sink slews are never checked
----------------------------------------------

Holds. For an exponential edge the arithmetic holds exactly: the ramp fitted to a straight-line
20 % point is 1.661 tau long and reports a slew of 1.610 tau, 16.1 % above the table's
1.386 tau. A real dfrtp_1 Q edge into 65.9 fF at tt is not exponential: 0.436 of the rising
20/80 span and 0.468 of the falling one lie before 50 %. With the straight-line point, the
reported slew of the rising edge on that capacitive net is 0.5 % low to 15.5 % high as R_d C
goes from 100 to 500 ps. Study: ``tests/cases/driver_slew/run``. The plan gated no slew.

Rule: verify measures and bounds the driver-pin and sink slews, and the driver is fitted to
the table's real crossings.

The same study shows that fitting the real 20 % and 50 % crossings does not settle the slew
by itself: the rising edge's fitted slew is still 15.8 % low to 9.0 % high over that range
of R_d C, and the falling edge has no fit above about 284 ps. The design notes carry the
consequence for the Ceff stage.

Built: the driver is fitted at the table's 20 % and 50 % crossings, verify bounds the
driver-pin and every sink slew on every acceptance tree, and the driver-pin slew is read from
the tables one part of the edge at a time. The worst slew of the six cells is 2.3 % off
(``make verify-report``).

5. A planted fault can count as caught where the correct program also fails
---------------------------------------------------------------------------

Holds for the plan as first written, which chose a fault's net by running the patched copy
only and allowed stress nets. No simulation was needed.

Rule: a fault is caught only where the unpatched program passes the same verify on the same
net and corner. signoff's faults check runs each fault's command on a clean copy as well.

Pending row: ``spec:review:fault_control``.
