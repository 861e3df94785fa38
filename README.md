# Umatrim

Umatrim is an analog trim-voltage store for a SKY130 microcontroller. It holds one
supply-referenced trim voltage for the clock oscillator and the bias blocks as charge on a
2 pF MIM capacitor Ci, the Miller capacitor of a subthreshold common-source amplifier whose
pfet_01v8 input sits on VDD. A write is closed-loop, as in the feedback write of floating-gate
analog memories ("A High-Resolution Nonvolatile Analog Memory Cell", Diorio et al., section
III). A continuous-time comparator watches the buffered output and stops a subthreshold
charging current the moment the output crosses the target, so charge injection, amplifier
and buffer offset all fall inside the loop. Writing runs coarse to the trip point, steps
back, then finishes with a fine current from below, the coarse and fine program-verify
scheme of "Reliability Characterization of Logic-Compatible NAND Flash Memory based Synapses
with 3-bit per Cell Weights and 1 uA Current Steps" (Kim, Song, Kim, section II.B).

The hold amplifier's self-cascoded load gives it a finite loop gain T, and a small capacitor
Cp from the storage node to ground is sized so that Cp/Ci equals 1/T, the supply-rejection
condition of the same paper's section IV. VDD minus the output then stays fixed as VDD moves.
The core (hold cell, write source and the vrep replica) is drawn by `layout/umatrim_core.py`
and every row that the specification states as extracted runs on its extracted netlist.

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

## Results

Every figure below comes from `.ci/run` on a fresh clone of commit 51266b3, which ran
`signoff run` on both configurations at the corners tt, ss, ff, sf and fs (30 mismatch samples
at tt where a row asks for them). In `signoff/umatrim.toml` the core is its extracted netlist
(capacitance only) and the bias, comparator, buffer and kit gates are schematics with
estimated wire loads, so the source column says "extracted core". `signoff/umatrim_core.toml`
simulates the drawn core alone on bench bias currents. "Worst" is the worst corner.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| Pattern writes that fail (9 writes, 0.70 to 1.40 V and back to 0.70 V) | 0 | 0 | every corner | extracted core |
| Systematic write error over 0.7 to 1.4 V | at most 2 mV | 1.52 mV | sf | extracted core |
| Write-error sigma, 30 fixed-seed samples | at most 3 mV | 1.65 mV | tt | extracted core |
| Full-scale write from reset | at most 40 us | 30.5 us | ss | extracted core |
| Droop over 100 us at 70 C | at most 2 mV | 0.068 mV | ff | extracted core |
| Change in VDD minus the output per change in VDD | at most -40 dB | -64.3 dB | ss | extracted core |
| The same, drawn core alone | at most -40 dB | -56.0 dB | fs | extracted |
| The same, drawn core alone, 30 samples (own row) | at most -40 dB | -56.8 dB | tt | extracted |
| Low trim after a supply fall, 30 samples (own row) | at most -40 dB | -46.6 dB | tt | extracted core |
| Net coupling of up and up_b onto fg (own row) | within 0.3 fF | +0.032 fF | every corner | extracted |
| Net coupling of down and down_b onto fg (own row) | within 0.3 fF | -0.022 fF | every corner | extracted |
| Supply current while writing | at most 20 uA | 11.8 uA of analog devices; the sequencer's share is **not measured yet** in a CI run (see below) | tt | extracted core |
| Buffer phase margin into 5 pF and the comparator | at least 55 deg | 61.3 deg | ff | schematic |
| Hold-cell loop phase margin | at least 45 deg | 77.3 deg | sf | extracted core |
| Bias settling after the supply ramp | at most 10 us | 1.50 us | ff, 1 us ramp | schematic, loaded by the blocks |
| Output noise, 10 Hz to 100 kHz (stretch) | at most 100 uV | 5.2 uV, an estimate from .noise | tt | extracted core |

The drawn core passes DRC in KLayout and in Magic with no error and matches its schematic in
LVS. It measures 36.5 um by 68.2 um (2490 um2), of which Ci takes about 33 um by 33 um.

![Core layout](doc/umatrim_core_layout.png)

The write error is positive at every corner (1.13 to 1.52 mV). The write bench prints each
write's error as two terms: the trip lies 0.56 to 0.82 mV past the target (the comparator's
lag on the fine ramp), and the step after the trip adds 0.44 to 0.82 mV (the hold's recovery,
the pedestal and the buffer's settling). The analog current while writing is 9.9 uA at ss and
14.9 uA at ff.

![Write pattern at tt](doc/write_tt.png)

## Sequencer on transistors

The sequencer goes through the kit's stock OpenROAD flow (`make flow`, sky130hd at 4 MHz) to a
routed layout of 55.6 um by 55.6 um with 154 cells. The write bench then replays the routed
netlist on the kit's transistors from its own record at every corner. The replayed netlist
takes the RTL's inputs at its pins through 1 kOhm and a kit buffer, and its phase lines
(up, down, coarse, reset) are compared with the RTL's in every replayed clock cycle. The
sequencer's current while busy in the replayed writes is added to the analog current for the
supply-current row.

The whole 425 us record takes 46 CPU-minutes on transistors at tt, so the replay takes the
first write from power-on and the shortest writes that add a phase-line state, 161 of 1700
cycles at tt (the 0.90 V write adds its coarse-up phase and step back) and 100 at ss, where
the first write holds them all. It took 295 s of CPU at tt and 214 s at ss. A replay of the
whole tt record also found no mismatch, and its sequencer current was 2.142 uA against the
2.141 uA of the two writes.

These figures come from single runs of the new parts (`make flow`, then `signoff sim` of the
flow bench and of the write bench at tt), not yet from a CI run.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Routing, antenna and electrical violations | 0 | 0 | slow and fast Liberty | routed layout |
| Worst setup slack, 5% derate | at least 0 ns | 19.34 ns (slow) | ss 1.60 V 100 C Liberty | routed layout, OpenSTA |
| Worst hold slack, 5% derate | at least 0 ns | 0.098 ns (fast) | ff 1.95 V -40 C Liberty | routed layout, OpenSTA |
| Replayed cycles whose phase lines differ from the RTL's (own row) | 0 | 0 of 161 | tt | routed netlist on transistors |
| Sequencer current while busy | | 2.14 uA | tt | routed netlist on transistors |
| Supply current while writing | at most 20 uA | 13.96 uA (11.82 + 2.14) | tt | extracted core and routed netlist |

The plot is drawn by `doc/plot_write.py` (matplotlib 3.10.8) from the tt record of the same
run, and the layout picture by `make layout-png` (`layout/plot_layout.py`) from the GDS.

Rows that are not met, and parts not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

## Model

The Python model in `model/` takes its parameters from short block benches at each corner and
predicts each write's error as the comparator's offset, its lag and the buffer's lag on the
fine ramp, the hold's recovery and the switch pedestal. The `model` bench compares it with three
writes of the whole IP on transistors, and the `drift` bench gives the droop from fg's leakage
on the drawn core. `doc/model.md` describes the equations and how each term is measured. The
figures below are from `make model-report` on this tree (`signoff sim` of both benches at the
five corners, not a CI run), with the core extracted and the other blocks schematic.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| Model against transistors on write error | within 1 mV | 0.132 mV | ss | model, against the extracted core |
| Droop over 1 ms at 70 C (stretch) | at most 5 mV | 0.683 mV | ff | model, leakage from the extracted core |

![Model write error over 64 targets](doc/model_histograms.png)

## Sign-off

The project needs the `signoff` command, which is installed on the build machines and is
the project's sign-off. It runs the benches at every corner, holds each figure to the
specification's locked limits in `signoff/umatrim.limits.toml`, and prints a verdict as
its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

## Use

| Command | Does |
|---|---|
| `make demo` | writes the pattern at tt and prints each target, its read-back and its phase times |
| `make layout` | draws the core with `layout/umatrim_core.py` into `build/gds/umatrim_core.gds` |
| `make layout-png` | redraws `doc/umatrim_core_layout.png` from that GDS |
| `make flow` | runs the sequencer through the OpenROAD flow into `build/flow` and writes its routed netlist on the kit's cells to `build/flow/umatrim_seq.spice` |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make sweeps` | the design-review runs (write-source rates, reset, comparator and buffer common-mode sweeps), printed to `doc/results` |
| `make crossed` | each block's shortest bench at the crossed corners of `sweeps/crossed.toml`, printed to `doc/results/crossed.txt` |
| `make times` | one timed run of each row bench at tt, printed to `doc/results/times.txt` |
| `make logic` | runs the sequencer's testbench and its reset test in Icarus, with their logs in `build/logic` |
| `make model-report` | the model and drift benches at every corner, then the model's write-error histograms and drift records, into `doc/results/model_report.txt`, `doc/model_histograms.png` and `doc/model_drift.png` |

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Magic, Netgen and KLayout
0.30 with its Python module (`$PYTHON_EXE`), the OpenROAD flow scripts in `$FLOW_HOME` with
Yosys 0.69, OpenROAD and OpenSTA 3.1, Python 3.11 with numpy, scipy, matplotlib and pytest,
and `signoff`. `.ci/run` installs the Python packages, builds the sequencer, the layout and
the flow, and runs
`make test`.

## Layout of the sources

| Path | Contents |
|---|---|
| `layout/` | the core's layout script and the script that draws its picture |
| `spice/` | one block a file: `bias`, `hold_cell`, `write_source`, `umatrim_core`, `comparator`, `buffer`, and the analog top `umatrim` with the write-control and pin kit gates |
| `rtl/umatrim_seq.sv` | the write sequencer, run inside ngspice by d_cosim |
| `tb/` | the sequencer's testbench with its behavioural model of the analog, its reset test, and `run.sh`, which runs both for the `logic` bench |
| `flow/` | the OpenROAD flow's configuration and constraints, and the script that writes the routed netlist for ngspice |
| `benches/` | plain ngspice decks, one a bench |
| `measure/` | the post-processors that turn the system benches' records into figures, the netlist replay and the flow bench's reader |
| `tests/` | unit tests of the measurements and the model, and the planted faults in `tests/faults` |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `sweeps/` | the configuration of the crossed corners, which CI does not run |
| `model/` | the Python model, its block-bench decks and the `model` and `drift` command benches |
| `doc/` | design review, design notes and the design-review results |

## CI time

The flow (`make flow`) takes about 2 minutes on 2 cores. The replay adds 3.5 to 5 CPU-minutes
to each corner's write bench, which is not yet in the figures below.

`.ci/run` on a fresh clone of commit 51266b3 took 27.2 minutes on 8 cores with nothing else
running (`make test` 1628 s, 203 CPU-minutes). The spec check of `signoff/umatrim.toml` took
1530 s of that, its planted fault 73 s, and the drawn core's configuration under a minute.
The cost sits in the whole-circuit benches on the extracted core: the write pattern at five
corners, 30 mismatch writes, 30 low-trim writes and falls, and the droop and supply benches
at five corners. On a 2-core machine that is over 100 minutes, close to CI's limit there.
`doc/results/times.txt` holds one timed run of each row bench at tt from the first cut, on
the schematic, and has not been redone.

The model bench adds about 2.8 CPU-minutes a corner (its three transistor writes), and its
planted fault reruns it at every corner, so together they add about 28 CPU-minutes to that
figure. The drift bench takes 6 s a corner. A CI run with both has not been timed yet.
