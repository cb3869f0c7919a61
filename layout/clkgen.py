import os
import sys

from common import Drawing, fail, load_kit, microns, read_text

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "cells", "clkgen.spice")
OUTPUT = os.path.join(ROOT, "build", "gds", "clkgen.gds")

# device, model, w, l, fingers, drain, gate, source (nmos bulk on VSS, pmos bulk on VDDA)
DEVICES = """
xn0   n 0.3  0.45 1  clkn      clk       VSS
xp0   p 0.6  0.4  1  clkn      clk       VDDA
xn1   n 0.5  0.45 1  clkp      clkn      VSS
xp1   p 1    0.4  1  clkp      clkn      VDDA
xn2   n 0.5  0.45 1  ck        clkn      VSS
xp2   p 1    0.4  1  ck        clkn      VDDA
xn3   n 0.5  0.45 1  ckb       clkp      VSS
xp3   p 1    0.4  1  ckb       clkp      VDDA
xn4   n 0.5  0.45 1  strobep   clkp      VSS
xp4   p 1    0.4  1  strobep   clkp      VDDA
xn5   n 1    0.45 1  strobe    strobep   VSS
xp5   p 2    0.4  1  strobe    strobep   VDDA
xn6   n 0.3  0.45 1  delay     clkp      starvn
xn7   n 0.3  20   1  starvn    VDDA      VSS
xp6   p 0.3  0.4  1  delay     clkp      starvp
xp7   p 0.3  5    1  starvp    VSS       VDDA
xn8   n 0.3  4    1  ckd       delay     VSS
xp8   p 0.3  2    1  ckd       delay     VDDA
xn9   n 0.3  0.45 1  ckdn      ckd       VSS
xp9   p 0.6  0.4  1  ckdn      ckd       VDDA
xn10  n 0.5  0.45 1  p2i       ckd       VSS
xn11  n 0.5  0.45 1  p2i       feed1     VSS
xp10  p 1    0.4  1  p2s       ckd       VDDA
xp11  p 1    0.4  1  p2i       feed1     p2s
xn12  n 0.5  0.45 1  p1i       ckdn      VSS
xn13  n 0.5  0.45 1  p1i       feed2     VSS
xp12  p 1    0.4  1  p1s       ckdn      VDDA
xp13  p 1    0.4  1  p1i       feed2     p1s
xn14  n 0.5  0.45 1  p1n       p1i       VSS
xp14  p 1    0.4  1  p1n       p1i       VDDA
xn15  n 1.5  0.45 1  p1        p1n       VSS
xp15  p 3    0.4  1  p1        p1n       VDDA
xn16  n 0.5  0.45 1  p2n       p2i       VSS
xp16  p 1    0.4  1  p2n       p2i       VDDA
xn17  n 1.5  0.45 1  p2        p2n       VSS
xp17  p 3    0.4  1  p2        p2n       VDDA
xn18  n 0.5  0.45 1  hold1     p1        VSS
xp18  p 0.3  10   1  hold1     p1        VDDA
xn19  n 0.3  2    1  feed1     hold1     VSS
xp19  p 0.3  2    1  feed1     hold1     VDDA
xn20  n 0.5  0.45 1  hold2     p2        VSS
xp20  p 0.3  10   1  hold2     p2        VDDA
xn21  n 0.3  2    1  feed2     hold2     VSS
xp21  p 0.3  2    1  feed2     hold2     VDDA
xn22  n 0.5  0.45 1  p1e       p1n       VSS
xn23  n 0.5  0.45 1  p1e       clkn      VSS
xp22  p 2    0.4  1  nore      p1n       VDDA
xp23  p 2    0.4  1  p1e       clkn      nore
xn24  n 0.3  0.45 1  p1eb      p1e       VSS
xp24  p 0.6  0.4  1  p1eb      p1e       VDDA
xn25  n 0.3  0.45 1  master    p1n       hyst
xp25  p 0.3  0.4  1  master    p1i       hyst
xn26  n 0.3  0.45 1  mastern   master    VSS
xp26  p 0.6  0.4  1  mastern   master    VDDA
xn27  n 0.3  1    1  masterk   mastern   VSS
xp27  p 0.3  1    1  masterk   mastern   VDDA
xn28  n 0.3  0.45 1  master    p1i       masterk
xp28  p 0.3  0.4  1  master    p1n       masterk
xn29  n 0.3  0.45 1  honb      p1i       mastern
xp29  p 0.3  0.4  1  honb      p1n       mastern
xn30  n 0.3  0.45 1  hon       honb      VSS
xp30  p 0.6  0.4  1  hon       honb      VDDA
xn31  n 0.3  1    1  honk      hon       VSS
xp31  p 0.3  1    1  honk      hon       VDDA
xn32  n 0.3  0.45 1  honb      p1n       honk
xp32  p 0.3  0.4  1  honb      p1i       honk
xn33  n 0.6  0.45 1  hs        p1n       nandhs
xn34  n 0.6  0.45 1  nandhs    honb      VSS
xp33  p 0.6  0.4  1  hs        p1n       VDDA
xp34  p 0.6  0.4  1  hs        honb      VDDA
xn35  n 0.3  0.45 1  hc        p2n       VSS
xn36  n 0.3  0.45 1  hc        hon       VSS
xp35  p 1.2  0.4  1  nors      p2n       VDDA
xp36  p 1.2  0.4  1  hc        hon       nors
xn37  n 0.3  0.45 1  amaster   p1n       thr0
xp37  p 0.3  0.4  1  amaster   p1i       thr0
xn38  n 0.3  0.45 1  amastern  amaster   VSS
xp38  p 0.6  0.4  1  amastern  amaster   VDDA
xn39  n 0.3  1    1  amasterk  amastern  VSS
xp39  p 0.3  1    1  amasterk  amastern  VDDA
xn40  n 0.3  0.45 1  amaster   p1i       amasterk
xp40  p 0.3  0.4  1  amaster   p1n       amasterk
xn41  n 0.3  0.45 1  aparkb    p1i       amastern
xp41  p 0.3  0.4  1  aparkb    p1n       amastern
xn42  n 0.3  0.45 1  apark     aparkb    VSS
xp42  p 0.6  0.4  1  apark     aparkb    VDDA
xn43  n 0.3  1    1  aparkk    apark     VSS
xp43  p 0.3  1    1  aparkk    apark     VDDA
xn44  n 0.3  0.45 1  aparkb    p1n       aparkk
xp44  p 0.3  0.4  1  aparkb    p1i       aparkk
xn45  n 0.6  0.45 1  aref      p1n       nandaref
xn46  n 0.6  0.45 1  nandaref  aparkb    VSS
xp45  p 0.6  0.4  1  aref      p1n       VDDA
xp46  p 0.6  0.4  1  aref      aparkb    VDDA
xn47  n 0.3  0.45 1  avss      p2n       VSS
xn48  n 0.3  0.45 1  avss      apark     VSS
xp47  p 1.2  0.4  1  noravss   p2n       VDDA
xp48  p 1.2  0.4  1  avss      apark     noravss
xn49  n 0.3  0.45 1  bmaster   p1n       thr1
xp49  p 0.3  0.4  1  bmaster   p1i       thr1
xn50  n 0.3  0.45 1  bmastern  bmaster   VSS
xp50  p 0.6  0.4  1  bmastern  bmaster   VDDA
xn51  n 0.3  1    1  bmasterk  bmastern  VSS
xp51  p 0.3  1    1  bmasterk  bmastern  VDDA
xn52  n 0.3  0.45 1  bmaster   p1i       bmasterk
xp52  p 0.3  0.4  1  bmaster   p1n       bmasterk
xn53  n 0.3  0.45 1  bparkb    p1i       bmastern
xp53  p 0.3  0.4  1  bparkb    p1n       bmastern
xn54  n 0.3  0.45 1  bpark     bparkb    VSS
xp54  p 0.6  0.4  1  bpark     bparkb    VDDA
xn55  n 0.3  1    1  bparkk    bpark     VSS
xp55  p 0.3  1    1  bparkk    bpark     VDDA
xn56  n 0.3  0.45 1  bparkb    p1n       bparkk
xp56  p 0.3  0.4  1  bparkb    p1i       bparkk
xn57  n 0.6  0.45 1  bref      p1n       nandbref
xn58  n 0.6  0.45 1  nandbref  bparkb    VSS
xp57  p 0.6  0.4  1  bref      p1n       VDDA
xp58  p 0.6  0.4  1  bref      bparkb    VDDA
xn59  n 0.3  0.45 1  bvss      p2n       VSS
xn60  n 0.3  0.45 1  bvss      bpark     VSS
xp59  p 1.2  0.4  1  norbvss   p2n       VDDA
xp60  p 1.2  0.4  1  bvss      bpark     norbvss
"""
# net, size and the side of the exit that the plate lies on
CAPACITORS = {"xc0": ("delay", 9.5, 1), "xc1": ("hold1", 5.5, -1), "xc2": ("hold2", 5.5, 1)}

# stripes from the bottom up, each an nmos row and a pmos row about a metal2 channel. a name
# with ~ has its source on the left, one with ^ has its gate contact on the rail side, and a
# number moves the row on to that x. the transmission gates take their clocks on the rail side
# because aligned pairs with swapped clocks close loops in the channel, and the starved and gap
# inverters do so to keep their clock stubs away from delay, hold1 and hold2
STRIPES = [
    {"n": ["xn0", "xn1", "xn2", "xn3", "xn4", "xn5", "xn9", "xn8", "^xn6", "xn7"],
     "p": ["xp0", "xp1", "xp2", "xp3", "xp4", "xp5", "xp9", "xp8", "^xp6", "xp7"]},
    {"n": [11.2, "^xn18", "xn19", "xn10", "~xn11", "xn12", "~xn13", "^xn20", "xn21"],
     "p": ["^~xp18", "xp19", "xp10", "xp11", "xp12", "xp13", "xp21", "^xp20"]},
    {"n": ["xn22", "~xn23", "xn24", "xn14", "xn16",
           "^xn25", "xn26", "xn27", "^xn28", "^xn29", "xn30", "xn31", "^xn32",
           "^xn37", "xn38", "xn39", "^xn40", "^xn41", "xn42", "xn43", "^xn44"],
     "p": ["xp22", "xp23", "xp24", "xp14", "xp16",
           "^xp25", "xp26", "xp27", "^xp28", "^xp29", "xp30", "xp31", "^xp32",
           "^xp37", "xp38", "xp39", "^xp40", "^xp41", "xp42", "xp43", "^xp44"]},
    {"n": ["~xn15", "~xn17", "^xn49", "xn50", "xn51", "^xn52", "^xn53", "xn54", "xn55", "^xn56",
           "xn45", "xn46", "xn47", "xn48", "xn57", "xn58", "xn59", "xn60", "xn35", "xn36", "xn33", "xn34"],
     "p": ["~xp15", "~xp17", "^xp49", "xp50", "xp51", "^xp52", "^xp53", "xp54", "xp55", "^xp56",
           "xp45", "xp46", "~xp47", "xp48", "xp57", "xp58", "~xp59", "xp60", "~xp35", "xp36", "xp33", "xp34"]},
]

# ports on the top edge at the spacing of the sampler's gate ports, taken from the aref drop:
# p1 and p2 reach the left ends of its gate lines, the group gates its drops, hc and hs the right ends
TOP_PORTS = {"p1": -22.55, "p2": -21.6, "aref": 0.0, "avss": 3.0, "bref": 6.0, "bvss": 9.0, "hc": 13.15, "hs": 13.95}
BOTTOM_PORTS = ["clk", "hyst", "thr0", "thr1", "strobe", "ck", "ckb"]
LEFT_PAIR = ("p1e", "p1eb")
SUPPLIES = ("VDDA", "VSS")
CHANNELS = ("below", "middle", "above")

RING = 0.5
LEFT = 3.0
GAP = 0.6
RAIL = 0.5
TRACK = 0.6
HEAD = 0.76
CLEAR = 0.45
WELL = 0.62
STRAP = (1.7, 2.9)
RISER_PITCH = 0.8
RISER_MARGIN = 1.6
NEAR = 0.37


def read_table():
    devices = {}
    for line in DEVICES.strip().splitlines():
        name, model, w, l, fingers, drain, gate, source = line.split()
        if fingers != "1":
            fail(f"{name} has {fingers} fingers, and every device is drawn with one")
        devices[name] = (model, float(w), float(l), int(fingers), drain, gate, source)
    return devices


def check_netlist(path, devices):
    text = read_text(path)
    found = {}
    capacitors = {}
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].startswith("x"):
            continue
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        nodes = [field for field in fields[1:] if "=" not in field]
        if nodes[-1] == "cap_cmim":
            if sizes.get("w") != sizes.get("l"):
                fail(f"{fields[0]} is not square")
            capacitors[fields[0]] = (nodes[0], microns(sizes["w"]), nodes[1])
            continue
        drain, gate, source, bulk, model = nodes
        kinds = {"sg13_hv_nmos": ("n", "VSS"), "sg13_hv_pmos": ("p", "VDDA")}
        if model not in kinds or bulk != kinds[model][1]:
            fail(f"{fields[0]} is a {model} with its bulk on {bulk}")
        found[fields[0]] = (kinds[model][0], microns(sizes["w"]), microns(sizes["l"]), int(sizes.get("ng", "1")),
                            drain, gate, source)
    for name in sorted(set(found) | set(devices)):
        if found.get(name) != devices.get(name):
            fail(f"{name} in {path} is {found.get(name)}, the drawing is for {devices.get(name)}")
    expected = {name: (net, size, "VSS") for name, (net, size, side) in CAPACITORS.items()}
    if capacitors != expected:
        fail(f"capacitors in {path} are {capacitors}, the drawing is for {expected}")


def width(device):
    return device[2] + 0.68


def snap(value):
    return round(value / 0.05) * 0.05


class Clkgen(Drawing):
    def __init__(self, devices):
        super().__init__("clkgen")
        self.table = devices
        self.placed = {}
        self.contact_y = {}

    # placement

    def place_rows(self):
        right = 0.0
        for stripe, rows in enumerate(STRIPES):
            for side in ("n", "p"):
                cursor = LEFT
                for item in rows[side]:
                    if isinstance(item, float):
                        if item < cursor - LEFT - 1e-6:
                            fail(f"stripe {stripe} {side} row is already past {item}")
                        cursor = LEFT + item
                        continue
                    name = item.lstrip("~^")
                    model, w, l, fingers, drain, gate, source = self.table[name]
                    if model != side or name in self.placed:
                        fail(f"{name} is misplaced in stripe {stripe}")
                    # a pmos goes over its nmos partner, gate over gate, unless the row has moved on
                    partner = self.placed.get("xn" + name[2:])
                    if side == "p" and partner and partner[0] == stripe and abs(partner[1] - cursor) < 1.0:
                        cursor = max(cursor, partner[1] + 0.025)
                    strips = [source, drain] if "~" in item else [drain, source]
                    self.placed[name] = (stripe, cursor, strips, "^" in item)
                    cursor += width(self.table[name]) + GAP
                right = max(right, cursor - GAP)
        missing = sorted(set(self.table) - set(self.placed))
        if missing:
            fail("devices not placed: " + " ".join(missing))
        self.width = right + LEFT

    def in_stripe(self, stripe):
        return [(name, x, strips, outer) for name, (where, x, strips, outer) in self.placed.items() if where == stripe]

    def pins(self, stripe):
        # pins as (net, x, side, channel, kind); supply strips go to the rails instead
        found = []
        for name, x, strips, outer in self.in_stripe(stripe):
            model, w, l, fingers, drain, gate, source = self.table[name]
            rail = "VSS" if model == "n" else "VDDA"
            for index, net in enumerate(strips):
                if net != rail:
                    found.append((net, x + 0.15 + index * (l + 0.38), model, "middle", "strip"))
            channel = ("below" if model == "n" else "above") if outer else "middle"
            found.append((gate, x + 0.34 + l / 2, model, channel, "gate"))
        return found

    # risers

    def plan_risers(self):
        count = len(STRIPES)
        self.channel = [self.pins(stripe) for stripe in range(count)]
        places = {}
        xs_of = {}
        for stripe, found in enumerate(self.channel):
            for net, x, side, channel, kind in found:
                if net in SUPPLIES:
                    continue
                places.setdefault(net, set()).add((stripe, channel))
                xs_of.setdefault(net, []).append(x)

        # the top ports as one comb, as near their drivers as the straps allow
        drivers = {net: [x for n, x, side, channel, kind in self.channel[count - 1] if n == net and kind == "strip"]
                   for net in TOP_PORTS}
        shift = sum(sum(xs) / len(xs) - TOP_PORTS[net] for net, xs in drivers.items()) / len(TOP_PORTS)
        lowest, highest = STRAP[1] + RISER_MARGIN, self.width - STRAP[1] - RISER_MARGIN
        shift = min(max(shift, lowest - min(TOP_PORTS.values())), highest - max(TOP_PORTS.values()))
        fixed = {net: snap(shift) + offset for net, offset in TOP_PORTS.items()}

        requests = []
        for net, where in places.items():
            stripes = [stripe for stripe, channel in where]
            low, high = min(stripes), max(stripes)
            if net in TOP_PORTS:
                high = count
            if net in BOTTOM_PORTS:
                low = -1
            if len(where) == 1 and low == high:
                continue
            requests.append((net, net, low, high, fixed.get(net), sum(xs_of[net]) / len(xs_of[net]), None))

        # supply gates, each taken to the rail of its own stripe
        for stripe, found in enumerate(self.channel):
            for net, x, side, channel, kind in found:
                if net in SUPPLIES:
                    requests.append((f"{net}:{stripe}", net, stripe, stripe, None, x, None))

        # capacitor top plates leave on a via stack beside their net's pins, the bottom plates drop to vss
        self.caps = {}
        for name, (net, size, toward) in CAPACITORS.items():
            stripe = min(stripe for stripe, channel in places[net])
            xs = [x for n, x, side, channel, kind in self.channel[stripe] if n == net]
            exit_x = snap(sum(xs) / len(xs))
            origin = exit_x + 1.25 if toward > 0 else exit_x - 1.25 - size
            self.caps[name] = (net, size, stripe, exit_x, origin)
            requests.append((f"{name}:exit", net, stripe, stripe, exit_x, exit_x, None))
            requests.append((f"{name}:vss", "VSS", stripe, stripe, None, origin + size / 2,
                             (origin + 0.3, origin + size - 0.3)))

        self.risers = {}
        requests.sort(key=lambda item: (item[4] is None, -(item[3] - item[2])))
        for key, net, low, high, pinned, preferred, limits in requests:
            window = limits or (lowest, highest)
            candidates = [pinned] if pinned is not None else [
                snap(preferred + sign * step * RISER_PITCH / 2)
                for step in range(120) for sign in ((1, -1) if step else (1,))]
            for x in candidates:
                if pinned is None and not window[0] <= x <= window[1]:
                    continue
                clash = [other for other, (other_net, other_x, other_low, other_high) in self.risers.items()
                         if abs(other_x - x) < RISER_PITCH - 0.01 and other_low <= high and low <= other_high]
                if not clash:
                    self.risers[key] = (net, x, low, high)
                    break
            else:
                fail(f"no room for the riser of {key}")

    # channel tracks

    def assign_tracks(self, stripe, channel):
        found = [pin for pin in self.channel[stripe] if pin[3] == channel]
        xs = {}
        for net, x, side, where, kind in found:
            xs.setdefault(net, []).append(x)
        for key, (net, x, low, high) in self.risers.items():
            if net in xs and low <= stripe <= high and not key.endswith(":vss"):
                xs[net].append(x)
        if channel == "middle":
            for net in LEFT_PAIR:
                if net in xs:
                    xs[net].append(0.0)

        # a pmos stub that comes down beside an nmos stub of another net must end on a higher track
        above = {net: set() for net in xs}
        for upper, x1, side1, where1, kind1 in found:
            if side1 != "p":
                continue
            for lower, x2, side2, where2, kind2 in found:
                if side2 == "n" and upper != lower and abs(x1 - x2) < NEAR:
                    above[lower].add(upper)

        units = []
        done = set()
        if all(net in xs for net in LEFT_PAIR):
            first, second = LEFT_PAIR
            pair = [second, first] if second in above[first] else [first, second]
            units.append(pair)
            done.update(pair)
        units += [[net] for net in xs if net not in done]

        def span(unit):
            every = [x for net in unit for x in xs[net]]
            return min(every) - 0.15, max(every) + 0.15

        track = {}
        used = []
        remaining = list(units)
        level = 0
        while remaining:
            placed_any = False
            for unit in sorted(remaining, key=lambda item: span(item)[0]):
                ready = all(track.get(pred, level + offset) < level + offset
                            for offset, net in enumerate(unit) for pred in above[net] if pred not in unit)
                if not ready:
                    continue
                left, right = span(unit)
                while len(used) < level + len(unit):
                    used.append([])
                if any(left < b + 0.3 and a < right + 0.3 for offset in range(len(unit))
                       for a, b in used[level + offset]):
                    continue
                for offset, net in enumerate(unit):
                    track[net] = level + offset
                    used[level + offset].append((left, right))
                remaining.remove(unit)
                placed_any = True
            if not placed_any and (len(used) <= level or not used[level]):
                fail(f"stripe {stripe}: the channel constraints form a loop among "
                     + " ".join(sorted(net for unit in remaining for net in unit)))
            level += 1
        count = max(track.values()) + 1 if track else 0
        return {net: count - 1 - level for net, level in track.items()}, xs, count

    # geometry

    def draw_devices(self, stripe, frame):
        for name, x, strips, outer in self.in_stripe(stripe):
            model, w, l, fingers, drain, gate, source = self.table[name]
            pcell = "nmosHV" if model == "n" else "pmosHV"
            cell = self.device(pcell, w=f"{w:g}u", l=f"{l:g}u", ng="1")
            near = frame["n_near"] if model == "n" else frame["p_near"]
            towards = 1 if model == "n" else -1
            far = near - towards * w
            self.place(cell, x, min(near, far))
            rail = "VSS" if model == "n" else "VDDA"
            rail_y = frame["vss"] + RAIL / 2 if model == "n" else frame["vdd"] + RAIL / 2
            for index, net in enumerate(strips):
                if net == rail:
                    self.m1(x + 0.15 + index * (l + 0.38), far, rail_y, net)

            edge, heads = (far, -towards) if outer else (near, towards)
            head = min(l, 0.6)
            centre = x + 0.34 + l / 2
            self.rect("GatPoly", centre - head / 2, edge + heads * 0.18, centre + head / 2, edge + heads * HEAD)
            middle = edge + heads * 0.58
            self.rect("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
            self.rect("Metal1", centre - 0.08, middle - 0.13, centre + 0.08, middle + 0.13)
            self.contact_y[(stripe, name)] = middle

    def draw_tracks(self, stripe, channel, frame, tracks, xs, ys):
        for net, level in tracks.items():
            y = ys[level]
            vias = []
            for pin_net, x, side, where, kind in self.channel[stripe]:
                if pin_net != net or where != channel:
                    continue
                self.m1(x, self.pin_start(stripe, x, side, kind, frame), y, net)
                self.land(x, y, vias)
            self.m2(y, min(xs[net]), max(xs[net]))

    def pin_start(self, stripe, x, side, kind, frame):
        if kind == "gate":
            for name, left, strips, outer in self.in_stripe(stripe):
                model, w, l = self.table[name][:3]
                if model == side and abs(left + 0.34 + l / 2 - x) < 1e-6:
                    return self.contact_y[(stripe, name)]
        return frame["n_near"] if side == "n" else frame["p_near"]



def draw(d):
    devices = d.table
    d.place_rows()
    d.plan_risers()

    # stripes from the bottom ring up: vss rail, outer nmos gates, nmos, channel, pmos, outer pmos gates, vdda rail
    frames = []
    track_y = {}
    base = 0.0
    for stripe in range(len(STRIPES)):
        assigned = {channel: d.assign_tracks(stripe, channel) for channel in CHANNELS}
        names = d.in_stripe(stripe)
        tallest = {side: max(devices[name][1] for name, x, strips, outer in names if devices[name][0] == side)
                   for side in ("n", "p")}
        ys = {}
        count = assigned["below"][2]
        ys["below"] = [base + RAIL + CLEAR + level * TRACK for level in range(count)]
        floor = ys["below"][-1] + CLEAR + HEAD if count else base + RAIL + 0.6
        n_near = floor + tallest["n"]
        count = assigned["middle"][2]
        ys["middle"] = [n_near + HEAD + CLEAR + level * TRACK for level in range(count)]
        p_near = ys["middle"][-1] + CLEAR + HEAD
        count = assigned["above"][2]
        start = p_near + tallest["p"] + HEAD + CLEAR
        ys["above"] = [start + level * TRACK for level in range(count)]
        vdd = ys["above"][-1] + CLEAR if count else p_near + tallest["p"] + 0.6
        frame = {"vss": base, "n_near": n_near, "p_near": p_near, "vdd": vdd}
        frames.append(frame)
        d.draw_devices(stripe, frame)
        for channel in CHANNELS:
            tracks, xs, count = assigned[channel]
            d.draw_tracks(stripe, channel, frame, tracks, xs, ys[channel])
            for net, level in tracks.items():
                track_y.setdefault((stripe, net), []).append(ys[channel][level])

        # rails, well and pmos implant
        d.tie("ptap", RING, base, d.width - RING, base + RAIL, inset=0.3)
        d.tie("ntap", STRAP[0] + 0.2, vdd, d.width - STRAP[0] - 0.2, vdd + RAIL, inset=0.3)
        d.rect("NWell", STRAP[0] - 0.5, p_near - WELL, d.width - STRAP[0] + 0.5, vdd + RAIL + WELL)
        pmos = [(x, x + width(devices[name])) for name, x, strips, outer in names if devices[name][0] == "p"]
        d.rect("pSD", min(pmos)[0] - 0.18, p_near - 0.4, max(right for left, right in pmos) + 0.18,
               p_near + tallest["p"] + 0.4)
        base = vdd + RAIL + WELL + 0.8
    height = base + RING

    # risers between stripes and channels and to the edges
    for key, (net, x, low, high) in d.risers.items():
        if key.endswith(":vss") or key.endswith(":exit"):
            continue
        lines = [y for stripe in range(len(STRIPES)) if low <= stripe <= high for y in track_y.get((stripe, net), [])]
        ends = list(lines)
        if net in SUPPLIES:
            frame = frames[low]
            rail = frame["vdd"] + RAIL / 2 if net == "VDDA" else frame["vss"] + RAIL / 2
            d.via1(x, rail)
            ends.append(rail)
            lines.append(rail)
        if high == len(STRIPES):
            ends.append(height)
        if low == -1:
            ends.append(0.0)
        for y in lines:
            d.landed("Via2", x, y, 0.2, 0.15)
        d.rect("Metal3", x - 0.15, min(ends) - 0.15, x + 0.15, max(ends) + 0.15)
        if high == len(STRIPES):
            d.port(net, "Metal3", x - 0.15, height - 0.6, x + 0.15, height)
        if low == -1:
            d.port(net, "Metal3", x - 0.15, 0.0, x + 0.15, 0.6)

    # capacitors over their stripes, centred on their net's line where the ring allows, with the
    # topmetal1 exit strip wholly on the plate
    plates = []
    for name, (net, size, stripe, exit_x, origin) in d.caps.items():
        y = track_y[(stripe, net)][0]
        bottom = min(max(y - size / 2, y + 1.05 - size, RING + 0.1), y - 1.05)
        d.place(d.device("cmim", w=f"{size:g}u", l=f"{size:g}u"), origin, bottom)
        plates.append((name, origin - 0.6, bottom - 0.6, origin + size + 0.6, bottom + size + 0.6))
        d.landed("Via2", exit_x, y, 0.2, 0.2)
        d.landed("Via3", exit_x, y, 0.2, 0.2)
        d.landed("Via4", exit_x, y, 0.2, 0.2)
        d.rect("Metal5", exit_x - 0.4, y - 0.35, exit_x + 0.4, y + 0.35)
        d.rect("TopVia1", exit_x - 0.21, y - 0.21, exit_x + 0.21, y + 0.21)
        if origin > exit_x:
            d.rect("TopMetal1", exit_x - 0.82, y - 0.82, origin + 1.0, y + 0.82)
        else:
            d.rect("TopMetal1", origin + size - 1.0, y - 0.82, exit_x + 0.82, y + 0.82)
        vss_x = d.risers[f"{name}:vss"][1]
        rail = frames[stripe]["vss"] + RAIL / 2
        d.via1(vss_x, rail)
        d.landed("Via2", vss_x, rail, 0.2, 0.2)
        d.landed("Via3", vss_x, rail, 0.2, 0.2)
        d.landed("Via4", vss_x, rail, 0.2, 0.2)
        d.rect("Metal5", vss_x - 0.5, rail - 0.25, vss_x + 0.5, bottom)
    for i, first in enumerate(plates):
        for second in plates[i + 1:]:
            if first[1] < second[3] + 1.7 and second[1] < first[3] + 1.7 and \
                    first[2] < second[4] + 1.7 and second[2] < first[4] + 1.7:
                fail(f"capacitors {first[0]} and {second[0]} overlap")

    # supplies: ring, vdda straps at both sides, one thick oxide region over the cell
    d.ring(0.0, 0.0, d.width, height, RING)
    rails = [frame["vdd"] for frame in frames]
    for left in (STRAP[0], d.width - STRAP[1]):
        right = left + STRAP[1] - STRAP[0]
        d.rect("Metal3", left, rails[0], right, height)
        for rail in rails:
            d.rect("Metal2", left, rail, right, rail + RAIL)
            d.cuts("Via1", left, rail, right, rail + RAIL, 0.05)
            d.cuts("Via2", left, rail, right, rail + RAIL, 0.05)
    d.port("VDDA", "Metal3", STRAP[0], height - 0.6, STRAP[1], height)
    d.port("VSS", "Metal1", 0.0, 1.0, RING, 2.0)
    d.rect("ThickGateOx", -0.3, -0.3, d.width + 0.3, height + 0.3)

    # p1e and p1eb leave side by side on the left
    for net in LEFT_PAIR:
        stripe = next(stripe for stripe in range(len(STRIPES)) if (stripe, net) in track_y)
        y = track_y[(stripe, net)][0]
        d.port(net, "Metal2", 0.0, y - 0.15, 0.6, y + 0.15)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else OUTPUT
    devices = read_table()
    check_netlist(NETLIST, devices)
    load_kit()
    d = Clkgen(devices)
    draw(d)
    d.write(output)


if __name__ == "__main__":
    main()
