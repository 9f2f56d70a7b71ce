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

Each landing records its measured step times here. The figures below come from
``bash .ci/run`` with an empty HOME on a clean clone of commit bb14cfa, run once on 8 cores and
once under ``taskset -c 0,1`` on 2 of them.

====================================  ===========  =========  ============
Step                                  Budget (2)   8 cores    2 cores
====================================  ===========  =========  ============
Layout, LEF and extraction            4 min        6 s        6 s
Characterisation, two corners         12 min       28 s       39 s
``make test`` and the template proof  2 min        40 s       42 s
Routed block                          5 min        not built  not built
Signoff run                           30 min       14 s       17 s
Whole run                             60 min       88 s       104 s
====================================  ===========  =========  ============

About 10 s of each characterisation run is ngspice reading the kit's models, once per cell
and corner. The signoff run holds no bench and no fault yet.
