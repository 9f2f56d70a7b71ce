Error-detecting flip-flop
=========================

``fraytick__errdff_1`` tells whether data reached a flip-flop late. Its main flop is the
transmission-gate flop of ``fraytick__tgdff_1`` and samples D on the rising edge of CLK. A
shadow latch beside it follows D while the delayed clock CLKD is low and holds from the
rising edge of CLKD. CLKD is CLK delayed by the detection window, and it comes from outside
the cell so that a structure can set the window. A comparator raises ERR while the two
disagree, which happens when D changed after the CLK edge and before the CLKD edge. ERR is
meaningful while CLKD is high.

=====  =========  ===================================================================
Pin    Direction  Function
=====  =========  ===================================================================
D      input      data, stored by the main flop on the rising edge of CLK and by the
                  shadow latch on the rising edge of CLKD
CLK    input      clock
CLKD   input      CLK delayed by the detection window
Q      output     the main flop's stored data
ERR    output     high when the main flop and the shadow latch disagree
VPWR   inout      supply
VGND   inout      ground
VPB    inout      nwell, tied by the strap
VNB    inout      substrate, tied by the strap
=====  =========  ===================================================================

Circuit
-------

The main flop has the devices and net names of ``fraytick__tgdff_1`` (see its document),
including the widened pull-up XMIP. The rest is:

=======================  =========================  ======================================
Stage                    Devices                    Nets
=======================  =========================  ======================================
Delayed clock inverters  XDBN/XDBP, XDIN/XDIP       CLKD to dclkb, dclkb to dclki
Shadow input gate        XHTN (dclkb), XHTP         D to h1
                         (dclki)
Shadow inverters         XHIN/XHIP, XHFN/XHFP       h1 to h2, h2 to h3
Shadow feedback gate     XHKN (dclki), XHKP         h3 to h1
                         (dclkb)
Comparator gates         XXAN (s2), XXAP (s3),      h3 to x while Q is high, h2 to x
                         XXBN (s3), XXBP (s2)       while Q is low
Error inverter           XEN/XEP                    x to ERR
=======================  =========================  ======================================

The shadow latch is a copy of the master latch with its own clock inverters, and it needs
the same widened pull-up. Node x takes the shadow latch's level
when the main flop holds 1 and its inverse when it holds 0, so ERR is Q xor the shadow
latch. The comparator's gates are the slave's inner nodes s2 and s3, which carry Q's level
and its inverse. Gated from Q itself, the comparator could not switch before Q passed its
threshold, so the load on Q would set the delay of ERR, which the Liberty tables of ERR,
indexed by ERR's own load, cannot express.

Every device is 0.42/0.15 with an hvt pull-up, except XMIP and XHIP.

Sizing exceptions
~~~~~~~~~~~~~~~~~

XMIP and XHIP, the pull-ups of the master's and the shadow latch's first inverters, are
0.84/0.15. A falling D must raise m2 (or h2) before the feedback gate closes the loop. With
0.42 the flop's falling-D setup was 98.4 ps at tt and 178.1 ps at ss, over the budget below.
The figures and the run that made them are in the transmission-gate flip-flop's document.

Layout
------

The cell is 52 sites (23.92 um) wide. From the left it holds the main flop as in
``tgdff``, the output inverter, the comparator's two columns, the error inverter, the shadow
latch and its clock inverters. D runs to the shadow latch on met1 at y = 1.53, so the main
flop's clki crosses to its slave on 1.87 instead. The slave hands s1 to the output inverter
on 2.21, s2 to the comparator on 0.85 and s3 on 1.19, and the shadow latch's transmission
gates keep their outer net on li1, so that Q leaves the cell to the right on 2.21 and ERR on
0.85. Every pin is on li1, and their access points are given in the slice template's table.
The two sites over the 50 of the first drawing pay for the error inverter beside the
comparator and the latch's outer net on li1.

Detection window
----------------

A data change that reaches D after the CLK edge and before the CLKD edge raises ERR, because
the main flop has kept the old level while the shadow latch takes the new one. ERR must be read
while CLKD is high, and it falls again when the next CLK edge loads the main flop or when CLKD
falls and the shadow latch follows D again. The window is the delay from CLK to CLKD, which
the structure around the cell sets.

ERR is settled only once the CLK to ERR delay has passed since the CLK edge and the D to ERR
delay since the last change of D before the CLKD edge (at 2 fF, 0.60 and 0.42 ns at tt, 1.06
and 0.78 ns at ss, from the table below). Before that it may show the old comparison, and data
that arrives before the CLK edge raises it briefly, because the open shadow latch passes D at
once while Q changes only after the edge. The arrival tests read ERR 6 steps after the CLKD
edge and 12 steps after the CLK edge, which is later than both.

Data launched by the same CLK edge through a short path also reaches the shadow latch before
it closes. It raises ERR although no path was late. Every path into D therefore needs a least
delay from the CLK edge of the window plus the shadow latch's hold against rising CLKD. The
Liberty carries that hold, and a block must constrain CLKD as CLK with the window as clock
latency, never as a clock of its own, so that STA checks it against the same cycle (second
review, case 4).

An STA run shows the difference on a ``tgdff`` that drives an ``errdff`` directly, with a
10 ns period and a two-cell Liberty written for the run (250 ps from CLK to Q, 20 ps hold).
With CLKD declared as its own clock shifted by 0.4 ns, OpenSTA checks the hold of D against
CLKD with the data of the next cycle (arrival 10.25 ns, required 0.42 ns) and reports 9.830 ns
of slack. With CLKD as the same clock with 0.4 ns of source latency, it checks the same cycle
(arrival 0.25 ns, required 0.42 ns) and reports -0.170 ns, which hold repair can fix. The run
uses the files of ``tests/cases/review/`` as committed in 5b1d534, from the project root::

   mkdir -p build/run/review-4 && cd build/run/review-4 && \
   for sdc in phase latency; do
     CLKD_SDC=clkd_hold_$sdc.sdc sta -no_init -exit ../../../tests/cases/review/clkd_hold.tcl > $sdc.log 2>&1
   done; grep -E 'Endpoint|slack|required time|arrival time' phase.log latency.log

Setup and hold against the step
-------------------------------

The arrival tests move D one data-arrival step S from each edge, 80 ps at tt and 160 ps at
ss, so the main flop's master and the shadow latch must each settle within 0.75 step, 60 and
120 ps. The budget is judged at clock and data slews of 0.01 ns, the edges of the arrival
tests. A positive setup is the time by which D must settle before the clock's mid-point, a
positive hold the time for which it must stay after it, and the D edge named is the one that
moves. The main flop is timed against CLK, the shadow latch against the rising edge of CLKD.

======  ======  ============  ==========  ==========  ==========  ==========
Corner  Budget  Store         Setup,      Setup,      Hold,       Hold,
                              D rising    D falling   D rising    D falling
======  ======  ============  ==========  ==========  ==========  ==========
tt      60 ps   main flop     18.8 ps     38.7 ps     30.5 ps     -16.4 ps
tt      60 ps   shadow latch  27.0 ps     34.0 ps     -14.1 ps    -39.8 ps
ss      120 ps  main flop     65.6 ps     73.8 ps     48.0 ps     -30.5 ps
ss      120 ps  shadow latch  72.7 ps     59.8 ps     -45.7 ps    -68.0 ps
======  ======  ============  ==========  ==========  ==========  ==========

With both slews at 0.15 ns the falling-D setups at tt are over the budget, 66.8 ps for the
main flop and 68.7 ps for the shadow latch, as for ``tgdff``. An arrival test driven with
such edges at tt would sit within a few ps of the cell's own limits. At ss the same point
gives at most 97.7 ps (the main flop's rising-D hold), within 120 ps.

============================  ==========  ==========
Figure                        tt          ss
============================  ==========  ==========
CLK to Q rising               329.9 ps    570.1 ps
CLK to Q falling              300.3 ps    519.4 ps
CLK to ERR rising             603.2 ps    1055.4 ps
CLK to ERR falling            571.1 ps    1020.4 ps
CLKD falling to ERR rising    426.7 ps    719.8 ps
CLKD falling to ERR falling   581.6 ps    1051.6 ps
D to ERR rising               296.7 ps    501.2 ps
D to ERR falling              417.7 ps    781.3 ps
Least high pulse on CLK       209.6 ps    378.3 ps
Least low pulse on CLK        245.9 ps    441.6 ps
Least low pulse on CLKD       189.7 ps    336.2 ps
CLK capacitance               1.42 fF     1.38 fF
CLKD capacitance              1.47 fF     1.43 fF
Mean leakage                  39.5 pW     57.1 pW
============================  ==========  ==========

Delays are at an input slew of 0.04 ns and 2 fF, ERR's the slower of the two states of the
other store, and pulse widths at 0.01 ns. ERR lags Q by the slave's second inverter, the
comparator and the error inverter.

The figures of this section come from ``lib/fraytick__tt_025C_1v80.lib`` and
``lib/fraytick__ss_100C_1v60.lib`` of commit f71e30a, which ``make lib`` wrote from the
netlist that ``signoff extract`` gave (capacitance only).

D capacitance
-------------

D drives the input gates of the master and of the shadow latch, so its load depends on which
of them is open. It is greatest with CLK and CLKD both low, when both are open, as they are
from the falling edge of CLKD to the next rising edge of CLK in every cycle. It is least with
both high. The Liberty gives D's capacitance as the greatest charge over swing over the four
level pairs of CLK and CLKD, and the least as the low end of ``rise_capacitance_range`` and
``fall_capacitance_range``, which OpenSTA uses in hold analysis.

=========================================  ==========  ==========
Figure                                     tt          ss
=========================================  ==========  ==========
D capacitance, both stores open            13.81 fF    14.00 fF
Low end of the range, both stores closed   5.19 fF     5.31 fF
=========================================  ==========  ==========

Rise and fall agree within 0.01 fF. The figures come from the libraries that ``make lib``
wrote at commit 3d10378, committed with it.

Arrival tests
-------------

The suite drives 24 copies of the extracted cell in one transient at each corner. CLK and CLKD
are shared ideal sources with 0.01 ns edges (20 to 80%). The data-arrival step S is the
corner's ``step`` parameter, 80 ps at tt and 160 ps at ss, and every time of the test is a
whole number of steps:

====================================  ===========================================
Event                                 Time after the first CLK rise
====================================  ===========================================
CLK high, each cycle                  14 S of a 28 S period
CLKD                                  CLK delayed by the window of 6 S
D moves, CLK sweep                    28 S plus -3, -2, -1, 1, 2 or 3 S
D moves, CLKD sweep                   34 S plus -3, -2, -1, 1, 2 or 3 S
Q and ERR are read                    40 S, while CLKD is high
====================================  ===========================================

Each offset is run with D rising and with D falling, and each copy has 2 fF on Q and on ERR.
The first cycle loads the old level into both the main flop and the shadow latch. The
specification's rows take the worse polarity at the offsets one step past each limit:

==========================  =====================  =============================  ===========
Row                         Offset                 Figure                         Limit
==========================  =====================  =============================  ===========
errdff_err_before_edge      1 S before CLK         ERR, the farther from ground   -0.1 to 0.1
errdff_q_before_edge        1 S before CLK         share of the new level on Q    0.9 or more
errdff_err_after_edge       1 S after CLK          ERR, the lower                 0.9 or more
errdff_err_window_end       1 S before CLKD        ERR, the lower                 0.9 or more
errdff_err_past_window      1 S after CLKD         ERR, the farther from ground   -0.1 to 0.1
==========================  =====================  =============================  ===========

ERR is given as a share of vdd. The suite prints every point of the sweep as well
(``errdff_sweep_NAME_err`` and ``errdff_sweep_NAME_q``), and its own checks in
``tests/suite/errdff.test`` require ERR low before the CLK edge and past the CLKD edge and
high in between, and Q new only before the CLK edge, each within a tenth of vdd of its rail.
A check that fails is printed by name and counted in ``suite_misses``, which a row of
``signoff/fraytick.toml`` holds at zero.

Faults
------

Two planted faults are caught by signoff's faults check, each a patch of the generator under
``tests/faults/`` that is applied to a copy of the project:

=====================  ===================================================  ========================
Patch                  Damage                                               Caught by
=====================  ===================================================  ========================
cut_delayed_clock      CLKD's pin is cut off from the gate of the first     lvs, and the row
                       delayed-clock inverter                               errdff_err_past_window
swap_d_clk             the D and CLK pins change places                     lvs
=====================  ===================================================  ========================

With CLKD cut, the inverter's gate touches only gates, and ``rshunt`` (1e18 ohm) holds it at
0 V. The shadow latch then stays open, follows D past the CLKD edge, and ERR reads high one
step after it. Without the shunt, the level of such a net is left to the solver. On a
schematic inverter pair whose input touches only gates, at ss and 100 C, the operating point
leaves the input at 0.727 V with no shunt and at 0 V with 1e18. The deck is as committed in
f90c225, and this command, run at commit 26c65c4, gives those figures::

   mkdir -p build/run/review-r3 && cd build/run/review-r3 && \
   printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit && \
   (echo "source ../../../tests/cases/review/rshunt_pair.spice"; \
    cat ../../../tests/cases/review/rshunt.ctl) | OMP_NUM_THREADS=1 ngspice -p > pair.log 2>&1; \
   grep '^shunt' pair.log

Characterisation
----------------

The characteriser treats the cell as the flip-flop of ``doc/tgdff.rst`` with a shadow latch
beside it, in the same three sessions a corner, and adds what the latch and ERR need.

* Leakage comes from 24 copies, one per state of CLK, D, Q, CLKD and ERR that the cell can
  hold (while CLKD is low, ERR is Q xor D), with node sets on the master, the slave, the
  shadow latch and x.
* Delays, slews and energies come from one transient per input slew, in which CLK, D and
  CLKD step through 33 events. They take Q from CLK, and ERR from CLK, from CLKD falling
  (the latch opening) and from D through the open latch. The last two events move D with CLK
  and CLKD both low, and give only its charge. Each ERR arc is taken with the other
  store at 0 and at 1, and the table gives the slower. The two states differ because one
  comparator gate of each pair turns on only when s3 has followed s2. In ``signoff run
  signoff/fraytick.toml`` at commit dfac0ec, the arcs item of CLK to ERR falling at tt (10 ps
  slew, 6 fF) finds 512.5 to 612.4 ps over the side states, where the table gives 600.0 ps,
  and the item of CLKD to ERR falling (40 ps, 6 fF) finds 401.9 to 627.8 ps, where the table
  gives 627.8 ps.
* The energy of an event is taken less the CV2 of every load that it charges, Q's and ERR's,
  and Q's table takes the state of the shadow latch whose delay is slower. In the same signoff
  run, the arcs item of Q's energy at tt gives 101.0 fJ in the table against 101.7 fJ in
  ngspice.
  The copies with 0.5, 2, 6 and 15 fF run in one session, and the copy with 40 fF in a
  session of its own with phases twice as long, because Q and ERR under 40 fF need them to
  settle to 0.1% of vdd.
* Setup and hold against CLKD are taken as for CLK, with CLK held high and the main flop
  holding the opposite of the level that the latch must store, so that ERR rises when the
  latch stores it. The settled time of the pass condition is the slower of D to ERR rising
  and falling through the open latch. CLKD gets a low pulse width, the open phase that must
  pass D.

Tests
-----

``tests/flop.test`` holds the latch's storage levels and leakage states, its trial roles, a
start just past a tenth of vdd from the preloaded level in both senses, a check that the
shadow row's events take every arc of ERR in both states of the other store and move D in
all four level pairs of CLK and CLKD, a row run on stub waves, and two decks of its own. One
deck shows ERR's delay from CLK unmoved by the load on Q. The other takes D's charge at tt
with CLK and CLKD held at each level pair, and the charge with both low and with both high
must be within 5% of the built Liberty's D capacitance and of the low end of its range.
``tests/specify.test``
checks the specify block of a hand-written Liberty with the latch, and ``tests/char.test``
that both built libraries carry D's setup and hold against rising CLKD.
``tests/suite.test`` holds the suite's levels just past each tenth of vdd, the worse of two
fixtures in both orders, missing or garbled settings, a netlist without CLKD, a missing
netlist and a garbled ngspice line that fail the bench, and failed checks counted in
``suite_misses``. In the suite itself, at both corners, ``tests/suite/errdff.test`` sets the
reading one step after CLK with D falling beside a deck of its own, whose times are written out
apart from the bench's schedule.
Signoff's arcs check simulates every setup, hold and pulse width of the cell again at one grid
point and finds it working there and disturbed 30% short of it, and its spec check judges the
five arrival rows at both corners.
