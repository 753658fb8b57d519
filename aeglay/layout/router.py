"""Manhattan router with via stacks."""

import heapq
import itertools
from dataclasses import dataclass, field

import klayout.db as db

from aeglay import kit
from aeglay.layout import pcell

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
HORIZONTAL, VERTICAL = "Metal2", "Metal3"
VIA_COST = 4


class RouteError(RuntimeError):
    """A net that cannot be routed as asked, or a request that the kit's rules refuse."""


@dataclass
class Pin:
    layer: str
    box: db.Box          # database units

    def __post_init__(self):
        if self.layer not in STACK:
            raise RouteError(f"a pin on {self.layer}, which is not one of {', '.join(STACK)}")


def pin_from_record(pin, offset=(0, 0)):
    """A router pin from a primitive record's pin (layer, box in um), moved by the cell's placement in dbu."""
    box = getattr(pin, "box", None)
    if not isinstance(box, (list, tuple)) or len(box) != 4 or not all(isinstance(value, (int, float)) for value in box):
        raise RouteError(f"pin {getattr(pin, 'name', '?')}: its box {box!r} is not [left, bottom, right, top] in um")
    try:
        left, bottom, right, top = (kit.dbu(value) for value in box)
    except kit.KitError as error:
        raise RouteError(f"pin {pin.name}: {error}") from error
    if left >= right or bottom >= top:
        raise RouteError(f"pin {pin.name}: its box {box} is empty")
    return Pin(pin.layer, db.Box(left, bottom, right, top).moved(*offset))


@dataclass
class Net:
    name: str
    pins: list
    width: int = 0       # database units; 0 takes the router's own
    avoid: frozenset = frozenset()   # nets whose wires this one keeps farther from
    keepout: int = 0     # database units beyond the space, from the wires of the nets it avoids


@dataclass
class Routed:
    """What the router drew for one net: (layer, box) in database units."""
    name: str
    shapes: list = field(default_factory=list)


# Rules read from the kit

def via_rules(via):
    """Size, and the enclosures on the metal below and above, of one via layer."""
    if via == "Via1":
        return kit.rule_dbu("V1_a"), kit.rule_dbu("V1_c1"), kit.rule_dbu("Vn_c1")
    if via == "TopVia1":
        return kit.rule_dbu("TV1_a"), kit.rule_dbu("TV1_c"), kit.rule_dbu("TV1_d")
    return kit.rule_dbu("Vn_a"), kit.rule_dbu("Vn_c1"), kit.rule_dbu("Vn_c1")


def least_width(layer):
    return kit.rule_dbu({"Metal1": "M1_a", "TopMetal1": "TM1_a"}.get(layer, "Mn_a"))


def least_area(layer):
    return kit.rule({"Metal1": "M1_d", "TopMetal1": "TM1_a"}.get(layer, "Mn_d"))


@dataclass
class Rules:
    """Wire width, space and track pitch on Metal2 and Metal3, in database units."""
    width: int = 0
    space: int = 0

    def __post_init__(self):
        smallest, least = kit.rule_dbu("Mn_a"), kit.rule_dbu("Mn_b")
        size, _, enclosure = via_rules("Via2")
        if self.width == 0:
            self.width = size + 2 * enclosure
        if self.space == 0:
            # Wires as wide as a via are wide enough for the wide-line space (Mn.e) on a long run
            self.space = max(least, kit.rule_dbu("Mn_e"))
        if self.width < smallest:
            raise RouteError(f"a wire {self.width * kit.DBU_UM:.3f} um wide is under the kit's least width "
                             f"{smallest * kit.DBU_UM:.3f} um (Mn.a)")
        if self.space < least:
            raise RouteError(f"a space of {self.space * kit.DBU_UM:.3f} um is under the kit's least space "
                             f"{least * kit.DBU_UM:.3f} um (Mn.b)")
        if self.width % kit.grid_dbu() or self.space % kit.grid_dbu():
            raise RouteError("the wire width and space must lie on the grid")

    def pad(self):
        """The square at a via: the via and its end enclosure on every side, and the least metal area."""
        size, _, enclosure = via_rules("Via2")
        side = max(self.width, size + 2 * enclosure)
        while (side * kit.DBU_UM) ** 2 < least_area(HORIZONTAL) - 1e-9:
            side += 2 * kit.grid_dbu()
        return side

    def pitch(self, width=0):
        return max(width or self.width, self.pad()) + self.space


# Grid

class Grid:
    """Track nodes of the routing area, Metal2 and Metal3 at each, and what blocks them."""

    def __init__(self, area, pitch, axis=None):
        self.pitch = pitch
        step = kit.grid_dbu()
        # Put a column of nodes on the mirror axis, so that a mirrored node is a node
        anchor = axis if axis is not None else area.left
        first = anchor - ((anchor - area.left) // pitch) * pitch
        self.x0 = -(-first // step) * step if first % step else first
        self.y0 = area.bottom
        self.columns = (area.right - self.x0) // pitch + 1
        self.rows = (area.top - self.y0) // pitch + 1
        if self.columns < 2 or self.rows < 2:
            raise RouteError("the routing area holds fewer than two tracks each way")

    def point(self, node):
        i, j = node
        return self.x0 + i * self.pitch, self.y0 + j * self.pitch

    def inside(self, node):
        i, j = node
        return 0 <= i < self.columns and 0 <= j < self.rows

    def nodes_near(self, box, halo):
        """Every node whose point lies within halo of a box, the distance taken along each axis."""
        left, bottom, right, top = box.left - halo, box.bottom - halo, box.right + halo, box.top + halo
        first_i = max(0, -(-(left - self.x0) // self.pitch))
        last_i = min(self.columns - 1, (right - self.x0) // self.pitch)
        first_j = max(0, -(-(bottom - self.y0) // self.pitch))
        last_j = min(self.rows - 1, (top - self.y0) // self.pitch)
        for i in range(first_i, last_i + 1):
            for j in range(first_j, last_j + 1):
                yield i, j


def square(point, size):
    x, y = point
    half = size // 2
    return db.Box(x - half, y - half, x - half + size, y - half + size)


# Router

class Router:
    """Routes nets in a cell on Metal2 (horizontal) and Metal3 (vertical), around what the cell already holds.

    Every shape already in the cell, on every layer from Metal1 to TopMetal1, is an obstacle to every
    net but the one whose pin it is. Blockages add more. Nets are routed in the order given, each
    one an obstacle to those after it.
    """

    def __init__(self, cell, area, rules=None, blockages=(), axis=None):
        self.cell = cell
        self.layout = cell.layout()
        self.rules = rules or Rules()
        self.area = area
        self.axis = axis
        self.grid = Grid(area, self.rules.pitch(), axis)
        self.obstacles = {layer: [] for layer in STACK}
        # Take each shape as it is drawn, so that a pin stays a shape of its own beside its neighbours
        for layer in STACK:
            shapes = self.cell.begin_shapes_rec(pcell.layer_index(self.layout, layer))
            while not shapes.at_end():
                self.obstacles[layer].append(("", shapes.shape().bbox().transformed(shapes.trans())))
                shapes.next()
        for layer, box in blockages:
            if layer not in STACK:
                raise RouteError(f"a blockage on {layer}, which is not one of {', '.join(STACK)}")
            self.obstacles[layer].append(("", box))
        self.routed = {}

    # Blocking

    @staticmethod
    def owns(net, layer, owner, box):
        """Whether an obstacle is the net's own: drawn for it, kept for it, or a shape of the cell over its pin.

        A shape of the cell that overlaps a pin is the pin's metal, as a device's terminal is drawn
        larger than its pin box.
        """
        if owner in (net.name, f"reserved for {net.name}"):
            return True
        return owner == "" and any(pin.layer == layer and box.overlaps(pin.box) for pin in net.pins)

    def blocked(self, net, width):
        """The nodes of each routing layer that a wire of this net and width may not take."""
        halo = self.rules.space + max(width, self.rules.pad()) // 2
        if net.keepout < 0:
            raise RouteError(f"net {net.name}: a keep-out of {net.keepout * kit.DBU_UM:.3f} um is negative")
        result = {}
        for layer in (HORIZONTAL, VERTICAL):
            nodes = set()
            for owner, box in self.obstacles[layer]:
                if not self.owns(net, layer, owner, box):
                    reach = halo + net.keepout if owner in net.avoid else halo
                    nodes.update(self.grid.nodes_near(box, reach - 1))
            result[layer] = nodes
        return result

    def space(self, layer):
        if layer == "Metal1":
            return max(kit.rule_dbu("M1_b"), kit.rule_dbu("M1_e"))
        if layer == "TopMetal1":
            return kit.rule_dbu("TM1_b")
        return self.rules.space

    def clear(self, layer, box, net):
        """Whether a box on a layer keeps the layer's space from every obstacle that is not this net's."""
        space = self.space(layer)
        grown = box.enlarged(space - 1, space - 1)
        return not any(grown.overlaps(other) for owner, other in self.obstacles[layer]
                       if not self.owns(net, layer, owner, other))

    # Pin access

    def stack(self, point, bottom, top, net_name):
        """Shapes of a via stack at a point from one layer up to another, or None where one cannot stand."""
        shapes = []
        lower, upper = STACK.index(bottom), STACK.index(top)
        if lower > upper:
            lower, upper = upper, lower
        for index in range(lower, upper):
            via = VIAS[STACK[index]]
            size, _, _ = via_rules(via)
            shapes.append((via, square(point, size)))
        for index in range(lower, upper + 1):
            layer = STACK[index]
            needed = []
            if index > lower:
                size, _, enclosure = via_rules(VIAS[STACK[index - 1]])
                needed.append(size + 2 * enclosure)
            if index < upper:
                size, enclosure, _ = via_rules(VIAS[layer])
                needed.append(size + 2 * enclosure)
            side = max(needed + [least_width(layer)])
            area = least_area(layer)
            while (side * kit.DBU_UM) ** 2 < area - 1e-9:
                side += 2 * kit.grid_dbu()
            shapes.append((layer, square(point, side)))
        return shapes

    def access(self, net, pin, blocked):
        """Nodes on Metal2 or Metal3 from which a wire reaches a pin, each with the shapes it needs.

        A node over the pin needs at most a via stack. Where no node lies over it, a node within one
        pitch of it is joined by a bridge of the pin's own layer from the pin to the stack or wire.
        """
        inside, bridged = [], []
        for node in self.grid.nodes_near(pin.box, self.grid.pitch):
            point = self.grid.point(node)
            target = pin.layer if pin.layer in (HORIZONTAL, VERTICAL) else (
                HORIZONTAL if pin.layer == "Metal1" else VERTICAL)
            if node in blocked[target]:
                continue
            if pin.layer == target:
                shapes, landing = [], square(point, max(net.width or self.rules.width, self.rules.pad()))
            else:
                shapes = self.stack(point, pin.layer, target, net.name)
                landing = self.landing(pin, target, shapes)
            middle = [(layer, box) for layer, box in shapes if layer in STACK and layer not in (pin.layer, target)]
            if not all(self.clear(layer, box, net) for layer, box in middle):
                continue
            drawn = [(layer, box) for layer, box in shapes if layer != pin.layer]
            if landing.inside(pin.box):
                inside.append(((node, target), drawn))
                continue
            bridge = self.bridge(pin, landing)
            if bridge is not None and self.clear(pin.layer, bridge, net):
                bridged.append(((node, target), drawn + [(pin.layer, bridge)]))
        return inside or bridged or self.column_access(net, pin, blocked)

    def column_access(self, net, pin, blocked):
        """Reach a pin that no node fits: a stack at the pin's middle height under a Metal3 column, and a
        short run of that column to the nearest free node above or below it.

        A bus between other buses has no node over it where the tracks do not line up with the buses.
        """
        found = []
        step = kit.grid_dbu()
        middle = pin.box.center().y // step * step
        width = net.width or self.rules.width
        for node in self.grid.nodes_near(db.Box(pin.box.left, middle, pin.box.right, middle), self.grid.pitch):
            x, y = self.grid.point(node)
            if node in blocked[VERTICAL] or abs(y - middle) > self.grid.pitch:
                continue
            point = (x, middle)
            if pin.layer == VERTICAL:
                landing = square(point, self.rules.pad())
                shapes = [(VERTICAL, landing)]
            else:
                shapes = self.stack(point, pin.layer, VERTICAL, net.name)
                landing = self.landing(pin, VERTICAL, shapes)
            half = width // 2
            run = (VERTICAL, db.Box(x - half, min(y, middle) - half, x - half + width, max(y, middle) - half + width))
            checked = [(layer, box) for layer, box in shapes if layer in STACK and layer != pin.layer] + [run]
            if not all(self.clear(layer, box, net) for layer, box in checked):
                continue
            drawn = [(layer, box) for layer, box in shapes if layer != pin.layer] + [run]
            if not landing.inside(pin.box):
                bridge = self.bridge(pin, landing)
                if bridge is None or not self.clear(pin.layer, bridge, net):
                    continue
                drawn.append((pin.layer, bridge))
            found.append(((node, VERTICAL), drawn))
        return found

    @staticmethod
    def landing(pin, target, shapes):
        """The via of a stack that enters the pin, with the pin layer's enclosure around it."""
        if STACK.index(pin.layer) < STACK.index(target):
            via = VIAS[pin.layer]
            _, enclosure, _ = via_rules(via)
        else:
            via = VIAS[STACK[STACK.index(pin.layer) - 1]]
            _, _, enclosure = via_rules(via)
        via_box = next(box for layer, box in shapes if layer == via)
        return via_box.enlarged(enclosure, enclosure)

    def bridge(self, pin, landing):
        """The box that covers the landing and a square of the pin's least width inside the pin nearest it."""
        reach = least_width(pin.layer)
        box = pin.box
        if box.width() < reach or box.height() < reach:
            return None
        centre = landing.center()
        x = min(max(centre.x - reach // 2, box.left), box.right - reach)
        y = min(max(centre.y - reach // 2, box.bottom), box.top - reach)
        return landing + db.Box(x, y, x + reach, y + reach)

    # Search

    def search(self, sources, targets, blocked):
        """The cheapest path from any source to any target, as a list of (node, layer)."""
        if not targets:
            raise RouteError("no target to route to")
        left = min(node[0][0] for node in targets)
        right = max(node[0][0] for node in targets)
        low = min(node[0][1] for node in targets)
        high = max(node[0][1] for node in targets)

        def estimate(state):
            (i, j), _ = state
            return (max(left - i, 0, i - right) + max(low - j, 0, j - high))

        queue, cost, before = [], {}, {}
        for state in sources:
            cost[state] = 0
            heapq.heappush(queue, (estimate(state), 0, state))
        while queue:
            _, spent, state = heapq.heappop(queue)
            if state in targets:
                path = [state]
                while path[-1] in before:
                    path.append(before[path[-1]])
                return path[::-1]
            if spent > cost.get(state, spent):
                continue
            (i, j), layer = state
            moves = [((i + 1, j), layer, 1), ((i - 1, j), layer, 1)] if layer == HORIZONTAL else \
                [((i, j + 1), layer, 1), ((i, j - 1), layer, 1)]
            moves.append(((i, j), VERTICAL if layer == HORIZONTAL else HORIZONTAL, VIA_COST))
            for node, next_layer, step in moves:
                if not self.grid.inside(node) or node in blocked[next_layer]:
                    continue
                following = (node, next_layer)
                total = spent + step
                if total < cost.get(following, total + 1):
                    cost[following] = total
                    before[following] = state
                    heapq.heappush(queue, (total + estimate(following), total, following))
        return None

    # Drawing

    def path_shapes(self, path, width):
        """Boxes of a path: straight runs on their layer, a pad and a Via2 where the layer changes."""
        shapes = []
        pad = max(width, self.rules.pad())
        run = [path[0]]
        for state in path[1:] + [None]:
            if state is not None and state[1] == run[-1][1]:
                run.append(state)
                continue
            layer = run[0][1]
            first, last = self.grid.point(run[0][0]), self.grid.point(run[-1][0])
            half = width // 2
            shapes.append((layer, db.Box(min(first[0], last[0]) - half, min(first[1], last[1]) - half,
                                         max(first[0], last[0]) - half + width, max(first[1], last[1]) - half + width)))
            if state is not None:
                point = self.grid.point(state[0])
                size, _, _ = via_rules("Via2")
                shapes += [("Via2", square(point, size)), (HORIZONTAL, square(point, pad)), (VERTICAL, square(point, pad))]
            run = [state] if state is not None else []
        return shapes

    def add(self, name, shapes):
        routed = self.routed.setdefault(name, Routed(name))
        for layer, box in shapes:
            routed.shapes.append((layer, box))
            if layer in self.obstacles:
                self.obstacles[layer].append((name, box))

    def draw(self, nets):
        """Draw every routed net, with the gaps under the least space between its own shapes filled.

        A track that passes one pitch from a pad or a pin of its own net leaves a notch under the
        space rule, which the kit's deck counts as a space, so each net's metal is closed by half the
        space on every layer.
        """
        by_name = {net.name: net for net in nets}
        for routed in self.routed.values():
            for layer, box in routed.shapes:
                pcell.rectangle(self.cell, layer, box)
            # Two bridges into one pin can stand closer than the space too, so Metal1 and the stack's
            # upper metals are closed as well
            for layer in STACK:
                drawn = db.Region([box for shape_layer, box in routed.shapes if shape_layer == layer])
                if drawn.is_empty():
                    continue
                half = -(-self.space(layer) // 2)
                pins = db.Region([pin.box for pin in by_name[routed.name].pins if pin.layer == layer])
                metal = (drawn + pins).merged()
                filled = metal.sized(half).sized(-half) - metal
                for polygon in filled.each():
                    self.cell.shapes(pcell.layer_index(self.layout, layer)).insert(polygon)
                    self.add(routed.name, [(layer, polygon.bbox())])
                # Close corners that face each other across a diagonal gap, which the sizing leaves open
                net = by_name[routed.name]
                boxes = [box for shape_layer, box in routed.shapes if shape_layer == layer]
                boxes += [pin.box for pin in net.pins if pin.layer == layer]
                for patch in self.corner_patches(layer, boxes, metal, net):
                    pcell.rectangle(self.cell, layer, patch)
                    self.add(routed.name, [(layer, patch)])

    def corner_patches(self, layer, boxes, metal, net):
        """Patches over the corners of a net's own boxes that stand diagonally closer than the space.

        Each patch reaches the space beyond both corners, so that it leaves neither a notch nor a
        neck. A patch that would come within the space of another net's metal stops the routing.
        """
        space = self.space(layer)
        patches = []
        for first, second in itertools.combinations(boxes, 2):
            gap_x = max(second.left - first.right, first.left - second.right)
            gap_y = max(second.bottom - first.top, first.bottom - second.top)
            if not (0 < gap_x < space and 0 < gap_y < space):
                continue
            # Take the gap between the corners, grown by the space
            left, bottom = min(first.right, second.right), min(first.top, second.top)
            right, top = max(first.left, second.left), max(first.bottom, second.bottom)
            gap = db.Box(left, bottom, right, top)
            if (metal & db.Region(gap)).area() == gap.area():
                continue
            patch = gap.enlarged(space, space)
            if not self.clear(layer, patch, net):
                raise RouteError(f"net {net.name}: two corners on {layer} at {box_text(patch)} stand diagonally "
                                 f"closer than the space, and no patch fits between them")
            if patch not in patches:
                patches.append(patch)
        return patches

    # Nets

    def route_net(self, net, image=None):
        """Route a net. With an image, keep to nodes whose mirror the image may take too, on one side of the axis."""
        if len(net.pins) < 2:
            raise RouteError(f"net {net.name} has {len(net.pins)} pin, and a route joins two or more")
        width = net.width or self.rules.width
        if width < least_width(HORIZONTAL):
            raise RouteError(f"net {net.name}: a wire {width * kit.DBU_UM:.3f} um wide is under the kit's least width")
        blocked = self.blocked(net, width)
        if image is not None:
            blocked_image = self.blocked(image, width)
            centre = (self.axis - self.grid.x0) // self.grid.pitch
            side = -1 if all(pin.box.right <= self.axis for pin in net.pins) else 1
            reach = (self.rules.space + max(width, self.rules.pad())) // self.grid.pitch + 1
            for layer in (HORIZONTAL, VERTICAL):
                blocked[layer] |= {(2 * centre - i, j) for i, j in blocked_image[layer]}
                blocked[layer] |= {(i, j) for i in range(self.grid.columns) for j in range(self.grid.rows)
                                   if (i - centre) * side < reach}
        accesses = [self.access(net, pin, blocked) for pin in net.pins]
        for pin, found in zip(net.pins, accesses):
            if not found:
                raise RouteError(f"net {net.name}: no track reaches its pin on {pin.layer} at {box_text(pin.box)}")
        # Grow a tree from the first pin; a path may leave from any node of a pin already reached, and
        # the stack into the pin at each end of a path is drawn once
        shapes = []
        stacks = {state: (0, stack) for state, stack in accesses[0]}
        tree = set(stacks)
        drawn = set()
        left = list(range(1, len(net.pins)))
        while left:
            targets = {}
            for index in left:
                for state, stack in accesses[index]:
                    targets[state] = (index, stack)
            path = self.search(tree, targets, blocked)
            if path is None:
                pins = ", ".join(f"{net.pins[index].layer} at {box_text(net.pins[index].box)}" for index in left)
                if image is not None and self.search(tree, targets, self.blocked(net, width)) is not None:
                    raise RouteError(f"nets {net.name} and {image.name}: {net.name} reaches its pins {pins} only where "
                                     f"the mirror image for {image.name} is blocked, so the pair cannot be drawn alike")
                raise RouteError(f"net {net.name}: no route reaches the pins {pins}")
            index, stack = targets[path[-1]]
            shapes += self.path_shapes(path, width)
            # Two pins can share an access node with stacks of their own, so a stack is drawn once per pin
            for end, (owner, end_stack) in ((path[0], stacks.get(path[0], (None, []))), (path[-1], (index, stack))):
                if (end, owner) not in drawn:
                    shapes += end_stack
                    drawn.add((end, owner))
            tree.update(path)
            for state, state_stack in accesses[index]:
                stacks.setdefault(state, (index, state_stack))
            tree.update(state for state, _ in accesses[index])
            left.remove(index)
        self.add(net.name, shapes)
        return shapes

    def mirror_net(self, net, image):
        """Draw net image as the mirror of the routed net about the axis, or fail where the mirror is blocked."""
        if self.axis is None:
            raise RouteError(f"nets {net.name} and {image.name}: a mirrored pair needs an axis")

        def mirrored(box):
            return db.Box(2 * self.axis - box.right, box.bottom, 2 * self.axis - box.left, box.top)

        wanted = sorted((pin.layer, tuple(mirrored(pin.box).to_s().split())) for pin in net.pins)
        given = sorted((pin.layer, tuple(pin.box.to_s().split())) for pin in image.pins)
        if wanted != given:
            raise RouteError(f"nets {net.name} and {image.name}: the pins of {image.name} are not the mirror images "
                             f"of those of {net.name}")
        shapes = [(layer, mirrored(box)) for layer, box in self.routed[net.name].shapes]
        for layer, box in shapes:
            if layer in STACK and not self.clear(layer, box, image):
                raise RouteError(f"nets {net.name} and {image.name}: the mirror image of {net.name} is blocked on "
                                 f"{layer} at {box_text(box)}, so the pair cannot be drawn alike")
        self.add(image.name, shapes)
        return shapes

    def reserve(self, nets):
        """Keep the track over each pin for its own net: a pin's layer, or the routing layer above Metal1."""
        for net in nets:
            for pin in net.pins:
                layer = HORIZONTAL if pin.layer == "Metal1" else pin.layer
                if layer in (HORIZONTAL, VERTICAL):
                    self.obstacles[layer].append((f"reserved for {net.name}", pin.box))

    def route(self, nets, pairs=()):
        """Route every net, the second of each pair as the mirror image of the first; draw them all at the end."""
        names = [net.name for net in nets]
        if len(set(names)) != len(names):
            raise RouteError("a net is given twice")
        by_name = {net.name: net for net in nets}
        images = {}
        for first, second in pairs:
            if first not in by_name or second not in by_name:
                raise RouteError(f"the pair {first}, {second} names a net that is not given")
            images[second] = first
        self.reserve(nets)
        originals = {original: image for image, original in images.items()}
        for net in nets:
            if net.name in images:
                continue
            image = by_name[originals[net.name]] if net.name in originals else None
            self.route_net(net, image)
            if image is not None:
                self.mirror_net(net, image)
        self.draw(nets)
        return self.routed


def box_text(box):
    return f"{box.left * kit.DBU_UM:.3f}, {box.bottom * kit.DBU_UM:.3f} um"
