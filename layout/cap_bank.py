# Capacitor bank: one switched unit repeated in a two-row common-centroid array
import klayout.db as db

from draw import device, metal, pin

# Bits per slot, each row left to right. The pattern of row 1 is that of row 0 turned by
# 180 degrees, so every bit's centroid sits at the array centre. "F" is the fixed capacitor.
PLACEMENT = [[3, 2, 3, 0, 1, 3, 2, 3],
             [3, 2, 3, 1, "F", 3, 2, 3]]

UNIT_WIDTH = 15.0
AXIS = 56.0          # rows mirror about this line, across the shared drain buses
CAP_BUS_Y = 0.6      # centre of the cap0 bus, the others follow at BUS_PITCH
DRAIN_BUS_Y = 54.2   # centre of the d0 bus
BUS_PITCH = 1.2
BUS_WIDTH = 0.6

# unit features, row 0 coordinates
GATE_RES_X = 0.4
GATE_RES_Y = 6.0
SWITCH_X = 3.0
SWITCH_Y = 46.6
MIM_X = 6.2
MIM_TOP = 44.2
UNIT_CAP = (4.0, 6.5)     # w, l as in the schematic
FIXED_CAP = (2.95, 2.95)
MIM_Y = MIM_TOP - UNIT_CAP[1]
PTAP_Y = 52.2
STUB_X = 7.9

LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "Via1": (19, 0), "Via2": (29, 0),
          "Via3": (49, 0), "Via4": (66, 0)}


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


def layer(layout, name):
    if name in LAYERS:
        return layout.layer(*LAYERS[name])
    return metal(layout, name)


def vias(cell, name, x1, y1, x2, y2, size=0.19, space=0.25):
    """Fill a rectangle with square vias, centred."""
    shapes = cell.shapes(layer(cell.layout(), name))
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch) + 1)
    x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * pitch
            y = y0 + j * pitch
            shapes.insert(box(x, y, x + size, y + size))


def place(cell, child, x, y):
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(um(x), um(y))))


def draw_unit(layout):
    unit = layout.create_cell("cap_bank_unit")
    shapes = lambda name: unit.shapes(layer(layout, name))

    # gate feed, switch and capacitor
    place(unit, device(layout, "rhigh", w="0.5u", l="40u"), GATE_RES_X, GATE_RES_Y)
    switch = device(layout, "nmos", w="110u", l="0.13u", ng="22")
    place(unit, switch, SWITCH_X, SWITCH_Y)
    place(unit, device(layout, "cmim", w=f"{UNIT_CAP[0]}u", l=f"{UNIT_CAP[1]}u"), MIM_X, MIM_Y)

    # gate strap under the fingers, contacted at its left end
    base = SWITCH_Y
    shapes("GatPoly").insert(box(SWITCH_X - 1.07, base - 0.5, SWITCH_X + 11.18, base - 0.18))
    vias(unit, "Cont", SWITCH_X - 1.0, base - 0.42, SWITCH_X - 0.84, base - 0.26, size=0.16)
    shapes("Metal1").insert(box(GATE_RES_X + 0.02, base - 0.47, SWITCH_X - 0.79, base - 0.21))

    # sources up to the substrate tie, drains down to a strap
    fingers = [f.bbox() for f in db.Region(switch.begin_shapes_rec(metal(layout, "Metal1"))).each()]
    fingers.sort(key=lambda b: b.left)
    for index, finger in enumerate(fingers):
        left = SWITCH_X + finger.left / 1000
        right = SWITCH_X + finger.right / 1000
        if index % 2 == 0:
            shapes("Metal1").insert(box(left, base + 4.9, right, PTAP_Y + 0.5))
        else:
            shapes("Metal1").insert(box(left, base - 1.2, right, base + 0.1))
    drain_left = SWITCH_X + fingers[1].left / 1000
    drain_right = SWITCH_X + fingers[-2].right / 1000
    shapes("Metal1").insert(box(drain_left, base - 1.2, drain_right, base - 0.7))
    vias(unit, "Via1", drain_left, base - 1.2, drain_right, base - 0.7)
    shapes("Metal2").insert(box(drain_left, base - 1.2, drain_right, base - 0.7))

    # drain stack up to the capacitor's bottom plate
    stack = (MIM_X, base - 2.0, MIM_X + 4.0, base - 1.0)
    shapes("Metal2").insert(box(*stack))
    for name in ("Metal3", "Metal4"):
        shapes(name).insert(box(*stack))
    shapes("Metal5").insert(box(MIM_X - 0.6, MIM_TOP, MIM_X + UNIT_CAP[0] + 0.6, base - 1.0))
    for name in ("Via2", "Via3", "Via4"):
        vias(unit, name, stack[0] + 0.3, stack[1] + 0.3, stack[2] - 0.3, stack[3] - 0.3)
    return unit


def draw_fixed(layout):
    fixed = layout.create_cell("cap_bank_fixed")
    shapes = lambda name: fixed.shapes(layer(layout, name))
    place(fixed, device(layout, "cmim", w=f"{FIXED_CAP[0]}u", l=f"{FIXED_CAP[1]}u"), MIM_X, MIM_TOP - FIXED_CAP[1])

    # bottom plate down to the substrate tie
    shapes("Metal5").insert(box(6.0, MIM_TOP, 9.0, PTAP_Y + 0.9))
    for name in ("Metal2", "Metal3", "Metal4"):
        shapes(name).insert(box(6.0, PTAP_Y + 0.1, 9.0, PTAP_Y + 0.9))
    for name in ("Via1", "Via2", "Via3", "Via4"):
        vias(fixed, name, 6.2, PTAP_Y + 0.3, 8.8, PTAP_Y + 0.7)
    return fixed


def draw(layout):
    top = layout.create_cell("cap_bank")
    unit = draw_unit(layout)
    fixed = draw_fixed(layout)
    shapes = lambda name: top.shapes(layer(layout, name))
    columns = len(PLACEMENT[0])
    width = columns * UNIT_WIDTH

    def row_box(row, x1, y1, x2, y2):
        if row == 0:
            return box(x1, y1, x2, y2)
        return box(x1, 2 * AXIS - y2, x2, 2 * AXIS - y1)

    # units and the fixed capacitor
    for row, bits in enumerate(PLACEMENT):
        for column, bit in enumerate(bits):
            x = column * UNIT_WIDTH
            child = fixed if bit == "F" else unit
            if row == 0:
                transform = db.Trans(um(x), 0)
            else:
                transform = db.Trans(db.Trans.M0, um(x), um(2 * AXIS))
            top.insert(db.CellInstArray(child.cell_index(), transform))
            if bit == "F":
                continue

            # gate feed to its cap bus on Metal2, drain stack to its drain bus on Metal3
            bus = CAP_BUS_Y + BUS_PITCH * bit
            shapes("Metal1").insert(row_box(row, x + GATE_RES_X + 0.02, bus - 0.25, x + GATE_RES_X + 0.48, GATE_RES_Y - 0.15))
            via = row_box(row, x + GATE_RES_X + 0.02, bus - 0.25, x + GATE_RES_X + 0.48, bus + 0.25)
            vias(top, "Via1", via.left / 1000, via.bottom / 1000, via.right / 1000, via.top / 1000)
            # the drain buses are shared, so row 1 reaches them at the same height as row 0
            drain = DRAIN_BUS_Y + BUS_PITCH * bit
            stack = SWITCH_Y - 2.0 if row == 0 else 2 * AXIS - SWITCH_Y + 2.0
            shapes("Metal4").insert(box(x + STUB_X, min(stack, drain - 0.3), x + STUB_X + 0.6, max(stack, drain + 0.3)))
            vias(top, "Via3", x + STUB_X, drain - 0.3, x + STUB_X + 0.6, drain + 0.3)

    # substrate ties along both rows, strapped together at the ends
    tie = device(layout, "ptap1", w=f"{width + 15.0:.2f}u", l="1u")
    place(top, tie, -2.0, PTAP_Y)
    top.insert(db.CellInstArray(tie.cell_index(), db.Trans(db.Trans.M0, um(-2.0), um(2 * AXIS - PTAP_Y))))
    for x in (-2.0, width + 12.0):
        shapes("Metal1").insert(box(x, PTAP_Y + 0.5, x + 1.0, 2 * AXIS - PTAP_Y - 0.5))

    # cap buses on Metal2 in both rows, joined on Metal3 at the left
    for bit in range(4):
        joiner = -4.0 - 1.2 * bit
        for row in (0, 1):
            y = CAP_BUS_Y + BUS_PITCH * bit
            shapes("Metal2").insert(row_box(row, joiner, y - BUS_WIDTH / 2, width, y + BUS_WIDTH / 2))
            via = row_box(row, joiner, y - 0.3, joiner + 0.6, y + 0.3)
            vias(top, "Via2", via.left / 1000, via.bottom / 1000, via.right / 1000, via.top / 1000)
        y1 = CAP_BUS_Y + BUS_PITCH * bit - 0.3
        joiner_box = box(joiner, y1, joiner + 0.6, 2 * AXIS - y1)
        pin(top, "Metal3", joiner_box, f"cap{bit}")

    # drain buses on Metal3, shared by both rows
    pulldown_x = width + 3.0
    for bit in range(4):
        y = DRAIN_BUS_Y + BUS_PITCH * bit
        shapes("Metal3").insert(box(0.0, y - BUS_WIDTH / 2, pulldown_x + 2.0 * bit + 1.0, y + BUS_WIDTH / 2))

    # drain pull-downs at the right, tops to the drain buses, bottoms to vss
    for bit in range(4):
        x = pulldown_x + 2.0 * bit
        place(top, device(layout, "rhigh", w="0.5u", l="40u"), x, GATE_RES_Y)
        head = GATE_RES_Y + 40.0
        for name in ("Metal1", "Metal2"):
            shapes(name).insert(box(x + 0.02, head + 0.15, x + 0.48, head + 0.75))
        shapes("Metal3").insert(box(x - 0.05, head + 0.15, x + 0.55, head + 0.75))
        shapes("Metal4").insert(box(x - 0.05, head + 0.15, x + 0.55, DRAIN_BUS_Y + BUS_PITCH * bit + 0.3))
        for name in ("Via1", "Via2"):
            vias(top, name, x + 0.02, head + 0.3, x + 0.48, head + 0.75)
        vias(top, "Via3", x - 0.05, head + 0.2, x + 0.55, head + 0.75)
        y = DRAIN_BUS_Y + BUS_PITCH * bit
        vias(top, "Via3", x - 0.05, y - 0.3, x + 0.55, y + 0.3)
        shapes("Metal1").insert(box(x + 0.02, GATE_RES_Y - 1.4, x + 0.48, GATE_RES_Y - 0.15))
    vss_x2 = pulldown_x + 9.0
    shapes("Metal1").insert(box(pulldown_x + 0.02, GATE_RES_Y - 1.4, vss_x2, GATE_RES_Y - 0.9))
    shapes("Metal1").insert(box(vss_x2 - 1.0, GATE_RES_Y - 1.4, vss_x2, PTAP_Y + 0.5))
    pin(top, "Metal1", box(-2.0, PTAP_Y + 0.2, 2.0, PTAP_Y + 0.8), "vss")

    # tank on TopMetal1 over every row of capacitors
    for row in (0, 1):
        shapes("TopMetal1").insert(row_box(row, -9.0, MIM_Y + 0.38, width, MIM_TOP - 0.38))
    pin(top, "TopMetal1", box(-9.0, MIM_Y + 0.38, -7.0, 2 * AXIS - MIM_Y - 0.38), "tank")
    return top
