Routed block
============

``fraytick_block`` is a small monitored path placed and routed with every row cell of the
library among the kit's cells. Four ``fraytick__tgdff_1`` form a shift register from SI to
SO. A tree of three ``fraytick__tgmux2_1`` passes the tap that SEL selects to D of a
``fraytick__errdff_1``, which flags data that reaches it late. Sixteen
``fraytick__ringinv_1`` stages make the delayed clock CLKD from CLK, so CLKD is the same
clock edge delayed by the detection window. ``fraytick__strap_2`` is the tap cell. Kit cells
buffer the ports, and the flow adds its hold buffers and the kit's fill. The netlist is
``block/fraytick_block.v``, written by hand.

========  =========  ============================================================
Port      Direction  Function
========  =========  ============================================================
CLK       input      clock, the only one
SI        input      shift register input, stored in stage_0
SEL[1:0]  input      tap select, 0 to 3 picks stage_0 to stage_3, static while CLK
                     runs
Q         output     the monitor's stored tap
ERR       output     the monitor's error flag, meaningful while CLKD is high
SO        output     shift register output, stage_3
========  =========  ============================================================

====================================  ===================================  ============================
Instances                             Cell                                 Function
====================================  ===================================  ============================
stage_0 to stage_3                    ``fraytick__tgdff_1``                shift register
select_low, select_high, select_tap   ``fraytick__tgmux2_1``               4:1 tap select, SEL[0] in
                                                                           the first level and SEL[1]
                                                                           in the second
delay_1 to delay_16                   ``fraytick__ringinv_1``              CLKD from the clock net
monitor                               ``fraytick__errdff_1``               monitored flop
clock_buffer                          ``sky130_fd_sc_hd__clkbuf_2``        clock input, drives all six
                                                                           clock loads
data_buffer, select_buffer_0 and 1    ``sky130_fd_sc_hd__buf_2``           input buffers
q_buffer, err_buffer, shift_buffer    ``sky130_fd_sc_hd__buf_2``           output buffers
TAP_TAPCELL_ROW_*                     ``fraytick__strap_2``                well straps, 13, placed by
                                                                           tapcell
hold1 to hold3                        ``sky130_fd_sc_hd__dlygate4sd3_1``   hold buffers inserted by
                                                                           the flow
====================================  ===================================  ============================

Timing constraint
-----------------

The clock period is 10 ns. CLK is the only clock and is propagated, so CLKD reaches the
shadow latch as the CLK edge delayed by the ring stages. OpenSTA then checks the hold of D
against the rising CLKD that follows the CLK edge which launched D. SI has an input delay of
2 ns (0.3 ns least, the clock to output delay of a kit flop outside the block), and the
outputs have an output delay of 2 ns. SEL is a false path, because it changes only while
the clock is stopped. ERR is read only while CLKD is high, so the paths that a falling CLK
edge launches to ERR, which open the shadow latch through the ring, are false. Without that
exception the path from CLKD falling through the open latch to ERR missed the ss setup by
0.108 ns at commit 19f36f7. The constraint is ``block/constraint.sdc``.

Declaring CLKD as a clock of its own, shifted by the window, checks the hold against the
wrong edge. OpenSTA then holds D launched by the next CLK edge, 10 ns later, against the
CLKD edge at 0.83 ns, and the check passes with most of a period of slack. The test
``block-edge-own-clock`` of ``tests/block.test`` runs that constraint
(``tests/cases/block/clkd_clock.sdc``) on the block's netlist, requires OpenSTA's slack to
exceed 5 ns and the edge check to refuse the path, and ``block-edge-constraint`` requires
the check to pass with the block's own constraint. A
netlist with an odd number of ring stages is refused too (``block-edge-odd-ring``), because
its CLKD rises on the falling CLK edge.

Hold is repaired in the flow against this check. D of the monitor receives data launched by
the same CLK edge, which must not reach the shadow latch before CLKD rises (see
``doc/errdff.rst``). The tap paths are shorter than the window, so hold repair adds three
``dlygate4sd3_1``: before the monitor's D, after select_high, and on stage_3's input to
select_high.

Building
--------

``make block`` runs the OpenROAD-flow-scripts Makefile of ``$FLOW_HOME`` with
``DESIGN_CONFIG=block/config.mk`` and ``WORK_HOME=build/block``, on the stock sky130hd
platform with the project's LEF, tt Liberty and GDS from ``build/lef``, ``build/lib`` and
``build/gds`` added through ``ADDITIONAL_LEFS``, ``ADDITIONAL_LIBS`` and ``ADDITIONAL_GDS``.
The flow's Makefile serves because ``SYNTH_NETLIST_FILES`` makes its synthesis step copy
the netlist unchanged. The target first removes ``build/block``, then runs the flow with
``NUM_CORES`` set to ``JOBS``, and ``block/collect.tcl`` copies ``6_final.odb`` and
``6_final.gds`` to ``build/block``, where signoff's ``[routed]`` entry reads them, only
when both were written and the router's last count of violations is 0 with an empty
violation report. Otherwise the target fails with a message that starts with ``block:``,
as it does when ``FLOW_HOME`` holds no flow or the flow stops. Every instance of the
netlist keeps its name and cell through the flow, with the settings below.

===============================  ==================================  ==========================================
Setting                          Value                               Reason
===============================  ==================================  ==========================================
``SYNTH_NETLIST_FILES``          ``block/fraytick_block.v``          the netlist is placed as written
``DIE_AREA``, ``CORE_AREA``      42.32 by 40.80 um, core of 68       the platform's power grid needs 28.8 um
                                 sites by 11 rows                    of core in each direction for its first
                                                                     met4 and met5 straps (PDN-0185)
``TAPCELL_TCL``                  ``block/tapcell.tcl``               ``fraytick__strap_2`` at distance 14, and
                                                                     the step fails if a row has no strap
``POST_SYNTH_TCL``               ``block/keep.tcl``                  the kit buffers, ring stages, clock net
                                                                     and ring nets are dont_touch, with their
                                                                     supply pins connected first
``GPL_TIMING_DRIVEN``            0                                   timing-driven placement removes the
                                                                     netlist's buffers and adds its own
``DONT_BUFFER_PORTS``            1                                   the netlist buffers its ports
``CTS_ARGS``                     ``-clk_nets CLK``                   the port net has one load, clock_buffer,
                                                                     so no tree is built
``OR_SEED``                      1                                   one seed for the detailed router
===============================  ==================================  ==========================================

The project's power tables take the input slew as ``input_transition_time``, as the kit's
do. OpenSTA refuses power tables indexed by ``input_net_transition`` (STA-0226) and then
crashes when it reports power, which stopped the flow's power reports until the Liberty
writer was changed. The test ``block-power`` of ``tests/block.test`` reports the block's
power with the project's Liberty.

The step took 112 s under ``taskset -c 0,1`` on an 8-core machine that other jobs were
using, within its 5 minutes, at commit dee2a2e (``time taskset -c 0,1 make block JOBS=2``).
Of that time 68 s is the flow's own stages, mostly clock tree synthesis with hold repair,
global routing and detailed routing.

Results
-------

The figures below come from ``tclsh block/figures.tcl`` after ``make block``, both at commit
3d10378, with the 52-site ``errdff``. Areas are from the routed odb, and slacks from OpenSTA
on the routed netlist with the SPEF that OpenRCX wrote in the flow's last step, using the
kit's Liberty and the project's (``lib/fraytick__tt_025C_1v80.lib`` at tt,
``lib/fraytick__ss_100C_1v60.lib`` with the kit's ``sky130_fd_sc_hd__ss_100C_1v60.lib`` at
ss). The same wiring is used at both corners.

==============================  ============
Figure                          Value
==============================  ============
Die area                        1726.66 um2
Core area                       935.90 um2
Cell area, fill excluded        411.64 um2
Instances, fill excluded        47
Utilisation of the core         44.0%
==============================  ============

===================================  ============  ============
Figure                               tt            ss
===================================  ============  ============
Worst setup slack                    4.732 ns      1.846 ns
Worst hold slack                     0.218 ns      0.157 ns
Hold slack of D against CLKD         0.451 ns      0.982 ns
Window, CLK to CLKD                  0.894 ns      1.539 ns
===================================  ============  ============

The worst setup path at ss runs from stage_3 through the tap select and the monitor to ERR.
The worst hold path runs from SI to stage_0.

Detailed routing ended with 0 violations. ``signoff run signoff/fraytick.toml`` at the same
commit passed ``routed``: every row cell is used as now drawn, and the block passes Magic's
and KLayout's DRC, and LVS.

Window against ngspice
----------------------

The window is the arrival of the rising CLKD at ``monitor/CLKD`` less the arrival of the
rising clock at ``delay_1/A``, read from the capturing clock path of the hold check of D
against CLKD. ngspice simulates the same sixteen stages on the extracted netlists of
``build/extracted``, at tt with the kit's models, with the monitor's extracted netlist as
the load of the last stage. The input is a ramp with the STA slew at ``delay_1/A``. The
routed load of each ring net is its total capacitance in the block's SPEF, wire and
coupling, placed from that node to ground. The wire resistance is left out, because no ring
net has more than 37 ohm, which adds under 0.1 ps with its load.

==================================  ============
Figure                              tt
==================================  ============
Window from OpenSTA                 0.8939 ns
Window from ngspice, rising edges   0.9088 ns
Window from ngspice, falling edges  0.9244 ns
Difference                          -1.6%
Wire load of the 16 ring nets       9.783 fF
==================================  ============

The two edges of the chain differ by only
1.7%, so the comparison checks the edges by name: ``block/timing.tcl`` refuses an STA path
whose clock edge, first ring input or CLKD is not rising, and an ngspice figure other than
rising input to rising CLKD. The comparison fails beyond 10%. Its tests feed it a doubled
window, a falling-edge report, windows just inside and just past 10% in both directions,
and missing or garbled reports, SPEF and ngspice results.

Tests
-----

``tests/block.test`` runs ``make block`` in a copy of the Makefile and ``block/`` against
a stand-in flow (``tests/cases/block/flow``), which fails the target with no flow, with a
flow that stops, with no routed GDS and with 3 violations left, and leaves no older block
behind in each case. It also runs ``block/collect.tcl`` on hand-made flow folders,
``block/tapcell.tcl`` on empty floorplans of 62 sites, which strap every row, and 61
sites, which leave the odd rows bare, the edge check and the window comparison, and the
figures' parsers. The file needs ``build/lef``, ``build/lib``, ``build/extracted``,
OpenSTA, OpenROAD and ``$FLOW_HOME``, and no routed block.
