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

RESULTS_TABLE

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
