# Comparator fine-ramp lag

The figure is `lag_fine_ns` of the comparator bench: the time from the input crossing to comp
crossing VDD/2 on a 3 mV/us ramp that starts from a held 5 mV overdrive, the worse of the
rising and the falling crossing. The plan gives the comparator at most 100 ns at tt, because
the fine rate times the comparator and buffer lag is budgeted at 0.6 mV of the 1.75 mV
write-error budget against the specification's 2 mV. The lag must not be bought with the
other comparator budgets: offset sigma at most 2 mV, DC gain at least 60 dB, an input that
stays linear over 0.7 to 1.4 V at ss and sf, a response that stays monotonic down to the reset
level, and about 5.5 uA of comparator current at tt, so that the whole IP stays under the
specification's 20 uA while writing.

## Attempt 1

- Design: the first cut's comparator. Its slow-ramp lag was 0.5 to 1 us, because
  high-impedance single-ended nodes integrate on a slow ramp. Each stage was given a diode,
  own and cross-coupled load, and a pbias-ratioed gain stage became a mirror stage (design
  notes, section Comparator).
- Figure: 190 to 306 ns over the corners, which put the trip 0.6 to 0.7 mV past the target
  (design review, section Review of the first cut, finding T3). The coarse-ramp lag was
  157 ns at tt (design notes, section Comparator).
- Reading: low-impedance nodes removed the integration, but the lag stayed at about twice the
  budget.

## Attempt 2

- Design: the offset resize for the write-error sigma cut the fold current to about I_B/4 a
  side. A retune then restored the first cut's folding ratio and cross-coupled loads.
- Figure: the resized comparator lags 237 ns at tt and 199 to 314 ns over the corners on the
  fine ramp, and its coarse-ramp lag rose from 157 to 274 ns at tt because a large overdrive
  starves one fold branch. The retune reached 262 ns at ss with 2.32 mV of offset and
  3.89 uA, and extra load units added enough fold-node capacitance to be slower still
  (design notes, section Comparator).
- Reading: the budget stayed open and the sequencer took the lag (design review, section
  Review of the first cut, finding T3).
  The resized comparator was kept.

## Attempt 3

### Where the lag went

We split the resized comparator's lag by node. A scratch copy of the comparator bench saved
every internal node, a servoed operating point gave each node's value at the trip, and the
time at which each node crossed that value on the rising fine ramp was read (tt, schematic,
not kept):

| Node | Crossing after the input | Stage |
|---|---|---|
| drain1, drain2 | 37 ns | pair drains, about 50 fF on 2.4 uS |
| fold1, fold2 | 55 ns | first-stage diodes |
| mid, mir | 86 ns | second stage, 3 own and 2 cross-coupled pfet loads |
| gref, out1 | 136 to 146 ns | third stage, 3 own and 2 cross-coupled nfet loads |
| out2 | 229 ns | common-source gain stage |
| comp | 237 ns | output inverter |

No single node dominates. The second stage, the third stage and the gain stage take 180 ns
together. Their W = 1 um units run at 40 to 80 nA, and their cross-coupled loads take mir,
out1 and out2 to within a few hundred mV of a rail at the held overdrive, so each stage slews
back before it passes its trip. The offset split of the same design
(`signoff sim signoff/umatrim.toml cmp_offset --corner tt --samples 0`, schematic) gave
1.55 mV in all, with the pair at 0.87, the second stage 1.03, the first-stage loads 0.50 and
the folding sources 0.50 mV, so the first stage's gain could not be given up for speed.

### Changes

- Second-stage loads of 2 own and 1 cross-coupled unit (W = 0.75 um), and fold diodes of
  W = 1 um, L = 2 um, so each second-stage unit copies twice the fold current. The diodes are
  2 um2 each against 4 um2 before, both far under the plan's 32 um2 for loads, and their share
  of the offset stays at 0.49 mV because the pair's gm rose.
- Third-stage loads of 2 own and 1 cross-coupled unit at W = 0.5 um. Fewer units carry the
  same current, so the node is faster at the same gain.
- An nfet_01v8_lvt pair with a 2 I_B tail and a pfet mirror as the gain stage, in place of
  two common-source devices. With common-source devices the driven branch drew 3 uA while the
  input was held.
- An output inverter of L = 0.15 um, which puts less gate capacitance on out2.
- A 3 I_B tail against folding sources of 7/4 I_B a side. The fold current stays near I_B/4
  while the pair's gm rises by half, which pays for the leaner loads in offset.
- A cascode of W = 1 um, L = 0.5 um, which takes capacitance off the drain node.
- The tail copies two local stacks of four pbias units through nfet diode stacks instead of
  nbias. With a 3 I_B tail on nbias the fold current sat 2.2 sigma from zero over 60 seeded
  operating points at tt (3.0 sigma for the resized comparator), and 3 of seeds 31 to 60 had
  a dead first stage (1 for the resized comparator), because the bias cell's single nbias
  reference devices set the tail. With the local stacks it sits 4.3 sigma from zero (scratch
  operating points, tt, schematic).
- The gain stage's tail has its own reference, one stack of pbias units into an nfet diode
  stack. On nbias the tail collapsed each time out2 went low, kicked nbias by 2.4 mV at each
  edge, and comp kept toggling every 0.96 us after done in the 1.1 to 1.4 V writes at tt,
  which read up to 1.33 mV of error (scratch ramp and the write bench with that variant,
  schematic).

The sizes were chosen with scratch sweeps of the fine ramp at tt against the expected offset
of the split and the held current, and every size was then run at the five corners.

### Runs

The comparator, the bias cell and the kit gates are schematics in every run. The write bench
uses the extracted core, as its rows do.

| Run | Corner | Figure |
|---|---|---|
| `signoff sim signoff/umatrim.toml comparator --corner tt --samples 0 -j 1`, resized comparator | tt | lag 237.1 ns, coarse 274.0 ns, 2.92 uA, 104.5 dB |
| `signoff sim signoff/umatrim.toml comparator --corner tt,ss,ff,sf,fs --samples 0 -j 1` | tt | **lag 85.8 ns** (fall 81.6 ns), coarse 194.1 ns, 5.29 uA, 97.6 dB |
| same | ss | lag 114.3 ns (rise 88.9 ns), coarse 220.3 ns, 4.35 uA, 98.7 dB |
| same | ff | lag 89.8 ns, coarse 168.6 ns, 6.55 uA, 95.0 dB |
| same | sf | lag 89.7 ns, coarse 187.2 ns, 4.91 uA, 97.8 dB |
| same | fs | lag 93.2 ns, coarse 198.6 ns, 5.82 uA, 96.8 dB |
| `signoff sim signoff/umatrim.toml cmp_offset --corner tt --samples 0 -j 1` | tt | expected sigma 1.43 mV: pair 0.87, second stage 0.81, first-stage loads 0.49, third stage 0.45, sources 0.41, gain stage 0.16 mV |
| `signoff sim CONFIG cmp_offset --corner tt --samples 30 -j 1` | tt | **1.38 mV sigma** over 30 samples, -1.46 to +3.03 mV |
| `signoff sim signoff/umatrim.toml cmp_sweep --corner ss,sf --samples 0` | ss, sf | not finished: stopped after 46 minutes to free the machine for CI |
| `signoff sim signoff/umatrim.toml cmp_sweep --corner C --samples 0`, one corner a run, 90-minute limit | ss, sf, tt | pair Vds at least 0.556, 0.492 and 0.648 V, gain at least 97.5, 96.3 and 95.7 dB, trip shift 0.024, 0.012 and 0 mV over 0.7 to 1.4 V, monotonic at all three |
| `signoff sim signoff/umatrim.toml write --corner tt --samples 0 -j 1` | tt | no failed write, error 0.888 mV worst, trip +0.211 to +0.257 mV past the target, full-scale write 21.5 us, 14.28 uA of analog current |

CONFIG is a scratch configuration that includes `signoff/umatrim.toml` and adds one row on
`cmp_offset.offset_mv` with 30 samples and the statistic sigma. The current is the bench's
`supply_ua`, the larger of the two held states. The comparator draws more than 5.5 uA at ff and
fs, where the specification does not hold the supply current.

### Outcome

The budget is met at tt: 85.8 ns against 100 ns, with 1.38 mV of offset sigma over 30
samples, 5.29 uA and 97.6 dB. The lag is 89.7 to 114.3 ns at the other corners, the worst
being the falling crossing at ss, and the rising crossing that ends a fine write is 81.7 to
93.2 ns everywhere. On the write bench at tt the trip now lies 0.21 to 0.26 mV past the
target, where the resized comparator left it 0.56 to 0.82 mV past over the corners (design
review, section Results of the first cut's review), and the worst write error is 0.89 mV.
The comparator takes 2.4 uA more than before, which brings the analog current while writing
to 14.3 uA at tt against the specification's 20 uA, with the sequencer still to add.
