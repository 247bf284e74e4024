import heapq
import math
from dataclasses import dataclass, field

from .magic import LayoutError, Rect, snap

# GRID

# met3 runs horizontally and met4 vertically on a 0.9 um grid. A wire is 0.4 um
# wide and a via3 pad 0.5 um square, so neighbours on the grid keep 0.4 um
# (met3 and met4 need 0.3 um).
PITCH = 0.9
WIDE = 0.4
PAD = 0.5
SPACE = 0.3
LAYERS = ("met3", "met4")
PREFERRED = {"met3": "x", "met4": "y"}
STEP_COST = 1.0
ACROSS_COST = 3.0
VIA_COST = 4.0
BESIDE_COST = 2.0               # a step beside another net where one of the two is paired

FREE = -1
BLOCKED = -2

# EDGES

# Places along an edge count clockwise round the area: up the left edge, right
# along the top, down the right edge and left along the bottom.
SIDES = ("left", "top", "right", "bottom")
CLOCKWISE = {"left": 1, "top": 1, "right": -1, "bottom": -1}
EDGE_LAYER = {"left": "met3", "right": "met3", "top": "met4", "bottom": "met4"}
PORT_GAP = 3                    # grid steps between neighbouring ports on an edge
PAIR_TOLERANCE = 0.02


@dataclass
class Terminal:
    """A point of a net already on met3 or met4, joined to the grid by a short jog."""

    net: str
    layer: str
    x: float
    y: float


@dataclass
class Route:
    net: str
    nodes: list = field(default_factory=list)   # (layer index, i, j) in order along each path
    paths: list = field(default_factory=list)


def ordered_steps(wanted, direction, gap, count):
    """Integer steps nearest `wanted` (least squares) that run in `direction`
    with at least `gap` between neighbours, all inside 0 to count - 1."""
    # shifted by k gaps, the order becomes a plain non-decreasing fit (pool
    # adjacent violators), which a clamp to one common range keeps in order
    along = [direction * value - k * gap for k, value in enumerate(wanted)]
    blocks = []
    for value in along:
        blocks.append([value, 1])
        while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
            value, weight = blocks.pop()
            mean, total = blocks[-1]
            blocks[-1] = [(mean * total + value * weight) / (total + weight), total + weight]
    fitted = [mean for mean, weight in blocks for _ in range(weight)]
    if direction > 0:
        low, high = 0, count - 1 - (len(wanted) - 1) * gap
    else:
        low, high = -(count - 1), -(len(wanted) - 1) * gap
    return [direction * (min(max(round(value), low), high) + k * gap)
            for k, value in enumerate(fitted)]


def clockwise_ports(labels, box):
    """Nets of (net, layer, rect) labels in order clockwise from the box's bottom-left corner.

    A label off the box's edge, or on a layer other than met3 or met4, raises LayoutError.
    """
    placed = []
    for net, layer, rect in labels:
        if layer not in LAYERS:
            raise LayoutError(f"port {net} is labelled on {layer}, not on met3 or met4")
        x, y = rect.center
        if abs(rect.x0 - box.x0) < 1e-6:
            along = y - box.y0
        elif abs(rect.y1 - box.y1) < 1e-6:
            along = box.height + x - box.x0
        elif abs(rect.x1 - box.x1) < 1e-6:
            along = box.height + box.width + box.y1 - y
        elif abs(rect.y0 - box.y0) < 1e-6:
            along = 2 * box.height + box.width + box.x1 - x
        else:
            raise LayoutError(f"port {net} at {rect} does not reach the edge of {box}")
        placed.append((along, net))
    return [net for _, net in sorted(placed)]


class Router:
    def __init__(self, area):
        # every node's pad lies inside the area, so no route crosses its edge
        self.area = area
        self.x0 = snap(math.ceil((area.x0 + PAD / 2) / PITCH - 1e-9) * PITCH)
        self.y0 = snap(math.ceil((area.y0 + PAD / 2) / PITCH - 1e-9) * PITCH)
        self.columns = int(math.floor((area.x1 - PAD / 2 - self.x0) / PITCH + 1e-9)) + 1
        self.rows = int(math.floor((area.y1 - PAD / 2 - self.y0) / PITCH + 1e-9)) + 1
        if self.columns < 1 or self.rows < 1:
            raise LayoutError(f"routing area {area} holds no grid node")
        self.owner = [[[FREE] * self.rows for _ in range(self.columns)] for _ in LAYERS]
        self.nets = {}
        self.shapes = []            # (net, layer, rect) drawn by the router
        self.terminals = {}
        self.routes = {}
        self.jogs = {}              # net -> um of jogs and edge stubs
        self.ports = {}             # net -> (side, layer, stub rect)
        self.paired = set()         # net ids that keep a track clear of other nets

    # GRID

    def net_id(self, net):
        return self.nets.setdefault(net, len(self.nets))

    def point(self, i, j):
        return snap(self.x0 + i * PITCH), snap(self.y0 + j * PITCH)

    def nearest(self, x, y):
        i = round((x - self.x0) / PITCH)
        j = round((y - self.y0) / PITCH)
        if not (0 <= i < self.columns and 0 <= j < self.rows):
            raise LayoutError(f"({x:.3f}, {y:.3f}) lies outside the routing area")
        return i, j

    def nodes_near(self, rect, reach):
        """Grid nodes whose wire footprint comes within `reach` of `rect`."""
        grow = WIDE / 2 + reach
        first_i = max(0, math.ceil((rect.x0 - grow - self.x0) / PITCH - 1e-9))
        last_i = min(self.columns - 1, math.floor((rect.x1 + grow - self.x0) / PITCH + 1e-9))
        first_j = max(0, math.ceil((rect.y0 - grow - self.y0) / PITCH - 1e-9))
        last_j = min(self.rows - 1, math.floor((rect.y1 + grow - self.y0) / PITCH + 1e-9))
        for i in range(first_i, last_i + 1):
            for j in range(first_j, last_j + 1):
                yield i, j

    # OBSTACLES

    def block(self, layer, rect, net=None):
        """Keep other nets' wires `SPACE` from a shape; None keeps every net out."""
        index = LAYERS.index(layer)
        wanted = BLOCKED if net is None else self.net_id(net)
        # a pad at a node is wider than a wire, so shapes block a little further
        reach = SPACE + (PAD - WIDE) / 2
        for i, j in self.nodes_near(rect, reach - 1e-6):
            current = self.owner[index][i][j]
            if current == FREE:
                self.owner[index][i][j] = wanted
            elif current != wanted:
                self.owner[index][i][j] = BLOCKED

    def block_area(self, rect):
        for layer in LAYERS:
            self.block(layer, rect)

    # TERMINALS

    def add_terminal(self, terminal):
        """Join a terminal to its nearest grid node with an L-shaped jog on its layer.

        A jog that would come within spacing of another net's shape raises
        LayoutError and leaves the grid as it was.
        """
        terminal.x, terminal.y = snap(terminal.x), snap(terminal.y)
        i, j = self.nearest(terminal.x, terminal.y)
        x, y = self.point(i, j)
        jog = []
        if abs(x - terminal.x) > 1e-6:
            jog.append(Rect(min(x, terminal.x), terminal.y, max(x, terminal.x), terminal.y).grown(WIDE / 2))
        if abs(y - terminal.y) > 1e-6:
            jog.append(Rect(x, min(y, terminal.y), x, max(y, terminal.y)).grown(WIDE / 2))
        jog.append(Rect.centered(x, y, PAD, PAD))
        if self.crowded(terminal.net, terminal.layer, jog):
            raise LayoutError(f"{terminal.net} terminal at ({terminal.x:.3f}, "
                              f"{terminal.y:.3f}) on {terminal.layer} is crowded "
                              "by another net")
        return self.claim(terminal.net, terminal.layer, jog, (i, j),
                          abs(x - terminal.x) + abs(y - terminal.y))

    def crowded(self, net, layer, rects):
        index = LAYERS.index(layer)
        net_id = self.net_id(net)
        reach = SPACE + (PAD - WIDE) / 2
        return any(self.owner[index][i][j] not in (FREE, net_id)
                   for rect in rects for i, j in self.nodes_near(rect, reach - 1e-6))

    def claim(self, net, layer, rects, place, length):
        for rect in rects:
            self.shapes.append((net, layer, rect))
            self.block(layer, rect, net)
        self.jogs[net] = self.jogs.get(net, 0.0) + length
        node = (LAYERS.index(layer), *place)
        self.terminals.setdefault(net, []).append(node)
        return node

    # EDGE PORTS

    def edge_steps(self, side):
        """Grid steps along a side, and the coordinate of its outermost line."""
        if side in ("left", "right"):
            return self.rows, (0 if side == "left" else self.columns - 1)
        if side in ("top", "bottom"):
            return self.columns, (0 if side == "bottom" else self.rows - 1)
        raise LayoutError(f"edge {side!r} is not one of {', '.join(SIDES)}")

    def add_edge_terminal(self, net, side, step):
        """A stub on the edge's layer from the outermost node at `step` to the area's edge.

        Returns the node; the stub is kept in `ports` for the port's label.
        """
        count, outer = self.edge_steps(side)
        if not 0 <= step < count:
            raise LayoutError(f"{net} port at step {step} lies off the {side} edge")
        i, j = (outer, step) if side in ("left", "right") else (step, outer)
        x, y = self.point(i, j)
        edge = {"left": self.area.x0, "right": self.area.x1,
                "bottom": self.area.y0, "top": self.area.y1}[side]
        if side in ("left", "right"):
            stub = Rect(min(x, edge), y - WIDE / 2, max(x, edge), y + WIDE / 2)
        else:
            stub = Rect(x - WIDE / 2, min(y, edge), x + WIDE / 2, max(y, edge))
        layer = EDGE_LAYER[side]
        rects = [stub, Rect.centered(x, y, PAD, PAD)]
        if self.crowded(net, layer, rects):
            raise LayoutError(f"{net} port on the {side} edge at ({x:.3f}, {y:.3f}) "
                              "is crowded by another net")
        node = self.claim(net, layer, rects, (i, j), abs(edge - (x if side in ("left", "right") else y)))
        self.ports[net] = (side, layer, stub)
        return node

    def add_ports(self, edges, gap=PORT_GAP):
        """Bring each net of `edges` ((side, nets) pairs) to its side, in order clockwise.

        A port goes where the net's own terminal nearest the side lies, as far
        as the order and `gap` steps to its neighbours allow.
        """
        for side, nets in edges:
            if not nets:
                continue
            count, outer = self.edge_steps(side)
            span = (len(nets) - 1) * gap
            if span >= count:
                raise LayoutError(f"{len(nets)} ports do not fit on the {side} edge")
            wanted = [self.wanted_step(net, side) for net in nets]
            steps = ordered_steps(wanted, CLOCKWISE[side], gap, count)
            previous = None
            for net, step in zip(nets, steps):
                for shift in (0, 1, -1, 2, -2):
                    place = step + shift * CLOCKWISE[side]
                    if previous is not None and (place - previous) * CLOCKWISE[side] < 1:
                        continue
                    try:
                        self.add_edge_terminal(net, side, place)
                    except LayoutError:
                        continue
                    previous = place
                    break
                else:
                    raise LayoutError(f"no free place for the {net} port on the {side} edge "
                                      f"near step {step}")

    def port_label(self, net):
        """Where a port's label goes, as (rect, layer): the outer end of its edge stub."""
        if net not in self.ports:
            raise LayoutError(f"port {net} is not brought to an edge")
        side, layer, stub = self.ports[net]
        size = min(WIDE, max(stub.width, stub.height))
        end = {"left": Rect(stub.x0, stub.y0, stub.x0 + size, stub.y1),
               "right": Rect(stub.x1 - size, stub.y0, stub.x1, stub.y1),
               "bottom": Rect(stub.x0, stub.y0, stub.x1, stub.y0 + size),
               "top": Rect(stub.x0, stub.y1 - size, stub.x1, stub.y1)}[side]
        return end.snapped(), layer

    def wanted_step(self, net, side):
        count, outer = self.edge_steps(side)
        nodes = self.terminals.get(net)
        if not nodes:
            return (count - 1) / 2
        along = 2 if side in ("left", "right") else 1
        nearest = min(nodes, key=lambda node: abs(node[3 - along] - outer))
        return nearest[along]

    # SEARCH

    def usable(self, net_id, node):
        return self.owner[node[0]][node[1]][node[2]] in (FREE, net_id)

    def neighbours(self, node):
        layer, i, j = node
        axis = PREFERRED[LAYERS[layer]]
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if 0 <= ni < self.columns and 0 <= nj < self.rows:
                along = (axis == "x" and dj == 0) or (axis == "y" and di == 0)
                yield (layer, ni, nj), STEP_COST if along else ACROSS_COST
        yield (1 - layer, i, j), VIA_COST

    def search(self, net_id, start, targets):
        """Cheapest path from `start` to any node of `targets` (A*, Manhattan to their box)."""
        xs = [node[1] for node in targets]
        ys = [node[2] for node in targets]
        box = (min(xs), max(xs), min(ys), max(ys))

        def estimate(node):
            _, i, j = node
            return (max(box[0] - i, 0, i - box[1]) + max(box[2] - j, 0, j - box[3])) * STEP_COST

        costs = {start: 0.0}
        parents = {start: None}
        queue = [(estimate(start), 0.0, start)]
        while queue:
            _, cost, node = heapq.heappop(queue)
            if node in targets:
                path = []
                while node is not None:
                    path.append(node)
                    node = parents[node]
                return path[::-1]
            if cost > costs[node]:
                continue
            for other, step in self.neighbours(node):
                if not self.usable(net_id, other):
                    continue
                total = cost + step + BESIDE_COST * self.beside(net_id, other)
                if total < costs.get(other, math.inf):
                    costs[other] = total
                    parents[other] = node
                    heapq.heappush(queue, (total + estimate(other), total, other))
        return None

    def beside(self, net_id, node):
        """Other nets on the grid nodes next to `node` on its layer, where one side is paired."""
        layer, i, j = node
        owner = self.owner[layer]
        count = 0
        for ni, nj in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
            if 0 <= ni < self.columns and 0 <= nj < self.rows:
                other = owner[ni][nj]
                if other >= 0 and other != net_id and (net_id in self.paired or other in self.paired):
                    count += 1
        return count

    def route(self, net):
        """Join every terminal of a net, nearest first, into one tree."""
        net_id = self.net_id(net)
        terminals = self.terminals.get(net, [])
        if len(terminals) < 2:
            raise LayoutError(f"net {net} has {len(terminals)} terminal; nothing to route")
        route = Route(net)
        tree = {terminals[0]}
        waiting = list(terminals[1:])
        while waiting:
            waiting.sort(key=lambda node: min(abs(node[1] - other[1]) + abs(node[2] - other[2])
                                              for other in tree))
            start = waiting.pop(0)
            if start in tree:
                continue
            path = self.search(net_id, start, tree)
            if path is None:
                raise LayoutError(f"no route for {net} from grid node {start[1:]} "
                                  f"({LAYERS[start[0]]}) to the rest of the net")
            for layer, i, j in path:
                self.owner[layer][i][j] = net_id
            route.paths.append(path)
            tree.update(path)
        self.routes[net] = route
        return route

    # SHAPES

    def draw(self, cell):
        """Paint the jogs, wires and vias of every route into `cell`."""
        for net, layer, rect in self.shapes:
            cell.rect(layer, rect)
        for route in self.routes.values():
            for path in route.paths:
                for first, second in zip(path, path[1:]):
                    xa, ya = self.point(first[1], first[2])
                    xb, yb = self.point(second[1], second[2])
                    if first[0] != second[0]:
                        cell.rect("met3", Rect.centered(xa, ya, PAD, PAD))
                        cell.rect("met4", Rect.centered(xa, ya, PAD, PAD))
                        cell.via("via3", xa, ya)
                    else:
                        cell.wire(LAYERS[first[0]], [(xa, ya), (xb, yb)], WIDE)

    def length(self, net):
        """Drawn length of a net in um: its routes, jogs and edge stubs."""
        route = self.routes[net]
        steps = sum(1 for path in route.paths for a, b in zip(path, path[1:]) if a[0] == b[0])
        return snap(steps * PITCH + self.jogs.get(net, 0.0))

    # PAIRS

    def pair(self, first, second):
        """Mark two nets as a pair, so that other nets keep off the tracks beside them."""
        if first == second:
            raise LayoutError(f"a pair needs two nets, not {first} twice")
        self.paired.update((self.net_id(first), self.net_id(second)))

    def match(self, first, second, tolerance=PAIR_TOLERANCE):
        """Lengthen the shorter net of a routed pair until the two agree within `tolerance`."""
        for net in (first, second):
            if net not in self.routes:
                raise LayoutError(f"pair {first}/{second}: {net} is not routed")
        shorter, longer = sorted((first, second), key=self.length)
        missing = self.length(longer) - self.length(shorter)
        # a detour between two fixed nodes adds an even number of steps
        self.lengthen(shorter, round(missing / (2 * PITCH)))
        lengths = self.length(first), self.length(second)
        if abs(lengths[0] - lengths[1]) > tolerance * max(lengths):
            raise LayoutError(f"pair {first}/{second} cannot be matched: {lengths[0]:.1f} "
                              f"against {lengths[1]:.1f} um, more than {100 * tolerance:g}% apart")
        return lengths

    def lengthen(self, net, rise):
        """Add U-shaped detours of `rise` grid steps in all to a net's straight steps.

        Each detour leaves a step at a right angle on the other layer, runs one
        step back on the step's own and returns, all on free nodes. Tallest first.
        """
        net_id = self.net_id(net)
        route = self.routes[net]
        while rise > 0:
            best = None
            for number, path in enumerate(route.paths):
                for place, (start, end) in enumerate(zip(path, path[1:])):
                    if start[0] != end[0]:
                        continue
                    for side in (1, -1):
                        height = self.detour_height(start, end, side, rise)
                        if height and (best is None or height > best[0]):
                            best = (height, number, place, side)
                if best and best[0] == rise:
                    break
            if best is None:
                return
            height, number, place, side = best
            path = route.paths[number]
            detour = self.detour(path[place], path[place + 1], side, height)
            for layer, i, j in detour:
                self.owner[layer][i][j] = net_id
            route.paths[number] = path[:place + 1] + detour + path[place + 1:]
            rise -= height

    def detour(self, start, end, side, height):
        """Nodes strictly between `start` and `end` of a U of `height` steps."""
        layer, i, j = start
        di, dj = end[1] - i, end[2] - j
        out = (side * dj, side * di)
        leg = LAYERS.index("met3" if out[1] == 0 else "met4")
        top = 1 - leg

        def at(node, rise, on):
            return (on, node[1] + rise * out[0], node[2] + rise * out[1])

        nodes = [] if start[0] == leg else [at(start, 0, leg)]
        nodes += [at(start, rise, leg) for rise in range(1, height + 1)]
        nodes += [at(start, height, top), at(end, height, top)]
        nodes += [at(end, rise, leg) for rise in range(height, 0, -1)]
        nodes += [] if end[0] == leg else [at(end, 0, leg)]
        return nodes

    def detour_height(self, start, end, side, limit):
        """Tallest U up to `limit` that fits on free nodes, or 0."""
        layer, i, j = start
        di, dj = end[1] - i, end[2] - j
        out = (side * dj, side * di)
        leg = LAYERS.index("met3" if out[1] == 0 else "met4")
        top = 1 - leg

        net_id = self.owner[start[0]][start[1]][start[2]]

        def free(node, rise, on):
            ni, nj = node[1] + rise * out[0], node[2] + rise * out[1]
            return (0 <= ni < self.columns and 0 <= nj < self.rows
                    and self.owner[on][ni][nj] == FREE
                    and not self.beside(net_id, (on, ni, nj)))

        if any(node[0] != leg and not free(node, 0, leg) for node in (start, end)):
            return 0
        height = 0
        for rise in range(1, limit + 1):
            if not (free(start, rise, leg) and free(end, rise, leg)):
                break
            if free(start, rise, top) and free(end, rise, top):
                height = rise
        return height

