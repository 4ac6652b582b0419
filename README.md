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

The figures come from the runs named in the table. Run G is `bash
.ci/run` on a fresh clone of commit c438e0a of 2026-12-21, with an empty
HOME and a read-only copy of the shared documents beside it, on this
project's host (8 cores); it holds the present circuits and benches. Run D
is the same on commit 381366e, stopped after 41 minutes when it was on
course to overrun the 120 minutes of CI (design note 7.6); its stage1
configuration had finished. Runs V and L2 are `signoff sim` runs of
2026-12-21 with every corner in one call: V is bench mod at reltol 2e-3
and trtol 14 on commit 793c7a8 (the stage and ota1 of run C), and L2 is
bench ota_loop on commit 957ec22. Of the runs of 2026-12-20, run C is
`bash .ci/run` on commit 4bdd82c, run 2 is sign-off run 2 (commit
285d5d0), M is bench mod on commit 1b22f35 and F is bench fs on commit
4512812. Runs M, F and 2 are on the schematic (leaf netlists from xschem,
junction areas on every transistor, estimated wire loads on the long nets
of the upper levels). Runs C, D, G, V and L2 are on the extracted layout
(C-only) of the drawn stage and ota1 with their fingers merged, and
stage1_settle on the drawn stage's own extraction with Magic's separate
fingers. Between runs C and G the CMFB transconductor of ota1 changed
(design note 9.9), bench ota_loop gained fixtures of its own for the
common-mode loops (9.8), and benches mod and fs changed their time steps
(7.6). No figure comes from the model yet. Rows marked open are listed in
signoff/pending with their reasons.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|---|
| mod_tone_tt, mod_tone | signal bin, -6 dBFS tone at 4.9258 MHz, extracted | -7.5 to -4.5 dBFS | -5.81 | -5.62 | -5.99 | G | met |
| mod_tone_tt, mod_tone | the same, schematic | -7.5 to -4.5 dBFS | -6.03 | -5.94 | -6.17 | M | met |
| mod_swing | largest integrator output, differential, extracted | at most 0.6 V | 0.497 | 0.609 | 0.516 | G | open |
| mod_swing | the same, schematic | at most 0.6 V | 0.506 | 0.459 | 0.474 | M | met |
| power_tt | power from every supply and reference, extracted | at most 12 mW | 7.40 | (4.26) | (12.98) | G | met |
| ota_pm | ota1 phase margin, lower phase, ota1 extracted | at least 60 deg | 73.6 | 82.5 | 63.4 | L2, G | met |
| ota2_pm | ota2 phase margin, lower phase | at least 60 deg | 95.1 | 103.8 | 87.6 | L2, G | met |
| cmfb_pm | common-mode loops, lowest, ota1 extracted | at least 45 deg | 50.1 | 60.2 | 46.3 | L2, G | met |
| ota_settle | full DAC step to 0.1 %, stage extracted, fingers merged | at most 30 ns | 18.16 | 30.26 | 13.88 | G | open |
| stage1_settle | the same on the drawn stage's own extraction | at most 30 ns | 18.16 | 30.52 | 13.80 | G | open |
| bias_start | bias current after a slow ramp, over on state | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | G | met |
| fs_image | first stage, image at mid-code, 5 samples, extracted | at least 40 dB | 42.41 to 42.94 (4 of 5) | 43.17 to 44.47 (5 of 5) | 40.92 to 41.57 (4 of 5) | G, Hann | open |
| fs_psrr | first stage, 4.55 MHz input over VDDA, 5 samples, extracted | at least 34 dB | 52.3 to 54.1 (4 of 5) | 41.7 to 50.3 (5 of 5) | 50.3 to 59.5 (4 of 5) | G | open |
| fs_image | the same, schematic, reltol 3e-4 and trtol 7 | at least 40 dB | 63.1 to 65.5 (4 of 5) | 56.5, 60.9 (2 of 5) | 63.0 to 64.3 (5 of 5) | F, Hann | |
| fs_psrr | the same, schematic, reltol 3e-4 and trtol 7 | at least 34 dB | 54.7 to 64.3 (4 of 5) | 53.5, 55.7 (2 of 5) | 51.2 to 64.2 (5 of 5) | F | |
| model_irr, model_sndr, model_agree | model rows | see limits | | | | | open, not built |
| logic_bench, logic_reset, flow_* | control logic rows | see limits | | | | | open, not built |

Power is held at tt only, and the figures in parentheses are printed by the
same bench at the other corners. A first-stage sample that the bench's
premise check refuses (its supply or input run rings at 4.875 MHz more
than the stimulus explains) gives no figure, and the row stays open; the
count of measured samples is given beside each range. Since commit 13c133c
bench fs runs at trtol 14, which moved the supply rejection of the tt
samples by up to 8.3 dB in a trial and so breaks the 0.5 dB rule for a
tolerance change (listed in signoff/pending as fs_time_steps, design note
7.6). The modulator at its present time steps read the tone within 0.05 dB
of the defaults, but its largest integrator output moved by up to 0.12 V
(run V against run C, design note 7.6). In run G it reads 0.609 V at
ss_cold, over the limit (mod_swing in signoff/pending), and the plan's
15 % margin on it is not shown (swing_margin). The sign-off also holds
stage1_settle open because its bench needs bias, clkgen and dacdrv, which
are not drawn. The drawn stage misses it at ss_cold, as the merged
extraction misses ota_settle (design notes 9.2, 9.5 and 9.9).

Bench ota_loop on the extracted ota1 printed, in run G, the output-stage
quiescent current (389, 212 and 723 uA per side at tt, ss_cold and
ff_hot), the phase-2 crossover (100, 169 and 125 MHz), the DC gain
(79.7, 79.1 and 71.2 dB) and the settling of its phase-2 fixture after
a DAC-like step (11.8, 22.4 and 9.4 ns). Bench ota_step printed the
level-shift error (0.35, -0.26 and -0.24 mV) and the output nfet current
(411, 213 and 758 uA) at the measured cycle.

The sign-off does not meet its CPU budget. In run G each command bench
printed its CPU minutes: the modulator 65.2, 70.3 and 63.5 at tt, ss_cold and
ff_hot, a first-stage sample 19.3 to 24.6, ota_step 9.3 to 9.5 a corner with the
fingers merged and 17.7 to 18.4 on the drawn stage's own extraction, and
ota_loop 2.2 to 3.5. Run G took 616 CPU minutes of user time and
84.7 minutes of wall time on 8 cores, against the budget of 200 CPU
minutes, and the modulator and first-stage benches break the limit of 30
for one simulation (design notes 7.4 to 7.6).

The planted fault startup_kick_gate (the start-up transistor of the bias
cell wired to the wrong gate node) is caught by row bias_start in runs 2
and G. The layout fault trim_unit_bit_line (the via of one bit-3 unit of
the Q rail's Cs trim on the bit-2 lane, a slip that reaches both sides of
the Q rail because cap1 is placed twice) makes LVS of the drawn stage
fail, and the faults check of signoff/stage1.toml passed on it in runs C,
D and G.

The spectrum below is that of the 512-point record of run M at tt (commit
1b22f35, schematic), with a Blackman-Harris window. The notch of the
noise transfer function sits at 4.875 MHz and the tone at 4.9258 MHz. The
picture doc/mod_spectrum_tt.png was written from the run's folder by `python3
-m hoaquad.benches.mod --plot build/runs/mod_def/spec/mod/tt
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
(swtg, trims, rail1, cap1, sc1, ota1 and stage1, each from its own script
in layout/, with the shared painting procedures of layout/paint.tcl) into
build/layout, and `make layout_png` redraws the picture below from it.
`make pex`, which `make check` runs, writes the netlists of stage1 and ota1
that the modulator's benches simulate: the sign-off's flat extraction
(`signoff extract`) with the fingers of each transistor merged into one
device by hoaquad/pex.py (design note 9.5).

The drawn stage is checked by its own configuration, signoff/stage1.toml:
Magic and KLayout DRC, LVS against layout/stage1.spice (the stage without
the estimated wire loads of spice/stage1.spice) and C-only extraction,
with row stage1_settle simulated on the extraction. It is 673.95 um by
380.30 um (0.256 mm^2) with 420 MIM instances, 400 of them in sc1. The
fixed plates of both rails (Ci, Cs, Cdac, Cd and Cc) sit in two arrays,
one above the rails for the n sides and its point mirror below them for
the p sides. In each array the plates of a capacitor's I and Q copies sit
on opposite rows and opposite halves, so all of them share the array's
centroid. A ring of 40 dummy plates on VSS
surrounds each array. The two ota1 cells are mirrored about the capacitor
block. Each trim array of Cs1 and Cc1 is split into four quarters of
unit plates, one 1.6 um above each fixed Cs or Cc plate of its own rail,
so bits 1 to 4 of I and Q share the array's centroid too (design note
9.4). The trim switches stay in the switch rows.

![Drawn first stage](doc/stage1_layout.png)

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
