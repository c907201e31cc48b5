"""Counts the markers of the MIM rule capm.10: capm must not straddle nwell, diff, tap, poly, li1 or met1,
nor lie over them in part or whole."""
import sys

import klayout.db as db

# HEADER record opening every GDS stream
GDS_HEADER = b"\x00\x06\x00\x02"
CAPM = (89, 44)

# Layers as the kit's KLayout deck reads them
LAYERS = (("nwell", 64, 20), ("diff", 65, 20), ("tap", 65, 44), ("poly", 66, 20),
          ("li1", 67, None), ("met1", 68, None))
# The deck's wildcard: every datatype but labels (5) and vias (44)
WILDCARD_EXCLUDED = (5, 44)


def fail(message):
    sys.exit(f"capm10: {message}")


def region(layout, top, layer, datatype):
    shapes = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer != layer:
            continue
        if (datatype is None and info.datatype not in WILDCARD_EXCLUDED) or info.datatype == datatype:
            shapes += db.Region(top.begin_shapes_rec(index))
    return shapes


if len(sys.argv) != 2:
    fail("usage: capm10.py FILE.gds")
path = sys.argv[1]

# Input checks
try:
    with open(path, "rb") as stream:
        header = stream.read(len(GDS_HEADER))
except OSError as error:
    fail(f"cannot read {path}: {error.strerror}")
if header != GDS_HEADER:
    fail(f"{path} is not a GDS file")
layout = db.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    fail(f"cannot read {path}: {error}")
tops = layout.top_cells()
if len(tops) != 1:
    fail(f"{path} has {len(tops)} top cells, expected one")
top = tops[0]
capm = region(layout, top, *CAPM)
if capm.is_empty():
    fail(f"{path} has no capm ({CAPM[0]}/{CAPM[1]}) under {top.name}")

# The kit's deck codes the rule as the edges of capm AND layer off the capm edges, which misses a
# layer under the whole MIM, so each overlap also counts once.
counts = {}
for name, layer, datatype in LAYERS:
    overlap = capm & region(layout, top, layer, datatype)
    counts[name] = (overlap.edges() - capm.edges()).count()
    counts[f"{name}_overlap"] = overlap.count()

print(f"capm10_markers = {sum(counts.values())}")
for name, count in counts.items():
    if count:
        print(f"{name} = {count}")
