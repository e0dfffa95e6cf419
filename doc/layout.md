# Mixer core layout

## Design

layout/mixer_core.py draws the mixer core from design/mixer.json with the kit's SG13_dev PCells (nmos, pmos, rppd, cmim and via_stack) and writes build/gds/mixer_core.gds. It reads every width, length, finger count, resistor length and capacitor side from the design file. All placement follows from the PCell outlines, so the same script serves every size the sizer produces. The GDS is a build product and is not committed.

We run it from the project root, as the Makefile's `layout` target does:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/mixer_core.py -rd design=design/mixer.json -rd out=build/gds/mixer_core.gds

KLAYOUT_PATH must point at the kit's klayout folder, or the SG13_dev library does not load and the script stops.

Before it writes the GDS, the script checks its own drawing for shorts, opens and overlapping parts, and stops with a message on any of them.

## Floorplan

The differential parts of the core are symmetric about a vertical axis. The fingers are long, so the NMOS core is narrower and taller than the coupling capacitors above it, and the resistors and the bias block stand beside it. We list the parts from the bottom up.

- Five Metal2 tracks carry IBIAS, CM, VREF, GN and GP below the core, with GN and GP lowest.
- The NMOS core sits in a ptap ring. Its lower row is the transconductor, turned over so that its gates face the tracks. Its upper row is the switching quad, with its gates facing the LO buses. RLP and RLN stand at either side of the ring, level with its top.
- Two side bands stand beside the core, below and outside the load resistors, with the resistor heads down towards the tracks. The left band holds RBP, then the reference divider RR2 and RR1. The right band holds RBN, then the bias mirror MB and M13 with the CMFB input pair M9 and M10 in a ptap ring of their own.
- Four Metal2 buses carry LOP, LON, OUTP and OUTN.
- The PMOS block sits in an NWell with an ntap ring. M7 and M8 stand on the axis, and the CMFB mirror M11 and M12 stands in the same row on the right, where the CMFB risers arrive. The PG bus runs above the gates of the whole row.
- The coupling capacitors CP and CN lie over the NMOS core and the side bands. CCP and CCN lie over the output buses and the PMOS block. Everything under them stays on Metal4 and below.

## Matching

- M1 and M2 are each split into two halves in the order M1a M2a M2b M1b.
- The quad halves stand above the transconductor in four columns, M3a M4a, M5a M6a, M6b M5b and M4b M3b. Each device has one half on each side of the axis, and the two halves are mirror images, so all four switches share one centroid. TP feeds the outer columns and TN the inner ones, straight up from the transconductor half below.
- M7 and M8 are split in the same way, in the order M7a M8a M8b M7b.
- MB and M13 sit next to each other, as do M9 and M10, and M11 and M12.

Odd finger counts split into halves one finger apart. LVS merges the halves back, since they are parallel.

## Routing

Each transistor PCell gets the same wiring. A poly bar joins its fingers above the active area, under a Metal1 gate strap. A Metal1 bus below the active area joins the even contact columns, and a Metal2 strap over the active area joins the odd ones.

| Layer | Use |
|---|---|
| Metal1 | device wiring, the rings, the VSS bus of the transconductor, the VDD bus of the PMOS row, resistor heads and their drops to the tracks, the divider's supply riser |
| Metal2 | drain straps, TP and TN feeds, all tracks and buses, the PG bus, the ground ties of RR2 and of the bias ring to the core ring |
| Metal3 | quad drain and gate risers, transconductor and bias gate stubs, the TP bridge, load resistor risers, the D9 jog at the mirror's gates |
| Metal4 | drains of M7 and M8 down to the output buses, D9 and PG from the CMFB pair up to the PMOS block |
| Metal5, TopMetal1 | capacitor plates, the GP and GN tabs, the output tabs, the PG bar that joins the top plates of CCP and CCN |

The differential nets run as pairs on the same layer with the same length. The GP and GN tracks, the LO buses and the output buses each span the same width. The TP and TN feeds, the gate stubs, the drain risers and the GP and GN tabs are mirror images about the axis. RLP and RLN, RBP and RBN, CP and CN, and CCP and CCN are placed as mirror images. TP needs one Metal3 bridge between its two outer columns, which TN, running through the inner columns, does not need.

A quad half of two fingers is about 1.3 um wide. Its LO stub then narrows to 0.34 um at the gate's outer end, and its drain riser takes the other end, widened to 0.6 um over the gap beside the unit.

The ground ends of the side bands reach the core ring on Metal2, over the Metal1 drops of the resistors in between. D9 leaves its Metal4 riser for a Metal3 jog at the mirror's gates, so it may cross the PG riser. Where the GP and GN tracks pass below the plates, their tabs drop from the lower plate edges. Otherwise they stand beside the outer plate edges.

The VSS bus of the transconductor, the VDD bus of the PMOS row and both supply rings are 1 um of Metal1, and the output buses are 1 um of Metal2. The TP and TN feeds are as wide as the columns, and the Metal3 and Metal4 risers to the output buses are up to 2 um wide.

## Ports

Every port has a pin shape on the metal's pin layer and a text label on both the pin and the text layer.

| Port | Layer | Place |
|---|---|---|
| RFP, RFN | TopMetal1 | on the top plates of CP and CN, at their lower edge |
| LOP, LON | Metal2 | left end of the LOP bus, right end of the LON bus |
| OUTP, OUTN | Metal2 | left end of the OUTP bus, right end of the OUTN bus |
| IBIAS | Metal2 | left end of the IBIAS track |
| VDD | Metal1 | top left corner of the ntap ring |
| VSS | Metal1 | bottom left corner of the NMOS core's ptap ring |

## Self-check

The script checks the drawing in two ways before it writes the GDS.

- No two parts of the same kind overlap. Transistors count by their active area and gate bar, resistors by their outline, ring sides by their active area, and capacitors by their plates, which are checked only against each other.
- Every terminal of every transistor, both ends of every resistor chain, both plates of every capacitor, every track and bus, every ring and every port carries a probe with its net name. A copy of the layout is flattened and its metal from Metal1 to TopMetal1 is connected through the via layers. Two probes of different nets on one piece of metal stop the script as a short, and one net on two pieces stops it as an open.

The check sees metal and vias only. A short through poly or diffusion is left to LVS.

## Sign-off

We check the layout with `signoff run signoff/mixer.toml --only drc,lvs,pex`, and with `signoff extract signoff/mixer.toml mixer_core` while working.

| Check | Result at the committed sizes |
|---|---|
| drc | no violation |
| lvs | 24 devices and 9 ports match |
| pex | 398.1 fF and 491 resistors of wiring |
| area | 4067.2 um2 |

These are the results of `signoff run signoff/mixer.toml --only drc,lvs,pex` on 2026-12-20 at the sizes now committed.

At an earlier size set, with the CMFB mirror in one finger and smaller compensation capacitors, we also drew M7 and M8 in 10 fingers of 19.2 um each at the same width. drc, lvs and pex passed, with an area of 3989.1 um2 against 3568.3 um2 for 16 fingers. The PMOS row grows taller and narrower, and the rest of the layout stays as it is.

We also ran the generator on copies of the project with other sizes, and each passed drc and lvs. They had the widths of the transconductor, the quad, the sources and the mirror halved or raised by half, odd finger counts in the transconductor, the sources and the mirror, resistor lengths halved or raised by half, capacitor sides from 0.6 to 1.4 times, and sizes with 2 um NMOS and 5 um PMOS fingers. Short fingers make a short core, which leaves little height beside it. The side band segments are then shorter and the bands wider, so the layout grows wider than the capacitors.

## Changing sizes

The schematic cells/mixer_core.spice and the layout both come from design/mixer.json. After a change we rerun the netlist writer and this script.

The script stops with a message, rather than drawing a layout it cannot route, when:

- the side bands or the bias block stand taller than the core ring,
- a quad half is too narrow for its drain riser beside its LO stub, as a half of one finger is,
- M12 is too narrow for its drain to pass its gate strap,
- the divider's supply riser would run into RLP,
- a gate tab, an output tab, a drain drop or its jog finds no free span,
- the self-check finds an overlap, a short or an open.

## Planted fault

tests/faults/quad_short.patch adds a Metal2 bar from the TP feed of the first column to the drain strap of M4a, shorting TP to OUTP. The self-check would stop the script on it, so the patch draws the bar after the check and just before the GDS is written. With it, `make layout` writes the GDS and `signoff extract` fails with TP merged into OUTP.

## Kit notes

- The nmos and pmos PCells leave out the contacts of fingers under 0.3 um that are not on a 10 nm grid. We round every finger width to 10 nm. For fingers of 1 um or more, W then differs from the schematic by 0.5 % at most.
- The PCells draw 0.16 um source and drain stripes, too narrow for a Via1 with its enclosure. We widen them to 0.22 um.
- The ntap1 PCell brings an nBuLay with rules of its own, so we draw both rings from Activ, Cont, Metal1 and pSD or NWell.
- A resistor split into segments can land off the 5 nm grid, as 37.09 um in four segments does. We round each segment to the grid.
- The rppd heads and their implant add 1.22 um to the length of each segment's outline, which the side bands allow for.
- Intermediate via_stack pads can fall under the Metal2 minimum area. The script draws every intermediate pad at the full size of the stack's area.
- Two via_stack arrays that overlap on the same layers break the cut spacing. The script leaves out the second one, which lands on the same wires.
- The kit's run_drc.py gives its maximal deck one thread per core unless `--density_thr` says otherwise. We ran it with `--density_thr=2` under `taskset -c 0,1` to keep to two cores.
