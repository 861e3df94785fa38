# Umatrim datasheet

Umatrim stores one trim voltage for a SKY130 microcontroller's clock oscillator and bias
blocks. The value is charge on a 2 pF MIM capacitor Ci, the Miller capacitor of a
subthreshold common-source amplifier whose pfet_01v8 input sits on VDD, so the stored value
is VDD minus the output and the output follows the supply. A write is closed-loop. A
continuous-time comparator watches the buffered output and stops a subthreshold charging
current the moment the output crosses the target, so injection, amplifier and buffer offset
fall inside the loop. A SystemVerilog sequencer runs each write and refreshes the value from
the target at a fixed interval. Between writes the IP holds in a low-current mode, with the
comparator switched off.

The storage node fg is the gate of the hold amplifier's pfet_01v8 input, and out is the
amplifier's output, which the buffer copies to vout. Each write current is steered between
fg and a dump node held at vrep, the level of a diode-connected replica of the hold input,
so a current source never leaves saturation. Every switch on fg is a T-switch: two NMOS
switches in series, whose middle node is clamped to vrep while they are off, so an off
switch sees no voltage across it. Every current in the IP is a multiple of I_B, the bias
cell's unit current of about 0.5 uA.

```
 vtarget ─────────────────────────────┐
                               ┌──────▼───────┐  comp = vout > vtarget
              ┌───────────────▶│ comparator   ├──────────────┐
              │ vout           └──────────────┘              ▼
        ┌─────┴──────┐  out    ┌────────────────────────┐  ┌────────────────┐◀ clk rst_n
  vout ◀┤ buffer     │◀────────┤ umatrim_core           │◀─┤ write control  │◀ write refresh_en
        │ 5 pF load  │         │ hold_cell, write_source│  │ kit gates + SV │▶ busy done error
        └────────────┘         └────────────────────────┘  └────────────────┘
                        bias (constant-gm, start-up) feeds every block
```

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | one supply for the analog blocks and the logic |
| vtarget | analog in | target of a write, 0.70 to 1.40 V, from a DAC or a pad (tested through 10 kohm) |
| vout | analog out | trim output, 5 pF load |
| clk | in | 4 MHz sequencer clock; it may be stopped in IDLE, and in DONE with refresh_en low |
| rst_n | in | asynchronous reset, active low; every switch opens and every output falls within one gate delay |
| write | in | a rising edge requests a write; a strobe of any width is latched |
| refresh_en | in | high lets the timer refresh the value every 4096 cycles (1.02 ms) |
| busy | out | a write or a refresh is in progress |
| done | out | the last write finished; it stays high through a refresh unless the refresh has to go coarse |
| error | out | the last write or refresh timed out |

vtarget is read at the end of every write and refresh, so it must be held while refresh_en is
high. The stored value is VDD-referenced, but a refresh writes vout back to vtarget as it is
then. With refresh on, vout follows VDD between refreshes and returns to vtarget at each
refresh, so a host that wants the output to follow VDD must either give a VDD-referenced
target or keep refresh_en low.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Target | 0.70 to 1.40 V |
| Output load | 5 pF |
| Clock | 4 MHz, 1 ns edges |

## Write sequence

A rising edge on write sets a request latch, which a three-flop synchroniser passes to the
state machine. Strobes up to about four clock cycles apart are taken as one request, and a
request during a write or a refresh restarts it. comp reaches the state machine through a
two-flop synchroniser, and each phase acts on it only from its fourth cycle, but the
write-control gates stop the up and down currents on comp itself, a gate delay after the trip.

| State | Action | Ends | Timeout |
|---|---|---|---|
| RESET | reset switch closed, the amplifier becomes a diode and out = fg | 16 cycles (4 us) | |
| DECIDE | read comp | next cycle | |
| COARSE | coarse current toward the target (0.1 V/us up, 0.05 V/us down), gated by comp | comp reads the other side | 80 cycles, error |
| STEP_BACK | after an upward coarse phase, coarse down, gated | comp reads below | 16 cycles, error |
| FINE | fine up (about 2.5 mV/us), gated | comp reads above: done | 80 cycles, error |
| DONE | hold, comparator off; with refresh_en high the timer runs | write request, or 4096 cycles | |
| WAKE | comparator on, all currents off, ahead of a refresh | 8 cycles (2 us) | |
| REFRESH | fine down, gated, when the value drifted above the target | comp reads below, then FINE | 80 cycles |

A refresh starts from DONE through WAKE, without RESET. DECIDE then picks REFRESH (above the
target) or FINE (below it), and the write ends from below as every write does. If a fine phase
of a refresh runs out, as after a supply step of 100 mV, done falls and the refresh goes on
through DECIDE, COARSE, STEP_BACK and FINE, still without RESET.

The sequencer switches the comparator on with cmp_on from the first cycle of RESET or WAKE
until DONE, IDLE or an error, and comp is held low while it is off. The comparator must be
valid 1.5 us after cmp_on rises, so that DECIDE reads a sample taken 1.75 us after it. Only
the first stages of the write and refresh_en synchronisers, the clock gate and the first stage
of the ripple refresh timer see every clock edge in DONE. The other registers run on a gated
clock, which is on in every state but IDLE and DONE.

The state is coded in five bits with every legal code of even weight, and cmp_on is the top
bit. One wrong bit gives an odd code, which drives nothing and ends in IDLE with error set.

## Hold mode

After a write the IP holds with the comparator off. The sequencer raises cmp_on from the
first cycle of RESET or WAKE and lowers it in DONE, IDLE and on an error. While it is low the
comparator's references are off, its input pair's tail and drains are clamped to VDD and comp
reads low, so the write-control gates see "below" and every phase line is already low. A step
of vtarget then meets fixed nodes only and leaves vout alone. The comparator turns on and off
over about a microsecond (a 0.5 pF tail with a weak clamp, and references that fall through
their own diodes), because a fast edge of its tail pulled the held vout by 6 to 11 mV through
the pair's gate capacitance. In DONE only the clock gate, three flip-flops and the first stage
of the ripple refresh timer see every clock edge.

| Quantity | Figure | Bench and source |
|---|---|---|
| Holding current at tt, in DONE with refresh_en high (own row, at most 10 uA) | 9.35 uA (8.97 analog, 0.38 sequencer) | `write`, extracted core and routed sequencer on transistors, CI run of commit 75db6ed |
| Move of the held vout while vtarget steps 0.70 to 1.40 to 0.70 V (own row, at most 0.2 mV) | 0.026 mV at ff (0.018 to 0.026 over the corners) | `target_kick`, extracted core, same CI run (before the hold mode: 23.2 mV at tt) |
| Largest excursion of vout from the target during a refresh from the held value (own row, at most 2 mV) | 2.89 mV at ff, 2.38 at fs, 2.31 at tt, 2.19 at sf, 1.81 at ss: not met, in `signoff/pending` | `refresh`, extracted core, same CI run |
| Comparator valid after cmp_on rises, 0.5 mV and 2 mV from the trip | 1.03 us at ss (0.41 to 1.03 over the corners) | `cmp_wake`, schematic, `doc/results/cmp_wake.txt` |

The holding current at every corner, from the same CI run, is the write bench's analog current
over the hold after the full-scale write, from 10 us after its done to a cycle ahead of the
next request, plus the routed sequencer's current on transistors from 1 us after done over
8 us. The host in the write bench turns refresh_en on for that write's slot alone and stops
the clock in the other holds.

| Corner | Analog | Sequencer | Holding current |
|---|---|---|---|
| tt | 8.97 uA | 0.38 uA | 9.35 uA |
| ss | 7.84 uA | 0.74 uA | 8.58 uA |
| ff | 11.01 uA | 0.51 uA | 11.52 uA |
| sf | 8.22 uA | 0.33 uA | 8.55 uA |
| fs | 10.10 uA | 0.45 uA | 10.55 uA |

The comparator's own current 10 us after cmp_on falls was 0.11 to 0.41 uA over the corners
(`comparator` bench, schematic, commit ad428aa), and it keeps falling after that. A refresh every 1.02 ms adds its own charge on top of the holding current.

## Held value over temperature

fg sits at VDD minus the hold input's Vsg, and the charge on Ci fixes out minus fg, so a held
value follows Vsg over temperature. The `held_tc` bench writes 1.05 V at the corner's
temperature, keeps every node's voltage at the end of the write, and starts holds from that
state at the writing temperature and 10 K either side. The hold at the writing temperature
reads within 0.002 mV of the written value at tt, so the state carries the written charge.

| Corner | Writing temperature | Held coefficient |
|---|---|---|
| tt | 27 C | +2.03 mV/K |
| ss | 0 C | +2.02 mV/K |
| ff | 70 C | +2.01 mV/K |
| sf | 0 C | +2.04 mV/K |
| fs | 70 C | +1.99 mV/K |

These are stretch figures against 0.2 mV/K (the CI run of commit 75db6ed, whole IP, extracted
core). A held value therefore moves by 2 mV for about a degree of temperature change, and at
a steady 70 C fg's leakage moves it by 0.53 to 0.68 mV in 1 ms (`drift`, model, same run), so
it stays within 2 mV of the written value for about 3 ms without refresh at 70 C. At 27 C the
leakage moves it by 0.016 to 0.022 mV in 1 ms (`signoff sim signoff/umatrim.toml drift --corner
tt,ss,ff,sf,fs --at temp=27`, model), so at a steady 27 C it stays within 2 mV for about 90 ms,
and a change of temperature moves it sooner. Refresh is therefore part of normal service: with refresh_en high the
timer rewrites the value every 1.02 ms. A refresh writes vout back to vtarget as it then is,
which gives up the VDD tracking of the held charge (see the ports), so a host that wants both
gives a VDD-referenced target.

## Performance

The figures come from `.ci/run` on a fresh clone of commit 75db6ed, which ran `signoff run`
on `signoff/umatrim.toml` at the corners tt (1.80 V, 27 C), ss (1.62 V, 0 C, high R and C), ff
(1.98 V, 70 C, low R and C), sf (1.62 V, 0 C) and fs (1.98 V, 70 C), and on
`signoff/umatrim_core.toml`. The spec check of `signoff/umatrim.toml` ended in SIGNOFF OPEN:
24 of 25 items passed, and the refresh excursion, the one miss, is listed in `signoff/pending`.
"Extracted core" means the core's extracted netlist (capacitance only) with the bias,
comparator, buffer and kit gates as schematics with estimated wire loads. The write error and
the current while writing moved little from the design before the hold mode (1.01 mV at sf and
18.76 uA at tt in the CI run of commit 7aa6384).

| Row | Limit | Figure | Worst corner | Bench | Source and run |
|---|---|---|---|---|---|
| Pattern writes that fail (9 writes, 0.70 to 1.40 V and back) | 0 | 0 | every corner | `write` | extracted core, CI |
| Systematic write error over 0.7 to 1.4 V | at most 2 mV | 1.09 mV (0.75 to 1.09 over the corners) | sf | `write` | extracted core, CI |
| Write-error sigma, 30 fixed-seed samples | at most 3 mV | 1.35 mV | tt | `mismatch` | extracted core, CI |
| Full-scale write from reset | at most 40 us | 28.0 us (16.5 to 28.0) | ss | `write` | extracted core, CI |
| Droop over 100 us at 70 C | at most 2 mV | 0.068 mV | ff | `droop` | extracted core, CI |
| Change in VDD minus the output per change in VDD | at most -40 dB | -64.3 dB | ss | `supply` | extracted core, CI |
| Supply current while writing, tt | at most 20 uA | 18.98 uA (15.89 analog, 3.09 sequencer) | tt | `write` | extracted core and routed sequencer on transistors, CI |
| Buffer phase margin into 5 pF | at least 55 deg | 61.8 deg | ff | `buffer` | schematic, CI |
| Hold-cell loop phase margin | at least 45 deg | 78.3 deg | fs | `hold` | extracted core, CI |
| Bias settling after the supply ramp | at most 10 us | 1.19 us | sf, 1 us ramp | `startup` | schematic, loaded by the blocks, CI |
| Output noise, 10 Hz to 100 kHz (stretch) | at most 100 uV | 5.20 uV, an estimate from .noise | tt | `noise` | extracted core, CI |
| Model against transistors on write error | at most 1 mV | 0.218 mV | sf | `model` | model against extracted-core writes, CI (and `make model-report`) |
| Droop over 1 ms at 70 C (stretch) | at most 5 mV | 0.683 mV | ff | `drift` | model, leakage from the extracted core, CI (and `make model-report`) |
| Sequencer testbench failures | 0 | 0 of 1606 checks | | `logic` | RTL, CI |
| Unknown sequencer outputs after reset | 0 | 0 | | `logic` | RTL in Icarus, CI |
| Routing and DRC violations of the sequencer | 0 | 0 | | `flow` | OpenROAD flow, CI |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 18.78 ns | slow | `flow` | OpenSTA on the routed netlist, CI |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 0.030 ns | fast | `flow` | OpenSTA on the routed netlist, CI |
| Routed sequencer against its RTL on transistors (own row) | 0 cycles | 0, over 104 to 151 cycles a corner | every corner | `write` | routed netlist on transistors, CI |
| Error after a refresh that follows a 100 mV supply step (own row) | at most 2 mV | 0.938 mV (0.658 to 0.938) | ff | `refresh` | extracted core, CI |
| RESET entered during that refresh (own row) | 0 | 0 | every corner | `refresh` | extracted core, CI |
| Low trim after a supply fall, 30 samples (own row) | at most -40 dB | -46.9 dB | tt, sample 9 | `low_trim` | extracted core, CI |
| Holding current in DONE with refresh on (own row) | at most 10 uA | 9.35 uA | tt | `write` | extracted core and routed sequencer on transistors, CI |
| Move of the held vout during target steps (own row) | at most 0.2 mV | 0.026 mV | ff | `target_kick` | extracted core, CI |
| Excursion of vout during a refresh from the held value (own row) | at most 2 mV | 2.89 mV, not met | ff | `refresh` | extracted core, CI |
| Buffer phase margin at sf, 1.98 V, 70 C (own row) | at least 55 deg | 66.5 deg | sf | `buffer` | schematic, CI |
| Held value's temperature coefficient (own stretch row) | at most 0.2 mV/K | 2.04 mV/K, not met | sf | `held_tc` | extracted core, CI |

The drawn core's own configuration (`signoff/umatrim_core.toml`) passed DRC, LVS, extraction
and its five rows on the core alone in the same run.

## Supply current

The write bench measures the analog current while busy on the extracted core, and replays the
routed sequencer alone on the kit's transistors from the same record for its share. The split
by block is from the block benches at tt (`signoff sim signoff/umatrim.toml comparator bias_op
core_hold buffer --corner tt`, commit f34e83b).

| Part | Current at tt | Source |
|---|---|---|
| Bias | 1.48 uA | bias_op, schematic |
| Hold cell, replica and write source | 2.07 uA | core_hold, extracted core |
| Comparator | 5.29 uA (the larger of its two held states) | comparator bench, schematic |
| Buffer | 5.41 uA | buffer bench, schematic |
| Analog devices while writing | 15.89 uA | write bench at tt, CI |
| Routed sequencer while busy | 3.09 uA | replay in the write bench at tt, CI |
| Sum | 18.98 uA, against at most 20 uA | extracted core and routed sequencer on transistors, CI |

At the other corners, where the specification holds no current, the same run (extracted core
and routed sequencer on transistors) read 15.7 uA at ss and 16.5 uA at sf, 22.2 uA at fs and
24.1 uA at ff (1.98 V, 70 C), with the sequencer's share from 2.65 to 3.82 uA. The block
split above is from before the hold mode, when the comparator ran between writes too. The
analog current while writing is now 1.61 uA above the 14.28 uA of the CI run of commit
7aa6384 at tt (extracted core), and the comparator now wakes at the start of every write,
which costs charge (`cmp_kick`).

As a cross-check, `make power` replays the tt record's inputs on the routed netlist in Icarus
and reads OpenSTA's power report with the typical Liberty over the busy intervals, a
gate-level figure from the routed netlist and its SPEF rather than a transistor one. It gives
12.2 uW, or 6.80 uA at 1.80 V (`doc/results/power.txt`, record of the CI run of commit aa7cea4,
before the hold mode, and not rerun since). That is about 1.5 times the current that the
transistors drew in that run's replay, and the row is judged on the transistor figure.

## Write error as measured

The model bench measures each term of the write error from short block benches at the same
corner and compares their sum with three writes of the whole IP on transistors. The table is
from `make model-report` on commit f34e83b (model, the core extracted and the other blocks
schematic, errors in mV).

| Corner | Target (V) | Offset | Comparator lag | Buffer lag | Recovery | Pedestal | Model | Transistors |
|---|---|---|---|---|---|---|---|---|
| tt | 0.70 | +0.003 | +0.206 | +0.190 | +0.258 | +0.049 | +0.706 | +0.695 |
| tt | 1.05 | +0.003 | +0.226 | +0.256 | +0.258 | +0.049 | +0.793 | +0.783 |
| tt | 1.40 | +0.002 | +0.257 | +0.249 | +0.258 | +0.049 | +0.815 | +0.791 |
| ss | 0.70 | -0.056 | +0.189 | +0.227 | +0.219 | +0.028 | +0.606 | +0.698 |
| ss | 1.05 | -0.043 | +0.205 | +0.232 | +0.219 | +0.028 | +0.640 | +0.715 |
| ss | 1.40 | -0.033 | +0.231 | +0.224 | +0.219 | +0.028 | +0.670 | +0.728 |
| ff | 0.70 | +0.056 | +0.252 | +0.213 | +0.306 | +0.065 | +0.892 | +0.881 |
| ff | 1.05 | +0.044 | +0.281 | +0.225 | +0.306 | +0.065 | +0.921 | +0.895 |
| ff | 1.40 | +0.035 | +0.321 | +0.285 | +0.306 | +0.065 | +1.011 | +0.964 |
| sf | 0.70 | -0.025 | +0.241 | +0.301 | +0.307 | +0.044 | +0.868 | +1.007 |
| sf | 1.05 | -0.019 | +0.267 | +0.299 | +0.307 | +0.044 | +0.898 | +0.869 |
| sf | 1.40 | -0.014 | +0.305 | +0.290 | +0.307 | +0.044 | +0.932 | +0.888 |
| fs | 0.70 | +0.036 | +0.182 | +0.168 | +0.224 | +0.056 | +0.666 | +0.665 |
| fs | 1.05 | +0.028 | +0.201 | +0.169 | +0.224 | +0.056 | +0.679 | +0.669 |
| fs | 1.40 | +0.022 | +0.224 | +0.222 | +0.224 | +0.056 | +0.748 | +0.747 |

The comparator's offset and lag and the buffer's lag put the trip above the target, and the
hold's recovery and the pedestal add to it once the current stops, so the error keeps one sign.

## Model records

The model's write error over 64 targets from 0.70 to 1.40 V, with the comparator's noise at
the trip added as a seeded random term, and drift records in hold at 70 C without refresh, are
in `doc/results/model_report.txt`. Both are model figures. Without refresh the output rises
about 0.6 mV per millisecond from fg's leakage, so the refresh timer's 1.02 ms keeps the
drift between refreshes under a millivolt.

![Model write-error histograms](model_histograms.png)

![Model drift records at 70 C](model_drift.png)

## Area

The drawn core measures 36.5 um by 68.2 um (2490 um2), of which Ci takes about 33 um by
33 um. The other blocks are not drawn. `doc/estimate_area.py` scales their gate area by the
drawn core's ratio of laid-out area to gate area, adds the MIM plates and resistor bodies, and
takes the sequencer from the flow's placed area:

```
# made by doc/estimate_area.py: MOS gate area times 4.95 (the drawn core's ratio), MIM plates with 1 um margins, resistor bodies at 3 widths a pitch, the sequencer's die from the OpenROAD flow
umatrim_core (drawn)             2489 um2
buffer                           3902 um2
comparator                       3486 um2
bias                             1382 um2
sequencer (flow's die)           5567 um2
whole IP                        16827 um2 (about 130 um square)
```

The hold mode added about 0.8 pF of MIM to the comparator (its 0.5 pF tail capacitor, the
slow node's 0.25 pF and the wake kick's 35 fF), and the sequencer's die is that of the hold-mode
flow, 74.6 um square.

![Core layout](umatrim_core_layout.png)

## Deviations from the plan

- The hold cell is a pfet_01v8 input on VDD with an NMOS self-cascode load from nbias, the
  PMOS-input cell of the floating-gate memory ("A High-Resolution Nonvolatile Analog Memory
  Cell", section IV). The specification's wording describes an NMOS-input cell, which holds a
  ground-referenced value and does not track VDD.
- The comparator and the buffer fold an nfet_01v8_lvt pair into NMOS loads instead of a
  five-transistor OTA, because a pfet_01v8 mirror leaves no input headroom at 1.62 V.
- The buffer has a second input pair of pfet_01v8, which takes over below about 0.5 V, so a
  low trim written at 1.98 V can be held at 1.62 V.
