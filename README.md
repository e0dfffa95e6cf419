# turtle-gmid

turtle-gmid sizes downconversion mixers on IHP SG13G2 with the 1.2 V devices. It sweeps the kit's PSP models into gm/ID tables, sizes the mixer core from a short spec file, and writes the core's netlist, its testbenches and its layout. The first block is the core of an IP2-calibrated double-balanced mixer, signed off with `signoff`.

## Setting up and running

On a fresh machine with the project's tools (ngspice 45, KLayout, Magic, Netgen and the kit under `PDK_ROOT`), from the repository root:

```
make
make check
```

`make` installs the package, which puts the `gmid` command on PATH, together with setuptools to build it and the Python packages that it imports (NumPy, SciPy, Matplotlib, pytest and its plugin pytest-xdist). It then builds the tables, sizes the core into build/generated/, draws the layout from the committed sizes and draws the gm/ID charts into build/plots/. `make check` runs the tests, in eight parallel pytest workers, and the sign-off of the core. This is the test command that CI runs.

## Tools the project needs

| Tool | Used for |
|---|---|
| ngspice 45 with the kit's OSDI models | tables, benches |
| KLayout with the kit's SG13_dev PCells | layout |
| Magic and Netgen | extraction and LVS, through `signoff` |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows at every corner |

Only a run whose last line reads SIGNOFF PASS is signed off. Items that are not met yet are listed in signoff/pending, which CI prints.

## Commands

Every `--out` names the folder that a command writes into, and `gmid COMMAND --help` lists each argument.

| Command | Does |
|---|---|
| `gmid tables` | sweeps both devices at the three corners into build/tables/ |
| `gmid size specs/mixer.toml` | writes build/generated/design/mixer.json with sizes, predicted figures and the spec's values, and prints each target beside the figure reached |
| `gmid netlist` | writes build/generated/cells/mixer_core.spice from that design file |
| `gmid bench` | writes the op, gain and twotone benches under build/generated/benches/mixer/, at the frequencies and levels of the design's spec |
| `gmid spec-format` | writes the spec format note under build/generated/doc/ |
| `gmid plot` | draws gm/ID against ID/W, fT, gm/gds and the noise factor for both devices at each corner from the wide tables, one PNG per table under build/plots/, which `make plots` runs |
| `gmid op-points` | runs the schematic under build/generated at each corner with the LO running and writes a table of each transistor's region, VDS less VDSAT and gm/ID, in each LO state for the switches, to build/op-points/operating_points.md |
| `python3 -m gmid.study iip3` | runs the twotone bench on the schematic at tt and ss_hot with each choice of the transconductor, the quad and the load replaced by study elements, and prints the gain, IIP3 and IM3 of each |
| `python3 -m gmid.study imd2` | runs the schematic at every corner without mismatch and with known threshold offsets on one switch, one PMOS source and one input device, and prints each simulated IIP2 beside the IMD2 model's (doc/imd2_theory.md) |
| `python3 -m gmid.study imd2-parts` | reads the IMD2 currents that the core draws and the sources deliver at each output, and the IMD2 of PG and the tail, with and without an offset |
| `make update` | regenerates all of the above, copies it over the committed design/, cells/, benches/ and doc/spec_format.md, and redraws build/gds/mixer_core.gds |
| `make views` | rewrites the netlist and layout from the committed sizes only |
| `python3 -m gmid.slices BENCH` | runs the twotone bench as four overlapping slices at once, joins them and prints the twotone figures, as the command bench of signoff/mixer.toml |
| `python3 -m gmid.budget accuracy` | runs the twotone proxy on the extracted core at every corner over the RF settings against a tight reference, and chooses the bench setting (`make accuracy-study`) |
| `python3 -m gmid.budget twotone` | runs the twotone at tt on the extracted core at its own setting against the reference, and sliced against unsliced with a known switch offset (`make twotone-study`) |
| `python3 -m gmid.budget model` | measures the cost of a simulated microsecond of the extracted core and its schematic and projects the whole mixer's CI time (`make cost-model`) |

The spec format, with every key, its unit, range and meaning, is in doc/spec_format.md.

## Designing a changed mixer

The committed views are the design that sign-off judges, and `make update` is the one way to replace them. To try a change, we edit specs/mixer.toml, then run from the repository root:

```
make update
git diff --stat design cells benches
signoff sim signoff/mixer.toml gain --schematic --corner ss_hot
```

`make update` prints each limit of the spec beside the predicted figure at each corner (gain, IIP3, core current and the transistor count), and each target of the spec beside the figure that the sizer reached, then redraws the layout in build/gds from the new sizes. Where a value cannot be met it stops, and the refusal names the spec key, the devices and the corner, the worst of the three for a limit. It prints the same tables, says which keys move each miss and which way, with the nearest values that whole fingers reach, and prints a spec that sizes where up to four rounds of its own first suggestions find one. The transconductor and its replica are drawn in whole fingers, so a branch current between two finger counts takes a new gm/ID, and often a new ibias and CMFB tail current with it, which the refusal names. `git diff` shows which views moved.

`signoff sim` runs one bench on the schematic at one corner and prints its figures and the row that they feed. `--corner` takes tt, ss_hot or ff_cold.

| Bench | Figures |
|---|---|
| op | `core_ma`, `vocm_err_mv`, `overshoot_pct`, `settle_ns` |
| gain | `cg_db`, `pin_dbm` |
| twotone | `iip3_dbm`, `cg2_db`, `im2_dbv`, `iip2_nominal_dbm`, `pin_dbm`, `floor_dbv`, `join_step_uv` |

The twotone bench is a command bench. `python3 -m gmid.slices` runs its 10 us window as four slices at once, each one ngspice process of one thread that starts 0.4 us before its part and overlaps the next part by 0.1 us, joins them and prints the figures. Each run measures its own numerical floor, `floor_dbv`. That is the highest of its output bins at three, four and five times the tone spacing, which only products of order six and more reach, plus what the steps at the joins can put into a bin. The largest step is printed as `join_step_uv`. An IM3 or IM2 counts as a figure only where it stands over that floor by its own margin, which the settings study of the budget note sets. Below it the post prints as `iip3_dbm` or `iip2_nominal_dbm` the intercept that a tone just at the margin would give, a bound that the true figure can only exceed, leaves out `im2_dbv`, and says so in a note, which signoff keeps in command.log in the run's folder. On the symmetric schematic the IM2 lies under the margin, so `iip2_nominal_dbm` is such a bound there. In our schematic run at tt (`signoff sim signoff/mixer.toml twotone --schematic --corner tt` on this version) the last join's step of 1.9 uV lifted the floor to -114.2 dBV, so the IIP3 printed as a bound too, at least +1.06 dBm. At the schematic's cost of about 80 s of CPU per simulated microsecond at the RF setting (the budget note), each slice takes about four minutes of one core. A schematic run is a design aid, not a sign-off. We keep the change by committing the spec and the views together, or drop it with `git checkout specs design cells benches doc/spec_format.md`.
