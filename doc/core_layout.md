# Core layout

The core (lirano_core) is drawn by layout/lirano_core.py, which places the kit's PCells (sg13_lv_nmos and
sg13_lv_pmos, cap_cmim, rppd, ntap1) made in KLayout and adds the wiring with gdstk. `make layout` writes
build/gds/lirano_core.gds, which is built and never committed. The device sizes sit in one table (SIZES) at
the top of the script, so a width change in cells/lirano_core.spice is followed by one edit there.

![Core layout](img/core_layout.png)

The picture is made by layout/plot_core.py from the layout of commit 46f908d (`$PYTHON_EXE layout/plot_core.py`,
2026-12-25). The cell is 184 um by 238 um (43792 um2).

## Floorplan

The layout is mirrored about the vertical centre line. TANKP devices are on the left, TANKN devices on the
right.

| Region | Contents |
|---|---|
| bottom centre | cross-coupled pair in one row, guard ring, TAIL on Metal2 below it |
| centre column | seven bank units stacked on the centre line, then the three bank bias drivers |
| above the drivers | varactors, three rows of 14 fingers a side |
| top centre | varactor bias resistors (RV), the SETTLE inverter and the two bypass PMOS |
| wings, bottom to top | divider cap C1 (with C2 and RG outboard), centring cap CF, coupling cap CC |
| top edge | port bars VBIAS and VTUNE (Metal4), VDD (Metal5); B0 to B2 and SETTLE on Metal3 |
| bottom edge | VSS bar (Metal3), joined to the guard ring and the wing VSS rails |

The tank nodes run on two TopMetal2 buses, 9 um wide, from the pair's drains up over the unit caps, with
straps of the same metal out to the wing caps. Each cap's top plate (TopMetal1) is the tank side and is
reached through a TopVia2 array, so the tank never goes below TopMetal1 except at the two drain stacks.

Every port has a label on its metal in the top cell (text type 25). The bank's inner nets also carry labels
(xu2a/na and so on). The seven units are identical, so without them the extraction cannot tell the units
apart and names their nets by coordinates. With them, the extracted netlist keeps xu2a_na, which the tune
and top testbenches probe.

## Matching

The pair is one row of 66 fingers of 10 um. The 64 active fingers are grouped in pairs that share a drain
strip, and the pairs follow the pattern ABBA along the row, so both devices have the same centroid and see
the same gradient. One dummy finger sits at each end, with gate, source and drain all on TAIL, so the end
fingers of M1 and M2 have the same neighbours as the inner ones. M1's gates join on a rail above the row
and M2's on a second rail above it. A p+ guard ring with contacts all round encloses the pair.

The wing caps of the two sides are mirror images. The divider of each gate sits on the opposite side from
the device it drives (C1P, whose top plate is TANKN, is in the right wing and feeds M1 on the left), so
both gate nets run the width of the pair on their rails and leave it with the same length of Metal2.

The bank units are each symmetric about the centre line (CP left, switch in the middle, CN right), and the
order in the column is U2A, U1A, U2B, U0, U2C, U1B, U2D. The bit-0 unit is in the middle and each higher bit
is spread symmetrically about it, so a vertical gradient moves every code by the same fraction.

The resistors are bent in the PCell, and the schematic gives the same l and b: RV as 44 stripes of 51.79 um,
RG and the unit resistors as four stripes (18.05 um and 8.955 um). The model's effective length,
(b + 1) l plus about 0.73 um a bend for the 0.5 um resistors and 1.27 um for the 1 um ones, comes to the
original 2310 um, 76 um and 38 um within 0.01%.

## Tank capacitance per side

The figures are for code 4 and VTUNE 0.6 V at tt. The MIM values come from the kit's model at the drawn
sizes (1.5 fF/um2 and 0.04 fF/um). The device figures come from a small-signal run of the schematic
devices at their running bias (ngspice AC at 2.4 GHz, dev deck, not kept). The wiring is the total that the
extraction puts on TANKP (signoff run signoff/lirano_core.toml, CELL.wiring_fF about 1100 fF for all nets).

| Part | fF | Note |
|---|---|---|
| centring cap CF | 2347 | fixed, 39.5 um square |
| bank, code 4 | 534 | four units on (123 each), three off (14 each) |
| varactor with its coupling cap | 642 | 5.0 pF CC in series with the varactor at VTUNE 0.6 V |
| divider | 356 | C1 (1.60 pF) into C2 and the other device's gate |
| pair | 180 | drain junctions and gate-drain overlap of one device |
| wiring | 94 | 45 fF of it to TAIL, between the drain and source bands of the pair |
| total | 4153 | |

The table leaves out the buffer and detector inputs on the tank and the pair at full swing. With the
per-finger netlist and a 2382 fF centring cap, the tune testbench measured 2.318 GHz at this code and tune
(`signoff sim signoff/lirano.toml tune --corner tt`, extracted core, 2026-12-25), which is 4.71 pF a side
with the 1 nH half of the inductor against 4.47 pF in the table at that time; part of the difference was
the pair's per-finger fringe (next section).

The largest wiring term is the pair's own Metal2: the drain and source bands cross the same fingers. The
schematic's estimate was 20 fF a side. Extraction also loads the nodes behind the tank: about 80 fF on each
varactor gate (mostly the coupling cap's bottom plate), 38 fF on each divider node and 12 fF on each bank
switch node. Together with the per-finger fringe of the next section they lowered the band by 2.0% at its
low end and 4.1% at its high end (tune testbench at tt, per-finger netlist).

## The netlist that is simulated

signoff extracts the layout with Magic, which writes one device for each finger: 64 for the pair, 84 for
the varactors and 42 for the bank switches. The kit's MOS parameters scale the outer fringe capacitance
by the number of fingers (cfrw = 2e-16/ng), so a finger simulated alone carries about 2 fF of fringe on its
drain and on its source where the same finger inside the multi-finger device that the PCell draws carries
0.06 fF. On the pair that came to about 62 fF more on each side of each device, between the tank and TAIL.
`make pex` therefore runs `signoff extract` for Magic's netlist and tools/merge_fingers.py, which merges
the fingers that share all four nets and their length into one device (widths, finger counts, areas and
perimeters summed) and keeps every wiring capacitor and resistor. signoff simulates that netlist (the
cell key `extracted`) after matching it against the schematic and checking its capacitance against
Magic's. Magic puts the area of a diffusion shared by several devices on one of them, and gives the
others as=0, for which the kit's model computes a default area. In the merged netlist that is one
device, the varactor on vgp (as=0 after merging, so the kit gives it about 16.6 um2 of source and
16.0 um2 of drain on VTUNE where Magic had 0 and 16.9 um2); in Magic's per-finger netlist it was 83
varactor fingers. The ISF bench's own finger merge (tools/isf/setup.py) now finds nothing to merge,
in this netlist or in the schematic; it was written when signoff simulated Magic's netlist as it was. The merged netlist also simulates
faster: a core-alone run at tt took 126 s against 215 s
(dev deck, 2026-12-25).

With the per-finger netlist the band sat 3.3% lower at code 4 (tank resonance in a small-signal run at
tt) and the centring cap had been cut to 2.10 pF; with the merged netlist it is 2.35 pF.

## Tuning of the extracted core

The tune testbench of signoff/lirano.toml simulates the extracted core with the schematic inductor, tail,
buffers and detector (`signoff sim signoff/lirano.toml tune --corner X`, one corner a run, commit b6c59ff,
2026-12-25). The schematic figures are those of the README, with the wire estimates.

| Figure | tt | slow | fast | Schematic tt, slow, fast |
|---|---|---|---|---|
| lowest frequency (GHz) | 2.2555 | 2.1851 | 2.3348 | 2.2384, 2.1637, 2.3219 |
| highest frequency (GHz) | 2.6439 | 2.5609 | 2.7375 | 2.6545, 2.5619, 2.7585 |
| smallest code overlap (%) | 6.31 | 5.80 | 6.88 | 6.51, 5.94, 7.15 |
| largest code step (%) | 1.28 | 1.35 | 1.15 | 1.40, 1.47, 1.28 |
| smallest tune span (%) | 7.20 | 6.63 | 7.79 | 7.49, 6.84, 8.15 |
| largest device voltage (V) | 1.408 | 1.272 | 1.539 | 1.401, 1.264, 1.534 |

## Checks

The core has its own configuration, signoff/lirano_core.toml (DRC, LVS, extraction and row
core_oscillates). `make check-layout` runs tools/layout_rules.py on the GDS, which measures the latch-up
tie distance (LU.b, 20 um) and the wide-metal spacing rules itself, and its tests.
