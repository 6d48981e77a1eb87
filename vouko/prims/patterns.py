# ------------------------------------------------------------------------------
# patterns.py  unit placement orders for matched arrays
# ------------------------------------------------------------------------------

PATTERNS = ("centroid", "interdigitated")


class PatternError(ValueError):
    pass


def _spread(counts):
    """Smooth weighted round robin: each group appears at even steps."""
    total = sum(counts)
    credit = [0] * len(counts)
    left = list(counts)
    order = []
    for _ in range(total):
        for index, count in enumerate(counts):
            if left[index]:
                credit[index] += count
        pick = max((i for i in range(len(counts)) if left[i]), key=lambda i: (credit[i], -i))
        credit[pick] -= total
        left[pick] -= 1
        order.append(pick)
    return order


def interdigitated(counts, rows):
    """Groups interleaved along a serpentine path through the array."""
    columns = _columns(counts, rows)
    order = _spread(counts)
    grid = []
    for row in range(rows):
        line = order[row * columns:(row + 1) * columns]
        grid.append(line if row % 2 == 0 else line[::-1])
    return grid


def centroid(counts, rows):
    """Point-symmetric placement: every group has its centroid on the array centre."""
    columns = _columns(counts, rows)
    total = rows * columns
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1 or (odd and total % 2 == 0):
        ratio = ":".join(str(c) for c in counts)
        doubled = ":".join(str(2 * c) for c in counts)
        raise PatternError(f"ratio {ratio} in {rows} row(s) has no common centroid; "
                           f"at most one group may have an odd count in an odd array (try {doubled})")

    grid = [[None] * columns for _ in range(rows)]
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2
    if odd:
        grid[rows // 2][columns // 2] = odd[0]

    positions = [(row, column) for row in range(rows) for column in range(columns)
                 if grid[row][column] is None]
    positions.sort(key=lambda p: ((p[0] - centre_row) ** 2 + (p[1] - centre_column) ** 2, p))
    pairs = []
    taken = set()
    for row, column in positions:
        if (row, column) in taken:
            continue
        mirror = (rows - 1 - row, columns - 1 - column)
        taken.update({(row, column), mirror})
        pairs.append(((row, column), mirror))

    for (first, second), group in zip(pairs, _spread([count // 2 for count in counts])):
        grid[first[0]][first[1]] = group
        grid[second[0]][second[1]] = group
    return grid


def centroid_offsets(grid):
    """Offset of every group's centroid from the array centre, in (row, column) pitches."""
    if not grid or not grid[0] or any(len(line) != len(grid[0]) for line in grid):
        raise PatternError("an array needs rows of equal, non-zero length")
    centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    spots = {}
    for row, line in enumerate(grid):
        for column, group in enumerate(line):
            spots.setdefault(group, []).append((row, column))
    return {group: (sum(p[0] for p in places) / len(places) - centre[0],
                    sum(p[1] for p in places) / len(places) - centre[1])
            for group, places in spots.items()}


def place(counts, pattern, rows=1):
    if pattern not in PATTERNS:
        raise PatternError(f"unknown pattern {pattern}; use {' or '.join(PATTERNS)}")
    if pattern == "centroid":
        return centroid(counts, rows)
    return interdigitated(counts, rows)


def _columns(counts, rows):
    if rows < 1:
        raise PatternError(f"rows must be 1 or more, got {rows}")
    total = sum(counts)
    if total % rows:
        raise PatternError(f"{total} units do not fill {rows} equal rows")
    return total // rows
