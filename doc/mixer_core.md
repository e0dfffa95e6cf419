# Mixer core

## Design

The core is a CMOS Gilbert cell on the 1.2 V devices of SG13G2. A pseudo-differential NMOS transconductor (M1, M2) without a tail source feeds an NMOS switching quad (M3 to M6) that the LO drives rail to rail. The load is a pair of PMOS current sources (M7, M8) with a series pair of rppd resistors (RLP, RLN) between the outputs. A five-transistor OTA (M9 to M13) senses the resistor midpoint CM against VREF, 0.52 VDD from an rppd divider (RR1, RR2), and drives the PMOS gates PG. The resistors therefore carry no DC current, as in the thesis's Fig. 4.15b.

The RF pins reach the transconductor gates through cap_cmim coupling capacitors (CP, CN). Each gate is biased through an rppd (RBP, RBN) from IBIAS, which is also the drain and gate of the diode-connected replica MB. The branch current is the mirror ratio of M1 to MB times IBIAS, and the replica's L is an entry of its own in the sizes.

Every size comes from `gmid size specs/mixer.toml` into design/mixer.json, which feeds both the netlist writer and the layout generator. The netlist holds kit devices only.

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
- The replica MB is a whole number of 2 um fingers, and the transconductor an even number of 12 um fingers. The sizer picks the pair that lands nearest the spec's branch current and gm/ID, so the gm/ID in design/mixer.json may differ from the spec's target.
- The switches are sized at the spec's gm/ID with the tail near VDD less their gate-source voltage, so that they stay in saturation when on.
- The PMOS sources are at L = 0.5 um or more (the sizer refuses less), sized at the spec's gm/ID.
- The coupling capacitors keep the loss of the capacitive divider with the gate capacitance under the spec's figure.
- Wide fingers keep the number of devices in the extracted netlist small, which sets the cost of every transient (see the budget note).

## CMFB compensation

By a hand estimate (gm of both sources, about 26 mS, times the common-mode output resistance, about 5 kohm), the common-mode loop has about 40 dB of gain in the PMOS sources alone, so a grounded capacitor at PG that made PG dominant at 10 MHz would be hundreds of picofarads. We split the poles instead. Two cap_cmim (CCP, CCN) from PG to the outputs act as a Miller capacitor around the PMOS sources. The unity-gain frequency is then near gm of the OTA over the total Miller capacitance, and the output pole moves out to gm of the sources over the output capacitance. To the differential signal, PG is a quiet node, so each capacitor only adds to the output load.

## Gain prediction

The sizer predicts the conversion gain as (2/π) times the input divider, gm and the output resistance of each side. The output resistance is the rppd load in parallel with three loading terms from the tables.

- The PMOS source's output resistance.
- The switch over the transconductor, a cascode whose resistance is (1 + gm,sw / gds,in) / gds,sw.
- The commutated tail capacitance, 1 / (4 fLO Ctail), multiplied by (gm,sw + gds,sw) / gds,sw. A saturated switch holds the tail still, so only the part of the output swing that reaches the tail through gds,sw is commutated. Without this factor the prediction lay 2.9 dB under the schematic gain bench at ss_hot (`signoff sim signoff/mixer.toml gain --schematic` at an earlier size set with 2 um fingers, 10.38 dB predicted against 13.25 dB).

`tests/test_design.py` holds the prediction within 1.5 dB of the gain bench on the schematic at tt and ss_hot.

## Results

The figures below are those of `signoff run signoff/mixer.toml` in the CI run of 2026-12-20 (`.ci/run` in a fresh clone on this machine), on the RC-extracted core. The limits are the specification's, and the project's own rows hold the common-mode loop.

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
