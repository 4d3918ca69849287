"""Known-answer layouts of the rule checks."""

import os

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)


def box(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def tie(layout, cell, left, bottom, right, top):
    box(layout, cell, ACTIV, left, bottom, right, top)
    box(layout, cell, PSD, left - 0.3, bottom - 0.3, right + 0.3, top + 0.3)


def write(folder, name, build, layout=None):
    layout = layout or db.Layout()
    layout.dbu = 0.001
    build(layout, layout.create_cell("TOP"))
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


# Backgrounds that give the other rule something to measure
def strap(layout, cell):
    box(layout, cell, METAL1, -200, -200, -199.8, -195)


def tied_nmos(layout, cell):
    box(layout, cell, ACTIV, -200, -200, -198, -199)
    tie(layout, cell, -195, -200, -194, -199)


# LU.b cases
def lu_pass(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 30, 1)
    tie_cell = layout.create_cell("TIE")
    tie(layout, tie_cell, 0, 0, 2, 1)
    cell.insert(db.DCellInstArray(tie_cell.cell_index(), db.DTrans(db.DVector(14, 3))))
    strap(layout, cell)


def lu_far_end(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 40, 1)
    box(layout, cell, ACTIV, -6, 0, -4, 1)
    tie(layout, cell, -3, 0, -2, 1)
    strap(layout, cell)


def lu_no_tie(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 5, 1)
    strap(layout, cell)


def lu_nwell_ignored(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 2, 1)
    tie(layout, cell, 5, 0, 6, 1)
    box(layout, cell, ACTIV, 100, 0, 140, 1)
    box(layout, cell, NWELL, 99, -1, 141, 2)
    strap(layout, cell)


def lu_tie_in_nwell(layout, cell):
    box(layout, cell, ACTIV, 0, 0, 2, 1)
    tie(layout, cell, 5, 0, 6, 1)
    box(layout, cell, NWELL, 4, -1, 7, 2)
    tie(layout, cell, 30, 0, 31, 1)
    strap(layout, cell)


def guard_ring(size, inner):
    """N+ square inside a p+ guard ring, farthest from the ring at its centre."""
    def build(layout, cell):
        ring = db.Region(db.Box(0, 0, size * 1000, size * 1000)) - db.Region(db.Box(1000, 1000, (size - 1) * 1000,
                                                                                     (size - 1) * 1000))
        cell.shapes(layout.layer(*ACTIV)).insert(ring)
        cell.shapes(layout.layer(*PSD)).insert(ring.sized(300))
        low, high = (size - inner) / 2, (size + inner) / 2
        box(layout, cell, ACTIV, low, low, high, high)
        strap(layout, cell)
    return build


# Wide-metal cases
def line_pair(layer, wide, narrow, space, run, wide_first=True, wide_left=True):
    """Vertical wide and narrow lines facing each other over the given run."""
    def build(layout, cell):
        wide_box = (0, -1, wide, run + 1)
        if wide_left:
            narrow_box = (wide + space, 0, wide + space + narrow, run)
        else:
            narrow_box = (-space - narrow, 0, -space, run)
        for shape in ([wide_box, narrow_box] if wide_first else [narrow_box, wide_box]):
            box(layout, cell, layer, *shape)
        tied_nmos(layout, cell)
    return build


def empty(layout, cell):
    pass


def metal_only(layout, cell):
    box(layout, cell, METAL1, 0, 0, 0.5, 5)


def nmos_only(layout, cell):
    tied_nmos(layout, cell)


ORDERS = [(True, True), (True, False), (False, True), (False, False)]

# Name, builder, exit status and figures; violation counts not listed must be zero
CASES = [
    ("lu_pass", lu_pass, 0, {"lu_b_worst_um": 14.3178, "lu_b_violations": 0, "wide_metal_worst_um": None}),
    ("lu_far_end", lu_far_end, 1, {"lu_b_worst_um": 42.0, "lu_b_violations": 1}),
    ("lu_no_tie", lu_no_tie, 1, {"lu_b_worst_um": float("inf"), "lu_b_violations": 1}),
    ("lu_nwell_ignored", lu_nwell_ignored, 0, {"lu_b_worst_um": 5.0, "lu_b_violations": 0}),
    ("lu_tie_in_nwell", lu_tie_in_nwell, 1, {"lu_b_worst_um": 30.0, "lu_b_violations": 1}),
    ("lu_ring_pass", guard_ring(30, 10), 0, {"lu_b_worst_um": 14.0, "lu_b_violations": 0}),
    ("lu_ring_centre", guard_ring(50, 40), 1, {"lu_b_worst_um": 24.0, "lu_b_violations": 1}),
]
for wide_first, wide_left in ORDERS:
    suffix = f"{'wide' if wide_first else 'narrow'}_first_wide_{'left' if wide_left else 'right'}"
    CASES += [
        (f"m1_miss_{suffix}", line_pair(METAL1, 0.5, 0.2, 0.2, 5, wide_first, wide_left), 1,
         {"metal1_e_violations": 1, "metal1_e_worst_um": 0.2, "wide_metal_worst_um": 0.2,
          "wide_metal_violations": 1, "lu_b_worst_um": 5.0}),
        (f"m3_miss_{suffix}", line_pair(METAL3, 0.5, 0.2, 0.23, 5, wide_first, wide_left), 1,
         {"metal3_e_violations": 1, "metal3_e_worst_um": 0.23, "wide_metal_worst_um": 0.23,
          "wide_metal_violations": 1}),
        (f"tm2_miss_{suffix}", line_pair(TOPMETAL2, 6, 2, 4.5, 60, wide_first, wide_left), 1,
         {"topmetal2_br_violations": 1, "topmetal2_br_worst_um": 4.5, "wide_metal_worst_um": 4.5,
          "wide_metal_violations": 1}),
    ]
CASES += [
    ("m1_pass", line_pair(METAL1, 0.5, 0.2, 0.25, 5), 0,
     {"metal1_e_worst_um": 0.25, "wide_metal_worst_um": 0.25, "wide_metal_violations": 0, "lu_b_worst_um": 5.0}),
    ("m1_short_run", line_pair(METAL1, 0.5, 0.2, 0.2, 0.9), 0,
     {"metal1_e_worst_um": None, "wide_metal_worst_um": None}),
    ("m1_run_at_limit", line_pair(METAL1, 0.5, 0.2, 0.2, 1.0), 0, {"metal1_e_worst_um": None}),
    ("m1_run_past_limit", line_pair(METAL1, 0.5, 0.2, 0.2, 1.01), 1, {"metal1_e_violations": 1}),
    ("m1_width_at_limit", line_pair(METAL1, 0.3, 0.2, 0.2, 5), 0, {"metal1_e_worst_um": None}),
    ("m1_both_wide", line_pair(METAL1, 0.5, 0.5, 0.2, 5), 1,
     {"metal1_e_violations": 1, "metal1_e_worst_um": 0.2}),
    ("m3_pass", line_pair(METAL3, 0.5, 0.2, 0.25, 5), 0,
     {"metal3_e_worst_um": 0.25, "wide_metal_worst_um": 0.25}),
    ("m3_short_run", line_pair(METAL3, 0.5, 0.2, 0.23, 0.9), 0, {"wide_metal_worst_um": None}),
    ("tm2_pass", line_pair(TOPMETAL2, 6, 2, 5.5, 60), 0,
     {"topmetal2_br_worst_um": 5.5, "wide_metal_worst_um": 5.5}),
    ("tm2_short_run", line_pair(TOPMETAL2, 6, 2, 4.5, 45), 0, {"wide_metal_worst_um": None}),
    ("m1_f_miss", line_pair(METAL1, 12, 2, 0.5, 12), 1,
     {"metal1_f_violations": 1, "metal1_f_worst_um": 0.5, "metal1_e_worst_um": None, "wide_metal_worst_um": 0.5}),
    ("m1_f_pass", line_pair(METAL1, 12, 2, 0.65, 12), 0, {"metal1_f_worst_um": 0.65}),
    ("m1_f_short_run", line_pair(METAL1, 12, 2, 0.5, 9.5), 0,
     {"metal1_f_worst_um": None, "wide_metal_worst_um": None}),
    ("m4_f_miss_wide_right", line_pair(METAL4, 12, 2, 0.5, 12, False, False), 1,
     {"metal4_f_violations": 1, "metal4_f_worst_um": 0.5}),
]

# Layouts that leave a rule with nothing to check
EMPTY_CASES = [("empty", empty), ("metal_only", metal_only), ("nmos_only", nmos_only)]
