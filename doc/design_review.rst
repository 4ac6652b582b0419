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
       notes section 7).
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
       minutes of wall time on 8 cores.
     - cpu_minutes printed by every command bench. Not met: the budget of
       200 CPU-minutes and the 30 CPU-minute limit per simulation.
   * - S5
     - medium
     - A Cc trim bit built from the 1.07 um Cs unit would step 0.18, 0.35
       or 0.53 %, never 0.4 %.
     - Cc bits have their own 1.73 um unit (7.07 fF), and the I path's tied
       array is drawn the same.
     - The trimc cell. Not covered yet: the model's coefficient run.
