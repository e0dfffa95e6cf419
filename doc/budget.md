# Simulation budget

## Cost of a simulated microsecond

The sign-off benches run on the RC-extracted mixer core with a 2 GHz LO, so their cost sets the CI time. We measured it with `python3 -m gmid.budget`, which runs the gain bench at tt twice on one netlist, once at the benches' settings and once at a tight reference, one thread each, and compares the conversion gain of the two runs.

| Setting | Benches | Tight reference |
|---|---|---|
| Solver | KLU | Sparse 1.3 |
| reltol | 1e-3 | 1e-4 |
| vntol, abstol | ngspice defaults | 1e-7 V, 1e-13 A |
| Largest step | 10 ps | 2 ps |

Both runs below were made on this machine (8 cores) on 2026-12-20, on the extracted netlist of the core as it is committed, with 64 transistors after extraction (one per finger), 491 wiring resistors and 398 fF of wiring capacitance. The simulated time is 1.2 us.

| Run | Netlist | CPU time per simulated us | Conversion gain |
|---|---|---|---|
| `python3 -m gmid.budget` on a copy of build/signoff/mixer/netlists/mixer_core.spice, the netlist that the pex check wrote, benches' settings | extracted | 314 s | 12.262 dB |
| the same, tight reference | extracted | 2,707 s | 12.234 dB |
| `python3 -m gmid.budget cells/mixer_core.spice`, benches' settings | schematic | 68.5 s | 15.646 dB |
| the same, tight reference | schematic | 208.8 s | 15.639 dB |

The gains at the two settings differ by 0.027 dB on the extracted core and 0.007 dB on the schematic, far inside the 0.1 dB that would matter to the rows. The schematic pair was run on an earlier size set of the core, before the fingers were widened, and serves only as the second tolerance point.

## What set the cost

The first extracted layout had 274 transistors, one per finger of 2 um. A one-off run of the gain bench on it at tt, stopped after 0.37 us of simulated time in 10 minutes, puts its cost near 1,600 s per simulated microsecond. Neither that netlist nor the run is kept. Almost all of that time goes into evaluating the PSP devices, so the cost follows the finger count. We took three steps.

- Fingers of 12 um for the transconductor, the quad and the PMOS sources. The tables are swept at that finger width, since the kit's current per width depends on it.
- KLU, which halved the time of a step in one-off 20 ns and 60 ns runs of the gain bench on an intermediate extracted netlist (113 transistors), 1,340 s against 680 s per simulated microsecond. Those runs are not kept either.
- Shorter windows. The op bench ramps the supply in 0.3 us and ends at 1.1 us, and the gain bench measures 1 us after 0.2 us of settling.

## CI time

CI simulates seven bench runs on the extracted core for the rows (op at 1.2 V at each corner, op at 1.08 V at ss_hot, gain at each corner) and three more op runs for the planted fault gm_l_doubled, 11.1 us in all.

| Run | Cores | Wall time |
|---|---|---|
| `.ci/run` in a fresh clone on 2026-12-20, limited with `taskset -c 0,1` | 2 | 3,291 s (54.8 min) |

In that run the build and pytest took about 7 minutes, most of it the 72 table sweeps and the two schematic gain benches of the tests. Of sign-off, the rows took 1,677 s and the two planted faults 1,344 s. Each extracted bench run took 377 s to 494 s on its core. The budget study's tight run was busy on the other six cores at the same time, so the figure may be somewhat high. An earlier run of the same kind, on the size set before the CMFB mirror was resized, took 2,868 s.

The run fits the hour on two cores with about 5 minutes to spare, which is thin. The tuner, the twotone bench and the calib bench will add runs, so the next step must win time first, by fewer fingers in the PMOS sources, shorter windows or fewer corner runs, and measure again before it adds a bench.
