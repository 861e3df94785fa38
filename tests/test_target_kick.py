import numpy as np
import pytest

from measure import benches
from measure.writes import LOGIC_COLUMNS

VDD = 1.8
STEP = 10e-9


def kick_record(up_kick=0.0, down_kick=0.0, steps=(40e-6, 50e-6), end=60e-6, write_ok=True):
    """A 0.70 V write done at 20 us, then vtarget to 1.40 V and back, each step kicking vout
    for a microsecond."""
    time = np.arange(0, end, STEP)
    record = {name: np.zeros_like(time) for name in LOGIC_COLUMNS}
    record["time"] = time
    record["vdd"][:] = VDD
    record["write"][(time >= 2e-6) & (time < 3e-6)] = VDD
    record["busy"][(time >= 2e-6) & (time < 20e-6)] = VDD
    record["done"][time >= 20e-6] = VDD
    record["vtarget"][:] = 0.70
    record["vout"] = np.where(time < 20e-6, 0.9, 0.7008 if write_ok else 0.75)
    up, down = steps
    record["vtarget"][(time >= up) & (time < down)] = 1.40
    record["vout"][(time >= up) & (time < up + 1e-6)] += up_kick
    record["vout"][(time >= down) & (time < down + 1e-6)] += down_kick
    return record


def test_kick_known_answer():
    _, figures = benches.target_kick_figures(kick_record(up_kick=0.3e-3, down_kick=-0.1e-3))
    assert figures["kick_mv"] == pytest.approx(0.3, abs=1e-6)


def test_kick_worst_of_unequal_moves_in_both_orders():
    for up, down in ((-0.5e-3, 0.2e-3), (0.2e-3, -0.5e-3)):
        _, figures = benches.target_kick_figures(kick_record(up_kick=up, down_kick=down))
        assert figures["kick_mv"] == pytest.approx(0.5, abs=1e-6)


def test_no_kick_reads_zero():
    _, figures = benches.target_kick_figures(kick_record())
    assert figures["kick_mv"] == pytest.approx(0.0, abs=1e-9)


def test_kick_needs_a_good_write_steps_and_settling():
    lines, figures = benches.target_kick_figures(kick_record(write_ok=False))
    assert "kick_mv" not in figures
    assert any("write failed" in line for line in lines)
    _, figures = benches.target_kick_figures(kick_record(steps=(70e-6, 80e-6)))
    assert "kick_mv" not in figures
    _, figures = benches.target_kick_figures(kick_record(steps=(40e-6, 55e-6)))
    assert "kick_mv" not in figures
