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
with an empty HOME on a clean clone of commit 0738896, run once on 8 cores and once under
``taskset -c 0,1`` on 2 of them with TERM, LANG, LC_ALL and COLUMNS unset.

====================================  ===========  =========  ============
Step                                  Budget (2)   8 cores    2 cores
====================================  ===========  =========  ============
Layout, LEF and extraction            4 min        8 s        10 s
Characterisation, two corners         12 min       333 s      488 s
``make test`` and the template proof  2 min        79 s       80 s
Routed block                          5 min        not built  not built
Signoff run                           30 min       17 s       32 s
Whole run                             60 min       438 s      610 s
====================================  ===========  =========  ============

The flip-flop takes most of the characterisation, so ``make`` starts both of its corners first.
Each characterisation run below is one process, timed by ``char/char.tcl`` in the 2-core run.
About 8 s of each is ngspice reading the kit's models, as the strap's runs, which hold no
transient, show. The flip-flop reads them three times a corner (leakage, clock to output,
sweeps).

========================  ===========  ============  ===========  ============
Cell                      tt           Transients    ss           Transients
========================  ===========  ============  ===========  ============
``fraytick__tgdff_1``     216.6 s      232           318.8 s      240
``fraytick__tgmux2_1``    93.7 s       30            169.5 s      31
``fraytick__ringinv_1``   19.3 s       5             28.1 s       6
``fraytick__strap_2``     8.5 s        0             7.6 s        0
========================  ===========  ============  ===========  ============

The flip-flop's sweeps run with a 5 ps step limit. The CLKD constraints of ``errdff`` are not
characterised yet, so the time a corner that includes them is still an open item. ``make test``
ran 322 cases, of which the Magic runs of ``tests/build.test`` and ``tests/template.test`` and
the ngspice runs of ``tests/char.test``, ``tests/flop.test`` and ``tests/spice.test`` take most
of the time. The signoff run holds no bench and no fault yet.
