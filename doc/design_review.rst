Design review
=============

Each row is a failing case found in the plan, with its severity, the fix taken, and the
test or run that covers it. Where the part is not built yet, the row names the later work
and signoff/pending holds it. Codes O, L, B and K are the plan's findings. Codes R1 to R4 are
the cases of the second review of the plan. Codes C1 to C4 and D1 to D5 are the findings
measured on the first landed build and the review of the committed model in the plan. Codes
P1 to P8 are the findings of the one reviewer who read the requirements and our plan for
"Characterise once, prove in CI" and nothing else. Codes Q1 to Q6 were found by a read of
the code before it landed, each confirmed by a run on a copy. Codes S1 to S8 are the
findings of the one reviewer who read the requirements and our plan for the drive modes and
the OE_N arcs and nothing else. Code T1 was found by the clean-clone CI run of that work.
Codes V1 to V11 are the findings of the one reviewer who read the requirements and our plan
for the remaining output modes (dm=010, 011, 100, 101 and SLOW=1) and nothing else, and
code K6 was measured on the probe runs of those modes. Codes E1 to E5 are one reviewer's
findings on the extracted netlist of record, given with the issue that built it. Codes E6 to
E15 are the findings of the one reviewer who read the requirements and our plan for that
work and nothing else. Code E16 was found by our first runs of ``signoff extract``, and
codes E17 and E18 by the held-out runs of the release sample. Codes I1 to I5 are one
reviewer's findings on the plan for grid-size identification, from short computations on
the grid values of model 5927a595ff1f. Codes G1 to G9 are the findings of the one reviewer
who read the requirements and our plan for the VCCD coefficient grid and the index
sub-grid and nothing else. Code U1 was measured in OpenSTA on the nominal library and given
with the issue that corrected the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - code
     - case
     - severity
     - fix
     - covered by
   * - O1
     - With ``function : "OUT"`` and ``three_state : "OE_N"`` alone, DM=001 with OE_N=0 claims
       PAD driven, but DM 000 and 001 have no driver.
     - high
     - ``three_state`` is OE_N or'ed with the DM codes whose edges are both released. Every
       arc carries a ``when`` on its mode, and signoff/gpiov2.toml sets ``legal`` to the
       characterised code.
     - tests/test_pad.py checks the expression for all eight codes. Sign-off logic on the
       written library agrees at every driven step (the z steps stand as a ``tool:`` row).
   * - O2
     - OpenSTA counts PAD's own capacitance as load on its driver, so tables indexed by the
       external load read high in STA.
     - high
     - Tables are indexed by the external load, as sign-off's decks simulate them. The kit
       comparison shifts the kit's index by the kit's PAD capacitance. README and
       doc/method.rst tell users to give OpenSTA the external load less PAD's capacitance.
     - tests/test_check.py compares one kit entry with a hand calculation. The ring report
       of the load difference is later work (signoff/pending ``upvt:ring``).
   * - O3
     - The two-edge output deck cannot produce both enable edges.
     - high
     - Not built. The eight-edge deck with the disable rule comes with the OE_N arcs.
     - signoff/pending ``upvt:arcs:oe_n``.
   * - O4
     - The CI budget counted one table per PVT point.
     - high
     - Budget counted in transients. The table is sized from measured between-point error
       (2 transitions by 6 loads), and input arcs will collapse over DM and SLOW.
     - doc/run_record.rst gives transients and time per CI step.
   * - O5
     - Nothing signs off the ring's hd gate Liberty.
     - medium
     - Not built. signoff/ring_cells.toml comes with the ring.
     - signoff/pending ``upvt:ring``.
   * - L1
     - The swapped-axes fault was caught by the box refusal, not by accuracy.
     - high
     - The box is tested once, in the corner parser. The lookup extrapolates from the edge
       cell on every axis and is shared by ``check`` and ``predict``.
     - The ``swapped_axes`` fault in signoff/gpiov2.common.toml fails ``upvt check`` with an
       accuracy miss. tests/test_surrogate.py checks extrapolation on every axis.
   * - L2
     - A failed operating point or a rejected ``tran`` in a ``.control`` loop returns zero or
       the previous point's value, with exit code 0.
     - high
     - Begin and end lines per point, a status after ``tran`` that checks for a new plot
       reaching the stop time, merged and line-buffered standard error, failure on any
       missing, empty or zero measure, only ok points cached, and a cache key over template,
       parameters, parser, netlist, model files and ngspice version.
     - tests/test_runner.py runs a failed operating point and a rejected ``tran`` in ngspice.
       tests/test_parse.py covers each failure rule.
   * - L3
     - dm=100 and dm=101 release one edge, so a measure never triggers.
     - medium
     - The pad description records driven, pulled or released per mode and edge, and an arc
       class keeps only the modes whose edges it can measure.
     - tests/test_pad.py. Released edges as three-state arcs are later work
       (``upvt:modes``).
   * - L4
     - Negative delays break a logarithmic fit.
     - medium
     - A table with any non-positive value is fitted in plain values.
     - tests/test_surrogate.py has a table with a sign change. PAD to IN is later work.
   * - L5
     - The held-out check could not see a kelvin fault in the corner parser.
     - medium
     - One corner parser for both. ``check`` writes Liberty through ``predict``'s path from
       the corner given as text. Files are named from the corner text.
     - The ``kelvin_corner`` fault fails ``upvt check`` with an accuracy miss.
       tests/test_corner.py covers corners just outside the box and garbled text.
   * - B1
     - Sign-off and its fault copies were not in the CI budget.
     - high
     - Faults run ``upvt check`` on cached runs. Static pins are given as ``bias``.
     - doc/run_record.rst times the whole ``signoff run``.
   * - B2
     - Tables sized for cost fail between points.
     - high
     - Load points were chosen from a sweep of 12 loads at 5 transitions on the nominal
       corner. ``check`` compares the midpoint of every table cell at the held-out corners.
     - ``upvt check`` in CI. On the extracted netlist the driven tables take loads at 5.5,
       11.25 and 22.5 pF, which bisect the intervals that ``upvt sweep index`` found past
       the table's share (doc/grid_study.rst).
   * - B3
     - The 5% bound was not split between surrogate, table and measurement.
     - high
     - Not built. The shares come with the report.
     - signoff/pending ``upvt:report``.
   * - B4
     - Full tables at every PVT point cost as much as direct corners.
     - medium
     - ``--budget`` counts PVT points. Separating table shape from the PVT correction is later
       work.
     - signoff/pending ``upvt:refinement`` and ``upvt:report``.
   * - B5
     - One window cannot serve slow and fast edges.
     - high
     - Each point's window follows its own edge estimate, with one rerun at twice the window.
       Pulled edges in their own transients come with the other modes.
     - tests/test_parse.py covers the settle limits. signoff/pending ``upvt:modes``.
   * - K1
     - The plain netlist may miss the kit median.
     - high
     - Measured on every delay and slew of the nominal-corner library.
     - ``upvt check``, recorded in doc/run_record.rst.
   * - K2
     - Sign-off's reference check does not cover the pads.
     - high
     - ``upvt check`` makes the comparison with the kit's shipped pad Liberty, and its median
       is a gate.
     - tests/test_check.py, one entry against a hand calculation.
   * - K3
     - Sign-off's cost grows with every arc and corner.
     - medium
     - Faults run ``upvt check`` on cached runs, and the CI library holds the CI modes only.
     - doc/run_record.rst.
   * - R1
     - OpenSTA adds PAD's capacitance to a table already simulated with it. For a pulled mode
       (about 5 kOhm) at 5 pF outside this reads about 18% slow, and a ring on dm=110 alone
       hides it.
     - high
     - The rule is written into the ring's pending row and into the README: the ring's SDC
       sets the port load to the external load less PAD's written capacitance, its total-load
       check is corrected to match, and a dm=111 path is timed.
     - Not built. signoff/pending ``upvt:ring``.
   * - R2
     - Disable timed from a driver current that is already zero measures coupling or leakage.
     - high
     - The rule is written into the OE_N arcs' pending row: disable runs in its own transient
       with a stated DC test current through the driver that is on, and is timed to a stated
       fraction of that current.
     - Not built. signoff/pending ``upvt:arcs:oe_n``.
   * - R3
     - Switching energy has a bound but no definition, and total supply energy would count
       the load twice in a power tool.
     - medium
     - Energy per edge is defined as supply energy less load energy and leakage, written as
       internal_power, with the bound applied to that value.
     - Not built. signoff/pending ``upvt:energy``.
   * - R4
     - Refinement stops on a mean error and tests single-axis midpoints, while errors add up
       at cell centres.
     - medium
     - The first held-out corner in ``check`` is the centre of a grid cell. Refinement will
       stop on the worst entry error and will simulate cell centres too.
     - tests/test_check.py checks the centre corner. Refinement is signoff/pending
       ``upvt:refinement``.
   * - C1
     - CI cannot hold a second mode. One mode cost 13,300 CPU seconds, about 110 minutes
       on 2 cores against 60.
     - high
     - Characterisation runs once per change and is committed as models/PAD.PROCESS.MODEL.json.
       CI proves it by counts of points (``upvt proof`` and the fixed held-out subset).
     - doc/run_record.rst gives CPU and wall time per CI step and the 2-core estimate.
   * - C2
     - Sign-off's trtol of 0.15 makes every transient slow.
     - high
     - The option study compares candidate sets with sign-off's on a fixed list of points.
       trtol 1 agreed within 0.082% and the decks use it. trtol 2 and 3 differed by up to
       0.16% and 0.22% and are not used.
     - doc/option_study.rst, and ``upvt options --points ci`` in CI.
   * - C3
     - A stalled point holds up its chunk and turns a verdict into an error.
     - high
     - A step limit per point (``stop after``), a fresh process for the rest of a chunk
       whose process ended inside a point, and the cheaper options.
     - tests/test_runner.py runs tests/cases/stalled_point.toml in a chunk ahead of a
       nominal point, a stub point past its step limit, and a process that dies mid-chunk.
   * - C4
     - An excluded arc would fail CI, since CI failed on any row whose reason starts with
       "measured".
     - medium
     - ``upvt pending`` fails only on rows that name an accuracy check or a measured miss
       outside a well-formed ``arc:PAD:ARC:MODE`` row stating its error.
     - tests/test_pending.py, both kinds of row in both orders.
   * - D1
     - The committed model works only where it was made, since keys hash absolute paths.
     - high
     - Model files are hashed under kit-relative names, the netlist without its header, and
       the deck renders relative names for the key. ``predict`` prepares the netlist itself.
     - tests/test_runner.py keys the same table under a symlinked PDK_ROOT and another build
       folder.
   * - D2
     - One key for all decks restales every table, and misses options and levels filled in
       by Python.
     - high
     - A key per table on its rendered deck without point vectors, shared by cache and
       model. ``sample`` takes unchanged tables from the committed model.
     - tests/test_runner.py changes options, a static level, a mode-pin default, the mode
       and the netlist, and each moves the key.
   * - D3
     - A refitting fault cannot run without a sample.
     - high
     - ``upvt fit --from-release`` refits from the committed grid values.
     - tests/test_model.py refits from the committed model and gets equal tables.
   * - D4
     - An edited value can pass CI, since the held-out corners weight a grid corner at 0.04.
     - high
     - A value digest over the whole model file, recomputed by every reader, and a committed
       whole-table check summary carrying the same digest.
     - tests/test_model.py edits a value, a domain, the provenance and the pin capacitance.
   * - D5
     - CI overruns at release scope.
     - high
     - Proof runs at the cleared options, all modes of an arc class share one process per
       worker through mode-pin sources, and the model is compact JSON at 6 significant
       digits.
     - doc/run_record.rst.
   * - P1
     - The digest left out domains and provenance, and one re-simulated entry per table at
       one corner cannot see an edit elsewhere with a recomputed digest.
     - high
     - The digest covers the whole file but itself. The proof re-simulates two entries per
       table, at the hot and the cold end of every axis, the first at the smallest load and
       the second at the largest.
     - tests/test_model.py, with the proof's limit tested at 0.2%, 0.05% and just either
       side of 0.1%, both signs.
   * - P2
     - ``stop after`` counts saved time points. A ``tran`` with a start time or ``interp``
       would let a stall run on uncounted, and ``rusage`` counts add up over a process.
     - high
     - The decks save from time zero without ``interp``, and each point prints its own
       ``length(time)``. Failed points are never cached. We did not add a limit on
       progress lines, because ngspice prints them by CPU clock, so such a limit is a limit
       in seconds. A stall that accepts no points shrinks the step until ngspice stops with
       "Timestep too small".
     - tests/test_runner.py checks every deck's ``tran`` and the absence of ``interp``.
   * - P3
     - No test reaches the step limit or the fresh-process path, since the stalled point
       ends in time at the cheaper options.
     - high
     - A stub point with a limit of 30 points fails ahead of a good point in the same
       process. A stand-in ngspice dies inside a point, and the rest run in a new process.
     - tests/test_runner.py.
   * - P4
     - The key may miss files ngspice reads: nested includes, a ``.spiceinit``, paths.
     - medium
     - Includes are followed to every depth (194 files under the combined library). ngspice
       runs with HOME set to its run folder, so no user's ``.spiceinit`` is read. The decks
       write no files. The init script of the ngspice installation is judged by the proof's
       fresh runs, like the ngspice version.
     - tests/test_runner.py keys under a symlinked kit root.
   * - P5
     - The worker count ignores a cgroup CPU quota, and sign-off of every mode can overrun.
     - medium
     - Workers are the CPUs of the process's affinity, bounded by a cgroup v2 quota. The CI
       library holds the CI modes only. Signing off a fixed subset of modes comes with the
       second mode (issue 3).
     - tests/test_runner.py reads quotas. Sign-off's time is in doc/run_record.rst.
   * - P6
     - The option study covers only the driven OUT to PAD edges and holds VCCD at 1.8 V.
     - medium
     - The study crosses both VCCD ends with both VDDIO ends. Each new deck or edge kind
       reruns the study before it may use the cheaper set.
     - tests/test_study.py checks that the list covers both ends of every axis.
   * - P7
     - ``predict`` and ``check`` would take a build model without its process corner or key.
     - medium
     - The build model is named PAD.PROCESS.MODEL.json, and every load compares its
       provenance key with the checkout's.
     - tests/test_model.py refuses a stale model.
   * - P8
     - A timed-path miss under another key, or an ``arc:`` row with no error, would pass the
       pending gate, and a fixed subset could move the kit median.
     - low
     - The gate fails any "measured" row outside a well-formed arc exclusion with its error.
       The kit median is always taken over the whole tables, since it needs no simulation.
     - tests/test_pending.py.
   * - K4
     - The kit median moves with our index. On the nominal sweep it is 24.25% on the present
       index, 25.20% on the index that bisects every interval past the table's 2% share,
       and 26.20% at the kit's own index points inside our range. The 24.0% of the first
       landed build passed only by the weight of its coarse index at small loads.
     - high
     - The kit median stays a gate at our index points. On the plain netlist refining the
       index would have failed it. The extracted netlist (K1) became the netlist of record,
       and there the bisected index lowers the nominal median, so the driven tables take
       it.
     - ``upvt sweep index`` prints all three medians; doc/grid_study.rst.
   * - K5
     - The starting grid misses at held-out corners: 6.26% worst at 16 corners on the rise
       slew at 50 pF, which curves with temperature and is not monotonic in VDDIO.
     - high
     - The fitted grid has 5 VDDIO and 5 temperature lines, chosen by ``upvt sweep grid``.
     - doc/grid_study.rst, and the committed check summary at 16 corners.
   * - Q1
     - A measure of ``nan`` or ``inf`` passed the parser, and a NaN error passed both the
       proof's limit and the held-out worst.
     - high
     - A point fails on a measure that is not finite and on a negative delay, slew or
       capacitance. The proof and ``check`` fail on an error that is not finite.
     - tests/test_parse.py.
   * - Q2
     - The proof trusted the committed check summary's own list of misses, and an edit to
       the summary went unseen.
     - high
     - The summary carries a digest of itself. The proof recomputes misses from every
       arc's verdict and the exclusion rows, and wants a verdict on every table of the model.
     - tests/test_model.py edits the summary with and without a fresh digest.
   * - Q3
     - The checkout's provenance was built from the model's own tables, so a mode added to
       the pad description or a wider box left the model fresh.
     - medium
     - The provenance lists every mode of every arc class in the description, and the box.
     - tests/test_model.py refuses a stale model.
   * - Q4
     - The key missed the edge estimate and window margin, which set the stop time and the
       largest step that ngspice is given.
     - medium
     - The table key holds the arc class's estimate and the margin, and the point key holds
       the window and the largest step.
     - tests/test_runner.py moves the estimate and the largest step.
   * - Q5
     - A failing CI step died in its timing line, since GNU time writes a line about the
       exit status first, and lost its message.
     - medium
     - The step reads the last line of the timing file and prints the exit status.
     - A failing step run through the same function.
   * - Q6
     - A symlinked kit root cannot show an absolute path in the model-file hash, since the
       path is resolved.
     - low
     - The test copies the 194 model files and the kit netlists into a second real kit
       root, and edits one copy.
     - tests/test_runner.py.
   * - S1
     - The enable edges follow a disable by two quiet phases of the ramp and 5 ns. If
       internal nodes settle over tens of nanoseconds, the enable depends on that history,
       while sign-off starts it from a steady state.
     - high
     - Measured at 1.62 V, 2.97 V and -40 C in dm=110: quiet phases of 100 ns against 5 ns
       moved the enable delays and slews by at most 0.23% at 1 pF and 0.11% at 50 pF, below
       the 0.5% measurement share. The deck is kept.
     - doc/method.rst, enable edges. The sign-off arcs check simulates the enables from
       OE_N high with PAD at the far rail.
   * - S2
     - A merged-DM fault that pools modes as bb does only reaches tables with a shared index,
       the disables, and may miss on dm=110 first or not at all.
     - high
     - The fault keeps each mode's values at the middle grid point and takes every mode's
       voltage and temperature terms from dm=110, on every table whatever its index. bb
       and lin pool the modes on the union of their index points.
     - tests/faults/merged_dm.patch as a ``[[fault]]`` of signoff/gpiov2.common.toml; the run
       record gives its miss. tests/test_model.py reads pooled modes through their own
       index.
   * - S3
     - The kit median is taken at our index points, so refining the index moves the gate.
     - high
     - As K4. Taking it at the kit's index points gave 26.20% on the plain netlist. The
       median stays at our index points. On the extracted netlist the bisected index gives
       a nominal kit median of 7.02% against 7.11% for the six-load one
       (doc/grid_study.rst), so the refinement no longer moves the gate towards its bound
       there, and the driven tables take the bisected loads.
     - doc/grid_study.rst and the committed check summary.
   * - S4
     - A pulled edge into 50 pF settles in microseconds, so its window and step decide the
       cost, and no dm=111 point was timed.
     - medium
     - Pulled edges have their own estimate and a largest step of up to 2 ns. One dm=111
       point at 50 pF was timed, and its index keeps the two load ends, which the load
       sweep shows are enough.
     - doc/run_record.rst; doc/grid_study.rst.
   * - S5
     - Modes 010, 011, 100 and 101 and SLOW=1 are not built, and released edges would fail
       the settle rule of the output deck.
     - medium
     - They stay open in signoff/pending ``upvt:modes``. Released edges need the
       three_state arcs on OUT and mixed modes their own transients before they are
       sampled.
     - signoff/pending.
   * - S6
     - OpenSTA takes the worst of the ``when`` arcs unless DM and SLOW are constant, so a
       path through PAD would take the dm=111 pulled edge.
     - medium
     - The README tells users to set DM and SLOW by ``set_case_analysis``. Sign-off's
       ``legal`` covers the characterised codes.
     - README.
   * - S7
     - The reset that returns PAD to its rail could hide a driver that stayed on.
     - low
     - PAD's level is read before the reset starts and must lie within 10% of VDDIO of
       its rail. The coupled charge moves PAD by 0.16 V at 1 pF, half the band at 2.97 V.
     - tests/test_parse.py, just past both limits.
   * - S8
     - In dm=111 the held current is 0.1 VDDIO over about 5 kOhm, so leakage at 125 C
       could keep the 90% fall from being met, and the halfway level depends on the window.
     - low
     - The sample at 125 C ends without failed points (run record). The current at the
       window's end is the driver's own leakage plus the pad's, and the point runs again at
       twice the window if the current has not fallen by 90%.
     - tests/test_parse.py; the sample.
   * - T1
     - The ideal switch that returns PAD to its rail before each enable stalls ngspice at
       the instant it closes at some points. At the decks' options 3 of about 1,550 output
       points stopped there on "Timestep too small". At sign-off's options the option
       study's CI point sat there for 13 minutes, so CI did not pass.
     - high
     - The reset is now a behavioural conductance of 10 Ohm whose control ramps over
       0.2 ns, and it lets go 0.1 ns before OE_N moves. It ran to the end at the three
       points where the switch stalled, at sign-off's options too. The committed model
       was sampled again with it. A stopped transient still runs once more at twice the
       window.
     - CI's options step, which runs the point that stalled CI with both option sets;
       tests/test_runner.py and tests/test_parse.py for the rerun; the sample in
       doc/run_record.rst.
   * - V1
     - CI's proof and fixed-subset check run one entry per arc class and mode, so twelve
       modes would take about six times their present CI time.
     - high
     - CI proves and checks the pad description's ``ci_modes`` (``--modes ci``), and
       ``upvt`` refuses a list that leaves out a kind of transient, that is a template, its
       edge kinds and, where SLOW acts on a timed edge, SLOW. The release run covers every
       mode. With dm=111 at SLOW=1 in the committed model, CI still proves and checks
       dm=110 and dm=111 at SLOW=0 alone.
     - tests/test_ci_modes.py; doc/method.rst.
   * - V2
     - New deck templates would change the committed model's provenance and make it stale
       before any new mode is sampled.
     - high
     - The provenance hashes only the templates that the described modes use, so
       output_pulled.sp and disable_one.sp enter it with the first mode that needs them.
       The table keys of dm=110 and dm=111 stayed as they were with both templates in the
       checkout, and the proof of the CI run of a754f15 in doc/run_record.rst found the
       committed model's provenance key unchanged.
     - tests/test_modes.py.
   * - V3
     - The two transients of one mixed entry, or the two disables of a released mode,
       might share a cache entry.
     - medium
     - A point's key hashes every point value but its step limit, so the edge kind, the
       side flags, the phase lengths and the trigger keep them apart.
     - tests/test_modes.py.
   * - V4
     - dm=101 releases the fall, so PAD has no DC path at the operating point with OUT low.
     - medium
     - decks/output_pulled.sp holds PAD at 0 V through the reset conductance from the start
       until 0.1 ns before the first edge.
     - tests/test_modes.py on the mode stub; the dm=101 probe point.
   * - V5
     - A residual reset conductance would slow a 5 kOhm pulled edge.
     - medium
     - The reset's control is exactly zero between resets, so the behavioural source
       carries no current while an edge is timed.
     - tests/test_modes.py, where a pulled rise on the mode stub meets its RC time.
   * - V6
     - A pulled transient would give all eight edges the pulled phase length, and both
       SLOW levels would be sampled for pulled edges, which are the costliest.
     - medium
     - A split transient gives the timed side its own kind's phase and the other side the
       fastest kind's phase. At 1.8 V, 3.3 V and 25 C the dm=111 pulled edges moved by at
       most 0.03% between SLOW 0 and 1 (the SLOW probe in doc/run_record.rst), so ``slow_free = ["pulled"]`` runs a SLOW=1
       transient that times only pulled edges at SLOW=0. The held-out check runs every
       edge at its own SLOW level and so measures that choice.
     - tests/test_modes.py; the held-out check.
   * - V7
     - Sign-off might read a three_state expression that names OUT as binate and fail the
       senses of the arcs.
     - medium
     - A liberty-only sign-off of the committed model written with the new expression
       passed 14 of 14, senses included. So did one of a library with every mode, written
       from the formula values of the test fixture with ``legal`` widened to
       ``DM[2] | DM[1]``, which holds the OUT three-state arcs of dm=100 and dm=101. The
       arcs check on those modes waits for their sample.
     - signoff/pending ``upvt:modes``.
   * - V8
     - ``legal`` cannot differ between a CI configuration and a release configuration if
       it sits in a shared include.
     - medium
     - signoff/gpiov2.toml (the release) and signoff/gpiov2.ci.toml (CI) include
       signoff/gpiov2.common.toml and set only their own ``legal``.
     - tests/test_ci_modes.py, which holds each ``legal`` to its modes.
   * - V9
     - A window taken from a point of another kind, or from SLOW=0, could miss a new
       mode's edge by more than one doubling.
     - low
     - Windows come from each kind's own estimate in the pad description. SLOW=1 driven
       edges take ``driven_slow``, set from a probe whose dm=110 point at 50 pF gave a
       20.5 ns rise delay and a 27.2 ns fall slew. The first window at SLOW=0 had failed
       there. With ``driven_slow`` the box-corner probe of doc/run_record.rst ran dm=110
       and dm=010 at SLOW=1 with no failed point and no rerun.
     - tests/test_modes.py; doc/run_record.rst.
   * - V10
     - The reset draws supply current, and rise and fall come from different transients,
       which energy per edge must allow for.
     - low
     - Left to the energy work, which excludes the reset intervals.
     - signoff/pending ``upvt:energy``.
   * - V11
     - The kit comparison must match the kit's _rise and _fall timing types.
     - low
     - The writer takes the kit's type names for one-sided arcs, so the comparison keys
       meet the kit's exactly.
     - tests/test_modes.py.
   * - K6
     - Some new modes miss the kit's tables by more than the 25% median on the plain
       netlist, so adding them would push the library's kit median past its bound.
     - high
     - Not fixed. Direct runs at 1.8 V, 3.3 V and 25 C on the whole index of every arc
       class (the kit probe in doc/run_record.rst) gave these medians of the delay and slew
       errors against the kit, disables included: 24.60% for dm=110 at SLOW=0 (the control,
       against 24.82% in the committed check summary, which holds dm=111 too), 22.28%
       (dm=010), 24.64% (dm=011), 23.32% (dm=100), 28.51% (dm=101) and 30.86% (dm=110 at
       SLOW=1). The misses sit at small loads. The dm=111 rise delay of the SLOW probe,
       6.78 ns at 1 pF and 169.34 ns at 50 pF, gives a pull resistance of 4.79 kOhm and
       1.04 pF beyond the external load in our runs, against 5.38 kOhm and 2.4 pF in the
       kit's dm=111 table, which points at the layout parasitics of finding K1. Once
       sampled, dm=101 and SLOW=1 stand out of the written library with their measured
       error, unless the extracted route lands first.
     - signoff/pending ``upvt:modes``.
   * - E1
     - upvt and sign-off would start the extraction differently: about 150 nodes touch only
       capacitors, a deck option would cure them on our side alone, and stepping failures
       passed as warnings.
     - high
     - The cure is in the netlist. ``signoff extract`` ties each such node to ground
       through 1e15 Ohm, and the reducer drops the tie and removes the node by star-mesh
       elimination. A stepping failure or a transient operating point fails the point, the
       decks leave the transient operating point out (``optran 1 1 1 0 0 0``), and a
       completed stepping passes, since every point of the pad takes dynamic gmin stepping
       on both netlists and plain Newton needs 1,000 iterations. The option study ran again
       on the extracted netlist.
     - tests/test_extract.py (elimination, the 150 ties of sign-off's output in
       tests/fixtures/extracted_floating.spice, the operating point check on the stub),
       tests/test_parse.py (each stepping line), tests/test_runner.py (a node held only by
       capacitors fails every point it reaches). ``upvt extract`` runs the operating point
       in every mode under sign-off's options in CI.
   * - E2
     - The planned match could not pass: the matching schematic would carry the model swap,
       the clamp's W differs by 3.1%, and a failed match still leaves a netlist.
     - high
     - The matching schematic takes only match corrections (the RI8 split, the clamp at
       W 5.57 um as esd_nfet, and the strap sizes of E16). The swap applies to the
       simulation netlists. ``upvt extract`` removes the old output, needs exit 0 and the
       line naming the file written, and checks the ports against the schematic's.
     - ``signoff extract`` passes its match in every CI run (``upvt extract``).
       tests/test_extract.py checks where each correction goes, an unknown instance,
       subcircuit, port or path, and a failed, silent or misnamed extraction.
   * - E3
     - The netlist of record would break ``predict`` on a machine without sign-off, and a
       new Magic would stale CI.
     - high
     - The table keys and the provenance key hold a key of inputs (layout and tech files
       under kit-relative names, the corrections without their words, the reducer's version,
       the extraction settings). The reduced text is compared by sample, fit and the cache,
       and the proof notes a change of text and lets its re-simulation decide. Ports and
       directions come from the schematic.
     - tests/test_extract.py (the inputs key), tests/test_model.py (the netlist text alone
       leaves the key, a model of another text is not reused), tests/test_runner.py (the
       cache key follows the text and the table key does not), the README's first command
       in tests/test_predict.py with no ngspice on PATH.
   * - E4
     - CI would pass 60 minutes on two cores, and the cost multiplier was measured on one
       deck.
     - high
     - The decision run measured the multiplier per deck kind (doc/netlist_decision.rst).
       CI takes one proof entry a table and one held-out corner, and the release run does
       the rest.
     - doc/run_record.rst, the CI run of 763ad64 pinned to two cores, 49.1 minutes.
   * - E5
     - The 10% bound was a constant and not shown to be reachable.
     - high
     - The model records its netlist kind, the bound follows it, the check summary stores
       it and the proof judges the summary's median against it again. The decision run put
       the written library at 9.00% on the extracted netlist and 23.25% on the plain one.
     - tests/test_check.py (both bounds just either side), tests/test_model.py (a summary
       judged against another bound, or past it, fails the proof),
       doc/netlist_decision.rst.
   * - E6
     - With ``layout`` and ``parasitics`` in signoff/gpiov2.toml, sign-off simulates its
       own unreduced extraction unless ``netlist`` is given.
     - high
     - signoff/gpiov2.toml always names ``netlist``, now the reduced extraction, through
       the signoff/gpiov2.common.toml that it includes, and ``upvt extract`` refuses a
       configuration with a layout and no netlist.
     - tests/test_extract.py.
   * - E7
     - After the switch sign-off judges every value in the Liberty, so the pin
       capacitances and the disables must be resampled too.
     - high
     - Every table key holds the netlist's inputs, so the sample ran every deck again,
       capacitances and disables included.
     - doc/run_record.rst (the sample simulated every table), the proof's capacitance and
       disable entries.
   * - E8
     - CI would take 98 to 128 minutes at the probe's multipliers.
     - high
     - One proof entry a table, one held-out corner and the option study's single point in
       CI. Sign-off runs whole on the library of the released modes.
     - doc/run_record.rst, the CI run of 763ad64 pinned to two cores, 49.1 minutes, of
       which sign-off took 1,614 s.
   * - E9
     - After a point whose operating point failed, later points of the same ngspice
       session start from what the stepping left and pass.
     - high
     - The points after such a point run again in a fresh process.
     - tests/test_runner.py (three points on a netlist with a node held only by
       capacitors fail in three processes).
   * - E10
     - Sign-off's extraction ties floating metal to ground through 1e15 Ohm, which the
       elimination rule did not expect.
     - medium
     - A tie of 1e12 Ohm or more to ground marks a capacitor-only node. The node goes by
       elimination and its tie with it.
     - tests/test_extract.py on the fixture: 150 ties, 150 nodes eliminated.
   * - E11
     - The extraction numbers its devices, so a model swap cannot name an instance path.
     - medium
     - The swap selects by model and by W below the bin, before the merge. The extraction
       has two such devices, both swapped.
     - tests/test_extract.py (only devices below the bin), the record of ``upvt extract``.
   * - E12
     - Sign-off's reference median and ours could differ.
     - medium
     - Not changed. Sign-off's reference check has compared none of the pad's tables (K2),
       so ours is the gate. Its figure stands beside ours where sign-off gives one.
     - doc/run_record.rst.
   * - E13
     - Under taskset, Python's cpu_count sees every CPU.
     - medium
     - The worker count already follows the CPU affinity, ngspice runs with
       OMP_NUM_THREADS=1, and chunks are now balanced by estimated cost, longest first.
     - tests/test_runner.py (balanced chunks in both orders and five seeded cases).
   * - E14
     - A change of Magic or sign-off would fail CI hard instead of being judged.
     - medium
     - The proof notes a different netlist text under the same inputs and re-simulates.
     - tests/test_model.py (the netlist text alone leaves the key).
   * - E15
     - Star-mesh pairs can be tiny and could print as zero.
     - low
     - Values are written with six significant digits in exponent form. The 150 nodes of
       the extraction have at most four neighbours, so the mesh adds little.
     - tests/test_extract.py (a 4e-22 F pair keeps its digits).
   * - E16
     - After the RI8 split the match failed on sizes: the layout draws 187 metal strap
       resistors of the kit's tk_em option shorts at other widths or lengths than the kit
       SPICE, and sign-off compares them within 1% where the kit's netgen setup allows a
       factor of 10.
     - medium
     - The sizes are match corrections, one flat instance path each, taken from the
       match's report over repeated runs. The matching schematic copies each subcircuit on
       a path under its own name.
     - tests/test_extract.py (a size reaches its own path alone), ``signoff extract`` in CI.
   * - E17
     - The held-out disables at 1.8455 V, 3.1891 V and -33.3 C failed in both modes at all
       three transitions. The low side's operating point logged "Dynamic gmin stepping
       failed" and then "True gmin stepping completed", which the rule read as a stepping
       failure.
     - medium
     - With gminsteps 1, ngspice follows a failed dynamic stepping by true gmin stepping,
       and a completed one ends at full sources and nominal gmin. The parser clears a
       failed dynamic stepping only when the next stepping line of the same point is a
       completed true gmin stepping, and the record lists what it cleared. Every other
       stepping failure still fails the point. A fresh session that ran the low side alone
       took the same route and gave the same disable, 1.94673 ns, as the chunk did after
       its high side.
     - tests/test_parse.py (the pair, each other follower, the reverse order, two
       operating points in one point, and one point's line kept from another's).
   * - E18
     - The held-out check of the first extracted release missed on the dm=111 disable,
       25.33% at 1.8858 V, 2.9943 V, 107.6 C. The grid's disable from low doubled between
       neighbours at VDDIO 2.97 V and 83.75 or 125 C. On the extracted netlist the internal
       edges after OE_N couple pulses of tens of uA into the hold source, and the pulled
       driver carries about 60 uA, so the first halfway crossing was often a pulse and not
       the driver turning off.
     - high
     - The disable decks time the last halfway crossing. In single runs of
       decks/disable.sp with each crossing at 1.98 V, 2.97 V and 0.05 ns, the dm=111 disable
       moved from 1.37 to 2.77 ns from high and stayed at 3.18 ns from low
       at 125 C, and became 2.61 and 2.99 ns at 83.75 C, while dm=110 at 125 C kept both
       values to six digits. The disable tables were sampled again.
     - tests/test_runner.py (a stub with a 5 kOhm driver and a coupled pulse gives RC ln 2
       by the deck and less than half of it by a copy that times the first crossing), the
       release check in doc/run_record.rst.
   * - I1
     - The provenance key hashed the grid, and the load recomputed it from the pad
       description, so a grid that identification reached would make every model stale,
       and a rerun would reach the same refusal.
     - high
     - The key holds identification's inputs (starting lines, midpoint rule, share, depth
       and sentinel rule). Each unit's lines and rounds are stored with its values under
       the value digest, and ``predict``, ``check`` and the proof read the grid from there.
     - tests/test_model.py and tests/test_predict.py on a model whose dm=110 grid took a
       round more than the others, tests/test_identify.py (a rerun reaches the same grid),
       and ``upvt proof`` on the release model (doc/run_record.rst).
   * - I2
     - A budget that ends inside a round wrote an unmeasured grid. At ``--budget 48``,
       dm=110 would be written on 3 x 3 lines whose error no run measured, 3.94% at a
       committed point.
     - high
     - A budget below the 34 points of the starting grids and their first round is
       refused with that count. A round starts only if the budget holds all of its points,
       and a unit stopped above its share is fitted on its last measured grid and printed
       with its error and the points its next round needs.
     - tests/test_identify.py (a budget of 33 refused with the count, a budget one point
       short of a round, the share just past 2% on each side), the release sample in
       doc/run_record.rst.
   * - I3
     - Proving a grid by its intermediate points costs more than the fixed grid, and a
       report that counts grid points alone hides it.
     - high
     - The budget counts intermediate points. An intermediate point that does not join
       the grid carries sentinel entries only, the table corners and the most curved load
       entry. The check report gives each unit's grid points, intermediate points and
       transients.
     - tests/test_identify.py (sentinels, then completion when a point joins),
       tests/test_check.py (the counts in the report), doc/grid_study.rst.
   * - I4
     - CI's held-out corner (1.8, 3.0525, 63.125) is a cell centre of the nested lines, so
       identification would simulate it and the check would read the same transients.
     - medium
     - Held-out corners keep clear of the midpoint lattice by a quarter of its finest
       spacing on every axis, and no round simulates a point finer than that lattice.
       ``check`` refuses a corner equal to a grid or intermediate point of any unit.
     - tests/test_identify.py (the old corner lies on the lattice, a clearance just past
       the limit), tests/test_check.py (a lattice corner refused).
   * - I5
     - Held-out runs committed under the model's key are wrong either way. Table keys
       leave out the index, so old loads would judge new entries, and the provenance key
       would make every refit run all held-out transients again.
     - medium
     - models/PAD.PROCESS.holdout.json holds one record per entry with its arc, mode,
       table key, corner, transition and load, for one netlist text. ``check`` reads an
       entry only where all of these match and simulates the rest.
     - tests/test_check.py (a record whose load changed is simulated again and the others
       are read, garbled records fail).
   * - G1
     - The sub-grid chosen at the starting grid alone is measured at the two points of the
       middle VDDIO line on the lowest face with the VCCD lever on, and never at the upper
       face or the inner temperature line where the largest left-out errors lie.
     - high
     - The first round's cell centres take whole tables as well, which puts check points
       on the inner temperature line and, with the lever, on the upper face and between
       the VCCD lines. The sub-grid is chosen again from them after the first round and
       only grows. Their whole tables also measure the PVT error and the rebuild together.
     - tests/test_subgrid.py (points off the anchors simulate the sub-grid only, the first
       round's cell centres hold whole tables).
   * - G2
     - A ratio cannot carry a table with a non-positive value, such as an energy, and a
       ratio near a sign change blows up.
     - high
     - A unit with a non-positive value in any table of the sub-grid's deck keeps every
       load, and its PVT share stays 2%. The rebuild refuses a non-positive anchor or
       sub-grid value.
     - tests/test_subgrid.py (a signed table keeps every load, a negative anchor fails).
   * - G3
     - The plan has no release sample, count against 1,000 transients, break-even, 16-corner
       summary or direct run at a rebuilt entry.
     - high
     - The release sample ran with both levers, 962 transients in all and 884 output and
       disable transients, against 967 for the previous release and 1,000 for dm=110
       alone on the fixed grid. The goal of 650 was not met. The proof compares one rebuilt
       entry with a fresh run.
     - doc/grid_study.rst, doc/run_record.rst (the release runs and the proof).
   * - G4
     - A fixed share split costs the PVT rounds their share even where the sub-grid keeps
       every load, and a share of 2% or more leaves none.
     - medium
     - A unit whose sub-grid keeps every load, or that has no table with more than two
       loads, keeps the whole 2%. ``subgrid_pct`` must lie strictly inside 0 to
       ``share_pct``. The split for gpiov2 is chosen with the release sample, with the
       measured errors per number of loads in doc/grid_study.rst.
     - tests/test_subgrid.py (the share in both cases, shares outside the range refused).
   * - G5
     - With the lever, the domain test on the lowest face never sees a non-positive value
       on an upper face.
     - medium
     - Any non-positive value on any face keeps plain values. The domain is still chosen by
       the inner VDDIO lines of the lowest face, as for the grid without faces, which
       predicts the inner lines from the outer ones and so is no tie.
     - tests/test_faces.py (a non-positive value on the upper face keeps plain values).
   * - G6
     - The count is undefined where entries are read from the committed model.
     - medium
     - The unit's transients count every entry it holds by rule, simulated now or read from
       the committed model, as before, and the sample records its distinct transients in
       all, which ``check`` gives as direct corners. Rebuilt entries are never counted or
       read back.
     - tests/test_subgrid.py (rebuilt entries are not given back as simulated ones),
       tests/test_check.py (the break-even and a whole point against a hand count).
   * - G7
     - The two relative errors compound, so 0.8% and 1.2% make 2.0096%.
     - low
     - The PVT share is 1.02 / (1 + s) - 1.
     - tests/test_subgrid.py (the compounded share).
   * - G8
     - A proof entry at a grid point that is no anchor would be a rebuilt value.
     - low
     - The proof's entries lie at the box corners, which are the anchors.
     - upvt/proof.py ``proof_entries``.
   * - G9
     - The figures quoted came from model e01a72d1c592, on grids with few upper-face
       points, and the single-anchor rebuild did not match the issue's 1.52%.
     - low
     - ``python bench/levers.py`` runs the product's own code on model 5927a595ff1f, the
       fixed 2 x 5 x 5 grid, and on e01a72d1c592. doc/grid_study.rst gives both.
     - doc/grid_study.rst.
   * - U1
     - The README's OpenSTA advice claimed the case analysis picks PAD's slew, named dm=111
       for paths without it, and left external loads below PAD's capacitance unstated.
     - medium
     - README and doc/method.rst state all three.
     - README, doc/method.rst ("Load index").
