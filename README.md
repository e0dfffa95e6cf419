# turtle-gmid

turtle-gmid sizes downconversion mixers on IHP SG13G2 with the 1.2 V devices. It sweeps the kit's PSP models into gm/ID tables, sizes the mixer core from a short spec file, and writes the core's netlist, its testbenches and its layout. The first block is the core of an IP2-calibrated double-balanced mixer, signed off with `signoff`.

## Setting up and running

On a fresh machine with the project's tools (ngspice 45, KLayout, Magic, Netgen and the kit under `PDK_ROOT`), from the repository root:

```
make
make check
```

`make` installs the Python packages that the tool imports (NumPy, SciPy, pytest), builds the tables, sizes the core into build/generated/ and draws the layout from the committed sizes. `make check` runs the tests and the sign-off of the core. This is the test command that CI runs.

## Tools the project needs

| Tool | Used for |
|---|---|
| ngspice 45 with the kit's OSDI models | tables, benches |
| KLayout with the kit's SG13_dev PCells | layout |
| Magic and Netgen | extraction and LVS, through `signoff` |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows at every corner |

Only a run whose last line reads SIGNOFF PASS is signed off. Items that are not met yet are listed in signoff/pending, which CI prints.

## Commands

The tool runs from the repository root as `python3 -m gmid.cli COMMAND`.

| Command | Does |
|---|---|
| `gmid tables` | sweeps both devices at the three corners into build/tables/ |
| `gmid size specs/mixer.toml` | writes design/mixer.json with sizes and predicted figures |
| `gmid netlist` | writes cells/mixer_core.spice from design/mixer.json |
| `gmid bench` | writes the op and gain benches under benches/mixer/ |
| `make update` | copies freshly generated sizes, netlist and benches over the committed ones |
| `make views` | rewrites the netlist and layout from the committed sizes only |
