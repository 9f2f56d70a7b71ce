Continuous integration
======================

``.ci/run`` installs the Debian packages that the build uses (tcl, tcllib, make, patch, git
and rsync) where they are missing, checks that the machine's EDA tools and ``signoff`` are on
the PATH, and runs ``make check``. That target builds every view, runs the project's tcltest
cases and the template proof, and runs ``signoff run signoff/fraytick.toml`` whole, printing the
time of each step. CI passes only when ``make check`` exits 0 and the last line of the signoff
run is SIGNOFF PASS or SIGNOFF OPEN, so a missing command, a traceback or a time-out fails it.
The open items of ``signoff/pending`` are printed at the end.

Step times
----------

Each landing records its measured step times here. The figures below come from ``bash .ci/run``
with an empty HOME on a clean clone of commit 999bcb1, run under ``taskset -c 6,7`` on 2 cores
of an 8-core machine with TERM, LANG, LC_ALL and COLUMNS unset, while other ngspice jobs ran on
the remaining cores.

====================================  ===========  ============
Step                                  Budget (2)   2 cores
====================================  ===========  ============
Layout, LEF and extraction            4 min        13 s
Characterisation, two corners         22 min       1250 s
``make test`` and the template proof  2 min        97 s
Routed block                          5 min        not built
Signoff run                           20 min       159 s
Whole run                             60 min       1519 s
====================================  ===========  ============

The shares were 12 minutes for characterisation and 30 for the signoff run until the
error-detecting flip-flop was characterised with its CLKD arcs, which took the step to
1250 s on two cores (seventh review, case 3, and eighth review, case 5). The signoff run,
with the suite at both corners and the three planted faults, takes 159 s, so 10 minutes of
its share moved to characterisation. The C2MOS flop's sweeps will not fit in what is left,
so the plan must cut the sweeps (fewer searches, or a coarser grid for the latch) before
that cell is characterised.

Each characterisation run below is one process, timed by ``char/char.tcl`` in the 2-core run.
About 8 s of each is ngspice reading the kit's models, as the strap's runs, which hold no
transient, show. The flip-flops read them in their leakage session, in their delay sessions
(one for ``tgdff``, two for ``errdff``) and in their two sweep sessions.

========================  ===========  ============  ===========  ============
Cell                      tt           Transients    ss           Transients
========================  ===========  ============  ===========  ============
``fraytick__errdff_1``    654.2 s      384           916.3 s      390
``fraytick__tgdff_1``     197.0 s      210           238.0 s      216
``fraytick__tgmux2_1``    109.4 s      30            165.6 s      31
``fraytick__ringinv_1``   16.9 s       5             25.1 s       6
``fraytick__strap_2``     8.2 s        0             8.2 s        0
========================  ===========  ============  ===========  ============

The sweeps run with a 5 ps step limit, from a state preloaded by node sets. ``errdff`` runs
both of its stores' constraints, 374 of its 384 transients at tt, and its delay rows with the
40 fF copy in a session of its own. Since commit 999bcb1 ``make`` starts each cell at ss
first and the mux before the small cells, so that the two cores finish closer together.
``make test`` ran 393 cases, of which the Magic runs of ``tests/build.test`` and
``tests/template.test`` and the ngspice runs of ``tests/char.test``, ``tests/flop.test``,
``tests/spice.test`` and ``tests/suite.test`` take most of the time. The signoff run holds the
suite at both corners and the three planted faults.
