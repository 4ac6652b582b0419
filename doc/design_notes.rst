..
   ----------------------------------------------------------------------
   design_notes.rst  Design failures of hoaquad, causes and fixes
   ----------------------------------------------------------------------

==========================
hoaquad design notes
==========================

Each entry gives what failed, the cause and the fix. Figures name the bench
that made them and come from the schematic unless marked otherwise.

1. Switches
===========

1.1 Mid-rail switch too weak at ss_cold
---------------------------------------

A transmission gate of a 2 um / 0.15 um LVT nfet and a 4 um / 0.35 um LVT
pfet reached 1.7 kohm at tt and 4.3 kohm at ss_cold near 0.95 V (bench
switch). Swapping the pfet for a standard-threshold device at 0.15 um made it
worse, 55 kohm at 1.0 V at ss_cold. The cause is the one the design review
predicted: at 1.62 V and -40 C both devices sit near threshold around VCM.
The fix is an LVT pair with its nfet body on a p-well tied to VCM (no body
effect at mid-rail) and a pfet four times the nfet width. The unit
(swtg, 2 um / 8 um) now measures 0.48 to 0.88 kohm at tt, 0.65 to 2.49
kohm at ss_cold and 0.38 to 0.56 kohm at ff_hot over 0.6 to 1.2 V (bench
switch, schematic). Every switch of the stages is a whole number of units,
sized against its own capacitor.

1.2 Subcircuit multiplier refused
---------------------------------

The first switch cell was placed with m = N. ngspice in the kit's hsa
compatibility mode stopped with a Formula() error, which surfaced as "too
few parameters" on an unrelated instance. The multiplier on a subcircuit
instance is the cause. The fix is one cell per size (swtg, swtg2, swtg4,
swtg8, swtg16), each a single finger-folded device pair.

2. Netlisting
=============

2.1 xschem exit code 10
-----------------------

xschem wrote a complete netlist but exited with code 10 when a symbol's pin
direction disagreed with the schematic's pin. The symbols of rail1 and rail2
now carry the schematic's directions, and make reads xschem's log as well as
its exit code.

3. Comparator and clocks
========================

3.1 Comparator repeated its last decision at 1 mV
-------------------------------------------------

With the NAND latch fed straight from the StrongARM nodes, a 1 mV input after
a 300 mV one of the other sign gave the old decision (bench cmp). The node
whose NAND output is about to switch carries more Miller capacitance, and
which node that is depends on the held state. One inv_1 and one inv_2 on
each side now isolate the latch, so both nodes see the same load.

3.2 Complement skew in the clock generator
------------------------------------------

The complement phases lagged their true phases by 0.25 ns at ss_cold (bench
clkgen). The complement predriver was too weak for its output bank. A
stronger predriver chain and nand2_4 phase gates brought it to 0.13 ns.

3.3 Late comparator clock
-------------------------

As a NOR2 of ph2e, cmpclk rose 0.77 ns after ph2e at ss_cold, against 0.5 ns
(bench clkgen). The series high-threshold pfets of the NOR were slow on a
slow input. cmpclk is now NAND2(ph2eb, phase-2 enable) and an inverter,
0.46 ns at ss_cold.

3.4 Clock drivers too costly to simulate
----------------------------------------

The first clock generator drove each phase with four clkinv_16 cells and
flattened to about 3,060 transistors, the DAC driver to about 890. A 1 us
transient of the first stage took about 10 CPU minutes (bench ota_step, tt),
which would put the 552-cycle modulator run far beyond the sign-off budget.
The output drivers are now hand-sized inverters of one nfet and one pfet
each (nf fingers), behind kit-cell logic: 188 devices in clkgen and 92 in
dacdrv, with the same timing at every corner (benches clkgen and dacdrv).

3.5 Complements and early phases after the driver change
--------------------------------------------------------

With the first inverter sizing ph1b rose 150 ps after ph1 fell at ss_cold,
because the complement predriver was too small for its 220 um final stage.
A 16 um / 40 um predriver brought the skew under 61 ps. One
clkdlybuf4s50_1 then gave only 0.30 ns of early lead at ff_hot, and a cell
delay spreads by about 2.2 times from ff_hot to ss_cold. Two
clkdlybuf4s25_1 and a buf_1 give 0.33 to 0.72 ns (bench clkgen).

4. Bias
=======

4.1 On-state reference of the start-up bench
--------------------------------------------

A reference copy started from a fast 1 us ramp also stayed off once the
start-up circuit was removed, so the ratio was one leakage over another and
could land near 1 by chance. The reference copy now starts from a steady
supply with its mirror gate set in the on state, so its current does not
depend on the start-up circuit.

5. Amplifiers
=============

5.1 Second operating point in the loop bench
--------------------------------------------

Holding the floating level-shift and summing nodes through 1 Gohm from the
outputs gave a second stable DC state with the input pair off and the outputs
at 0 V (bench ota_loop). The summing nodes are now held at VCM through
1 Gohm instead.

5.2 Fold node too close to VDDA
-------------------------------

The standard pfet has a threshold near 1.0 V at L of 0.3 um and above, so
the folded cascode ran out of headroom. The cascodes and their bias diode are
LVT pfets at L = 0.5 um.

5.3 DC gain of 65 dB
--------------------

With 0.15 um cascodes and input pair the gain was 65 dB at tt. Longer
channels in the pair and the output nfet and the LVT cascode raised it to
80 dB (bench ota_loop, tt).

5.4 Transient start of the loop bench
-------------------------------------

A 1e15 ohm hold is below ngspice's gmin, so the bench's transient started
from another state than its AC operating point. The transient keeps the
1 Gohm holds, which the switched refresh overrides by a factor of about 1000.

5.5 Phase margin lost at ss_cold
--------------------------------

At ss_cold ota1 showed 25 degrees and ota2 12 degrees (bench ota_loop).
Above the nulling zero the loop gain flattened near 0 dB and crossed again
at 440 to 860 MHz. Halving the nulling resistor in both amplifiers gave
104.6 and 105.1 degrees at ss_cold, with tt and ff_hot still above 80
degrees.

5.6 Output quiescent current off its replica
--------------------------------------------

The class-AB quiescent current tracked the bias poorly (212 uA at ss_cold,
800 uA at ff_hot). The kit bins its transistor models by finger width, and
the single-finger output devices fell in another bin than their 2 um
replicas. The output devices now have fingers as wide as their replicas:
238, 430 and 754 uA per side at ss_cold, tt and ff_hot.

5.7 Gain at ff_hot
------------------

The DC gain fell to 66 dB at ff_hot because the pfet cascode ran below
saturation with the first-stage output at 1.33 V. Wider cascodes and a
stronger bias diode restored 71.2 dB.

5.8 Output common mode after the finger change
----------------------------------------------

After the output devices were refingered the output common mode fell to
0.69 V, because the fold currents no longer matched the tail and the sinks.
The fold sources were resized to match, which brought it back to 0.9 V.

5.9 Level shift still off after reset at ss_cold
------------------------------------------------

The first-stage DAC step settled in 37.7 ns at ss_cold against 30 ns, with
a step of 217 mV instead of 300 mV (bench ota_step). The operating point
leaves the floating level-shift nodes of the class-AB stage at about VDDA/2
while the stage starts with its outputs at ground, so the shift starts
850 mV from its refreshed value. The 50 fF refresh capacitor, its
0.5 um switches (34 kohm at 0.8 V) and the 10 uA replicas remove only about
45 mV a cycle, so twelve cycles after reset the output stage carries 1 to
28 uA instead of 238 uA. The loop bench did not show it, because its holds
start every copy at the refreshed value. A trial netlist outside the
project with a 20 um square refresh capacitor, 2 um / 8 um refresh switches
and four-finger replicas reached the target within 6 mV by cycle 12 and a
full 300 mV step, but still settled in 33.8 ns. That change is not taken
yet, and the row stays open.

5.10 First crossover is no measure of settling
-----------------------------------------------

With the level shift recovered (trial netlist of note 5.9), the settling
tail at ss_cold is one exponential of 4.4 to 4.6 ns, where a single pole at
the 63.6 MHz crossover of bench ota_loop would give 2.5 ns. A loop break
inside the real stage (static phase 2, trial netlist, ss_cold) gave the same
loop gain as the loop bench within 0.2 dB from 1 to 300 MHz, so the bench
models the stage correctly. The loop gain flattens into a shelf just below
0 dB from about 30 to 300 MHz, and its low-frequency asymptote crosses near
48 MHz. The first 0 dB crossing and its margin look good because of the
shelf, but they do not set the settling. Doubling every phase-2 switch moved
the time constant only from 4.5 to 4.3 ns, and the tail and the common-mode
loop differ by under 10 mV and 1.2 mV between the two runs, so neither slew
nor the common-mode loop is the cause. In trial netlists a Miller capacitor
of 0.56 times the area, with a longer nulling resistor, settled in 26.7 ns at
ss_cold and 16.9 ns at tt, with ota_pm 74.1 and 79.0 degrees and cmfb_pm
60.7 and 52.6 degrees. That cuts Cm, which the plan rules out for the
crossover, so it is not taken. The loop bench should report the closed-loop
time constant of the phase-2 fixture next to the crossover.

5.11 First-stage figures at ss_cold
-----------------------------------

Over five mismatch samples the image ratio at mid-code read 31.0 to 40.4 dB
at ss_cold against 40 dB, and the supply rejection 8.4 to 57.2 dB against
34 dB (bench fs, sign-off run 1). At tt and ff_hot the supply rejection
passes and the image ratio passes but for one ff_hot sample at 37.8 dB. The
cause is not found yet. The level shift of note 5.9 is the first suspect at
ss_cold, since the bench records cycles 24 to 63 after reset. With the trial
netlist of note 5.9 in both amplifiers, one run without mismatch at ss_cold
gave 50.4 dB of image ratio and 52.1 dB of supply rejection. No run without
mismatch was made on the committed circuits, so this does not yet show
that the level shift is the cause. Note 5.12 gives the cause.

5.12 Latch of the amplifier during reset
----------------------------------------

With RST high, every stage-1 amplifier of the fs and ota_step benches sat
with both outputs near ground, its summing nodes shorted to them and its
input pair off (ss_cold, trial netlists of this section). The fold sources
then push about 140 uA into each first-stage output, which turns the output
pfet off while the level shift keeps the output nfet on, so the state holds
itself. The SC common-mode loop cannot pull it out, because it controls
only 50 uA of the 240 uA fold current. The operating point lands there at
ss_cold, and the stage leaves it only some cycles after RST falls, through
a large-signal recovery that leaves the class-AB level shift about 0.85 V
from its refreshed value. This is the start-up of notes 5.9 and 5.11.

Four ways to precharge the level shift during reset were tried and each
latched, low or high, because the VCM pin behind 1 kohm cannot hold the
common mode of eight outputs that fight it: the output nfet gate to its
replica, the output pfet gate to its replica, the summing nodes to VCM
through switches (with and without the Ci short), and the output nfet held
off. A precharge of the common-mode sense to its balanced value made it
worse, because it disables the common-mode loop while RST is high. None of
these circuits was kept.

The fix is at the refresh instead. The refresh capacitor is now as large as
the level shift (20 um square in ota1, 12.2 um in ota2), so an error halves
every cycle, its switches are 2 um / 8 um, and the replicas that it is
refreshed from have four fingers at 40 uA, so they are stiff enough to
charge it. The output-stage current is unchanged, because the output
devices are now ten times the replica. Bench ota_step prints the level-shift
error and the output nfet current at the measured cycle: 0.5, 1.5 and
-1.2 mV with 454, 231 and 809 uA at tt, ss_cold and ff_hot (schematic).

5.13 First-stage stimulus through the start
-------------------------------------------

With the faster refresh, the fs premise check (a stimulus run may ring at
4.875 MHz by at most 1.5 times the output that its stimulus forces) still
refused both ss_cold samples: the input run rang 4.9 and 5.1 times as
strongly and the supply run 30 and 48 times. The stimulus was present
from time zero, so it changed the large-signal recovery of note 5.12 and
with it the ring that each run starts from. Every stimulus of the fs bench
now starts at a zero crossing four cycles after reset, once the recovery
is over.

5.14 Miller capacitor and settling at ss_cold
---------------------------------------------

Once the level shift was right at the measured cycle, ota_step still read
37.6 ns at ss_cold with the 1.2 pF Miller capacitor, from the shelf of note
5.10. More gm1 and a smaller Miller capacitor were compared in a
phase-2 fixture of ota_loop with a DAC-like step (trial runs). The smaller
capacitor wins at no power: 0.6 pF (17 um) with a 3 um nulling resistor
settled in 19.1 ns in the fixture and 24.1 ns in ota_step at ss_cold. It
failed two other rows, though. The phase-1 margin fell to 46.8 and 54.5
degrees at ff_hot for 14 and 16 um squares, and the common-mode loop of
ota1 kept only 40.9 degrees at ff_hot with 17 um (bench ota_loop), because
the common-mode loop is compensated by the same capacitor. Dividing the
common-mode sense with a capacitor to ground lowered its crossover but
also its phase (33.4 degrees), and a capacitor on the common-mode mirror
made it worse again, so neither was kept. The Miller capacitor is now a
19 um square (0.75 pF) with a 3 um nulling resistor: ota_pm 86.4, 79.0 and
69.6 degrees, cmfb_pm 60.7, 56.9 and 46.7 degrees at tt, ss_cold and ff_hot,
and ota_settle 17.4, 27.1 and 13.4 ns (benches ota_loop and ota_step,
schematic). The margins to cmfb_pm and ota_settle are small, 1.7 degrees
and 2.9 ns.

5.15 First-stage premise refused by numerical error
---------------------------------------------------

After notes 5.12 and 5.13, the fs premise check still refused six of 15
samples in sign-off run 2, always in the supply run (ratios 1.6 to 4.5).
The held decisions feed the stage a constant DAC charge, so each record
rings at 4.875 MHz with about 110 to 230 mV, and the supply output to be
resolved beside it is 0.1 to 1 mV. Three remedies were simulated at tt,
mostly on sample 5, whose supply run read 2.34 at the defaults (trial
runs).

1. Both references at VCM (sample 1, reltol 2e-3). The ring fell to
   11.8 mV, but the 4.55 MHz supply output fell from the 0.6 to 1.0 mV of
   the five samples to 0.02 mV with it, so the DAC's
   reference path carries most of the supply coupling while the decisions
   are held. A bench without that path would flatter fs_psrr, so it was
   not kept.
2. A decision pattern that cancels the ring. A one-cycle flip of each
   decision at cycle 5 moved the ring by 296 mV, the Q response 90 degrees
   from the I response as the complex pole requires. A pattern over cycles
   3 to 7 that these responses predicted to leave 4.3 mV left 103 mV,
   because the cycles just after reset are not linear. Not kept.
3. A tighter tolerance. With reltol 3e-4 the supply run read 1.02 (1 ns
   maximum step) and 1.00 (no maximum step), and with reltol 1e-4 it read
   1.05, so the refusals came from the integration error of the ring,
   which differed by 2 to 5 mV between the settings. fs_psrr read
   58.6 dB at the defaults and 55.3, 54.4 and 55.6 dB at the tighter
   settings, so the default runs also carried 3 to 4 dB of numerical
   error.

Bench fs now runs all three runs of a sample at reltol 3e-4 without a
maximum step, which takes about 6.1 CPU minutes a run against 3.8 at the
defaults (same loaded host). It did not remove every refusal. In run F of
2026-12-20 (commit 4512812, all 15 samples) the premise check still
refused tt sample 4 (1.64) and ss_cold samples 1, 3 and 5 (2.91, 1.59 and
1.90), each in its supply run, and a sample took 17.7 to 22.7 CPU minutes.

5.16 Image ratio at ss_cold and ff_hot
--------------------------------------

In run F the image ratio reads 37.2 and 37.3 dB in the two ss_cold
samples that passed the premise check and 40.5 to 40.7 dB in all five
ff_hot samples, against 68.2 to 75.8 dB at tt. The figure hardly changes
from sample to sample, so the shortfall is systematic and not mismatch.
Sign-off run 2 (defaults, the capacitor plates before the common-centroid
array) read 44.1 and 47.7 dB at ss_cold and 45.7 to 46.0 dB at ff_hot.
The cause is the bench's reading, not the stage. The stimulus also
excites the stage's own pole, and in the difference of the input and off
runs that ring carries 56 mV at ss_cold. The cap corners move the pole by
-0.032 bin at ss_cold and +0.028 bin at ff_hot (-0.002 bin at tt), because
the capacitor types are split into plates of different sizes and so gain
different shares of edge capacitance. Off its bin, the ring leaks through
the rectangular window into the image bin with about 0.2 to 0.3 mV, as
large as the image itself. The image is now read through a Hann window,
summed over each tone's main lobe, which keeps the ring out and still
separates the 4.55 MHz tone four bins away (hoaquad/spectrum.py, with a
known-answer test of a ring at bin 14.97). Read that way from the stored
records of run F, the samples that passed the premise check give 63.1 to
65.5 dB at tt, 56.5 and 60.9 dB at ss_cold and 63.0 to 64.3 dB at ff_hot.
The same ss_cold sample read 56.5 dB at reltol 3e-4 and 65.2 dB at the
defaults, so an image near 60 dB is still within the numerical error.
fs_image stays open only for the samples that the premise check refuses.
The pole shift itself is a matter for the model, and plates with equal
perimeter-to-area ratios would remove it.

5.17 Supply-rejection reference
-------------------------------

The supply rejection compares the output for a 20 mV differential tone at
4.55 MHz with the output for 20 mV on VDDA at the same frequency. Bench fs
drove that reference as a positive-sequence complex tone, 20 mV on each
rail, 0.33 MHz below the stage's complex pole. A tone on one rail splits
into two sequences of half its amplitude, and only the positive one sees the
gain of the pole, so the complex tone gave about twice the output that a
single input gives. The reference is now a real 20 mV differential tone on
I alone, started at the same instant as the ripple. Each output is the
amplitude of both rails at 4.55 MHz, read from both sequences of its on/off
difference, and the premise check counts both sequences of the reference.

The former and the new reference were compared in one run of the extracted
stage at tt without mismatch (commit b556df8, bench fs and a trial deck with
the reference moved to Q or made complex). The off and supply runs of the
two decks agreed to the last digit, and the supply output was 0.111 mV.

.. list-table::
   :header-rows: 1

   * - Reference
     - Output, both rails (mV)
     - Supply rejection (dB)
     - Image ratio (dB)
     - Ring ratio, input run
   * - 20 mV on I (bench fs)
     - 30.77
     - 48.87
     - 42.48
     - 0.34
   * - 20 mV on Q (trial)
     - 31.45
     - 49.06
     - 42.44
     - 0.55
   * - complex, 20 mV on each rail (former)
     - 61.81
     - 54.93
     - 42.39
     - 0.65

The former reference overstated the supply rejection by 6.06 dB. The rail
that carries the reference moves it by 0.19 dB, so the bench keeps I alone.
Only tt was run. If the same offset holds at ss_cold, the lowest sample of
CI run G (41.7 dB) reads about 35.7 dB against the row's 34 dB.

With that margin the numerical error of note 7.6 matters, so bench fs is
back at the default trtol of 7 with reltol 3e-4. The worst sample of each
corner must agree within 0.5 dB with a rerun at half the tolerance (reltol
1.5e-4, trtol 3.5). That rerun is made outside CI with make fs_tolerance
(configuration signoff/tolerance/tolerance.toml). Mismatch sample k carries
the fixed seed k, so it is reproduced as the last of FS_SAMPLES=k samples.
At tt without mismatch the rerun (commit 3acb437, make fs_tolerance) read
a supply rejection of 48.60 dB and an image ratio of 42.52 dB, 0.27 dB
below and 0.04 dB above bench fs, with ring ratios of 0.34 and 0.71
against 0.34 and 0.60. It took 29.6 CPU minutes against 22.1, both with
three to five other simulations on the host.

The mismatch samples were then rerun at half the tolerance (make
fs_tolerance on commit 4f780fa, 2026-12-21, every sample up to the worst
one of each corner) and compared with CI run H of the same commit. Each
cell gives the figure of run H, then the figure at half tolerance, in dB.

.. list-table::
   :header-rows: 1

   * - Sample
     - tt, image
     - tt, supply
     - ss_cold, image
     - ss_cold, supply
     - ff_hot, image
     - ff_hot, supply
   * - 1
     - 42.42, 42.48
     - 45.83, 46.04
     - 42.13, 42.83
     - **38.45, 39.37**
     - 41.43, 41.40
     - 45.55, 45.58
   * - 2
     - 42.49, 42.51
     - 51.69, 52.74
     - 44.57, 43.57
     - 40.31, 41.17
     - **41.37, 41.43**
     - 49.58, 50.68
   * - 3
     - 42.54, 42.48
     - 50.08, 49.19
     - 44.12, 43.63
     - 42.22, 41.71
     - 41.38, 41.46
     - 47.54, 47.80
   * - 4
     - 42.64, 42.54
     - 49.55, 48.66
     - **41.67, 42.95**
     - 38.96, 38.86
     - 41.42, 41.46
     - 48.28, 47.22
   * - 5
     - 42.68, 42.57
     - **44.95, 45.25**
     - 41.70, not rerun
     - 38.84, not rerun
     - 41.47, 41.46
     - **44.74, 44.83**

The worst sample of each figure is set in bold, except at tt, where the
lowest image ratio is sample 1 (42.42 dB). At tt and ff_hot the worst
samples agree within 0.30 dB. At ss_cold they do not: the lowest supply
rejection moved by 0.91 dB and the lowest image ratio by 1.28 dB. The
other samples moved by up to 1.1 dB in either direction, so the scatter is
numerical and not a drift of the figures in one direction. Bench fs
therefore does not yet run at a tolerance that holds at every corner. The
half tolerance took 10 to 13 CPU minutes a sample beside the sign-off's
runs, within the 15 of the bench's budget, and is the next setting to
check, against a rerun at a quarter. A trial copy of the bench with its
tolerance scaled by a quarter (reltol 7.5e-5, trtol 1.75, ss_cold,
commit 5349120, run beside the sign-off at low priority) read samples 1 and
2 at 43.20 and 43.71 dB of image ratio and 39.48 and 41.31 dB of supply
rejection, within 0.37 dB of the half tolerance, in 15.8 and 17.1 CPU
minutes. Samples 3 and 4 were not finished. The row fs_tolerance_check
stays in signoff/pending.

5.18 Phase-1 margin of ota1 in its own stage
--------------------------------------------

Bench ota_loop read ota1 in fixtures that gave Cd, Cc and Cg each a pair
of switches to an ideal node. In sc1 the top plates of a rail's Cs, Cdac,
Cd, Cc and trim units share one node, which a single switch ties to VCM in
phase 1, so the amplifier output sees its sampling capacitors through one
switch and a node loaded by several picofarads. That load is stiffer at
the phase-1 crossover, near 330 MHz at ff_hot. The bench now holds both
stages, the first from its merged extraction, with the phases held static,
and breaks one amplifier at a time at its input-pair gates. On the
amplifier of commit 8cbff23 ota1 kept 67.76, 84.96 and 58.85 degrees in
phase 1 at tt, ss_cold and ff_hot, against 73.6, 82.4 and 63.5 in the
fixture, and 57.62 degrees at ff, 1.98 V, -40 C with low res and cap
(`signoff sim` of ota_loop in signoff/hoaquad.toml and
signoff/crossed/crossed.toml on that commit). Phase 2 kept 97 degrees or
more. ota2 in sc2 read 81.52, 97.64 and 74.72 degrees, against 95.1, 103.8
and 87.7 in its fixture, whose Cc was a 1 um plate.

Three failures were met in building the bench. Held through 1 Gohm to the
VCM pin, which sits behind 1 kohm, the summing nodes let the operating
point fall into the state of note 5.12, with every output near ground and
VCM pulled to 0.68 V, so every loop read 0 dB. The summing nodes are now
tied to a stiff 0.9 V source through 1e12 H, a short at DC and above
1e13 ohm from the sweep's first point. ngspice's alter set only the first
parameter of a line, so the n-side injections stayed in phase with the
p side and excited the common mode alone. Each parameter now has a line of
its own, and a test of the control block checks it. Each AC run recomputes
the operating point, which took most of the 4.8 CPU minutes of the first
version, so the second stage, a schematic whose Q rail copies its I rail,
is measured on its I amplifier only (3.5 CPU minutes at tt).

The margin was mended in the compensation, by trials on the merged
extraction with the sizes edited in its netlist (2026-12-22, phase-1
margin of the I amplifier, settling from bench ota_step's deck).

.. list-table::
   :header-rows: 1

   * - Change
     - ff_hot (deg)
     - ff, 1.98 V, -40 C, low res and cap (deg)
     - settling at ss_cold (ns)
   * - none
     - 58.85
     - 57.64
     - 26.30
   * - Miller capacitor 20 um square
     - 61.93
     -
     - 27.92
   * - Miller capacitor 21 um square
     - 64.85
     -
     -
   * - nulling resistor 4 um
     - 59.04
     -
     - 27.14
   * - Miller capacitor 20 um, nulling resistor 4 um
     - 61.54
     -
     - 28.92
   * - output stage 1.2 times wider
     - 59.87
     -
     -
   * - output current 1.5 times (replica 60 uA)
     - 61.79
     - 60.96
     - 26.88
   * - output current twice (replica 80 uA)
     - 63.38
     - 62.86
     - 27.14
   * - output current twice, nulling resistor 2.5 um
     - 63.09
     - 62.48
     - 26.72
   * - output current twice, nulling resistor 2 um
     - 61.42
     - 60.86
     - 26.32

A larger Miller capacitor lowers the phase-1 crossover but slows the
phase-2 settling in proportion, and stage1_settle, on Magic's separate
fingers, had only 1.7 ns to spare at ss_cold. A longer nulling resistor
raises the crossover with its zero and gains little. Wider output devices
add their gate capacitance to the first-stage output. Twice the output
current raises gm2 and the output pole without that capacitance, and the
shorter nulling resistor keeps the zero, which moves with 1/gm2, where the
phase-2 settling wants it. The replica sources MB4 and MPB5 now carry
80 uA with eight fingers each, so the output stage carries about 770 uA a
side at tt, and the nulling resistor is 2.5 um long.

Widening MB4 and MPB5 in the layout moved MN9, MN10 and the fold sources
outward, and the first-stage output and sink routes then crossed the VCM
switch column (LVS: o1p and snkp on vcm). MB1 moved to the right of the
tail and MPB6 to the left of MPD, which keeps both rows as wide as before.
The stage is still 673.95 um by 380.30 um, and signoff/stage1.toml passed
its DRC and LVS on it.

On the mended amplifier (`signoff sim`, 2026-12-22, the circuits of the
commit that carries this note, extracted stage) bench ota_loop read ota1
at 73.49, 88.52 and 63.14 degrees in phase 1 at tt, ss_cold and ff_hot,
ota2 at 81.52, 97.64 and 74.72 degrees, the common-mode loops at 55.59,
63.68 and 49.79 degrees and an output-stage quiescent current of 767, 445
and 1310 uA a side. Bench ota_step settled in 15.56, 26.72 and 11.56 ns
on the merged extraction, and row stage1_settle read 28.24 ns at ss_cold
on Magic's separate fingers. At the eighteen crossed corners of section 8
the lowest phase-1 margin of ota1 is 62.52 degrees, at ff, 1.98 V, -40 C
with low res and cap, where the row of signoff/crossed/margins.toml holds.

CI run J (commit 6a84a8c) gave the same amplifier figures and shows what
the current costs and moves elsewhere. Power at tt rose from 7.41 to
10.40 mW against the 12 mW of power_tt, and the same bench prints 18.08
mW at ff_hot (13.02 before). The largest integrator output fell from
0.723 to 0.568 V at ss_cold, so row mod_swing is met (0.465 and 0.433 V
at tt and ff_hot), though not with the plan's 15 % of margin. The image
ratio reads 41.24 dB at its lowest (ff_hot sample 1, 41.37 before). The
lowest supply rejection fell from 38.45 to 34.80 dB, in ss_cold sample 3,
0.80 dB above the 34 dB of fs_psrr, while the other ss_cold samples read
38.99 to 43.16 dB. What in the changed amplifier lowers that sample's
rejection has not been traced. Samples 1 to 3 of ss_cold
were rerun at half the time-step tolerance (`signoff sim
signoff/tolerance/tolerance.toml fs --corner ss_cold --samples 3`, on the
same circuits): sample 3 read 35.16 dB of supply rejection and 43.01 dB
of image ratio, within 0.36 dB of run J, while samples 1 and 2 moved by
1.27 and 1.44 dB in supply rejection (41.75 and 44.60 dB) and by 0.71 and
1.26 dB in image ratio. Each took 8.8 to 9.1 CPU minutes.

5.19 Common-mode control with the input pair off
------------------------------------------------

At ss, 1.62 V, 85 C with high res and cap the first stage fell into the
state of note 5.12 in operation, some 40 cycles after reset. A trial deck
showed it (commit 8c9ccdd, 2026-12-23, outside the project): the first
stage with its clock generator and DAC driver on transistors, the whole
second stage as its load, both decisions held at 1, VREFP and VREFN at
1.075 and 0.725 V and VCM decoupled as in the core. Without mismatch the
VCM pin fell from 0.90 V to between 0.75 and 0.82 V after cycle 47,
sinking 90 to 150 uA, and the first-stage output common mode followed it
to 0.78 to 0.80 V. With the mismatch of seed 3 the Q rail's common mode
fell to 0.55 V at cycle 53. Bench fs did not show it. Its load was the
second stage's sampling network alone, and its six samples held their
output common mode between 0.88 and 0.98 V over 100 cycles at that
crossing, though the premise check refused sample 2 (ring ratio 2.38 in
the supply run).

The trigger is the second stage. With the decisions held it has no loop,
so it integrates the first stage's ring and its outputs reach the rails
after some 45 cycles. Every switch sits in an isolated p-well tied to VCM,
so a switch terminal near ground forward-biases its well and the pin sags
behind its 1 kohm. With the second stage on a VCM source of its own, the
first stage held a common mode of 0.936 V and the pin 0.899 V to cycle 100
in the same trial deck, though there the second stage had not yet reached
the rails.

The first stage had no margin against that sag. Bench fs's deck with the
VCM source ramped from 0.9 to 0.6 V over 100 cycles (no mismatch, trial
run) showed the output common mode following the pin down to 0.72 V, with
the tail node at 0.13 V. Below it every output fell to near ground and
the stage then drew 130 to 190 uA through the pin by itself. The same
ramp with the output current of note 5.18 taken back (replicas of 40 uA,
nulling resistors of 3 um) fell at the same pin voltage, so that change
is not the cause. The cause is the fold balance of note 5.12. The fixed
fold sources carried 190 uA against a 100 uA sink, and the common-mode
loop controlled only 50 uA, so once the input pair is off nothing can pull
o1p down and the state holds itself.

The common-mode loop now controls more than half the tail current. The
fixed fold sources MP3 and MP4 carry 80 uA, under the 100 uA sink, and the
common-mode sources MP3C and MP4C 160 uA. With the input pair off the
loop turns MP3C off, the sink pulls o1p down and the outputs come back,
so at VCM = 0.9 V the state no longer exists. Three times the controlled
current raises the common-mode loop gain, and the trials below kept its
margin (merged extraction with the sizes edited in its netlist, ota_loop
at ff_hot, ota_step at ss_cold and the VCM ramp at ss, 1.62 V, 85 C with
high res and cap, 2026-12-23).

.. list-table::
   :header-rows: 1

   * - Common-mode loop
     - crossover, ff_hot (MHz)
     - cmfb_pm, ff_hot (deg)
     - settling, ss_cold (ns)
     - pin voltage at which the stage falls (V)
   * - before (MC 50 uA, MP3C 50 uA)
     - 61.3
     - 49.79
     - 26.72
     - 0.72
   * - MP3C 3.2 times MPD
     - 143.3
     - 21.36
     - 27.68
     - below 0.61
   * - MPD 1:1, MC 160 uA at L = 0.75 um
     - 136.3
     - 44.56
     - 27.80
     -
   * - the same, 1.2 kohm under MC and 19.2 kohm under its replica
     - 55.2
     - 49.27
     - 28.02
     - about 0.75
   * - MPD 1:1, MC and its replica at L = 1.5 um
     - 77.4
     - 49.13
     - 27.64
     - about 0.64

Mirroring MP3C from a smaller MPD lowered the pole of cmg and left 21
degrees. A 1:1 mirror with MC at 160 uA kept more but missed 45 degrees. A
source resistor under MC kept the margin but raised vcmb, so the sensed
common mode could no longer turn MC off and the stage still fell, at
about 0.75 V. MC and its replica at L = 1.5 um, whose gate capacitance
divides the common-mode sense, kept 49.1 degrees and let go only near
0.64 V, where the input pair cannot conduct at that corner whatever the
loop does.

That version is drawn: MP3 and MP4 with eight 8 um fingers at L = 1 um,
MP3C, MP4C and MPD with eight 8 um fingers at L = 0.5 um, MC with ten
4.8 um fingers at L = 1.5 um and its replica MNB6 with one 3.2 um finger,
both in the same width bin. MC carries 15 times the replica, 150 uA, and
the loop supplies the rest. In row N2 MNB6 sits between MT and the output
trunk, MC right of MT, and the sinks MN9 and MN10 move out to 39.74 um.
The cell keeps its width of 135.42 um and its pins, row P1 is 2 um
lower, so the stage is now 668.95 um by 380.30 um, and DRC and LVS of
signoff/stage1.toml pass.

Bench fs now also has a hold run, which bench fs of
signoff/crossed/margins.toml runs at ss, 1.62 V, 85 C with high res and
cap for six samples, with the modulator bench at the same crossing. It
loads the stage with the whole second stage, runs the off stimulus for
100 cycles and dips the VCM source to 0.5 V for four cycles from cycle 16.
It prints the output common modes, the VCM pin and the largest distance of
a common mode from the pin from cycle 32 on, which row
fs_hold_cm_ss_lv_hot holds to 0.1 V. On the circuits of commit 8c9ccdd
the stage stayed in the state after the dip, at 0.60 V from the pin with
the pin at 0.37 V (no mismatch, `signoff sim` of that bench).

On the drawn amplifier (`signoff sim`, 2026-12-23, extracted stage) the six
samples at that crossing read 40.98 to 44.12 dB of image ratio and 42.48
to 46.51 dB of supply rejection, every one passing the premise check, and
no common mode left the pin by more than 0.089 V from cycle 32 on. The
stage drops during the dip and is back at its common mode within four
cycles. The second stage's outputs reach the rails in the hold run and
pull the pin down to between 0.67 and 0.87 V, and the first stage follows
the pin. That drag comes from the second stage at its rails with the loop
open. With the loop closed the modulator at that crossing keeps every
integrator within 0.432 V (-5.59 dBFS, CI run N of the README), as it
did on the circuits of commit 8c9ccdd (0.466 V). Bench ota_loop read ota1 at 66.34 degrees in phase 1 and
the common-mode loops at 49.24 degrees at ff_hot, bench ota_step 27.46 ns
at ss_cold and row stage1_settle 27.84 ns there. Power at tt rose from
10.40 to 10.81 mW (CI run N), because MPD and MC now carry 150 to 160 uA
instead of 50. The state also exists in
ota2, whose fixed fold sources carry 60 uA against a 40 uA sink. In the
hold run the second stage falls into it during the dip and leaves it
afterwards. ota2 is not changed, and the row ota2_fold_balance of
signoff/pending says so.

6. Capacitor ratios
===================

6.1 Trim step off by 3.5 %
--------------------------

The fixed plates of Cs1 and Cc1 held about 242 and 240 units, so the trim
step was 0.386 % and 0.389 % against 0.4 %. The plates had been sized by
area alone, while the kit's MIM model adds 0.15 um to each side. Cs1 and
Cc1 are now exactly 250 of their own units at mid-code (18.47 um and
28.55 um fixed plates), Ci is 2.50 pF in two 24.85 um plates, Cd 4.27 pF
in three 26.52 um plates and Cdac equals Cs1 (19.14 um), each from
C = 2 fF/um^2 (w + 0.15)(l + 0.15). Note that the kit's cap corners move
the 0.15 um edge term to 0.055 and 0.245 um, which changes the step of a
1.07 um unit against a large plate by about 16 % at the cap corners. The
trim absorbs that, and the model's coefficient run is to print it.

7. Simulation time
==================

7.1 Modulator run over its time-out
-----------------------------------

The whole-modulator bench took 46 to 52 CPU minutes a corner. In a
13-cycle profile at tt (trial runs on a loaded host) the default
settings took 178 s, without the 1 ns maximum step 159 s, with reltol
3e-3 125 s, with trtol 20 125 s, with both and no maximum step 83 s,
with reltol 5e-3 88 s and with gear integration 145 s. The mod bench was
given reltol 3e-3, trtol 20 and no maximum step (commit 285d5d0). In the
CI run of that commit it failed at tt and ff_hot: a decision read
0.92 V and 0.80 V at its sampling instant, within the guard band of the
logic threshold. Without a maximum step the stored points lie up to a
quarter period apart, so the record is interpolated across an output
edge. A run at 45 wall minutes had also used about 32 CPU minutes, so the
saving of the profile did not carry over to the whole run. The bench is
back at the defaults with its 1 ns maximum step, and its time-out is
120 minutes, about twice the slowest run measured. The 30 CPU-minute
limit for one simulation and the 200 CPU-minute budget are not met
(section 7.4).

7.2 Looser settings refused for the first stage
-----------------------------------------------

The same settings were tried on bench fs. At tt they gave image ratios of
38.1 and 46.4 dB and supply rejections of 35.1 and 28.6 dB in samples 1
and 4, and the premise check refused samples 2 and 3 (natural-mode ratios
of 1.76 and 3.81 in the supply run). With the defaults, ss_cold sample 1
read 47.7 and 47.7 dB with ratios of 0.82 and 1.35 (trial runs on the
circuits of this section). The supply output is about 0.1 mV against a
ring of about 200 mV, so an absolute error that scales with reltol spoils
it. Bench fs keeps the defaults, and with them the CPU budget of the
sign-off is not met (section 7.4).

7.3 First-stage load
--------------------

The fs and ota_step benches loaded stage 1 with a whole sc2, whose
amplifier nodes sat on VCM. Only its sampling network reaches stage 1, so
the benches now carry that network alone (the Cg plates with their
switches, as drawn in sc2), which removes about 80 transistors from each
run.

7.4 CPU budget not met
----------------------

In the CI run of commit 285d5d0 (sign-off run 2, 8 cores), the first-stage
bench took 16.0 to 17.8 CPU minutes a sample at the default time steps,
the DAC-step bench 8.2 to 8.5 a corner, and the modulator bench, still at
the looser settings, about 32 after 45 minutes of wall time. With the
modulator back at the defaults (46 to 52 CPU minutes a corner in run 1),
the sign-off needs about 450 CPU minutes, against 200. Three attempts are
recorded in notes 7.1 to 7.3. The first-stage bench is the largest part:
15 samples of three 48-cycle runs with the clock generator and DAC driver
on transistors. It stays open.

In the runs of 2026-12-20 on a loaded host the modulator bench took 73.4,
85.6 and 77.3 CPU minutes at tt, ss_cold and ff_hot at the defaults, a
first-stage sample 17.7 to 22.7 at reltol 3e-4 (note 5.15) and ota_step on
the extracted stage 13.7 to 16.3 a corner, so the sign-off now needs about
650 CPU minutes.

7.5 Where the time goes
-----------------------

A 13-cycle run of the first-stage deck at tt (sample 1, loaded host,
trial run with ngspice's accounting) took 2618 accepted and 599 rejected
time points, about 250 a clock cycle, and 14877 Newton iterations, 5.7 a
point. Device evaluation took 81 of its 100 seconds. Without the 1 ns
maximum step it took 1981 points, at reltol 2e-3 1982, with gear
integration 4088 and with gear and no maximum step 3488. The deck holds
715 transistors: stage 1 with 392 (of which the static switches of the four
trim arrays are 160), the clock generator with 188, the DAC driver with 92,
the next-stage load with 20 and the bias cell with 15. The modulator holds
1007, adding stage 2 (230), the two comparators (78) and the output
buffers (12). The time is therefore spread over every block, and no single
circuit change would halve it. With the modulator at the defaults (73.4
CPU minutes at tt on the loaded host of this section) and fs at reltol
3e-4 (note 5.15), the sign-off stays far above its budget.

7.6 Time steps of the modulator on the extracted stage
------------------------------------------------------

On the extracted stage the modulator bench took 110.8, 123.9 and 107.9 CPU
minutes in CI run C, and the CI run of commit 8695f67, whose sign-off
waited on the ss_cold run, did not finish within its 120 minutes. Trials of 24 cycles at ss_cold on the extracted stage (2026-12-21,
six at a time on this project's host) took 342 s at the defaults (6351
time points, 1307 rejected, 5.4 Newton iterations a point), 302 s without
the 1 ns maximum step, 240 s at reltol 2e-3, 247 s at trtol 14, 202 s at
reltol 3e-3, 250 s at chgtol 1e-13, 324 s with abstol 1e-10 and vntol
1e-5, 338 s with itl4 30 and 182 s with reltol 2e-3 and trtol 14 together
(3101 points, 236 rejected). A larger itl4 changed nothing, so the
rejected points come from the truncation error, not from Newton failures.
The bench now runs at reltol 2e-3 and trtol 14 and keeps its 1 ns maximum
step (note 7.1).

The whole run at those settings (run V, commit 793c7a8, the stage and
ota1 of run C, eleven to fourteen runs at a time on this host) read

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - tone (dBFS), run V / run C
     - -5.80 / -5.85
     - -5.61 / -5.66
     - -6.06 / -6.03
   * - largest integrator output (V), run V / run C
     - 0.458 / 0.555
     - 0.578 / 0.457
     - 0.483 / 0.457
   * - power (mW), run V / run C
     - 7.37 / 7.36
     - 4.23 / 4.23
     - 12.96 / 12.81
   * - CPU minutes, run V / run C
     - 69.3 / 110.8
     - 73.4 / 123.9
     - 67.0 / 107.9

The tone moved by 0.05, 0.05 and 0.03 dB (run C's figures are rounded to
0.01 dB). The in-band noise beside the tone reads about -49 dBFS at tt
(centre bin), so any change of the bitstream moves a -6 dBFS tone bin by up
to about 0.05 dB, and the comparison cannot resolve less. The largest
integrator output is the peak of one 512-cycle trajectory and moved by
-0.10, +0.12 and +0.03 V; between the schematic and the extraction at the
defaults it had moved by up to 0.05 V (runs M and C). At ss_cold it now
reads 0.578 V against the limit of 0.6, which leaves the row 4 % of margin
where the defaults read 24 %. This run cannot tell how much of that the
time steps did and how much the other bitstream. The plan (hoaquad architecture, section 2) asks for 15 % of
margin to the 0.6 V limit and, where a transistor run shows less, for k1
to drop to 0.27 with the stage-1 capacitors scaled. Run C already showed
0.555 V at tt (7.5 %), and run V shows 0.578 V at ss_cold (3.7 %). That
rescaling means new capacitor plates in the drawn stage and is not done;
it is listed in signoff/pending as swing_margin.

The CI run of commit c438e0a (run G, the CMFB of note 9.9, modulator and
first stage at the new time steps) took 84.7 minutes of wall time and 616
CPU minutes on 8 cores. Its modulator read -5.81, -5.62 and -5.99 dBFS,
7.40 mW at tt, and a largest integrator output of 0.497, 0.609 and 0.516
V at tt, ss_cold and ff_hot, so mod_swing now misses at ss_cold by 9 mV
(the Q output of the first stage). The row is listed in signoff/pending
with the remedy of the plan, which is not done.

The same trtol 14 was tried on bench fs (tt, five samples, against a
rerun at its own settings on the same circuits, which gave run C's figures
to the last digit): the image ratios moved by -0.37 to +0.41 dB,
within the 0.5 dB allowed, but the supply rejection moved by -8.3 to +3.5
dB (53.2 to 62.0 dB against 54.5 to 68.2 dB), more than the 0.5 dB a
tolerance change may move a first-stage figure. A sample there took 20.2
to 21.4 CPU minutes against 30.6 to 31.6. fs first kept its settings, but
the CI run of commit 381366e (modulator at the new settings, fs at its
own) had finished only 2 of its 15 first-stage samples after 41 minutes,
with the modulator runs holding three cores until about 88 minutes, and
was on course to end after about 128 minutes; it was stopped. Since
commit 13c133c bench fs runs at trtol 14 as well, and the broken 0.5 dB
rule for fs_psrr is listed in signoff/pending as fs_time_steps. The
supply rejection of this bench carries several dB of numerical error at
any setting tried so far (note 5.15). In the tt trial every sample read
53 dB or more at both settings against the row's 34 dB; at ss_cold run C
read down to 42.5 dB. With the one-rail reference of note 5.17 bench fs
is back at trtol 7.

Bench ota_loop ran its two transients on a deck that also held the
eighteen static AC fixtures, and with the four common-mode fixtures of
note 9.8 its tt run passed 30 minutes of wall time on the loaded host
(trial). The bench is now a command bench with an AC deck and a transient
deck that holds only the step fixture and the clocked one, and takes 2.5
to 3.9 CPU minutes a corner (run L2).

7.7 Integrator swing at ss_cold with the drawn bias cell
--------------------------------------------------------

In CI run H (commit 4f780fa) the modulator simulated the drawn bias cell
from its extraction for the first time. Its bias current differs from the
schematic's by 0.2 to 0.3 % (design note 9.10), and the other circuits and
the time steps are those of run G. The figures read as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - tone (dBFS), run H / run G
     - -5.87 / -5.81
     - -5.69 / -5.62
     - -6.05 / -5.99
   * - largest integrator output (V), run H / run G
     - 0.461 / 0.497
     - 0.723 / 0.609
     - 0.466 / 0.516
   * - power (mW), run H / run G
     - 7.41 / 7.40
     - 4.27 / 4.26
     - 13.02 / 12.98
   * - CPU minutes, run H
     - 60.3
     - 63.1
     - 56.9

At ss_cold every integrator output of run H peaks higher than at the other
corners (first stage 0.632 and 0.638 V, second stage 0.723 and 0.681 V),
and the largest is now the second stage's I output. A 0.3 % change of
bias current changes the bitstream, and with it the peak of a 512-cycle
record by 0.11 V, so the peak is not a stable figure of the circuit at this
scaling. The cause of the larger swing at ss_cold is not found. Its remedy
is the rescaling of the plan (k1 of 0.25, hoaquad architecture, section 9),
which is not done, and mod_swing and swing_margin stay in signoff/pending.

8. Crossed corners
==================

Each block's shortest bench was run once, outside CI, at the crossings of
the specification's ranges (`make crossed`, configuration
signoff/crossed/crossed.toml, VDDD equal to VDDA). The table below is the
run of 2026-12-20 on the circuits of commit 1b22f35, which carry the
amplifier of notes 5.12 and 5.14 (schematic). The capacitor array of
commit 4512812 changes no capacitor value, and no block bench uses it
except ota_step.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12 12

   * - Bench
     - ss 1.98 V -40 C
     - ss 1.62 V 85 C
     - ff 1.62 V 85 C
     - ff 1.98 V -40 C
     - ss 1.62 V -40 C, res and cap low
     - ff 1.98 V 85 C, res and cap high
     - sf 1.8 V 27 C
     - fs 1.8 V 27 C
   * - switch, highest on resistance
     - 867 ohm
     - 1522 ohm
     - 925 ohm
     - 486 ohm
     - 2490 ohm
     - 563 ohm
     - 985 ohm
     - 831 ohm
   * - cmp, delay at 1 mV (no wrong decision)
     - 0.94 ns
     - 1.24 ns
     - 0.87 ns
     - 0.64 ns
     - 1.44 ns
     - 0.73 ns
     - 0.82 ns
     - 0.93 ns
   * - clkgen, non-overlap
     - 1.46 ns
     - 2.33 ns
     - 1.69 ns
     - 1.14 ns
     - 2.64 ns
     - 1.20 ns
     - 1.66 ns
     - 1.49 ns
   * - dacdrv, delay (no wrong level)
     - 0.31 ns
     - 0.39 ns
     - 0.29 ns
     - 0.24 ns
     - 0.42 ns
     - 0.24 ns
     - 0.32 ns
     - 0.28 ns
   * - startup, ratio
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - ota_loop, pm / pm2 / cm_pm (deg), commit 1b22f35
     - 79.0 / 93.9 / 52.3
     - 82.1 / 98.7 / 43.2
     - 81.0 / 95.4 / 54.7
     - 70.1 / 87.1 / 60.3
     - 71.8 / 92.4 / 47.5
     - 77.1 / 94.1 / 60.8
     - 81.6 / 95.9 / 58.0
     - 79.0 / 94.7 / 45.2
   * - ota_loop, the same with the CMFB of note 9.9 (deg)
     - 79.0 / 93.9 / 53.3
     - 82.1 / 98.7 / 49.4
     - 81.0 / 95.4 / 54.9
     - 70.0 / 87.1 / 59.0
     - 71.4 / 92.4 / 53.7
     - 77.1 / 94.1 / 60.2
     - 81.6 / 95.9 / 57.4
     - 79.0 / 94.7 / 48.1
   * - ota_step, settling
     - 16.5 ns
     - 20.6 ns
     - 19.2 ns
     - 16.2 ns
     - 20.0 ns
     - 21.0 ns
     - 18.0 ns
     - 17.2 ns
   * - ota_step, settling, with the CMFB of note 9.9
     - 16.5 ns
     - 21.9 ns
     - 19.2 ns
     - 16.2 ns
     - 19.9 ns
     - 21.2 ns
     - 18.1 ns
     - 17.2 ns

One case missed a row. At ss 1.62 V 85 C the common-mode loop of ota1 in
its sampling phase keeps 43.2 degrees against the 45 degrees of cmfb_pm,
and at fs 1.8 V 27 C the same loop keeps 45.2 degrees. That loop is
compensated by the Miller capacitor, which note 5.14 cut to 0.75 pF, and
the locked corners keep 46.7 degrees or more. It is listed in
signoff/pending, not mended, because ota1 is now drawn and the fixes tried
in note 5.14 lost phase elsewhere.

The CMFB transconductor of note 9.9 mends it. The ota_loop cases were run
again on 2026-12-21 (`make crossed CROSSED_BENCHES=ota_loop`, commit
d0776bd, schematic): the common-mode loop now keeps 49.4 degrees at ss
1.62 V 85 C and 48.1 at fs 1.8 V 27 C, and every case meets its rows. In
that run the AC deck's operating point at ss 1.98 V -40 C fell back to
ngspice's transient op after its gmin and source stepping failed with the
KLU solver, and the bench read no crossover. The AC deck now uses the
default solver, with which the same case converges (the row above, rerun
on commit 957ec22), and every command bench now fails a deck whose
operating point falls back (hoaquad/benches/run.py, with a test; none of
the 30 decks of CI run G fell back). The ota_step cases
were run again as well (`make crossed CROSSED_BENCHES=ota_step`, commit
cc647af, schematic) and settle in 16.2 to 21.9 ns, each in 4.9 to 5.8 CPU
minutes.

The two cases that failed on the earlier amplifier (ota_step at ss 1.98 V
-40 C, 30.1 ns, and at ss 1.62 V -40 C with low res and cap, 37.6 ns, run
of commit 79d2f01) now settle in 16.5 and 20.0 ns. Every other case met its rows. Besides
the common-mode loop at fs 1.8 V 27 C, the smallest margin is the clock
non-overlap at ff 1.98 V -40 C (1.14 ns against 1 ns). Each ota_step case
took 5.0 to 5.8 CPU minutes.

Since commit 8cbff23 bench ota_loop reads the amplifiers inside both
stages, the first from its merged extraction as bench ota_step already
did, and both benches also run at every crossing of supply and
temperature with tt, ss and ff, with the passives of the locked corner of
the same transistors. The table below is `signoff sim
signoff/crossed/crossed.toml` of ota_loop and of ota_step with every
corner of `make crossed`, run on 2026-12-22 on the circuits of commit
6a84a8c, whose ota1 carries the output current of note 5.18. ota1
is read in its own stage with stage 2 as its load, ota2 on its schematic
in sc2, and the settling is bench ota_step's. The switch, cmp, clkgen,
dacdrv and startup benches were not run again, because their circuits did
not change.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Corner
     - ota1, phase 1 (deg)
     - ota1, phase 2 (deg)
     - ota2, lower phase (deg)
     - common mode, lowest (deg)
     - ota_step, settling (ns)
   * - ss 1.98 V -40 C
     - 73.8
     - 106.2
     - 80.5
     - 56.5
     - 14.4
   * - ss 1.62 V 85 C
     - 81.0
     - 118.4
     - 90.6
     - 49.0
     - 19.1
   * - ff 1.62 V 85 C
     - 74.6
     - 105.6
     - 82.5
     - 56.2
     - 17.4
   * - ff 1.98 V -40 C
     - 66.2
     - 100.4
     - 77.0
     - 61.3
     - 14.9
   * - ss 1.62 V -40 C, res and cap low
     - 78.1
     - 115.6
     - 91.5
     - 52.6
     - 19.1
   * - ff 1.98 V 85 C, res and cap high
     - 70.7
     - 102.1
     - 82.7
     - 61.1
     - 19.6
   * - sf 1.8 V 27 C
     - 74.9
     - 106.7
     - 82.2
     - 59.1
     - 15.9
   * - fs 1.8 V 27 C
     - 72.4
     - 104.5
     - 81.2
     - 49.8
     - 15.3
   * - ff 1.98 V -40 C, res and cap low
     - 62.5
     - 99.1
     - 73.0
     - 56.3
     - 11.2
   * - ff 1.62 V -40 C, res and cap low
     - 73.0
     - 104.1
     - 77.4
     - 56.1
     - 13.8
   * - ff 1.62 V 85 C, res and cap low
     - 70.8
     - 105.1
     - 79.3
     - 50.3
     - 13.4
   * - ss 1.98 V -40 C, res and cap high
     - 76.9
     - 106.8
     - 83.1
     - 61.7
     - 18.2
   * - ss 1.98 V 85 C, res and cap high
     - 76.7
     - 107.3
     - 85.4
     - 55.1
     - 18.9
   * - ss 1.62 V 85 C, res and cap high
     - 85.4
     - 118.7
     - 93.2
     - 56.0
     - 23.5
   * - tt 1.98 V -40 C
     - 69.1
     - 102.5
     - 77.8
     - 59.1
     - 14.5
   * - tt 1.98 V 85 C
     - 69.8
     - 103.2
     - 80.3
     - 52.9
     - 15.0
   * - tt 1.62 V -40 C
     - 81.7
     - 111.9
     - 86.2
     - 59.5
     - 19.1
   * - tt 1.62 V 85 C
     - 78.3
     - 110.9
     - 86.0
     - 53.4
     - 17.8

Every case meets its rows. The smallest margins are ota1's 62.5 degrees at
ff 1.98 V -40 C with low res and cap, which signoff/crossed/margins.toml
holds in CI, and the common-mode loop's 49.0 degrees at ss 1.62 V 85 C.
The slowest settling is 23.5 ns at ss 1.62 V 85 C with high res and cap.
Each ota_loop case took 3.1 to 7.0 CPU minutes and each ota_step case 4.1
to 5.6, three at a time.

The first-stage amplifier of note 5.19 was run at the same corners on
2026-12-23 (`make crossed CROSSED_BENCHES="ota_loop ota_step fs"` on the
circuits of the commit that carries that note). Bench fs runs without
mismatch there, with the hold run of signoff/crossed/margins.toml. The
table gives ota1 in phase 1 and 2, ota2, the lowest common-mode loop,
the settling, the image ratio and supply rejection, and the largest
distance of a first-stage common mode from the VCM pin in the hold run.

.. list-table::
   :header-rows: 1
   :widths: 24 9 9 9 9 9 9 9 9 9

   * - Corner
     - ota1, ph1 (deg)
     - ota1, ph2 (deg)
     - ota2 (deg)
     - common mode (deg)
     - settling (ns)
     - image (dB)
     - supply (dB)
     - hold, from the pin (V)
     - hold, lowest pin (V)
   * - ss 1.98 V -40 C
     - 77.8
     - 107.7
     - 80.5
     - 54.6
     - 14.6
     - 42.53
     - 45.77
     - 0.029
     - 0.853
   * - ss 1.62 V 85 C
     - 84.0
     - 120.0
     - 90.6
     - 49.2
     - 19.3
     - 43.77
     - 44.27
     - 0.037
     - 0.897
   * - ff 1.62 V 85 C
     - 77.6
     - 106.7
     - 82.5
     - 54.8
     - 17.7
     - 42.66
     - 48.69
     - 0.038
     - 0.894
   * - ff 1.98 V -40 C
     - 70.1
     - 101.7
     - 77.0
     - 59.2
     - 15.2
     - 42.50
     - 46.17
     - 0.019
     - 0.900
   * - ss 1.62 V -40 C, res and cap low
     - 80.9
     - 117.9
     - 91.5
     - 51.7
     - 19.0
     - 41.36
     - 36.12
     - 0.038
     - 0.902
   * - ff 1.98 V 85 C, res and cap high
     - 73.9
     - 103.1
     - 82.7
     - 59.4
     - 20.0
     - 43.59
     - 47.29
     - 0.040
     - 0.828
   * - sf 1.8 V 27 C
     - 78.7
     - 108.0
     - 82.2
     - 57.6
     - 16.2
     - 42.54
     - 45.62
     - 0.021
     - 0.902
   * - fs 1.8 V 27 C
     - 75.5
     - 105.7
     - 81.2
     - 48.6
     - 15.6
     - 42.29
     - 49.06
     - 0.033
     - 0.896
   * - ff 1.98 V -40 C, res and cap low
     - 66.4
     - 100.5
     - 73.0
     - 54.6
     - 11.5
     - 41.34
     - 44.64
     - 0.019
     - 0.900
   * - ff 1.62 V -40 C, res and cap low
     - 76.9
     - 105.6
     - 77.4
     - 54.4
     - 14.1
     - 41.47
     - 46.40
     - 0.034
     - 0.898
   * - ff 1.62 V 85 C, res and cap low
     - 73.9
     - 106.4
     - 79.3
     - 49.4
     - 13.7
     - 41.54
     - 44.80
     - 0.043
     - 0.894
   * - ss 1.98 V -40 C, res and cap high
     - 80.9
     - 108.2
     - 83.1
     - 59.6
     - 18.5
     - 43.46
     - 47.05
     - 0.028
     - 0.855
   * - ss 1.98 V 85 C, res and cap high
     - 79.9
     - 108.4
     - 85.4
     - 54.4
     - 19.2
     - 43.41
     - 44.95
     - 0.026
     - 0.895
   * - ss 1.62 V 85 C, res and cap high
     - 88.5
     - 120.0
     - 93.2
     - 55.8
     - 23.8
     - 42.13
     - 45.77
     - 0.035
     - 0.897
   * - tt 1.98 V -40 C
     - 73.0
     - 103.8
     - 77.8
     - 57.0
     - 14.8
     - 42.52
     - 46.63
     - 0.032
     - 0.865
   * - tt 1.98 V 85 C
     - 73.0
     - 104.4
     - 80.3
     - 52.0
     - 15.3
     - 42.39
     - 46.02
     - 0.027
     - 0.895
   * - tt 1.62 V -40 C
     - 85.8
     - 113.5
     - 86.2
     - 57.9
     - 19.5
     - 42.68
     - 43.30
     - 0.032
     - 0.900
   * - tt 1.62 V 85 C
     - 81.4
     - 112.2
     - 86.0
     - 52.5
     - 18.1
     - 41.82
     - 46.06
     - 0.037
     - 0.896

Every case meets its rows and every sample passed the premise check. The
smallest margins are ota1's 66.4 degrees at ff 1.98 V -40 C with low res
and cap, the common-mode loop's 48.6 degrees at fs 1.8 V 27 C and the
supply rejection of 36.12 dB at ss 1.62 V -40 C with low res and cap. No
first-stage common mode left the VCM pin by more than 0.043 V after the
dip. In four cases the second stage came within 0.17 V of ground in the
hold run and pulled the pin down to between 0.83 and 0.87 V, and the
first stage followed it. Each ota_loop case took 1.4 to 2.2 CPU minutes, each ota_step
case 1.2 to 1.4 and each fs case 4.8 to 5.9, three at a time.

9. Drawn first stage
====================

9.1 Output current of the extracted stage
-----------------------------------------

Bench ota_step reads the output nfet current of ota1 at the measured
cycle. In the extraction the amplifier is flat and that nfet comes as 20
fingers, so the bench now finds the level-shift nets and the fingers in
the netlist it is given. Magic draws about half of the fingers with source
and drain exchanged, and a first version that took the drain terminal's
sign read 0 uA. ngspice gives each finger's current in its conducting
direction, so the fingers are now summed as they are. tests/test_step_names.py
holds the name handling to a known answer and to six garbled netlists.

9.2 Settling margin of the extracted stage
------------------------------------------

The common-centroid array feeds the rails through 17 full-width bars, which
raised the extracted wiring on each summing node from about 219 to 323 fF
(I and Q within 1.2 fF of each other). ota_step on the extraction reads
18.02, 29.94 and 13.64 ns at tt, ss_cold and ff_hot (run E), so
stage1_settle held at ss_cold by 0.06 ns.

The trim units were then moved beside their fixed plates (note 9.4 gives
the arrangement), and every plate bar now reaches only as far as its last
plate. The summing nodes carry 262 to 265 fF of extracted wiring and the
outputs 499 to 521 fF (549 to 566 fF before). ota_step on the extraction
reads 18.16, 30.40 and 13.94 ns at tt, ss_cold and ff_hot (trial runs of
2026-12-20 on commit db25808, Magic's separate fingers), so stage1_settle
misses at ss_cold by 0.40 ns. Trial runs at ss_cold separated the two
changes: the shorter Ci bars alone read 30.08 ns and the moved trim units
with full-length bars 30.34 ns. Lighter summing nodes therefore buy no
settling time. The bit nodes of the trim arrays now carry 39 to 137 fF of
wiring (11 to 33 fF before), and bit 4, which is on at the bench's
mid-code, charges it through a one-finger switch. That path is the likely
cause, but no run has isolated it. The row stays open, and the remedy
belongs to the amplifier and its switches, not to the wiring.

9.3 Layout fault in a trim array
--------------------------------

The planted layout fault puts the via of one bit-3 unit of the Q rail's Cs
trim onto the bit-2 lane beside it in layout/cap1.tcl, so bit 3 has seven
units and bit 2 five. The array cell cap1 is drawn once and placed for the
n and the p plates, so both sides of the Q rail carry the slip, as the
same slip in a shared cell would on a chip. LVS of the drawn stage fails
on it (trial run of the helper branch with `--only lvs`).

9.4 Trim arrays beside their plates
-----------------------------------

The trim arrays were first drawn at the ends of the switch rows, 15 to 100
um from the plates they trim, so a gradient moved them apart from their
fixed plates. Each five-bit array of Cs1 and Cc1 (the Q rail's and the I
rail's tied copy) is now split into four quarters of eight unit places,
one directly above each fixed Cs or Cc plate of its own rail in cap1. Every
quarter holds four units of bit 4, two of bit 3 and one of bit 2, and its
spare place holds bit 1 in column a, and in column b bit 0 on the rail's
own half and nothing on the other half. Each quarter sits 1.6 um above its
plate, about 11 um centre to centre for Cs and 13 um for Cc. Bits 1 to 4
of I and Q share the array centre, as the fixed plates do, while the
single unit of bit 0 sits on the left for I and mirrored on the right for
Q. The trims and trimc cells now hold only the switches, and the bit nodes
leave them for a band of 20 bit tracks between the bars and the plates.
The stage has 420 MIM instances as before and is 673.95 um by 380.30 um.

9.5 Extracted fingers too costly to simulate
--------------------------------------------

The sign-off's flat extraction of the drawn stage holds 1,152 transistors
against the 392 of its schematic, because Magic extracts every gate stripe
of a multi-finger device as a device of its own (the output nfet of each
ota1 as 20). ota_step on that netlist took 13.7 to 16.3 CPU minutes a
corner against 8.2 to 8.5 on the schematic (run E), and the modulator and
first-stage benches would have grown in proportion. The models
configuration now simulates the extraction with the parallel fingers of
each transistor written as one device with nf fingers, the total width and
the summed junction areas (make pex, hoaquad/pex.py), as the schematics
write them. That gives back the 392 transistors with every extracted
capacitance, and ota_step at tt took 7.0 CPU minutes. The sign-off matches
each merged netlist to its schematic before it simulates it. The drawn
stage's own configuration keeps Magic's separate fingers.

The two forms are the same device only at tt. The kit's ss and ff corners
shift a transistor by its instance width, so one device of 60 um with
nf = 20 and 20 devices of 3 um differ at ss -40 C by 7 % in drain current
(48.6 against 45.3 uA at 0.71 V on the gate) and at ff by 6 %, while at tt
they agree to six digits (trial decks). The kit's binning takes W / nf in
both forms, so the difference is not a bin edge. Writing the fingers as
m = 20 copies reproduces the separate fingers exactly, but all copies then
share one mismatch draw, which overstates the mismatch of every merged
device by the square root of its finger count in the first-stage samples,
so the nf form was kept. ota_step reads 18.04, 30.98 and 13.82 ns at tt,
ss_cold and ff_hot on the merged stage against 18.02, 29.92 and 13.64 ns on
the separate fingers (trial runs of 2026-12-20 on the layout of commit
4155705), so ota_settle at ss_cold
depends on this choice by 1 ns and is listed in signoff/pending.

Bench ota_loop probes the output devices of ota1 by their schematic names
(xmpo1, xmno2), which the extraction does not carry, so its first run on
the merged ota1 failed with no such vector. A merged device of a leaf cell
now takes the name, and the drain and source order, of the one schematic
transistor on the same model and nets, and the 64 transistors of ota1 all
find theirs. The shorted dummies beside the tail, which the schematic does
not hold, keep Magic's names. Before the order was taken from the
schematic, xmno2 came out with drain and source exchanged and the loop
bench read an output-stage headroom of -742 mV.

9.6 Drawn fingers of ota1 differ from its schematic
---------------------------------------------------

The merged extraction showed that 13 transistors of ota1 are drawn with
another finger count than the schematic gives them, with the same total
width, which LVS accepts. The output devices are drawn as 20 fingers (the
schematic has 40), the input pair as 12 (6), the tail as 14 (28), the fold
sources as 20 (19), and MN7 to MN10 as 2 and 4 (1 and 10). The kit bins by
finger width, so the drawn amplifier is not the simulated one. A trial that
gave the merged extraction the schematic's finger counts read ota_pm 58.6
degrees at ss_cold and cmfb_pm 41.5 degrees at ff_hot, against 59.9 and
43.0 degrees with the drawn counts and 86.4 and 46.7 degrees on the
schematic (bench ota_loop, trial runs). The ota_pm readings of this note
were made through the bench fault of note 9.8 and say nothing about the
amplifier. The common-mode readings were not touched by it: the common-mode
loop of the phase-1 fixture at ff_hot crosses at 38 MHz with 43.0 degrees
on the drawn counts and 41.5 on the schematic's, so the drawn fingers are
not its cause. cmfb_pm is listed in signoff/pending. The finger counts of
the schematic and the layout are to be made equal when the amplifier is
next changed.

9.7 First-stage figures on the extraction
-----------------------------------------

Bench fs on the extracted stage (CI run of commit 4bdd82c, fingers merged)
reads image ratios of 42.4 to 42.6 dB at tt, 43.0 to 43.6 dB at ss_cold and
41.4 to 41.5 dB at ff_hot, against 63.1 to 65.5, 56.5 to 60.9 and 63.0 to
64.3 dB on the schematic (run F). The five
samples of a corner agree within 0.6 dB, so the drawn stage carries a
systematic I/Q error of about 0.75 % at mid-code, which mismatch does not
move. The trim range of 6.2 % covers it, and the row's 40 dB still holds,
but no run has yet found which wires cause it. The wiring of the trim bit
nodes (note 9.2), bit 0 of I and Q on opposite halves of the array, and the
rail jumpers are candidates. The supply rejection reads 54.5 to 68.2 dB at
tt, 42.5 to 53.4 dB at ss_cold and 52.0 to 58.3 dB at ff_hot. A sample took
25.6 to 32.5 CPU minutes, against 17.7 to 22.7 on the schematic. The premise check refused ss_cold sample
4, whose supply run rang 1.51 times as strongly as its stimulus explains,
against 1.5, and no tt sample.

9.8 Loop gain of the drawn ota1 read through the common-mode injection
----------------------------------------------------------------------

On the extracted ota1, bench ota_loop crossed 0 dB at 1.8 GHz in phase 1
and 2.5 GHz in phase 2 at ss_cold, and printed ota_pm 91.4, 59.9 and 81.2
degrees at tt, ss_cold and ff_hot (run C). The loop gain printed point by
point (trial run of 2026-12-21 at ss_cold) read -0.22 dB at 10 Hz, where
the schematic reads 66 dB, and stayed within 10 dB of 0 dB up to 2 GHz.
The voltage-injection fixture of each loop also carried the 1 A
common-mode current into the CMFB sense node, because it served as the
live half of the common-mode measurement. In the AC solution that current
drives the output common mode to about 1e9 V. The schematic is exactly
symmetric, so none of it reached the differential outputs, but the drawn
amplifier is not, and at 10 Hz its summing nodes carried 4.5 + 13j V of
differential response against the 1 V injected. The bench now gives each
injection a fixture of its own (x?_c for the common-mode current). On the
extracted ota1 it reads ota_pm 73.7, 83.2 and 63.4 degrees with phase-1
crossovers of 285, 332 and 352 MHz, and the common-mode margins are
unchanged at 48.8, 56.0 and 43.0 degrees (run L, commit 793c7a8, bench
ota_loop at tt, ss_cold and ff_hot). ota_pm is met. cmfb_pm still missed
at ff_hot (note 9.9).

9.9 Common-mode margin of the drawn ota1 at ff_hot
--------------------------------------------------

On the extracted ota1 the common-mode loop of the sampling-phase fixture
kept 43.0 degrees at ff_hot, crossing at 38 MHz, against the 45 of
cmfb_pm and 46.7 on the schematic. Its CMFB transconductor MC had been
kept small (4/1 um) on the rule of the first cut that a low gm keeps the
common-mode loop slow and safe. AC trials on the merged extraction at
ff_hot (2026-12-21, MC and its 1:5 replica MNB6 changed together) showed
the opposite: with less gm the loop crosses lower and keeps less phase
(L 1.5 um: 39.2 degrees; L 2 um: 35.8 degrees at 24 MHz), and with more
it keeps more (L 0.75 um: 44.7; W 8 um: 45.4; W 12 um: 45.9; W 16 um:
45.9; W 8 um and L 0.75 um: 46.2 degrees). Halving the CMFB mirror
(MPD, MP3C and MP4C at 10 um) gave 43.3 degrees. The loop's phase rises
with frequency around its crossover, so the gain saturates near 46
degrees. MC is now 8/0.75 um in two fingers and MNB6 1.6/0.75 um in two
fingers, the same in the schematic and in layout/ota1.tcl, which keeps the
stage's area. The drawn stage passes DRC, LVS and extraction
(`signoff run signoff/stage1.toml --only lock,drc,lvs,pex`, 2026-12-21).
On the extracted ota1 bench ota_loop reads cmfb_pm 50.1, 60.2 and 46.3
degrees, ota_pm 73.6, 82.5 and 63.4 degrees, ota2_pm 95.1, 103.8 and
87.6 degrees and an output-stage headroom of 435, 280 and 380 mV at tt,
ss_cold and ff_hot (run L2, commit 957ec22). The row is met with 1.3
degrees to spare at ff_hot. Settling hardly moved: ota_step reads 18.16,
30.26 and 13.88 ns on the merged extraction (18.12, 30.70 and 13.86 ns
before) and stage1_settle 18.16, 30.52 and 13.80 ns on Magic's separate
fingers (18.16, 30.40 and 13.94 ns before), both from the CI run of commit
381366e (run D), so both rows still miss at ss_cold.


9.10 Drawn bias cell
--------------------

The bias cell is drawn by layout/bias.tcl in three rows and measures
48.39 um by 26.72 um (1293 um2). The six pfets of the mirror, all 4 um
long, stand in one row on a common centre line in the order M8, M9, M1,
M2, M10, M11, with a tied-off dummy of the output size at each end. The
core pair sits in the middle and the outputs pair off about it, so the
centroid of the outputs is that of the core pair. Below it the nfets of
the beta multiplier follow the order M4, M5, M3, M6, M7 between two
dummies, which puts the unit device M3 at the centroid of its four K
units. M14 and M15 and the stacked start-up pfets M12 and M13 complete
that row on the right. R1 runs along the bottom edge, with the nfet row
between it and the mirrors. Every transistor keeps the W, L and single
finger of the schematic, each in its own kit guard ring, and the four
dummies are dropped by LVS as shorted devices.

The kit's generator draws res_high_po only at five widths from 0.35 to
5.73 um, and R1 is 1 um wide. It is drawn with the 0.69 um generator and
its width limits opened. Both DRC decks accept it, and Magic extracts a
plain res_high_po of w = 1 and l = 42.3, which is the schematic's device.
Note that the kit characterises this resistor at its five widths only.

The models configuration simulates the sign-off's own extraction of the
cell, which holds every transistor as drawn. Bench startup gives the
figures below on it and on the schematic (commit 9b99f27, `signoff sim
signoff/hoaquad.toml startup --corner tt,ss_cold,ff_hot`, with and
without `--schematic`).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ratio (bias_start), extracted / schematic
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - ibias_ua, extracted / schematic
     - 9.977 / 9.952
     - 6.884 / 6.870
     - 13.907 / 13.866
   * - iout_change_pct, extracted / schematic
     - 0.302 / 0.302
     - 0.365 / 0.365
     - 0.263 / 0.263

Bench ota_loop at tt, with ota1 and bias both extracted, reads ota_pm
73.6, ota2_pm 95.1 and cmfb_pm 50.1 degrees and an output-stage headroom
of 435 mV (commit 9b99f27), the figures of note 9.9 at tt.

Three failures were met on the way.

1. Ring contacts at the generator's corners. Magic's full rule deck
   reported contact spacing and width errors and metal1 notches at the
   corners of M12's ring, which carried metal on its top and right
   sides, and of R1's ring, which carried it on all four. The generator
   places the contacts of two adjacent sides without regard to each
   other. Each ring now carries metal on opposite sides only (R1 on its
   two long sides), and a metal1 strap outside the right side of M12's
   ring ties M13's ring to M12's.

2. N-well gap. The well drawn between the start-up pair and the mirror
   row first covered only part of M12's well, which left a 0.24 um gap to
   the mirror row's well against the 1.27 um spacing of rule nwell.2a.
   The bridge now spans the whole width of M12's well.

3. Planted fault out of reach. The fault startup_kick_gate patched the
   schematic alone. Once bench startup simulated the extraction, a trial
   with the patch applied (commit c5df16c) read bias_start 1 at tt,
   because the drawn cell
   still had the kick gate on su and `signoff sim` simulates a drawn cell
   without matching it to its schematic. The patch now makes the same
   slip in layout/bias.tcl and the fault builds the layout too. With
   both, the faulted cell still passes LVS and bias_start reads 3.97e-7,
   6.87e-7 and 3.36e-7 at tt, ss_cold and ff_hot (trial on a copy of the
   tree at commit 9b99f27).

Magic exits with status 0 even when the script stops on a Tcl error, so
such an error shows only in build/layout/bias.build.log. The script
deletes bias.mag before it draws, which leaves a failed build without a
layout, and the sign-off then fails on the missing file.

9.11 First-stage benches on bench-driven phases
-----------------------------------------------

The fs and ota_step decks carried the clock generator (188 transistors) and
the DAC driver (92) beside the 392 of the stage, which cost CPU time and
kept stage1_settle from being judged while those cells are not drawn. The
deck (benches/stage1.sp) now drives the eight phases and the eight DAC
gates from pulse sources, each through the output resistance of the
inverter that drives it in clkgen or dacdrv. The DAC gates follow phase 1
with the held decisions, as dacdrv makes them (V_I = +1 on pi before the
flip, -1 on ni after it, V_Q = -1 on nq). The bias cell and the sampling
network of the second stage stay. The whole-modulator bench keeps every
block.

The timing is that of benches clkgen and dacdrv at their least
favourable corner (`signoff sim signoff/hoaquad.toml clkgen dacdrv --corner
tt,ss_cold,ff_hot`, commit b957149, schematic), which is ss_cold for every
value but the complement skew. Instants are VDDD/2 crossings, and the
edges are linear ramps whose 10 to 90 % time is the bench value shown.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
     - Bench-driven
   * - non-overlap (ns)
     - 1.58
     - 2.66
     - 1.19
     - 2.70
   * - early lead, ph1e and ph2e (ns)
     - 0.43, 0.44
     - 0.72, 0.71
     - 0.33, 0.33
     - 0.72
   * - CLK edge to late phase falling, rising and falling CLK (ns)
     - 1.21, 1.28
     - 1.70, 1.82
     - 0.98, 1.05
     - 1.80
   * - complement behind its phase (ns)
     - 0.061
     - 0.050
     - 0.060
     - 0.06
   * - phase edge, 10 to 90 % (ns)
     - 0.240
     - 0.315
     - 0.194
     - 0.32
   * - ph1 to DAC gate (ns)
     - 0.30
     - 0.44
     - 0.22
     - 0.45
   * - DAC complement skew (ns)
     - 0.054
     - 0.071
     - 0.049
     - 0.07
   * - DAC gate edge, 10 to 90 % (ns)
     - 0.168
     - 0.272
     - 0.136
     - 0.28

Each source resistor is the on-resistance at 50 mV of the final inverter's
weaker device, taken at ss_cold, where every device reads highest (trial
DC deck of the kit's devices at the sizes of xschem/clkgen.sch and
xschem/dacdrv.sch). The series resistor only slows the edges further, so
no edge is faster than the clock generator's.

.. list-table::
   :header-rows: 1

   * - Nets
     - Final inverter (pfet / nfet)
     - pfet at ss_cold
     - nfet at ss_cold
     - Resistor
   * - ph1 ph1e ph2 ph2e
     - 24 / 6 um
     - 161 ohm
     - 111 ohm
     - 161 ohm
   * - ph1b ph2b
     - 160 / 60 um
     - 24.0 ohm
     - 11.0 ohm
     - 24 ohm
   * - ph1eb ph2eb
     - 180 / 70 um
     - 21.4 ohm
     - 9.4 ohm
     - 21.4 ohm
   * - pi ni pq nq
     - 4 / 1.5 um
     - 996 ohm
     - 464 ohm
     - 996 ohm
   * - pib nib pqb nqb
     - 24 / 8 um
     - 161 ohm
     - 84 ohm
     - 161 ohm

The settling reading of ota_step changed with the bench. It measured from
0.5 ns before the midpoint of the falling CLK edge and took the final value
1 ns before the next edge. The DAC charge moves only when the phase-2
switches close, which the clock generator delays by 2.8 ns at tt and 4.3 ns
at ss_cold after the start of the falling CLK edge (table below), so that
delay was charged to the amplifier. The final value also hid what was left
of a slow tail at the end of the window. A single 4.4 ns time constant
needs 30.4 ns, and read against its value 1 ns before the next edge it
gives 28.5 ns (tests/test_benches.py).

The bench now stops the clock in phase 2 of the measured cycle and holds it
for 1.5 clock periods in both runs of the step, within one ngspice run.
Settling is measured from the instant at which ph2 crosses VDDD/2 in that
run, which comes before the switches conduct, to the last sample outside
0.1 % of the settled value, the mean of the step over the last 5 ns of the
hold. A record whose step still moves between its last two 5 ns spans by
more than a quarter of the tolerance is refused. The bench prints the ph2
instant after the start of the falling CLK edge (ph2_ns) and the step
(step_mv). The limit of 30 ns is unchanged.

The new deck was compared with the former one on the same circuits (the
merged extraction of the drawn stage, the present step.py and fs.py on
both, nominal runs). The new deck ran as `signoff sim signoff/hoaquad.toml
ota_step --corner tt,ss_cold -j 2` and `signoff sim signoff/hoaquad.toml fs
--corner tt,ss_cold --samples 0 -j 2` on commit 961840e. The former deck
(benches/stage1.sp of commit b957149) ran with the same commands from a
configuration outside the project that lists clkgen and dacdrv. For
ota_step its copy also took the pulse count of CLK and the instant of the
flip as parameters, so that the same reading applies. The runs of
2026-12-21 read as follows, with other runs beside them on the host.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, former
     - tt, new
     - ss_cold, former
     - ss_cold, new
   * - ota_step, settling (ns)
     - 15.12
     - 15.24
     - 26.20
     - 26.32
   * - ota_step, ph2 after the CLK edge (ns)
     - 2.77
     - 4.55
     - 4.33
     - 4.55
   * - ota_step, step (mV)
     - 298.5
     - 297.9
     - 299.2
     - 299.3
   * - ota_step, CPU minutes
     - 6.30
     - 3.03
     - 6.36
     - 3.31
   * - fs, image ratio (dB), trtol 14
     - 42.58
     - 42.63
     - 43.89
     - 42.91
   * - fs, supply rejection (dB), trtol 14
     - 56.19
     - 57.45
     - 44.91
     - 45.12
   * - fs, CPU minutes, trtol 14
     - 16.15
     - 4.72
     - 17.25
     - 4.62
   * - fs, image ratio (dB), trtol 7
     - 42.39
     - 42.59
     - 43.36
     - 43.78
   * - fs, supply rejection (dB), trtol 7
     - 54.93
     - 56.46
     - 44.54
     - 44.78
   * - fs, CPU minutes, trtol 7
     - 20.07
     - 6.49
     - 18.66
     - 4.66

Settling moved by 0.12 ns at both corners, and the new deck is the slower
of the two. The former deck read 18.16 and 30.26 ns with the former
reading (CI run G), so the reading alone moves ota_settle by about 4 ns at
ss_cold, most of it the clock generator's delay. At the bench's own
truncation tolerance (trtol 14) two figures moved by more than 0.5 dB: the
image ratio at ss_cold by -0.98 dB and the supply rejection at tt by
+1.26 dB. Both corners were rerun at trtol 7, the default, with everything
else unchanged. There the ss_cold image ratio moved by +0.42 dB between
the decks, while the tolerance alone had moved it by -0.54 dB on the
former deck and +0.87 dB on the new one, so that move is the numerical
error of bench fs at trtol 14 (note 7.6). The supply rejection at tt moved
by +1.54 dB at trtol 7 as well, so that move comes from the bench, and
the new deck reads it higher, which is the favourable direction.

Three more runs at tt without mismatch, with the one-rail reference of
note 5.17, at trtol 7 and with the drawn bias cell (`signoff sim
signoff/hoaquad.toml fs --corner tt --samples 0`, commit e5fdab4 and two
trial copies of its deck), show where the move comes from. The clock
generator's deck read 48.87 dB on the same reference (note 5.17, bias cell
from its schematic).

.. list-table::
   :header-rows: 1

   * - Deck
     - Supply output (mV)
     - Supply rejection (dB)
   * - bench-driven, ss_cold timing and resistors (the bench)
     - 0.0848
     - 51.19
   * - bench-driven, tt timing of the clock generator
     - 0.1021
     - 49.58
   * - bench-driven, tt timing, each line through its nfet's resistance
     - 0.0933
     - 50.37
   * - clock generator and DAC driver (note 5.17)
     - 0.111
     - 48.87

The phase instants explain most of it. At tt the bench opens phase 2 at
4.55 ns after the CLK edge where the clock generator does at 2.77 ns, and
the supply couples through several paths whose sum depends on where in the
ripple each phase samples. With the tt timing the move falls from 2.3 to
0.7 dB. The remaining 0.7 dB is not isolated. A lower line resistance
raises the figure again (50.37 dB), so the line impedance is not its
cause. At ss_cold, the binding corner, where the bench's timing is the
clock generator's own, the decks agree within 0.24 dB. The bench is kept
with the slowest timing of the three corners, and the residual move at tt
is listed in signoff/pending (fs_bench_phases).

The new deck takes about 3 CPU minutes a corner for ota_step and under 5
a nominal run for fs at trtol 14, against about 6 and 16 to 17 with the
clock generator and DAC driver.

The final bench (`signoff sim signoff/hoaquad.toml ota_step --corner
tt,ss_cold,ff_hot -j 1`, commit 961840e, merged extraction, one run at a
time beside others on the host) reads as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - settling (ns), at most 30
     - 15.24
     - 26.32
     - 11.50
   * - ph2 after the start of the falling CLK edge (ns)
     - 4.55
     - 4.55
     - 4.55
   * - step (mV)
     - 297.9
     - 299.3
     - 296.8
   * - level-shift error (mV)
     - -0.34
     - -0.36
     - -2.77
   * - output nfet current (uA)
     - 412
     - 213
     - 765
   * - CPU minutes
     - 2.51
     - 2.69
     - 2.81

ota_settle is met at every corner on the merged extraction, with 3.7 ns to
spare at ss_cold. In CI run H (commit 4f780fa, with the drawn bias cell)
ota_settle read 15.22, 26.30 and 11.50 ns, and stage1_settle, on Magic's
separate fingers in signoff/stage1.toml, 15.22, 28.26 and 11.42 ns in 11.7
CPU minutes a corner. The two forms of the fingers differ by 2 ns at
ss_cold, as note 9.5 found.

10. Open rows at the close of the corners
=========================================

The corners, the mismatch samples and the crossed corners were closed with
the rows below still missed. Each is listed in signoff/pending, and the
table gives the attempts recorded so far with the best figure of the
present circuits. The figures are from CI run G (commit c438e0a, extracted
stage) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 14 30 40 16

   * - Row
     - Best figure, present circuits
     - Attempts recorded
     - Next step
   * - ota_settle
     - 30.26 ns at ss_cold, fingers merged (27.1 ns on the schematic,
       29.94 ns on the extraction before the trim units moved, run E)
     - 1. faster level-shift refresh (notes 5.9 and 5.12), 2. Miller
       capacitor cut to 0.75 pF (note 5.14), 3. shorter plate bars and
       lighter summing nodes (note 9.2), and the CMFB change of note 9.9
     - the reading from the ph2 edge to a settled final value
   * - stage1_settle
     - 30.52 ns at ss_cold, Magic's separate fingers, and held open while
       cells of its bench are undrawn
     - the same three as ota_settle (notes 9.2 and 9.9)
     - the same reading, a bench of drawn cells only
   * - mod_swing
     - 0.609 V at ss_cold (0.457 V at ss_cold in run C at the default
       time steps)
     - none aimed at the swing yet (the time steps of note 7.6 moved the
       peak by about 0.1 V)
     - k1 of 0.25 with Ci, Cd, Cc and Cg2 raised (plan, section 9)
   * - fs_image
     - every measured sample meets 40 dB (40.92 dB at ff_hot), two of 15
       refused by the premise check
     - 1. stimulus started after the recovery (note 5.13), 2. reltol 3e-4
       (note 5.15), 3. image read through a Hann window (note 5.16)
     - the default truncation tolerance, then the shields of the drawn
       stage
   * - fs_psrr
     - every measured sample meets 34 dB (41.7 dB at ss_cold), the same
       two samples refused
     - the same three as fs_image
     - the one-rail reference and the default truncation tolerance
   * - swing_margin
     - 0.609 V against the 0.51 V that keeps 15 % of margin
     - none
     - as mod_swing
   * - fs_time_steps
     - supply figures moved by up to 8.3 dB at trtol 14
     - trtol 14 taken for the CI time (note 7.6)
     - the default truncation tolerance on the stage alone
   * - cpu_budget
     - 616 CPU minutes against 200
     - 1. looser modulator tolerances (notes 7.1 and 7.6), 2. the
       next-stage load as its sampling network only (note 7.3), 3. merged
       extracted fingers (note 9.5), and trtol 14 on bench fs (note 7.6)
     - the first-stage benches on the stage alone

No row in the table has been shown out of reach. Each stays open, and none
may stand at a release.

CI run H (commit 4f780fa), with the settling read from the ph2 edge, the
first-stage benches on bench-driven phases, the one-rail supply reference
and the drawn bias cell (notes 5.17, 9.10 and 9.11), met four of these
rows. ota_settle reads 15.22, 26.30 and 11.50 ns and stage1_settle 15.22,
28.26 and 11.42 ns at tt, ss_cold and ff_hot. Every first-stage sample
passed the premise check, and fs_image reads 41.37 dB and fs_psrr 38.45 dB
at their lowest. Their pending rows are removed. mod_swing reads 0.723 V
at ss_cold (note 7.7) and stays open with swing_margin. fs_time_steps is
replaced by fs_tolerance_check (note 5.17), and cpu_budget now stands at
376 CPU minutes.

CI run J (commit 6a84a8c), with the output current of note 5.18, met
mod_swing: 0.465, 0.568 and 0.433 V at tt, ss_cold and ff_hot. Its pending
row is removed, and swing_margin stays open at 0.568 V. fs_psrr reads
34.80 dB at its lowest (note 5.18), and cpu_budget stands at 369 CPU
minutes.
