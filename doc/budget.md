# Simulation budget

## Design

The sign-off benches run on the RC-extracted mixer core with a 2 GHz LO, so the cost of a simulated microsecond of that netlist sets the CI time. Nearly all of it is spent in the PSP devices and in the wiring network that extraction adds around them. Every finger of the layout is a transistor of the extracted netlist, so the core is drawn lean: 18 transistors, one finger for every device but the PMOS sources, which have three. The design note of the mixer core gives the reasons for the finger widths and the branch current.

We measure the cost with `python3 -m gmid.budget`, which runs a bench at tt on any netlist of mixer_core, one thread per ngspice run, and reports the CPU time per simulated microsecond with the bench's figures. It has two commands.

| Command | Does |
|---|---|
| `python3 -m gmid.budget steps` | runs a bench (twotone by default) on the committed schematic at several largest time steps and at the tight reference, and names the largest step that holds the reference's figures |
| `python3 -m gmid.budget cost NETLIST...` | runs a bench (gain by default) on each netlist at each largest step |

Both add the options of signoff/mixer.toml (`klu`), as the sign-off runs do. The reference adds `reltol=1e-4` and a 5 ps largest step.

## Transient settings

The benches keep the pulse LO, whose breakpoints restart the step at the same phase of every half period. We chose the largest time step by the twotone bench at tt on the schematic, against the tight reference with the same LO. A step holds when its gain is within 0.05 dB of the reference, its IIP3 within 0.3 dB, and its differential IM2 at 100 kHz below -120 dBV.

`python3 -m gmid.budget steps` on the committed schematic gave the rows at 10, 20, 30 and 40 ps and the reference. Its five runs ran at once, one thread each, on this machine (8 cores), each over 11 us. The rows at 15 and 25 ps came afterwards from two more runs of the same deck with the same functions of gmid.budget, held to the first invocation's reference run. That one-off script is not kept.

| Largest step | reltol | Gain | IIP3 | IM2 at 100 kHz | CPU time | CPU per simulated us | Holds |
|---|---|---|---|---|---|---|---|
| 10 ps | 1e-3 | 12.932 dB | +0.155 dBm | -151.7 dBV | 663 s | 60.2 s | yes |
| 15 ps | 1e-3 | 12.930 dB | +0.161 dBm | -126.6 dBV | 658 s | 59.8 s | yes |
| 20 ps | 1e-3 | 12.912 dB | -0.033 dBm | -112.5 dBV | 559 s | 50.8 s | no, IM2 |
| 25 ps | 1e-3 | 12.900 dB | +0.100 dBm | -129.5 dBV | 512 s | 46.6 s | yes |
| 30 ps | 1e-3 | 12.871 dB | +0.121 dBm | -125.0 dBV | 501 s | 45.5 s | no, gain |
| 40 ps | 1e-3 | 12.818 dB | +0.090 dBm | -109.0 dBV | 490 s | 44.5 s | no, gain and IM2 |
| 5 ps (reference) | 1e-4 | 12.925 dB | +0.109 dBm | -128.0 dBV | 1,501 s | 136.5 s | |

The gain falls steadily with the step and crosses the 0.05 dB bound between 25 and 30 ps. The IM2 of the symmetric schematic is numerical noise and does not follow the step: it moves by 40 dB between neighbouring steps, and 20 ps fails where 25 ps holds. By the study's rule, 25 ps is the largest step that holds.

The twotone post held its output tones to that noise, -126.6 dBV at 15 ps, until the IIP2 study. It now holds each run to its own floor, the highest of its output bins at three, four and five times the tone spacing, and counts an IM3 or IM2 only 20 dB or more above it (the IIP2 note, Numerical floor).

The twotone and gain benches of one core differ in their input level, and they agree on the gain. At tt on the schematic the twotone gives 12.93 dB at -25 dBm per tone and the gain bench 13.01 dB at -40 dBm.

### The extracted core at 25 ps

The study runs at tt on the schematic, and the extracted core at the other corners did not bear it out. The sign-off run of the CI run on b86fdff used 25 ps, and the CI run on 1bc3ded, on the same layout, 10 ps (both in the CI time table below). At tt we also ran both steps on the extracted netlist with the functions of gmid.budget, in a one-off script that is not kept.

| Corner | Largest step | Gain | IIP3 | IM2 at 100 kHz | Nominal IIP2 | Run |
|---|---|---|---|---|---|---|
| tt | 10 ps | 12.064 dB | +0.985 dBm | -114.8 dBV | +66.9 dBm | one-off, and the same in CI on 1bc3ded |
| tt | 25 ps | 12.089 dB | +0.830 dBm | -108.8 dBV | +60.9 dBm | one-off, and the same in CI on b86fdff |
| ss_hot | 10 ps | 11.272 dB | -0.922 dBm | -131.0 dBV | left out, +67.9 dBm or more | CI on 1bc3ded |
| ss_hot | 25 ps | 11.243 dB | -1.201 dBm | -106.6 dBV | +57.9 dBm | CI on b86fdff |
| ff_cold | 10 ps | 12.104 dB | +7.114 dBm | -107.7 dBV | +59.8 dBm | CI on 1bc3ded |
| ff_cold | 25 ps | 12.056 dB | +9.284 dBm | -82.3 dBV | +34.4 dBm | CI on b86fdff |

At 25 ps the extracted core's IM2 rises by 6 dB at tt, 24 dB at ss_hot and 25 dB at ff_cold against 10 ps, and its IIP3 moves by 0.16 dB, 0.28 dB and 2.17 dB. The gains agree within 0.05 dB. A step that moves the figures of the signed-off netlist that far is no sign-off setting, so every bench keeps the 10 ps step (`tran_step` of the spec). The rule of the study needs a check on the extracted core at every corner, since a smooth schematic at tt is where the step matters least. The IM2, IIP3 and nominal IIP2 of this table and of the step table above were held only to the symmetric schematic's floor of that time, not to each run's own floor, so they are not figures under the present rule (the IIP2 note, Numerical floor).

## Cost of a simulated microsecond

We compared the extracted lean core with the extracted netlist of the first core, which had 64 transistors (one per 12 um finger), 505 resistors and 555 capacitors. The lean core's netlist, as the pex check writes it, has 18 transistors, 229 resistors and 435 capacitors. Both ran the gain bench at tt over 1.2 us, at 10 ps and at 25 ps, in one invocation of `python3 -m gmid.budget cost` with four runs at once on this machine (8 cores).

| Netlist | Transistors | Largest step | Gain | CPU time | CPU per simulated us |
|---|---|---|---|---|---|
| first core, extracted | 64 | 10 ps | 12.262 dB | 491 s | 408.8 s |
| first core, extracted | 64 | 25 ps | 12.282 dB | 352 s | 293.1 s |
| lean core, extracted | 18 | 10 ps | 12.129 dB | 173 s | 144.2 s |
| lean core, extracted | 18 | 25 ps | 12.158 dB | 108 s | 89.8 s |

At the 10 ps step that the benches keep, the lean core costs 2.83 times less than the first core. That misses the factor of 4 that we aimed for. Three changes were tried and measured.

- Fewer fingers, 64 transistors down to 18, which alone would give 3.6 times. The first lean layout gave 2.6 times in a 50 ns probe of both netlists with ngspice's `rusage all` (8.27 s against 21.5 s of analysis time).
- A simpler VDD network, which took the resistors from 319 to 229 and the probe's time to 5.6 s. Two more changes to the supply networks gained nothing (the layout note lists them).
- A larger step. 25 ps gives 4.55 times against the first core at 10 ps, and 20 ps gave 4.0 times in an earlier invocation, but the extracted core's figures do not hold at 25 ps (above).

The wiring network costs the lean core relatively more, because its 18 transistors leave the capacitors and the resistors a larger share of each Newton iteration. In the probe the schematic of the lean core took 3.43 s, so even a netlist with no wiring at all would be only 6.3 times cheaper than the first extracted core. Merging each net's nodes into one in a scratch copy of the first lean layout's netlist (a diagnosis only) left 4.0 s, so most of what remains is the extraction's coupling capacitance, which signoff spreads over up to four nodes of each net.

This machine's speed moves between invocations. An earlier invocation of the same command with the 10 ps and 20 ps steps gave 286.1 s and 104.5 s at 10 ps for the first and the lean core, 2.74 times apart, and 70.9 s for the lean core at 20 ps. We compare only runs of one invocation. Per transistor the lean core costs 8.0 s per simulated microsecond at 10 ps in the invocation above and 5.8 s in the quicker one.

## CI time

CI builds the tables and the views, draws and checks the layout, runs pytest, and then the sign-off rows and the planted faults on the extracted core. The rows simulate the op bench four times (1.1 us each), the gain bench three times (1.2 us) and the twotone bench three times (11 us), 41.0 us in all. The fault gm_l_doubled simulates one op run at ss_hot and 1.08 V, and quad_short stops at LVS. The tests add schematic runs of the gain bench, two schematic runs of the twotone bench at tt and ss_hot for the IIP3 prediction, eighteen runs of the twotone proxy of 1.5 us each for the IMD2 model at every corner, and short deck checks. The proxy runs take about 55 s of one core each, 17 minutes of CPU in all. A twotone run of the extracted core took 22 to 24 minutes of one core on the core of 1bc3ded and 17 to 19 minutes on the present core, in the two-core runs of the table below, so the twotone bench of signoff/mixer.toml sets its time-out to 60 minutes in place of the default 30. A loaded machine ran past 30 minutes while this step was designed.

| Run | Step | Cores | Wall time | pytest | Sign-off spec rows | Planted faults |
|---|---|---|---|---|---|---|
| `.ci/run` in a fresh clone of 736bf0d, all cores | 10 ps | 8 | 1,840 s (30.7 min) | 742 s | 960 s | 78 s |
| `.ci/run` in a fresh clone of dc77605, `taskset -c 0,1` | 10 ps | 2 | 3,685 s (61.4 min) | 1,274 s | 2,196 s | 77 s |
| `.ci/run` in a fresh clone of dc77605, `taskset -c 2-7` | 10 ps | 6 | 2,030 s (33.8 min) | 779 s | 1,066 s | 112 s |
| `.ci/run` in a fresh clone of 801f324, `taskset -c 0,1` | 10 ps | 2 | 3,432 s (57.2 min) | 812 s | 2,338 s | 119 s |
| `.ci/run` in a fresh clone of 801f324, `taskset -c 2-7` | 10 ps | 6 | 2,084 s (34.7 min) | 760 s | 1,117 s | 110 s |
| `.ci/run` in a fresh clone of 9a24afa, `taskset -c 2-7` | 10 ps | 6 | 1,960 s (32.7 min) | 743 s | 1,054 s | 94 s |
| `.ci/run` in a fresh clone of ed3ac71, all cores | 10 ps | 8 | 1,849 s (30.8 min) | 720 s | 978 s | 85 s |
| `.ci/run` in a fresh clone of 1bc3ded, `taskset -c 0,1` | 10 ps | 2 | 3,625 s (60.4 min) | 458 s | 2,796 s | 145 s |
| `.ci/run` in a fresh clone of 1bc3ded, `taskset -c 2-7` | 10 ps | 6 | 1,912 s (31.9 min) | 338 s | 1,309 s | 150 s |
| `.ci/run` in a fresh clone of b86fdff, all cores | 25 ps | 8 | 1,530 s (25.5 min) | 336 s | 1,014 s | 85 s |

The two runs of dc77605, which brings the IMD2 model's tests, the gm/ID charts and each run's own floor, ran at the same time, each held to its own cores, and printed the same figures. On six cores the proxy runs of the IMD2 tests cost pytest little against 801f324 (779 s against 760 s), but on two cores they add about 8 minutes (1,274 s against 812 s), and the two-core run ended 85 s past the hour. The hour is kept on this machine's eight cores, where 736bf0d, which changes only notes and one docstring against dc77605, took 30.7 minutes with the same figures. The sign-off rows printed the same figures as on 801f324, but for the IIP3 at tt and ff_cold and the nominal IIP2, which are now bounds under each run's own floor. The two runs of 801f324 ran at the same time, each held to its own cores, and printed the same figures. So did the two runs of 1bc3ded. A run on six cores bounds the time on all eight from above. On two cores 801f324 ends 2.8 minutes inside the hour, and 1bc3ded ended 25 s past it. Against 1bc3ded, pytest takes 6 to 7 minutes more for its two schematic twotone runs, and the sign-off rows take about 8 minutes less on two cores with the cheaper twotone runs of the present core. The twotone bench is 33 of the 41 simulated microseconds. b86fdff differs from 1bc3ded only in the step of the three benches. A first run of 1af0bca on six cores stopped after 1,238 s with one failing test, which 801f324 mends. 9a24afa changes only the description of two common-mode rows, and ed3ac71 documents and one comment. Their runs printed the same figures as those of 801f324. The extracted core has 18 transistors in every run of the table.

## The whole mixer

The mixer still lacks the tuner, the calib bench with its four mismatch samples, and the fault cal_sign_flip. We project its CI time from the cost per transistor measured above, 5.8 s to 8.0 s per transistor and simulated microsecond at 10 ps, for a whole mixer of 50 transistors (the core's 18 and about 32 in the tuner).

| Item | Simulated time | CPU at 5.8 s | CPU at 8.0 s |
|---|---|---|---|
| op, 4 runs | 4.4 us | 21 min | 29 min |
| gain, 3 runs | 3.6 us | 17 min | 24 min |
| twotone, 3 runs | 33 us | 160 min | 220 min |
| calib, 4 samples of 18 us | 72 us | 348 min | 480 min |
| gm_l_doubled, 1 op run | 1.1 us | 5 min | 7 min |
| all | 114.1 us | 9.2 h | 12.7 h |

On eight cores one calib sample alone runs 87 to 120 minutes, so CI would take about two hours. On two cores the simulations alone would take 4.6 to 6.3 hours. The hour holds for a whole mixer only if a calib sample ends within about 40 minutes, which at 10 ps allows 17 to 23 transistors in the whole mixer, the core included. The tuner and calibration steps therefore cannot add a 32-transistor tuner to the extracted core and keep the four calibrated samples in CI as planned.

