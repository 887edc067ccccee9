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

This is the first cut. Every analog block is hand-written SPICE on
transistors and locks in the closed loop at the typical corner. The band
search, PLL step, lock detection, watchdog, z-domain model, layout, C bring-up
and datasheet are not built yet (see section 4).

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
named beside it. A row without a figure has no bench yet and stands in
`signoff/pending`. Run "loop tt" is one run of `benches/loop.py --corner tt`
(the command of `make loop`) on 2026-12-20 with the circuits and logic of this
version. Its preset codes were coarse 29 and fine 29, and it took 31 minutes
while a second loop run shared the machine. "signoff loop ss" and "signoff
loop ff" are the loop bench of `signoff run` at those corners on a clean clone
with these circuits. The ff figures come from the run made before the bench
began to fail a run whose start error is under 20 ps. All figures come from
the schematic.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Lock on transistors, tt | locked | locked (24 edges a period, edge within 2.1 ps of its mean, I leads Q by 84.1°, fine code held) | loop tt |
| Power, tt, high mode | ≤ 32 mW | 25.75 mW | loop tt |
| Start error, settling | ≥ 20 ps, information | 22.5 ps, settled in 25.7 ns | loop tt |
| Lock on transistors, ss | locked | not locked (23 or 24 edges a period, edge wander 14.9 ps) | signoff loop ss |
| Lock on transistors, ff | locked, start error ≥ 20 ps | locked, but from a start error of only 6.1 ps | signoff loop ff |
| High band, every corner | ≤ 5.85 and ≥ 6.15 GHz | not measured yet | no QVCO bench yet |
| Low band, every corner | ≤ 4.3875 and ≥ 4.6125 GHz | not measured yet | no QVCO bench yet |
| Band overlap | ≥ 10 % | not measured yet | no QVCO bench yet |
| Unwanted mode | ≤ −40 dB | not measured yet | no QVCO bench yet |
| Random jitter, ss | ≤ 1.5 ps rms | not measured yet | no noise bench yet |
| Reference spur | ≤ −40 dBc | not measured yet | no spur bench yet |
| Quadrature error | ≤ 4° | not measured yet | no quad bench yet |
| Injection bandwidth | 10 to 25 MHz | not measured yet | no blocks bench yet |
| Drift filter bandwidth | ≤ 200 kHz | not measured yet | no blocks bench yet |
| Lock time, both modes | ≤ 20 µs | not measured yet | no model yet |
| Model against transistors | ≤ 20 % | not measured yet | no model yet |
| Logic bench, reset, flow | pass, no negative slack | not measured yet | not built yet |

The lock transient below comes from the same run as the tt figures above.

![Lock transient at tt](doc/plots/lock_transient.png)

## 3 Running

The closed loop at tt, which writes doc/plots/lock_transient.png:

    make loop

The tests, which CI runs:

    make test

`make test` builds the logic and runs the pytest suite. `make signoff` runs
`signoff run` on every configuration in `signoff/` and prints
`signoff/pending`. `.ci/run` installs the Python packages into `.venv` and runs
all three.

The project needs these tools: ngspice 45 with the KLU solver and d_cosim,
Icarus Verilog 13, GNU make, Python 3.11 with the packages of
`requirements.txt`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

## 4 Status and deviations

The specification asks for transformers with a coupling of about 0.28. The
ring uses k = 0.20 with Cc/C = 0.25, because at k = 0.27 and Cc/C = 0.1 a
model of the ring lost quadrature lock at a 1 % mismatch between the two
transformers (doc/failures.rst, section 1).

`signoff/pending` lists every row not met yet and every bench, cell and fault
of the specification not built yet, each with its reason. The design review
of the plan and the cover of each finding are in doc/design_review.rst, and
the design failures met so far in doc/failures.rst.

| Directory | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a leaf cell, and the parents qvco and qclk |
| rtl/ | control logic and its co-simulation wrapper |
| benches/ | loop bench, behavioural loop and block benches |
| qclk/ | measurements, deck builders and netlist checks |
| signoff/ | sign-off configuration, locked limits and pending list |
| tests/ | pytest suite, own cases in tests/cases |
