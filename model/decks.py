"""Decks of the model's block benches and of its three transistor writes."""

from pathlib import Path

LEVELS = (0.70, 1.05, 1.40)       # comparator and buffer common modes, V
TARGETS = (0.70, 1.05, 1.40)      # transistor writes, each from reset
WRITE_SLOT = 42e-6                # a write of up to 36 us and its read 5 us after done
FIRST_WRITE = 2e-6
RAMP_START = 1e-6                 # the op holds every block below its level until then
RAMP_BELOW = 8e-3                 # the fine ramp starts this far below each level
RAMP_ABOVE = 6e-3                 # and ends this far above it
CONTROL_LOAD = "3f"               # estimated wire load of each write-control net, as in the IP
NOISE_LEVEL = 1.05                # held level of the output-noise deck, V


def _top(title, env):
    return f"{title}\n.include {env.header}\n.include {env.netlist}\n"


def _gates(suffix, comp, phase_up, phase_down, coarse_in, reset_in):
    """The IP's write control, from phase inputs and comp to the core's switch lines."""
    nets = {name: f"{name}{suffix}" for name in
            ("up", "up_b", "down", "down_b", "coarse", "coarse_b", "reset", "reset_b",
             "phaseup", "phasedown")}
    lines = [
        f"xsequp{suffix} {phase_up} 0 0 vdd vdd {nets['phaseup']} sky130_fd_sc_hd__buf_1",
        f"xseqdown{suffix} {phase_down} 0 0 vdd vdd {nets['phasedown']} sky130_fd_sc_hd__buf_1",
        f"xseqcoarse{suffix} {coarse_in} 0 0 vdd vdd {nets['coarse']} sky130_fd_sc_hd__buf_1",
        f"xseqreset{suffix} {reset_in} 0 0 vdd vdd {nets['reset']} sky130_fd_sc_hd__buf_1",
        f"xgateup{suffix} {comp} {nets['phaseup']} 0 0 vdd vdd {nets['up']} sky130_fd_sc_hd__and2b_1",
        f"xgatedown{suffix} {nets['phasedown']} {comp} 0 0 vdd vdd {nets['down']} sky130_fd_sc_hd__and2_1",
        f"xupb{suffix} {nets['up']} 0 0 vdd vdd {nets['up_b']} sky130_fd_sc_hd__inv_1",
        f"xdownb{suffix} {nets['down']} 0 0 vdd vdd {nets['down_b']} sky130_fd_sc_hd__inv_1",
        f"xcoarseb{suffix} {nets['coarse']} 0 0 vdd vdd {nets['coarse_b']} sky130_fd_sc_hd__inv_1",
        f"xresetb{suffix} {nets['reset']} 0 0 vdd vdd {nets['reset_b']} sky130_fd_sc_hd__inv_1",
    ]
    lines += [f"cw{name}{suffix} {nets[name]} 0 {CONTROL_LOAD}" for name in
              ("up", "up_b", "down", "down_b", "coarse", "coarse_b", "reset", "reset_b")]
    switches = " ".join(nets[name] for name in
                        ("up", "up_b", "down", "down_b", "coarse", "coarse_b", "reset", "reset_b"))
    return "\n".join(lines), switches


def _comp_load(suffix, comp):
    """What comp drives inside the IP: both current gates, the pin buffer and its wire."""
    return "\n".join([
        f"xloadup{suffix} {comp} vdd 0 0 vdd vdd loadup{suffix} sky130_fd_sc_hd__and2b_1",
        f"xloaddown{suffix} 0 {comp} 0 0 vdd vdd loaddown{suffix} sky130_fd_sc_hd__and2_1",
        f"xloadpin{suffix} {comp} 0 0 vdd vdd loadpin{suffix} sky130_fd_sc_hd__buf_1",
        f"cwcomp{suffix} {comp} 0 5f",
    ])


# The supply column moves every net that sits at VDD in hold: the core's supply and the
# inverted switch lines, which the IP's inverters drive from VDD.
SUPPLY_SOURCES = ("vcore", "vupb", "vdownb", "vcoarseb", "vresetb")


def _admittance_runs(frequency):
    lines = []
    for sources, column in ((("voffset",), "f"), (("vout",), "o"), (SUPPLY_SOURCES, "d")):
        lines += [f"alter {source} ac = 1" for source in sources]
        lines.append(f"ac lin 1 {frequency} {frequency}")
        for row, meter in (("f", "vfg"), ("o", "vmeter")):
            for part in ("real", "imag"):
                name = f"y_{row}{column}_{part[:2]}"
                lines += [f"let {name} = {part}(i({meter}))", f"print {name}"]
        lines += [f"alter {source} ac = 0" for source in sources]
    return "\n".join(lines) + "\n"


def hold(env, out_levels, fg_offsets, frequency=1e3):
    """The drawn core in hold with fg and out held by sources.

    Gives the leakage into fg over the stored range, the fine currents, and the small-signal
    terms of supply tracking from three single-frequency AC runs.
    """
    out_first, out_last = out_levels[0], out_levels[-1]
    out_step = (out_last - out_first) / (len(out_levels) - 1)
    offset_first, offset_last = fg_offsets[0], fg_offsets[-1]
    offset_step = (offset_last - offset_first) / (len(fg_offsets) - 1)
    middle = out_levels[len(out_levels) // 2]
    return _top("Umatrim hold terms: fg leakage, fine currents, supply-tracking terms", env) + f"""
* SUPPLIES
* The core has its own source, so an AC run on it leaves the bias cell still.
vsupply vdd 0 {{vdd}}
vcore vddcore 0 {{vdd}}
xbias vdd 0 nbias pbias ncas bias

* SWITCH LINES, ALL OFF
vup up 0 0
vupb up_b 0 {{vdd}}
vdown down 0 0
vdownb down_b 0 {{vdd}}
vcoarse coarse 0 0
vcoarseb coarse_b 0 {{vdd}}
vreset reset 0 0
vresetb reset_b 0 {{vdd}}

xcore vddcore 0 out fg vrep nbias pbias up up_b down down_b coarse coarse_b reset reset_b umatrim_core

* FG AND OUT HELD
* fg follows vrep at DC, where the hold loop puts it, through a filter that grounds it for AC.
rhold vrep vrepdc 1e9
chold vrepdc 0 1
efg fgdrive 0 vrepdc 0 1
voffset fgset fgdrive 0
vfg fgset fg 0
vout outset 0 {middle}
vmeter outset out 0

.control
* LEAKAGE
* i(vfg) is the current that the fixture feeds into fg, so out droops at i(vfg)/Ci in hold.
dc vout {out_first} {out_last} {out_step} voffset {offset_first} {offset_last} {offset_step}
let leak = i(vfg)
let outv = v(out)
let fgv = v(fg)
let vrepv = v(vrep)
set wr_singlescale
set wr_vecnames
wrdata hold_leakage.txt outv fgv vrepv leak

* FINE CURRENTS
op
let idle = i(vfg)
let fg_v = v(fg)
print fg_v
set idle = "$&idle"
alter vup dc = {env.vdd}
alter vupb dc = 0
op
let fine_up_a = i(vfg) - $idle
print fine_up_a
alter vup dc = 0
alter vupb dc = {env.vdd}
alter vdown dc = {env.vdd}
alter vdownb dc = 0
op
let fine_down_a = $idle - i(vfg)
print fine_down_a
alter vdown dc = 0
alter vdownb dc = {env.vdd}

* SMALL-SIGNAL TERMS
* Each run drives one of fg, out and the core's supply with the other two held, which gives
* one column of the admittance matrix as the currents that the fixtures feed in.
{_admittance_runs(frequency)}.endc
.end
"""


FINE_ON = 3e-6        # fine-up current starts, 1 us after the reset switch opens
FINE_OFF = 10e-6      # and stops here
CORE_END = 13.5e-6    # the step after turn-off has settled 3 us later


def core(env, comp_edge):
    """The drawn core with its write source and buffer load: a fine ramp up, stopped by comp.

    comp rises linearly over comp_edge seconds.
    """
    gates, switches = _gates("", "compin", "phaseupin", "0", "0", "resetin")
    on, off, edge = FINE_ON * 1e6, FINE_OFF * 1e6, comp_edge * 1e6
    return _top("Umatrim core fine ramp, pedestal and recovery", env) + f"""
* SUPPLY AND BIAS
vsupply vdd 0 {{vdd}}
xbias vdd 0 nbias pbias ncas bias

* WRITE CONTROL
* The IP's gates. The phase input starts the fine current and a rising comp stops it, with
* the comparator's own edge, as in a write.
vphaseup phaseupsource 0 pwl(0 0 {on}u 0 {on + 0.001}u {{vdd}})
rphaseup phaseupsource phaseupin 1k
vcomp compsource 0 pwl(0 0 {off}u 0 {off + edge:.6f}u {{vdd}})
rcomp compsource compin 1k
vreset resetsource 0 pwl(0 {{vdd}} 1u {{vdd}} 1.001u 0)
rreset resetsource resetin 1k
{gates}

* CORE AND BUFFER
xcore vdd 0 out fg vrep nbias pbias {switches} umatrim_core
xbuffer vdd 0 out vout vout nbias pbias ncas buffer
cload vout 0 5p
cwout out 0 5f
cwvout vout 0 10f

.control
save out fg vout up
tran 5n {CORE_END * 1e6}u 0 20n
set wr_singlescale
set wr_vecnames
wrdata core.txt out fg vout up
.endc
.end
"""


def offset(env, levels=LEVELS):
    """Comparator trip offset at each common mode, and its noise at the middle one.

    A servo holds each copy at its trip point (comp at VDD/2). Its correction passes a
    filter with a time constant of 1e9 s, so it holds the DC point and opens the loop for AC.
    """
    copies = []
    for index, level in enumerate(levels):
        copies.append(f"""vcommon{index} common{index} 0 {level}
rtarget{index} common{index} inn{index} 10k
eservo{index} servo{index} 0 half comp{index} 0.1
rservo{index} servo{index} slow{index} 1e9
cservo{index} slow{index} 0 1
edrive{index} drive{index} common{index} slow{index} 0 1
vsignal{index} signal{index} drive{index} dc 0 ac 1
rdrive{index} signal{index} inp{index} 1k
xcomparator{index} vdd 0 inp{index} inn{index} comp{index} nbias pbias ncas vdd comparator
{_comp_load(index, f"comp{index}")}""")
    middle = len(levels) // 2
    report = "\n".join(f"let offset{index}_v = v(inp{index}) - v(inn{index})\n"
                       f"let comp{index}_v = v(comp{index})\nprint offset{index}_v comp{index}_v"
                       for index in range(len(levels)))
    return _top("Umatrim comparator trip offset over common mode, and its noise", env) + f"""
* SUPPLY AND BIAS
vsupply vdd 0 {{vdd}}
xbias vdd 0 nbias pbias ncas bias
vhalf half 0 {{vdd/2}}

* COPIES AT EACH COMMON MODE
{chr(10).join(copies)}

.control
op
{report}
let half_v = v(half)
print half_v

* NOISE AT THE TRIP POINT
noise v(comp{middle}) vsignal{middle} dec 10 10 1g 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata comparator_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
"""


def ramp(env, rate, levels=LEVELS):
    """Buffer and comparator on a fine ramp at each level, as vout approaches vtarget.

    The ramp stands for the hold output through its source impedance and rises at the fine
    rate of this corner.
    """
    rise = (RAMP_BELOW + RAMP_ABOVE) / rate
    start, stop = RAMP_START, RAMP_START + rise
    copies = []
    for index, level in enumerate(levels):
        copies.append(f"""vlevel{index} in{index} ramp {level - RAMP_BELOW}
rin{index} in{index} inp{index} 33k
xbuffer{index} vdd 0 inp{index} vout{index} vout{index} nbias pbias ncas buffer
cload{index} vout{index} 0 5p
cwvout{index} vout{index} 0 10f
vtarget{index} target{index} 0 {level}
rtarget{index} target{index} vtarget{index} 10k
xcomparator{index} vdd 0 vout{index} vtarget{index} comp{index} nbias pbias ncas vdd comparator
{_comp_load(index, f"comp{index}")}""")
    columns = " ".join(f"in{index} vout{index} vtarget{index} comp{index}"
                       for index in range(len(levels)))
    return _top("Umatrim buffer and comparator lag on a fine ramp", env) + f"""
* SUPPLY AND BIAS
vsupply vdd 0 {{vdd}}
xbias vdd 0 nbias pbias ncas bias

* RAMP AT THE FINE RATE, {rate * 1e-6:.4f} mV/us
vramp ramp 0 pwl(0 0 {start * 1e6:.6f}u 0 {stop * 1e6:.6f}u {RAMP_BELOW + RAMP_ABOVE})

* COPIES AT EACH LEVEL
{chr(10).join(copies)}

.control
save {columns}
tran 2n {(stop + 0.2e-6) * 1e6:.6f}u 0 10n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt {columns}
.endc
.end
"""


def output_noise(env, low=10.0, high=1e5):
    """Output noise density of the hold cell and buffer in hold, from .noise."""
    return _top("Umatrim output noise density in hold, from .noise", env) + f"""
* ngspice has no periodic noise analysis, so the hold state is taken as a DC point. fg's
* junctions and gate leak more than a 1e15 ohm path across Ci carries near the held level, and a
* smaller resistor adds its own noise, so a servo sets that point: fg follows
* held + 1e3 (out - held) through an inductor, a short at DC and open at every analysis
* frequency (1e15 H is 6e16 ohm at {low:g} Hz). In the noise bench a gain of 1e4 did not
* converge to an operating point at tt.

* SUPPLY AND BIAS
vsupply vdd 0 {{vdd}}
xbias vdd 0 nbias pbias ncas bias

* SWITCH LINES, ALL OFF
vlow low 0 0
rlow low lowin 1k
{_gates("", "lowin", "lowin", "lowin", "lowin", "lowin")[0]}

* CORE, BUFFER AND ITS LOAD
xcore vdd 0 out fg vrep nbias pbias up up_b down down_b coarse coarse_b reset reset_b umatrim_core
xbuffer vdd 0 out vout vout nbias pbias ncas buffer
cload vout 0 5p
cwout out 0 5f
cwvout vout 0 10f
vtarget target 0 dc {NOISE_LEVEL:g} ac 1
rtarget target vtarget 10k
xcomparator vdd 0 vout vtarget comp nbias pbias ncas vdd comparator

* DC SERVO ON FG
vheld held 0 {NOISE_LEVEL:g}
eservo fgset held out held 1e3
lservo fgset fg 1e15

.control
op
let noise_out_v = v(out)
echo "noise_out_v = $&noise_out_v"
noise v(vout) vtarget dec 20 {low:g} {high:g} 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata output_noise.txt onoise_spectrum
.endc
.end
"""


def writes(env, targets=TARGETS):
    """Three writes on transistors: the whole IP as in the write bench, each from reset.

    The IP's include file is inlined with absolute paths, because d_cosim needs the
    sequencer's path and this deck runs outside the project's root.
    """
    slot = WRITE_SLOT * 1e6
    first = FIRST_WRITE * 1e6
    points = [f"0 {targets[0]}"]
    for index, target in enumerate(targets[1:], start=1):
        change = first + index * slot - 1.0
        points.append(f"{change:.3f}u {targets[index - 1]} {change + 0.001:.3f}u {target}")
    stop = first + len(targets) * slot
    return f"""Umatrim three writes for the model, each from reset, read 5 us after done
.include {env.header}
.include {env.netlist}
{ip(env.root)}
* SUPPLY
Vsupply vdd 0 {{vdd}}

* WRITE REQUESTS AND TARGETS
* Each target is set 1 us ahead of its write.
Vwrite write_source 0 pulse(0 {{vdd}} {first}u 1n 1n 1u {slot}u)
Rwrite write_source write 1k
Vtarget target_source 0 pwl({" ".join(points)})
Rtarget target_source vtarget 10k

.control
save vdd vout vtarget write done error busy xip.comp seq_reset seq_coarse seq_up seq_down
tran 20n {stop}u 0 50n
let comp = v(xip.comp)
set wr_singlescale
set wr_vecnames
wrdata writes.txt vdd vout vtarget write done error busy comp seq_reset seq_coarse seq_up seq_down
.endc
.end
"""


def ip(root, name="benches/umatrim_ip.inc"):
    """An include file of the benches with its own includes inlined, at any depth, and
    $ROOT and every other path made absolute."""
    root = Path(root)
    lines = []
    for line in (root / name).read_text().replace("$ROOT", str(root)).splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if words[1].endswith(".inc"):
                lines.append(ip(root, words[1]).rstrip())
            else:
                lines.append(f".include {root / words[1]}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"
