Method
======

upvt characterises a pad by simulating the kit's transistor netlist with the kit's device
models, on a grid over VCCD, VDDIO and temperature. It fits a surrogate to those runs and
writes Liberty at any corner inside the grid's box. This note describes what each step
does and the rules that its figures follow.

Netlist
-------

The netlist of record is the kit's gpiov2 layout, extracted and reduced. The library is
written from it and sign-off simulates it (``netlist`` in signoff/gpiov2.common.toml). The pad
description names it, ``netlist = "extracted"``, and doc/netlist_decision.rst gives the run
that chose it over the plain kit SPICE, whose kit median missed the tighter bound by far.

- ``upvt extract`` writes the matching schematic, build/netlist/PAD.match.sp, runs
  ``signoff extract`` on it (Magic's flat C-only extraction of the kit layout and the
  match), and reduces the result into build/netlist/PAD.extracted.sp, with a record beside
  it. It removes sign-off's old output first, needs exit 0 and the line naming the file
  written, checks that the ports equal the schematic's in order, and runs the operating
  point (doc/netlist_decision.rst).
- The plain schematic, build/netlist/PAD.sp, is the closure of subcircuits reachable from
  the pad in the kit SPICE. It gives the ports and, from the kit's PININFO, the pin
  directions, since Magic's output has neither directions nor a fixed order of its own.

Every correction to the kit SPICE is data in the pad description, with its evidence, and
says which netlist takes it.

.. list-table::
   :header-rows: 1

   * - correction
     - takes
     - what
   * - ``ri8_stub``
     - match
     - RI8 of the two local ESD cells in sky130_fd_io__gpio_ovtv2_buf_localesd gets its
       net16 end on a net of its own, the metal1 stub that the layout draws
   * - ``clamp_width``
     - match
     - the input clamp at its drawn W of 5.57 um, kept as esd_nfet, which Magic extracts
   * - ``strap_sizes``
     - match
     - 187 metal strap resistors of the kit's tk_em option shorts at the sizes the layout
       draws, as the match reported them
   * - ``clamp_model``
     - simulation
     - an esd_nfet below its model's only bin (W 17.495 um) becomes nfet_g5v0d10v5 of the
       same W and L, in the plain netlist and in the extraction

The match compares metal resistor sizes within 1%, where the kit's own netgen setup gives
them a tolerance of 10. Each strap size was taken from the match's report over repeated runs
of ``signoff extract``, and each is one flat instance path. The matching schematic copies
every subcircuit on such a path under a name of its own, so a size reaches that one
instance. A strap of 0.01 um is a few milliohms whatever its width, so the simulation
netlists do not take these sizes.

Keys
~~~~

``predict`` checks a key of inputs only, so the README's first command writes Liberty on a
machine with no sign-off or Magic. For the extraction the key holds the layout's .mag
closure and Magic's tech files under kit-relative names, the corrections without their
words, the reducer's version and the extraction settings (``parasitics`` and ``joined``).
The text of the reduced netlist is compared by ``sample`` (committed tables are reused only
on the same text), by ``fit`` and by the cache, and the proof notes a different text and
lets its re-simulation decide, as a new Magic may move a capacitor digit. The model
records the netlist's kind, and the kit median bound follows it: 10% for an extracted
netlist and 25% for a plain one.

Decks
-----

Each deck template in decks/ is a plain ngspice deck. It loads
libs.tech/combined/sky130.lib.spice at the process corner once, includes the prepared
netlist and loops over a list of points in its ``.control`` block. For each point it sets
the temperature, alters the VCCD and VDDIO sources, the load and the input ramp, runs
``tran`` and measures.

The decks run ``noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.7 abstol=3.3e-10``.
That is sign-off's set with trtol relaxed from 0.15 to 0.7, which the option study cleared
on the extracted netlist (doc/option_study.rst). Each deck also leaves the transient
operating point out, as doc/netlist_decision.rst explains.

Every mode pin (DM[2:0], SLOW, OE_N, INP_DIS and VTRIP_SEL) has its own DC source, which the
loop sets from the point's mode. One rendered deck therefore serves every mode of an arc
class, and one ngspice process runs the points of all modes. A deck that drives a mode pin
itself (OE_N in the output deck) leaves that pin's source unconnected. The static pins are
tied to their supply nodes as the pad description gives them.

.. list-table::
   :header-rows: 1

   * - template
     - edges in one transient
     - measures
   * - decks/output.sp
     - OUT rise, OUT fall, disable from low, OUT rise while disabled, enable rising,
       disable from high, OUT fall while disabled, enable falling
     - OUT to PAD and OE_N to PAD (enable) delays and PAD slews, PAD's level at the end of
       each edge and while disabled
   * - decks/output_pulled.sp
     - the same eight edges, for a mode whose PAD edges differ in kind, one transient per
       kind that times only that kind's edges
     - the delays and slews of the timed side, PAD's level at the end of each timed edge
   * - decks/disable.sp
     - OE_N rise with PAD held high, then OE_N rise with PAD held low, each from its own
       operating point
     - OE_N to PAD disable delay by the driver current rule
   * - decks/disable_one.sp
     - OE_N rise, or the OUT edge that releases PAD, with PAD held at the one driven side
     - OE_N to PAD or OUT to PAD disable delay by the driver current rule
   * - decks/pincap.sp
     - PAD ramped up and down by a source, driver off (OE_N high, OUT low)
     - charge drawn from the source over each swing, divided by VDDIO
   * - decks/inputcap.sp
     - OUT, OE_N, DM[2:0], SLOW, INP_DIS and VTRIP_SEL, each ramped away from its mode level
       and back in two slots of its own
     - charge drawn from each pin's source over each swing, divided by VCCD

Thresholds come from the kit Liberty's header, as liberty.py reads it, and are rendered
into each deck's measures. With the kit's header delays are at 50% of each pin's own swing
and slews between 20 and 80%. A slew is divided by the header's slew derate before it is
written. The input ramp is straight, and its full swing lasts the table's transition times
the derate over the slew band, which is 0.6 with the kit's header. PAD is loaded by the table's index value as an external capacitor, as sign-off's
decks load it, and carries no resistor. Each capacitance is the mean of the rising and
falling charge over the swing.

Enable edges
~~~~~~~~~~~~

An enable edge is timed from OE_N at its input threshold to PAD at its output threshold (50%
of VCCD and of VDDIO with the kit's header), with OUT already at
the level PAD moves to. While PAD floats, OUT switching couples charge onto it, which moved
PAD by 0.16 V at 1 pF and by 0.01 V at 50 pF in dm=110 at the nominal corner (the deck's
PAD level before the enable, in runs of decks/output.sp at those two points before the
reset below was added). Sign-off starts an enable with PAD at the far rail, so a
behavioural conductance of 10 Ohm returns PAD to the rail it left in the second half of the
quiet phase before each enable and lets go 0.1 ns before OE_N moves. Its control ramps over
0.2 ns each way. At 50 pF the 0.5 ns time constant leaves more than four time constants
before the enable. PAD's level is read before the reset starts and must lie within 10% of
VDDIO of its rail, which shows that the driver was off.

An ideal switch (1 Ohm on, 1e12 Ohm off, 10 ps control ramp) came first. It stalled ngspice
at the instant it closed at some points, at sign-off's options for more than 13 minutes
(finding T1 in doc/design_review.rst). The 10 Ohm reset ran to the end at the three
points where the switch had stalled, in single runs of decks/output.sp at each of them, and
CI's options step runs one of them under sign-off's options on every run. Against the sample taken with the switch, the sample
taken with it moved the tables of OUT to PAD and of the enables by a median of at most
0.003% per table and by at most 0.19% at any grid point (doc/run_record.rst).

The quiet phases last the ramp and 5 ns. At 1.62 V, 2.97 V and -40 C, quiet phases of
100 ns moved the enable delays and slews of dm=110 by at most 0.23% at 1 pF and 0.11% at
50 pF (two runs of decks/output.sp with the switch, at that point, that differ only in
the quiet phase), so
the internal nodes have settled when an enable starts.

Disable rule
~~~~~~~~~~~~

A disable leaves PAD where it was, so it is timed on the current of the driver that is on.
The disable deck holds PAD with a voltage source at 10% of VDDIO from the rail the driver
drives, so that driver carries a DC current into the source. The disable delay is the time
from OE_N at its input threshold to the source current's last crossing halfway between its
value just before the OE_N edge and its value at the end of the window. The last crossing
matters for the pulled modes. On the extracted netlist the internal edges after OE_N couple
pulses of tens of uA into the hold source, and a pulled driver carries only about 60 uA, so
a pulse can cross halfway before the driver turns off (finding E18). The current must have
fallen by 90% by then, else the point runs again with twice the window. Each side starts
from its own operating point, because after an enable the strong legs take tens of
nanoseconds to reach their full current. Liberty's disable rise is PAD leaving low for Z
(``cell_rise``), its fall PAD leaving high. PAD is held, so the load does not enter, and
the disable tables are indexed by the input transition alone.

Modes with two edge kinds
~~~~~~~~~~~~~~~~~~~~~~~~~

A mode's PAD edges are driven, pulled through about 5 kOhm, or released, as the pad
description's ``[edges]`` table gives them per DM code. dm=110 and dm=111 have one kind on
both edges and run decks/output.sp. The other codes with a driver run
decks/output_pulled.sp, once per kind that they time. dm=010 and dm=011 have a pulled and a
driven edge, so each table entry takes two transients. dm=100 and dm=101 release one edge,
so each entry takes one transient, for the driven edge.

- The phases after the timed edges last as that kind needs, with its largest step. The
  other side's phases last as the mode's fastest kind needs. A pulled rise at 10 pF
  settles in about 250 ns while a driven fall has a 0.9 ns slew (finding B5 in
  doc/design_review.rst), so neither waits on the other.
- The rail reset acts before every edge that the transient times, not only before the
  enables. It holds PAD at 0 V from the start until 0.1 ns before OUT first rises, since a
  released fall leaves PAD without a DC path. Where the transient does not time the rise,
  it sets PAD to VDDIO before OUT falls. Its control is exactly zero in between, so it
  draws no current while an edge is timed.
- Every measure is taken after the edge's own start time, so the crossings of edges
  before it do not count.

A released edge is written as the kit writes it. In dm=100, OUT falling turns the pull-down
on with PAD at VDDIO (``three_state_enable_fall`` on OUT, negative_unate), and OUT rising
releases PAD from low (``three_state_disable_rise`` on OUT, positive_unate). dm=101 is the
mirror, ``three_state_enable_rise`` (positive_unate) and ``three_state_disable_fall``
(negative_unate). The OE_N arcs of these codes keep their one side and take the same
suffix. An arc related to OUT names ``!OE_N`` in its ``when``. decks/disable_one.sp times
the disable by OUT with the same driver current rule as the OE_N disable, with OE_N low
and OUT moving away from the driven level. PAD's ``three_state`` covers OE_N, DM 000 and
001, OUT high in dm=100 and OUT low in dm=101.

SLOW only acts on the strong legs. At 1.8 V, 3.3 V and 25 C the pulled edges of dm=111
moved by at most 0.03% between SLOW 0 and 1, at both load ends and both ramps (the SLOW
probe in doc/run_record.rst). A SLOW=1
transient that times only pulled edges therefore runs at SLOW=0, and is the same cached
transient. The held-out check runs every edge at its own SLOW level, so its figures hold
that choice to the 5% bound.

Windows
-------

The window of a point comes from the pad description's rough edge estimate for each edge
kind (driven or pulled), a delay and a slew, each an intercept plus a slope per pF, scaled
up for low VDDIO and high temperature, with a margin of 1.5. SLOW=1 driven edges take
their own estimate, since at 50 pF they are about four times slower (the SLOW probe in
doc/run_record.rst). Every edge phase of the output
deck lasts the window of the mode's slowest edge, and the largest step follows its fastest
edge, an eighth of its slew and at most 0.2 ns for driven and 2 ns for pulled edges. An
edge is complete when PAD has reached 98% of VDDIO, or fallen below 2% of it, at the end of
its phase. A point whose edge is incomplete is run once more with twice the window, and
fails if it is still incomplete.

A transient that ngspice stops with "Timestep too small" is run once more with twice the
window in the same way, and fails if it stops again. With the ideal reset switch, two output
points of a sample stopped so, at VDDIO 3.135 V, 42.5 C, 3.5 pF and 1.5 ns, both at
61.04 ns, the instant the switch closed before the enable falling.

Step limit
----------

Each point carries a limit on the time points its transient may accept, set with ``stop
after`` before its ``tran``. The limit is 40 times the window over the largest step, and at
least 20,000. In the sample of the committed model a transient accepted 707 to 1,797
points, so a good point stays far below the limit. A transient that creeps on with tiny
accepted steps reaches the limit, ends short of its stop time and fails with the time it
reached, and the same process goes on with the next point. The held-out point at 1.93 V,
3.02 V and -12 C that once sat at 0.5 ns for 25 minutes at sign-off's options is a
committed case, tests/cases/stalled_point.toml, which must end ok or fail on this limit.
The limit counts saved points, so no deck may start saving late (``tran`` with a start
time) or use ``interp``. A test holds the decks to that. A transient whose step is rejected
again and again accepts nothing, and ngspice ends it with "Timestep too small".

If the ngspice process itself ends inside a point (a crash or an abort), the runner fails
that point with the last time ngspice reported and runs the points it never began in a
fresh process. ngspice runs with HOME set to its run folder, so that no user's
``.spiceinit`` changes what it reads.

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

- a measure is not finite, or a delay, slew or capacitance is negative,
- its transient reached the step limit.

A failed point is never given a value, and a sample with failed points is not fitted. Only
ok points are cached.

Keys
----

Each table, that is one arc class in one mode, has a key. It is a hash of

- the deck as rendered for that table without its point vectors, with the model library
  and the netlist under kit-relative and build-relative names, so that options, static
  levels and mode-pin defaults all count,
- the mode's name and the level of every mode pin,
- the parser version and the window rule,
- the contents of every file the model library includes, each under its name below the kit
  root,
- the prepared netlist without its leading comment lines, which name the kit path.

A model made under another PDK_ROOT or in another build folder therefore keeps its keys.
The table's key also holds what its windows depend on beyond each point's values, which
is the arc class's edge estimate and the window margin, or the pad capacitance ramp. The
run cache keys each point on its table's key and the point's own values (supplies,
temperature, load, ramp, window and largest step), so the cache and the model share one
key. The step limit only bounds a run and is not part of the key. The
ngspice version is not in any key. It is recorded in the model, and a change of version
is judged by the proof's fresh runs (below), which never read the cache.

Index points
------------

Each arc class gives its transition and load index, and a mode may give its own. The driven
load index of the pad description holds the points that bisect the three intervals where
``upvt sweep index`` found the bilinear table past its 2% share on the extracted netlist
(doc/grid_study.rst). The pulled edges of dm=111 are straight lines in load. At the nominal
corner a line from 1 pF to 50 pF lies within 0.2% of direct runs at 3.5, 7.5, 15 and 30 pF
for every delay and slew of OUT to PAD and of the enables (doc/grid_study.rst), so dm=111
keeps the two load ends.

Load index
----------

Our PAD tables are indexed by the external capacitance, as sign-off simulates them. OpenSTA
adds PAD's own capacitance to the load of PAD's driver, so a user who sets a port load in
OpenSTA should give the external load less PAD's written capacitance. No port load
expresses an external load below PAD's capacitance, since OpenSTA refuses a negative one.
With no port load OpenSTA reads the tables at PAD's capacitance, so it overstates delay and
slew, most on the pulled edges. The kit's tables index the total load instead. Their first
value is 1.127 pF, that is 0.01 pF plus the kit's PAD capacitance of 1.117 pF. The kit
comparison therefore shifts the kit's index by the kit's PAD capacitance and compares at
equal external load.

Grid-size identification
------------------------

Each mode gets a PVT grid of its own, measured by its own error, after the grid-size
identification of "Power Models for Semi-autonomous RTL Macros". The two capacitance decks
are identified the same way, each as a unit of its own. The pad description's
``[identification]`` table gives the rules, and ``upvt sample`` runs them.

- A unit starts from the box edges on every axis and the middle VDDIO line, 12 points.
- A round simulates the intermediate points of the current grid, the single-axis midpoints
  and the cell centres. It fits the unit's surface on the grid, each table in its own
  domain, and takes the relative error of every entry at those points against the larger
  of the value and 40 ps, which is where 2 ps is more than 5%.
- The round's root mean square error per axis over the single-axis midpoints of that axis
  picks the axis to halve, the first axis in the order VCCD, VDDIO, temperature where two
  are equal. The intermediate points on the new line become grid points.
- A unit stops when the worst entry error at its intermediate points is within the
  surrogate's 2% share of the 5% bound, or when its worst axis cannot be halved again
  without a point finer than a sixteenth of the box (``depth = 4``). It does not halve a
  better axis instead, since the error is not there.

An intermediate point that does not join the grid carries sentinel entries only, the four
corners of each table and its most curved load entry on the starting grid. A point that
joins the grid gets its other entries in the next round. Midpoint lines nest, so a refined
grid takes the points that the committed model holds under the same table key and index,
at its grid points and at its intermediate points alike.

``--budget`` counts the distinct PVT points of every requested mode, intermediate points
included. A budget below the starting grids and their first round, 34 points, is refused
with that count. A round starts only if the budget holds all of its new points, so a unit
always ends on a grid whose error a round measured. A unit stopped above its share is
fitted on that last measured grid, and ``sample``, ``fit`` and the check report print it
with its measured error and the points that its next round needs. The held-out check
still gates it at 5%, and signoff/pending holds it as open.

The provenance key holds identification's inputs, which are the starting lines, the
midpoint rule, the share, the depth and the sentinel rule. It does not hold the grids they
reach. Each unit's lines are stored with its values under the value digest, together with
its rounds. A rerun with the same inputs reaches the same grid.

VCCD coefficient grid and index sub-grid
----------------------------------------

Two keys of the ``[identification]`` table cut the cost of a point. Each enters the
provenance key only when it is set. The gpiov2 description sets both, ``vccd_coefficient =
true`` and ``subgrid_pct = 0.5`` (doc/grid_study.rst has their measured errors).

With ``vccd_coefficient = true`` each VCCD line above the first has its own VDDIO and
temperature lines, its upper face. The lowest face is multilinear on its own lines. In the
VCCD interval below an upper face the value is the surface on the face below plus the VCCD
offset times the interval's coefficient. The coefficient is the difference quotient from
the surface on the face below to the upper face's values, taken at the upper face's points
and interpolated on its lines. The surface therefore holds every grid value, stays
continuous across VCCD faces and cell faces, and is the trilinear form where every face has
the same lines.

- An upper face starts on the box corners, so the starting grid is 6 points on the lowest
  face and 4 above, and the least budget is 29 points.
- A round simulates the lowest face's midpoints and cell centres, each upper face's, and
  the VCCD midpoints at each upper face's points and cell centres. It also simulates the
  point below each upper-face midpoint where no grid or intermediate point holds it.
- An upper-face midpoint counts the error of its VCCD difference from the point below, so
  that its group does not carry the lower face's error too. The other midpoints count the
  error of the surface. The group with the largest root mean square error is halved, in the
  order VCCD, VDDIO, temperature and then the upper faces. Halving VCCD gives both halves
  of an interval its upper face's lines.
- The domain of a table is chosen on the lowest face, and any non-positive value on any
  face keeps plain values.

With ``subgrid_pct`` set, the eight box corners of a unit, its anchors, take whole tables,
and every other grid point takes every transition at a sub-grid of the loads. A left-out
entry is rebuilt as the anchors' surface at the point, multilinear in logarithms over the
box corners, times the ratio of the point's own values to that surface at the kept loads,
interpolated linearly in log load.

- The sub-grid starts from the load ends. The starting grid and the first round's cell
  centres take whole tables, and while the worst left-out error at those points is above
  ``subgrid_pct``, the load where it lies joins the sub-grid. The sub-grid is chosen once
  from the starting grid, so that the first round's sentinels come from it, and again after
  the first round, and it only grows.
- The PVT rounds then stop at 1.02 / (1 + s) - 1, for a sub-grid share s, since the two
  errors compound. A unit whose sub-grid keeps every load keeps the whole 2%.
- A table with two loads or none is whole. A unit with a non-positive value keeps every
  load, since a ratio cannot carry a sign change.
- Sentinels at intermediate points come from the sub-grid.
- ``upvt fit`` writes the rebuilt whole tables, each value taken at the model's six digits
  first, so the lookup does not change and ``fit --from-release`` rebuilds the same values.
  The model records each unit's sub-grid and anchors. A rebuilt entry is never read back
  as a simulated one, neither by the sample's reuse nor by ``fit --from-release``. The
  proof's entries lie at the box corners, which are anchors.

Surrogate
---------

For every table entry the surrogate holds the sampled values on its mode's PVT grid. Within a grid
cell the value is the multilinear form written as a first-order Taylor expansion about the
cell's lower corner. The coefficients are the difference coefficients of the cell's corner
values, and the mixed differences keep the surface continuous across faces. Outside the grid
the edge cell's form is used, so the lookup extrapolates on every axis. The box is tested
once, where the corner text is parsed.

The model family decides how a mode enters, after "Power Models for Semi-autonomous RTL
Macros" (section 3).

.. list-table::
   :header-rows: 1

   * - family
     - how a mode enters
   * - cnd
     - each mode keeps its own grid values, so its own voltage and temperature terms
   * - bb
     - not at all, the grid values are the mean over modes at every node
   * - lin
     - a constant per mode on one shared surface, least squares with lmfit, the first
       mode's constant held at zero

bb and lin pool the modes of a table at the grid points that every pooled mode's grid
holds, on the union of their index points, each mode's table read at those points through
its own index, and each mode keeps its own index in the result. ``upvt fit --model`` picks the family, and ``predict`` and ``check`` use the
family of the last fit. Only cnd is committed.

Each table is fitted either in plain values or as its natural logarithm. We predict the
middle VDDIO grid line from the outer ones in both domains and keep the domain with the
smaller worst error. A table with any non-positive value is fitted in plain values. The
modes of a table share its domain, the logarithm only where every mode's own choice is.

Checks
------

``upvt check`` makes two comparisons.

- At held-out corners it writes Liberty through ``predict``'s path, from the corner given as
  text, reads the tables back and compares them with direct runs. It compares every index
  point, and the midpoints of every table cell interpolated bilinearly as a timing tool
  would. The bound is 5% or 2 ps, whichever is larger.
- At the nominal corner it compares every delay and slew of the model with the kit's
  shipped tt Liberty. Arcs are matched by pin, related_pin, timing_type and ``when``. The
  comparison runs both ways, with the kit's table interpolated bilinearly at our index
  points and with ours interpolated at the kit's own points inside our index, both at
  equal external load. The median is the larger of the two. The bound is 10% on an
  extracted netlist and 25% on a plain one.

The kit median is taken per mode first, both ways. A mode whose larger median misses the
bound is left out of the written library, and the library's median is taken over the
modes that stay. A mode left out stands in signoff/pending under ``mode:PAD:MODE`` with
both of its medians, its median at our points first. ``check`` fails on a mode that misses
without such a row, or whose row states other medians than it measured (by more than 0.5
points), and ``predict`` leaves out every table of a mode on such a row or whose kit median
the last check on the same model found past the bound. ``check`` prints both medians of
every mode and every arc, and the release summary keeps them.

Held-out corners are uniform draws with a fixed seed that keep clear of every line of the
midpoint lattice by a quarter of its finest spacing on every axis, so no round of any
budget simulates them. ``check`` refuses a corner that equals a grid or intermediate point
of any unit of the model.

A miss fails ``check`` unless signoff/pending holds a row for that arc that states its
measured error. ``predict`` leaves out any arc on such a row or whose last check verdict is a
miss, and prints what it left out.

Committed model
---------------

``upvt fit --release`` writes models/PAD.PROCESS.MODEL.json beside build/model. Its first
field names the command that made it. It holds the grid lines, each table's grid values at
6 significant digits with the domain chosen for it, the pad capacitance, and the
provenance: the key of every table, the deck templates, the options, the netlist's kind,
the key of its inputs and the hash of its text, the model file hashes, identification's
inputs, the index points and the ngspice version. Each unit's grid and rounds sit beside
the values, under the value digest. The provenance key hashes all of these but the ngspice
version and the netlist's text. A value digest hashes the whole file but the digest
itself, and every reader recomputes it, so an edited value, domain or key is refused.

``upvt predict`` and ``upvt check`` use build/model/PAD.PROCESS.MODEL.json when it exists
and the committed model otherwise. Both prepare the plain schematic for the ports and
refuse a model whose provenance key differs from the checkout's, so ``predict`` writes
Liberty on a fresh machine without ngspice, sign-off or Magic. ``upvt sample`` takes a
table entry from the committed model, without simulating it, when the table's key and
index points and the netlist's text equal the committed ones and the model holds that
grid or intermediate point, so only changed tables and new points are simulated (``--resimulate`` runs them all). ``upvt fit --from-release`` refits from
the committed grid values, for a planted fault in the fit.

``upvt check --holdout 16 --entries release --release`` checks the committed model and
writes its summary beside it. At the first four held-out corners it takes whole tables.
At the other twelve it takes the ends of every table, the two transitions at the smallest
and the largest load, and the centre of the table's widest interval on both axes. The
summary goes to models/PAD.PROCESS.MODEL.check.json, with the model's digest.
It also writes its direct runs to models/PAD.PROCESS.holdout.json, one record per entry
with its arc, mode, table key, corner, transition and load, for the netlist text it ran
on. ``check`` reads an entry from that file where all of these match and simulates the
rest, so a change of index or deck runs only the entries it changes.

Proof
-----

``upvt proof`` is CI's proof that the committed model belongs to the checkout.

1. The committed model reads and its digest recomputes.
2. The provenance key from the checkout equals the committed one. Otherwise it fails with
   "stale model: rerun upvt sample and upvt fit" and names the fields that differ.
3. The committed option study (models/PAD.PROCESS.options.json) cleared the decks' option
   set on the netlist of record and the checkout's deck templates.
4. The committed check summary exists, carries the model's digest, covers 16 corners on
   the release entries or the whole tables, records no miss, and judged the kit median against the bound of the
   model's netlist, which its median meets.
5. Two grid entries of every table are simulated afresh, the last grid line of every axis
   at the first transition and the smallest load, and the first grid line of every axis at
   the last transition and the largest load. The pad capacitance is simulated at the same
   two grid points. Every measure must equal the committed value within 0.1%. CI takes the
   first entry alone (``--per-table 1``). Where the netlist's text differs from the one the
   model was fitted on under the same inputs, the proof says so and this step decides.

CI's held-out check runs at the first held-out corner on a fixed subset of each table:
both ends of the load index at the first transition, the last transition at the largest
load, and the centre of the first table cell. The kit median needs no simulation and is
always taken over the whole tables. ``upvt check --holdout N`` without ``--entries fixed``
runs the whole tables. The release's held-out records hold every entry of CI's subset, so
CI's check reads them and simulates only an entry whose key, index or netlist text moved.
The proof's fresh runs are then CI's only transients of the committed model.

CI modes
~~~~~~~~

CI proves and checks the modes that the pad description lists as ``ci_modes``, and signs
off those of them that the library writes. The release run covers every mode. For gpiov2
the CI modes are dm=110, dm=111 and dm=011 at SLOW=0, and the library writes dm=110 and
dm=011, since dm=111 misses the kit median at both SLOW levels. dm=011 is in the list because
it alone renders decks/output_pulled.sp. The proof and the check take the CI modes with
``--modes ci``.

The list must name described modes, and between them they must run every kind of
transient that the described modes run, in every arc class. A kind is the deck template,
the PAD edge kinds and the SLOW level, where SLOW acts on a timed edge. ``upvt`` refuses a
list that leaves a kind out. dm=111 at SLOW=1 runs the transients of dm=111 at SLOW=0
(``slow_free``), so dm=111 at SLOW=0 stands for it, while dm=110 at SLOW=1 would need a CI
mode of its own.

The two sign-off configurations share signoff/gpiov2.common.toml, which holds the corners,
the library and the planted faults, and differ only in ``legal``.

.. list-table::
   :header-rows: 1

   * - configuration
     - run by
     - legal
   * - signoff/gpiov2.toml
     - the release
     - ``DM[1] & !SLOW & ((DM[2] & !DM[0]) | (!DM[2] & DM[0]))``, every written mode
   * - signoff/gpiov2.ci.toml
     - CI
     - the same, since every written mode is a CI mode

Both read the libraries that ``predict`` writes, with every written mode in them. The tests
hold each ``legal`` to exactly its set of modes, so the two configurations differ again
once the library writes a mode that CI does not run. Sign-off's arcs check in the CI configuration
simulates the arcs of the CI modes and notes the others as not simulated, since no allowed
input sequence shows them. In the clean-clone CI run of d99a98c (doc/run_record.rst) it
passed 82 of 82 arcs on the library with dm=111 at SLOW=1, the same items as before that
mode, and named the four dm=111 SLOW=1 arcs in that note.

Open items
----------

signoff/pending lists what is not built or not met. ``upvt pending`` prints it and fails
on a row that names a missed accuracy check, that is a key under ``upvt:accuracy:`` or a
row whose reason starts with "measured" outside an arc exclusion. An arc left out of the
library stands under ``arc:PAD:ARC:MODE`` with a reason that starts with "measured" and
states its error in percent, and a mode left out on the kit median under
``mode:PAD:MODE`` with both of its medians. Such rows do not fail CI.

