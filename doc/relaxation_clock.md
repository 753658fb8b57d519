# Relaxation clock

`relaxation_clock` is the 10 MHz reference clock of the tag. An emitter-coupled npn13G2 multivibrator sets the period, a V_BE/R reference sets its tail currents through a replica-biased mirror, and a comparator and CMOS buffer turn the core's swing into CLK. Every MOS device is a thick-oxide (hv) device, because the supply reaches 2.75 V. `aeglay.blocks.relaxation_clock.relaxation_clock()` writes the whole block as one flat subcircuit, and `make netlist` places it in `build/netlist/relaxation_clock.spice`. `make layout` draws the tile in `build/gds/relaxation_clock.gds` (Layout below), and signoff simulates every bench on its extracted netlist.

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 2.5 V, 2.25 to 2.75 V |
| VSS | supply | ground and substrate |
| EN | input | CMOS level; high enables the clock, low removes every bias current and holds CLK low |
| CLK | output | CMOS clock, 0 to VDD, high while Q1 conducts once the clock runs, and high from EN rising until the core runs; budgeted to drive 100 fF |

## Circuit

### Core

The core is that of doc/analysis.md, with the same devices and sizes except C_T. The four cap_cmim units are 21.615 um square in the block (2.82 pF in all), against 22.515 um in the core bench. That size was chosen from the extracted tile's frequency at tt, 27 C, so that both ends of the frequency row have equal margins (doc/analysis.md, Frequency window). Its mirror outputs (five units per tail, one per follower source and one for VCAS) hang on the gate line NG.

### Reference

The reference is a V_BE/R cell. The hv NMOS follower MNF holds R_REF (eight rppd units of 1 x 54.67 um, 112.9 kohm at 27 C) at the V_BE of QREF, and its drain current returns through the PMOS diode MP0 as I_REF. QREF is eight npn13G2 of Nx = 4, and the PMOS unit MPY gives it one eighth of I_REF. Its current density is therefore 1/256 of that of one unit at I_REF, and its V_BE is that unit's less NF V_T ln 256. The cell thus gives I_REF = (V_BE - c V_T) / R_REF with c = 5.645, the law that the analysis chose for a flat frequency (c = 5.651 there).

| quantity | value at tt, 27 C |
|---|---|
| I_REF | 4.97 uA |
| V_BE/R node X | 0.561 V |
| QREF current | 0.62 uA in 32 unit areas |

An hv NMOS (MNC) cascodes QREF, with its gate two V_BE above VSS (DW1, DW2, fed by MPW). QREF then sees about one V_BE, and the cascode stands any voltage that the start-up puts on Y. A 0.1 pF cap_cmim (8 um square) on Y keeps the cell's loop stable. With a 3 um square in its place the cell oscillated in simulation (tt, 27 C).

The start-up senses the cell's own current. MPS, a copy of four PMOS units, pulls the node S up against MSD, an hv NMOS of 0.3 x 80 um whose gate is EN. While the cell is off, S stays low and the PMOS kick MKICK lifts Y until MNF conducts. Once the cell runs, S rises to within 30 mV of VDD and the kick is off.

### Replica-biased mirror

The mirror's reference unit MR has its drain held near the emitter level VDD - V_F - V_BE, so that it sees about the same drain voltage as the tails at every supply. A replica follower QRF, with its base at VDD and one mirror unit below it, gives the level BR = VDD - V_F, and the hv NMOS cascode MCAS, gated by BR, holds the drain of MR one V_GS below it. MR's current returns through the PMOS mirror MPH-MPJ and the NMOS mirror MNJ-MNG, which sinks it from NG. I_REF (MPO, eight PMOS units) feeds NG, so NG integrates the difference, and its own gate capacitance makes it the loop's only slow node.

The body effect of MCAS leaves MR's drain about 0.25 V below the emitter level at tt. That costs about 0.3 % of tail current, nearly the same at every supply, and the line sensitivity stays under 0.4 %/V.

### Output

An hv NMOS differential pair (MCP1, MCP2) compares B1 and B2 with a tail of two mirror units. PMOS diode loads on both sides are mirrored to a push-pull output CO, which is high while Q2 conducts. The inverter IB1, a NAND with EN and the driver IDRV (3 and 8 um, 0.45 um long) follow to CLK. The PMOS of IB1 is 3 um wide, which puts its threshold near the middle of CO's swing and brings the skew between the rising and falling edges of CLK under 0.1 ns at tt.

### Enable

EN low holds the PMOS line P and VCAS at VDD and pulls Y, the gate line NG and the comparator output CO to VSS. Every bias current stops, VCAS stays high while the tails come up, and the NAND holds CLK low.

Hold EN low until VDD has reached 2.25 V, and take it low whenever VDD falls below 2.25 V. With EN high below 2.25 V the replica loop pulls VCAS down, and the cascodes Q5 and Q6 see a V_CE past the npn13G2's 1.6 V rating.

## Layout

![relaxation_clock tile](relaxation_clock_tile.png)

`aeglay/layout/relaxation_clock.py` draws the tile as one top cell `relaxation_clock` with the primitive cells as subcells, into build/drawn/relaxation_clock.gds. The fill step then writes the filled tile, build/gds/relaxation_clock.gds, which signoff judges (Fill, below). It draws each cell at the tile's sizes, places it at the corner that `FLOORPLAN` in `aeglay/blocks/relaxation_clock.py` gives, draws the loop capacitor CY and the four ports, joins every net with the router (doc/router.md) and labels every net in the top cell. It refuses a floorplan in which two cells overlap or a corner lies off the 5 nm grid. C_T is the one cell that may lie over another (`STACKED`). It must overlap the tail mirror and no other cell, and its MIM must span the Activ of every unit of the tail mirror, dummies included. CY must lie wholly over `tail_sources` (`LOOP_CAPACITOR_OVER`). `make pictures` writes the picture above from the GDS.

The tile measures 143.27 x 117.71 um, 16,864 um2 (signoff's `relaxation_clock.area_um2`, `signoff run` of 2026-12-24 on commit febc057), 15.7 % inside the 20,000 um2 of the area row and 136 um2 inside the plan's 17,000 um2.

### Floorplan

| cell | holds | corner (um) | size (um) |
|---|---|---|---|
| `tail_mirror` | MT1, MT2 and MR in one row (doc/primitives.md) | 0, 0 | 122.26 x 23.08 |
| `timing_cap` | C_T in one ABBA row, its MIM centred over the tail mirror's units | -0.33, 0.255 | 122.92 x 23.42 |
| `reference_resistor` | R_REF | 124.10, 0 | 16.04 x 61.33 |
| `npn_pair`, `cascode_pair`, `follower_clamps` | Q1 and Q2, Q5 and Q6, Q3, Q4, D1 and D2 | 0, 25.00 / 40.75 / 54.66 | 42.60 x 15.27 / 13.35 / 11.43 |
| `load_strings` | R_A and R_B of both sides | 0, 67.29 | 20.12 x 23.78 |
| `comparator_nmos` | MCN3, MCP1, MCP2, MCN4, MENC | 21.65, 67.29 | 18.95 x 11.67 |
| `comparator_pmos` | MCL1, MCM1, MCM2, MCL2 | 21.65, 80.16 | 19.62 x 8.81 |
| `pmos_bias` | MENP, MPH, MPJ, MKICK, MENS, MENV | 0, 92.27 | 33.81 x 12.81 |
| `tail_sources` | MF1, MF2, MC, MFR, MCT | 44.10, 26.20 | 76.16 x 21.80 |
| CY | the loop capacitor, 8 um cap_cmim, over `tail_sources` | 100.00, 35.10 | 9.20 x 9.20 |
| `bias_mirror` | MP0, MPO, MPY, MPW, MPS | 42.80, 49.50 | 80.40 x 22.72 |
| `sense_device` | MSD | 44.10, 73.70 | 83.62 x 3.97 |
| `nmos_bias` | MENY, MNF, MNC, MCAS, MNJ, MNG, MENG | 44.10, 79.20 | 48.84 x 19.67 |
| `pmos_logic` | IB1_P, MPA1, MPA2, IEN_P, IDRV_P | 94.50, 79.20 | 21.29 x 12.81 |
| `nmos_logic` | IB1_N, MNA1, MNA2, IEN_N, IDRV_N | 117.30, 79.20 | 16.75 x 6.67 |
| `bias_npn` | QRF, DW1, DW2 | 94.50, 93.20 | 35.90 x 12.07 |
| `cascode_resistor` | R_CAS | 134.70, 62.85 | 5.38 x 43.22 |
| `reference_npn` | QREF | 0, 106.28 | 124.90 x 11.43 |

The tail mirror's one matched row runs along the bottom of the tile with C_T over it, and R_REF stands at its right end. The core (the npn rows, the load strings and the comparator) stands over the left end of C_T, so that E1, E2, B1 and B2 stay short, and the comparator sits beside the load strings. The mirror's single units, with CY over them, the reference's mirror and the bias rows fill the right, the logic sits by the right edge, and QREF, the widest row, closes the top. The devices that belong to no matched group are drawn by `aeglay/layout/device_row.py` in rows of one MOS kind, each in a ring of ties, grouped by function so that no bias device shares a row with a switching one. VDD and VSS are Metal2 pins on the left edge, at 50 and 30 um, and EN and CLK on the right edge above R_CAS, at 112 and 108 um. The cells stand 0.9 to 1.5 um apart, and the routing area reaches 1.4 um beyond them (`MARGIN`). The router's grid starts at that edge, so the margin sets where its tracks fall on the cells' pins. VDD and VSS route last, and a wire of an earlier net could take the only way into a short supply bus between other buses of its cell, so the Metal3 over every VDD and VSS pin smaller than 1.5 x 1.5 um, and the tracks over CY's bottom plate, are held for their own net (`SMALL_PIN`). Without that hold, margins of 1.0, 1.2, 1.6 and 1.8 um each left a pin without a free track, and the tail_widened fault's copy, whose tail mirror is taller, did not route at 1.4 um (the CI run pinned to two cores on commit f100fef). With it, 1.0, 1.4 and 1.6 um route and 1.2 and 1.8 um still leave the VCAS pin of R_CAS without a track. The margin is a tuned value that a new floorplan may have to find again.

The grid starts at a fixed corner, (-1.73, -1.515) um (`ROUTING_CORNER`), or whole track pitches beyond it where a copy's cells reach farther, so its tracks fall on the same lines in the tile and in every fault copy. The corner is where the margin put it while C_T's row reached to -0.115 um. The re-centred C_T is 1.36 um shorter, and with the grid following the cells, the VCAS pin of R_CAS found no track, in the tile and in the copies of tail_widened and ring_deleted (signoff run of 2026-12-24 on commit 0660b10). R_CAS's two buses used to run the full width of the cell, one over the other, so a via stack to the lower one (VCAS) had to pass the upper one (VDD), whose Metal3 is held for VDD. Each bus now runs from its own end of the resistor outward, and the tile and all six layout copies route. The router also closes two corners of one net that stand diagonally closer than the space (`Router.corner_patches`), which the closing by half the space leaves open. One such pair of VSS boxes on Metal3, 20 nm apart both ways at (0.44, 0.655) um, failed M3.b in the tile of commit 0660b10.

### Placements tried

| placement | tile (um) | area (um2) |
|---|---|---|
| tail mirror folded into three rows of eight units, C_T as a 2 x 2 array over it, VSS plane in four strips (commit 0decafb) | 144.78 x 126.37 | 18,296 |
| one matched row with C_T's one ABBA row over it, C_T's pins on TopMetal1 legs out of its top edge, a 2 um margin (commit 8b401f3) | 145.37 x 124.30 | 18,069 |
| C_T's pins on its joins between the plates, cells 4.9 um lower, 2 um margin | 145.37 x 120.40 | 17,502 |
| R_REF and R_CAS 0.9 um to the left, the left column's spaces 1.2 um, a 1.4 um margin (commit d63e3dc) | 143.27 x 118.17 | 16,930 |
| C_T's MIM centred over the mirror's units by the tile builder (commits f100fef and 55daad2) | 143.27 x 117.83 | 16,881 |
| C_T of 21.615 um, the buses of `npn_pair` and `cascode_pair` parted by side, `npn_pair` 1.2 um lower (commit febc057) | 143.27 x 117.71 | 16,864 |

The one-row matched mirror is what C_T's one row needs, but on its own it saved little. The legs that carried C_T's pins out of its top edge stood 4.9 um above the plates, so C_T and the mirror took a band 29.7 um tall across the tile, and the cells above could start only above it. With the pins on the Metal5 tabs of the joins between the plates, where via stacks rise through the VSS plane, the band is 24.8 um tall. The last 570 um2 came from the spaces between cells and the routing margin.

### VSS plane

A solid VSS plane on Metal4 lies under C_T, between its bottom plates and the tail mirror's wiring. It covers C_T's Metal5 and the dummies' bar (3,024 um2 on the tile of commit 55daad2) and reaches the bar through a row of Via4. The row of C_T is 23.4 um tall, under the 30 um of Metal4 that would need slits (Slt.c.M4), so the plane needs none, and the kit refuses slits under MIM (Slt.e1) anyway. The router keeps Metal4 under C_T and under CY for VSS alone, except for a 1 um window around each of C_T's pins. The plane is cut back by the wide-metal space (Mn.f) from the Metal4 pads of the two via stacks that rise to E1 and E2, so it has two openings, alike for both nets.

`make check-plane` (`aeglay.checks.plane`) reads the filled tile and fails where a shape of any net but VSS lies on Metal4 within C_T's MIM, other than a via stack pad of E1 or E2 (a pad with a Via3 and a Via4, no larger than 2 x 2 um), or where the plane leaves an opening that holds no such stack. On the tile of commit febc057 it reads 2,576 um2 of VSS under the 2,582 um2 of C_T's MIM, with 2 via stack openings. A copy with an NG wire on Metal4 in a cut of the plane fails, and so does a copy with an empty opening (tests/test_plane.py).

The plane adds the bottom plates' capacitance to each emitter. The figures of this part belong to the tile of commit 55daad2, with C_T of 22.355 um. By hand from Magic's extraction rules (ihp-sg13g2-extract.tech, its first style: Metal5 over Metal4 67.225 aF/um2 and 49.517 aF/um of edge, Metal5 over substrate 7.136 aF/um2 and 27.527 aF/um), `aeglay.checks.plane` reads each net's Metal5 under C_T from the tile and gives the figures below. `scripts/plane_capacitance.py` extracts the filled tile with signoff and a copy of it without the plane, and writes both figures to tests/cases/plane_capacitance.csv (signoff extract of 2026-12-24, commit 55daad2). The test holds what the plane adds in extraction to the hand figure within 30 %, and fails the extracted figures doubled and halved.

| net | Metal5 under C_T | to the plane by hand | to the substrate by hand | to VSS, extracted with the plane | without it | added | added by hand |
|---|---|---|---|---|---|---|---|
| E1 | 1,112.7 um2, 197.3 um of edge | 84.6 fF | 13.4 fF | 99.1 fF | 19.2 fF | 79.9 fF | 71.2 fF |
| E2 | 1,111.6 um2, 194.9 um of edge | 84.4 fF | 13.3 fF | 103.7 fF | 23.4 fF | 80.2 fF | 71.1 fF |

The extraction adds about 9 fF more than the hand figure, because without the plane the plates couple partly to the mirror's wiring below, which the hand figure leaves out. The two nets gain the same to within 0.3 fF, so the plane does not move the duty.

The hand analysis takes the plane into C_E of the block (`PLANE_CAPACITANCE`, 84.5 fF, in `aeglay.analysis.relaxation.block`), which lowers the hand frequency by 1.32 % at tt, 27 C (9.746 to 9.618 MHz). The oscillation bench on the two extracted netlists (`signoff sim` with the oscillation bench, --corner tt --at temp=27, 2026-12-24, commit f100fef) reads 8.829 MHz without the plane and 8.781 MHz with it, 0.55 % lower. The simulated shift is less than half of the analysis's. The extracted netlists show why only in part: the plane adds 72.2 fF to all of E1's capacitance and 73.2 fF to E2's, but also takes 2.5 fF off E1 to E2, and the rest of the difference lies in how the switching emitters share C_E, which the analysis holds through one fitted constant. This was not taken apart further. The analysis now reads the plane with the rest of the emitters' wiring from the run's extracted netlist, and keeps `PLANE_CAPACITANCE` for the schematic (doc/analysis.md, The whole block).

### Departures from the plan

- The wires of B1 and B2, C1 and C2, L1 and L2, and T1 and T2 are not drawn as mirror images. The router mirrors a pair only about an axis of a placement that is itself mirrored, and the core's cells stand beside each other, not about an axis. The wiring of B1 and B2, and of T1 and T2, to ground differs by more than the plan's 10 % (Extraction, below). This stands in signoff/pending as `aeglay:tile:wiring_balance`.
- C_T's dummies are 8.255 um wide, not 3 um, so that its MIM spans the tail mirror's end dummies. The row keeps a MIM span of 119.445 um (`TIMING_CAP_SPAN`), and the dummies take up what the units and gaps leave of it, so a new size of C_T keeps the span.

### Routing

The router routes the timing nets first, then the rest in order of name, and VDD and VSS last on 0.6 um wires. The bias nets (W, WM, Y, X, QC, P, NG, BR, H, J, D, S, VCAS) keep 1 um beyond the least space from the wires of the switching nets (E1, E2, B1, B2, C1, C2, L1, L2, T1, T2, CS, N1 to N3, CO, Q1ON, CLKB, CLK, NA), and each side of the core keeps it from the other (`KEEPOUT`, `Net.avoid`). In the first extraction of this floorplan, without the keep-out, CLK and the comparator node N1 each put 5.1 fF onto W, the gate of the reference's cascode MNC. X then swung between 0.451 and 0.611 V at the clock frequency, the supply current fell from 112.1 to 105.5 uA and the clock ran at 8.10 MHz at tt, 27 C (ngspice on the extracted netlist, 6 us from the oscillation bench's start). With the keep-out, X stays within 0.559 and 0.563 V and the supply current is 112.5 uA.

### Labels

Every net that the router joins carries a text label on its largest Metal2 or Metal3 wire in the top cell, and WM, which lies whole inside `bias_npn`, on its pin. `aeglay.checks.labels` reads every deck that places `relaxation_clock`, takes each net it reaches as `xdut.NET`, and fails where the top cell has no label of that name on its metal. The 15 decks of benches/ and tests/cases/ probe 19 nets: B1, B2, BR, C1, C2, E1, E2, L1, L2, NG, P, QC, T1, T2, VCAS, W, WM, X and Y (tests/test_tile.py).

### Matching on the tile

`make check-matching` runs the matching check on the tile as well as on each primitive cell (doc/primitives.md, Matching checks). The tile's record names each primitive placed in it with its record and frame. The check flattens the placed cells one level, extracts the nets of the whole tile, takes the units inside each cell's frame that are of a kind the cell draws, and holds them to that cell's groups. So a dummy rewired, a ring cut or a centroid moved by the placement or the routing fails. On the tile as built every group of the ten matched cells passes. A copy of the tile with one dummy of the tail mirror deleted fails (tests/test_tile.py).

### Extraction

signoff extracts the filled tile with Magic (parasitics "c") and gives `relaxation_clock.wiring_fF` = 1,253 fF (`signoff run` of 2026-12-24 on commit febc057). The wiring of the core's nets follows, from `aeglay.wiring` on the same run's extracted netlist, beside that of the tile of commit 55daad2, before C_T was re-centred and the buses of `npn_pair` and `cascode_pair` were parted by side (doc/analysis.md, Frequency window). The total sums every capacitor on the net.

| net | to VSS | to its other side | total | total on commit 55daad2 |
|---|---|---|---|---|
| E1 | 95.3 fF | 38.7 fF | 144.8 fF | 153.2 fF |
| E2 | 98.5 fF | 38.7 fF | 146.0 fF | 148.4 fF |
| B1 | 10.0 fF | 2.9 fF | 19.1 fF | 24.4 fF |
| B2 | 12.5 fF | 2.9 fF | 24.1 fF | 29.3 fF |
| C1 | 6.5 fF | 2.8 fF | 23.9 fF | 34.1 fF |
| C2 | 6.2 fF | 2.8 fF | 22.5 fF | 33.2 fF |
| L1 | 4.8 fF | 0.9 fF | 19.1 fF | 18.3 fF |
| L2 | 5.2 fF | 0.9 fF | 17.5 fF | 23.3 fF |
| T1 | 2.0 fF | 0.8 fF | 4.8 fF | 4.8 fF |
| T2 | 2.9 fF | 0.8 fF | 7.4 fF | 7.4 fF |

klayout-pex extracts the same filled tile as the project's second view (doc/extraction.md). It gives E1 and E2 6 to 7 % less in total than Magic, most of it in their coupling to each other (24.4 against 38.7 fF), and the bench runs 0.7 to 0.8 % faster on its netlist at 27 C.

The couplings between the two sides fell from 16.5 to 2.8 fF (C1 and C2), from 8.8 to 2.9 fF (B1 and B2) and from 8.7 to 0.9 fF (L1 and L2). Each collector now couples about 8.6 fF to its own clamp node in `cascode_pair`, which swings the same way at a switch. E1 and E2 differ to VSS by 3.3 %, C1 and C2 by 3.9 % and L1 and L2 by 6.7 %. B1 and B2 differ by 22.3 % and T1 and T2 by 38.0 %, over the plan's 10 % (Departures from the plan, above). The fill takes about 11 fF off E1 and E2 in the extraction and moves the other nets by less than 0.4 fF (Fill, below). The study below was worked out on the 2 x 2 tile before fill (commit 61faa13), and doc/analysis.md (Frequency window) repeats it on the one-row tile.

The extracted tile runs 10 % slower than the schematic, 8.729 against 9.699 MHz at tt, 27 C. To find which wiring does it, the extracted netlist was simulated at tt, 27 C with the capacitors of some nets taken out (ngspice, 3 us from the oscillation bench's start, frequency over the rising edges after 1.1 us).

| capacitors taken out | frequency | change |
|---|---|---|
| none | 8.729 MHz | |
| every capacitor of the extraction | 9.733 MHz | +11.5 % |
| those of E1 and E2 | 8.976 MHz | +2.8 % |
| those of B1 and B2 | 8.874 MHz | +1.7 % |
| those of C1, C2, L1, L2, T1 and T2 | 9.288 MHz | +6.4 % |
| those of CS, N1 to N3, CO, Q1ON, CLKB, CLK and NA | 8.740 MHz | +0.1 % |

The emitters' share is what the formula T = 2 (C_T + C_E / 2) Sigma / I_T gives for 46 fF across C_T and 110 fF to VSS. The largest share comes from the collector, clamp and tap nodes, whose coupling across the two sides (C1 to C2, L1 to L2, C1 to L2) lies mostly inside `npn_pair` and `cascode_pair`, where the buses of both sides run side by side. It slows each switching edge, a term that the hand analysis holds only through its fitted m. The extracted netlist without any capacitor runs 0.35 % above the schematic. The junction areas and perimeters that extraction gives the MOS devices moved nothing when they were taken out too, so the 0.35 % lies in the devices as extracted, such as R_CAS with its bends (doc/primitives.md, R_CAS), which was not taken apart further.

### Fill

![filled relaxation_clock tile](relaxation_clock_filled.png)

The tile is a finished block, so signoff runs the kit's density rules on it (`density = true`). `make` runs `aeglay/layout/fill.py` in KLayout on the drawn tile, with PDK=ihp-sg13g2, and the step stops with a message when $PDK names another kit or one of the kit's three fill macros is missing. The picture above shows the fill of every layer with C_T's MIM and the npn devices (`make pictures`).

The kit's fill macros (sg13g2_filler_ActGatP, _Metal and _TopMetal) fill only inside the holes of an EdgeSeal ring. The fill step therefore works on a scratch copy of the tile, flattened, with a temporary EdgeSeal frame 5 um wide around the tile's boundary and the keep-outs below drawn as the kit's nofill layers. It runs the three macros on that copy and keeps only their fill shapes (datatype 22). The kit's squares stand 1.5 to 2 um apart on Metal1 to Metal5 and 3.05 um apart on the top metals, and between the tile's wires they leave Metal1, Metal2, Metal3 and TopMetal2 under their minima. A second pass therefore cuts the space that is left into rectangles, 1.0 to 4.4 um wide and 0.42 um apart on the metals, the kit's filler space (M1Fil.b), and 5 to 10 um wide and 3.05 um apart on the top metals, 0.42 um (3 um on the top metals) from drawn metal and 1 um (4.9 um) from TRANS, by the kit's filler rules. It fills each layer that the kit's squares leave under its minimum plus 2 %, which on this tile is every metal but Metal4 and Metal5. Its pieces stood 0.6 um apart until this tile, whose Metal1 they left at 35.0 %, under the minimum. Its first cut covers the whole tile, so a layer that needs little still gets a whole cut. Both passes go into the cell `relaxation_clock_fill`, placed once in the top cell, which also carries NoMetFiller over the whole tile, so that the fill of a chip around the tile leaves the keep-outs alone.

| keep-out | layers | distance |
|---|---|---|
| C_T's MIM, its dummies included | Metal4, Metal5, TopMetal1, TopMetal2 | 2 um |
| each npn device's TRANS | Activ, GatPoly, Metal1, Metal2 | 2 um |
| E1, E2, B1, B2, T1, T2, L1, L2, C1 and C2 on the fill's layer or on any layer above it | every filled layer | 2 um, unless drawn metal on a layer between covers the net |
| the same nets on a layer below the fill, with less than 2 um of oxide between | every filled layer | 2 um |

Fill under a net is kept away from it however deep it lies, because signoff's extraction (Magic) takes a fill shape as a conductor. Under a net it takes the place of the substrate, and the extraction keeps no capacitance to the floating fill. Over a net, fill binds only where the oxide between is under 2 um in the kit's stack (sg13g2_typ.itf), so TopMetal2 fill, 2.80 um over TopMetal1, may stand over the core's wires. The drawn VSS plane under C_T covers the plates, so the fill below it fills the tail mirror. `make check-fill` (`aeglay.checks.fill`) reads the filled GDS and fails where a fill shape lies within the distance of one of the ten nets by these rules.

The nofill shapes stand only in the scratch copy. The kit's Magic technology (ihp-sg13g2-cifin.tech) reads the nofill purposes as obstruction types in the planes of Activ, GatPoly and the metals, and a drawn tile that carried them over the npn devices gave 0 of the 12 npn13g2 in `signoff extract` (2026-12-23).

The fill step prints the density that each layer reaches, counted as the kit's density deck counts it (drawing, fill and Activ's mask purpose, less slits). On the tile of commit 55daad2 it gives the figures below, the same as the kit's density deck gives on the filled tile to 0.01 % (tests/test_fill.py).

| layer | drawn | with the kit's macros | filled | limits |
|---|---|---|---|---|
| Activ | 35.2 % | 36.1 % | 36.1 % | 35 to 55 % |
| GatPoly | 24.4 % | 25.0 % | 25.0 % | 15 % least |
| Metal1 | 11.6 % | 16.2 % | 37.2 % | 35 to 60 % |
| Metal2 | 8.3 % | 17.8 % | 38.0 % | 35 to 60 % |
| Metal3 | 3.8 % | 16.1 % | 43.3 % | 35 to 60 % |
| Metal4 | 17.9 % | 39.5 % | 39.5 % | 35 to 60 % |
| Metal5 | 16.8 % | 39.1 % | 39.1 % | 35 to 60 % |
| TopMetal1 | 13.4 % | 26.4 % | 38.3 % | 25 to 70 % |
| TopMetal2 | 0.0 % | 16.9 % | 25.9 % | 25 to 70 % |

Fill reaches every minimum, so no VDD or VSS mesh is drawn on Metal4 or TopMetal2 beyond the VSS plane under C_T. TopMetal2 keeps the least margin, 0.9 %, and Activ, which has no second pass, 1.1 %. The fill step takes about 6 CPU s.

Signoff's extraction still sees the fill as shields. On the filled tile of commit 55daad2 it gives E1 and E2 10.5 and 10.7 fF less to VSS than on the drawn tile (99.1 and 103.7 fF against 109.6 and 114.4 fF, `signoff extract` of both, 2026-12-24), and the other timing nets move by less than 0.4 fF. On the tile before this one (commit 066abbe), taking the fill of one layer out of the filled GDS showed where it comes from: without the Metal1, Metal2 or Metal3 fill each net regained about 4 fF, and without the fill of Activ to Metal3 inside the tail mirror's frame all of it. That is the fill within Magic's side halo of 8 um (ihp-sg13g2-extract.tech) of the tails' drain buses of E1 and E2. klayout-pex, which sees the fill, gives E1 and E2 0.3 and 0.8 fF more with the fill than without, and 0.13 % lower frequency at tt, 27 C (doc/extraction.md, Fill). signoff's extraction cannot be made to see it, so this stands in signoff/pending as `aeglay:tile:fill_coupling`, with `make check-kpex` as the check that sees the fill.

## Results

The figures below come from `signoff run signoff/relaxation_clock.toml` on 2026-12-24 (signoff 1.6c, ngspice-45) on the extracted filled tile, with C_T re-centred at 21.615 um (doc/analysis.md, Frequency window), in the CI run pinned to two cores on a fresh clone of commit 6a3de3c (Benches, below), which ended in SIGNOFF PASS. Every figure but the hand ratio and the jitter equals that of the signoff run of commit febc057, whose tile is the same. Every transient bench but the jitter bench runs at the 0.2 ns maximum step (doc/benches.md, Maximum step). Beside them stand the same command's figures on the one-row tile before the re-centring (C_T of 22.355 um, the pinned CI run of commit a3abcea) and on the schematic (commit a1ddb78, before the tile existed). Each row that names temperatures holds at tt, slow and fast, each at -40, 27 and 85 C. duty_mismatch runs at tt, 27 C alone, and supply_current at tt. Away from tt the duty's spread grows, and at ff, 85 C, 2.75 V its mean + 3 sigma over mismatch was seen past 2 pp. `signoff sim signoff/relaxation_clock.toml oscillation --corner fast --at temp=85 --samples 40` on commit 2cb077d (2026-12-25, signoff's seeds 1 to 40) read a mean of +0.54 pp, a sigma of 0.57 pp and a mean + 3 sigma of +2.24 pp over 36 of the 40 samples. The other 4 failed, because ngspice found no operating point for them, so signoff reported the row there as not measured. The margin is the distance from the worst figure to the limit.

| row | limit | extracted tile, worst | margin | tile before re-centring | schematic | state |
|---|---|---|---|---|---|---|
| frequency | 8 to 12 MHz | 8.064 and 11.890 MHz (slow, 85 C and fast, -40 C) | 0.80 % and 0.92 % | 7.281 and 10.869 MHz | 8.055 and 11.953 MHz | met |
| duty_mismatch, mean +- 3 sigma of 30 samples | +-2 pp | -0.99 to +0.99 pp | 1.01 pp | -1.00 to +0.98 pp | -0.64 to +0.88 pp | met |
| duty_corners | +-2 pp | +0.60 pp (fast, 85 C) | 1.40 pp | +0.54 pp | +0.43 pp | met |
| supply_current | 200 uA | 114.2 uA | 85.8 uA | 113.5 uA | 112.1 uA | met |
| line_sensitivity | +-5 %/V | +0.14 %/V (fast, -40 C) | 4.86 %/V | -0.27 %/V | +0.18 %/V | met |
| startup | 2 us | 1.54 us (slow, 27 C) | 0.46 us | 1.56 us | 1.47 us | met |
| area | 20,000 um2 | 16,864 um2 | 3,136 um2 | 16,881 um2 | | met |
| vce_margin | 1.4 V | 1.230 V (slow, -40 C) | 0.170 V | 1.235 V | 1.241 V | met |
| temperature_drift (stretch) | 2 % | 0.68 % (fast) | 1.32 % | 1.57 % | 0.30 % | met |
| jitter (stretch) | 0.1 % of the period | 0.0806 % (slow) | 0.0194 % | 0.0631 % at tt, 0.0577 % at fast, slow not measured | 0.1031 % (slow) | met |
| hand_formula (project) | 0.9 to 1.1 | 0.992 to 1.025 (fast, 85 C) | 0.075 | 0.908 to 0.927 | 0.992 to 1.010 | met |
| duty_anchor (project) | 2.1 to 2.7 pp | +2.39 pp | 0.29 pp | +2.37 pp | +2.46 pp | met |

Every binding row is met on the extracted tile, so `relaxation_clock:spec:frequency` left signoff/pending, and with it `relaxation_clock:faults:timing_cap_open_frequency`, which signoff now judges (Planted faults, below). The frequency at each point follows, in MHz, on the re-centred tile, on the tile before it and on the schematic. doc/frequency_temperature.png draws the re-centred tile's (`make plots` on the signoff run of commit febc057).

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 9.725 / 8.899 / 9.717 | 9.671 / 8.782 / 9.699 | 9.649 / 8.686 / 9.707 |
| slow (ss, wcs, 2.25 V) | 8.109 / 7.428 / 8.061 | 8.073 / 7.346 / 8.055 | 8.064 / 7.281 / 8.073 |
| fast (ff, bcs, 2.75 V) | 11.890 / 10.869 / 11.953 | 11.810 / 10.701 / 11.917 | 11.766 / 10.561 / 11.910 |

The re-centred tile runs 0.3 % below the schematic at tt, 27 C, with a spread of 1.4746 between slow, 85 C and fast, -40 C, against 1.493 before. The frequency now falls slightly with temperature at every corner (0.44 to 0.68 %), where on the tile before it fell by up to 1.57 %. The smaller wiring on the switching nodes, whose delay goes as 1 / I_T (doc/analysis.md, After extraction), is what changed.

The jitter bench now measures all three corners. Its sizing missed the .noise density at B2 by 37 % at slow near 282 MHz, where the induced gate noise of the follower sink MF2 makes the density rise, and a white source cannot follow it. A source shaped by a first-order high-pass at 150 MHz at each base now takes that rise, and the worst fit is 13.0 % at tt, 16.3 % at slow and 13.6 % at fast, inside the 30 % that the sizing accepts (doc/benches.md, Jitter). In this run the bench read 0.0709 % at tt, 0.0806 % at slow and 0.0591 % at fast, from 213 to 215 periods, the same as in a `signoff sim` of each corner on the tile of commit 0660b10. A second draw at slow on that tile (ngspice seed 2, by `scripts/step_study.py --seeds 2`) read 0.0890 %, 10 % above the first, against 0.0994 % and 0.1031 % for two runs on the schematic. So `aeglay:stretch:jitter` left signoff/pending.

hand_formula reads 0.992 to 1.025. The analysis takes C_T, C_E and the switch delay's node capacitance from the run's extracted netlist (doc/analysis.md, The whole block), with one constant fitted at tt, 27 C, where the ratio is 1.000. In the signoff run of commit febc057, with the VSS plane held by hand and no other wiring, it read 0.944 to 0.953.

### Monte Carlo

The 30 samples of duty_mismatch give -0.99 to +0.99 pp as mean +- 3 sigma on the extracted tile (signoff run of commit febc057, doc/duty_samples.png). A longer run, `make mc RUNS=300 SEED=11 CORES=2` on commit 2dda039 (2026-12-24), drew 300 other samples of the extracted tile (ngspice seeds 110001 to 110300) and gave the figures below, beside those of 300 samples of the schematic (`make mc RUNS=300 SEED=7`, commit bb5ee11). doc/monte_carlo.md holds the tile's report with its histograms.

| figure | extracted tile, seed 11 | schematic, seed 7 |
|---|---|---|
| duty_error_pp mean | -0.05 pp | +0.06 pp |
| duty_error_pp sigma | 0.34 pp | 0.20 pp |
| duty_error_pp mean +- 3 sigma | -1.07 to +0.96 pp, 0.93 pp inside the row | -0.55 to +0.67 pp |
| worst duty sample | -1.21 pp (seed 110064) | +0.68 pp (seed 70144) |
| freq_mhz mean and sigma | 9.662 MHz, 0.092 MHz (0.96 %) | 9.693 MHz, 0.097 MHz (1.0 %) |

The run took 5,637 CPU s for 304 runs on 2 cores, 18.5 s a run, while the crossing study and the start-up study shared the machine for its first 20 minutes. The duty's sigma on the extracted tile is 1.7 times that of the schematic, and the 30 samples of signoff's run agree with it (about 0.33 pp). Why the extracted tile spreads more was not traced. The row keeps 0.93 pp of margin.

### Start-up over mismatch

The longest start-up of the nine points is 1.54 us at slow, 27 C. `signoff/startup_mismatch.toml` runs the start-up bench there over 20 mismatch samples of the extracted tile, with signoff's fixed seeds 1 to 20, and judges mean + 3 sigma against the 2 us of the startup row. You run it once, outside CI:

```
signoff sim signoff/startup_mismatch.toml startup --corner slow --samples 20 -j 1 --out build/startup_mismatch
```

On commit 2dda039 (2026-12-24) it took 599 CPU s on one core, with the three points of the startup row that it repeats.

| figure | value |
|---|---|
| mean of 20 samples | 1.536 us |
| sigma | 0.029 us |
| mean + 3 sigma | 1.623 us, 0.377 us inside 2 us |
| worst sample | 1.576 us, sample 2 (seed 2) |
| least sample | 1.424 us |

Mean + 3 sigma stays 0.38 us inside the limit, so the start-up circuit was left as it is.

### Crossings

doc/crossings.md runs the oscillation, start-up and stress benches on the extracted tile at fifteen crossings of process, passives, HBT and supply, four of them with the hv MOS corners sf and fs (`signoff sim` on commit 2dda039, 2026-12-24). No crossing misses a row. The frequency follows the passives. Only sf with fast passives at 2.75 V, -40 C lies beyond the locked corners' 8.064 to 11.890 MHz, at 11.895 MHz, 0.87 % inside the row. The mixed hv MOS corners take the duty to +0.95 pp, and the start-up and V_CE stay at 1.54 us and 1.238 V. On the schematic the same study took the frequency 0.007 MHz above and 0.006 MHz below its locked corners, the duty to +0.60 pp and the start-up to 1.67 us.

### Planted faults

| fault | planted by | caught by | figure in report.json |
|---|---|---|---|
| tail_widened | tests/faults/tail_widened.patch draws each unit of the E1 tail 18.88 um wide in place of 16 um, in the schematic and in the tail mirror of the layout | duty_mismatch | mean +- 3 sigma of +3.16 to +5.17 pp |
| duty_edges_swapped | tests/faults/duty_edges_swapped.patch swaps the rising and falling crossings | duty_anchor | -2.39 pp |
| timing_cap_open | tests/faults/timing_cap_open.patch leaves C_T's E2 pin off the router in the tile generator | LVS | 37 nets in the layout against 36 in the schematic, E2 split from the E2 plates of C_T |
| timing_cap_open_frequency | the same patch | frequency | 0 MHz at all nine points |
| ring_deleted, dummy_deleted, ring_spacing_cut | patches to the guard ring, the pair's row and the npn13G2 row generator (doc/primitives.md) | the matching check on every primitive cell and the tile, DRC | "no guard ring", "no dummy at the right end", bias_npn/M1.b |

The figures are those of the signoff run of commit febc057 (Results, above). Each layout fault rebuilds every cell and the tile in its copy (`make -B layout`), and tail_widened and both timing_cap_open entries rebuild the tile, because signoff simulates the extracted tile. A layout fault changes the size of some cells in its copy, so the tile builder centres C_T over the tail mirror's units itself, and holds the tracks over the supplies' small pins, so that every copy still draws and routes. The router's grid starts at the same corner in every copy (Floorplan, above). Without these, ring_deleted failed in its build on commit d63e3dc and tail_widened on commit f100fef, and both again on commit 0660b10, which signoff counts as no catch.

With tail_widened the E1 tail carries 1.18 times the current of the E2 tail. CLK is high while Q1 conducts, and that half period ends when the E2 tail has ramped C_T, so the duty moves by 1.18 / 2.18 - 0.5 = +4.13 pp. On the extracted tile at tt, 27 C the patch read +4.17 pp (signoff sim on the patched copy, 2026-12-23) against -0.02 pp without it, a shift of +4.19 pp. Before the tile existed the patch widened the schematic alone, which signoff no longer simulates once the layout exists, so the patch now widens the units in the tail mirror too. They are drawn from a PCell 18 % wider with their Activ lowered so that its top stays put, and the patched tile is still clean in DRC and LVS.

With C_T's E2 plates cut off, the clock stops and the oscillation bench reads 0 MHz at every point, so the frequency row fails on a number. A floating plate has no operating point (ngspice stopped on "timestep too small" at tt, 85 C in a first try), so `rshunt=1e12` stands in [spice] options. On the extracted tile it moved the frequency at tt, 27 C from 8.72929 to 8.72936 MHz (+0.001 %, the oscillation bench's deck from the CI run rerun without the option) and the duty by 0.00002 pp. signoff judges a fault only by an item that goes from pass to fail. Until the re-centring the frequency row missed at slow without the fault, and `timing_cap_open_frequency` stood in signoff/pending. Since commit febc057 the row holds without the fault and fails with it, 0 MHz at all nine points.

## Hand-over views

You take the clock into a chip through four views. Each is written by a generator in `aeglay/views/` from the port table (`PORT_TABLE` in `aeglay/blocks/relaxation_clock.py`), from the filled tile or from one signoff run, and each is tested in the tool that reads it. `make views` writes all four from the last `signoff run` and copies them to where they are committed, and `make build-views` writes them to `build/` only, as CI does after its signoff run. `make` runs the sign-off and then `make views`.

| view | file | written from | tested by |
|---|---|---|---|
| xschem symbol | `views/relaxation_clock.sym` | the port table | tests/test_symbol.py in xschem 3.4.7 with the kit's xschemrc, and signoff's rebuilt check |
| LEF abstract | `lef/relaxation_clock.lef` | the filled tile's GDS | signoff's lef and rebuilt checks, and tests/test_lef.py |
| Verilog model | `views/relaxation_clock.v` | the frequency, duty and start-up at tt, 27 C of a signoff run | the testbench tests/cases/relaxation_clock_tb.v in Icarus Verilog 13 (tests/test_verilog_model.py) |
| datasheet | `doc/datasheet.md` | spec/values.csv and report.json of a signoff run | tests/test_datasheet.py |

The model and the datasheet name the run they come from. `make signoff` and CI record the commit beside the run folder (`build/signoff/relaxation_clock.commit`), and the generators refuse a run without that record, a values file that lacks a row or a point of the configuration, and a figure that is not a number (`aeglay.reports`). The run is named dirty where the tree held uncommitted changes, and the changed files are named where report.json's hashes of a tracked input differ from the commit's.

### Symbol

The symbol is a box with VDD on top, VSS below, EN on the left and CLK on the right. Its pins are numbered in the subcircuit's order (`sim_pinnumber` 1 to 4), and its `format` is `@name @pinlist @symname`, so a schematic that places it as x1 netlists as `x1 VDD VSS EN CLK relaxation_clock`. It carries `spice_sym_def`, so xschem writes no empty subcircuit for it, and you include the block's netlist (`build/netlist/relaxation_clock.spice`, or signoff's extracted one) in your testbench. The kit's xschemrc needs `PDK=ihp-sg13g2` in the environment, because the machine's default kit is another. The test places the symbol in tests/cases/relaxation_clock_symbol.sch and netlists it with `xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc`, and a copy without the VSS pin gives a line that no longer matches.

### LEF

The abstract is a CLASS BLOCK of 143.27 x 117.71 um, the bounding box of every shape of the filled tile, which is also the box of signoff's area figure. The tile's left edge lies at -1.73 um in its GDS, so the LEF has ORIGIN 1.73 0 and its FOREIGN reference carries the same offset. KLayout's LEF reader then places the GDS on the pins exactly.

| pin | direction | use | Metal2 box (um) |
|---|---|---|---|
| VDD | INOUT | POWER | -1.73, 50 to -0.53, 50.6 |
| VSS | INOUT | GROUND | -1.73, 30 to -0.53, 30.6 |
| EN | INPUT | SIGNAL | 140.34, 112 to 141.54, 112.6 |
| CLK | OUTPUT | SIGNAL | 140.34, 108 to 141.54, 108.6 |

The pins stand on the tile's left and right edges and are reached on Metal2 from outside. An obstruction covers every metal layer from Metal1 to TopMetal2 over the whole tile, except for a gap of 0.24 um around each pin on Metal2, open to the edge, which is the kit's Metal2 space for a wire as wide as the pin. `python -m aeglay.views.lef --check LEF GDS` traces the tile's metal and fails where a pin leaves its own net's metal, touches another net or lies under an obstruction. signoff's lef check judges the committed file against the tile, and its rebuilt check holds it equal to the one that `make` has just written. In the signoff run of commit b249b0d (the CI run pinned to two cores, 2026-12-25) the lef check found 0 pieces of metal under no PIN or OBS, 4 pins and a size of 143.27 by 117.71 um, and rebuilt found the committed LEF and symbol equal to the built ones.

### Verilog model

The model has three parameters, taken at tt, 27 C from the run it names.

| parameter | meaning | from |
|---|---|---|
| FREQ_MHZ | frequency of CLK | freq_mhz of the frequency row |
| DUTY | share of the period for which CLK is high, in % | 50 plus duty_error_pp of the duty_corners row |
| STARTUP_US | delay from EN rising to the first period of the settled clock | startup_us of the startup row |

CLK is low while EN is low, and also while EN is x or z. When EN rises, the model's first rising edge follows STARTUP_US later, and CLK then runs at FREQ_MHZ with DUTY. The block itself drives CLK high at once when EN rises and holds it high until its core runs, and the low phase after that pulse is shorter than a settled one. The model leaves this start out, so logic that must not see it should ignore CLK for STARTUP_US after EN rises. EN falling stops the clock at once, also during the start-up. The testbench measures the start-up, 20 periods and their high times against the model's own parameters within 2 ps (1 ps of rounding of the model's two delays in a period and one 1 ps step of resolution), and checks EN low at every stage. The tests move each expected figure 3 ps either way and see it fail. The model uses `disable` from a second process, which Icarus runs and Verilator 5.046 and Yosys do not read, so it serves simulation in Icarus only. Its delays are rounded to 1 ps, so its period can be up to 1 ps off (about 10 ppm).

### Datasheet

doc/datasheet.md holds the port table, the operating conditions with the load on CLK, every row of the configuration with its limit, worst figure, point and margin, the Monte Carlo and corner plots, the layout and the ADC division ratio. Its generator picks the worst figure of a row as the one with the least margin to its limits, and among equal margins the lower value. It reads the load from every deck that signoff's benches name and fails where the decks carry unequal loads or none. The ratio is the typical frequency over the 1.5 kHz ECG rate, rounded to the nearest whole number (design review finding 16). The plots in doc/ come from the same run (`frequency_temperature.png` and `duty_samples.png`), and doc/monte_carlo.md, the longer Monte Carlo, is named by the run its own table gives.

## Benches

| bench | deck | figures | CPU time of one run at tt, 27 C on the extracted filled tile, 0.1 ns | at 0.2 ns | on the schematic, 0.1 ns |
|---|---|---|---|---|---|
| oscillation | benches/oscillation.sp | freq_mhz, duty_error_pp, supply_ua, hand_ratio | 27.3 s | 12.6 s | 18 s |
| line | benches/line.sp | line_pct_per_v | 47.9 s | 26.1 s | 36 s |
| startup | benches/startup.sp | startup_us | 41.5 s | 21.3 s | 43 s (4 us) |
| stress | benches/stress.sp | vce_max_v | 53.9 s | 28.8 s | 45 s |
| drift | benches/drift.sp | drift_pct | 71.9 s | 39.6 s | 53 s |
| anchor | tests/cases/anchor.sp | duty_error_pp with unequal tails | 22.5 s | 12.0 s | 18 s |
| jitter | benches/jitter_noise.sp, benches/jitter.sp | jitter_pct | 386.3 s of transient (see below) | 250.7 s, not used | 327 s |

Every transient bench but the jitter bench runs with a maximum step of 0.2 ns, the largest at which the figures held against 0.1 ns. The jitter bench keeps 0.1 ns, because at fast its figure moved by more than the spread between seeds (doc/benches.md, Maximum step). The times on the tile are user and system CPU seconds of one ngspice thread, from `scripts/step_study.py` on the decks of the signoff run of commit 26ef062 on 2026-12-24, while six to eight runs shared the machine's eight cores. The schematic's are those of 2026-12-23, by `/usr/bin/time`. On the extracted tile a run at 0.1 ns costs 1.2 to 1.5 times what it cost on the schematic, because the netlist adds 481 capacitors and the shorted dummies, which the schematic leaves out. The oscillation, line, drift and anchor benches start with the bias pre-charged (doc/benches.md), which brought one oscillation run on the schematic from 31 s to 18 s.

On the extracted filled tile the jitter bench sizes its sources in a few CPU s (16 s at slow) and then runs the transient, which took 442.7 s at tt, 557.4 s at slow and 441.5 s at fast in the pinned CI run of commit 6a3de3c on the re-centred tile, 510.8 s at tt and 425.9 s at fast in the pinned CI run of commit a3abcea (slow stopped in the sizing), 309.5 s and 264.9 s at 0.2 ns in that of commit 5d13256, 478.4 s and 377.5 s in that of commit 066abbe, and 420.8 s and 345.7 s before fill (commit 61faa13). On the schematic, in its run of 2026-12-23, it took 325 s at tt, 390 s at slow and 269 s at fast.

A whole `signoff run` makes 40 oscillation runs (nine points, tt for the supply row and 30 Monte Carlo samples), nine runs of line, startup and stress, three of drift and jitter and one of the anchor, and then the planted faults: the anchor under duty_edges_swapped, 30 oscillation runs under tail_widened, nine under timing_cap_open_frequency, and a rebuild of the tile in six copies (with every cell in the three layout faults' copies). Each fault's copy runs on one core, so tail_widened, whose 30 samples follow one another, sets the length of the faults step. The tile's own checks cost 20.5 CPU s of DRC, 2.4 s of LVS and 2.6 s of extraction (one core, `signoff run --only` on a configuration of the tile alone, 2026-12-23), and drawing it costs about 17 CPU s and filling it 6.3 CPU s. Each layout fault's copy draws every cell and draws and fills the tile again (`make -B layout`, 45.6 CPU s user in one serial run on 2026-12-23), and each copy of timing_cap_open and tail_widened draws and fills the tile (`make -B build/gds/relaxation_clock.gds`, 23.1 CPU s).

The whole of `.ci/run` on a fresh clone pinned to two cores (`taskset -c 0,1`, HOME empty, beside ../shared) took 48 min 15 s of wall time and 83.0 CPU minutes (4,899 s user, 83 s system, by `/usr/bin/time`) on commit 2f45d49 on 2026-12-24, with the klayout-pex extraction of the filled tile and its bench at tt added (doc/extraction.md). It ended in SIGNOFF PASS with exit 0, within CI's 60 minutes but 13 min 15 s over the plan's 35 minutes for the relaxation clock alone, so `aeglay:ci:pinned_time` stands in signoff/pending. The layout build took 40 s, the 644 tests 54 s, the klayout-pex step 5 min 16 s and the signoff step 40 min 34 s. The run of commit 6a3de3c, before klayout-pex, took 40 min 51 s. doc/benches.md, Where the time goes, gives the CPU time of every item against that run. The same run on commit b249b0d (2026-12-25), with the hand-over views, took 46 min 20 s and 80.5 CPU minutes, gave the worst figures of the Results table above and ended in SIGNOFF PASS, 14 min 20 s over the plan's 32 minutes for the relaxation clock (doc/benches.md, Where the time goes).

The same pinned run on commit a3abcea took 32 min 12 s of wall time and 59.4 CPU minutes (3,501 s user, 65 s system, by `/usr/bin/time`) on commit a3abcea on 2026-12-24, with every transient bench but the jitter bench at 0.2 ns, while nothing but its CPU profile ran on the machine. It ended in SIGNOFF OPEN with exit 0, 2 min 48 s inside the plan's 35 minutes, while the frequency row still missed at slow and the jitter bench stopped at slow. The layout build took 41 s, the 518 tests 36 s, and the signoff step 30 min 37 s, of which DRC with density took 43 s, LVS and extraction 30 s each, the benches 1,289 s and the planted faults 545 s. The run of commit 5d13256, with the jitter bench at 0.2 ns too, took 28 min 39 s and 52.3 CPU minutes.

Before the 0.2 ns step, the same pinned run took 53 min 8 s of wall time and 95.3 CPU minutes (5635 s user, 86 s system, by `/usr/bin/time`) on commit c6e463f on 2026-12-24, with the one-row tile, while nothing else ran on the machine. It ended in SIGNOFF OPEN with exit 0, within CI's 60 minutes but 3 min 8 s over the plan's ceiling of 50 minutes, and stood in signoff/pending as `aeglay:ci:pinned_time`. The layout build took 46 s, the 477 tests 36 s, and the signoff step 51 min 26 s, of which DRC with density, LVS and extraction took 47 s each, the benches 2003 s and the planted faults 1080 s. The jitter transient took 469.4 s at tt and 427.5 s at fast. The same run on commit 55daad2, while this session's tests and extractions ran on the other six cores for its first minutes, took 50 min 40 s and 90.8 CPU minutes, with 1941 s of benches and 984 s of faults, and gave the same figures. Against the 2 x 2 tile the benches took 86 to 148 s more and the faults 129 to 225 s more, although the extracted netlist holds fewer capacitors (481 against 510) and the jitter transients took no longer. That run was not profiled.

On the 2 x 2 tile the whole of `.ci/run` pinned the same way took 46 min 38 s of wall time and 84.4 CPU minutes (4990 s user, 76 s system, by `/usr/bin/time`) on commit 066abbe on 2026-12-23, with the filled tile, while a clean clone's `.ci/run` ran on the machine's other six cores for its first 30 minutes. It ended in SIGNOFF OPEN with exit 0. The layout build took 38 s, the 445 tests 30 s, and the signoff step 45 min 12 s, of which DRC with density, LVS and extraction took 52 s each, the benches 1855 s and the planted faults 855 s. The jitter transient took 478.4 s at tt and 377.5 s at fast.

Before fill the same pinned run took 43 min 53 s of wall time and 78.8 CPU minutes (4659 s user, 69 s system) on commit 61faa13, while other work ran on the machine's other six cores. The layout build took 27 s, the 412 tests 21 s, and the signoff step 42 min 50 s, of which DRC, LVS and extraction took 34 s each, the benches 1693 s and the planted faults 876 s. The fill itself costs the fill step and the density deck, about 10 CPU s, and the refill in six fault copies, about 40 CPU s. Most of the 2 min 45 s more lies in the benches, whose jitter transient at tt alone took 478.4 s against 420.8 s. The same run on commit a88cdba took 52 min 15 s and 93.2 CPU minutes (5510 s user, 85 s system), over the plan's ceiling of 50 minutes. Its benches took 2016 s, the faults 918 s, the serial layout build 74 s and the tests, which drew every cell again, 102 s. Commit 61faa13 then ran the start-up bench to 3 us in place of 4 us (the same figures at all nine points), cut the jitter margin from 15 % to 12 %, built the layouts with `make -j` and let the tests take the cells that `make layout` had just drawn. An oscillation window ending at 1.5 us, which would have saved more, reads 0.65 % low at slow, 85 C (doc/benches.md), so the oscillation benches were left as they are.

Before the tile, the same pinned run took 36 min 32 s and 62.2 CPU minutes on commit 67b92b2, 36 min 36 s with the npn13G2 rows and mirrors (ef7ea3d), 37 min 47 s with the passive cells (2c96d00) and 38 min 41 s and 65.7 CPU minutes with the router (b734fbe), all on the schematic.

doc/benches.md describes the decks and aeglay/measure.py.
