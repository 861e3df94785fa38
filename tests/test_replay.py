import numpy as np
import pytest

from measure import benches, replay
from measure.waveform import RecordError

VDD = 1.8
PERIOD = 250e-9
STEP = 1e-9

# up, down, coarse, reset, cmp_on
IDLE = (0, 0, 0, 0, 0)
RESET = (0, 0, 0, 1, 1)
COARSE_UP = (1, 0, 1, 0, 1)
COARSE_DOWN = (0, 1, 1, 0, 1)
FINE = (1, 0, 0, 0, 1)
FINE_DOWN = (0, 1, 0, 0, 1)


def record_of(states, writes=(), comp_edges=(), clock_offset=0.5e-9):
    """A record in which the RTL drives one phase-line state a cycle, changing 3 ns after each
    rising clock edge. writes are (cycle, busy cycles): write rises at the cycle's mid-point,
    busy follows two cycles later."""
    cycles = len(states)
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = (time - clock_offset) % PERIOD
    cycle = np.floor((time - clock_offset) / PERIOD).astype(int)
    record = {"time": time, "vdd": np.full_like(time, VDD)}
    record["seq_clk"] = VDD * (phase < PERIOD / 2)
    record["seq_rst_n"] = VDD * (time > 100e-9)
    record["seq_refresh_en"] = np.zeros_like(time)
    record["seq_write"] = np.zeros_like(time)
    record["seq_comp"] = np.zeros_like(time)
    record["busy"] = np.zeros_like(time)
    driven = np.clip(np.floor((time - clock_offset - 3e-9) / PERIOD).astype(int), 0, cycles - 1)
    for index, name in enumerate(replay.PHASES):
        record[f"seq_{name}"] = VDD * np.array([states[c][index] for c in driven], dtype=float)
    for start, length in writes:
        record["seq_write"][(cycle == start) & (phase > PERIOD / 2)] = VDD
        record["busy"][(cycle >= start + 2) & (cycle < start + 2 + length)] = VDD
    for when, value in comp_edges:
        record["seq_comp"][time >= when] = value * VDD
    return record


def whole(record):
    rises = replay.clock_edges(record)
    end = len(rises) - 1
    stop = rises[end] - PERIOD / 8
    return rises, [replay.Window(0, end, 0.0, stop, 0.0, False)]


def netlist_run(record, change=None):
    """A replay that copies the RTL's phase lines, with change(time, phases) applied."""
    phases = {name: (record[f"seq_{name}"] > VDD / 2).astype(float) for name in replay.PHASES}
    if change:
        change(record["time"], phases)
    return replay.Replay(record["time"], phases, np.zeros_like(record["time"]), 0.0, len(record["time"]))


STATES = [IDLE] * 2 + [RESET] * 4 + [COARSE_UP] * 3 + [COARSE_DOWN] * 2 + [FINE] * 3 + [IDLE] * 4


# COMPARISON
def test_identical_phase_lines_have_no_mismatch():
    record = record_of(STATES)
    rises, spans = whole(record)
    count, cycles, _ = replay.mismatches(record, netlist_run(record), rises, spans)
    assert count == 0
    assert cycles == len(STATES) - 1


def test_a_late_edge_costs_one_cycle():
    record = record_of(STATES)
    rises, spans = whole(record)

    def late_reset(time, phases):
        # RESET ends one cycle late
        phases["reset"][(time > rises[6]) & (time < rises[7])] = 1.0

    count, _, when = replay.mismatches(record, netlist_run(record, late_reset), rises, spans)
    assert count == 1
    assert when[0] == pytest.approx(rises[6] + replay.SAMPLE * PERIOD, abs=2e-9)


def test_swapped_up_and_down_counted_in_each_cycle():
    record = record_of(STATES)
    rises, spans = whole(record)

    def swapped(time, phases):
        window = (time > rises[9]) & (time < rises[11])
        phases["up"][window], phases["down"][window] = phases["down"][window].copy(), phases["up"][window].copy()

    count, _, _ = replay.mismatches(record, netlist_run(record, swapped), rises, spans)
    assert count == 2


def test_a_short_glitch_between_samples_is_not_a_mismatch():
    record = record_of(STATES)
    rises, spans = whole(record)

    def glitch(time, phases):
        phases["coarse"][(time > rises[3] + 2e-9) & (time < rises[3] + 5e-9)] = 1.0

    count, _, _ = replay.mismatches(record, netlist_run(record, glitch), rises, spans)
    assert count == 0


def test_a_replay_that_ends_early_fails():
    record = record_of(STATES)
    rises, spans = whole(record)
    short = netlist_run(record)
    keep = short.time < rises[10]
    short = replay.Replay(short.time[keep], {name: value[keep] for name, value in short.phases.items()},
                          short.charge[keep], 0.0, 0)
    with pytest.raises(RecordError):
        replay.mismatches(record, short, rises, spans)


# CURRENT
def test_busy_current_known_answer():
    record = record_of(STATES, writes=[(2, 12)])
    rises, spans = whole(record)
    time = record["time"]
    busy = record["busy"] > VDD / 2
    current = np.where(busy, 2.5e-6, 0.4e-6)
    charge = np.concatenate(([0.0], np.cumsum(current[:-1] * np.diff(time))))
    assert replay.busy_current(record, spans, time, charge) == pytest.approx(2.5e-6, rel=2e-3)


def test_busy_current_needs_busy():
    record = record_of(STATES)
    rises, spans = whole(record)
    with pytest.raises(RecordError):
        replay.busy_current(record, spans, record["time"], np.zeros_like(record["time"]))


# INPUT EDGES
@pytest.mark.parametrize("delay, side", [(-1.2e-9, -1), (+1.2e-9, +1), (+40e-9, 0)])
def test_asynchronous_edges_keep_their_side_of_the_clock(delay, side):
    clock = 10 * PERIOD + 0.5e-9
    record = record_of([IDLE] * 20, comp_edges=[(clock + delay, 1)])
    rises = replay.clock_edges(record)
    edges = replay.input_edges(record, "comp", rises)
    assert len(edges) == 1 and edges[0][1] == 1.0
    nearest = rises[np.argmin(np.abs(rises - edges[0][0]))]
    if side:
        assert edges[0][0] - nearest == pytest.approx(side * replay.GUARD, abs=1e-12)
    else:
        assert edges[0][0] == pytest.approx(clock + delay, abs=STEP)


def test_an_edge_at_the_clock_sample_counts_as_seen():
    record = record_of([IDLE] * 20, clock_offset=0.0)
    record["seq_comp"][record["time"] >= 10 * PERIOD] = VDD
    rises = replay.clock_edges(record)
    (when, value), = replay.input_edges(record, "comp", rises)
    nearest = rises[np.argmin(np.abs(rises - when))]
    assert value == 1.0 and when == pytest.approx(nearest - replay.GUARD, abs=1e-12)


def test_pwl_ramps_are_centred_and_one_edge_long():
    points = replay.pwl([(10e-9, 1.0), (30e-9, 0.0)], 0.0, VDD, 100e-9)
    expected = [(0, 0), (9.5e-9, 0), (10.5e-9, VDD), (29.5e-9, VDD), (30.5e-9, 0)]
    assert np.array(points) == pytest.approx(np.array(expected), abs=1e-15)


# WINDOWS
def pattern_record(fine_down=True):
    """Three writes: one downward, one long upward, one short upward. With fine_down, only the
    downward write drives the fine-down state."""
    down = [RESET] * 4 + [COARSE_DOWN] * 3 + [FINE_DOWN if fine_down else FINE] * 3
    long_up = [RESET] * 4 + [COARSE_UP] * 8 + [COARSE_DOWN] * 2 + [FINE] * 3
    short_up = [RESET] * 4 + [COARSE_UP] * 2 + [COARSE_DOWN] * 2 + [FINE] * 3
    states, writes = [IDLE] * 3, []
    for body in (down, long_up, short_up):
        writes.append((len(states) - 2, len(body)))
        states += body + [IDLE] * 30
    return record_of(states, writes=writes), writes


def test_one_write_with_every_state_is_the_only_window():
    record, writes = pattern_record(fine_down=False)
    rises = replay.clock_edges(record)
    spans = replay.windows(record, rises)
    assert len(spans) == 1
    third = writes[2][0] + 2
    assert spans[0].first == third - replay.LEAD and spans[0].reset
    assert spans[0].end == third + writes[2][1] + replay.TRAIL
    assert spans[0].start - spans[0].offset == pytest.approx(0.0, abs=1e-15)


def test_windows_take_the_write_that_adds_most_states_then_the_one_that_adds_the_rest():
    record, writes = pattern_record()
    rises = replay.clock_edges(record)
    spans = replay.windows(record, rises)
    assert len(spans) == 2
    assert spans[0].first == 0 and not spans[0].reset and spans[0].offset == 0
    third = writes[2][0] + 2
    assert spans[1].first == third - replay.LEAD and spans[1].reset
    assert spans[1].end == third + writes[2][1] + replay.TRAIL
    assert spans[1].start - spans[1].offset == pytest.approx(spans[0].stop, abs=1e-15)


def test_a_later_window_starts_in_reset():
    record, _ = pattern_record()
    rises = replay.clock_edges(record)
    spans = replay.windows(record, rises)
    edges, initial = replay.stimulus(record, "rst_n", rises, spans)
    splice = spans[1].start - spans[1].offset
    assert initial == 0.0
    assert [value for _, value in edges] == [1.0, 0.0, 1.0]
    assert edges[1][0] == pytest.approx(splice + replay.EDGE)
    assert edges[2][0] - splice == pytest.approx(replay.RESET * PERIOD, abs=2e-9)


def held_record(gap=80, tail=100, refresh_en=True):
    """Two writes of 10 busy cycles, followed by gap and by tail cycles of DONE."""
    states = [IDLE] * 2 + [RESET] * 10 + [IDLE] * gap + [RESET] * 10 + [IDLE] * tail
    record = record_of(states, writes=[(0, 10), (10 + gap, 10)])
    busy = record["busy"] > VDD / 2
    record["done"] = np.where(np.cumsum(np.diff(busy.astype(int), prepend=0) < 0) > 0, VDD, 0.0)
    record["done"][busy] = 0.0
    record["seq_refresh_en"][:] = VDD if refresh_en else 0.0
    return record


def test_hold_span_known_answer():
    record = held_record(gap=30)
    rises = replay.clock_edges(record)
    busy = replay.busy_intervals(record)
    start, stop = replay.hold_span(record, rises)
    # The first hold ends a cycle ahead of the second request, short of HOLD_SPAN, so the
    # second is the longer.
    assert start == pytest.approx(busy[1][1] + replay.HOLD_SETTLE, abs=2e-9)
    assert stop == pytest.approx(start + replay.HOLD_SPAN, abs=2e-9)


def test_hold_span_only_among_the_given_writes():
    record = held_record()
    rises = replay.clock_edges(record)
    busy = replay.busy_intervals(record)
    start, _ = replay.hold_span(record, rises, among=[0])
    assert start == pytest.approx(busy[0][1] + replay.HOLD_SETTLE, abs=2e-9)
    assert replay.hold_span(record, rises, among=[]) is None


def test_hold_span_needs_refresh_on_and_room():
    record = held_record(refresh_en=False)
    assert replay.hold_span(record, replay.clock_edges(record)) is None
    record = held_record(gap=10, tail=10)
    assert replay.hold_span(record, replay.clock_edges(record)) is None


def test_windows_take_the_hold_after_its_write():
    record = held_record()
    rises = replay.clock_edges(record)
    hold = replay.hold_span(record, rises)
    spans = replay.windows(record, rises, hold)
    assert spans[-1].start <= hold[0] and hold[1] <= spans[-1].stop
    without = replay.windows(record, rises)
    assert without[-1].stop < hold[0]


def test_a_stopped_clock_is_cut_out_of_a_window():
    record = held_record(gap=80)
    cycle = np.floor((record["time"] - 0.5e-9) / PERIOD)
    record["seq_clk"][(cycle >= 20) & (cycle < 91)] = 0.0
    rises = replay.clock_edges(record)
    hold = replay.hold_span(record, rises)
    spans = replay.windows(record, rises, hold)
    before, after = spans[-2], spans[-1]
    last = rises[rises < 20 * PERIOD][-1]
    assert before.stop == pytest.approx(last + PERIOD * 7 / 8)
    assert not after.reset
    assert after.start == pytest.approx(rises[after.first] - replay.RESUME * PERIOD)
    assert after.start - after.offset == pytest.approx(before.stop - before.offset)
    write = replay.crossings(record["time"], replay.logic(record, "seq_write"), 0.5, rising=True)[-1]
    assert after.start < write < rises[after.first]
    edges, _ = replay.stimulus(record, "write", rises, spans)
    assert edges[-2] == (pytest.approx(write - after.offset), 1.0)


def test_record_without_busy_fails():
    record = record_of([IDLE] * 30)
    with pytest.raises(RecordError):
        replay.windows(record, replay.clock_edges(record))


# DECK AND INPUTS
def test_missing_header_or_netlist_fails(tmp_path):
    record, _ = pattern_record()
    rises = replay.clock_edges(record)
    spans = replay.windows(record, rises)
    netlist = tmp_path / "seq.spice"
    netlist.write_text(".subckt umatrim_seq clk rst_n write refresh_en comp up down coarse reset busy done error cmp_on vdd vss\n.ends\n")
    with pytest.raises(RecordError):
        replay.deck(record, rises, spans, tmp_path / "absent.spice", netlist, tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(RecordError):
        replay.deck(record, rises, spans, header, tmp_path / "absent.spice", tmp_path)
    netlist.write_text(".subckt umatrim_seq clk rst_n up down vdd vss\n.ends\n")
    with pytest.raises(RecordError):
        replay.deck(record, rises, spans, header, netlist, tmp_path)


def test_moving_supply_fails():
    record = record_of(STATES)
    record["vdd"] = record["vdd"] + 0.01 * (record["time"] > 1e-6)
    with pytest.raises(RecordError):
        replay.supply(record)


def test_kit_diodes_in_um():
    line = "XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area=4.347e+11"
    fixed = replay._diode_in_um(type("Match", (), {"__getitem__": lambda self, key: line})())
    assert "area=0.4347" in fixed and "perim=2.64" in fixed


def test_corner_header_from_the_deck(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    (tmp_path / "run.sp").write_text("* run at tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n"
                                     ".include cells.spice\nVsupply vdd 0 {vdd}\n")
    header = benches.corner_header(tmp_path)
    assert header.read_text() == ".include models.spice\n.temp 27\n.param vdd=1.8\n"
    (tmp_path / "run.sp").write_text("* run at tt\n.include models.spice\nVsupply vdd 0 1.8\n")
    with pytest.raises(RecordError):
        benches.corner_header(tmp_path)
    (tmp_path / "run.sp").unlink()
    with pytest.raises(RecordError):
        benches.corner_header(tmp_path)
