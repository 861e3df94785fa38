import numpy as np
import pytest

from measure import benches
from measure.writes import LOGIC_COLUMNS

VDD = 1.8
STEP = 10e-9


def refresh_record(after=1.0012, step_at=20e-6, reset_in_refresh=False, error_in_refresh=False,
                   refresh=(30e-6, 45e-6), end=60e-6, held=None, dip=0.0):
    """One 1.00 V write done at 10 us, a supply step, and one refresh.

    held, a (start, stop) pair, adds a refresh from the held value ahead of the step, during
    which vout moves by dip from the target for a microsecond.
    """
    time = np.arange(0, end, STEP)
    record = {name: np.zeros_like(time) for name in LOGIC_COLUMNS}
    record["time"] = time
    record["vdd"] = np.where(time < step_at, VDD, VDD + 0.1)
    record["vtarget"][:] = 1.0
    record["write"][(time >= 2e-6) & (time < 3e-6)] = VDD
    record["seq_reset"][(time >= 2e-6) & (time < 6e-6)] = VDD
    record["busy"][(time >= 2e-6) & (time < 10e-6)] = VDD
    record["done"][time >= 10e-6] = VDD
    record["vout"] = np.where(time < 10e-6, 0.6, 1.0005)
    record["vout"][time >= step_at] = 1.1
    if held:
        record["busy"][(time >= held[0]) & (time < held[1])] = VDD
        record["vout"][(time >= held[0] + 1e-6) & (time < held[0] + 2e-6)] = 1.0 + dip
    start, stop = refresh
    record["busy"][(time >= start) & (time < stop)] = VDD
    record["vout"][time >= stop] = after
    if reset_in_refresh:
        record["seq_reset"][(time >= start) & (time < start + 4e-6)] = VDD
    if error_in_refresh:
        record["error"][time >= stop] = VDD
        record["done"][time >= stop] = 0
    return record


def test_refresh_known_answer():
    _, figures = benches.refresh_figures(refresh_record())
    assert figures["error_mv"] == pytest.approx(1.2, abs=1e-6)
    assert figures["reset_entered"] == 0
    assert figures["refresh_us"] == pytest.approx(15.0, abs=0.02)


def test_refresh_error_is_a_magnitude_either_sign():
    for after, expected in ((1.0012, 1.2), (0.9985, 1.5)):
        _, figures = benches.refresh_figures(refresh_record(after=after))
        assert figures["error_mv"] == pytest.approx(expected, abs=1e-6)


def test_refresh_through_reset_is_counted():
    _, figures = benches.refresh_figures(refresh_record(reset_in_refresh=True))
    assert figures["reset_entered"] == 1


def test_refresh_ending_in_error_gives_no_error_figure():
    lines, figures = benches.refresh_figures(refresh_record(error_in_refresh=True))
    assert "error_mv" not in figures
    assert any("did not end in done" in line for line in lines)


def test_refresh_needs_a_step_a_refresh_and_a_read_back():
    _, figures = benches.refresh_figures(refresh_record(step_at=1.0))
    assert "error_mv" not in figures
    _, figures = benches.refresh_figures(refresh_record(refresh=(30e-6, 57e-6)))
    assert "error_mv" not in figures
    # A supply step ahead of the read-back would measure the write against a moved supply.
    _, figures = benches.refresh_figures(refresh_record(step_at=12e-6))
    assert "error_mv" not in figures


def test_excursion_known_answer_either_sign():
    for dip, expected in ((-1.3e-3, 1.3), (0.8e-3, 0.8)):
        _, figures = benches.refresh_figures(refresh_record(step_at=30e-6, refresh=(40e-6, 50e-6),
                                                            held=(16e-6, 20e-6), dip=dip))
        assert figures["excursion_mv"] == pytest.approx(expected, abs=1e-6)
        assert figures["error_mv"] == pytest.approx(1.2, abs=1e-6)


def test_excursion_counts_the_written_error_outside_the_dip():
    # Without a dip the excursion is the held value's own 0.5 mV from the target.
    _, figures = benches.refresh_figures(refresh_record(step_at=30e-6, refresh=(40e-6, 50e-6),
                                                        held=(16e-6, 20e-6)))
    assert figures["excursion_mv"] == pytest.approx(0.5, abs=1e-6)


def test_excursion_needs_a_refresh_read_back_ahead_of_the_step():
    lines, figures = benches.refresh_figures(refresh_record())
    assert "excursion_mv" not in figures
    assert any("excursion not measured" in line for line in lines)
    # A refresh whose read-back would fall after the supply step is not judged either.
    _, figures = benches.refresh_figures(refresh_record(step_at=30e-6, refresh=(40e-6, 50e-6),
                                                        held=(16e-6, 27e-6), dip=-1e-3))
    assert "excursion_mv" not in figures


def test_excursion_is_judged_against_the_target_ahead_of_the_refresh():
    # A kick on the target node itself, as cmp_on's edges give through its source
    # resistance, must not count as an excursion of vout.
    record = refresh_record(step_at=30e-6, refresh=(40e-6, 50e-6), held=(16e-6, 20e-6))
    time = record["time"]
    record["vtarget"][(time >= 16.5e-6) & (time < 16.6e-6)] = 1.3
    _, figures = benches.refresh_figures(record)
    assert figures["excursion_mv"] == pytest.approx(0.5, abs=1e-6)
