Option study
============

Our decks may run cheaper simulator options than sign-off's arcs decks only where the two
sets measure the same. This note gives the study that decides it and the set the decks use.

We ran the study again on the extracted netlist of record, after the switch from the plain
netlist (doc/netlist_decision.rst). The decks now run trtol 0.7, which clears the bound on
every measure. The proof refuses a committed study made on another netlist or for another
set (models/sky130_fd_io__top_gpiov2.tt.options.json), so the study is rerun whenever the
netlist of record changes. CI compares its one output point, dm=110 at 1 pF, with both sets
on every run.

Method
------

``upvt options`` simulates a fixed list of points with sign-off's set and with each
candidate, and reports the largest relative difference of every measure.

- Every mode of every arc class, dm=110 and dm=111 at SLOW=0, at the smallest and largest
  load of the mode's index by both index transitions (0.05 and 1.5 ns) by both temperature
  ends (-40 and 125 C). The supplies take the two corners that cross the box ends of both
  axes, VCCD 1.62 V with VDDIO 3.63 V, and VCCD 1.98 V with VDDIO 2.97 V. The disables
  have no load, so they add 16 points to the 64 of OUT to PAD and the enables, which share
  their transients.
- dm=111 at SLOW=1 entered the list after the study. Its points run the transients of
  dm=111 at SLOW=0 (``slow_free``), which the study simulated, so it added none.
- PAD capacitance with the driver off and the input capacitance of every ramped pin, at
  the same four supply and temperature corners.

The bound is 0.1% on every measure at every point (``decks.STUDY_LIMIT``). A candidate that
passes it may replace sign-off's set in the decks. The study is run again whenever a deck
changes or a new edge kind is built, and CI runs its first point with both sets.

Sign-off's set is ``noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
abstol=3.3e-10``. Each candidate changes trtol alone.

Results on the extracted netlist
--------------------------------

The run was ``upvt options --points all --candidates "trtol=0.5;trtol=0.7" --workers 8`` on
the extracted netlist, with the deck thresholds read from the kit header and the window
estimates refitted to the extracted delays. The 8-CPU machine was shared with our other
runs. It simulated 168 transients, 56 per set. A second invocation, ``upvt options --points
all --candidates "trtol=0.7" --release``, read every point from the cache and wrote the
committed record.

.. list-table:: Largest difference from sign-off's set
   :header-rows: 1

   * - measure
     - trtol 0.5
     - trtol 0.7
   * - d_rise
     - +0.011%
     - +0.016%
   * - d_fall
     - +0.036%
     - +0.036%
   * - s_rise
     - -0.054%
     - +0.047%
   * - s_fall
     - +0.046%
     - +0.051%
   * - e_rise
     - +0.013%
     - +0.018%
   * - e_fall
     - +0.017%
     - +0.030%
   * - es_rise
     - -0.056%
     - -0.061%
   * - es_fall
     - +0.048%
     - +0.050%
   * - x_high
     - +0.052%, first crossing
     - -0.038%
   * - x_low
     - +0.030%, first crossing
     - +0.042%
   * - c_rise
     - -0.038%
     - -0.052%
   * - c_fall
     - -0.096%
     - -0.059%
   * - CPU s for 56 transients
     - 4,320
     - 3,783
   * - verdict
     - agrees
     - agrees

Sign-off's set took 6,127 CPU s for its 56 transients. After the disable decks moved to
the last halfway crossing (finding E18), a third invocation, ``upvt options --points all
--candidates "trtol=0.7" --release --workers 6``, simulated the 16 disable points again with
sign-off's set (441 CPU s) and read those of trtol 0.7 from the release sample's cache. The
x rows of trtol 0.7 are from that run, and those of trtol 0.5 still time the first crossing.
The largest difference of trtol 0.7 is now -0.061%, the rise slew of the dm=111 enable at
1.98 V, 2.97 V, 125 C, 1.5 ns and 1 pF. Its capacitances differ by 0.06% at most, where
trtol 0.5 reads the falling charge of OUT 0.096% low at 1.62 V, 3.63 V and 125 C.

Decision
--------

The decks run ``noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.7 abstol=3.3e-10``
(``decks.OPTIONS``). It agrees within 0.061% and took 38% less CPU than sign-off's set at
the study's points. The committed record names the netlist's inputs and the hash of every
deck template that the study's points render, and the proof refuses it when either differs
from the checkout. The split decks, decks/output_pulled.sp and decks/disable_one.sp,
serve modes that the committed model does not hold yet, and their points join the study with
the first of those modes.

Studies on the plain netlist
----------------------------

On the plain netlist the decks ran trtol 1. The eight-edge deck's study found it off
sign-off's set by up to 0.115% (the rising charge of SLOW), 0.110% (dm=110 OUT to PAD rise
slew) and 0.102% (dm=111 enable rise slew), and trtol 0.5 within 0.097%. Those runs are
in the history of this file.

First study, two-edge deck
--------------------------

The first study ran on the two-edge output deck of the first release, with 16 OUT to PAD
points of dm=110 and the PAD capacitance at the four corners. The run was ``upvt options
--candidates "trtol=1;trtol=2;trtol=3" --workers 8`` on an 8-CPU machine, 80 transients in
all. CPU seconds include one model load per ngspice process. Sign-off's set took 833 CPU s.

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

On that deck we chose ``noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1
abstol=3.3e-10`` for the decks (``decks.OPTIONS``). It agreed within 0.082% and saved about
a quarter of the CPU time. trtol 2 and 3 would have saved close to half but missed the bound
on slews and rise delays.
