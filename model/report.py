"""Write-error histograms and drift records from the parameter files of model and drift runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

from model import equations, parameters

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TARGETS = np.linspace(0.70, 1.40, 64)
NOISE_SEED = 1
DRIFT_STARTS = (0.70, 1.05, 1.40)
DRIFT_TIMES = (10e-3, 1.0)


def collect(folder):
    """Every parameter file under a run folder, by bench and corner."""
    found = {"model": {}, "drift": {}}
    for path in sorted(Path(folder).rglob(parameters.FILE_NAME)):
        values = parameters.load(path)
        if values["corner"] in found[values["bench"]]:
            raise parameters.ParameterError(f"{path}: a second {values['bench']} run at "
                                            f"{values['corner']}")
        found[values["bench"]][values["corner"]] = values
    for bench, runs in found.items():
        missing = [corner for corner in CORNERS if corner not in runs]
        if missing:
            raise parameters.ParameterError(f"{folder}: no {bench} run at {', '.join(missing)}")
    return found


def trip_noise(model):
    noise = model["comparator"]["noise"]
    if not noise["at_trip"]:
        raise parameters.ParameterError(f"{model['corner']}: the comparator's noise was not measured")
    return equations.comparator_noise(noise["frequency_hz"], noise["output_v_per_rthz"],
                                      noise["gain"])


def histograms(models):
    """Model write errors over TARGETS with the comparator's trip noise, per corner."""
    results = {}
    for index, corner in enumerate(CORNERS):
        model = models[corner]
        sigma = trip_noise(model)
        results[corner] = (sigma, equations.write_errors(model, TARGETS, sigma,
                                                         seed=NOISE_SEED + index))
    return results


def drifts(drift_runs):
    """Output against time from each start, for each record length, per corner."""
    return {corner: {(start, length): equations.drift(drift_runs[corner], start, length)
                     for start in DRIFT_STARTS for length in DRIFT_TIMES}
            for corner in CORNERS}


def text(command, models, drift_runs, errors, records):
    lines = [f"# made by make model-report: {command} (model, parameters from block benches "
             "on the extracted core and schematic blocks)", ""]

    lines += ["Write error of the model against the transistor writes (mV)", "",
              "| Corner | Target (V) | Offset | Comparator lag | Buffer lag | Recovery | "
              "Pedestal | Model | Transistors |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        model = models[corner]
        for write in model.get("transistor_writes", []):
            term = equations.write_error(model, write["target_v"])
            transistors = (f"{write['error_v'] * 1e3:+.3f}" +
                           ("" if write["ok"] else " (failed)"))
            lines.append(
                f"| {corner} | {write['target_v']:.2f} | {term.offset * 1e3:+.3f} | "
                f"{term.comparator_lag * 1e3:+.3f} | {term.buffer_lag * 1e3:+.3f} | "
                f"{term.recovery * 1e3:+.3f} | {term.pedestal * 1e3:+.3f} | "
                f"{term.total * 1e3:+.3f} | {transistors} |")

    lines += ["", f"Model write error over {TARGETS.size} targets from {TARGETS[0]:.2f} to "
              f"{TARGETS[-1]:.2f} V, with the comparator's trip noise added as a seeded",
              "Gaussian term. Its sigma is the comparator's .noise output at its trip point, "
              "taken in the model bench,", "integrated from 10 Hz to 1 GHz and divided by its "
              "DC gain, an estimate from .noise.", "",
              "| Corner | Trip noise sigma (uV) | Least (mV) | Mean (mV) | Largest (mV) | "
              "Supply tracking, hold cell (dB) |",
              "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        sigma, values = errors[corner]
        model = models[corner]
        hold = model["hold"]
        tracking = equations.tracking(hold["gm_s"], hold["gds_load_s"], hold["gds_input_s"],
                                      hold["ci_f"], hold["c_total_f"], hold["c_ground_f"])
        lines.append(f"| {corner} | {sigma * 1e6:.1f} | {values.min() * 1e3:+.3f} | "
                     f"{values.mean() * 1e3:+.3f} | {values.max() * 1e3:+.3f} | "
                     f"{equations.tracking_db(tracking):.1f} |")

    lines += ["", "Drift in hold at 70 C from fg leakage on the drawn core, "
              "dV/dt = Ileak(V)/Ci, without refresh (mV). Leakage was measured",
              "over 0.70 to 1.40 V, and the nearer end's value is used beyond. A record that "
              "reaches a rail stops there, and its time is given.", "",
              "| Corner | Ci (pF) | Leakage (pA) | Droop over 1 ms | Start (V) | "
              "After 10 ms | After 1 s |",
              "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        run = drift_runs[corner]
        current = np.asarray(run["hold"]["leakage"]["current_a"])
        for start in DRIFT_STARTS:
            cells = []
            for length in DRIFT_TIMES:
                time, level = records[corner][(start, length)]
                change = f"{(level[-1] - start) * 1e3:+.2f}"
                if time[-1] < length * (1 - 1e-9):
                    change += f" at {time[-1] * 1e3:.1f} ms"
                cells.append(change)
            lines.append(f"| {corner} | {run['hold']['ci_f'] * 1e12:.3f} | "
                         f"{np.abs(current).max() * 1e12:.3f} | "
                         f"{equations.worst_droop(run, 1e-3) * 1e3:.3f} | {start:.2f} | "
                         f"{cells[0]} | {cells[1]} |")
    return "\n".join(lines) + "\n"


def plot_histograms(errors, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(CORNERS), figsize=(8, 2.2), sharey=True, dpi=90)
    bins = np.linspace(min(values.min() for _, values in errors.values()) * 1e3 - 0.05,
                       max(values.max() for _, values in errors.values()) * 1e3 + 0.05, 25)
    for axis, corner in zip(axes, CORNERS):
        axis.hist(errors[corner][1] * 1e3, bins=bins, color="0.35")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("error (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("targets", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_drift(records, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(DRIFT_TIMES), figsize=(8, 2.6), dpi=90)
    for axis, length in zip(axes, DRIFT_TIMES):
        scale, unit = (1e3, "ms") if length < 0.1 else (1.0, "s")
        for corner in CORNERS:
            time, level = records[corner][(1.05, length)]
            axis.plot(time * scale, (level - 1.05) * 1e3, label=corner, linewidth=1)
        axis.set_xlabel(f"time ({unit})", fontsize=8)
        axis.set_ylabel("vout - 1.05 V (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].legend(fontsize=7, frameon=False)
    figure.suptitle("Hold drift at 70 C from 1.05 V, model", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.report")
    parser.add_argument("runs", help="output folder of the signoff sim runs")
    parser.add_argument("report")
    parser.add_argument("histograms")
    parser.add_argument("drift")
    parser.add_argument("--command", default="signoff sim (command not given)")
    args = parser.parse_args(argv)
    try:
        found = collect(args.runs)
        errors = histograms(found["model"])
        records = drifts(found["drift"])
        report = text(args.command, found["model"], found["drift"], errors, records)
    except (parameters.ParameterError, ValueError) as exc:
        print(f"model report: {exc}", file=sys.stderr)
        return 1
    Path(args.report).write_text(report)
    plot_histograms(errors, args.histograms)
    plot_drift(records, args.drift)
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
