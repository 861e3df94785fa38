"""The model and drift command benches: block benches, the model, and three transistor writes."""

import argparse
import math
import sys

import numpy as np

from measure.waveform import RecordError, crossings, load, mean_over, value_at
from measure.writes import LOGIC_COLUMNS, TOLERANCE, describe, find_writes
from model import decks, equations, parameters
from model.spice import Environment, SimulationError, need, run

OUT_LEVELS = np.round(np.arange(0.70, 1.4001, 0.05), 3)   # stored range for leakage, V
FG_OFFSETS = (-0.02, -0.01, 0.0, 0.01, 0.02)               # fg against vrep, V
AC_FREQUENCY = 1e3
NOISE_BAND = (10.0, 1e5)
NOISE_LEVEL_TOLERANCE = 5e-3   # out's largest distance from the held level in the noise deck, V
COMP_EDGE = 15e-9        # comp's 10 to 90% rise when the ramp gives none, near its tt value


# HOLD TERMS
def hold_terms(found, frequency=AC_FREQUENCY):
    """Capacitances and conductances of the hold cell from one column of Y per driven node.

    Y_fo = -jwCi, Y_ff = jw(Ci + C_vdd + C_ground), Y_fd = -jwC_vdd, Y_of = gm - jwCi,
    Y_oo = gds_n + gds_p + jwC_out and Y_od = -(gm + gds_p), with f fg, o out, d VDD.
    """
    omega = 2 * math.pi * frequency
    y = {}
    for term in ("ff", "of", "fo", "oo", "fd", "od"):
        real, imaginary = need(found, [f"y_{term}_re", f"y_{term}_im"], "hold")
        y[term] = complex(real, imaginary)
    ci = -y["fo"].imag / omega
    c_total = y["ff"].imag / omega
    c_vdd = -y["fd"].imag / omega
    gm = y["of"].real
    gds_input = -y["od"].real - gm
    return {
        "ci_f": ci,
        "c_total_f": c_total,
        "c_vdd_f": c_vdd,
        "c_ground_f": c_total - ci - c_vdd,
        "gm_s": gm,
        "gds_input_s": gds_input,
        "gds_load_s": y["oo"].real - gds_input,
    }


def leakage_table(path):
    """Leakage into fg from the nested DC sweep: out inside, fg offset outside."""
    table = load(path, ["outv", "fgv", "vrepv", "leak"], scale="v-sweep")
    rows, columns = len(FG_OFFSETS), len(OUT_LEVELS)
    if table["leak"].size != rows * columns:
        raise RecordError(f"{path}: {table['leak'].size} points, not {rows * columns}")
    current = table["leak"].reshape(rows, columns)
    offsets = (table["fgv"] - table["vrepv"]).reshape(rows, columns)[:, 0]
    outs = table["outv"].reshape(rows, columns)[0]
    return {"out_v": outs.tolist(), "fg_offset_v": offsets.tolist(), "current_a": current.tolist()}


def measure_hold(env):
    found = run("hold", decks.hold(env, OUT_LEVELS, FG_OFFSETS, AC_FREQUENCY), env.folder)
    terms = hold_terms(found)
    terms["fg_v"], terms["fine_up_a"], terms["fine_down_a"] = need(
        found, ["fg_v", "fine_up_a", "fine_down_a"], "hold")
    terms["leakage"] = leakage_table(env.folder / "hold_leakage.txt")
    return terms


# CORE
def core_terms(record, vdd):
    """Fine ramp rate, recovery and pedestal at turn-off, and buffer lag on the same ramp."""
    time = record["time"]
    stops = crossings(time, record["up"], vdd / 2, rising=False)
    stops = stops[stops > decks.FINE_ON]
    if len(stops) != 1:
        raise RecordError(f"core: the fine current stopped {len(stops)} times, not once")
    stop = float(stops[0])
    window = (time > decks.FINE_ON + 2e-6) & (time < stop - 0.1e-6)
    out_line = np.polyfit(time[window], record["out"][window], 1)
    fg_line = np.polyfit(time[window], record["fg"][window], 1)
    settled = (stop + 2e-6, stop + 3e-6)

    # The step on out after turn-off, against its ramp extrapolated to the turn-off, is the
    # recovery plus the pedestal. fg returns to VDD - Vsg once the current stops, and its
    # rise is the recovery.
    step = mean_over(time, record["out"], *settled) - np.polyval(out_line, stop)
    recovery = mean_over(time, record["fg"], *settled) - np.polyval(fg_line, stop)
    rate = out_line[0]
    lead = record["out"] - record["vout"]
    before = mean_over(time, lead, decks.FINE_ON - 1e-6, decks.FINE_ON)
    ramping = mean_over(time, lead, decks.FINE_ON + 2e-6, stop - 0.1e-6)
    return {
        "ramp_rate_v_per_s": float(rate),
        "recovery_v": float(recovery),
        "pedestal_v": float(step - recovery),
        "buffer_lag_s": float((ramping - before) / rate),
    }


# COMPARATOR
def comparator_offsets(found, levels, vdd):
    """Trip offsets from the servo, and whether every copy reached its trip point."""
    offsets, at_trip = [], True
    for index in range(len(levels)):
        offset, comp = need(found, [f"offset{index}_v", f"comp{index}_v"], "offset")
        offsets.append(offset)
        at_trip = at_trip and abs(comp - vdd / 2) < 0.05 * vdd
    return offsets, at_trip


def comparator_noise(path):
    table = load(path, ["onoise_spectrum", "inoise_spectrum"], scale="frequency")
    gain = table["onoise_spectrum"] / table["inoise_spectrum"]
    return {"frequency_hz": table["frequency"].tolist(),
            "output_v_per_rthz": table["onoise_spectrum"].tolist(),
            "gain": gain.tolist()}


def ramp_terms(record, levels, offsets, rate, vdd):
    """Buffer lag, comparator lag and comp's 10 to 90% rise at each level on the fine ramp.

    A comparator that never trips gives a bound in place of its trip, with a note, and no rise.
    """
    time = record["time"]
    buffer_lags, comparator_lags, trips, rises, notes = [], [], [], [], []
    for index, level in enumerate(levels):
        source, vout = record[f"in{index}"], record[f"vout{index}"]
        target, comp = record[f"vtarget{index}"], record[f"comp{index}"]

        # Buffer lag: its output, less its own offset before the ramp, against its input.
        offset = mean_over(time, vout - source, 0.2e-6, decks.RAMP_START - 0.1e-6)
        source_cross = crossings(time, source, level, rising=True)
        vout_cross = crossings(time, vout - offset, level, rising=True)
        if len(source_cross) != 1 or len(vout_cross) != 1:
            raise RecordError(f"ramp: the buffer at {level:.2f} V did not follow the ramp")
        buffer_lags.append(float(vout_cross[0] - source_cross[0]))

        # Comparator: vout past vtarget where comp rises, less the offset, over the rate.
        edges = crossings(time, comp, vdd / 2, rising=True)
        edges = edges[edges > decks.RAMP_START]
        if comp[0] > vdd / 2:
            when = decks.RAMP_START
            notes.append(f"comparator at {level:.2f} V is high before the ramp, "
                         "so its trip is an upper bound")
        elif len(edges) == 0:
            when = time[-1]
            notes.append(f"comparator at {level:.2f} V never trips on the ramp, "
                         "so its trip is a lower bound")
        else:
            when = float(edges[0])
            starts = crossings(time, comp, 0.1 * vdd, rising=True)
            ends = crossings(time, comp, 0.9 * vdd, rising=True)
            starts, ends = starts[starts <= when], ends[ends >= when]
            if len(starts) and len(ends):
                rises.append(float(ends[0] - starts[-1]))
        trip = value_at(time, vout, when) - value_at(time, target, when)
        trips.append(trip)
        comparator_lags.append((trip - offsets[index]) / rate)
    return buffer_lags, comparator_lags, trips, rises, notes


def output_noise(path):
    table = load(path, ["onoise_spectrum"], scale="frequency")
    return {"frequency_hz": table["frequency"].tolist(),
            "density_v_per_rthz": table["onoise_spectrum"].tolist()}


# TRANSISTOR WRITES
def transistor_writes(record):
    """Each write's error, with the writes that failed and the log lines."""
    writes = find_writes(record)
    results, lines = [], []
    for write in writes:
        lines.append(describe(write))
        if write.read is not None:
            error = write.error
        else:
            # Without a read-back the output at the end of its slot stands for it.
            error = value_at(record["time"], record["vout"], write.end) - write.target
            lines.append(f"write {write.target:.3f} V has no read-back, "
                         f"its output at the end of its slot is {error * 1e3:+.3f} mV off")
        results.append((write, error))
    return results, lines


def agreement(model_errors, results):
    """Largest |model - transistor| error; a failed write makes it at least TOLERANCE."""
    worst = max(abs(model - error) for model, (_, error) in zip(model_errors, results))
    failed = sum(not write.ok for write, _ in results)
    return (max(worst, TOLERANCE) if failed else worst), failed


def name(level):
    return f"{level:.2f}".replace(".", "v")


# BENCHES
def model_bench(env):
    lines = []
    hold = measure_hold(env)

    levels = list(decks.LEVELS)
    found = run("offset", decks.offset(env, levels), env.folder)
    offsets, at_trip = comparator_offsets(found, levels, env.vdd)
    noise = {"at_trip": at_trip}
    if at_trip:
        noise.update(comparator_noise(env.folder / "comparator_noise.txt"))
    else:
        lines.append("the comparator did not reach its trip point under the servo: its offsets "
                     "are the servo's limits and its noise is not measured")

    rate = equations.fine_rate(hold["fine_up_a"], hold["ci_f"])
    run("ramp", decks.ramp(env, rate, levels), env.folder)
    columns = [f"{signal}{index}" for index in range(len(levels))
               for signal in ("in", "vout", "vtarget", "comp")]
    buffer_lags, comparator_lags, trips, rises, notes = ramp_terms(
        load(env.folder / "ramp.txt", columns), levels, offsets, rate, env.vdd)
    lines += notes

    # The pedestal moves with comp's edge: a 1 ns edge gave 0.28 mV at sf, and edges of 10 to
    # 200 ns about 0.04 mV. The core is therefore stopped with comp's own rise on the ramp.
    if rises:
        edge = float(np.mean(rises))
    else:
        edge = COMP_EDGE
        lines.append(f"comp never rose on the ramp, so the core is stopped with a "
                     f"{COMP_EDGE * 1e9:g} ns edge")
    run("core", decks.core(env, edge / 0.8), env.folder)
    core = core_terms(load(env.folder / "core.txt", ["out", "fg", "vout", "up"]), env.vdd)
    core["comp_rise_s"] = edge

    found = run("output_noise", decks.output_noise(env, *NOISE_BAND), env.folder)
    out_level, = need(found, ["noise_out_v"], "output_noise")
    if abs(out_level - decks.NOISE_LEVEL) > NOISE_LEVEL_TOLERANCE:
        raise SimulationError(f"output_noise.sp: out sits at {out_level:.4f} V, not at the held "
                              f"level of {decks.NOISE_LEVEL:g} V, so its density is not the hold's")
    density = output_noise(env.folder / "output_noise.txt")

    values = {
        "bench": "model", "corner": env.corner, "process": env.process,
        "vdd": env.vdd, "temp": env.temp,
        "hold": hold, "core": core,
        "comparator": {"levels_v": levels, "offset_v": offsets, "lag_s": comparator_lags,
                       "trip_v": trips, "noise": noise},
        "buffer": {"levels_v": levels, "lag_s": buffer_lags},
        "output_noise": density,
    }
    model = parameters.load(parameters.save(env.folder, values), "model")

    run("writes", decks.writes(env), env.folder)
    results, write_lines = transistor_writes(load(env.folder / "writes.txt", LOGIC_COLUMNS))
    lines += write_lines
    if len(results) != len(decks.TARGETS):
        raise RecordError(f"writes: {len(results)} writes found, not {len(decks.TARGETS)}")

    # The transistor writes go into the file too, for the report's comparison.
    values["transistor_writes"] = [
        {"target_v": write.target, "error_v": error, "ok": write.ok} for write, error in results]
    parameters.save(env.folder, values)
    report_lines, figures = report_model(model, results)
    return lines + report_lines, figures


def report_model(model, results):
    """Log lines and figures of the model against the transistor writes."""
    hold, comparator = model["hold"], model["comparator"]
    rate = equations.fine_rate(hold["fine_up_a"], hold["ci_f"])
    terms = [equations.write_error(model, write.target) for write, _ in results]
    total, failed = agreement([term.total for term in terms], results)

    lines = []
    if failed:
        lines.append(f"{failed} of {len(results)} transistor writes failed, so agreement_mv is "
                     f"printed as no less than the {TOLERANCE * 1e3:g} mV read-back tolerance")
    figures = {"agreement_mv": total * 1e3, "failed_writes": failed}
    for (write, error), term in zip(results, terms):
        label = name(write.target)
        lines.append(
            f"model {write.target:.3f} V: offset {term.offset * 1e3:+.3f}, comparator lag "
            f"{term.comparator_lag * 1e3:+.3f}, buffer lag {term.buffer_lag * 1e3:+.3f}, "
            f"recovery {term.recovery * 1e3:+.3f}, pedestal {term.pedestal * 1e3:+.3f}, "
            f"error {term.total * 1e3:+.3f} mV (trip {term.trip * 1e3:+.3f}, after the trip "
            f"{term.after_trip * 1e3:+.3f}); transistors {error * 1e3:+.3f} mV")
        figures[f"offset_{label}_mv"] = term.offset * 1e3
        figures[f"comparator_lag_{label}_mv"] = term.comparator_lag * 1e3
        figures[f"buffer_lag_{label}_mv"] = term.buffer_lag * 1e3
        figures[f"model_error_{label}_mv"] = term.total * 1e3
        figures[f"transistor_error_{label}_mv"] = error * 1e3
        if write.trip is not None:
            figures[f"transistor_trip_{label}_mv"] = (write.trip - write.target) * 1e3
        figures[f"model_trip_{label}_mv"] = term.trip * 1e3
    figures["recovery_mv"] = model["core"]["recovery_v"] * 1e3
    figures["pedestal_mv"] = model["core"]["pedestal_v"] * 1e3
    figures["model_error_max_mv"] = max(abs(term.total) for term in terms) * 1e3
    figures["transistor_error_max_mv"] = max(abs(error) for _, error in results) * 1e3
    figures["fine_rate_mv_per_us"] = rate * 1e-3
    figures["ramp_rate_mv_per_us"] = model["core"]["ramp_rate_v_per_s"] * 1e-3
    figures["comparator_lag_ns"] = max(comparator["lag_s"]) * 1e9
    figures["buffer_lag_ns"] = max(model["buffer"]["lag_s"]) * 1e9
    figures["buffer_lag_core_ns"] = model["core"]["buffer_lag_s"] * 1e9
    noise = comparator["noise"]
    if noise["at_trip"]:
        figures["comparator_noise_uv"] = equations.comparator_noise(
            noise["frequency_hz"], noise["output_v_per_rthz"], noise["gain"]) * 1e6
    density = model["output_noise"]
    figures["output_noise_uv"] = equations.noise_rms(
        density["frequency_hz"], density["density_v_per_rthz"], *NOISE_BAND) * 1e6
    figures.update(hold_figures(model))
    return lines, figures


def hold_figures(model):
    hold = model["hold"]
    ratio = equations.tracking(hold["gm_s"], hold["gds_load_s"], hold["gds_input_s"],
                               hold["ci_f"], hold["c_total_f"], hold["c_ground_f"])
    current = np.asarray(hold["leakage"]["current_a"])
    return {
        "ci_pf": hold["ci_f"] * 1e12,
        "tracking_db": equations.tracking_db(ratio),
        "leakage_max_pa": float(np.max(np.abs(current))) * 1e12,
        "droop_100us_mv": equations.worst_droop(model, 100e-6) * 1e3,
    }


def drift_bench(env):
    hold = measure_hold(env)
    path = parameters.save(env.folder, {"bench": "drift", "corner": env.corner,
                                        "process": env.process, "vdd": env.vdd,
                                        "temp": env.temp, "hold": hold})
    model = parameters.load(path, "drift")
    figures = {"droop_1ms_mv": equations.worst_droop(model, 1e-3) * 1e3, **hold_figures(model)}
    lines = [f"leakage into fg at {env.temp:g} C over out {OUT_LEVELS[0]:.2f} to "
             f"{OUT_LEVELS[-1]:.2f} V and fg within {max(FG_OFFSETS) * 1e3:g} mV of vrep"]
    return lines, figures


def main(argv=None):
    argv_parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    argv_parser.add_argument("bench", choices=["model", "drift"])
    args = argv_parser.parse_args(argv)
    try:
        env = Environment()
        lines, figures = (model_bench if args.bench == "model" else drift_bench)(env)
    except (SimulationError, RecordError, parameters.ParameterError, ValueError) as exc:
        print(f"model {args.bench}: {exc}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
