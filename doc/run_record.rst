Run record
==========

This record gives the time of every CI step and the one-off runs that made the committed
model. It is rewritten whenever a step changes.

CI
--

The run was ``.ci/run`` in a clean clone of commit 0bdd330, started with an empty HOME on
all 8 CPUs, with nothing else running. It passed, and sign-off ended SIGNOFF OPEN on the
logic check's ``tool:`` row. The commits after it changed only documents and comments.

.. list-table::
   :header-rows: 1

   * - step
     - wall s
     - CPU s
     - 2-core estimate s
     - transients
   * - tests
     - 197.2
     - 197.4
     - 197
     - 3 on the pad netlist (the stalled point, a nominal point, the pull resistor run)
       and the disable deck once, with short runs on the stub netlist
   * - proof
     - 234.6
     - 627.9
     - 314
     - 12 (4 output, 4 disable, 2 PAD capacitance, 2 input capacitance)
   * - check
     - 173.4
     - 1,181.2
     - 591
     - 24 (16 output and 8 disable at 2 corners), none run again
   * - predict, nominal and example corner
     - 3.4
     - 6.0
     - 3
     - none
   * - options
     - 130.2
     - 130.8
     - 130
     - 2, the point that stalled under the switch, with each option set
   * - signoff
     - 434.5
     - 1,208.5
     - 604
     - sign-off's own

The steps come to 30.7 minutes on 2 cores, within CI's 60 minutes.

Figures from the CI run:

- The proof matched all of its measures exactly, the largest difference 0.0000%.
- The held-out worst on CI's fixed subset was 3.83% (dm=110 OUT to PAD), 3.66% (dm=110
  enable), 3.27% (dm=110 disable), 0.24%, 0.20% and 4.50% (dm=111 OUT to PAD, enable and
  disable). The kit median was 24.82%.
- Table 1 on the fixed subset, 72 entries per mode: dm=110 cnd 1.02% (StdDev 1.17%), lin
  60.49% (49.70%), bb 348.94% (287.10%); dm=111 cnd 0.29% (0.89%), lin 40.80% (17.60%),
  bb 70.68% (24.12%).
- The option study's CI point agreed within 0.031%. Sign-off's set took 82 CPU s and the
  decks' set 48 CPU s.
- Sign-off: lock N/A (no lock beside a clone in /tmp), liberty 14 of 14, arcs 94 of 94 in
  426 s, faults 3 of 3 in 8 s, logic open on its ``tool:`` row after 176 s, and reference,
  spec, rebuilt and goals N/A.

The split decks, the new arcs and per-chunk caching came with commit a754f15. A clean
clone of it passed ``.ci/run`` with an empty HOME while the same 8 CPUs also ran 7 to 10
ngspice processes of a sample and of probe runs, so its wall and CPU times are upper
bounds. Its figures equal those above: the proof matched all 12 transients exactly, the
fixed-subset worst was 4.50% (dm=111 disable), the kit median 24.82%, the option point
agreed within 0.031%, and sign-off passed liberty 14/14, arcs 94/94 and faults 3/3 with
logic open on its ``tool:`` row.

.. list-table::
   :header-rows: 1

   * - step
     - wall s
     - CPU s
     - 2-core estimate s
   * - tests
     - 317.7
     - 314.1
     - 318
   * - proof
     - 450.9
     - 856.7
     - 451
   * - check
     - 827.6
     - 1,764.9
     - 883
   * - predict, nominal and example corner
     - 5.0
     - 4.7
     - 5
   * - options
     - 187.6
     - 187.2
     - 188
   * - signoff
     - 831.7
     - 1,606.8
     - 832

That comes to 44.6 minutes on 2 cores on the shared machine, within CI's 60 minutes.

Release runs
------------

These runs made the committed model and its check summary, after the rail reset of
decks/output.sp changed (finding T1). They ran on the same machine with 8 workers and are
not part of CI. The sample shared the CPUs with the held-out runs, the option study and a
sign-off trial for part of the time, so its wall time is an upper bound.

.. list-table::
   :header-rows: 1

   * - command
     - transients
     - wall time
     - result
   * - ``upvt sample``
     - 800 output simulated. The 300 disable, PAD capacitance and input capacitance
       points were taken from the committed model, whose keys for those decks had not
       changed.
     - 9,989 s (46,779 CPU s)
     - no failed point and no rerun
   * - direct runs of the held-out check
     - 352 output simulated, 96 disable read from the cache
     - 6,496 s (19,446 CPU s)
     - no failed point and no rerun
   * - ``upvt fit --release``
     - none
     - seconds
     - models/sky130_fd_io__top_gpiov2.tt.cnd.json, 77 kB, digest bb34a54ff4d5
   * - ``upvt check --holdout 16 --release --families``
     - 800 read from the cache
     - 10 s
     - every table passes, kit median 24.82%

The held-out direct runs were made while the sample ran, by a script that calls the check's
own ``sample.run_tables`` on the check's requests at the same 16 corners (seed 2000). The
check then read every one of them from the cache.

We compared the grid values of the committed model before the change (68d55ee) with those
of the new one, table by table. Against the sample taken with the ideal switch, the new
output tables moved by a median of
0.0000% to 0.0030% per table and by at most 0.19% at any grid point (dm=111 rise slew of
OUT to PAD at 1.98 V, 3.63 V, 1.25 C, 1.5 ns, 1 pF). The disable tables did not change. With the
switch, two output points of the sample and one held-out point had stopped on "Timestep too
small" when it closed, and this sample had none.

The held-out check on whole tables at 16 corners gave these worst errors, each against
the bound of 5% or 2 ps.

.. list-table::
   :header-rows: 1

   * - arc class
     - mode
     - entries
     - worst error
     - where
   * - OUT to PAD
     - dm=110, slow=0
     - 1,088
     - 4.16%
     - rise delay, 0.775 ns, 2.25 pF, 1.9228 V, 3.6026 V, 112.5 C
   * - OUT to PAD
     - dm=111, slow=0
     - 320
     - 0.44%
     - rise delay, 1.5 ns, 1 pF, 1.8 V, 3.0525 V, 63.1 C
   * - OE_N to PAD enable
     - dm=110, slow=0
     - 1,088
     - 4.03%
     - rise slew, 0.775 ns, 5.5 pF, 1.7826 V, 3.5676 V, 28.5 C
   * - OE_N to PAD enable
     - dm=111, slow=0
     - 320
     - 0.42%
     - rise delay, 1.5 ns, 1 pF, 1.7976 V, 3.0698 V, 54.2 C
   * - OE_N to PAD disable
     - dm=110, slow=0
     - 96
     - 3.33%
     - disable from high, 0.775 ns, 1.7106 V, 3.4052 V, -13.3 C
   * - OE_N to PAD disable
     - dm=111, slow=0
     - 96
     - 4.61%
     - disable from high, 0.775 ns, 1.8455 V, 3.1891 V, -33.3 C

The kit median was 24.82% over 136 entries (delays 27.61%, slews 20.17%). By arc it was
24.0% for OUT to PAD and 24.1% for the enable in dm=110, 29.9% and 29.6% in dm=111, and
44.0% and 73.5% for the disables of dm=110 and dm=111, whose kit tables are not measured
by our driver current rule. The median passes by 0.18 points, and finding K4 stands.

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
     - 2,272
     - 0.75%
     - 0.92%
     - 31.39%
     - 31.88%
     - 251.07%
     - 190.31%
   * - dm=111, slow=0
     - 736
     - 0.30%
     - 0.82%
     - 37.11%
     - 17.86%
     - 65.53%
     - 25.29%

The pulled edges are 30 to 60 times slower than the driven ones at the same load, so one
surface for both modes (bb) is far off for either, and a constant per mode (lin) cannot
follow their different growth with load, VDDIO and temperature. CI prints the same table
on its fixed subset.

Single runs
-----------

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

Probe runs of the remaining modes
---------------------------------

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

