import json
import math

import numpy as np
import pytest

from measure.waveform import RecordError
from measure.writes import Write
from model import bench, decks, equations, parameters, report
from model.spice import FAILURES, NODE_ROW, figures

CI = 2e-12
FINE = 5e-9          # 2.5 mV/us into CI
LEVELS = [0.70, 1.05, 1.40]


def leakage(current=1e-12):
    return {"out_v": [0.70, 1.05, 1.40], "fg_offset_v": [-0.01, 0.01],
            "current_a": [[current] * 3, [current] * 3]}


def hold(current=1e-12):
    return {"ci_f": CI, "c_total_f": 2.3e-12, "c_vdd_f": 0.3e-12, "c_ground_f": 10e-15,
            "gm_s": 2e-5, "gds_load_s": 7e-8, "gds_input_s": 3e-8, "fg_v": 0.8,
            "fine_up_a": FINE, "fine_down_a": FINE, "leakage": leakage(current)}


def model(**changes):
    values = {
        "bench": "model", "corner": "tt", "process": "tt", "vdd": 1.8, "temp": 27,
        "hold": hold(),
        "core": {"ramp_rate_v_per_s": 2500.0, "recovery_v": 0.2e-3, "pedestal_v": -0.05e-3,
                 "buffer_lag_s": 100e-9, "comp_rise_s": 15e-9},
        "comparator": {"levels_v": LEVELS, "offset_v": [0.1e-3, 0.2e-3, 0.3e-3],
                       "lag_s": [200e-9, 200e-9, 200e-9], "trip_v": [0.6e-3] * 3,
                       "noise": {"at_trip": False}},
        "buffer": {"levels_v": LEVELS, "lag_s": [100e-9, 100e-9, 100e-9]},
        "output_noise": {"frequency_hz": [10.0, 1e5], "density_v_per_rthz": [1e-7, 1e-7]},
    }
    values.update(changes)
    return values


# WRITE ERROR
def test_fine_rate_is_current_over_ci():
    assert equations.fine_rate(FINE, CI) == pytest.approx(2500.0)


def test_terms_between_levels_follow_a_parabola():
    values = [1.0, 2.0, 4.0]
    for level, value in zip(LEVELS, values):
        assert equations.over_level(LEVELS, values, level) == pytest.approx(value)
    # 1 + (x - 0.7)/0.35 + 0.5 (x - 0.7)(x - 1.05)/0.35^2 at 0.875
    assert equations.over_level(LEVELS, values, 0.875) == pytest.approx(1.375)
    with pytest.raises(ValueError):
        equations.over_level(LEVELS, [1.0, 2.0], 1.0)


def test_write_error_terms_known_answer():
    term = equations.write_error(model(), 1.05)
    assert term.offset == pytest.approx(0.2e-3, abs=1e-12)
    assert term.comparator_lag == pytest.approx(0.5e-3, abs=1e-12)
    assert term.buffer_lag == pytest.approx(0.25e-3, abs=1e-12)
    assert term.recovery == pytest.approx(0.2e-3, abs=1e-12)
    assert term.pedestal == pytest.approx(-0.05e-3, abs=1e-12)
    assert term.trip == pytest.approx(0.7e-3, abs=1e-12)
    assert term.after_trip == pytest.approx(0.4e-3, abs=1e-12)
    assert term.total == pytest.approx(1.1e-3, abs=1e-12)


def test_write_error_follows_the_offset_over_common_mode():
    parameters_ = model()
    low, high = (equations.write_error(parameters_, level).total for level in (0.70, 1.40))
    assert high - low == pytest.approx(0.2e-3, abs=1e-12)


def test_write_error_scales_with_the_fine_current():
    parameters_ = model(hold=dict(hold(), fine_up_a=2 * FINE))
    term = equations.write_error(parameters_, 1.05)
    assert term.comparator_lag == pytest.approx(1.0e-3, abs=1e-12)
    assert term.buffer_lag == pytest.approx(0.5e-3, abs=1e-12)


def test_trip_noise_is_seeded():
    targets = np.linspace(0.70, 1.40, 64)
    first = equations.write_errors(model(), targets, sigma=50e-6, seed=3)
    again = equations.write_errors(model(), targets, sigma=50e-6, seed=3)
    clean = equations.write_errors(model(), targets)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, clean)
    spread = equations.write_errors(model(), np.full(20000, 1.05), sigma=50e-6, seed=1)
    assert np.std(spread) == pytest.approx(50e-6, rel=0.03)
    assert np.mean(spread) == pytest.approx(1.1e-3, abs=2e-6)


# DROOP AND DRIFT
def test_droop_is_leakage_times_time_over_ci():
    assert equations.droop(1e-12, 1e-3, CI) == pytest.approx(0.5e-3)
    assert equations.droop(-1e-12, 1e-3, CI) == pytest.approx(-0.5e-3)


def test_worst_droop_takes_the_largest_magnitude_in_either_order():
    for rows in ([[1e-12, -3e-12, 2e-12], [0.5e-12] * 3], [[0.5e-12] * 3, [2e-12, -3e-12, 1e-12]]):
        table = dict(leakage(), current_a=rows)
        parameters_ = {"hold": dict(hold(), leakage=table)}
        assert equations.worst_droop(parameters_, 1e-3) == pytest.approx(1.5e-3)


def test_leakage_between_and_beyond_the_measured_levels():
    table = dict(leakage(), current_a=[[1e-12, 2e-12, 3e-12], [1e-12, 2e-12, 3e-12]])
    parameters_ = {"hold": dict(hold(), leakage=table)}
    assert equations.leakage_at(parameters_, 0.875) == pytest.approx(1.5e-12)
    assert equations.leakage_at(parameters_, 1.60) == pytest.approx(3e-12)


def test_drift_ramps_at_leakage_over_ci_and_stops_at_a_rail():
    parameters_ = {"vdd": 1.8, "hold": hold(1e-12)}
    time, level = equations.drift(parameters_, 1.00, 0.1)
    assert level[-1] - level[0] == pytest.approx(0.05, rel=1e-4)
    assert time[-1] == pytest.approx(0.1)
    time, level = equations.drift(parameters_, 1.60, 1.0)
    assert time[-1] == pytest.approx(0.4, rel=1e-4)
    assert level[-1] == pytest.approx(1.8, abs=1e-6)
    parameters_ = {"vdd": 1.8, "hold": hold(-1e-12)}
    _, level = equations.drift(parameters_, 1.00, 0.1)
    assert level[-1] - level[0] == pytest.approx(-0.05, rel=1e-4)


# SUPPLY TRACKING
def test_tracking_load_term():
    # No capacitance to ground and beta = 1: gds_n/gm over 1 + gds/gm.
    ratio = equations.tracking(2e-5, 1e-7, 0.0, CI, CI, 0.0)
    assert ratio == pytest.approx(1e-7 / 2e-5 / (1 + 1e-7 / 2e-5))


def test_tracking_is_nulled_by_capacitance_to_ground_and_changes_sign():
    # Ct*gds_n/gm = 2.3 pF * 5e-3 = 11.5 fF
    assert equations.tracking(2e-5, 1e-7, 0.0, CI, 2.3e-12, 11.5e-15) == pytest.approx(0, abs=1e-12)
    low = equations.tracking(2e-5, 1e-7, 0.0, CI, 2.3e-12, 0.0)
    high = equations.tracking(2e-5, 1e-7, 0.0, CI, 2.3e-12, 23e-15)
    assert low > 0 > high
    assert high == pytest.approx(-low, rel=1e-9)


def test_tracking_in_db():
    assert equations.tracking_db(-0.01) == pytest.approx(-40.0)


# NOISE
def test_white_noise_integral():
    frequency = np.logspace(1, 5, 81)
    density = np.full_like(frequency, 1e-6)
    rms = equations.noise_rms(frequency, density, 10, 1e5)
    assert rms == pytest.approx(math.sqrt(1e5 - 10) * 1e-6, rel=1e-9)


def test_flicker_noise_integral():
    frequency = np.logspace(1, 5, 81)
    density = 1e-6 * np.sqrt(10 / frequency)
    rms = equations.noise_rms(frequency, density, 10, 1e5)
    assert rms == pytest.approx(math.sqrt(1e-11 * math.log(1e4)), rel=0.01)
    with pytest.raises(ValueError):
        equations.noise_rms(frequency, density, 1, 1e5)


def test_comparator_noise_is_referred_through_the_dc_gain():
    frequency = np.logspace(1, 6, 51)
    output = np.full_like(frequency, 1e-3)
    gain = np.full_like(frequency, 1e3)
    assert equations.comparator_noise(frequency, output, gain) == pytest.approx(
        math.sqrt(1e6 - 10) * 1e-6, rel=1e-9)


# MEASUREMENTS
def test_hold_terms_from_admittances():
    omega = 2 * math.pi * 1e3
    gm, gds_n, gds_p, ci, c_vdd, c_ground = 2.4e-5, 7e-8, 3e-8, 2e-12, 0.3e-12, 10e-15
    c_total = ci + c_vdd + c_ground
    y = {"ff": 1j * omega * c_total, "fo": -1j * omega * ci, "fd": -1j * omega * c_vdd,
         "of": gm - 1j * omega * ci, "oo": gds_n + gds_p + 1j * omega * 2.1e-12,
         "od": -(gm + gds_p) + 0j}
    found = {}
    for term, value in y.items():
        found[f"y_{term}_re"], found[f"y_{term}_im"] = value.real, value.imag
    terms = bench.hold_terms(found, 1e3)
    assert terms["ci_f"] == pytest.approx(ci)
    assert terms["c_total_f"] == pytest.approx(c_total)
    assert terms["c_vdd_f"] == pytest.approx(c_vdd)
    assert terms["c_ground_f"] == pytest.approx(c_ground, rel=1e-6)
    assert terms["gm_s"] == pytest.approx(gm)
    assert terms["gds_input_s"] == pytest.approx(gds_p, rel=1e-6)
    assert terms["gds_load_s"] == pytest.approx(gds_n, rel=1e-6)
    del found["y_od_re"]
    with pytest.raises(Exception):
        bench.hold_terms(found, 1e3)


def core_record(rate=2.5e3, recovery=0.25e-3, pedestal=0.05e-3, lag=80e-9, stop=10.002e-6):
    time = np.arange(0, decks.CORE_END, 5e-9)
    ramping = (time > decks.FINE_ON) & (time < stop)
    after = time >= stop
    out = 0.8 + rate * np.clip(time - decks.FINE_ON, 0, stop - decks.FINE_ON)
    out = out + (recovery + pedestal) * after
    fg = 0.8 - 0.3e-3 * ramping - 0.3e-3 * after + recovery * after
    vout = np.interp(time - lag * (time > decks.FINE_ON), time, out) - 40e-6
    up = 1.8 * ramping
    return {"time": time, "out": out, "fg": fg, "vout": vout, "up": up}


def test_core_terms_known_answer():
    terms = bench.core_terms(core_record(), 1.8)
    assert terms["ramp_rate_v_per_s"] == pytest.approx(2.5e3, rel=1e-6)
    assert terms["recovery_v"] == pytest.approx(0.25e-3, abs=2e-6)
    assert terms["pedestal_v"] == pytest.approx(0.05e-3, abs=2e-6)
    assert terms["buffer_lag_s"] == pytest.approx(80e-9, rel=0.01)
    negative = bench.core_terms(core_record(pedestal=-0.05e-3), 1.8)
    assert negative["pedestal_v"] == pytest.approx(-0.05e-3, abs=2e-6)


def test_core_without_a_stop_fails():
    record = core_record()
    record["up"] = np.full_like(record["time"], 1.8)
    with pytest.raises(RecordError):
        bench.core_terms(record, 1.8)


def ramp_record(rate=2.5e3, buffer_lag=100e-9, trip=0.6e-3, vdd=1.8, comp_stuck=None):
    time = np.arange(0, decks.RAMP_START + 6e-6, 2e-9)
    record = {"time": time}
    for index, level in enumerate(LEVELS):
        source = level - decks.RAMP_BELOW + rate * np.clip(time - decks.RAMP_START, 0, None)
        vout = np.interp(time - buffer_lag, time, source) + 30e-6
        record[f"in{index}"] = source
        record[f"vout{index}"] = vout
        record[f"vtarget{index}"] = np.full_like(time, level)
        # comp crosses VDD/2 at the trip and rises over 20 ns, 16 ns from 10 to 90%.
        tripped = time[np.argmax(vout - level >= trip)]
        record[f"comp{index}"] = vdd * np.clip((time - tripped) / 20e-9 + 0.5, 0, 1)
        if comp_stuck is not None:
            record[f"comp{index}"] = np.full_like(time, comp_stuck)
    return record


def test_ramp_terms_known_answer():
    offsets = [0.1e-3, 0.2e-3, 0.3e-3]
    buffer_lags, comparator_lags, trips, rises, notes = bench.ramp_terms(
        ramp_record(), LEVELS, offsets, 2.5e3, 1.8)
    assert buffer_lags == pytest.approx([100e-9] * 3, abs=2e-9)
    assert trips == pytest.approx([0.6e-3] * 3, abs=0.01e-3)
    assert comparator_lags == pytest.approx([200e-9, 160e-9, 120e-9], abs=4e-9)
    assert rises == pytest.approx([16e-9] * 3, abs=0.5e-9)
    assert notes == []


def test_stuck_comparator_gives_bounds_with_notes():
    low = bench.ramp_terms(ramp_record(comp_stuck=0.0), LEVELS, [0, 0, 0], 2.5e3, 1.8)
    assert all("lower bound" in note for note in low[4]) and len(low[4]) == 3
    assert low[2][0] > 5e-3 and low[3] == []
    high = bench.ramp_terms(ramp_record(comp_stuck=1.8), LEVELS, [0, 0, 0], 2.5e3, 1.8)
    assert all("upper bound" in note for note in high[4])
    assert high[2][0] < -7e-3 and high[3] == []


def test_comparator_offsets_flag_a_comparator_off_its_trip():
    found = {"offset0_v": 1e-4, "comp0_v": 0.9, "offset1_v": 2e-4, "comp1_v": 0.91,
             "offset2_v": 3e-4, "comp2_v": 0.89}
    offsets, at_trip = bench.comparator_offsets(found, LEVELS, 1.8)
    assert offsets == [1e-4, 2e-4, 3e-4] and at_trip
    found["comp1_v"] = 0.0
    assert not bench.comparator_offsets(found, LEVELS, 1.8)[1]


def test_leakage_table_from_a_nested_sweep(tmp_path):
    path = tmp_path / "hold_leakage.txt"
    rows = ["v-sweep outv fgv vrepv leak"]
    for offset in bench.FG_OFFSETS:
        for out in bench.OUT_LEVELS:
            rows.append(f"{out} {out} {0.8 + offset} 0.8 {1e-12 * (1 + out) + 1e-13 * offset}")
    path.write_text("\n".join(rows) + "\n")
    table = bench.leakage_table(path)
    assert table["fg_offset_v"] == pytest.approx(list(bench.FG_OFFSETS))
    assert table["out_v"] == pytest.approx(list(bench.OUT_LEVELS))
    assert table["current_a"][0][-1] == pytest.approx(2.4e-12 - 2e-15)
    path.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(RecordError):
        bench.leakage_table(path)


def writes(errors, failed=()):
    results = []
    for index, error in enumerate(errors):
        write = Write(start=index * 42e-6, end=(index + 1) * 42e-6, target=LEVELS[index],
                      done=index * 42e-6 + 20e-6, read=LEVELS[index] + error)
        write.errored = index in failed
        results.append((write, error))
    return results


def test_agreement_picks_the_worst_in_either_order():
    model_errors = [1.1e-3, 1.2e-3, 1.3e-3]
    transistors = [1.15e-3, 1.5e-3, 1.25e-3]
    value, failed = bench.agreement(model_errors, writes(transistors))
    assert value == pytest.approx(0.3e-3) and failed == 0
    value, _ = bench.agreement(model_errors[::-1], writes(transistors[::-1]))
    assert value == pytest.approx(0.3e-3)
    value, _ = bench.agreement([1.5e-3, 1.2e-3, 1.3e-3], writes([1.1e-3, 1.2e-3, 1.3e-3]))
    assert value == pytest.approx(0.4e-3)


def test_a_failed_write_fails_the_agreement():
    value, failed = bench.agreement([1.1e-3] * 3, writes([1.1e-3] * 3, failed=(1,)))
    assert failed == 1
    assert value >= 10e-3


# PARAMETER FILE
def test_parameter_file_round_trip(tmp_path):
    path = parameters.save(tmp_path, model())
    loaded = parameters.load(path, "model")
    assert loaded["hold"]["ci_f"] == CI
    assert equations.write_error(loaded, 1.05).total == pytest.approx(1.1e-3, abs=1e-12)
    assert parameters.load(tmp_path)["corner"] == "tt"


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError, match="no parameter file"):
        parameters.load(tmp_path / parameters.FILE_NAME)
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path)


def test_garbled_parameter_file_fails(tmp_path):
    path = parameters.save(tmp_path, model())
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(parameters.ParameterError, match="not a parameter file"):
        parameters.load(path)
    path.write_text("\x00\x01 not json")
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


@pytest.mark.parametrize("damage", ["drop_key", "nan", "text", "wrong_bench", "format",
                                    "lengths", "table"])
def test_incomplete_parameter_file_fails(tmp_path, damage):
    path = parameters.save(tmp_path, model())
    values = json.loads(path.read_text())
    if damage == "drop_key":
        del values["core"]["recovery_v"]
    elif damage == "nan":
        values["hold"]["ci_f"] = "NaN"
    elif damage == "text":
        values["core"]["pedestal_v"] = None
    elif damage == "wrong_bench":
        values["bench"] = "drift"
        del values["core"]
    elif damage == "format":
        values["format"] = "other"
    elif damage == "lengths":
        values["comparator"]["lag_s"] = [1e-7, 1e-7]
    elif damage == "table":
        values["hold"]["leakage"]["current_a"] = [[1e-12] * 3]
    text = json.dumps(values).replace('"NaN"', "NaN")
    path.write_text(text)
    with pytest.raises(parameters.ParameterError):
        parameters.load(path, "model")


def test_save_refuses_a_non_finite_figure(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.save(tmp_path, model(hold=dict(hold(), gm_s=float("nan"))))


# NGSPICE LOGS
def test_log_figures_and_failures():
    log = "offset0_v = 2.3e-05\nnoise = 1\nlag = 3 ns\nfine_up_a = -5.3E-09\n"
    assert figures(log) == {"offset0_v": 2.3e-5, "noise": 1.0, "fine_up_a": -5.3e-9}
    for line in ["Error: unknown subckt: x1 a b nosuch", "doAnalyses: TRAN:  Timestep too small",
                 "run simulation(s) aborted", "Error: no such vector v(zz)"]:
        assert FAILURES.search(line) and not NODE_ROW.match(line)
    assert NODE_ROW.match("seq_error                                    0")


# REPORT
def noisy_model(corner):
    frequency = list(np.logspace(1, 9, 33))
    values = model(corner=corner)
    values["comparator"]["noise"] = {"at_trip": True, "frequency_hz": frequency,
                                     "output_v_per_rthz": [1e-3] * 33, "gain": [1e5] * 33}
    values["transistor_writes"] = [{"target_v": level, "error_v": 1.2e-3, "ok": True}
                                   for level in LEVELS]
    return values


def test_report_needs_every_corner(tmp_path):
    for corner in report.CORNERS[:-1]:
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        parameters.save(folder, noisy_model(corner))
    with pytest.raises(parameters.ParameterError, match="no model run"):
        report.collect(tmp_path)


def test_report_from_parameter_files(tmp_path):
    for corner in report.CORNERS:
        for bench_name, values in (("model", noisy_model(corner)),
                                   ("drift", {"bench": "drift", "corner": corner, "vdd": 1.98,
                                              "temp": 70, "hold": hold()})):
            folder = tmp_path / "runs" / bench_name / corner
            folder.mkdir(parents=True)
            parameters.save(folder, values)
    outputs = [tmp_path / name for name in ("report.txt", "histograms.png", "drift.png")]
    assert report.main([str(tmp_path / "runs"), *map(str, outputs), "--command", "signoff sim x"]) == 0
    text = outputs[0].read_text()
    assert text.splitlines()[0].startswith("# made by make model-report: signoff sim x (model")
    # 1.1 mV at 1.05 V against 1.2 mV from the transistors
    assert "| tt | 1.05 | +0.200 | +0.500 | +0.250 | +0.200 | -0.050 | +1.100 | +1.200 |" in text
    # 1 pA into 2 pF for 10 ms and for 1 s, which stays below the 1.98 V rail
    assert "| tt | 2.000 | 1.000 | 0.500 | 1.05 | +5.00 | +500.00 |" in text
    assert "| tt | 2.000 | 1.000 | 0.500 | 1.40 | +5.00 | +500.00 |" in text
    assert all(path.stat().st_size > 1000 for path in outputs[1:])
