# Primitives of the relaxation clock tile

The relaxation clock's tile is built from matched groups that aeglay draws as cells of their own, each with its schematic, its record and its own DRC, LVS and extraction in `signoff run`. This guide covers the transistor groups (the npn13G2 rows and the interdigitated hv MOS mirrors) and the passives (the rppd arrays and the cap_cmim timing capacitor). The tile places these cells and joins them.

| cell | devices | matched as | size (um) | area (um2) | first drawn (um2) |
|---|---|---|---|---|---|
| `npn_pair` | Q1, Q2, two units each | common centroid, ABBA | 42.60 x 15.27 | 650.50 | 812.01 |
| `cascode_pair` | Q5, Q6, two units each | common centroid, ABBA | 42.60 x 13.35 | 568.71 | 751.25 |
| `follower_clamps` | Q3, Q4, D1, D2, one unit each | mirror images about the row's centre | 42.60 x 11.43 | 486.92 | 629.73 |
| `reference_npn` | QREF, eight units of Nx = 4 | one array | 124.90 x 11.43 | 1427.6 | 1823.9 |
| `bias_npn` | QRF, DW1, DW2, one unit each | unmatched neighbours | 35.90 x 12.07 | 433.31 | 583.9 |
| `tail_mirror` | MT1 x 5, MT2 x 5, MR, 16 / 8 um hv NMOS | MT1 and MT2 on one centroid, MR at it | 122.26 x 23.08 | 2821.8 | 4819.8 with the single units |
| `tail_sources` | MF1, MF2, MC, MFR, MCT x 2, the same unit on NG | none | 76.16 x 21.80 | 1660.3 | in `tail_mirror` |
| `bias_mirror` | MP0 x 8, MPO x 8, MPY, MPW, MPS x 4, 4 / 4 um hv PMOS | MP0 and MPO on one centroid | 80.40 x 22.72 | 1826.7 | 2328.8 |
| `load_strings` | R_A1, R_B1, R_A2, R_B2, 2 + 3 units of 1 x 15.2 um rppd a side | R_A1 and R_A2, and R_B1 and R_B2, on the row's centre | 20.12 x 23.78 | 478.45 | 640.57 |
| `reference_resistor` | R_REF, eight units of 1 x 54.67 um rppd in series | one array | 16.04 x 61.33 | 983.73 | 1109.6 |
| `cascode_resistor` | R_CAS, 0.5 x 155 um rppd folded by three bends | none | 5.38 x 43.22 | 232.52 | 314.23 |
| `timing_cap` | C_T, four cap_cmim units of 21.615 um | the two units whose top plate is E1 with the two whose top plate is E2, on one centroid, in one ABBA row | 122.92 x 23.42 | 2954.5 | 3255.0 as 2 x 2 |

The areas are signoff's `CELL.area_um2` figures from `signoff run signoff/relaxation_clock.toml --only drc,lvs,pex` on 2026-12-24 (signoff 1.6c), on the cells of commit d63e3dc, and for `npn_pair`, `cascode_pair` and `timing_cap` from the signoff run of commit febc057, after the buses were parted by side and C_T re-centred. The first-drawn areas are the same figures of 2026-12-23 on the cells of commit 2c96d00, 17,069 um2 in all, against 14,507 um2 now. The cells were compacted for the tile: every bus is 0.4 um wide at the wide-line space (Mn.e), and each ring stands 0.6 um outside what its cell holds, where it stood 1 um outside. Guard rings stay separate, so neighbouring cells keep at least the Activ space (Act.b, 0.21 um) between their rings.

The npn13G2 cells now take 1.64 to 2.28 times the bounding box of their units, dummies included, where they took 2.1 to 2.8 times. Nearly all of what remains is height: each cell is 2.4 um wider than its row, and 4.3 to 8.2 um taller, from the buses above and below the row and the ring. `npn_pair` and `cascode_pair` carry free tracks between the buses of their two sides (Rows of npn13G2, below), which cost 1.92 and 0.64 um of height.

| cell | units | bounding box of the units (um2) | cell over units |
|---|---|---|---|
| `npn_pair` | 6 | 40.20 x 7.11 = 285.8 | 2.28 |
| `cascode_pair` | 6 | 285.8 | 1.99 |
| `follower_clamps` | 6 | 285.8 | 1.70 |
| `reference_npn` | 10 | 122.50 x 7.11 = 871.0 | 1.64 |
| `bias_npn` | 5 | 33.50 x 7.11 = 238.2 | 1.82 |

The pictures below are written from each cell's GDS by `make pictures` (scripts/layout_picture.py, in KLayout with the kit's layer colours).

## npn13G2 rows

![npn_pair](primitives_npn_pair.png)

![cascode_pair](primitives_cascode_pair.png)

![follower_clamps](primitives_follower_clamps.png)

![reference_npn](primitives_reference_npn.png)

![bias_npn](primitives_bias_npn.png)

Each npn13G2 cell is one row of units of one Nx, drawn by `aeglay/layout/npn_group.py` from an `aeglay.cells.NpnGroupSize`. The units sit at the pitch of the PCell's pSD frame (6.7 um for Nx = 1, 12.25 um for Nx = 4), so that the frames abut, with a dummy at each end of the row. A substrate guard ring tied to VSS surrounds the row and its buses.

| terminal | strap | bus |
|---|---|---|
| collector | Metal1, up from the collector contact | Metal2, above the row |
| emitter | Metal3, up from the emitter plate | Metal2, above the collector buses |
| base | Metal1, down from the base contact | Metal2, below the row |

Every strap of a terminal runs to the farthest track of that terminal, whichever bus it lands on, so that all units are wired alike. The buses of a common-centroid group's nets run the whole row, so that both devices see the same wiring. Other nets run only over the units that use them, and nets whose spans do not meet share a track. In a mirror group the units right of the row's centre are placed as mirror images of those on the left, straps included, so that Q3 and Q4, and D1 and D2, see mirrored wiring. A diode (base on its collector, as D1, D2, QRF, DW1 and DW2) is tied by a Metal1 bar beside its emitter and needs no base bus. A bus of the ring's own net (the emitters of QREF and DW2) runs into the ring's sides and meets its Metal1 there. A net that has buses both above and below the row is joined by a Metal3 strap clear of the emitter straps.

A cell may give its bus order instead (`NpnGroupSize.bus_order`), the nets of each side from the row outward, with free tracks where it leaves one. `npn_pair` runs C1, a free track, E1, E2, a free track and C2 above the row, and B1, a free track and B2 below it. `cascode_pair` runs L1, C1, a free track, C2 and L2. So no bus of one side runs beside a bus of the other side at the least space, where each such pair coupled about 8 fF, which a switching edge sees twice because the two sides swing opposite ways (doc/analysis.md, Frequency window). The order must name each bus of its side once, and `validate()` refuses one that does not.

The dummies have collector, base and emitter shorted together and to the ring's Metal1. The guard ring (`aeglay.layout.guard_ring.surround`) is a closed frame of pSD Activ 0.5 um wide with one row of contacts and Metal1 over it, drawn 0.6 um outside everything that the cell holds.

`npn_pair` is drawn by the same generator, through `aeglay.cells.npn_pair_group`.

To draw a row of another size, you give `NpnGroupSize` the cell name, the Nx, the row as device names and `dummy`, the C, B and E nets of each device, the matched groups and the ports. The row must put each pair of a mirror group at mirror positions, or the size is refused.

## hv MOS mirrors

![tail_mirror](primitives_tail_mirror.png)

![tail_sources](primitives_tail_sources.png)

![bias_mirror](primitives_bias_mirror.png)

`aeglay/layout/mos_mirror.py` draws a mirror of sg13_hv_nmos or sg13_hv_pmos units from the kit's nmosHV and pmosHV PCells (ng = 1), from an `aeglay.cells.MirrorSize`: the unit (w, l), the devices with their unit counts and drain nets, the common gate and source nets, the matched devices, a centre unit and the number of rows.

### Order of the units

The matched devices fill a block of slots, the same columns in every row. The block has as many rows as the mirror and the fewest columns that hold the matched units, an odd number where a centre unit takes the centre slot. `mos_mirror.order` tries every split of the slots between the matched devices whose offsets from the block's centre sum to zero for each device, so that every centroid sits on that centre, and takes the split with the fewest neighbours of the same device across and up. Slots that the matched units leave take single units, left to right from the top row. The other single units stand on both sides of the block, as evenly over the rows as they go, a row left shorter than the others ends in a second dummy, and a dummy closes each end of every row.

| cell | rows, left to right |
|---|---|
| `tail_mirror` | dummy MT1 MT2 MT1 MT2 MT2 MR MT1 MT2 MT1 MT1 MT2 dummy |
| `tail_sources` | dummy MF1 MF2 MC MFR MCT MCT dummy |
| `bias_mirror` | dummy MPY MPW MP0 MPO MP0 MPO MP0 MPO MP0 MPO MPS dummy |
| | dummy MPS MPS MPO MP0 MPO MP0 MPO MP0 MPO MP0 MPS dummy |

The record of each cell holds these rows (`parameters.order`). MT1 and MT2 have five units each, and five units in two rows cannot sum to a zero offset, so the tails stay one matched row of eleven units with MR at its centre, over which C_T lies in the tile (doc/relaxation_clock.md, Layout). The single units of the same mirror (MF1, MF2, MC, MFR and the comparator's tail MCT) are the same 16 / 8 um unit on NG and stand in `tail_sources`, a row of their own, over which the tile places CY. MCAS, MNJ and MNG are units of the same size, but their gates are BR and J, not NG, so the tile places them in a device row. With more than one row, a strip of ties under each row's source rail keeps the middle rows within the latch-up distance.

### Wiring

Each unit's gate poly is carried up to a contact row and a Metal1 pad, which a Via1 joins to the row's gate bus (Metal2) above it. Below the row lies a channel of Metal2 tracks. The drain and source strips of each unit are carried down it on Metal1 straps, the drain to its drain net's track and the source to the source rail, the last track, which runs out into the ring's sides and meets its Metal1 there. The drain buses of the matched devices run the length of the matched block, so that they are alike. The bus of a single unit covers its own strap. Buses that do not meet share a track.

A net with buses in more than one row, and a diode whose drain is the gate line (MP0 on P), is joined by a Metal3 strap through the rows. A dummy has its gate on the ring's top side (first row) or on the source rail of the row above, and its drain and source on its own row's source rail.

### Ties

The ring around a mirror is its row of ties: pSD Activ (a substrate tie) around an NMOS mirror, and Activ without pSD inside the NWell (an NWell tie) around a PMOS mirror, which one NWell holds whole. The kit's latch-up rules ask for every N+ Activ within 20 um of a substrate tie (LU.b) and every P+ Activ in NWell within 20 um of an NWell tie (LU.a). The matching check reads both distances, LU_b and LU_a, from the kit's technology parameters.

### Dummies in LVS

signoff's LVS drops a MOS device whose gate, drain and source are on one net, and it dropped the npn13G2 dummies, whose terminals are all on VSS, in the same way. The schematics that aeglay writes for these cells (`aeglay.cells.mos_mirror`, `aeglay.cells.npn_group`) therefore leave the dummies out. In the signoff run above, LVS matched 11 devices of the 13 units drawn in `tail_mirror`, 6 of the 8 in `tail_sources` and 22 of the 26 drawn in `bias_mirror`, the two, two and four dummies dropped, and likewise every npn13G2 cell without its two dummies.

## rppd arrays

![load_strings](primitives_load_strings.png)

![reference_resistor](primitives_reference_resistor.png)

`aeglay/layout/resistor_array.py` draws equal rppd units side by side in one row, from an `aeglay.cells.ResistorArraySize`: the unit (w, l), the strings with their unit counts and end nets, and the order of the units in the row, each named STRING_NUMBER or `dummy`. The units sit at the width of their pSD, so that the implants abut, and a dummy closes each end of the row. A substrate guard ring tied to VSS surrounds them.

Each string runs through its units in the order of their numbers. Its first unit enters at the top, and each unit leaves at the other end, so the joins between its units alternate between Metal2 tracks above the row and tracks below it. A string that continues another one (R_B1 after R_A1 at T1) enters at the end where the other one left, so the two meet on one track. Each unit's end reaches its track on a Metal1 strap with a Via1. The ports are pins on their tracks, and each inner node of a string carries a label of its own name, so that the matching check can name every unit. An end on the ring's net, and both ends of a dummy, run straight to the ring's Metal1.

`load_strings` holds both sides' load strings, R_A of two units and R_B of three. Five units a side cannot share a centroid in a row of ten, so a dummy holds the row's centre slot and the units of each string sum to zero offset from it.

| offset from the centre | -5 | -4 | -3 | -2 | -1 | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| unit | RB1_3 | RA1_1 | RB2_2 | RB2_1 | RA2_2 | dummy | RA2_1 | RB1_2 | RB1_1 | RA1_2 | RB2_3 |

So R_A1 and R_A2 share a centroid, R_B1 and R_B2 share it too, and with them the units of side 1 and side 2. The taps T1 and T2 each join neighbouring units, one pitch apart, on the tracks above the row, and the clamp nodes L1 and L2 leave below it at mirror positions (-5 and +5).

`reference_resistor` holds R_REF, its eight units in series from X to VSS, each join between neighbours.

### R_CAS

![cascode_resistor](primitives_cascode_resistor.png)

`cascode_resistor` holds R_CAS alone, drawn by `resistor_array.build_folded` from an `aeglay.cells.FoldedResistorSize`. The kit's rppd PCell folds it with three bends into four stripes. LVS and extraction give an rppd the length of its PolyRes area over its width, and the bends add PolyRes of their own, so each stripe is drawn shorter than a quarter of 155 um. The generator draws one trial variant, reads the PolyRes that the bends add, and sets the stripe so that the area over the width is exactly the schematic's 155 um (37.865 um stripes, `tests/test_passives.py`). The schematic keeps R_CAS as the straight resistor `rppd w=0.5u l=155u`, and LVS matches the two.

signoff's extracted netlist writes the device back as the PCell's own stripe and bends (`rppd l=37.865u w=0.5u b=3`), which the kit's model simulates with its bends. The PCell's own estimate is 79,086 ohm for this drawing against 79,784 ohm for the straight 155 um, so the extracted R_CAS is 0.87 % lower than the schematic's. R_CAS sets VCAS, whose margin (doc/relaxation_clock.md) is far wider than that.

Both ends of the resistor come out below it, each on a Metal2 bus, the left end (VDD) on the upper bus and the right end (VCAS) on the lower one. Each bus runs from its own end outward to the cell's edge, so neither lies over the other, and the tile's router reaches each with a via stack from above. While both buses ran the full width of the cell, the one way into VCAS passed under VDD's bus, and the tile's VCAS pin found no track once C_T was re-centred (doc/relaxation_clock.md, Floorplan).

## cap_cmim array

![timing_cap](primitives_timing_cap.png)

`aeglay/layout/cap_array.py` draws `timing_cap`, the four cap_cmim units of C_T (21.615 um), from an `aeglay.cells.CapArraySize`. They sit in one ABBA row, with the top plates on E1, E2, E2 and E1 and each bottom plate on the other net, as the schematic draws the units each way round. So the two units whose top plate is E1 and the two whose top plate is E2 share the row's centre. A narrow cap_cmim dummy of 8.255 x 21.615 um, both plates on VSS, closes each end of the row (design review, finding 14). The dummies are as wide as it takes for the MIM of the row to span the eleven tail units and their dummies under it in the tile. `CapArraySize.span` gives that span (119.445 um), and the generator widens the dummies to what the units and their gaps leave of it, a grid step short at most, so that a new size of C_T keeps the span.

| position | dummy | 1 | 2 | 3 | 4 | dummy |
|---|---|---|---|---|---|---|
| top plate | VSS | E1 | E2 | E2 | E1 | VSS |
| bottom plate | VSS | E2 | E1 | E1 | E2 | VSS |

Each plate is reached without a wire over another unit. In the gap between units of unlike top plates (1 and 2, 3 and 4), a TopMetal1 leg from each unit's top plate ends over a Metal5 tab from the other unit's bottom plate, and a TopVia1 joins them (one join low in the gap and one high). Between the two middle units, whose top plates are both E2, a TopMetal1 bar joins the top plates and a Metal5 bar below it joins the bottom plates of E1. Every join is between like nets, so each net reaches its two top plates and two bottom plates. The gap between the units is the least that holds these joins under the kit's rules, read from its files: the Metal5 space (Mn_b), the TopVia1 and its enclosures (TV1_a, TV1_c, TV1_d), the TopMetal1 width and space (TM1_a, TM1_b), and the TopMetal1 space to MIM (MIM.e, from the kit's DRC deck). It comes to 2.925 um. The dummies' plates join a Metal5 strap outside each end of the row, and a Metal5 bar below the row joins both straps and carries the VSS pin.

The pins E1 and E2 are the Metal5 tabs of the two low joins to the right, E1 in the gap between units 1 and 2 and E2 in the gap between units 3 and 4, so that a via stack from below reaches each net alike, between the plates, where the tile's VSS plane has an opening for it. A two-row array keeps TopMetal1 legs out of the top plates of its top row as its pins, and its like neighbours must stand in a column, not in a row (`CapArraySize.validate`).

The joins of E1 are those of E2 turned round, except the middle bars, which put a short Metal5 bar on E1 and a TopMetal1 bar on E2. An exact mirror image of E1 onto E2 cannot be drawn: each net reaches both halves of the row, so a wire of E1 and its mirror image, a wire of E2, would cross the mirror axis at the same point on the same layer.

`scripts/net_capacitance.py` sums the capacitance of each net in an extracted netlist, to ground (VSS, node 0 and Magic's untied substrate) and to the other named nets, and fails when two nets differ to ground by more than 10 %. On `timing_cap`'s netlist (`signoff extract signoff/relaxation_clock.toml timing_cap`, 2026-12-24, commit d63e3dc) it reads the following.

```
net_capacitance: E1: 19.833 fF to VSS,0,untied_substrate, 10.071 fF to E2
net_capacitance: E2: 19.648 fF to VSS,0,untied_substrate, 10.071 fF to E1
net_capacitance: PASS E1 and E2 differ by 0.94 % to ground (limit 10 %)
```

The 10.1 fF between E1 and E2 adds 0.34 % to C_T (about 2.98 pF). The reference's loop capacitor CY (8 um) is placed by the tile.

### Passive dummies in LVS

signoff's LVS drops a device whose terminals all sit on one net. In the signoff runs above, Magic extracted 13 rppd devices in `load_strings`, 10 in `reference_resistor` and 8 cap_cmim devices in `timing_cap`. The 3, 2 and 4 dummies, each with both ends or both plates on VSS, were dropped, and netgen matched the rest against schematics that leave the dummies out. No drawn alternative to a shorted dummy was needed.

## Matching check

`aeglay/checks/matching.py` reads each cell's GDS and its record (`build/gds/CELL.json`). It finds every npn13G2 by its TRANS marker and the emitter windows and C, B and E labels inside it, every MOS unit by its channel (gate poly over Activ), every rppd by its PolyRes body and every cap_cmim by its MIM. The npn13G2, MOS and cap_cmim units are found from the drawn shapes alone, so a copy of a cell flattened into its top cell is judged as the cell itself (tests/test_matching.py); an npn13G2's outline is its TRANS marker widened by the PCell's 0.9 um pSD ring, and a cap_cmim's is its MIM widened by the Metal5 enclosure Mim_c. The rppd finder still groups the PolyRes body and the Metal1 pins by PCell instance, so a flattened resistor cell stops with an error. It traces the nets of each terminal through the gate poly and the metal stack up to TopMetal2, and names each unit by the device of the record whose nets it carries. An rppd unit is a unit of the string between two of whose consecutive nodes it sits. A unit with every terminal on the dummy net is a dummy. `make check-matching` runs it on every cell, and CI runs that target.

| check | passes when |
|---|---|
| devices | every unit carries the nets of one device of the record, or is a dummy, and each device has the number of units its record gives |
| dummies | every row of units ends in a dummy at both ends and leaves one gap between every two neighbours |
| centroid | the centroids of a common-centroid group's devices coincide exactly on the 5 nm grid, with the centre unit, if any, at that point |
| mirror images | each pair of a mirror group sits at mirror positions about the centre of its row, between the row's two ends |
| guard ring | one merged pSD Activ shape is a rectangular frame whose hole holds every npn13G2 or rppd unit, under one closed Metal1 ring on the ring's net, contacted along every side with no stretch longer than 6 um (LU_d) |
| ties | every MOS unit's Activ lies within LU_b (NMOS) or LU_a (PMOS) of a contacted tie of its kind |

The gap of a row is the most common space between the bodies of neighbouring units, so a row whose dummies are narrower than its units, as in `timing_cap`, is held to it as well. A dummy moved off that gap fails, even where it is still a dummy. A record that names a single unit as part of a common-centroid group is refused, because a single unit has no centroid to share. Such devices are drawn as mirror images or as neighbours outside the group. A missing or unreadable GDS or record stops the check with an error, which counts as a failure.

The ring's contact gaps are measured along each side, from either end of the side and between neighbouring contacts, and a side owns the corner squares at both of its ends. The kit's DRC and the extraction see neither a ring with one side uncontacted nor a cut in its Metal1, which is why the check looks for both. `npn_pair`'s ring has 122 contacts on its bottom and top sides and 37 on each of its left and right sides. Its largest gap is 0.300 um, on the left and right sides, and 0.250 um on the bottom and top, which follow by hand from the 0.16 um contact, the 0.345 um pitch and the 42.40 um and 13.15 um sides (tests/test_matching.py).

## Results

The figures below come from `signoff run signoff/relaxation_clock.toml --only drc,lvs,pex` on 2026-12-23 (signoff 1.6c), on the cells built by `make layout netlist`.

| cell | DRC | LVS | wiring (`CELL.wiring_fF`) |
|---|---|---|---|
| `npn_pair` | no violation | 4 devices and 7 ports match | 49.95 fF |
| `cascode_pair` | no violation | 4 devices and 6 ports match | 40.91 fF |
| `follower_clamps` | no violation | 4 devices and 8 ports match | 10.72 fF |
| `reference_npn` | no violation | 8 devices and 3 ports match | 50.61 fF |
| `bias_npn` | no violation | 3 devices and 5 ports match | 6.85 fF |
| `tail_mirror` | no violation | 17 devices and 10 ports match | 328.2 fF |
| `bias_mirror` | no violation | 22 devices and 6 ports match | 132.8 fF |
| `load_strings` | no violation | 10 devices and 6 ports match | 47.88 fF |
| `reference_resistor` | no violation | 8 devices and 2 ports match | 93.75 fF |
| `cascode_resistor` | no violation | 1 device and 3 ports match | 15.11 fF |
| `timing_cap` | no violation | 4 devices and 3 ports match | 63.09 fF |

The extracted wiring of each net of `npn_pair`, summed over every capacitor on it in signoff's pex netlist, is given below, from the run above and from the signoff run of commit febc057, after the buses were parted by side. In the first, the compacted buses stood at the least space in the order C1, C2, E1, E2, so each bus coupled most to its neighbours, C2's bus ran beside E1's and C1's beside C2's. In the second, C1, E1, E2 and C2 run from the row outward with a free track between each collector and its emitter, and a free track parts B1 from B2. The cell's wiring fell to 35.17 fF, C1 to C2 to 0.40 fF and B1 to B2 to 2.32 fF. E1 and E2 still couple 8.27 fF, across the 2.82 pF of C_T.

| net | Q1, first run | Q2, first run | Q1, commit febc057 | Q2, commit febc057 |
|---|---|---|---|---|
| collector | 11.8 fF | 18.4 fF | 7.07 fF | 7.16 fF |
| base | 11.3 fF | 11.7 fF | 5.74 fF | 6.18 fF |
| emitter | 19.1 fF | 12.8 fF | 13.58 fF | 13.38 fF |

The plan's area table (architecture, The tile) counts the PCells' own bounding boxes: 3,140 um2 for the 20 hv NMOS units, 950 um2 for the hv PMOS devices and 1,411 um2 for the npn13G2 devices. After compaction the cells above come to 15,554 um2. The tile lays C_T over the tail mirror and places the cells and the devices of no group in 18,296 um2 (doc/relaxation_clock.md, Layout).
