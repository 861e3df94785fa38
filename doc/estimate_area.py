"""Area estimate of the blocks that are not drawn, scaled from the drawn core."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE_AREA = 36.5 * 68.2          # drawn core, um2
CI_BLOCK = 33.0 * 33.0           # the 2 x 2 block of Ci units inside it, um2
MIM_MARGIN = 1.0                 # plate spacing around each capacitor, um
RESISTOR_SPACING = 3.0           # res_high_po bodies side by side, times their width

CORE_FILES = ["hold_cell", "write_source", "umatrim_core"]
BLOCK_FILES = ["buffer", "comparator", "bias"]


def devices(name):
    """Gate area of the MOS devices, plate area of the MIM capacitors and body area of the
    resistors in one block's netlist, in um2."""
    gate = plate = body = 0.0
    for line in (ROOT / "spice" / f"{name}.spice").read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        size = dict((key, float(value)) for key, value in re.findall(r"\b([wl])=([0-9.eE+-]+)", line))
        if "fet_01v8" in line:
            gate += size["w"] * size["l"]
        elif "cap_mim" in line:
            plate += (size["w"] + 2 * MIM_MARGIN) * (size["l"] + 2 * MIM_MARGIN)
        elif "res_" in line:
            body += size["w"] * RESISTOR_SPACING * size["l"]
    return gate, plate, body


def main(sequencer_die_area):
    # The drawn core sets the ratio of laid-out area to gate area for the MOS devices.
    core_gate = sum(devices(name)[0] for name in CORE_FILES)
    ratio = (CORE_AREA - CI_BLOCK) / core_gate
    rows = [("umatrim_core (drawn)", CORE_AREA)]
    for name in BLOCK_FILES:
        gate, plate, body = devices(name)
        rows.append((name, gate * ratio + plate + body))
    rows.append(("sequencer (flow's die)", sequencer_die_area))
    total = sum(area for _, area in rows)

    print(f"# made by doc/estimate_area.py: MOS gate area times {ratio:.2f} (the drawn core's "
          "ratio), MIM plates with 1 um margins, resistor bodies at 3 widths a pitch, the "
          "sequencer's die from the OpenROAD flow")
    for name, area in rows:
        print(f"{name:28s} {area:8.0f} um2")
    print(f"{'whole IP':28s} {total:8.0f} um2 (about {total ** 0.5:.0f} um square)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: estimate_area.py SEQUENCER_DIE_AREA_UM2")
    main(float(sys.argv[1]))
