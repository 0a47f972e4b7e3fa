Grid study
==========

The surrogate interpolates each table entry over a grid of VCCD, VDDIO and temperature
lines. This note gives the grids that identification reached for gpiov2 in the release
sample, and the sweeps that chose the first release's fixed grid and that measure how well
the load and transition index serves a timing tool. The sweeps come from ``upvt sweep`` on
OUT to PAD, dm=110, slow=0, with the decks' options, and are rerun whenever a deck or the
pad description changes.

Grid-size identification
------------------------

Each mode and each capacitance deck is identified on its own (doc/method.rst), with the VCCD
coefficient grid and the index sub-grid of the pad description. The release sample ran
``upvt sample --modes "dm=110,slow=0;dm=111,slow=0,slow=1" --budget 69`` on the extracted
netlist of record (doc/run_record.rst). It used 69 distinct PVT points and 962 transients.
Of its table entries 1,361 came from the previous release's model, e01a72d1c592, under the
same table keys and index, and the other 523 transients were read from the build's cache,
where the interrupted runs of the same sample had left them (doc/run_record.rst).

.. list-table:: Rounds of the release sample, with the root mean square error per group
   :header-rows: 1

   * - unit
     - round
     - grid, lowest face and upper face
     - points
     - VCCD
     - VDDIO
     - temperature
     - upper face, VDDIO and temperature
     - worst entry
     - halved
   * - dm=110, SLOW=0
     - 1
     - 3 x 2, 2 x 2
     - 19
     - 0.36%
     - 0.69%
     - 1.84%
     - 0.03%, 0.11%
     - 7.48%
     - temperature
   * - dm=110, SLOW=0
     - 2
     - 3 x 3, 2 x 2
     - 26
     - 0.36%
     - 0.62%
     - 0.48%
     - 0.03%, 0.13%
     - 3.94%
     - VDDIO
   * - dm=110, SLOW=0
     - 3
     - 5 x 3, 2 x 2
     - 40
     - 0.36%
     - 0.17%
     - 0.58%
     - 0.03%, 0.13%
     - 3.60%
     - temperature, not run
   * - dm=111, SLOW=0 and 1
     - 1
     - 3 x 2, 2 x 2
     - 19
     - 0.25%
     - 0.09%
     - 0.24%
     - 0.03%, 0.06%
     - 0.99%
     - none, within its share
   * - PAD capacitance
     - 1
     - 3 x 2, 2 x 2
     - 19
     - 0.00%
     - 0.00%
     - 0.12%
     - 0.00%, 0.03%
     - 0.21%
     - none, within its share
   * - input capacitances
     - 1
     - 3 x 2, 2 x 2
     - 19
     - 0.20%
     - 0.47%
     - 0.79%
     - 0.81%, 0.88%
     - 4.09%
     - upper face, temperature
   * - input capacitances
     - 2
     - 3 x 2, 2 x 3
     - 30
     - 0.25%
     - 0.47%
     - 0.79%
     - 0.75%, 0.76%
     - 5.54%
     - temperature
   * - input capacitances
     - 3
     - 3 x 3, 2 x 3
     - 33
     - 0.18%
     - 0.39%
     - 0.45%
     - 0.67%, 0.50%
     - 5.54%
     - upper face, VDDIO, not run

The worst dm=110 entry of every round is a rise slew at 50 pF, 5.41 ns by ngspice against
5.81 ns on the starting grid at 1.62 V, 2.97 V and 42.5 C, and later at 1.25 C, between the
two lowest temperature lines. The upper face of every mode stays on its four corners, as
the measured VCCD differences promised. The third round's 3.60% is above the PVT share of
1.49% that the sub-grid leaves (doc/method.rst), and the round after it needs 36 more
points, which the budget did not hold. So dm=110 is fitted on its third grid and stands
open in signoff/pending above its share, and the held-out check gates it at 5%. The input
capacitances are near 0.04 pF, and the 5.54% is 2.4 fF on OUT's fall. Their upper face took
a third temperature line, since OUT, OE_N and the mode pins sit in the VCCD domain. They are
open in signoff/pending in the same way.

dm=110's sub-grid was chosen from the load ends at its starting grid and again with the
first round's cell centres. It keeps 8 of the 9 loads and leaves out 22.5 pF, with a worst
left-out error of 0.24% at its check points against its 0.5% share. The steps were 3.01%
with the ends alone, 0.77% with 11.25 pF, 0.72%, 0.64%, 0.61% and 0.46% at seven loads at
the starting grid, then 0.65% at the cell centres, which took 5.5 pF. The proof compares one
rebuilt entry with a fresh run, and it was within 0.15% (doc/run_record.rst).

The cost against the two other grids follows. A whole point takes every entry, which is 20
transients for dm=110 and 6 for dm=111, whose SLOW=1 tables take the SLOW=0 transients. A
grid point off the box corners takes dm=110's sub-grid, 18 transients. An intermediate point
that does not join the grid takes its sentinel entries. The full grid is every line that a
grid may reach at depth 4, 9 lines an axis.

.. list-table:: PVT points and transients per unit, release sample against the previous
   release, the fixed grid of the first release and the full grid
   :header-rows: 1

   * - unit
     - identified grid
     - PVT points
     - transients
     - previous release, e01a72d1c592
     - first release, 50 points
     - full grid, 729 points
   * - dm=110, SLOW=0
     - 5 x 3 and 2 x 2, 19 points
     - 59
     - 710
     - 672, on 2 x 3 x 3
     - 1,000
     - 14,580
   * - dm=111, SLOW=0 and 1
     - 3 x 2 and 2 x 2, 10 points
     - 29
     - 174
     - 204
     - 300
     - 4,374
   * - PAD capacitance
     - 3 x 2 and 2 x 2
     - 29
     - 29
     - 34
     - 50
     - 729
   * - input capacitances
     - 3 x 3 and 2 x 3
     - 49
     - 49
     - 57
     - 50
     - 729

The transients column counts every transient that the unit's values took, whether this run
simulated it or an earlier one did. The sample as a whole took 962 distinct transients,
884 of them output and disable transients, against 967 for the previous release. A direct
corner over the same units with whole tables takes 28 transients, so the sample costs 34.4
direct corners. At the previous release's accuracy on dm=110, 3.94% after two rounds, the
sample with both levers had taken 742 transients in all (``upvt sample --budget 40`` on the
same cache). The levers bought the third round for about the transients that the previous
release spent on two, but not the halving to 650 that was the goal.

The cost of a point
-------------------

A grid point costs one transient per table entry of its mode, 20 for dm=110. Two levers cut
that cost, and both are built in ``upvt sample`` and ``upvt fit`` (doc/method.rst). The pad
description asks for them with ``vccd_coefficient`` and ``subgrid_pct`` in its
``[identification]`` table, and gpiov2's sets ``vccd_coefficient = true`` and
``subgrid_pct = 0.5``. The release sample above ran with both.

We measured both levers on the committed grid values with ``python bench/levers.py MODEL``,
which runs the product's own surface and sub-grid code. Model 5927a595ff1f is the first
release's, on the fixed 2 x 5 x 5 grid (``git show
6b88f4c:models/sky130_fd_io__top_gpiov2.tt.cnd.json``). Model e01a72d1c592 is the present
release.

**The VCCD coefficient grid.** Each upper VCCD face keeps only the box corners, and the
figure is the worst error at the face's other grid points. These points are left out of
the fit, so the figure is measured where the lever saves points.

.. list-table:: Worst error at the upper face's left-out points, coefficient grid on the
   box corners
   :header-rows: 1

   * - unit
     - 5927a595ff1f, 21 points left out
     - e01a72d1c592
     - where
   * - dm=110, SLOW=0
     - 0.37%
     - 0.37%, 5 points
     - disable fall at 1.98 V, 3.63 V, 42.5 C (0.22% in plain values)
   * - dm=111, SLOW=0 and 1
     - 0.26%
     - 0.07%, 2 points
     - rise slew at 1.98 V, 3.135 V, -40 C
   * - PAD capacitance
     - 0.04%
     - 0.00%, 2 points
     - rise at 1.98 V, 2.97 V, 42.5 C
   * - input capacitances
     - 5.01%
     - 4.17%, 5 points
     - OUT fall at 1.98 V, 3.465 V, 1.25 C

The modes' VCCD difference is smooth, so their upper faces can stay on the corners.
OUT, OE_N and the mode pins sit in the VCCD domain, and their capacitance bends with VCCD,
so identification refines the input capacitances' upper face by its own error. With the
lever the starting grid is 10 points and the least budget is 29 points, against 12 and 34.

**The index sub-grid.** Off the box corners a point simulates every transition at a subset
of the loads, and the left-out entries are rebuilt from the corners (doc/method.rst). The
figure is the worst error at the left-out entries of every grid point that is no corner,
40 points of 5927a595ff1f, as the sub-grid grows from the load ends by the load of the
worst error. These are whole tables that every point of the fixed grid holds.

.. list-table:: Worst left-out error of dm=110's sub-grid on model 5927a595ff1f
   :header-rows: 1

   * - loads kept
     - worst left-out error
     - where
   * - 1, 50
     - 3.98%
     - rise slew at 1.5 ns, 11.25 pF, 1.62 V, 2.97 V, 42.5 C
   * - 1, 11.25, 50
     - 1.20%
     - enable rise slew at 0.05 ns, 5.5 pF
   * - 1, 5.5, 11.25, 50
     - 1.01%
     - rise slew at 0.05 ns, 30 pF
   * - 1, 5.5, 11.25, 30, 50
     - 0.79%
     - enable rise slew at 1.5 ns, 7.5 pF
   * - 6 loads, with 7.5
     - 0.64%
     - fall slew at 0.05 ns, 15 pF
   * - 7 loads, with 15
     - 0.49%
     - rise slew at 1.5 ns, 3.5 pF
   * - 8 loads, with 3.5
     - 0.28%
     - fall slew at 0.05 ns, 22.5 pF

The slews carry the error, and it falls slowly with each load. The sub-grid takes its share
from the surrogate's 2%, and the PVT rounds stop at the rest, 1.02 / (1 + s) - 1 for a
sub-grid share s, since the two errors compound. A share of 0.8% keeps 5 of 9 loads, so a
point off the corners costs 12 transients instead of 20, and the PVT rounds stop at 1.19%.
A share of 0.5% keeps 7 loads, 16 transients, and leaves 1.49%. dm=111 has two loads and
gains nothing. We set 0.5%, and the release sample kept 8 loads, since the first round's
cell centres asked for one more than the starting grid did. An earlier computation that rebuilt each point from its one
nearest corner, with the ratio linear in load, left 1.28 to 1.54% with 8 of 9 loads on
model e01a72d1c592, so the rebuild reads the ratio against the corners' surface in
logarithms.

Why the starting grid was not kept
----------------------------------

The sections below are the sweeps that chose the first release's fixed grid of 50 points.

The starting grid has both box ends on every axis and the middle line on VDDIO, 12 points.
``upvt check --holdout 16 --release`` on a model fitted to it found a worst error of 6.26%,
on the rise slew at 1.5 ns and 50 pF at VCCD 1.8746 V, VDDIO 3.0089 V and 33.7 C, against
the bound of 5%. The direct runs at that check's grid points show why. At 50 pF the rise
slew nearly doubles from -40 to 125 C along a curve, and it is not monotonic in VDDIO.

PVT grid
--------

``upvt sweep grid`` simulates three entries (1.5 ns and 50 pF, 0.05 ns and 1 pF, 0.05 ns and
15 pF) on 9 VDDIO lines by 5 temperatures at VCCD 1.8 V, and on 5 VCCD values at two
further supply and temperature points. That is 159 transients. For each candidate grid it
fits the surrogate on the candidate's lines (logarithms, as the fit chose for these tables)
and takes the worst relative error at the swept points off those lines.

.. list-table:: Worst surrogate error at swept points off the candidate lines
   :header-rows: 1

   * - VDDIO lines
     - temperature lines
     - worst error
     - where
   * - 3
     - 2
     - 6.54%
     - rise slew, 1.5 ns, 50 pF, 2.97 V, 42.5 C
   * - 3
     - 3
     - 3.65%
     - rise slew, 1.5 ns, 50 pF, 3.2175 V, 1.25 C
   * - 9
     - 3
     - 3.49%
     - fall slew, 1.5 ns, 50 pF, 3.63 V, 83.75 C
   * - 2
     - 5
     - 7.61%
     - rise slew, 1.5 ns, 50 pF, 3.3825 V, -40 C
   * - 3
     - 5
     - 2.77%
     - rise slew, 1.5 ns, 50 pF, 3.465 V, -40 C
   * - 5
     - 5
     - 0.80%
     - rise slew, 1.5 ns, 50 pF, 3.2175 V, 1.25 C

With 9 VDDIO lines the table measures the temperature error alone. With 5 temperature lines
every swept temperature is a line, so the table measures the VDDIO error alone. Along VCCD,
two lines are within 0.35% at 3.3 V and 42.5 C and within 0.38% at 2.97 V and -40 C.

The first release fitted on VCCD 1.62 and 1.98 V, VDDIO 2.97, 3.135, 3.3, 3.465 and
3.63 V and temperatures -40, 1.25, 42.5, 83.75 and 125 C, 50 points. VDDIO then stayed
within 0.80%. The sweep could not give the error between the five temperature lines, since
it swept no temperature between them, and the held-out check measured it.

Load and transition index
-------------------------

``upvt sweep index`` simulates 5 transitions by 11 loads at three supply and temperature
points, nominal, slow (1.62 V, 2.97 V, 125 C) and fast (1.98 V, 3.63 V, -40 C), 165
transients. For each interval of the index it takes the worst error of a straight line
between the interval's ends at the swept points inside it, which is how a timing tool reads
the table.

.. list-table:: Worst error of the six-load index between its points
   :header-rows: 1

   * - interval
     - worst error
     - where
   * - load 1 to 3.5 pF
     - 3.75%
     - rise slew, slow corner
   * - load 3.5 to 7.5 pF
     - 3.10%
     - rise slew, nominal
   * - load 7.5 to 15 pF
     - 4.07%
     - fall slew, fast corner
   * - load 15 to 30 pF
     - 3.65%
     - fall slew, slow corner
   * - load 30 to 50 pF
     - 0.93%
     - fall delay, slow corner
   * - transition 0.05 to 1.5 ns
     - 2.49%
     - rise delay, fast corner

Every swept point off the index lies within 4.37% of the bilinear table. ``upvt sweep
index`` also prints the bisected index and the kit medians below. Four load intervals and
the transition interval pass the table's 2% share of the bound. On the plain netlist we
kept the six-load index (finding B2), because refining it moved the kit median. Bisecting
every interval that passes its share gives transitions 0.05, 0.775 and 1.5 ns and loads 1,
2.25, 3.5, 5.5, 7.5, 11.25, 15, 22.5, 30 and 50 pF. On the nominal sweep that index gives a
kit median of 25.2%, above the 25% bound for plain netlists, where the six-load index gives
24.25%. At the kit's own index points inside our range (6 transitions by 2 loads, 48
entries) the median is 26.2%. The figure moves with the index because our error against the
kit falls as the load grows, so the share of small loads among the entries sets the median.
Design review finding K4 records this.

On the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~

The figures above are from the plain netlist. We ran ``upvt sweep index --workers 2`` again
on the extracted netlist of record, dm=110 at SLOW=0, beside other runs: 141 transients
simulated and 24 read from the cache, 9,605 CPU s.

.. list-table:: Worst error of the six-load index between its points, extracted netlist
   :header-rows: 1

   * - interval
     - worst error
     - where
   * - load 1 to 3.5 pF
     - 1.80%
     - rise delay, slow corner
   * - load 3.5 to 7.5 pF
     - 2.68%
     - rise slew, fast corner
   * - load 7.5 to 15 pF
     - 2.65%
     - rise slew, slow corner
   * - load 15 to 30 pF
     - 3.73%
     - fall slew, nominal
   * - load 30 to 50 pF
     - 1.23%
     - fall slew, slow corner
   * - transition 0.05 to 1.5 ns
     - 1.69%
     - rise delay, fast corner

Every swept point off the index lies within 3.73% of the bilinear table. Three load
intervals pass the table's 2% share, and the transition interval keeps within it. Bisecting
those three gives loads of 1, 3.5, 5.5, 7.5, 11.25, 15, 22.5, 30 and 50 pF at the present
transitions. On the nominal sweep the kit median is 7.11% with the six-load index, 7.02%
with the bisected one and 4.97% at the kit's own index points, so on this netlist the index
no longer moves the median towards its bound, as it did on the plain one (finding K4).

The driven tables now take the bisected loads. The three new loads cost 300 transients of
dm=110 at SLOW=0 over the 50 grid points, of which 12 were in the cache from the sweep and
288 ran on 7 workers in 49 minutes, none failed. Each further driven mode needs as many
again. The release run that took them in is in doc/run_record.rst.

Pulled edges
------------

In dm=111 both PAD edges are pulled through about 5 kOhm, so delay and slew grow in a
straight line with the load. We ran the output deck at the nominal corner at loads of 1,
3.5, 7.5, 15, 30 and 50 pF at both index transitions, 12 transients. A straight line from
1 pF to 50 pF then lies within 0.2% of every run in between, for every delay and slew of
OUT to PAD. The rise delay at 0.05 ns, for one, runs 6.78, 15.08, 28.35, 53.22, 102.99 and
169.34 ns. dm=111 therefore keeps loads of 1 and 50 pF at transitions of 0.05 and 1.5 ns,
four entries a table, and the pad description gives that index for the mode. These runs
were made before the output deck returned PAD to its rail ahead of each enable, which the
OUT to PAD edges do not see.
