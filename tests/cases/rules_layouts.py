import os
import sys

import klayout.db as db

STEP = 0.01

# layer, space, width, run, narrow neighbour width, slot pitch
SPACINGS = {
    "m1_e": ((8, 0), 0.22, 0.3, 1.0, 0.2, 20.0),
    "mn_e_metal2": ((10, 0), 0.24, 0.39, 1.0, 0.2, 20.0),
    "mn_e_metal3": ((30, 0), 0.24, 0.39, 1.0, 0.2, 20.0),
    "mn_e_metal4": ((50, 0), 0.24, 0.39, 1.0, 0.2, 20.0),
    "mn_e_metal5": ((67, 0), 0.24, 0.39, 1.0, 0.2, 20.0),
    "m1_f": ((8, 0), 0.6, 10.0, 10.0, 0.2, 40.0),
    "mn_f": ((10, 0), 0.6, 10.0, 10.0, 0.2, 40.0),
    "tm2_br": ((134, 0), 5.0, 5.0, 50.0, 2.0, 100.0),
}

ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
NWELL = (31, 0)


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def text(self, layer, label, x, y):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DText(label, x, y))

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


def line_pair(sheet, layer, x, y, space, width, run, narrow):
    sheet.box(layer, x, y, x + width, y + run)
    sheet.box(layer, x + width + space, y, x + width + space + narrow, y + run)


# twins at the limit: the space, the width and the run each exactly at it
def spacing_twins(sheet, key, y):
    layer, space, width, run, narrow, pitch = SPACINGS[key]
    line_pair(sheet, layer, 0.0, y, space, width + STEP, run + STEP, narrow)
    line_pair(sheet, layer, pitch, y, space - STEP, width, run + STEP, narrow)
    line_pair(sheet, layer, 2 * pitch, y, space - STEP, width + STEP, run, narrow)


def spacing_violation(sheet, key, y):
    layer, space, width, run, narrow, pitch = SPACINGS[key]
    line_pair(sheet, layer, 3 * pitch, y, space - STEP, width + STEP, run + STEP, narrow)


def tie(sheet, x, y, contact=True):
    sheet.box(ACTIV, x, y, x + 1.0, y + 1.0)
    sheet.box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    if contact:
        sheet.box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


# n+ reaching exactly 20 um from the tie's edge, and n+ in an nwell far from any tie
def latchup_twins(sheet, y):
    tie(sheet, 0.0, y)
    sheet.box(ACTIV, 1.5, y, 21.0, y + 1.0)
    sheet.box(NWELL, 60.0, y - 1.0, 90.0, y + 2.0)
    sheet.box(ACTIV, 62.0, y, 88.0, y + 1.0)


def latchup_violation(sheet, y):
    tie(sheet, 0.0, y)
    sheet.box(ACTIV, 1.5, y, 21.0 + STEP, y + 1.0)


def uncontacted_tie(sheet, y):
    tie(sheet, 0.0, y, contact=False)
    sheet.box(ACTIV, 1.5, y, 5.0, y + 1.0)


def band(index):
    return 200.0 * index


def main(folder):
    os.makedirs(folder, exist_ok=True)

    # clean
    sheet = Sheet("clean")
    latchup_twins(sheet, band(0))
    for index, key in enumerate(SPACINGS, start=1):
        spacing_twins(sheet, key, band(index))
    sheet.write(folder, "clean")

    # one violation each, beside its twins
    sheet = Sheet("lu_b")
    latchup_twins(sheet, band(0))
    latchup_violation(sheet, band(1))
    sheet.write(folder, "lu_b")

    sheet = Sheet("lu_b_uncontacted")
    latchup_twins(sheet, band(0))
    uncontacted_tie(sheet, band(1))
    sheet.write(folder, "lu_b_uncontacted")

    for key in SPACINGS:
        sheet = Sheet(key)
        spacing_twins(sheet, key, band(0))
        spacing_violation(sheet, key, band(0))
        sheet.write(folder, key)

    # layers present but unusable
    sheet = Sheet("text_only")
    spacing_twins(sheet, "m1_e", band(0))
    sheet.text((10, 0), "vcore", 0.0, 0.0)
    sheet.write(folder, "text_only")

    sheet = Sheet("unknown_datatype")
    spacing_twins(sheet, "m1_e", band(0))
    sheet.box((30, 7), 0.0, 0.0, 1.0, 1.0)
    sheet.write(folder, "unknown_datatype")

    sheet = Sheet("pin_only")
    spacing_twins(sheet, "m1_e", band(0))
    sheet.box((50, 2), 0.0, 0.0, 1.0, 1.0)
    sheet.write(folder, "pin_only")

    sheet = Sheet("activ_datatype")
    latchup_twins(sheet, band(0))
    sheet.box((1, 5), 0.0, 40.0, 1.0, 41.0)
    sheet.write(folder, "activ_datatype")

    # nothing on most layers, and two top cells
    sheet = Sheet("metal1_only")
    spacing_twins(sheet, "m1_e", band(0))
    sheet.write(folder, "metal1_only")

    sheet = Sheet("first")
    spacing_twins(sheet, "m1_e", band(0))
    sheet.layout.create_cell("second")
    sheet.write(folder, "two_tops")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rules_layouts.py FOLDER")
    main(sys.argv[1])
