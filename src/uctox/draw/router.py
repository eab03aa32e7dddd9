"""Grid router for the cells that the fixed net shapes can't wire: li1 and met1
on the met1 tracks and the cell's columns, with negotiated congestion."""
import heapq
import itertools
from collections import Counter

from .wiring import Shape, Wiring, clash, gap, notch, spacing_errors

# base cost of a resource for each um of its length, and of a contact
LI1_COST = 1.0
MET1_COST = 4.0
MCON_COST = 3.0
HISTORY_STEP = 1.0
PRESENT_START = 0.5
PRESENT_GROWTH = 1.6
TRACK_PENALTY = 4.0
IMPROVE_ROUNDS = 20


class Grid:
    """Resources of the routing grid. Each is a rectangle on one layer; a net
    that uses it draws it, except a landing, which only keeps met1 room on a
    pin's access point."""

    def __init__(self, columns, tracks, half, metal, spaces):
        self.columns = sorted(set(columns))
        self.rows = sorted(tracks)
        self.half = half
        self.metal = metal
        # a pin column's token is held by one port alone
        self.spaces = dict(spaces, pin=0)
        self.tokens = {}
        self.pads = set()
        self.rects, self.layers, self.costs, self.drawn = [], [], [], []
        self.track_of = {}   # met1 resource -> its row
        self.nodes = {}
        self.links = {}   # node -> [(neighbour node, resources on the way)]
        for i, x in enumerate(self.columns):
            for j, y in enumerate(self.rows):
                for layer in ("li1", "met1"):
                    self.nodes[(layer, i, j)] = self.add(layer, self.square(x, y, layer), 0.0)
                    self.links[(layer, i, j)] = []
                self.track_of[self.nodes[("met1", i, j)]] = j
        end, side = metal
        for i, x in enumerate(self.columns):
            for j, y in enumerate(self.rows):
                if j + 1 < len(self.rows):
                    top = self.rows[j + 1]
                    edge = self.add("li1", (x - half, y - half, x + half, top + half), LI1_COST * (top - y) / 1000)
                    self.link(("li1", i, j), ("li1", i, j + 1), [edge])
                if i + 1 < len(self.columns):
                    right = self.columns[i + 1]
                    edge = self.add("li1", (x - half, y - half, right + half, y + half), LI1_COST * (right - x) / 1000)
                    self.link(("li1", i, j), ("li1", i + 1, j), [edge])
                if i + 1 < len(self.columns):
                    edge = self.add("met1", (x - half - end, y - half - side, right + half + end, y + half + side),
                                    MET1_COST * (right - x) / 1000)
                    self.track_of[edge] = j
                    self.link(("met1", i, j), ("met1", i + 1, j), [edge])
                via = self.add("mcon", self.square(x, y, "mcon"), MCON_COST)
                self.link(("li1", i, j), ("met1", i, j), [via])

    def edge(self, a, b):
        return next(resources for node, resources in self.links[a] if node == b)

    def square(self, x, y, layer):
        half = self.half
        if layer == "met1":
            end, side = self.metal
            return (x - half - end, y - half - side, x + half + end, y + half + side)
        return (x - half, y - half, x + half, y + half)

    def add(self, layer, rect, cost, drawn=True):
        self.rects.append(rect)
        self.layers.append(layer)
        self.costs.append(cost)
        self.drawn.append(drawn)
        return len(self.rects) - 1

    def link(self, a, b, resources):
        self.links.setdefault(a, []).append((b, resources))
        self.links.setdefault(b, []).append((a, resources))

    def token(self, x):
        if x not in self.tokens:
            self.tokens[x] = self.add("pin", (x, -10, x + 1, -9), 0.0, drawn=False)
        return self.tokens[x]

    def shape(self, net, resource):
        return Shape(net, self.rects[resource], self.layers[resource], self.drawn[resource])

    def conflicts(self):
        """For each resource, the resources that another net may not hold beside it."""
        bucket = 1000
        cells = {}
        for index, rect in enumerate(self.rects):
            for key in self.keys(rect, bucket):
                cells.setdefault(key, []).append(index)
        found = [set() for _ in self.rects]
        for members in cells.values():
            for a, b in itertools.combinations(members, 2):
                if b in found[a] or self.layers[a] != self.layers[b]:
                    continue
                if clash(Shape("a", self.rects[a], self.layers[a]), [Shape("b", self.rects[b], self.layers[b])],
                         self.spaces):
                    found[a].add(b)
                    found[b].add(a)
        return found

    def keys(self, rect, bucket):
        reach = max(self.spaces.values())
        for kx in range((rect[0] - reach) // bucket, (rect[2] + reach) // bucket + 1):
            for ky in range((rect[1] - reach) // bucket, (rect[3] + reach) // bucket + 1):
                yield kx, ky


class Net:
    def __init__(self, name):
        self.name = name
        self.terminals = []   # each a list of (node, extra resources, licon)
        self.resources = set()
        self.contacts = []
        self.pin = None


def entries_of_rect(grid, rect):
    """Grid nodes that a fixed li1 rectangle reaches: those on its centre column
    inside it, and the nearest row either side by a riser."""
    centre = (rect[0] + rect[2]) // 2
    if centre not in grid.columns:
        return []
    i = grid.columns.index(centre)
    found = []
    below = [j for j, y in enumerate(grid.rows) if y + grid.half < rect[1]]
    above = [j for j, y in enumerate(grid.rows) if y - grid.half > rect[3]]
    for j, y in enumerate(grid.rows):
        if j not in below and j not in above:
            found.append((("li1", i, j), (), None))
    for j in below[-1:] + above[:1]:
        y = grid.rows[j]
        riser = grid.add("li1", (rect[0], min(rect[1], y - grid.half), rect[2], max(rect[3], y + grid.half)), 0.5)
        found.append((("li1", i, j), (riser,), None))
    return found


def entries_of_pads(grid, pads, nearest_track):
    found = []
    for _, pad, contact in pads:
        centre = (pad[0] + pad[2]) // 2
        track = nearest_track((contact[1] + contact[3]) // 2)
        if centre not in grid.columns or track not in grid.rows:
            continue
        half = grid.half
        resource = grid.add("li1", (pad[0], min(pad[1], track - half), pad[2], max(pad[3], track + half)), 0.2)
        grid.pads.add(resource)
        found.append((("li1", grid.columns.index(centre), grid.rows.index(track)), (resource,), contact))
    return found


def entries_of_pin(grid, columns, landing):
    """A vertical li1 piece on a pin column across two neighbouring tracks, with
    met1 room kept at both access points."""
    found = []
    for x in columns:
        if x not in grid.columns:
            continue
        i = grid.columns.index(x)
        for j in range(len(grid.rows) - 1):
            edge = grid.edge(("li1", i, j), ("li1", i, j + 1))[0]
            rooms = tuple(grid.add("met1", (x - landing[0], y - landing[1], x + landing[0], y + landing[1]), 0.0,
                                   drawn=False) for y in grid.rows[j:j + 2]) + (grid.token(x),)
            tag = ("pin", x, grid.rows[j], grid.rows[j + 1])
            found.append((("li1", i, j), (edge, grid.nodes[("li1", i, j + 1)]) + rooms, tag))
            found.append((("li1", i, j + 1), (edge, grid.nodes[("li1", i, j)]) + rooms, tag))
    return found


class Router:
    def __init__(self, grid, nets, fixed):
        self.grid = grid
        self.nets = nets
        self.conflict = grid.conflicts()
        self.history = [0.0] * len(grid.rects)
        self.holders = [Counter() for _ in grid.rects]
        self.present = PRESENT_START
        # a met1 track that no net has taken yet costs extra, because each
        # taken track is one fewer for a router to cross the cell on
        self.track_penalty = TRACK_PENALTY
        self.tracks_held = {}
        blocked = {}
        for index, rect in enumerate(grid.rects):
            trial = Shape("?", rect, grid.layers[index])
            for shape in fixed:
                if shape.layer == grid.layers[index] and clash(trial, [shape], grid.spaces, notches=False):
                    blocked.setdefault(index, set()).add(shape.net)
        self.fixed_nets = blocked

    def allowed(self, net, resource):
        owners = self.fixed_nets.get(resource)
        return not owners or owners == {net}

    def cost(self, net, resource):
        others = sum(1 for holder, count in self.holders[resource].items() if holder != net and count)
        price = (self.grid.costs[resource] + self.history[resource]) * (1 + self.present * others) + \
            self.present * others
        track = self.grid.track_of.get(resource)
        if track is not None and not any(count for count in self.tracks_held.get(track, {}).values()):
            price += self.track_penalty
        return price

    def hold(self, net, resources, sign):
        for resource in resources:
            for neighbour in self.conflict[resource] | {resource}:
                self.holders[neighbour][net] += sign
            track = self.grid.track_of.get(resource)
            if track is not None:
                held = self.tracks_held.setdefault(track, Counter())
                held[net] += sign

    def route_net(self, net):
        self.hold(net.name, net.resources, -1)
        net.resources, net.contacts, net.pin = set(), [], None
        # nodes in the order they joined: a set of node tuples would iterate in
        # an order that follows the string hash, and the search with it
        tree = {}
        waiting = list(range(len(net.terminals)))
        first = waiting.pop(0)
        sources = {}
        for node, extra, tag in net.terminals[first]:
            if all(self.allowed(net.name, r) for r in extra) and self.allowed(net.name, self.grid.nodes[node]):
                price = sum(self.cost(net.name, r) for r in extra + (self.grid.nodes[node],))
                if node not in sources or price < sources[node][0]:
                    sources[node] = (price, extra, tag)
        if not sources:
            return False
        start = sources
        while True:
            targets = {}
            for index in waiting:
                for node, extra, tag in net.terminals[index]:
                    if all(self.allowed(net.name, r) for r in extra):
                        targets.setdefault(node, []).append((index, extra, tag))
            if not tree:
                reached = self.search(net.name, start, targets)
            else:
                reached = self.search(net.name, {node: (0.0, (), None) for node in tree}, targets)
            if reached is None:
                self.hold(net.name, net.resources, -1)
                net.resources = set()
                return False
            path, head, tail = reached
            added = set()
            if not tree:
                added |= set(head[0])
                self.tag(net, head[1])
            for node in path:
                tree[node] = True
            index, extra, tag = tail
            added |= set(path_resources(self.grid, path)) | set(extra) | {self.grid.nodes[node] for node in path}
            # held at once, so that the net's later branches see its own tracks
            added -= net.resources
            self.hold(net.name, added, +1)
            net.resources |= added
            self.tag(net, tag)
            waiting.remove(index)
            if not waiting:
                break
        return True

    def tag(self, net, tag):
        if tag is None:
            return
        if tag[0] == "pin":
            net.pin = tag[1:]
        else:
            net.contacts.append(tag)

    def search(self, net, start, targets):
        """Cheapest path from any start node to a target node with its extra resources."""
        prices = {}

        def price_of(resource):
            if resource not in prices:
                prices[resource] = self.cost(net, resource)
            return prices[resource]

        best = {}
        queue = []
        counter = itertools.count()
        for node, (price, extra, tag) in start.items():
            best[node] = (price, None, None, (extra, tag))
            heapq.heappush(queue, (price, next(counter), node))
        while queue:
            price, _, node = heapq.heappop(queue)
            if price > best[node][0]:
                continue
            if node in targets:
                choices = [(sum(price_of(r) for r in extra), index, extra, tag)
                           for index, extra, tag in targets[node]]
                _, index, extra, tag = min(choices, key=lambda choice: (choice[0], choice[1]))
                path = [node]
                origin = node
                while best[origin][1] is not None:
                    origin = best[origin][1]
                    path.append(origin)
                return path[::-1], best[origin][3], (index, extra, tag)
            for neighbour, resources in self.grid.links[node]:
                node_resource = self.grid.nodes[neighbour]
                if not all(self.allowed(net, r) for r in resources + [node_resource]):
                    continue
                step = sum(price_of(r) for r in resources) + price_of(node_resource)
                if neighbour not in best or price + step < best[neighbour][0]:
                    best[neighbour] = (price + step, node, resources, None)
                    heapq.heappush(queue, (price + step, next(counter), neighbour))
        return None

    def met1_tracks(self):
        return len({self.grid.track_of[resource] for net in self.nets for resource in net.resources
                    if resource in self.grid.track_of and self.grid.drawn[resource]})

    def thinnest_track(self):
        """The met1 of the track that holds the least of it, which the next
        round is pushed off so that the cell blocks one track fewer."""
        held = {}
        for net in self.nets:
            for resource in net.resources:
                track = self.grid.track_of.get(resource)
                if track is not None:
                    held.setdefault(track, set()).add(resource)
        if not held:
            return set()
        return min(held.values(), key=lambda resources: (len(resources), min(resources)))

    def overused(self):
        found = set()
        for net in self.nets:
            for resource in net.resources:
                if any(holder != net.name and count for holder, count in self.holders[resource].items()):
                    found.add(resource)
        return found


def path_resources(grid, path):
    for a, b in zip(path, path[1:]):
        yield from grid.edge(a, b)


def route(terminals, fixed, tracks, half, spaces, metal, ports, pin_columns, landing, nearest_track, columns,
          finish, iterations, rounds):
    """Wiring of every net on the grid, with each port's pin on one of
    pin_columns(port), or None when iterations of negotiation, each spent
    from the cell's budget of rounds, don't settle it."""
    grid = Grid(columns, tracks, half, metal, spaces)
    nets = {}
    for terminal in terminals:
        net = nets.setdefault(terminal.net, Net(terminal.net))
        if terminal.pads:
            net.terminals.append(entries_of_pads(grid, terminal.pads, nearest_track))
        else:
            net.terminals.append([entry for rect in terminal.rects for entry in entries_of_rect(grid, rect)])
    for port in ports:
        net = nets.setdefault(port, Net(port))
        net.terminals.insert(0, entries_of_pin(grid, pin_columns(port), landing))
    order = sorted(nets.values(), key=lambda net: (net.name not in ports, -len(net.terminals), net.name))
    router = Router(grid, order, fixed)
    best, left = None, iterations
    while left > 0 and rounds.spend():
        left -= 1
        for net in order:
            if len(net.terminals) > 1 or net.name in ports:
                if not router.route_net(net):
                    return best[1] if best else None
        crowded = router.overused()
        if not crowded:
            wired = settle(grid, order, fixed, spaces, finish)
            if wired is not None:
                tracks = router.met1_tracks()
                if best is None or tracks < best[0]:
                    best = (tracks, wired)
                if tracks == 0:
                    break
                # once wired, a few more rounds look for a wiring on fewer tracks
                left = min(left, IMPROVE_ROUNDS)
            crowded = router.thinnest_track()
            router.track_penalty *= 2
        for resource in crowded:
            router.history[resource] += HISTORY_STEP
        router.present *= PRESENT_GROWTH
    return best[1] if best else None


def joined(rects, along):
    """Pieces of one extent across `along` joined where they meet along it."""
    low, high = (0, 2) if along == "x" else (1, 3)
    groups = {}
    for rect in rects:
        key = (rect[1], rect[3]) if along == "x" else (rect[0], rect[2])
        groups.setdefault(key, []).append(rect)
    found = []
    for pieces in groups.values():
        pieces.sort(key=lambda rect: rect[low])
        current = list(pieces[0])
        for rect in pieces[1:]:
            if rect[low] <= current[high]:
                current[high] = max(current[high], rect[high])
            else:
                found.append(tuple(current))
                current = list(rect)
        found.append(tuple(current))
    return found


def merged(rects):
    """The same area in fewer rectangles: pieces of one height in a row or one
    width in a column that meet are joined, and pieces inside another dropped."""
    rects = sorted(set(rects))
    for _ in range(3):
        rects = joined(joined(rects, "x"), "y")
        rects = sorted(rect for rect in set(rects) if not any(
            other != rect and other[0] <= rect[0] and other[1] <= rect[1] and rect[2] <= other[2]
            and rect[3] <= other[3] for other in rects))
    return rects


def settle(grid, nets, fixed, spaces, finish):
    placed = list(fixed)
    contacts, pins = [], {}
    for net in nets:
        # pads first, where the gate contact check looks for the li1 over a contact
        placed += [grid.shape(net.name, resource) for resource in sorted(net.resources)
                   if grid.layers[resource] != "pin" and (resource in grid.pads or not grid.drawn[resource])]
        for layer in ("li1", "mcon", "met1"):
            rects = [grid.rects[resource] for resource in net.resources
                     if grid.layers[resource] == layer and grid.drawn[resource] and resource not in grid.pads]
            rects = sorted(set(rects)) if layer == "mcon" else merged(rects)
            placed += [Shape(net.name, rect, layer) for rect in rects]
        contacts += net.contacts
        if net.pin:
            x, low, high = net.pin
            half = grid.half
            strip = (x - half, low - half, x + half, high + half)
            pins[net.name] = (strip, (strip,), (x - half, low - half, x + half, low + half))
    # the blocked tracks and the pins first, which fail most often
    if not finish(placed, pins):
        return None
    placed += fillers([shape for shape in placed if shape.drawn], spaces)
    drawn = [shape for shape in placed if shape.drawn]
    if spacing_errors(drawn, spaces):
        return None
    if not finish(placed, pins):
        return None
    return Wiring(placed, contacts, pins)


def fillers(shapes, spaces, limit=40):
    """li1 and met1 that close each gap under the spacing between two pieces
    of one net, so that they are drawn as one polygon."""
    added = []
    for _ in range(limit):
        found = notch(shapes + added, spaces)
        if found is None:
            break
        first, second = found
        filler = Shape(first.net, gap(first.rect, second.rect), first.layer)
        if clash(filler, [shape for shape in shapes + added if shape.net != first.net], spaces, notches=False):
            break
        added.append(filler)
    return added
