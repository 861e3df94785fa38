"""The Umatrim model: write error, droop, drift, supply tracking and noise, as equations."""

from dataclasses import dataclass

import numpy as np
from scipy import integrate, interpolate


def fine_rate(fine_current, ci):
    """Fine ramp rate r = I_fine / Ci, in V/s."""
    return fine_current / ci


def over_level(levels, values, level):
    """A term measured at a few levels, at any level between them.

    The polynomial runs exactly through every measured point (a parabola through three).
    """
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.shape != values.shape or levels.size == 0:
        raise ValueError("levels and values differ in length")
    coefficients = np.polyfit(levels, values, levels.size - 1)
    return np.polyval(coefficients, level)


@dataclass
class WriteError:
    """Terms of one write's error, in V: e = Vos + r*(tau_c + tau_b) + delta + Qped/Ci."""

    offset: float              # comparator offset at the target's common mode
    comparator_lag: float      # r * tau_c
    buffer_lag: float          # r * tau_b
    recovery: float            # delta, the hold input's return when the fine current stops
    pedestal: float            # Qped / Ci

    @property
    def trip(self):
        """Where the comparator trips, past the target."""
        return self.offset + self.comparator_lag

    @property
    def after_trip(self):
        """The step from the trip to the read-back."""
        return self.buffer_lag + self.recovery + self.pedestal

    @property
    def total(self):
        return self.trip + self.after_trip


def write_error(parameters, target):
    """The systematic write error at one target, from the block-bench parameters."""
    rate = fine_rate(parameters["hold"]["fine_up_a"], parameters["hold"]["ci_f"])
    comparator = parameters["comparator"]
    buffer = parameters["buffer"]
    return WriteError(
        offset=float(over_level(comparator["levels_v"], comparator["offset_v"], target)),
        comparator_lag=rate * float(over_level(comparator["levels_v"], comparator["lag_s"], target)),
        buffer_lag=rate * float(over_level(buffer["levels_v"], buffer["lag_s"], target)),
        recovery=parameters["core"]["recovery_v"],
        pedestal=parameters["core"]["pedestal_v"],
    )


def write_errors(parameters, targets, sigma=0.0, seed=None):
    """Errors over many targets, each with a seeded Gaussian draw of the trip noise added."""
    targets = np.asarray(targets, dtype=float)
    errors = np.array([write_error(parameters, target).total for target in targets])
    if sigma > 0:
        errors = errors + np.random.default_rng(seed).normal(0.0, sigma, targets.size)
    return errors


# DROOP AND DRIFT
def droop(leakage, duration, ci):
    """Droop = Ileak * t / Ci, signed as the output moves.

    leakage is the current that must be fed into fg to hold it, which leaves through Ci.
    """
    return leakage * duration / ci


def leakage_at(parameters, level, fg_offset=0.0):
    """Leakage into fg at one output level, inside the measured table (clamped to its edges)."""
    table = parameters["hold"]["leakage"]
    outs = np.asarray(table["out_v"], dtype=float)
    offsets = np.asarray(table["fg_offset_v"], dtype=float)
    grid = interpolate.RegularGridInterpolator((offsets, outs), np.asarray(table["current_a"]))
    point = (np.clip(fg_offset, offsets[0], offsets[-1]), np.clip(level, outs[0], outs[-1]))
    return float(np.squeeze(grid(point)))


def worst_droop(parameters, duration):
    """The largest droop magnitude over every measured level and fg offset."""
    current = np.max(np.abs(np.asarray(parameters["hold"]["leakage"]["current_a"])))
    return abs(droop(current, duration, parameters["hold"]["ci_f"]))


def drift(parameters, start, duration, points=200):
    """Output against time in hold: dV/dt = Ileak(V) / Ci, solved from start.

    Beyond the levels at which leakage was measured the nearer end's value is used, and the
    record stops early if the output reaches a rail.
    """
    ci = parameters["hold"]["ci_f"]
    rail = parameters["vdd"]

    def rate(_, level):
        return [droop(leakage_at(parameters, level[0]), 1.0, ci)]

    def reaches_rail(_, level):
        return min(level[0], rail - level[0])

    reaches_rail.terminal = True
    times = np.linspace(0.0, duration, points)
    result = integrate.solve_ivp(rate, (0.0, duration), [start], t_eval=times,
                                 events=reaches_rail, rtol=1e-8, atol=1e-9)
    if not result.success:
        raise ValueError(f"drift from {start} V: {result.message}")
    time, level = result.t, result.y[0]
    if result.t_events[0].size:
        time = np.append(time, result.t_events[0][0])
        level = np.append(level, result.y_events[0][0][0])
    return time, level


# SUPPLY TRACKING
def tracking(gm, gds_load, gds_input, ci, c_total, c_ground):
    """d(VDD - vout)/dVDD of the hold cell at DC.

    From charge conservation at fg and KCL at out:
        (Ct*gds_n/gm - Cpg) / (Ci + Ct*(gds_n + gds_p)/gm),
    which is about gds_n/(gm*beta) - Cpg/Ci with beta = Ci/Ct. The input's gate capacitance
    to VDD counts in Ct only, and Cpg is the part of fg's capacitance that goes to ground.
    """
    return (c_total * gds_load / gm - c_ground) / (ci + c_total * (gds_load + gds_input) / gm)


def tracking_db(ratio):
    return 20.0 * np.log10(max(abs(ratio), 1e-9))


# NOISE
def noise_rms(frequency, density, low, high):
    """sqrt of the integral of density^2 from low to high, density in V/sqrt(Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if low < frequency[0] or high > frequency[-1] or low >= high:
        raise ValueError(f"{low:g} to {high:g} Hz lies outside the density's range")
    # Log-log interpolation, because a .noise density is close to a power law between points.
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return float(np.sqrt(integrate.trapezoid(power, grid)))


def comparator_noise(frequency, output_density, gain):
    """Input-referred noise at the trip: the output noise over the whole band, over the DC gain."""
    frequency = np.asarray(frequency, dtype=float)
    total = noise_rms(frequency, output_density, frequency[0], frequency[-1])
    return total / abs(float(np.asarray(gain)[0]))
