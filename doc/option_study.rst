Option study
============

Our decks may run cheaper simulator options than sign-off's arcs decks only where the two
sets measure the same. This note gives the study that decides it and the set the decks use.

The study below was run on the two-edge output deck of the first release. The output deck
now runs eight edges, and the disable and input capacitance decks are new. The study over
the fixed list has not been rerun on them, which signoff/pending holds as
``upvt:options``. ``upvt options --points all`` now takes every mode of every arc class and
the input capacitance points as well. CI still compares its one output point, dm=110 at
1 pF, with both option sets on the present deck (doc/run_record.rst).

Method
------

``upvt options`` simulates a fixed list of points with sign-off's set and with each
candidate, and reports the largest relative difference of every measure.

- OUT to PAD, dm=110, slow=0: the smallest and largest load (1 and 50 pF) by both index
  transitions (0.05 and 1.5 ns) by both temperature ends (-40 and 125 C), at the two
  supply corners that cross the box ends of both axes (VCCD 1.62 V with VDDIO 3.63 V, and
  VCCD 1.98 V with VDDIO 2.97 V). That is 16 points, with delay and slew of both edges.
- PAD capacitance with the driver off at the same four supply and temperature corners.

The bound is 0.1% on every measure at every point (``decks.STUDY_LIMIT``). A candidate that
passes it may replace sign-off's set in the decks. The study is run again whenever a deck
changes or a new edge kind is built, and CI runs its first point with both sets.

Sign-off's set is ``noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
abstol=3.3e-10``. Each candidate changes trtol alone.

Results
-------

The run was ``upvt options --candidates "trtol=1;trtol=2;trtol=3" --workers 8`` on an
8-CPU machine, 80 transients in all. CPU seconds include one model load per ngspice
process. Sign-off's set took 833 CPU s.

.. list-table:: Largest difference from sign-off's set, in percent
   :header-rows: 1

   * - measure
     - trtol 1
     - trtol 2
     - trtol 3
   * - d_rise
     - +0.063
     - +0.114
     - +0.163
   * - d_fall
     - -0.035
     - -0.076
     - -0.117
   * - s_rise
     - +0.082
     - +0.162
     - +0.224
   * - s_fall
     - +0.053
     - +0.110
     - +0.177
   * - c_rise
     - -0.014
     - -0.030
     - -0.051
   * - c_fall
     - +0.025
     - +0.043
     - +0.049
   * - CPU s
     - 635
     - 438
     - 469
   * - verdict
     - agrees
     - differs
     - differs

The largest differences fall at VCCD 1.62 V, VDDIO 3.63 V. The rise slew at 125 C, 50 pF
and the fastest ramp is the worst measure of every candidate.

Decision
--------

The decks run ``noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1 abstol=3.3e-10``
(``decks.OPTIONS``). It agrees within 0.082% and saves about a quarter of the CPU time.
trtol 2 and 3 would save close to half but miss the bound on slews and rise delays, so we
do not use them.
