Run record
==========

This record gives the time of every CI step and the one-off runs that made the committed
model. It is rewritten whenever a step changes.

CI
--

The run was ``.ci/run`` in a clean clone of commit 39e1c96, started with an empty HOME
under ``taskset -c 0,1``, so it had 2 CPUs and upvt ran 2 workers. It passed in 8.1
minutes. Sign-off ended SIGNOFF OPEN, with its logic check on the ``tool:`` row of
signoff/pending. Its lock check was N/A, because the clone had no ../shared/lock beside it.

.. list-table::
   :header-rows: 1

   * - step
     - wall s
     - CPU s
     - transients
   * - tests
     - 64.6
     - 64.0
     - 2 on the pad netlist (the stalled point and a nominal point), and short runs on the
       stub netlist
   * - proof
     - 59.1
     - 109.1
     - 4 (2 OUT to PAD, 2 pad capacitance)
   * - check
     - 96.0
     - 178.3
     - 8 (4 fixed entries at each of 2 held-out corners)
   * - predict, nominal and example corner
     - 1.9
     - 2.1
     - none
   * - options
     - 81.2
     - 81.1
     - 2 (one study point with each option set)
   * - signoff
     - 185.6
     - 358.1
     - sign-off's own (28 arcs items and 2 logic items); its 2 faults read the cache
   * - total
     - 489
     - 793
     - 16 of upvt's own

On this 2-CPU run the wall time is itself the 2-core figure, 8.1 minutes against the 45
minutes allowed. The same run on commit a430642, whose changes were to documents and a
fault patch, took 10.6 minutes (check 151 s, sign-off 270 s) with the same figures, so we
count on 8 to 11 minutes. The first landed CI took about 110 minutes on 2 cores, nearly all of it
in the sample and the held-out check on whole tables, which CI no longer runs.

Figures from this run:

- The held-out worst error on CI's fixed subset was 3.83%, on the rise delay at the centre
  of the first table cell (0.775 ns, 2.25 pF) at VCCD 1.8 V, VDDIO 3.0525 V and 63.1 C.
- The kit median was 23.98% over 48 entries (delays 26.38%, slews 19.80%).
- The proof matched all 12 of its measures exactly, and the option study point agreed
  within 0.038%.
- The stalled point of tests/cases/stalled_point.toml ran to an end in 1,377 accepted time
  points, with a rise delay of 2.2546 ns and a fall delay of 2.3372 ns, and the nominal
  point after it in the same process was ok.

The first landed build gave a kit median of 24.0% (delays 26.65%) and a held-out worst of
4.57% at 2 corners on whole tables. The median moved with the options (trtol 1 for 0.15)
and the fitted grid, which now interpolates the nominal corner from lines at 1.25 and 42.5
C. The held-out figure moved because the fitted grid changes both the surrogate and the
seeded corners, and because CI now checks a fixed subset of each table.

Release runs
------------

These runs made the committed model and its check summary. They ran on the same machine
with 8 workers and are not part of CI.

.. list-table::
   :header-rows: 1

   * - command
     - transients
     - wall time
     - result
   * - ``upvt options --candidates "trtol=1;trtol=2;trtol=3"``
     - 80
     - about 7 minutes
     - trtol 1 agrees within 0.082% (doc/option_study.rst)
   * - ``upvt sweep grid``, ``upvt sweep index``
     - 159 and 165
     - about 12 and 6 minutes
     - the fitted grid (doc/grid_study.rst)
   * - ``upvt sample``
     - 650
     - 31 minutes
     - no failed point
   * - ``upvt fit --release``
     - none
     - seconds
     - models/sky130_fd_io__top_gpiov2.tt.cnd.json, 24 kB, digest 2f8c6b0406ae
   * - ``upvt check --holdout 16 --release``
     - 272
     - about 13 minutes
     - worst 4.16% over 1,088 entries, kit median 23.98%, pass

The worst entry of the whole-table check was the rise delay at 0.775 ns and 2.25 pF, the
centre of the first table cell, at VCCD 1.9228 V, VDDIO 3.6026 V and 112.5 C (table 2.8131
ns, ngspice 2.9353 ns). Most of that error is the table's interpolation between its index
points, which doc/grid_study.rst measures and signoff/pending keeps open as ``upvt:index``.
