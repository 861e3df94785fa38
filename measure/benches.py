"""Figures of the system benches, printed as name = number for signoff."""

import math
import os
from pathlib import Path

import numpy as np

from measure import replay
from measure.waveform import RecordError, crossings, load, mean_over, value_at
from measure.writes import LOGIC_COLUMNS, READ_DELAY, describe, find_writes, logic_level

HOLD_TIME = 100e-6        # droop interval after the read-back
SUPPLY_WINDOW = 3e-6      # averaging window either side of a supply step
SUPPLY_SETTLE = 7e-6      # wait after a supply step before averaging
HOLD_SETTLE = 10e-6       # the analog holding current is taken from this long after done
HOLD_LEAST = 2e-6         # over at least this long


def report(lines, figures):
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def corner_header(folder):
    """The corner's models, temperature and parameters for a deck of the post step's own.

    signoff writes $SIGNOFF_HEADER for a command alone, so after a deck it is taken from the
    deck that signoff ran, whose lines ahead of its cells are that header.
    """
    given = os.environ.get("SIGNOFF_HEADER")
    if given and Path(given).is_file():
        return Path(given)
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise RecordError(f"neither $SIGNOFF_HEADER nor {deck} exists")
    lines = deck.read_text().split("\n")
    if ".include cells.spice" not in lines:
        raise RecordError(f"{deck}: no header ahead of its cells")
    header = lines[1:lines.index(".include cells.spice")]
    if not any(line.startswith(".temp ") for line in header) or not any(
            line.startswith(".param vdd=") for line in header):
        raise RecordError(f"{deck}: its header has no .temp or no vdd")
    path = Path(folder) / "replay_header.spice"
    path.write_text("\n".join(header) + "\n")
    return path


def _writes(record):
    """Every write of a record, its log lines and the count of failed writes."""
    writes = find_writes(record)
    lines = [describe(write) for write in writes]
    return writes, lines, {"failed_writes": sum(not write.ok for write in writes)}


def hold_current(record, writes):
    """Analog supply current averaged over each write's hold, from HOLD_SETTLE after done to
    a cycle ahead of the next request, where done stays high and refresh_en is on."""
    time = record["time"]
    done, enabled = logic_level(record, "done"), logic_level(record, "seq_refresh_en")
    charge = spent = 0.0
    for write in writes:
        if write.done is None:
            continue
        start, stop = write.done + HOLD_SETTLE, write.end - 0.5e-6
        inside = (time >= start) & (time <= stop)
        if stop - start < HOLD_LEAST or not np.all(done[inside]) or not np.all(enabled[inside]):
            continue
        charge += mean_over(time, record["idd"], start, stop) * (stop - start)
        spent += stop - start
    return charge / spent if spent > 0 else None


def write_figures(record, sequencer_current=None, sequencer_hold=None):
    """Pattern writes: failures, worst error, longest write, supply current writing and holding."""
    writes, lines, figures = _writes(record)

    errors = [abs(write.error) for write in writes if write.error is not None]
    if errors:
        figures["error_max_mv"] = max(errors) * 1e3
    if all(write.done is not None for write in writes):
        figures["full_scale_us"] = max(write.duration for write in writes) * 1e6
    else:
        lines.append("full_scale_us not measured: a write never reached done")

    time = record["time"]
    busy = (record["busy"] > 0.5 * record["vdd"]).astype(float)
    busy_time = np.trapezoid(busy, time)
    if busy_time <= 0:
        raise RecordError("busy is never asserted")
    analog = np.trapezoid(record["idd"] * busy, time) / busy_time * 1e6
    figures["analog_current_ua"] = analog
    if sequencer_current is None:
        lines.append("supply_current_ua not measured: the sequencer's current is missing")
    else:
        figures["supply_current_ua"] = analog + sequencer_current

    holding = hold_current(record, writes)
    if holding is None:
        lines.append("hold_current_ua not measured: no write is held in DONE with refresh_en high "
                     f"for {HOLD_LEAST * 1e6:g} us from {HOLD_SETTLE * 1e6:g} us after done")
        return lines, figures
    figures["hold_analog_ua"] = holding * 1e6
    if sequencer_hold is None:
        lines.append("hold_current_ua not measured: the sequencer's holding current is missing")
    else:
        figures["hold_current_ua"] = holding * 1e6 + sequencer_hold
    return lines, figures


def mismatch_figures(record):
    """One write: its signed error, for the spread over mismatch samples."""
    writes, lines, figures = _writes(record)
    if len(writes) != 1:
        raise RecordError(f"expected one write, found {len(writes)}")
    # A sample past the read-back tolerance still counts in the spread.
    write = writes[0]
    if write.done is not None and not write.errored and write.error is not None:
        figures["error_mv"] = write.error * 1e3
    return lines, figures


def droop_figures(record):
    """Writes held for HOLD_TIME: the larger droop magnitude."""
    time, vout = record["time"], record["vout"]
    writes, lines, figures = _writes(record)

    droops = []
    for write in writes:
        stop = write.done + READ_DELAY + HOLD_TIME if write.done is not None else math.inf
        if write.ok and stop < write.end:
            droop = np.interp(stop, time, vout) - write.read
            droops.append(abs(droop))
            lines.append(f"droop after {write.target:.3f} V: {droop * 1e3:+.4f} mV")
        else:
            lines.append(f"droop after {write.target:.3f} V not measured")
    if writes and len(droops) == len(writes):
        figures["droop_mv"] = max(droops) * 1e3
    return lines, figures


def supply_figures(record):
    """Writes followed by a supply step and its return: worst tracking in dB."""
    time, vdd = record["time"], record["vdd"]
    headroom = vdd - record["vout"]
    writes, lines, figures = _writes(record)

    ratios = []
    for write in writes:
        if not write.ok:
            lines.append(f"tracking after {write.target:.3f} V not measured: the write failed")
            continue
        after = (time > write.done) & (time < write.end)
        low, high = vdd[after].min(), vdd[after].max()
        middle = 0.5 * (low + high)
        steps = np.sort(np.concatenate([
            crossings(time[after], vdd[after], middle, rising=True),
            crossings(time[after], vdd[after], middle, rising=False),
        ]))
        if high - low < 1e-3 or len(steps) != 2:
            lines.append(f"tracking after {write.target:.3f} V not measured: no supply step and return")
            continue

        def change(signal, step):
            before = mean_over(time, signal, step - SUPPLY_WINDOW - 1e-6, step - 1e-6)
            settled = step + SUPPLY_SETTLE
            return mean_over(time, signal, settled, settled + SUPPLY_WINDOW) - before

        # Equal windows around both steps, so a steady drift cancels in the difference.
        supply_change = change(vdd, steps[0]) - change(vdd, steps[1])
        headroom_change = change(headroom, steps[0]) - change(headroom, steps[1])
        ratio = headroom_change / supply_change
        ratios.append(abs(ratio))
        lines.append(f"tracking after {write.target:.3f} V: {ratio:+.3e}")
    if writes and len(ratios) == len(writes):
        figures["tracking_db"] = 20 * math.log10(max(max(ratios), 1e-9))
    return lines, figures


def low_trim_figures(record):
    """A write followed by one supply fall: tracking over the fall in dB."""
    time, vdd = record["time"], record["vdd"]
    headroom = vdd - record["vout"]
    writes, lines, figures = _writes(record)
    if len(writes) != 1:
        raise RecordError(f"expected one write, found {len(writes)}")
    write = writes[0]
    if not write.ok:
        lines.append("tracking over the fall not measured: the write failed")
        return lines, figures

    after = time > write.done + READ_DELAY
    high, low = vdd[after].max(), vdd[after].min()
    if high - low < 0.1:
        lines.append("tracking over the fall not measured: the supply does not fall")
        return lines, figures
    start = time[after][np.argmax(vdd[after] < high - 1e-3)]
    settled = time[after][np.argmax(vdd[after] < low + 1e-3)] + SUPPLY_SETTLE
    before = mean_over(time, headroom, start - SUPPLY_WINDOW - 1e-6, start - 1e-6)
    final = mean_over(time, headroom, settled, settled + SUPPLY_WINDOW)
    ratio = (final - before) / (low - high)
    lines.append(f"VDD {high:.3f} V to {low:.3f} V, VDD - vout moved {(final - before) * 1e3:+.3f} mV")
    figures["tracking_db"] = 20 * math.log10(max(abs(ratio), 1e-9))
    return lines, figures


def _busy_spans(record, after):
    """Busy intervals that start after a time, as (start, stop) with stop None while busy."""
    time = record["time"]
    busy = logic_level(record, "busy")
    starts = crossings(time, busy, 0.5, rising=True)
    stops = crossings(time, busy, 0.5, rising=False)
    spans = []
    for start in starts[starts > after]:
        later = stops[stops > start]
        spans.append((start, float(later[0]) if len(later) else None))
    return spans


def refresh_figures(record):
    """A write, the timer's refresh from the held value, then a supply step and its refresh.

    The first refresh prints the largest excursion of vout from the target while it runs,
    the one after the step its error and whether it passed through RESET.
    """
    time, vout, vtarget, vdd = record["time"], record["vout"], record["vtarget"], record["vdd"]
    writes, lines, figures = _writes(record)
    if len(writes) != 1:
        raise RecordError(f"expected one write, found {len(writes)}")
    write = writes[0]
    if not write.ok:
        lines.append("refresh not measured: the write failed")
        return lines, figures

    after = time > write.done
    moved = np.abs(vdd[after] - vdd[after][0]) > 1e-3
    if not np.any(np.abs(vdd[after] - vdd[after][0]) > 50e-3):
        lines.append("refresh not measured: the supply does not step after the write")
        return lines, figures
    step = time[after][np.argmax(moved)]

    # REFRESH FROM THE HELD VALUE
    held = [span for span in _busy_spans(record, write.done + READ_DELAY) if span[0] < step]
    if not held or held[0][1] is None or held[0][1] + READ_DELAY > step:
        lines.append("refresh excursion not measured: no refresh ended and was read back "
                     "ahead of the supply step")
    else:
        # The comparator's input pair kicks the target node at cmp_on's edges through its
        # source resistance, so the target is read a microsecond ahead of the refresh.
        start, stop = held[0]
        target = value_at(time, vtarget, start - 1e-6)
        inside = (time >= start) & (time <= stop + READ_DELAY)
        away = vout[inside] - target
        worst = away[np.argmax(np.abs(away))]
        error = value_at(time, vout, stop + READ_DELAY) - target
        lines.append(f"refresh from the held value from {start * 1e6:.2f} to {stop * 1e6:.2f} us: "
                     f"vout {worst * 1e3:+.3f} mV from the target at most, error {error * 1e3:+.3f} mV "
                     "after it")
        figures["excursion_mv"] = abs(worst) * 1e3

    # REFRESH AFTER THE SUPPLY STEP
    if write.done + READ_DELAY > step:
        lines.append("refresh not measured: the supply steps before the write is read back")
        return lines, figures
    stepped = _busy_spans(record, step)
    if not stepped:
        lines.append("refresh not measured: no refresh started after the supply step")
        return lines, figures
    start, stop = stepped[0]
    if stop is None or stop + READ_DELAY > time[-1]:
        lines.append("refresh not measured: the refresh did not end in time to be read back")
        return lines, figures

    reset = logic_level(record, "seq_reset")
    reset_entered = bool(np.any(reset[after] > 0.5))
    errored = bool(np.any(logic_level(record, "error")[after] > 0.5))
    done_after = value_at(time, logic_level(record, "done"), stop + READ_DELAY) > 0.5
    target = value_at(time, vtarget, stop)
    error = value_at(time, vout, stop + READ_DELAY) - target
    lines.append(f"supply step at {step * 1e6:.2f} us, refresh from {start * 1e6:.2f} to "
                 f"{stop * 1e6:.2f} us, error {error * 1e3:+.3f} mV"
                 f"{', RESET entered' if reset_entered else ''}{', error set' if errored else ''}"
                 f"{'' if done_after else ', done low after it'}")
    if errored or not done_after:
        lines.append("refresh error not printed: the refresh did not end in done")
    else:
        figures["error_mv"] = abs(error) * 1e3
    figures["reset_entered"] = float(reset_entered)
    figures["refresh_us"] = (stop - start) * 1e6
    return lines, figures


KICK_BASELINE = 3e-6      # vout is averaged this long ahead of the first target step
KICK_SETTLE = 8e-6        # record kept after the last target step


def target_kick_figures(record):
    """A held write and steps of vtarget: the largest move of vout from its level before them."""
    time, vout, vtarget = record["time"], record["vout"], record["vtarget"]
    writes, lines, figures = _writes(record)
    if len(writes) != 1:
        raise RecordError(f"expected one write, found {len(writes)}")
    write = writes[0]
    if not write.ok:
        lines.append("target kick not measured: the write failed")
        return lines, figures

    after = time > write.done + READ_DELAY
    middle = 0.5 * (vtarget[after].min() + vtarget[after].max())
    steps = np.sort(np.concatenate([crossings(time[after], vtarget[after], middle, rising=True),
                                    crossings(time[after], vtarget[after], middle, rising=False)]))
    if vtarget[after].max() - vtarget[after].min() < 0.1 or len(steps) < 2:
        lines.append("target kick not measured: vtarget does not step up and back after the read-back")
        return lines, figures
    if steps[-1] + KICK_SETTLE > time[-1]:
        lines.append("target kick not measured: the record ends too soon after the last step")
        return lines, figures

    level = mean_over(time, vout, steps[0] - KICK_BASELINE, steps[0] - 0.1e-6)
    moves = []
    for first, (start, stop) in enumerate(zip(steps, [*steps[1:], time[-1]])):
        inside = (time >= start) & (time <= stop)
        move = vout[inside] - level
        worst = move[np.argmax(np.abs(move))]
        moves.append(abs(worst))
        lines.append(f"vtarget step at {start * 1e6:.2f} us: vout moves {worst * 1e3:+.4f} mV at most, "
                     f"{(vout[inside][-1] - level) * 1e3:+.4f} mV at {stop * 1e6:.2f} us")
    figures["kick_mv"] = max(moves) * 1e3
    return lines, figures


def startup_figures(record, ramp_end, band):
    """Bias start-up: last entry into a fixed current band, less the ramp's end."""
    time, current = record["time"], record["ibias"]
    low, high = band
    inside = (current >= low) & (current <= high)
    if time[-1] <= ramp_end:
        raise RecordError("the record ends before the supply ramp does")
    if not inside[-1]:
        # A bias that never settles prints the whole record after the ramp, a lower bound
        # that fails the row, rather than no figure at all.
        lines = [f"bias current ends at {current[-1] * 1e6:.4f} uA, outside its band: "
                 "settle_us is a lower bound, the record's length after the ramp"]
        return lines, {"settle_us": (time[-1] - ramp_end) * 1e6, "ibias_ua": current[-1] * 1e6}
    outside = np.nonzero(~inside)[0]
    entry = time[0] if len(outside) == 0 else time[outside[-1] + 1]
    settle = max(0.0, entry - ramp_end) * 1e6
    lines = [f"bias current {current[-1] * 1e6:.4f} uA, last entered its band at {entry * 1e6:.3f} us"]
    return lines, {"settle_us": settle, "ibias_ua": current[-1] * 1e6}


COLUMNS = {
    "write": [*dict.fromkeys([*LOGIC_COLUMNS, "idd", *replay.COLUMNS])],
    "mismatch": LOGIC_COLUMNS,
    "droop": LOGIC_COLUMNS,
    "supply": LOGIC_COLUMNS,
    "low_trim": LOGIC_COLUMNS,
    "refresh": LOGIC_COLUMNS,
    "target_kick": LOGIC_COLUMNS,
    "startup": ["ibias"],
}


def run(bench, folder, ramp_us=None, band=(0.3e-6, 0.9e-6)):
    """Measure one bench's record in its run folder and print the figures."""
    record = load(Path(folder) / f"{bench}.txt", COLUMNS[bench])
    if bench == "write":
        try:
            replayed, sequencer = replay.replay_figures(record, corner_header(folder), replay.NETLIST, folder)
        except RecordError as exc:
            replayed, sequencer = [f"sequencer_current_ua and gate_mismatches not measured: {exc}"], {}
        lines, figures = write_figures(record, sequencer.get("sequencer_current_ua"),
                                       sequencer.get("sequencer_hold_ua"))
        lines, figures = lines + replayed, figures | sequencer
    elif bench == "startup":
        if ramp_us is None:
            raise RecordError("the ramp time is not given")
        lines, figures = startup_figures(record, ramp_us * 1e-6, band)
    else:
        lines, figures = {"mismatch": mismatch_figures, "droop": droop_figures,
                          "supply": supply_figures,
                          "low_trim": low_trim_figures,
                          "refresh": refresh_figures,
                          "target_kick": target_kick_figures}[bench](record)
    report(lines, figures)
