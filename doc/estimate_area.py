"""Area of the drawn blocks, read from the GDS that make layout builds, and the whole IP's estimate."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["umatrim_core", "comparator", "buffer", "bias"]
BOUNDARY = (235, 4)

# The wiring between the blocks is not drawn yet, so the estimate adds a share of the blocks'
# area for it until the bank's floorplan places and straps them.
WIRING_SHARE = 0.25


def box(name):
    """Width and height in um of a block's boundary, or of its bounding box where it has none."""
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
    cell = layout.top_cell()
    boundary = layout.find_layer(*BOUNDARY)
    extent = cell.dbbox_per_layer(boundary) if boundary is not None else db.DBox()
    if extent.empty():
        extent = cell.dbbox()
    return extent.width(), extent.height()


def main(sequencer_die_area):
    rows = [(f"{name} (drawn, {width:.1f} x {height:.1f} um)", width * height)
            for name, (width, height) in ((name, box(name)) for name in BLOCKS)]
    rows.append(("sequencer (flow's die)", sequencer_die_area))
    blocks = sum(area for _, area in rows)
    total = blocks * (1 + WIRING_SHARE)

    print(f"# made by doc/estimate_area.py: each drawn block's boundary from build/gds, the sequencer's "
          f"die from the OpenROAD flow, and {WIRING_SHARE:.0%} of their sum for the wiring between them")
    for name, area in rows:
        print(f"{name:40s} {area:8.0f} um2")
    print(f"{'blocks':40s} {blocks:8.0f} um2")
    print(f"{'whole IP, with wiring':40s} {total:8.0f} um2 (about {total ** 0.5:.0f} um square)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: $PYTHON_EXE doc/estimate_area.py SEQUENCER_DIE_AREA_UM2")
    main(float(sys.argv[1]))
