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

Run N is `bash .ci/run` on a fresh clone of commit 6843c6b of 2026-12-23,
with an empty HOME and nothing beside it, on this project's host (8
cores). It holds the present circuits and benches: the drawn first stage
and its amplifier from their extraction with the fingers of each
transistor merged (design note 9.5), the drawn bias cell from its
extraction, the first-stage benches with their phases and DAC gates
driven by the bench (design note 9.11), and each amplifier's loop read
inside both stages (design note 5.18), whose first-stage amplifier has
the common-mode loop of design note 5.19. Row stage1_settle runs in the
drawn stage's own configuration on Magic's separate fingers. Run M is
bench mod on commit 1b22f35 of 2026-12-20 on the schematic (leaf
netlists from xschem, junction areas on every transistor, estimated wire
loads on the long nets of the upper levels). No figure
comes from the model yet. Rows marked open are listed in signoff/pending
with their reasons.

All figures are for VREFP = 1.15 V, VREFN = 0.65 V and VCM = 0.9 V, each
driven through 1 kohm, and 0 dBFS is a complex tone whose differential
amplitude on each rail equals VREFP - VREFN (0.5 V). The table gives each
row's figures at the three corners.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|---|
| mod_tone_tt, mod_tone | signal bin, -6 dBFS tone at 4.9258 MHz, extracted | -7.5 to -4.5 dBFS | -5.89 | -5.70 | -6.02 | N | met |
| mod_tone_tt, mod_tone | the same, schematic | -7.5 to -4.5 dBFS | -6.03 | -5.94 | -6.17 | M | met |
| mod_swing | largest integrator output, differential, extracted | at most 0.6 V | 0.432 | 0.561 | 0.487 | N | met |
| mod_swing | the same, schematic | at most 0.6 V | 0.506 | 0.459 | 0.474 | M | met |
| power_tt | power from every supply and reference, extracted | at most 12 mW | 10.81 | (6.20) | (18.65) | N | met |
| ota_pm | ota1 phase margin, lower phase, in the drawn stage with stage 2 as its load, stage extracted | at least 60 deg | 76.96 | 92.00 | 66.34 | N | met |
| ota2_pm | ota2 phase margin, lower phase, in sc2 with the drawn stage before it, stage 2 schematic | at least 60 deg | 81.52 | 97.64 | 74.72 | N | met |
| cmfb_pm | common-mode loops of ota1 and ota2 in their stages, lowest, stage 1 extracted | at least 45 deg | 54.05 | 62.89 | 49.24 | N | met |
| ota_settle | full DAC step to 0.1 % from the ph2 edge, stage extracted, fingers merged | at most 30 ns | 15.80 | 27.46 | 11.80 | N | met |
| stage1_settle | the same on the drawn stage's own extraction | at most 30 ns | 15.80 | 27.84 | 11.74 | N | met |
| bias_start | bias current after a slow ramp, over on state, bias extracted | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | N | met |
| fs_image | first stage, image at mid-code, 5 samples, extracted | at least 40 dB | 42.09 to 42.72 | 41.60 to 44.40 | 41.32 to 41.50 | N | met |
| fs_psrr | first stage, 4.55 MHz one-rail input over VDDA, 5 samples, extracted | at least 34 dB | 44.60 to 54.11 | 36.61 to 39.45 | 43.39 to 47.05 | N | met |
| model_irr, model_sndr, model_agree | model rows | see limits | | | | | open, not built |
| logic_bench, logic_reset, flow_* | control logic rows | see limits | | | | | open, not built |

Power is held at tt only, and the figures in parentheses are printed by
the same bench at the other corners. Settling is read from the instant at
which ph2 crosses VDDD/2 to the last instant outside 0.1 % of a final
value that the same run takes from a phase 2 held for 1.5 clock periods,
so it no longer charges the clock generator's 2.8 to 4.3 ns delay to the
amplifier (design note 9.11). The supply rejection is referred to a 20 mV
differential tone on the I rail alone, read with both sequences, which
gives 6.06 dB less output than the complex tone of the earlier runs
(design note 5.17). Every first-stage sample of run N passed the bench's
premise check. Bench fs runs at reltol 3e-4 and the default truncation tolerance.
The rerun of the worst samples of CI run H (commit 4f780fa, the
amplifier before design note 5.18) at half that tolerance (design note
5.17) agreed within 0.30 dB at tt and ff_hot, but at ss_cold the
lowest supply rejection moved by 0.91 dB and the lowest image ratio by
1.28 dB, so the tolerance is not yet shown to hold (fs_tolerance_check in
signoff/pending). On the amplifier of design note 5.18 the lowest ss_cold
sample of run J (commit 6a84a8c), sample 3, read 35.16 dB of supply rejection at half tolerance
against 34.80 dB, while samples 1 and 2 moved by 1.27 and 1.44 dB (design
note 5.18). On the amplifier of design note 5.19 the same sample reads
36.61 dB in run N, and it was not rerun at half tolerance. With the
phases driven by the bench, the
supply rejection at tt reads 2.3 dB higher than with the clock generator
in the deck, most of it from the later phase instants (fs_bench_phases in
signoff/pending). The largest integrator output reads 0.561 V at ss_cold,
on the first stage's Q output. The peak of one record moves by more than
0.1 V with the bitstream (0.723 V at ss_cold in run H), and the plan's
rescaling for 15 % of margin is not done (swing_margin in signoff/pending).

Bench fs and the modulator also run at ss, 1.62 V, 85 C with high res
and cap, the crossing with the least headroom in the first stage, in
signoff/crossed/margins.toml. Its six first-stage samples read 40.98 to
44.12 dB of image ratio and 42.48 to 46.51 dB of supply rejection (rows
fs_image_ss_lv_hot and fs_psrr_ss_lv_hot, extracted, run N). A hold run
loads the stage with the whole second stage for 100 cycles with the
decisions held and dips the VCM source to 0.5 V for four cycles. The
second stage then has no loop and reaches its rails, which pulls the VCM
pin down to between 0.67 and 0.87 V. The largest distance of a
first-stage common mode from the pin after the dip was 0.043 to 0.089 V,
against the 0.1 V of row fs_hold_cm_ss_lv_hot (design note 5.19). The
modulator there read -5.59 dBFS, a largest integrator output of 0.432 V
and 8.79 mW (rows mod_tone_ss_lv_hot and mod_swing_ss_lv_hot, run N).

The three margins are also held at ff, 1.98 V, -40 C with low res and
cap, the crossing where ota1's margin is lowest (design note 8), by
signoff/crossed/margins.toml in CI: ota1 66.38, ota2 72.98 and the
common-mode loops 54.63 degrees in run N. Bench ota_loop also printed, in
run N, the output-stage quiescent current of ota1 in its fixture (766,
447 and 1302 uA per side at tt, ss_cold and ff_hot), ota1's phase-2
crossover in its stage (106, 130 and 129 MHz), its DC gain (79.2, 79.1
and 74.5 dB) and the settling of its phase-2 fixture after a DAC-like
step (13.9, 24.9 and 10.3 ns). Bench ota_step printed the ph2 edge 4.55
ns after the start of the falling CLK edge, a step of 298.0, 299.6 and
296.2 mV, the level-shift error (-1.98, -0.18 and -4.65 mV) and the
output nfet current (790, 460 and 1350 uA) at the measured cycle.

The sign-off does not meet its CPU budget. In run N each command bench
printed its CPU minutes: the modulator 23.7, 25.5 and 22.9 at tt, ss_cold
and ff_hot and 21.9 at ss, 1.62 V, 85 C, a first-stage sample 2.6 to 3.4,
and 7.0 to 7.3 with the hold run, ota_step 1.8 a corner with the fingers
merged and 5.3 to 5.5 on the drawn stage's own extraction, and ota_loop
2.0 to 2.6. Run N took 217 CPU minutes of user time and 36.0 minutes of
wall time on 8 cores, with nothing else running, against the budget of
200 CPU minutes. Against the plan's budgets of each bench, stage1_settle
still takes more than its 5 CPU minutes a corner (cpu_budget in
signoff/pending). Most of the drop from the 369 CPU minutes of run J
(commit 6a84a8c) is the host's, not the circuit's. On the circuits of
commit 8c9ccdd, those of run J, bench ota_loop took 1.4 CPU minutes at
ff_hot on this host on 2026-12-23 against 5.0 to 5.6 a corner in run J,
and the modulator 20.4 at ss, 1.62 V, 85 C. The three configurations ran
side by side and ended SIGNOFF OPEN for signoff/hoaquad.toml (only rows
whose part is not built) and SIGNOFF PASS for signoff/stage1.toml and
signoff/crossed/margins.toml.

The planted fault startup_kick_gate (the start-up transistor of the bias
cell wired to the wrong gate node, in its schematic and in its layout
script) is caught by row bias_start in run N. The layout fault
trim_unit_bit_line (the via of one bit-3 unit of the Q rail's Cs trim on
the bit-2 lane, a slip that reaches both sides of the Q rail because cap1
is placed twice) makes LVS of the drawn stage fail, and the faults check
of signoff/stage1.toml passed on it in run N.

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

Both commands install the Python packages they need first (`make setup`),
and `make mod` draws and extracts the first stage before it simulates it.
While row model_agree has no figure (the model is not built), `make mod`
draws the plot and then ends with the non-zero status of `signoff sim`.
`make check` runs signoff/hoaquad.toml, signoff/stage1.toml and
signoff/crossed/margins.toml side by side. The block benches at the
crossed corners of supply, temperature, process and passives run outside
CI with `make crossed`, bench fs among them without mismatch and with its
hold run, and their results are kept in the design notes. `make fs_tolerance FS_CORNERS=ss_cold FS_SAMPLES=4` reruns
bench fs at half its tolerance for samples 1 to 4 of a corner, outside CI
(design note 5.17). `make layout` draws the first complex stage and the
bias cell in Magic (swtg, trims, rail1, cap1, sc1, ota1, stage1 and bias,
each from its own script in layout/, with the shared painting procedures
of layout/paint.tcl) into build/layout, and `make layout_png` redraws the
picture below from it.
`make pex`, which `make check` runs, writes the netlists of stage1 and ota1
that the modulator's benches simulate: the sign-off's flat extraction
(`signoff extract`) with the fingers of each transistor merged into one
device by hoaquad/pex.py (design note 9.5).

The drawn stage is checked by its own configuration, signoff/stage1.toml:
Magic and KLayout DRC, LVS against layout/stage1.spice (the stage without
the estimated wire loads of spice/stage1.spice) and C-only extraction,
with row stage1_settle simulated on the extraction. The bias cell, which
its bench also holds, is checked there too (48.39 um by 26.72 um, design
note 9.10), and the modulator configuration simulates its extraction. It is 668.95 um by
380.30 um (0.254 mm^2) with 420 MIM instances, 400 of them in sc1. The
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
| signoff/crossed/ | crossed corners: crossed.toml outside CI, margins.toml (amplifier margins, first stage and modulator at the worst crossings) in CI |
| signoff/tolerance/ | bench fs at half tolerance, outside CI |
| layout/ | Magic Tcl of the drawn cells |
| doc/ | design review, design notes |
| tests/ | pytest, cases/, fixtures/, faults/ |
