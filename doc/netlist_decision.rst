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
SPICE, both of our netlists, the kit Liberty and our decks to find the cause before
sampling the slow modes. No simulation has been run for this section yet.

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

**The probes to run.** Each is a few transients on a copy of the extracted netlist.

.. list-table::
   :header-rows: 1

   * - probe
     - what it runs
     - what it decides
   * - A
     - an ideal 180 Ohm in series with ``X1157``, dm=110 at nominal and 0.26 ns, 2.35 and
       14.46 pF external at SLOW=1 and 14.46 pF at SLOW=0, then 70 Ohm alone
     - whether the missing series resistance explains the SLOW=1 slews and leaves SLOW=0
   * - B
     - the main legs' gates tied off and a DC sweep on PAD
     - the strong_slow leg's resistance split between device and poly
   * - C
     - leg currents and bias nodes at SLOW=1 and 14.46 pF
     - the main legs' share of the current inside the 20 to 80% window
   * - D
     - SLOW=1 at 0.01, 0.38, 2.35 and 14.46 pF
     - whether our ratio to the kit stays constant in load, as a resistance would make it
   * - E
     - the 14.46 pF SLOW=1 point at trtol 0.15
     - whether the option set holds on a driven SLOW=1 edge, which the option study did not
       cover

Until the probes have run, dm=110 at SLOW=1 stays out of the model, and the difference
stands as stated here.
