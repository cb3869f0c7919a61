import os
import re
import sys

from common import Drawing, fail, load_kit, read_text

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "cells", "preamp.spice")
OUTPUT = os.path.join(ROOT, "build", "gds", "preamp.gds")

# sizes the drawing is built for, checked against the netlist
DEVICES = {
    "xbias_in": ("ibias", "ibias", "VSS", "VSS", "sg13_hv_nmos", "2u", "4u", "1"),
    "xbias_copy": ("pbias", "ibias", "VSS", "VSS", "sg13_hv_nmos", "2u", "4u", "1"),
    "xbias_ref": ("pbias", "pbias", "VDDA", "VDDA", "sg13_hv_pmos", "4u", "2u", "1"),
    "xtail": ("tail", "pbias", "VDDA", "VDDA", "sg13_hv_pmos", "56u", "2u", "14"),
    "xin_ref": ("mirror", "vref", "tail", "tail", "sg13_hv_pmos", "160u", "0.7u", "16"),
    "xin_top": ("out", "top", "tail", "tail", "sg13_hv_pmos", "160u", "0.7u", "16"),
    "xload_in": ("mirror", "mirror", "VSS", "VSS", "sg13_hv_nmos", "8u", "6u", "1"),
    "xload_out": ("out", "mirror", "VSS", "VSS", "sg13_hv_nmos", "8u", "6u", "1"),
    "xaz": ("out", "p1e", "top", "VSS", "sg13_hv_nmos", "0.6u", "0.45u", "1"),
    "xaz_dummy": ("top", "p1eb", "top", "VSS", "sg13_hv_nmos", "0.3u", "0.9u", "1"),
}

# input pair: 32 fingers in pairs around their drains, ABBA, a dummy at each end
PAIR_FINGERS = 34
PAIR_PITCH = 1.08
PAIR_HEIGHT = 10.0
VREF_BUS = (-0.7, -0.25)
PAIR_MIRROR_BUS = (-1.55, -1.1)
PAIR_OUT_BUS = (-2.35, -1.9)
PAIR_RING = (-3.3, -2.8)
TOP_BUS = (10.27, 10.57)

# tail and bias reference in the VDDA well
TAIL_PITCH = 2.38
TAIL_FINGERS = 14
SOURCE_ROW = (-10.6, -6.6)
BIAS_REF_X = 34.58
PBIAS_BUS = (-11.3, -10.85)
SOURCE_RING = (-11.9, -11.4)

# mirror loads: drain, A, VSS, B, out, B, VSS, A, drain, with a dummy at each end
LOAD_PITCH = 6.38
LOAD_DUMMY = 6.68
LOAD_GAP = 0.5
LOAD_ROW = (-18.0, -14.0)
LOAD_MIRROR_BUS = (-13.75, -13.3)
LOAD_OUT_BUS = (-12.95, -12.5)
BIAS_X = 41.5
BIAS_PITCH = 4.38
BIAS_ROW = (-16.0, -14.0)

# autozero switch and dummy, above the gate end of the pair
SWITCH = (0.0, 13.1)
DUMMY = (1.53, 13.25)
P1E_LINE = 14.17
P1EB_LINE = 14.72
TOP_JOIN = (12.15, 12.45)
TIE_ROW = (11.3, 11.9)
TRIM = 0.35

FRAME = (-6.0, -19.3, 51.8, 15.7)
WELL_GAP = 0.62
LEFT_COLUMN = -3.2
OUT_COLUMN = 39.4
MIRROR_COLUMN = 40.2
VDDA_STRAP = -8.2
OUT_PORT = 4.2
EDGE = 0.5


def read_netlist(path):
    text = read_text(path)
    found = {}
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0] in DEVICES:
            sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            found[fields[0]] = tuple(fields[1:6]) + (sizes.get("w"), sizes.get("l"), sizes.get("ng", "1"))
    for name, expected in DEVICES.items():
        if found.get(name) != expected:
            fail(f"{name} in {path} is {found.get(name)}, the drawing is for {expected}")
    extra = sorted(set(re.findall(r"^(x\w+)", text, re.M)) - set(DEVICES))
    if extra:
        fail("devices the drawing does not hold: " + " ".join(extra))


def pad(drawing, metal, x, y, half=0.2):
    drawing.rect(metal, x - half, y - half, x + half, y + half)


def gate_contact(drawing, x, poly, edge, direction, via=True):
    # poly run out past the diffusion, contact, metal1 pad and a via1 at its far end
    near = edge + direction * 0.14
    far = edge + direction * 0.30
    drawing.rect("GatPoly", poly[0], edge, poly[1], far + direction * 0.07)
    drawing.rect("Cont", x - 0.08, min(near, far), x + 0.08, max(near, far))
    drawing.rect("Metal1", x - 0.145, edge + direction * 0.11, x + 0.145, edge + direction * 0.62)
    if via:
        drawing.via("Via1", x, edge + direction * 0.47)
        drawing.rect("Metal2", x - 0.145, edge + direction * 0.325, x + 0.145, edge + direction * 0.615)


# source and drain strips and gate fingers as the kit's PCells place them
def strip_x(origin, pitch, index):
    return origin + pitch * index + 0.15


def finger_poly(origin, pitch, length, index):
    left = origin + pitch * index + 0.34
    return left, left + length


def pair_kind(finger):
    if finger in (0, PAIR_FINGERS - 1):
        return "dummy"
    return "ref" if ((finger - 1) // 2) % 4 in (0, 3) else "top"


def strip_to(drawing, x, y1, y2):
    drawing.rect("Metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


def draw_pair(drawing):
    cell = drawing.device("pmosHV", w=f"{PAIR_FINGERS * 10}u", l="0.7u", ng=str(PAIR_FINGERS))
    drawing.place(cell, 0, 0)
    right = PAIR_FINGERS * PAIR_PITCH + 0.3
    gates = {"ref": [], "top": []}

    # top gates contacted on the far side, vref gates on the bus side
    for finger in range(PAIR_FINGERS):
        kind = pair_kind(finger)
        poly = finger_poly(0, PAIR_PITCH, 0.7, finger)
        x = sum(poly) / 2
        if kind == "top":
            gate_contact(drawing, x, poly, PAIR_HEIGHT, 1, via=False)
            gates["top"].append(x)
        elif kind == "ref":
            gate_contact(drawing, x, poly, 0, -1)
            gates["ref"].append(x)
        else:
            # dummy gate tied to the tail strip beside it
            gate_contact(drawing, x, poly, 0, -1, via=False)
            outer = strip_x(0, PAIR_PITCH, 0 if finger == 0 else PAIR_FINGERS)
            drawing.rect("Metal1", min(x, outer) - 0.08, -0.62, max(x, outer) + 0.08, -0.32)

    # sources down to the tail ring, drains to their buses
    drains = {"mirror": [], "out": []}
    for strip in range(PAIR_FINGERS + 1):
        x = strip_x(0, PAIR_PITCH, strip)
        if strip % 2 or strip in (0, PAIR_FINGERS):
            strip_to(drawing, x, 0, PAIR_RING[1])
            continue
        net = "mirror" if pair_kind(strip) == "ref" else "out"
        bus = PAIR_MIRROR_BUS if net == "mirror" else PAIR_OUT_BUS
        strip_to(drawing, x, 0, bus[0])
        drawing.landed("Via1", x, sum(bus) / 2, 0.145, 0.145)
        drains[net].append(x)

    drawing.rect("Metal2", FRAME[0] - EDGE, VREF_BUS[0], max(gates["ref"]) + 0.2, VREF_BUS[1])
    drawing.port("vref", "Metal2", FRAME[0] - EDGE, VREF_BUS[0], FRAME[0], VREF_BUS[1])
    drawing.rect("Metal2", min(drains["mirror"]) - 0.2, PAIR_MIRROR_BUS[0], MIRROR_COLUMN + 0.2, PAIR_MIRROR_BUS[1])
    drawing.rect("Metal2", LEFT_COLUMN - 0.2, PAIR_OUT_BUS[0], OUT_COLUMN + 0.2, PAIR_OUT_BUS[1])
    drawing.rect("Metal1", min(gates["top"]) - 0.145, TOP_BUS[0], max(gates["top"]) + 0.145, TOP_BUS[1])

    # tail well and its ties, open at the gate end so only VSS lies above top
    drawing.tie("ntap", -1.7, PAIR_RING[0], -1.2, PAIR_HEIGHT)
    drawing.tie("ntap", right + 1.18, PAIR_RING[0], right + 1.68, PAIR_HEIGHT)
    drawing.tie("ntap", -1.2, PAIR_RING[0], right + 1.18, PAIR_RING[1])
    drawing.rect("NWell", -1.7 - WELL_GAP, PAIR_RING[0] - WELL_GAP, right + 1.68 + WELL_GAP, PAIR_HEIGHT + 0.62)
    return gates["top"]


def draw_source(drawing):
    tail = drawing.device("pmosHV", w=f"{TAIL_FINGERS * 4}u", l="2u", ng=str(TAIL_FINGERS))
    reference = drawing.device("pmosHV", w="4u", l="2u", ng="1")
    bottom, top = SOURCE_ROW
    drawing.place(tail, 0, bottom)
    drawing.place(reference, BIAS_REF_X, bottom)
    gates = []

    for finger in range(TAIL_FINGERS):
        poly = finger_poly(0, TAIL_PITCH, 2.0, finger)
        gates.append(sum(poly) / 2)
        gate_contact(drawing, gates[-1], poly, bottom, -1)
    for strip in range(TAIL_FINGERS + 1):
        x = strip_x(0, TAIL_PITCH, strip)
        if strip % 2:
            strip_to(drawing, x, top, PAIR_RING[0])
        else:
            strip_to(drawing, x, bottom, SOURCE_RING[1])

    poly = finger_poly(BIAS_REF_X, TAIL_PITCH, 2.0, 0)
    gate_contact(drawing, sum(poly) / 2, poly, bottom, -1)
    strip_to(drawing, strip_x(BIAS_REF_X, TAIL_PITCH, 0), bottom, SOURCE_RING[1])
    drain = strip_x(BIAS_REF_X, TAIL_PITCH, 1)
    strip_to(drawing, drain, bottom, sum(PBIAS_BUS) / 2)
    drawing.landed("Via1", drain, sum(PBIAS_BUS) / 2, 0.145, 0.145)
    drawing.rect("Metal2", min(gates) - 0.2, PBIAS_BUS[0], strip_x(BIAS_X, BIAS_PITCH, 2) + 0.2, PBIAS_BUS[1])

    # VDDA well, open toward the pair so the tail strips pass up to its ring
    right = BIAS_REF_X + TAIL_PITCH + 0.3 + 0.72
    drawing.tie("ntap", -1.7, SOURCE_RING[0], -1.2, top)
    drawing.tie("ntap", right, SOURCE_RING[0], right + 0.5, top)
    drawing.tie("ntap", -1.2, SOURCE_RING[0], right, SOURCE_RING[1])
    drawing.rect("NWell", -1.7 - WELL_GAP, SOURCE_RING[0] - WELL_GAP, right + 0.5 + WELL_GAP, top + 0.62)
    drawing.landed("Via1", -1.45, VDDA_STRAP, 0.145, 0.145)
    drawing.rect("Metal2", FRAME[0] - EDGE, VDDA_STRAP - 0.15, -1.3, VDDA_STRAP + 0.15)
    drawing.port("VDDA", "Metal2", FRAME[0] - EDGE, VDDA_STRAP - 0.15, FRAME[0], VDDA_STRAP + 0.15)


def draw_loads(drawing):
    loads = drawing.device("nmosHV", w="16u", l="6u", ng="4")
    dummy = drawing.device("nmosHV", w="4u", l="6u", ng="1")
    bottom, top = LOAD_ROW
    middle = LOAD_DUMMY + LOAD_GAP
    drawing.place(dummy, 0, bottom)
    drawing.place(loads, middle, bottom)
    drawing.place(dummy, middle + 4 * LOAD_PITCH + 0.3 + LOAD_GAP, bottom)

    # dummies with every terminal on VSS
    for left in (0, middle + 4 * LOAD_PITCH + 0.3 + LOAD_GAP):
        poly = finger_poly(left, LOAD_PITCH, 6.0, 0)
        x = sum(poly) / 2
        gate_contact(drawing, x, poly, bottom, -1, via=False)
        strip_to(drawing, x, bottom - 0.2, FRAME[1] + 0.5)
        for strip in range(2):
            strip_to(drawing, strip_x(left, LOAD_PITCH, strip), bottom, FRAME[1] + 0.5)

    for finger in range(4):
        poly = finger_poly(middle, LOAD_PITCH, 6.0, finger)
        gate_contact(drawing, sum(poly) / 2, poly, top, 1)
    for strip, net in enumerate(["mirror", "VSS", "out", "VSS", "mirror"]):
        x = strip_x(middle, LOAD_PITCH, strip)
        if net == "VSS":
            strip_to(drawing, x, bottom, FRAME[1] + 0.5)
            continue
        bus = LOAD_MIRROR_BUS if net == "mirror" else LOAD_OUT_BUS
        strip_to(drawing, x, top, sum(bus) / 2)
        drawing.landed("Via1", x, sum(bus) / 2, 0.145, 0.145)
        if net == "out":
            out = x
    drawing.rect("Metal2", strip_x(middle, LOAD_PITCH, 0) - 0.2, LOAD_MIRROR_BUS[0], MIRROR_COLUMN + 0.2, LOAD_MIRROR_BUS[1])
    drawing.rect("Metal2", out - 0.2, LOAD_OUT_BUS[0], OUT_COLUMN + 0.2, LOAD_OUT_BUS[1])

    # mirror and out down the right side on metal3
    for x, upper, lower in ((OUT_COLUMN, PAIR_OUT_BUS, LOAD_OUT_BUS), (MIRROR_COLUMN, PAIR_MIRROR_BUS, LOAD_MIRROR_BUS)):
        drawing.landed("Via2", x, sum(upper) / 2)
        drawing.landed("Via2", x, sum(lower) / 2)
        drawing.rect("Metal3", x - 0.2, sum(lower) / 2, x + 0.2, sum(upper) / 2)


def draw_bias(drawing):
    cell = drawing.device("nmosHV", w="4u", l="4u", ng="2")
    bottom, top = BIAS_ROW
    drawing.place(cell, BIAS_X, bottom)
    for finger in range(2):
        poly = finger_poly(BIAS_X, BIAS_PITCH, 4.0, finger)
        gate_contact(drawing, sum(poly) / 2, poly, top, 1)

    ibias = strip_x(BIAS_X, BIAS_PITCH, 0)
    strip_to(drawing, ibias, top, sum(LOAD_MIRROR_BUS) / 2)
    drawing.landed("Via1", ibias, sum(LOAD_MIRROR_BUS) / 2, 0.145, 0.145)
    strip_to(drawing, strip_x(BIAS_X, BIAS_PITCH, 1), bottom, FRAME[1] + 0.5)
    pbias = strip_x(BIAS_X, BIAS_PITCH, 2)
    strip_to(drawing, pbias, top, sum(LOAD_OUT_BUS) / 2)
    drawing.landed("Via1", pbias, sum(LOAD_OUT_BUS) / 2, 0.145, 0.145)
    drawing.landed("Via2", pbias, sum(LOAD_OUT_BUS) / 2)
    drawing.landed("Via2", pbias, sum(PBIAS_BUS) / 2)
    drawing.rect("Metal3", pbias - 0.2, sum(LOAD_OUT_BUS) / 2, pbias + 0.2, sum(PBIAS_BUS) / 2)

    drawing.rect("Metal2", ibias - 0.2, LOAD_MIRROR_BUS[0], FRAME[2] + EDGE, LOAD_MIRROR_BUS[1])
    drawing.port("ibias", "Metal2", FRAME[2], LOAD_MIRROR_BUS[0], FRAME[2] + EDGE, LOAD_MIRROR_BUS[1])


def draw_switch(drawing, top_gates):
    switch = drawing.device("nmosHV", w="0.6u", l="0.45u", ng="1")
    dummy = drawing.device("nmosHV", w="0.3u", l="0.9u", ng="1")
    drawing.place(switch, *SWITCH)
    drawing.place(dummy, *DUMMY)
    sx, sy = SWITCH
    dx, dy = DUMMY

    # p1e and p1eb side by side out to the left edge
    poly = (sx + 0.34, sx + 0.79)
    gate_contact(drawing, sum(poly) / 2, poly, sy + 0.6, 1)
    drawing.rect("Metal2", FRAME[0] - EDGE, P1E_LINE - 0.15, sum(poly) / 2 + 0.145, P1E_LINE + 0.15)
    poly = (dx + 0.34, dx + 1.24)
    x = sum(poly) / 2
    gate_contact(drawing, x, poly, dy + 0.3, 1, via=False)
    drawing.rect("Metal1", x - 0.145, dy + 0.41, x + 0.145, P1EB_LINE + 0.145)
    drawing.landed("Via1", x, P1EB_LINE, 0.145, 0.145)
    drawing.rect("Metal2", FRAME[0] - EDGE, P1EB_LINE - 0.15, x + 0.145, P1EB_LINE + 0.15)
    drawing.port("p1e", "Metal2", FRAME[0] - EDGE, P1E_LINE - 0.15, FRAME[0], P1E_LINE + 0.15)
    drawing.port("p1eb", "Metal2", FRAME[0] - EDGE, P1EB_LINE - 0.15, FRAME[0], P1EB_LINE + 0.15)

    # top side of the switch and both dummy strips joined below them. the switch strip
    # runs on past its gate end because the dummy faces top on both sides, and this
    # evens out the extracted p1e and p1eb coupling onto top
    drop = top_gates[0]
    middle = sum(TOP_JOIN) / 2
    strip_to(drawing, sx + 0.98, sy + 0.6 + TRIM, TOP_JOIN[1])
    strip_to(drawing, dx + 0.15, dy, TOP_JOIN[1])
    strip_to(drawing, dx + 1.43, dy, TOP_JOIN[1])
    drawing.rect("Metal1", sx + 0.9, TOP_JOIN[0], drop + 0.145, TOP_JOIN[1])
    drawing.landed("Via1", drop, middle, 0.145, 0.145)
    drawing.landed("Via1", drop, sum(TOP_BUS) / 2, 0.145, 0.145)
    drawing.rect("Metal2", drop - 0.15, sum(TOP_BUS) / 2, drop + 0.15, middle)
    drawing.landed("Via2", drop, middle)
    drawing.rect("Metal3", drop - 0.2, middle, drop + 0.2, FRAME[3] + EDGE)
    drawing.port("top", "Metal3", drop - 0.2, FRAME[3], drop + 0.2, FRAME[3] + EDGE)

    # vss either side of the metal2 drop, on the tie row below
    for x in (drop - 0.75, drop + 0.75):
        drawing.rect("Metal2", x - 0.15, TIE_ROW[0] - 0.5, x + 0.15, TIE_ROW[1])
        drawing.landed("Via1", x, sum(TIE_ROW) / 2, 0.145, 0.145)

    # vss plate under the metal3 run and vss metal3 either side of it
    plate = (drop - 0.9, TOP_JOIN[1] + 0.3, drop + 0.9, FRAME[3])
    drawing.rect("Metal2", *plate)
    for x in (drop - 0.6, drop, drop + 0.6):
        drawing.via("Via1", x, FRAME[3] - 0.25)
    for x in (drop - 0.75, drop + 0.75):
        drawing.rect("Metal3", x - 0.15, plate[1], x + 0.15, FRAME[3])
        drawing.via("Via2", x, FRAME[3] - 0.25)
        drawing.via("Via2", x, plate[1] + 0.25)

    # out up the left side to the switch
    link = sy + 0.3
    drawing.rect("Metal1", sx - 0.6, link - 0.145, sx + 0.23, link + 0.145)
    pad(drawing, "Metal1", sx - 0.45, link)
    drawing.via("Via1", sx - 0.45, link)
    drawing.landed("Via2", sx - 0.45, link)
    drawing.rect("Metal3", LEFT_COLUMN - 0.2, link - 0.2, sx - 0.45, link + 0.2)
    drawing.landed("Via2", LEFT_COLUMN, sum(PAIR_OUT_BUS) / 2)
    drawing.rect("Metal3", LEFT_COLUMN - 0.2, sum(PAIR_OUT_BUS) / 2, LEFT_COLUMN + 0.2, link + 0.2)
    drawing.rect("Metal3", FRAME[0] - EDGE, OUT_PORT - 0.2, LEFT_COLUMN, OUT_PORT + 0.2)
    drawing.port("out", "Metal3", FRAME[0] - EDGE, OUT_PORT - 0.2, FRAME[0], OUT_PORT + 0.2)


def draw_frame(drawing):
    x1, y1, x2, y2 = FRAME
    drawing.ring(x1, y1, x2, y2)
    drawing.tie("ptap", x1 + 0.5, TIE_ROW[0], x2 - 0.5, TIE_ROW[1])
    drawing.port("VSS", "Metal1", x1, 0.0, x1 + 0.5, 1.0)

    # one thick-oxide region over every device
    drawing.rect("ThickGateOx", x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else OUTPUT
    read_netlist(NETLIST)
    load_kit()
    drawing = Drawing("preamp")
    top_gates = draw_pair(drawing)
    draw_source(drawing)
    draw_loads(drawing)
    draw_bias(drawing)
    draw_switch(drawing, top_gates)
    draw_frame(drawing)
    drawing.write(output)


if __name__ == "__main__":
    main()
