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

The figures come from sign-off run 2 of 2026-12-20 (`bash .ci/run` on a
fresh clone of commit 285d5d0, signoff 1.6c, verdict SIGNOFF FAIL because
of the modulator bench below). Later commits leave every circuit and every
other bench unchanged. Every figure is from the schematic
(leaf netlists from xschem, junction areas on every transistor, estimated
wire loads on the long nets of the upper levels). No figure comes from the
model or from an extracted layout yet. Rows marked open are listed in
signoff/pending with their reasons.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| mod_tone_tt, mod_tone | signal bin, -6 dBFS tone at 4.9258 MHz | -7.5 to -4.5 dBFS | | (-6.08) | | not measured at the default time steps |
| mod_swing | largest integrator output, differential | at most 0.6 V | | (0.949) | | open, see below |
| power_tt | power from every supply and reference | at most 12 mW | | | | not measured in run 2 |
| ota_pm | ota1 phase margin, lower phase | at least 60 deg | 80.1 | 86.4 | 69.6 | met |
| ota2_pm | ota2 phase margin, lower phase | at least 60 deg | 95.1 | 103.8 | 87.6 | met |
| cmfb_pm | common-mode loops, lowest | at least 45 deg | 53.2 | 60.7 | 46.7 | met |
| ota_settle | full DAC step to 0.1 % | at most 30 ns | 17.4 | 27.1 | 13.4 | met |
| bias_start | bias current after a slow ramp, over on state | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | met |
| fs_image | first stage, image at mid-code, 5 samples | at least 40 dB | 67.3 to 73.6 (4 of 5) | 44.1, 47.7 (2 of 5) | 45.7 to 46.0 (3 of 5) | open |
| fs_psrr | first stage, 4.55 MHz input over VDDA, 5 samples | at least 34 dB | 54.3 to 62.4 (4 of 5) | 47.7, 50.3 (2 of 5) | 53.3 to 59.7 (3 of 5) | open |
| model_irr, model_sndr, model_agree | model rows | see limits | | | | open, not built |
| logic_bench, logic_reset, flow_* | control logic rows | see limits | | | | open, not built |

The mod bench of run 2 ran with looser time-step settings (reltol 3e-3,
trtol 20, no maximum step), which broke its decision readout at tt and
ff_hot, so run 2 gives no modulator figure there. The bench is back at the
defaults in the present commit (design note 7.1), and no complete
modulator run of the present circuits had finished when this was written.
At ss_cold, where the looser run did complete, it read -6.08 dBFS and a
largest integrator output of 0.949 V, against 0.6 V, so mod_swing is held
open in signoff/pending. Sign-off run 1 (commit 62faff6, earlier amplifiers and capacitor
ratios) met every modulator row with -6.05, -6.03 and -6.21 dBFS, a largest
swing of 0.519 V and 6.95 mW at tt. A first-stage sample that the bench's
premise check refuses (its supply or input run rings at 4.875 MHz more than
the stimulus explains) gives no figure, and the row stays open.

Power is held at tt only, and the figures in parentheses are printed by the
same bench at the other corners. In the same run, bench ota_loop printed for
ota1 the output-stage quiescent current (431, 227 and 776 uA per side at tt,
ss_cold and ff_hot), the phase-2 crossover (106, 194 and 133 MHz), the DC gain (79.7, 79.8 and
71.3 dB)
and the settling of its phase-2 fixture after a DAC-like step
(12.2, 22.6 and 9.3 ns). Bench ota_step printed the level-shift error
(0.5, 1.5 and -1.2 mV) and the output nfet current (454, 231 and 809 uA)
at the measured cycle.

The sign-off does not meet its CPU budget. In run 2, on 8 cores with every
bench in parallel, the first-stage bench took 16.0 to 17.8 CPU-minutes for
each sample it finished (15 samples), the DAC-step bench 8.2 to 8.5
CPU-minutes a corner and the loop bench about 7, while the modulator bench,
with the looser settings, had used about 32 CPU-minutes a corner after 45
minutes of wall time. With the defaults the modulator bench took 46 to 52
CPU-minutes a corner in run 1. The whole sign-off therefore needs about 450
CPU-minutes, against the budget of 200 and the limit of 30 for one
simulation, and a 2-core machine could not finish it within the 120
minutes of CI. Run 2 took 85 minutes of wall time.

The planted fault startup_kick_gate (the start-up transistor of the bias
cell wired to the wrong gate node) is caught by row bias_start in run 2.

The spectrum below is that of the 512-point record of run 1 at tt, on the
circuits of commit 62faff6, with a Blackman-Harris window. The notch of the
noise transfer function sits at 4.875 MHz and the tone at 4.9258 MHz. The
picture doc/mod_spectrum_tt.png is written from a run's folder by `python3
-m hoaquad.benches.mod --plot build/signoff/hoaquad/spec/mod/tt
doc/mod_spectrum_tt.png`, and `make mod` writes the same plot of a fresh
run to build/mod_spectrum.png.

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

Both commands install the Python packages they need first (`make setup`).
The block benches at the crossed corners of supply, temperature, process and
passives run outside CI with `make crossed`, and their results are kept in
the design notes. `make layout` draws the first complex stage in Magic
(swtg, trims, rail1, sc1, ota1 and stage1, each from its own script in
layout/) into build/layout. The stage has no sign-off configuration yet, so
no DRC, LVS or extraction of it is part of the sign-off. During design the
cells were run through Magic's full rules, the kit's KLayout deck and
netgen outside any project command, and came out clean (0 errors,
0 markers, unique matches for ota1, sc1 and stage1).

The drawn stage is 673.95 um by 275.99 um (0.186 mm^2) with 308 MIM
instances. sc1 sits in the middle, 380.68 um by 272.59 um with 288 of them,
and the two ota1 cells, 135.42 um by 90.41 um each, are mirrored about its
axis. Each rail's capacitor types share one centroid and the Q rail is the
mirror of the I rail, but the I and Q plates are not interleaved and there
is no ring of dummy plates yet.

## 4. Required tools

The flow needs xschem, ngspice, Python 3.11 with numpy and scipy (matplotlib
for the plot, pytest for the tests) and the SKY130 PDK under `$PDK_ROOT`. The
sign-off is the machine's `signoff` command, which judges the project's
benches against the limits in signoff/hoaquad.limits.toml. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending. `make layout` also
needs Magic.

## 5. Layout of the project

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | hand-written upper levels (stage1, stage2, hoaquad_core) |
| benches/ | ngspice decks |
| hoaquad/ | Python package: spectrum and data reading, command benches |
| signoff/ | sign-off configuration, the copied limits, open rows |
| signoff/crossed/ | configuration of the crossed corners, outside CI |
| layout/ | Magic Tcl of the drawn cells |
| doc/ | design review, design notes |
| tests/ | pytest, cases/, fixtures/, faults/ |
