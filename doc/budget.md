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

The gain falls steadily with the step and crosses the 0.05 dB bound between 25 and 30 ps. The IM2 of the symmetric schematic is numerical noise and does not follow the step: it moves by 40 dB between neighbouring steps, and 20 ps fails where 25 ps holds. We take 25 ps, the largest step that holds (`tran_step` of the spec), for every bench. Its IM2 is one sample of that noise, so we hold the IIP2 of the extracted core at 25 ps against a run at 10 ps (below).

The twotone post holds its output tones to that noise. It takes the highest IM2 of the runs that hold the reference, -126.6 dBV at 15 ps, as the numerical floor, and a tone must stand 10 dB above it. An IM2 under that level leaves the IIP2 out of the post's figures with a note that gives the least IIP2 it allows, while the IIP3 and the gain stand.

The twotone and gain benches of one core differ in their input level, and they agree on the gain. At tt on the schematic the twotone gives 12.93 dB at -25 dBm per tone and the gain bench 13.01 dB at -40 dBm.
