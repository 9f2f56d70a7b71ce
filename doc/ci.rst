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
with an empty HOME on a clean clone of commit c7a8d73, run once on 8 cores and once under
``taskset -c 0,1`` on 2 of them with TERM, LANG, LC_ALL and COLUMNS unset.

====================================  ===========  =========  ============
Step                                  Budget (2)   8 cores    2 cores
====================================  ===========  =========  ============
Layout, LEF and extraction            4 min        4 s        3 s
Characterisation, two corners         12 min       21 s       26 s
``make test`` and the template proof  2 min        52 s       49 s
Routed block                          5 min        not built  not built
Signoff run                           30 min       9 s        12 s
Whole run                             60 min       86 s       90 s
====================================  ===========  =========  ============

About 10 s of each characterisation run is ngspice reading the kit's models, once per cell
and corner. ``make test`` ran 279 cases, of which the Magic runs of ``tests/build.test`` and
``tests/template.test`` and the ngspice runs of ``tests/char.test`` and ``tests/spice.test``
take most of the time. The signoff run holds no bench and no fault yet.
