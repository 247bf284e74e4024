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

FREE = -1
BLOCKED = -2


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


class Router:
    def __init__(self, area):
        self.x0 = snap(math.floor(area.x0 / PITCH) * PITCH)
        self.y0 = snap(math.floor(area.y0 / PITCH) * PITCH)
        self.columns = int(math.ceil((area.x1 - self.x0) / PITCH)) + 1
        self.rows = int(math.ceil((area.y1 - self.y0) / PITCH)) + 1
        self.owner = [[[FREE] * self.rows for _ in range(self.columns)] for _ in LAYERS]
        self.nets = {}
        self.shapes = []            # (net, layer, rect) drawn by the router
        self.terminals = {}
        self.routes = {}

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
        index = LAYERS.index(terminal.layer)
        net_id = self.net_id(terminal.net)
        reach = SPACE + (PAD - WIDE) / 2
        for rect in jog:
            for node_i, node_j in self.nodes_near(rect, reach - 1e-6):
                if self.owner[index][node_i][node_j] not in (FREE, net_id):
                    raise LayoutError(f"{terminal.net} terminal at ({terminal.x:.3f}, "
                                      f"{terminal.y:.3f}) on {terminal.layer} is crowded "
                                      "by another net")
        for rect in jog:
            self.shapes.append((terminal.net, terminal.layer, rect))
            self.block(terminal.layer, rect, terminal.net)
        node = (index, i, j)
        self.terminals.setdefault(terminal.net, []).append(node)
        return node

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
                total = cost + step
                if total < costs.get(other, math.inf):
                    costs[other] = total
                    parents[other] = node
                    heapq.heappush(queue, (total + estimate(other), total, other))
        return None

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
        """Routed length of a net in um, jogs left out."""
        route = self.routes[net]
        return sum(PITCH for path in route.paths for a, b in zip(path, path[1:]) if a[0] == b[0])

