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
| Holding current at tt, in DONE with refresh_en high (own row, at most 10 uA) | 9.12 uA (8.75 analog, 0.38 sequencer) | `write`, extracted blocks and routed sequencer on transistors, CI run of commit 412bc13 |
| Move of the held vout while vtarget steps 0.70 to 1.40 to 0.70 V (own row, at most 0.2 mV) | 0.089 mV at ff (0.080 to 0.089 over the corners) | `target_kick`, extracted blocks, same CI run (0.018 to 0.026 with the comparator as a schematic, 23.2 mV at tt before the hold mode) |
| Largest excursion of vout from the target during a refresh from the held value (own row, at most 2 mV) | 2.75 mV at ff, 2.17 at fs, 2.05 at sf, 1.92 at tt, 1.59 at ss: not met at ff, fs and sf, in `signoff/pending` | `refresh`, extracted blocks, same CI run |
| Comparator valid after cmp_on rises, 0.5 mV above the trip (at most 1.5 us) | 1.46 us at ss (0.49 to 1.46 over the corners) | `cmp_wake_short` (`sweeps/wake.toml`), extracted blocks, layout of commit 412bc13, `doc/results/cmp_wake_short.txt`; the full `cmp_wake` bench read 1.46 us at ss too (`doc/results/cmp_wake_drawn.txt`); schematic 0.41 to 1.03 us (`doc/results/cmp_wake.txt`) |

The holding current at every corner, from the same CI run, is the write bench's analog current
over the hold after the full-scale write, from 10 us after its done to a cycle ahead of the
next request, plus the routed sequencer's current on transistors from 1 us after done over
8 us. The host in the write bench turns refresh_en on for that write's slot alone and stops
the clock in the other holds.

| Corner | Analog | Sequencer | Holding current |
|---|---|---|---|
| tt | 8.75 uA | 0.38 uA | 9.12 uA |
| ss | 7.65 uA | 0.74 uA | 8.38 uA |
| ff | 10.72 uA | 0.51 uA | 11.23 uA |
| sf | 8.01 uA | 0.33 uA | 8.34 uA |
| fs | 9.85 uA | 0.45 uA | 10.30 uA |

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
| ss | 0 C | +2.03 mV/K |
| ff | 70 C | +2.01 mV/K |
| sf | 0 C | +2.05 mV/K |
| fs | 70 C | +2.00 mV/K |

These are stretch figures against 0.2 mV/K (the CI run of commit 412bc13, whole IP, every
block extracted). A held value therefore moves by 2 mV for about a degree of temperature change, and at
a steady 70 C fg's leakage moves it by 0.53 to 0.68 mV in 1 ms (`drift`, model, same run), so
it stays within 2 mV of the written value for about 3 ms without refresh at 70 C. At 27 C the
leakage moves it by 0.016 to 0.022 mV in 1 ms (`signoff sim signoff/umatrim.toml drift --corner
tt,ss,ff,sf,fs --at temp=27` on commit 75db6ed, model with the core extracted), so at a steady 27 C it stays within 2 mV for about 90 ms,
and a change of temperature moves it sooner. Refresh is therefore part of normal service: with refresh_en high the
timer rewrites the value every 1.02 ms. A refresh writes vout back to vtarget as it then is,
which gives up the VDD tracking of the held charge (see the ports), so a host that wants both
gives a VDD-referenced target.

## Performance

The figures come from `.ci/run` on a fresh clone of commit 412bc13, which ran `signoff run`
on `signoff/umatrim.toml` at the corners tt (1.80 V, 27 C), ss (1.62 V, 0 C, high R and C), ff
(1.98 V, 70 C, low R and C), sf (1.62 V, 0 C) and fs (1.98 V, 70 C), and on the four blocks'
own configurations. The spec check of `signoff/umatrim.toml` ended in SIGNOFF OPEN: 24 of 25
items passed, and the refresh excursion, the one miss, is listed in `signoff/pending`.
"Extracted blocks" means the extracted netlists (capacitance only) of the core, the
comparator, the buffer and the bias, with the kit gates as the kit's transistor netlists and
the wiring between the blocks as the analog top's estimated loads (see Drawn blocks). signoff
labels these rows "on the schematic" in its table because the kit gates run from their
netlists. The CI run of commit 75db6ed, with the core alone drawn, is given beside a figure
where the drawing moved it.

| Row | Limit | Figure | Worst corner | Bench | Source and run |
|---|---|---|---|---|---|
| Pattern writes that fail (9 writes, 0.70 to 1.40 V and back) | 0 | 0 | every corner | `write` | extracted blocks, CI |
| Systematic write error over 0.7 to 1.4 V | at most 2 mV | 1.27 mV (0.86 to 1.27 over the corners; 1.09 with the core alone drawn) | sf | `write` | extracted blocks, CI |
| Write-error sigma, 30 fixed-seed samples | at most 3 mV | 1.66 mV (1.35 with the core alone drawn) | tt | `mismatch` | extracted blocks, CI |
| Full-scale write from reset | at most 40 us | 30.5 us (18.8 to 30.5) | ss | `write` | extracted blocks, CI |
| Droop over 100 us at 70 C | at most 2 mV | 0.066 mV | ff | `droop` | extracted blocks, CI |
| Change in VDD minus the output per change in VDD | at most -40 dB | -64.6 dB | ss | `supply` | extracted blocks, CI |
| Supply current while writing, tt | at most 20 uA | 18.11 uA (15.03 analog, 3.08 sequencer) | tt | `write` | extracted blocks and routed sequencer on transistors, CI |
| Buffer phase margin into 5 pF | at least 55 deg | 60.7 deg (61.8 with the core alone drawn) | ff | `buffer` | extracted blocks, CI |
| Hold-cell loop phase margin | at least 45 deg | 78.6 deg | fs | `hold` | extracted blocks, CI |
| Bias settling after the supply ramp | at most 10 us | 1.24 us | ss, 1 us ramp | `startup` | extracted blocks, CI |
| Output noise, 10 Hz to 100 kHz (stretch) | at most 100 uV | 101.9 uV rms, an estimate from .noise: not met | tt | `noise` | extracted blocks, CI run of commit ca9e5c7 |
| Model against transistors on write error | at most 1 mV | 0.146 mV | ss | `model` | model against writes on the extracted blocks, CI |
| Droop over 1 ms at 70 C (stretch) | at most 5 mV | 0.683 mV | ff | `drift` | model, leakage from the extracted core, CI |
| Sequencer testbench failures | 0 | 0 of 1606 checks | | `logic` | RTL, CI |
| Unknown sequencer outputs after reset | 0 | 0 | | `logic` | RTL in Icarus, CI |
| Routing and DRC violations of the sequencer | 0 | 0 | | `flow` | OpenROAD flow, CI |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 18.78 ns | slow | `flow` | OpenSTA on the routed netlist, CI |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 0.030 ns | fast | `flow` | OpenSTA on the routed netlist, CI |
| Routed sequencer against its RTL on transistors (own row) | 0 cycles | 0, over 112 to 161 cycles a corner | every corner | `write` | routed netlist on transistors, CI |
| Error after a refresh that follows a 100 mV supply step (own row) | at most 2 mV | 1.13 mV (0.80 to 1.13) | ff | `refresh` | extracted blocks, CI |
| RESET entered during that refresh (own row) | 0 | 0 | every corner | `refresh` | extracted blocks, CI |
| Low trim after a supply fall, 30 samples (own row) | at most -40 dB | -45.1 dB | tt, sample 26 | `low_trim` | extracted blocks, CI |
| Holding current in DONE with refresh on (own row) | at most 10 uA | 9.12 uA | tt | `write` | extracted blocks and routed sequencer on transistors, CI |
| Move of the held vout during target steps (own row) | at most 0.2 mV | 0.089 mV (0.026 with the core alone drawn) | ff | `target_kick` | extracted blocks, CI |
| Excursion of vout during a refresh from the held value (own row) | at most 2 mV | 2.75 mV, not met (2.89 with the core alone drawn) | ff | `refresh` | extracted blocks, CI |
| Buffer phase margin at sf, 1.98 V, 70 C (own row) | at least 55 deg | 65.5 deg (66.5 with the core alone drawn) | sf | `buffer` | extracted blocks, CI |
| Hold amplifier's output from the held level at the noise bench's operating point (own row) | at most 5 mV | 0.249 mV (out at 1.0497 V for 1.05 V) | tt | `noise` | extracted blocks, CI run of commit ca9e5c7 |
| Held value's temperature coefficient (own stretch row) | at most 0.2 mV/K | 2.05 mV/K, not met | sf | `held_tc` | extracted blocks, CI |

The output noise is an estimate from .noise, because ngspice has no periodic noise analysis.
The `noise` bench holds the core with every switch off, the comparator on and every block
extracted, and sets fg by a DC-only servo so that out sits at the held level of 1.05 V. In the
CI run of commit ca9e5c7 it read 101.9 uV rms from 10 Hz to 100 kHz at tt, above the stretch
row's 100 uV, so that row is not met. The model bench's output-noise deck, the same circuit
with 15 fF of wire load and a 10 kohm target source of its own, on the same extracted blocks,
read 99.7 to 102.0 uV over the five corners in that run, with out within 0.5 mV of 1.05 V. Run
once at tt outside the model bench, on the extracted netlists of the noise bench's tt run at
commit 9b26838, that deck gave 6.55 uV/rtHz at 10 Hz, 0.86 at 1 kHz and 0.21 at 100 kHz; the
decade from 10 to 100 kHz carries 75 uV of its 102.0 uV, and each lower decade 33 to 47 uV.

The buffer's margin in the IP's `buffer` bench, the bias cell feeding it, was 65.0, 69.6,
60.7, 66.3 and 63.6 degrees at tt, ss, ff, sf and fs and 65.5 at the crossing. The write-error
sigma over the same 30 fixed seeds was 1.19 mV in the CI run of commit 07a082e and 1.65 mV
in that of commit 10b760d, whose comparators differ from this one in the wiring of inp and inn
and in the size of the wake capacitor. The four blocks' own
configurations passed DRC, LVS, extraction, their rows and their planted faults in the same
run.

## Supply current

The write bench measures the analog current while busy on the extracted blocks, and replays
the routed sequencer alone on the kit's transistors from the same record for its share. The
split by block is from the block benches at tt, run at the commits named.

| Part | Current at tt | Source |
|---|---|---|
| Bias | 1.44 uA | `bias_op`, schematic with the resistor segments, which the extracted bias matches (commit 17d664e) |
| Hold cell, replica and write source | 2.07 uA | `core_hold`, extracted core (commit f34e83b) |
| Comparator | 5.29 uA (the larger of its two held states) | `comparator` bench, schematic (commit f34e83b) |
| Buffer | 5.28 uA | the IP's `buffer` bench, extracted blocks, CI run of commit 412bc13 |
| Analog devices while writing | 15.03 uA | write bench at tt, extracted blocks, same CI run |
| Routed sequencer while busy | 3.08 uA | replay in the write bench at tt, same CI run |
| Sum | 18.11 uA, against at most 20 uA | extracted blocks and routed sequencer on transistors, same CI run |

At the other corners, where the specification holds no current, the same run read 15.1 uA at
ss and 15.8 uA at sf, 21.3 uA at fs and 23.4 uA at ff (1.98 V, 70 C), with the sequencer's
share from 2.64 to 3.79 uA. The analog current while writing at tt fell from 15.89 uA with the
core alone drawn (CI run of commit 75db6ed) to 15.03 uA. It was 14.66 uA with the comparator's
first wake capacitor of 4 x 4 um (CI run of commit 10b760d), so the wake kick of the 8 x 4 um
capacitor costs about 0.37 uA while writing. The drawn bias's I_B is 3% below its
schematic's before the resistors were drawn as segments (design notes, Block layouts), which
lowers every current in the IP by as much. The rest of the change has not been split by block,
and the comparator's figure above is from before the hold mode.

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
schematic, errors in mV). It has not been rerun with every block drawn. The `model` bench of
the CI run of commit 412bc13 agrees with the writes on the extracted blocks within 0.146 mV.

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

## Drawn blocks

Every block is drawn by its own klayout.db script on a few shared drawing helpers
(`layout/draw.py`), and `make layout` builds the GDS. Each block also has a configuration of
its own in `signoff/`, which runs DRC (KLayout and Magic), LVS, capacitance extraction and one
row on the drawn block alone. Its bench feeds the bias from bench current sources into kit
diodes sized like the bias cell's outputs, and loads the block with the input devices of the
next stage. The bench current follows the bias cell's law, I_B = n UT ln4 / R on a res_high_po
of W = 0.35 um and L = 94 um, calibrated to the drawn bias's 0.481 uA at tt.

| Block | SPICE | GDS by script | Extracted netlist | Model | Own configuration |
|---|---|---|---|---|---|
| umatrim_core | `spice/umatrim_core.spice`, `hold_cell.spice`, `write_source.spice` | `layout/umatrim_core.py` | `build/signoff/umatrim_core/netlists/umatrim_core.spice` | hold, pedestal, recovery, tracking and leakage terms | `signoff/umatrim_core.toml` |
| comparator | `spice/comparator.spice` | `layout/comparator.py` | `build/signoff/comparator/netlists/comparator.spice` | offset and lag terms | `signoff/comparator.toml` |
| buffer | `spice/buffer.spice` | `layout/buffer.py` | `build/signoff/buffer/netlists/buffer.spice` | lag term | `signoff/buffer.toml` |
| bias | `spice/bias.spice` | `layout/bias.py` | `build/signoff/bias/netlists/bias.spice` | none (its current enters every block bench) | `signoff/bias.toml` |

The extracted netlists are made by signoff from the GDS at each run and are not committed. In
the IP's configuration every block carries its layout, so every figure of this datasheet that
is marked "extracted blocks" ran on all four extracted netlists
(`build/signoff/umatrim/netlists/`, each headed "extracted by Magic"), with the kit gates as
the kit's transistor netlists and the wiring between the blocks as the estimated loads of the
analog top (`spice/umatrim.spice`).

Matching:

- The comparator's input pair is a common-centroid cross-quad of 10 um fingers. Its 14
  folding-source stacks alternate by side in pairs between the local diode's stacks, with
  dummy columns at the ends, and the first-stage loads sit side by side.
- The buffer's lvt pair is four fingers a side (A A B B B B A A) and its pfet pair a
  common-centroid B A A B in a well of its own on ptail. The folding sources are A B B A
  between dummies. The two loads are one finger each on a shared source, mirrored rather than
  interdigitated, because a split would take them to W = 0.5 um. The Miller MIM has its
  bottom plate on out.
- The bias's K = 4 bank stands around its unit device in a 2-1-2 row with dummies, and both
  resistors are 23.5 um segments of one row with a dummy at each end (xr1 four segments,
  xr2 twenty-two).

The rows on the blocks alone, from `.ci/run` on a fresh clone of commit 412bc13 (extracted),
beside the same benches on the schematics without wire loads (`doc/results/blocks_schematic.txt`):

| Block and row | Limit | Corner | Schematic | Drawn |
|---|---|---|---|---|
| Comparator trip error on a 3.8 mV/us ramp, worst of 0.70, 1.05 and 1.40 V | -2 to 2 mV | tt | -0.363 | -0.575 |
| | | ss | -0.493 | -0.749 |
| | | ff | +0.295 | +0.477 |
| | | sf | -0.419 | -0.664 |
| | | fs | -0.325 | -0.527 |
| Buffer phase margin into 5 pF and the comparator's input pair | at least 55 deg | tt | 67.5 | 65.4 |
| | | ss | 71.9 | 69.9 |
| | | ff | 63.2 | 61.0 |
| | | sf | 68.8 | 66.8 |
| | | fs | 66.0 | 63.7 |
| | | sf, 1.98 V, 70 C (own row) | 67.9 | 65.7 |
| Bias settling after a 1 us supply ramp (0 after 1 ms) | at most 10 us | tt | 1.00 | 1.05 |
| | | ss | 1.04 | 1.09 |
| | | ff | 1.04 | 1.09 |
| | | sf | 1.05 | 1.10 |
| | | fs | 0.98 | 1.04 |

3.8 mV/us is the fastest fine rate over the corners (3.75 mV/us fine up at ff, `make sweeps`,
`doc/results/rates.txt`). The drawn comparator's lag on that ramp is about 120 ns at tt
(0.45 to 0.46 mV of trip error at 1.05 V in the table's run, extracted) against 73 ns on its
schematic (0.27 to 0.28 mV, `doc/results/blocks_schematic.txt`), mostly from the wiring on its
later stages' nodes, which is above the 100 ns of the plan's budget and within the row. Each configuration also carries a
planted layout fault that LVS must catch (the comparator's cross-quad half with its gates on
the wrong input, the buffer's pfet pair well merged with VDD's) or that fails the row (the
bias's start-up injector drawn without its drain riser), and all three were caught.

In the IP, the figures that the drawing is for moved as follows (30 fixed seeds at tt for the
sigma, the IP's `buffer` bench for the margins):

| Figure | Core alone drawn (CI run of commit 75db6ed) | Every block drawn (CI run of commit 412bc13) |
|---|---|---|
| Write-error sigma | 1.35 mV | 1.66 mV (1.19 and 1.65 mV in the CI runs of commits 07a082e and 10b760d) |
| Buffer phase margin, worst of the five corners | 61.8 deg at ff | 60.7 deg at ff |
| Buffer phase margin at sf, 1.98 V, 70 C | 66.5 deg | 65.5 deg |
| Move of the held vout on target steps | 0.026 mV | 0.089 mV |

The comparator of commit 07a082e differs from the final one in the wiring of inp and inn, which
had coupled them by 3.1 fF and moved the held vout by 0.43 mV on a target step (design
notes, Block layouts). The drawn comparator also woke more slowly than its schematic, 1.91 us
after cmp_on rose at ss against the 1.5 us that a refresh's DECIDE needs (0.41 to 1.03 us on
the schematic), because its wiring shrank the kick of the wake capacitor. That capacitor is
now 8 x 4 um, which gives 1.46 us at ss and moves the refresh excursion at ff up by about
0.3 mV (design notes, Block layouts).

## Area

The sizes are the blocks' boundaries in the GDS (`doc/results/area.txt`, made by
`doc/estimate_area.py`), and the wiring capacitance is each block's extracted figure in its own
configuration, CI run of commit 412bc13.

| Block | Drawn size | Area | Wiring capacitance (extracted) |
|---|---|---|---|
| umatrim_core | 36.5 x 68.2 um | 2490 um2 | 294 fF |
| comparator | 67.8 x 76.3 um | 5177 um2 | 431 fF |
| buffer | 54.5 x 59.5 um | 3243 um2 | 235 fF |
| bias | 23.8 x 60.8 um | 1447 um2 | 76 fF |

Ci takes about 33 um by 33 um of the core. With the sequencer's die from the OpenROAD flow
(74.6 um square) the blocks take 17923 um2. The wiring between them is not drawn yet, so
`doc/estimate_area.py` adds a quarter of that for it and estimates the whole IP at about
22400 um2, about 150 um square (`doc/results/area.txt`). The drawn comparator is larger than
the 3486 um2 scaled from the core's gate area, because its devices stand in rows with
wiring channels between them.

![Core layout](umatrim_core_layout.png)

![Comparator layout](comparator_layout.png)

![Buffer layout](buffer_layout.png)

![Bias layout](bias_layout.png)

## Deviations from the plan

- The hold cell is a pfet_01v8 input on VDD with an NMOS self-cascode load from nbias, the
  PMOS-input cell of the floating-gate memory ("A High-Resolution Nonvolatile Analog Memory
  Cell", section IV). The specification's wording describes an NMOS-input cell, which holds a
  ground-referenced value and does not track VDD.
- The comparator and the buffer fold an nfet_01v8_lvt pair into NMOS loads instead of a
  five-transistor OTA, because a pfet_01v8 mirror leaves no input headroom at 1.62 V.
- The buffer has a second input pair of pfet_01v8, which takes over below about 0.5 V, so a
  low trim written at 1.98 V can be held at 1.62 V.
