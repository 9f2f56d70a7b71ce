Design review
=============

Before design work starts, and again whenever later work changes the architecture, the plan is
examined with only the requirements beside it. The examination works concrete cases through the
plan at the worst corner with real loads, recomputes its budgets and reports a fault only with a
case that shows it. The plan is then fixed.

A case is high when the plan as written cannot be built or cannot pass its checks, medium when a
check misjudges or a budget is exceeded, and low when the fault is local and its fix is plain. A
covering test, run or part that does not exist yet is marked "to come". Worked figures that a
part still uses are kept in that part's document, with their decks in ``tests/cases/review/``
and their commands. What an examination found on scratch files that the project does not keep
is not recorded.

==========  ===================================================================================
Review      Examined
==========  ===================================================================================
First       The plan before design work. Its worked cases are in Design review of the
            architecture, findings R1 to R12.
Second      Four cases raised against the plan in an issue, each worked with the shortest run
            that shows it.
Third       The template after the first slices, with hvtp in every slice, the strap's own
            implant edges and the nwell cut back. Straps inserted by count do not keep the 28 um
            spacing when slice widths differ, so ``fraytick::assemble`` must insert them by
            accumulated width, with one at each end of a row.
Fourth      The first two slices, the ngspice session and the characteriser as built. Each
            repair's test failed on commit b205e9a or on a scratch copy with the old line put
            back, and the figures come from the Liberty of commit e41154f.
Fifth       The template, the shunt, ``max_capacitance`` and the session after those repairs.
Sixth       The characterisation of ``tgmux2`` and ``tgdff`` and the widened master pull-up.
Seventh     ``errdff`` as drawn, with its Liberty, characterisation, arrival sweep and faults.
Eighth      The repairs of the seventh review.
Wiring      The structures' wiring on the built LEFs, findings R17 to R20 of Design review of
            the architecture.
==========  ===================================================================================

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 12 7 28 29 24

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - First review, R1
     - high
     - A schematic TG flop with hvt pull-ups lost a falling D 45 ps (tt) and 112 ps (ss) before CLK, so
       steps of 50 and 100 ps put ERR rows on the metastable point.
     - The step is 80 ps (tt) and 160 ps (ss), and every setup and hold of both stores stays below 0.75
       step.
     - Setup and hold tables of both flip-flop documents, and the ``errdff_err_*`` rows
   * - First review, R2
     - high
     - At ss 100 C ngspice prints warnings and errors on ordinary runs, and a session that stops on any
       message voids the slow corner.
     - Every run folder gets the kit's initialisation, and the session sorts each message by a fixed table.
     - ``spice-ss-figure``, ``spice-garbled-run`` and ``spice-ngspice-error``
   * - First review, R3
     - medium
     - With the delayed clock cut, the shadow latch's clock is a net of gates only, which the solver leaves
       between the rails.
     - ``rshunt=1e18`` in signoff and in the sessions holds such a net at 0 V.
     - Signoff faults ``cut_delayed_clock_*``, and the inverter-pair run in Error-detecting flip-flop,
       Faults. The leakage run with 1e15 is withdrawn, as tests cover it (fourth review, case 4).
   * - First review, R4
     - high
     - CI that fails only on SIGNOFF FAIL or SIGNOFF ERROR passes when ``signoff`` is missing or crashes.
     - CI requires exit status 0 and a last line of exactly SIGNOFF PASS or SIGNOFF OPEN.
     - ``ci-traceback`` and the other ``ci-*`` cases
   * - First review, R5
     - medium
     - The C2MOS droop row could not fail, at about 2 mV in 100 ns against a 160 mV limit.
     - The rows are the clock-feedthrough kick, retention at ss and the charge-sharing dip.
     - ``c2mosdff_kick``, ``c2mosdff_retention`` and ``c2mosdff_share`` (to come), and C2MOS flip-flop
   * - First review, R6
     - low
     - Two clocked inverters and an output inverter give Q = !D.
     - An input inverter is added (14 devices).
     - Signoff logic check of ``c2mosdff`` (to come)
   * - First review, R7
     - high
     - A complementary column does not fit 2.72 um with the generator's nwell, vias and gate contacts.
     - Devices have no vias and one gate contact per column, TG halves pair by gate net, and wide pull-ups
       fold.
     - Signoff drc of ``ringinv`` and ``tgmux2``, and Slice template, Proof of the columns
   * - First review, R8
     - high
     - Generator met1 covered every track of a column, so no router or structure could reach the pins.
     - Slices cover only their own tracks with OBS and keep a met1 access point per pin.
     - The routed block and the lvs of each structure (to come)
   * - First review, R9
     - high
     - 64 switching TG flops took 101 s for a 2.3 ns transient, against 1,600 transients a corner.
     - Each cell and corner gets its own ngspice process, and the suite one session a corner.
     - Step times in Continuous integration
   * - First review, R10
     - medium
     - The CI split summed to 52 minutes without ``make test``, and ran the suite twice.
     - The budget table holds every step, and the suite runs only inside signoff.
     - Step times in Continuous integration
   * - First review, R11
     - medium
     - A correct ERR settles at -0.4 to -8 uV, which a row with only a maximum fails.
     - Every row whose figure settles at ground also has a minimum of -0.1.
     - ``errdff_err_before_edge`` and ``errdff_err_past_window``
   * - First review, R12
     - medium
     - Magic extracts the strap, whose taps join VPB to VPWR and VNB to VGND, with two ports, so a four-port
       CDL fails LVS.
     - The strap has only VPWR and VGND and a two-pin LEF, as the kit's tap does.
     - Signoff lvs and lef of ``strap_2``
   * - Second review, case 1
     - high
     - A wiring channel cannot reach the row, because both rails carry unbroken li1 and met1.
     - Holds. The li1 strip under the rail is opened by 0.51 um at a marked column without its mcon.
     - Slice template, Rail crossing, with its DRC trial, trial wiring and survey, and ``delaymon`` (to
       come)
   * - Second review, case 2
     - medium
     - Setup and hold sweeps overrun their share at 7.7 to 12.5 ms a transistor-ns (1 ps step limit).
     - Holds in part. The characteriser runs at a 5 ps step limit, which moves CLK to Q by 0.1 ps, with
       seeded sweeps.
     - Transmission-gate flip-flop, Step limit. The estimate of minutes a corner is withdrawn, because
       Continuous integration measures them.
   * - Second review, case 3
     - low
     - C2MOS retention is measured with the data input in its easy state.
     - Wrong, as switching the input costs only 5 to 7%, but the definition is taken. Retention is the least
       time over both dynamic nodes and both stored levels, with the data input switched after the clock
       stops and gmin at 1e-15 S.
     - C2MOS flip-flop, Retention, and ``c2mosdff_retention`` (to come)
   * - Second review, case 4
     - high
     - Fast next-cycle data raises a false ERR, which STA with CLKD as a clock of its own passes.
     - Holds. The Liberty holds D's hold against CLKD, and a block sets CLKD as CLK with the window as
       latency.
     - Error-detecting flip-flop, Detection window, ``char-built-clkd-hold``, and the routed block (to come)
   * - Third review, case 1
     - medium
     - Magic draws hvtp only around hvt devices, so in flipped rows two cells' hvtp meet at a corner
       (hvtp.1, hvtp.2).
     - Every slice, the strap included, draws the hvtp band from y 1.25 to 2.72 um across its width.
     - ``tests/template.test``, signoff abutment, and Slice template, Frame. The ring run of hvt against
       standard-vt pull-ups is withdrawn, as no drawn part uses it.
   * - Third review, case 2
     - low
     - The wider pull-up exception rests on a setup (40 ps at ss, schematic) that did not reproduce.
     - A pull-up in the input path is widened only where the extracted setup or hold exceeds 0.75 step.
     - Transmission-gate flip-flop, Sizing exception and Schematic runs
   * - Fourth review, case 1
     - high
     - With a LEF missing, or an error planted halfway through a test file, the test run exited 0.
     - The runner fails a file that raises, stops early, calls ``exit`` or runs fewer tests than it holds.
     - ``tests/runner.test``
   * - Fourth review, case 2
     - high
     - With TERM or LANG unset, readline in ngspice cut the characteriser's 130-character ``alter``.
     - ngspice runs with a fixed terminal and locale, and a command over 20,000 characters is refused.
     - ``spice-bare-environment``, ``spice-narrow-terminal``, ``spice-environment`` and ``spice-length-*``
   * - Fourth review, case 3
     - medium
     - The characteriser's limits, picks and leakage gmin could each change with no test failing.
     - Each limit has cases just inside and past it, picks are tested in both orders, and leakage has a
       batch run.
     - ``char-edge-*``, ``char-stub-*``, ``char-pin-capacitance-*`` and ``char-ngspice-leakage-states``
   * - Fourth review, case 4
     - medium
     - The 1e15 shunt was part of every leakage figure, 3.24 fW at tt even in the strap, which has no
       device.
     - The shunt is 1e18 (first review, R3), and the fifth review's case 2 moved the leakage gmin.
     - ``char-ngspice-leakage-states`` and ``char-ngspice-strap-leakage``
   * - Fourth review, case 5
     - medium
     - ``max_capacitance`` at the grid's last load let the inverter's transition reach 1.603 ns at ss.
     - ``max_capacitance`` is where the slowest transition reaches ``max_transition``, interpolated (37.1 fF
       at ss).
     - ``char-max-capacitance-*`` and ``char-built-max-capacitance``
   * - Fourth review, case 6
     - medium
     - The merge passed a deleted row or ``nan``, and specify wrote an empty block for an untimed output.
     - The merge requires full tables of finite numbers, and specify fails on an untimed output.
     - ``char-merge-*`` and ``specify-*``
   * - Fourth review, case 7
     - medium
     - A stale GDS counted as built, a space in the path broke ``make``, an unset PDK_ROOT gave a wrong
       error, a library outlived its failed cell, and two runs shared a folder.
     - Views are removed before layout, the path is quoted, PDK_ROOT is named, a failed run drops its
       library, and a session locks its folder.
     - ``build-*``, ``char-stub-failure-removes-library``, ``char-ngspice-run-folder-in-use`` and
       ``spice-busy-*``
   * - Fourth review, case 8
     - medium
     - The inverter's A pad lay between two met1 tracks, and a routed probe block needed rip-up beside it.
     - Every gate pad reaches 1.275 to hold an mcon on the track at 1.19, and ``fraytick::pin`` refuses a
       pin without one.
     - ``template-pin-*`` and ``template-tracks-*``, and the routed block (to come)
   * - Fourth review, case 9
     - low
     - Four template names were read by nothing, so the 27 um limit was not enforced, and the tests
       simulated a standard-vt pull-up.
     - Two are removed, the track pitch serves the pin rule, ``fraytick::slice_width`` refuses more than 58
       sites, and the tests simulate extracted netlists.
     - ``template-width-limit`` and ``char-ngspice-*``
   * - Fourth review, case 10
     - low
     - The third review quoted figures with no kept deck, and a hand figure left out a node's capacitance.
     - The decks are in ``tests/cases/review/``, unreproduced figures are replaced, and the hand figure is
       244 us.
     - The commands kept with each figure, and ``tests/review.test``
   * - Fourth review, case 11
     - low
     - Files opened with a summary of their use, and some names were abbreviations.
     - The touched files were reworded.
     - None, because style is not tested
   * - Fifth review, case 1
     - medium
     - A 1% bound against a run with no shunt cannot hold where leakage is zero or at the noise floor.
     - Holds in part. The strap is held below 0.01 fW, and the 1% bound applies above that.
     - ``char-ngspice-strap-leakage``, and the decap's test (to come)
   * - Fifth review, case 2
     - medium
     - gmin at 1e-15 S across every junction adds leakage that a reference at the same gmin cannot see.
     - Holds. Leakage and its reference are taken at 1e-18 S. The inverter with A low at tt read 58.5 fW at
       1e-15 (commit e41154f) and 55.3 fW at 1e-18 (commit aa1cdbd).
     - ``char-ngspice-leakage-states``
   * - Fifth review, case 3
     - high
     - The generator's nwell leaves tabs 0.29 um apart between columns, against 1.27 um (nwell.2a).
     - Does not hold, because ``fraytick::slice`` cuts the nwell back to y = 1.305 um.
     - ``make template``, and signoff drc and abutment
   * - Fifth review, case 4
     - low
     - A growing prompt still cut echoes, a tab read as completion, and a long measure name lost its space.
     - Holds. ngspice gets the run folder as HOME, control characters are refused, and such names are read.
     - ``spice-environment``, ``spice-control-character`` and ``spice-long-measure-name``
   * - Fifth review, case 5
     - low
     - A lock file made with O_EXCL survives ``kill -9`` and refuses every later start.
     - Does not hold. The lock holds its owner's pid, and a lock whose process is gone is taken over.
     - ``spice-busy-stale``
   * - Fifth review, case 6
     - low
     - The pin check looked only for a horizontal track, so a gate off the vertical tracks passed.
     - Holds. A pin must hold an mcon site where two tracks cross, or be a met1 pad.
     - ``template-sites-*``, ``template-pin-access-*`` and ``template-pin-refused``
   * - Sixth review, case 1
     - high
     - The budget of 0.75 step is judged at sharp edges, while D from ``tgmux2`` is slow and its setup
       larger.
     - Holds in part. A structure sets its step against the setup at its own D slew.
     - Transmission-gate flip-flop, the setups at 0.5 ns, and the ``delaymon`` rows (to come)
   * - Sixth review, case 2
     - medium
     - At the least passing offset CLK to Q is pushed out about 10%, which signoff counts as disturbed.
     - Does not hold. Signoff finds the cell working at each table value and disturbed 30% short of it.
     - Signoff arcs of ``tgdff``
   * - Sixth review, case 3
     - medium
     - A small or negative constraint leaves 30% short inside the search's 2 ps bracket.
     - Holds in part. Signoff judges one grid point only, and the bracket stays at 2 ps.
     - Signoff arcs
   * - Sixth review, case 4
     - medium
     - A pulse width floored at the clock ramp reads too much at slow clocks.
     - Holds. Pulses keep a full ramp's slope and may turn back short of the rail.
     - ``flop-pulse-*`` and signoff arcs
   * - Sixth review, case 5
     - medium
     - The separate deck's test claimed that D 6 ps after the setup is not stored, while it is, late.
     - Holds in part. The deck's name and the documentation now say that it checks the pass condition.
     - ``flop-ngspice-setup-fall``
   * - Sixth review, case 6
     - medium
     - Three sessions a flop and corner break the one session a corner, and the 40 fF copy does not settle
       at ss.
     - Holds in part. One session a corner is the suite's rule, and a row that misses keeps doubled phases.
     - Continuous integration (eighth review, case 5)
   * - Sixth review, case 7
     - medium
     - Ramp and slew are not defined, and a ramp equal to the slew moves CLK to Q by more than 5%.
     - Does not hold. Every ramp runs 0 to 100% in the slew over 0.6, within signoff's bounds.
     - Signoff arcs
   * - Sixth review, case 8
     - low
     - The first hold sweep ran PWL times backward, and a "Timestep too small" abort was not retried.
     - Holds in part. Overlapping or backward ramps are refused, and an abort stops the run.
     - ``flop-edges-overlap``
   * - Seventh review, case 1
     - high
     - The arcs of ERR were taken in one state of the other store, and the other state is slower.
     - Holds. Each arc is taken in both states, and the table gives the slower. A failure claimed without a
       named run is withdrawn.
     - Signoff arcs (Error-detecting flip-flop, Characterisation) and ``flop-shadow-events-cover``
   * - Seventh review, case 2
     - high
     - With the comparator gated by Q, the load on Q sets the delay of ERR.
     - Holds. The comparator is gated by s2 and s3, and CLK to ERR moves under 1% with Q's load.
     - ``flop-ngspice-err-q-load``
   * - Seventh review, case 3
     - medium
     - Characterisation of ``errdff`` with its CLKD arcs overruns its share on two cores.
     - Holds. Sweeps start preloaded and seeded from the row above, and the 40 fF copy has its own session.
     - Step times in Continuous integration
   * - Seventh review, case 4
     - medium
     - The energy of a D edge depends on which stores are open, and the plan gave D no power table.
     - Holds in part. D has tables with the master open and with both stores closed.
     - Signoff arcs, energy items of ``errdff``
   * - Seventh review, case 5
     - low
     - Holds of the shadow latch lie within a few ps of zero, inside the 2 ps bracket.
     - Holds in part. The judged point passes (-78.5 and -96.3 ps at tt, commit cd48274). No change.
     - Signoff arcs
   * - Seventh review, case 6
     - high
     - A failed suite check made the bench exit non-zero, so a planted fault read as a crash.
     - Holds. Failed checks are counted in ``suite_misses``, which is held at zero.
     - ``suite-exec-misses`` and signoff fault ``cut_delayed_clock_arrival``
   * - Eighth review, case 1
     - high
     - ERR pulses for data just before the CLK edge, and at ss the pulse can outlast a short window.
     - Holds in part. ERR is read while CLKD is high, after the CLK to ERR and D to ERR delays.
     - ``errdff_err_before_edge``, and Error-detecting flip-flop, Detection window
   * - Eighth review, case 2
     - medium
     - The start check reads only Q, so a misspelled node set would pass in silence.
     - Holds in part. A node set on a missing node stops the session, and trials also check ERR.
     - ``flop-start-limits``
   * - Eighth review, case 3
     - medium
     - The energy of a CLK edge depends on the shadow latch's state, and ERR's load could count in Q's
       table.
     - Does not hold. Every load's CV2 is taken out, and Q's table takes the slower state.
     - Signoff arcs (Error-detecting flip-flop, Characterisation)
   * - Eighth review, case 4
     - medium
     - Arrival points one step from an edge cannot lie just past both polarities' limits.
     - Does not hold for steps of 80 and 160 ps, as every setup and hold is below 0.75 step.
     - The arrival rows and ``suite-errdff-*``
   * - Eighth review, case 5
     - medium
     - Characterisation overruns its 12-minute share on two cores.
     - Holds. Characterisation takes 10 minutes of the signoff run's share, and the sweeps must be cut
       before the C2MOS flop.
     - Step times in Continuous integration
   * - Eighth review, case 6
     - low
     - A suite test file that fails while loading would lower ``suite_misses``.
     - Does not hold. The runner fails such a file.
     - ``runner-error-halfway`` and ``runner-empty-loop``
   * - Wiring review, R17
     - high
     - No legal mcon on Q's li1 (46 positions) or ERR's (900) of ``errdff`` reaches a cell edge on met1,
       so no structure can read them.
     - Every signal pin needs a met1 way out to an edge, and ``errdff`` is redrawn so that Q and ERR
       have one.
     - ``pins-built-fraytick__errdff_1``, and the lvs of ``delaymon`` and ``errarray`` (to come)
   * - Wiring review, R18
     - high
     - A ring stage offers A only on 1.19, so the NAND stage's inner input is boxed in between the other
       input's mcon and the hop from Y.
     - Pins of abutting slices may be joined on li1 across the boundary. This is for the ring oscillator.
     - DRC and lvs of ``ringosc`` (to come)
   * - Wiring review, R19
     - medium
     - A0 of ``tgmux2`` at (3.45, 1.87) breaks met1.2 and mcon.2 against A1's pad, and ``fraytick::pin``
       judged only the li1 square.
     - The pin check places a real mcon and met1 pad and judges them with Magic's full rules, and A0 has
       a legal access point.
     - ``pins-pad-near``, ``pins-pad-clear`` and ``pins-built-fraytick__tgmux2_1``
   * - Wiring review, R20
     - medium
     - OBS calls 1.53 free across ``errdff``, but D's pin met1 covers it, so a net there would short to
       D.
     - A track is free only where no OBS and no other net's pin met1 covers it.
     - ``pins-own-met1`` and ``pins-other-met1``

Repairs from the second review
------------------------------

Each change below was made alone in a copy of a built checkout, or the case was run, on commit
26c65c4, and the named tests failed there and pass after the repair.

.. list-table::
   :header-rows: 1
   :widths: 12 7 28 29 24

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - Repairs, case 1
     - medium
     - In the flop's trials, the check time set to 1.0 t90, the narrower pulse width, ERR's first side
       state and the hold trial's D edge at minus the offset each left ``flop.test`` passing.
     - Stub trials on a stand-in session that moves Q a set time after CLK, with each pair of values
       in both orders.
     - ``flop-trial-check-time``, ``flop-trial-pulse-check-time``, ``flop-trial-hold-edge``,
       ``flop-width-wider-level`` and ``flop-shadow-slower-state``
   * - Repairs, case 2
     - medium
     - In the Liberty writer, swapped pulse widths, CLK as CLKD's related pin, power scaled by 1e15 and
       capacitance as rise plus fall each left ``char.test`` passing.
     - The flop fragment is written from a fixed results dictionary whose values all differ, and read
       back.
     - ``char-fragment-widths``, ``char-fragment-constraint-pins``, ``char-fragment-power-scale`` and
       ``char-fragment-capacitance``
   * - Repairs, case 3
     - medium
     - The session accepted a measure whose name came back in two records, and the suite's arrival
       bench with the rise and fall starting levels swapped passed ``suite.test``.
     - A reply with two records of one measure is refused. The resistor stand-in's every sweep point
       is read for Q and ERR.
     - ``spice-measured-two`` and ``suite-resistors-sweep``
   * - Repairs, case 4
     - high
     - A generator that draws ``fraytick__strap_2`` in ringinv's place overwrote the strap's views,
       which make then took as built.
     - Magic writes into the cell's run folder, and only the cell's own three views move into build.
     - ``build-other-cell``
   * - Repairs, case 5
     - high
     - The merge passed errdff without its ``ff`` or ``latch`` group, or without ``enable``, and left a
       broken library for the next ``make lib``.
     - The merge requires each flop's groups and their attributes, every state that an expression
       names and whole expressions, and leaves no library when it fails.
     - ``merge-*``, among them ``merge-errdff-no-ff``, ``merge-no-latch``, ``merge-no-enable`` and
       ``merge-expression-dangling``
   * - Repairs, case 6
     - low
     - A second ``spice.test`` run in one checkout emptied the first run's folder, which then failed 3
       cases.
     - The run folder is claimed with the session lock, so the second run is refused. The suite's
       second arrival deck now has a folder per corner.
     - ``spice-second-run``
   * - Repairs, case 7
     - low
     - With the project or PDK_ROOT under a folder with a space, ngspice's ``.lib`` could not read the
       quoted path (32 of 100 ``spice.test`` cases failed).
     - The models are reached through a link in each run folder, in the session and in the test
       decks.
     - ``spice-kit-space``, ``spice-kit-space-models`` and ``spice-root-space``. The decks of
       ``char.test`` and ``flop.test`` were run with PDK_ROOT under such a folder at commit fa1e0c1,
       with no test of their own.
   * - Repairs, case 8
     - low
     - ``SIGNOFF_STEP=1e-3`` or ``80`` stopped the suite on colliding PWL points, and an empty corner
       stopped it inside ``errdff.test``.
     - A step outside 20 to 400 ps is refused by name, and an empty corner is a usage error.
     - ``suite-settings-step-ends``, ``suite-settings-step-outside``, ``suite-exec-step`` and
       ``suite-exec-empty-corner``
   * - Repairs, case 9
     - low
     - This table had grown to 1,360 lines of worked cases.
     - Worked figures moved into the documents of their parts, and what no part needs was withdrawn.
     - This document
   * - ``errdff`` D load
     - medium
     - The Liberty gave D 9.71 fF (tt), its load with one store open. With both clocks low D loads
       13.8 fF.
     - D also moves with both clocks low.
     - ``flop-ngspice-d-both-open``
