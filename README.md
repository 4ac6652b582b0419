<!--
  ----------------------------------------------------------------------
  README.md  hoaquad quadrature bandpass modulator
  ----------------------------------------------------------------------
-->

# hoaquad

hoaquad is a hard macro for a low-IF receiver in SKY130 at 1.8 V. It is a
second-order quadrature bandpass delta-sigma modulator that digitizes the I
and Q outputs of an image-reject mixer. It is clocked at 13 MHz and converts
a 200 kHz band centred at 4.875 MHz (3 pi / 4). Each complex pole is made of
two fully differential switched-capacitor integrators cross-coupled through
capacitors, so the noise-transfer zeros sit only in the positive band. Two
such complex stages, two StrongARM quantizers and 1-bit capacitor DACs close
the loop. The Q input and cross-coupling capacitors of the first stage carry
5-bit trim arrays set from pins.

## 1. Block diagram

The core is assembled from the leaf cells below.

```
 INIP/ININ ──►┌────────────┐ I1,Q1 ┌────────────┐ I2,Q2 ┌──────────┐ DOUTI
 INQP/INQN ──►│  stage1     ├──────►│  stage2     ├──────►│ cmp x2   ├──────►
              │ sc1 + 2 ota1│       │ sc2 + 2 ota2│       │ StrongARM│ DOUTQ
 TRIMA/TRIMC─►│ trim arrays │       │             │       └────┬─────┘──────►
              └─────▲──────┘       └─────▲──────┘            │ di, dq
                    │ DAC gates           │ DAC gates    ┌─────▼─────┐
                    └─────────────────────┴──────────────┤  dacdrv    │
 CLK ─► clkgen (ph1, ph1e, ph2, ph2e, cmpclk)            └───────────┘
        bias (constant-gm, 4 x 10 uA) ─► ota1, ota2
```

## 2. Results

Each figure below states the row of the specification's limits that it is
held to, the corner, whether it comes from the schematic, the model or an
extracted layout, and the run that made it. Figures not met stay in
signoff/pending.

The figures come from sign-off run 1 of 2026-12-19 (`signoff run
signoff/hoaquad.toml`, signoff 1.6c), made on the circuits of commit 62faff6,
which later commits leave unchanged. Every figure is from the schematic
(leaf netlists from xschem, junction areas on every transistor, estimated
wire loads on the long nets of the upper levels). No figure comes from the
model or from an extracted layout yet, because neither exists. Rows marked
open are listed in signoff/pending with their reasons.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| mod_tone_tt | signal bin, -6 dBFS tone at 4.9258 MHz | -7.5 to -4.5 dBFS | -6.05 | | | met |
| mod_tone | the same at every corner | -7.5 to -4.5 dBFS | -6.05 | -6.03 | -6.21 | met |
| mod_swing | largest integrator output, differential | at most 0.6 V | 0.519 | 0.460 | 0.517 | met |
| power_tt | power from every supply and reference | at most 12 mW | 6.95 | (3.92) | (12.04) | met |
| ota_pm | ota1 phase margin, lower phase | at least 60 deg | 88.2 | 104.6 | 80.9 | met |
| ota2_pm | ota2 phase margin, lower phase | at least 60 deg | 96.2 | 105.1 | 88.5 | met |
| cmfb_pm | common-mode loops, lowest | at least 45 deg | 63.8 | 68.7 | 57.7 | met |
| ota_settle | full DAC step to 0.1 % | at most 30 ns | 18.2 | 37.7 | 18.4 | open |
| bias_start | bias current after a slow ramp, over on state | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | met |
| fs_image | first stage, image at mid-code, 5 samples | at least 40 dB | 50.5 to 53.5 | 31.0 to 40.4 | 37.8 to 45.6 | open |
| fs_psrr | first stage, 4.55 MHz input over VDDA, 5 samples | at least 34 dB | 37.0 to 48.3 | 8.4 to 57.2 | 45.6 to 53.0 | open |
| model_irr, model_sndr, model_agree | model rows | see limits | | | | open, not built |
| logic_bench, logic_reset, flow_* | control logic rows | see limits | | | | open, not built |

Power is held at tt only, and the figures in parentheses are printed by the
same bench at the other corners. In the same run, bench ota_loop printed for
ota1 the output-stage quiescent current (430, 238 and 754 uA per side at tt,
ss_cold and ff_hot), the phase-2 crossover (64.4, 63.6 and 81.7 MHz) and the
DC gain (79.7, 79.9 and 71.2 dB).

The CPU time of run 1 was about 310 CPU-minutes, 57 minutes of wall time on
8 cores. The whole-modulator bench took 47.7, 51.7 and 46.2 CPU-minutes at
tt, ss_cold and ff_hot, the first-stage bench 8.3 to 11.5 CPU-minutes for
each of its 15 samples, and the DAC-step bench about 3 CPU-minutes a corner.
This is twice the 150 CPU-minute budget of the plan, so a 2-core machine
would need about 2.6 hours.

The planted fault startup_kick_gate (the start-up transistor of the bias
cell wired to the wrong gate node) is caught by row bias_start in run 1.

The spectrum below is that of the 512-point record of run 1 at tt, with a
Blackman-Harris window. The notch of the noise transfer function sits at
4.875 MHz and the tone at 4.9258 MHz. The picture doc/mod_spectrum_tt.png is
written from the run's folder by `python3 -m hoaquad.benches.mod --plot
build/signoff/hoaquad/spec/mod/tt doc/mod_spectrum_tt.png`, and `make mod`
writes the same plot of a fresh run to build/mod_spectrum.png.

![Spectrum at tt](doc/mod_spectrum_tt.png)

## 3. Use

Two commands cover normal work. The first runs the main job, the whole
modulator on transistors at the typical corner, and leaves the spectrum plot
in build/mod_spectrum.png. The second builds every netlist, runs the tests and
the whole sign-off, and prints the open rows.

| Job | Command |
|---|---|
| Modulator at tt, with its spectrum | `make mod` |
| Tests and sign-off (the CI job) | `make check` |

## 4. Required tools

The flow needs xschem, ngspice, Python 3.11 with numpy and scipy (matplotlib
for the plot, pytest for the tests) and the SKY130 PDK under `$PDK_ROOT`. The
sign-off is the machine's `signoff` command, which judges the project's
benches against the limits in signoff/hoaquad.limits.toml. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

## 5. Layout of the project

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | hand-written upper levels (stage1, stage2, hoaquad_core) |
| benches/ | ngspice decks |
| hoaquad/ | Python package: spectrum and data reading, command benches |
| signoff/ | sign-off configuration, the copied limits, open rows |
| doc/ | design review, design notes |
| tests/ | pytest, cases/, fixtures/, faults/ |
