# npn pair

`npn_pair` is the matched pair of npn13G2 transistors (Q1 and Q2) at the centre of the relaxation clock's cross-coupled core. Each device is split into units that sit in one row in the common-centroid order ABBA, with a dummy npn13G2 at each end. A substrate guard ring tied to VSS surrounds the row and its buses.

## Ports

| port | layer | function |
|---|---|---|
| C1, B1, E1 | Metal2 | collector, base and emitter of Q1 |
| C2, B2, E2 | Metal2 | collector, base and emitter of Q2 |
| VSS | Metal1 | guard ring, dummies and substrate |

Each signal port is a bus across the whole row, labelled on Metal2 in the top cell. VSS is labelled on the bottom side of the ring.

## Parameters

| parameter | default | meaning |
|---|---|---|
| units | 2 | units per device, even |
| nx | 1 | emitters per unit (Nx of the npn13G2 PCell) |

The kit's rule npn13G2.a allows only a 0.9 um emitter length, so the emitter area of a unit is set by `nx`. With the default two units per device, each unit carries 25 uA when one pair transistor takes both tail currents (2 x 25 uA in the plan's Budgets section). That is the current density at which the plan quotes V_BE.

You choose other sizes through `aeglay.cells.NpnPairSize`, which both the schematic (`aeglay.cells.npn_pair`) and the layout (`aeglay.layout.npn_pair.build`) take.

## Drawing

The units are placed at the pitch of the PCell's pSD frame (6.7 um), so that the frames abut. Every active unit is wired in exactly the same way, and only the bus that each strap lands on differs between Q1 and Q2.

| terminal | strap | bus |
|---|---|---|
| collector | Metal1, up from the collector contact | C1 (inner) or C2, above the row |
| emitter | Metal3, up from the emitter plate | E1 or E2 (outer), above the collector buses |
| base | Metal1, down from the base contact | B1 (inner) or B2, below the row |

Every strap runs to the far edge of the outer bus of its pair, whichever bus it lands on, so the strap lengths are equal. The dummies have collector, base and emitter shorted together and to the ring's Metal1, so LVS drops them.

The guard ring (`aeglay.layout.guard_ring.surround`) is a closed frame of pSD Activ 0.5 um wide with one row of contacts and Metal1 over it, drawn 1 um outside everything that the cell holds. It can surround any cell.

## Building and checking

```
make layout      # build/gds/npn_pair.gds and its record build/gds/npn_pair.json
make netlist     # build/netlist/npn_pair.spice, the LVS schematic
make check-matching
```

The layout script runs inside KLayout (`klayout -zz -r scripts/build_layout.py -rd cell=npn_pair`), which loads the kit's SG13_dev PCells. Beside the GDS it writes the primitive's record: the cell, its pins and its matched groups.

The matching check (`aeglay/checks/matching.py`) reads the GDS and the record. It finds every npn13G2 by its emitter window, traces the nets of its C, B and E labels through Metal1 to Metal4, and names each unit Q1, Q2 or dummy from those nets. It then requires the following.

| check | passes when |
|---|---|
| centroid | the emitter centroids of Q1 and Q2 coincide exactly, on the 5 nm grid |
| dummies | every row of units begins and ends with a dummy |
| guard ring | one merged pSD Activ shape is a rectangular frame whose hole holds every unit |
| ring metal | the Metal1 over that frame is one closed shape around the pair, on VSS |
| ring contacts | each of the four sides carries contacts under that Metal1, with no stretch longer than 6 um free of contacts |

The contact gap is measured along each side, from either end of the side and between neighbouring contacts, and a side owns the corner squares at both of its ends. The 6 um limit is the kit's latch-up value LU_d (a substrate tie's Activ may reach at most 6 um beyond a contact, rule LU.d1), read from the kit's technology parameters. The gap itself is held to that value, not to twice it. Between two contacts no point of the ring is then more than 3 um from one along the ring, which leaves room for the ring's width. At a corner, the stretch from the end of each side to its first contact is held to the same 6 um. The kit's DRC and the extraction see neither a ring with one side uncontacted nor a cut in its Metal1, which is why the check looks for both.

The drawn ring has 124 contacts on its bottom and top sides and 53 on each of its left and right sides. Its largest gap is 0.305 um (the clearance at one end of the bottom side), as the matching check prints it. The same figure follows by hand from the 0.16 um contact, the 0.345 um pitch and the 43.20 um side, and tests/test_matching.py holds the check to it.

The ring check handles rectangular rings only. A ring of any other outline fails with a message that says so. A missing or unreadable GDS or record stops the check with an error, which counts as a failure.

## Results

These figures come from `signoff run signoff/relaxation_clock.toml` (signoff 1.6c) in `.ci/run` on a fresh clone of main, 2026-12-22, for the default size.

| figure | value |
|---|---|
| DRC (kit deck, main and extra rules) | no marker |
| LVS | 4 devices and 7 ports match, the 2 dummies dropped |
| size | 43.40 x 18.71 um |
| area (`npn_pair.area_um2`) | 812.01 um2 |
| wiring capacitance (`npn_pair.wiring_fF`) | 36.16 fF |

The extracted wiring capacitance of each net, summed over every capacitor on it in the pex netlist, is given below.

| net | Q1 | Q2 |
|---|---|---|
| collector | 8.21 fF | 9.88 fF |
| base | 7.37 fF | 7.60 fF |
| emitter | 10.66 fF | 8.92 fF |

The buses lie at different distances from the row, so the nets differ by up to 1.7 fF. On E1 and E2 that is under 0.1 % of the 2 pF timing capacitor of the relaxation clock.
