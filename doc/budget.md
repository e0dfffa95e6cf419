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

CI simulates seven bench runs on the extracted core for the rows (op at 1.2 V at each corner, op at 1.08 V at ss_hot, gain at each corner) and three more op runs for the planted fault gm_l_doubled, 11.1 us in all. The extracted core still has 64 transistors. The tests add seven schematic runs of the gain bench: the committed core at three corners, a design with 1200 ohm loads at two, the README's designer loop at one, and a 5 ns run that checks the settings that the deck prints.

| Run | Cores | Wall time | Build, tables, DRC, LVS and extraction | pytest | Sign-off rows | Planted faults |
|---|---|---|---|---|---|---|
| `.ci/run` in a fresh clone of 0f6ec6b on 2026-12-21, limited with `taskset -c 0,1` | 2 | 4,028 s (67.1 min) | about 190 s | 557 s | 1,894 s | 1,350 s |
| `.ci/run` in a fresh clone of 7e2cf92 on 2026-12-21, all cores | 8 | 1,510 s (25.2 min) | about 100 s | 419 s | 544 s | 450 s |
| `.ci/run` in a fresh clone of a338129 on 2026-12-21, all cores | 8 | 1,515 s (25.3 min) | about 110 s | 379 s | 550 s | 475 s |
| `.ci/run` in a fresh clone on 2026-12-20, limited with `taskset -c 0,1` | 2 | 3,291 s (54.8 min) | about 420 s with pytest | | 1,677 s | 1,344 s |

The run on a338129 lacks one sizer test and one sentence of the design note that 0f6ec6b adds. 7e2cf92 adds to that only the unrounded spec in the design file, and the commit that records these runs changes notes alone. Nothing else ran on the machine during the two runs of 2026-12-21. The earlier 2-core run shared the machine with the budget study's tight run.

On the 8 cores of the machine that CI runs on, the run ends in about 25 minutes. Held to two cores it now takes 67 minutes, over the hour. There the build and the tests took about 12.5 minutes against about 7 before, since the tables sweep seven VSB values instead of five and the tests add the runs above. The sign-off rows, whose simulations are the same as before, ran 217 s longer than in the earlier run. A move to a two-core machine needs the lean core of the next step first, and the tuner, the twotone bench and the calib bench must be counted against the 8-core hour before they are added.
