# Primitives of the relaxation clock tile

The relaxation clock's tile is built from matched groups that aeglay draws as cells of their own, each with its schematic, its record and its own DRC, LVS and extraction in `signoff run`. This guide covers the transistor groups: the npn13G2 rows and the interdigitated hv MOS mirrors. The tile places these cells and joins them.

| cell | devices | matched as | size (um) | area (um2) |
|---|---|---|---|---|
| `npn_pair` | Q1, Q2, two units each | common centroid, ABBA | 43.40 x 18.71 | 812.01 |
| `cascode_pair` | Q5, Q6, two units each | common centroid, ABBA | 43.40 x 17.31 | 751.25 |
| `follower_clamps` | Q3, Q4, D1, D2, one unit each | mirror images about the row's centre | 43.40 x 14.51 | 629.73 |
| `reference_npn` | QREF, eight units of Nx = 4 | one array | 125.70 x 14.51 | 1823.9 |
| `bias_npn` | QRF, DW1, DW2, one unit each | unmatched neighbours | 36.70 x 15.91 | 583.9 |
| `tail_mirror` | MT1 x 5, MT2 x 5, MR, MF1, MF2, MC, MFR, MCT x 2, 16 / 8 um hv NMOS | MT1 and MT2 on one centroid, MR at it | 178.38 x 27.02 | 4819.8 |
| `bias_mirror` | MP0 x 8, MPO x 8, MPY, MPW, MPS x 4, 4 / 4 um hv PMOS | MP0 and MPO on one centroid | 81.20 x 28.68 | 2328.8 |

The areas are signoff's `CELL.area_um2` figures from `signoff run signoff/relaxation_clock.toml --only drc,lvs,pex` on 2026-12-23 (signoff 1.6c).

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

The dummies have collector, base and emitter shorted together and to the ring's Metal1. The guard ring (`aeglay.layout.guard_ring.surround`) is a closed frame of pSD Activ 0.5 um wide with one row of contacts and Metal1 over it, drawn 1 um outside everything that the cell holds.

`npn_pair` is drawn by the same generator, through `aeglay.cells.npn_pair_group`. Its layout is the one it had before the generator was generalised: the GDS of the old `aeglay/layout/npn_pair.py` and of the new one agree on every layer and every label (an XOR of the two merged layers, run on 2026-12-23, left nothing).

To draw a row of another size, you give `NpnGroupSize` the cell name, the Nx, the row as device names and `dummy`, the C, B and E nets of each device, the matched groups and the ports. The row must put each pair of a mirror group at mirror positions, or the size is refused.

## hv MOS mirrors

![tail_mirror](primitives_tail_mirror.png)

![bias_mirror](primitives_bias_mirror.png)

`aeglay/layout/mos_mirror.py` draws a mirror of sg13_hv_nmos or sg13_hv_pmos units from the kit's nmosHV and pmosHV PCells (ng = 1), from an `aeglay.cells.MirrorSize`: the unit (w, l), the devices with their unit counts and drain nets, the common gate and source nets, the matched devices, a centre unit and the number of rows.

### Order of the units

The matched devices fill a block of slots, the same columns in every row. `mos_mirror.order` tries every split of the slots between the matched devices whose offsets from the block's centre sum to zero for each device, so that every centroid sits on that centre, and takes the split with the fewest neighbours of the same device across and up. A centre unit (MR) takes the centre slot, which needs an odd number of rows and columns. The single units are split evenly between the rows and between the two sides of the block, and a dummy closes each end of every row.

| cell | rows, left to right |
|---|---|
| `tail_mirror` | dummy MF1 MF2 MC MT1 MT2 MT1 MT2 MT2 MR MT1 MT2 MT1 MT1 MT2 MFR MCT MCT dummy |
| `bias_mirror` | dummy MPY MPW MP0 MPO MP0 MPO MP0 MPO MP0 MPO MPS dummy |
| | dummy MPS MPS MPO MP0 MPO MP0 MPO MP0 MPO MP0 MPS dummy |

The record of each cell holds these rows (`parameters.order`). `tail_mirror` stays in one row, because its centre unit MR needs an odd number of rows and its eleven matched units fill no block of three rows. It is 178.38 um long. If the tile needs it shorter, MR must leave the centre or the tails must change their unit count. MCAS, MNJ and MNG are units of the same size, but their gates are BR and J, not NG, so the tile places them.

### Wiring

Each unit's gate poly is carried up to a contact row and a Metal1 pad, which a Via1 joins to the row's gate bus (Metal2) above it. Below the row lies a channel of Metal2 tracks. The drain and source strips of each unit are carried down it on Metal1 straps, the drain to its drain net's track and the source to the source rail, the last track, which runs out into the ring's sides and meets its Metal1 there. The drain buses of the matched devices run the length of the matched block, so that they are alike. The bus of a single unit covers its own strap. Buses that do not meet share a track.

A net with buses in more than one row, and a diode whose drain is the gate line (MP0 on P), is joined by a Metal3 strap through the rows. A dummy has its gate on the ring's top side (first row) or on the source rail of the row above, and its drain and source on its own row's source rail.

### Ties

The ring around a mirror is its row of ties: pSD Activ (a substrate tie) around an NMOS mirror, and Activ without pSD inside the NWell (an NWell tie) around a PMOS mirror, which one NWell holds whole. The kit's latch-up rules ask for every N+ Activ within 20 um of a substrate tie (LU.b) and every P+ Activ in NWell within 20 um of an NWell tie (LU.a). The matching check reads both distances, LU_b and LU_a, from the kit's technology parameters.

### Dummies in LVS

signoff's LVS drops a MOS device whose gate, drain and source are on one net, and it dropped the npn13G2 dummies, whose terminals are all on VSS, in the same way. The schematics that aeglay writes for these cells (`aeglay.cells.mos_mirror`, `aeglay.cells.npn_group`) therefore leave the dummies out. In the signoff run above, LVS matched 17 devices of the 19 units drawn in `tail_mirror` and 22 of the 26 drawn in `bias_mirror`, the two and four dummies dropped, and likewise every npn13G2 cell without its two dummies.

## Matching check

`aeglay/checks/matching.py` reads each cell's GDS and its record (`build/gds/CELL.json`). It finds every npn13G2 instance by its emitter windows and every MOS unit by its channel (gate poly over Activ). It traces the nets of each terminal through the gate poly, Metal1 and up to Metal4, and names each unit by the device of the record whose nets it carries. A unit with every terminal on the dummy net is a dummy. `make check-matching` runs it on every cell, and CI runs that target.

| check | passes when |
|---|---|
| devices | every unit carries the nets of one device of the record, or is a dummy, and each device has the number of units its record gives |
| dummies | every row of units ends in a dummy at both ends and holds its units at one pitch |
| centroid | the centroids of a common-centroid group's devices coincide exactly on the 5 nm grid, with the centre unit, if any, at that point |
| mirror images | each pair of a mirror group sits at mirror positions about the centre of its row, between the row's two ends |
| guard ring | one merged pSD Activ shape is a rectangular frame whose hole holds every npn13G2 unit, under one closed Metal1 ring on the ring's net, contacted along every side with no stretch longer than 6 um (LU_d) |
| ties | every MOS unit's Activ lies within LU_b (NMOS) or LU_a (PMOS) of a contacted tie of its kind |

The pitch of a row is the most common spacing between its neighbouring units. A dummy moved off that pitch fails, even where it is still a dummy. A record that names a single unit as part of a common-centroid group is refused, because a single unit has no centroid to share. Such devices are drawn as mirror images or as neighbours outside the group. A missing or unreadable GDS or record stops the check with an error, which counts as a failure.

The ring's contact gaps are measured along each side, from either end of the side and between neighbouring contacts, and a side owns the corner squares at both of its ends. The kit's DRC and the extraction see neither a ring with one side uncontacted nor a cut in its Metal1, which is why the check looks for both. `npn_pair`'s ring has 124 contacts on its bottom and top sides and 53 on each of its left and right sides. Its largest gap is 0.305 um, which follows by hand from the 0.16 um contact, the 0.345 um pitch and the 43.20 um side (tests/test_matching.py).

## Results

The figures below come from `signoff run signoff/relaxation_clock.toml --only drc,lvs,pex` on 2026-12-23 (signoff 1.6c), on the cells built by `make layout netlist`.

| cell | DRC | LVS | wiring (`CELL.wiring_fF`) |
|---|---|---|---|
| `npn_pair` | no violation | 4 devices and 7 ports match | 36.16 fF |
| `cascode_pair` | no violation | 4 devices and 6 ports match | 30.96 fF |
| `follower_clamps` | no violation | 4 devices and 8 ports match | 11.83 fF |
| `reference_npn` | no violation | 8 devices and 3 ports match | 43.14 fF |
| `bias_npn` | no violation | 3 devices and 5 ports match | 8.05 fF |
| `tail_mirror` | no violation | 17 devices and 10 ports match | 298.2 fF |
| `bias_mirror` | no violation | 22 devices and 6 ports match | 117.2 fF |

The extracted wiring of each net of `npn_pair`, summed over every capacitor on it in signoff's pex netlist of 2026-12-22, is given below. Its buses lie at different distances from the row, so the nets differ by up to 1.7 fF. On E1 and E2 that is under 0.1 % of the 2 pF timing capacitor.

| net | Q1 | Q2 |
|---|---|---|
| collector | 8.21 fF | 9.88 fF |
| base | 7.37 fF | 7.60 fF |
| emitter | 10.66 fF | 8.92 fF |

The plan's area table (architecture, The tile) counts the PCells' own bounding boxes: 3,140 um2 for the 20 hv NMOS units, 950 um2 for the hv PMOS devices and 1,411 um2 for the npn13G2 devices. The cells above hold 19 hv NMOS units in 4,819.8 um2, 26 hv PMOS units in 2,328.8 um2 and 33 npn13G2 units, dummies included, in 4,600.8 um2. Their rings, buses and dummies take the rest. Together they come to 11,749 um2 of the 13,900 um2 that the plan gives all the groups before the channels between them, and the passive cells and the devices that belong to no group are still to come.
