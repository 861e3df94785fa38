Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a
second set of cases was found later by reading the plan and the specification. Each
row gives the failing case, its severity, the fix, and the run in this project that
covers it. Results of the design-review runs are kept under ``doc/results`` (made by
``make sweeps``), failures included.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PMOS switches on fg at ss and sf, 1.62 V, 0 C. fg sits near 0.52 V, so an "on"
       PMOS switch has Vsg of 0.6 V at most and passes picoamps against 200 nA.
     - high
     - Every switch on fg, the reset switch included, is an NMOS T-switch with its gate
       at VDD when on and a half-size NMOS dummy.
     - ``rates`` bench at ss, sf and ff (each current's dV/dt against I/Ci) and
       ``reset`` bench from fg = 0 V and fg = VDD, both in ``make sweeps``.
   * - R2
     - Comparator and buffer at vtarget = 1.40 V, sf or ss, 1.62 V, 0 C. A pfet_01v8
       diode load caps the input near 1.0 V, so the pair leaves saturation.
     - high
     - Both first stages hold the nfet_01v8_lvt pair's drains near VDD with pfet_01v8
       current sources and fold into an NMOS load. This departs from the
       "five-transistor OTA" of the specification.
     - ``cmp_sweep`` and ``buf_sweep`` at ss, sf and tt in ``make sweeps``, and the
       ``buffer`` bench at 1.4 V on every corner.
   * - R3
     - Fast N with slow P, cold, at 1.62 V is the worst input headroom, and the kit's
       sf section is that case whatever its header says.
     - medium
     - The corners run sf at 1.62 V and 0 C, and fs at 1.98 V and 70 C.
     - Every row of ``signoff/umatrim.toml`` at sf, and the R2 sweeps.
   * - R4
     - Systematic write error at ff, where the fine rate is highest and the hold's
       recovery step adds to terms of one sign.
     - high
     - A hold current of about 2.6 I_B (1.3 uA at tt) and every term budgeted at its
       worst corner.
     - The ``write`` bench prints vout at each trip and 5 us after done for every
       write. The ``model`` bench prints each error term per target at every corner from
       its block benches, against three writes on transistors (``model_agreement``).
   * - R5
     - Sequencer current at 10 MHz adds about 7.5 uA that the write bench cannot see.
     - high
     - 4 MHz clock, and the phase counter is held still when idle. The write bench adds
       the sequencer's current, from its routed netlist replayed on transistors (T8), to
       ``supply_current_ua`` and prints no figure without it.
     - ``tests/test_measure.py`` (the figure needs the sequencer current),
       ``tests/test_replay.py`` and ``write_current``.
   * - R6
     - Start-up settling on a 1 ms ramp is negative, or clamped against its own final
       value, so a dead bias passes.
     - medium
     - ``settle_us`` is the last entry into a fixed band of 0.3 to 0.9 uA, less the
       ramp's end, clamped at 0. A current that ends outside the band prints the record's
       length after the ramp, a lower bound that fails the row.
     - ``tests/test_measure.py`` (early settling gives 0, a late kick gives its delay,
       no entry fails the row), and the planted fault ``bias_no_startup``, which removes
       the start-up device and fails ``bias_startup`` at every corner.
   * - R7
     - Droop and supply benches after a failed write read a railed output as perfect.
     - medium
     - Both benches check that each write ended in done, without error and within
       10 mV, and print no figure otherwise. Droop is a magnitude, and tracking takes
       the step and its return inside 1.62 to 1.98 V so that drift cancels.
     - ``tests/test_measure.py`` (a drift of either sign gives 1.0 mV, a failed write
       or a missing step gives no figure). The planted fault ``stuck_comparator`` holds
       comp low, so every write fails, and it is aimed at ``model_agreement``, whose bench
       is the shortest that writes. It has not been run against the droop and supply
       rows.
   * - R8
     - CI time was underestimated by about half.
     - medium
     - Each row bench is timed once at tt, and the README keeps the table.
     - ``make times`` (``doc/results/times.txt``).
   * - R9
     - The full-scale write budget paired the longest travel with the slowest rate
       and set no timeouts from it.
     - low
     - Per-corner budget. Timeouts are COARSE 80, STEP_BACK 16 (12 before W3) and FINE
       80 cycles of the 4 MHz clock.
     - The ``write`` bench prints each phase's duration for every write.

Results of the first review's runs
----------------------------------

These are the latest runs of the design as it now stands: ``make sweeps`` (``doc/results``,
extracted core in ``rates`` and ``reset``, schematic elsewhere) and ``.ci/run`` on a fresh
clone of commit 51266b3. The first cut's figures are in the history of those files.

- R1: each of the four write currents gives dV/dt within 2% of I/Ci at ss, sf and ff
  (ratios 0.983 to 0.993). Reset reaches \|out - fg\| below 1 mV within 0.13 to
  0.66 us from fg = 0 V and from fg = VDD at every corner, against the 4 us of RESET.
- R2: over a common mode of 0.45 to 1.45 V at ss and sf the comparator's pair keeps Vds
  of at least 0.52 V, its gain stays at or above 105.7 dB, and its trip moves by at most
  0.004 mV over 0.7 to 1.4 V. The same sweep at tt did not finish within its 30 minutes.
  With the comparator of its third lag attempt and a 90-minute limit the sweep ran to its end
  at ss, sf and tt (``doc/results/cmp_sweep.txt``, schematic): Vds of at least 0.49 V (sf), gain of at
  least 95.7 dB (tt), and a trip that moves by at most 0.024 mV (ss). At every common mode
  the output never falls as the input rises, and it crosses within the sweep's 2 mV. The buffer follows within
  0.08 mV over the same range at ss, sf and tt, with at least 0.40 V on its pair. The
  buffer's phase margin at 1.4 V is at least 69.7 degrees on every corner.
- R4 and R9: the write bench's log gives, for every write at every corner, vout at the trip
  (0.56 to 0.82 mV above the target) and 5 us after done (1.13 to 1.52 mV above), and the
  time in RESET, coarse up, coarse down and FINE. The longest write is 30.5 us at ss, where
  FINE takes 11.3 us of its 20 us timeout.
- Comparator lag on a fine ramp was 199 to 314 ns over the corners (``comparator`` bench)
  against the 100 ns of the budget, and is 85.8 ns at tt (81.6 to 114.3 ns over the
  corners) after its third attempt (``doc/results/comparator.txt``, schematic).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A write from 1.40 V down to 0.70 V at ss. DECIDE reads comp before the buffer
       has fallen from 1.40 V, picks coarse down, and FINE then times out far below
       the target.
     - high
     - RESET lasts a full buffer fall plus the synchroniser: 12 cycles (3 us) at first,
       16 cycles (4 us) since W2.
     - The ``write`` pattern ends with a 1.40 V to 0.70 V write, on every corner.
   * - S2
     - 0.70 V written at 1.98 V, then VDD falls to 1.62 V. The output must follow to
       0.34 V, below the NMOS input pair's range.
     - high
     - The buffer has a pfet_01v8 input pair for low inputs beside the nfet_01v8_lvt
       pair, sized so that the offset step where the pairs hand over is small (T2).
     - ``buf_low`` at every corner with VDD = 1.62 V in ``make sweeps``, and the system
       bench ``low_trim`` with its row ``low_trim_tracking``.
   * - S3
     - Refresh after a supply change with a ground-referenced vtarget ends in a
       timeout with a corrupted output.
     - high
     - A refresh whose fine phase runs out goes on through DECIDE, COARSE, STEP_BACK
       and FINE without RESET, with done low. The datasheet's ports table says that
       vtarget is read at every refresh, so a host that wants the output to follow VDD
       gives a VDD-referenced target or keeps refresh_en low.
     - The transistor bench ``refresh`` (a 100 mV supply step, the unchanged target)
       with its rows ``refresh_error`` and ``refresh_without_reset`` at every corner,
       and the timeout cases of the sequencer's testbench (``logic_bench``).
   * - S4
     - The supply-current row leaves out the sequencer, so 17.5 to 20 uA of simulated
       current passes while the circuit draws more than 20 uA.
     - high
     - ``supply_current_ua`` is the simulated current plus the sequencer's current from
       the replay of its routed netlist, and is not printed when either is missing.
     - ``tests/test_measure.py`` and ``write_current``.
   * - S5
     - Write error, droop and supply tracking pass on the schematic while the drawn
       fg wiring brings Cpg above budget.
     - high
     - The core is drawn and has its own analog configuration with DRC and LVS, and the
       write, droop and supply benches take its extracted netlist.
     - ``signoff/umatrim_core.toml`` and every system row of ``signoff/umatrim.toml``.

Review of the first cut
-----------------------

The first cut was reviewed once it wrote its pattern at every corner on the schematic.
Each finding below was first shown failing on the first cut, then fixed. The first cut's
runs were made on a checkout of it with only the named bench or setting added.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Write-error sigma of 4.5 mV over 30 samples at tt. The comparator's trip offset
       is the whole spread: 4.29 mV sigma over 30 samples, split by device group as
       folding sources 3.21, second stage 2.54, input pair 1.00, first-stage loads 0.96
       and third stage 0.34 mV.
     - high
     - Input pair at 80 um2 a device, folding sources as stacks of pbias units at 80 um2
       a side carrying 1.75 I_B, so the fold current and the loads' share drop, plain
       diode loads, longer second-stage inputs. Offset storage was not needed.
     - ``cmp_offset`` under 30 samples (1.77 mV sigma) and ``write_sigma``.
   * - T2
     - 0.70 V written at 1.98 V, then VDD falls to 1.62 V. On the first cut over 30
       samples at tt, VDD - vout moved -14.9 to +9.9 mV (-27.6 to -55.6 dB), 19 of 28
       measured samples worse than -40 dB, and two writes failed (T1). The buffer's
       offset step at the handover was 7.64 mV sigma, from its NMOS load (5.53 mV) and
       folding sources (5.43 mV), because the input gm at 0.34 V is a third of that at
       0.70 V.
     - high
     - Sizing within the topology: a wider lvt pair that still carries a third of its
       current at 0.34 V, a longer pfet pair with a larger share, long folding sources
       and a low-gm/I load. The step is 0.46 mV sigma, -1.18 mV worst.
     - ``buf_handover`` under 30 samples, and the system bench ``low_trim`` with the
       row ``low_trim_tracking`` (30 samples at tt, at most -40 dB each).
   * - T3
     - Control-line coupling onto fg, and a comparator lag of 190 to 306 ns that puts the
       trip 0.6 to 0.7 mV past the target.
     - high
     - up and up_b, down and down_b run as metal3 pairs below a VDD shield, with fg on
       the capacitor's side. The extracted net coupling is +0.032 fF (up) and
       -0.022 fF (down). The comparator's lag was shortened at a third attempt (see below).
     - Rows ``up_coupling`` and ``down_coupling`` of the drawn core (at most 0.3 fF
       either way), ``write_error`` on the extracted core, and the write bench's
       terms per write.
   * - T4
     - Droop with ngspice's default gmin: 0.565 mV at ff and 70 C on the first cut,
       against 0.045 mV with gmin = 1e-15 S (droop bench, both runs schematic).
     - medium
     - ``[spice] options = "gmin=1e-15"`` in both configurations.
     - ``droop``.
   * - T5
     - Supply tracking of -41.1 dB at sf. The bias current moved 12 to 18 %/V, and the
       cascoded hold load left -Cpg/Ci, -0.0027 to -0.0032 on the extracted core
       (-50.0 dB at fs), which a capacitor to ground cannot null.
     - medium
     - Cascodes inside the beta multiplier (1.9 to 2.7 %/V), a self-cascoded hold load
       whose finite gain gives 1/T, and Cp of 3.3 fF against Ci.
     - ``supply_tracking`` on the extracted core, the drawn core's row and its 30-sample
       row ``core_tracking_mismatch``.
   * - T6
     - 16.2 uA of simulated current while writing at tt.
     - medium
     - Comparator 3.96 to 2.92 uA, buffer 6.56 to 5.41 uA, hold cell and replica 3.5 to
       2.1 uA.
     - ``analog_current_ua`` in the write bench, and ``write_current`` with the
       sequencer's current from the replay (T8).
   * - T7
     - The start-up bench loaded the bias with 5 fF. Bias xp4 (W = 0.42 um, L = 20 um)
       stops BSIM4 at ss with the model check on. The target was read at the request.
     - low
     - The start-up bench carries the core, the buffer with 5 pF and the comparator.
       xp4 is W = 0.5 um. The target is read at done. A strobe shorter than a clock
       period belongs to the sequencer's own bench, which is not built yet.
     - ``bias_startup``, a plain ngspice operating point of xp4 at ss with the model check
       on (W = 0.42 um stops with "Pclm is not positive", W = 0.5 um runs), and the unit
       test of a target that settles late, which fails on the first cut's measurement.
   * - T8
     - The sequencer's netlist on transistors. A whole-circuit write at tt with the raw
       Yosys netlist (no clock tree, 1 fF a net) in place of d_cosim failed one of nine
       writes, with coarse and down high beside done for two cycles, while the RTL passed.
       The wrong edges followed a single 0.35 ns time step, and the run took 33 minutes.
     - high
     - The netlist that ships, the OpenROAD flow's routed one with its clock tree, hold
       repair and extracted net capacitance, is replayed alone on the kit's transistors
       from each corner's write record. Its inputs are the RTL's, through 1 kOhm and a kit
       buffer, and its phase lines are compared with the RTL's in every replayed cycle.
       The state code keeps one wrong bit from selecting a phase (review of the
       sequencer's change, L1).
     - Row ``gate_mismatches`` at every corner, ``tests/test_replay.py``, replays at tt
       and ff with ngspice's trtol at 0.3 against 1 (on the netlist before the refresh
       and the latch), and the state-slip case of the sequencer's testbench.

Results of the first cut's review
---------------------------------

The figures are from ``.ci/run`` on a fresh clone of commit 51266b3, except the level sweep
under T5, which was run with a variant of the ``core`` bench that sets the output by a
coarse write and is not kept.

- T1: write-error sigma of 1.65 mV over 30 samples at tt, from -1.66 to +5.47 mV, on the
  extracted core.
- T2: the row ``low_trim_tracking`` reads -46.6 dB in its worst of 30 samples at tt.
- T3: the comparator's fine-ramp lag stays near 240 ns at tt after the offset resize, so
  the trip lies 0.56 to 0.82 mV past the target over the corners. The write bench prints
  each write's error as two terms, the trip (comparator offset and lag on the fine ramp)
  and the step after it (pedestal, the hold's recovery and the buffer's settling). On the
  extracted core the step after the trip is 0.44 to 0.82 mV, and the write error 1.13 to
  1.52 mV. A third attempt (``doc/attempts/comparator_lag.md``) brought the lag to 85.8 ns
  at tt with 1.38 mV of offset sigma and 5.29 uA, and the trip to 0.21 to 0.28 mV past the
  target. The write error is 0.70 mV at ss (single run) and 1.01 mV at sf (CI, commit
  f34e83b).
- T5: the whole circuit tracks at -64.3 to -70.8 dB over the five corners on the extracted
  core with the bias cell. The drawn core alone with bench bias currents reads -56.0 to
  -62.5 dB over the five corners (``core`` bench, extracted), and -56.8 dB worst over 30
  samples at tt. A level sweep of the same core at 1.62 V and 70 C with the output near
  0.34 V, and at 1.98 V and 0 C with it near 1.76 V, gives -0.0021 to +0.0013 (-53.7 dB
  worst).
- T6: 11.8 uA of analog current while writing at tt (9.9 uA at ss, 14.9 uA at ff).
  With the routed sequencer of the first flow run (18 flip-flops, before the refresh and
  the latch) the sequencer drew 2.03 uA at tt, 2.30 uA at ss and 2.41 uA at ff (single
  replays). The sequencer as built (35 flip-flops) draws 4.91 uA at ss (single run of the
  write bench, 17.2 uA in all) and 3.77 uA at sf (CI, commit f34e83b, 17.1 uA in all). The
  sum at tt has not been read on it.
- T8: the replay found no cycle in which the routed netlist's phase lines differ from the
  RTL's: on the first flow run in 161 cycles at tt, 100 at ss and 160 at ff, and on the
  sequencer as built in 83 cycles at ss and 76 at sf. With ngspice's default trtol of 7 it
  found 87 at ff, where one 230 ps step across a clock edge let the second synchroniser stage
  take the request a cycle early. With trtol at 0.3 against 1 the counts stayed at zero and
  the sequencer's current moved by -0.4 % at tt and -0.6 % at ff. The bench runs trtol 3.

Crossed corners
---------------

``make crossed`` ran each block's shortest bench at six crossings that the locked corners
leave out (ss at 1.98 V and 0 C, ff at 1.62 V and 70 C, sf at 1.98 V and 70 C, fs at 1.62 V
and 0 C, ss with res and cap low, ff with res and cap high), with the core extracted. Nothing
failed (``doc/results/crossed.txt``). The thinnest figures were the buffer's phase margin,
56.6 degrees at sf, 1.98 V and 70 C against the row's 55, and the comparator's coarse-ramp
lag, 355 ns at ss, 1.98 V and 0 C. The drawn core tracks at -55.5 to -60.7 dB there, and the
bias settles within 1.60 us of a 1 us ramp.

Reviews of changed plans
------------------------

Two blocks changed their architecture in these repairs. Each plan went to one reviewer
with no part in it, who had only the specification and the plan and worked cases through
it with their own netlists and runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Bias with cascodes inside its loop. The plan's supply budget did not add up to the
       first cut's -41.1 dB with the signs as written. The bias term had been taken as
       n UT dI/I, which understates it for an input near moderate inversion, and the two
       terms were not measured apart.
     - medium
     - Both terms were measured apart: the core alone on bench currents (-0.0027 at tt,
       before the null) and with the bias cell (+0.0075). The new bias moves 1.9 to
       2.7 %/V.
     - ``supply_tracking`` at every corner with the bias cell, and the drawn core's own
       row on bench currents.
   * - B2, H3
     - The hold cell is a pfet_01v8 input with an NMOS load from nbias, while the
       specification's text describes an NMOS input with a PMOS load biased from VDD.
     - low
     - Kept and recorded: the specification's polarity holds a ground-referenced value
       and gives 0 dB of supply tracking, and the PMOS-input cell is the floating-gate
       memory's own ("A High-Resolution Nonvolatile Analog Memory Cell", section IV).
     - This table and the datasheet's notes.
   * - H1
     - Hold cell with a finite-gain load and Cp. Without a cascode the load's gds moves
       with the output level, so one Cp cannot hold the null over 0.34 to 1.76 V: a bare
       L = 2 um load left +-0.0021 (-53.5 dB) at best, worst at 1.62 V and 70 C with the
       output at 0.34 V, a pairing the five corners leave out.
     - medium
     - A self-cascode on nbias halves the spread, and Cp was centred over the output
       levels as well as the corners, from the extracted core: -0.0021 to +0.0013.
     - The level sweep above and ``make crossed`` (the core bench at 1.62 V and 70 C).
   * - H2
     - The Cp rule of the plan left out beta, the input's gate capacitance in the loop,
       and would have left Cp about 1.8 fF short.
     - low
     - Cp was sized from the extracted figure without it rather than from the rule.
     - The drawn core's row.

The bias reviewer found the start-up sound with 1 us and 1 ms ramps, loads on every output
and an all-zero start, and the cascode headroom at least 0.12 V over 200 samples at sf. The
hold reviewer found the mismatch spread of the null small (5e-5 sigma over 30 samples) and
the hold loop a single pole.

Review of the sequencer's change
--------------------------------

The sequencer gained a refresh timer and a REFRESH state, a latch on the write request and a
state code that keeps one wrong bit from selecting a phase (T8). That plan went to one
reviewer with only the specification and the plan, who worked cases cycle by cycle and
settled some with Yosys (the flow's synthesis step) and Icarus on sketches of their own.
Every fix below is in the RTL, and each case named in the last column is a case of the
sequencer's testbench (``logic`` bench), unless it names another bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Yosys recodes a detected state machine to one-hot. In the reviewer's sketch one
       flipped flop in DONE then drove coarse and down, or reset, for 20 cycles with no
       error.
     - high
     - ``fsm_encoding = "none"`` on the state register. Yosys on the RTL finds no state
       machine to recode, and the flow's netlist keeps four state flops.
     - The state-slip case (every state, every bit) in the testbench, and
       ``gate_mismatches`` on the flow's netlist in the write bench.
   * - L2
     - The refresh flag was cleared only by a fine timeout, so after a finished refresh
       a new write skipped COARSE and took 50 us.
     - high
     - The flag clears on every request and on entering DONE.
     - Requests just after a refresh and around its start.
   * - L3
     - done stayed high while a refresh whose fine phase ran out rewrote coarsely, about
       36 us far from the target.
     - medium
     - done falls when a refresh hands over to COARSE.
     - The +100 mV and -100 mV jumps in DONE, and the transistor bench ``refresh``.
   * - L4
     - A 12-bit timer compared with 4096 never fires.
     - medium
     - The timer fires at REFRESH_CYCLES - 1, with its width from the parameter.
     - The default build's period, exactly 4096 cycles.
   * - L5
     - refresh_en was used unsynchronised in the DONE to DECIDE step, so a change near
       an edge could take an odd code and end in a false error.
     - low
     - A two-flop synchroniser on refresh_en.
     - refresh_en falling near the timer's last count.
   * - L6
     - The merge window of two strobes is about 3.5 cycles, not two, and a strobe held
       high across the release of rst_n was lost.
     - low
     - The window is stated (strobes up to about four cycles apart make one request).
       The synchroniser also samples the write pin's level.
     - Strobes 1.0 to 6.0 cycles apart, and a strobe held across the release of rst_n
       (which failed on the first version of the latch).
   * - L7
     - A refresh rewrites vout to vtarget, so with refresh on and a fixed target the
       output no longer follows VDD.
     - low
     - The datasheet's ports table says so. The supply and droop benches keep
       refresh_en low.
     - ``supply`` and ``droop``.

The reviewer found sound: a 5 ns strobe and a 10 us strobe each give one request, in RTL
and in a synthesised netlist, X on every input before reset leaves no unknown output, all
eight even-weight codes are used, and a supply-step refresh fits its timeouts.

Found on the way
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A target at the reset level (0.80 V at tt once the hold current fell). The reset's
       release kicked vout below the target, and a stale synchroniser sample ended first
       the coarse phase and then the fine phase before its current ran: the write ended
       28 mV low.
     - high
     - Each phase acts on comp only from its fourth cycle, once the synchroniser holds a
       sample taken after the comparator answered to the phase's own current.
     - ``function`` at every corner (the 0.80 V write at tt).
   * - W2
     - The first write after power-up at ss and sf. vout starts at the rail, and the
       buffer's fall and the comparator's recovery outlast a 3 us RESET, so DECIDE chose
       to go down and the fine phase timed out.
     - high
     - RESET is 16 cycles (4 us).
     - ``function`` at ss and sf (the pattern's first write).
   * - W3
     - Full-scale write of 40.0 us at ss. The step back landed 47 mV under the target
       because of the comparator's and the buffer's lag, and the fine phase took 21.5 us.
     - high
     - The coarse-down source carries about half the coarse-up current (L = 10 um), so the
       step back lands nearer, and STEP_BACK's timeout is 16 cycles.
     - ``write_time`` at every corner.
   * - W4
     - ``noise`` bench at tt: the 1e15 ohm path could not carry fg's leakage, so out sat
       at VDD and .noise read 5.30 uV.
     - medium
     - fg is set by a DC-only servo through 1e15 H.
     - ``noise_hold_level`` at tt.

Review of the finished design
-----------------------------

Once every row of the specification was met, the finished design was read again by one
reviewer with no part in it, who settled each point with single benches at one corner. The
fixes below make the hold mode: the comparator is off outside a write or a refresh, and only
a few flip-flops see the clock in DONE. The last column names the rows and runs of
``signoff/umatrim.toml`` that cover each case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - A held value moves with temperature: 1.05 V written at tt and 27 C reads 1030.5
       and 1071.0 mV at 17 C and 37 C (+2.0 mV/K), because fg sits at VDD - Vsg(T).
     - high
     - Refresh is normal service. The datasheet gives the held coefficient per corner,
       the time a value stays within 2 mV without refresh at 27 C and 70 C, and that a
       refresh to a fixed target gives up VDD tracking. Cancelling Vsg(T) against the
       replica is left for later.
     - ``held_tc`` (stretch row, every corner): the whole IP writes at the corner's
       temperature and its state is then held 10 K above and below. At tt it reads
       +2.03 mV/K, with the hold at the writing temperature 0.002 mV from the written
       value.
   * - U2
     - Buffer phase margin 56.6 to 56.9 degrees at sf, 1.98 V, 70 C with vout at 0.5 to
       0.7 V, and each fF on the first-stage output costs 0.23 degrees.
     - medium
     - The nulling replica pfet xnullr is 1.6 um wide instead of 0.6 um. In the narrow
       bins its threshold left xdrive's at sf, and Rz times gm of xdrive reached 12.4.
       It now stays within 7.4 to 9.8, and a fF costs 0.12 to 0.15 degrees.
     - ``buffer_pm_crossed`` (own row, at least 55 degrees, schematic): 66.5 degrees in
       the CI run of commit 75db6ed.
       ``buffer`` gained a point at 0.5 V, and every locked corner has 62.0 degrees or
       more.
       Drawn buffer alone (``signoff/buffer.toml``, CI run of commit 412bc13, extracted):
       61.0 degrees at ff and 65.7 at sf, 1.98 V, 70 C, against 63.2 and 67.9 on its
       schematic without wire loads.
   * - U3
     - Holding current of 13.5 to 14.8 uA at tt with the comparator running and every
       flip-flop of the sequencer clocked in DONE.
     - medium
     - Hold mode. The comparator is switched off by cmp_on, and the sequencer clocks
       three flip-flops, a clock gate and the first stage of a ripple refresh timer in
       DONE.
     - ``hold_current`` (own row at tt, at most 10 uA), from the hold after the pattern's
       full-scale write, for which the host turns refresh_en on, and the routed sequencer's
       share replayed on transistors: 9.35 uA in the CI run of commit 75db6ed. The write
       bench prints it at every corner.
   * - U4
     - A target step kicks the held vout through the comparator's input pair. On the
       first IP bench of this step (0.70 V held, vtarget 0.70 to 1.40 to 0.70 V) vout
       moved by 10.2 mV while the target was high and 23.2 mV at its fall, at tt.
     - medium
     - While the comparator is off, the pair's tail and drains are clamped to VDD, so a
       target step meets fixed nodes only. No switch is placed in series with vout.
     - ``target_kick`` (own row, at most 0.2 mV, every corner): 0.021 mV at tt and
       0.026 mV at ff in the CI run of commit 75db6ed.
   * - U5
     - The refresh of normal service ran only in RTL. Each refresh at tt pulled vout
       1.17 to 1.19 mV below the target for 2.75 us.
     - low
     - The refresh bench on transistors now starts with a refresh from the held value,
       ahead of its supply step.
     - ``refresh_excursion`` (own row, at most 2 mV, every corner), judged against the
       target that the refresh ends on: missed, 1.81 to 2.89 mV in the CI run of commit
       75db6ed (H1).

Review of the hold-mode plan
----------------------------

The plan for the hold mode and the drawn blocks went to one reviewer with only the
specification, the new plan and the as-built netlists, sequencer and datasheet, who worked
cases by hand. V4 and V5 concern the bank of four cells, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Pulling the comparator's tail and gain-stage references low leaves the 14
       folding-source stacks on pbias, so the comparator draws about 10 uA while "off".
       Series switches in each pbias stack would kick the shared bias at every refresh.
       With refresh on, 14 of 35 flip-flops stay clocked.
     - high
     - The comparator's own references hang on one switched stack of pbias units, which
       feeds a local reference tref and a local pfet diode plocal. Only four gates of the
       comparator sit on pbias, and none on nbias. The refresh timer is a ripple counter.
     - The ``comparator`` bench prints its current 10 us after cmp_on falls at every
       corner, and ``hold_current``.
   * - V2
     - A pass gate in front of the comparator at ss or sf, 1.62 V, 0 C is off or near
       threshold and drives 0.2 to 0.3 pF of input gate.
     - high
     - The single cell has no switch in series with vout. The clamps of U4 take its place.
     - ``write_error`` and ``write_time`` at every corner (the comparator's lag is
       unchanged by the hold mode).
   * - V3
     - cmp_on raised in DECIDE makes DECIDE read the forced-low comp, so upward drift is
       never removed, and a clock-gated synchroniser keeps the last FINE's "above" into
       the next write.
     - high
     - cmp_on rises with RESET and with an 8-cycle WAKE state ahead of a refresh's
       DECIDE. The comp synchroniser runs whenever cmp_on is high and is cleared when it
       falls. The comparator is valid within 1.5 us of cmp_on.
     - The sequencer's testbench (``logic``): refreshes from above and below, a write
       after a long hold, the clock stopped in DONE and IDLE. ``cmp_wake`` at every
       corner. The planted fault ``sequencer_skips_wake`` fails ``logic_bench``.
       The drawn comparator first woke in 1.91 us at ss (``cmp_wake``, extracted blocks,
       commit 63357b7). With its wake capacitor at 8 x 4 um ``cmp_wake_short``
       (``sweeps/wake.toml``, 0.5 mV above the trip) reads 1.46 us at ss and 0.49 to
       1.18 us at the other corners (extracted, ``doc/results/cmp_wake_short.txt``), and
       the full ``cmp_wake`` bench read 1.46 us at ss, the one corner that it finished
       (``doc/results/cmp_wake_drawn.txt``).

Found on the way
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The first refresh from the held value on transistors, at tt: cmp_on's edges moved
       the comparator's tail by about a volt within tens of ns, which pulled vout through
       the pair's gate capacitance by -6 mV at the wake and +9.6 mV at the return to
       DONE, and the 10 kohm target node by 311 mV.
     - high
     - The tail carries 0.5 pF and a weak clamp, and tref falls through its own diode,
       pulled down only once a slow node has charged (about 1.8 us), when the fold current
       has died away. The comparator's one pbias stack is steered into a dump while off,
       so its drain no longer kicks pbias.
     - ``refresh_excursion`` at every corner (missed at ff, fs, tt and sf in the CI run of
       commit 75db6ed, 1.81 to 2.89 mV, in ``signoff/pending``), ``cmp_kick`` and
       ``cmp_wake`` in ``make sweeps``.
   * - H2
     - The slow turn-on cost charge at every write. With 1 pF on the tail the later stages
       ran at several times their current during each wake, and the drain clamps fed the
       fold nodes at each return. The CI run of commit 47899e5 read 20.17 uA while writing
       at tt, over the 20 uA limit.
     - high
     - pcas is pulled to VDD while off, and the tail carries 0.5 pF. The wake's extra
       charge fell from 35 to 20 pC and the return's from 44 to 3 pC in ``cmp_kick``.
     - ``write_current`` at tt: 18.98 uA in the CI run of commit 75db6ed.
