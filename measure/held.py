"""Held value over temperature: a write at the corner's temperature, then its charge held
10 K above and below."""

import re
import sys
from pathlib import Path

from measure.benches import report
from measure.waveform import RecordError
from measure.writes import TOLERANCE
from model.decks import ip
from model.spice import Environment, SimulationError, run

TARGET = 1.05          # V
STEP = 10.0            # K either side of the writing temperature
WRITE_END = 40e-6      # every write of 1.05 V is done by then at every corner
STATE_SPAN = 1e-6      # the write run keeps every node over its last microsecond only
HOLD = 30e-6           # each hold run
SETTLED = 5e-6         # vout is averaged over the hold's last stretch
CONTROL_LIMIT = 0.3e-3  # a hold at the writing temperature must keep the written value


def write_deck(env):
    """The whole IP writes TARGET and leaves every node's voltage at the end in state.raw."""
    return f"""Umatrim write of {TARGET} V for the held temperature coefficient
.include {env.header}
.include {env.netlist}
{ip(env.root)}
* SUPPLY
Vsupply vdd 0 {{vdd}}

* WRITE REQUEST
Vwrite write_source 0 pwl(0 0 2u 0 2.001u {{vdd}} 3u {{vdd}} 3.001u 0)
Rwrite write_source write 1k
Vtarget target_source 0 {TARGET}
Rtarget target_source vtarget 10k

.control
tran 20n {WRITE_END * 1e6:g}u {(WRITE_END - STATE_SPAN) * 1e6:g}u 50n
set filetype=ascii
write state.raw
.endc
.end
"""


def final_state(path):
    """Every node voltage of an ascii raw file at its last point, and its done, error and vout."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    text = path.read_text()
    head, _, body = text.partition("\nValues:\n")
    counts = re.search(r"(?m)^No\. Variables:\s*(\d+)", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    listing = re.search(r"(?ms)^Variables:\n(.*)", head)
    if not (counts and points and listing and body):
        raise RecordError(f"{path}: not an ascii raw file")
    variables = [line.split() for line in listing[1].strip().splitlines()]
    count = int(counts[1])
    if len(variables) != count:
        raise RecordError(f"{path}: {len(variables)} variables listed, {count} declared")
    values = body.split()
    width = count + 1
    if len(values) != width * int(points[1]):
        raise RecordError(f"{path}: {len(values)} values, not {width} for each of {points[1]} points")
    last = values[-width + 1:]
    state = {}
    for (_, name, kind), value in zip(variables, last):
        node = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and node and "#" not in node[1]:
            state[node[1]] = float(value)
    for name in ("vout", "done", "error", "vdd"):
        if name not in state:
            raise RecordError(f"{path}: no node {name}")
    return state


def hold_deck(env, temperature, state):
    """The IP with its sequencer idle, started from state at another temperature."""
    header = Path(env.folder) / f"header_{temperature:g}.spice"
    text = Path(env.header).read_text()
    if not re.search(r"(?m)^\.temp\s", text):
        raise SimulationError(f"{env.header} sets no temperature")
    header.write_text(re.sub(r"(?m)^\.temp\s.*$", f".temp {temperature:g}", text))
    conditions = "\n".join(f".ic v({name})={value:.9g}" for name, value in state.items())

    # No write is asked for, so the host stops the clock 2.5 us after the reset.
    return f"""Umatrim charge written at {env.temp:g} C, held at {temperature:g} C
.include {header}
.include {env.netlist}
{ip(env.root)}
* SUPPLY
Vsupply vdd 0 {{vdd}}

* NO WRITE
Vwrite write 0 0
Vtarget target_source 0 {TARGET}
Rtarget target_source vtarget 10k

* STATE AT THE END OF THE WRITE
* Every node starts where the write left it, so fg keeps the charge written at the corner's
* temperature. The sequencer starts in reset and then idles with its clock stopped, which
* drives the same switch lines as DONE.
{conditions}

.control
save vout
tran 20n {HOLD * 1e6:g}u 0 50n uic
meas tran held avg v(vout) from={(HOLD - SETTLED) * 1e6:g}u to={HOLD * 1e6:g}u
echo "held_v = $&held"
.endc
.end
"""


def held_bench(env):
    run("write", write_deck(env), env.folder)
    state = final_state(env.folder / "state.raw")
    written = state["vout"]
    high = state["vdd"] / 2
    lines = [f"write of {TARGET:.3f} V at {env.temp:g} C: vout {written:.5f} V at "
             f"{WRITE_END * 1e6:g} us, done {'high' if state['done'] > high else 'low'}, "
             f"error {'high' if state['error'] > high else 'low'}"]
    if state["done"] < high or state["error"] > high or abs(written - TARGET) > TOLERANCE:
        lines.append("held coefficient not measured: the write failed")
        return lines, {}

    held = {}
    for temperature in (env.temp, env.temp - STEP, env.temp + STEP):
        name = f"hold_{temperature:g}".replace("-", "minus")
        found = run(name, hold_deck(env, temperature, state), env.folder)
        if "held_v" not in found:
            raise SimulationError(f"{name}.sp printed no held_v")
        held[temperature] = found["held_v"]
        lines.append(f"held at {temperature:g} C: vout {held[temperature]:.5f} V, "
                     f"{(held[temperature] - written) * 1e3:+.3f} mV from the written value")

    control = held[env.temp] - written
    if abs(control) > CONTROL_LIMIT:
        raise RecordError(f"the hold at the writing temperature moved vout by {control * 1e3:+.3f} mV, "
                          "so the state did not carry the written charge")
    slope = (held[env.temp + STEP] - held[env.temp - STEP]) / (2 * STEP)
    lines.append(f"held coefficient {slope * 1e3:+.3f} mV/K")
    return lines, {"coefficient_mv_per_k": abs(slope) * 1e3, "slope_mv_per_k": slope * 1e3,
                   "control_mv": control * 1e3}


def main():
    try:
        lines, figures = held_bench(Environment())
    except (SimulationError, RecordError) as exc:
        print(f"held_tc: {exc}", file=sys.stderr)
        return 1
    report(lines, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
