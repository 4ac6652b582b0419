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
     - Drawn in sc1 as a 1.35 um square. Not covered yet: the layout (DRC
       and LVS) and the trim range printed by the model's coefficient run
       are not built.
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
       (57 minutes on 8 cores), twice the budget.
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
     - Not covered yet: the layout is not drawn. The rule stands in the
       pending row first_stage_layout.
