# In-cell router

import heapq
import itertools

import gdstk

from advota import template
from advota.rules import RULES

METAL1, METAL2 = 1, 2
METAL1_ROWS = range(2, 8)
METAL2_ROWS = range(1, 7)
PIN_ROW = 7
SUPPLIES = ("VDD", "VSS")
STEP_COST = 1
VIA_COST = 3
ORDER_TRIES = 720
TOLERANCE = 1e-6
EMPTY = frozenset()

# spacing, wire half width, least area and via pad of each routing layer
SPACE = {METAL1: RULES["M1.b"], METAL2: RULES["M2.b"]}
WIRE_HALF = {METAL1: RULES["M1.a"] / 2, METAL2: RULES["M2.a"] / 2}
MIN_AREA = {METAL1: RULES["M1.d"], METAL2: RULES["M2.d"]}
VIA_HALF = RULES["V1.a"] / 2
VIA_PAD = {METAL1: (VIA_HALF + RULES["V1.c1"], VIA_HALF + RULES["V1.c"]),
           METAL2: (VIA_HALF + RULES["M2.c1"], VIA_HALF + RULES["M2.c"])}

# With these prices adv_dmv_1 settles in about 20 rounds. Some nearby settings do not settle within the
# round limit, so check that cell again after a change.
NEGOTIATION_ROUNDS = 200
HISTORY_STEP = 2.0
PRESENT_START = 0.3
PRESENT_GROWTH = 1.3


class RouteError(Exception):
    pass


class StubError(RouteError):
    def __init__(self, message, node):
        super().__init__(message)
        self.node = node


def uniform_columns(sites):
    return {k: template.snap(k * template.SITE_WIDTH) for k in range(1, sites)}


class Grid:
    """Metal1 and Metal2 nodes on columns at given x and on rows y = j * 0.42.

    By default the columns are the cell's tracks, x = k * 0.48. Each node stands for a footprint of
    metal: a wire's width, a via pad with its endcap along x, or the pad of a fixed shape listed in
    pads. Two nodes of different nets on neighbouring rows or columns may not bring their footprints
    closer than the layer's spacing. Wires run straight between neighbouring columns of a layer, and
    every footprint is at most 0.13 um from its row, so a wire keeps the spacing to the next row.
    Metal2 exists only on metal2_columns (by default every column). A crowded cell may route Metal2 on
    the pin row too, where each pin holds its own column.
    """

    def __init__(self, sites, metal2_rows=METAL2_ROWS, xs=None, metal2_columns=None, metal2_price=1.0,
                 upright_pads=False):
        self.sites = sites
        self.xs = dict(xs) if xs is not None else uniform_columns(sites)
        self.columns = sorted(self.xs)
        self.metal2_rows = metal2_rows
        self.metal2_columns = sorted(self.columns if metal2_columns is None else metal2_columns)
        self.metal2_price = metal2_price
        self.upright_pads = upright_pads
        self.owner = {}
        self.edges = set()
        self.vias = {}
        self.blocked = set()
        self.pads = {}
        self.grown = {}
        self.tall = set()
        self._index()

    def _index(self):
        """Neighbour columns along each layer, the columns near enough to interact, and row heights."""
        self.along = {}
        self.near = {}
        self.row_y = {j: template.snap(j * template.TRACK_PITCH_Y) for j in range(template.TRACKS + 1)}
        self.nearby = {}
        reach = 2 * max(max(VIA_PAD[layer]) for layer in (METAL1, METAL2)) + max(SPACE.values())
        for layer, columns in ((METAL1, self.columns), (METAL2, self.metal2_columns)):
            for index, k in enumerate(columns):
                before = columns[index - 1] if index else None
                after = columns[index + 1] if index + 1 < len(columns) else None
                self.along[(layer, k)] = (before, after)
                self.near[(layer, k)] = [other for other in columns
                                         if other != k and abs(self.xs[other] - self.xs[k]) < reach]

    def rows(self, layer):
        return METAL1_ROWS if layer == METAL1 else self.metal2_rows

    def nodes(self, layer):
        columns = self.columns if layer == METAL1 else self.metal2_columns
        return [(layer, k, j) for k in columns for j in self.rows(layer)]

    def exists(self, node):
        layer, k, j = node
        return (layer, k) in self.along and j in self.rows(layer)

    def xy(self, node):
        _, k, j = node
        return self.xs[k], self.row_y[j]

    def footprint(self, node, via=False):
        """Half width and half height of the metal that the node holds."""
        layer = node[0]
        hx = hy = WIRE_HALF[layer]
        for table in (self.pads, self.grown):
            if node in table:
                hx, hy = max(hx, table[node][0]), max(hy, table[node][1])
        if via or (node[1], node[2]) in self.vias:
            pad_x, pad_y = VIA_PAD[layer]
            if self.upright(node):
                pad_x, pad_y = pad_y, pad_x
            hx, hy = max(hx, pad_x), max(hy, pad_y)
        return hx, hy

    def upright(self, node):
        """True when a via pad at the node has its endcap along y: inside a pin on Metal2, or on a fixed
        Metal1 pad that is taller than wide, such as a contact's, or on any fixed pad with upright_pads."""
        if node[0] == METAL2:
            return (node[1], node[2]) in self.tall
        pad = self.pads.get(node)
        return pad is not None and (pad[1] > pad[0] or self.upright_pads)

    def apart(self, a, b, via_a=False, via_b=False):
        """True when the footprints of two nodes on one layer keep the layer's spacing."""
        (ax, ay), (bx, by) = self.xy(a), self.xy(b)
        (ahx, ahy), (bhx, bhy) = self.footprint(a, via_a), self.footprint(b, via_b)
        space = SPACE[a[0]] - TOLERANCE
        return abs(ax - bx) - ahx - bhx >= space or abs(ay - by) - ahy - bhy >= space

    def around(self, node):
        """Nodes on the same layer whose footprints could come within spacing of this one."""
        found = self.nearby.get(node)
        if found is None:
            layer, k, j = node
            found = []
            for row in (j - 1, j, j + 1):
                if row != j and self.exists((layer, k, row)):
                    found.append((layer, k, row))
                found += [(layer, other, row) for other in self.near.get((layer, k), ())
                          if self.exists((layer, other, row))]
            self.nearby[node] = found
        return found

    def clash(self, node, net, via=False, holders=None, via_holders=None):
        """Nets other than net whose metal would come within spacing of this node."""
        found = set()
        for other in self.around(node):
            if holders is None:
                held = self.owner.get(other)
                nets = () if held in (None, net) else (held,)
            else:
                nets = holders(other) - {net}
            if not nets:
                continue
            place = (other[1], other[2])
            other_via = place in self.vias if via_holders is None else bool(via_holders(place))
            if not self.apart(node, other, via, other_via):
                found.update(nets)
        return found

    def claim(self, node, net):
        held = self.owner.get(node)
        if held not in (None, net):
            raise RouteError(f"node {node} is held by {held}, wanted by {net}")
        if node in self.blocked:
            raise RouteError(f"node {node} is blocked, wanted by {net}")
        self.owner[node] = net

    def join(self, a, b, net):
        self.claim(a, net)
        self.claim(b, net)
        self.edges.add(tuple(sorted((a, b))))

    def free_for(self, node, net, via=False):
        if not self.exists(node) or node in self.blocked:
            return False
        if self.owner.get(node) not in (None, net):
            return False
        return not self.clash(node, net, via)

    def neighbours(self, node):
        layer, k, j = node
        price = 1.0 if layer == METAL1 else self.metal2_price
        for other in self.along.get((layer, k), (None, None)):
            if other is not None:
                step = abs(self.xs[other] - self.xs[k]) / template.SITE_WIDTH
                yield (layer, other, j), STEP_COST * step * price
        for row in (j - 1, j + 1):
            yield (layer, k, row), STEP_COST * price
        other_layer = METAL2 if layer == METAL1 else METAL1
        if (other_layer, k) in self.along:
            yield (other_layer, k, j), VIA_COST * self.metal2_price

    def copy(self):
        other = Grid.__new__(Grid)
        other.__dict__.update(self.__dict__)
        other.owner = dict(self.owner)
        other.edges = set(self.edges)
        other.vias = dict(self.vias)
        other.blocked = set(self.blocked)
        other.grown = dict(self.grown)
        return other

    def shapes(self, net=None):
        """Every drawn rectangle of routing metal as (layer, net, (x0, y0, x1, y1)), pads and vias included."""
        found = []
        for a, b in sorted(self.edges):
            if net is not None and self.owner[a] != net:
                continue
            (ax, ay), (bx, by) = self.xy(a), self.xy(b)
            h = WIRE_HALF[a[0]]
            found.append((a[0], self.owner[a], (min(ax, bx) - h, min(ay, by) - h, max(ax, bx) + h, max(ay, by) + h)))
        for node, held in sorted(self.owner.items()):
            if net is not None and held != net:
                continue
            x, y = self.xy(node)
            hx, hy = self.footprint(node)
            found.append((node[0], held, (x - hx, y - hy, x + hx, y + hy)))
        return found


def _cheapest(grid, tree, targets, net, price):
    """Cheapest path from the tree to any target, where price(node, step, base) gives the cost of each step."""
    queue = [(0, node) for node in sorted(tree)]
    heapq.heapify(queue)
    came = {node: None for node in tree}
    cost = {node: 0 for node in tree}
    while queue:
        spent, node = heapq.heappop(queue)
        if spent > cost[node]:
            continue
        if node in targets:
            path = [node]
            while came[path[-1]] is not None:
                path.append(came[path[-1]])
            return path[::-1]
        for step, base in grid.neighbours(node):
            via = step[0] != node[0]
            if not grid.free_for(step, net, via) or (via and not grid.free_for(node, net, via)):
                continue
            if step not in targets and grid.owner.get(step) == net and step not in tree:
                continue
            total = spent + price(node, step, base)
            if total < cost.get(step, float("inf")):
                cost[step] = total
                came[step] = node
                heapq.heappush(queue, (total, step))
    return None


def _path(grid, tree, targets, net):
    """Cheapest path from any node of the tree to any target node, by Dijkstra."""
    return _cheapest(grid, tree, targets, net, lambda node, step, base: base)


def route_net(grid, net, groups):
    """Join the terminal groups of one net into a tree of wires and vias."""
    groups = [set(group) for group in groups]
    for group in groups:
        for node in group:
            if not grid.free_for(node, net, (node[1], node[2]) in grid.vias):
                raise RouteError(f"terminal {node} of {net} is not free")
    tree = set(groups.pop(0))
    while groups:
        targets = set().union(*groups)
        path = _path(grid, tree, targets, net)
        if path is None:
            raise RouteError(f"no path for {net}")
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                grid.claim(a, net)
                grid.claim(b, net)
                grid.vias[(a[1], a[2])] = net
            else:
                grid.join(a, b, net)
        reached = next(group for group in groups if path[-1] in group)
        groups.remove(reached)
        tree |= set(path) | reached


def bridge(grid):
    """Join two pieces of one net that stand closer than the layer's spacing on a row, which would be a notch."""
    for layer in (METAL1, METAL2):
        columns = grid.columns if layer == METAL1 else grid.metal2_columns
        for j in grid.rows(layer):
            held = [(k, grid.owner[(layer, k, j)]) for k in columns if (layer, k, j) in grid.owner]
            for (a, net), (b, other) in zip(held, held[1:]):
                left, right = (layer, a, j), (layer, b, j)
                if net != other or grid.apart(left, right):
                    continue
                between = [k for k in columns if a <= k <= b]
                steps = list(zip(between, between[1:]))
                if all(tuple(sorted(((layer, s, j), (layer, t, j)))) in grid.edges for s, t in steps):
                    continue
                for s, t in steps:
                    grid.join((layer, s, j), (layer, t, j), net)


def piece_area(grid, layer, nodes):
    """Drawn area of the metal of a set of nodes of one net, joined by its wires."""
    rects = []
    for a, b in grid.edges:
        if a[0] == layer and a in nodes:
            (ax, ay), (bx, by) = grid.xy(a), grid.xy(b)
            h = WIRE_HALF[layer]
            rects.append(gdstk.rectangle((min(ax, bx) - h, min(ay, by) - h), (max(ax, bx) + h, max(ay, by) + h)))
    for node in nodes:
        x, y = grid.xy(node)
        hx, hy = grid.footprint(node)
        rects.append(gdstk.rectangle((x - hx, y - hy), (x + hx, y + hy)))
    return sum(polygon.area() for polygon in gdstk.boolean(rects, [], "or", precision=1e-4))


def pieces(grid, layer):
    """Nodes of each connected piece of metal on one layer, with its net."""
    parent = {node: node for node in grid.owner if node[0] == layer}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in grid.edges:
        if a[0] == layer:
            parent[root(a)] = root(b)
    found = {}
    for node in sorted(parent):
        found.setdefault(root(node), set()).add(node)
    return [(grid.owner[next(iter(group))], group) for group in found.values()]


def add_stubs(grid, fed=(), extra=None):
    """Lengthen every piece of Metal1 and Metal2 that is smaller than the layer's least area, by a stub
    or, where no stub fits, by a taller pad.

    fed lists nets whose contacts are already strapped to a rail, so that they need no stub, and
    extra(layer, nodes) gives area that the compiler draws on a piece outside the grid.
    """
    for layer in (METAL1, METAL2):
        for net, group in sorted(pieces(grid, layer), key=lambda item: sorted(item[1])):
            if net in fed:
                continue
            while piece_area(grid, layer, group) + (extra(layer, group) if extra else 0) < MIN_AREA[layer] - TOLERANCE:
                choices = [(node, step) for node in sorted(group) for step, _ in grid.neighbours(node)
                           if step[0] == layer and step not in grid.owner and grid.free_for(step, net)]
                if choices:
                    node, step = choices[0]
                    grid.join(node, step, net)
                    group.add(step)
                elif not grow_pad(grid, layer, net, group, extra):
                    node = min(group)
                    raise StubError(f"no room for a minimum-area stub of {net} at {node}", node)


def grow_pad(grid, layer, net, group, extra=None):
    """Stretch a pad of the piece along y, one grid step at a time, until the piece reaches the least
    area, where no stub fits; the pad must keep its spacing to every other net."""
    for node in sorted(group):
        hx, hy = grid.footprint(node)
        for steps in range(1, int(round(template.TRACK_PITCH_Y / 2 / template.GRID))):
            grid.grown[node] = (hx, round(hy + steps * template.GRID, 4))
            if grid.clash(node, net):
                break
            if piece_area(grid, layer, group) + (extra(layer, group) if extra else 0) >= MIN_AREA[layer] - TOLERANCE:
                return True
        grid.grown.pop(node, None)
    return False


def route(grid, nets, tries=ORDER_TRIES, fed=(), extra=None):
    """Route the nets in the first order, out of a fixed count of orders, in which all of them fit."""
    names = list(nets)
    failures = []
    reserved = grid.copy()
    for name, groups in nets.items():
        for node in set().union(*groups):
            reserved.claim(node, name)
    for order in itertools.islice(itertools.permutations(names), tries):
        trial = reserved.copy()
        try:
            for name in order:
                route_net(trial, name, nets[name])
            bridge(trial)
            add_stubs(trial, fed, extra)
        except RouteError as error:
            failures.append(str(error))
            continue
        return trial, order
    raise RouteError(f"no order of {len(names)} nets routes in {tries} tries; first failure: {failures[0]}")


def step_cost(grid, a, b):
    """Price of one wire or via between neighbouring nodes, as the path search counts it."""
    return next(cost for step, cost in grid.neighbours(a) if step == b)


def polish(grid, nets, routes):
    """Reroute each net alone against the others' finished wires, and keep the new tree where it is cheaper.

    Negotiation leaves its history in the prices, so a net can end on a longer way or on Metal2 where a
    short Metal1 way has come free.
    """
    for name in sorted(nets):
        tree, edges, vias = routes[name]
        old = sum(step_cost(grid, a, b) for a, b in edges) + sum(
            step_cost(grid, (METAL1, k, j), (METAL2, k, j)) for k, j in vias)
        trial = grid.copy()
        terminals = set().union(*nets[name])
        for node in tree - terminals:
            if trial.owner.get(node) == name:
                del trial.owner[node]
        trial.edges -= set(edges)
        for place in vias:
            trial.vias.pop(place, None)
        before_edges, before_vias = set(trial.edges), set(trial.vias)
        try:
            route_net(trial, name, nets[name])
        except RouteError:
            continue
        new_edges = sorted(trial.edges - before_edges)
        new_vias = sorted(set(trial.vias) - before_vias)
        new = sum(step_cost(trial, a, b) for a, b in new_edges) + sum(
            step_cost(trial, (METAL1, k, j), (METAL2, k, j)) for k, j in new_vias)
        if new < old - TOLERANCE:
            grid.owner, grid.edges, grid.vias = trial.owner, trial.edges, trial.vias
            routes[name] = ({node for node, held in trial.owner.items() if held == name}, new_edges, new_vias)


class _Usage:
    """Which nets use each node and each via place in the current round of negotiation.

    pressure counts, for each node, the nets whose metal comes within spacing of a wire there, and of a
    via there, so that pricing a step needs no search of the node's neighbourhood.
    """

    def __init__(self, grid):
        self.grid = grid
        self.nodes = {}
        self.vias = {}
        self.pressure = ({}, {})
        for node, name in grid.owner.items():
            self._press(node, name, (node[1], node[2]) in grid.vias, 1)

    def _press(self, node, name, via, sign):
        for other in self.grid.around(node):
            for index, other_via in enumerate((False, True)):
                if not self.grid.apart(node, other, via, other_via):
                    counts = self.pressure[index].setdefault(other, {})
                    counts[name] = counts.get(name, 0) + sign

    def change(self, name, route, sign):
        tree, _, vias = route
        for table, keys in ((self.nodes, tree), (self.vias, vias)):
            for key in keys:
                held = table.setdefault(key, set())
                if sign > 0:
                    held.add(name)
                else:
                    held.discard(name)
        places = set(vias)
        for node in tree:
            self._press(node, name, (node[1], node[2]) in places, sign)

    def holders(self, node):
        held = self.nodes.get(node, EMPTY)
        owner = self.grid.owner.get(node)
        return held if owner is None else held | {owner}

    def via_holders(self, place):
        held = self.vias.get(place, EMPTY)
        owner = self.grid.vias.get(place)
        return held if owner is None else held | {owner}

    def others(self, node, name, via=False):
        """Count of other nets that share the node or come within spacing of it."""
        near = {net for net, count in self.pressure[via].get(node, {}).items() if count > 0}
        return len((self.holders(node) | near) - {name})

    def crowded(self):
        """Nodes that two nets share, or whose metal comes within spacing of another net's."""
        found = []
        for node, held in sorted(self.nodes.items()):
            if not held:
                continue
            via = bool(self.via_holders((node[1], node[2])))
            for name in sorted(held):
                if self.holders(node) - {name} or self.grid.clash(node, name, via, self.holders, self.via_holders):
                    found.append(node)
                    break
        return found


def _tree(grid, name, groups, price):
    """One net's wires and vias from its first terminal group to all the others."""
    groups = [set(group) for group in groups]
    tree, edges, vias = set(groups.pop(0)), [], []
    while groups:
        path = _cheapest(grid, tree, set().union(*groups), name, price)
        if path is None:
            raise RouteError(f"no path for {name}")
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                vias.append((a[1], a[2]))
            else:
                edges.append(tuple(sorted((a, b))))
        reached = next(group for group in groups if path[-1] in group)
        groups.remove(reached)
        tree |= set(path) | reached
    return tree, edges, vias


class _Open(Grid):
    """A grid view that lets nets share and crowd each other, as negotiation needs."""

    def __init__(self, grid):
        self.__dict__.update(grid.__dict__)

    def free_for(self, node, net, via=False):
        if not self.exists(node) or node in self.blocked:
            return False
        if self.owner.get(node) not in (None, net):
            return False
        return True


def check_terminals(grid, nets):
    """Refuse terminals of two nets whose fixed metal comes within spacing, which no routing can mend."""
    held = {node: name for name, groups in nets.items() for group in groups for node in group}
    for node, name in sorted(held.items()):
        for other in grid.around(node):
            owner = held.get(other, grid.owner.get(other))
            if owner not in (None, name) and node < other and not grid.apart(node, other):
                raise RouteError(f"terminals of {name} and {owner} stand too close at x={grid.xy(node)[0]} "
                                 f"row {node[2]} and x={grid.xy(other)[0]} row {other[2]}")


def negotiate(grid, nets, rounds=NEGOTIATION_ROUNDS, fed=SUPPLIES, extra=None):
    """Route all nets together by negotiated congestion, for a row too crowded for route().

    Nets may share nodes, or crowd each other's metal, at a price. Each round takes up and reroutes every
    net in name order against the others. The price of sharing grows each round, and a place that stays
    crowded, or that leaves a terminal no room for its stub, costs more in every later round. Returns the
    routed grid and the count of rounds.
    """
    names = sorted(nets)
    reserved = grid.copy()
    for name in names:
        for node in set().union(*nets[name]):
            reserved.claim(node, name)
    check_terminals(reserved, nets)
    search = _Open(reserved)
    history, routes, usage = {}, {}, _Usage(reserved)
    for count in range(1, rounds + 1):
        present = PRESENT_START * PRESENT_GROWTH ** (count - 1)

        def price(node, step, base, name):
            via = step[0] != node[0]
            crowd = usage.others(step, name, via)
            if via:
                crowd += usage.others(node, name, via)
            return (base + history.get(step, 0)) * (1 + present * crowd)

        # reroute every net against the others
        for name in names:
            if name in routes:
                usage.change(name, routes[name], -1)
            routes[name] = _tree(search, name, nets[name], lambda node, step, base: price(node, step, base, name))
            usage.change(name, routes[name], +1)

        # finish when nothing is crowded and every stub fits
        crowded = usage.crowded()
        if not crowded:
            routed = reserved.copy()
            for name in names:
                tree, edges, vias = routes[name]
                for node in tree:
                    routed.claim(node, name)
                routed.edges.update(edges)
                routed.vias.update((place, name) for place in vias)
            polish(routed, nets, routes)
            try:
                bridge(routed)
                add_stubs(routed, fed, extra)
                return routed, count
            except StubError as error:
                crowded = [step for step, _ in routed.neighbours(error.node) if step[0] == error.node[0]]

        # raise the price of what is still crowded
        for node in crowded:
            history[node] = history.get(node, 0) + HISTORY_STEP
    places = "; ".join(f"{'/'.join(sorted(usage.holders(node)))} at layer {node[0]} x={reserved.xy(node)[0]} "
                       f"row {node[2]}" for node in crowded[:4])
    raise RouteError(f"nets still crowd the grid after {rounds} rounds of negotiation: {places}")


def node_xy(node):
    _, k, j = node
    return template.snap(k * template.SITE_WIDTH), template.snap(j * template.TRACK_PITCH_Y)
