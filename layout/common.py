import atexit
import os
import re
import shutil
import sys
import tempfile

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
CUTS = {
    "Via1": ("Metal1", "Metal2", 0.19, 0.29), "Via2": ("Metal2", "Metal3", 0.19, 0.29),
    "Via3": ("Metal3", "Metal4", 0.19, 0.29), "Via4": ("Metal4", "Metal5", 0.19, 0.29),
    "TopVia1": ("Metal5", "TopMetal1", 0.42, 0.42), "TopVia2": ("TopMetal1", "TopMetal2", 0.9, 1.06),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
GRID = 0.005


def fail(message):
    sys.exit(f"layout/{os.path.basename(sys.argv[0])}: {message}")


def snap(value):
    return round(value / GRID) * GRID


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error}")


def microns(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    if not match:
        fail(f"size {text!r} is not in microns")
    return float(match.group(1))


def load_kit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    klayout = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout")
    os.environ.setdefault("KLAYOUT_PATH", klayout)

    # the kit's PCell library writes and deletes fixed file names in the temporary folder, so
    # two layout scripts at once can delete each other's; each takes a folder of its own
    tempfile.tempdir = tempfile.mkdtemp(prefix="pcells-")
    atexit.register(shutil.rmtree, tempfile.tempdir, True)
    sys.path.append(os.path.join(klayout, "python"))
    sys.path.append(os.path.join(klayout, "python", "pycell4klayout-api", "source", "python"))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    if db.Library.library_by_name("SG13_dev") is None:
        fail("the kit's PCell library SG13_dev did not load")


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        self.devices = {}
        self.stubs = []

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.index[layer]).insert(box)

    def cuts(self, cut, x1, y1, x2, y2, margin):
        size, space = CUTS[cut][2], CUTS[cut][3]
        pitch = size + space
        columns = max(1, int((x2 - x1 - 2 * margin + space) // pitch))
        rows = max(1, int((y2 - y1 - 2 * margin + space) // pitch))
        left = (x1 + x2 - columns * pitch + space) / 2
        bottom = (y1 + y2 - rows * pitch + space) / 2
        for i in range(columns):
            for j in range(rows):
                x = snap(left + i * pitch)
                y = snap(bottom + j * pitch)
                self.rect(cut, x, y, x + size, y + size)

    def via(self, cut, x, y):
        half = CUTS[cut][2] / 2
        self.rect(cut, x - half, y - half, x + half, y + half)

    def landed(self, cut, x, y, below=0.2, above=0.2):
        lower, upper = CUTS[cut][:2]
        self.rect(lower, x - below, y - below, x + below, y + below)
        self.via(cut, x, y)
        self.rect(upper, x - above, y - above, x + above, y + above)

    def stack(self, first, last, x1, y1, x2, y2):
        for metal in METALS[METALS.index(first):METALS.index(last) + 1]:
            self.rect(metal, x1, y1, x2, y2)
        for cut in ("Via1", "Via2", "Via3", "Via4"):
            lower, upper = CUTS[cut][0], CUTS[cut][1]
            if METALS.index(lower) >= METALS.index(first) and METALS.index(upper) <= METALS.index(last):
                self.cuts(cut, x1, y1, x2, y2, 0.1)

    def contacts(self, x1, y1, x2, y2):
        size, pitch = 0.16, 0.5
        count = max(1, int((max(x2 - x1, y2 - y1) - 0.3) // pitch))
        horizontal = x2 - x1 >= y2 - y1
        for i in range(count):
            if horizontal:
                x = x1 + (x2 - x1 - (count - 1) * pitch) / 2 + i * pitch - size / 2
                y = (y1 + y2 - size) / 2
            else:
                x = (x1 + x2 - size) / 2
                y = y1 + (y2 - y1 - (count - 1) * pitch) / 2 + i * pitch - size / 2
            x = snap(x)
            y = snap(y)
            self.rect("Cont", x, y, x + size, y + size)

    def m1(self, x, y1, y2, net):
        self.rect("Metal1", x - 0.08, y1, x + 0.08, y2)
        self.stubs.append((net, x, min(y1, y2), max(y1, y2)))

    def via1(self, x, y):
        self.rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.via("Via1", x, y)
        self.rect("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def land(self, x, y, vias):
        # a pin just beside another of its net joins that via on metal1
        close = [via for via in vias if abs(via - x) < 0.45]
        if close:
            self.rect("Metal1", min(x, close[0]) - 0.08, y - 0.145, max(x, close[0]) + 0.08, y + 0.145)
        else:
            self.via1(x, y)
            vias.append(x)

    def m2(self, y, x1, x2, width=0.3):
        self.rect("Metal2", min(x1, x2) - 0.15, y - width / 2, max(x1, x2) + 0.15, y + width / 2)

    def check_stubs(self):
        # metal1 stubs of two nets that pass too close, which drc would report less plainly
        problems = []
        for i, (net1, x1, low1, high1) in enumerate(self.stubs):
            for net2, x2, low2, high2 in self.stubs[i + 1:]:
                if net1 == net2 or abs(x1 - x2) >= 0.36:
                    continue
                if low1 < high2 + 0.35 and low2 < high1 + 0.35:
                    problems.append(f"{net1} at {x1:.2f} against {net2} at {x2:.2f}, y {low1:.2f} {low2:.2f}")
        return problems

    def port(self, name, metal, x1, y1, x2, y2):
        number = LAYERS[metal][0]
        self.rect(metal, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(number, 2)).insert(db.DBox(x1, y1, x2, y2))
        text = db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        self.top.shapes(self.layout.layer(number, 25)).insert(text)

    def device(self, pcell, **parameters):
        key = (pcell, tuple(sorted(parameters.items())))
        if key not in self.devices:
            cell = self.layout.create_cell(pcell, "SG13_dev", parameters)
            if cell is None:
                fail(f"the kit has no {pcell} PCell")
            self.devices[key] = cell
        return self.devices[key]

    def place(self, cell, x, y, mirror=False):
        transform = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))

    def tie(self, kind, x1, y1, x2, y2, inset=0.0):
        # a ptap strip carries its own pSD, an ntap strip lies in a well drawn by the caller
        if kind not in ("ptap", "ntap"):
            fail(f"unknown tie {kind!r}")
        self.rect("Activ", x1, y1, x2, y2)
        self.rect("Metal1", x1, y1, x2, y2)
        if kind == "ptap":
            self.rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        if x2 - x1 > y2 - y1:
            self.contacts(x1 + inset, y1, x2 - inset, y2)
        else:
            self.contacts(x1, y1 + inset, x2, y2 - inset)

    def ring(self, x1, y1, x2, y2, width=0.5):
        sides = [
            (x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
            (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2),
        ]
        for side in sides:
            self.tie("ptap", *side, inset=width)

    def write(self, output):
        problems = self.check_stubs()
        if problems:
            fail("metal1 stubs too close: " + "; ".join(problems))
        os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.gds2_write_timestamps = False
        self.layout.write(output, options)
        box = self.top.dbbox()
        print(f"{output}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
