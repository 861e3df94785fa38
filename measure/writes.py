"""Write records of the transistor benches: each write's outcome and timing."""

import math
from dataclasses import dataclass, field

import numpy as np

from measure.waveform import RecordError, crossings, high_time, value_at

READ_DELAY = 5e-6     # read-back after done
TOLERANCE = 10e-3     # a read-back further off than this fails the write
LOGIC_COLUMNS = ["vdd", "vout", "vtarget", "write", "done", "error", "busy", "comp",
                 "seq_reset", "seq_coarse", "seq_up", "seq_down"]


@dataclass
class Write:
    start: float
    end: float                          # next write request, or the end of the record
    target: float                       # vtarget at done, or at the request without one
    done: float | None = None
    errored: bool = False
    read: float | None = None           # vout at done + READ_DELAY
    trip: float | None = None           # vout at the last comp edge before done
    phases: dict = field(default_factory=dict)

    @property
    def error(self):
        return None if self.read is None else self.read - self.target

    @property
    def duration(self):
        return None if self.done is None else self.done - self.start

    @property
    def ok(self):
        return (self.done is not None and not self.errored and self.error is not None
                and abs(self.error) <= TOLERANCE)


def logic_level(record, name):
    """A logic node as 0 or 1 against half the supply."""
    return (record[name] > 0.5 * record["vdd"]).astype(float)


def find_writes(record):
    """Split a record at each write request and measure every write."""
    time = record["time"]
    starts = crossings(time, logic_level(record, "write"), 0.5)
    if len(starts) == 0:
        raise RecordError("the record holds no write request")
    ends = [*starts[1:], time[-1]]

    done_edges = crossings(time, logic_level(record, "done"), 0.5)
    error_edges = crossings(time, logic_level(record, "error"), 0.5)
    comp_edges = crossings(time, logic_level(record, "comp"), 0.5)

    writes = []
    for start, end in zip(starts, ends):
        write = Write(start=start, end=end, target=math.nan)
        done = done_edges[(done_edges > start) & (done_edges < end)]
        # A write is judged up to its read-back, so an error raised later by a refresh
        # belongs to that refresh.
        judged = min(end, float(done[0]) + READ_DELAY) if len(done) else end
        write.errored = bool(np.any((error_edges > start) & (error_edges < judged)))
        # The target source may still be settling at the request, so it is read at done.
        write.target = value_at(time, record["vtarget"], float(done[0]) if len(done) else start)
        if len(done):
            write.done = float(done[0])
            if write.done + READ_DELAY < end:
                write.read = value_at(time, record["vout"], write.done + READ_DELAY)
            trips = comp_edges[(comp_edges > start) & (comp_edges < write.done)]
            if len(trips):
                write.trip = value_at(time, record["vout"], trips[-1])
        write.phases = _phases(record, start, write.done or end)
        writes.append(write)
    return writes


def _phases(record, start, stop):
    """Time in each sequencer phase between a request and its done."""
    time = record["time"]
    reset = logic_level(record, "seq_reset")
    coarse = logic_level(record, "seq_coarse")
    up = logic_level(record, "seq_up")
    down = logic_level(record, "seq_down")
    return {
        "reset": high_time(time, reset, 0.5, start, stop),
        "coarse_up": high_time(time, coarse * up, 0.5, start, stop),
        "coarse_down": high_time(time, coarse * down, 0.5, start, stop),
        "fine": high_time(time, (1 - coarse) * up, 0.5, start, stop),
    }


def describe(write):
    """One line of a write's outcome for the run log."""
    text = f"write {write.target:.3f} V:"
    if write.done is None:
        return text + " no done" + (", error set" if write.errored else "")
    phases = ", ".join(f"{name} {value * 1e6:.2f}" for name, value in write.phases.items())
    text += f" done after {write.duration * 1e6:.2f} us ({phases} us)"
    if write.trip is not None:
        text += f", vout at trip {write.trip:.5f} V"
    if write.read is not None:
        text += f", at done + 5 us {write.read:.5f} V, error {write.error * 1e3:+.3f} mV"
        if write.trip is not None:
            # The trip term holds the comparator's offset and its lag on the fine ramp, the
            # step after it the pedestal, the hold's recovery and the buffer's settling.
            text += (f" (trip {(write.trip - write.target) * 1e3:+.3f},"
                     f" after the trip {(write.read - write.trip) * 1e3:+.3f} mV)")
    if write.errored:
        text += ", error set"
    return text + ("" if write.ok else ", FAILED")
