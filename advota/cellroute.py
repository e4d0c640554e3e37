# In-cell router

import heapq
import itertools

from advota import template

METAL1, METAL2 = 1, 2
METAL1_ROWS = range(2, 8)
METAL2_ROWS = range(1, 7)
PIN_ROW = 7
STEP_COST = 1
VIA_COST = 3
ORDER_TRIES = 720


class RouteError(Exception):
    pass


class Grid:
    """Metal1 and Metal2 nodes on the cell's tracks, x = k * 0.48 and y = j * 0.42.

    Every Metal1 via pad has its endcap along x, and so has every Metal2 via pad, which keeps each
    shape within 0.105 um of its row. Rows 0.42 um apart can then hold different nets. Metal2 via pads
    of two nets on neighbouring columns would stand 0.19 um apart, under M2.b, so a via never sits
    beside a via of another net on a Metal2 row.
    """

    def __init__(self, sites):
        self.sites = sites
        self.columns = range(1, sites)
        self.owner = {}
        self.edges = set()
        self.vias = {}
        self.blocked = set()

    def nodes(self, layer):
        rows = METAL1_ROWS if layer == METAL1 else METAL2_ROWS
        return [(layer, k, j) for k in self.columns for j in rows]

    def exists(self, node):
        layer, k, j = node
        rows = METAL1_ROWS if layer == METAL1 else METAL2_ROWS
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
        other = Grid(self.sites)
        other.owner = dict(self.owner)
        other.edges = set(self.edges)
        other.vias = dict(self.vias)
        other.blocked = set(self.blocked)
        return other


def _path(grid, tree, targets, net):
    """Cheapest path from any node of the tree to any target node, by Dijkstra."""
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
        for step, price in grid.neighbours(node):
            via = step[0] != node[0]
            if not grid.free_for(step, net, via) or (via and not grid.free_for(node, net, via)):
                continue
            if step not in targets and grid.owner.get(step) == net and step not in tree:
                continue
            total = spent + price
            if total < cost.get(step, float("inf")):
                cost[step] = total
                came[step] = node
                heapq.heappush(queue, (total, step))
    return None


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


def add_stubs(grid):
    """Give every Metal1 and Metal2 piece with no wire a short stub, to reach the layer's minimum area."""
    for layer in (METAL1, METAL2):
        touched = {node for edge in grid.edges for node in edge if node[0] == layer}
        lonely = sorted(node for node, net in grid.owner.items() if node[0] == layer and node not in touched)
        for node in lonely:
            net = grid.owner[node]
            choices = [step for step, _ in grid.neighbours(node)
                       if step[0] == layer and grid.free_for(step, net) and step not in grid.owner]
            if not choices:
                raise RouteError(f"no room for a minimum-area stub of {net} at {node}")
            grid.join(node, choices[0], net)


def route(grid, nets, tries=ORDER_TRIES, stubs=True):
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
            if stubs:
                add_stubs(trial)
        except RouteError as error:
            failures.append(str(error))
            continue
        return trial, order
    raise RouteError(f"no order of {len(names)} nets routes in {tries} tries; first failure: {failures[0]}")


def pieces(grid, net, groups):
    """The separate parts of a net: its terminal groups and routed nodes, joined where wires and vias meet."""
    nodes = {node for node, owner in grid.owner.items() if owner == net and grid.exists(node)}
    nodes |= {node for group in groups for node in group}
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    links = [edge for edge in grid.edges if grid.owner.get(edge[0]) == net]
    links += [((METAL1, k, j), (METAL2, k, j)) for (k, j), owner in grid.vias.items() if owner == net]
    links += [(min(group), node) for group in groups for node in group]
    for a, b in sorted(links):
        if a in parent and b in parent:
            parent[root(a)] = root(b)
    found = {}
    for node in sorted(nodes):
        found.setdefault(root(node), set()).add(node)
    return list(found.values())


def route_in_blocks(grid, nets, fences, tries=ORDER_TRIES):
    """Route block by block, each block within its own columns, then join what is still apart over the whole grid.

    Within a fence a net joins those of its parts that reach into the fence, by their nodes inside it.
    Returns the routed grid and the net order of each stage.
    """
    orders = []
    for fence in [*fences, None]:
        part = {}
        for name, groups in nets.items():
            found = pieces(grid, name, groups)
            if fence is not None:
                found = [inside for piece in found if (inside := {node for node in piece if node[1] in fence})]
            if len(found) > 1:
                part[name] = found
        if not part:
            orders.append(())
            continue
        fenced = grid.copy()
        if fence is not None:
            fenced.blocked |= {node for layer in (METAL1, METAL2) for node in grid.nodes(layer) if node[1] not in fence}
        routed, order = route(fenced, part, tries, stubs=False)
        routed.blocked = set(grid.blocked)
        grid = routed
        orders.append(order)
    add_stubs(grid)
    return grid, orders


def node_xy(node):
    _, k, j = node
    return template.snap(k * template.SITE_WIDTH), template.snap(j * template.TRACK_PITCH_Y)
