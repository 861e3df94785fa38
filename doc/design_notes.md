# Design notes

Failures met while designing, each with its cause and fix. Figures are from schematic
simulation with `signoff sim` at the corner named.

## Hold cell and write source

- **Operating point failed at ss on a long pfet.** A pfet_01v8 of W = 0.42 um and L = 20 um
  makes BSIM4 stop (Pclm < 0), and ngspice reports it only as "Transient op failed". The
  long devices use W = 0.5 um, and every size in the core was run at all five corners.
- **No model above L = 20 um.** The kit's bins end at L = 20.2 um, so the fine sources are
  series stacks of W = 0.5 um, L = 17 um devices (four for up, six for down).
- **Recovery of 0.33 mV at a 1 uA hold current.** The pfet_01v8 gives only gm/Id of about
  17.5 /V in weak inversion (n near 2.2), and a wider input did not help. The hold current
  is 4 I_B (about 2 uA), which gives 0.12 to 0.21 mV over the corners.
- **Reset took 2.7 us at fs.** An nfet_01v8 with its source near 1.05 V, slow N and 70 C
  passed about 1 uA. The reset T-switch is nfet_01v8_lvt with W = 2 um on the out side,
  which settles in 0.44 us.
- **Coarse-up source 11% high at L = 7 um** (0.45 I_B). L = 8 um gives 0.40 I_B.
- **Default gmin fakes droop.** The default 1e-12 S on each fg junction leaks about 1 pA
  and moves the AC operating point. The configuration now sets `gmin=1e-15` for every run.
  The droop bench at ff and 70 C on the first cut read 0.565 mV with the default and
  0.045 mV with 1e-15 (`signoff sim ... droop --corner ff`, schematic, both runs).
- **A cascoded hold load could not be nulled.** With the load cascoded on ncas, supply
  tracking was -Cpg/Ci alone: -0.0027 to -0.0032 on the extracted core with ideal bias
  currents (-50.0 dB at fs), and a capacitor from fg to ground only deepens a negative
  figure. Without the cascode an L = 2 load gave +0.004 to +0.012 over the output range,
  because gds moves with Vds. A self-cascode on nbias (xcas over xload) gives +0.0011 to
  +0.0053 on the schematic, and Cp of 3.3 fF centres it (core bench and a level sweep at
  1.62 V, 70 C and 1.98 V, 0 C, extracted). It also lowers the hold current to about
  2.6 I_B, which raises the recovery step to 0.22 to 0.30 mV.
- **fg shorted to vss through Cp.** The Cp strap used the 1.7 um via3 array of the Ci
  corners, which overhung a 1.1 um plate and landed on its bottom plate. The array now
  takes the smaller of the two sizes.
- **Extra junction on fg after extraction.** Magic gives each dummy (source and drain both on
  fg) a zero-area terminal, and ext2spice then hands one of them the whole fg diffusion. The
  extracted fg carries 2.31 um2 of junction against 1.37 um2 drawn, so Cpg reads about
  1 fF high. This errs on the pessimistic side and is left as extracted.
- **Metal4 over the whole Ci block read as 94 fF from fg to out.** Magic counts metal4 over
  the bottom plate as coupling even where the capm lies between them. The top plates are
  now strapped only at their inner corners, which gives 9.0 fF to out and 1.35 fF to vss.
- **The 1e12 ohm DC path of the AC bench failed at 70 C.** About 1 pA of leakage pushed out
  to 1.82 V. The bench uses a 1e10 ohm path and reads the gain at 100 Hz.
- **Supply tracking lost about 10 dB with the bias cell.** The core alone read -51 dB on an
  ideal bias and -41 to -44 dB on the bias cell, because I_B moved with VDD and shifted the
  input's Vsg. The bias now has cascodes inside its loop (see Bias).

## Core layout

- **No transistors under the strip's gates.** The strip helper drew diffusion only between the
  gates, so Magic found no devices there. Diffusion now runs under every gate.
- **Floating input sources.** The input pair's source columns stopped 0.1 um short of their
  link to the VDD bus. The link now runs 0.5 um into each column.
- **Gate bars that missed or touched.** The nbias bar missed its gates by 0.04 um, and the
  coarse_b bar as first planned touched the vrep diffusion. Each gate now has a stem to a
  bar at pad level.
- **poly.2 and li.1.** xcoarseup's poly ended 0.18 um from the fine stack's sheet, and the
  VDD li path overhung the lower tap row by 0.06 um. The gate now runs into the sheet and the
  path ends at the row's edge.
- **vrep and coarseup over the fg gates.** Their metal2 first crossed xin's gates and put
  0.58 and 0.18 fF on fg. They now run below the pair (0.35 and 0.003 fF), and the vrep
  label moved onto the new run after LVS saw vrep split.
- **m2.2, m4.3 and the MIM contact overlap.** A 0.32 um pad against a 0.30 um wire left a
  notch, and the centre metal4 square did not cover the corner via3s. The wire is 0.32 um and
  the square 4.4 um.

## Block layouts

The comparator, the buffer and the bias are drawn by their own scripts on the helpers that the
core's script used (layout/draw.py). Figures here are from `signoff extract` and `signoff run`
on each block's own configuration.

### Comparator

- **LVS found 17 source columns.** The column order had 15 inner letters. It is now one local
  diode at each end and seven columns a side between them.
- **LVS kept the dummy columns.** Their series units left the inner diffusions floating, so
  netgen saw real devices. Every inner diffusion of a dummy now ties to its vdd li, so each
  unit is shorted and dropped.
- **LVS shorted slow to wake.** slow's metal4 strap ran over the wake capacitor's pad. The wake
  capacitor moved right.
- **nsdm.1, psdm.1, capm.2b, capm.11, m3.2 and met3.3c.** Neighbouring strips' implants were
  0.15 to 0.35 um apart (now 0.65 um), xcslow's bottom plate was 1.12 um from xctail's (now
  1.8 um), and the vss riser crossed the tail capacitor (the tail and vss risers now stand
  outside the capacitors).
- **m1.2, m2.2 and via.2 in the channels.** The lowest track's via pads came within 0.13 um of
  the gate-contact pads, via2 pads at a 0.5 um pitch left 0.015 um notches on 0.28 um tracks,
  and two pins of one net 0.3 to 0.45 um apart gave two via1 too close. The first track now
  starts 0.5 um above the gate contacts, tracks are 0.37 um wide at a 0.52 um pitch, and a
  second close pin joins the first on metal1.
- **LU.2 and LU.3 in Magic.** Some diffusion lay more than 15 um from a tap. Each row has taps
  inside it and an n-tap runs across the stack tops.
- **The drawn lag is about 120 ns at tt against 73 ns on the schematic** (1.05 V, 3.8 mV/us,
  `comparator` bench of its own configuration), above the 100 ns of the budget. Removing the
  extracted capacitance group by group points at the wiring on gref, out1, out2 and gain,
  then at signal-to-signal coupling. A first floorplan gave -0.64 mV of trip error at tt and
  this one -0.58 mV, with half the wiring on those nodes. Going further would need the third
  and gain stages redrawn without a channel between their P and N halves. The trip error is
  0.75 mV at worst (ss) against the 2 mV row, so this was not done.
- **The held vout moved 0.43 mV on a target step.** The first drawn comparator put inp and inn
  on neighbouring tracks and their risers 0.9 um apart over the pair, 3.1 fF between them, and
  `target_kick` read 0.417 to 0.426 mV over the corners against 0.2 mV (CI run of commit
  07a082e, extracted blocks). A vss track now runs between them in both channels and the two
  risers stand left of the pair with the vss riser between them, which gives 0.47 fF and
  0.084 to 0.089 mV at tt and ff (`signoff sim signoff/umatrim.toml target_kick --corner ff,tt`).
- **The drawn comparator woke in 1.91 us at ss,** against 1.5 us (`cmp_wake`, extracted
  blocks, commit 63357b7; 1.56 us at sf, 1.20 at tt). The extraction put 8.5 fF of wiring on
  the wake node against the 2 fF estimated, which shrank the kick from the 35 fF wake capacitor,
  and 27 to 29 fF on tref and plocal. The wake capacitor is now 8 x 4 um (about 70 fF), which
  gave 1.46 us at ss, 1.18 at sf, 0.82 at tt, 0.59 at ff and 0.49 at fs (`cmp_wake_short`,
  which holds the input 0.5 mV above the trip, the case that set every figure above, and
  skips the slow trip search). An 11 x 4 um
  capacitor gave 1.28 us at ss, but it moved the refresh excursion at ff from 2.45 to 3.28 mV,
  where 8 x 4 um gives 2.75 mV (`refresh` at ff and sf, extracted blocks).
- **The trip bench stopped on "timestep too small"** at the end of the falling ramp at 1.4 V
  (schematic, tt), with cmp_on on an ideal source. cmp_on now comes through a kit buffer and the
  transient stops at 11 us.
- **cmp_wake took about 45 minutes a corner on the extracted comparator.** Its DC trip search
  needs gmin stepping at every point there at tt too, as the schematic did at the ss
  crossings. `cmp_wake_short` (`sweeps/wake.toml`) takes only the case that set the wake time,
  0.5 mV above the target, and gives the same 1.46 us at ss in seconds. The cause in the
  comparator is still not found.
- **A computed track assignment.** The first script gave each channel's tracks by a left-edge
  assignment over the nets. The channels now follow a written track plan and fixed riser
  positions, which gave the same GDS.

### Buffer

- **58.8 degrees at ff on the first extraction,** against 62.3 on the schematic with its
  estimated wire loads. Signal diffusions took metal1 along their whole li, the load gates
  took fold on a poly bar along their length, and inp and inn ran on metal3 next to dp and dn.
  Single mcons at the ends of the signal li, two gate tabs joined by a short poly bridge, the
  gate contacts moved away from first and fold, the input runs moved 1.3 to 1.9 um off dp and
  dn and 0.2 um metal2 gave 60.0 degrees. Drawing xdrive and xsink as single fingers, as in the
  schematic, gave 60.7 (as two fingers they simulated 0.3 to 0.4 degrees lower at ff).
- **The NMOS pair's end dummies stayed in LVS.** With the gate on vss and both sides on tail,
  netgen kept each as a fifth lvt device. They are floating poly stripes now.
- **ptail split, LU.3, capm.2b_a, capm.11, met3.3d, ct.1_b, li.3 and nsdm.1.** An mcon past the
  end of the ptail tap's li, wells more than 15 um from an n-tap, the rep metal3 run too close
  to the Miller capacitor's bottom plate, out's via stack over the mcons along xdrive's drain,
  a li link 0.1 um short of its tap row and 0.37 um between two nsdm areas. Each was moved or
  given its own tap, and out's stack uses via1 and via2 only.
- **The loads are a mirrored pair, not interdigitated.** xloadn and xloadp are W = 1 um each
  and share their source. Interdigitating them would take each finger to W = 0.5 um, where
  narrow-width mismatch grows, so they stay as one finger each either side of the source.

### Bias

- **LVS counted 8 nfets against 7.** The K bank's end dummies had their gates on vss. signoff
  drops a dummy only when its drain, gate and source share one net, so the dummy gates now
  sit on tail.
- **li.1 at xp4's source.** Its li strap met the end of the n-tap's li row and left a sliver
  under 0.17 um. The n-tap starts 0.4 um further left.
- **Urpm made the resistors res_xhigh_po.** Magic's kit files read poly under rpm alone as
  res_high_po and poly under urpm as res_xhigh_po, so the segments have rpm, the poly
  resistor marker and psdm, and no urpm.
- **I_B fell 3% with the segments.** Drawn as 23.5 um segments, xr1 (4 segments, 94 um) and
  xr2 (22 segments, 517 um for 510) carry one head resistance each segment, which lowered I_B
  at tt from 0.555 to 0.538 uA (nbias copy) and raised ncas - nbias from 0.250 to 0.255 V
  (`bias_op`, schematic with the segments, which the extraction matches). A 47 um segment would
  have moved I_B about 1% but made the bank about 51 um tall.

## Output buffer

- **Nulling resistor with its gate at VDD.** The triode device ran from 92 kohm to 817 kohm
  over the corners (Rz times gm of the output device from 7 to 55), which gave -18 degrees of
  phase margin at fs and 38 at ff. Its Vgs equalled the output device's Vsg, smallest at
  1.98 V and 70 C. Rz is now an nfet_01v8_lvt whose gate comes from a replica branch that
  follows the bias current, which holds Rz times gm at 7.7 to 9.3.
- **Slew of 0.36 to 0.44 V/us.** The tail current equalled the folding-source current, so a
  slewing pair pulled its drain to 0.15 V and the tail went into triode. A pfet W = 4 um,
  L = 2 um mirrored from the W = 2 um pbias diode also gives 1.45 I_B rather than 2. The
  tail is now 1.5 I_B, the folding sources carry 1.3 times the tail, and Cc fell from 1 pF
  to 0.78 pF.
- **Follower error of -5.0 mV at a 0.34 V input (ss, 1.62 V).** The lvt pair's tail sat at
  3 mV. A pfet_01v8 pair with an I_B/2 tail, summed into the folded load, brings it to
  -0.23 mV. An I_B tail there cut the ff phase margin to 69.6 degrees.
- **Offset that moved with VDD.** With a plain NMOS mirror load the two drains sat at Vgs
  and at VDD - Vsg, which gave -49 dB on the buffer's share of supply tracking. Cascoding
  the load from ncas brings it to -66 dB, and the ff offset from 2.0 to 0.32 mV.
- **Plain ngspice stops at ss on a Pclm check** in the bias cell's long pfet unless the run
  has signoff's `.spiceinit` (`ngbehavior=hsa`, `ng_nomodcheck`). Scratch runs copy it.

- **Handover step of 7.6 mV sigma.** Over 30 samples at tt the offset moved by -16.6 to
  +11.4 mV between 0.70 V on 1.98 V and 0.34 V on 1.62 V, from the NMOS load (5.5 mV sigma)
  and the folding sources (5.4 mV), because the input gm at 0.34 V is a third of that at
  0.70 V. A wider lvt pair, a larger pfet share, long folding sources and a low-gm/I load
  bring it to 0.46 mV sigma (`buf_handover`, 30 samples, schematic).
- **A long load cost the mirror pole.** A W = 2 um, L = 16 um NMOS load put 0.28 pF on the
  mirror node, a pole near 2 MHz, and 32 degrees at ff. It is W = 1 um, L = 6 um.
- **Rz below 1 + CL/Cc hid the GBW.** With a halved nulling replica a pole-zero doublet near
  0.3 to 1 MHz gave 1.17 MHz of UGF at ss. xnull's L sets Rz times gm near 1 + CL/Cc.
- **Cc of 1.15 pF slowed the fall.** Settling at ss took 2.88 us because Cc slews with the
  load. Cc is about 0.85 pF with a smaller pfet tail.
- **Phase margin of 56.3 degrees at sf, 1.98 V and 70 C.** The nulling replica xnullr
  (W = 0.6 um) sat in the kit's narrow-width bins, whose threshold moves apart from the wide
  xdrive's at sf. rep then sat 31 to 47 mV above V(first) at sf against 54 to 81 mV at the
  other corners, and at 1.98 V and 70 C Rz times gm of xdrive rose to 12.4. The zero fell
  below the output pole and lifted the UGF at 0.5 to 0.7 V to 3.6 MHz. With xnullr at
  W = 1.6 um, Rz times gm stays at 7.4 to 9.8, the UGF there is 2.7 MHz, and the margin over
  vout 0.5 to 1.4 V is 66.8 degrees there and 62.0 degrees at worst (ff). Each fF on the
  first-stage output now costs 0.12 to 0.15 degrees (`buffer` bench with its 0.5 V point,
  schematic).

## Bias

- **I_B moved 12 to 18 %/V with VDD.** The xn2 bank's drain sits at VDD - Vsg, and its
  channel-length modulation enters the beta multiplier's log term. Lengthening the NMOS to
  L = 8 halved it and lengthening the PMOS hardly moved it. Cascodes on ncas over xn1 and the
  bank bring it to 1.9 to 2.7 %/V over the corners (a pbias and a cascoded nbias copy, VDD
  stepped by 36 mV, schematic).
- **A dead bias printed no figure.** With the start-up device removed the start-up post
  stopped with an error, so the row read "not measured" rather than failed. A current that
  never settles now prints the record's length after the ramp as a lower bound.

- **Start-up settling of 5.6 us at ff from integration error.** Trapezoidal integration left
  a current error of up to 10% drifting through the 0 V meter while every node was still.
  The start-up and operating-point benches use `method=gear`.
- **ramp_us could not be read in `.control`.** A `.param` is not visible there, and the deck
  stopped on an invalid TSTEP. The deck passes it with `.csparam`.
- **A probe on the start-up device voided the planted-fault run.** With the device removed,
  `@m...[id]` stopped the deck, so the fault showed as "not measured" instead of a miss.
  The probe is kept in `bias_op` only.
- **The nbias copy reads about 12% high.** A W = 2 um, L = 2 um nfet on nbias with its drain
  at VDD carries more than the diode (DIBL). The pbias copy with its drain at 0 V is within
  1%. Blocks that need an exact ratio copy the reference at a similar drain voltage.

## Comparator

- **Drains collapsed to 45 mV.** A W = 12 um, L = 4 um pfet on pbias gave 0.78 uA rather
  than 1.5 uA, less than the 4 I_B tail. Bias currents are now built from W = 2 um, L = 2 um
  copies of the reference devices.
- **Width ratios were unreliable.** Narrow or other-bin pfets at L = 2 um do not carry
  current in proportion to W (W = 5 um carried less than 2.5 times W = 2 um), which gave
  an 8 mV systematic offset. The stages are symmetric and built from equal units.
- **Slow-ramp lag of 0.5 to 1 us.** High-impedance single-ended nodes integrate on a slow
  ramp. Each stage has a diode, own and cross-coupled load, and a pbias-ratioed gain stage
  that gave 2.5 mV of offset became a mirror stage.
- **Fine-ramp lag of 237 ns at tt** (199 to 314 ns over the corners) against the 100 ns
  budget. A retune with the first cut's folding ratio reached only 262 ns at ss with 2.32 mV
  of offset. The later stages ran 40 to 80 nA units whose cross-coupled loads swung near a
  rail at the held overdrive. Leaner loads at twice the current density, a tailed lvt gain
  stage and a 3 I_B tail bring it to 85.8 ns at tt (89.7 to 114.3 ns at the other corners),
  with 1.38 mV of offset sigma over 30 samples and 5.29 uA (comparator and `cmp_offset`
  benches, attempt 3 of "Comparator fine-ramp lag").
- **comp toggled after done with the gain stage's tail on nbias.** That tail collapses
  whenever out2 is low. Its kick of 2.4 mV on nbias at each edge (a scratch copy of the
  comparator bench) moved vout enough to flip comp every 0.96 us in the 1.1 to 1.4 V writes
  at tt (write bench). The tail has its own reference now. The input tail left nbias as well,
  because there the bias cell's single reference devices put the fold current only 2.2 sigma
  from zero, against 4.3 sigma on local stacks (scratch operating points, 60 seeds at tt).
- **Offset spread of 4.3 mV sigma.** A split by device group (`cmp_offset`, which shifts each
  device's threshold by 1 mV and servoes the trip point) gave folding sources 3.2 mV, second
  stage 2.5 mV, input pair 1.0 mV and loads 1.0 mV over 30 samples at tt. Folding sources as
  stacks of pbias units at 1.75 I_B a side, an 80 um2 pair and longer second-stage inputs
  give 1.77 mV.
- **A DC sweep took 78 s for 2001 points.** ngspice in its hsa mode runs gmin stepping at every
  point. `cmp_offset` finds the trip with one servoed operating point.
- **The common-mode sweep timed out at ss and tt.** `cmp_sweep` runs 21 DC sweeps of 1001
  points across the trip, each point with gmin stepping, and the resized comparator took
  33 minutes at tt and 44 minutes at ss (25 at sf) against the bench's 30-minute limit. The
  bench has a 90-minute limit (it is a design-review run that CI does not make), and all
  three corners finished (`doc/results/cmp_sweep.txt`, schematic).
- **A cross-coupled first-stage load slowed a low fold current.** It lowers the differential
  conductance of the fold node, so plain diodes are used there.

- **The comparator drew 10 uA "off" with its references pulled low.** Its 14 folding-source
  stacks sat on pbias, so cutting the tail left the fold diodes carrying the whole source
  current. Its references now hang on one switched stack of pbias units that feeds a local
  reference tref and a local pfet diode plocal, and only four of its gates sit on pbias.
  Off, it draws 0.11 to 0.41 uA 10 us after cmp_on falls (`comparator` bench, every corner,
  schematic), and less later.
- **Waking took over 3 us.** plocal carries about 0.65 pC between VDD and its level, and the
  I_B/2 feed moves it at about 0.4 V/us. A MIM kick from a late copy of cmp_on pulls plocal
  down and tref up until tref ends the kick. The comparator is valid 0.64 to 1.45 us after
  cmp_on rises, slowest at ss (`cmp_wake`, 0.5 mV and 2 mV from the trip).
- **A single W = 2 um, L = 8 um device copied 9 % less than a stack of four units,** which
  gave 94 ns of lag at tt. The pbias copy is a stack of four W = 2 um, L = 2 um units.
- **cmp_on's edges kicked the held vout by 6 to 11 mV.** The pair's tail swings about a volt
  between its clamp at VDD and its working level, within tens of ns, and pulls vout through
  the pair's gate capacitance (and the 10 kohm target node by 311 mV). The first refresh from
  the held value on transistors read -6 mV at the wake and +9.6 mV at the return to DONE at
  tt. The tail now carries a MIM capacitor and a weak clamp (L = 20 um), and tref falls
  through its own diode and is pulled down only once a slow node has charged, about 1.8 us
  later. An early version of that node fired after 0.45 us and added its own 0.7 mV step.
- **The comparator's wake cost charge at every write.** With 1 pF on the tail, the pair stayed
  off for most of a microsecond after the fold sources had come on, so the fold nodes carried
  seven times their current and the later stages copied it, and without a pull-up on pcas the
  drain clamps fed the fold nodes through the cascodes at the return to DONE. The CI run of
  commit 47899e5 read 16.99 uA of analog current while writing at tt (14.28 uA before the hold
  mode) and 20.17 uA in all, over the 20 uA limit. pcas is pulled to VDD again, which took the
  return's extra charge from 44 to 3 pC, and the tail carries 0.5 pF, which took the wake's
  from 35 to 20 pC (`cmp_kick` at tt with the supply charge integrated, schematic). The kicks
  are then 2.0 mV at the wake (vout falls, toward the target) and 0.91 mV at the return, and
  the comparator is valid 1.03 us after cmp_on rises at ss (`cmp_wake`).
- **A weak clamp on the drains made the return kick worse** (1.33 against 0.85 mV at tt), so
  the drains keep their strong clamps.
- **ngspice keeps seven digits in a measure,** so a vout move of microvolts read exactly zero.
  `cmp_kick` takes vout relative to its starting level.
- **The comparator bench did not finish at ss_rc_low.** `make crossed` stopped it after 30
  minutes, still in gmin stepping. Every point of its 2001-point DC sweep across the trip
  needed gmin stepping at the ss crossings (4006 such notes in the ss_cold_high log, which did
  finish), and the comparator before its power-down finished the same bench at ss_rc_low.
  While the comparator is on, the dump stack hangs on an off switch and its nodes are held
  only by leakage, which is the likely cause; that was not tried. It is not fixed yet, and
  the time-out stands in `doc/results/crossed.txt`.

## Sequencer

- **A fine phase ended before its current ran.** With the reset level at the target (0.80 V at
  tt once the hold current fell), the reset's release kicked vout below the target, the
  comparator answered late, and a stale sample in the synchroniser ended the coarse-down and
  then the fine phase. The 0.80 V write finished 28 mV low. Each phase now reads comp only
  from its fourth cycle on.
- **DECIDE read the comparator before the buffer had fallen.** The first write after power-up
  starts with vout at the rail, and at ss and sf the buffer and the comparator's recovery took
  longer than the 3 us of RESET, so the write went down and timed out in its fine phase.
  RESET is 16 cycles (4 us).
- **A step back that landed 47 mV low.** The comparator (about 340 ns after a large overdrive)
  and the buffer (about 150 ns) let the coarse-down step back run on, and the fine phase took
  21.5 us at ss, which brought the full-scale write to 40.0 us. The coarse-down source is
  L = 10 um, about half the coarse-up current, and the fine phase takes 11 us at ss
  (full-scale write 30.5 us, write bench, extracted core).
- **The routed sequencer is slow on transistors.** It is 154 kit cells (1570 transistors), and
  ngspice takes about 40 time points a clock cycle at about 40 ms each, so the whole 1700-cycle
  write record took 46 CPU-minutes at tt even with KLU and device bypass, which run it 2.5
  times faster than the default solver. The write bench then replayed the first write from power-on
  and the shortest writes that add a phase-line state, 161 cycles at tt (about 5 CPU-minutes).
  The sequencer's current over those writes was within 0.1 % of the whole record's.
- **A synchroniser stage took the request a cycle early at ff.** With ngspice's default trtol
  of 7, the replay at ff took one 230 ps step across a clock edge in which the first stage's
  clock, its output and the hold buffer after it all switched, so the second stage saw its new
  input with the closing edge, and 87 of 160 cycles differed from the RTL. OpenSTA gives that
  path 0.32 ns of hold slack at the fast Liberty. With trtol = 3 the steps there are 50 to
  80 ps and every cycle matches, for 1.7 times the time points. The replay runs with trtol = 3.
- **The sequencer's current depends on the step at its edges.** Over a 36-cycle window at tt it
  read 2.147, 2.103, 2.034 and 2.029 uA at trtol = 7, 3, 1 and 0.3 (the netlist before the
  refresh and the latch), while a 5 ns or 1 ns ceiling in place of 50 ns moved it by 0.2 % at
  most. The replay keeps trtol = 3, which reads the current 3.7 % high, on the safe side of
  the supply row, for 0.6 times the time points of trtol = 1.
- **The bench's write strobe rises on a clock edge.** The write and clock sources share their
  edge times, so the RTL in d_cosim takes both at one time point and sees the request at that
  edge (its RESET starts two cycles later). The netlist would sample it through its own
  delays, so the replay moves every asynchronous input edge within 3 ns of a clock edge to
  3 ns on the side that the RTL saw. The release of rst_n also falls on a clock edge.
- **The write bench timed out in CI.** With the refresh timer and the latch the netlist is 277
  cells, and on a loaded machine the replay costs about 5 s of CPU a cycle. The first write
  from power-on and the writes that add a state came to 145 to 174 cycles at tt, ff and fs,
  730 to 890 s of CPU, which took four corners' write benches past their 25-minute limit. The
  limit is 60 minutes, and the replay now takes first the write that adds the most phase-line
  states, which is one write at every corner, with 64 to 83 cycles compared in the CI run of
  commit 7aa6384. On the same tt record (CI run of commit aa7cea4) the routed sequencer on transistors read 4.47 uA
  over that write against 4.45 uA over the two writes before, with no cycle differing from the
  RTL.
- **A write held high across the release of rst_n never started.** The request latch is
  clocked by the write pin's rising edge, which came while rst_n held the latch clear, so
  no write ran and busy, done and error stayed low (testbench case
  strobe_held_across_reset_release). The synchroniser now samples the pin's level as well
  as the latch.

- **The clock tree overfilled the core.** With the ripple refresh timer, CTS built and
  balanced a tree for every timer stage (17 delay buffers), and detailed placement failed.
  Only the gated clock gets a tree now. A tree on clk itself, balanced against the clock gate,
  took ten clkbuf_16 that all switch in DONE.
- **The timer's nets had no capacitance in the replay.** The SPEF escapes the dot in the
  generate-block names, so flow/netlist.py found none. The timer is a plain vector.
- **The timer's generated clocks vanished after synthesis,** which renamed its stage nets.
  The constraints find the stages by following the flip-flops that timer_run clears.
- **The hold current's replay doubled the write bench.** Taken 10 us after done over 10 us,
  the sequencer's hold added 80 cycles to the replayed write, and the tt write bench took 35
  CPU-minutes on a loaded machine. The sequencer settles within a cycle of done, so its share
  is taken from 1 us after done over 8 us, after a write that is replayed anyway, and the
  analog share alone waits 10 us.

## System benches

- **A 47 us write took 3 minutes.** A TSTEP of 2 ns also set the largest time step to 2 ns.
  The system decks now give a 50 ns ceiling, which ran the same write in about a third of
  the time and moved its error by 0.014 mV at tt.
- **A mismatch sample went missing from the spread.** The mismatch figure was printed only
  for writes within the 10 mV read-back tolerance, so a sample at +10.6 mV gave no value
  and the sigma row could not be judged. Every write that reaches done without error now
  prints its error, and the tolerance only counts it as a failed write.

- **A temperature change cannot be made inside one transient.** ngspice reads the
  temperature when an analysis starts, and `resume` after `option temp` keeps the old one. The
  held-coefficient bench therefore writes at the corner's temperature, keeps every node's
  voltage at the end, and starts three holds from that state with `uic`, at the writing
  temperature and 10 K either side. The hold at the writing temperature reads 0.002 mV from
  the written value at tt, so the state carries the written charge.
- **The spec check took 65 minutes on 8 cores.** Every system bench ran a free-running clock
  source, and each of its edges is a breakpoint after which ngspice restarts the step at a
  tenth of the one before. A cycle cost about 40 time points, also through holds in which
  nothing else moved: a one-write deck at tt took 112 s for 40 us, and still 87 s with the
  clock multiplied to 0 from 25 us on, because the source's breakpoints stayed. A clock
  without breakpoints (tanh of a sine) ran in half the time but stepped over its edges in
  50 ns steps and moved done by two cycles. The host in the benches now makes the clock in
  event logic and stops it in IDLE and DONE unless refresh_en is high, as the IP allows. The
  droop bench at tt and 70 C took 682 s in the CI run of commit 47899e5 and 199 s in one
  `signoff sim` run with the host, with the same droop (0.0600 and 0.0597 mV).
- **The sequencer's RTL stayed unknown without a clock in reset.** With the clock stopped
  from the start, the first write ended in error at its first edge. The RTL's asynchronous
  reset sees no negative edge of rst_n when it starts low, so its state stayed unknown until
  a clock edge in reset. The host runs the clock through reset, as a host at power-up does.
- **The replay covered the stopped clock.** A window that starts six cycles ahead of a
  write reached back into the previous write's tail, across the stop, and the replay at tt
  grew from 25.5 to 51.7 us. A stop of the clock inside a window is now cut out, and the
  replay goes on two periods ahead of the request that restarted the clock.
- **The holding current went unmeasured with refresh on for one slot.** The replay took the
  sequencer's hold only after a write it replayed anyway, and with refresh_en high in the last
  slot alone no such write had one (a tt run printed no hold_current_ua). The write ahead of
  the hold is now taken first, and refresh is on for the full-scale write, which drives every
  phase-line state, so no other write is needed.
- **`python3 -m measure replay` failed on a write record.** It loaded only the replay's
  columns, and the hold span needs done. It now loads the write bench's columns.
- **The refresh excursion read 302 mV.** Measured against the target node, it took in the
  kick of cmp_on's edges on that node through its 10 kohm source. The target is read a
  microsecond ahead of the refresh.

## Model

- **A 1 ns comp edge read a pedestal of 0.28 mV at sf.** The core deck first stopped the fine
  current through the IP's gates with an ideal 1 ns edge on comp. With edges from 10 to
  200 ns the same core gave 0.04 mV, and the model over-read the sf writes by up to 0.26 mV.
  The comparator's own comp edge on the fine ramp rises in 10 to 19 ns (10 to 90%), so the
  core deck now takes that rise from the ramp deck of the same run.
- **gds_p lost its digits.** It is the difference of two conductances near 2.4e-5 S, and
  `echo $&vector` prints six digits. The hold deck uses `print`, which gives ten.
- **Cpg read 14.9 fF and tracking -47.8 dB at tt.** The inverted switch lines sit at VDD in
  hold, but the first hold deck grounded them for AC, so their overlap on fg counted as
  capacitance to ground. With those lines driven in the supply run Cpg is 10.0 fF and the
  hold cell's tracking -55.6 dB, near the core bench's figure.
- **ngspice exits 0 after an error.** A deck with an unknown subcircuit still ends with
  status 0, so the model benches scan each log for error lines. The operating-point node table
  is skipped, because the IP has nodes named `seq_error` and `error`.
- **A command bench's netlist holds only its listed cells.** The kit gates of the write
  control are listed in the bench's `cell` list, or the decks find no
  `sky130_fd_sc_hd__and2b_1`.
- **d_cosim needs the sequencer's absolute path.** signoff rewrites `$ROOT` only in plain
  decks, so the model bench inlines `benches/umatrim_ip.inc` and `benches/sequencer.inc` with
  the project's root in their place.
