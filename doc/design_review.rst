Design review
=============

Before design work starts, and again whenever later work changes the
architecture, the plan of the library (Fraytick architecture) is examined with
nothing but the requirements beside it. The examination works concrete cases
through the plan at the worst corner with real loads, recomputes the budgets,
and reports a fault only together with a case that shows it. The plan is then
fixed. Review figures are pre-layout, taken with ngspice 45 on schematic decks
with the kit's models or with Magic DRC on drawn shapes.

Each review has one row per case. A case is high when the plan as written
cannot be built or cannot pass its checks, medium when a check misjudges or a
budget is exceeded, and low when the fault is local and its fix is plain. The
last column says whether the covering test or run exists in the project. At
present the project holds the slice template, ``fraytick__ringinv_1``,
``fraytick__strap_2``, the ngspice session and the characteriser, so every
other cell, bench, fault and study named below is still to come.

First review
------------

The worked cases of this review are kept in full in Design review of the
architecture, findings R1 to R12.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 20 8

   * - 
     - Case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - A schematic TG flop with hvt pull-ups lost a falling D at 45 ps (tt)
       and 112 ps (ss) before CLK, and the shadow latch lost D at 55 ps (tt).
       With a data step of 50 ps (tt) and 100 ps (ss), three ERR rows would
       sit on the metastable point.
     - high
     - The step is 80 ps at tt and 160 ps at ss. Setup and hold of the main
       master and of the shadow latch must stay below 0.75 step at both
       corners and for both D polarities on the extracted netlist. A
       wider input pull-up is allowed as a datasheet exception where the
       extracted figure misses that (third review, case 2). A standard-vt
       one is not, because hvtp spans every slice (third review, case 1).
     - Setup and hold table of ``tgdff`` and the shadow latch at both
       corners and polarities, and the ``errdff_err_*`` spec rows
     - no
   * - R2
     - At ss 100 C without the kit's initialisation every nfet prints a
       negative-Eta0 warning, a measure with no crossing prints an error, and
       a net of gates only gives singular-matrix warnings. A session that
       stops on any message voids the slow corner and turns the cut-clock
       fault into a crash.
     - high
     - Every run folder gets the kit's initialisation. The session reads
       both output streams and sorts each message by a fixed table into a
       recorded warning, a declared measure miss or a fatal error.
     - Session tests: an ss run over one nfet returns its figure, and a
       garbled line or an undeclared error stops the session
     - yes
   * - R3
     - With the delayed clock cut, the shadow latch clock is a net of gates
       only. The operating point fails and ngspice leaves the net near
       0.75 V, so the row that fails depends on the solver.
     - medium
     - ``rshunt=1e15`` in the signoff configuration and in the project's
       sessions holds the net at 0 V and adds 1.6 fA at 1.6 V. The fault
       names ``errdff_err_past_window``.
     - The two cut-clock fault entries (LVS and the spec row)
     - no
   * - R4
     - A CI script that fails only on a last line of SIGNOFF FAIL or SIGNOFF
       ERROR passes when ``signoff`` is missing, crashes or times out.
     - high
     - CI requires exit status 0 and a last line of exactly SIGNOFF PASS or
       SIGNOFF OPEN.
     - Test of the verdict step of ``.ci/run`` with a stand-in that prints a
       traceback, which must fail
     - yes
   * - R5
     - The C2MOS droop row could not fail. At ss 100 C the dynamic node moves
       about 2 mV in 100 ns against a 160 mV limit, and toggling D during
       hold moves it 0.15 mV.
     - medium
     - The rows are now the clock-feedthrough kick (at most 0.15 vdd),
       retention (at least 10 us at ss for a drift of 0.1 vdd) and the
       charge-sharing dip (at most 0.3 vdd).
     - ``c2mosdff_kick``, ``c2mosdff_retention`` and ``c2mosdff_share``,
       with their hand comparisons in the C2MOS study
     - no
   * - R6
     - Two clocked inverters and an output inverter give Q = !D.
     - low
     - An input inverter is added (14 devices).
     - Signoff logic check of ``c2mosdff``
     - no
   * - R7
     - A complementary column does not fit 2.72 um. The pfet generator's
       nwell reaches 0.50 um below its diffusion (diff/tap.9), the two gate
       contacts overlap, default vias put met1 0.03 to 0.06 um from the
       rails (met1.2), lone gate pads break met1.6, and a column with two
       gate nets needs 2.735 um.
     - high
     - Devices are drawn without vias, with one gate contact per column and
       poly joining a complementary pair. TG halves are paired by gate net,
       the diffusion bands are fixed, and wider pull-ups are folded.
     - Signoff DRC of ``ringinv`` and ``tgmux2``, and the DRC-clean column
       pair in Slice template
     - ``ringinv`` and the template's column pair yes, ``tgmux2`` no
   * - R8
     - Generator met1 covered all six met1 tracks of every column, and li1
       cannot cross a column, so neither OpenROAD nor a structure could reach
       the pins.
     - high
     - Slices keep a met1 access point per pin and cover only their own
       tracks with OBS. Structures wire over the slices where the crossings
       fit and in a channel beside the row otherwise. Case 1 of the second
       review shows that the channel cannot reach the row as planned.
     - The routed block (pin access) and signoff LVS of each structure
     - no
   * - R9
     - 64 switching TG flops took 101 s for a 2.3 ns transient, and with 512
       idle copies added the same transient ran past 29 CPU-minutes.
       Characterisation needs about 1,600 transients a corner.
     - high
     - One ngspice process per cell and corner holds only that cell's
       fixtures, sweeps run as parallel fixtures refined twice, and only
       measured nodes are saved. The suite keeps one session a corner of
       about 1,000 transistors.
     - Measured step times in the CI record against the budget table
     - no
   * - R10
     - The CI split summed to 52 minutes without ``make test``, and the
       suite ran at two corners inside signoff and again for the cut-clock
       fault.
     - medium
     - The budget table holds every step, and the suite runs only inside
       signoff.
     - The CI record
     - no
   * - R11
     - A correct ERR settles at -0.4 to -8 uV, so a row with only a maximum
       is met by a negative figure, which signoff fails.
     - medium
     - Every row whose figure settles at ground also has a minimum of -0.1.
     - ``errdff_err_before_edge`` and ``errdff_err_past_window``
     - no
   * - R12
     - Magic extracts the strap as two ports, because its taps join VPB to
       VPWR and VNB to VGND, and netgen reports unmatched pins against a
       four-port CDL.
     - medium
     - The strap has the ports VPWR and VGND only and a two-pin LEF, as the
       kit's tap does.
     - Signoff LVS and LEF of ``strap_2``
     - yes

Second review
-------------

Four cases were raised against the plan in an issue, none of them simulated.
Each was worked with the shortest run that shows it, at one corner where a
corner applies and with one ngspice thread. The decks and scripts are in
``tests/cases/review/``, and each case N ran in ``build/run/review-N/``.
Every ngspice run folder holds a ``.spiceinit`` with the kit's two lines and
``set num_threads=1``, written by the commands below, which start from the
project root. The figures come from those commands on the decks as committed
in 5b1d534. Two cases hold, one holds in part, and one is wrong.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 32 17 8

   * - 
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
     - Exists
   * - 1
     - The wiring channel cannot reach the slice row. Holds. Both rails
       carry unbroken li1 and met1 along the whole row, so a channel net
       crosses y = 0 or y = 2.72 um only by shorting to a rail, and only the
       two row ends are open. Six met1 tracks lie between the rails.
     - high
     - Open the li1 strip under the met1 rail by 0.51 um at marked site
       columns and leave out that column's mcon, so that li1 passes under
       the rail. Openings lie at least two sites apart and at least one site
       from a slice edge, and a slice keeps the marked column free of its own
       li1 from the rail to where the net joins the pin or a met1 track. The
       template is unchanged until a trial wiring of ``delaymon`` has used
       such a crossing.
     - DRC run of the rail openings. Trial ``delaymon`` wiring through a
       rail opening, with signoff DRC, abutment and LVS
     - run yes, test no
   * - 2
     - Setup and hold characterisation overruns its 12-minute share. Holds
       in part. The plan's 15 ms per transistor-ns is a property of the
       transient step limit. Measured with five fixtures it is 7.7 to
       12.5 ms at 1 ps and 1.6 to 2.8 ms at 5 ps, so the sweeps with the
       CLKD arcs counted take 33 to 54 minutes a corner at 1 ps and 7 to
       12 minutes at 5 ps. Even at 5 ps they fill most of the share, which
       must also hold the delay tables.
     - medium
     - The characteriser runs with a 5 ps step limit, which moves CLK to Q
       by 0.1 ps against 1 ps. Each constraint point is found by bisection
       from the neighbouring point's result (about five one-fixture trials),
       which brings the sweeps to about 2 to 3 minutes a corner. The 3 x 3
       grid is kept because bisection alone is enough.
     - Cost decks of this review. The characteriser's step limit and its
       measured time a corner, CLKD arcs included, in the CI record
     - run yes, test no
   * - 3
     - C2MOS retention is measured with the data input in its easy state.
       Wrong. The inner node of the stack stays within 2 mV of its rail
       whichever the data input, and the drain junctions of the clocked
       devices leak more than ten times as much as their channels.
       Switching the data input shortens retention by 7% (node high) and 5%
       (node low).
     - low
     - The definition is taken anyway, because it costs one source edge and
       picks the worse case: retention is the least time over both dynamic
       nodes and both stored levels, with the data input switched to the
       opposite level after the clock stops. The bench also sets gmin to
       1e-15 S, because the default 1e-12 S halves the least figure.
     - Retention deck of this review. ``c2mosdff_retention`` with that
       definition and gmin
     - run yes, test no
   * - 4
     - Fast next-cycle data raises a false ERR. Holds. A direct ``tgdff`` to
       ``errdff`` path delivers new D about 245 ps after CLK, inside a
       400 ps window, and STA with CLKD declared as its own phase-shifted
       clock checks this hold against the next cycle and passes.
     - high
     - The ``errdff`` Liberty carries a hold arc of D against rising CLKD.
       A block constrains CLKD as CLK with the window as clock latency, never
       as a separate clock, and repairs hold against it. The datasheet states
       that every path into D needs a least delay of the window plus that
       hold.
     - STA run of the two constraints. A test that both Liberty corners hold
       the arc, and a direct ``tgdff`` to ``errdff`` path in the routed block
       meeting hold against CLKD
     - run yes, test no

Case 1, rail crossing
~~~~~~~~~~~~~~~~~~~~~

Slice template in Fraytick architecture puts both rails in met1 0.48 um wide
over a continuous li1 strip 0.17 um wide, with mcon every 0.46 um. Structures
are wired in li1 and met1 only (Fraytick architecture, Structures), so any net
that runs from the channel to a pin between the rails must cross one rail line
on a layer that the rail already occupies along the whole row. With met1 at
0.14 um width and spacing, the tracks on the 0.34 um grid between the rails
are y = 0.51 to 2.21 um, six in all, and each clears the rail edge by 0.20 um.

A li1 net 0.17 um wide passes under the met1 rail when the li1 strip is
opened by 0.17 um on each side of it, which is 0.51 um, and the mcon of that
column is left out. The neighbouring mcons stay, 0.12 um inside the remaining
strip. Two openings in adjacent sites leave a 0.13 um piece of li1, so
openings must be at least two sites apart. An opening centred on the first
or last site of a slice reaches 0.025 um past the slice edge and would meet a
kit cell's strip in a mixed row. The DRC trial draws an 8-site VGND rail with
openings and a li1 net crossing under each:

.. list-table::
   :header-rows: 1

   * - Opening
     - Columns
     - DRC errors
   * - 0.51 um
     - 2
     - 0
   * - 0.49 um
     - 2
     - 8 (li.3)
   * - 0.51 um
     - 2 and 4
     - 0
   * - 0.51 um
     - 2 and 3
     - 12 (li.1, li.3, li.6)

::

   mkdir -p build/run/review-1 && cd build/run/review-1 && \
   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
     ../../../tests/cases/review/rail_gap.tcl > rail_gap.log 2>&1; grep '^gap_' rail_gap.log

The trial checks the rail only. Whether a slice column leaves li1 free from
the rail to the pin, past the device bands, is what the trial wiring of
``delaymon`` must show.

Case 2, characterisation cost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck is a schematic 22-transistor TG master-slave flop (0.42/0.15, hvt
pull-ups, 2 fF on Q) at tt, 25 C, 1.8 V, driven by 0.15 ns ramps, alone and
as five fixtures whose D edges are spread from 300 ps before to 100 ps after
the CLK edge. The models are loaded once, and each 4 ns transient is repeated
five times after a ``reset``, so the figure is the transient time alone. The
command ran five times with other jobs loading the machine (load average 2 to
8), and the table gives the least and greatest of the five medians.

.. list-table::
   :header-rows: 1

   * - Step limit
     - Time points (one fixture)
     - One fixture (ms per transistor-ns)
     - Five fixtures (ms per transistor-ns)
     - CLK to Q, one fixture
   * - 1 ps
     - 4032
     - 6.0 to 9.6
     - 7.7 to 12.5
     - 245.45 ps
   * - 5 ps
     - 834
     - 1.2 to 1.8
     - 1.6 to 2.8
     - 245.56 ps
   * - 20 ps
     - 233
     - 0.43 to 1.02
     - 0.57 to 0.96
     - 246.86 ps

::

   mkdir -p build/run/review-2 && cd build/run/review-2 && \
   printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit && \
   for n in 1 5; do
     (echo "source ../../../tests/cases/review/tgdff_cost_$n.spice"; \
      cat ../../../tests/cases/review/tgdff_cost.ctl) | OMP_NUM_THREADS=1 ngspice -p > cost_$n.log 2>&1
   done; grep -E '^(step limit|clk_to_q|Transient)' cost_1.log cost_5.log

The case counts 108 transients (9 slew pairs, 4 constraints, 3 sweeps) of five
fixtures and 4 ns, which is 2,160 transistor-ns per transistor. With the
five-fixture figures, 78 transistors take 22 to 35 minutes a corner at 1 ps
and 4.6 to 7.9 minutes at 5 ps. The CLKD constraints of ``errdff`` add another
42 transistors, giving 33 to 54 minutes at 1 ps and 7.1 to 12.1 minutes at 5
ps. At 20 ps the sweeps take 2.5 to 4.2 minutes, but CLK to Q moves by 1.4 ps,
close to the 2 ps floor of signoff's Liberty tolerance. With seeded bisection,
at about five one-fixture trials a point, the sweeps need 720 transistor-ns
per transistor, which is 1.8 to 2.6 minutes a corner at 5 ps with the CLKD
constraints. Only CLK to Q was compared across step limits, and the
characteriser's own tests must show its setup and hold at 5 ps. The slow
corner was not timed.

Case 3, C2MOS retention
~~~~~~~~~~~~~~~~~~~~~~~

The deck is one clocked inverter with the data devices on the rails and the
clocked devices next to the output, 0.42/0.15 with an hvt pull-up, at ss, 100
C, 1.6 V, with 2 fF on the dynamic node. The clock stops in the holding phase
at 1 ns, and the data input either stays or switches to the opposite level at
2 ns. Retention is the time at which the node has drifted 0.16 V from its
level at 10 ns. Each case measures both directions, so ngspice reports the
direction with no crossing as out of interval.

.. list-table::
   :header-rows: 1

   * - Stored level
     - Data input after the clock stops
     - Settled level
     - Retention
   * - high
     - held low
     - 1.652 V
     - 1807 us
   * - high
     - switched high
     - 1.652 V
     - 1682 us
   * - low
     - held high
     - -0.108 V
     - 200 us
   * - low
     - switched low
     - -0.108 V
     - 191 us

A copy of the inverter with its output forced by a source gives the leakage at
the stored level. At 1.6 V the clocked nfet's channel carries 0.089 pA (data
input held) or 0.095 pA (switched) and its drain junction 1.03 pA. At 0 V the
hvt pfet's channel carries 0.066 pA (held) or 0.068 pA (switched), and its
drain takes 1.11 pA of junction current and 0.59 pA of GIDL. With the data
device off, the inner stack node sits at 1.8 mV (nfet side) or 1.5988 V (pfet
side), so the stack effect that the case relies on does not appear. The net
1.77 pA into a low node gives 2 fF x 0.16 V / 1.77 pA = 181 us by hand,
against 191 us simulated. With ngspice's default gmin of 1e-12 S, the switched
cases give 198 us (high) and 98 us (low).

::

   mkdir -p build/run/review-3 && cd build/run/review-3 && \
   printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit && \
   for run in retention retention_gmin leakage; do
     (echo "source ../../../tests/cases/review/c2mos_retention.spice"; \
      cat ../../../tests/cases/review/c2mos_$run.ctl) | OMP_NUM_THREADS=1 ngspice -p > $run.log 2>&1
   done; grep -E '^(case|settled|drift|leakage|[iv@].* = )' retention.log retention_gmin.log leakage.log

Case 4, hold against CLKD
~~~~~~~~~~~~~~~~~~~~~~~~~

The main flop takes the old D at the CLK edge, and the shadow latch stays
open until the CLKD edge one window later. New data launched by the same CLK
edge through a short path therefore enters the shadow latch only, and ERR
rises although no path was late. ERR stays low only when every path into D
has a least delay from the CLK edge of the window plus the shadow latch's
hold against rising CLKD. The schematic ``tgdff`` of case 2 gives 245 ps from
CLK to Q at tt, so a direct path falls inside a 400 ps window.

The STA run uses a made-up two-cell Liberty with the case's figures (250 ps
from CLK to Q, 20 ps hold) and a ``tgdff`` driving an ``errdff`` directly,
with a 10 ns period. When CLKD is declared as its own clock shifted by
0.4 ns, OpenSTA checks the hold of D against CLKD with the data of the next
cycle (arrival 10.25 ns, required 0.42 ns) and reports 9.830 ns of slack.
When CLKD is the same clock with 0.4 ns of source latency, the check uses the
same cycle (arrival 0.25 ns, required 0.42 ns) and reports -0.170 ns, which
hold repair can then fix.

::

   mkdir -p build/run/review-4 && cd build/run/review-4 && \
   for sdc in phase latency; do
     CLKD_SDC=clkd_hold_$sdc.sdc sta -no_init -exit ../../../tests/cases/review/clkd_hold.tcl > $sdc.log 2>&1
   done; grep -E 'Endpoint|slack|required time|arrival time' phase.log latency.log

Third review
------------

Drawing the first slices changed the template, and the changed plan was
examined again with only the requirements beside it. The changes were: hvtp
spans every slice and every pull-up is hvt, the strap has implant edges of its
own, and the generator's nwell is cut back to the template edge. The
abutment check had found hvtp.1 and hvtp.2 faults with ``ringinv`` drawn with a
standard-vt pull-up and no hvtp, and the drc check had found nsdm.1 and
psdm.1 faults where a strap with swapped device implants met a slice. The
examination drew mixed rows flipped about both rails with the kit's
``inv_1``, ``tapvpwrvgnd_1``, ``fill_1`` and ``dfxtp_1``, and found the
kit's DRC deck clean on them, and simulated schematic decks at both corners.
Its layouts and decks were scratch files and are not kept in the project, so
the figures below cannot be rerun from it. The covering tests are.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 32 17 8

   * - 
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
     - Exists
   * - 1
     - Magic writes hvtp only around hvt devices (grown 0.18 um), so a
       generator pfet gets an island of 0.51 by 0.78 um and the strap gets no
       hvtp at all. That recreates the corner contact the change removes: a
       cell with hvtp beside one without, in a row flipped about VPWR, gave
       four hvtp.1 and hvtp.2 items at the corner.
     - medium
     - Every slice, the strap included, writes the hvtp band from y 1.25 to
       2.72 um across its width as a Magic mask hint, as it does nsdm and
       psdm.
     - ``tests/template.test``, which reads each built GDS and requires one
       hvtp box of exactly that band and the template's implant bands; signoff
       abutment
     - yes
   * - 2
     - The wider pull-up exception rests on a setup figure that did not
       reproduce. A schematic 22-device TG flop with every device 0.42/0.15
       and hvt pull-ups, 6 fF on Q and 0.04 ns slews, needs a falling-D setup
       of 25 ps (50 ps with a 10% push-out) at ss, against the 160 ps that
       the plan quotes. Rising-D setup is -10 ps, and hold is 45 ps (falling)
       and -10 ps (rising). At tt setup is 25 and -5 ps.
     - low
     - A pull-up in the input path is widened only where the extracted
       setup or hold measures above 0.75 step, and the datasheet then gives
       the figure.
     - Setup and hold table of ``tgdff`` on the extracted netlist
     - no

These cases held: the template's well and implant edges equal those of the
kit's cells, 439 of the kit's 446 hd cells carry hvtp over exactly 1.25 to
2.72 um, and the kit's tap has the strap's implant edges. With the device
edges swapped in the strap, the deck gave 17 nsdm.1 and 16 psdm.1 items. Cut
back to 1.305 um, the nwell encloses pfet diffusion at 1.485 um by exactly the
0.18 um minimum. At ss, 1.6 V, 100 C, a 0.42/0.15 hvt pfet leaks 2.3 pA
against 121 pA standard-vt, and a NAND-enabled ring of 20 inverters runs at
283 MHz with hvt pull-ups against 374 MHz standard-vt, for 155.9 against
157.4 fJ a cycle, so the ring's 100 MHz row keeps its margin. The schematic
TG flop's CLK to Q at ss is 384 ps (falling D) and 434 ps (rising D) with 6 fF,
more than twice the 160 ps step, which the window of ``errdff`` and the time at
which ERR is read must allow for. Straps inserted by count do not keep the
28 um spacing when slice widths differ, so ``fraytick::assemble`` must insert
them by accumulated width and put one at each end of a row.
