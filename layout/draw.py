# Draws one block of the hogpulse core from IHP's PCells: klayout -zz -rd block=NAME -rd out=FILE -r layout/draw.py
import importlib
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

# drawing, pin and text datatypes of the metals
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}


def metal(layout, name, purpose="drawing"):
    datatype = {"drawing": 0, "pin": 2, "text": 25}[purpose]
    return layout.layer(METALS[name], datatype)


def device(layout, name, **params):
    """A static copy of one SG13_dev PCell; parameters as strings, such as w='2u'."""
    library = db.Library.library_by_name("SG13_dev", "sg13g2")
    if library is None:
        raise RuntimeError("SG13_dev PCell library not loaded: run under klayout with KLAYOUT_PATH set")
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise RuntimeError(f"no PCell {name} in SG13_dev")
    values = [params.pop(p.name, p.default) for p in declaration.get_parameters()]
    if params:
        raise RuntimeError(f"unknown parameters for {name}: {sorted(params)}")
    variant = layout.add_pcell_variant(library, declaration.id(), values)
    return layout.cell(layout.convert_cell_to_static(variant))


def pin(cell, layer_name, box, text):
    """Port shape and label on metal, in the top cell."""
    layout = cell.layout()
    cell.shapes(metal(layout, layer_name)).insert(box)
    cell.shapes(metal(layout, layer_name, "pin")).insert(box)
    cell.shapes(metal(layout, layer_name, "text")).insert(db.Text(text, db.Trans(box.center())))


def main(block, out):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    module = importlib.import_module(block)
    top = module.draw(layout)
    if top.name != block:
        raise RuntimeError(f"top cell is {top.name}, expected {block}")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)


if __name__ == "__main__":
    main(block, out)  # noqa: F821  (set by klayout -rd)
