# Mixer core

## Design

The core is a CMOS Gilbert cell on the 1.2 V devices of SG13G2. A pseudo-differential NMOS transconductor (M1, M2) without a tail source feeds an NMOS switching quad (M3 to M6) that the LO drives rail to rail. The load is a pair of PMOS current sources (M7, M8) with a series pair of rppd resistors (RLP, RLN) between the outputs. A five-transistor OTA (M9 to M13) senses the resistor midpoint CM against VREF, 0.52 VDD from an rppd divider (RR1, RR2), and drives the PMOS gates PG. The resistors therefore carry no DC current, as in the thesis's Fig. 4.15b.

The RF pins reach the transconductor gates through cap_cmim coupling capacitors (CP, CN). Each gate is biased through an rppd (RBP, RBN) from IBIAS, which is also the drain and gate of the diode-connected replica MB. The branch current is the mirror ratio of M1 to MB times IBIAS, and the replica's L is an entry of its own in the sizes.

Every size comes from `gmid size specs/mixer.toml`, and `make update` copies the result into design/mixer.json, which feeds both the netlist writer and the layout generator. The netlist holds kit devices only.

## Ports

| Pin | Direction | Description |
|---|---|---|
| RFP, RFN | in | RF input, through the on-chip coupling capacitors |
| LOP, LON | in | LO, rail-to-rail square at 2 GHz |
| OUTP, OUTN | out | baseband output, common mode set by the CMFB |
| IBIAS | in | 50 uA reference current sunk into the block |
| VDD, VSS | supply | 1.2 V nominal, 1.08 V to 1.32 V |

The tuner pins TUNE7 to TUNE0 come with the tuner in a later step.

## Sizing rules

- Every finger of the layout is a transistor of the extracted netlist and nearly all of a transient's cost, so the core is drawn in as few fingers as the devices allow. The extracted core has 18 transistors.
- The kit's current per width depends on the finger width. For the NMOS it rises from 28.5 uA/um in 12 um fingers to 33.7 uA/um in 24 um and 39.0 uA/um in 48 um fingers (VGS 0.6 V, VDS 0.4 V, L 0.13 um, tt). For the PMOS at L = 0.5 um the threshold holds near 0.37 V up to 16 um fingers and then rises steeply, to 0.44 V at 24 um and 0.57 V at 48 um. These figures come from one-off ngspice operating points of single devices, which are not kept. The wide tables are therefore swept in one finger of 16 um, the small devices have tables of one 2 um finger, and every device is drawn in whole fingers of its table's width.
- A PMOS source in three or four fingers would need 0.94 V to 1.03 V of VSG for the old 1.6 mA branches at tt, and three fingers of up to 32 um could not carry them at all at ss_hot within 1.08 V (one-off ngspice sweeps of single devices at L = 0.5 um, not kept). The sources therefore set the branch current. Three 16 um fingers per source carry 0.6 mA at gm/ID 4.7 with a VSG of 0.77 V at tt and 0.81 V at ss_hot. The load resistors carry no DC current, so the gain depends on gm R and not on the current, and 2700 ohm loads keep it near the old figure at 0.6 mA instead of 1.6 mA.
- The replica MB is a whole number of 2 um fingers and the transconductor a whole number of 16 um fingers. The sizer takes the pair with the fewest fingers that holds the spec's branch current and gm/ID within their tolerances. One finger of each gives 0.595 mA at gm/ID 8.70 S/A against the targets of 0.6 mA and 9 S/A.
- The CMFB tail M13 mirrors the replica in whole fingers, so its current is a whole multiple of IBIAS over the replica's finger count. With one replica finger that is 50 uA.
- The switches are sized at the spec's gm/ID at an assumed VDS (quad.vds) and a tail near VDD less their gate-source voltage. One 16 um finger each reaches gm/ID 6.88 S/A at a VDS of 0.136 V at tt.
- The PMOS sources are at L = 0.5 um or more (the sizer refuses less), sized at the spec's gm/ID.
- The coupling capacitors keep the loss of the capacitive divider with the gate capacitance under the spec's figure.
- Whole fingers and the grids of the resistors and capacitors keep most figures a little off the spec's targets. `gmid size` prints each target beside the figure reached at tt, records both in design/mixer.json, and refuses a design that misses a target by more than the tolerance of the spec format note.

| Device | Role | W / L | Fingers |
|---|---|---|---|
| M1, M2 | transconductor | 16 um / 0.13 um | 1 |
| M3 to M6 | switching quad | 16 um / 0.13 um | 1 |
| M7, M8 | PMOS sources | 48 um / 0.5 um | 3 |
| MB | replica | 2 um / 0.13 um | 1 |
| M9, M10 | CMFB input pair | 2 um / 2 um | 1 |
| M11, M12 | CMFB mirror | 16 um / 2 um | 1 |
| M13 | CMFB tail | 2 um / 0.13 um | 1 |

## CMFB compensation

By a hand estimate (gm of both sources, about 5.6 mS, times the common-mode output resistance, about 6 kohm), the common-mode loop has about 30 dB of gain in the PMOS sources alone, so a grounded capacitor at PG that made PG dominant at 10 MHz would be tens of picofarads. We split the poles instead. Two cap_cmim (CCP, CCN) from PG to the outputs act as a Miller capacitor around the PMOS sources. The unity-gain frequency is then near gm of the OTA over the total Miller capacitance, and the output pole moves out to gm of the sources over the output capacitance. To the differential signal, PG is a quiet node, so each capacitor only adds to the output load.

## Gain prediction

The sizer predicts the conversion gain as (2/π) times the input divider, gm, the share of the RF current that reaches the switches, and the output resistance of each side. All terms come from the tables at the predicted bias of each corner.

- The output resistance is the rppd load in parallel with the PMOS source's output resistance and with the switched branch. The LO commutates the output's IF voltage onto the tail as a square wave. The tail capacitance takes it up as a switched-capacitor conductance of 4 fLO Ctail, beside gds of the transconductor. The on switch is a common-gate stage over that tail admittance Y, so the branch adds gds,sw Y / (Y + gm,sw + gmb,sw + gds,sw) at the output.
- The RF current of the transconductor divides between the switch's source, with admittance gm,sw + gmb,sw + gds,sw, and the transconductor's own gds and the tail capacitance at fLO.

The switches are in triode at ff_cold (gds,sw 4.26 mS against gm,sw 3.70 mS, looked up in the tables at the bias that the sizer predicts for the committed core, with a VDS of 0.096 V) and near its edge at tt (2.06 mS against 4.09 mS), and the common-gate expression covers both regions.

We checked the output resistance alone on the first core, with 1.6 mA branches, by a differential 10 uA current at 1 MHz into the outputs with the LO running and no RF. Those one-off runs are not kept. The model gave 554, 576 and 498 ohm at tt, ss_hot and ff_cold against 556, 579 and 506 ohm in the runs.

| Design | Corner | Schematic bench | Predicted |
|---|---|---|---|
| committed | tt | 13.01 dB | 13.31 dB |
| committed | ss_hot | 12.04 dB | 12.30 dB |
| committed | ff_cold | 13.14 dB | 13.39 dB |
| r_load = 3600 ohm | ss_hot | 13.59 dB | 13.88 dB |
| r_load = 3600 ohm | ff_cold | 14.24 dB | 14.48 dB |

The model reads 0.24 dB to 0.30 dB high on the lean core. The schematic figures of the committed core come from `signoff sim signoff/mixer.toml gain --schematic --corner CORNER`, and those of the 3600 ohm design from `tests/test_design.py`, which runs both designs again in every CI run and holds each prediction within 1.5 dB of the bench, and the predicted order of ss_hot and ff_cold to the bench's order. `tests/test_readme.py` adds a third design, with 1.2 mA branches and 1800 ohm loads, at ss_hot (13.89 dB predicted against 13.90 dB).

## Results

The figures below are those of `signoff run signoff/mixer.toml` in the CI run on 1bc3ded held to six cores (`.ci/run` in a fresh clone on this machine), on the RC-extracted core with 18 transistors. The limits are the specification's, and the project's own rows hold the common-mode loop.

| Corner | Supply | Conversion gain | IIP3 | Core current | Output common mode less 0.52 VDD | CM step overshoot | CM settling |
|---|---|---|---|---|---|---|---|
| tt | 1.2 V | 12.13 dB | +0.99 dBm | 1.296 mA | -8.8 mV | 0.001 % | 73 ns |
| ss_hot | 1.08 V | 11.37 dB | -0.92 dBm | | -16.6 mV | | 130 ns |
| ss_hot | 1.2 V | | | 1.258 mA | -11.5 mV | 0.002 % | 111 ns |
| ff_cold | 1.32 V | 12.09 dB | +7.11 dBm | | | | |
| ff_cold | 1.2 V | | | 1.328 mA | -6.8 mV | 0.000 % | 45 ns |

The gain and twotone benches run at each corner's own supply, and the core current row at 1.2 V. The schematic gives 13.01 dB at tt and 12.04 dB at ss_hot, so extraction costs about 0.7 dB. The IIP3 misses 0 dBm at ss_hot, and the row stays open for the next step. The twotone's own gain, at -25 dBm per tone, is 12.06 dB, 11.27 dB and 12.10 dB at tt, ss_hot and ff_cold.

The stretch row iip2_nominal, the IIP2 of the extracted core with no mismatch, reads +66.9 dBm at tt and +59.8 dBm at ff_cold. At ss_hot the IM2 lies at -131.0 dBV, under the numerical floor, and the post leaves the figure out with a bound of +67.9 dBm or more. The layout note says what sets it.

Drawn and extracted, the core is 3377.6 um² and passes the kit's DRC deck and LVS. In the same run the faults check planted gm_l_doubled, which took the output common mode at 1.08 V and ss_hot to -34.5 mV with a core current of 1.51 mA there, so the row output_common_mode_low_supply caught it. It also planted quad_short, a Metal2 bar from TP to OUTP, which LVS caught.

Not yet built or run: the calib and noise benches, the tuner and its pins, and mismatch.
