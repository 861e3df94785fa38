import argparse
import os
import sys

from measure.benches import COLUMNS, run
from measure.coupling import capacitors, coupling
from measure.waveform import RecordError, run_dir


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=sorted([*COLUMNS, "coupling"]))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--band-ua", nargs=2, type=float, default=[0.3, 0.9],
                        help="start-up current band in uA")
    args = parser.parse_args()

    try:
        folder = args.folder or run_dir()
        if args.bench == "coupling":
            for name, value in coupling(capacitors(f"{folder}/cells.spice", "umatrim_core")).items():
                print(f"{name} = {value:.6g}")
            return 0
        ramp = os.environ.get("SIGNOFF_RAMP_US")
        run(args.bench, folder, ramp_us=float(ramp) if ramp else None,
            band=(args.band_ua[0] * 1e-6, args.band_ua[1] * 1e-6))
    except RecordError as exc:
        print(f"measure {args.bench}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
