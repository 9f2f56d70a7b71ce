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
     - ``tgdff`` yes (``doc/tgdff.rst``), the rest no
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
       only. The operating point fails and ngspice leaves the net between
       the rails, so the row that fails depends on the solver. On an
       inverter pair whose input touches only gates, at ss 100 C, gmin and
       source stepping fail and the input is left at 0.727 V.
     - medium
     - ``rshunt=1e18`` in the signoff configuration and in the project's
       sessions holds the net at 0 V, and the inverter pair's input settles
       at 0 V with it. The fault names ``errdff_err_past_window``. The first
       fix used 1e15, which was too low. A shunt adds vdd squared over its
       value at every node held at vdd, 3.24 fW a node at tt with 1e15. On
       the ring-oscillator stage with its input low at tt it added 25.9 fW
       to the 58.5 fW of an operating point with no shunt (44%). It was
       also the whole leakage figure of the strap, because the strap has no
       device (vdd squared over 1e15 is 3.24 fW at tt and 2.56 fW at ss).
       With 1e18 the stage gives 58.5 fW. The runs use schematic decks and
       gmin 1e-15 S, which the characteriser's leakage used until the fifth
       review:

       ::

          mkdir -p build/run/review-r3 && cd build/run/review-r3 && \
          printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit && \
          for deck in pair leakage; do
            (echo "source ../../../tests/cases/review/rshunt_$deck.spice"; \
             cat ../../../tests/cases/review/rshunt.ctl) | OMP_NUM_THREADS=1 ngspice -p > $deck.log 2>&1
          done; grep '^shunt' pair.log leakage.log
     - The two cut-clock fault entries (LVS and the spec row)
     - run yes, entries no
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
     - run yes, trial yes; no drawn slice keeps a marked column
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
     - run yes; step limit and the time a corner with the CLKD arcs
       (``doc/ci.rst``), seeded sweeps of three copies in place of
       bisection (sixth review)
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
     - run yes; Liberty test yes (``char-built-clkd-hold``); block no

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

Case 1, trial wiring
~~~~~~~~~~~~~~~~~~~~

The trial draws a structure of the strap and a seven-site slice of two
inverters over a wiring channel of three tracks below the VGND rail. The
slice's marked column at x = 1.61 um has its li1 rail strip opened by 0.51 um
and its mcon left out. Net GAP comes up the channel, passes under the met1
rail through the opening and joins the gate pad of inverter A, which reaches
the marked column. Net END goes round the row's left end and along the free
met1 track at y = 1.19 um to inverter B. Signoff passes drc, abutment and lvs
of the slice beside ``ringinv`` and the strap, and drc and lvs of the
structure, which is a block (row = false) with its own schematic.

Three things needed care. Erasing the rail's mcon also erases its met1, and
the 0.17 um hole left in the rail breaks met1.7 (a met1 shape with a hole
must cover 0.14 um2), so the rail's met1 is painted back over the opening.
A li1 net that turns round a row's end must keep its centre 0.255 um from
the end, which passes, while 0.25 um breaks li.3 in both Magic and KLayout,
so the first column a channel net can use lies two sites out. A port stub
that runs only 0.23 um from its mcon to the structure's edge holds 0.0786 um2
of met1, under the 0.083 um2 of met1.6, so port stubs are drawn at the
mcon pad's height.

A survey of the drawn slices reads each vertical track from an opened rail
to the first li1 of another net, with li1 spacing kept. No slice keeps a
marked column, and only these pins can be reached through a VGND opening
(an asterisk marks a pin whose notch must be filled with li1 of its own net):

.. list-table::
   :header-rows: 1

   * - Slice
     - Reached from VGND
     - Not reached
   * - ``ringinv_1``
     - Y only from the edge column at 1.15 um
     - A
   * - ``tgmux2_1``
     - A1 at 3.45 um, A0* at 3.91 um (adjacent sites, so one of the two)
     - S, and X only from the edge column
   * - ``tgdff_1``
     - D* at 4.37 um, Q at 12.19 um
     - CLK
   * - ``errdff_1``
     - D* at 4.37 um, Q* at 11.73 um, ERR* at 13.11 um
     - CLK, CLKD (CLKD only from the edge column)

From VPWR, only Q and ERR of ``errdff`` and Q of ``tgdff`` are reached. The
delay monitor's select lines and the error-detecting flop's clocks therefore
reach their pins over met1 from a row end or need a marked column, which
stays open for ``delaymon``. The trial and the survey are re-run with::

   mkdir -p build/run/review-rail && (cd build/run/review-rail && \
     FRAYTICK_CELL=rail_crossing FRAYTICK_SOURCE=$PWD/../../../tests/cases/review \
     FRAYTICK_BUILD=$PWD/../../review-rail magic -dnull -noconsole \
     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
     ../../../scripts/layout.tcl </dev/null >layout.out 2>&1)
   signoff run tests/cases/review/rail_crossing_slice.toml --only drc,abutment,lvs
   signoff run tests/cases/review/rail_crossing_structure.toml --only drc,lvs
   $PYTHON_EXE tests/cases/review/rail_crossing_survey.py \
     build/gds/fraytick__{ringinv_1,tgmux2_1,tgdff_1,errdff_1}.gds

The survey's own tests are in ``tests/rail_survey.test``.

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
side), so the stack effect that the case relies on does not appear. With
ngspice's default gmin of 1e-12 S, the switched cases give 198 us (high) and
98 us (low).

The hand figure needs the node's own capacitance as well as the 2 fF load. A
1 MHz small-signal run on the forced copy, with the data input low, gives
0.696 fF at 0 V, falling from 0.714 fF at -0.108 V to 0.678 fF at 0.052 V.
The operating point at 0 V splits it into the drain junctions of the clocked
nfet (0.356 fF) and pfet (0.201 fF), their gate overlaps (0.100 and
0.030 fF) and the nfet's intrinsic drain term (0.008 fF). The net 1.77 pA
into a low node then gives 2.696 fF x 0.16 V / 1.77 pA = 244 us by hand,
which is 28% above the 191 us simulated. The hand figure of 181 us given
before used the 2 fF load alone. The capacitance run was added after
5b1d534.

::

   mkdir -p build/run/review-3 && cd build/run/review-3 && \
   printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit && \
   for run in retention retention_gmin leakage capacitance; do
     (echo "source ../../../tests/cases/review/c2mos_retention.spice"; \
      cat ../../../tests/cases/review/c2mos_$run.ctl) | OMP_NUM_THREADS=1 ngspice -p > $run.log 2>&1
   done; grep -E '^(case|settled|drift|leakage|capacitance|[iv@].* = )' \
     retention.log retention_gmin.log leakage.log capacitance.log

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

The mixed rows were scratch layouts that the project does not keep, so the
DRC item counts taken from them are withdrawn. The examination's own decks
were not kept either. The figures below come from decks and scripts written
since, which are in ``tests/cases/review/``. Run N ran in
``build/run/review-3N/`` with the same ``.spiceinit`` as the second review's
runs, and the commands start from the project root. Where a figure differs
from the one first quoted, the text says so.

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
       hvtp.1 and hvtp.2 items at the corner.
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
       of 40 ps (75 ps with a 10% push-out) at ss, against the 160 ps that
       the plan quotes. Rising-D setup is -10 ps, and hold is 30 ps (rising
       D) and -20 ps (falling D). At tt setup is 25 ps (falling D) and
       -10 ps (rising D).
     - low
     - A pull-up in the input path is widened only where the extracted
       setup or hold measures above 0.75 step, and the datasheet then gives
       the figure.
     - Setup and hold table of ``tgdff`` on the extracted netlist. The
       extracted flop needed the widening (``doc/tgdff.rst``, Sizing
       exception)
     - yes

These cases held. The template's well and implant edges equal those of the
kit's cells, and the kit's tap has the strap's implant edges. Cut back to
1.305 um, the nwell encloses pfet diffusion at 1.485 um by exactly the
0.18 um minimum. Straps inserted by count do not keep the 28 um spacing when
slice widths differ, so ``fraytick::assemble`` must insert them by
accumulated width and put one at each end of a row.

Run 1, hvtp of the kit's cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The script reads the kit's hd GDS and compares the merged hvtp of each cell
with its standard-cell outline (areaid.standardc). 439 of the 446 cells carry
exactly one hvtp rectangle from y = 1.25 to 2.72 um across their full width,
which is the band every slice draws. The other seven are the double-height
level shifters (``lpflow_lsbuf_lh_isowell`` and
``lpflow_lsbuf_lh_hl_isowell``), whose hvtp runs from 1.25 to 4.19 um.
``$PYTHON_EXE`` names a Python that has the klayout module.

::

   mkdir -p build/run/review-31 && cd build/run/review-31 && \
   $PYTHON_EXE ../../../tests/cases/review/kit_hvtp.py \
     $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds > kit_hvtp.log 2>&1; \
   cat kit_hvtp.log

Run 2, flop setup, hold and CLK to Q
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck is the schematic ``tgdff`` of the second review's case 2 with 6 fF
on Q, at ss (100 C, 1.6 V) and at tt (25 C, 1.8 V). CLK and D are straight
ramps of 0.04 ns from 20 to 80%. A first CLK edge at 1 ns loads the opposite
value into Q, and the edge at 3 ns is the one measured. In a setup sweep, D
moves to the new value at the swept time before the CLK mid-point. In a hold
sweep, D moves to the new value at 2.2 ns and back at the swept time after
the CLK mid-point. The swept time runs in 5 ps steps from 250 to -100 ps
(setup) or from 200 to -150 ps (hold), with one transient a point and a 5 ps
step limit.

A point passes when Q is past 90% of its swing toward the captured value at a
fixed time after the CLK mid-point and is still there 1.5 ns after it. The
fixed time is 1 ns for the plain figures. For the push-out figures it is 1.1
times the time to 90% with D moved at 2.2 ns. Each figure is the least swept
time that passes together with every larger time of its sweep, and the D edge
named is the swept one. A negative setup lets D move after the CLK mid-point,
and a negative hold lets it move before.

.. list-table::
   :header-rows: 1

   * - Corner
     - D edge
     - Setup
     - Setup, 10% push-out
     - Hold
     - Hold, 10% push-out
   * - ss
     - falling
     - 40 ps
     - 75 ps
     - -20 ps
     - -15 ps
   * - ss
     - rising
     - -10 ps
     - 0 ps
     - 30 ps
     - 45 ps
   * - tt
     - falling
     - 25 ps
     - 40 ps
     - -10 ps
     - -10 ps
   * - tt
     - rising
     - -10 ps
     - -5 ps
     - 20 ps
     - 30 ps

With D settled, CLK to Q (mid-point to mid-point) is 447 ps with Q falling and
481 ps with Q rising at ss, and 255 and 287 ps at tt. At ss this is more than
twice the 160 ps step, which the window of ``errdff`` and the time at which
ERR is read must allow for. The figures first quoted for ss were a falling-D
setup of 25 ps (50 ps with a 10% push-out), holds of 45 and -10 ps, and CLK
to Q of 384 and 434 ps, and the rising-D setup first quoted for tt was
-5 ps. These runs do not reproduce them, and the table replaces them.

::

   mkdir -p build/run/review-32 && cd build/run/review-32 && \
   printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit && \
   for corner in ss tt; do
     (echo "source ../../../tests/cases/review/tgdff_timing_$corner.spice"; \
      cat ../../../tests/cases/review/tgdff_timing.ctl) | OMP_NUM_THREADS=1 ngspice -p > timing_$corner.log 2>&1
   done; tclsh ../../../tests/cases/review/tgdff_timing.tcl timing_ss.log timing_tt.log

Run 3, pull-up leakage
~~~~~~~~~~~~~~~~~~~~~~

The deck holds one off 0.42/0.15 pfet of each kind at ss, 100 C, with gate,
source and bulk at 1.6 V and the drain at 0 V. With gmin at 1e-15 S, the
drain currents are:

.. list-table::
   :header-rows: 1

   * - Pull-up
     - Channel
     - Drain junction
     - GIDL
     - Drain current
   * - hvt
     - 0.068 pA
     - 1.11 pA
     - 0.59 pA
     - 1.77 pA
   * - standard-vt
     - 119.3 pA
     - 1.00 pA
     - 0.53 pA
     - 120.9 pA

With the default gmin of 1e-12 S, another 1.6 pA flows across each drain
junction, and the drain currents are 3.37 and 122.5 pA. The hvt figure first
quoted, 2.3 pA, matches neither run.

::

   mkdir -p build/run/review-33 && cd build/run/review-33 && \
   printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit && \
   (echo "source ../../../tests/cases/review/pfet_leakage.spice"; \
    cat ../../../tests/cases/review/pfet_leakage.ctl) | OMP_NUM_THREADS=1 ngspice -p > pfet_leakage.log 2>&1; \
   grep -E '^leakage|\] = ' pfet_leakage.log

Run 4, ring oscillator
~~~~~~~~~~~~~~~~~~~~~~

The deck is the ring of ``fraytick__ringosc`` drawn as a schematic: one NAND2
enable stage and 20 inverters in a loop (21 inversions), and one more
inverter buffering OUT. Every device is 0.42/0.15, there is no wiring
capacitance, and OUT is unloaded. It runs at ss, 100 C, 1.6 V, once with hvt
and once with standard-vt pull-ups, and EN rises at 1 ns. The frequency is
taken over the ten periods from the sixth to the sixteenth rising edge of OUT,
and the energy of a cycle is the charge drawn from VPWR over those periods
times 1.6 V, divided by ten.

.. list-table::
   :header-rows: 1

   * - Pull-ups
     - Frequency
     - Energy a cycle
   * - hvt
     - 377 MHz
     - 109.0 fJ
   * - standard-vt
     - 495 MHz
     - 110.7 fJ

The figures first quoted were 283 against 374 MHz for 155.9 against 157.4 fJ.
Their decks are not kept, so the difference cannot be traced. Both put the
hvt ring at 0.76 of the standard-vt frequency for about the same energy a
cycle. The ring's 100 MHz row keeps its margin, although the wiring
capacitance that the deck leaves out will lower the frequency.

::

   mkdir -p build/run/review-34 && cd build/run/review-34 && \
   printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit && \
   for vt in hvt svt; do
     (echo "source ../../../tests/cases/review/ringosc_$vt.spice"; \
      cat ../../../tests/cases/review/ringosc.ctl) | OMP_NUM_THREADS=1 ngspice -p > ringosc_$vt.log 2>&1
   done; grep '^ring' ringosc_hvt.log ringosc_svt.log

Fourth review
-------------

The first two slices, the ngspice session and the characteriser were examined
as built, and eleven cases were raised against them in an issue. Each case
below was repaired with a test that fails on the code before the repair, which
was seen by running the new test against a worktree of commit b205e9a, or
against a scratch copy with the one old line put back where the old code had
already passed. The figures come from the committed Liberty of commit e41154f,
made by ``make lib``.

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
     - With the inverter's LEF moved away, ``tclsh tests/all.tcl`` reported
       a test file error, then 138 passed and 0 failed, and exited 0. An
       error planted halfway through a test file also exited 0.
     - high
     - The runner fails when a file raises, stops before
       ``cleanupTests``, calls ``exit``, or runs fewer tests than the
       ``test`` commands written in it, so every loop must run once.
     - ``tests/runner.test`` on the files of ``tests/cases/runner/``
     - yes
   * - 2
     - With TERM or LANG unset, readline in ngspice scrolled or wrapped
       any command wider than 80 columns, the echo of the characteriser's
       130-character ``alter`` came back cut, and the run stopped.
     - high
     - ngspice is started with ``TERM=dumb``, ``COLUMNS=100000`` and
       ``LC_ALL=C`` whatever the caller holds, and a command longer than
       20,000 characters is refused before it is sent.
     - ``spice-bare-environment``, ``spice-narrow-terminal``,
       ``spice-environment``, ``spice-longest-command``,
       ``spice-length-inside`` and ``spice-length-past``
     - yes
   * - 3
     - The settle tolerance, the doubling limit, the capacitance pick over
       side states, the negative-leakage guard and the leakage gmin could
       each be changed without a test failing, and the test of a crossing
       past the window end was caught by the settling check instead.
     - medium
     - Each limit has a case just inside and just past it, the pick is a
       procedure tested with unequal values in both orders, leakage is
       compared with a separate batch run, and ``edge_timing`` looks for
       the crossing before the settling.
     - ``char-edge-settled-*``, ``char-stub-three-doublings``,
       ``char-stub-four-doublings``, ``char-pin-capacitance-*``,
       ``char-stub-leakage-*``, ``char-ngspice-leakage-states`` and
       ``char-edge-crossing-past-stop``
     - yes
   * - 4
     - The 1e15 shunt was part of every leakage figure. The strap, which
       has no device, leaked 3.24 fW at tt, and the inverter with A low
       read 84.5 fW against 58.5 fW with no shunt.
     - medium
     - The shunt is 1e18 in the sessions and in signoff's
       ``[spice] options`` (first review, R3). The inverter with A low then
       read 58.5 fW at tt, and the strap 0.0032 fW. The fifth review's case
       2 moved the leakage gmin as well.
     - ``char-ngspice-leakage-states`` (every state within 1% of an
       operating point with no shunt) and ``char-ngspice-strap-leakage``
       (below 0.01 fW)
     - yes
   * - 5
     - ``max_capacitance`` was the last load of the grid, so at ss the
       inverter's rise transition at 40 fF was 1.603 ns against a
       ``max_transition`` of 1.5 ns.
     - medium
     - ``max_capacitance`` is the load at which the slowest transition at
       the largest input slew reaches ``max_transition``, interpolated and
       never extrapolated. At ss it is now 37.1 fF, and at tt 40 fF.
     - ``char-max-capacitance-*`` and ``char-built-max-capacitance``,
       which reads both built libraries
     - yes
   * - 6
     - The merge passed a fragment with a table row deleted or ``nan`` in a
       table, and its test matched both brace counts with ``*``.
       ``scripts/specify.tcl`` wrote an empty block for an output with no
       timing group.
     - medium
     - The merge requires every ``values`` table to hold the full 5 x 5
       grid of finite numbers and the cell group to close on its last line.
       Specify fails on an untimed output and on an output that Liberty and
       Verilog do not both declare.
     - ``char-merge-row-deleted``, ``char-merge-nan``,
       ``char-merge-extra-brace``, ``char-merge-library`` and
       ``specify-*``
     - yes
   * - 7
     - A stale GDS counted as built when a generator drew a slice of another
       name. A path holding a space broke ``make``. An unset PDK_ROOT gave
       an error about a missing generator procedure. A merged library
       outlived a failed cell. Two runs of one cell and corner shared a run
       folder.
     - medium
     - The layout rule removes the cell's views before Magic runs, the
       project path is quoted, ``make`` and ``scripts/layout.tcl`` name
       PDK_ROOT when the kit is not loaded, each characteriser run removes
       its corner's merged library, and a session claims its run folder
       with a lock file.
     - ``build-*``, ``char-stub-failure-removes-library``,
       ``char-ngspice-run-folder-in-use`` and ``spice-busy-*``
     - yes
   * - 8
     - The inverter's A pad spanned li1 y 0.99 to 1.16, between the met1
       tracks at 0.85 and 1.19, and a dense routed probe block needed two
       rip-up iterations to clear met1 shorts beside it.
     - medium
     - Every gate pad is drawn up to 1.275, so that it holds an mcon on the
       track at 1.19, and ``fraytick::pin`` refuses an li1 signal pin that
       holds none (Slice template, Met1 tracks). The inverter was redrawn
       and passed signoff's drc, abutment, lvs, lef, logic and arcs checks.
     - ``template-pin-access-*``, ``template-tracks-*`` and
       ``template-pin-refused``. Whether the router now lands on the track
       is for the routed block to show.
     - tests yes, block no
   * - 9
     - ``fraytick::li_wire``, ``template::track``, ``strap_every_um`` and
       ``widest_slice_um`` were read by nothing, so the 27 um limit was not
       enforced. The inverter netlist that the characteriser's tests
       simulated used a standard-vt pull-up.
     - low
     - ``li_wire`` and ``strap_every_um`` are removed, the track pitch
       serves the pin rule, and ``fraytick::slice_width`` refuses more than
       58 sites. The tests simulate the netlists in ``build/extracted``
       that ``signoff extract`` writes, and ``make test`` builds them first.
     - ``template-width-limit``, and the ``char-ngspice-*`` tests
     - yes
   * - 10
     - The third review quoted figures whose decks were not kept, and the
       hand figure of case 3 of the second review left out the node's own
       capacitance.
     - low
     - The decks and scripts are in ``tests/cases/review/`` with their
       commands in the third review, the figures that they do not
       reproduce are replaced, and the DRC item counts of scratch layouts
       are withdrawn. The hand figure of case 3 is now 244 us, 28% above
       the simulation.
     - The commands of the third review and of case 3, and
       ``tests/review.test`` for the two scripts that read their output
     - yes
   * - 11
     - Files opened with a summary of their use, and some names were
       abbreviations.
     - low
     - The touched files were reworded. Style is not tested.
     - none
     - no test

Fifth review
------------

The repairs of the fourth review changed the template (the gate pad and the
pin rule, the enforced slice width), the shunt, ``max_capacitance`` and the
session's environment. The changed plan was examined with only the
requirements beside it. The examination drew scratch columns from the kit's
generators and ran Magic's full rules and the kit's KLayout deck on them,
simulated schematic decks at both corners, and ran ngspice in pipe mode. Its
scratch files are not kept in the project, so the table gives only figures
from the project's own runs and tests, each with its run, and hand figures.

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
     - A leakage bound of 1% against a run with no shunt cannot hold for a
       cell whose true leakage is zero or at the noise floor. The strap,
       which has no device, reads 0.0032 fW at tt in the committed Liberty
       against 0 with no shunt, and a decap of gate capacitors leaks at the
       floor of the solver's arithmetic.
     - medium
     - Holds in part. The strap is held to 0.01 fW alone, and the 1% bound
       applies to figures above it. The decap is not drawn yet, and its
       test must take the same floor.
     - ``char-ngspice-strap-leakage``, and the decap's test
     - strap yes, decap no
   * - 2
     - ngspice puts gmin across every junction, so gmin 1e-15 S adds
       vdd squared times 1e-15 at each reverse-biased junction, the error
       that the shunt was changed for. A comparison at the same gmin cannot
       see it.
     - medium
     - Holds. Leakage and its reference operating point are both taken at
       1e-18 S. With A low at tt, the committed Liberty gives 58.5 fW at
       1e-15 (commit e41154f) and 55.3 fW at 1e-18 (commit aa1cdbd), so
       1e-15 read 6% high.
     - ``char-ngspice-leakage-states``, which fails with the
       characteriser at 1e-15 (seen on a scratch copy)
     - yes
   * - 3
     - The generator draws nwell 0.31 below the pull-up diffusion, so two
       columns 1.38 apart leave nwell tabs 0.29 apart against the 1.27 of
       nwell.2a.
     - high
     - Does not hold for the template as built. ``fraytick::slice`` cuts
       the generator's nwell back to y = 1.305 across the slice, and the
       column pair and the inverter pass Magic's full rules and the kit's
       deck, the inverter also in every abutment.
     - ``make template`` (drc of the column pair) and signoff's drc and
       abutment
     - yes
   * - 4
     - A fixed terminal still cuts an echo. The usable width is COLUMNS
       less the prompt, whose line number comes from a history file that
       every session in HOME shares and grows. A tab in a command is taken
       by readline as completion. A measure named with 20 characters or
       more prints with no space before ``=``, which the session's table
       did not read.
     - low
     - Holds. The 20,000-character limit lies far inside 100,000 columns.
       ngspice now gets the run folder as HOME, a command holding a control
       character is refused before it is sent, and the result row reads a
       name with no space before ``=``. On the code before this a tab held
       the session until its poll limit.
     - ``spice-environment``, ``spice-control-character``,
       ``spice-long-measure-name`` and the classifier's line cases
     - yes
   * - 5
     - A lock file made with O_EXCL survives a session killed with
       ``kill -9`` and refuses every later start.
     - low
     - Does not hold. The lock holds the owner's pid, and a lock whose
       process is gone is taken over.
     - ``spice-busy-stale``
     - yes
   * - 6
     - The pin check looked only for a horizontal track, while the template
       puts signal pins on the vertical tracks too. A gate at x = 0.46
       passed with no mcon site on a vertical track.
     - low
     - Holds. ``fraytick::pin`` now requires an mcon site on a crossing of
       a vertical and a horizontal track. The middle band of a
       transmission-gate column pair lies between two vertical tracks, and
       moving its strip onto one breaks li1 spacing to the neighbouring
       contacts, so the column pair now labels A0 on a met1 pad. The
       transmission-gate cells must do the same.
     - ``template-sites-*``, ``template-pin-access-*`` and
       ``template-pin-refused``
     - yes

The examination found the extended pad clean in single, abutted and flipped
columns with an mcon on the track at 1.19, a met1 landing and met1 on the
neighbouring tracks, and found the slice width figures (58 sites for 26.68 um,
59 for 27.14 um) and a gate-only net at 0 V with 1e18 as the plan states. Its
layouts and decks are not kept, and the project's own covering runs are the
drc and abutment checks of the built slices, ``make template``,
``template-width-limit`` and the first review's R3 command. A met1 landing on
a pad must be wider than tall, because one 0.29 tall would come within 0.125
of the neighbouring tracks against the 0.14 of m1.2. Linear interpolation of a
convex transition curve puts ``max_capacitance`` below the true crossing, so
the rule errs on the safe side.

Sixth review
------------

Drawing ``tgmux2`` and ``tgdff`` changed the plan's characterisation of
sequential cells and sized one device of the flop past the minimum. The
changed plan, with the cells' schematics, was examined with only the
requirements beside it: the flop's three sessions a corner, its constraint
grid of 0.01, 0.15 and 0.5 ns with max_transition 0.5 ns on CLK and D, the
pass condition at 1.1 times the settled time to 90%, the seeded sweep of three
copies, the pulse widths and the pull-up of the master inverter widened to
0.84 um. The examination simulated schematic decks at both corners. Its
scratch files are not kept, so the table gives figures from the project's own
runs only.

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
     - The budget of 0.75 step is judged only at sharp edges. In a
       structure, D comes from a ``tgmux2`` output whose slew is of the
       order of the step, and the setup measured from D's mid-point then
       exceeds the budget. The widened pull-up moves the master's trip
       point, trading rising-D margin for falling-D margin.
     - high
     - Holds in part. The budget of R1 protects the arrival tests, which
       drive D and CLK from sources, and ``doc/tgdff.rst`` now states that
       it is judged at 0.01 ns. At a data slew of 0.5 ns (clock 0.01 ns)
       the Liberty of commit a09bd00 gives setups of 217.5 ps (D rising) and
       250.3 ps (D falling) at tt, and 296.7 and 308.9 ps at ss, far over
       the budget. A structure that feeds D through ``tgmux2`` must put its
       step against the setup at its own D slew, and its driver is sized
       when ``delaymon`` is assembled. In the extracted flop the falling
       edge needs the longer setup at every point of the grid at both
       corners, so the trade does not reverse the edges there.
     - The setup table of ``doc/tgdff.rst`` and the Liberty's grid; the
       ``delaymon`` tap-step rows
     - table yes, ``delaymon`` no
   * - 2
     - At the least passing offset the clock-to-output delay is pushed out
       by about 10%, while a push-out of 1% counts as disturbed in the
       sign-off's re-simulation, so every constraint could be judged not
       working.
     - medium
     - Does not hold. Signoff's arcs check simulates each setup, hold and
       pulse width of the flop again at one grid point and finds the cell
       working at the table's value and disturbed 30% short of it, at both
       corners.
     - signoff arcs (setup, hold and pulse items of
       ``fraytick__tgdff_1``)
     - yes
   * - 3
     - A small or negative constraint, such as a falling-D hold of
       -10.5 ps, leaves 30% short within the 2 ps bracket of the search, so
       the cell can still work undisturbed there and the table reads too
       much.
     - medium
     - Holds in part. Signoff judged the falling-D hold at its grid point
       and found it disturbed 30% short. Its other points are not judged,
       and the bracket is kept at 2 ps.
     - signoff arcs at its grid point
     - yes
   * - 4
     - A pulse width floored at the clock ramp reads too much at slow
       clocks. A narrower pulse that turns back before the rail still
       stores the data, so 30% short of the floor the cell works.
     - medium
     - Holds. Pulses now keep the slope of a full ramp, and one narrower
       than the ramp turns back short of the rail, as a slow clock does.
       The floor is gone.
     - ``flop-pulse-*``; signoff arcs judge the pulse at 0.01 ns only
     - yes
   * - 5
     - The separate deck's test claimed that D 6 ps later than the setup
       is not stored, while such a D is still stored with a large
       push-out.
     - medium
     - Holds in part. The deck reads Q where the pass condition reads it,
       at 1.1 times the time to 10% of a copy whose D settled 1 ns before,
       so it checks the pass condition with code of its own. Its name and
       the documentation now say so.
     - ``flop-ngspice-setup-fall``
     - yes
   * - 6
     - Three sessions a flop and corner break the one session a corner of
       the requirements and cost three model loads, the 40 fF copy does not
       settle in the first clock-to-output phase at ss, so every row there
       runs twice, and the flops still to come do not fit the 12-minute
       share.
     - medium
     - Holds in part. The requirement of one session a corner is the
       suite's. Characterisation keeps one ngspice process per cell and
       corner at a time, three in turn, because copies idle in a shared
       circuit cost as much as busy ones. A row that misses now keeps its
       doubled phases for the rows after it, so one row repeats at ss. The
       measured times are in ``doc/ci.rst``, and the share for ``errdff``
       and ``c2mosdff`` stays an open item.
     - ``doc/ci.rst``, with the time of ``errdff`` (eighth review, case 5)
     - yes
   * - 7
     - Ramp and slew are not defined, and a ramp equal to the slew figure
       moves CLK to Q by more than the 5% of the re-simulation.
     - medium
     - Does not hold. Every ramp runs 0 to 100% in the slew divided by
       0.6, the 20 to 80% thresholds of the library, and signoff's
       re-simulation finds every delay and slew within its bound at both
       corners.
     - signoff arcs
     - yes
   * - 8
     - The first hold sweep puts its earliest D edge just after the clock
       falls, ngspice runs backward PWL times with a warning, and a
       "Timestep too small" abort is not retried.
     - low
     - Holds in part. ``fraytick::char::edges`` refuses ramps that overlap
       or run backward, the hold edge is placed after the clock fall by
       construction, and an abort stops the run as an error. No retry is
       made.
     - ``flop-edges-overlap``
     - yes

The examination found the eight leakage states held by node sets at both
corners, with wrong states showing on Q where node sets are left out, and a
three-flop shift register working with clock ramps up to 2.5 ns at ss. Its
energy and pin capacitance figures agreed with the plan's definitions.

Seventh review
--------------

Drawing ``errdff`` and building the suite changed the plan: the cell's schematic (the
main flop of ``tgdff``, a shadow latch with its own clock inverters, and a comparator of two
transmission gates and an inverter driving ERR), its Liberty with a ``ff`` and a ``latch``
group, the characterisation of the latch's setup, hold and pulse width against CLKD and of
the arcs of ERR, the suite's 24-copy arrival sweep and the two planted faults. The changed
plan was examined with only the requirements beside it. The examination simulated schematic
decks at both corners. Its scratch files are not kept, so the table gives figures from the
project's own runs only.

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
     - The arcs of ERR are taken in one state of the other store: CLK to ERR
       with the shadow latch at 0, and CLKD and D to ERR with the main flop
       at 0. The other state is slower, because one comparator gate of each
       pair turns on only after s3 has followed s2, and signoff takes the
       slowest side state.
     - high
     - Holds. Every arc of ERR is now taken with the other store at 0 and
       at 1 in one row of 30 events, and the table gives the slower state
       with its slew and energy. In ``signoff run signoff/fraytick.toml`` at
       commit 7e562e4, the arcs item CLKD to ERR falling at tt (40 ps, 6 fF)
       finds 411.2 to 609.1 ps over the side states, where the table gives
       609.1 ps; a table of the faster state failed that item.
     - signoff arcs of ``errdff`` at both corners; ``flop-shadow-events-cover``
     - yes
   * - 2
     - With the comparator gated by Q, the load on Q sets the delay of ERR,
       while the Liberty tables of ERR are indexed by ERR's own load.
     - high
     - Holds for the plan as first written. The comparator is gated by the
       slave's inner nodes s2 and s3 instead. At tt with 2 fF on ERR, CLK to
       ERR at 90% moves by less than 1% when the load on Q goes from 0.5 to
       40 fF, while CLK to Q more than doubles.
     - ``flop-ngspice-err-q-load``
     - yes
   * - 3
     - The characterisation of ``errdff`` with its CLKD arcs overruns the
       12-minute share on two cores.
     - medium
     - Holds. The sweeps now start from a state preloaded by node sets,
       which saves each trial the two clock edges and settling phases that
       loaded the opposite level, later rows of a table are seeded from the
       row above, and the copy with 40 fF runs its long settling phases in a
       session of its own. The measured times and the shares are in
       ``doc/ci.rst``.
     - ``doc/ci.rst``
     - yes
   * - 4
     - The energy of a D edge depends on which stores are open: with both
       open it is about three times that with the master alone, and the
       plan gave D no power table.
     - medium
     - Holds in part. The plan's text left D out, and the characteriser
       wrote one table with the master open. D now has two power tables,
       with the master open (when "!CLK & CLKD") and with both stores
       closed (when "CLK & CLKD"). With the shadow latch open every D edge
       moves ERR, and ERR's power from D (when "!CLKD") holds it.
     - signoff arcs, energy items of ``errdff``
     - yes
   * - 5
     - Holds of the shadow latch lie within a few ps of zero, where 30% short
       of the table is within the search's 2 ps bracket.
     - low
     - Holds in part. Signoff judges each constraint at one grid point,
       finds the cell working there and disturbed 30% short of it. At that
       point the Liberty of commit cd48274 gives the shadow latch's holds at
       tt as -78.5 and -96.3 ps.
       Points that signoff does not judge may read up to 2 ps too much, as
       the sixth review's case 3 records. No change.
     - signoff arcs
     - yes
   * - 6
     - A check of the suite that fails makes the bench exit non-zero, so a
       planted fault reads as "not measured", which signoff counts as a
       crash and not a catch.
     - high
     - Holds, found while the cut-clock fault was planted. The suite prints
       a failed check by name and counts it in the figure ``suite_misses``,
       which a row of the project's configuration holds at zero, and exits
       non-zero only when a simulation, a setting or a file fails.
     - ``suite-exec-misses``; signoff faults, ``cut_delayed_clock_arrival``
     - yes

The examination found the 24-copy arrival sweep passing at both corners, the cut delayed clock
raising ERR one step past the CLKD edge, and OpenSTA reading the ``ff`` and ``latch`` groups
without a warning and checking D's hold against CLKD at the window plus the hold.

Eighth review
-------------

Building ``errdff`` changed its characterisation and the suite again, and the changed plan
was examined with only the requirements beside it: the sweeps that start from a state
preloaded by node sets in two sessions a corner, the seeds from the row above, the row of 30
events that takes every arc of ERR in both states of the other store with the 40 fF copy in a
session of its own, the comparator gated by s2 and s3, D's two power tables, and the suite's
own checks counted in ``suite_misses``. The examination simulated schematic decks at both
corners. Its scratch files are not kept, so the table gives figures from the project's own
runs only.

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
     - ERR rises for data that arrives before the CLK edge, because the shadow
       latch is open and passes D at once while Q changes only after the
       edge. The pulse lasts until Q has followed, about a CLK to ERR delay
       after the edge, and at ss it can outlast a short window.
     - high
     - Holds in part. ERR is specified as meaningful while CLKD is high, and
       the arrival rows read it there, 6 steps after the CLKD edge. Its
       value is settled only once the CLK to ERR delay from the CLK edge and
       the D to ERR delay from the last D before the CLKD edge have passed
       (1.08 and 0.76 ns at ss), which a structure's window and read time
       must allow and the datasheet must state. Gating ERR with CLKD would
       hide the pulse but not the late settling, so the cell is unchanged.
     - ``errdff_err_before_edge``; ``doc/errdff.rst``, detection window
     - yes
   * - 2
     - The start check reads only Q, and the shadow latch's low-pulse trial
       relies on node sets for the latch, which a misspelled node name would
       leave out in silence.
     - medium
     - Holds in part. A node set on a missing node already stops the session,
       because ngspice's warning matches no row of the session's table. The
       trials now also check ERR at time 0: low for a setup and a pulse, high
       for a hold, each within a tenth of vdd.
     - ``flop-start-limits``; the characteriser's own runs
     - yes
   * - 3
     - The energy of a CLK edge depends on the shadow latch's state, and ERR's
       load energy could be counted in Q's table.
     - medium
     - Does not hold. The event's energy is taken less the CV2 of every load
       that it charges, Q's and ERR's, and Q's table takes the state whose
       delay is slower. In ``signoff run signoff/fraytick.toml`` at commit
       7e562e4, the arcs item of Q's energy at tt gives 108.1 fJ in the table
       against 103.5 fJ in ngspice.
     - signoff arcs, energy items of ``errdff``
     - yes
   * - 4
     - Arrival points one step from the raw clock edges cannot lie just past
       the limit for both D polarities when the step is small.
     - medium
     - Does not hold for the specification's steps of 80 and 160 ps. Every
       setup and hold of both stores is below 0.75 step at both corners
       (``doc/errdff.rst``), so one step past each edge lies past the limit
       of either polarity, and the sweep adds points at two and three steps.
     - the arrival rows; ``suite-errdff-*``
     - yes
   * - 5
     - Characterisation overruns its 12-minute share on two cores.
     - medium
     - Holds. Measured at 1250 s on two cores, and 1075 s once the longest
       runs start first. The CI budget moves 10 minutes from the signoff
       run's share, which used under 3 minutes, to characterisation, and the
       cut of the sweeps is due before the C2MOS flop. A row that misses
       doubles its phases at most three times, then fails.
     - ``doc/ci.rst``
     - yes
   * - 6
     - A test file of the suite that fails while loading would lower
       ``suite_misses`` instead of failing the bench.
     - low
     - Does not hold. The runner fails a file that stops with an error or
       runs fewer tests than it holds, in counted mode as well, and the
       suite then exits non-zero.
     - ``runner-error-halfway``, ``runner-empty-loop``
     - yes

The examination found the node sets holding every closed latch at both corners, the setup
searches monotonic near their limits, and the cut delayed clock caught by ERR's value with and
without the shunt.
