Design review
=============

Each row is a failing case found in the plan, with its severity, the fix taken, and the
test or run that covers it. Where the part is not built yet, the row names the later work
and signoff/pending holds it. Codes O, L, B and K are the plan's findings. Codes R1 to R4 are
the cases of the second review of the plan.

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
     - The ``swapped_axes`` fault in signoff/gpiov2.toml fails ``upvt check`` with an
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
     - ``upvt check`` in CI. Adding points where a table's share is passed is later work.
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
