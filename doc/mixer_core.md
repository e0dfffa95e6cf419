# Mixer core

## Design

The core is a CMOS Gilbert cell on the 1.2 V devices of SG13G2. A pseudo-differential NMOS transconductor (M1, M2) without a tail source feeds an NMOS switching quad (M3 to M6) that the LO drives rail to rail. The load is a pair of PMOS current sources (M7, M8) with a series pair of rppd resistors (RLP, RLN) between the outputs. A five-transistor OTA (M9 to M13) senses the resistor midpoint CM against VREF and drives the PMOS gates PG. The resistors therefore carry no DC current, as in the thesis's Fig. 4.15b. VREF is the source of the diode-connected NMOS MR, whose gate and drain are at VDD, over the rppd RR2 to VSS. MR has the switches' length, so VREF lies an NMOS gate-source voltage under VDD, 0.45 VDD at tt.

The output common mode is low on purpose, and it follows the switches' threshold and the supply. An on switch has its gate at VDD and its source a gate-source voltage under it, so VREF holds it at the same depth in triode wherever the process, the temperature and the supply put its threshold. Its VDS stays near a third of its VDSAT at tt, ss_hot, ff_cold and both crossings of the supply and temperature rows (see Operating points). A fixed fraction of VDD left the on switch near the edge of saturation at ss, 1.08 V and -40 C, where the IIP3 fell under its limit (see The reference that follows the threshold). The PMOS sources keep 0.32 V to 0.37 V over VDSAT at the three corners.

The RF pins reach the transconductor gates through cap_cmim coupling capacitors (CP, CN). Each gate is biased through an rppd (RBP, RBN) from IBIAS, which is also the drain and gate of the diode-connected replica MB. The branch current is the mirror ratio of M1 to MB times IBIAS, and the replica's L is an entry of its own in the sizes.

Every size comes from `gmid size specs/mixer.toml`, and `make update` copies the result into design/mixer.json, which feeds both the netlist writer and the layout generator. The netlist holds kit devices only.

## Ports

| Pin | Direction | Description |
|---|---|---|
| RFP, RFN | in | RF input, through the on-chip coupling capacitors |
| LOP, LON | in | LO, rail-to-rail square at 2 GHz with 30 ps edges, as in every bench. Sharper edges lower the gain and slower edges lower the IIP3, and either can fail its row (the gain at ss_hot, the IIP3 at ss, 1.08 V and -40 C). |
| OUTP, OUTN | out | baseband output into 1 pF on each side and no resistive load, the load of every figure; a resistive load between the outputs lowers the gain. The CMFB sets the common mode. |
| IBIAS | in | 50 uA reference current sunk into the block |
| VDD, VSS | supply | 1.2 V nominal, 1.08 V to 1.32 V |

The tuner pins TUNE7 to TUNE0 come with the tuner in a later step.

## Sizing rules

- Every finger of the layout is a transistor of the extracted netlist and nearly all of a transient's cost, so the core is drawn in as few fingers as the devices allow. The extracted core has 19 transistors.
- The kit's current per width depends on the finger width. For the NMOS it rises from 28.5 uA/um in 12 um fingers to 33.7 uA/um in 24 um and 39.0 uA/um in 48 um fingers (VGS 0.6 V, VDS 0.4 V, L 0.13 um, tt). For the PMOS at L = 0.5 um the threshold holds near 0.37 V up to 16 um fingers and then rises steeply, to 0.44 V at 24 um and 0.57 V at 48 um. These figures come from one-off ngspice operating points of single devices, which are not kept. The wide tables are therefore swept in one finger of 16 um, the small devices have tables of one 2 um finger, and every device is drawn in whole fingers of its table's width.
- A PMOS source in three or four fingers would need 0.94 V to 1.03 V of VSG for the old 1.6 mA branches at tt, and three fingers of up to 32 um could not carry them at all at ss_hot within 1.08 V (one-off ngspice sweeps of single devices at L = 0.5 um, not kept). The sources therefore set the branch current. Three 16 um fingers per source carry 0.6 mA at gm/ID 4.8 with a VSG of 0.77 V at tt and 0.80 V at ss_hot. The load resistors carry no DC current, so the gain depends on gm R and not on the current, and larger loads (5000 ohm now) keep it near the old figure at 0.6 mA instead of 1.6 mA.
- The replica MB is a whole number of 2 um fingers and the transconductor a whole number of 16 um fingers. The sizer takes the pair with the fewest fingers that holds the spec's branch current and gm/ID within their tolerances. One finger of each gives 0.582 mA at gm/ID 8.76 S/A against the targets of 0.6 mA and 9 S/A.
- The CMFB tail M13 mirrors the replica in whole fingers, so its current is a whole multiple of IBIAS over the replica's finger count. With one replica finger that is 50 uA. M13 sits at a much lower VDS than the replica, so it carries 34 to 41 uA in the runs of the operating-point table.
- The CMFB pair M9 and M10 works in weak inversion, in one 16 um finger each at L = 1 um (gm/ID 15.9 S/A at tt). Its low gate-source voltage leaves room for M13 under VREF.
- The switches are sized at the spec's gm/ID at the VDS that the output common mode leaves them, with the tail at VDD less their gate-source voltage, and the transconductor at that tail voltage. One 16 um finger each reaches gm/ID 5.42 S/A at a VDS of 0.088 V at tt, in triode, against the target of 5.2 S/A. With the gate at VDD and the drain at the output common mode, an on switch can only reach so high a gm/ID (6.18 S/A at 0.45 VDD at tt, at 30 mV of VDS), and the sizer refuses a target past it.
- The reference diode MR is one 2 um finger at the switches' length, from the narrow tables. The sizer gives RR2 the length at which MR and RR2 meet at load.vocm_ratio times VDD at tt, and at every other corner it solves VREF where the two currents meet, with RR2 at the corner's resistance. MR and RR2 draw 45 uA at tt.
- The PMOS sources are at L = 0.5 um or more (the sizer refuses less), sized at the spec's gm/ID.
- The coupling capacitors keep the loss of the capacitive divider with the gate capacitance under the spec's figure.
- The spec's transistor_max of 19 holds the core to its share of the whole mixer's 42 transistors, beside a tuner of 23 whose complement of TUNE7 comes from the logic on a pin of its own. A tuner with its own inverter takes 25 and would leave the core 17. The sizer refuses a core with more transistors and names the devices with the most fingers.
- Whole fingers and the grids of the resistors and capacitors keep most figures a little off the spec's targets. `gmid size` prints each target beside the figure reached at tt, records both in design/mixer.json, and refuses a design that misses a target by more than the tolerance of the spec format note.
- A refusal names the spec key, the devices and the corner, the worst of the three for the gain, IIP3 and current limits. It prints every limit at each corner and every target, says which keys move each miss and which way, with the nearest values that whole fingers reach, and prints a spec that sizes where up to four rounds of its own first suggestions find one.

| Device | Role | W / L | Fingers |
|---|---|---|---|
| M1, M2 | transconductor | 16 um / 0.13 um | 1 |
| M3 to M6 | switching quad | 16 um / 0.13 um | 1 |
| M7, M8 | PMOS sources | 48 um / 0.5 um | 3 |
| MB | replica | 2 um / 0.13 um | 1 |
| M9, M10 | CMFB input pair | 16 um / 1 um | 1 |
| M11, M12 | CMFB mirror | 16 um / 1 um | 1 |
| M13 | CMFB tail | 2 um / 0.13 um | 1 |
| MR | reference diode | 2 um / 0.13 um | 1 |

## Operating points

`gmid op-points design/mixer.json --netlist cells/mixer_core.spice` runs the committed schematic at each corner and its own supply (1.08 V at ss_hot, 1.32 V at ff_cold) with the LO running and no RF. It reads every transistor's PSP operating point in the middle of each LO state of the last LO period of a 400 ns run. A device is off where its gate overdrive is more than 0.2 V under the threshold, in saturation where VDS reaches the model's VDSAT, and in triode where it does not. Each cell gives the region, VDS less VDSAT and gm/ID. The table below is that command's output for the sizes of this version, run on this machine.

Generated by gmid op-points from cells/mixer_core.spice; run it again, do not edit.

| Device | Role | LO state | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| MB | replica |  | saturation, +421 mV, 9.5 S/A | saturation, +443 mV, 8.9 S/A | saturation, +409 mV, 10.2 S/A |
| M1 | transconductor |  | saturation, +228 mV, 8.8 S/A | saturation, +95 mV, 8.2 S/A | saturation, +363 mV, 9.2 S/A |
| M2 | transconductor |  | saturation, +228 mV, 8.8 S/A | saturation, +95 mV, 8.2 S/A | saturation, +363 mV, 9.2 S/A |
| M3 | switch | LOP high | triode, -190 mV, 5.2 S/A | triode, -183 mV, 5.1 S/A | triode, -195 mV, 5.2 S/A |
| M3 | switch | LOP low | off | off | off |
| M4 | switch | LOP high | off | off | off |
| M4 | switch | LOP low | triode, -190 mV, 5.2 S/A | triode, -183 mV, 5.1 S/A | triode, -195 mV, 5.2 S/A |
| M5 | switch | LOP high | triode, -190 mV, 5.2 S/A | triode, -183 mV, 5.1 S/A | triode, -195 mV, 5.2 S/A |
| M5 | switch | LOP low | off | off | off |
| M6 | switch | LOP high | off | off | off |
| M6 | switch | LOP low | triode, -190 mV, 5.2 S/A | triode, -183 mV, 5.1 S/A | triode, -195 mV, 5.2 S/A |
| M7 | source |  | saturation, +342 mV, 4.8 S/A | saturation, +322 mV, 4.6 S/A | saturation, +373 mV, 5.3 S/A |
| M8 | source |  | saturation, +342 mV, 4.8 S/A | saturation, +322 mV, 4.6 S/A | saturation, +373 mV, 5.3 S/A |
| M9 | cmfb_input |  | saturation, +316 mV, 17.4 S/A | saturation, +280 mV, 15.5 S/A | saturation, +370 mV, 21.0 S/A |
| M10 | cmfb_input |  | saturation, +64 mV, 17.2 S/A | saturation, +3 mV, 15.2 S/A | saturation, +143 mV, 20.7 S/A |
| M11 | cmfb_mirror |  | saturation, +338 mV, 10.4 S/A | saturation, +329 mV, 10.0 S/A | saturation, +336 mV, 11.4 S/A |
| M12 | cmfb_mirror |  | saturation, +585 mV, 10.4 S/A | saturation, +602 mV, 10.0 S/A | saturation, +559 mV, 11.4 S/A |
| M13 | cmfb_tail |  | saturation, +41 mV, 10.3 S/A | triode, -75 mV, 9.4 S/A | saturation, +165 mV, 10.7 S/A |
| MR | reference |  | saturation, +472 mV, 9.5 S/A | saturation, +472 mV, 9.5 S/A | saturation, +475 mV, 9.7 S/A |

- The on switches are in triode at every corner, by 0.18 V to 0.20 V. They are meant to be. The IIP3 is set where the tail follows the output, and that curve bends most near the edge of saturation (see Third-order distortion). VREF holds them at nearly the same depth wherever the threshold lies.
- The transconductor keeps 95 mV of VDS over VDSAT at ss_hot, the least of the three corners.
- The PMOS sources keep 0.32 V to 0.37 V over VDSAT, which the output swing of about 80 mV per side does not use up.
- MR stays 0.47 V into saturation, as a diode does.
- The CMFB tail M13 is in saturation at tt and ff_cold and 75 mV into triode at ss_hot, where VREF, and with it the tail's node, sits lowest. We accept it, because the loop keeps its gain and the common-mode rows hold at 1.08 V at ss_hot with margin (see Results). A tail that stayed in saturation there would need a replica and tail in more fingers at a lower current density.

A one-off script with the functions of gmid.oppoint, which is not kept, ran the same operating points on the committed schematic at the two crossings that the project's rows hold. At ss, 1.08 V and -40 C VREF is 0.375 V, the on switch has 79 mV of VDS, 0.33 of its VDSAT, and the transconductor keeps 87 mV over VDSAT. At ff, 1.08 V and 85 C VREF is 0.518 V and the on switch has 90 mV of VDS, 0.31 of its VDSAT. At tt, ss_hot and ff_cold the same script read 0.30, 0.32 and 0.29. With VREF at a fixed 0.44 VDD the same runs read 0.65 at ss, 1.08 V and -40 C and 0.25 at ff, 1.08 V and 85 C.

## CMFB compensation

By a hand estimate (gm of both sources, about 5.6 mS, times the common-mode output resistance, about 6 kohm), the common-mode loop has about 30 dB of gain in the PMOS sources alone, so a grounded capacitor at PG that made PG dominant at 10 MHz would be tens of picofarads. We split the poles instead. Two cap_cmim (CCP, CCN) from PG to the outputs act as a Miller capacitor around the PMOS sources. The unity-gain frequency is then near gm of the OTA over the total Miller capacitance, and the output pole moves out to gm of the sources over the output capacitance. To the differential signal, PG is a quiet node, so each capacitor only adds to the output load.

The weak-inversion pair has about three times the gm of the first core's pair at the same current, so the sizer aims the loop at 40 MHz, which the calibration loop will need, and CCP and CCN come out at 22.95 um square, near their old size. The mirror at L = 1 um keeps its pole well above that. The sign-off rows of overshoot and settling hold the loop on the extracted core (see Results).

## Gain prediction

The sizer predicts the conversion gain as (2/π) times the input divider, gm, the share of the RF current that reaches the switches, and the output resistance of each side. All terms come from the tables at the predicted bias of each corner.

- The output resistance is the rppd load in parallel with the PMOS source's output resistance and with the switched branch. The LO commutates the output's IF voltage onto the tail as a square wave. The tail capacitance takes it up as a switched-capacitor conductance of 4 fLO Ctail, beside gds of the transconductor. The on switch is a common-gate stage over that tail admittance Y, so the branch adds gds,sw Y / (Y + gm,sw + gmb,sw + gds,sw) at the output.
- The RF current of the transconductor divides between the switch's source, with admittance gm,sw + gmb,sw + gds,sw, and the transconductor's own gds and the tail capacitance at fLO.

The switches are in triode at every corner, at nearly the same depth, since VREF follows their threshold. By the tables at the bias that the sizer predicts for the committed core, gds,sw is 4.59, 3.86 and 5.30 mS against gm,sw of 3.17, 2.86 and 3.38 mS at a VDS of 88, 92 and 84 mV at tt, ss_hot and ff_cold, and the common-gate expression covers that region. The switched branch comes to 2.8, 2.7 and 2.8 kohm at the three corners, which loads the 5000 ohm resistors more than the PMOS sources do. With VREF at a fixed 0.44 VDD the switches lay deepest at ff_cold, where the branch came near 1/Y, and least deep at ss_hot.

The sizer finds the tail voltage of each corner by a bracketed search between 30 mV of VDS on the switch and on the transconductor. An earlier fixed-point search stopped short at ff_cold, where the switch needs much more gate drive for each millivolt of VDS that it loses. It put the tail at 0.457 V against 0.523 V now, and `gmid op-points` reads 0.517 V in the schematic. `tests/test_oppoint.py` holds the predicted tail within 15 mV of the schematic's at every corner (6.3 to 6.8 mV in its run on this version).

We checked the output resistance alone on the first core, with 1.6 mA branches, by a differential 10 uA current at 1 MHz into the outputs with the LO running and no RF. Those one-off runs are not kept. The model gave 554, 576 and 498 ohm at tt, ss_hot and ff_cold against 556, 579 and 506 ohm in the runs.

| Design | Corner | Schematic bench | Predicted |
|---|---|---|---|
| committed | tt | 13.13 dB | 13.50 dB |
| committed | ss_hot | 11.36 dB | 11.72 dB |
| committed | ff_cold | 14.28 dB | 14.74 dB |
| r_load = 4400 ohm | ss_hot | 10.97 dB | 11.32 dB |
| r_load = 4400 ohm | ff_cold | 13.94 dB | 14.39 dB |

The model reads 0.35 dB to 0.46 dB high on both designs, and it puts ss_hot and ff_cold of the 4400 ohm design in the bench's order. The 4400 ohm design takes the committed spec with smaller loads, since the committed 5000 ohm stand at the top of load.r_load's range. The schematic figures of the committed core come from `signoff sim signoff/mixer.toml gain --schematic --corner CORNER`, and those of the 4400 ohm design from `tests/test_design.py`, which runs both designs again in every CI run, holds each prediction within 1.5 dB of the bench and compares the predicted order of ss_hot and ff_cold with the bench's. `tests/test_readme.py` adds a third design, with 1.2 mA branches and 2200 ohm loads, at ss_hot (12.32 dB predicted against 12.30 dB in its run on this version), and a fourth, with 0.8 mA branches in the spec that the sizer's refusal suggested (12.29 dB against 11.90 dB).

## Third-order distortion

### What sets it

We separated the parts of the core with `python3 -m gmid.study iip3`. It runs the twotone bench on the schematic with each choice of three parts replaced by study elements: the transconductor by a linear transconductance around its bias, the quad by a commutator that holds both tails at their mean voltage and steers their currents with the LO, and the load (PMOS sources and CMFB) by fixed source currents with the resistor midpoint held at the output common mode. The study elements stay in the study's netlists and never enter the block. The study elements take their values from an operating-point run of the same command, averaged over both LO states. Both runs below used a 20 ps largest step, at which the step study held the first lean core's IIP3 within 0.3 dB. Where the IM3 is small, as on the committed core at tt, 20 ps reads up to 3 dB low (see The design).

First lean core (0.52 VDD output common mode, 2700 ohm loads), from a run of the command on the sizes of 1bc3ded:

| Real parts | tt gain | tt IIP3 | ss_hot gain | ss_hot IIP3 |
|---|---|---|---|---|
| all | 12.91 dB | -0.03 dBm | 11.90 dB | -0.85 dBm |
| transconductor and quad | 14.20 dB | 0.00 dBm | 13.43 dB | -1.15 dBm |
| transconductor and load | 16.69 dB | +1.45 dBm | 14.62 dB | +0.99 dBm |
| quad and load | 16.17 dB | +0.77 dBm | 14.39 dB | -0.06 dBm |
| transconductor | 18.34 dB | +21.35 dBm | 16.34 dB | +15.46 dBm |
| quad | 17.54 dB | +4.35 dBm | 15.95 dB | +2.10 dBm |
| load | 17.19 dB | +1.17 dBm | 15.06 dB | +0.86 dBm |
| none | 18.85 dB | +17.21 dBm | 16.79 dB | +15.41 dBm |

Every part made ideal raises the gain, so we compare output intercepts (IIP3 plus gain). At tt the transconductor alone reaches +39.7 dBm, so its own g3 plays no part. The quad with the real transconductor reaches +14.2 dBm, the load alone +18.4 dBm, and the quad alone, with an ideal transconductor, +21.9 dBm. Leaving out the transconductor alone, the IM3 of these runs lies within 35 degrees of one phase, so the parts add, and +14.2 dBm and +18.4 dBm together give the +12.8 dBm of the whole core within 0.1 dB. At ss_hot the pattern is the same, 1.8 dB to 3.9 dB lower.

The mechanism is therefore at the output, and it works on the output swing, not on the gate swing.

- The on switch is in triode, so the tail follows the output's IF voltage, along a curve that bends most near the edge of saturation. The transconductor's output conductance and the tail capacitance, recharged at every LO edge, draw a current from that tail voltage, and its third-order part reaches the output. An ideal transconductor removes its gds and its drain capacitance, 61 % of the tail admittance by the tables at tt, and the quad's share drops by 7.7 dB.
- The PMOS sources at 0.52 VDD kept only 0.17 V to 0.34 V over VDSAT, and their output characteristic bends over the output swing.

The review's run with VREF at 0.63 VDD fits this picture. It brought the switches to the edge of saturation, where the tail curve bends most, and took headroom from the PMOS sources, so the IIP3 fell.

### The design

The output common mode moves the switches along the tail curve and gives or takes the PMOS headroom at once. Lowering it takes the switches deeper into triode, away from the bend of the tail curve near the edge of saturation, and gives the PMOS sources headroom. It also lowers the gain, since in deep triode the switched branch loads the output with about the tail admittance, so larger loads bring the gain back. We ran the twotone bench on the schematic at 20 ps for a series of size sets from the sizer, in a one-off script with the functions of gmid.budget that is not kept. Each set differs from the first lean core only in the keys named, except that the sets of 0.43 VDD and below also carry the CMFB of the committed core.

| Size set | tt gain | tt IIP3 | ss_hot gain | ss_hot IIP3 | ff_cold gain | ff_cold IIP3 |
|---|---|---|---|---|---|---|
| first lean core | 12.91 dB | -0.03 dBm | 11.90 dB | -0.85 dBm | | |
| transconductor L 0.26 um | 14.24 dB | -1.36 dBm | 12.60 dB | -1.78 dBm | | |
| PMOS source L 1 um | 13.22 dB | -0.44 dBm | 12.15 dB | -1.36 dBm | | |
| vocm 0.46 VDD | 11.52 dB | +10.99 dBm | 10.99 dB | +1.36 dBm | | |
| vocm 0.46 VDD, 2900 ohm | 11.82 dB | +10.74 dBm | 11.34 dB | +0.93 dBm | 12.14 dB | +6.14 dBm |
| vocm 0.45 VDD, 2900 ohm | 11.59 dB | +9.88 dBm | 11.12 dB | +1.63 dBm | 11.97 dB | +8.42 dBm |
| vocm 0.45 VDD, 3100 ohm | 11.85 dB | +9.48 dBm | 11.44 dB | +1.26 dBm | 12.19 dB | +9.22 dBm |
| vocm 0.44 VDD, 3100 ohm | 11.62 dB | +8.53 dBm | 11.20 dB | +2.07 dBm | 12.02 dB | +8.53 dBm |
| vocm 0.43 VDD, 3200 ohm | 11.38 dB | +8.07 dBm | 10.88 dB | +3.32 dBm | 11.91 dB | +6.15 dBm |
| vocm 0.42 VDD, 3400 ohm | 11.38 dB | +7.61 dBm | 10.88 dB | +3.64 dBm | 11.94 dB | +3.50 dBm |
| vocm 0.40 VDD, 3600 ohm | 11.17 dB | +9.48 dBm | 10.59 dB | +4.01 dBm | 11.81 dB | +3.51 dBm |
| vocm 0.44 VDD, 3300 ohm, 0.3 dB coupling loss, at 10 ps | 12.29 dB | +11.36 dBm | 11.74 dB | +1.16 dBm | | |

A 20 ps step reads small IM3 less well. For the set of 0.44 VDD with 3100 ohm loads the bench at 10 ps gives +11.59 dBm at tt, 3.1 dB above the 20 ps run, and +1.82 dBm at ss_hot, within 0.3 dB of it. The sets from 0.46 VDD down also take the switch gm/ID target of the spec down with the switches' VDS (5.6 S/A from 0.46 to 0.44 VDD, 5 S/A at 0.43 and 0.42 VDD, 4.5 S/A at 0.40 VDD), since that target only checks the assumed bias. A longer transconductor or longer PMOS sources made the IIP3 worse. The longer transconductor raises the tail capacitance with its width, and the longer sources need more fingers for the same current and headroom. Below 0.44 VDD the ss_hot IIP3 still rises, but the schematic gain at ss_hot falls under 10.9 dB, which leaves the gain row too little margin after extraction. We took 0.44 VDD with 3100 ohm loads. The gain bench on its extracted core (`signoff sim signoff/mixer.toml gain --corner CORNER`) gave 10.49 dB at tt, 10.21 dB at ss_hot and 10.82 dB at ff_cold, so extraction took 1.0 dB to 1.2 dB, more than on the first lean core. For margin we raised the loads to 3300 ohm and cut the coupling loss to 0.3 dB, which trades about 0.6 dB of IIP3 for 0.5 dB of gain by the sizer's figures. These were the committed sizes until VREF followed the threshold. On them the twotone bench at 10 ps gives +11.36 dBm at tt and +1.16 dBm at ss_hot on the schematic, and +9.67 dBm, +2.15 dBm and +9.58 dBm at tt, ss_hot and ff_cold on the extracted core.

On that core our goal of +8 dBm at every corner held at tt and ff_cold and missed at ss_hot by 5.9 dB. At ss_hot the low supply and the slow threshold put the switches nearest the edge of saturation, where the tail curve bends most, and no output common mode that is a fixed fraction of VDD puts them deep in triode at ss_hot without costing the gain at the other corners. The same command on the size set of 0.44 VDD with 3100 ohm loads, before that trim:

| Real parts | tt gain | tt IIP3 | ss_hot gain | ss_hot IIP3 |
|---|---|---|---|---|
| all | 11.57 dB | +8.62 dBm | 11.10 dB | +2.45 dBm |
| transconductor and quad | 12.42 dB | +3.03 dBm | 12.30 dB | +5.40 dBm |
| transconductor and load | 18.01 dB | +3.66 dBm | 16.05 dB | +3.18 dBm |
| quad and load | 16.64 dB | +7.28 dBm | 15.11 dB | +4.54 dBm |
| transconductor | 19.40 dB | +20.73 dBm | 17.43 dB | +15.03 dBm |
| quad | 17.70 dB | +2.41 dBm | 16.25 dB | +9.57 dBm |
| load | 18.51 dB | +3.44 dBm | 16.50 dB | +3.14 dBm |
| none | 19.90 dB | +17.17 dBm | 17.88 dB | +15.12 dBm |

At tt the share of the quad with the real transconductor and that of the load now lie 173 degrees apart and largely cancel, which gives the +8.6 dBm. At ss_hot they lie 80 degrees apart and add. Their output intercepts there are +17.7 dBm for the quad with the real transconductor and +19.6 dBm for the load alone, so a clear gain at ss_hot needs both.

### The reference that follows the threshold

With VREF at a fixed 0.44 VDD the crossings of the supply and temperature that the specification names missed two rows on the extracted core. At ss, 1.08 V and -40 C the cold raised the slow threshold and left an on switch at 0.65 of its VDSAT, near the bend of the tail curve, and the IIP3 fell to -3.56 dBm. At ff, 1.08 V and 85 C the switches lay deepest in triode and the switched branch took the gain to 9.81 dB. The diode MR puts VREF a gate-source voltage under VDD, so the switches' VDS follows their threshold and the supply, and every corner and crossing sits at 0.29 to 0.33 of VDSAT (see Operating points).

At a fixed depth the gain still rises at the cold, by 1.6 dB from ss_hot to ss, 1.08 V and -40 C on the schematic, and the IIP3 at the cold falls with it. A deeper VREF lowers the gain at ss_hot, and larger loads raise the gain at the cold as well, so loads and depth alone left the IIP3 at ss, 1.08 V and -40 C near +0.5 dBm on the schematic. A larger coupling loss cuts the transconductor's share of the IM3 along with the gain, and the larger loads buy the gain back. We swept RR2, the loads and the coupling capacitors on the schematic with the gain bench at ss_hot and the twotone proxy at ss, 1.08 V and -40 C, in one-off scripts with the functions of gmid.budget that are not kept.

| RR2 | Loads | Coupling capacitor side | ss_hot gain | IIP3 at ss, 1.08 V, -40 C |
|---|---|---|---|---|
| 38 um | 3300 ohm | 22.44 um | 11.34 dB | +0.09 dBm |
| 33 um | 3300 ohm | 22.44 um | 11.12 dB | +0.55 dBm |
| 33 um | 3600 ohm | 22.44 um | 11.47 dB | +0.18 dBm |
| 29 um | 3600 ohm | 22.44 um | 11.25 dB | +0.52 dBm |
| 25 um | 3900 ohm | 22.44 um | 11.28 dB | +0.51 dBm |
| 25 um | 4200 ohm | 22.44 um | 11.54 dB | +0.26 dBm |
| 25 um | 4400 ohm | 13.6 um | 10.75 dB | +1.62 dBm |
| 25 um | 5000 ohm | 16 um | 11.55 dB | +0.57 dBm |
| 25 um | 5000 ohm | 13.6 um | 11.14 dB | +1.25 dBm |

A longer RR2 carries less current and puts VREF higher, 0.48 VDD at tt for 38 um and 0.46 VDD for 29 um in the operating-point runs of the same scripts. We took 0.45 VDD, which the sizer meets with 23.07 um of RR2, with 5000 ohm loads and 0.6 dB of coupling loss, a capacitor of 15.74 um. On the extracted core it holds 10 dB of gain at ss_hot by 0.14 dB and 0 dBm of IIP3 at ss, 1.08 V and -40 C by 1.12 dB (see Results). The loads stand at the top of load.r_load's range, so the gain at ss_hot has no further room there.

### The prediction

The sizer predicts the IIP3 from three terms, each from the tables at the predicted bias of each corner, added with their signs as IM3-to-fundamental ratios.

- The transconductor's own g3 on the gate swing.
- The switch term. For output voltages and added RF currents around the bias, the sizer solves the tail voltage at which the on switch, with its gate at VDD, carries the transconductor's current at that tail voltage plus the added current. It fits a polynomial surface to the tail voltage and to the transconductor's current over that grid. The third-order coefficients in the output voltage, and in the output voltage times the RF current squared, give the current that the transconductor and the tail capacitance (as 4 fLO Ctail) draw from the output.
- The PMOS sources' third-order output conductance, d3 ID / dVDS3 / 6 from the tables.

The two output terms act on the output swing at the predicted gain and output resistance. A DC sweep of the on switch over the transconductor in ngspice gives the tail curve's slope within 0.1 % and its bend within 10 % of the tables' figures at tt (`tests/test_design.py::test_tail_surface_against_a_dc_sweep_of_switch_and_transconductor`).

| Size set | tt predicted | tt schematic | ss_hot predicted | ss_hot schematic | ff_cold predicted | ff_cold schematic |
|---|---|---|---|---|---|---|
| first lean core | -1.33 dBm | -0.03 dBm | -1.70 dBm | -0.85 dBm | | |
| transconductor L 0.26 um | -2.83 dBm | -1.36 dBm | -2.47 dBm | -1.78 dBm | | |
| PMOS source L 1 um | -1.86 dBm | -0.44 dBm | -2.41 dBm | -1.36 dBm | | |
| vocm 0.46 VDD | +11.35 dBm | +10.99 dBm | +0.18 dBm | +1.36 dBm | | |
| vocm 0.46 VDD, 2900 ohm | +10.71 dBm | +10.74 dBm | -0.34 dBm | +0.93 dBm | +3.38 dBm | +6.14 dBm |
| vocm 0.45 VDD, 2900 ohm | +7.36 dBm | +9.88 dBm | +0.49 dBm | +1.63 dBm | +3.55 dBm | +8.42 dBm |
| vocm 0.45 VDD, 3100 ohm | +6.90 dBm | +9.48 dBm | +0.03 dBm | +1.26 dBm | +3.22 dBm | +9.22 dBm |
| vocm 0.44 VDD, 3100 ohm | +5.73 dBm | +8.53 dBm | +1.05 dBm | +2.07 dBm | +3.62 dBm | +8.53 dBm |
| vocm 0.43 VDD, 3200 ohm | +5.10 dBm | +8.07 dBm | +2.09 dBm | +3.32 dBm | +4.01 dBm | +6.15 dBm |
| vocm 0.42 VDD, 3400 ohm | +4.73 dBm | +7.61 dBm | +3.19 dBm | +3.64 dBm | +4.47 dBm | +3.50 dBm |
| vocm 0.40 VDD, 3600 ohm | +5.07 dBm | +9.48 dBm | +6.69 dBm | +4.01 dBm | | +3.51 dBm |
| vocm 0.44 VDD, 3300 ohm, 0.3 dB coupling loss, bench at 10 ps | +5.15 dBm | +11.36 dBm | +0.48 dBm | +1.16 dBm | +3.61 dBm | |
| committed, VREF following the threshold, bench on the extracted core | +4.32 dBm | at least +5.60 dBm | +8.81 dBm | +3.79 dBm | +0.89 dBm | +3.15 dBm |

The schematic figures are those of the size-set table above (20 ps but for the row at 10 ps), and the last row's bench figures those of Results. The predictions of the size sets are those of the sizer before its tail search was bracketed (see Operating points), on the same spec files, and their ff_cold figures rest on a tail that stopped short. The last row gives this version's prediction. At ss_hot, the lowest corner of every set above 0.42 VDD, the model reads 0.45 dB to 1.3 dB low, and 2.7 dB high for the 0.40 VDD set. At tt it reads up to 3 dB low, and 4.4 dB low for the 0.40 VDD set. At ff_cold, where the switches lie deepest in triode, it reads up to 6 dB low. There the terms cancel in the runs more than in the model, and the quasi-static tail curve misses what shapes that cancellation. On the size sets with a fixed VREF the model was therefore a safe screen for the lowest corner and a pessimistic one elsewhere. `tests/test_design.py` runs the twotone bench's short proxy (tones 10 and 11 MHz above the LO in a 1 us window) at 10 ps and reltol 1e-3 on the committed schematic at tt, ss_hot and ff_cold in every CI run and holds the prediction within 3 dB of it. On the committed core it read +8.18, +3.12 and +2.72 dBm, so the prediction holds at ff_cold, the lowest corner, and misses at tt and ss_hot, which are listed misses. A run of `tests/test_design.py::test_predicted_iip3_within_3_db_of_the_bench` with `-s` on 8e21c4a printed +11.01 dBm at tt and +1.21 dBm at ss_hot for the proxy, within 0.35 dB of the 10 us bench. On the core with VREF at 0.44 VDD the sizer predicted +0.48 dBm at ss_hot against +1.16 dBm in the bench on the schematic, and +5.15 dBm at tt against +11.36 dBm, 6.2 dB low. On the committed core, whose VREF follows the threshold, it predicts +8.81 dBm at ss_hot against +3.79 dBm on the extracted core, 5.0 dB high, and +0.89 dBm at ff_cold against +3.15 dBm, so the model no longer screens the lowest corner safely. Those cases stay in the tests as listed misses. The study puts the quad's and the load's IM3 at tt 173 degrees apart, and the bench shows more of that cancellation than the model.

## Results

The figures below are those of `signoff run signoff/mixer.toml` in the CI run of 07a1ede (`.ci/run` in a fresh clone on this machine, all eight cores), on the RC-extracted core with 19 transistors. The CI run of fc147e3 printed the same figures. The limits are the specification's, and the project's own rows hold the common-mode loop and the two crossings. The twotone bench ran at its RF setting, 15 ps and reltol 1e-5, in four joined slices, and the op and gain benches at 10 ps and reltol 1e-3 (the budget note). A figure marked "at least" is a bound, where the tone lay less than its margin above the run's own numerical floor (the IIP2 note, Numerical floor).

| Corner | Supply | Temperature | Conversion gain | IIP3 | Core current | Common-mode error | CM step overshoot | CM settling |
|---|---|---|---|---|---|---|---|---|
| tt | 1.2 V | 27 C | 11.88 dB | at least +5.60 dBm | 1.301 mA | -11.3 mV | 0.37 % | 15.8 ns |
| ss_hot | 1.08 V | 85 C | 10.14 dB | +3.79 dBm | | -14.2 mV | | 27.1 ns |
| ss_hot | 1.2 V | 85 C | | | 1.258 mA | -13.6 mV | 0.05 % | 23.7 ns |
| ff_cold | 1.32 V | -40 C | 13.05 dB | +3.15 dBm | | | | |
| ff_cold | 1.2 V | -40 C | | | 1.339 mA | -8.9 mV | 2.41 % | 14.8 ns |
| ss, slow and cold | 1.08 V | -40 C | | +1.12 dBm | | | | |
| ff, fast and hot | 1.08 V | 85 C | 10.98 dB | | | | | |

The common-mode error is the output common mode less VREF. The op bench reads both as LO-period means over the same window.

The gain and twotone benches run at each corner's own supply, and the core current row at 1.2 V. The gain bench on the schematic of the same sizes (`signoff sim signoff/mixer.toml gain --schematic --corner CORNER`) gives 13.13 dB, 11.36 dB and 14.28 dB at tt, ss_hot and ff_cold and 12.24 dB at ff, 1.08 V and 85 C, so extraction costs 1.2 dB to 1.3 dB. The twotone's own gain, at -25 dBm per tone, is 11.90 dB, 10.10 dB and 13.08 dB at tt, ss_hot and ff_cold and 11.66 dB at ss, 1.08 V and -40 C.

The IIP3 holds 0 dBm at every corner and at both crossings. Its least margin is 1.12 dB at ss, 1.08 V and -40 C. At tt the larger IM3 tone lies less than its margin above the run's floor of -123.6 dBV, so the post prints a bound there. The gain holds 10 dB with 0.14 dB of margin at ss_hot, the least of any corner.

The stretch row iip2_nominal, the IIP2 of the extracted core with no mismatch, is a bound at every corner: at least +48.0 dBm at tt, +52.1 dBm at ss_hot, +45.1 dBm at ff_cold and +48.3 dBm at ss, 1.08 V and -40 C. The IM2 lies less than the IM2 margin above each run's floor, and at tt and ff_cold under it.

### Passives crossed against the transistors

A one-off script with the functions of gmid.budget and gmid.measure, which is not kept, ran the gain and op benches and the twotone proxy on the extracted netlist of the committed layout at tt, ss_hot and ff_cold with the rppd and cap_cmim corners swapped. Their runs are not part of sign-off.

| Corner | rppd | cap_cmim | Supply | Conversion gain | Proxy IIP3 | Core current at 1.2 V | Common-mode error | CM step overshoot | CM settling |
|---|---|---|---|---|---|---|---|---|---|
| tt | bcs | wcs | 1.2 V | 11.56 dB | +8.42 dBm | 1.302 mA | -11.2 mV | 0.22 % | 18.2 ns |
| tt | wcs | bcs | 1.2 V | 12.16 dB | +8.00 dBm | 1.301 mA | -11.4 mV | 0.91 % | 13.5 ns |
| ss_hot | wcs | bcs | 1.08 V | 10.79 dB | +3.83 dBm | 1.257 mA | -14.6 mV | 0.18 % | 19.9 ns |
| ff_cold | bcs | wcs | 1.32 V | 12.56 dB | +4.23 dBm | 1.341 mA | -8.7 mV | 0.63 % | 12.2 ns |

The proxy is the twotone bench's short form of the budget note (tones 10 and 11 MHz above the LO, 1.5 us) at the RF setting, not the 100 kHz twotone bench. A second one-off run of the four proxy runs on the extracted netlist of the CI run of 07a1ede gave the same IIP3 to 0.01 dB, with the larger IM3 tone 39 dB to 52 dB above each run's own floor. The common-mode columns come from the op bench at each corner's own supply, and the core current from the same bench at 1.2 V. Every figure of the table meets the limit of its row.

Drawn and extracted, the core is 3921.3 um² and passes the kit's DRC deck and LVS. In the same run the faults check planted quad_short, a Metal2 bar from TP to OUTP, which LVS caught. It also planted gm_l_doubled, whose fault entry names the conversion gain row, and that row caught it at 6.93 dB at ss_hot. The fault leaves the output common mode in its row, since VREF at ss_hot sits low and gives the PMOS sources room. On the schematic with the fault's patch applied, `signoff sim signoff/mixer.toml op --schematic --corner ss_hot --at vdd=1.08` read it 21.3 mV under VREF, inside the row's 25 mV, and `gmid op-points` put M1 and M2 3 mV into triode at ss_hot, where the gain falls.

Not yet built or run: the calib and noise benches, the tuner and its pins, and mismatch on the extracted core. The IIP2 note holds the IMD2 model and the known-offset runs on the schematic.
