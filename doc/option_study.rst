Option study
============

Our decks may run cheaper simulator options than sign-off's arcs decks only where the two
sets measure the same. This note gives the study that decides it and the set the decks use.

We ran the study again on the present decks, the eight-edge output deck, the disable deck
and the input capacitance deck, after the rail reset of the output deck changed (finding T1
in doc/design_review.rst). The decks' set no longer clears the bound on them, as the
results below show, so ``upvt:options`` stays open in signoff/pending. CI compares its one
output point, dm=110 at 1 pF, with both sets on every run.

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
- PAD capacitance with the driver off and the input capacitance of every ramped pin, at
  the same four supply and temperature corners.

The bound is 0.1% on every measure at every point (``decks.STUDY_LIMIT``). A candidate that
passes it may replace sign-off's set in the decks. The study is run again whenever a deck
changes or a new edge kind is built, and CI runs its first point with both sets.

Sign-off's set is ``noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
abstol=3.3e-10``. Each candidate changes trtol alone.

Results on the present decks
----------------------------

The run was ``upvt options --points all --workers 4`` on the decks of this release, on an
8-CPU machine shared with the sample. It simulated 88 transients. Sign-off's set took
5,213 CPU s for 56 of them. The decks' set took 2,293 CPU s for its 32 output transients,
and read its disable and capacitance points from the sample's cache, so the two CPU figures
do not compare.

.. list-table:: Largest difference of the decks' set (trtol 1) from sign-off's
   :header-rows: 1

   * - measure
     - difference
     - where
   * - d_rise
     - +0.068%
     - OUT to PAD, dm=110, 1.62 V, 3.63 V, 125 C, 1.5 ns, 50 pF
   * - d_fall
     - -0.052%
     - OUT to PAD, dm=110, 1.98 V, 2.97 V, 125 C, 0.05 ns, 1 pF
   * - s_rise
     - +0.110%
     - OUT to PAD, dm=110, 1.62 V, 3.63 V, 125 C, 1.5 ns, 50 pF
   * - s_fall
     - -0.045%
     - OUT to PAD, dm=111, 1.98 V, 2.97 V, 125 C, 1.5 ns, 1 pF
   * - e_rise
     - +0.067%
     - enable, dm=110, 1.62 V, 3.63 V, 125 C, 1.5 ns, 50 pF
   * - e_fall
     - -0.058%
     - enable, dm=110, 1.62 V, 3.63 V, -40 C, 1.5 ns, 1 pF
   * - es_rise
     - +0.102%
     - enable, dm=111, 1.62 V, 3.63 V, 125 C, 0.05 ns, 1 pF
   * - es_fall
     - -0.046%
     - enable, dm=111, 1.98 V, 2.97 V, 125 C, 0.05 ns, 1 pF
   * - x_high
     - +0.056%
     - disable, dm=111, 1.98 V, 2.97 V, 125 C, 0.05 ns
   * - x_low
     - +0.095%
     - disable, dm=111, 1.98 V, 2.97 V, 125 C, 0.05 ns
   * - c_rise
     - -0.115%
     - SLOW, 1.62 V, 3.63 V, -40 C
   * - c_fall
     - -0.096%
     - OUT, 1.62 V, 3.63 V, -40 C

Three measures exceed the bound, the rise slews of OUT to PAD and of the enable and the rising
charge of the SLOW pin, by up to 0.015 points. The decks' set therefore differs on the
present decks. CI's point agrees within 0.031%.

A second run, ``upvt options --points all --candidates "trtol=0.5" --workers 5``, read
sign-off's points from the cache and simulated the candidate's 56 transients. trtol 0.5
agrees within 0.097%, the largest difference the falling charge of DM[1] at 1.62 V,
3.63 V and 125 C. Its largest timing difference is 0.051% (dm=111 enable rise slew). The
CPU seconds of the two runs do not compare, because the first shared the machine with the
whole sample and the second only with its last two workers.

Decision
--------

The committed model is still sampled with trtol 1, and its tables differ from sign-off's
set by at most 0.115% at the study's points, well inside the 5% bound of the held-out check.
The study does not clear that set, though. The decks move to trtol 0.5 with the next
sample, since a new option set changes every table key. Until then ``upvt:options`` in
signoff/pending holds these figures.

The split decks, decks/output_pulled.sp and decks/disable_one.sp, serve modes that the
committed model does not hold yet. Their points join the study with the first of those
modes.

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
