# ------------------------------------------------------------------------------
# route.py  channel router of the blocks
# ------------------------------------------------------------------------------

import heapq
import itertools
from dataclasses import dataclass, field

import klayout.db as db

from vouko.prims.devices import via, via1, via2

SIDES = ("below", "above")
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal5")


class RouteError(ValueError):
    pass


def column(canvas):
    """Half width and pitch of a Metal3 column with its Via2 pads."""
    half = canvas.r("Vn_a") // 2 + canvas.r("Vn_c1")
    return half, 2 * half + canvas.r("Mn_b")


@dataclass
class Terminal:
    """Where a net leaves a placed part: a strip of metal at height y between low and high."""

    net: str
    layer: str
    y: int
    low: int
    high: int
    side: str
    stub: int = None
    x: int = None


@dataclass
class Plan:
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    height: int = 0


class Channel:
    """Horizontal Metal2 trunks between two rows, fed by vertical Metal3 columns.

    Columns stand on a grid of one Metal3 pitch. Two columns from the same side
    never share an x. A column from above may share one from below, and then the
    upper net's trunk is given a higher track (a vertical constraint), so the two
    stop short of each other. Trunks are packed by left-edge track assignment
    under those constraints. A terminal above the channel gives y measured from
    the channel's top edge, because that edge is known only once the tracks are
    counted."""

    def __init__(self, canvas, left, widths=None):
        self.canvas = canvas
        r = canvas.r
        self.half, self.pitch = column(canvas)
        self.space = r("Mn_b")
        self.reach = canvas.reach("Mn_d", self.half)
        self.left = left
        self.widths = dict(widths or {})
        self.terminals = []
        self.ports = []
        self.blocked = []
        self.plan = None

    def add(self, net, layer, y, low, high, side, stub=None):
        if layer not in LAYERS:
            raise RouteError(f"net {net}: a terminal on {layer} cannot be routed; use {', '.join(LAYERS)}")
        if side not in SIDES:
            raise RouteError(f"net {net}: side must be below or above, got {side}")
        terminal = Terminal(net, layer, y, low, high, side, stub)
        self.terminals.append(terminal)
        return terminal

    def port(self, net):
        """Run the net's trunk out to the channel's left end, where its pin goes."""
        self.ports.append(net)

    def block(self, box):
        """A Metal3 box already drawn, which no column may touch."""
        self.blocked.append(box)

    # ------------------------------------------------------------------------------
    # Columns and tracks
    # ------------------------------------------------------------------------------

    def route(self):
        nets = {}
        for terminal in self.terminals:
            nets.setdefault(terminal.net, []).append(terminal)
        for net in self.ports:
            if net not in nets:
                raise RouteError(f"net {net}: a port with no terminal")
        for net, members in nets.items():
            if len(members) < 2 and net not in self.ports:
                raise RouteError(f"net {net}: one terminal and no port, nothing to join")

        above = self._columns([t for t in self.terminals if t.side == "above"], {})
        below = self._columns([t for t in self.terminals if t.side == "below"], above)

        plan = Plan()
        for net, members in nets.items():
            xs = [terminal.x for terminal in members]
            low = self.left if net in self.ports else min(xs) - self.half
            plan.spans[net] = (low, max(xs) + self.half)
        under = {net: set() for net in nets}
        for slot, terminal in below.items():
            if slot in above and above[slot].net != terminal.net:
                under[above[slot].net].add(terminal.net)
        self._tracks(plan, under)
        self.plan = plan
        return plan.height

    def _columns(self, terminals, taken):
        """Earliest deadline first over the grid. A slot taken by the other side is
        used only when the waiting terminals could not all be seated otherwise."""
        pitch = self.pitch
        waiting = sorted(terminals, key=lambda t: (t.low, t.high, t.net))
        ready, seats = [], {}
        slot, index = None, 0
        while index < len(waiting) or ready:
            if not ready:
                slot = max(slot if slot is not None else 0, -(-waiting[index].low // pitch))
            while index < len(waiting) and waiting[index].low <= slot * pitch:
                terminal = waiting[index]
                heapq.heappush(ready, (terminal.high, index, terminal))
                index += 1
            if slot in taken:
                free = itertools.islice((later for later in itertools.count(slot + 1) if later not in taken),
                                        len(ready))
                deadlines = sorted(high for high, _, _ in ready)
                if all(later * pitch <= high for later, high in zip(free, deadlines)):
                    slot += 1
                    continue
            high, _, terminal = heapq.heappop(ready)
            if slot * pitch > high:
                raise RouteError(f"net {terminal.net}: no free column between x {terminal.low} and "
                                 f"{terminal.high} at y {terminal.y}")
            terminal.x = slot * pitch
            seats[slot] = terminal
            slot += 1
        return seats

    def _tracks(self, plan, under):
        """Left-edge packing from the lowest track up; a net waits until every net
        that must lie under it has a lower track. Wide trunks take several tracks."""
        order = sorted(plan.spans, key=lambda net: (plan.spans[net][0], net))
        _acyclic(under)
        sizes = {net: -(-(self.widths.get(net, 2 * self.half) + self.space) // self.pitch) for net in order}
        busy = []
        track = 0
        while order:
            while len(busy) < track + max(sizes[net] for net in order):
                busy.append([])
            for net in list(order):
                if any(other in order or plan.tracks[other][0] >= track for other in under[net]):
                    continue
                low, high = plan.spans[net]
                lanes = busy[track:track + sizes[net]]
                if any(low < end + self.space and start < high + self.space
                       for lane in lanes for start, end in lane):
                    continue
                for lane in lanes:
                    lane.append((low, high))
                plan.tracks[net] = (track, sizes[net])
                order.remove(net)
            track += 1
        used = max(track + size for track, size in plan.tracks.values())
        plan.height = used * self.pitch - self.space

    # ------------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------------

    def draw(self, bottom):
        """Draw the channel with its lowest track at bottom; returns the pin box of every port."""
        if self.plan is None:
            self.route()
        canvas, half = self.canvas, self.half
        top = bottom + self.plan.height
        centre = {}
        for net, (track, size) in self.plan.tracks.items():
            # a wide trunk keeps the wide-metal space (Mn_e) inside its own tracks
            margin = 0 if size == 1 else self.canvas.r("Mn_e") - self.space
            low = bottom + track * self.pitch + margin
            high = bottom + (track + size) * self.pitch - self.space - margin
            centre[net] = low + half
            canvas.rect("Metal2.drawing", self.plan.spans[net][0], low, self.plan.spans[net][1], high)

        for terminal in self.terminals:
            x = terminal.x
            y = terminal.y if terminal.side == "below" else top + terminal.y
            column = db.Box(x - half, min(y, centre[terminal.net]) - half,
                            x + half, max(y, centre[terminal.net]) + half)
            for box in self.blocked:
                if box.enlarged(self.space, self.space).overlaps(column):
                    raise RouteError(f"net {terminal.net}: column at x {x} runs into Metal3 at {box}")
            if terminal.stub is not None:
                canvas.rect(f"{terminal.layer}.drawing", terminal.stub, y - half, x + half, y + half)
            self._stack(terminal.layer, x, y)
            canvas.rect("Metal3.drawing", column.left, column.bottom, column.right, column.top)
            via2(canvas, x, centre[terminal.net])

        pins = {}
        length = 4 * canvas.r("Mn_a")
        for net in self.ports:
            y = centre[net]
            pins[net] = db.Box(self.left, y - half, self.left + length, y + half)
        return pins

    def _stack(self, layer, x, y):
        """Vias from the terminal's layer up to Metal3, with pads long enough for the area rule."""
        canvas, half, reach = self.canvas, self.half, self.reach
        if layer == "Metal1":
            via1(canvas, x, y)
            canvas.rect("Metal2.drawing", x - half, y - reach, x + half, y + reach)
            via2(canvas, x, y)
        elif layer == "Metal2":
            via2(canvas, x, y)
        elif layer == "Metal5":
            via(canvas, 4, x, y)
            canvas.rect("Metal4.drawing", x - half, y - reach, x + half, y + reach)
            via(canvas, 3, x, y)


def _acyclic(under):
    """Refuse vertical constraints that close a loop; no dogleg breaks one."""
    state = {}

    def visit(net, path):
        state[net] = "open"
        for other in sorted(under[net]):
            if state.get(other) == "open":
                loop = " over ".join(path[path.index(other):] + [other])
                raise RouteError(f"net {other}: its trunk would have to lie above itself ({loop})")
            if other not in state:
                visit(other, path + [other])
        state[net] = "done"

    for net in under:
        if net not in state:
            visit(net, [net])
