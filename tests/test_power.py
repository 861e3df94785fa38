import re

import numpy as np
import pytest

from flow import power
from measure import replay

VDD = 1.8
SAMPLES = 5000   # 1 ns apart, 20 clock cycles of 250 ns

REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           5.702971e-06 1.597550e-07 4.595085e-10 5.863185e-06  48.0%
Combinational        2.872142e-07 4.117755e-07 7.685748e-10 6.997582e-07   5.7%
Clock                3.610952e-06 2.043676e-06 6.827420e-11 5.654696e-06  46.3%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                9.601136e-06 2.615207e-06 1.296358e-09 1.221764e-05 100.0%
                            78.6%        21.4%         0.0%
"""


def record_of():
    """A record whose inputs step between samples, so that each edge lies half a sample after it.

    clk rises at 250k + 0.5 ns and falls at 250k + 125.5 ns, rst_n rises at 599.5 ns, write is
    high from 1099.5 to 1299.5 ns, comp starts high, falls at 1699.5 ns and rises at 2399.5 ns.
    """
    sample = np.arange(SAMPLES)
    phase = sample % 250
    levels = {"clk": (phase >= 1) & (phase <= 125), "rst_n": sample >= 600,
              "write": (sample >= 1100) & (sample < 1300), "refresh_en": np.zeros(SAMPLES, dtype=bool),
              "comp": (sample < 1700) | (sample >= 2400)}
    record = {"time": sample * 1e-9, "vdd": np.full(SAMPLES, VDD)}
    record.update({f"seq_{name}": VDD * level.astype(float) for name, level in levels.items()})
    return record


def replayed(bench, name):
    """The level set at time 0 and the edges (ps, level) of one input of a bench's text."""
    block = re.search(rf"(?s)initial begin\n    {name} = 1'b([01]);\n(.*?)  end", bench)
    now, edges = 0, []
    for delay, level in re.findall(rf"#(\d+) {name} = 1'b([01]);", block[2]):
        now += int(delay)
        edges.append((now, int(level)))
    return int(block[1]), edges


# STIMULUS
def test_edges_known_answer():
    record = record_of()
    drives = power.stimulus(record, replay.clock_edges(record))
    assert drives["write"] == (0, [(1099500, 1), (1299500, 0)])
    assert drives["comp"] == (1, [(1699500, 0), (2399500, 1)])
    assert drives["rst_n"] == (0, [(599500, 1)])
    assert drives["refresh_en"] == (0, [])
    assert drives["clk"][1][:3] == [(500, 1), (125500, 0), (250500, 1)]
    assert len(drives["clk"][1]) == 40


def test_an_edge_near_a_clock_edge_is_placed_as_the_rtl_saw_it():
    record = record_of()
    record["seq_write"][1000:1300] = VDD   # rises at 999.5 ns, 1 ns ahead of a clock edge
    drives = power.stimulus(record, replay.clock_edges(record))
    assert drives["write"][1][0] == (round((1000.5e-9 - replay.GUARD) * 1e12), 1)


def test_testbench_replays_the_edges():
    record = record_of()
    drives = power.stimulus(record, replay.clock_edges(record))
    bench = power.testbench(drives)
    for name in replay.INPUTS:
        assert replayed(bench, name) == drives[name]
    assert "$dumpvars(2, dut);" in bench


# BUSY
def test_glitches_within_a_time_step_are_dropped():
    text = "busy 1000 0\nbusy 2000 1\nbusy 3000 0\nbusy 3000 1\nbusy 5000 0\nbusy 7000 1\nbusy 9000 0\n"
    assert power.netlist_busy(text) == [(2e-9, 5e-9), (7e-9, 9e-9)]


def test_busy_late_by_more_than_a_period_fails():
    record = [(2.5e-6, 16.25e-6), (49.5e-6, 59.5e-6)]
    power.check_busy([(2.501e-6, 16.252e-6), (49.501e-6, 59.502e-6)], record, 250e-9)
    with pytest.raises(power.PowerError):
        power.check_busy([(2.501e-6, 16.252e-6), (49.501e-6, 59.8e-6)], record, 250e-9)
    with pytest.raises(power.PowerError):
        power.check_busy([(2.501e-6, 16.252e-6)], record, 250e-9)


# REPORT
def test_report_totals_known_answer():
    totals = power.report_totals(REPORT)
    assert totals["total"] == pytest.approx(1.221764e-05, rel=1e-9)
    assert totals["internal"] == pytest.approx(9.601136e-06, rel=1e-9)
    assert totals["leakage"] == pytest.approx(1.296358e-09, rel=1e-9)


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("(Watts)", "(mW)"),
    REPORT.replace("Total                9.601136e-06", "Total                "),
    REPORT.replace("1.221764e-05", "1.22l764e-05"),
    REPORT.replace("1.221764e-05", "nan"),
    "\n".join(line for line in REPORT.splitlines() if not line.startswith("Total")),
])
def test_a_missing_or_garbled_report_raises(text):
    with pytest.raises(power.PowerError):
        power.report_totals(text)


def test_a_record_off_the_liberty_supply_fails():
    record = record_of()
    assert power.supply(record) == pytest.approx(1.8)
    record["vdd"] = np.full_like(record["vdd"], 1.62)
    with pytest.raises(power.PowerError):
        power.supply(record)
