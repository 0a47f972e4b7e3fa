Netlist decision
================

The library is written from the netlist of record, and sign-off simulates the same file.
This note gives the run that chose the extracted gpiov2 layout over the plain kit SPICE,
and how each netlist is made.

Netlists
--------

The plain netlist is the kit SPICE from the pad down, with the simulation corrections of
the pad description. The extracted netlist is the kit layout through ``signoff extract``
(Magic, flat, C only), reduced by upvt.

.. list-table::
   :header-rows: 1

   * - netlist
     - transistors
     - capacitors
     - nodes
   * - plain, build/netlist/PAD.sp
     - 1,009 instances
     - none
     - 733
   * - extraction, build/extracted/PAD.spice
     - 1,799
     - 11,237
     - 886
   * - reduced, build/netlist/PAD.extracted.sp
     - 961 instances, 375 of them with m above 1
     - 10,913
     - 735

The counts of the extraction and the reduction are those that ``upvt extract`` printed on
the run of this note. The plain counts are the planning probe's (notes/probes.md).

The reduction is exact.

- Transistors that share drain, gate, source, bulk, model, W and L become one instance with
  m. Drain and source are oriented by name, and each junction area and perimeter is the
  per-node sum over m.
- Capacitors on one node pair are summed, and self and zero capacitors dropped. None is
  dropped for being small.
- ``signoff extract`` ties each of the 150 nodes that touch only capacitors (unconnected
  metal) to ground through 1e15 Ohm. The reducer drops those ties and removes each such
  node by star-mesh elimination, which joins each pair of its neighbours by
  Ci Cj / sum C. The capacitance seen from every other node stays the same.
- The input clamp, drawn at W 5.57 um, lies below the only bin of
  sky130_fd_pr__esd_nfet_g5v0d10v5 and becomes sky130_fd_pr__nfet_g5v0d10v5 of the same W
  and L, as in the plain netlist.

One run of OUT to PAD and of the OE_N disable in dm=110 at 1.8 V, 3.3 V, 25 C, 0.05 ns and
1 pF compared the reduced netlist with sign-off's unreduced output (only the clamp's model
swapped). This is the second simulation of the reduction.

.. list-table::
   :header-rows: 1

   * - measure
     - unreduced, ns
     - reduced, ns
     - difference
   * - cell_rise
     - 3.60990
     - 3.60992
     - +0.001%
   * - rise_transition
     - 1.36823
     - 1.36827
     - +0.003%
   * - cell_fall
     - 3.86197
     - 3.86199
     - +0.001%
   * - fall_transition
     - 1.08944
     - 1.08923
     - -0.019%
   * - disable from low
     - 1.86255
     - 1.86258
     - +0.002%
   * - disable from high
     - 1.62674
     - 1.62680
     - +0.004%

The unreduced transient took 177 s of wall time for OUT to PAD and 94 s for the disable,
the reduced one 105 s and 38 s, with the model load included and the machine shared.

Operating point
~~~~~~~~~~~~~~~

Plain Newton iteration does not find the pad's operating point on either netlist at
ngspice's default of 100 iterations, and dynamic gmin stepping then completes (it does with
1,000). A stepping that completed ends at full sources and nominal gmin, so it is a DC
solution. With gminsteps 1, ngspice follows a failed dynamic stepping by true gmin
stepping, and when that completes the point passes (finding E17). Any other stepping that
failed, or a transient operating point, fails the point, and the decks leave the transient
operating point out (``optran 1 1 1 0 0 0``), so that the operating point ends by iteration
counts. ``upvt extract`` runs the operating point of the reduced netlist in every mode of
the pad description, each the first analysis of its own session, under sign-off's options
and with ngspice's own fallbacks as sign-off's decks start it, and fails on a stepping
failure or a transient operating point.

Decision run
------------

The decision run simulated the whole nominal tables (1.8 V, 3.3 V, 25 C) of every built
mode on both netlists: dm=010, 011, 100, 101, 110 and 111 at SLOW 0 and 1, OUT to PAD, the
OE_N enables and disables, the arcs on OUT of the codes that release an edge, and the PAD
and input capacitances. Each table took its arc class's whole index, so dm=111 ran all six
loads. We ran ``upvt.decide`` on each netlist with 4 workers at once, on the decks of commit
bfd2525 and its decision module, while the machine also ran tests. The
median compares each entry with the kit's tt table at equal external load, as ``upvt
check`` does.

.. list-table:: Kit median
   :header-rows: 1

   * - entries
     - plain
     - extracted
   * - the library that the release writes (dm=110 and 111 at SLOW=0), 200 entries
     - 23.25%
     - 9.00%
   * - the same on the release's index (dm=111 at 1 and 50 pF), 136 entries
     - not taken
     - 7.12%
   * - the same without the disable arcs
     - 22.87%
     - 8.68%
   * - every built mode, 1,008 entries
     - 24.99%
     - 9.71%
   * - delays of every built mode
     - 27.89%
     - 9.04%
   * - slews of every built mode
     - 22.32%
     - 10.55%
   * - disable arcs of every built mode, 48 entries
     - 49.50%
     - 27.49%

The written library meets the 10% bound of an extracted netlist, so the extraction became
the netlist of record. The plain netlist stays for studies.

.. list-table:: Kit median per mode and arc
   :header-rows: 1

   * - mode
     - arc
     - delays, plain
     - delays, extracted
     - slews, plain
     - slews, extracted
   * - dm=010, SLOW=0
     - OE_N disable
     - 58.1%
     - 41.8%
     - none
     - none
   * - dm=010, SLOW=0
     - OE_N enable
     - 23.6%
     - 8.9%
     - 18.9%
     - 10.1%
   * - dm=010, SLOW=0
     - OUT to PAD
     - 23.5%
     - 9.1%
     - 18.9%
     - 10.2%
   * - dm=010, SLOW=1
     - OE_N disable
     - 58.2%
     - 41.9%
     - none
     - none
   * - dm=010, SLOW=1
     - OE_N enable
     - 26.3%
     - 9.9%
     - 25.8%
     - 13.6%
   * - dm=010, SLOW=1
     - OUT to PAD
     - 26.1%
     - 9.8%
     - 25.8%
     - 13.6%
   * - dm=011, SLOW=0
     - OE_N disable
     - 60.3%
     - 44.5%
     - none
     - none
   * - dm=011, SLOW=0
     - OE_N enable
     - 26.6%
     - 6.3%
     - 21.8%
     - 7.4%
   * - dm=011, SLOW=0
     - OUT to PAD
     - 25.7%
     - 7.0%
     - 21.7%
     - 7.5%
   * - dm=011, SLOW=1
     - OE_N disable
     - 60.3%
     - 44.5%
     - none
     - none
   * - dm=011, SLOW=1
     - OE_N enable
     - 26.1%
     - 9.5%
     - 25.3%
     - 15.0%
   * - dm=011, SLOW=1
     - OUT to PAD
     - 25.9%
     - 9.7%
     - 25.2%
     - 15.0%
   * - dm=100, SLOW=0
     - OE_N disable
     - 42.3%
     - 13.4%
     - none
     - none
   * - dm=100, SLOW=0
     - OE_N enable
     - 25.6%
     - 7.0%
     - 18.1%
     - 1.5%
   * - dm=100, SLOW=0
     - OUT disable
     - 46.5%
     - 17.4%
     - none
     - none
   * - dm=100, SLOW=0
     - OUT enable
     - 26.1%
     - 7.3%
     - 18.3%
     - 1.5%
   * - dm=100, SLOW=1
     - OE_N disable
     - 41.8%
     - 11.5%
     - none
     - none
   * - dm=100, SLOW=1
     - OE_N enable
     - 32.8%
     - 4.2%
     - 33.9%
     - 2.1%
   * - dm=100, SLOW=1
     - OUT disable
     - 46.2%
     - 15.5%
     - none
     - none
   * - dm=100, SLOW=1
     - OUT enable
     - 33.3%
     - 4.1%
     - 33.9%
     - 1.9%
   * - dm=101, SLOW=0
     - OE_N disable
     - 48.0%
     - 27.5%
     - none
     - none
   * - dm=101, SLOW=0
     - OE_N enable
     - 28.4%
     - 3.8%
     - 27.6%
     - 6.7%
   * - dm=101, SLOW=0
     - OUT disable
     - 49.2%
     - 29.4%
     - none
     - none
   * - dm=101, SLOW=0
     - OUT enable
     - 27.3%
     - 4.4%
     - 27.5%
     - 7.0%
   * - dm=101, SLOW=1
     - OE_N disable
     - 48.0%
     - 27.5%
     - none
     - none
   * - dm=101, SLOW=1
     - OE_N enable
     - 29.7%
     - 9.4%
     - 30.4%
     - 21.0%
   * - dm=101, SLOW=1
     - OUT disable
     - 49.0%
     - 29.1%
     - none
     - none
   * - dm=101, SLOW=1
     - OUT enable
     - 29.2%
     - 8.6%
     - 30.3%
     - 20.9%
   * - dm=110, SLOW=0
     - OE_N disable
     - 44.4%
     - 22.8%
     - none
     - none
   * - dm=110, SLOW=0
     - OE_N enable
     - 27.4%
     - 6.3%
     - 20.5%
     - 6.8%
   * - dm=110, SLOW=0
     - OUT to PAD
     - 26.8%
     - 7.1%
     - 19.9%
     - 7.4%
   * - dm=110, SLOW=1
     - OE_N disable
     - 44.5%
     - 22.9%
     - none
     - none
   * - dm=110, SLOW=1
     - OE_N enable
     - 30.1%
     - 9.6%
     - 31.3%
     - 21.7%
   * - dm=110, SLOW=1
     - OUT to PAD
     - 30.1%
     - 9.8%
     - 31.3%
     - 21.6%
   * - dm=111, SLOW=0
     - OE_N disable
     - 73.8%
     - 63.9%
     - none
     - none
   * - dm=111, SLOW=0
     - OE_N enable
     - 21.2%
     - 9.6%
     - 20.0%
     - 10.3%
   * - dm=111, SLOW=0
     - OUT to PAD
     - 21.2%
     - 9.8%
     - 20.2%
     - 10.4%
   * - dm=111, SLOW=1
     - OE_N disable
     - 73.8%
     - 63.9%
     - none
     - none
   * - dm=111, SLOW=1
     - OE_N enable
     - 21.2%
     - 9.6%
     - 20.0%
     - 10.3%
   * - dm=111, SLOW=1
     - OUT to PAD
     - 21.1%
     - 9.7%
     - 20.1%
     - 10.4%

The disable arcs
~~~~~~~~~~~~~~~~

The disables are timed by our driver current rule (doc/method.rst), and the kit does not
state its rule. On the plain netlist they lie 42 to 74% below the kit's tables, and on the
extracted one 12 to 64% below, most in dm=111, whose pull is weak. They are a case of their
own and not a sign that the rest of the tables miss. The committed library's disables are 8
of its 136 entries.

Cost per deck kind
~~~~~~~~~~~~~~~~~~

CPU seconds of the decision run's ngspice processes, with their model loads, over the
transients that they simulated. The two netlists ran at the same time on a shared machine,
so the ratio is the figure to take.

.. list-table::
   :header-rows: 1

   * - deck kind
     - transients
     - plain, CPU s each
     - extracted, CPU s each
     - multiplier
   * - driven (dm=110, 100, 101)
     - 72
     - 54.6
     - 77.2
     - 1.41
   * - two kinds (dm=010, 011)
     - 96
     - 43.4
     - 62.2
     - 1.43
   * - pulled (dm=111)
     - 24
     - 48.4
     - 87.6
     - 1.81
   * - disable
     - 32
     - 16.9
     - 17.7
     - 1.05
   * - PAD capacitance
     - 1
     - 47.0
     - 42.0
     - 0.89
   * - input capacitance
     - 1
     - 138.5
     - 100.0
     - 0.72

The capacitance decks ran one transient each, so their figures are one model load and one
run, within the noise of the shared machine.

Pin capacitance
~~~~~~~~~~~~~~~

Measured at the nominal corner in the decision run, as the mean of the rising and falling
charge over the swing. These are reported, not a gate.

.. list-table::
   :header-rows: 1

   * - pin
     - plain, fF
     - extracted, fF
     - kit, fF
   * - PAD, driver off
     - 611
     - 1,987
     - 1,117
   * - OUT
     - 11.2
     - 46.3
     - 36.8
   * - OE_N
     - 8.9
     - 27.6
     - 24.9
   * - DM[2], DM[1], DM[0]
     - 3.6 each
     - 8.0, 7.2, 10.7
     - 6.4, 4.7, 6.3
   * - SLOW
     - 3.6
     - 18.4
     - 14.1
   * - INP_DIS, VTRIP_SEL
     - 3.6 each
     - 8.1, 8.4
     - 6.6, 6.7

The kit's PAD value is its pin capacitance with the driver in the state the kit chose,
which it does not state. Our PAD value has the driver off (OE_N high).

dm=110 at SLOW=1 on the whole grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We sampled dm=110 at SLOW=1 on the whole 50-point grid of the extracted netlist (600 output
and 100 disable transients, none failed) and fitted it beside the committed modes with
``upvt fit`` into build/, while the driven tables still had six loads. ``upvt check
--holdout 1 --entries fixed``, run with the mode added to the pad description's arc
classes, read every transient from the cache and gave these figures.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - held-out worst at the first corner, OUT to PAD, enable, disable
     - 0.83%, 0.54%, 2.02%
   * - kit median of the written library, 272 entries
     - 10.08%, a miss against 10%
   * - kit median of its delays and slews
     - 9.06% and 11.68%
   * - kit median of dm=110 at SLOW=1, OUT to PAD and enable, 48 entries each
     - 16.04% and 15.55%

The surrogate follows our transients, but our SLOW=1 edges are faster than the kit's
tables. We listed the entries for OUT to PAD by calling ``check.kit_comparison`` on the
same nominal library. At 1 to 15 pF our slews are 19 to 24% below the kit's and our delays
up to 15.5% below. At 30 and 50 pF our slews are 17 to 45% above, where the kit's value is
a straight line between its index points at 15.58 and 90.3 pF of total load, while our
slews still grow by 0.46 to 0.72 ns per pF between 30 and 50 pF. We have not found which
part of the extraction or the predriver's bias makes the difference, so dm=110 at SLOW=1
stays out of the model and on signoff/pending.

The slow path
-------------

At SLOW=1 our dm=110 edges are about a fifth faster than the kit's. At 0.26 ns and
15.58 pF of total load the kit's rise slew is 16.344 ns at SLOW=1 and 2.030 ns at SLOW=0,
and ours are 12.683 and 1.987 ns (../shared/notes/probes.md, last section). We read the kit
SPICE, both of our netlists, the kit Liberty and our decks to find the cause, and then ran
five probes on copies of the extracted netlist before sampling the slow modes.

**How SLOW acts.** The level shifter ``Xopath_q0/Xopath_q0/Xctl_q0/Xls_slow_q0`` takes SLOW
from VCCD to VDDIO as ``slow_h`` and ``slow_h_n``. In the pull-up and pull-down pre-drivers
of the main legs, SLOW=1 kills the bias of the fast branches (``Xnbias_q0/XI24`` pulls
``nbias_out`` low, ``Xbias_q0/XI6`` pulls ``pbias_out`` to VDDIO). Only branches of W 0.42 um
and L 2 to 4 um stay on, so the main legs' gates ramp slowly. A separate strong_slow leg
(pfet W 7, L 0.5, m 8 and nfet W 5, L 0.6, m 4) has a fast pre-driver in both modes and
reaches PAD through about 400 Ohm of poly in ``Xres_q0`` and ``Xresd_q0``. The early part of
a SLOW=1 edge is therefore an RC charge of the load through that leg.

**What we read.**

- The plain netlist is the kit SPICE but for the input clamp model (``clamp_model``).
- On the extracted netlist, 858 of 868 device keys (model, L, gate, drain, source and bulk
  nets) agree with the kit on total width and fingers. The ten others are the two input
  clamps (``clamp_width``) and four amux pfets off the output path.
- All 170 transistors of the slow path, with 273 fingers, agree in size and connection, and
  so do the legs on PAD finger for finger and the strong_slow resistors. No slow-path net is
  missing, merged or tied to a rail. The extraction adds capacitance only, which would
  slow the edge.
- SLOW swings to VCCD in our decks, as the level shifter expects, and HLD_H_N, ENABLE_H and
  HLD_OVR keep it transparent. The kit header's 20 and 80% slew thresholds and derate 1.0
  hold in both modes, and the SLOW=0 and SLOW=1 tables share one template and index.

**What the kit's tables say.** Up to 15.58 pF total the kit's SLOW=1 slews are straight
lines in load, and the slew slope is 1.96 times the delay slope, as for a single-pole RC
edge measured at 20 and 80% (ln 4 over ln 2 is 2.0). So the kit's slow edge in this range is
the strong_slow leg alone.

.. list-table:: Slopes at 0.26 ns, 1.13 to 15.58 pF total, and the resistance they imply
   :header-rows: 1

   * - edge
     - kit slope, ns/pF
     - ours, ns/pF
     - kit resistance
     - ours
   * - rise slew
     - 1.006
     - 0.774
     - 726 Ohm
     - 558 Ohm
   * - fall slew
     - 1.054
     - 0.785
     - 760 Ohm
     - 567 Ohm
   * - rise delay
     - 0.514
     - 0.400
     - 742 Ohm
     - 577 Ohm

Our edge has the kit's RC shape with about 23% less resistance, and the intercepts agree
within 0.06 ns. The difference is nearly the same on both edges, although the pull-up device
is a 56 um pfet and the pull-down a 20 um nfet, and our SLOW=0 fall, which uses the same
nfet bin, agrees with the kit. The pulled dm=111 edges, which run through the same
``Xresd_q0`` and about 3.8 kOhm more poly, are low in the same direction (4.73 to 4.79 kOhm
against the kit's 5.38). This points at the poly that the two strong_slow devices share.
The combined ``res_generic_po`` model has no head resistance, and this path has six heads.
The kit's characterisation netlist and models are not in the PDK, so we cannot read which
element the kit's extra 170 to 190 Ohm sits in.

**The probe run.** We ran the probes on 2026-12-25 with ``taskset -c 2-7 nice -n 5 python
bench/slow_path.py --workers 4``. The script builds every table transient through ``sample.run_tables``, so each point has the
product's output deck, window, options and measures (20 and 80% slews, 50% delays). All
points are dm=110 at the nominal corner (1.8 V, 3.3 V, 25 C) and 0.26 ns, at the external
loads of the table. The kit's values are its table read at the external load plus its PAD
capacitance of 1.117 pF, as ``upvt check`` reads it. Probes B and C add lines to the
rendered deck (a source on PAD, a waveform dump) and start ngspice as the product does. The
netlist of record is only read, each probe's netlist is a copy in
build/scratch/slow_path/netlist, and the figures are in build/scratch/slow_path/slow_path.json.

At most four ngspice processes ran at once, one thread each, on cores 2 to 7 of a machine
that other runs shared. The 12 table transients, the transient of probe C and the operating
points of probe B took 1,129 CPU seconds and 396 s of wall time, and none failed. Our
baseline repeats the planning figures above within 0.002 ns.

.. list-table:: The probes
   :header-rows: 1

   * - probe
     - what it ran
     - what it showed
   * - A
     - an ideal 180 or 70 Ohm resistor between ``X1157`` and the node it meets toward PAD,
       SLOW=1 at 2.35 and 14.46 pF and SLOW=0 at 14.46 pF, and the same three points on the
       netlist of record
     - 180 Ohm brings our SLOW=1 slope resistances within 3% of the kit's and moves SLOW=0
       by up to 3.1%
   * - B
     - the main and weak legs' gates tied to their bulk rails, PAD forced at 20, 50 and 80%
       of VDDIO, operating points with OUT high and low at SLOW=1
     - the strong_slow leg is 128 to 174 Ohm of device and 422 Ohm of poly
   * - C
     - a zero-volt source in the drains of each leg group and buffered copies of the gate
       and bias nodes, SLOW=1 at 14.46 pF
     - the strong_slow leg carries the whole edge inside the 20 to 80% window, and the main
       legs stay off
   * - D
     - SLOW=1 at 0.01, 0.38, 2.35 and 14.46 pF on the netlist of record
     - our slew ratio to the kit falls from 0.84 to 0.78 on the rise and from 0.81 to 0.75 on
       the fall
   * - E
     - the 14.46 pF SLOW=1 point at trtol 0.15
     - every entry within 0.016% of the product's trtol 0.7

**A, series resistance.** ``X1157`` (res_generic_po, L 5, W 2) runs from the leg's drains on
``strong_slow_pad`` to ``xres_q0_net34``. That node faces PAD through the metal strap to
``net30``, ``X1158`` and ``X1153``, so the added resistor went between ``X1157`` and
``net34``. Entries are in ns, with the difference from the kit in brackets.

.. list-table:: Probe A
   :header-rows: 1

   * - point
     - series
     - rise slew
     - fall slew
     - rise delay
     - fall delay
   * - SLOW=1, 2.35 pF
     - none
     - 3.300 (-20.7%)
     - 3.357 (-22.1%)
     - 4.217 (-4.1%)
     - 4.642 (-5.6%)
   * - SLOW=1, 2.35 pF
     - 70 Ohm
     - 3.702 (-11.0%)
     - 3.747 (-13.0%)
     - 4.406 (+0.2%)
     - 4.798 (-2.4%)
   * - SLOW=1, 2.35 pF
     - 180 Ohm
     - 4.339 (+4.3%)
     - 4.368 (+1.4%)
     - 4.713 (+7.2%)
     - 5.062 (+3.0%)
   * - SLOW=1, 2.35 pF
     - kit
     - 4.160
     - 4.307
     - 4.397
     - 4.917
   * - SLOW=1, 14.46 pF
     - none
     - 12.681 (-22.4%)
     - 12.875 (-24.6%)
     - 9.073 (-14.6%)
     - 9.700 (-15.7%)
   * - SLOW=1, 14.46 pF
     - 70 Ohm
     - 14.229 (-12.9%)
     - 14.392 (-15.7%)
     - 9.820 (-7.6%)
     - 10.379 (-9.8%)
   * - SLOW=1, 14.46 pF
     - 180 Ohm
     - 16.685 (+2.1%)
     - 16.813 (-1.5%)
     - 11.021 (+3.7%)
     - 11.509 (+0.0%)
   * - SLOW=1, 14.46 pF
     - kit
     - 16.342
     - 17.067
     - 10.626
     - 11.509
   * - SLOW=0, 14.46 pF
     - none
     - 1.986 (-2.1%)
     - 2.573 (+1.9%)
     - 5.196 (+4.0%)
     - 5.687 (+5.1%)
   * - SLOW=0, 14.46 pF
     - 70 Ohm
     - 1.988 (-2.0%)
     - 2.610 (+3.3%)
     - 5.247 (+5.1%)
     - 5.749 (+6.3%)
   * - SLOW=0, 14.46 pF
     - 180 Ohm
     - 1.991 (-1.9%)
     - 2.653 (+5.0%)
     - 5.313 (+6.4%)
     - 5.837 (+7.9%)
   * - SLOW=0, 14.46 pF
     - kit
     - 2.029
     - 2.526
     - 4.994
     - 5.410

The slope between 2.35 and 14.46 pF gives the resistance of a single-pole edge, as in the
table of the kit's slopes above.

.. list-table:: Slope resistance at SLOW=1, Ohm
   :header-rows: 1

   * - series
     - rise slew
     - fall slew
     - rise delay
     - fall delay
   * - none
     - 559
     - 567
     - 579
     - 602
   * - 70 Ohm
     - 627
     - 634
     - 645
     - 665
   * - 180 Ohm
     - 735
     - 741
     - 751
     - 768
   * - kit
     - 726
     - 760
     - 742
     - 785

- 180 Ohm raises our slope resistances by 166 to 176 Ohm, and the kit lies 163 to 193 Ohm
  above us, so a series resistance of about 180 Ohm explains the SLOW=1 slopes on both
  edges. At 14.46 pF it brings the four entries within 3.7% of the kit. At 2.35 pF it
  overshoots the delays (+7.2% and +3.0%).
- 70 Ohm closes 35 to 41% of the gap. It is close to what ``XRI29`` (W 2, L 3) would add at
  49.5 Ohm per square if the ``tk_em1s`` strap across it (``XI28``, in the extraction the
  metal ``R82`` and ``R83``) were open, so an open strap alone does not explain the gap.
- SLOW=0 is not left unchanged. The strong_slow leg drives at SLOW=0 too, and 180 Ohm moves
  the SLOW=0 fall slew by +3.1%, the delays by +2.3% and +2.6% and the rise slew by +0.2%.
  That takes the SLOW=0 fall slew and delays further above the kit's, to +5.0 to +7.9%.

**B, the strong_slow leg alone.** The gates of the 20 main and weak leg instances on PAD and
``weak_pad`` were tied to their bulk rails, PAD was held by a source, and the op deck ran
under sign-off's options. The leg's current is read at its drains.

.. list-table:: Probe B
   :header-rows: 1

   * - edge
     - PAD, V
     - current, mA
     - device, Ohm
     - poly, Ohm
   * - pull-up
     - 0.66
     - 4.583
     - 153.6
     - 422.5
   * - pull-up
     - 1.65
     - 2.939
     - 139.0
     - 422.5
   * - pull-up
     - 2.64
     - 1.199
     - 127.8
     - 422.5
   * - pull-down
     - 0.66
     - 1.189
     - 132.6
     - 422.5
   * - pull-down
     - 1.65
     - 2.886
     - 149.1
     - 422.5
   * - pull-down
     - 2.64
     - 4.424
     - 174.3
     - 422.5

The poly splits into 123.8 Ohm in ``X1157``, 0.0 Ohm across the strap from ``net34`` to
``net30``, 49.5 Ohm in ``X1158`` and 249.2 Ohm in ``X1153``, which is 49.5 Ohm per drawn
square in each. The source on PAD carried the leg's current to the six figures that ngspice
prints, so the tied legs were off. Device and poly add up to 550 to 597 Ohm over the slew
band, which is our slope resistance of 559 to 602 Ohm. The kit's 726 to 785 Ohm would take
40 to 46% more poly, or devices of more than twice the resistance on both edges.

**C, leg currents.** The sensed copy repeats the baseline's four entries within 0.003%. Each
leg's charge inside the 20 to 80% window is given as its mean current and its share of the
charge that the legs put into PAD, 31.5 pC on each edge.

.. list-table:: Probe C, currents toward PAD
   :header-rows: 1

   * - leg
     - rise, mA
     - rise share
     - fall, mA
     - fall share
   * - strong_slow
     - 2.557
     - 102.8%
     - -2.515
     - 102.8%
   * - main
     - -0.067
     - -2.7%
     - 0.065
     - -2.6%
   * - weak
     - -0.003
     - -0.1%
     - 0.003
     - -0.1%

The sources sit at the device terminals, so they also carry the charge of the main legs'
drain junctions and overlaps, which PAD charges. That is the small current against the edge,
and the strong_slow leg supplies it too.

.. list-table:: Probe C, node voltages at 20, 50 and 80% of the edge, V
   :header-rows: 1

   * - node
     - rise
     - fall
   * - ``pu_h_n[2]``, ``pu_h_n[3]``, main pull-up gates
     - 3.449, 3.381, 3.097 and 3.430, 3.396, 3.161
     - 3.294 to 3.298
   * - ``pd_h[2]``, ``pd_h[3]``, main pull-down gates
     - 0.004 and below
     - 0.338, 0.299, 0.314 and -0.079, -0.132, -0.072
   * - ``pu_h_n[1]``, ``pd_h[1]``, strong_slow gates
     - 0.003 and below
     - 3.290 to 3.300
   * - ``nbias_out``
     - 0.000
     - 0.000
   * - ``pbias_out``, ``slow_h``
     - 3.300
     - 3.300

Over the rise the main pull-up gates stay within 0.21 V of VDDIO up to 80%, pushed above it
at first by PAD's coupling. Over the fall the main pull-down gates stay at or below 0.34 V.
Both are below threshold, so the main legs do not conduct inside the window, and the bias
nodes hold where SLOW=1 puts them throughout. When OUT falls the main pull-up gates have
reached 0.98 and 1.10 V, so the main legs come on only after PAD has passed 80%. Our SLOW=1
slews and delays at this load are the strong_slow leg's RC edge alone.

**D, load sweep.** Slews and delays at SLOW=1 on the netlist of record, in ns.

.. list-table:: Probe D, slews
   :header-rows: 1

   * - load, pF
     - rise, ours
     - rise, kit
     - ratio
     - fall, ours
     - fall, kit
     - ratio
   * - 0.01
     - 1.527
     - 1.823
     - 0.837
     - 1.522
     - 1.870
     - 0.813
   * - 0.38
     - 1.802
     - 2.186
     - 0.824
     - 1.812
     - 2.251
     - 0.805
   * - 2.35
     - 3.300
     - 4.160
     - 0.793
     - 3.357
     - 4.307
     - 0.779
   * - 14.46
     - 12.681
     - 16.342
     - 0.776
     - 12.875
     - 17.067
     - 0.754

.. list-table:: Probe D, delays
   :header-rows: 1

   * - load, pF
     - rise, ours
     - rise, kit
     - ratio
     - fall, ours
     - fall, kit
     - ratio
   * - 0.01
     - 3.257
     - 3.164
     - 1.030
     - 3.639
     - 3.603
     - 1.010
   * - 0.38
     - 3.412
     - 3.362
     - 1.015
     - 3.802
     - 3.813
     - 0.997
   * - 2.35
     - 4.217
     - 4.397
     - 0.959
     - 4.642
     - 4.917
     - 0.944
   * - 14.46
     - 9.073
     - 10.626
     - 0.854
     - 9.700
     - 11.509
     - 0.843

The slew ratio is not constant, but it falls by only 0.06 over three decades of load. Read
as straight lines through 2.35 and 14.46 pF, our slews are 1.48 + 0.775 C and
1.51 + 0.786 C ns, the kit's 1.80 + 1.006 C and 1.83 + 1.054 C. Intercept over slope is the
capacitance that the edge charges with no external load, 1.91 and 1.92 pF for us and 1.79
and 1.74 pF for the kit. A resistance alone would hold the ratio constant, and our 7 and 11%
more of the pad's own capacitance accounts for most of the drift. The delay ratio falls
further, from 1.03 to 0.85, because each delay has a fixed part that the resistance does
not touch, 3.27 and 3.66 ns for us against 3.19 and 3.64 ns for the kit.

**E, trtol.** The 14.46 pF SLOW=1 point at sign-off's trtol 0.15 against the product's 0.7,
in ns.

.. list-table:: Probe E
   :header-rows: 1

   * - entry
     - trtol 0.7
     - trtol 0.15
     - difference
   * - rise slew
     - 12.6815
     - 12.6820
     - +0.004%
   * - fall slew
     - 12.8748
     - 12.8753
     - +0.004%
   * - rise delay
     - 9.0733
     - 9.0728
     - -0.006%
   * - fall delay
     - 9.6997
     - 9.6982
     - -0.016%

Every entry is within the option study's bound of 0.1%, so the option set holds on a driven
SLOW=1 edge.

**What the probes decide.**

- A series resistance of about 180 Ohm in the strong_slow path, which the kit's tables have
  and our netlist lacks, explains the SLOW=1 difference. At SLOW=1 that leg alone drives PAD
  through the window (C), our leg is 550 to 597 Ohm (B), and 180 Ohm in series with
  ``X1157`` brings the slopes within 3% of the kit's and the 14.46 pF entries within 3.7%
  (A). Only the delays at 2.35 pF overshoot, by up to 7.2%.
- We found no cause in our netlist or decks. The strong_slow devices and resistors are the
  kit SPICE's, the strap is shorted in both, the poly reads the PDK model's 49.5 Ohm per
  square, the bias nodes act as the schematic says, and the options hold (E). The kit's
  tables need about 180 Ohm more than its own SPICE holds, and its characterisation netlist
  and models are not in the PDK, so we cannot name the element.
- The resistance does not leave SLOW=0 unchanged. Added as a correction, it would move the
  SLOW=0 fall slew by 3.1% and the delays by 2.3 and 2.6%, away from the kit, on the evidence
  of nothing in the kit SPICE or layout. We do not add it.

The difference therefore stays. At 0.26 ns our SLOW=1 slews are 20.7 to 24.6% below the
kit's at 2.35 and 14.46 pF, and our delays 4.1 to 15.7% below. dm=110 at SLOW=1 stays out of
the model and on signoff/pending with these figures.
