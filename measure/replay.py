"""The sequencer's transistor netlist, driven by the inputs of a write record."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.waveform import RecordError, crossings, load

INPUTS = ["clk", "rst_n", "write", "refresh_en", "comp"]
PHASES = ["up", "down", "coarse", "reset", "cmp_on"]   # the lines that act on the analog blocks
COLUMNS = ["vdd", "busy", *(f"seq_{name}" for name in INPUTS + PHASES)]
NETLIST = Path("build/flow/umatrim_seq.spice")
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRIVER = "sky130_fd_sc_hd__buf_1"

EDGE = 1e-9           # input rise and fall time, as the bench's sources
SOURCE_OHMS = 1e3     # every input's source resistance
GUARD = 3e-9          # least distance of an asynchronous edge from a clock edge
SAMPLE = 0.75         # phase lines compared this far into each cycle
LEAD = 6              # cycles replayed ahead of a write's busy interval
TRAIL = 8             # cycles replayed after it
RESET = 2             # cycles of rst_n held low where a later window starts
GRID = 5e-9           # output grid of the replay record
MAX_STEP = 50e-9      # transient step ceiling, which bounds only the quiet stretches
# The sequencer settles within a cycle of done, so its holding current is taken soon after it,
# which keeps the replay short. Over 8 us the timer's first five stages run whole periods.
HOLD_SETTLE = 1e-6    # the sequencer's holding current is taken this long after done
HOLD_SPAN = 8e-6      # over at most this long
HOLD_LEAST = 2e-6     # and at least this long
PAUSE = 4             # a stop of the clock longer than this many periods is not replayed
RESUME = 2            # periods replayed ahead of the first clock edge after such a stop
TRTOL = 3             # truncation-error tolerance, which sets the step at every clock edge


@dataclass
class Window:
    first: int            # first clock cycle replayed, as an index of the record's rising edges
    end: int              # first cycle after the window
    start: float          # record time at which the window starts
    stop: float
    offset: float         # record time less replay time
    reset: bool           # rst_n held low over the window's first cycles


@dataclass
class Replay:
    time: np.ndarray
    phases: dict          # phase line name: logic level on the replay's grid
    charge: np.ndarray    # integral of the sequencer's supply current, C
    cpu_seconds: float
    points: int


# RECORD
def logic(record, name):
    """A node of the record as 0 or 1 against half the supply."""
    return (record[name] > 0.5 * record["vdd"]).astype(float)


def supply(record):
    vdd = record["vdd"]
    if vdd.max() - vdd.min() > 1e-3:
        raise RecordError("the replay needs a steady supply, and the record's moves by "
                          f"{(vdd.max() - vdd.min()) * 1e3:.1f} mV")
    return float(np.median(vdd))


def clock_edges(record):
    rises = crossings(record["time"], logic(record, "seq_clk"), 0.5, rising=True)
    if len(rises) < LEAD + TRAIL + RESET:
        raise RecordError(f"the record holds only {len(rises)} clock edges")
    return rises


def busy_intervals(record):
    time, level = record["time"], logic(record, "busy")
    starts = [*([time[0]] if level[0] else []), *crossings(time, level, 0.5, rising=True)]
    stops = [*crossings(time, level, 0.5, rising=False), *([time[-1]] if level[-1] else [])]
    if not starts or len(starts) != len(stops):
        raise RecordError("busy is never asserted")
    return list(zip(starts, stops))


def hold_span(record, rises, among=None):
    """The longest stretch of DONE with refresh_en high that starts HOLD_SETTLE after a
    write's done, up to HOLD_SPAN long and ending a cycle ahead of the next request.

    among, where given, holds the indices of the busy intervals whose holds are taken.
    None where no write leaves HOLD_LEAST of such a hold.
    """
    time = record["time"]
    period = float(np.median(np.diff(rises)))
    done, enabled = logic(record, "done"), logic(record, "seq_refresh_en")
    busy = busy_intervals(record)
    best = None
    for index, (_, stop) in enumerate(busy):
        if among is not None and index not in among:
            continue
        start = stop + HOLD_SETTLE
        limit = busy[index + 1][0] - period if index + 1 < len(busy) else float(time[-1]) - period
        end = min(start + HOLD_SPAN, limit)
        inside = (time >= start) & (time <= end)
        if end - start < HOLD_LEAST or not np.all(done[inside]) or not np.all(enabled[inside]):
            continue
        if best is None or end - start > best[1] - best[0]:
            best = (start, end)
    return best


def patterns(record, rises, start, stop):
    """The phase-line states that the RTL drives in the cycles between start and stop."""
    period = float(np.median(np.diff(rises)))
    times = rises[(rises >= start) & (rises < stop)] + SAMPLE * period
    levels = [np.interp(times, record["time"], logic(record, f"seq_{name}")) > 0.5 for name in PHASES]
    return set(zip(*levels))


def input_edges(record, name, rises):
    """Edges of one input as (record time, new level), asynchronous ones kept GUARD from the clock.

    The RTL ran on the record's samples: an input that changed at an earlier sample than a
    clock edge was seen by that edge, and one that changed at a later sample was not. The
    netlist samples through its own delays, so such an edge is moved to GUARD on its side.
    The synchroniser's aperture is not what the replay checks. An input that changed at the
    clock's own sample counts as seen, as the RTL in d_cosim takes it.
    """
    time, level = record["time"], logic(record, f"seq_{name}")
    edges = sorted([(when, 1.0) for when in crossings(time, level, 0.5, rising=True)]
                   + [(when, 0.0) for when in crossings(time, level, 0.5, rising=False)])
    if name == "clk":
        return edges
    moved = []
    for when, value in edges:
        nearest = rises[np.argmin(np.abs(rises - when))]
        if abs(when - nearest) < GUARD:
            seen = np.searchsorted(time, when) <= np.searchsorted(time, nearest)
            when = nearest - GUARD if seen else nearest + GUARD
        moved.append((when, value))
    return moved


# WINDOWS
def windows(record, rises, hold=None):
    """The spans of the record that are replayed.

    The replay costs about 8 s of CPU a clock cycle. It takes the writes that between them
    drive every phase-line state that the RTL drives somewhere in the record: each time the
    write that adds the most states not yet taken, the shortest of those that add as many.
    A hold span, where given, is replayed too, as the tail of the write ahead of it, and that
    write is taken first. Each window holds LEAD cycles ahead of its write and TRAIL after it,
    and the first write's window starts at power-on. Any other window begins with rst_n low
    for RESET cycles, because the RTL's DONE and the reset's IDLE drive no phase line and both
    answer a request with RESET. A stop of the clock inside a window is left out, and the
    window goes on RESUME periods ahead of the next edge, or ahead of an input that moved
    while the clock was stopped.
    """
    period = float(np.median(np.diff(rises)))
    busy = busy_intervals(record)
    found = [patterns(record, rises, start, stop) for start, stop in busy]
    wanted = set().union(*found)
    chosen, covered = [], set()
    if hold is not None:
        chosen.append(max(index for index, (start, _) in enumerate(busy) if start < hold[0]))
        covered |= found[chosen[-1]]
    while missing := wanted - covered:
        pick = max(range(len(busy)), key=lambda index: (len(found[index] & missing),
                                                        busy[index][0] - busy[index][1], -index))
        chosen.append(pick)
        covered |= found[pick]

    spans = []
    for index in sorted(set(chosen)):
        start, stop = busy[index]
        first = 0 if index == 0 else max(0, int(np.searchsorted(rises, start)) - LEAD)
        end = min(len(rises) - 1, int(np.searchsorted(rises, stop)) + TRAIL)
        if hold is not None and start < hold[0] and (index + 1 == len(busy) or hold[1] < busy[index + 1][0]):
            end = min(len(rises) - 1, max(end, int(np.searchsorted(rises, hold[1])) + 1))
        if spans and first <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], end)
        else:
            spans.append([first, end])

    # Windows start and stop an eighth of a period ahead of a rising edge, away from every clock
    # edge and after the last cycle's sample. Where the host stopped the clock inside a window,
    # the stop is cut out: the netlist holds its state through it, and the replay goes on from
    # just ahead of the request that restarted the clock.
    asynchronous = sorted(when for name in INPUTS if name != "clk"
                          for when, _ in input_edges(record, name, rises))
    result, replayed = [], 0.0
    for first, end in spans:
        start = float(record["time"][0]) if first == 0 else rises[first] - period / 8
        reset = first > 0
        for index in range(first, end):
            if rises[index + 1] - rises[index] <= PAUSE * period:
                continue
            stop = rises[index] + period - period / 8
            moved = [when for when in asynchronous if stop < when < rises[index + 1]]
            resume = min([rises[index + 1] - RESUME * period, *(when - period / 8 for when in moved)])
            if resume < stop + period:
                continue
            result.append(Window(first, index + 1, start, stop, start - replayed, reset))
            replayed += stop - start
            first, start, reset = index + 1, resume, False
        stop = rises[end] - period / 8
        result.append(Window(first, end, start, stop, start - replayed, reset))
        replayed += stop - start
    return result


def stimulus(record, name, rises, spans):
    """Edges of one input on the replay's time axis, window after window, and its first level."""
    time, level = record["time"], logic(record, f"seq_{name}")
    period = float(np.median(np.diff(rises)))
    edges = input_edges(record, name, rises)

    def level_at(when):
        return float(level[min(np.searchsorted(time, when), len(time) - 1)])

    replayed, now = [], None
    for window in spans:
        held = name == "rst_n" and window.reset
        release = rises[window.first + RESET] - period / 8 if held else window.start
        first = 0.0 if held else level_at(window.start)
        if now is None:
            initial = now = first
        elif first != now:
            replayed.append((window.start - window.offset + EDGE, first))
            now = first
        if held and level_at(release) != now:
            now = level_at(release)
            replayed.append((release - window.offset, now))
        for when, value in edges:
            if release < when < window.stop and value != now:
                replayed.append((when - window.offset, value))
                now = value
    return replayed, initial


def pwl(edges, initial, vdd, stop):
    """PWL points of a logic input with EDGE-long ramps centred on its edges."""
    points, level, last = [(0.0, initial * vdd)], initial, 0.0
    for when, value in edges:
        start = max(when - EDGE / 2, last + EDGE / 100)
        if value == level or start + EDGE >= stop:
            continue
        points += [(start, level * vdd), (start + EDGE, value * vdd)]
        level, last = value, start + EDGE
    return points


# DECK
def kit_library(netlist_text, path):
    """The kit's subcircuits that the netlist and the bench use, ready for ngspice."""
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", netlist_text)) | {DRIVER}
    kit = Path(os.environ.get("PDK_ROOT", ""), KIT_SPICE)
    if not kit.is_file():
        raise RecordError(f"the kit's cell library {kit} is missing")
    found = {}
    for block in re.findall(r"(?ims)^\.subckt\s+.*?^\.ends\b", kit.read_text()):
        name = block.split()[1]
        if name in wanted:
            found[name] = re.sub(r"(?im)^(x\S*\s.*__diode_\S*\s.*)$", _diode_in_um, block)
    if missing := sorted(wanted - found.keys()):
        raise RecordError(f"the kit's cell library has no {', '.join(missing)}")
    path.write_text("\n\n".join(found[name] for name in sorted(found)) + "\n")
    return path


def _diode_in_um(match):
    """The kit's cells give diode area in pm2 and perimeter in pm, and its models take um."""
    line = match[1]
    for key, scale in (("area", 1e12), ("perim", 1e6)):
        line = re.sub(rf"\b{key}=(\S+)", lambda value: f"{key}={float(value[1]) / scale:.6g}", line)
    return line


def subckt_ports(netlist_text, module="umatrim_seq"):
    found = re.search(rf"(?im)^\.subckt\s+{module}\s+(.*)$", netlist_text)
    if not found:
        raise RecordError(f"the netlist holds no .subckt {module}")
    return found[1].split()


def deck(record, rises, spans, header, netlist, folder, max_step=MAX_STEP, trtol=TRTOL):
    """The replay deck, written in folder."""
    folder, netlist = Path(folder), Path(netlist)
    for path, what in ((header, "model header"), (netlist, "sequencer netlist")):
        if not Path(path).is_file():
            raise RecordError(f"the {what} {path} is missing")
    text = netlist.read_text()
    ports = subckt_ports(text)
    if set(ports) != {*INPUTS, *PHASES, "busy", "done", "error", "vdd", "vss"}:
        raise RecordError(f"the netlist's ports {ports} are not the sequencer's")
    library = kit_library(text, folder / "replay_cells.spice")

    vdd = supply(record)
    stop = sum(window.stop - window.start for window in spans)
    lines = ["Sequencer netlist replayed from a write record",
             f'.include "{Path(header).resolve()}"', f'.include "{library.resolve()}"',
             f'.include "{netlist.resolve()}"', "",
             "* KLU and device bypass run this netlist 2.5 times faster. Bypass moved the supply charge",
             "* of a 20-cycle test window by 0.08 % and no phase-line edge.",
             ".option klu bypass=1", "",
             "* With ngspice's default trtol of 7, a single 230 ps step at a clock edge at ff held a",
             "* flip-flop's clock, its output and the hold buffer after it, and the next stage took",
             "* the new value a cycle early. A lower trtol holds those steps near 50 ps.",
             f".option trtol={trtol:g}", "",
             "* SUPPLIES",
             "* The sequencer has a supply of its own, so its current is measured alone.",
             f"Vsequencer vdd_seq 0 {vdd}", f"Vbench vdd_bench 0 {vdd}", "",
             "* INPUTS"]
    for name in INPUTS:
        points = pwl(*stimulus(record, name, rises, spans), vdd, stop)
        lines.append(f"V{name} {name}_source 0 pwl(")
        lines += [f"+ {when:.12g} {value:.6g}" for when, value in points]
        lines += ["+ )", f"R{name} {name}_source {name}_pin {SOURCE_OHMS:g}",
                  f"X{name} {name}_pin 0 0 vdd_bench vdd_bench {name} {DRIVER}"]
    lines += ["", "* SEQUENCER",
              f"Xsequencer {' '.join({'vdd': 'vdd_seq', 'vss': '0'}.get(port, port) for port in ports)} umatrim_seq",
              "", "* LOADS", "* Each output drives a kit buffer, as in the IP."]
    lines += [f"X{name}_load {name} 0 0 vdd_bench vdd_bench {name}_out {DRIVER}"
              for name in [*PHASES, "busy", "done", "error"]]
    lines += ["", ".control", "set num_threads=1",
              f"save {' '.join(PHASES)} vsequencer#branch",
              f"tran {GRID:g} {stop:.12g} 0 {max_step:g}",
              "let charge = integ(-i(vsequencer))",
              "let points = length(time)",
              "print points",
              f"linearize {' '.join(PHASES)} charge",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata replay.txt {' '.join(PHASES)} charge",
              ".endc", ".end"]
    path = folder / "replay.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# SIMULATION
ERRORS = re.compile(r"(?m)^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|[Tt]imestep too small|"
                    r"unable to open|no such command|too (few|many) parameters")


def simulate(path, vdd):
    """Run the replay deck in its folder. Any error, or a missing or garbled output, raises."""
    path = Path(path)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise RecordError("SPICE_USERINIT_DIR is not set: the kit's models need signoff's ngspice settings, "
                          "which lie in the spice folder of a signoff run")
    log = path.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=handle,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (bad := ERRORS.search(text)):
        reason = bad[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise RecordError(f"the replay failed ({reason}); see {log}")
    points = re.search(r"(?m)^points\s*=\s*(\S+)", text)
    record = load(path.parent / "replay.txt", [*PHASES, "charge"])
    phases = {name: (record[name] > 0.5 * vdd).astype(float) for name in PHASES}
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Replay(record["time"], phases, record["charge"], cpu, int(float(points[1])) if points else 0)


# FIGURES
def sample_times(rises, spans):
    """Record times at which the phase lines are compared, and the window of each."""
    period = float(np.median(np.diff(rises)))
    times, owners = [], []
    for index, window in enumerate(spans):
        first = window.first + (RESET if window.reset else 0)
        for rise in rises[first:window.end]:
            if rise + SAMPLE * period < window.stop:
                times.append(rise + SAMPLE * period)
                owners.append(index)
    return np.array(times), np.array(owners, dtype=int)


def mismatches(record, replay, rises, spans):
    """Clock cycles in which any phase line of the netlist differs from the RTL's."""
    times, owners = sample_times(rises, spans)
    if len(times) == 0:
        raise RecordError("no clock cycle is replayed")
    shifted = times - np.array([spans[owner].offset for owner in owners])
    if shifted[-1] > replay.time[-1] or times[-1] > record["time"][-1]:
        raise RecordError("the replay ends before its last cycle")
    differ = np.zeros(len(times), dtype=bool)
    for name in PHASES:
        rtl = np.interp(times, record["time"], logic(record, f"seq_{name}")) > 0.5
        gates = np.interp(shifted, replay.time, replay.phases[name]) > 0.5
        differ |= rtl != gates
    return int(differ.sum()), len(times), times[differ]


def busy_current(record, spans, time, charge):
    """Average supply current over the record's busy intervals that the replay covers."""
    delivered = spent = 0.0
    for start, stop in busy_intervals(record):
        window = next((window for window in spans if window.start <= start and stop <= window.stop), None)
        if window is None:
            continue
        ends = np.array([start, stop]) - window.offset
        if ends[0] < time[0] or ends[1] > time[-1]:
            raise RecordError("the replay does not cover a busy interval of its window")
        delivered += float(np.diff(np.interp(ends, time, charge))[0])
        spent += stop - start
    if spent <= 0:
        raise RecordError("the replay covers no busy interval")
    return delivered / spent


def span_current(spans, time, charge, start, stop):
    """Average supply current of the replay over one stretch of the record."""
    window = next((window for window in spans if window.start <= start and stop <= window.stop), None)
    if window is None:
        raise RecordError(f"no window covers {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    ends = np.array([start, stop]) - window.offset
    if ends[0] < time[0] or ends[1] > time[-1]:
        raise RecordError("the replay does not cover the stretch of its window")
    return float(np.diff(np.interp(ends, time, charge))[0]) / (stop - start)


def replay_figures(record, header, netlist, folder, max_step=MAX_STEP, trtol=TRTOL):
    """Lines for the log and the figures sequencer_current_ua, sequencer_hold_ua and
    gate_mismatches. The hold figure needs a hold span in the record (hold_span)."""
    rises = clock_edges(record)
    hold = hold_span(record, rises)
    spans = windows(record, rises, hold)
    path = deck(record, rises, spans, header, netlist, folder, max_step, trtol)
    replay = simulate(path, supply(record))
    count, cycles, when = mismatches(record, replay, rises, spans)
    figures = {"sequencer_current_ua": busy_current(record, spans, replay.time, replay.charge) * 1e6}
    covered = ", ".join(f"{window.start * 1e6:.2f} to {window.stop * 1e6:.2f} us" for window in spans)
    lines = [f"replay: record {covered}, {cycles} of {len(rises)} clock cycles compared",
             f"replay: {replay.points} time points under a {max_step * 1e9:g} ns ceiling with trtol {trtol:g}, "
             f"{replay.cpu_seconds:.1f} s of CPU"]
    if hold is None:
        lines.append("replay: sequencer_hold_ua not measured: no write leaves a hold in DONE with "
                     f"refresh_en high from {HOLD_SETTLE * 1e6:g} us after done")
    else:
        figures["sequencer_hold_ua"] = span_current(spans, replay.time, replay.charge, *hold) * 1e6
        lines.append(f"replay: holding current over {hold[0] * 1e6:.2f} to {hold[1] * 1e6:.2f} us")
    lines += [f"replay: phase lines differ from the RTL's in the cycle sampled at {moment * 1e6:.4f} us"
              for moment in when[:10]]
    figures["gate_mismatches"] = count
    return lines, figures
