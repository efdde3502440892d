# Seal frame around the block for the kit's fill macros, run by klayout -b

# The kit's fill macros fill only the holes of EdgeSeal, which a routed block
# lacks. We add a 1 um frame just outside the block before the fill and take it
# away afterwards, so the filled GDS keeps the block's own outline.

import pya

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
seal = layout.layer(39, 0)
width = round(1.0 / layout.dbu)

if mode == "add":
    if not pya.Region(top.begin_shapes_rec(seal)).is_empty():
        raise RuntimeError("the block already has EdgeSeal shapes")
    outline = top.bbox()
    top.shapes(seal).insert(pya.Region(outline.enlarged(width, width)) - pya.Region(outline))
elif mode == "remove":
    top.shapes(seal).clear()
else:
    raise ValueError(f"unknown mode {mode}")

layout.write(target)
