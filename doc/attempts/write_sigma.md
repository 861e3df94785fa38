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
