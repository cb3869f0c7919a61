import os
import sys

from common import Drawing, load_kit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "xdown.gds")

RING = 0.5
HEAD = 0.76
TRACK = 0.6
NMOS_TOP = 2.5
LEFT = 1.5
COLUMN = 2.13
INVERTER = 5.8
WIDTH = 7.7


class Crossing(Drawing):
    def __init__(self, name):
        super().__init__(name)

    def mos(self, pcell, w, l, x, edge, heads, source_left=True):
        # edge is the activ side that faces the channel, heads points into it
        self.place(self.device(pcell, w=f"{w:g}u", l=f"{l:g}u", ng="1"), x, edge - w if heads > 0 else edge)
        strips = (x + 0.15, x + 0.53 + l)
        source, drain = strips if source_left else strips[::-1]
        return {"source": source, "drain": drain, "gate": (x + 0.34, x + 0.34 + l), "far": edge - heads * w}

    def head(self, device, edge, heads):
        # hv gates are long enough for a contact in line with the finger
        left, right = device["gate"]
        centre = (left + right) / 2
        wide = max(min(right - left, 0.6), 0.3)
        self.rect("GatPoly", centre - wide / 2, edge + heads * 0.18, centre + wide / 2, edge + heads * HEAD)
        middle = edge + heads * 0.58
        self.rect("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        self.rect("Metal1", centre - 0.08, middle - 0.13, centre + 0.08, middle + 0.13)
        return centre, middle

    def side_head(self, device, edge, heads):
        # a thin gate is contacted beside its source strip, clear of the drain stub
        left, right = device["gate"]
        side = -1 if device["source"] < device["drain"] else 1
        centre = (left + right) / 2 + side * 0.5
        middle = edge + heads * 0.58
        self.rect("GatPoly", left, edge, right, middle + heads * 0.15)
        self.rect("GatPoly", min(centre - 0.15, left), middle - 0.15, max(centre + 0.15, right), middle + 0.15)
        self.rect("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        self.rect("Metal1", centre - 0.08, middle - 0.13, centre + 0.08, middle + 0.13)
        return centre, middle

    def column_gate(self, device, low, high, y):
        # one poly finger through the channel for an inverter, contacted at its track
        left, right = device["gate"]
        self.rect("GatPoly", left, low, right, high)
        if right - left >= 0.3:
            centre = (left + right) / 2
        else:
            side = -1 if device["source"] < device["drain"] else 1
            centre = (left + right) / 2 + side * 0.5
            self.rect("GatPoly", min(centre - 0.15, left), y - 0.15, max(centre + 0.15, right), y + 0.15)
        self.rect("Cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
        self.rect("Metal1", centre - 0.105, y - 0.23, centre + 0.105, y + 0.23)
        self.via1(centre, y)
        return centre



def main():
    output = sys.argv[1] if len(sys.argv) > 1 else OUTPUT
    load_kit()
    d = Crossing("xdown")

    # channel tracks between the rows
    order = ["a", "ab", "yb", "yy", "y"]
    track = {net: NMOS_TOP + HEAD + 0.45 + index * TRACK for index, net in enumerate(order)}
    pmos_bottom = track["y"] + 0.45 + HEAD

    # hv pull-downs and the output nmos, heads up
    xna = d.mos("nmosHV", 1.0, 0.45, LEFT, NMOS_TOP, 1)
    xnb = d.mos("nmosHV", 1.0, 0.45, LEFT + COLUMN, NMOS_TOP, 1)
    xno = d.mos("nmos", 0.74, 0.13, INVERTER, NMOS_TOP, 1)
    for device in (xna, xnb, xno):
        d.m1(device["source"], RING, device["far"], "VSS")
    gate_a = d.head(xna, NMOS_TOP, 1)
    gate_ab = d.head(xnb, NMOS_TOP, 1)
    d.rect("ThickGateOx", LEFT - 0.5, NMOS_TOP - 1.52, LEFT + COLUMN + 1.63, NMOS_TOP + HEAD + 0.2)

    # cross-coupled pair over its pull-downs, drains in line, and the output pmos
    xpa = d.mos("pmos", 0.3, 0.13, xna["drain"] - 0.66, pmos_bottom, -1)
    xpb = d.mos("pmos", 0.3, 0.13, xnb["drain"] - 0.66, pmos_bottom, -1)
    xpo = d.mos("pmos", 1.12, 0.13, INVERTER, pmos_bottom, -1)
    gate_yy = d.side_head(xpa, pmos_bottom, -1)
    gate_yb = d.side_head(xpb, pmos_bottom, -1)

    # drains straight through the channel
    for device, net in ((xna, "yb"), (xnb, "yy"), (xno, "y")):
        d.m1(device["drain"], NMOS_TOP, pmos_bottom, net)

    # gates down or up to their tracks
    for (x, y), net in ((gate_a, "a"), (gate_ab, "ab"), (gate_yy, "yy"), (gate_yb, "yb")):
        d.m1(x, y, track[net], net)
        d.via1(x, track[net])
    inverter_gate = d.column_gate(xno, NMOS_TOP, pmos_bottom, track["yb"])

    d.via1(xna["drain"], track["yb"])
    d.via1(xnb["drain"], track["yy"])
    d.via1(xno["drain"], track["y"])
    d.m2(track["a"], 0.15, gate_a[0])
    d.m2(track["ab"], 0.15, gate_ab[0])
    d.m2(track["yb"], xna["drain"], inverter_gate)
    d.m2(track["yy"], gate_yy[0], xnb["drain"])
    d.m2(track["y"], xno["drain"], WIDTH - 0.15)

    # VDDL well and its tap
    top_pmos = pmos_bottom + 1.12
    tap = (top_pmos + 0.6, top_pmos + 1.1)
    well = (xpa["gate"][0] - 0.81, pmos_bottom - 0.31, INVERTER + 0.81 + 0.31, tap[1] + 0.3)
    d.rect("NWell", *well)
    d.tie("ntap", well[0] + 0.3, tap[0], well[2] - 0.3, tap[1], inset=0.1)
    for device in (xpa, xpb, xpo):
        d.m1(device["source"], device["far"], tap[0], "VDDL")

    # ring and straps
    top = well[3] + 0.3 + RING
    d.ring(0.0, 0.0, WIDTH, top, RING)
    for x in (0.25, WIDTH - 0.25):
        d.via1(x, RING / 2)
    for x in (well[0] + 0.6, (well[0] + well[2]) / 2, well[2] - 0.6):
        d.via1(x, sum(tap) / 2)
    # no device here is on VDDA, whose strap only carries it past the cell over the top of the ring
    for y1, y2 in ((0.0, RING), tap, (top - RING, top)):
        d.rect("Metal2", 0.0, y1, WIDTH, y2)

    # ports
    d.port("VSS", "Metal2", 0.0, 0.0, 0.6, RING)
    d.port("VDDL", "Metal2", 0.0, tap[0], 0.6, tap[1])
    d.port("VDDA", "Metal2", 0.0, top - RING, 0.6, top)
    d.port("a", "Metal2", 0.0, track["a"] - 0.15, 0.6, track["a"] + 0.15)
    d.port("ab", "Metal2", 0.0, track["ab"] - 0.15, 0.6, track["ab"] + 0.15)
    d.port("y", "Metal2", WIDTH - 0.6, track["y"] - 0.15, WIDTH, track["y"] + 0.15)

    d.write(output)


if __name__ == "__main__":
    main()
