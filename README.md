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
Every block is drawn by a short klayout.db script of its own (`layout/umatrim_core.py` for the
core with its hold cell, write source and vrep replica, `layout/comparator.py`,
`layout/buffer.py` and `layout/bias.py`), and every row of the IP runs on the blocks' extracted
netlists. The wiring between the blocks stays as estimated loads in the analog top.

Between writes the IP holds in a low-current mode. The sequencer switches the comparator on
with cmp_on only for a write or a refresh (a refresh wakes it for 8 cycles first), and its
input pair's tail and drains are clamped while it is off, so a step of vtarget leaves the
held output alone. In DONE only a clock gate, three flip-flops and the first stage of a ripple
refresh timer see the clock, and the host may stop the clock in IDLE, or in DONE with
refresh_en low. A held value follows the hold input's Vsg over temperature (about 2 mV/K), so
refresh is part of normal service.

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

Every row of the specification, the project's own rows and the source and run of each figure
are in the datasheet, `doc/datasheet.md`, with the supply current split by block, the write
error split into its terms per corner, the model's histograms and drift records, and the area.

The last CI run, `.ci/run` on a fresh clone of commit ca9e5c7 with every block drawn, was
green. The spec check of `signoff/umatrim.toml` (every block extracted) ended in SIGNOFF OPEN:
25 of 26 items passed, and the refresh excursion (2.75 mV at ff against 2 mV) stands in
`signoff/pending` with five recorded attempts. Its four planted faults failed their targets.
The configurations of the drawn core, comparator, buffer and bias, each with its rows on the
block alone and a planted layout fault, ended in SIGNOFF PASS.

![Write pattern at tt](doc/write_tt.png)

The plot is drawn by `doc/plot_write.py` from the tt record of the CI run of commit 412bc13,
and the layout pictures by `make layout-png` (`layout/plot_layout.py`) from the GDS.

Rows that are not met, and parts not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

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
| `make layout` | draws the core, the comparator, the buffer and the bias, each with its own script in `layout/`, into `build/gds/NAME.gds` |
| `make layout-png` | redraws each block's picture, `doc/NAME_layout.png`, from its GDS |
| `make flow` | runs the sequencer through the OpenROAD flow into `build/flow` and writes its routed netlist on the kit's cells to `build/flow/umatrim_seq.spice` |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make sweeps` | the design-review runs (write-source rates, reset, comparator and buffer common-mode sweeps, the comparator's wake and the kick of its cmp_on edges), printed to `doc/results` |
| `make crossed` | each block's shortest bench at the crossed corners of `sweeps/crossed.toml`, printed to `doc/results/crossed.txt` |
| `make times` | one timed run of each row bench at tt, printed to `doc/results/times.txt` |
| `make power` | the flow's power report on the routed sequencer over the busy intervals of the tt write record that `make test` leaves (or that `make demo` makes, where there is none), printed to `doc/results/power.txt` |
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
| `layout/` | one layout script a block, the drawing helpers that they share (`draw.py`), and the script that draws a block's picture |
| `spice/` | one block a file: `bias`, `hold_cell`, `write_source`, `umatrim_core`, `comparator`, `buffer`, and the analog top `umatrim` with the write-control and pin kit gates |
| `rtl/umatrim_seq.sv` | the write sequencer, run inside ngspice by d_cosim |
| `tb/` | the sequencer's testbench with its behavioural model of the analog, its reset test, and `run.sh`, which runs both for the `logic` bench |
| `flow/` | the OpenROAD flow's configuration and constraints, and the script that writes the routed netlist for ngspice |
| `benches/` | plain ngspice decks, one a bench |
| `measure/` | the post-processors that turn the system benches' records into figures, the netlist replay and the flow bench's reader |
| `tests/` | unit tests of the measurements and the model, and the planted faults in `tests/faults` |
| `signoff/` | the locked limits, the IP's configuration, one configuration a drawn block with its row on the block alone, and the pending list |
| `sweeps/` | the configurations of the crossed corners and of the comparator's short wake bench, which CI does not run |
| `model/` | the Python model, its block-bench decks and the `model` and `drift` command benches |
| `doc/` | design review, design notes and the design-review results |

## CI time

`.ci/run` on a fresh clone of commit ca9e5c7 took 3018 s (50 minutes) on 8 cores, of which
`make test` took 2839 s: 2187 s in the spec check of `signoff/umatrim.toml` and 536 s in its
four planted faults.

`.ci/run` on a fresh clone of commit 412bc13 took 3995 s (67 minutes) on 8 cores, of which
`make test` took 3789 s. The spec check of `signoff/umatrim.toml` took 2831 s, its four planted
faults 808 s, and the four blocks' own configurations about two minutes together. A `cmp_wake`
sweep at the lowest priority shared the machine for most of it, and the run folders sum to 372
minutes for the spec check and 43 for the faults (each run's first to last file, so waiting
for a core counts too). The CI run of commit 07a082e, with the same benches on a quieter
machine, took 1981 s in the spec check and 693 s in the faults, and its spec check's run
folders sum to 260 CPU-minutes:

| Bench | Runs | CPU-minutes |
|---|---|---|
| write (the pattern and the replay of the routed sequencer) | 5 | 114 |
| low_trim | 30 | 31 |
| mismatch | 30 | 28 |
| refresh | 5 | 26 |
| model | 5 | 20 |
| supply | 5 | 12 |
| droop | 5 | 9 |
| held_tc | 5 | 7 |
| target_kick | 5 | 5 |
| startup | 10 | 3 |
| the rest | 19 | 5 |

The CI run of commit 75db6ed, with the core alone drawn, spent 325 CPU-minutes and 2478 s in
the same spec check. The start-up benches now sample a 4000th of their run rather than a
20000th, which took them from 12 to 3 CPU-minutes. No other bench took longer on the
extracted blocks than in that run, which shared the machine with other runs. The run is still over the 30 minutes on 8 cores that the project
aims at, and over the 200 CPU-minutes that a 2-core machine can take within CI's limit. What
is left is mostly the clocked time of the writes, at about 40 time points a clock cycle, and
the replay of the routed sequencer, at about 8 s of CPU a cycle over 112 to 161 cycles a
corner.
`doc/results/times.txt` holds one timed run of each row bench at tt from the first cut, on
the schematic, and has not been redone.
