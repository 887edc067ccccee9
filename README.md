# baoring-quadrature-clock

An injection-locked clock multiplier for the PHY of a wide stacked-memory
interface, on IHP SG13G2 1.2 V CMOS. A 250 MHz reference is multiplied by 24
(high mode, 6.0 GHz) or by 18 (low mode, 4.5 GHz), and four quadrature phases
drive the PHY's clock spine. The oscillator is an LC ring of two coupled-coil
transformers joined through capacitors, whose passive ring sets the quadrature.
Narrow pulses from every reference edge short both ports of the first
transformer at their zero crossings, so the ring is injection locked. A slow
digital loop in SystemVerilog trims a fine MIM bank so that the free-running
frequency stays at N times the reference and each injection corrects almost
nothing.

Every analog block is hand-written SPICE on transistors, the control logic is
complete, and a sampled z-domain model of the loop takes its parameters from
block benches at each corner. Many rows are not met yet (section 2), and the
layout, the logic's flow, the noise bench, the C bring-up and the datasheet
are not built yet (section 4).

## 1 Block diagram

The diagram shows the signal flow of the top cell `qclk` (circuits/qclk.sp)
and the logic `qclk_ctrl` (rtl/).

```
 ref_in ──► ref_buffer ──┬──► pulse_gen ──┬──► inj_switch, port 1 ─┐
 (50 ohm, 100 ps edges)  │                └──► inj_switch, port 2 ─┤  dummy switches
                         ├──► ref_delay (pulse_gen copy, trim) ──┐  │  at ports 3 and 4
                         └──► ÷4 on the falling edge ─► clk_ctl  │  ▼
                                                                 │ qvco: T1, T2, ring caps,
 qclk_ctrl (62.5 MHz): registers, sequencer, drift filter        │ qvco_core, coarse and
   ──► coarse[5:0], fine[5:0], mode, inj_en, width, skew, trim   │ fine banks at each port
   ◄── bbpd_q, sense_q, count[7:0]                               │  │
                                                                 ▼  ▼ port 1..4
 bbpd_q ◄── bbpd ◄── div_clk ◄── tspc_div ◄── cml_div2 ◄── tank_buffer (one a port)
 count  ◄── freq_counter ◄───────────────────┘               │
 clk_i, clk_ib, clk_q, clk_qb ◄── cml2cmos ×4 ◄─────────────┘ ports 1 and 3
```

## 2 Results

The table holds every row of the specification, with the figure of the run
named beside it. Every figure comes from the schematic. A row that is not met
stands in `signoff/pending` with its reason.

| Row | Limit | Figure | Run |
|---|---|---|---|
| High band bottom, every corner | ≤ 5.85 GHz | 5.373 (tt), 5.169 (ss), 5.592 GHz (ff) | qvco |
| High band top, every corner | ≥ 6.15 GHz | 6.884 (tt), 6.707 (ss), 7.056 GHz (ff) | qvco |
| Low band bottom, every corner | ≤ 4.3875 GHz | 4.153 (tt), 3.982 (ss), 4.347 GHz (ff) | qvco |
| Low band top, every corner | ≥ 4.6125 GHz | 4.847 (tt), 4.670 (ss), 5.041 GHz (ff) | qvco |
| Band overlap | ≥ 10 % | 19.1 (tt), 18.05 (ss), 21.6 % (ff) | qvco |
| Unwanted mode | ≤ −40 dB | −63.3 (tt), **−32.0 (ss, missed)**, −78.1 dB (ff) | qvco |
| Random jitter, ss | ≤ 1.5 ps rms | not measured, no noise bench yet | none |
| Reference spur, high mode | ≤ −40 dBc | **−37.7 (tt, missed)**, **−37.6 (ss, missed)**, −40.9 dBc (ff) | spur |
| Quadrature under mismatch, high | ≤ 4°, 3σ of 10 | **20.2° over 9 samples (missed)** | quad mismatch |
| Quadrature at the corners, high | ≤ 4° | 0.33° (tt), **no clock at ss (missed)**, 0.17° (ff) | quad |
| Injection bandwidth | 10 to 25 MHz | **8.7 (tt, low mode, missed)**, **4.5 (ss, missed)**, 13.8 MHz (ff) | blocks |
| Drift filter bandwidth | ≤ 200 kHz | 174.7 (tt), **202.6 (ss, missed)**, 120.6 kHz (ff) | blocks |
| Lock time, high mode | ≤ 20 µs | 11.3 µs (tt) | blocks tt with replica |
| Lock time, low mode | ≤ 20 µs | 11.6 µs (tt) | blocks tt with replica |
| Lock on transistors, tt | locked | **not locked** in the two-run form: the check run lost one clk_i edge after the +20 ps step; the settling run locked in 46 ns from 25.6 ps. The whole transistor run locked (below) | loop, whole tt |
| Lock on transistors, every corner | locked | **tt and ss not locked**, ff locked | loop |
| Power, tt, high mode | ≤ 32 mW | 29.64 mW | loop |
| Model against transistors | ≤ 20 % | **22.5 (tt), 30.7 (ss), 28.7 % (ff), missed** | loop |
| Logic bench, lock high and low | locked | locked in both modes, one listed miss of 41 cases | logic |
| Logic bench, no band | err = 1 | err = 1 for targets 1 to 3 % beyond either end | logic |
| Logic reset | 0 unknown outputs | 0 | logic |
| Flow slack and routing | no negative slack, no violation | not built yet | none |

The runs are these, all on 2026-12-21 with `set num_threads=1`, on the
schematic, at the corners of `signoff/qclk.limits.toml`. "qvco" is
`signoff sim signoff/qclk.toml qvco --corner C` (04:14 to 04:48 UTC). "spur"
is `benches/spur.py` at tt and ss and the spur bench under `signoff sim` at
ff (03:25 to 04:18, circuits of that time, width code 1). "quad" and "quad
mismatch" are `signoff sim ... quad` at the corners and with 10 samples at
tt, of which 9 ran (04:00 to 04:50). "blocks" is `signoff sim ... blocks`
(04:07 to 04:51), and "blocks tt with replica" the same at tt at 05:11 with
ref_delay's divider replica. "loop" is `benches/loop.py --corner C` in its
two-run form (03:21 to 03:46, circuits of that time). "logic" is
`benches/logic.py`, the command of bench logic, at 05:22 with the model's
defaults from the blocks run with the replica. The circuits changed between these runs, so the figures are not
one set.

The sign-off of a clean-clone `.ci/run` on commit 008e2d2 (2026-12-21, started
05:24 UTC, 67 minutes in all on 8 cores, over the aim of 60, and SIGNOFF
OPEN) gave the same verdict on every
row, with these worst figures: unwanted mode −31.97 dB (ss), reference spur
−37.43 dBc (ss), quadrature under mismatch 15.8° (high) and 10.2° (low) at
3σ of 10 samples, in-lock quadrature 18.3° (high) and 12.5° (low) at ss,
power 27.62 mW (tt), and the band rows 5.592, 6.707, 4.347 and 4.670 GHz with
18.05 % of overlap. At ss the blocks and loop benches stopped with an error
(no figure), which is a failure of those rows.

The project's own rows (device stress, pulse width and skew, dividers,
converters, detector, ref_delay, the low-mode and in-lock quadrature) are in
`signoff/qclk.toml`, and those not met are in `signoff/pending`.

The lock transient below comes from run "whole tt": `make loop` on a fresh
clone of commit 74eb915 (the circuits of this version) with an empty HOME, on
2026-12-21, 54 minutes with the sign-off running beside it. The whole
transistor loop with the logic in d_cosim locked from a start error of
+36.0 ps, settled in 41.7 ns at fine code 30 and coarse code 31, and drew
29.13 mW.

![Lock transient at tt](doc/plots/lock_transient.png)

## 3 Running

The whole closed loop on transistors at one corner (tt unless CORNER is
given), about 40 CPU minutes, which writes doc/plots/lock_transient.png at tt:

    make loop

The tests, which CI runs:

    make test

Both make the Python environment in `.venv` from `requirements.txt` on first
use. `make test` builds the logic and runs the pytest suite. `make signoff`
runs `signoff run` on every configuration in `signoff/` and prints
`signoff/pending`. `make crossings` runs the shortest benches at the corner
crossings (slow and cold, fast and hot at low supply, passives against
transistors), outside CI. `.ci/run` runs the environment, the tests and the
sign-off.

The project needs these tools: ngspice 45 with the KLU solver and d_cosim,
Icarus Verilog 13, Yosys with read_slang, GNU make, Python 3.11 with the
packages of `requirements.txt` (cocotb among them), the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command. Only its last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

## 4 Status and deviations

The specification describes transformers with a coupling of about 0.28. The
ring uses k = 0.135 with ring capacitors of 0.33 of the port capacitance,
which keeps the two modes 4:3 apart at one bank setting and brings the low
mode's sensitivity to T1/T2 mismatch from 26.7° to 4.0° per 1 % (ports, tt).
The candidates and their figures are in doc/failures.rst, section 1.

The main open faults are these.

- The converters (cml2cmos) give no CMOS clock at ss, spread 6.3° σ between
  the two of a port, and turn the port's amplitude dip after each injection
  pulse into phase. They set the quadrature rows, most of the in-lock error
  and the lost edge of the loop's check run at tt.
- ref_delay's replica of the divider path holds ref_late to 0.96 ps of the
  divided edge after trim at tt, but 17.2 ps (ss) and 13.5 ps (ff) remain,
  which the loop holds as a frequency error.
- Each injection pulse takes too much energy out of the tank, which sets the
  reference spur and the ports' in-lock error, while the low mode needs a
  wider pulse to reach 10 MHz of injection bandwidth.
- At ss the low mode takes over from the high mode too slowly after a mode
  switch at coarse 0.

The design review of the plan and of the first loop, with the cover of each
finding, is in doc/design_review.rst, the design failures met so far in
doc/failures.rst, and the register map in doc/registers.rst.

| Directory | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a leaf cell, and the parents qvco and qclk |
| rtl/ | control logic and its co-simulation wrapper |
| benches/ | deck benches with their post scripts, and the blocks, loop, spur and logic benches |
| qclk/ | model, measurements, deck builders and netlist checks |
| signoff/ | sign-off configuration, locked limits and pending list |
| tests/ | pytest suite, own cases in tests/cases, faults in tests/faults |
| doc/ | register map, design review, failures and plots |
