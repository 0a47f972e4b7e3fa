# upvt

upvt writes Liberty for the sky130_fd_io pads at supply and temperature corners that the
kit does not ship. It runs a few ngspice simulations of the kit's pad netlist on a grid over
VCCD, VDDIO and temperature, fits a surrogate over that box, and writes pad Liberty for any
corner inside it. Every table comes from our own ngspice runs on the netlist of record,
the kit's layout extracted with its capacitances and reduced exactly
(doc/netlist_decision.rst).

The committed model covers sky130_fd_io__top_gpiov2 at the tt model corner in drive modes
dm=110 (driven both ways) and dm=011 (driven high, pulled low) at SLOW=0, and dm=111 (pulled
both ways) at SLOW=0 and 1. SLOW acts only on the strong legs, so the dm=111 tables at SLOW=1
come from the SLOW=0 transients, and the held-out check measures them at SLOW=1. The written
library holds dm=110 and dm=011 at SLOW=0. A mode whose own median against the kit's tables
misses 10% is left out of it, and dm=111 misses at both SLOW levels, so it stands in
signoff/pending with its medians. The library has the OUT to PAD arcs, the OE_N to PAD
enable and disable arcs, the capacitance of PAD with the driver off and that of OUT, OE_N
and the mode pins. The decks and arcs of the other output modes (dm=010, 100 and 101, dm=011
at SLOW=1 and dm=110 at SLOW=1) are built and run, but the committed model does not hold
them yet.
What is not built yet is listed in signoff/pending.

## Set-up and use

On a fresh machine, these two commands do all the set-up. The first writes Liberty at the
specification's example corner from the committed model, models/sky130_fd_io__top_gpiov2.tt.cnd.json,
in seconds and without an ngspice run. The second runs the tests.

```
python3 -m venv .venv && .venv/bin/pip install '.[test]' && . .venv/bin/activate && upvt predict --corner vccd=1.62,vddio=2.97,temp=-40 --out build/lib/
python3 -m venv .venv && .venv/bin/pip install '.[test]' && .venv/bin/python -m pytest -q
```

The committed model is rebuilt by `upvt extract`, `upvt sample --modes
"dm=110,slow=0;dm=111,slow=0,slow=1;dm=011,slow=0" --budget 69` and `upvt fit --release`, and its
committed check summary and held-out records by `upvt check --holdout 16 --release`
(`--entries release` takes whole tables at the first four corners only).
`upvt options --points all --release` reruns the option study, which the proof requires on
the netlist of record, and `upvt options --points all --decks output_pulled --release`
studies dm=011's split output deck. `sample` identifies a PVT grid for each mode and capacitance deck,
round by round, within the budget of distinct PVT points (doc/method.rst). The pad
description asks for a VCCD coefficient grid and an index sub-grid, which cut the
transients of a point (doc/grid_study.rst). It takes every
entry that the committed model holds under the same table key and index, and simulates the
rest (`--resimulate` runs them all). It runs `upvt extract` itself where the netlist of
record is missing. The release sample used 69 PVT points and 2,160 transients, 962 of them
for dm=110, dm=111 and the capacitances and 1,198 for dm=011 (doc/run_record.rst). `check` reads every held-out entry that
models/sky130_fd_io__top_gpiov2.tt.holdout.json holds for the same table key, corner,
transition, load and netlist text, and simulates the others. The release check at 16
corners simulated 790 transients for dm=011 alone, whose entries cost two output transients
each. On the extracted netlist an output transient takes about 75 CPU seconds on an
idle machine (doc/run_record.rst).

| step | command | writes |
|---|---|---|
| extract | `upvt extract --pad PAD` | build/netlist/PAD.match.sp, build/extracted/ (sign-off's), build/netlist/PAD.extracted.sp and its record |
| sample | `upvt sample --pad PAD --modes "dm=110,slow=0;dm=111,slow=0,slow=1;dm=011,slow=0" --budget 69` | build/samples/PAD/points.json, build/cache/ |
| fit | `upvt fit --pad PAD --model cnd\|bb\|lin [--release]` | build/model/PAD.tt.MODEL.json, with `--release` also models/ (cnd only) |
| check | `upvt check --holdout 16 --report build/accuracy.md [--families]` | build/check/PAD.json, the report; with `--release` also the summary and held-out records in models/; `--families` prints AvgErr and StdDev of bb, lin and cnd per mode |
| predict | `upvt predict --corner vccd=1.62,vddio=2.97,temp=-40 --out build/lib/` | build/lib/PAD__CORNER.lib |
| proof | `upvt proof` | nothing; fails on a stale or edited committed model |
| option study | `upvt options --points all --candidates "trtol=0.7" --release` | build/options/study_all.json, with `--release` also models/PAD.tt.options.json; `--decks NAMES` studies the points of those deck templates and joins the committed record |
| grid study | `upvt sweep grid`, `upvt sweep index` | build/sweep/grid.json, build/sweep/index.json |
| decision run | `upvt decide --netlist plain\|extracted` | build/decision/PAD.NETLIST.json and its library |
| open items | `upvt pending` | nothing; prints signoff/pending |

`predict` and `check` use build/model when it holds a model and the committed model
otherwise. Both refuse a model whose provenance key differs from the checkout's.

Every arc carries a `when` on DM and SLOW. A timing tool takes the worst arc whose
condition can hold, so set the pad's mode in STA, for example
`set_case_analysis 1 [get_pins pad/DM[2]]`, on DM[2:0] and SLOW, or a path through PAD
takes the pulled fall of dm=011. The case analysis selects the mode's delays only. OpenSTA
still reports PAD's slew as the largest over the arcs of every written mode, in its reports,
its max_transition checks and the arcs that PAD drives.

PAD tables are indexed by the external capacitance on PAD, which is what sign-off's decks
simulate. OpenSTA adds PAD's own capacitance (about 2.0 pF with the driver off, written in
the library) to the load of its driver, so a port load given to OpenSTA should be the
external load less that capacitance. No port load expresses an external load below PAD's
capacitance. With no port load OpenSTA reads the tables at that capacitance, so it
overstates delay and slew, most on the pulled edges. doc/method.rst has the details.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice | every simulation |
| OpenSTA (`sta`) and Yosys | reading the written Liberty, inside sign-off and, for OpenSTA, in a test |
| `signoff` | the project's sign-off, configured in signoff/gpiov2.toml, and `signoff extract`, which runs Magic on the kit layout for `upvt extract` |
| Magic | the extraction inside `signoff extract` |
| the sky130A kit in $PDK_ROOT | pad netlists, device models, the shipped pad Liberty and LEF |

Sign-off is `signoff run signoff/gpiov2.toml`, which holds every written mode legal.
CI runs `signoff run signoff/gpiov2.ci.toml`, which holds only the written CI modes legal and
reads the same libraries (doc/method.rst). Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands in signoff/pending with its reason.

## CI

`.ci/run` installs the package into a fresh virtual environment and runs the tests. It then
extracts and reduces the layout (`upvt extract`), proves the committed model (`upvt proof
--per-table 1 --modes ci`), runs `upvt check --modes ci` at the first held-out corner
on a fixed subset of each table with the kit median, reading the direct runs that the
committed held-out records hold and simulating any entry they lack, `predict` at the nominal and example
corners, one point of the option study and `signoff run signoff/gpiov2.ci.toml`. The proof,
the check take the modes that the pad description lists as `ci_modes`,
dm=110, dm=111 and dm=011 at SLOW=0, which between them run every kind of transient of the
modes that the committed model holds, and the sign-off takes those that the library
writes, dm=110 and dm=011 at SLOW=0. It ends by printing signoff/pending through `upvt pending`, which fails when a row records a
missed accuracy check. CI simulates by counts of points, not by time, and
doc/run_record.rst gives its time per step.
