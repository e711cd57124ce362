"""Vertical met3 buses fed by horizontal met2 stubs: the wiring of a block built from rows."""

import klayout.db as db

from . import geometry as geo
from . import tech

BUS_WIDTH = 0.6
BUS_PITCH = 1.2
VIA2_PAD = tech.VIA2_SIZE + 2 * tech.MET2_AROUND_VIA2_END
STUB_HEIGHT = tech.VIA2_SIZE + 2 * tech.MET2_AROUND_VIA2
MET4_STUB_HEIGHT = 1.0


class Buses:
    """One met3 bus for each net, left to right in the order given, starting at x."""

    def __init__(self, cell, nets, x):
        self.cell = cell
        self.x = {net: tech.snap(x + i * BUS_PITCH) for i, net in enumerate(nets)}
        self.span = {}

    def tap(self, net, y, x_from, metal=2, height=MET4_STUB_HEIGHT):
        """Runs met2 (or met4 of the given height) at y from x_from to the net's bus and drops a via2 (or via3) there."""
        if net not in self.x:
            raise KeyError(f"no bus for net {net}")
        x = self.x[net]
        beyond = 1 if x_from <= x else -1
        if metal == 2:
            geo.box(self.cell, tech.MET2, x_from, y - STUB_HEIGHT / 2, x + beyond * VIA2_PAD / 2, y + STUB_HEIGHT / 2)
            geo.via(self.cell, 2, x, y)
        elif metal == 4:
            geo.box(self.cell, tech.MET4, x_from, y - height / 2, x + beyond * BUS_WIDTH / 2, y + height / 2)
            geo.via(self.cell, 3, x, y)
        else:
            raise ValueError(f"a bus is tapped from met2 or met4, not met{metal}")
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))

    def draw(self, ports=()):
        """Draws each bus over the heights it was tapped at, and labels the ports at their tops."""
        for net, (low, high) in self.span.items():
            x = self.x[net]
            bus = geo.box(self.cell, tech.MET3, x - BUS_WIDTH / 2, low - 0.3, x + BUS_WIDTH / 2, high + 0.3)
            if net in ports:
                pin = db.DBox(bus.left, bus.top - 0.6, bus.right, bus.top)
                geo.label(self.cell, tech.MET3, net, x, bus.top - 0.3, pin)
        missing = [net for net in ports if net not in self.span]
        if missing:
            raise ValueError(f"ports with no bus tapped: {', '.join(missing)}")
