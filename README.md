# upvt

upvt writes Liberty for the sky130_fd_io pads at supply and temperature corners that the
kit does not ship. It runs a few ngspice simulations of the kit's pad netlist on a grid over
VCCD, VDDIO and temperature, fits a surrogate over that box, and writes pad Liberty for any
corner inside it. Every table comes from our own ngspice runs.

The first release covers sky130_fd_io__top_gpiov2 at the tt model corner, with the OUT to
PAD arcs of drive mode dm=110, slow=0, and the capacitance of PAD with the driver off.
What is not built yet is listed in signoff/pending.

## Set-up and use

On a fresh machine, these two commands do all the set-up. The first runs the main job on
the default pad (gpiov2, its default modes and PVT box) and writes Liberty at the
specification's example corner. The second runs the tests.

```
python3 -m venv .venv && .venv/bin/pip install '.[test]' && . .venv/bin/activate && upvt sample && upvt fit && upvt check && upvt predict --corner vccd=1.62,vddio=2.97,temp=-40 --out build/lib/
python3 -m venv .venv && .venv/bin/pip install '.[test]' && .venv/bin/python -m pytest -q
```

The four steps take the options of the specification:

| step | command | writes |
|---|---|---|
| sample | `upvt sample --pad PAD --modes dm=110,slow=0 --budget 12` | build/samples/PAD/points.json, build/cache/ |
| fit | `upvt fit --pad PAD --model cnd` | build/model/PAD.cnd.json |
| check | `upvt check --holdout 2 --report build/accuracy.md` | build/check/PAD.json, the report |
| predict | `upvt predict --corner vccd=1.62,vddio=2.97,temp=-40 --out build/lib/` | build/lib/PAD__CORNER.lib |

PAD tables are indexed by the external capacitance on PAD, which is what sign-off's decks
simulate. OpenSTA adds PAD's own capacitance (about 1.1 pF, written in the library) to the
load of its driver, so a port load given to OpenSTA should be the external load less that
capacitance. doc/method.rst has the details.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice | every simulation |
| OpenSTA (`sta`) and Yosys | reading the written Liberty, inside sign-off |
| `signoff` | the project's sign-off, configured in signoff/gpiov2.toml |
| the sky130A kit in $PDK_ROOT | pad netlists, device models, the shipped pad Liberty and LEF |

Sign-off is `signoff run signoff/gpiov2.toml`. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands in signoff/pending with its reason.

## CI

`.ci/run` installs the package into a fresh virtual environment, runs the tests, the CI
sample, `fit`, `check`, `predict` at the nominal and example corners, and sign-off, then
prints signoff/pending. It fails when a pending row records a missed accuracy figure.
