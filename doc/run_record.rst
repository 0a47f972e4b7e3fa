Run record
==========

This record gives the time of every CI step and the one-off runs that made the committed
model. It is rewritten whenever a step changes. Every run in the first three sections is on
the extracted netlist of record, build/netlist/sky130_fd_io__top_gpiov2.extracted.sp
(doc/netlist_decision.rst). The later sections are runs on the plain netlist, kept because
the review rows cite them.

CI
--

The run was ``.ci/run`` in a clean clone of commit 3379f4b, started with an empty HOME and
pinned to two cores (``taskset -c 0,1``) on an 8-CPU machine, beside a proof and then a
sample on the other six cores. It passed in 2,756 s of wall time, 655 tests, and sign-off
ended SIGNOFF OPEN on the logic check's ``tool:`` row. The committed model, 4ce7b5320d49,
holds the identified grids of dm=110 and dm=011 at SLOW=0 and dm=111 at SLOW=0 and 1 on the
VCCD coefficient grid and the index sub-grid. CI proves and checks the CI modes, dm=110,
dm=111 and dm=011 at SLOW=0, and signs off the two that the library writes, dm=110 and
dm=011.

.. list-table::
   :header-rows: 1

   * - step
     - wall s
     - CPU s
     - transients
   * - tests
     - 384.6
     - 410.5
     - a few on the plain pad netlist and short runs on the stub netlists
   * - extract
     - 99.1
     - 173.1
     - Magic's extraction inside ``signoff extract``, and one operating point per mode
   * - proof
     - 524.6
     - 810.7
     - 12, one grid entry of every table of the CI modes and of the capacitance decks
   * - check
     - 5.6
     - 5.7
     - none, its 30 entries read from the committed held-out records
   * - predict, nominal and example corner
     - 1.0
     - 1.2
     - none
   * - options
     - 248.4
     - 472.9
     - 2, the first output point with each option set
   * - signoff
     - 1,455.1
     - 2,735.6
     - sign-off's own

The steps come to 45.3 minutes on the two cores, within CI's 60 minutes. Sign-off is 54%
of it. Its arcs check simulates the arcs of the two written modes at both corners, 72 items
in 1,444 s, where dm=110 alone took 36 items in 724 s in the run of f5bde94. Each written
driven mode adds about 12 minutes to CI, so a further CI mode of that cost would bring CI
close to its 60 minutes.

Figures from the CI run:

- The proof matched all of its measures exactly, the largest difference 0.0000%, and its
  entries rebuilt from the anchors lay within 0.143% of the fresh runs.
- The held-out worst on CI's fixed subset at the first corner (1.9661 V, 3.2407 V, 48.3 C)
  was 2.76% (dm=110 OUT to PAD), 2.54% (dm=110 enable), 3.14% (dm=110 disable), 2.91%,
  2.56% and 3.14% (dm=011 OUT to PAD, enable and disable), and 0.29%, 0.29% and 2.64%
  (dm=111 OUT to PAD, enable and disable).
- The kit median of the written library was 7.00%, the larger of 7.00% over 296 entries at
  our points and 6.80% over 216 at the kit's. dm=111 stood out of it on its rows in
  signoff/pending.
- Sign-off, in the CI configuration: lock 2 of 2, liberty 14 of 14, arcs 72 of 72 in
  1,444 s, faults 3 of 3 in 10 s, logic open on its ``tool:`` row after 458 s, and
  reference, spec, rebuilt and goals N/A.

The run of f5bde94, with model 2b8b418360ec and dm=110 alone written, passed in 1,734 s of
wall time, 28.6 minutes by its steps (tests 369 s, extract 70, proof 337, check 4, predict
1, options 197, sign-off 737 with arcs 36 of 36 in 724 s), with a kit median of 6.67%.

The run of 723a2d5, the same model with dm=111 still written, passed in about 2,300 s of
wall time, 38.0 minutes by its steps (tests 269 s, extract 67, proof 286, check 3, predict
1, options 186, sign-off 1,469 with arcs 70 of 70 in 1,460 s), with the same held-out
worsts and a kit median of 8.27% over all three modes.

The run of cedea7d, with model e01a72d1c592, passed in 2,698 s of wall time, 44.0 minutes
by its steps (tests 482 s, extract 108, proof 363, check 6, predict 1, options 283, sign-off
1,400 with arcs 70 of 70 in 1,392 s), with a held-out worst at the first corner of 2.79%
and a kit median of 6.90%. ``python bench/predict.py`` in that clone after CI gave a best of
three of 0.55 s wall and 47.9 MiB peak for ``upvt predict`` at the example corner.

The CI runs below are of the first release's model on its fixed grid.

The run of 6b88f4c, with model 5927a595ff1f, passed in 2,826 s of wall time, 46.4 minutes
by its steps (tests 436 s, extract 47, proof 298, check 540, predict 5, options 218,
sign-off 1,242 with arcs 70 of 70 in 1,219 s), a held-out worst at its first corner (1.8 V,
3.0525 V, 63.1 C) of 2.35% and a kit median of 7.26%.

CI cuts four parts to fit two cores, and leaves the rest to the release run.

.. list-table::
   :header-rows: 1

   * - part
     - CI
     - release run
   * - proof
     - one grid entry a table of the CI modes (``upvt proof --per-table 1 --modes ci``), 6
       transients
     - two entries a table of every mode (``upvt proof``), 12 transients
   * - held-out check
     - the first held-out corner on a fixed subset of each table of the CI modes, read from
       the committed held-out records
     - 16 corners on whole tables of every mode, whose committed summary the proof reads
       and whose direct runs the held-out records keep
   * - option study
     - the first output point with both sets
     - 80 output and 4 capacitance points per set, whose committed record the proof reads
   * - sign-off
     - signoff/gpiov2.ci.toml, whose ``legal`` holds the written CI modes, on the libraries
       of every written mode
     - signoff/gpiov2.toml, whose ``legal`` holds every written mode

Before the driven tables took nine loads, a clean clone of d99a98c passed the same way in
2,339 s of wall time, 38.5 minutes by its steps (tests 331 s, extract 46, proof 238, check
371, predict 5, options 187, sign-off 1,132 with arcs 82 of 82 in 1,110 s), with the
machine's other runs stopped, and a kit median of 7.74% over 172 entries.

A second clean clone, of 7cb8bd4, whose commits after d99a98c change only documents, the
comments of the sign-off configurations and the words of two signoff/pending rows, passed
the same way in about 2,775 s of wall time, 45.7 minutes by its steps (tests 434 s, extract
66, proof 318, check 452, predict 6, options 194, sign-off 1,269 with arcs 82 of 82 in 921
s and logic open after 1,248 s). Its proof, held-out worsts, kit median and sign-off
verdict equal those of d99a98c. Every step ran slower than in the first clone on the same
work, and we did not find the cause.

The two CI runs before dm=111 at SLOW=1 entered, of 763ad64 and 3063d44, ran the one
sign-off configuration of that time, whose ``legal`` held the same two modes. They passed in
2,974 s and 3,061 s of wall time, 49.1 and 50.5 minutes by their steps, with the same
proof, held-out worsts and sign-off verdict as above and a kit median of 7.55% over 136
entries. Their sign-off steps took 1,614 s and 1,575 s, and their arcs checks 1,427 s for
the same 82 items that took 1,110 s here.

Release runs
------------

The release of dm=011 at SLOW=0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs added dm=011 at SLOW=0 to the committed model, value digest 4ce7b5320d49, on one
8-CPU machine. The pad description names dm=011 in every arc class and among its CI modes.
The other modes came from model 2b8b418360ec, unchanged.

.. list-table::
   :header-rows: 1

   * - command
     - transients
     - result
   * - ``upvt sample --modes "dm=110,slow=0;dm=111,slow=0,slow=1;dm=011,slow=0" --budget 69
       --workers 6``, first run
     - 1,206 simulated in 14,107 s of wall time and 79,497 CPU s beside other runs, 8 of
       them output transients of dm=110 and the rest dm=011's
     - the rounds below
   * - the same command, again
     - none simulated, 2,294 read from the cache, 1,868 entries taken from model
       2b8b418360ec, in 4 s
     - 69 PVT points, 2,160 transients in all
   * - ``upvt fit --release``
     - none
     - models/sky130_fd_io__top_gpiov2.tt.cnd.json, value digest 4ce7b5320d49
   * - ``upvt options --points all --decks output_pulled --release --workers 2``
     - none simulated, both option sets read from the cache of the run below, which took
       3,441 CPU s
     - the 32 study points of decks/output_pulled.sp, largest difference 0.0517% (enable
       fall delay, 1.98 V, 2.97 V, -40 C, 0.05 ns, 1 pF) against the bound of 0.1%, joined
       to the committed study record
   * - ``upvt check --holdout 16 --release --families --workers 6``
     - 790 simulated (742 output and 48 disable transients of dm=011) in 9,697 s of wall
       time and 57,109 CPU s beside a sample on two cores, 922 read from the cache and 1,296
       entries from the held-out records
     - every table passes, kit median 7.00%, the larger of 7.00% over 296 entries at our
       index points and 6.80% over 216 at the kit's
   * - ``upvt predict --corner vccd=1.62,vddio=2.97,temp=-40 --out doc/samples/``
     - none
     - the sample library with dm=110 and dm=011 at SLOW=0, read by OpenSTA and Yosys
       without a message
   * - ``upvt proof --workers 4``, two entries a table of every mode
     - 21, in 567 s (1,576 CPU s) beside a sample and CI
     - every measure equal to the committed value; the rebuilt entries within 0.143%
       (dm=110 rise delay at 1.62 V, 2.97 V, 42.5 C, 1.5 ns and 22.5 pF) and 0.140%
       (dm=011 enable rise slew at 1.5 ns and 3.5 pF) of the fresh run

The mixed edges of dm=011 run one transient per edge kind, so each of its table entries
costs two output transients. The sample gave these worst errors at the intermediate points.

.. list-table::
   :header-rows: 1

   * - round
     - intermediate points
     - dm=011 worst
     - dm=110 worst, same round
   * - 1
     - 19
     - 7.43% (enable rise slew, 1.62 V, 2.97 V, 42.5 C)
     - 7.48%
   * - 2
     - 26
     - 3.93% (OUT to PAD rise slew, 1.62 V, 3.135 V, 1.25 C)
     - 3.94%
   * - 3
     - 40
     - 3.58% (OUT to PAD rise slew, 1.62 V, 3.2175 V, 1.25 C)
     - 3.60%

The driven rise of dm=011 is the strong pull-up of dm=110, and the mode took the same
lines as dm=110, round for round. It ended on dm=110's grid, 5 x 3 lines at 1.62 V and
2 x 2 at 1.98 V, 59 PVT points, stopped by the budget with 36 more points needed. Its
sub-grid keeps 7 of the 9 loads off the anchors (3.5 and 22.5 pF out). It used 1,198
transients, against 1,900 on the first release's fixed grid and 27,702 on the full grid,
where dm=110 used 710 against 1,000 and 14,580.

The held-out check of dm=011 at the 16 release corners gave these worst errors, each
against the bound of 5% or 2 ps.

.. list-table::
   :header-rows: 1

   * - arc class
     - entries
     - worst error
     - where
   * - OUT to PAD
     - 1,664
     - 3.09%
     - rise delay, 0.775 ns, 2.25 pF, 1.9686 V, 2.9901 V, 55.7 C
   * - OE_N to PAD enable
     - 1,664
     - 2.65%
     - rise delay, 0.775 ns, 2.25 pF, 1.9686 V, 2.9901 V, 55.7 C
   * - OE_N to PAD disable
     - 96
     - 3.14%
     - disable from high, 0.775 ns, 1.9661 V, 3.2407 V, 48.3 C

The disable from high is dm=110's, since both modes disable the same strong pull-up, and its
worst is dm=110's to the digit.

.. list-table:: Kit median per mode at the nominal corner, model 4ce7b5320d49
   :header-rows: 1

   * - mode
     - at our index points
     - at the kit's points
     - verdict
   * - dm=110, SLOW=0
     - 6.67%
     - 4.89%
     - written
   * - dm=011, SLOW=0
     - 7.20%
     - 7.27%
     - written
   * - dm=111, SLOW=0
     - 10.39%
     - 9.72%
     - left out
   * - dm=111, SLOW=1
     - 10.35%
     - 9.71%
     - left out

Table 1 gives cnd an AvgErr of 0.26% (StdDev 0.44%, N 3,424) on dm=011. bb and lin give
610.55% and 471.99%, since they pool the modes at the eight box corners.

The kit median per mode
~~~~~~~~~~~~~~~~~~~~~~~

These runs applied the per-mode rule of the kit median (doc/method.rst) to the committed
model, value digest 2b8b418360ec, on one 8-CPU machine. Nothing was simulated.

.. list-table::
   :header-rows: 1

   * - command
     - result
   * - ``upvt check --holdout 16 --release --families --workers 6``
     - 1,296 entries read from the held-out records, the same worst errors as below, and
       the summary rewritten with both medians per mode and per arc
   * - ``upvt predict --corner vccd=1.62,vddio=2.97,temp=-40 --out doc/samples/``
     - the sample library with dm=110 at SLOW=0 alone, read by OpenSTA and Yosys without a
       message

.. list-table:: Kit median per mode at the nominal corner
   :header-rows: 1

   * - mode
     - at our index points
     - at the kit's points
     - verdict
   * - dm=110, SLOW=0
     - 6.67%
     - 4.89%
     - written
   * - dm=111, SLOW=0
     - 10.39%
     - 9.72%
     - left out
   * - dm=111, SLOW=1
     - 10.35%
     - 9.71%
     - left out

The written library's median is therefore 6.67%, over 148 entries at our points and 108 at
the kit's. Over all three modes it was 8.27%, which passed. dm=111 misses on its disables,
which lie 32.64% below the kit's tables, while its OUT to PAD and enable arcs lie 8.57 to
9.01% off. The two modes stand in signoff/pending with both medians, and the model still
holds them, so the held-out check and the proof still cover them.

The option study of the split output deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With dm=011 at SLOW=0 in the pad description of the working tree, ``upvt options --points
all --decks output_pulled --workers 2`` ran the 32 study points of that deck (16 of OUT to
PAD and 16 of the enables, on the same transients) under sign-off's options in 3,441 CPU s.
The decks' set was read from the cache of the sample beside it. The largest difference was
0.0517% (enable fall delay, 1.98 V, 2.97 V, -40 C, 0.05 ns, 1 pF) against the bound of 0.1%.
That run was not given ``--release``. The release of dm=011 above reran it with
``--release`` from the cache, which joined it to the committed study record.

The cost of a point
~~~~~~~~~~~~~~~~~~~

These runs made the committed model on the VCCD coefficient grid and the index sub-grid,
value digest 2b8b418360ec, on one 8-CPU machine. The sample took the previous release's
values (model e01a72d1c592) wherever its table keys and index held them.

.. list-table::
   :header-rows: 1

   * - command
     - transients
     - result
   * - ``upvt sample --modes "dm=110,slow=0;dm=111,slow=0,slow=1" --budget 120
       --workers 8``, three times, each stopped by hand
     - the completed chunks cached, 523 transients in all
     - the first run was stopped after 96 minutes inside its fourth round, when a second
       copy of it had run beside it for 44 minutes, and a third was stopped after the
       change that runs chunks in whole waves of the workers; the rounds below come from
       their cached runs
   * - ``upvt sample --modes "dm=110,slow=0;dm=111,slow=0,slow=1" --budget 69
       --workers 8``
     - none simulated, 523 read from the cache, 1,361 entries taken from model
       e01a72d1c592, in 2 s
     - 69 PVT points, 962 distinct transients, the rounds in doc/grid_study.rst, dm=110
       and the input capacitances stopped by the budget
   * - ``upvt fit --release``
     - none
     - models/sky130_fd_io__top_gpiov2.tt.cnd.json, value digest 2b8b418360ec
   * - ``upvt check --holdout 16 --release --families --workers 8``
     - none simulated, 1,296 entries read from the held-out records, in 7 s
     - every table passes, kit median 8.27%, the larger of 6.86% over 220 entries at our
       index points and 8.27% over 324 at the kit's; 962 transients, the cost of 34.4
       direct corners of 28
   * - ``upvt proof --workers 8``
     - 13, in 362 s (1,036 CPU s)
     - every measure equal to the committed value; the rebuilt entries of dm=110 at 1.62 V,
       2.97 V, 42.5 C, 1.5 ns and 22.5 pF within 0.143% of the fresh run

The held-out check on whole tables at the same 16 corners gave these worst errors, each
against the bound of 5% or 2 ps. The previous release's figures are in the next section.

.. list-table::
   :header-rows: 1

   * - arc class
     - mode
     - worst error
     - where
   * - OUT to PAD
     - dm=110, slow=0
     - 2.89%
     - rise delay, 0.775 ns, 2.25 pF, 1.9686 V, 2.9901 V, 55.7 C
   * - OUT to PAD
     - dm=111, slow=0 and 1
     - 0.34%
     - fall delay, 1.5 ns, 50 pF, 1.9267 V, 3.617 V, 39.4 C
   * - OE_N to PAD enable
     - dm=110, slow=0
     - 2.63%
     - rise delay, 0.775 ns, 2.25 pF, 1.9686 V, 2.9901 V, 55.7 C
   * - OE_N to PAD enable
     - dm=111, slow=0 and 1
     - 0.31%
     - rise delay, 1.5 ns, 1 pF, 1.81 V, 3.6173 V, 58.8 C
   * - OE_N to PAD disable
     - dm=110, slow=0
     - 3.14%
     - disable from high, 0.775 ns, 1.9661 V, 3.2407 V, 48.3 C
   * - OE_N to PAD disable
     - dm=111, slow=0 and 1
     - 2.69%
     - disable from high, 0.775 ns, 1.9686 V, 2.9901 V, 55.7 C

Table 1 on these entries gives cnd an AvgErr of 0.38% (StdDev 0.47%, N 3,424) on dm=110 and
0.26% (0.38%, N 736) on dm=111. bb and lin pool the modes at the points that every mode's
grid holds, which with the coefficient grid are the eight box corners, and give 1,561% and
1,265% on dm=110.

Grid-size identification
~~~~~~~~~~~~~~~~~~~~~~~~

These runs made the committed model of the identified grids, its check summary and its
held-out records, on one 8-CPU machine beside each other. The sample took the first
release's values (model 5927a595ff1f) wherever its table keys and index held them.

.. list-table::
   :header-rows: 1

   * - command
     - transients
     - result
   * - ``upvt extract``
     - one operating point per mode
     - the netlist of record, 961 instances, 10,913 capacitors and 735 nodes
   * - ``upvt sample --modes "dm=110,slow=0;dm=111,slow=0,slow=1" --budget 57
       --workers 5``, beside the held-out runs
     - 191 simulated and 172 read from the cache, 1,560 entries taken from the first
       release's model, in 68 minutes
     - 57 PVT points, no failed point, the rounds in doc/grid_study.rst
   * - the same command again, after the rule that stops a unit at its worst axis
     - none simulated, 1,923 entries taken from the committed model, in 2 s
     - the same grids and rounds
   * - ``upvt fit --release``
     - none
     - models/sky130_fd_io__top_gpiov2.tt.cnd.json, value digest e01a72d1c592, with dm=110
       and the input capacitances printed as stopped by the budget
   * - direct runs of the held-out check at its 16 corners (seed 2000), by a scratch
       script that calls ``sample.run_tables`` on the check's requests, corner by corner,
       1 to 8 workers beside the sample
     - 720 simulated (576 output, 144 disable), the enables read from the cache, from
       22:50 to 01:44 on the machine's clock
     - no failed point
   * - ``upvt check --holdout 16 --release --families --workers 8``
     - none simulated, 1,296 read from the cache, in 8 s
     - every table passes, kit median 6.90% over 220 entries, and
       models/sky130_fd_io__top_gpiov2.tt.holdout.json written with 1,296 records
   * - ``upvt proof --workers 8``, two entries a table of every mode
     - 12, in 284 s (732 CPU s)
     - every measure equal to the committed value, the largest difference 0.0000%

The held-out check on whole tables at the 16 corners of model e01a72d1c592 gave these worst
errors, each against the bound of 5% or 2 ps.

.. list-table::
   :header-rows: 1

   * - arc class
     - mode
     - entries
     - worst error
     - where
   * - OUT to PAD
     - dm=110, slow=0
     - 1,664
     - 3.19%
     - rise slew, 0.775 ns, 40 pF, 1.8377 V, 3.189 V, 25.8 C
   * - OUT to PAD
     - dm=111, slow=0 and 1
     - 320 each
     - 0.34%
     - fall delay, 1.5 ns, 50 pF, 1.9267 V, 3.617 V, 39.4 C
   * - OE_N to PAD enable
     - dm=110, slow=0
     - 1,664
     - 3.19%
     - rise slew, 0.775 ns, 40 pF, 1.8377 V, 3.189 V, 25.8 C
   * - OE_N to PAD enable
     - dm=111, slow=0 and 1
     - 320 each
     - 0.31%
     - rise delay, 1.5 ns, 1 pF, 1.81 V, 3.6173 V, 58.8 C
   * - OE_N to PAD disable
     - dm=110, slow=0
     - 96
     - 2.85%
     - disable from high, 0.775 ns, 1.9267 V, 3.617 V, 39.4 C
   * - OE_N to PAD disable
     - dm=111, slow=0 and 1
     - 96 each
     - 2.69%
     - disable from high, 0.775 ns, 1.9686 V, 2.9901 V, 55.7 C

On dm=110 the identified grid of 18 points gives 3.19% where the first release's 50 points
gave 2.83%. Table 1 on these entries gives cnd an AvgErr of 0.46% (StdDev 0.47%, N 3,424)
on dm=110 and 0.26% (0.38%, N 736) on dm=111, against 435.57% and 52.81% for bb and 29.02%
and 22.58% for lin, each fitted at the 12 points that the two grids share.

``signoff run signoff/gpiov2.toml``, the release configuration, on the libraries that
``predict`` wrote from this model at both sign-off corners, after the CI run, ended SIGNOFF
OPEN on the logic check's ``tool:`` row, with lock 2 of 2, liberty 14 of 14, arcs 104 of 104
in 1,182 s, faults 3 of 3 and reference N/A. The spec's four commands on a fresh clone have not been run either. They need dm=110 at
SLOW=1 sampled and checked at 16 corners, over 1,000 transients, and stay with the issue.

First release
~~~~~~~~~~~~~

These runs made the first release's committed model on its fixed grid of 50 points, its
check summary and the committed option study on the extracted netlist. They ran on one
8-CPU machine, and are not part of CI. The sample took three invocations of ``upvt sample``,
each reading what the one before had cached.

.. list-table::
   :header-rows: 1

   * - command
     - transients
     - result
   * - ``upvt extract``
     - one operating point per mode
     - the netlist of record, 961 instances, 10,913 capacitors and 735 nodes
   * - ``upvt sample --workers 5``, first invocation
     - stopped by a restart of the machine, its finished chunks left in the cache
     - no record written
   * - ``upvt sample --workers 5``, second invocation, beside the held-out runs
     - 468 simulated (192 output, 184 disable, 92 capacitance), 1,432 read from the cache,
       none taken from the model of the plain netlist
     - no failed point
   * - direct runs of the held-out check, 3 workers
     - 64 output and 96 disable simulated, 288 output read from the cache
     - 6 disables failed at one corner (finding E17), run again after the parser change
       without a failure
   * - ``upvt fit --release`` and ``upvt check --holdout 16 --release --families``
     - none simulated, 800 read from the cache
     - the dm=111 disable missed with 25.33% (finding E18)
   * - ``upvt sample --workers 5``, third invocation, on the disable decks that time the
       last crossing
     - 200 disable simulated, 1,700 taken from the committed model
     - no failed point
   * - direct runs of the held-out check, 3 workers
     - 96 disable simulated
     - no failed point
   * - ``upvt options --points all --candidates "trtol=0.7" --release --workers 6``
     - 16 disable points with sign-off's set, 441 CPU s
     - trtol 0.7 within 0.0611% (doc/option_study.rst)
   * - ``upvt fit --release``
     - none
     - models/sky130_fd_io__top_gpiov2.tt.cnd.json, value digest 3bf8ef293fdb
   * - ``upvt check --holdout 16 --release --families``
     - none simulated, 800 read from the cache, in 17 s
     - every table passes, kit median 7.55%
   * - ``upvt proof``, two entries a table
     - 12 (4 output, 4 disable, 2 PAD capacitance, 2 input capacitance), in 248 s on 8
       CPUs (644 CPU s)
     - every measure equal to the committed value, the largest difference 0.0000%

dm=111 at SLOW=1 then entered the pad description. Its tables need no transient of their
own, and its held-out runs took 128 transients.

.. list-table::
   :header-rows: 1

   * - command
     - transients
     - result
   * - direct runs of the held-out check for dm=111 at SLOW=1, 6 workers
     - 80 output and 48 disable simulated, the enables read from the cache, in 4 batches
       of 4 corners of 6 to 8 minutes each, beside other runs
     - no failed point
   * - ``upvt sample``
     - none simulated, 500 read from the cache, 1,900 taken from the committed model
     - no failed point
   * - ``upvt fit --release``
     - none
     - models/sky130_fd_io__top_gpiov2.tt.cnd.json, value digest 470c007b9f7f
   * - ``upvt check --holdout 16 --release --families``
     - none simulated, 1,008 read from the cache, in 22 s
     - every table passes, kit median 7.74%
   * - ``upvt proof --workers 2``, two entries a table of every mode
     - 12, the dm=111 SLOW=1 entries sharing the SLOW=0 transients, in 732 s beside other
       runs (846 CPU s)
     - every measure equal to the committed value, the largest difference 0.0000%
   * - ``signoff run signoff/gpiov2.toml``, the release configuration, on the libraries
       that ``predict`` wrote from this model at both sign-off corners
     - sign-off's own, 1,710 s beside other runs
     - SIGNOFF OPEN on the logic check's ``tool:`` row; lock 2 of 2, liberty 14 of 14, arcs
       116 of 116 in 1,685 s, faults 3 of 3, reference N/A. The arcs check simulated the
       dm=111 SLOW=1 arcs and noted the capacitance of DM[2] and DM[1] as not simulated,
       since ``legal`` holds both at 1.

The bisected load index then entered the driven tables (doc/grid_study.rst), and the
committed model was remade.

.. list-table::
   :header-rows: 1

   * - command
     - transients
     - result
   * - direct runs of the three new loads of dm=110 at SLOW=0 on the 50 grid points, 7
       workers, by a scratch script that calls ``sample.run_tables`` on the sample's
       requests
     - 288 output simulated and 12 read from the cache of the index sweep, in 49 minutes
     - no failed point
   * - ``upvt sample``
     - none simulated, 1,800 read from the cache, 1,200 taken from the committed model
     - no failed point
   * - ``upvt fit --release``
     - none
     - models/sky130_fd_io__top_gpiov2.tt.cnd.json, value digest 5927a595ff1f
   * - ``upvt check --holdout 16 --release --families --workers 5``
     - 192 output simulated, 1,104 read from the cache, in 65 minutes beside the sign-off
       run below and the test suite
     - every table passes, kit median 7.26%
   * - ``upvt proof --workers 7``, two entries a table of every mode
     - 12, in 339 s (909 CPU s)
     - every measure equal to the committed value, the largest difference 0.0000%
   * - ``signoff run signoff/gpiov2.toml`` on the libraries that ``predict`` wrote from
       this model at both sign-off corners
     - sign-off's own, beside the check above
     - SIGNOFF OPEN on the logic check's ``tool:`` row; lock 2 of 2, liberty 14 of 14, arcs
       104 of 104 in 1,246 s, faults 3 of 3, reference N/A. The arcs check ran 12 items
       fewer than on the model before, and we have not compared the two item lists, since
       the report of that run was not kept.

The held-out direct runs are a scratch script that calls the check's own
``sample.run_tables`` on the check's requests at the same 16 corners (seed 2000), so the
check read every one of them from the cache.

The run folders give the time of each chunk. With all 8 CPUs busy, one output transient of
the extracted netlist took 75 s of one process, one disable transient 10 to 13 s, one PAD
capacitance point 11 s and one input capacitance point 75 s. A whole sample of 1,400
transients thus comes to about 25 CPU hours, or 3.1 hours on 8 CPUs, and the check's 768
more to about 16 CPU hours, nearly all of them output transients.

The held-out check on whole tables at 16 corners of model 5927a595ff1f gave these worst
errors, each against the bound of 5% or 2 ps. On the model before, with six driven loads,
dm=110 had 4.44% on OUT to PAD and 4.37% on the enable, both at the fall slew at the
midpoint of 15 and 30 pF, which is now a load of the index.

.. list-table::
   :header-rows: 1

   * - arc class
     - mode
     - entries
     - worst error
     - where
   * - OUT to PAD
     - dm=110, slow=0
     - 1,664
     - 2.83%
     - rise delay, 0.775 ns, 2.25 pF, 1.9228 V, 3.6026 V, 112.5 C
   * - OUT to PAD
     - dm=111, slow=0
     - 320
     - 0.25%
     - rise delay, 1.5 ns, 1 pF, 1.7522 V, 3.2122 V, -29.5 C
   * - OE_N to PAD enable
     - dm=110, slow=0
     - 1,664
     - 2.58%
     - rise delay, 0.775 ns, 2.25 pF, 1.9228 V, 3.6026 V, 112.5 C
   * - OE_N to PAD enable
     - dm=111, slow=0
     - 320
     - 0.24%
     - rise delay, 1.5 ns, 1 pF, 1.7988 V, 3.5104 V, 61.5 C
   * - OE_N to PAD disable
     - dm=110, slow=0
     - 96
     - 2.51%
     - disable from high, 0.775 ns, 1.9228 V, 3.6026 V, 112.5 C
   * - OE_N to PAD disable
     - dm=111, slow=0
     - 96
     - 1.85%
     - disable from high, 0.775 ns, 1.9228 V, 3.6026 V, 112.5 C
   * - OUT to PAD
     - dm=111, slow=1
     - 320
     - 0.25%
     - rise delay, 1.5 ns, 1 pF, 1.7522 V, 3.2122 V, -29.5 C
   * - OE_N to PAD enable
     - dm=111, slow=1
     - 320
     - 0.24%
     - rise delay, 1.5 ns, 1 pF, 1.7988 V, 3.5104 V, 61.5 C
   * - OE_N to PAD disable
     - dm=111, slow=1
     - 96
     - 1.84%
     - disable from high, 0.775 ns, 1.9228 V, 3.6026 V, 112.5 C

The kit median was 7.26% over 220 entries against the 10% bound of an extracted netlist
(delays 7.82%, slews 6.99%). With six driven loads it was 7.74% over 172 entries (delays
8.77%, slews 7.40%), and before dm=111 at SLOW=1 entered the library 7.55% over 136 entries
(delays 8.16%). The decision run had 7.12% on the 136 entries, before the
option set moved to trtol 0.7, the thresholds came from the kit header and the disables
moved to the last crossing.

The held-out runs of dm=111 at SLOW=1 keep SLOW=1 on every edge, while its tables come
from the SLOW=0 transients (``slow_free``). Over its 736 held-out entries the SLOW=1 runs
differ from the SLOW=0 runs at the same entries by at most 0.17% (rise slew, 1.5 ns, 1 pF,
1.7676 V, 3.3233 V, -29.8 C), read from build/check/sky130_fd_io__top_gpiov2.json of the
release check.

Model families
--------------

The same check printed the families on its held-out entries, in the form of Table 1 of
"Power Models for Semi-autonomous RTL Macros". StdDev is the sample standard deviation of
the absolute relative errors, with 1/(N-1).

.. list-table::
   :header-rows: 1

   * - mode
     - entries
     - cnd AvgErr
     - cnd StdDev
     - lin AvgErr
     - lin StdDev
     - bb AvgErr
     - bb StdDev
   * - dm=110, slow=0
     - 3,424
     - 0.39%
     - 0.39%
     - 29.31%
     - 35.89%
     - 445.77%
     - 343.89%
   * - dm=111, slow=0
     - 736
     - 0.16%
     - 0.33%
     - 22.84%
     - 12.85%
     - 52.92%
     - 22.15%
   * - dm=111, slow=1
     - 736
     - 0.16%
     - 0.33%
     - 22.84%
     - 12.85%
     - 52.92%
     - 22.15%

With dm=111 at SLOW=1, two of the three modes are pulled, so the pooled surface (bb) and
the shared surface (lin) lean further towards the pulled edges than they did with two
modes (258.10% and 25.78% AvgErr on dm=110 then). The pulled edges are 30 to 60 times
slower than the driven ones at the same load, so one surface for all modes (bb) is far off
for each, and a constant per mode (lin) cannot
follow their different growth with load, VDDIO and temperature. CI prints the same table
on its fixed subset.

Earlier CI runs on the plain netlist
------------------------------------

Before the switch, a clean clone of commit 0bdd330 passed ``.ci/run`` with an empty HOME on
all 8 CPUs with nothing else running, in 30.7 minutes at the 2-core estimate (tests 197 s,
proof 314, check 591, predict 3, options 130, sign-off 604). A clean clone of a754f15 passed
in 44.6 minutes at the same estimate while the CPUs also ran a sample and probe runs. Its
proof matched all 12 transients exactly and found the committed model's provenance key
unchanged with the split decks in the checkout. The last such run pinned to two cores took
75 minutes while other runs shared the machine (tests 363 s, proof 441, check 1,258, options
383, sign-off 1,999).

Release runs on the plain netlist
---------------------------------

The model committed before the switch was sampled after the rail reset of decks/output.sp
changed (finding T1), on 8 workers. Its 800 output transients took 9,989 s (46,779 CPU s)
with no failed point, and the 300 disable and capacitance points were taken from the model
before it. Against the sample taken with the ideal switch, the output tables moved by a
median of 0.0000% to 0.0030% per table and by at most 0.19% at any grid point (dm=111 rise
slew of OUT to PAD at 1.98 V, 3.63 V, 1.25 C, 1.5 ns, 1 pF). With the switch, two output
points of the sample and one held-out point had stopped on "Timestep too small" when it
closed, and the sample with the reset had none. Its held-out worst at 16 corners was 4.61%
(dm=111 disable) and its kit median 24.82%.

Single runs on the plain netlist
--------------------------------

- One dm=111 point at the slowest corner (1.62 V, 2.97 V, -40 C, 50 pF, 1.5 ns) took 85.6
  CPU seconds with the model load, in 7,516 accepted time points of a window of 8.75 us
  and a largest step of 2 ns. Its rise delay was 160.4 ns and its rise slew 317.1 ns.
- tests/test_runner.py times the disable of the stub netlist against a hand calculation,
  RC ln 2 = 0.693 ns, within 3%, and the disable of the pad against a run with 300 Ohm to
  the far rail. At the nominal corner, dm=110, 0.05 ns, that run less its own RC share
  gave 1.133 ns for the disable from high and 1.392 ns from low, against 1.138 ns and
  1.319 ns by the driver current rule.
- The merged-DM fault, applied to a copy and refitted with ``upvt fit --from-release``,
  failed CI's held-out check with 25.10% on the dm=111 rise slew of OUT to PAD (1.5 ns,
  50 pF, 1.7676 V, 3.3233 V, -29.8 C), 25.06% on the dm=111 enable and 9.98% on the dm=111
  disable. Every dm=110 table still passed.
- The input capacitance at 1.62 V, 2.97 V and -40 C was 10.52 fF for OUT, 8.31 fF for OE_N
  and 3.41 fF for each mode pin. At the nominal corner a trial sign-off run measured 11.2
  and 8.9 fF for OUT and OE_N, and our deck 11.20 and 8.86 fF.

Probe runs of the remaining modes on the plain netlist
------------------------------------------------------

These runs tried the split decks and the new arcs on the pad netlist before any of the new
modes is sampled. Each was a scratch script that calls ``sample.run_tables`` on a copy of
the pad description that lists every mode, on an 8-CPU machine shared with other runs, so
their wall times are upper bounds.

.. list-table::
   :header-rows: 1

   * - run
     - points
     - transients
     - result
   * - SLOW probe
     - dm=111 at SLOW 0 and 1 and dm=110 at SLOW=1, 1.8 V, 3.3 V, 25 C, 0.05 and 1.5 ns,
       1 and 50 pF, OUT to PAD
     - 12 in 389 s on 2 workers
     - The dm=111 delays and slews differ by at most 0.03% between SLOW 0 and 1. dm=110
       at SLOW=1 and 50 pF failed on its first window, and a run at four times it gave a
       20.5 ns rise delay and a 27.2 ns fall slew, from which ``driven_slow`` was set.
   * - nominal probe
     - dm=010, 011, 100 and 101 at SLOW=0, 1.8 V, 3.3 V, 25 C, 0.05 ns, 1 and 50 pF, every
       arc class
     - 18
     - No failed point. The OE_N disable of dm=101 by decks/disable_one.sp equals that of
       dm=011 by decks/disable.sp, 1.138 ns, since both time the same driven high side.
   * - box corners
     - dm=010, 011, 100 and 101 at SLOW=0 and dm=110 and dm=010 at SLOW=1, at 1.62 V,
       2.97 V, 125 C and at 1.98 V, 3.63 V, -40 C, with 0.05 ns at 1 pF and 1.5 ns at
       50 pF, every arc class
     - 68, and 36 read from the cache
     - No failed point and no rerun.
   * - kit probe
     - dm=110 at SLOW 0 and 1 and dm=010, 011, 100 and 101 at SLOW=0, 1.8 V, 3.3 V, 25 C,
       every index point of every arc class
     - 112, and 96 read from the cache, in 2,089 s on 3 workers
     - No failed point. The kit medians per mode are those of finding K6 in
       doc/design_review.rst.

