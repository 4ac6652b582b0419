..
   ----------------------------------------------------------------------
   design_review.rst  Review findings and the runs that cover them
   ----------------------------------------------------------------------

======================
hoaquad design review
======================

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below was shown with a failing case
and is closed in the plan. The last column names the bench, row or test of
this project that covers it, and says so plainly where nothing covers it yet.

1. Findings
===========

The table lists every finding with its severity and fix.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Held decisions leave the stage-1 pole damped only by the OTA gain, so
       a released stage rings at 4.875 MHz and spoils the image and supply
       figures of a perfect stage.
     - Each first-stage figure is the complex difference of a stimulus-on
       and a stimulus-off run with the same start.
     - Bench fs (rows fs_image, fs_psrr), which runs off, input (image and
       4.55 MHz tones together) and supply records from one reset. Unit
       tests of the difference on synthetic ringing records
       (tests/test_spectrum.py, tests/test_command_benches.py).
   * - R2
     - high
     - A plain transmission gate at 0.9 V does not conduct at ss_cold, and
       the Cd dump needs about 120 ohm per switch.
     - LVT switches with the nfet p-well on VCM, each sized against its own
       capacitor.
     - Bench switch (no row): 0.65 to 2.49 kohm per unit at ss_cold over
       0.6 to 1.2 V. Rows mod_tone and fs_* at ss_cold.
   * - R3
     - high
     - A reference pole in phase 2 and a slow crossover push 0.1 % settling
       past 30 ns at ss_cold.
     - DAC capacitors charge from the references in phase 1 and dump in
       phase 2; phase-2 crossover set by gm1.
     - Bench ota_step (row ota_settle) at every corner, references and
       inputs through 1 kohm.
   * - R4
     - high
     - Plain Miller compensation leaves 49 to 58 degrees in phase 1.
     - Nulling resistor places a left-half-plane zero on the phase-1 output
       pole; margin shown in both phases.
     - Bench ota_loop (rows ota_pm, ota2_pm, cmfb_pm), lower of both phases.
   * - R5
     - medium
     - Buying the margin with gm2 alone costs 11.5 to 13.1 mW.
     - Pole-zero placement as in R4; budget of 8.7 mW.
     - Bench mod (row power_tt).
   * - R6
     - medium
     - A floating class-AB control needs 1.75 V at ss_cold and loses the
       output quiescent current.
     - One Vgs per output path; the nfet gate is driven through a
       switched-capacitor level shift.
     - Bench ota_loop prints the output-stage quiescent current at every
       corner; row ota_pm at ss_cold.
   * - R7
     - medium
     - A half-area MIM for the Q fixed part is under the 1.0 um width rule.
     - The Q fixed part is 233 units and one 1.5-unit plate.
     - Drawn in sc1 as a 1.35 um square, also in layout/sc1.tcl. Not
       covered yet: the sign-off's DRC and LVS of the drawn stage (no
       configuration for it yet), and the trim range printed by the
       model's coefficient run.
   * - R8
     - medium
     - The two trim knobs act about 160 degrees apart, so a search one knob
       at a time leaves 54 to 55 dB.
     - Joint search over code pairs.
     - Not covered yet: the model and its trim search are not built (row
       model_irr pending).
   * - R9
     - high
     - The sign-off needed 316 to 1,130 CPU-minutes.
     - One modulator run per corner, short first-stage records, one deck
       per corner and sample, a budget of 150 CPU-minutes.
     - Benches mod, fs and ota_step print their CPU minutes; the README
       records them. Not met: sign-off run 1 took about 310 CPU-minutes
       (57 minutes on 8 cores), and the first-stage bench alone took 16 to
       17 CPU-minutes a sample in the CI run of commit 285d5d0 (design
       notes section 7). The CI run of commit 4f780fa took 376
       CPU-minutes and 74.4 minutes on 8 cores, a first-stage sample 7.3
       to 9.8 and the modulator 56.9 to 63.1 a corner.
   * - R10
     - medium
     - OTA noise reaches the input through a gain of 10, so thermal SNR is
       64 to 66 dB, not the earlier estimate.
     - Noise budget restated; low-noise fold and sink devices.
     - Not covered yet: the noise estimate from .noise and the model's
       SNDR (row model_sndr) are not built.

2. Later cases
==============

A second reading of the plan raised the case below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - Rows that the specification holds to the extracted first stage
       (ota_pm, ota_settle, fs_image, fs_psrr, model_irr) are judged on the
       schematic in a configuration of kind models, so 0.5 pF of layout
       parasitics at each summing node (feedback factor 0.240 to 0.229,
       settling 29 to 30.4 ns) or the layout asymmetry that the trim must
       absorb would go unseen.
     - Once the first stage is drawn, an analog configuration for it runs
       ota_loop, ota_step and fs on the extracted netlist against the same
       limits, and the model takes its stage-1 coefficients only from that
       netlist.
     - Partly. signoff/stage1.toml checks the drawn stage (DRC, LVS,
       C-only extraction) and runs ota_step on its extraction (row
       stage1_settle, 30.40 ns at ss_cold in CI run C of commit 4bdd82c).
       Since commit 4155705, ota_loop, ota_step, fs and mod of
       signoff/hoaquad.toml simulate the merged extraction of stage1 and
       ota1 (design note 9.5). In run C that showed ota_pm, cmfb_pm,
       ota_settle and the image ratio falling on the extraction (design
       notes 9.6 and 9.7), and those rows stand in signoff/pending. The
       model is not built (pending row model_benches).

3. Review of the first cut
==========================

The first cut on transistors was read netlist by netlist and its
first-stage and modulator benches were rerun. The cases below came out of
that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - At ss_cold the class-AB level shift of ota1 starts about 850 mV from
       its refreshed value and recovers about 45 mV a cycle, so ota_settle
       reads 37.7 ns and the first-stage records ring differently from run
       to run.
     - The refresh capacitor equals the level shift and is refreshed from
       four-finger replicas through 2 um / 8 um switches, so an error
       halves every cycle (design note 5.12). A precharge during reset was
       tried and latched the amplifier. The fs stimuli start four cycles
       after reset (design note 5.13), and fs refuses a record pair whose
       natural-mode bin changes by more than its stimulus explains. The
       refusals that remained came from the integration error of the
       ring, so fs runs at reltol 3e-4 (design note 5.15), and it reads the
       image through a Hann window, because the cap corners move the ring
       off its bin (design note 5.16).
     - Bench ota_step prints the level-shift error and the output nfet
       current at the measured cycle. Bench fs prints the natural-mode
       ratios and fails above 1.5. Unit tests in tests/test_spectrum.py and
       tests/test_command_benches.py (a ring that changes with the input or
       with the supply must fail), and a known-answer test of the windowed
       image with a ring at bin 14.97.
   * - F2
     - high
     - The phase-2 loop gain has a shelf just below 0 dB from 30 to
       300 MHz, so the stage settles with 4.5 ns at ss_cold despite a
       64 MHz crossover.
     - The Miller capacitor is 0.75 pF (19 um square) with a 3 um nulling
       resistor, chosen by ota_settle against the phase-1 and common-mode
       margins at ff_hot (design note 5.14).
     - Rows ota_settle, ota_pm and cmfb_pm at every corner (benches
       ota_step and ota_loop).
   * - F3
     - medium
     - The fixed plates of Cs1 and Cc1 hold about 242 and 240 units, so the
       trim step is 0.386 % and 0.389 % and the range 6.0 %.
     - Cs1 and Cc1 are exactly 250 of their own units at mid-code and Ci is
       2.50 pF, from the kit's capacitance per side (design note 6.1).
     - The plate sizes in rail1 and sc1. Not covered yet: the model's
       coefficient run that prints every bit's step is not built.
   * - F4
     - high
     - The whole-modulator bench takes 46 to 58 CPU-minutes a corner and
       the sign-off 310 CPU-minutes, against 200 for CI and 30 for any one
       simulation.
     - A first-stage load of the second stage's sampling network alone and
       shorter first-stage records. Looser time-step control was tried in
       the mod and fs benches and withdrawn, because it moved the
       first-stage figures and broke the modulator's decision readout
       (design notes section 7). A profile spreads the time over every
       block (design note 7.5), and fs now needs a tighter tolerance
       (design note 5.15). On the extracted stage the modulator took 108
       to 124 CPU-minutes a corner, and since commit 793c7a8 it runs at
       reltol 2e-3 and trtol 14 with its 1 ns maximum step, which took 67
       to 73 (design note 7.6). The loop bench holds its transients in a
       deck of their own since commit d0776bd, and fs runs at trtol 14
       since commit 13c133c at a cost to its supply figure (design note
       7.6). The CI run of commit c438e0a took 616 CPU-minutes and 84.7
       minutes of wall time on 8 cores. With the first-stage benches on
       bench-driven phases (commit 961840e) the CI run of commit 4f780fa
       took 376 CPU-minutes and 74.4 minutes of wall time.
     - cpu_minutes printed by every command bench. Not met: the budget of
       200 CPU-minutes and the 30 CPU-minute limit per simulation.
   * - S5
     - medium
     - A Cc trim bit built from the 1.07 um Cs unit would step 0.18, 0.35
       or 0.53 %, never 0.4 %.
     - Cc bits have their own 1.73 um unit (7.07 fF), and the I path's tied
       array is drawn the same.
     - The trimc cell. Not covered yet: the model's coefficient run.

4. Third review: the drawn stage and the benches
================================================

The landed circuits, the extraction of the drawn stage and the first-stage
benches were read once more, and each case below was checked against the
extracted netlist or the bench code. The table gives what covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - The drawn stage reads 41 to 44 dB of image ratio against 56 to 65
       dB on the schematic. Its extraction holds 17.38 fF from each Q top
       plate to the I input bottom plate beside it (4.96 fF the mirror
       way) and 18.19 fF from the I top plate to the Q output (2.36 fF).
     - VSS shields beside every top-plate and summing bar, and every
       coupling from the other rail's signal nodes or VDDD onto those nodes
       under 1.5 fF.
     - Not covered yet. The shields, the bench that reads the couplings
       from the extraction and the model's untrimmed image are later work,
       and fs_image stays the gate on the clocked stage.
   * - T2
     - high
     - ota_step measured from 0.5 ns before the falling CLK edge, while
       ph2 closes 4.7 ns later at ss_cold, and took its final value 1 ns
       before the next edge, so a 4.4 ns tail read 29.63 ns for a true
       30.39 ns.
     - Settling is measured from the instant at which ph2 crosses VDDD/2
       in the same run, to the last instant outside 0.1 % of a final value
       from the same cycle with phase 2 held long.
     - Bench ota_step (rows ota_settle and stage1_settle) since commit
       961840e, and the settling tests of tests/test_benches.py (an
       exponential in an 8 tau window, a 2 ns shifted edge, a hidden tail,
       missing and garbled records). Design note 9.11.
   * - T3
     - medium
     - VDDD couples 18.53 fF into one I top plate, and no bench puts a
       ripple on VDDD.
     - VDDD outside the VSS track, and a VDDD tone in the supply run.
     - Not covered yet (later work with the shields of T1).
   * - T4
     - medium
     - The supply-rejection reference was a positive-sequence complex tone
       on both rails 0.33 MHz below the pole, about 6 dB more output than
       a 20 mV tone on one rail.
     - A one-rail reference on I, both sequences read at the 4.55 MHz bin,
       and bench fs at the default truncation tolerance.
     - Bench fs (row fs_psrr) since commit b556df8, and the known-answer
       tests of tests/test_spectrum.py and tests/test_command_benches.py.
       The former reference read 6.06 dB higher at tt, and a reference on
       Q reads within 0.19 dB of one on I (design note 5.17).
   * - T5
     - high
     - In reset each stage-1 amplifier holds a state with both outputs near
       ground, the switch p-wells on VCM are then forward biased, and no
       run shows recovery from reset or overload.
     - Tail and fold sources off while RST is high, a reset-exit row and
       an overload run.
     - Not covered yet (later work, after the model and the logic).
   * - T6
     - medium
     - `make mod` on a fresh clone stopped with "there is no file
       build/pex/stage1.spice".
     - The main job draws the stage and extracts it first.
     - A fresh clone of commit 1d0fa79 with an empty HOME ran `make mod`
       through the layout, the extraction and the modulator run at tt in
       49.8 minutes. signoff sim ends non-zero while row model_agree has no
       figure, so the target draws the plot first and keeps that status.
   * - T7
     - medium
     - The largest integrator output read 0.609 V at ss_cold (run G) and
       moves by about 0.1 V between runs with the bitstream.
     - k1 of 0.25 with Ci, Cd, Cc and Cg2 raised and Cs1 and Cdac kept at
       250 units.
     - Row mod_swing, open (signoff/pending). The rescaling is later work.
   * - T8
     - medium
     - The sign-off took 616 CPU minutes, half of it in the first-stage
       bench, which also carried the clock generator and DAC driver, and
       stage1_settle could not be judged while they were undrawn.
     - First-stage benches drive the stage's phases and DAC gates from the
       bench, and the bias cell is drawn.
     - Benches fs and ota_step drive the stage's phases and DAC gates
       since commit 961840e, with the slowest timing of the clock generator
       and DAC driver benches, and the bias cell is drawn (design notes
       9.10 and 9.11). signoff/stage1.toml judges stage1_settle on drawn
       cells only. The cpu_minutes of each bench are in the README. The
       supply figure at tt reads 2.3 dB higher than with the clock
       generator, 1.6 dB of it from the timing (pending row
       fs_bench_phases).
   * - T9
     - high
     - The modulator at tt gives 67.7 dB of in-band SNDR on the schematic
       and 56.0 dB with the extracted stage, and no bench prints it.
     - The shields of T1, the SNDR printed by bench mod and the extracted
       I/Q terms in the model.
     - Not covered yet (later work with the shields of T1 and the model).
   * - T10
     - high
     - Inside its drawn stage ota1 kept 57.6 degrees in phase 1; the
       bench's fixture load had read 63.5.
     - Output-stage current doubled, nulling resistor 2.5 um (design note
       5.18).
     - Bench ota_loop inside both stages; row ota_pm_ff_hv_cold.
   * - T11
     - high
     - At ss, 1.62 V, 85 C the first stage fell into the state of T5 some
       40 cycles after reset, once its VCM pin sagged.
     - The common-mode loop controls 160 of the 240 uA fold current
       (design note 5.19).
     - Row fs_hold_cm_ss_lv_hot.

5. Review of the third phase
============================

The plan of the third phase was then read by one reviewer who had only the
specification and the plan. The table gives what covers each case.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - high
     - k1 of 0.27 by scaling Cs1 gives 226.5 units, a 0.441 % step, and a
       swing of 0.552 V, 8 % of margin.
     - Cs1 and Cdac stay at 250 units, and Ci, Cd, Cc (on a 1.90 um unit)
       and Cg2 rise for k1 of 0.25.
     - Not covered yet (later work with T7, pending row swing_margin).
   * - U2
     - high
     - With the one-rail reference fs_psrr at ss_cold is near 35.7 dB,
       while trtol 14 moved that figure by -8.3 to +3.5 dB.
     - Bench fs at the default truncation tolerance with reltol 3e-4, and
       the worst sample of each corner rerun once at half tolerance.
     - Bench fs at reltol 3e-4 and trtol 7 since commit b556df8, and
       `make fs_tolerance` outside CI for the rerun at half tolerance.
       The rerun of every sample up to each corner's worst (design note 5.17)
       agrees within 0.30 dB at tt and ff_hot but not at ss_cold (0.91 and
       1.28 dB), so this is not met yet (pending row
       fs_tolerance_check).
   * - U3
     - high
     - Holding eight outputs at VCM in reset pushes about 1.1 mA through the
       pin's 1 kohm, which is why the precharges of design note 5.12
       latched.
     - Tail and fold sources off in reset, or a VCM buffer with its own
       rows.
     - Not covered yet (later work with T5).
   * - U4
     - medium
     - At 55 dB the bench's numerical error is about 1.7 dB, so an
       untrimmed 55 dB target cannot be decided on the clocked stage.
     - The limit sits on the extraction (couplings under 1.5 fF) and on
       the model's static coefficient run, and fs_image keeps its 40 dB.
     - Not covered yet (later work with T1 and the model).
   * - U5
     - medium
     - The planned additions bring CI to 95 to 139 minutes.
     - The VDDD tone joins the supply run, the supply gain runs once a
       corner, the overload run stays outside CI, and every bench has a
       CPU budget.
     - The cpu_minutes of every command bench and the CI run's wall
       time, in the README. The VDDD tone, the supply gain of the model and
       the overload run are later work.
