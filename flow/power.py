import argparse
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import replay
from measure.waveform import RecordError, load

DESIGN = "umatrim_seq"
BENCH = "umatrim_seq_power"
OUTPUTS = ["up", "down", "coarse", "reset", "busy", "done", "error", "cmp_on"]
RESULTS = Path("build/flow/results/sky130hd/umatrim_seq/base")
WORK = Path("build/power")
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = f"{KIT}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
LIBERTY_VDD = 1.80
MODELS = [f"{KIT}/verilog/primitives.v", f"{KIT}/verilog/sky130_fd_sc_hd.v"]
COLUMNS = ["vdd", "busy", *(f"seq_{name}" for name in replay.INPUTS)]
GROUPS = ["internal", "switching", "leakage", "total"]

# The kit's flop and latch models take their clock-to-output delay from UNIT_DELAY, which
# has no default. One nanosecond keeps every flop clear of the zero-delay clock tree.
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


class PowerError(RuntimeError):
    pass


# STIMULUS
def supply(record):
    """The record's steady supply, which must be the Liberty's."""
    vdd = replay.supply(record)
    if abs(vdd - LIBERTY_VDD) > 0.01:
        raise PowerError(f"the record's supply is {vdd:.3f} V, and the Liberty's {LIBERTY_VDD:.2f} V")
    return vdd


def stimulus(record, rises):
    """{input: (level at the record's start, [(time in ps, new level), ...])}.

    An asynchronous edge near a clock edge is moved to the side on which the RTL saw it, as
    in the transistor replay.
    """
    drives = {}
    for name in replay.INPUTS:
        initial = int(replay.logic(record, f"seq_{name}")[0])
        edges = sorted((round(when * 1e12), int(level)) for when, level in replay.input_edges(record, name, rises))
        drives[name] = initial, edges
    return drives


def drive(name, initial, edges):
    lines = ["  initial begin", f"    {name} = 1'b{initial};"]
    now = 0
    for when, level in edges:
        lines.append(f"    #{when - now} {name} = 1'b{level};")
        now = when
    return lines + ["  end"]


def testbench(drives):
    """The routed netlist under the record's inputs, dumped between plusargs start and stop (ps)."""
    inputs = list(drives)
    ports = ", ".join(f".{name}({name})" for name in inputs + OUTPUTS)
    lines = ["`timescale 1ps / 1ps", "", f"module {BENCH};",
             f"  reg {', '.join(inputs)};", f"  wire {', '.join(OUTPUTS)};",
             "  time start, stop;", "  reg [8*512-1:0] vcd;", "",
             f"  {DESIGN} dut ({ports});", ""]
    for name in inputs:
        lines += drive(name, *drives[name]) + [""]
    lines += ['  always @(busy) $display("busy %0t %b", $time, busy);', "",
              "  // Depth 2 holds every cell pin. $dumpall stamps the window's end in the VCD, which",
              "  // read_vcd takes as the end of its average even when nothing switches there.",
              "  initial begin",
              '    if (!$value$plusargs("start=%d", start) || !$value$plusargs("stop=%d", stop)',
              '        || !$value$plusargs("vcd=%s", vcd)) begin',
              '      $display("bench: the plusargs start, stop and vcd are needed");',
              "      $fatal(1);",
              "    end",
              "    #(start);",
              "    $dumpfile(vcd);",
              "    $dumpvars(2, dut);",
              "    #(stop - start);",
              "    $dumpall;",
              "    $finish;",
              "  end",
              "endmodule"]
    return "\n".join(lines) + "\n"


# SIMULATION
def run(command, log, what):
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise PowerError(f"{command[0]} is not on the PATH") from None
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode != 0:
        error = re.search(r"(?im)^.*\berror\b.*$", text)
        reason = f": {error[0].strip()}" if error else f" with exit code {done.returncode}"
        raise PowerError(f"{what} failed{reason}; see {log}")
    return done.stdout


def simulate(drives, windows, netlist, kit):
    """{window: (VCD, bench output)}, each window a run of the bench from time 0."""
    bench, compiled = WORK / "bench.v", WORK / "bench.vvp"
    bench.write_text(testbench(drives))
    run(["iverilog", "-g2012", *DEFINES, "-o", str(compiled), *(str(kit / model) for model in MODELS),
         str(netlist), str(bench)], WORK / "iverilog.log", "iverilog")

    runs = {}
    for name, (start, stop) in windows.items():
        vcd = WORK / f"{name}.vcd"
        vcd.unlink(missing_ok=True)
        text = run(["vvp", "-n", str(compiled), f"+start={start}", f"+stop={stop}", f"+vcd={vcd}"],
                   WORK / f"{name}.log", "vvp")
        if not vcd.is_file():
            raise PowerError(f"vvp wrote no {vcd}")
        runs[name] = vcd, text
    return runs


def netlist_busy(text):
    """Busy intervals (s) of the bench's output. A zero-width glitch within a time step is dropped."""
    levels = {}
    for when, level in re.findall(r"(?m)^busy (\d+) ([01xz])$", text):
        levels[int(when)] = level
    intervals, start = [], None
    for when, level in sorted(levels.items()):
        if level == "1" and start is None:
            start = when
        elif level != "1" and start is not None:
            intervals.append((start * 1e-12, when * 1e-12))
            start = None
    return intervals


def check_busy(netlist, record, period):
    """The netlist must be busy when the record is, to within a clock period."""
    if len(netlist) != len(record) or np.abs(np.subtract(netlist, record)).max() > period:
        shown = ", ".join(f"{start * 1e6:.3f} to {stop * 1e6:.3f}" for start, stop in netlist)
        raise PowerError(f"the netlist is busy from {shown} us, and not as in the record")


# POWER
def power_script(results, liberty, vcds):
    lines = [f"read_liberty {liberty}", f"read_verilog {results / '6_final.v'}", f"link_design {DESIGN}",
             f"read_sdc {results / '6_final.sdc'}", f"read_spef {results / '6_final.spef'}"]
    for vcd in vcds:
        lines += [f"read_vcd -scope {BENCH}/dut {vcd}",
                  f"report_power -digits 6 > {vcd.with_suffix('.power')}"]
    return "\n".join(lines) + "\n"


def report_totals(text):
    """{group: W} from the Total row of report_power."""
    if not re.search(r"(?m)^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$", text):
        raise PowerError("report_power: no header in watts")
    row = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(\s+[\d.]+%)?\s*$", text)
    try:
        values = [float(field) for field in row.groups()[:4]] if row else []
    except ValueError:
        values = []
    if len(values) != 4 or not all(np.isfinite(values)) or min(values) < 0:
        raise PowerError("report_power: no Total row of four figures")
    return dict(zip(GROUPS, values))


def analyse(vcds, results, kit):
    """The totals of report_power over each VCD, and the pins annotated from each."""
    script = WORK / "power.tcl"
    script.write_text(power_script(results, kit / LIBERTY, vcds))
    for vcd in vcds:
        vcd.with_suffix(".power").unlink(missing_ok=True)
    log = run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], WORK / "sta.log", "sta")
    if errors := re.findall(r"(?m)^Error.*$", log):
        raise PowerError(f"sta: {errors[0]}")
    annotated = [int(count) for count in re.findall(r"(?m)^Annotated (\d+) pin activities", log)]
    if len(annotated) != len(vcds) or min(annotated) == 0:
        raise PowerError(f"sta annotated {annotated} pins from {len(vcds)} VCDs; see {WORK / 'sta.log'}")

    totals = []
    for vcd in vcds:
        path = vcd.with_suffix(".power")
        if not path.is_file():
            raise PowerError(f"sta wrote no {path}")
        totals.append(report_totals(path.read_text()))
    warnings = sorted(set(re.findall(r"(?m)^Warning: (.*)$", log)))
    return totals, annotated, warnings


# RESULT
def table(rows):
    lines = ["| Window | From (us) | To (us) | Internal (uW) | Switching (uW) | Leakage (uW) | Total (uW) |",
             "|---|---|---|---|---|---|---|"]
    for name, start, stop, power in rows:
        figures = " | ".join(f"{power[group] * 1e6:.4f}" for group in GROUPS)
        lines.append(f"| {name} | {start * 1e6:.3f} | {stop * 1e6:.3f} | {figures} |")
    return lines


def main():
    parser = argparse.ArgumentParser(prog="flow/power.py")
    parser.add_argument("record", type=Path, help="a write record (wrdata with wr_singlescale and wr_vecnames)")
    parser.add_argument("--results", type=Path, default=RESULTS, help="the flow's results folder")
    parser.add_argument("--out", type=Path, help="a copy of the printed result")
    args = parser.parse_args()
    command = shlex.join(["python3", "-m", "flow.power", *sys.argv[1:]])

    try:
        if not os.environ.get("PDK_ROOT"):
            raise PowerError("PDK_ROOT is not set")
        kit = Path(os.environ["PDK_ROOT"])
        needed = [kit / LIBERTY, *(kit / model for model in MODELS),
                  *(args.results / f"6_final.{kind}" for kind in ("v", "sdc", "spef"))]
        if missing := [str(path) for path in needed if not path.is_file()]:
            raise PowerError(f"missing {', '.join(missing)}")

        record = load(args.record, COLUMNS)
        vdd = supply(record)
        rises = replay.clock_edges(record)
        period = float(np.median(np.diff(rises)))
        intervals = replay.busy_intervals(record)
        start, stop = float(record["time"][0]), float(record["time"][-1])

        # Each window is simulated from time 0 but dumped on its own, because read_vcd
        # averages over the whole span of a VCD and has no window of its own.
        windows = {f"busy_{index}": (round(first * 1e12), round(last * 1e12))
                   for index, (first, last) in enumerate(intervals)}
        windows["record"] = (round(start * 1e12), round(stop * 1e12))

        WORK.mkdir(parents=True, exist_ok=True)
        runs = simulate(stimulus(record, rises), windows, args.results / "6_final.v", kit)
        check_busy(netlist_busy(runs["record"][1]), intervals, period)
        totals, annotated, warnings = analyse([vcd for vcd, _ in runs.values()], args.results, kit)
    except (PowerError, RecordError, OSError) as exc:
        print(f"flow/power.py: {exc}", file=sys.stderr)
        return 1

    power = dict(zip(windows, totals))
    lengths = {name: (last - first) * 1e-12 for name, (first, last) in windows.items() if name != "record"}
    busy_time = sum(lengths.values())
    busy = {group: sum(power[name][group] * length for name, length in lengths.items()) / busy_time
            for group in GROUPS}

    pins = str(min(annotated)) if min(annotated) == max(annotated) else f"{min(annotated)} to {max(annotated)}"
    rows = [(name.replace("_", " "), first * 1e-12, last * 1e-12, power[name])
            for name, (first, last) in windows.items() if name != "record"]
    rows += [("busy, time-weighted", intervals[0][0], intervals[-1][1], busy),
             ("whole record", start, stop, power["record"])]
    lines = [f"# made by flow/power.py: {command} (record {args.record}); generated, do not edit",
             f"Record {args.record}: {len(intervals)} busy intervals, {busy_time * 1e6:.2f} us busy of "
             f"{(stop - start) * 1e6:.2f} us, supply {vdd:.3f} V.",
             f"Activity: the routed {DESIGN} (6_final.v) in Icarus with the kit's functional cell models "
             f"({' '.join(DEFINES)}), driven by the record's input edges. Gates switch without delay, "
             "so the activity holds no glitches. One VCD is dumped per busy interval, because read_vcd "
             "cannot be limited to part of a VCD, and one of the whole record.",
             f"Power: sta report_power with {Path(LIBERTY).name} (tt, 1.80 V, 25 C), 6_final.sdc and 6_final.spef, "
             f"{pins} pins annotated from each VCD.",
             *(f"sta warning: {warning}" for warning in warnings),
             "",
             *table(rows),
             "",
             f"total power while busy: {busy['total'] * 1e6:.3f} uW over {busy_time * 1e6:.2f} us of busy time",
             f"current equivalent while busy: {busy['total'] / vdd * 1e6:.3f} uA at {vdd:.3f} V"]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
