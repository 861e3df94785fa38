# Model

The model in `model/` predicts the systematic write error, the droop and drift in hold, the
hold cell's supply tracking and the output noise from figures that short block benches take at
the same corner. It is written as its equations (`model/equations.py`) on numpy and scipy. The
`model` and `drift` command benches in `signoff/umatrim.toml` run those block benches on
`$SIGNOFF_NETLIST`, so the core is its extracted netlist and the other blocks are schematics,
and they write every parameter to `model_parameters.json` in their run folder.

## Equations

A write ends on a fine ramp upward, stopped by the comparator. Its error is

    e(V) = Vos(V) + r·(τc(V) + τb(V)) + δ + Qped/Ci,   r = I_fine/Ci

| Term | Meaning | Taken from |
|---|---|---|
| Vos(V) | comparator trip offset at common mode V | a servo holds each of three copies at its trip point (comp at VDD/2) at 0.70, 1.05 and 1.40 V |
| τc(V) | comparator lag on the fine ramp | a ramp at r from 8 mV below each level through 33 kohm into the buffer, whose output drives the comparator against the level through 10 kohm: (vout − vtarget at comp's edge − Vos)/r |
| τb(V) | buffer lag on the same ramp | the same run: the output's crossing of the level, less the buffer's own offset, against the input's |
| I_fine, Ci | fine-up current and storage capacitance | the drawn core with fg held at vrep and out held at 1.05 V: the change in fg's current when up is on, and Ci from one AC run |
| δ | the hold input's return when the fine current stops | the drawn core ramped by its own fine current and stopped through the IP's gates by a comp edge as fast as the comparator's: the rise of fg |
| Qped/Ci | switch pedestal | the same run: the step on out against its extrapolated ramp, less δ |

Between the three levels each term follows the parabola through them. The comparator's
offset and lag only add up to where it trips, so the model bench also compares that part alone
with the trip that the transistor writes record.

Droop is Ileak·t/Ci, where Ileak is the current that must be fed into fg to hold it. The
drift bench holds fg at vrep ±20 mV and out at 0.70 to 1.40 V, with every switch off, at the
run's temperature. A drift record solves dV/dt = Ileak(V)/Ci from a starting level.

Supply tracking comes from charge conservation at fg and KCL at out:

    d(VDD − vout)/dVDD = (Ct·gds_n/gm − Cpg)/(Ci + Ct·(gds_n + gds_p)/gm) ≈ gds_n/(gm·β) − Cpg/Ci

with Ct the whole capacitance on fg and β = Ci/Ct. Three single-frequency AC runs of the held
core (fg, out and the VDD nets each driven in turn) give one column of the admittance matrix
each, and so gm, gds_n, gds_p, Ci, the capacitance from fg to VDD and Cpg. The inverted switch
lines sit at VDD in hold, so they are driven with VDD. This is the hold cell's own term, on
bench bias, and leaves out the bias cell's supply dependence.

Output noise is the .noise density of the held core and buffer at vout, integrated from 10 Hz
to 100 kHz. A DC servo through a 1e15 H inductor sets fg so that out sits at the held level of
1.05 V, and the model bench fails when out lies more than 5 mV from it. The comparator's noise
at the trip is its .noise output at the servoed trip point, integrated from 10 Hz to 1 GHz and
divided by its DC gain. Both are estimates from .noise, because ngspice has no periodic noise
analysis.

## Benches

| Bench | Runs | Prints | Row |
|---|---|---|---|
| `model` | hold, offset and noise, ramp, core and output-noise decks, then three writes of the whole IP (0.70, 1.05 and 1.40 V, each from reset, read 5 us after done) | `agreement_mv`, each term per target, `model_error_*`, `transistor_error_*`, trips, rates, lags, noise, `tracking_db` | model_agreement |
| `drift` | the hold deck at the run's temperature | `droop_1ms_mv`, `leakage_max_pa`, `ci_pf`, `tracking_db` | droop_1ms (stretch, 70 C) |

`agreement_mv` is the largest |model − transistor| error of the three writes. A transistor
write that fails (no done, error set, or read back more than 10 mV off) is not skipped. Its
error is taken at the read-back, or at the end of its slot without one, and `agreement_mv` is
printed as no less than 10 mV, so the row fails. The log says so. A comparator that never
trips on the ramp gives its trip as a bound, with a line in the log. A failed simulation makes
the command exit non-zero.

A model run took 2.8 CPU-minutes at tt, nearly all of it in the three writes, and a drift run
6 s.

## Results

`make model-report` runs both benches at every corner and writes
`doc/results/model_report.txt`, `doc/model_histograms.png` and `doc/model_drift.png`. The
figures below come from that run (model; block benches on the extracted core and schematic
blocks, transistor writes on the same netlists).

| Corner | agreement_mv | Model error (mV) | Transistor error (mV) | Droop over 1 ms at 70 C (mV) |
|---|---|---|---|---|
| tt | 0.067 | +1.090 to +1.258 | +1.157 to +1.239 | 0.600 |
| ss | 0.132 | +1.059 to +1.172 | +1.068 to +1.240 | 0.531 |
| ff | 0.016 | +1.246 to +1.432 | +1.249 to +1.428 | 0.683 |
| sf | 0.061 | +1.302 to +1.446 | +1.290 to +1.507 | 0.599 |
| fs | 0.008 | +1.016 to +1.137 | +1.013 to +1.130 | 0.601 |

- The comparator's lag is the largest term (0.52 to 0.80 mV), and its offset without mismatch
  is under 0.05 mV. The recovery is 0.22 to 0.31 mV and the pedestal 0.03 to 0.07 mV.
- Over 64 targets with the trip noise (48 to 67 uV sigma) the model's errors lie between
  +0.912 and +1.505 mV.
- fg leaks about 1.2 pA at 70 C at every corner, and the current does not move with the stored
  level or with fg's offset from vrep. Without refresh the output rises about 0.6 mV/ms, which
  meets the 1 ms stretch row with room, but a 1 s hold moves it by 0.53 to 0.68 V.
- The model runs without mismatch, so it does not cover the write-error spread. Refresh is
  not modelled.

## Planted fault

`tests/faults/stuck_comparator.patch` ties the gate of the comparator's lower cascode-gate sink
to vss. comp then stays low, the comparator's terms become bounds and every write of the model
bench times out. In signoff's run of the fault `agreement_mv` read 910 to 1271 mV, so
`model_agreement` failed at every corner.
