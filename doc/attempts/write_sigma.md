# Write-error sigma

The specification's limit is 3 mV, from a fixed-seed mismatch run on the schematic at the
typical corner. The budget gives 2 mV to the comparator and 0.3 mV to the pedestal and vrep,
because the buffer's and the hold amplifier's offsets lie inside the write loop.

## Attempt 1

- Design: the first-cut comparator, an nfet_01v8_lvt pair of W = 16 um, L = 2 um (32 um2
  each) folded into NMOS loads built from W = 2 um, L = 2 um units (4 um2), with folding
  sources of the same units.
- Run: `signoff run signoff/umatrim.toml`, mismatch bench, 30 samples at tt, schematic.
- Figure: 4.5 mV sigma, mean +2.5 mV, samples from -9.5 to +10.6 mV. One sample lay past
  the 10 mV read-back tolerance.
- Reading: the pair meets the area rule but its loads and folding sources do not, so their
  mismatch reaches the input referred by the ratio of their gm to the pair's. The spread was
  not split into its sources by a run.
- Next: the comparator's loads and folding sources at 32 um2 or more, then a run of the
  comparator bench alone under mismatch to split comparator offset from the rest.

## Attempt 2

- Design: the comparator resized for offset with its topology kept. Its offset was first
  split by device group with `cmp_offset` over 30 samples at tt (schematic): folding sources
  3.21 mV, second stage 2.54 mV, input pair 1.00 mV, first-stage loads 0.96 mV, third stage
  0.34 mV, 4.29 mV in all. The pair is W = 40 um, L = 2 um (80 um2 a device); each folding
  source is five stacks of four W = 2 um, L = 2 um pbias units (80 um2 a side) carrying
  1.25 I_B against a 2 I_B tail, so the fold current and the loads' share drop; the loads
  are plain diodes; the second stage's inputs are L = 1 um.
- Run: `cmp_offset` under 30 samples at tt (schematic): 1.77 mV sigma, -4.0 to +2.9 mV, with
  the second stage 1.27 mV, pair 0.78 mV, folding sources 0.54 mV and loads 0.52 mV. Then
  the mismatch bench in `signoff run signoff/umatrim.toml`, 30 samples at tt, with the core
  extracted: 1.65 mV sigma, mean +1.44 mV, samples from -1.66 to +5.47 mV.
- Reading: the row is met. The comparator's lag after a large overdrive grew with the lower
  fold current (coarse-ramp lag 274 ns at tt against 157 ns before), which the sequencer
  absorbs with a halved coarse-down current. A further resize for lag found no sizing that
  kept the offset under 2.2 mV within 3.5 uA (the best reached 262 ns at ss with 2.32 mV and
  3.89 uA), so this sizing stands.
- Next: none needed for the row. A third attempt was not made.
