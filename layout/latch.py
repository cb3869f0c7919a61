import os
import sys

import klayout.db as db

from common import Drawing, fail, load_kit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "latch.gds")

EDGE = 17.5
RING = 0.5
RAIL = 0.5
TRACK = 0.6
HEAD = 0.76
GAP = 0.75
TRIM = 0.52
RISER = {"pa": -12.3, "pb": 12.3, "evalb": 0.0, "sample": 6.3, "p1eb": 6.9, "p1ed": -5.0, "in": -1.75}
STRAP = 15.4
DROP = 0.42

MIRROR = {"pa": "pb", "xa": "xb", "outa": "outb", "seta": "setb", "hold": "holdb", "nanda": "nandb", "dec": "decb"}
MIRROR.update({value: key for key, value in MIRROR.items()})


def mirrored(net):
    return MIRROR.get(net, net)


class Latch(Drawing):
    def __init__(self):
        super().__init__("latch")
        self.pins = {}

    # wiring primitives

    def via2(self, x, y):
        self.landed("Via2", x, y, 0.2, 0.15)

    def via3(self, x, y):
        self.landed("Via3", x, y, 0.2, 0.15)

    def via4(self, x, y):
        self.landed("Via4", x, y)

    def plate_exit(self, x, y, reach, sideways=None):
        self.rect("Metal5", x - 0.4, y - 0.35, x + 0.4, y + 0.35)
        self.rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        if sideways is None:
            self.rect("TopMetal1", x - 0.82, min(y - 0.63, reach), x + 0.82, max(y + 0.63, reach))
        else:
            self.rect("TopMetal1", min(x - 0.63, sideways), y - 0.82, max(x + 0.63, sideways), y + 0.82)

    def m3(self, x, y1, y2):
        self.rect("Metal3", x - 0.15, min(y1, y2) - 0.15, x + 0.15, max(y1, y2) + 0.15)

    # devices

    def mos(self, name, model, w, l, x, y, heads, strips, gate, mirror=False, bar=True):
        ng = len(strips) - 1
        pitch = l + 0.38
        width = ng * pitch + 0.3
        pcell = "pmosHV" if model == "p" else "nmosHV"
        cell = self.device(pcell, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        self.place(cell, x + width if mirror else x, y, mirror)
        w = w / ng

        near = y + w if heads > 0 else y
        far = y if heads > 0 else y + w
        for index, net in enumerate(strips):
            self.pins.setdefault(name, []).append((net, x + 0.15 + index * pitch, near, far))

        gates = [x + 0.34 + index * pitch for index in range(ng)]
        edge = near + heads * 0.18
        tip = near + heads * HEAD
        head = min(l, 0.6)
        for left in gates:
            self.rect("GatPoly", left + (l - head) / 2, edge, left + (l + head) / 2, tip)
        if ng > 1 and bar:
            self.rect("GatPoly", gates[0], near + heads * 0.4, gates[-1] + l, tip)
            centres = [(gates[0] + gates[-1] + l) / 2]
        else:
            centres = [left + l / 2 for left in gates]
        middle = near + heads * 0.58
        for centre in centres:
            self.rect("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
            self.rect("Metal1", centre - 0.08, middle - 0.13, centre + 0.08, middle + 0.13)
            self.pins[name].append((gate, centre, middle + heads * 0.13, None))
        return x + width

    def pair(self, model, y, heads, device, inner):
        name, w, l, strips, gate, partner = device
        width = (l + 0.38) * (len(strips) - 1) + 0.3
        bottom = y if heads < 0 else y - w
        self.mos(name, model, w, l, -inner - width, bottom, heads, strips, gate)
        self.mos(partner, model, w, l, inner, bottom, heads,
                 [mirrored(net) for net in reversed(strips)], mirrored(gate), mirror=True)

    # connections

    def track(self, net, y, names, extra=()):
        xs = list(extra)
        vias = []
        for name in names:
            for pin_net, x, near, far in self.pins[name]:
                if pin_net != net:
                    continue
                self.m1(x, near, y, net)
                self.land(x, y, vias)
                xs.append(x)
        self.m2(y, min(xs), max(xs))
        return xs

    def rail(self, net, y, names):
        for name in names:
            for pin_net, x, near, far in self.pins[name]:
                if pin_net == net and far is not None:
                    self.m1(x, far, y, net)



def main():
    output = sys.argv[1] if len(sys.argv) > 1 else OUTPUT
    load_kit()
    d = Latch()

    # strongarm stripe at the bottom, nmos on the ring
    ns = RING + 2.1
    # a net crossing the axis has its partner on the next track and a vss or self-mirrored net beyond,
    # so both sides of the strongarm see the same coupling
    order = ["nanda", "dec", "seta", "VSS", "holdb", "hold", "VSS", "evalb", "outb", "outa", "upper", "xa", "tail", "pa"]
    track_s = {}
    shields = []
    for index, net in enumerate(order):
        y = ns + HEAD + 0.45 + index * TRACK
        if net == "VSS":
            shields.append(y)
        else:
            track_s[net] = y
            if net in MIRROR and MIRROR[net] not in order:
                track_s[MIRROR[net]] = y
    ps = track_s["pa"] + 0.45 + HEAD

    # left half outward from the axis, pmos over nmos, mirrored on the right
    columns = [
        (("xp12", 2.0, 0.5, ["xb", "tail"], "pa", "xp11"), ("xn14", 0.3, 0.45, ["xb", "VSS"], "evalb", "xn13")),
        (("xp14", 1.0, 0.4, ["outb", "xb"], "outa", "xp13"), ("xn11", 1.0, 0.45, ["outb", "VSS"], "outa", "xn10")),
        (None, ("xn16", 0.3, 0.45, ["outb", "VSS"], "evalb", "xn15")),
        (("xp16", 0.6, 0.4, ["setb", "VDDA"], "outb", "xp15"), ("xn18", 0.3, 0.45, ["setb", "VSS"], "outb", "xn17")),
        (("xp20", 0.6, 0.4, ["VDDA", "holdb"], "hold", "xp18"), ("xn22", 0.6, 0.45, ["VSS", "nandb"], "hold", "xn20")),
        (("xp19", 0.6, 0.4, ["holdb", "VDDA"], "setb", "xp17"), ("xn21", 0.6, 0.45, ["holdb", "nandb"], "setb", "xn19")),
        (("xp21", 1.0, 0.4, ["dec", "VDDA"], "holdb", "xp22"), ("xn23", 0.5, 0.45, ["dec", "VSS"], "holdb", "xn24")),
    ]
    nmos_s = [column[1] for column in columns]
    pmos_s = [column[0] for column in columns if column[0]]
    d.mos("xn12", "n", 0.5, 0.45, -0.15, ns - 0.5, 1, ["tail", "VSS"], "evalb")
    d.mos("xp10", "p", 2.0, 0.4, -0.93, ps, -1, ["VDDA", "tail", "VDDA"], "evalb", bar=False)
    inner = 0.93 + GAP
    for column in columns:
        devices = [item for item in column if item]
        for device in devices:
            d.pair("n" if device[0].startswith("xn") else "p", ns if device[0].startswith("xn") else ps,
                   1 if device[0].startswith("xn") else -1, device, inner)
        inner += max((item[2] + 0.38) * (len(item[3]) - 1) + 0.3 for item in devices) + GAP
    reach = inner - GAP
    names_s = [item[0] for item in nmos_s + pmos_s] + [item[5] for item in nmos_s + pmos_s] + ["xn12", "xp10"]
    rail_gs = ps + 2.0 + 1.0
    d.rail("VSS", RING, names_s)
    d.rail("VDDA", rail_gs, names_s)
    d.rect("ThickGateOx", -reach - 0.62, ns - 1.0 - 0.52, reach + 0.62, ps + 2.0 + 0.62)

    # gating and switch driver stripe, pmos on the shared rail
    pg = rail_gs + RAIL + 0.9 + 1.0
    order = ["vssg", "p1es", "strobe", "p1e", "p1ed", "evalb", "p1en", "sample", "gates", "p1eb"]
    track_g = {net: pg + HEAD + 0.45 + index * TRACK for index, net in enumerate(order)}
    ng = track_g["p1eb"] + 0.45 + HEAD
    cursor = -14.0
    for name, w, l, strips, gate in [
        ("xp4", 0.3, 10.0, ["VDDA", "p1es"], "VSS"),
        ("xp3", 0.3, 0.4, ["p1es", "p1ed"], "p1e"),
        ("xp6", 1.0, 0.4, ["VDDA", "evalb"], "p1ed"),
        ("xp5", 1.0, 0.4, ["evalb", "VDDA"], "strobe"),
        ("xp1", 0.6, 0.4, ["VDDA", "p1en"], "p1e"),
        ("xp2", 1.0, 0.4, ["VDDA", "sample"], "p1en"),
    ]:
        cursor = d.mos(name, "p", w, l, cursor, pg - w, 1, strips, gate) + GAP
    for name, w, l, x, strips, gate in [
        ("xn5", 0.5, 0.45, -2.57, ["VSS", "p1ed"], "p1e"),
        ("xn7", 1.0, 0.45, -0.74, ["VSS", "gates"], "p1ed"),
        ("xn6", 1.0, 0.45, 1.09, ["evalb", "gates"], "strobe"),
        ("xn1", 0.3, 0.45, 2.92, ["VSS", "p1en"], "p1e"),
        ("xn2", 0.5, 0.45, 4.75, ["VSS", "sample"], "p1en"),
    ]:
        d.mos(name, "n", w, l, x, ng, -1, strips, gate)
    names_g = ["xp4", "xp3", "xp6", "xp5", "xp1", "xp2", "xn7", "xn6", "xn5", "xn1", "xn2"]
    rail_ag = ng + 1.0 + 1.0
    d.rail("VDDA", rail_gs + RAIL, names_g)
    d.rail("VSS", rail_ag, names_g)
    d.rect("ThickGateOx", -14.62, pg - 1.0 - 0.62, 6.5, ng + 1.0 + 0.52)
    d.rect("NWell", -16.0, ps - 0.62, 16.0, pg + 0.62)
    d.tie("ntap", -15.7, rail_gs, 15.7, rail_gs + RAIL, inset=0.1)

    # switch, preamp and tail bias stripe
    p1eb_line = rail_ag + RAIL + 0.75
    sample_line = p1eb_line + TRACK
    guard_line = sample_line + TRACK
    sh = guard_line + 0.45 + HEAD
    na = sh + 0.3
    vaz_line = na + HEAD + 0.45
    in_line = vaz_line + TRACK
    pa_line = in_line + TRACK
    pair = pa_line + 0.45 + HEAD
    rail_tail = pair + 2.0 + 1.0
    p7 = rail_tail + RAIL + 0.31 + 1.8 + 0.62 + 0.2
    rail_a = p7 + 0.3 + 1.0
    top = rail_a + RAIL + 0.31 + 1.0 + RING

    d.mos("xn8", "n", 0.5, 8.0, -10.97, na - 0.5, 1, ["VSS", "pa"], "pa")
    d.mos("xn9", "n", 0.5, 8.0, 2.29, na - 0.5, 1, ["pb", "VSS"], "pb", mirror=True)
    d.mos("xn3", "n", 0.6, 0.45, -1.9, sh, -1, ["vaz", "in", "vaz"], "sample")
    d.mos("xn4", "n", 0.3, 0.45, 0.77, sh, -1, ["vaz", "vaz"], "p1eb")
    d.mos("xp8", "p", 2.0, 1.0, -2.59, pair, -1, ["pa", "ptail"], "in")
    d.mos("xp9", "p", 2.0, 1.0, 0.91, pair, -1, ["ptail", "pb"], "vaz", mirror=True)
    d.mos("xp7", "p", 0.3, 30.0, -15.34, p7, -1, ["VDDA", "ptail"], "VSS")
    d.rail("VSS", rail_ag + RAIL, ["xn8", "xn9"])
    d.rail("ptail", rail_tail, ["xp8", "xp9"])
    d.rail("VDDA", rail_a, ["xp7"])
    d.rect("ThickGateOx", -11.8, sh - HEAD - 0.2, 11.8, pair + 2.0 + 0.62)
    d.rect("ThickGateOx", -15.96, p7 - HEAD - 0.2, 15.96, p7 + 0.3 + 0.62)
    d.rect("NWell", -3.31, pair - 0.62, 3.31, rail_tail + RAIL + 0.31)
    d.tie("ntap", -3.0, rail_tail, 3.0, rail_tail + RAIL, inset=0.1)
    d.rect("NWell", -16.0, p7 - 0.62, 16.0, rail_a + RAIL + 0.31)
    d.tie("ntap", -15.7, rail_a, 15.7, rail_a + RAIL, inset=0.1)

    # the dummy's vaz strips run on beside its gate contact. extracted devices have less gate
    # overlap than the schematic's, and this coupling to p1eb restores the pedestal.
    for x in (0.92, 1.75):
        d.m1(x, sh - TRIM, sh, "vaz")

    # tail bias and the bias gate to vss
    bias_line = p7 - HEAD - 0.45
    for net, x in (("ptail", 15.19), ("VSS", 0.0)):
        d.m1(x, p7 if net == "ptail" else p7 - HEAD + 0.05, bias_line, net)
        d.via1(x, bias_line)
    d.m2(bias_line, 15.19, 2.9)
    d.via1(2.9, bias_line)
    d.m1(2.9, bias_line, rail_tail + RAIL, "ptail")
    d.m2(bias_line, 0.0, -EDGE + RING / 2)
    d.via1(-EDGE + RING / 2, bias_line)

    # switch, preamp inputs and loads
    d.track("vaz", vaz_line, ["xn3", "xn4", "xp9"])
    d.track("in", in_line, ["xn3", "xp8"])
    d.track("pa", pa_line, ["xn8", "xp8"], extra=[RISER["pa"]])
    d.track("pb", pa_line, ["xn9", "xp9"], extra=[RISER["pb"]])
    d.track("sample", sample_line, ["xn3"], extra=[RISER["sample"]])
    d.track("p1eb", p1eb_line, ["xn4"], extra=[RISER["p1eb"]])

    # vss line between the switch and its gate lines, which pass under the dummy
    d.m2(guard_line, -2.2, RISER["p1eb"])
    for x in (-2.2, RISER["p1eb"]):
        d.via1(x, guard_line)
        d.m1(x, rail_ag + RAIL, guard_line, "VSS")

    # gating and driver channel
    for net in ["p1es", "p1en", "gates"]:
        d.track(net, track_g[net], names_g)
    d.track("p1ed", track_g["p1ed"], names_g, extra=[RISER["p1ed"]])
    d.track("evalb", track_g["evalb"], names_g, extra=[RISER["evalb"]])
    d.track("sample", track_g["sample"], names_g, extra=[RISER["sample"]])
    d.track("strobe", track_g["strobe"], names_g, extra=[-EDGE + 0.3])
    d.track("p1e", track_g["p1e"], names_g, extra=[-EDGE + 0.3])
    d.track("p1eb", track_g["p1eb"], [], extra=[-EDGE + 0.3, RISER["p1eb"]])
    d.track("VSS", track_g["vssg"], ["xp4"], extra=[-EDGE + RING / 2])
    d.via1(-EDGE + RING / 2, track_g["vssg"])

    # strongarm channel
    for net in ["nanda", "nandb", "seta", "setb", "hold", "holdb", "outa", "outb", "xa", "xb", "tail"]:
        d.track(net, track_s[net], names_s)
    # evalb on both sides of the outputs: the nmos gates take the lower line, xp10 the upper
    lower = d.track("evalb", track_s["evalb"], [name for name in names_s if name != "xp10"], extra=[RISER["evalb"]])
    d.track("evalb", track_s["upper"], ["xp10"], extra=[min(lower), max(lower)])
    d.track("pa", track_s["pa"], names_s, extra=[RISER["pa"]])
    d.track("pb", track_s["pb"], names_s, extra=[RISER["pb"]])
    d.track("dec", track_s["dec"], names_s, extra=[-EDGE + 0.3])
    d.track("decb", track_s["decb"], names_s, extra=[EDGE - 0.3])
    for y in shields:
        d.m2(y, -EDGE + RING / 2, EDGE - RING / 2)
        d.via1(-EDGE + RING / 2, y)
        d.via1(EDGE - RING / 2, y)

    # risers
    for net, low, high in [
        ("pa", track_s["pa"], pa_line), ("pb", track_s["pb"], pa_line),
        ("evalb", track_s["evalb"], track_g["evalb"]), ("sample", track_g["sample"], sample_line),
        ("p1eb", track_g["p1eb"], p1eb_line),
    ]:
        d.via2(RISER[net], low)
        d.via2(RISER[net], high)
        d.m3(RISER[net], low, high)

    d.via2(RISER["evalb"], track_s["upper"])
    d.via2(RISER["in"], in_line)
    d.m3(RISER["in"], in_line, top)

    # supplies
    d.ring(-EDGE, 0.0, EDGE, top, RING)
    d.tie("ptap", -EDGE + RING, rail_ag, EDGE - RING, rail_ag + RAIL, inset=0.1)
    for x in (-STRAP, STRAP):
        for y in (rail_gs + RAIL / 2, rail_a + RAIL / 2):
            d.via1(x, y)
            d.via2(x, y)
        d.m3(x, rail_gs + RAIL / 2, rail_a + RAIL / 2)

    # vaz hold capacitor, its own plate under a vss top plate and a vss metal4 shield
    base = top - 14.18
    d.place(d.device("cmim", w="12u", l="12u"), -6.0, base)
    shield = db.Region(db.Box(-7600, int((rail_ag + RAIL) * 1000), 7600, int(top * 1000)))
    shield -= db.Region(db.Box(int((DROP - 0.8) * 1000), int((vaz_line - 0.8) * 1000),
                               int((DROP + 0.8) * 1000), int((vaz_line + 0.8) * 1000)))
    d.top.shapes(d.index["Metal4"]).insert(shield)
    d.via2(DROP, vaz_line)
    d.via3(DROP, vaz_line)
    d.via4(DROP, vaz_line)
    exit_y = top - 0.63
    d.plate_exit(3.0, exit_y, base + 11.0)
    d.via4(2.6, exit_y)
    d.via4(3.4, exit_y)
    d.stack("Metal1", "Metal4", 2.2, top - RING, 3.8, top)

    # preamp capacitors, mirrored, with vss plates taken to the top ring
    for x, net, mirror in ((-16.0, "pa", False), (16.0, "pb", True)):
        d.place(d.device("cmim", w="8.1u", l="8.1u"), x, pa_line + 1.8, mirror)
        riser = RISER[net]
        d.m3(riser, pa_line, pa_line + 0.6)
        d.via3(riser, pa_line + 0.6)
        d.via4(riser, pa_line + 0.6)
        d.plate_exit(riser, pa_line + 0.6, pa_line + 3.0)
        side = -1 if x < 0 else 1
        d.rect("Metal5", side * 13.5, pa_line + 10.0, side * 12.5, top)
        d.stack("Metal1", "Metal5", side * 13.5, top - RING, side * 12.5, top)

    # p1ed delay capacitor over the gating stripe
    d.place(d.device("cmim", w="3.5u", l="3.5u"), -10.0, pg + 1.0)
    d.m3(RISER["p1ed"], track_g["p1ed"], pg + 2.75)
    d.via2(RISER["p1ed"], track_g["p1ed"])
    d.via3(RISER["p1ed"], pg + 2.75)
    d.via4(RISER["p1ed"], pg + 2.75)
    d.plate_exit(RISER["p1ed"], pg + 2.75, pg + 2.75, sideways=-7.0)
    d.rect("Metal5", -9.0, pg + 4.0, -8.0, rail_ag + RAIL)
    d.stack("Metal1", "Metal5", -9.0, rail_ag, -8.0, rail_ag + RAIL)

    # ports
    d.port("VDDA", "Metal3", -STRAP - 0.15, rail_a - 0.5, -STRAP + 0.15, rail_a)
    d.port("VSS", "Metal1", -EDGE, 1.0, -EDGE + RING, 2.0)
    d.port("in", "Metal3", RISER["in"] - 0.15, top - 0.6, RISER["in"] + 0.15, top)
    for net, line in (("p1e", track_g["p1e"]), ("p1eb", track_g["p1eb"]), ("strobe", track_g["strobe"]),
                      ("dec", track_s["dec"])):
        d.port(net, "Metal2", -EDGE, line - 0.15, -EDGE + 0.6, line + 0.15)
    d.port("decb", "Metal2", EDGE - 0.6, track_s["decb"] - 0.15, EDGE, track_s["decb"] + 0.15)

    d.write(output)


if __name__ == "__main__":
    main()
