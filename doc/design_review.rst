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
     - Hold current of 1 uA and every term budgeted at its worst corner.
     - The ``write`` bench prints vout at each trip and 5 us after done for every
       write. The model's per-term figures are not built yet (pending).
   * - R5
     - Sequencer current at 10 MHz adds about 7.5 uA that the write bench cannot see.
     - high
     - 4 MHz clock, and the phase counter is held still when idle. The write bench adds
       the flow's sequencer current to ``supply_current_ua`` and prints no figure
       without it.
     - ``tests/test_measure.py`` (the figure needs the sequencer current). The flow's
       power report is not built yet, so ``write_current`` is pending.
   * - R6
     - Start-up settling on a 1 ms ramp is negative, or clamped against its own final
       value, so a dead bias passes.
     - medium
     - ``settle_us`` is the last entry into a fixed band of 0.3 to 0.9 uA, less the
       ramp's end, clamped at 0. A current that ends outside the band fails the run.
     - ``tests/test_measure.py`` (early settling gives 0, a late kick gives its delay,
       no entry fails). The planted missing start-up device is not built yet (pending).
   * - R7
     - Droop and supply benches after a failed write read a railed output as perfect.
     - medium
     - Both benches check that each write ended in done, without error and within
       10 mV, and print no figure otherwise. Droop is a magnitude, and tracking takes
       the step and its return inside 1.62 to 1.98 V so that drift cancels.
     - ``tests/test_measure.py`` (a drift of either sign gives 1.0 mV, a failed write
       or a missing step gives no figure). The planted stuck comparator is not built
       yet (pending).
   * - R8
     - CI time was underestimated by about half.
     - medium
     - Each row bench is timed once at tt, and the README keeps the table.
     - ``make times`` (``doc/results/times.txt``).
   * - R9
     - The full-scale write budget paired the longest travel with the slowest rate
       and set no timeouts from it.
     - low
     - Per-corner budget. Timeouts are COARSE 80, STEP_BACK 12 and FINE 80 cycles
       of the 4 MHz clock.
     - The ``write`` bench prints each phase's duration for every write.

Results of the first review's runs
----------------------------------

All are schematic figures from ``make sweeps`` (``doc/results``) and the full
``signoff run signoff/umatrim.toml``.

- R1: each of the four write currents gives dV/dt within 0.5% of I/Ci at ss, sf and ff
  (ratios 0.995 to 1.002). Reset reaches \|out - fg\| below 1 mV within 0.11 to 0.44 us
  from fg = 0 V and from fg = VDD at every corner, against the 3 us of RESET.
- R2: over a common mode of 0.45 to 1.45 V at ss, sf and tt the comparator's pair keeps
  Vds of at least 0.44 V, its gain stays at or above 105.7 dB, and its trip moves by at
  most 0.004 mV over 0.7 to 1.4 V. The buffer follows within 0.14 mV over the same range,
  with at least 0.41 V on its pair. The buffer's phase margin at 1.4 V is at least 77
  degrees on every corner.
- R4 and R9: the write bench's log gives, for every write at every corner, vout at the trip
  (0.62 to 0.70 mV above the target) and 5 us after done (0.95 to 1.28 mV above), and the
  time in RESET, coarse up, coarse down and FINE. The longest write is 32.5 us at ss, where
  FINE takes 15 us of its 20 us timeout.
- Comparator lag on a fine ramp is 190 to 306 ns over the corners (``comparator`` bench),
  against the 100 ns of the budget. The write error still meets its row because the lag
  is of one sign, but the budget's margin is gone.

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
     - RESET lasts 12 cycles (3 us), a full buffer fall plus the synchroniser.
     - The ``write`` pattern ends with a 1.40 V to 0.70 V write, on every corner.
   * - S2
     - 0.70 V written at 1.98 V, then VDD falls to 1.62 V. The output must follow to
       0.34 V, below the NMOS input pair's range.
     - high
     - The buffer has a pfet_01v8 input pair for low inputs beside the nfet_01v8_lvt
       pair. The hold cell's output at 0.34 V and a system bench of the supply fall
       are still open.
     - ``buf_low`` at every corner with VDD = 1.62 V in ``make sweeps``. The system
       bench is pending (``low_trim_tracking``).
   * - S3
     - Refresh after a supply change with a ground-referenced vtarget ends in a
       timeout with a corrupted output.
     - high
     - Not built yet. The refresh must continue through DECIDE and COARSE without
       RESET when a fine phase times out, and the ports must state whether vtarget
       follows VDD.
     - Pending (``refresh``).
   * - S4
     - The supply-current row leaves out the sequencer, so 17.5 to 20 uA of simulated
       current passes while the circuit draws more than 20 uA.
     - high
     - ``supply_current_ua`` is the simulated current plus the flow's sequencer figure,
       and is not printed when that figure is missing.
     - ``tests/test_measure.py``. ``write_current`` stays pending until the flow exists.
   * - S5
     - Write error, droop and supply tracking pass on the schematic while the drawn
       fg wiring brings Cpg above budget.
     - high
     - Not built yet. The core gets an analog configuration with DRC and LVS, and the
       write, droop and supply benches take its extracted netlist.
     - Pending (``umatrim_core-layout``).
