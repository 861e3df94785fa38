import argparse
import os
import sys
from pathlib import Path

from measure import replay
from measure.benches import COLUMNS, corner_header, report, run
from measure.coupling import capacitors, coupling
from measure.flow import FLOW, flow_figures
from measure.waveform import RecordError, load, run_dir


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=sorted([*COLUMNS, "coupling", "flow", "replay"]))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--band-ua", nargs=2, type=float, default=[0.3, 0.9],
                        help="start-up current band in uA")
    parser.add_argument("--max-step-ns", type=float, default=replay.MAX_STEP * 1e9,
                        help="replay only: the transient's step ceiling, for a step check on a write run")
    parser.add_argument("--trtol", type=float, default=replay.TRTOL,
                        help="replay only: ngspice's truncation-error tolerance")
    args = parser.parse_args()

    try:
        folder = args.folder or run_dir()
        if args.bench == "coupling":
            for name, value in coupling(capacitors(f"{folder}/cells.spice", "umatrim_core")).items():
                print(f"{name} = {value:.6g}")
            return 0
        if args.bench == "flow":
            report(*flow_figures(FLOW, folder))
            return 0
        if args.bench == "replay":
            record = load(Path(folder) / "write.txt", COLUMNS["write"])
            again = Path(folder) / f"replay_{args.max_step_ns:g}ns_trtol{args.trtol:g}"
            again.mkdir(exist_ok=True)
            report(*replay.replay_figures(record, corner_header(folder), replay.NETLIST, again,
                                          args.max_step_ns * 1e-9, args.trtol))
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
