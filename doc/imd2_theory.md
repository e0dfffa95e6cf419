# IMD2 of the mixer core

## Design

The core converts a common-mode second-order current into a differential output only through a mismatch. The thesis "Analysis and Cancellation Methods of Second Order Intermodulation Distortion in RFIC Downconversion Mixers" models this behaviourally in Section 4.4.1 (eqs. 4.41 to 4.65): the input devices make the IMD2, duty-cycle mismatches of the switching pairs leak it to the output, and mismatched current sources of a CMFB load convert its common mode. gmid/imd2.py restates that model in our notation, with the direct leakage of a switch offset from Section 4.4.2 adapted to our pulse LO. `python3 -m gmid.study imd2` checks it against known threshold offsets on the schematic, and `python3 -m gmid.study imd2-parts` reads the IMD2 currents at the outputs that explain where it misses.

The load is the thesis's Fig. 4.15b. The PMOS sources M7 and M8 feed OUTP and OUTN, the CMFB amplifier drives their gates PG, and the series resistors RLP and RLN between the outputs carry no DC current.

## Notation

Every mismatch counts positive toward OUTP, so that one sign rule serves all of them.

| Symbol | Meaning | Thesis |
|---|---|---|
| a | peak of the RF tone at each pin, in antiphase at RFP and RFN | half of A_RF,diff |
| A | peak of the tone at each input device's gate, κ a | A_RF |
| κ | coupling-capacitor divider to the gate (`input_divider` of design/mixer.json) | |
| ρ | share of the RF current that reaches the switches (`rf_delivered`) | |
| gm, g2 | Taylor coefficients of one input device, i = gm v + g2 v² + g3 v³, from the tables' `taylor` | gm, g2 (eq. 4.41) |
| δP | share of the LO period for which tail TP reaches OUTP (M4) less that for which it reaches OUTN (M3) | η_nom Δη12 |
| δN | the same for tail TN, through M5 and M6 | η_nom Δη34, with the pair counted toward OUTP |
| μ | (I7 - I8) over the mean source current | ΔIcs |
| γ2 | (g2 of M1 - g2 of M2) over their mean | Δg2 |
| α | (A at M1 - A at M2) over their mean | ΔA |
| β | (DC current of M1 - of M2) over their mean | ΔIDC |

## Derivation

The two tones drive the gates with v at M1 and -v at M2, where v = A (sin ω1t + sin ω2t). The square term of eq. 4.41 gives each device the IMD2 current c = g2 A² cos Δωt with Δω = ω2 - ω1, of the same sign on both sides, so the input stage's IMD2 is common mode (eq. 4.43).

The switches send each tail's current to OUTP for part of the LO period and to OUTN for the rest. At baseband the current drawn from OUTP less that drawn from OUTN is therefore

ΔI_core = c [δP + δN + (γ2/2 + α)(δP - δN)],

which is eq. 4.48 with our signs.

The CMFB makes the sources deliver the core's common-mode current at Δω (eq. 4.59), split between them as their mismatch μ sets. The current through the resistors is then the core's difference less the sources' difference, so the differential output is

V_IM2 = -R_out c ε, with ε = δP + δN + (γ2/2 + α)(δP - δN) - μ.

ε is the effective IMD2 mismatch of eq. 4.63 in our notation, and R_out is the output resistance of one side. A positive ε draws the IMD2 toward OUTP, pulls OUTP low, and puts the output IMD2 at 180 degrees from the envelope term cos Δωt when g2 is positive. The static offset follows in the same way from the DC branch current I (eqs. 4.50, 4.62 and 4.64):

V_DC = -R_out I ε_DC, with ε_DC = δP + δN + (β/2)(δP - δN) - μ.

The downconverted current is (4/π) ρ gm A, differential, so the IMD2 reaches it at A = 4 ρ gm / (π g2 |ε|). A pin amplitude a gives a differential tone of 2a and a^2/25 W into 50 ohm, 20 log10 a + 16.02 dBm. The IIP2 at the RF pins is therefore

IIP2 = K - 20 log10 |ε|, with K = 20 log10 (4 ρ gm / (π κ g2)) + 16.02 dBm.

With κ = ρ = 1 this is eq. 4.65, whose differential gate amplitude 8 gm / (η_nom π g2 Δ) equals ours for Δ = 2ε. IIP2 falls 20 dB for each decade of effective mismatch and 6 dB for each doubling.

## The constant

K comes from the tables' gm and g2 at each corner's bias, as design/mixer.json records them.

| Corner | gm | g2 | κ | ρ | K | ε for +50 dBm | ε for +70 dBm |
|---|---|---|---|---|---|---|---|
| tt | 5.10 mS | 13.7 mA/V² | 0.966 | 0.962 | +9.47 dBm | 0.94 % | 0.094 % |
| ss_hot | 4.44 mS | 10.3 mA/V² | 0.970 | 0.941 | +10.53 dBm | 1.06 % | 0.106 % |
| ff_cold | 5.57 mS | 16.4 mA/V² | 0.961 | 0.983 | +8.92 dBm | 0.88 % | 0.088 % |

This is the rule of DR-2: +70 dBm needs a tenth of the mismatch of +50 dBm. The runs below show that K, which takes the input devices' g2, does not describe our core.

## Known offsets

Each run shifts the threshold of one kit device by `alter` of its delvto before the transient, and the deck prints the value back, which the study compares with the one asked for. The model maps each offset to its terms as follows.

- A switch. Both LO pins ramp over the 30 ps edge in opposite senses, so their difference slews at 2 VDD over the edge. An offset ΔV moves each crossing of the pair by ΔV t_edge / (2 VDD), and the switch with the higher threshold conducts for twice that less per period. A switch to OUTN with a higher threshold gives δ = 2 ΔV t_edge f_LO / VDD toward OUTP, 1.0e-4 per mV at tt. This is the direct leakage of the thesis's eqs. 4.84 to 4.86 for a linear ramp in place of a sine.
- A PMOS source. μ is the relative change of the source's drain current at its bias when its gate drive falls by ΔV, from the PMOS table, 0.48 % per mV at tt.
- An input device. γ2 and β come from the NMOS table in the same way. They multiply δP - δN, so with matched switches ε is zero and the model expects no IMD2.

| Device | Offsets | Kind |
|---|---|---|
| M3 | 1 mV and 10 mV | switch from TP to OUTN, gate on LOP |
| M7 | 0.5 mV and 5 mV | PMOS source on OUTP |
| M1 | 1 mV and 10 mV | input device on the RFP side |

The study runs the twotone bench's stimulus (tones 1.0 and 1.1 MHz above the LO, -25 dBm each, 10 us window) or a proxy with tones 10 and 11 MHz above the LO in a 1 us window after 0.5 us, which costs a seventh as much. Both run on the committed schematic with the pulse LO and KLU at a largest step of 10 ps and ngspice's own reltol of 1e-3, the setting that the op and gain benches keep. The twotone bench itself now runs at the RF setting of the budget note. Each figure stands against its own run's floor (see Numerical floor).

## Results

`python3 -m gmid.study imd2` with the twotone stimulus, run on this machine with the code of dc77605, gave the following. A ">" marks a bound, where the IM2 lay less than 20 dB above the run's floor. The sign is that of the output IMD2 against cos Δωt, +1 near 0 degrees and -1 near 180 degrees.

| Corner | Offset | ε of the model | Model IIP2 | Simulated IIP2 | Sign, model and run | Static offset, model and run |
|---|---|---|---|---|---|---|
| tt | none | 0 | none | > +67.2 dBm | | |
| tt | M3 1 mV | 1.0e-4 | +89.5 dBm | +62.4 dBm | -1, -1 | -0.079, -0.188 mV |
| tt | M3 10 mV | 1.0e-3 | +69.5 dBm | +42.6 dBm | -1, -1 | -0.785, -1.919 mV |
| tt | M7 0.5 mV | 2.40e-3 | +61.9 dBm | +60.3 dBm | -1, -1 | -1.882, -1.938 mV |
| tt | M7 5 mV | 2.41e-2 | +41.8 dBm | +40.5 dBm | -1, -1 | -18.93, -19.38 mV |
| tt | M1 1 mV | 0 | none | > +67.3 dBm | | 0, 0 mV |
| tt | M1 10 mV | 0 | none | > +72.5 dBm | | 0, 0 mV |
| ss_hot | none | 0 | none | > +71.6 dBm | | |
| ss_hot | M3 1 mV | 1.1e-4 | +89.6 dBm | +63.4 dBm | -1, +1 | -0.093, -0.287 mV |
| ss_hot | M3 10 mV | 1.1e-3 | +69.6 dBm | +42.3 dBm | -1, +1 | -0.932, -2.935 mV |
| ss_hot | M7 0.5 mV | 2.23e-3 | +63.6 dBm | +48.3 dBm | -1, +1 | -1.874, -1.844 mV |
| ss_hot | M7 5 mV | 2.25e-2 | +43.5 dBm | +28.4 dBm | -1, +1 | -18.84, -18.42 mV |
| ss_hot | M1 1 mV | 0 | none | > +70.8 dBm | | 0, 0 mV |
| ss_hot | M1 10 mV | 0 | none | > +55.2 dBm | | 0, 0 mV |
| ff_cold | none | 0 | none | > +62.2 dBm | | |
| ff_cold | M3 1 mV | 9.1e-5 | +89.8 dBm | > +63.9 dBm | -1, none | -0.073, -0.128 mV |
| ff_cold | M3 10 mV | 9.1e-4 | +69.8 dBm | +44.5 dBm | -1, -1 | -0.728, -1.301 mV |
| ff_cold | M7 0.5 mV | 2.65e-3 | +60.5 dBm | +58.1 dBm | -1, -1 | -2.124, -2.142 mV |
| ff_cold | M7 5 mV | 2.67e-2 | +40.4 dBm | +38.1 dBm | -1, -1 | -21.38, -21.42 mV |
| ff_cold | M1 1 mV | 0 | none | > +62.9 dBm | | 0, 0 mV |
| ff_cold | M1 10 mV | 0 | none | > +67.9 dBm | | 0, 0 mV |

The same study with the proxy (`--stimulus proxy`, the same code) gave IIP2 figures within 0.7 dB of these in every case that both resolved, with the same signs. At ff_cold the proxy resolved M3 at 1 mV, +65.0 dBm, where the twotone run's floor left a bound. tests/test_imd2.py runs the proxy at every corner and holds the model to it.

- The input device. No offset lifts the IM2 above its run's floor, as the model expects.
- The PMOS source. The model holds within 1.6 dB with the right sign at tt. It reads 2.3 dB high at ff_cold, and 15 dB high with the wrong sign at ss_hot. Its static offset holds within 3 % at every corner, which fixes the signs of μ and of the output against the simulation.
- The switch. The simulated IIP2 lies 25 to 28 dB under the model's direct leakage at every corner, with the wrong sign at ss_hot. The static offset is 1.8 to 3.2 times the model's. The higher on-resistance of the offset switch adds an indirect leakage, which the model leaves out.
- The slope. Over the decade of offset the simulated IIP2 falls by 19.8 dB for M7 and 19.8 dB for M3 at tt, 19.9 dB and 21.1 dB at ss_hot, and 20.1 dB for M7 at ff_cold, where M3 at 1 mV is a bound. The proxy gives 19.8 and 19.8, 19.9 and 21.2, and 19.9 and 20.2 dB. The model's slope is 20.0 dB by its form.

## Where the IMD2 comes from

`python3 -m gmid.study imd2-parts` puts a 0 V source between each switch's and each source's drain and its output and reads their currents at Δω, with PG and the tail TP. Each part is held to the floor of its own signal in the twotone post's bins and printed as a bound under 20 dB above it. The table gives their in-phase parts against cos Δωt with the twotone stimulus, from a run with the code of 4e04158, in which every figure below stood clear of its floor.

| Corner | g2 A² of one input device | Core's common-mode IMD2 per output | Current through PG per source | PG | Tail TP |
|---|---|---|---|---|---|
| tt | +1014 nA | +120.7 nA | +205.8 nA | -73.8 uV | -1.340 mV |
| ss_hot | +768 nA | -202.9 nA | -93.7 nA | +38.8 uV | -1.317 mV |
| ff_cold | +1198 nA | +436.5 nA | +506.9 nA | -154.3 uV | -0.980 mV |

The current through PG is -gm of a source times the IMD2 of PG, with gm from the PMOS table at the source's bias. It differs from the core's current by the sources' own IMD2, which their second-order output conductance makes from the output swing. A hand calculation from the PMOS table's second-order drain coefficient at the source's bias and the twotone run's output swing of 36.6 mV per tone and side gives -84 nA per side at tt, against -85 nA between the two columns here.

- The common-mode IMD2 that the load converts is not the input stage's. The core draws an eighth to a third of g2 A², and at ss_hot it draws it with the opposite sign. The tail carries 1.0 to 1.3 mV of IMD2 in antiphase to the envelope at every corner, through which the input devices' output conductance takes part of g2 A² back.
- With the input devices made linear (`--linear-input --stimulus proxy`, with the study element of `python3 -m gmid.study iip3`, which has no g2 and no output conductance), the runs at tt gave +62.6 dBm for M7 at 0.5 mV against +61.0 dBm with the kit's devices, although g2 A² was then zero. With linear devices the runs' floors rose, and M3 at 1 mV at tt and every offset at ss_hot and ff_cold gave only bounds.
- The source offset's IMD2 has three parts. At tt and 0.5 mV the probes give +1.01 nA more from M7 than from M8, and +2.37 nA more drawn by the core at OUTP than at OUTN. The core has no mismatch of its own, so its difference comes from the static offset of -1.94 mV between the outputs. By a hand calculation from the PMOS table's gm, the current through PG alone would give M7 0.11 % less than M8, -0.23 nA, so the offset source's own output-conductance IMD2 changes as well. The model's μ c stands for all three with the input stage's c, and at tt it happens to land within 2 dB.
- The switch offset's IMD2 arises in the switching pair. At tt and 1 mV the core's difference is +1.19 nA, while the model's direct leakage, 1.0e-4 of the core's common-mode current, comes to 0.012 nA.

For a mismatch that acts through PG alone, as the IP2 half of the tuner will, the current through PG is the common-mode IMD2 that the mismatch converts. Taken as an effective g2 of that current over A², it is +2.79 mA/V² at tt, -1.26 mA/V² at ss_hot and +6.95 mA/V² at ff_cold, against the input devices' 13.7, 10.3 and 16.4 mA/V². The tuner step must size from these figures and check them against its known-code runs. The sign change at ss_hot means that the IMD2 of a given tuner code changes sign with the corner.

## Numerical floor

Each twotone run measures its own floor, the highest of its output bins at three, four and five times the tone spacing, which only products of order six, eight and ten reach, plus what the steps at the joins of a sliced run can put into a bin. An IM3 or IM2 counts as a figure only where it stands above that floor by its own margin. The sign-off twotone runs at the RF setting and takes the margins that the budget note's settings study measured on the extracted core. The studies of this note run the schematic at the cheap setting, for which the settings study measured no margin on the schematic, so they keep the least margin of 20 dB. Their figures therefore rest on that rule alone. Below its margin, the post prints the intercept that a tone just at the margin would give, a bound that the true figure can only exceed, and a note in its log. The floor bins of a run are refused where a product of lower order reaches them.

The symmetric schematic gave these figures at the benches' settings, in the runs of the first table.

| Corner | IM2 at 100 kHz | Highest floor bin | Highest IIP2 the run can report |
|---|---|---|---|
| tt | -148.0 dBV | -134.9 dBV | +67.2 dBm |
| ss_hot | -142.6 dBV | -139.9 dBV | +71.6 dBm |
| ff_cold | -154.4 dBV | -129.4 dBV | +62.2 dBm |

The symmetric IM2 lies under its own floor bins at tt and ff_cold, so the bins, not the IM2, bound what the bench can report. The extracted core's bins stand higher. In the CI run of dc77605 its floors were -100.3, -121.3 and -103.3 dBV at tt, ss_hot and ff_cold, and its nominal IIP2 printed as a bound at every corner (the design note, Results).

## Misses

- The switch offset at every corner, 25 to 28 dB, and the wrong sign at ss_hot.
- The source offset at ss_hot, 15 dB and the wrong sign, and at ff_cold, 2.0 to 2.1 dB on the proxy and 2.3 to 2.4 dB on the twotone stimulus.
- The static offset of a switch offset, 1.8 to 3.2 times the model's.
- The slope of the switch offset at ss_hot, 21.2 dB over the decade on the proxy.
- On the core whose VREF follows the switches' threshold, the source offset at tt, where the model reads 4.6 dB high at 0.5 mV on the proxy (+62.2 against +57.6 dBm), and the slope of the switch offset at ff_cold, where the IMD2 of the 1 mV offset lies under the proxy run's floor. The tables above come from the core with the divider at 0.44 VDD and were not run again.

tests/test_imd2.py lists each as a strict expected failure with its reason, so that a change which mends one shows.
