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
clock gate's Ceff on the short net is left out of what verify claims and stands on the pending
list with that error, while its delays and slews there are claimed.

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

Cases from the review of the third turn's work orders
======================================================

These cases come from the "Review of the third turn's work orders" in "Design review of the
first plan", which ran the shortest case for each with Yosys, OpenSTA, Icarus or ngspice. They
were not run again here, and no committed study makes their figures, so they are given below
without figures. None of their parts is built yet, so each names the test or run that will
cover it and the pending row that stands for it until then.

U1. No fault command could both pass on a clean copy and see the patch
-----------------------------------------------------------------------

signoff runs the clean copy's command without its ``build`` step, so a binary under
``build/fault/`` is missing there, the copy's ``build/cmake/gipicap`` is the unpatched binary,
and ``make`` refuses the copied CMake cache.

Rule: each fault's ``build`` compiles the copy's sources in a fresh folder and copies
``gipicap`` over the copy's ``build/cmake/gipicap``, and the command calls that binary directly.

Will be covered by: signoff's faults check on each ``[[fault]]`` of ``signoff/gipicap.toml``,
which runs the command on a clean copy and on the patched one.

Not built. Pending rows: ``spec:fault:swapped_pi``, ``spec:fault:far_end_ceff``,
``spec:fault:lambda_sign`` and ``spec:review:fault_control``.

U2. The lambda-sign fault was never exercised, and a refit with it fails on every pull-up
------------------------------------------------------------------------------------------

Verify reads r_DS from the committed ``.devices`` file, so a patched fit alone changes nothing
that verify sees. With lambda flipped, 1 - lambda v goes negative inside the fit window of
every ``pfet_01v8_hvt``, whose lambda is large, while the dfrtp_1 pull-down refits to a much
lower r_DS.

Rule: the fault's command refits its cell's pull-down group into the copy's library before
verify, on a net timed on its falling edge, and the refusal on the pull-ups is written down.

Will be covered by: the ``[[fault]]`` entry of ``tests/faults/lambda_sign.patch`` in signoff's
faults check, on its own net.

Not built. Pending row: ``spec:fault:lambda_sign``.

U3. OpenSTA reports no path to a flop's D pin
---------------------------------------------

The written library has no setup or hold, so ``report_checks -to`` a flop's D pin finds no
path and the whole-path comparison has no figure.

Rule: constraints are built before whole paths, arrivals are read per endpoint and edge, the
latch path is launched through GATE_N->Q on the falling clock, and the latch's D->Q arc is
named as not covered by whole paths.

Will be covered by: the constraint arcs in the written library, checked by signoff, and the
paths report of ``gipicap paths`` with ``report_checks -rise_to`` and ``-fall_to`` per
endpoint.

Not built. Pending rows: the ``spec:constraint:`` rows and ``spec:design:paths``.

U4. The Icarus check failed three ways
--------------------------------------

Only dfrtp_1 has a clear, so a ring released before the first GCLK edge keeps X for ever;
without ``-ginterconnect`` Icarus 13 drops every INTERCONNECT; and a 1 ps time precision
rounds each annotated delay of a path.

Rule: the reset is held through three GCLK edges with the enable high, Icarus runs with
``-gspecify -ginterconnect``, and the models use a 1 fs precision.

Will be covered by: the Icarus bench of the small design with our Verilog models and SDF,
whose endpoint change must equal the SDF sum of its path within 1 ps.

Not built. Pending rows: ``spec:view:verilog_specify``, ``spec:view:sdf`` and
``spec:design:paths``.

U5. The datasheet's Ceff plot set unlike loads on one axis
----------------------------------------------------------

The acceptance trees of one cell span a wide range of total capacitance, so beside a curve of
Ceff against line resistance at one total capacitance their points sit far above and below
it, though verify puts each within its bound.

Rule: the curve on uniform lines of one total capacitance stands alone, and a second plot sets
our Ceff on each acceptance tree against the equal-delay load that verify measured, with the
line of equality and its 5 % band.

Will be covered by: the two plots of each datasheet written by ``gipicap datasheet``.

Not built. Pending row: ``spec:view:datasheet``.

Cases from the fourth review
============================

These findings come from the "Fourth review" in "Design review of the first plan", a reading of
the repairs, the trimmed model include and the nets, with a run of new seeds. The figures below
are those of the committed verify report and the performance report, which name the runs that
make them again.

W1. Accuracy misses stood on the list of unmet figures while CI stayed green
-----------------------------------------------------------------------------

The verify report marked eight figures of the long set and the clock gate's Ceff on the short
net as "pass; listed, not claimed", and the four cells behind them stayed in the written library.

Rule: every figure of a written cell on the acceptance, long, routed and short sets gates, and a
miss fails ``gipicap verify`` and CI. A ``spec:verify:`` row that names a set that gates is an
error. A cell that misses there leaves the written library at that corner, its tables go to
``left-out/CORNER/`` through ``make left-out``, and it stands on ``signoff/pending`` as
``gipicap:liberty:CELL/CORNER/present`` with the worst figure of each set that it misses. Verify
still runs it on the sets that gate; with ``--check-listed`` its row must give what the run
measures, to the digits the row prints, and a left-out cell that passes every figure fails the
run, so that it returns to the library.

Covered by: "claims: a figure of a written cell on a set that gates fails just past its bound",
"claims: no row excuses a set that gates, and a spec:verify row naming one fails", "claims:
left-out rows of a corner and the figures they name", "claims: the segment of each set a
left-out cell misses takes its worst figure, in both orders" and "claims: a left-out cell gates
nothing, and its row must give what the run measures" (``unit/test_verify_claims.cpp``);
"verify command: a left-out row of a written cell fails before any run" and "verify command: a
run of left-out cells alone fails before any run" (``unit/test_verify_command.cpp``); ``make
verify`` in CI with the four rows of sdfxtp_4, dlxtn_2, dlclkp_4 and dfxbp_2.

W2. The corner check could not tell ss from tt
----------------------------------------------

sky130's tt and ss headers share every unit and threshold, so the ss crossings file of dfrtp_1
was read at tt without a word and gave rise_output 0.426 ns against 0.272 ns at 0.1 ns and
10 fF.

Rule: each crossings and devices file names its corner, voltage and temperature, and the Ceff
stage refuses a file of another corner or one without them.

Covered by: "crossings: a file without its corner, voltage or temperature fails at read",
"crossings: a file of another corner name, voltage or temperature fails the check" and
"crossings: the committed ss file of dfrtp_1 is refused at tt" (``unit/test_crossings.cpp``);
"devices file: the committed ss file of dfrtp_1 is refused at tt", "devices file: a file
without its corner, vdd or temperature is refused" and "devices file: a file of another vdd or
temperature is refused, just past ten digits too" (``unit/test_seed_file.cpp``).

W3. dfxbp_2's Q had no long run
-------------------------------

Under draw 2 the driving output of a long run is drawn, and both runs of dfxbp_2 fell on Q_N.

Rule: every output of every cell has its own met1 and met2 run. Runs added to the committed set
come under draw 3, which gives each output that lacks one a met1 and a met2 run, so the
committed trees stay byte for byte.

Covered by: "sets: under draw 3 exactly the outputs without a met1 and a met2 run get one of
each", "sets: a draw-3 part grows nothing for a cell whose outputs all have both runs" and "sets:
draw 3 draws sinks, receivers, taps and stubs from its seed and sizes runs as draw 2"
(``unit/test_sets.cpp``); ``make rebuilt`` regrows every set and compares it byte for byte;
``make verify`` runs l_dfxbp_2_2 and l_dfxbp_2_3.

W4. Verdicts near a bound depended on which trees shared a deck
---------------------------------------------------------------

Two copies in one transient share its time steps. Against eight copies a deck, two moved a
delay by up to 0.09 ps, a slew by up to 0.19 ps and an equal-delay load by up to 0.30 %, while
the decks' comments said "some 10 fs".

Rule: the decks' comments give the measured shift, and a figure of a set that gates whose error
lies within 0.5 % of ngspice's value from its bound is judged on runs of its tree alone.

Covered by: "bounds: a figure within 0.5 % of ngspice's value from its bound is near it, on
either side" (``unit/test_bounds.cpp``), just inside and just past the band on both sides of the
bound, at 100 ps, at 20 ps where 2 ps applies, and for Ceff; the verify report lists every tree
so judged.

W5. The report's verdicts hid misses and sinks
----------------------------------------------

A listed figure showed "pass" in the verdict column, and the report gave only the worst figure
of a cell, so on a long run grown from new seeds the sink slews at -12.6 % stood behind a
+34.6 % driver-pin slew. The nets report's prose named two cells as stopped by the slew limit,
while its table said that all twelve runs were.

Rule: the verdict is MISS wherever a figure misses, the verify report gives every tree, arc and
edge with each sink's delay and slew, and the nets report's prose names every run from the same
figures as its table.

Covered by: the "Every tree" section of the verify report (``make verify-report``); "nets
command: the report names every long run by the bound that stops it"
(``unit/test_nets_command.cpp``).

W6. Results hid the sink model
------------------------------

Results omitted that each sink was a capacitor of its pin capacitance.

Rule: Results says so, and that these Ceff figures do not hold for real receivers.

Covered by: no test (text only).
