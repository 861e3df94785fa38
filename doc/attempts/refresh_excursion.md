# Refresh excursion

The figure is `excursion_mv` of the refresh bench: the largest distance of vout from the
target while the timer's refresh from the held value runs, from the rise of busy (the first
cycle of WAKE) to 5 us after busy falls. The target is read a microsecond ahead of the refresh,
because the comparator's input pair kicks the 10 kohm target node at cmp_on's edges. The row
is the project's own, at most 2 mV at every corner, the specification's write-error limit. The
held value already sits 0.7 to 0.9 mV above its target after a write (the write error keeps
one sign), so the comparator's wake and return may move vout by little more than a
millivolt upward. The target kick row (0.2 mV), the wake within 1.5 us and the holding
current must not be traded for it. Every figure below is schematic (comparator, buffer,
bias) with the extracted core, from `signoff sim signoff/umatrim.toml refresh --corner C
--samples 0`.

## Attempt 1

- Design: the first comparator with a power-down. Its tail and drains are clamped to VDD by
  strong switches, tref and pcas are pulled down at once, and a MIM kick speeds the wake.
- Figure: at tt vout moved -6 mV at the wake and +9.6 mV at the return to DONE, and the target
  node 311 mV. The measurement then took the target from the kicked node and read 302.6 mV.
- Reading: the tail swings about a volt within tens of ns and pulls vout through the pair's
  gate capacitance.

## Attempt 2

- Design: 1 pF of MIM on the tail, a weak tail clamp (L = 20 um), tref and pcas falling
  through their own diodes, and tref pulled down by a slow node about 0.45 us after cmp_on
  falls.
- Figure: 2.20 mV at tt and 2.58 mV at ff. At the return the slow node's pull-down cut the
  remaining fold current and added a step of about 0.7 mV.

## Attempt 3

- Design: the slow node charges through four L = 20 um devices into 0.25 pF, so tref is pulled
  down about 1.8 us after cmp_on falls, when the fold current has died away.
- Figure: 2.01 mV at tt, 2.03 mV at fs and 2.31 mV at ff. A slow bump of about 1.2 mV remained
  after the return to DONE, which the block bench without the hold cell (`cmp_kick`) did not
  show. The switch in the drain of the comparator's one pbias stack jumped to VDD and kicked
  pbias, which every block shares.

## Attempt 4

- Design: the pbias stack's current is steered into a dump stack at tref's level while off
  rather than stopped (I_B/4 more while holding).
- Figure: 1.59 mV at fs and 2.21 mV at ff. The return bump is gone. What remains at ff is a
  step of about +1.3 mV above the held value about 0.7 us into WAKE, when the woken comparator
  resolves and its internal nodes slew.
- Reading: the kick of the comparator's resolution during WAKE, through the pair's gate
  capacitance, is the next term to remove. Ways not yet tried: a slower output stage during
  WAKE, or holding the pair's drains until the tail has settled.

## Attempt 5

- Design: attempt 4 with pcas pulled to VDD again while off and 0.5 pF on the tail, because
  with 1 pF the later stages ran at several times their current through each wake and the
  current while writing read 20.17 uA at tt, over the specification's 20 uA (CI run of commit
  47899e5).
- Figure: 2.90 mV at ff, 2.23 mV at sf and 1.83 mV at ss (tt and fs had not finished when
  this was written). The faster tail fall makes the wake's kick larger. The CI run of commit
  75db6ed, with the benches' clock stopped in holds, read 2.89 mV at ff, 2.38 at fs, 2.31 at
  tt, 2.19 at sf and 1.81 at ss.
- Reading: the tail capacitor trades this row against the current while writing, so the
  wake needs another way to hold the tail, for example a tail that is precharged near its
  working level rather than at VDD.

## With every block drawn

Not an attempt on this row: the comparator, the buffer and the bias were drawn, and the
comparator's wake capacitor was then sized for its wake time. The figures are on the extracted
blocks.

- Drawn with the 4 x 4 um wake capacitor (CI run of commit 10b760d): 2.45 mV at ff, 2.09 at
  sf, 1.93 at fs, 1.89 at tt and 1.58 at ss. The drawn wiring slowed the wake, which softened
  its kick, but the comparator then woke in 1.91 us at ss against the 1.5 us that a refresh's
  DECIDE needs.
- With an 11 x 4 um wake capacitor: 3.28 mV at ff and 2.12 at sf (`signoff sim
  signoff/umatrim.toml refresh --corner ff,sf --samples 0`).
- With the 8 x 4 um wake capacitor that the comparator keeps: 2.75 mV at ff and 2.05 at sf in
  the same run. The CI run of commit 412bc13 read 2.75 mV at ff, 2.17 at fs, 2.05 at sf, 1.92
  at tt and 1.59 at ss.
- Reading: the wake time and this row pull the wake kick in opposite directions, so the kick
  has to become gentler where the devices are fast (ff) and stronger where they are slow (ss),
  for example a kick that stops at tref's level by a faster end device, rather than a larger or
  smaller capacitor.
