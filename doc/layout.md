# Mixer core layout

## Design

layout/mixer_core.py draws the mixer core from design/mixer.json with the kit's SG13_dev PCells (nmos, pmos, rppd, cmim and via_stack) and writes build/gds/mixer_core.gds. It reads every width, length, finger count, resistor length and capacitor side from the design file, and all placement follows from the PCell outlines. The GDS is a build product and is not committed.

We run it from the project root, as the Makefile's `layout` target does:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/mixer_core.py -rd design=design/mixer.json -rd out=build/gds/mixer_core.gds

KLAYOUT_PATH must point at the kit's klayout folder, or the SG13_dev library does not load and the script stops.

Every device is drawn whole, with the finger count of the design file. At the sizes now in design/mixer.json the transconductor and the quad are single fingers of 16 um, M7 and M8 have three fingers of 16 um, and the extracted netlist holds one transistor per finger, 19 in all. Before it writes the GDS, the script checks its own drawing for shorts, opens and overlapping parts, and stops with a message on any of them.

## Floorplan

The core is drawn about a vertical axis. Each differential part on the left has its mirror image on the right, and the common-mode parts stand on the axis. We list the blocks from the bottom up.

- The LOP and LON buses run under the whole cell, LOP above LON.
- The NMOS core row sits in a ptap ring. From left to right it holds M1, M4 and M3, then M5, M6 and M2. The quad order is M4 M3 | M5 M6, so M3 mirrors M5 on LOP and M4 mirrors M6 on LON.
- RBP and RBN stand outside the core ring, each in one segment, with their GP and GN heads level with the lower gate straps of M1 and M2.
- The output channel above the core ring carries OUTP to the left edge and OUTN to the right edge.
- The PMOS block sits in an NWell with an ntap ring. M7 and M11 stand left of the axis, M12 and M8 right of it, so M7 mirrors M8 and M11 mirrors M12. The PG bar runs above all four gates, with the stack to the capacitors' top plates on the axis.
- RLP and RLN stand beside the well, with their OUTP and OUTN heads down at the channel and their CM heads up at the lines. RR2 follows outside RLN on the right, in two segments with both ends up.
- The IBIAS, CM and VREF lines run above the ntap ring, and a Metal2 VDD line lies on the ring's top side.
- The bias block sits on the axis above the lines in a ptap ring of its own, in the order MB M9 | M10 M13 with the gates down. M9 mirrors M10 and MB mirrors M13. The reference diode MR stands right of M13 in the same ring. Its gate stub runs down on Metal3 past the lines to the VDD line, and its source bus runs out to a Metal3 riser down to the VREF line.
- A Metal1 frame runs down both outer edges, clear of the wider side band, and ties the bias ring to the core ring.
- CP and CN lie over the core row, CCP and CCN over the channel and the PMOS block. All wiring under them stays on Metal4 and below.

## Matching and symmetry

The mirror maps TP to TN, GP to GN, OUTP to OUTN and RFP to RFN, and keeps every other net on itself. The following are drawn as exact mirror images, with the same layers, widths and lengths on both sides.

- M1 and M2 with their GP and GN risers, gate stubs, RBP and RBN, and the tabs to CP and CN.
- The TP and TN bars, which share their heights.
- The OUTP and OUTN routes from the quad drains through the Metal4 risers, the channel lines, M7 and M8, RLP and RLN, and the tabs to CCP and CCN, apart from the crossing bars below.
- CP and CN, CCP and CCN, and the TopMetal1 bar that joins the top plates of CCP and CCN on the axis.
- M11 and M12 with the diode patch of M11 and the PG riser of M12 up to the gate straps.
- The Metal4 risers that bring D9 and PG down from M9 and M10. They have the same length and differ only in the height of their landing.

LOP and LON are each symmetric on their own. LOP runs up the axis between the drains of M3 and M5, and LON closes a frame through risers between M1 and M4 and between M6 and M2. Both enter the core on the axis, so their ports at one end of the buses favour neither side. In the extracted netlist LOP reaches the gates of M3 and M5 through 19.6 ohm each, and LON those of M4 and M6 through 26.4 ohm each.

### Gate contacts

The nmos PCell has no gate contact option, so we draw a poly head with a contact and a Metal1 strap 0.18 um beyond the active area at both ends of every finger of M1 to M6. The LOP axis line, the LON frame and the GP and GN risers join the two ends, so each 16 um gate is fed from both ends. The deck accepts the heads as drawn.

### What stays asymmetric

With no device mismatch, the IIP2 of the extracted core is set by the parasitics that differ between the two halves. These remain, with their values in the extracted netlist. The values come from the extraction of the layout at 1bc3ded. The sizes of the present version (3300 ohm loads, the CMFB pair and mirror in 16 um fingers at L = 1 um, smaller Miller capacitors) move the resistor and capacitor outlines, and we have not measured these values again.

- **Crossing outputs.** OUTP joins M4 on the left to M5 on the right, and OUTN joins M6 on the right to M3 on the left. Two nets that are mirror images of each other cannot cross the axis at the same height on the same layer, so the Metal3 bars that cross it take turns in height. An OUTP bar at level i is matched by an OUTN bar at level count - 1 - i, which gives both outputs the same mean height on the drain straps. The quad drains then see 17.548 and 17.456 ohm from the OUTP port against 17.502 and 17.410 ohm from the OUTN port, and the wiring capacitance is 48.82 fF on OUTP against 48.83 fF on OUTN.
- **LON feed.** The LON via on the axis is nearer the lowest crossing bar, which belongs to OUTP. LON couples 2.696 fF to OUTP and 2.660 fF to OUTN. LOP couples 3.265 fF to each.
- **D9 and PG.** M9 and M11 carry D9 on the left of the axis, and M10 and M12 carry PG on the right. The two risers pass the plate edges of CCP and CCN, so OUTP couples 0.97 fF to D9 and 4.03 fF to PG, and OUTN 0.54 fF to D9 and 4.45 fF to PG. Both nets are common mode, and the differences are small beside CCP and CCN.
- **Reference.** MR and RR2 stand right of the axis, and the left side band holds RLP alone. RR2 reaches the frame through a Metal2 stub on the right. We have not measured the coupling of OUTP and OUTN to VSS and VDD since RR1 gave way to MR.
- **TP and TN.** Their wiring is an exact mirror image, but the output bars pass over it at different heights. The extracted values differ by 0.007 fF and by 0.014 ohm at most.
- **Ports and pins.** LOP, OUTP and IBIAS have their pins at the left end of their lines, and LON and OUTN at the right end. VDD and VSS have their pins at left corners of their rings. The pins are labels on metal that is itself symmetric.

GP and GN, and RFP and RFN, extract identically. Via arrays are centred on their areas and snapped to the 5 nm grid, so mirrored areas carry mirrored arrays.

The twotone bench prints this IIP2 as the stretch row iip2_nominal. The figures of earlier CI runs came at 10 ps and reltol 1e-3, where the accuracy study of the budget note finds the IM2 of the extracted core wrong by more than its own size. The review's rerun of the ff_cold deck of 74a90bb at reltol 1e-4 read the IM2 34.6 dB lower than the +45.0 dBm run, so that figure was numerical error, and the bounds of the CI run on dc77605 came from floors that the same error raised.

At the accuracy study's tight reference (2.5 ps, reltol 1e-4) the twotone proxy, with its IM2 at 1 MHz, reads the IM2 of the core without mismatch at -122.1, -116.8 and -138.0 dBV at tt, ss_hot and ff_cold. That is a nominal IIP2 of +73.1, +67.4 and +89.5 dBm. At tt the tighter run (1.25 ps, reltol 1e-5) reads the IM2 within 1.0 dB, and its phasor lies -140.3 dBV from the reference's, 18 dB under the IM2. The twotone study's reference run of the 100 kHz twotone at tt resolves +70.3 dBm, 36.4 dB over its floor. So at tt the layout's asymmetry sets a nominal IIP2 of +70 to +73 dBm. At ff_cold the tighter run and the reference differ by -141.3 dBV, as much as the IM2 itself, so the nominal IIP2 there is about +85 dBm or more and lies at the numerical limit of the reference. ss_hot had no tighter run. None of these runs tells which of the asymmetries above sets the IM2.

In the CI run on 2db8912, at the RF setting of 15 ps and reltol 1e-5 in four slices, the row printed bounds of at least +51.6, +55.1 and +52.2 dBm at tt, ss_hot and ff_cold, since the steps at the joins raise each run's floor to -128 to -132 dBV (the design note, Results). The sign-off bench therefore cannot resolve a nominal IIP2 of +70 dBm, while the calibrated IIP2 row needs only +50 dBm.

## Routing

Every S/D column of the core row has its own Metal2 strap over the full finger. Horizontal Metal3 bars across the row join the straps of one net, at 14 levels over the 16 um fingers. The PMOS and bias units keep the scheme of the earlier layout. A Metal1 bus below the active area joins the sources, a Metal2 strap over it joins the drains, and a poly bar above it joins the gates.

| Net | Layers | Route |
|---|---|---|
| TP, TN | Metal2, Metal3 | straps of M1, M4 and M3 (M2, M6, M5), joined by bars at shared heights |
| OUTP, OUTN | Metal2 to Metal5 | quad drain straps, crossing bars, 0.4 um Metal4 riser from the outer drain to the channel, 1 um channel line to the port, Metal4 drops from M7 (M8), drop from RLP (RLN), stack from the top of the M7 (M8) drain strap to the CCP (CCN) plate |
| GP, GN | Metal1, Metal2 to Metal5 | gate straps at both ends, 0.3 um riser outside M1 (M2), stub across the ring to RBP (RBN), stack to the CP (CN) plate between RBP and the ring |
| RFP, RFN | TopMetal1 | top plates of CP and CN |
| LOP | Metal1 to Metal3 | gate straps of M3 and M5 joined across the axis at both ends, 0.44 um axis line, 1.6 um via and Metal3 drop on the axis to the bus |
| LON | Metal1 to Metal4 | Metal2 frame through the gate straps of M4 and M6, 1.6 um via and Metal4 drop on the axis to the bus |
| VSS | Metal1, Metal2 | core ring with a Metal1 sheet from the outer column of M1 and M2, bias ring, frame down both edges, stub from RR2 |
| VDD | Metal1, Metal2 | ntap ring, source buses of the PMOS row standing on the ring's bottom side, VDD line on the ring's top side, Metal3 gate stub of MR |
| PG | Metal2 to TopMetal1 | gate patches of M7 and M8, PG bar, PG riser of M12, Metal4 riser from M10, stack on the axis to the TopMetal1 bar between CCP and CCN |
| D9 | Metal1, Metal2, Metal4 | gate straps of M11 and M12 joined across the axis, diode patch on M11, Metal4 riser from M9 |
| CM, VREF, IBIAS | Metal1 to Metal3 | 0.6 um lines above the PMOS block, resistor drops, Metal3 gate stubs of the bias block, Metal3 riser from the source bus of MR, IBIAS risers outside the side bands from RBP and RBN |
| TAIL | Metal1, Metal2 | source bus of M9 and M10, Metal2 from the drain of M13 |

Both rings of the core row and the PMOS block are 1 um of Metal1 and the bias ring 0.5 um.

### Supply networks

Each source bus of the PMOS row stands on the bottom side of the ntap ring, which joins the buses. We no longer draw the Metal1 bar that ran across all four buses from one side of the ring to the other. It lay beside the ring's bottom side over the width of the block, so every tap and source of VDD had two paths to every other. Once the extraction keeps only the device terminals, such parallel paths leave a resistor between almost every pair of them. Without the bar the VDD network keeps a resistor to each neighbour only.

The ntap ring itself is unchanged, with its contact rows on all four sides, as are the ptap rings of the core row and the bias block. Every well and the substrate still have a closed tap ring around their devices. No wire is narrower than before, and no current path gives up a via array.

## Ports

Every port has a pin shape on the metal's pin layer and a text label on both the pin and the text layer.

| Port | Layer | Place |
|---|---|---|
| RFP, RFN | TopMetal1 | on the top plates of CP and CN, at their lower edge |
| LOP | Metal2 | left end of the LOP bus |
| LON | Metal2 | right end of the LON bus |
| OUTP, OUTN | Metal2 | left and right ends of the output channel |
| IBIAS | Metal2 | left end of the IBIAS line |
| VDD | Metal1 | top left corner of the ntap ring |
| VSS | Metal1 | bottom left corner of the core ring |

## Self-check

The script checks the drawing in two ways before it writes the GDS.

- No two parts of the same kind overlap. Transistors count by their active area and gate bars, resistors by their outline, ring sides by their active area, and capacitors by their plates, which are checked only against each other.
- Every S/D column and gate strap of the core row, every terminal of the other transistors, both ends of every resistor chain, both plates of every capacitor, every line and bus, every ring and every port carries a probe with its net name. A copy of the layout is flattened and its metal from Metal1 to TopMetal1 is connected through the via layers. Two probes of different nets on one piece of metal stop the script as a short, and one net on two pieces stops it as an open.

The check sees metal and vias only. A short through poly or diffusion is left to LVS.

## Sign-off

We check the layout with `signoff run signoff/mixer.toml --only drc,lvs,pex`, and with `signoff extract signoff/mixer.toml mixer_core` while working. These results come from that command, run on the working tree of this step with the sizes now in design/mixer.json.

| Check | Result |
|---|---|
| drc | no violation |
| lvs | 24 devices and 9 ports match |
| transistors in the extracted netlist | 18 |
| pex | 243.6 fF and 221 resistors of wiring |
| area | 3377.6 um2, 56.7 um by 59.6 um |

### Cost of the extracted netlist

We time a 50 ns run of the gain bench at tt with a 10 ps step and ngspice's `rusage all`, on the netlist that pex writes.

| Netlist | R | C | matrix non-zeroes | total analysis time |
|---|---|---|---|---|
| schematic | 0 | 0 | 530 | 3.4 s |
| with the bar across the PMOS source buses | 319 | 464 | 4609 | 7.7 s |
| as drawn now | 229 | 435 | 4023 | 5.6 s |

These were one-off probe runs, not kept. The times vary by about 1 s from run to run on a shared machine, and the table gives the fastest of each. The budget note gives the cost per simulated microsecond of the whole bench. What remains is mostly the capacitors. The extraction spreads the coupling between two nets over up to four nodes of each, so the 435 capacitors link most nets at several nodes. Eight of the nodes are the lower poly heads of the rppd segments, which Magic reads as floating pieces, and they alone carry 112 of the capacitors. The VSS network keeps 87 resistors, as the substrate taps of 16 devices stay separate terminals.

## Changing sizes

The schematic cells/mixer_core.spice and the layout both come from design/mixer.json. After a change we rerun the netlist writer and this script.

We ran the generator on copies of the project with other sizes, with the netlist written again from each, and each passed drc and lvs. These were one-off runs of the drc and lvs checks on the script as it stood before the supply change above, and their copies are not kept.

- Quad fingers of 8 um in pairs, M1 and M2 in two fingers of 12 um, M7 and M8 in four fingers of 12 um, and M11 and M12 in two fingers of 8 um, at 3092.5 um2.
- Every resistor 1.5 times longer and every capacitor side 1.3 times larger, at 4397.3 um2. RLP, RLN, RBP and RBN then bend into three segments each.
- Quad fingers of 8 um, M1 and M2 of 10 um, M7 and M8 in three fingers of 12 um, resistors at 0.6 times and capacitor sides at 0.7 times, at 2181.0 um2.
- M1 and M2 in three fingers of 8 um, quad fingers of 12 um, M7 and M8 in five fingers of 12 um, and M11 and M12 in three fingers of 8 um, at 3418.7 um2.

Fingers of different lengths in the core row share their bar levels over the shorter finger. When M1 has interior source columns, Metal3 VSS bars join them to its outer one. With fingers under about 13 um, or under about 17 um when M1 has interior source columns, each half of the bar pattern is shorter than a whole pair of blocks, so OUTP and OUTN no longer meet the drain straps at the same mean height.

The script stops with a message, rather than drawing a layout it cannot route, when:

- two devices of a mirrored pair differ in size, as an M5 of 20 um against an M3 of 16 um does,
- a device of the core row is not an sg13_lv_nmos,
- the core fingers leave room for fewer than two OUTP and two OUTN bars,
- M11 is too narrow for its diode patch to reach its gate strap,
- the D9 or PG riser misses its landing in the PMOS block,
- a tab to a capacitor falls outside its plate,
- a resistor segment or a via finds no room,
- the self-check finds an overlap, a short or an open.

## Planted fault

tests/faults/quad_short.patch adds a Metal2 bar across M4 from its source strap (TP) to its drain strap (OUTP). The self-check would stop the script on it, so the patch draws the bar after the check and just before the GDS is written. With it, `make layout` writes the GDS and LVS fails with TP merged into OUTP. We applied the patch to a copy of this step's working tree and ran `make layout`, `signoff extract signoff/mixer.toml mixer_core` and `signoff run signoff/mixer.toml --only lvs` there. Both report port OUTP with the three extra source and drain terminals of TP. `patch -p1 --dry-run` applies the patch cleanly to the working tree.

## Kit notes

- The nmos and pmos PCells leave out the contacts of fingers under 0.3 um that are not on a 10 nm grid. We round every finger width to 10 nm. For fingers of 1 um or more, W then differs from the schematic by 0.5 % at most.
- The PCells draw 0.16 um source and drain stripes, too narrow for a Via1 with its enclosure. We widen them to 0.22 um.
- The nmos PCell ends its poly 0.18 um beyond the active area and has no gate contact of its own. We add the poly heads at both ends.
- A via_stack from Metal2 to Metal3 with one cut is 0.29 um wide, as its pads take the 0.05 um end cap across the strap. It does not fit a 0.22 um strap, so the core bars are 0.72 um tall and take a column of two cuts.
- The ntap1 PCell brings an nBuLay with rules of its own, so we draw all rings from Activ, Cont, Metal1 and pSD or NWell.
- A resistor split into segments can land off the 5 nm grid, as 37.09 um in four segments does. We round each segment to the grid.
- The rppd heads and their implant add 1.22 um to the length of each segment's outline, which the side bands allow for.
- Intermediate via_stack pads can fall under the minimum area of 0.144 um2 on Metal2 to Metal5. The script draws every intermediate pad at the full size of the stack's area, and widens areas that are still too small, such as the 0.46 um heads of the 0.5 um resistors.
- Two via_stack arrays that overlap on the same layers break the cut spacing. The script leaves out the second one, which lands on the same wires. Where a bar meets a riser, it draws only the deeper stack.
- Metal1 lines wider than 0.15 um that run side by side for more than 1 um need 0.22 um of space (M1.e), not 0.18 um. The LOP axis line is 0.44 um wide for that reason.
- Magic names each rppd body in the pex netlist by its lower left corner, so the bodies of mirrored resistors get different names. We compare them by position.
- The kit's run_drc.py gives its maximal deck one thread per core unless `--density_thr` says otherwise. A direct call should pass `--density_thr=2` and run under `taskset -c 0,1` to keep to two cores.
