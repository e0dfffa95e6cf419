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

- The kit's current per width depends on the finger width, by about 10 % between 2 um and 12 um fingers in the listed miss of `tests/test_table.py`. The tables are therefore swept at two finger widths, 12 um for the large devices and 2 um for the small ones, and every device is drawn in whole fingers of its table's width.
- The replica MB is a whole number of 2 um fingers, and the transconductor an even number of 12 um fingers. The sizer picks the pair that lands nearest the spec's branch current and gm/ID.
- The CMFB tail M13 mirrors the replica in whole fingers, so its current is a whole multiple of IBIAS over the replica's finger count. With one replica finger that is 50 uA, which the spec now asks for.
- The switches are sized at the spec's gm/ID at an assumed VDS (quad.vds) and a tail near VDD less their gate-source voltage. At the predicted bias their VDS is 0.136 V at tt, and at ff_cold they are in triode, which the gain prediction covers.
- The PMOS sources are at L = 0.5 um or more (the sizer refuses less), sized at the spec's gm/ID.
- The coupling capacitors keep the loss of the capacitive divider with the gate capacitance under the spec's figure.
- Wide fingers keep the number of devices in the extracted netlist small, which sets the cost of every transient (see the budget note).
- Whole fingers and the grids of the resistors and capacitors keep most figures a little off the spec's targets. `gmid size` prints each target beside the figure reached at tt, records both in design/mixer.json, and refuses a design that misses a target by more than the tolerance of the spec format note. The committed core reaches gm/ID 8.86 S/A against the target of 10 and 1.671 mA against 1.6 mA in each branch.

## CMFB compensation

By a hand estimate (gm of both sources, about 26 mS, times the common-mode output resistance, about 5 kohm), the common-mode loop has about 40 dB of gain in the PMOS sources alone, so a grounded capacitor at PG that made PG dominant at 10 MHz would be hundreds of picofarads. We split the poles instead. Two cap_cmim (CCP, CCN) from PG to the outputs act as a Miller capacitor around the PMOS sources. The unity-gain frequency is then near gm of the OTA over the total Miller capacitance, and the output pole moves out to gm of the sources over the output capacitance. To the differential signal, PG is a quiet node, so each capacitor only adds to the output load.

## Gain prediction

The sizer predicts the conversion gain as (2/π) times the input divider, gm, the share of the RF current that reaches the switches, and the output resistance of each side. All terms come from the tables at the predicted bias of each corner.

- The output resistance is the rppd load in parallel with the PMOS source's output resistance and with the switched branch. The LO commutates the output's IF voltage onto the tail as a square wave. The tail capacitance takes it up as a switched-capacitor conductance of 4 fLO Ctail, beside gds of the transconductor. The on switch is a common-gate stage over that tail admittance Y, so the branch adds gds,sw Y / (Y + gm,sw + gmb,sw + gds,sw) at the output.
- The RF current of the transconductor divides between the switch's source, with admittance gm,sw + gmb,sw + gds,sw, and the transconductor's own gds and the tail capacitance at fLO.

The switches are in triode at ff_cold (gds,sw 11.9 mS against gm,sw + gmb,sw of 11.8 mS, looked up in the tables at the bias that the sizer predicts for the committed core), and the common-gate expression covers both regions. The model before this one scaled two separate terms, the cascode and the commutated capacitance, and kept no current division. It put ff_cold 1.26 dB under the bench and ss_hot 0.43 dB over it, and with 1200 ohm loads it ranked ss_hot above ff_cold.

We checked the output resistance alone with a differential 10 uA current at 1 MHz into the outputs, with the LO running and no RF, on the schematic of the committed core. These were one-off runs of the gain bench with that change, and they are not kept. The model gives 554, 576 and 498 ohm at tt, ss_hot and ff_cold against 556, 579 and 506 ohm in those runs.

| Design | Corner | Schematic bench | Predicted now | Predicted before |
|---|---|---|---|---|
| committed | tt | 13.32 dB | 13.45 dB | 13.22 dB |
| committed | ss_hot | 12.36 dB | 12.50 dB | 12.78 dB |
| committed | ff_cold | 13.52 dB | 13.53 dB | 12.26 dB |
| r_load = 1200 ohm | ss_hot | 14.05 dB | 14.19 dB | 14.42 dB |
| r_load = 1200 ohm | ff_cold | 14.73 dB | 14.71 dB | 13.23 dB |

The schematic figures of the committed core come from `signoff sim signoff/mixer.toml gain --schematic --corner CORNER`. Those of the 1200 ohm design come from the same bench run with ngspice in the study that chose the model. `tests/test_design.py` runs both designs again in every CI run and holds each prediction within 1.5 dB of the bench, and the predicted order of ss_hot and ff_cold to the bench's order for the 1200 ohm loads. `tests/test_readme.py` adds a third design, with 1.4 mA branches, at ss_hot.

## Results

The figures below are those of `signoff run signoff/mixer.toml` in the CI run of 2026-12-20 (`.ci/run` in a fresh clone on this machine), on the RC-extracted core. The 8-core CI run of 2026-12-21 on a338129 gave the same figures to the digits shown in each row that the table holds, with the benches that now print their settings. The limits are the specification's, and the project's own rows hold the common-mode loop.

| Corner | Supply | Conversion gain | Core current | Output common mode less 0.52 VDD | CM step overshoot | CM settling |
|---|---|---|---|---|---|---|
| tt | 1.2 V | 12.26 dB | 3.416 mA | -8.0 mV | 0.000 % | 78 ns |
| ss_hot | 1.08 V | 11.62 dB | | -11.0 mV | 0.009 % | 135 ns |
| ss_hot | 1.2 V | | 3.324 mA | -9.7 mV | 0.002 % | 117 ns |
| ff_cold | 1.32 V | 12.16 dB | | | | |
| ff_cold | 1.2 V | | 3.496 mA | -6.5 mV | 0.026 % | 50 ns |

The gain bench runs at each corner's own supply, and the core current row at 1.2 V. The schematic gives 13.32 dB at tt and 12.36 dB at ss_hot in `tests/test_design.py`, so extraction costs about 1 dB.

Drawn and extracted, the core is 4067 um² and passes the kit's DRC deck and LVS. In the same run the faults check planted gm_l_doubled, which raised the core current at 1.2 V to 5.05 mA at tt, 4.35 mA at ss_hot and 5.97 mA at ff_cold, so the core current row caught it. It also planted quad_short, a Metal2 bar from TP to OUTP, which LVS caught.

Not yet built or run: the twotone, calib and noise benches, the tuner and its pins, and mismatch.
