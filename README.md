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

The figures come from the runs named in the table. Run 2 is sign-off run
2 of 2026-12-20 (`bash .ci/run` on a fresh clone of commit 285d5d0,
signoff 1.6c), and run C is `bash .ci/run` on a fresh clone of commit
4bdd82c of 2026-12-20, the first whose sign-off simulates the drawn stage
and ota1 from their merged extraction. Runs M, F, E and X are `signoff sim` runs of 2026-12-20 on
this project's host with every corner in one call: M is bench mod on
commit 1b22f35 at the default time steps, F is bench fs with its five
samples a corner on commit 4512812 (reltol 3e-4, design note 5.15), E is
bench ota_step of signoff/stage1.toml on the extraction of commit 4512812
(tt in a call of its own), and X holds the trial runs of benches ota_loop,
ota_step and mod of signoff/hoaquad.toml on commit 4155705 (design note
9.5). Runs M, F and 2 are on the schematic (leaf netlists from
xschem, junction areas on every transistor, estimated wire loads on the
long nets of the upper levels), and runs E, X and C on the extracted layout
(C-only). Commit 4512812 differs from 1b22f35 in its circuits only by the
split of the first stage's fixed capacitors into plates and the dummy
plates (the same capacitance on every net within 0.03 %). Since commit 4155705 the benches ota_loop, ota_step, fs and mod of the
sign-off simulate the extraction, so the schematic figures of the table
are the last ones of their kind. No figure
comes from the model yet. Rows marked open are listed in signoff/pending
with their reasons.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|---|
| mod_tone_tt, mod_tone | signal bin, -6 dBFS tone at 4.9258 MHz | -7.5 to -4.5 dBFS | -6.03 | -5.94 | -6.17 | M | met |
| mod_tone_tt, mod_tone | the same, first stage extracted | -7.5 to -4.5 dBFS | -5.85 | -5.66 | -6.03 | C | met |
| mod_swing | largest integrator output, differential | at most 0.6 V | 0.506 | 0.459 | 0.474 | M | met |
| mod_swing | the same, first stage extracted | at most 0.6 V | 0.555 | 0.457 | 0.457 | C | met |
| power_tt | power from every supply and reference | at most 12 mW | 7.45 | (4.12) | (13.10) | M | met |
| power_tt | the same, first stage extracted | at most 12 mW | 7.36 | (4.23) | (12.81) | C | met |
| ota_pm | ota1 phase margin, lower phase, ota1 extracted | at least 60 deg | 91.4 | 59.9 | 81.2 | C | open |
| ota2_pm | ota2 phase margin, lower phase | at least 60 deg | 95.1 | 103.8 | 87.6 | 2 | met |
| cmfb_pm | common-mode loops, lowest, ota1 extracted | at least 45 deg | 48.8 | 56.0 | 43.0 | C | open |
| ota_settle | full DAC step to 0.1 %, stage extracted, fingers merged | at most 30 ns | 18.12 | 30.70 | 13.86 | C | open |
| stage1_settle | the same on the drawn stage's own extraction | at most 30 ns | 18.16 | 30.40 | 13.94 | C | open |
| bias_start | bias current after a slow ramp, over on state | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 2 | met |
| fs_image | first stage, image at mid-code, 5 samples | at least 40 dB | 63.1 to 65.5 (4 of 5) | 56.5, 60.9 (2 of 5) | 63.0 to 64.3 (5 of 5) | F, Hann | open |
| fs_psrr | first stage, 4.55 MHz input over VDDA, 5 samples | at least 34 dB | 54.7 to 64.3 (4 of 5) | 53.5, 55.7 (2 of 5) | 51.2 to 64.2 (5 of 5) | F | open |
| fs_image | the same, stage extracted | at least 40 dB | 42.4 to 42.6 (5 of 5) | 43.0 to 43.6 (4 of 5) | 41.4 to 41.5 (5 of 5) | C, Hann | open |
| fs_psrr | the same, stage extracted | at least 34 dB | 54.5 to 68.2 (5 of 5) | 42.5 to 53.4 (4 of 5) | 52.0 to 58.3 (5 of 5) | C | open |
| model_irr, model_sndr, model_agree | model rows | see limits | | | | | open, not built |
| logic_bench, logic_reset, flow_* | control logic rows | see limits | | | | | open, not built |

Power is held at tt only, and the figures in parentheses are printed by the
same bench at the other corners. A first-stage sample that the bench's
premise check refuses (its supply or input run rings at 4.875 MHz more
than the stimulus explains) gives no figure, and the row stays open. The
fs_image figures were read again from the stored records of run F through
the Hann window of the present bench (design note 5.16). Through the
rectangular window of run F they read 68.2 to 75.8, 37.2 and 37.3, and
40.5 to 40.7 dB, because the ring of the stage's own pole, which the cap
corners move off its bin, leaked into the image bin. The
sign-off also holds stage1_settle open because its bench needs bias,
clkgen and dacdrv, which are not drawn. The drawn stage misses it at
ss_cold by 0.40 ns since the trim units moved beside their plates, and
read 29.94 ns before (design note 9.2). On the extraction with merged
fingers ota_settle reads 1 ns more at ss_cold than on Magic's separate
fingers, because the kit's ss and ff corners shift a transistor by its
instance width (design note 9.5). The margins of ota_pm and cmfb_pm are
lost in the wiring of the drawn ota1 (design note 9.6).

In run 2, on the schematic, bench ota_loop printed for ota1 the output-stage
quiescent current (431, 227 and 776 uA per side at tt, ss_cold and
ff_hot), the phase-2 crossover (106, 194 and 133 MHz), the DC gain (79.7,
79.8 and 71.3 dB) and the settling of its phase-2 fixture after a
DAC-like step (12.2, 22.6 and 9.3 ns). Bench ota_step printed the
level-shift error (0.5, 1.5 and -1.2 mV) and the output nfet current
(454, 231 and 809 uA) at the measured cycle.

The sign-off does not meet its CPU budget. On this project's host, with
other runs beside them, the modulator bench took 73.4, 85.6 and 77.3 CPU
minutes at tt, ss_cold and ff_hot (run M), a first-stage sample 17.7 to
22.7 CPU minutes (run F), and ota_step on the extraction 16.3, 14.5
and 13.7 (run E). In run 2 ota_step on the schematic took 8.2 to 8.5
and the loop bench about 7. In run C on the extraction, ota_step took 7.6 to 9.1
CPU minutes a corner with the fingers merged and 16.6 to 17.3 on the drawn
stage's own extraction, a first-stage sample 25.6 to 32.5, and the
modulator bench 110.8, 123.9 and 107.9 at tt, ss_cold and ff_hot. Run C
took 915 CPU minutes of user time and 143 minutes of wall time on 8 cores. The whole sign-off therefore needs
about 900 CPU minutes against the budget of 200, and the modulator bench
breaks the limit of 30 for one simulation (design notes 7.4 and 7.5).

The planted fault startup_kick_gate (the start-up transistor of the bias
cell wired to the wrong gate node) is caught by row bias_start in run 2.
The layout fault trim_unit_bit_line (the via of one bit-3 unit of the Q
rail's Cs trim on the bit-2 lane, a slip that reaches both sides of the Q
rail because cap1 is placed twice) made LVS of the drawn stage fail in a
trial run with `--only lvs` on commit db25808.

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
