# tunable_resistor: MOS resistor across the tank with its coupling cap, gate split and rhigh feeds
import klayout.db as db

from draw import device, metal, pin

GATPOLY = (5, 0)


def box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def place(top, cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(round(x * 1000), round(y * 1000))))


def draw(layout):
    top = layout.create_cell("tunable_resistor")

    def rect(layer, x1, y1, x2, y2):
        index = layout.layer(*layer) if isinstance(layer, tuple) else metal(layout, layer)
        top.shapes(index).insert(box(x1, y1, x2, y2))

    poly_contact = device(layout, "via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
    via1 = device(layout, "via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)
    stack_m5 = device(layout, "via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    stack_top = device(layout, "via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=2, vn_rows=2)

    # coupling capacitor, tank on the top plate
    place(top, device(layout, "cmim", w="26u", l="26u"), 0, 0)

    # resistor device, sources outside and drains shared
    nx, ny = 29.0, 4.0
    place(top, device(layout, "nmos", w="6.4u", l="0.8u", ng="4"), nx, ny)
    for x in (0.07, 2.43, 4.79):
        rect("Metal1", nx + x, 1.0, nx + x + 0.16, ny)
    for x in (1.33, 3.69):
        place(top, via1, nx + x, ny + 0.8)
    rect("Metal2", 27.65, ny + 0.65, 43.4, ny + 0.95)

    # gate strap over the finger ends
    rect(GATPOLY, nx + 0.34, ny + 1.78, nx + 4.68, ny + 2.18)
    for x in (0.74, 1.92, 3.10, 4.28):
        place(top, poly_contact, nx + x, ny + 1.98)
    rect("Metal1", nx + 0.34, ny + 1.85, 37.48, ny + 2.11)

    # substrate tap and vss rail
    place(top, device(layout, "ptap1", w="6u", l="0.8u"), 28.5, 0.6)
    rect("Metal1", 26.8, 0.5, 45.6, 1.5)

    # node: bottom plate tab down to the drains, up to the split capacitor
    rect("Metal5", 26.0, 10.0, 31.0, 12.0)
    place(top, stack_m5, 28.0, 11.0)
    rect("Metal2", 27.65, ny + 0.65, 28.35, 11.31)
    place(top, stack_top, 30.2, 11.0)
    rect("TopMetal1", 29.38, 10.18, 31.02, 14.6)

    # gate split capacitors
    place(top, device(layout, "cmim", w="5.3u", l="5.3u"), 29.0, 14.0)
    place(top, device(layout, "cmim", w="2.5u", l="2.5u"), 39.5, 14.75)
    rect("Metal5", 34.5, 15.2, 37.8, 16.8)

    # The gate rises to the split on Metal5, because wiring capacitance
    # from gate to vss adds to xcgs and unbalances the split.
    place(top, stack_m5, 35.55, ny + 1.98)
    rect("Metal5", 35.2, ny + 1.67, 35.9, 16.8)
    place(top, stack_top, 37.0, 16.0)
    rect("TopMetal1", 36.18, 15.18, 39.8, 16.82)

    # xcgs bottom plate to the rail
    rect("Metal5", 40.65, 0.6, 41.35, 14.5)
    place(top, stack_m5, 41.0, 1.0)

    # Segment lengths leave room for the 1.18 um that LVS counts for each
    # bend, so the feeds read 40 um and 100 um as in the schematic.

    # gate feed from width
    place(top, device(layout, "rhigh", w="0.5u", l="19.41u", b="1"), 37.0, 3.0)
    rect("Metal1", 37.02, 2.59, 37.48, ny + 2.11)
    place(top, via1, 37.93, 2.72)
    rect("Metal2", 37.78, -0.5, 38.08, 2.82)

    # DC hold of the node
    place(top, device(layout, "rhigh", w="0.5u", l="24.12u", b="3"), 43.0, 3.0)
    place(top, via1, 43.25, 2.72)
    rect("Metal2", 43.1, 2.62, 43.4, ny + 0.95)
    rect("Metal1", 45.06, 1.0, 45.52, 2.83)

    # ports
    pin(top, "TopMetal1", box(10.0, 10.0, 16.0, 16.0), "tank")
    pin(top, "Metal2", box(37.78, -0.5, 38.08, 0.3), "width")
    pin(top, "Metal1", box(36.0, 0.5, 38.0, 1.5), "vss")
    return top
