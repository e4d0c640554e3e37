# In-cell router

import heapq
import itertools

from advota import template

METAL1, METAL2 = 1, 2
METAL1_ROWS = range(2, 8)
METAL2_ROWS = range(1, 7)
PIN_ROW = 7
SUPPLIES = ("VDD", "VSS")
STEP_COST = 1
VIA_COST = 3
ORDER_TRIES = 720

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


class Grid:
    """Metal1 and Metal2 nodes on the cell's tracks, x = k * 0.48 and y = j * 0.42.

    Every Metal1 via pad has its endcap along x, and so has every Metal2 via pad, which keeps each
    shape within 0.105 um of its row. Rows 0.42 um apart can then hold different nets. Metal2 via pads
    of two nets on neighbouring columns would stand 0.19 um apart, under M2.b, so a via never sits
    beside a via of another net on a Metal2 row. A crowded cell may route Metal2 on the pin row too,
    where each pin holds its own column.
    """

    def __init__(self, sites, metal2_rows=METAL2_ROWS):
        self.sites = sites
        self.columns = range(1, sites)
        self.metal2_rows = metal2_rows
        self.owner = {}
        self.edges = set()
        self.vias = {}
        self.blocked = set()

    def nodes(self, layer):
        rows = METAL1_ROWS if layer == METAL1 else self.metal2_rows
        return [(layer, k, j) for k in self.columns for j in rows]

    def exists(self, node):
        layer, k, j = node
        rows = METAL1_ROWS if layer == METAL1 else self.metal2_rows
        return k in self.columns and j in rows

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
        layer, k, j = node
        if via:
            for side in (k - 1, k + 1):
                if self.vias.get((side, j)) not in (None, net):
                    return False
        return True

    def neighbours(self, node):
        layer, k, j = node
        for step in ((layer, k - 1, j), (layer, k + 1, j), (layer, k, j - 1), (layer, k, j + 1)):
            yield step, STEP_COST
        yield (METAL2 if layer == METAL1 else METAL1, k, j), VIA_COST

    def copy(self):
        other = Grid(self.sites, self.metal2_rows)
        other.owner = dict(self.owner)
        other.edges = set(self.edges)
        other.vias = dict(self.vias)
        other.blocked = set(self.blocked)
        return other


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


def add_stubs(grid, fed=()):
    """Give every Metal1 and Metal2 piece with no wire a short stub, to reach the layer's minimum area.

    fed lists nets whose contacts are already strapped to a rail, so that they need no stub.
    """
    for layer in (METAL1, METAL2):
        touched = {node for edge in grid.edges for node in edge if node[0] == layer}
        lonely = sorted(node for node, net in grid.owner.items()
                        if node[0] == layer and node not in touched and net not in fed)
        for node in lonely:
            net = grid.owner[node]
            choices = [step for step, _ in grid.neighbours(node)
                       if step[0] == layer and grid.free_for(step, net) and step not in grid.owner]
            if not choices:
                raise StubError(f"no room for a minimum-area stub of {net} at {node}", node)
            grid.join(node, choices[0], net)


def route(grid, nets, tries=ORDER_TRIES):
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
            add_stubs(trial)
        except RouteError as error:
            failures.append(str(error))
            continue
        return trial, order
    raise RouteError(f"no order of {len(names)} nets routes in {tries} tries; first failure: {failures[0]}")


class _Usage:
    """Which nets use each node and each via place in the current round of negotiation."""

    def __init__(self):
        self.nodes = {}
        self.vias = {}

    def change(self, name, route, sign):
        tree, _, vias = route
        for table, keys in ((self.nodes, tree), (self.vias, vias)):
            for key in keys:
                held = table.setdefault(key, set())
                if sign > 0:
                    held.add(name)
                else:
                    held.discard(name)

    def others(self, table, key, name):
        return len(table.get(key, set()) - {name})

    def shared(self):
        return [node for node, held in sorted(self.nodes.items()) if len(held) > 1]

    def crowded(self):
        return [(k, j) for (k, j), held in sorted(self.vias.items())
                if held and any(self.vias.get((k + side, j), set()) - held for side in (-1, 1))]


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


def negotiate(grid, nets, rounds=NEGOTIATION_ROUNDS):
    """Route all nets together by negotiated congestion, for a row too crowded for route().

    Nets may share nodes, or put vias side by side, at a price. Each round takes up and reroutes every
    net in name order against the others. The price of sharing grows each round, and a place that stays
    shared, or that leaves a terminal no room for its stub, costs more in every later round. Returns the
    routed grid and the count of rounds.
    """
    names = sorted(nets)
    reserved = grid.copy()
    for name in names:
        for node in set().union(*nets[name]):
            reserved.claim(node, name)
    history, via_history, routes, usage = {}, {}, {}, _Usage()
    for count in range(1, rounds + 1):
        present = PRESENT_START * PRESENT_GROWTH ** (count - 1)

        def price(node, step, base, name):
            cost = (base + history.get(step, 0)) * (1 + present * usage.others(usage.nodes, step, name))
            if step[0] != node[0]:
                place = (step[1], step[2])
                beside = sum(usage.others(usage.vias, (place[0] + side, place[1]), name) for side in (-1, 1))
                cost += (base + via_history.get(place, 0)) * present * beside
            return cost

        # reroute every net against the others
        for name in names:
            if name in routes:
                usage.change(name, routes[name], -1)
            routes[name] = _tree(reserved, name, nets[name], lambda node, step, base: price(node, step, base, name))
            usage.change(name, routes[name], +1)

        # finish when nothing is shared and every stub fits
        shared, crowded = usage.shared(), usage.crowded()
        if not shared and not crowded:
            routed = reserved.copy()
            for name in names:
                tree, edges, vias = routes[name]
                for node in tree:
                    routed.claim(node, name)
                routed.edges.update(edges)
                routed.vias.update((place, name) for place in vias)
            try:
                add_stubs(routed, fed=SUPPLIES)
                return routed, count
            except StubError as error:
                shared = [step for step, _ in routed.neighbours(error.node) if step[0] == error.node[0]]

        # raise the price of what is still shared
        for node in shared:
            history[node] = history.get(node, 0) + HISTORY_STEP
        for place in crowded:
            via_history[place] = via_history.get(place, 0) + HISTORY_STEP
    raise RouteError(f"nets still share the grid after {rounds} rounds of negotiation")


def node_xy(node):
    _, k, j = node
    return template.snap(k * template.SITE_WIDTH), template.snap(j * template.TRACK_PITCH_Y)
