import pya

# with library set, the named cell is copied from that GDS library instead of drawn by a PCell
layout = pya.Layout()
if "library" in globals():
    source = pya.Layout()
    source.read(library)
    layout.dbu = source.dbu
    top = layout.create_cell(name)
    top.copy_tree(source.cell(cell))
else:
    values = dict(item.split("=", 1) for item in params.split())
    variant = layout.create_cell(cell, "SG13_dev", values)
    if variant is None:
        raise SystemExit(f"no PCell {cell} in SG13_dev")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)

layout.write(out)
