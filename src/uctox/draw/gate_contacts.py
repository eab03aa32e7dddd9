"""Poly squares from the gate contacts to every gate finger they drive."""
import heapq
from bisect import bisect_left

LIMIT = 4.0


class GateContactError(Exception):
    pass


def rects_of(shapes, layer):
    rects = []
    for rect in shapes.get(layer, []):
        try:
            x0, y0, x1, y1 = rect
        except (TypeError, ValueError):
            raise GateContactError(f"malformed {layer} rectangle {rect!r}") from None
        if not all(isinstance(value, int) and not isinstance(value, bool) for value in rect) or x1 <= x0 or y1 <= y0:
            raise GateContactError(f"malformed {layer} rectangle {rect!r}")
        rects.append((x0, y0, x1, y1))
    return rects


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def finger_squares(shapes):
    """Least squares from any gate contact to each finger, as (finger, squares) sorted by finger."""
    poly = rects_of(shapes, "poly")
    licon = rects_of(shapes, "licon")
    diff = rects_of(shapes, "diff")
    if not poly:
        raise GateContactError("no poly drawn")
    contacts = [rect for rect in licon
                if any(overlaps(rect, p) for p in poly) and not any(overlaps(rect, d) for d in diff)]

    # Grid of every drawn edge
    xs = sorted({value for rect in poly + diff + contacts for value in (rect[0], rect[2])})
    ys = sorted({value for rect in poly + diff + contacts for value in (rect[1], rect[3])})
    columns, rows = len(xs) - 1, len(ys) - 1

    def span(rect):
        return (range(bisect_left(xs, rect[0]), bisect_left(xs, rect[2])),
                range(bisect_left(ys, rect[1]), bisect_left(ys, rect[3])))

    on_poly = set()
    for rect in poly:
        across, up = span(rect)
        on_poly.update((i, j) for i in across for j in up)
    gate = set()
    for rect in diff:
        across, up = span(rect)
        gate.update((i, j) for i in across for j in up if (i, j) in on_poly)
    conducting = on_poly - gate

    # Cost per nm in each cell
    # A gate cuts its stripe into pieces, so a piece's height or width is the run of the
    # rectangle between gates, not the drawn rectangle. Where rectangles overlap, the
    # cheaper one counts in each direction.
    along_x, along_y = {}, {}
    for rect in poly:
        across, up = span(rect)
        for i in across:
            runs([(i, j) for j in up], ys, 1, conducting, along_x)
        for j in up:
            runs([(i, j) for i in across], xs, 0, conducting, along_y)

    # Edges of the grid
    edges = {}

    def join(a, b, cost):
        edges.setdefault(a, []).append((b, cost))
        edges.setdefault(b, []).append((a, cost))

    for i in range(columns):
        for j in range(rows + 1):
            rates = [along_x[cell] for cell in ((i, j - 1), (i, j)) if cell in along_x]
            if rates:
                join((i, j), (i + 1, j), (xs[i + 1] - xs[i]) * min(rates))
    for i in range(columns + 1):
        for j in range(rows):
            rates = [along_y[cell] for cell in ((i - 1, j), (i, j)) if cell in along_y]
            if rates:
                join((i, j), (i, j + 1), (ys[j + 1] - ys[j]) * min(rates))

    # Every corner of poly under a contact
    distance = {}
    for rect in contacts:
        across, up = span(rect)
        for i in across:
            for j in up:
                if (i, j) in conducting:
                    for corner in ((i, j), (i + 1, j), (i, j + 1), (i + 1, j + 1)):
                        distance[corner] = 0.0
    queue = [(0.0, corner) for corner in distance]
    heapq.heapify(queue)
    while queue:
        cost, node = heapq.heappop(queue)
        if cost > distance[node]:
            continue
        for neighbour, step in edges.get(node, []):
            if cost + step < distance.get(neighbour, float("inf")):
                distance[neighbour] = cost + step
                heapq.heappush(queue, (cost + step, neighbour))

    # Fingers and the edges where poly enters them
    results = []
    unreached = []
    left = set(gate)
    while left:
        cells = [left.pop()]
        finger = set(cells)
        while cells:
            i, j = cells.pop()
            for cell in ((i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1)):
                if cell in left:
                    left.remove(cell)
                    finger.add(cell)
                    cells.append(cell)
        entries = []
        for i, j in finger:
            sides = {(i - 1, j): ((i, j), (i, j + 1)), (i + 1, j): ((i + 1, j), (i + 1, j + 1)),
                     (i, j - 1): ((i, j), (i + 1, j)), (i, j + 1): ((i, j + 1), (i + 1, j + 1))}
            entries += [corner for cell, ends in sides.items() if cell in conducting for corner in ends]
        rect = (xs[min(i for i, _ in finger)], ys[min(j for _, j in finger)],
                xs[max(i for i, _ in finger) + 1], ys[max(j for _, j in finger) + 1])
        reached = [distance[corner] for corner in entries if corner in distance]
        if reached:
            results.append((rect, min(reached)))
        else:
            unreached.append(rect)

    if not results and not unreached:
        raise GateContactError("no gate finger: poly crosses no diff")
    if not contacts:
        raise GateContactError("no gate contact: no licon lies on poly off the diffusion")
    if unreached:
        raise GateContactError("no gate contact reaches the finger at " + ", ".join(map(str, sorted(unreached))))
    return sorted(results)


def runs(cells, coords, axis, conducting, rates):
    """Give each cell of one row or column of a rectangle 1 / length of its run between gates."""
    run = []
    for cell in cells + [None]:
        if cell in conducting:
            run.append(cell)
            continue
        if run:
            length = coords[run[-1][axis] + 1] - coords[run[0][axis]]
            for member in run:
                rates[member] = min(rates.get(member, float("inf")), 1.0 / length)
            run = []


def worst(shapes):
    return max(squares for _, squares in finger_squares(shapes))


def check(shapes, limit=LIMIT):
    results = finger_squares(shapes)
    # Allow for float rounding in the sums, so a path of exactly the limit passes.
    over = [(rect, squares) for rect, squares in results if squares > limit + 1e-9]
    if over:
        raise GateContactError(f"gate fingers over {limit:g} squares: "
                               + ", ".join(f"{rect} at {squares:.2f}" for rect, squares in over))
    return results
