"""Figures of the sequencer's OpenROAD run: violations, and slack at its slow and fast corners."""

import json
import math
import re
import subprocess
from pathlib import Path

from measure.waveform import RecordError

FLOW = Path("build/flow")
STAGE = "sky130hd/umatrim_seq/base"
DESIGN = "umatrim_seq"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
METRICS = {
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
                       "detailedroute__antenna__violating__pins"],
    "6_report.json": ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout"],
}


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    return path.read_text(errors="replace")


# REPORTS
def metrics(path, names):
    """The named counts of one of the flow's metric files."""
    try:
        table = json.loads(_read(path))
    except json.JSONDecodeError as exc:
        raise RecordError(f"{path}: unparsed ({exc})") from None
    counts = {}
    for name in names:
        value = table.get(name) if isinstance(table, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0 or value != int(value):
            raise RecordError(f"{path}: no count {name}")
        counts[name] = int(value)
    return counts


def route_drc(path):
    """Markers in the detailed router's DRC report, which is empty when it is clean."""
    text = _read(path)
    markers = len(re.findall(r"(?m)^\s*violation type:", text))
    if text.strip() and not markers:
        raise RecordError(f"{path}: unparsed, it holds text but no violation")
    return markers


def liberty_files(log):
    """{corner: Liberty file} as the flow's final report read them."""
    found = dict(re.findall(r"(?m)^read_liberty -corner (\w+) (\S+)$", _read(log)))
    if set(found) != set(CORNERS):
        raise RecordError(f"{log}: the flow read corners {sorted(found)}, not {list(CORNERS)}")
    return found


def derates(sdc):
    """The SDC's early and late derates, which must be at least 5% each way."""
    text = _read(sdc)
    found = {side: float(value) for side, value in
             re.findall(r"(?m)^set_timing_derate\s+-(early|late)\s+([\d.]+)\s*$", text)}
    if set(found) != set(DERATE) or found["early"] > DERATE["early"] or found["late"] < DERATE["late"]:
        raise RecordError(f"{sdc}: no 5% early and late derate (found {found or 'none'})")
    return found


def slacks(text):
    """Worst setup and hold slack in ns from OpenSTA's report_worst_slack."""
    found = {}
    for kind, value in re.findall(r"(?m)^worst slack (max|min) (\S+)\s*$", text):
        try:
            number = float(value)
        except ValueError:
            raise RecordError(f"unparsed slack '{value}'") from None
        if not math.isfinite(number):
            raise RecordError(f"the {kind} slack is {value}: no path was timed")
        found["setup" if kind == "max" else "hold"] = number
    if set(found) != {"setup", "hold"}:
        raise RecordError("OpenSTA printed no setup or no hold slack")
    if re.search(r"(?m)^(Error|\[ERROR)", text):
        raise RecordError("OpenSTA reported an error")
    return found


# TIMING
STA = """read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def time_corner(corner, liberty, results, folder):
    """Setup and hold slack of the routed netlist with one corner's Liberty alone."""
    script = Path(folder) / f"sta_{corner}.tcl"
    script.write_text(STA.format(liberty=liberty, netlist=results / "6_final.v", design=DESIGN,
                                 sdc=results / "6_final.sdc", spef=results / "6_final.spef"))
    for needed in ("6_final.v", "6_final.sdc", "6_final.spef"):
        _read(results / needed)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                          capture_output=True, text=True)
    (Path(folder) / f"sta_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RecordError(f"OpenSTA failed at the {corner} corner; see {folder}/sta_{corner}.log")
    warnings = [line for line in done.stdout.split("\n") if line.startswith("Warning")]
    return slacks(done.stdout), warnings


def flow_figures(flow, folder):
    """Lines for the log and the figures violations, setup_slack_ns and hold_slack_ns."""
    flow = Path(flow)
    results, reports, logs = (flow / kind / STAGE for kind in ("results", "reports", "logs"))
    _read(results / "6_final.odb")

    counts = {}
    for name, wanted in METRICS.items():
        counts |= metrics(logs / name, wanted)
    markers = route_drc(reports / "5_route_drc.rpt")
    if markers != counts["detailedroute__route__drc_errors"]:
        raise RecordError(f"the DRC report holds {markers} markers and the metrics "
                          f"{counts['detailedroute__route__drc_errors']}")
    _read(reports / "drt_antennas.log")

    derate = derates(results / "6_final.sdc")
    lines = [f"flow: {name} {value}" for name, value in counts.items()]
    lines.append(f"flow: derate early {derate['early']:g}, late {derate['late']:g}")
    timing = {}
    for corner, liberty in liberty_files(logs / "6_report.log").items():
        timing[corner], warnings = time_corner(corner, liberty, results, folder)
        lines.append(f"flow: {corner} ({Path(liberty).name}) setup {timing[corner]['setup']:.4f} ns,"
                     f" hold {timing[corner]['hold']:.4f} ns")
        lines += [f"flow: {corner}: {warning}" for warning in warnings]
    figures = {
        "violations": sum(counts.values()),
        "setup_slack_ns": min(slack["setup"] for slack in timing.values()),
        "hold_slack_ns": min(slack["hold"] for slack in timing.values()),
    }
    return lines, figures
