"""Gate order of a cell: a row of slots, each holding an n gate, a p gate or
both for one input, with neighbouring devices sharing their diffusion."""
from collections import Counter
from dataclasses import dataclass


@dataclass(frozen=True)
class Placed:
    device: object     # a model Transistor
    left: str          # diffusion node on the left of the gate
    right: str


class PlacementError(Exception):
    pass


def signature(device):
    return (device.gate, device.drain, device.source, device.width)


def orientations(device):
    yield Placed(device, device.drain, device.source)
    if device.drain != device.source:
        yield Placed(device, device.source, device.drain)


def gates_of(slot):
    """(n gate, p gate) of one slot, with "-" for a row left empty."""
    return tuple(placed.device.gate if placed is not None else "-" for placed in slot)


def choices(pool, devices, previous):
    """Each way to fill the next slot of one row, then None to leave it empty.
    Neighbours of unequal width share a column that is drawn with a step in its
    diffusion, as at a tapered stack's inner node."""
    options = []
    for key, count in sorted(pool.items()):
        if not count:
            continue
        device = devices[key]
        for placed in orientations(device):
            if previous is None or placed.left == previous.right:
                options.append(placed)
    return options + [None]


def arrangements(transistors, limit, tries, split=False, prefix=()):
    """The arrangements with the fewest slots, at most limit of them, in a fixed
    order, from at most tries steps of the search. An empty slot in a row
    breaks that row's diffusion. With split, an n and a p gate of different
    inputs may share a slot, their poly cut between the bands. With prefix, a
    list of (n gate, p gate) with "-" for none, the first slots hold exactly
    those gates."""
    rows = {"n": [t for t in transistors if t.kind == "n"], "p": [t for t in transistors if t.kind == "p"]}
    devices = {kind: {} for kind in rows}
    pools = {}
    for kind, row in rows.items():
        pool = Counter()
        for device in row:
            key = signature(device)
            devices[kind].setdefault(key, device)
            pool[key] += 1
        pools[kind] = pool
    best = [max(len(rows["n"]), len(rows["p"])) * 2 + 1]
    found = []
    steps = [0]

    def search(slots, left_n, left_p):
        steps[0] += 1
        if steps[0] > tries:
            return
        remaining_n = sum(left_n.values())
        remaining_p = sum(left_p.values())
        if not remaining_n and not remaining_p:
            if len(slots) < best[0]:
                best[0] = len(slots)
                found.clear()
            if len(slots) == best[0] and len(found) < limit:
                found.append(list(slots))
            return
        bound = len(slots) + max(remaining_n, remaining_p)
        if bound > best[0] or (bound == best[0] and len(found) >= limit):
            return
        previous_n = slots[-1][0] if slots else None
        previous_p = slots[-1][1] if slots else None
        pairs = [(n, p) for n in choices(left_n, devices["n"], previous_n)
                 for p in choices(left_p, devices["p"], previous_p)]
        if len(slots) < len(prefix):
            wanted = prefix[len(slots)]
            pairs = [pair for pair in pairs if gates_of(pair) == wanted]
        for n, p in pairs:
            if n is None and p is None:
                continue
            if n is not None and p is not None and n.device.gate != p.device.gate and not split:
                continue
            if n is not None:
                left_n[signature(n.device)] -= 1
            if p is not None:
                left_p[signature(p.device)] -= 1
            slots.append((n, p))
            search(slots, left_n, left_p)
            slots.pop()
            if n is not None:
                left_n[signature(n.device)] += 1
            if p is not None:
                left_p[signature(p.device)] += 1

    search([], Counter(pools["n"]), Counter(pools["p"]))
    if not found:
        raise PlacementError(f"no arrangement of the devices within {tries} search steps")
    return found


def usage(pool_devices):
    """Device terminals on each diffusion node."""
    counts = Counter()
    for device in pool_devices:
        counts[device.drain] += 1
        counts[device.source] += 1
    return counts


def columns(slots, kind):
    """Node of each diffusion column of one row (None where the row has none);
    column c lies between slot c - 1 and slot c."""
    index = 0 if kind == "n" else 1
    nodes = []
    for column in range(len(slots) + 1):
        before = slots[column - 1][index] if column > 0 else None
        after = slots[column][index] if column < len(slots) else None
        if before is not None and after is not None and before.right != after.left:
            raise PlacementError(f"{kind} column {column} joins {before.right} and {after.left}")
        nodes.append(before.right if before is not None else after.left if after is not None else None)
    return nodes
