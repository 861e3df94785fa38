"""Draws doc/write_tt.png from the write bench's record at tt.

Usage: python3 doc/plot_write.py RECORD [OUTPUT]
RECORD is write.txt from a run of the write bench, for example
build/signoff/umatrim/spec/write/tt/write.txt after `signoff run`.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, ".")
from measure.waveform import load  # noqa: E402
from measure.writes import LOGIC_COLUMNS, find_writes  # noqa: E402


def main(record_path, output="doc/write_tt.png"):
    record = load(record_path, LOGIC_COLUMNS)
    time = record["time"] * 1e6
    writes = find_writes(record)

    figure, (whole, detail) = plt.subplots(1, 2, figsize=(9, 3.2), dpi=100,
                                          gridspec_kw={"width_ratios": [2, 1]})
    whole.plot(time, record["vout"], lw=0.8, label="vout")
    whole.plot(time, record["vtarget"], lw=0.8, ls="--", label="vtarget")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V")
    whole.set_title("Write pattern at tt, extracted blocks")
    whole.legend(loc="upper center", fontsize=8)

    errors = [write.error * 1e3 for write in writes]
    detail.plot([write.target for write in writes], errors, "o", ms=4)
    detail.axhline(2, color="gray", lw=0.8, ls=":")
    detail.set_ylim(-0.5, 2.5)
    detail.set_xlabel("target (V)")
    detail.set_ylabel("error 5 us after done (mV)")
    detail.set_title("Write error")

    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
