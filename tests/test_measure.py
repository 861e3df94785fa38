import numpy as np
import pytest

from measure import benches
from measure.waveform import RecordError, crossings, load, mean_over
from measure.writes import LOGIC_COLUMNS

VDD = 1.8
STEP = 10e-9


def pattern(writes, slot=45e-6, first=2e-6, drift=0.0, supply=None, hold_idd=100e-6, refresh_en=True):
    """A record of writes: each is (target, done after us or None, read-back, error flag).

    The supply draws 10 uA while busy, hold_idd from 10 us after done and 100 uA elsewhere.
    """
    time = np.arange(0, first + slot * len(writes), STEP)
    record = {name: np.zeros_like(time) for name in LOGIC_COLUMNS}
    record["time"] = time
    record["seq_refresh_en"] = np.full_like(time, VDD if refresh_en else 0.0)
    record["vdd"] = np.full_like(time, VDD) if supply is None else supply(time)
    record["vout"] = np.full_like(time, 0.9)
    record["idd"] = np.full_like(time, 100e-6)
    for index, (target, done_us, read, errored) in enumerate(writes):
        start = first + index * slot
        window = (time >= start) & (time < start + slot)
        record["vtarget"][(time >= start - 1e-6) & (time < start + slot - 1e-6)] = target
        record["write"][(time >= start) & (time < start + 1e-6)] = VDD
        finish = start + (done_us if done_us is not None else slot) * 1e-6
        busy = (time >= start) & (time < finish)
        record["busy"][busy] = VDD
        record["idd"][busy] = 10e-6
        record["seq_reset"][(time >= start) & (time < start + 3e-6)] = VDD
        if done_us is not None:
            settled = window & (time >= finish)
            record["idd"][window & (time >= finish + 10e-6)] = hold_idd
            record["done"][settled] = VDD
            record["comp"][settled] = VDD
            record["vout"][settled] = read + drift * (time[settled] - finish)
        if errored:
            record["error"][window & (time >= finish)] = VDD
    return record


def test_crossings_known_times_and_edge_sense():
    time = np.linspace(0, 4e-6, 4001)
    pulse = np.interp(time, [0, 1e-6, 1.2e-6, 3e-6, 3.4e-6], [0, 0, 1, 1, 0])
    rising = crossings(time, pulse, 0.5, rising=True)
    falling = crossings(time, pulse, 0.5, rising=False)
    assert rising == pytest.approx([1.1e-6], abs=1e-12)
    assert falling == pytest.approx([3.2e-6], abs=1e-12)


def test_mean_over_a_ramp():
    time = np.linspace(0, 1, 11)
    assert mean_over(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(RecordError):
        mean_over(time, time, 0.5, 1.5)


def test_write_figures_known_answer():
    record = pattern([(0.70, 10.0, 0.7012, False), (1.00, 20.0, 0.9975, False)])
    _, figures = benches.write_figures(record, sequencer_current=2.5)
    assert figures["failed_writes"] == 0
    assert figures["error_max_mv"] == pytest.approx(2.5, abs=1e-6)
    assert figures["full_scale_us"] == pytest.approx(20.0, abs=0.02)
    assert figures["analog_current_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["supply_current_ua"] == pytest.approx(12.5, rel=1e-3)


def test_write_figures_pick_worst_in_either_order():
    first = (0.70, 10.0, 0.7012, False)
    second = (1.00, 20.0, 0.9975, False)
    for order in ([first, second], [second, first]):
        _, figures = benches.write_figures(pattern(order), sequencer_current=0.0)
        assert figures["error_max_mv"] == pytest.approx(2.5, abs=1e-6)
        assert figures["full_scale_us"] == pytest.approx(20.0, abs=0.02)


def test_write_failures_counted():
    record = pattern([(0.70, 10.0, 0.7012, True), (1.00, None, 0.0, False),
                      (1.20, 12.0, 1.2150, False)])
    _, figures = benches.write_figures(record, sequencer_current=0.0)
    assert figures["failed_writes"] == 3
    assert "full_scale_us" not in figures
    assert figures["error_max_mv"] == pytest.approx(15.0, abs=1e-6)


def test_supply_current_needs_the_sequencer_figure():
    record = pattern([(0.70, 10.0, 0.7012, False)])
    lines, figures = benches.write_figures(record, sequencer_current=None)
    assert "supply_current_ua" not in figures
    assert any("supply_current_ua not measured" in line for line in lines)


def test_hold_current_known_answer():
    record = pattern([(0.70, 10.0, 0.7012, False), (1.00, 20.0, 0.9975, False)], hold_idd=8e-6)
    _, figures = benches.write_figures(record, sequencer_current=2.5, sequencer_hold=0.4)
    assert figures["hold_analog_ua"] == pytest.approx(8.0, rel=1e-3)
    assert figures["hold_current_ua"] == pytest.approx(8.4, rel=1e-3)


def test_hold_current_needs_refresh_on_and_the_sequencer_figure():
    record = pattern([(0.70, 10.0, 0.7012, False)], hold_idd=8e-6, refresh_en=False)
    lines, figures = benches.write_figures(record, sequencer_current=2.5, sequencer_hold=0.4)
    assert "hold_current_ua" not in figures and "hold_analog_ua" not in figures
    assert any("hold_current_ua not measured" in line for line in lines)
    record = pattern([(0.70, 10.0, 0.7012, False)], hold_idd=8e-6)
    lines, figures = benches.write_figures(record, sequencer_current=2.5)
    assert "hold_current_ua" not in figures
    assert figures["hold_analog_ua"] == pytest.approx(8.0, rel=1e-3)


def test_hold_current_skips_a_write_without_done():
    record = pattern([(0.70, None, 0.7, False), (1.00, 20.0, 0.9975, False)], hold_idd=8e-6)
    _, figures = benches.write_figures(record, sequencer_current=2.5, sequencer_hold=0.4)
    assert figures["hold_current_ua"] == pytest.approx(8.4, rel=1e-3)


def test_mismatch_signed_error():
    _, figures = benches.mismatch_figures(pattern([(1.05, 12.0, 1.0482, False)], slot=45e-6))
    assert figures["error_mv"] == pytest.approx(-1.8, abs=1e-6)


def test_mismatch_keeps_a_sample_past_the_tolerance():
    _, figures = benches.mismatch_figures(pattern([(1.05, 12.0, 1.0656, False)], slot=45e-6))
    assert figures["failed_writes"] == 1
    assert figures["error_mv"] == pytest.approx(15.6, abs=1e-6)


def test_mismatch_without_done_gives_no_error():
    for write in [(1.05, None, 0.0, False), (1.05, 12.0, 1.05, True)]:
        _, figures = benches.mismatch_figures(pattern([write], slot=45e-6))
        assert figures["failed_writes"] == 1
        assert "error_mv" not in figures


def test_droop_is_a_magnitude_either_sign():
    for drift in (+10.0, -10.0):        # V/s, so 1 mV in 100 us
        record = pattern([(0.70, 10.0, 0.70, False)], slot=150e-6, drift=drift)
        _, figures = benches.droop_figures(record)
        assert figures["droop_mv"] == pytest.approx(1.0, rel=1e-3)


def test_droop_of_a_failed_write_is_not_measured():
    record = pattern([(0.70, 10.0, 0.75, False), (1.40, 10.0, 1.40, False)], slot=150e-6)
    _, figures = benches.droop_figures(record)
    assert figures["failed_writes"] == 1
    assert "droop_mv" not in figures


def stepped_supply(step, slot, first):
    def supply(time):
        offset = (time - first) % slot
        return VDD + step * ((offset > 45e-6) & (offset < 60e-6))
    return supply


@pytest.mark.parametrize("follow", [0.99, 1.01])
def test_supply_tracking_with_drift(follow):
    slot, first, step = 75e-6, 2e-6, 0.036
    record = pattern([(0.70, 10.0, 0.70, False)], slot=slot, drift=-4.0,
                     supply=stepped_supply(step, slot, first))
    record["vout"] = record["vout"] + follow * (record["vdd"] - VDD)
    _, figures = benches.supply_figures(record)
    assert figures["tracking_db"] == pytest.approx(-40.0, abs=0.05)


def test_supply_tracking_without_a_step_fails():
    record = pattern([(0.70, 10.0, 0.70, False)], slot=75e-6)
    _, figures = benches.supply_figures(record)
    assert "tracking_db" not in figures


def startup_record(current):
    time = np.linspace(0, 30e-6, 3001)
    return {"time": time, "ibias": current(time)}


def test_startup_early_settling_is_zero():
    record = startup_record(lambda t: 0.5e-6 * (t > 0.5e-6))
    _, figures = benches.startup_figures(record, ramp_end=1e-6, band=(0.3e-6, 0.9e-6))
    assert figures["settle_us"] == 0.0


def test_startup_late_kick_gives_its_delay():
    record = startup_record(lambda t: 0.5e-6 * (t > 5e-6))
    _, figures = benches.startup_figures(record, ramp_end=1e-6, band=(0.3e-6, 0.9e-6))
    assert figures["settle_us"] == pytest.approx(4.0, abs=0.02)


def test_startup_never_entering_fails():
    record = startup_record(lambda t: 0.0 * t)
    lines, figures = benches.startup_figures(record, ramp_end=1e-6, band=(0.3e-6, 0.9e-6))
    assert figures["settle_us"] == pytest.approx((record["time"][-1] - 1e-6) * 1e6)
    assert figures["settle_us"] > 10
    assert "outside its band" in lines[0]
    with pytest.raises(RecordError):
        benches.startup_figures(record, ramp_end=record["time"][-1] + 1e-6, band=(0.3e-6, 0.9e-6))


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(rows_) for rows_ in rows) + "\n")


def test_load_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(RecordError):
        load(tmp_path / "absent.txt", ["vout"])
    good = tmp_path / "good.txt"
    write_table(good, ["time", "vout"], [["0", "1"], ["1e-9", "1.1"]])
    assert load(good, ["vout"])["vout"] == pytest.approx([1.0, 1.1])
    with pytest.raises(RecordError):
        load(good, ["vout", "done"])
    garbled = tmp_path / "garbled.txt"
    write_table(garbled, ["time", "vout"], [["0", "1"], ["1e-9", "nan?"]])
    with pytest.raises(RecordError):
        load(garbled, ["vout"])
    backwards = tmp_path / "backwards.txt"
    write_table(backwards, ["time", "vout"], [["1e-9", "1"], ["0", "1"]])
    with pytest.raises(RecordError):
        load(backwards, ["vout"])


def test_target_read_at_done_not_at_request():
    # A target source that is still 200 mV low at the request and settles within 3 us.
    record = pattern([(1.00, 10.0, 1.0008, False)])
    time = record["time"]
    start = 2e-6
    late = (time >= start - 1e-6) & (time < start + 3e-6)
    record["vtarget"][late] = 0.80 + 0.20 * (time[late] - (start - 1e-6)) / 4e-6
    _, figures = benches.write_figures(record, sequencer_current=0.0)
    assert figures["failed_writes"] == 0
    assert figures["error_max_mv"] == pytest.approx(0.8, abs=1e-6)


def falling_supply(time, high=1.98, low=1.62, start=50e-6, stop=60e-6):
    return np.interp(time, [0, start, stop, 1], [high, high, low, low])


@pytest.mark.parametrize("follow, expected", [(0.99, -40.0), (1.002, -53.98)])
def test_low_trim_tracking_known_answer(follow, expected):
    record = pattern([(0.70, 10.0, 0.70, False)], slot=78e-6, supply=falling_supply)
    record["vout"] = record["vout"] + follow * (record["vdd"] - 1.98)
    lines, figures = benches.low_trim_figures(record)
    assert figures["tracking_db"] == pytest.approx(expected, abs=0.05)
    assert any("VDD 1.980 V to 1.620 V" in line for line in lines)


def test_low_trim_sign_and_size_of_the_move():
    record = pattern([(0.70, 10.0, 0.70, False)], slot=78e-6, supply=falling_supply)
    record["vout"] = record["vout"] + 0.995 * (record["vdd"] - 1.98)
    lines, _ = benches.low_trim_figures(record)
    # vout falls 0.5% less than VDD, so VDD - vout falls by 1.8 mV.
    assert any("moved -1.800 mV" in line for line in lines)


def test_low_trim_needs_a_good_write_and_a_fall():
    failed = pattern([(0.70, 10.0, 0.75, False)], slot=78e-6, supply=falling_supply)
    _, figures = benches.low_trim_figures(failed)
    assert figures["failed_writes"] == 1 and "tracking_db" not in figures
    flat = pattern([(0.70, 10.0, 0.70, False)], slot=78e-6)
    _, figures = benches.low_trim_figures(flat)
    assert "tracking_db" not in figures
    short = pattern([(0.70, 10.0, 0.70, False)], slot=60e-6, supply=falling_supply)
    with pytest.raises(RecordError):
        benches.low_trim_figures(short)


def test_load_with_another_scale(tmp_path):
    spectrum = tmp_path / "noise.txt"
    write_table(spectrum, ["frequency", "onoise_spectrum"], [["10", "2e-6"], ["100", "1e-6"]])
    record = load(spectrum, ["onoise_spectrum"], scale="frequency")
    assert record["frequency"] == pytest.approx([10.0, 100.0])
    assert record["onoise_spectrum"] == pytest.approx([2e-6, 1e-6])
    with pytest.raises(RecordError):
        load(spectrum, ["onoise_spectrum"])
    sweep = tmp_path / "sweep.txt"
    write_table(sweep, ["v-sweep", "leak"], [["1.4", "1e-12"], ["0.7", "2e-12"], ["1.4", "3e-12"]])
    assert load(sweep, ["leak"], scale="v-sweep")["leak"] == pytest.approx([1e-12, 2e-12, 3e-12])
