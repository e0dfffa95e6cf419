# Simulation budget

## Design

The sign-off benches run on the RC-extracted mixer core with a 2 GHz LO, so the cost of a simulated microsecond of that netlist sets the CI time. Nearly all of it is spent in the PSP devices and in the wiring network that extraction adds around them. Every finger of the layout is a transistor of the extracted netlist, so the core is drawn lean: 19 transistors, one finger for every device but the PMOS sources, which have three. The design note of the mixer core gives the reasons for the finger widths and the branch current.

Two transient settings serve the benches. The twotone bench reads an IM2 and an IM3, so it runs at the RF setting that the accuracy study below chose on the extracted core, a largest step of 15 ps and reltol 1e-5 (`rf_step` and `rf_reltol` of the spec). It runs its 10 us window as four slices at once. The op and gain benches keep the cheaper setting of 10 ps and ngspice's own reltol of 1e-3 (`tran_step`), which the study shows leaves their figures unchanged. The calib bench of a later step takes the RF setting and the same slices.

We measure accuracy and cost with `python3 -m gmid.budget`. Every command runs one thread per ngspice run, adds the options of signoff/mixer.toml (`klu`) as the sign-off runs do, and counts the Newton iterations of each transient. With `--reuse` a command keeps the runs of an earlier invocation whose decks are unchanged.

| Command | Does |
|---|---|
| `python3 -m gmid.budget accuracy --netlist NETLIST` | runs the twotone proxy at every corner over the grid of RF settings against the tight reference, checks the reference against a tighter run, and chooses the setting and the per-run margins (`make accuracy-study`) |
| `python3 -m gmid.budget twotone --netlist NETLIST` | runs the 100 kHz twotone at tt at the bench's setting against the reference, and sliced against unsliced with a known switch offset (`make twotone-study`) |
| `python3 -m gmid.budget op --netlist NETLIST` | runs the op bench at every corner of its rows at the cheap setting and at the reference |
| `python3 -m gmid.budget model --extracted NETLIST` | measures the cost of the extracted core and its schematic at both settings in one invocation, and projects the CI time (`make cost-model`) |
| `python3 -m gmid.budget steps` | the step study of the previous step on the schematic, kept for its table below |
| `python3 -m gmid.budget cost NETLIST...` | runs a bench (gain by default) on each netlist at each largest step |

The make targets extract the committed layout with `signoff extract signoff/mixer.toml mixer_core --out build/extracted` first. Every figure of this note from these commands but the cost model comes from the runs of the step that chose the RF setting, on the extracted core of that step's layout, 18 transistors, 280 resistors and 630 capacitors. The core has since gained the reference diode MR and lost RR1. Only the cost model ran again on it (Cost of a simulated microsecond), and the other commands were not run again.

## Accuracy of the RF setting

### Proxy and reference

The study runs a short proxy of the twotone bench, the same deck with its tones at LO + 10 MHz and LO + 11 MHz at -25 dBm each, over 1.5 us with a window from 0.5 us to 1.5 us. Its IM2 lies at 1 MHz, its IM3 at 9 and 12 MHz, and the bins at 3, 4 and 5 MHz are reached only by products of order six, eight and ten. It costs about a seventh of the twotone bench. Each setting is held to the reference of its own corner, a trapezoidal run at a largest step of 2.5 ps and reltol 1e-4. Levels in this note are peak values, as the posts print them.

The reference itself was checked against a tighter run, 1.25 ps and reltol 1e-5, at tt and at ff_cold.

| Corner | Gain | IIP3 | IM2 error | IM3 error | Iterations, reference and tighter |
|---|---|---|---|---|---|
| tt | +0.004 dB | +0.03 dB | -140.3 dBV | -134.3 dBV | 1,888,942 and 3,660,994 |
| ff_cold | +0.006 dB | +0.10 dB | -141.3 dBV | -123.1 dBV | 1,906,310 and 3,740,945 |

The reference therefore holds the IIP3 to 0.1 dB and its IM2 error lies 31 dB under the IM2 rule below. At tt our runs reproduce the review's second proxy at every setting that both ran, with the same Newton iterations, IIP3, IM2 and high-order bins, and a gain 0.010 dB lower, which we take to be a different average of the two tones' gains.

### Rules

A setting holds when, at every corner, its gain lies within 0.05 dB of the reference, its IIP3 within 0.3 dB, and its IM2 error, the magnitude of the difference of its IM2 phasor from the reference's, at least 20 dB under the IM2 of an IIP2 of +50 dBm at -20 dBm tones, the calib bench's level. With the proxy's gain of about 11 dB that IM2 is -89 dBV, so the error must stay under about -109 dBV. The proxy runs at the twotone bench's -25 dBm. At tt we also ran the chosen setting and the reference at -20 dBm. The IM2 error was then -147.3 dBV against the limit of -109.0 dBV, the gain error -0.015 dB and the IIP3 error +0.13 dB.

### Results

`python3 -m gmid.budget accuracy --netlist build/extracted/mixer_core.spice --reuse --confirm 15,1e-5` printed the tables below. It reused runs of this step on the same decks. An earlier invocation of the same command ran the references, the tighter runs and the first nine settings, which are the grid of six that the plan names and three tighter ones, added after none of the six held the IIP3 at ff_cold. A one-off script with the same functions and decks, which is not kept, then ran the last two settings beside the best of those. The printing invocation itself ran the level check of the chosen setting. Each setting names its largest step and its reltol, and errors are against the reference of the same corner. The last two columns give how far each product's error stands over the run's own high-order bins.

At tt:

| Setting | Gain error | IIP3 error | IM2 error | IM3 error | IM2 error over bins | IM3 error over bins | Iterations | Holds |
|---|---|---|---|---|---|---|---|---|
| 10 ps, 1e-3 | +0.002 dB | -1.76 dB | -110.9 dBV | -99.3 dBV | -7.1 dB | +4.5 dB | 540,736 | no |
| 20 ps, 1e-3 | +0.013 dB | +3.72 dB | -99.4 dBV | -95.0 dBV | +23.7 dB | +28.1 dB | 361,957 | no |
| 10 ps, 3e-4 | -0.016 dB | -1.66 dB | -118.8 dBV | -101.3 dBV | -7.3 dB | +10.2 dB | 646,501 | no |
| 20 ps, 3e-4 | -0.030 dB | +1.12 dB | -102.3 dBV | -105.7 dBV | +1.9 dB | -1.4 dB | 534,758 | no |
| 10 ps, 1e-4 | +0.009 dB | -0.10 dB | -114.4 dBV | -119.7 dBV | +6.6 dB | +1.4 dB | 815,982 | yes |
| 20 ps, 1e-4 | -0.023 dB | -0.02 dB | -110.4 dBV | -113.6 dBV | +10.3 dB | +7.1 dB | 667,390 | yes |
| 20 ps, 1e-5 | -0.028 dB | +0.09 dB | -126.5 dBV | -121.4 dBV | +0.6 dB | +5.7 dB | 1,181,082 | yes |
| 10 ps, 1e-5 | -0.003 dB | +0.53 dB | -136.3 dBV | -113.3 dBV | -1.3 dB | +21.7 dB | 1,318,523 | no |
| 5 ps, 1e-4 | +0.019 dB | -0.56 dB | -98.9 dBV | -111.2 dBV | +10.3 dB | -2.0 dB | 1,120,379 | no |
| 20 ps, 3e-6 | -0.025 dB | -1.18 dB | -133.5 dBV | -103.8 dBV | +0.1 dB | +29.8 dB | 1,556,823 | no |
| 15 ps, 1e-5 | -0.014 dB | +0.43 dB | -135.8 dBV | -115.0 dBV | -5.5 dB | +15.3 dB | 1,218,881 | no |

At ss_hot:

| Setting | Gain error | IIP3 error | IM2 error | IM3 error | IM2 error over bins | IM3 error over bins | Iterations | Holds |
|---|---|---|---|---|---|---|---|---|
| 10 ps, 1e-3 | +0.002 dB | -0.11 dB | -113.6 dBV | -108.7 dBV | +6.6 dB | +11.6 dB | 516,495 | yes |
| 20 ps, 1e-3 | +0.021 dB | -0.52 dB | -120.9 dBV | -96.6 dBV | +24.2 dB | +48.6 dB | 340,713 | no |
| 10 ps, 3e-4 | -0.026 dB | +0.09 dB | -122.7 dBV | -111.8 dBV | +8.2 dB | +19.1 dB | 565,667 | yes |
| 20 ps, 3e-4 | -0.035 dB | +0.13 dB | -108.5 dBV | -105.0 dBV | +5.9 dB | +9.4 dB | 513,397 | no |
| 10 ps, 1e-4 | +0.002 dB | -0.07 dB | -118.4 dBV | -114.1 dBV | -0.5 dB | +3.7 dB | 784,007 | yes |
| 20 ps, 1e-4 | -0.026 dB | -0.02 dB | -127.9 dBV | -122.4 dBV | -11.7 dB | -6.2 dB | 663,773 | yes |
| 20 ps, 1e-5 | -0.027 dB | +0.04 dB | -134.7 dBV | -115.3 dBV | -1.8 dB | +17.6 dB | 1,103,797 | yes |
| 10 ps, 1e-5 | -0.004 dB | -0.01 dB | -145.1 dBV | -131.5 dBV | -3.7 dB | +9.9 dB | 1,235,802 | yes |
| 5 ps, 1e-4 | +0.008 dB | +0.02 dB | -120.8 dBV | -127.2 dBV | +3.6 dB | -2.8 dB | 1,077,576 | yes |
| 20 ps, 3e-6 | -0.025 dB | +0.06 dB | -155.1 dBV | -114.5 dBV | -22.1 dB | +18.5 dB | 1,469,732 | yes |
| 15 ps, 1e-5 | -0.014 dB | +0.01 dB | -135.0 dBV | -130.2 dBV | +7.5 dB | +12.3 dB | 1,145,837 | yes |

At ff_cold:

| Setting | Gain error | IIP3 error | IM2 error | IM3 error | IM2 error over bins | IM3 error over bins | Iterations | Holds |
|---|---|---|---|---|---|---|---|---|
| 10 ps, 1e-3 | -0.022 dB | +1.15 dB | -101.9 dBV | -103.1 dBV | -2.4 dB | -3.7 dB | 553,003 | no |
| 20 ps, 1e-3 | -0.062 dB | +4.46 dB | -84.0 dBV | -94.1 dBV | +10.5 dB | +0.5 dB | 410,203 | no |
| 10 ps, 3e-4 | +0.007 dB | -1.66 dB | -106.2 dBV | -96.2 dBV | +4.3 dB | +14.3 dB | 701,205 | no |
| 20 ps, 3e-4 | -0.033 dB | +1.99 dB | -106.2 dBV | -97.3 dBV | +4.2 dB | +13.0 dB | 539,552 | no |
| 10 ps, 1e-4 | +0.006 dB | +1.17 dB | -123.7 dBV | -101.7 dBV | -10.2 dB | +11.8 dB | 853,447 | no |
| 20 ps, 1e-4 | -0.022 dB | +0.57 dB | -109.7 dBV | -106.7 dBV | +7.8 dB | +10.8 dB | 713,072 | no |
| 20 ps, 1e-5 | -0.027 dB | +0.56 dB | -156.3 dBV | -108.2 dBV | -32.1 dB | +16.0 dB | 1,228,818 | no |
| 10 ps, 1e-5 | -0.002 dB | +0.32 dB | -123.9 dBV | -113.1 dBV | +6.6 dB | +17.4 dB | 1,367,448 | no |
| 5 ps, 1e-4 | +0.021 dB | -0.29 dB | -110.0 dBV | -110.9 dBV | -6.5 dB | -7.3 dB | 1,145,904 | yes |
| 20 ps, 3e-6 | -0.022 dB | -0.60 dB | -129.8 dBV | -98.5 dBV | +0.5 dB | +31.8 dB | 1,666,108 | no |
| 15 ps, 1e-5 | -0.013 dB | +0.40 dB | -132.3 dBV | -111.0 dBV | -2.0 dB | +19.3 dB | 1,269,763 | no |

The reference runs read 11.002, 10.581 and 11.451 dB of gain, +10.33, +2.34 and +8.52 dBm of IIP3 and an IM2 of -122.1, -116.8 and -138.0 dBV at tt, ss_hot and ff_cold.

The errors do not fall steadily as the setting tightens. At ff_cold the IIP3 error ranges from -1.66 dB to +4.46 dB over the settings, and 5 ps at reltol 1e-4 is worse than 10 ps at tt, as the review found. The IIP3 is the rule that fails. At ff_cold only 5 ps at reltol 1e-4 holds it, and that setting misses the IM2 rule and the IIP3 rule at tt.

### Choice

No setting of the three attempts holds the rules at every corner. The study then takes, of the settings that hold the gain and the IM2 rule at every corner, the one whose largest IIP3 error is least. That is 15 ps at reltol 1e-5. It reads the IIP3 0.43 dB high at tt and 0.40 dB high at ff_cold, 0.13 and 0.10 dB past the rule, and holds every rule at ss_hot. Its IM2 error stays 23 dB or more under the IM2 rule's limit at every corner. It costs 3,634,481 iterations over the three corners, 2.26 times as many as today's 10 ps at reltol 1e-3. This miss of the IIP3 rule stays open. An IIP3 read up to 0.43 dB high moves none of the iip3 rows past their limit, since the lowest of them, at ss_hot, stood 2.31 dB above 0 dBm in the CI run of 2db8912, where this setting's error was 0.01 dB.

### Margins of each run

The post of every twotone run holds each product to its own margin over the run's floor, the largest excess of that product's error over the high-order bins at any corner at the chosen setting plus 20 dB. At 15 ps and reltol 1e-5 that is 7.5 dB for the IM2 (ss_hot) and 19.3 dB for the IM3 (ff_cold), so the margins are 27.5 dB and 39.3 dB (`TWOTONE_MARGINS_DB` of gmid/measure.py).

### Op and gain benches at the cheap setting

The gain of the proxy at 10 ps and reltol 1e-3 lies within 0.022 dB of the reference at every corner, so the gain bench keeps that setting. `python3 -m gmid.budget op --netlist build/extracted/mixer_core.spice` ran the op bench at each corner of the op rows at that setting and at the reference.

| Corner | VDD | Core current | Output common mode error | Overshoot | Settling |
|---|---|---|---|---|---|
| tt | 1.2 V | 1.281 mA (+0.001) | -14.125 mV (-0.012) | 0.505 % (-0.004) | 15.203 ns (+0.023) |
| ss_hot | 1.2 V | 1.250 mA (+0.001) | -17.021 mV (-0.014) | 0.078 % (+0.002) | 22.781 ns (-0.047) |
| ff_cold | 1.2 V | 1.309 mA (+0.001) | -11.378 mV (-0.009) | 4.301 % (-0.011) | 16.570 ns (+0.008) |
| ss_hot | 1.08 V | 1.191 mA (+0.001) | -20.319 mV (-0.049) | 0.045 % (+0.004) | 24.141 ns (+0.000) |

Each figure is the cheap setting's, with its difference from the reference in brackets. No figure moves by more than 0.05 mV, 0.001 mA, 0.011 % or 0.05 ns, far inside every limit's margin, so the op bench keeps the cheap setting too.

## Sliced windows

The twotone bench is a command bench of signoff/mixer.toml, `python3 -m gmid.slices benches/mixer/twotone.sp`, which runs the 10 us window as four slices at once, each one ngspice process of one thread, and joins them. Slice k covers its 2.5 us part of the window and starts 0.4 us early, so that the common-mode loop and the bias network settle, and each slice but the last runs 0.1 us into the next part. Every start falls on a whole number of LO periods, so the pulse LO is the same in every slice, and the deck's `torigin` gives the tones their phase at the start. Each slice includes the header and the netlist that signoff passes to the command.

| Slice | Simulated from | Part of the window | Runs to |
|---|---|---|---|
| 0 | 0.6 us | 1.0 to 3.5 us | 3.6 us |
| 1 | 3.1 us | 3.5 to 6.0 us | 6.1 us |
| 2 | 5.6 us | 6.0 to 8.5 us | 8.6 us |
| 3 | 8.1 us | 8.5 to 11.0 us | 11.0 us |

At each join the command takes the step of the output as the mean of the earlier slice over the overlap less the mean of the later one. The joined waves keep each slice's own part. The post adds to the run's floor the peak that the steps can put into a bin of the window. A step d at a fraction x of the window puts a peak of 2 d sin(pi x) / pi into the first bin and less into any other, so the post adds that sum over the joins, and prints the largest step as `join_step_uv`. For one step at the middle join that is 0.64 d, twice the 0.32 d of the plan's Build and CI section, which counts the two-sided coefficient where our levels are peaks.

A slice runs 3.0 us in place of the 11 us of the unsliced bench, and all four together 11.9 us, so slicing shortens a twotone run by a factor of about 3.7 and costs 8 % more CPU.

### The twotone at tt

`python3 -m gmid.budget twotone --netlist build/extracted/mixer_core.spice --reuse` printed the table below from runs of this step on the extracted core at tt. They are the 100 kHz twotone unsliced at the bench's setting and at the reference, and the same with a threshold offset of 10 mV on the one finger of the switch M3, unsliced and in four slices. The unsliced runs and the slices were started by three one-off scripts with the functions and decks of that command, which are not kept, since the reference had to start before the setting was chosen, and the printing invocation reused them. The runs read the offset back from every finger that they altered.

| Run | Gain | IIP3 | IM2 | Floor | Nominal IIP2 | Largest step at a join | Iterations |
|---|---|---|---|---|---|---|---|
| reference, 2.5 ps, reltol 1e-4 | 11.109 dB | +10.45 dBm | -119.2 dBV | -155.6 dBV | +70.3 dBm | | 13,899,051 |
| bench setting, 15 ps, reltol 1e-5 | 11.096 dB | +10.90 dBm | -117.1 dBV | -136.8 dBV | at least +60.4 dBm | | 8,947,208 |
| M3 offset, unsliced | 11.131 dB | +10.96 dBm, under its margin | -90.9 dBV | -133.8 dBV | +42.0 dBm | | 8,948,076 |
| M3 offset, four slices | 11.131 dB | +10.96 dBm, under its margin | -90.9 dBV | -123.2 dBV | +42.0 dBm | 0.82 uV | 9,679,952 |

The bench's setting holds the gain within 0.014 dB of the reference and reads the IIP3 0.45 dB high, as the proxy did at tt (0.43 dB). Its IM2 stands 19.7 dB over its floor, under the IM2 margin, so the post prints the nominal IIP2 as a bound. The reference resolves it at +70.3 dBm, 36.4 dB over its own floor.

In both offset runs the larger IM3 lies under the IM3 margin over the run's floor, so the post would print their IIP3 as a bound. The table gives the runs' own levels, which the study compares. The sliced run equals the unsliced one within 0.001 dB of gain, 0.01 dB of IIP3 and 0.02 dB of IM2, against the 0.1 dB, 0.3 dB and 1 dB that the plan asks, with an IM2 that stands 32.3 dB over the sliced run's floor. The steps at the three joins were 0.14, -0.06 and 0.82 uV. They raise that floor by 10.6 dB over the unsliced run's, since at this setting the high-order bins lie lower than what the joins can put into a bin. The slices took 8.2 % more iterations than the unsliced run, as their 11.9 us against 11 us predict.

## Step study on the schematic

This study of an earlier step set the benches' step before the accuracy study above replaced it. The benches keep the pulse LO, whose breakpoints restart the step at the same phase of every half period. We chose the largest time step by the twotone bench at tt on the schematic, against the tight reference with the same LO. A step holds when its gain is within 0.05 dB of the reference, its IIP3 within 0.3 dB, and its differential IM2 at 100 kHz below -120 dBV.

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

### At the chosen settings

`python3 -m gmid.budget model --extracted NETLIST --rf 15,1e-5 --fixed-minutes 12`, with NETLIST the extracted core of the CI run of 07a1ede (19 transistors, 288 resistors and 522 capacitors), ran that core and its schematic at both settings at tt in one invocation, four runs at once on this machine's otherwise idle 8 cores. The RF setting ran the twotone proxy over 1.5 us, the cheap setting the gain bench over 1.2 us.

| Netlist | Bench | Setting | Iterations | CPU time | CPU per simulated us | CPU per iteration |
|---|---|---|---|---|---|---|
| extracted | proxy | 15 ps, reltol 1e-5 | 1,218,524 | 490 s | 326.5 s | 402 us |
| extracted | gain | 10 ps, reltol 1e-3 | 417,202 | 174 s | 144.8 s | 417 us |
| schematic | proxy | 15 ps, reltol 1e-5 | 1,308,293 | 209 s | 139.4 s | 160 us |
| schematic | gain | 10 ps, reltol 1e-3 | 384,568 | 63 s | 52.5 s | 164 us |

The wiring takes 57 % of the extracted core's time at the RF setting and 64 % at the cheap one. The two netlists need the same number of iterations within 9 %, and an iteration of the extracted core costs 2.5 times one of its schematic. The RF setting costs 2.25 times the cheap one per simulated microsecond on the extracted core. Per transistor with its wiring the extracted core costs 17.2 s per simulated microsecond at the RF setting and 7.6 s at the cheap one.

The same command on the 18-transistor core of the step that chose the RF setting, beside three or four other ngspice runs, needed the same iterations within 1 % and took 243 us per iteration of the extracted proxy and 91 us of the schematic's. The schematic has gained only MR since then, yet its iteration costs 1.75 times as much. We therefore take most of that rise for this machine's speed between invocations (see Earlier comparisons), and compare only runs of one invocation.

### Earlier comparisons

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

CI builds the tables and the views, draws and checks the layout, runs pytest in eight xdist workers, and then the sign-off rows and the planted faults on the extracted core. The rows simulate the op bench four times (1.1 us each) and the gain bench four times (1.2 us) at the cheap setting, and the twotone bench four times in four slices of 3.0 us (2.9 us for the last) at the RF setting, 56.8 us in all. The fourth gain and twotone runs hold the crossings of supply and temperature. The fault gm_l_doubled simulates the gain bench at the three corners, and quad_short stops at LVS. The tests compare the predictions with short runs only. These are gain bench runs and the twotone proxy of 1.5 us at tt and ss_hot on the schematic, eighteen proxy runs for the IMD2 model at every corner, and short deck checks. Each xdist worker runs one ngspice run at a time on eight cores, and tests that read the same runs share a worker. The twotone bench of signoff/mixer.toml keeps a time-out of 60 minutes in place of the default 30, for a loaded machine.

| Run | Step | Cores | Wall time | pytest | Sign-off spec rows | Planted faults |
|---|---|---|---|---|---|---|
| `.ci/run` in a fresh clone of 4cbd899, all cores | 15 ps, reltol 1e-5, sliced | 8 | 1,295 s (21.6 min) | 225 s | 945 s | 76 s |
| `.ci/run` in a fresh clone of 992a73e, all cores | 15 ps, reltol 1e-5, sliced | 8 | 1,411 s (23.5 min) | 244 s | 1,019 s | 95 s |
| `.ci/run` in a fresh clone of a574636, all cores | 15 ps, reltol 1e-5, sliced | 8 | 2,335 s (38.9 min) | 410 s | 1,697 s | 136 s |
| `.ci/run` in a fresh clone of 07a1ede, all cores | 15 ps, reltol 1e-5, sliced | 8 | 3,215 s (53.6 min) | 592 s | 2,352 s | 155 s |
| `.ci/run` in a fresh clone of fc147e3, all cores | 15 ps, reltol 1e-5, sliced | 8 | 3,259 s (54.3 min) | 550 s | 2,442 s | 150 s |
| `.ci/run` in a fresh clone of bd9b2d2, all cores | 15 ps, reltol 1e-5, sliced | 8 | 987 s (16.4 min) | 172 s | 722 s | 56 s |
| `.ci/run` in a fresh clone of cbfc756, `taskset -c 2-7` | 15 ps, reltol 1e-5, sliced | 6 | 1,265 s (21.1 min) | 237 s | 913 s | 64 s |
| `.ci/run` in a fresh clone of ee1713c, `taskset -c 0,1` | 15 ps, reltol 1e-5, sliced | 2 | 3,416 s (56.9 min) | 636 s | 2,665 s | 51 s |
| `.ci/run` in a fresh clone of ee1713c, all cores | 15 ps, reltol 1e-5, sliced | 8 | 965 s (16.1 min) | 192 s | 673 s | 58 s |
| `.ci/run` in a fresh clone of bc5b91f, all cores | 15 ps, reltol 1e-5, sliced | 8 | 784 s (13.1 min) | 125 s | 575 s | 54 s |
| `.ci/run` in a fresh clone of 98a8bea, `taskset -c 2-7` | 15 ps, reltol 1e-5, sliced | 6 | 1,246 s (20.8 min) | 230 s | 903 s | 54 s |
| `.ci/run` in a fresh clone of 2db8912, `taskset -c 0,1` | 15 ps, reltol 1e-5, sliced | 2 | 3,894 s (64.9 min) | 530 s | 3,216 s | 59 s |
| `.ci/run` in a fresh clone of 2255597, `taskset -c 2-7` | 15 ps, reltol 1e-5, sliced | 6 | 1,503 s (25.1 min) | 283 s | 1,096 s | 67 s |
| `.ci/run` in a fresh clone of 2db8912, `taskset -c 2-7` | 15 ps, reltol 1e-5, sliced | 6 | 1,327 s (22.1 min) | 244 s | 946 s | 84 s |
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

4cbd899 changes a test's environment, its docstring and a comment against 992a73e. Its run on all eight cores, on the same extracted core of 19 transistors, printed the same figures and ended green in 1,295 s (21.6 minutes). 992a73e changes the sizer's surface fit and its tail search against a574636, with four tests and notes, and the design file that it builds equals the committed one. Its run on all eight cores, on the same extracted core of 19 transistors, printed the same figures and ended green in 1,411 s (23.5 minutes). It ran the same simulations as that of a574636 in 15.4 minutes less, which we take for this machine's speed between runs. The run of f664168 before it, which changes only notes, failed the rebuilt check after 1,527 s (row SZ-8 of the design review). a574636 changes the cost model's items and notes against 07a1ede, and a test's comment. Its run on all eight cores, on the same extracted core of 19 transistors, printed the same figures and ended green in 2,335 s (38.9 minutes). Its simulations are those of 07a1ede, so we take the 14.7 minutes between the two runs for this machine's speed between runs. 07a1ede changes only the core note's port table and a row of the design review against f6818ec. Its run on all eight cores, on the same extracted core of 19 transistors, printed the same figures as that of fc147e3 and ended green in 3,215 s (53.6 minutes), 6.4 minutes inside the hour. fc147e3 brings the reference diode MR, the rows of the two crossings of supply and temperature, and the gain row for the fault gm_l_doubled. Its sign-off rows run a fourth gain run and a fourth twotone of four slices, sixteen slices at once on eight cores. A `signoff run signoff/mixer.toml` of its working tree, beside one-off schematic runs for part of the time, took 2,095 s for the spec rows and 144 s for the faults. In the run of `.ci/run` in a fresh clone of fc147e3 on all eight cores, pytest took 550 s against 172 s for bd9b2d2, since the tests now run the twotone proxy at ff_cold as well, and we did not time the tests one by one. That run, on the extracted core of 19 transistors, ended green in 3,259 s (54.3 minutes), inside the hour, with 2,442 s for the spec rows and 150 s for the faults, and SIGNOFF OPEN with only iip2_cal open. We did not run it held to two cores, where it would take well over the hour. ee1713c brings the sizer's refusals, its transistor budget and its bracketed tail search. Its tests add the refusals through the command line, each of which searches for a spec that sizes, two more op-point runs of the schematic and a second loop of the README. Its run on all eight cores printed the same figures as those of 2db8912 and took 67 s more in pytest than that of bc5b91f. We did not time the new tests one by one. Held to two cores it ended in 56.9 minutes, inside the hour, with the same figures, and its sign-off rows took 2,665 s against 3,216 s for 2db8912 on the same cores. Their simulations are the same, so we take that gap for this machine's speed between runs, as in the cost section. cbfc756 changes the budget advice and this note against ee1713c, and its run on six cores, while the two-core run of ee1713c simulated on the other two, printed the same figures. bd9b2d2 adds two refusals of the sizer with their tests and three notes against cbfc756, and its run on all eight cores printed the same figures in 16.4 minutes. The two runs of 2db8912, which brings the RF setting, the sliced twotone and the short test suite, ran at the same time, each held to its own cores. The step column gives the twotone bench's setting from this run on, and the op and gain benches stay at 10 ps. On six cores pytest took 244 s, within the five minutes that the plan sets for eight, and CI ended in 22.1 minutes. The sliced twotone runs its twelve slices at once, so the sign-off rows took 946 s on six cores against 1,066 s for the unsliced runs of dc77605 at the cheaper setting. The figures of that run are in the design note, Results. Held to two cores, 2db8912 took 64.9 minutes, 4.9 minutes past the hour, with the same figures. The twelve slices then share two cores, so the sign-off rows took 3,216 s, and pytest took 530 s in its eight workers. The plan already keeps the hour on this machine's eight cores and asks for a new budget before a move to two. 2255597 changes a default of the accuracy study and the notes against 2db8912, and 98a8bea the wording of three comments and the notes. Their runs on six cores printed the same figures, and so did the run of bc5b91f, which changes only this note against 98a8bea, on all eight cores of an otherwise idle machine in 13.1 minutes. The run of 2255597 started while the two-core run of 2db8912 was still simulating, and that of 98a8bea while it ran its last slices. Outside the sign-off simulations the six-core run of 2db8912 took 5.0 minutes.

The two runs of dc77605, which brings the IMD2 model's tests, the gm/ID charts and each run's own floor, ran at the same time, each held to its own cores, and printed the same figures. On six cores the proxy runs of the IMD2 tests cost pytest little against 801f324 (779 s against 760 s), but on two cores they add about 8 minutes (1,274 s against 812 s), and the two-core run ended 85 s past the hour. The hour is kept on this machine's eight cores, where 736bf0d, which changes only notes and one docstring against dc77605, took 30.7 minutes with the same figures. The sign-off rows printed the same figures as on 801f324, but for the IIP3 at tt and ff_cold and the nominal IIP2, which are now bounds under each run's own floor. The two runs of 801f324 ran at the same time, each held to its own cores, and printed the same figures. So did the two runs of 1bc3ded. A run on six cores bounds the time on all eight from above. On two cores 801f324 ends 2.8 minutes inside the hour, and 1bc3ded ended 25 s past it. Against 1bc3ded, pytest takes 6 to 7 minutes more for its two schematic twotone runs, and the sign-off rows take about 8 minutes less on two cores with the cheaper twotone runs of the present core. The twotone bench is 33 of the 41 simulated microseconds. b86fdff differs from 1bc3ded only in the step of the three benches. A first run of 1af0bca on six cores stopped after 1,238 s with one failing test, which 801f324 mends. 9a24afa changes only the description of two common-mode rows, and ed3ac71 documents and one comment. Their runs printed the same figures as those of 801f324. The extracted core has 18 transistors in every run of the table.

## The whole mixer

The mixer still lacks the tuner, the calib bench with its four mismatch samples, and the fault cal_sign_flip. `python3 -m gmid.budget model` projects its CI time from the costs above, with the items that CI runs now and those that the plan budgets. They are the op bench four times over 1.1 us, the gain bench four times over 1.2 us, the twotone at three corners and a crossing in four slices (11.9 us each), the calib bench for four samples at tt (5.5 us of calibration and then 11.9 us in four slices each), and three gain runs for the fault gm_l_doubled. The behavioural cal_loop bench costs seconds. The wall time on N cores is 12 minutes for the build, the layout checks and the tests, and then the simulations kept busy on every core, but never less than the longest chain of one run (a calib sample's calibration and then one slice). The 12 minutes are the CI run of 07a1ede less its sign-off rows and faults.

| Item | Simulated time | Setting | CPU, extracted core | Longest run | CPU, whole mixer of 42 transistors | Longest run |
|---|---|---|---|---|---|---|
| op, 4 runs | 4.4 us | cheap | 11 min | 3 min | 23 min | 6 min |
| gain, 4 runs | 4.8 us | cheap | 12 min | 3 min | 26 min | 6 min |
| twotone, 4 runs of 4 slices | 47.6 us | RF | 259 min | 16 min | 573 min | 36 min |
| calib, 4 samples | 69.6 us | RF | 379 min | 46 min | 837 min | 102 min |
| gm_l_doubled, 3 gain runs | 3.6 us | cheap | 9 min | 3 min | 19 min | 6 min |
| all | 130.0 us | | 669 min | | 1,478 min | |

The whole mixer is taken as the core's 19 transistors and the 23 of the tuner whose complement of TUNE7 comes from the logic, the whole mixer's 42 that the spec's transistor_max holds the core to, each with wiring like the core's. That is 320 s per simulated microsecond at the cheap setting and 722 s at the RF setting.

| Netlist | CI on 8 cores | CI on 2 cores |
|---|---|---|
| extracted core, with the calib samples at its cost | about 96 minutes | about 346 minutes |
| whole mixer of 42 transistors | about 197 minutes | about 751 minutes |

Without the calib samples the same projection gives the core about 48 minutes on 8 cores, against the 53.6 minutes of the CI run of 07a1ede, so it reads a little low at this invocation's speed.

The hour does not hold at these settings even for the core with its calib samples. Its simulations may take at most 48 minutes of 8 cores, 384 minutes of CPU, against 669 minutes for the core and 1,478 minutes for the whole mixer. A single calib sample runs 46 minutes on its own for the core and 102 minutes for the whole mixer, the latter past the hour whatever the number of cores. The tuner and calibration steps must therefore take the cuts of the plan in its order before they draw. They are the calibration window toward the 4.6 us of the search's worst case, the slices' early start toward the measured settling, the core's fingers and the wiring of the layout, and then a change of the tuner. The first cut of the plan, the twotone at a cheaper setting, has no room left, since no setting of the study holds the IIP3 rule at every corner. Two cores cannot hold the hour even for the core alone.
