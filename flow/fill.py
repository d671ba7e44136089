# ============================================================================
# fill.py  kit's active and metal fill over a block
# ============================================================================
import os
import sys
from pathlib import Path

import pya

KIT = "ihp-sg13g2"
MACROS = ("ActGatP", "Metal", "TopMetal")
MACRO_FOLDER = "libs.tech/klayout/tech/macros"
EDGE_SEAL = (39, 0)
DIE = ((189, 4), (189, 0))
RING_WIDTH = 2.0
FILL_LAYERS = (
    ("Activ",      1),
    ("GatPoly",    5),
    ("Metal1",     8),
    ("Metal2",    10),
    ("Metal3",    30),
    ("Metal4",    50),
    ("Metal5",    67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
)
FILL_DATATYPE = 22


def refuse(message):
    print(f"fill: {message}", file=sys.stderr)
    sys.exit(1)


def shape_count(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return 0
    return sum(1 for _ in cell.begin_shapes_rec(index).each())


# ----------------------------------------------------------------------------
# Input and output
# ----------------------------------------------------------------------------

view = pya.CellView.active()
if not view.is_valid():
    refuse("no input layout was loaded (klayout -zz -n sg13g2 -r flow/fill.py -rd output=OUT.gds IN.gds)")
source = Path(view.filename())
if not source.is_file():
    refuse(f"input {source} is missing")

target = globals().get("output")
if not target:
    refuse("no output given (-rd output=OUT.gds)")
target = Path(target)
if target.resolve() == source.resolve() or (target.exists() and target.samefile(source)):
    refuse(f"output {target} is the input; the unfilled layout would be lost")

root = os.environ.get("PDK_ROOT")
if not root:
    refuse("PDK_ROOT is not set, so the kit's fill macros cannot be found")
# the kit is fixed, as PDK may name another one on the same machine
folder = Path(root) / KIT / MACRO_FOLDER
macros = [folder / f"sg13g2_filler_{name}.lym" for name in MACROS]
for macro in macros:
    if not macro.is_file():
        refuse(f"fill macro {macro} is missing")

layout = view.layout()
if len(layout.top_cells()) != 1:
    names = ", ".join(cell.name for cell in layout.top_cells())
    refuse(f"{source} holds {len(layout.top_cells())} top cells ({names}), not one block")
top = layout.top_cell()

# a real seal ring must survive, so refuse rather than clear it afterwards
if shape_count(layout, top, *EDGE_SEAL):
    refuse(f"{source} already holds EdgeSeal shapes on {EDGE_SEAL[0]}/{EDGE_SEAL[1]}")

# ----------------------------------------------------------------------------
# Outline
# ----------------------------------------------------------------------------

# Fill goes inside the die area (prBoundary 189/4, where the router writes
# DIEAREA) of the top cell itself, because the bounding box can reach past the
# die where pins stick out and fill there would land on a neighbour's area.
# The bounding box serves only for a layout without a die shape.
outline = pya.Region()
outline_name = "bounding box"
for layer, datatype in DIE:
    index = layout.find_layer(layer, datatype)
    if index is not None and not top.shapes(index).is_empty():
        outline = pya.Region(top.shapes(index))
        outline_name = f"die shape {layer}/{datatype}"
        break
if outline.is_empty():
    outline = pya.Region(top.bbox())
outline.merge()
if outline.is_empty():
    refuse(f"{source} top cell {top.name} is empty")

# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------

before = {name: shape_count(layout, top, layer, FILL_DATATYPE) for name, layer in FILL_LAYERS}

seal = layout.layer(*EDGE_SEAL)
width = int(round(RING_WIDTH / layout.dbu))
ring = pya.Region(outline.bbox().enlarged(width, width)) - outline
top.shapes(seal).insert(ring)

for macro in macros:
    print(f"fill: running {macro.name}")
    try:
        pya.Macro(str(macro)).run()
    except RuntimeError as error:
        refuse(f"{macro.name} failed: {error}")

layout = pya.CellView.active().layout()
top = layout.top_cell()
seal = layout.find_layer(*EDGE_SEAL)
top.shapes(seal).clear()
if shape_count(layout, top, *EDGE_SEAL):
    refuse("the temporary EdgeSeal ring could not be removed")
layout.delete_layer(seal)

added = {name: shape_count(layout, top, layer, FILL_DATATYPE) - before[name] for name, layer in FILL_LAYERS}
if not sum(added.values()):
    refuse(f"the kit's macros added no fill inside the {outline_name} of {top.name}")

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

layout.write(str(target))

box = outline.bbox().to_dtype(layout.dbu)
print(f"fill: {top.name} filled inside its {outline_name} {box}")
print(f"  {'layer':<10}  {'gds':>6}  {'added':>6}")
for name, layer in FILL_LAYERS:
    print(f"  {name:<10}  {layer:>3}/{FILL_DATATYPE}  {added[name]:>6}")
print(f"fill: {sum(added.values())} fill shapes written to {target}")
