import os
import sys

import klayout.db as db

# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/dll_lines.py -rd out=build/layout
# Units are um. Devices are the kit's PCells (library SG13_dev) at the schematic's sizes.

OUT = globals().get("out") or "build/layout"

# LAYERS
L = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "m1pin": (8, 2), "m1txt": (8, 25),
    "v1": (19, 0), "m2": (10, 0), "m2pin": (10, 2), "m2txt": (10, 25),
}

# ROWS (y)
# vss rail and p tap | vctrl strap | nmos | signal track | pmos | vbp strap | vdd rail and n tap
VSS = (0.0, 0.6)
VCTRL = (0.90, 1.20)      # starve gate pads and their M2 strap
NBOT = 1.40               # nmos active bottom
SIG = (3.15, 3.45)        # M1 signal track between the rows; input gate contacts
PBOT = 3.70               # pmos active bottom
VBP = (7.40, 7.70)
VDD = (8.00, 8.60)
NW_BOT = 3.30             # 0.4 above the tallest nmos active (2.9)
TOP = VDD[1]

# COLUMN WIDTHS (x)
GAP = 0.30                # active to active
STARVE_W = 0.94           # l = 0.26 device
SWITCH_W = 0.81           # l = 0.13 device
CELL_W = STARVE_W + GAP + SWITCH_W + GAP
INV_W = SWITCH_W + GAP
SEG_W = 2 * CELL_W + INV_W


def box(cell, ly, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(*L[layer])).insert(db.DBox(x1, y1, x2, y2))


def label(cell, ly, layer, text, x1, y1, x2, y2):
    pin = {"m1": "m1pin", "m2": "m2pin"}[layer]
    txt = {"m1": "m1txt", "m2": "m2txt"}[layer]
    box(cell, ly, pin, x1, y1, x2, y2)
    cell.shapes(ly.layer(*L[txt])).insert(db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def device(ly, kind, w, l):
    c = ly.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": "1"})
    if c is None:
        sys.exit("dll_lines.py: no PCell %s in SG13_dev; set KLAYOUT_PATH to the kit's klayout folder" % kind)
    return c


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))


def contact(cell, ly, cx, cy, via=False):
    # poly pad, contact and M1 pad; with via, Via1 on it
    box(cell, ly, "gatpoly", cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
    box(cell, ly, "cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    box(cell, ly, "m1", cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
    if via:
        box(cell, ly, "v1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def rails(cell, ly, width):
    # supplies and bias straps, drawn across the cell's whole pitch so that neighbours join
    box(cell, ly, "m1", 0, VSS[0], width, VSS[1])
    box(cell, ly, "m1", 0, VDD[0], width, VDD[1])
    box(cell, ly, "m2", 0, VCTRL[0], width, VCTRL[1])
    box(cell, ly, "m2", 0, VBP[0], width, VBP[1])
    box(cell, ly, "nwell", 0, NW_BOT, width, TOP + 0.31)
    # taps under the rails, one contact every 0.6 um; 0.3 in from the cell's sides (well enclosure at a line end)
    box(cell, ly, "activ", 0.3, VSS[0] + 0.15, width - 0.3, VSS[1] - 0.15)
    box(cell, ly, "psd", 0.25, VSS[0] + 0.05, width - 0.25, VSS[1] - 0.05)
    box(cell, ly, "activ", 0.3, VDD[0] + 0.15, width - 0.3, VDD[1] - 0.15)
    n = int((width - 0.76) / 0.6) + 1
    x0 = (width - (n - 1) * 0.6) / 2
    for i in range(n):
        x = x0 + i * 0.6
        for y in ((VSS[0] + VSS[1]) / 2, (VDD[0] + VDD[1]) / 2):
            box(cell, ly, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def switch_pair(cell, ly, x, wn, wp, ncell, pcell):
    # nmos and pmos, l = 0.13, one gate from the signal track; drains joined by one M1 column
    place(cell, ncell, x, NBOT)
    place(cell, pcell, x, PBOT)
    box(cell, ly, "gatpoly", x + 0.34, NBOT + wn, x + 0.47, PBOT)
    contact(cell, ly, x + 0.19, (SIG[0] + SIG[1]) / 2)
    box(cell, ly, "gatpoly", x + 0.04, SIG[0], x + 0.47, SIG[1])
    box(cell, ly, "m1", x + 0.58, NBOT, x + 0.74, PBOT + wp)
    # output stub on the signal track, for the next input
    box(cell, ly, "m1", x + 0.58, SIG[0], x + SWITCH_W + GAP, SIG[1])


def build_cell(ly):
    # STARVED INVERTER (dll_cell): ns 1.5/0.26, ps 3.5/0.26, ni 0.5/0.13, pi 1/0.13
    c = ly.create_cell("dll_line_cell")
    ns = device(ly, "nmos", "1.5u", "0.26u")
    ps = device(ly, "pmos", "3.5u", "0.26u")
    ni = device(ly, "nmos", "0.5u", "0.13u")
    pi = device(ly, "pmos", "1u", "0.13u")
    rails(c, ly, CELL_W)
    # starve column
    place(c, ns, 0, NBOT)
    place(c, ps, 0, PBOT)
    box(c, ly, "m1", 0.07, VSS[1] - 0.1, 0.23, NBOT + 1.5)          # ns source to vss
    box(c, ly, "m1", 0.07, PBOT, 0.23, VDD[0] + 0.1)                # ps source to vdd
    box(c, ly, "gatpoly", 0.34, VCTRL[0] + 0.15, 0.60, NBOT)         # ns gate down to its pad
    contact(c, ly, 0.60, (VCTRL[0] + VCTRL[1]) / 2, via=True)
    box(c, ly, "gatpoly", 0.34, PBOT + 3.5, 0.60, VBP[0] + 0.15)     # ps gate up to its pad
    contact(c, ly, 0.60, (VBP[0] + VBP[1]) / 2, via=True)
    # switch column
    xs = STARVE_W + GAP
    switch_pair(c, ly, xs, 0.5, 1.0, ni, pi)
    box(c, ly, "m1", 0.71, NBOT, xs + 0.23, NBOT + 0.5)              # sn: ns drain to ni source
    box(c, ly, "m1", 0.71, PBOT, xs + 0.23, PBOT + 1.0)              # sp: ps drain to pi source
    # input: signal track into the switch gate
    box(c, ly, "m1", 0, SIG[0], xs + 0.34, SIG[1])
    return c


def build_inv(ly):
    # SEGMENT INVERTER: nmos 1/0.13, pmos 2/0.13
    c = ly.create_cell("dll_line_inv")
    n = device(ly, "nmos", "1u", "0.13u")
    p = device(ly, "pmos", "2u", "0.13u")
    rails(c, ly, INV_W)
    switch_pair(c, ly, 0, 1.0, 2.0, n, p)
    box(c, ly, "m1", 0, SIG[0], 0.34, SIG[1])                        # input from the cell before
    box(c, ly, "m1", 0.07, VSS[1] - 0.1, 0.23, NBOT + 1.0)
    box(c, ly, "m1", 0.07, PBOT, 0.23, VDD[0] + 0.1)
    return c


def build_seg(ly, cell, inv):
    # SEGMENT: two cells and the segment inverter, T/4 at lock
    c = ly.create_cell("dll_line_seg")
    place(c, cell, 0, 0)
    place(c, cell, CELL_W, 0)
    place(c, inv, 2 * CELL_W, 0)
    return c


def port_labels(top, ly, signals):
    label(top, ly, "m1", "vss", 0, VSS[0], 1.0, VSS[1])
    label(top, ly, "m1", "vdd", 0, VDD[0], 1.0, VDD[1])
    label(top, ly, "m2", "vctrl", 0, VCTRL[0], 1.0, VCTRL[1])
    label(top, ly, "m2", "vbp", 0, VBP[0], 1.0, VBP[1])
    for name, x in signals:
        label(top, ly, "m1", name, x, SIG[0], x + 0.2, SIG[1])


def build(out):
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    cell = build_cell(ly)
    inv = build_inv(ly)
    seg = build_seg(ly, cell, inv)

    # MASTER LINE: four segments, then a fifth as the output stage
    m = ly.create_cell("dll_master_line")
    for k in range(4):
        place(m, seg, k * SEG_W, 0)
    xo = 4 * SEG_W                      # output stage abuts the fourth segment
    place(m, seg, xo, 0)
    taps = [("tap%d" % k, k * SEG_W + 2 * CELL_W + 0.75) for k in range(4)]
    port_labels(m, ly, [("in", 0.0)] + taps + [("out", xo + 2 * CELL_W + 0.75)])

    # SLAVE LINE: one segment, the same drawn cell
    s = ly.create_cell("dll_slave_line")
    place(s, seg, 0, 0)
    port_labels(s, ly, [("in", 0.0), ("out", 2 * CELL_W + 0.75)])

    os.makedirs(out, exist_ok=True)
    for top in (m, s):
        path = os.path.join(out, top.name + ".gds")
        tmp = path[:-4] + ".tmp.gds"
        options = db.SaveLayoutOptions()
        options.select_cell(top.cell_index())
        ly.write(tmp, options)
        os.replace(tmp, path)
        print("%s: %.2f x %.2f um" % (path, top.dbbox().width(), top.dbbox().height()))


build(OUT)
