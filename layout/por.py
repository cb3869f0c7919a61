import os
import sys

import klayout.db as db

from common import Drawing, fail, load_kit, microns, read_text

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "por.gds")
NETLIST = os.path.join(ROOT, "cells", "por.spice")

RING = 0.5
PITCH = 0.9
STAGGER = 0.7
BANK_X = 19.6
BANK_Y = 5.0
TRACK = 0.6
TRACK_LOW = BANK_Y + 1.0
TRACK_HIGH = BANK_Y + 11.4
UPPER_LOW = BANK_Y + 17.3
UPPER_COUNT = 5
ROW_Y = BANK_Y + 22.1
GAP = 1.0
M3_SPACE = 0.6
FIRST_FREE = 7
CMP_LEVEL = 16
MIRROR_LEVEL = 13

# resistor bank sections, left to right: resistor, net at the first and last column, segment length
SECTIONS = [
    [("xrc", "e2", "n2", 12, 13.5)],
    [("xra", "e1", "vxa", 50, 12.5), ("xrb", "n2", "vx", 50, 12.5)],
    [("xrtop", "tap", "vxa", 46, 15.0), ("xrbot", "VSS", "vx", 50, 15.0)],
    [("xrg", "vxa", "vx", 2, 15.0)],
    [("xrsm", "sm", "VSS", 54, 12.5), ("xrso", "so", "VSS", 54, 12.5)],
    [("xrhyst", "tap", "VDDA", 8, 12.5)],
]

# row groups left to right, nmos on the ring and pmos in their own vdda wells, each function together
# so its nets stay short: name, kind, w, l, drain, gate, source. xbm sits just right of the pmos
# bias group, and the pair is drawn b-a-a-b next to xcs so that cmp is the short net, because the
# release on a fast ramp follows the wiring on pbias and cmp
GROUPS = [
    [("xbn", "n", 1.0, 2.0, "nbias", "nbias", "VSS"),
     ("xnm", "n", 2.0, 2.0, "mirror", "mirror", "sm"),
     ("xno", "n", 2.0, 2.0, "cmp", "mirror", "so"),
     ("xcg", "n", 1.0, 1.0, "gate_s", "mirror", "VSS"),
     ("xcs", "n", 0.5, 1.0, "gain", "cmp", "gate_s")],
    [("xpb1", "p", 3.0, 6.0, "mirror", "n2", "tail"),
     ("xpa1", "p", 3.0, 6.0, "cmp", "e1", "tail"),
     ("xpa2", "p", 3.0, 6.0, "cmp", "e1", "tail"),
     ("xpb2", "p", 3.0, 6.0, "mirror", "n2", "tail"),
     ("xtail", "p", 3.0, 2.0, "tail", "pbias", "VDDA"),
     ("xbp", "p", 1.0, 2.0, "pbias", "pbias", "VDDA"),
     ("xload", "p", 2.0, 2.0, "gain", "pbias", "VDDA"),
     ("xref", "p", 1.3, 2.0, "sense", "pbias", "VDDA")],
    [("xbm", "n", 1.0, 2.0, "pbias", "nbias", "VSS"),
     ("xtn2", "n", 0.5, 0.5, "trig_n", "gain", "VSS"),
     ("xtn1", "n", 0.5, 0.5, "trig", "gain", "trig_n"),
     ("xtn3", "n", 0.5, 0.5, "trig_n", "trig", "VDDA"),
     ("xhn", "n", 0.5, 0.5, "hold", "trig", "VSS")],
    [("xtp1", "p", 0.5, 0.5, "trig_p", "gain", "VDDA"),
     ("xtp2", "p", 0.5, 0.5, "trig", "gain", "trig_p"),
     ("xtp3", "p", 0.5, 0.5, "trig_p", "trig", "VSS"),
     ("xhp", "p", 0.5, 0.5, "hold", "trig", "VDDA"),
     ("xshort", "p", 0.5, 0.5, "tap", "hold", "VDDA"),
     ("xgp1", "p", 1.0, 0.5, "rel_p", "hold", "VDDA"),
     ("xgp2", "p", 1.0, 0.5, "rel", "sense", "rel_p")],
    [("xgn1", "n", 0.5, 0.5, "rel", "hold", "VSS"),
     ("xgn2", "n", 0.5, 0.5, "rel", "sense", "VSS"),
     ("xsense", "n", 1.0, 10.0, "sense", "VDDL", "VSS"),
     ("xpull", "n", 1.0, 0.5, "por_l", "rel", "VSS")],
]
KEEP = ("xkeep", "lv", 0.15, 20.0, "por_l", "VSS", "VDDL")
BIAS = ("xbias", "p", 0.3, 200.0, "nbias", "VSS", "VDDA")

# mim capacitors: name, side, top plate net, bottom plate net, row group they sit under
CAPS = [("xcpb", 5.6, "pbias", "VSS", 1), ("xcup", 2.53, "gain", "VDDA", 2), ("xcsense", 2.53, "sense", "VDDA", 4), ("xcpl", 4.42, "por_l", "VDDL", 5)]

# pnp array, unit first
PNPS = [("xq1", "e1")] + [(f"xq2{letter}", "e2") for letter in "abcdefgh"]

MODELS = {"sg13_hv_nmos": ("n", "VSS"), "sg13_hv_pmos": ("p", "VDDA"), "sg13_lv_pmos": ("lv", "VDDL")}


def drawn_devices():
    devices = {}
    for name, kind, w, l, drain, gate, source in [item for group in GROUPS for item in group] + [KEEP, BIAS]:
        devices[name] = ("mos", kind, w, l, drain, gate, source)
    for section in SECTIONS:
        for name, first, last, columns, length in section:
            devices[name] = ("rhigh", 0.5, round(columns * length, 3), frozenset((first, last)))
    for name, side, plate, supply, group in CAPS:
        devices[name] = ("cap", side, plate, supply)
    for name, emitter in PNPS:
        devices[name] = ("pnp", emitter)
    return devices


def check_netlist(path, devices):
    found = {}
    inside = False
    for line in read_text(path).splitlines():
        fields = line.split("$")[0].split()
        if fields[:2] == [".subckt", "por"]:
            inside = True
            continue
        if not inside or not fields or not fields[0].startswith("x"):
            inside = inside and fields[:1] != [".ends"]
            continue
        name = fields[0]
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        nodes = [field for field in fields[1:] if "=" not in field]
        model = nodes[-1]
        if model in MODELS:
            drain, gate, source, bulk = nodes[:4]
            kind, well = MODELS[model]
            if bulk != well or len(nodes) != 5:
                fail(f"{name} is a {model} with its bulk on {bulk}")
            found[name] = ("mos", kind, microns(sizes["w"]), microns(sizes["l"]), drain, gate, source)
        elif model == "rhigh" and len(nodes) == 4 and nodes[2] == "VSS":
            found[name] = ("rhigh", microns(sizes["w"]), microns(sizes["l"]), frozenset(nodes[:2]))
        elif model == "cap_cmim" and len(nodes) == 3:
            if sizes.get("w") != sizes.get("l"):
                fail(f"{name} is not square")
            found[name] = ("cap", microns(sizes["w"]), nodes[0], nodes[1])
        elif model == "pnpMPA" and nodes[:2] == ["VSS", "VSS"] and len(nodes) == 4:
            found[name] = ("pnp", nodes[2])
        else:
            fail(f"{name} in {path} is a {model} that the drawing does not know")
    for name in sorted(set(found) | set(devices)):
        if found.get(name) != devices.get(name):
            fail(f"{name} in {path} is {found.get(name)}, the drawing is for {devices.get(name)}")


class Por(Drawing):
    def __init__(self):
        super().__init__("por")
        self.risers = []
        self.points = {}
        self.reserved = []
        self.rails = {}
        self.stacks = []

    def m1(self, x1, y1, x2, y2):
        self.rect("Metal1", x1, y1, x2, y2)

    def via1(self, x, y):
        self.rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.via("Via1", x, y)
        self.rect("Metal2", x - 0.15, y - 0.24, x + 0.15, y + 0.24)

    def via2(self, x, y):
        self.rect("Metal2", x - 0.15, y - 0.24, x + 0.15, y + 0.24)
        self.landed("Via2", x, y, 0.15, 0.2)

    def riser(self, net, x, y):
        # metal3 from a pin down or up to the net's track, whose height is known only later
        self.risers.append([net, x, y, None])
        self.points.setdefault(net, []).append(x)

    # resistor bank

    def column(self, index, length):
        x = BANK_X + index * PITCH
        y = BANK_Y + (index % 2) * STAGGER
        self.place(self.device("rhigh", w="0.5u", l=f"{length:g}u", b="0"), x, y)
        return x, y

    def bank(self):
        index = 0
        for section in SECTIONS:
            count = sum(item[3] for item in section)
            order = []
            while len(order) < count:
                for name, first, last, columns, length in section:
                    if sum(1 for item in order if item == name) < columns:
                        order.append(name)
            lengths = {item[0]: item[4] for item in section}
            placed = {}
            for name in order:
                placed.setdefault(name, []).append((index,) + self.column(index, lengths[name]))
                index += 1
            for name, first, last, columns, length in section:
                self.serpentine(placed[name], length, first, last)
            # one implant and block area over the section, so the staggered columns leave no notches
            start = BANK_X + (index - count) * PITCH
            end = BANK_X + (index - 1) * PITCH
            longest = max(lengths.values()) + STAGGER
            box = db.DBox(start - 0.2, BANK_Y - 0.61, end + 0.7, BANK_Y + longest + 0.61)
            for layer in ((14, 0), (7, 0), (111, 0)):
                self.top.shapes(self.layout.layer(*layer)).insert(box)
        return BANK_X + index * PITCH

    def serpentine(self, columns, length, first, last):
        for step in range(len(columns) - 1):
            (i, x1, y1), (j, x2, y2) = columns[step], columns[step + 1]
            if j - i > 2:
                fail(f"columns {i} and {j} of one resistor are too far apart to join")
            if step % 2 == 0:
                low, high = min(y1, y2) - 0.41, max(y1, y2) + 0.02
            else:
                low, high = min(y1, y2) + length - 0.02, max(y1, y2) + length + 0.41
            self.m1(x1 + 0.02, low, x2 + 0.48, high)
        for (i, x, y), net in ((columns[0], first), (columns[-1], last)):
            top = y + length + 0.195
            self.pin(net, x + 0.25, top)
            self.reserved.append(x + 0.25)

    # mos row

    def mos(self, device, x, y):
        name, kind, w, l, drain, gate, source = device
        if kind == "lv":
            cell = self.device("pmos", w=f"{w:g}u", l=f"{l:g}u", ng="1")
            pitch, poly, active = l + 0.44, 0.37, 0.3
        else:
            cell = self.device("pmosHV" if kind == "p" else "nmosHV", w=f"{w:g}u", l=f"{l:g}u", ng="1")
            pitch, poly, active = l + 0.38, 0.34, w
        self.place(cell, x, y)
        centre = x + poly + l / 2
        head = min(l, 0.6)
        self.rect("GatPoly", centre - head / 2, y - 0.1, centre + head / 2, y - 0.76)
        self.rect("Cont", centre - 0.08, y - 0.66, centre + 0.08, y - 0.5)
        self.m1(centre - 0.13, y - 0.71, centre + 0.13, y - 0.45)
        self.m1(centre - 0.105, y - 1.05, centre + 0.105, y - 0.45)
        self.pin(gate, centre, y - 0.9)
        for strip, net, side in ((x + 0.15, source, -1), (x + 0.15 + pitch, drain, 1)):
            self.m1(strip - 0.08, y, strip + 0.08, y + active)
            if net in self.rails:
                self.m1(strip - 0.08, y + active, strip + 0.08, self.rails[net])
                continue
            self.m1(strip - 0.08, y - 1.5, strip + 0.08, y)
            reach = strip + side * 0.3
            self.m1(min(strip, reach) - 0.08, y - 1.645, max(strip, reach) + 0.105, y - 1.355)
            self.pin(net, reach, y - 1.5)
        return x + pitch + 0.3

    def pin(self, net, x, y):
        self.via1(x, y)
        self.via2(x, y)
        self.riser(net, x, y)

    def clear(self, x, extra):
        # move a device right until none of its risers lands near a bank terminal
        for _ in range(400):
            xs = [x + offset for offset in extra]
            if all(abs(a - b) >= M3_SPACE for a in xs for b in self.reserved):
                return x
            x += 0.05
        fail("no room for a row device between the bank terminals")

    def row(self, devices, x, y):
        for device in devices:
            kind, l = device[1], device[3]
            pitch = l + (0.44 if kind == "lv" else 0.38)
            offsets = [0.34 + l / 2 if kind != "lv" else 0.37 + l / 2]
            offsets += [0.15 - 0.3, 0.15 + pitch + 0.3]
            x = self.clear(x, offsets)
            x = self.mos(device, x, y) + GAP
        return x - GAP

    # tracks

    def tracks(self):
        # a band over the bank below its terminals, and a second one between the terminals and the row
        lower = int(round((TRACK_HIGH - TRACK_LOW) / TRACK)) + 1
        levels = [TRACK_LOW + index * TRACK for index in range(lower)]
        levels += [UPPER_LOW + index * TRACK for index in range(UPPER_COUNT)]
        count = len(levels)
        taken = [[] for _ in range(count)]
        spans = {net: (min(xs) - 0.5, max(xs) + 0.5) for net, xs in self.points.items()}

        def free(level, low, high):
            return 0 <= level < count and all(high < start or end < low for start, end in taken[level])

        # gain and pbias lie on either side of vdda, with an empty track beyond gain and a vdda
        # shield beyond pbias, because wiring to any other net delays the release on a fast ramp.
        # cmp and mirror take the high tracks between empty ones for the same reason, and the
        # track above nbias stays empty because nbias coupled into mirror upsets the comparator
        assigned = {"e2": 0, "gain": FIRST_FREE + 1, "VDDA": FIRST_FREE + 2, "pbias": FIRST_FREE + 3}
        taken[0].append(spans["e2"])
        for level, net in ((FIRST_FREE, "gain"), (FIRST_FREE + 1, "gain"), (FIRST_FREE + 2, "VDDA"),
                           (FIRST_FREE + 3, "pbias"), (FIRST_FREE + 4, "pbias")):
            taken[level].append(spans[net])
        taken[2].append(spans["nbias"])
        for net, middle in (("cmp", CMP_LEVEL), ("mirror", MIRROR_LEVEL)):
            for level in (middle - 1, middle, middle + 1):
                taken[level].append(spans[net])
            assigned[net] = middle
        shield = (levels[FIRST_FREE + 4], levels[FIRST_FREE + 2]) + spans["pbias"]
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
            if net in assigned:
                continue
            level = next((level for level in range(FIRST_FREE if net == "e1" else 1, count)
                          if free(level, low, high)), None)
            if level is None:
                fail(f"{net} finds no free track over the bank")
            assigned[net] = level
            taken[level].append((low, high))
        heights = {net: levels[index] for net, index in assigned.items()}
        for net, xs in self.points.items():
            self.rect("Metal2", min(xs) - 0.15, heights[net] - 0.15, max(xs) + 0.15, heights[net] + 0.15)
        for riser in self.risers:
            net, x, y1, _ = riser
            riser[3] = heights[net]
            self.rect("Metal3", x - 0.15, min(y1, riser[3]) - 0.15, x + 0.15, max(y1, riser[3]) + 0.15)
            self.via2(x, riser[3])
        self.shield(*shield)
        return heights

    def shield(self, low, high, start, end):
        # a vdda line on the far side of pbias, joined to the vdda track at both ends
        self.rect("Metal2", start, low - 0.15, end, low + 0.15)
        taken = [riser[1] for riser in self.risers] + [stack[1] for stack in self.stacks]
        for x in (start + 0.3, end - 0.3):
            while any(abs(x - other) < M3_SPACE for other in taken):
                x += 0.05 if x < (start + end) / 2 else -0.05
            self.via2(x, low)
            self.via2(x, high)
            self.rect("Metal3", x - 0.15, min(low, high) - 0.15, x + 0.15, max(low, high) + 0.15)
            self.risers.append(["VDDA", x, low, high])
            taken.append(x)

    def check_risers(self):
        problems = []
        for i, (net1, x1, a1, b1) in enumerate(self.risers):
            for net2, x2, a2, b2 in self.risers[i + 1:]:
                if abs(x1 - x2) >= 0.5 or (net1 == net2 and abs(x1 - x2) < 0.01):
                    continue
                if min(a1, b1) - 0.45 < max(a2, b2) and min(a2, b2) - 0.45 < max(a1, b1):
                    problems.append(f"{net1} at {x1:.2f} against {net2} at {x2:.2f}")
        return problems


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else OUTPUT
    check_netlist(NETLIST, drawn_devices())
    load_kit()
    d = Por()

    bank_end = d.bank()
    width = bank_end + 1.2
    top = ROW_Y + 5.6

    # pnp array, unit in the middle
    centre_y = 13.9
    units = []
    for row in range(3):
        for column in range(3):
            x = 3.95 + column * 5.9
            y = centre_y + (row - 1) * 6.42
            d.place(d.device("pnpMPA", w="1u", l="2u"), x, y)
            units.append((x, y))
            # base to collector, collectors to each other and to the ring
            d.m1(x + 1.0, y - 0.2, x + 2.5, y + 0.2)
            if column < 2:
                d.m1(x + 2.4, y - 3.01, x + 3.5, y + 3.01)
            if row < 2:
                d.m1(x - 2.75, y + 2.66, x + 2.75, y + 3.76)
            if column == 0:
                d.m1(RING, y - 0.5, x - 2.4, y + 0.5)
    for x, y in units:
        d.via1(x, y)
    middle = units[4]
    left, right = units[0][0], units[2][0]
    low = centre_y - 6.42
    d.rect("Metal2", left - 0.15, low - 0.15, right + 0.15, low + 0.15)
    d.rect("Metal2", left - 0.15, centre_y + 6.27, right + 0.15, centre_y + 6.57)
    d.rect("Metal2", left - 0.15, low - 0.15, left + 0.15, centre_y + 6.57)
    d.rect("Metal2", right - 0.15, centre_y - 0.15, right + 0.15, centre_y + 6.57)
    exit_y = centre_y - 2.5
    d.rect("Metal2", middle[0] - 0.15, exit_y - 0.15, middle[0] + 0.15, centre_y + 0.15)
    jogs = {"e2": BANK_X - 1.2, "e1": BANK_X - 0.45}
    for net, x in jogs.items():
        d.points.setdefault(net, []).append(x)

    # row: function groups, then the vddl keeper in its own well
    x = BANK_X + 1.0
    starts = []
    for group in GROUPS:
        starts.append(x)
        if group[0][1] == "n":
            d.rails = {"VSS": top - RING}
            x = d.row(group, x, ROW_Y) + 1.6
            continue
        x += 1.4
        d.rails = {"VDDA": ROW_Y + 3.6}
        end = d.row(group, x, ROW_Y)
        d.rect("NWell", x - 1.72, ROW_Y - 0.62, end + 0.62, ROW_Y + 4.5)
        d.tie("ntap", x - 1.1, ROW_Y + 3.45, end - 0.05, ROW_Y + 3.85, inset=0.1)
        d.pin("VDDA", x - 0.9, ROW_Y + 3.65)
        x = end + 0.62 + 0.92
    hv_end = x - 1.6
    d.rect("ThickGateOx", BANK_X + 0.38, ROW_Y - 1.0, hv_end + 0.62, ROW_Y + 4.5)
    keep = hv_end + 2.0
    d.rails = {"VDDL": ROW_Y + 1.2}
    keep_end = d.row([KEEP], keep, ROW_Y)
    d.rect("NWell", keep - 0.31, ROW_Y - 0.31, keep_end + 0.31, ROW_Y + 1.8)
    d.tie("ntap", keep, ROW_Y + 1.0, keep_end, ROW_Y + 1.4, inset=0.1)
    d.pin("VDDL", keep + 0.5, ROW_Y + 1.2)

    # bias source along the bottom, gate to the ring
    _, _, w, l, drain_net, gate_net, source_net = BIAS
    if gate_net != "VSS":
        fail("the bias gate is drawn to the ring, so it must be on VSS")
    bias = d.device("pmosHV", w=f"{w:g}u", l=f"{l:g}u", ng="1")
    d.place(bias, 1.5, 2.0)
    head = 1.5 + l / 2 - 1.2
    d.rect("GatPoly", head - 0.3, 1.9, head + 0.3, 1.24)
    d.rect("Cont", head - 0.08, 1.32, head + 0.08, 1.48)
    d.m1(head - 0.13, RING, head + 0.13, 1.53)
    d.tie("ntap", 1.5, 2.85, width - 1.6, 3.25, inset=0.1)
    d.m1(1.57, 2.0, 1.73, 2.85)
    d.rect("NWell", 0.88, 1.38, width - 0.9, 3.9)
    d.rect("ThickGateOx", 0.88, 0.9, width - 0.9, 3.9)
    drain = 1.5 + 0.15 + l + 0.38
    d.m1(drain - 0.08, 2.0, drain + 0.08, 2.3)
    d.m1(drain - 2.0, 2.05, drain + 0.08, 2.25)
    d.pin(drain_net, drain - 1.9, 2.15)
    d.pin(source_net, width - 3.0, 3.05)

    # vss track to the ring on the right
    d.points["VSS"].append(width - RING / 2)

    # mim capacitors over the bank below their loads, bottom plate on the quiet supply
    starts.append(keep)
    x = 0.0
    for name, side, plate, supply, group in CAPS:
        x = max(x, starts[group])
        taken = [riser[1] for riser in d.risers]
        while any(abs(x + offset - other) < M3_SPACE for offset in (-0.8, side + 1.4) for other in taken):
            x += 0.05
        y = BANK_Y + 3.0
        d.place(d.device("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y)
        d.rect("TopMetal1", x + side / 2, y + side / 2 - 0.82, x + side + 2.22, y + side / 2 + 0.82)
        d.rect("Metal5", x + side + 1.0, y + side / 2 - 0.4, x + side + 1.8, y + side / 2 + 0.4)
        d.rect("TopVia1", x + side + 1.19, y + side / 2 - 0.21, x + side + 1.61, y + side / 2 + 0.21)
        d.rect("Metal5", x - 1.2, y + side / 2 - 0.4, x, y + side / 2 + 0.4)
        for net, px, py in ((plate, x + side + 1.4, y + side / 2), (supply, x - 0.8, y + side / 2)):
            d.landed("Via4", px, py, 0.2, 0.2)
            d.rect("Metal4", px - 0.2, py - 0.2, px + 0.2, py + 0.2)
            d.points.setdefault(net, []).append(px)
            d.stacks.append((net, px, py))
        x += side + 4.0

    heights = d.tracks()
    for net, px, py in d.stacks:
        d.rect("Metal4", px - 0.2, min(py, heights[net]) - 0.2, px + 0.2, max(py, heights[net]) + 0.2)
        d.landed("Via3", px, heights[net], 0.2, 0.2)
        d.via2(px, heights[net])
        d.risers.append([net, px, heights[net], heights[net]])

    # pnp emitters onto their tracks
    for net, x, y, start in (("e1", jogs["e1"], exit_y, middle[0]), ("e2", jogs["e2"], low, right)):
        d.rect("Metal2", x - 0.15, min(y, heights[net]) - 0.15, x + 0.15, max(y, heights[net]) + 0.15)
        d.rect("Metal2", start - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if heights["e2"] >= low - 0.6 or heights["e1"] <= heights["e2"]:
        fail("the emitter tracks cross each other")
    d.via1(width - RING / 2, heights["VSS"])

    # supplies and ports
    d.ring(0.0, 0.0, width, top, RING)
    d.port("VSS", "Metal1", 0.0, 8.0, RING, 9.0)
    d.port("VDDA", "Metal1", starts[1] + 0.9, ROW_Y + 3.45, starts[1] + 1.9, ROW_Y + 3.85)
    d.port("VDDL", "Metal1", keep + 1.0, ROW_Y + 1.0, keep + 2.0, ROW_Y + 1.4)
    por = heights["por_l"]
    end = max(d.points["por_l"])
    d.port("por_l", "Metal2", end - 0.5, por - 0.15, end + 0.15, por + 0.15)

    problems = d.check_risers()
    if problems:
        fail("metal3 risers too close: " + "; ".join(problems))
    d.write(output)


if __name__ == "__main__":
    main()
