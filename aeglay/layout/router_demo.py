"""A few kit devices joined by the router."""

import klayout.db as db

from aeglay import cells, kit
from aeglay.circuit import Circuit
from aeglay.layout import guard_ring, pcell, router
from aeglay.record import Pin as RecordPin
from aeglay.record import Primitive

PORTS = ["VDD", "IN", "OUT", "MID", "VSS"]
RESISTOR = {"w": 1.0, "l": 5.0}
CAPACITOR_SIDE = 8.0
GAP = 6000            # between the devices, database units
PORT_SIZE = (1500, 600)


def schematic():
    """Two npn13G2 followers in series, an rppd and a cap_cmim."""
    circuit = Circuit("router_demo", PORTS)
    npn = {"Nx": 1, "le": cells.NPN_EMITTER_LENGTH, "we": cells.NPN_EMITTER_WIDTH}
    circuit.add("Q1", "npn13G2", ["VDD", "IN", "M", "VSS"], **npn)
    circuit.add("Q2", "npn13G2", ["VDD", "M", "OUT", "VSS"], **npn)
    circuit.add("R1", "rppd", ["OUT", "MID", "VSS"], w=f"{RESISTOR['w']:g}u", l=f"{RESISTOR['l']:g}u")
    circuit.add("C1", "cap_cmim", ["MID", "VSS"], w=f"{CAPACITOR_SIDE:g}u", l=f"{CAPACITOR_SIDE:g}u")
    return circuit


def build(layout):
    """Place the devices in a row inside a guard ring, draw the ports at the top edge and route every net."""
    top = layout.create_cell("router_demo")
    step = kit.grid_dbu()
    npn = pcell.pcell(layout, "npn13G2", Nx=1, le=cells.NPN_EMITTER_LENGTH, we=cells.NPN_EMITTER_WIDTH)
    resistor = pcell.pcell(layout, "rppd", w=f"{RESISTOR['w']}u", l=f"{RESISTOR['l']}u", b="0")
    capacitor = pcell.pcell(layout, "cmim", w=f"{CAPACITOR_SIDE}u", l=f"{CAPACITOR_SIDE}u")

    # Devices left to right, their frames a gap apart
    placed, x = {}, 0
    for name, device in (("Q1", npn), ("Q2", npn), ("R1", resistor), ("C1", capacitor)):
        frame = device.bbox()
        origin = x - frame.left
        origin -= origin % step
        pcell.place(top, device, origin, 0)
        placed[name] = (device, db.Trans(origin, 0))
        x = origin + frame.right + GAP

    # The capacitor's top plate leaves its bottom plate on a TopMetal1 leg, where a via stack can reach it
    plates = {name: db.Region(capacitor.begin_shapes_rec(pcell.layer_index(layout, name))).merged().bbox()
              for name in ("Metal5", "TopMetal1")}
    shift = placed["C1"][1]
    top_plate, bottom_plate = plates["TopMetal1"].transformed(shift), plates["Metal5"].transformed(shift)
    leg_width = kit.rule_dbu("TM1_a")
    leg_end = bottom_plate.right + kit.rule_dbu("TM1_b") + 2 * leg_width
    middle = top_plate.center().y // step * step
    leg = db.Box(top_plate.right - leg_width, middle - leg_width // 2, leg_end, middle - leg_width // 2 + leg_width)
    pcell.rectangle(top, "TopMetal1", leg)

    # Terminals of the devices
    pins = {net: [] for net in PORTS + ["M"]}
    for name in ("Q1", "Q2"):
        device, trans = placed[name]
        nets = {"C": "VDD", "B": "IN" if name == "Q1" else "M", "E": "M" if name == "Q1" else "OUT"}
        for terminal, (layer, box) in pcell.terminals(device, ["C", "B", "E"]).items():
            pins[nets[terminal]].append(router.Pin(layer, box.transformed(trans)))
    device, trans = placed["R1"]
    ends = sorted((polygon.bbox() for polygon in
                   db.Region(device.shapes(pcell.layer_index(layout, "Metal1.pin"))).merged().each()),
                  key=lambda box: box.bottom)
    pins["MID"].append(router.Pin("Metal1", ends[0].transformed(trans)))
    pins["OUT"].append(router.Pin("Metal1", ends[1].transformed(trans)))
    pins["MID"].append(router.Pin("TopMetal1", db.Box(leg_end - leg_width, leg.bottom, leg_end, leg.top)))
    pins["VSS"].append(router.Pin("Metal5", db.Box(bottom_plate.left, bottom_plate.bottom,
                                                   bottom_plate.left + kit.snap_up(1.0), bottom_plate.top)))

    # Ports along the top edge, above the devices, and the ring around everything
    content = top.bbox()
    port_y = content.top + 4000
    span = (content.right - content.left) // (len(PORTS) - 1)
    ports = {}
    for index, net in enumerate(PORTS[:-1]):
        left = (content.left + index * span + span // 4) // step * step
        box = db.Box(left, port_y, left + PORT_SIZE[0], port_y + PORT_SIZE[1])
        pcell.pin(top, "Metal2", net, box)
        ports[net] = box
        pins[net].append(router.Pin("Metal2", box))
    ring = guard_ring.surround(top, "VSS", db.Box(content.left, content.bottom - 3000, content.right,
                                                    port_y + PORT_SIZE[1] + 1000))
    pins["VSS"].append(router.Pin("Metal1", ring.pin))

    # Route inside the ring
    area = ring.inner.enlarged(-kit.snap_up(0.6), -kit.snap_up(0.6))
    nets = [router.Net(name, pins[name]) for name in ["M", "IN", "OUT", "MID", "VDD", "VSS"]]
    router.Router(top, area).route(nets)

    # The record keeps the nets and their pins, so that the routing check can be run on the cell
    record = Primitive(cell=top.name, parameters={"nets": {
        net.name: [[pin.layer, pin.box.left, pin.box.bottom, pin.box.right, pin.box.top] for pin in net.pins]
        for net in nets}})
    for net, box in ports.items():
        record.pins.append(RecordPin(net, "Metal2", [round(value * kit.DBU_UM, 3) for value in
                                                      (box.left, box.bottom, box.right, box.top)]))
    return top, record
