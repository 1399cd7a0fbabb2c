"""Routing of a stage's nets over its blocks: Metal3 drops from every port to one Metal4 trunk per net."""

import klayout.db as db

from . import box, grid, layers, via

WIDTH = 300
SPACE = 300
# end of a wire past the centre of its via: half the cut and the 50 nm end cap, on the 5 nm grid
END = 150
STEP = 100
# the least length of a wire, for the least metal area (M3.d, M4.d) at its width
SHORTEST = 500
REACH = 400_000


class RoutingError(RuntimeError):
    pass


def lengthen(length):
    """What each end of a wire must grow by on the grid to make SHORTEST."""
    return -(-max(0, SHORTEST - length) // 10) * 5


class Router:
    """Draws into cell and keeps the Metal3 and Metal4 it drew, so that no two nets come closer than SPACE."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = {layers.METAL3: [], layers.METAL4: []}
        self.blocked = {layers.METAL3: [], layers.METAL4: []}
        self.trunks = {}

    def block(self, layer, area):
        self.blocked[layer].append(area)

    def keep(self, layer, area, net):
        """Count a shape that the cell already holds."""
        self.shapes[layer].append((area.left, area.bottom, area.right, area.top, net))

    def reserve(self, ports, net):
        """Hold the landing of every narrow port for its own net, so that no other net's drop crosses it."""
        for _, area in ports:
            if len(self.columns(area, area.center().x)) == 1:
                x = self.columns(area, area.center().x)[0]
                y = grid(area.center().y)
                self.keep(layers.METAL3, self.drop(x, y, y), net)

    def add(self, layer, area, net):
        self.keep(layer, area, net)
        box(self.cell, layer, area.left, area.bottom, area.right, area.top)

    def free(self, layer, area, net):
        for other in self.blocked[layer]:
            if other.overlaps(area):
                return False
        left, bottom, right, top = area.left, area.bottom, area.right, area.top
        for other_left, other_bottom, other_right, other_top, owner in self.shapes[layer]:
            if (left - SPACE < other_right and other_left < right + SPACE
                    and bottom - SPACE < other_top and other_bottom < top + SPACE):
                if owner != net:
                    return False
                # a net's own drops may only run in one column, where their vias coincide
                if layer == layers.METAL3:
                    if other_left + other_right != left + right:
                        return False
                elif not (left < other_right and other_left < right and bottom < other_top and other_bottom < top):
                    return False
        return True

    def drop(self, x, port_y, trunk_y):
        low, high = min(port_y, trunk_y) - END, max(port_y, trunk_y) + END
        extra = lengthen(high - low)
        return db.Box(x - WIDTH // 2, low - extra, x + WIDTH // 2, high + extra)

    def columns(self, port, target):
        """Positions of a drop on a port, nearest to target first."""
        low = port.left + END
        high = port.right - END
        if high < low:
            return [grid(port.center().x)]
        found = list(range(grid(low + 4), high + 1, STEP)) or [grid(low)]
        if found[-1] != grid(high):
            found.append(grid(high))
        return sorted(found, key=lambda x: (abs(x - target), x))

    def connect(self, net, ports):
        """Join ports, a list of (metal, box) on Metal2 or Metal4, by one trunk and a drop to each."""
        if len(ports) < 2:
            return None
        heights = sorted(area.center().y for _, area in ports)
        middle = grid(heights[len(heights) // 2])
        target = sum(area.center().x for _, area in ports) // len(ports)
        choices = [self.columns(area, target) for _, area in ports]
        for shift in range(0, REACH, STEP):
            for trunk_y in ((middle + shift, middle - shift) if shift else (middle,)):
                drops = []
                for (metal, area), found in zip(ports, choices):
                    port_y = grid(area.center().y)
                    for x in found:
                        wire = self.drop(x, port_y, trunk_y)
                        apart = all(other == x or abs(other - x) >= WIDTH + SPACE for _, _, other, _, _ in drops)
                        if apart and self.free(layers.METAL3, wire, net):
                            drops.append((metal, area, x, port_y, wire))
                            break
                    else:
                        break
                else:
                    left = min(x for _, _, x, _, _ in drops) - END
                    right = max(x for _, _, x, _, _ in drops) + END
                    extra = lengthen(right - left)
                    left, right = left - extra, right + extra
                    trunk = db.Box(left, trunk_y - WIDTH // 2, right, trunk_y + WIDTH // 2)
                    if self.free(layers.METAL4, trunk, net):
                        self.commit(net, drops, trunk, trunk_y)
                        return trunk
        raise RoutingError(f"no free trunk and drops for net {net}")

    def commit(self, net, drops, trunk, trunk_y):
        self.add(layers.METAL4, trunk, net)
        self.trunks[net] = trunk
        for metal, area, x, port_y, wire in drops:
            self.add(layers.METAL3, wire, net)
            via.cut(self.cell, layers.VIA3, x, trunk_y)
            if metal == layers.METAL2:
                via.cut(self.cell, layers.VIA2, x, port_y)
            elif metal == layers.METAL4:
                # a trunk that runs over its own port needs no via there
                if not trunk.overlaps(area):
                    via.cut(self.cell, layers.VIA3, x, port_y)
            else:
                raise RoutingError(f"a port of net {net} is on a metal that drops do not reach")
