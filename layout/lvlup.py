import os
import sys

from common import load_kit
from xdown import Crossing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "lvlup.gds")

RING = 0.5
HEAD = 0.76
TRACK = 0.6
NMOS_TOP = 5.5
INVERTER = 1.5
LEFT = 4.5
COLUMN = 5.5
OUTPUT_COLUMN = 11.8
WELL_GAP = 1.8


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else OUTPUT
    load_kit()
    d = Crossing("lvlup")

    # channel tracks between the rows
    order = ["a", "ab", "na", "nb", "y"]
    track = {net: NMOS_TOP + HEAD + 0.45 + index * TRACK for index, net in enumerate(order)}
    pmos_bottom = track["y"] + 0.45 + HEAD

    # input inverter on VDDL, one poly finger through the channel
    xni = d.mos("nmos", 0.3, 0.13, INVERTER, NMOS_TOP, 1)
    xpi = d.mos("pmos", 0.6, 0.13, INVERTER, pmos_bottom, -1)
    d.m1(xni["source"], RING, xni["far"], "VSS")
    d.m1(xni["drain"], NMOS_TOP, pmos_bottom, "ab")
    d.via1(xni["drain"], track["ab"])
    d.column_gate(xni, NMOS_TOP, pmos_bottom, track["a"])

    # hv pull-downs, heads up
    xna = d.mos("nmosHV", 4.0, 0.45, LEFT, NMOS_TOP, 1)
    xnb = d.mos("nmosHV", 4.0, 0.45, LEFT + COLUMN, NMOS_TOP, 1)
    gate_a = d.head(xna, NMOS_TOP, 1)
    gate_ab = d.head(xnb, NMOS_TOP, 1)

    # long cross-coupled pmos over the pull-downs, drains in line
    xpa = d.mos("pmosHV", 0.3, 4.0, xna["drain"] - 0.15, pmos_bottom, -1, source_left=False)
    xpb = d.mos("pmosHV", 0.3, 4.0, xnb["drain"] - 0.15, pmos_bottom, -1, source_left=False)
    gate_nb = d.head(xpa, pmos_bottom, -1)
    gate_na = d.head(xpb, pmos_bottom, -1)

    # output inverter
    xno = d.mos("nmosHV", 0.5, 0.45, LEFT + OUTPUT_COLUMN, NMOS_TOP, 1)
    xpo = d.mos("pmosHV", 1.0, 0.45, LEFT + OUTPUT_COLUMN, pmos_bottom, -1)
    output_gate = d.column_gate(xno, NMOS_TOP, pmos_bottom, track["na"])

    for device in (xna, xnb, xno):
        d.m1(device["source"], RING, device["far"], "VSS")
    for device, net in ((xna, "na"), (xnb, "nb"), (xno, "y")):
        d.m1(device["drain"], NMOS_TOP, pmos_bottom, net)
    for (x, y), net in ((gate_a, "a"), (gate_ab, "ab"), (gate_nb, "nb"), (gate_na, "na")):
        d.m1(x, y, track[net], net)
        d.via1(x, track[net])
    d.via1(xna["drain"], track["na"])
    d.via1(xnb["drain"], track["nb"])
    d.via1(xno["drain"], track["y"])

    # wells and taps, VDDL on the left and VDDA over the hv pmos
    tap = (pmos_bottom + 1.7, pmos_bottom + 2.2)
    low_well = (INVERTER - 0.31, pmos_bottom - 0.31, INVERTER + 1.12, tap[1] + 0.3)
    high_well = (low_well[2] + WELL_GAP + 0.05, pmos_bottom - 0.62, xpo["gate"][1] + 0.34 + 0.62, tap[1] + 0.62)
    d.rect("NWell", *low_well)
    d.rect("NWell", *high_well)
    d.tie("ntap", low_well[0] + 0.3, tap[0], low_well[2] - 0.3, tap[1], inset=0.1)
    d.tie("ntap", high_well[0] + 0.62, tap[0], high_well[2] - 0.62, tap[1], inset=0.1)
    d.m1(xpi["source"], xpi["far"], tap[0], "VDDL")
    for device in (xpa, xpb, xpo):
        d.m1(device["source"], device["far"], tap[0], "VDDA")
    d.rect("ThickGateOx", LEFT - 0.45, NMOS_TOP - 4.52, high_well[2], high_well[3])

    # ring and straps
    width = high_well[2] + 0.3 + RING
    top = high_well[3] + 0.3 + RING
    d.ring(0.0, 0.0, width, top, RING)
    for x in (0.25, width - 0.25):
        d.via1(x, RING / 2)
    d.via1(sum(low_well[::2]) / 2, sum(tap) / 2)
    for index in range(5):
        d.via1(high_well[0] + 1.0 + index * (high_well[2] - high_well[0] - 2.0) / 4, sum(tap) / 2)
    d.rect("Metal2", 0.0, 0.0, width, RING)
    d.rect("Metal2", 0.0, tap[0], low_well[2], tap[1])
    d.rect("Metal2", high_well[0], tap[0], width, tap[1])

    # channel tracks
    d.m2(track["a"], 0.15, gate_a[0])
    d.m2(track["ab"], xni["drain"], gate_ab[0])
    d.m2(track["na"], xna["drain"], output_gate)
    d.m2(track["nb"], gate_nb[0], xnb["drain"])
    d.m2(track["y"], xno["drain"], width - 0.15)

    # ports
    d.port("VSS", "Metal2", 0.0, 0.0, 0.6, RING)
    d.port("VDDL", "Metal2", 0.0, tap[0], 0.6, tap[1])
    d.port("VDDA", "Metal2", width - 0.6, tap[0], width, tap[1])
    d.port("a", "Metal2", 0.0, track["a"] - 0.15, 0.6, track["a"] + 0.15)
    d.port("y", "Metal2", width - 0.6, track["y"] - 0.15, width, track["y"] + 0.15)

    d.write(output)


if __name__ == "__main__":
    main()
