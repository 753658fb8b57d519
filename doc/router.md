# Router

`aeglay/layout/router.py` joins the pins of a cell's nets with Manhattan wires on Metal2 (horizontal) and Metal3 (vertical), with via stacks from Metal1 up to TopMetal1 where a pin lies off those two layers. The relaxation clock's tile joins its primitive cells with it. It draws in klayout.db, so it runs in KLayout's own Python and in the project's.

![A routed case](router_case_118.png)

The picture shows case 118 of the generated cases below: eight nets of 28 pins, Metal2 in grey, Metal3 in red, two drawn blockages on Metal3 and the pins on Metal1 (blue) and Metal2.

## Layer plan

| layer | use |
|---|---|
| Metal1 | inside the primitives; pins, and a bridge from a pin to its via where no track passes over the pin |
| Metal2 | horizontal wires |
| Metal3 | vertical wires |
| Metal4, Metal5, TopMetal1 | pads of a via stack into a pin on that layer, no wires |

The router draws no wire on Metal4 and above, so no wire of another net crosses the C_T array on Metal5 or TopMetal1, and the supply straps that the tile draws on Metal4 keep that layer to themselves.

## Using it

You give the router the cell, the area to route in, and optionally blockages (layer and box) and a mirror axis. Each net is a name, its pins and optionally a wire width. A pin is a layer and a box, as a primitive's record gives them (`router.pin_from_record` reads one and moves it by the cell's placement). `Router.route(nets, pairs)` routes the nets in the order given and draws them, and returns what it drew for each net.

```
route = router.Router(cell, area, axis=axis)
route.route([router.Net("E1", e1_pins), router.Net("E2", e2_pins), router.Net("VSS", vss_pins, width=1000)],
            pairs=[("E1", "E2")])
```

Every shape that the cell already holds, on every layer from Metal1 to TopMetal1, is an obstacle to every net but the one whose pin it overlaps. Each routed net is an obstacle to the nets after it, and the track over each pin is kept for the pin's own net.

## Rules

The wires run on a grid of tracks. Every value below is read from the kit's technology file (`sg13g2_tech.json`).

| value | from | default |
|---|---|---|
| wire width | a Via2 with its end enclosure (Vn_a, Vn_c1) | 0.29 um |
| space | the least Metal2 and Metal3 space, and the wide-line space (Mn_b, Mn_e) | 0.24 um |
| pad at a via | the via with its end enclosure, grown to the least metal area (Mn_d) | 0.38 um square |
| track pitch | pad and space | 0.62 um |
| via stacks | Via1 to Via4 and TopVia1 with their enclosures (V1_*, Vn_*, TV1_*), pads of the least area | |

A width or space one grid step under the kit's least (Mn_a, Mn_b) is refused before anything is drawn, and the least itself is taken. A net may ask for a wider wire, which keeps its space from the tracks around it.

After routing, the gaps under the space rule between shapes of one net (a track one pitch from a pad or a pin of its own net) are filled, because the kit's deck counts such a notch as a space.

## Mirrored pairs

A pair such as E1 and E2 is routed as mirror images about the axis. The first net of the pair is routed on its own side of the axis, only over tracks whose mirror image the second net may take too. The second net is then drawn as its mirror image, and every mirrored shape is checked against the cell's shapes and the routed nets. The pins of the second net must be the mirror images of the first's. Where the first net finds a route only where the mirror is blocked, or the mirror image meets another shape, the router fails with both nets' names and draws neither alike.

## Keep-out between nets

A net may name other nets whose wires it keeps farther from (`Net.avoid`) and by how much beyond the least space (`Net.keepout`). Its tracks are then blocked for that much more around each Metal2 and Metal3 wire of those nets, whichever of the two is routed first, so you give the keep-out both ways. The relaxation clock's tile keeps its bias nets 1 um farther from its switching nets this way (doc/relaxation_clock.md, Layout). `test_keepout_holds_wires_apart` routes two nets side by side, 1.50 um apart without a keep-out and 2.33 um apart with 2 um, against the 2.24 um of space and keep-out. A negative keep-out is refused.

## Refusals

The router draws a net whole or fails. It raises `RouteError` and names the net and what is wrong when a pin lies on a layer outside Metal1 to TopMetal1, a net has one pin, no track reaches a pin, no route reaches the remaining pins (it names them), or a mirrored pair cannot be drawn alike.

## Opens and shorts

`aeglay/checks/routing.py` extracts the conductors of a routed cell with klayout.db, Metal1 to TopMetal2 and the vias between them, and probes each net's pins. A pin apart from the rest of its net is an open, and two nets that meet one conductor are a short, each named. `python -m aeglay.checks.routing CELL.gds NETS.json` runs it on a cell, with the nets and pins as JSON.

## Generated cases

`aeglay/layout/router_cases.py` makes one routing case from each of 20 fixed seeds (101 to 120): an area of 40 x 30 um, 3 to 8 nets of 2 to 5 pins on Metal1 or Metal2, two to four drawn blockages on Metal2 or Metal3, one keep-out box on Metal3, and one mirrored pair. `tests/test_router.py` routes every case and checks it for opens and shorts. A case that fails would stay in the list as a miss. There is none.

`make route-cases` routes them again, writes each as a cell with a configuration of its own, and has signoff's DRC judge them (`signoff run build/route_cases/cases.toml --only drc`). It was run once, outside CI, on 2026-12-23 (signoff 1.6c): every one of the 20 cases routed with no open and no short, and all 20 passed the kit's DRC deck.

## Cost

Routing the largest cases, 8 nets of 28 or 29 pins, took 0.07 to 0.08 CPU s each (`scripts/route_cases.py`, 2026-12-23). Routing `router_demo` took 0.046 CPU s in KLayout, and the whole cell with its PCells 0.07 CPU s. Neither is a timed test.

## router_demo

`router_demo` (aeglay/layout/router_demo.py) is a cell of kit devices joined only by the router: two npn13G2 followers in series, an rppd and a cap_cmim, in a substrate guard ring, with the ports VDD, IN, OUT and MID on Metal2 at the top and VSS on the ring. The capacitor's top plate leaves its bottom plate on a TopMetal1 leg, where a stack from Metal3 reaches it, and its bottom plate is reached from below through Via4. It passes DRC, LVS and extraction in `signoff run`, and `tests/test_router.py` checks its routing for opens and shorts.
