Method
======

upvt characterises a pad by simulating the kit's transistor netlist with the kit's device
models, on a grid over VCCD, VDDIO and temperature. It fits a surrogate to those runs and
writes Liberty at any corner inside the grid's box. This note describes what each step
does and the rules that its figures follow.

Netlist
-------

The prepared netlist, build/netlist/PAD.sp, is the closure of subcircuits reachable from the
pad in the kit SPICE. One substitution is made. The input clamp
``sky130_fd_pr__esd_nfet_g5v0d10v5`` at W = 5.4 um lies below the model's only bin, which
starts at W = 17.495 um, and ngspice stops with "could not find a valid modelname". We
replace that instance by ``sky130_fd_pr__nfet_g5v0d10v5`` of the same W and L. The device is
held off and only adds junction capacitance and leakage on IN_H. The substitution list is
data in upvt/netlist.py and is written at the top of the prepared netlist. Sign-off
simulates the same file.

Decks
-----

Each deck template in decks/ is a plain ngspice deck. It loads
libs.tech/combined/sky130.lib.spice at the process corner once, includes the prepared
netlist and loops over a list of points in its ``.control`` block. For each point it sets
the temperature, alters the VCCD and VDDIO sources, the load and the input ramp, runs
``tran`` and measures.

We use the simulator options of sign-off's arcs decks, ``noinit klu method=gear
reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=3.3e-10``.

.. list-table::
   :header-rows: 1

   * - template
     - edges in one transient
     - measures
   * - decks/output.sp
     - OUT rise, then OUT fall
     - delay OUT 50% to PAD 50%, PAD slew 20 to 80%, PAD level before the next edge
   * - decks/pincap.sp
     - PAD ramped up and down by a source, driver off (OE_N high, OUT low)
     - charge drawn from the source over each swing, divided by VDDIO

Thresholds are the kit Liberty's: delays at 50% of each pin's own swing, slews between 20
and 80%. The input ramp is straight, and its full swing lasts the table's transition divided
by 0.6. PAD is loaded by the table's index value as an external capacitor, as sign-off's
decks load it. PAD's capacitance is the mean of the rising and falling charge over the swing.

Windows
-------

The window of a point comes from the pad description's rough edge estimate (a delay and a
slew, each an intercept plus a slope per pF), scaled up for low VDDIO and high temperature,
with a margin of 1.5. An edge is complete when PAD has reached 98% of VDDIO before OUT falls
and is below 2% of VDDIO at the end. A point whose edge is incomplete is run once more with
twice the window, and fails if it is still incomplete.

Failed points
-------------

One ngspice process runs each chunk of points, with ``set num_threads=1`` and its own run
folder. Its standard output is line-buffered and merged with standard error, so that every
message lands between the begin and end lines of the point it belongs to. A point fails when

- it has no begin or no end line,
- its status line is missing or is not ``ok`` (no new plot after ``tran``, or a plot that
  stops short of the stop time),
- a required measure is missing, unreadable or zero,
- an error, an aborted analysis or a singular matrix was reported inside it, or anywhere
  outside a point.

A failed point is never given a value, and a sample with failed points is not fitted. Only
ok points are cached. The cache key is a hash of the template, the point's parameters, the
window rule, the parser version, the prepared netlist, every file that the model library
includes and the ngspice version.

Load index
----------

Our PAD tables are indexed by the external capacitance, as sign-off simulates them. OpenSTA
adds PAD's own capacitance to the load of PAD's driver, so a user who sets a port load in
OpenSTA should give the external load less PAD's written capacitance. The kit's tables index
the total load instead. Their first value is 1.127 pF, that is 0.01 pF plus the kit's PAD
capacitance of 1.117 pF. The kit comparison therefore shifts the kit's index by the kit's
PAD capacitance and compares at equal external load.

Surrogate
---------

For every table entry the surrogate holds the sampled values on the PVT grid. Within a grid
cell the value is the multilinear form written as a first-order Taylor expansion about the
cell's lower corner. The coefficients are the difference coefficients of the cell's corner
values, and the mixed differences keep the surface continuous across faces. Outside the grid
the edge cell's form is used, so the lookup extrapolates on every axis. The box is tested
once, where the corner text is parsed.

Each table is fitted either in plain values or as its natural logarithm. We predict the
middle VDDIO grid line from the outer ones in both domains and keep the domain with the
smaller worst error. A table with any non-positive value is fitted in plain values.

Checks
------

``upvt check`` makes two comparisons.

- At held-out corners it writes Liberty through ``predict``'s path, from the corner given as
  text, reads the tables back and compares them with direct runs. It compares every index
  point, and the midpoints of every table cell interpolated bilinearly as a timing tool
  would. The bound is 5% or 2 ps, whichever is larger.
- At the nominal corner it compares every delay and slew of the written library with the
  kit's shipped tt Liberty. Arcs are matched by pin, related_pin, timing_type and ``when``,
  and the kit table is interpolated bilinearly at our index points, shifted to equal external
  load. The bound is a median error of 25%.

The first held-out corner is the centre of a grid cell drawn with the fixed seed, and the
others are uniform draws that keep clear of every grid line by a tenth of the cell.

A miss fails ``check`` unless signoff/pending holds a row for that arc that states its
measured error. ``predict`` leaves out any arc on such a row or whose last check verdict is a
miss, and prints what it left out.
