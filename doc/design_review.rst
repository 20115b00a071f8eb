=============
Design review
=============

1 Findings
==========

The plan was read before any circuit work by a reading that had only the specification and the plan. Concrete cases were worked through it, and each fault was reported with its failing case. The plan was then fixed, and no limit was eased. The table below lists each finding with its severity, its fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With a1 = 0.5 a +0.5 FS input from reset drives integrator 1 to 0.625 V differential and a -6 dBFS sine to 0.68 V, beyond OTA1's swing at 1.08 V.
     - blocker at slow
     - a1 = b1 = 0.25, a separate input capacitor (g2 = 0.5) and reference capacitor (b2 = 0.25) in integrator 2, so the peak swings are 0.34 V and 0.26 V.
     - modulator bench prints int1_swing_v and int2_swing_v at every corner (0.35 to 0.37 V and 0.16 to 0.21 V for use case 1). The model bench's gain deck prints each OTA's gain at 0 to 0.4 V differential, and the model prints each integrator's peak at -6 dBFS (0.34 V and 0.26 to 0.27 V at every corner).
   * - R2
     - OTA1's summing node (about 1 pF) hands each channel's state to the next bank, which puts a -6 dBFS tone of channel 1 on channel 2 at -75.6 dB.
     - blocker for crosstalk
     - Each OTA's inputs and outputs are shorted (eq) while no bank is connected on the summing side. Carry-over budget 3e-5 referred to the input.
     - carry-over deck of the model bench (carry1 of 3.6e-6, -4.3e-6 and 2.4e-5 at tt, slow and fast, the first two at the deck's numerical floor), feeding the crosstalk row: -100.4, -98.0 and -86.6 dB (model bench).
   * - R3
     - 2 kohm in the Cs1 path, wcs capacitors and a 194 ns window give 225 to 270 ns of settling at slow.
     - blocker for int1_settling
     - OTA1 gm 450 uS at slow, phase margin 65 deg, 1 kohm or less in the Cs1 path, 0.4 pF of wiring in the budget.
     - int1_step at every corner, on the extracted core once it is drawn.
   * - R4
     - A deselected bank's output plate floats and follows OTA1's output through off-state leakage at 85 C, about -48 to -68 dB of crosstalk.
     - major
     - Each deselected bank's output plate is parked at vcmo by its own switch (pk1..pk3).
     - carry-over deck of the model bench at every corner, which holds bank 1 through two slots while OTA1 swings some 0.25 V with the other channels; at fast it reads carry1 = 2.4e-5 and retain1 = 0.99873, and crosstalk is -86.6 dB (model bench, fast).
   * - R5
     - The first decision after reset is made on exactly 0 V, and dyadic inputs return to exact ties every 8 samples, which moves channel 1 by 0.031 FS.
     - major
     - Comparator with a deliberate offset of about 5 mV, taken into the model.
     - agree_ch1..3 at every corner (at most 0.031 FS, modulator bench) and the model test of an exact tie after reset (tests/test_model.py). The comparator's offset is measured with its sign by the characterisation (4.6, 3.6 and 5.7 mV at tt, slow and fast).
   * - R6
     - A bias stuck at zero or a dead integrator shows a flat output that already sits at its final value, so two benches could pass on nothing.
     - major
     - int1_step checks the settled step against Cs1/Cf1 after a long hold. bias_start times from the end of the ramp and checks the final current against its design value.
     - planted fault that removes the bias start-up, which fails bias_startup at tt and slow, and a planted exchange of channel 1's mux select polarities, which fails int1_settling (3000 ns printed at tt).
   * - R7
     - OTA1's noise was left out of the budget, which at the fast corner gives 82.8 dB in band with 3 pF.
     - minor
     - Cs1 = 4 pF, OTA noise in the budget, the model's noise from a .noise run of the whole integrator in its transfer phase.
     - model bench at every corner: the transfer-phase white noise is 9.9e-9, 6.2e-9 and 1.5e-8 V^2 per sample at the input at tt, slow and fast, and the model's SNDR is 80.7, 81.6 and 79.0 dB.
   * - R8
     - The whole-circuit run's CPU time was not estimated.
     - minor
     - A CPU budget for each corner on one thread, measured and recorded.
     - the modulator bench prints run_s, the run's time on one thread, at each corner. The README records 2716 to 2775 s, which misses the 15-minute budget and stands in the list of open items.
   * - R9
     - A bank opened on the edge that closed eq, so driver skew decided the overlap. One nanosecond of overlap discharges integrator 2 by 8% a frame and costs about 14 dB of SNDR.
     - blocker for SNDR
     - Summing-side and output-side bank switches driven separately, half-tick gaps around a one-tick eq, no summing-side switch closed while eq is on, no eq in the idle slot. The model applies each integrator's retention as a leak.
     - the sequencer's Icarus testbenches check that no summing-side bank switch is ever closed with eq, alone and in the loop with the model. The carry-over deck prints retain1 and retain2 at every corner (0.99873 and 0.99717 at fast), the model applies them, and a model test shows that retention below 1 lowers SNDR (tests/test_model.py).
   * - R10
     - Phase margin measured only in the transfer phase reads 65 deg, while at tick 8 (Cs1 and Cs2 off) the crossover rises about three times and the margin falls to about 37 deg.
     - blocker for ota1_pm and ota2_pm
     - Both loop benches run in phi2, in phi1 and at tick 8 with only the bank connected, and print the lowest margin.
     - ota1_loop and ota2_loop at every corner, each printing every state's margin in its log and the lowest as its figure. Both are met at tt, slow and fast (lowest 58.6 deg for OTA1 at fast on the extracted leaves, 74.0 deg for OTA2 at fast on the schematic).
   * - R11
     - Cs1 samples against vcmi, so OTA1's flicker noise is not cancelled. 7 uV/rtHz at 1 Hz gives 77.7 dB at -6 dBFS, while a model that adds one rms figure per sample prints 83 dB. The sampling phase's kT/C was missing.
     - major
     - A flicker budget of 3e-11 V^2 in band sets the input pair's area. The model adds OTA1's flicker noise as a fitted spectrum from a seeded generator, and the sampling kT/C from its own .noise run.
     - model bench at every corner: the model adds OTA1's flicker noise from a sum of eight seeded first-order sources fitted to K/f, and the sampling kT/C from its own .noise run of the sampler (2.2e-9, 1.6e-9 and 2.9e-9 V^2 a sample at tt, slow and fast). A model test holds the generator's spectrum to K/f within 1 dB from 32 to 2048 Hz.
   * - R12
     - A probe of 256 devices cost 0.04 s of CPU per device per simulated microsecond, so 500 devices would take about 40 minutes a corner.
     - major for CI time
     - 400 devices or fewer including the gate drivers, a 1 ns step limit, an 8-frame run while designing.
     - modulator bench prints run_s at each corner. With 405 devices the run took 2716 to 2775 s a corner.
   * - R13
     - eq empties the summing node's parasitic capacitance every frame, so OTA1's flicker noise and offset reach the input multiplied by (Cs1 + Cp)/Cs1, about 1.25.
     - major
     - Flicker budget of 1.66 uV/rtHz at 1 Hz at OTA1's input. The model refers OTA1's noise and offset by (Cs1 + Cp)/Cs1 with Cp from the netlist.
     - model test with 1 mV of OTA offset, which moves the input by 1.25 mV with Cp/Cs1 = 0.25 (tests/test_model.py), and the model bench at every corner, which measures Cp itself: 6.11, 5.57 and 6.60 pF, so the factor is 2.53, 2.27 and 2.83 (section 4 below).
   * - R14
     - The noise budget left out flicker noise. All three parts give 81.9 dB at -6 dBFS, so the 84 dB stretch row cannot be met from this budget.
     - minor
     - The budget states 81.9 dB and a 3.9 dB margin on the 78 dB row.
     - model bench and the datasheet's noise section. The model's quantization noise alone is 84.5 to 85.4 dB at -6 dBFS, so the stretch row is out of reach (section 4 below).
   * - R15
     - A 400-device run of 124 us takes about 33 minutes, past signoff's default time-out of 30 minutes, which would fail every density row.
     - minor, a blocker for CI if left
     - The modulator bench sets minutes above its measured slow-corner time.
     - modulator bench at every corner, with minutes = 90 above its measured 46 minutes, and its run time in the README.

2 Cases of the second reading
=============================

A second reading of the plan raised three cases, which are R9, R10 and R11 above. Each held for the plan as it then stood, and the plan was changed as the table says. The first is covered by the sequencer's own bench, the second by the three-state loop benches, and the third by the model bench.

3 Review of the first cut and of the plan for the drawn core
============================================================

The first cut on transistors was read as netlists, benches and waveforms, and its short benches were run again at the slow corner. The plan for the corners and the drawn core was then read once more against the kit's extraction path. Each finding below was shown with a failing case, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R16
     - OTA2 was the ota cell at a third of OTA1's current with OTA1's sizes, so its folding-node pole sat three times lower against its crossover. At slow its loop read 37.1 deg in phi1 and 37.0 deg at tick 8.
     - blocker for ota2_pm
     - OTA2 is its own leaf (ota2), sized for 89 uA, with a replica-biased NMOS cascode so that its folding nodes follow the sinks' saturation voltage.
     - ota2_loop at every corner: lowest margin 75.7, 76.0 and 74.0 deg at tt, slow and fast, common mode 82.7, 83.5 and 82.3 deg (schematic). ota2_gain and int2_step print OTA2's gain over the swing and integrator 2's settling.
   * - R17
     - ota1_psrr compared the output from vdda with the signal gain in a held phase, which integrates every leakage current for ever, and took its operating point from ngspice's transient fallback.
     - major for ota1_psrr
     - The figure is OTA1's input-referred rejection: the output from vdda ripple over that from a differential source in series with OTA1's inputs, in the same loop and state, with the operating point from op alone.
     - ota1_psrr, 20 fixed-seed samples at tt: 69.5 to 90.7 dB on the schematic. The deck's DC paths and what they add at 10 Hz are stated in the deck and in the design notes.
   * - R18
     - The whole-circuit run took 2716 to 2775 s a corner at 3170 time points per simulated microsecond, which would take some 92 minutes of CI on a two-core machine for the three corners alone.
     - blocker for landing on a two-core machine
     - The clock reaches the sequencer from a smooth source with no breakpoints, the modulator deck alone runs at reltol 1e-3 with trtol restored to 7, and each bank's park lines come from its own output-side driver, which leaves 393 MOS devices.
     - The modulator bench prints points_per_us, devices and run_s. On the schematic leaves it read 1405, 1295 and 1496 points per microsecond and 1439, 1334 and 1568 s at tt, slow and fast, with 393 devices and the first cut's density errors at every corner.
   * - R19
     - The loop decks' phi2 state failed their own offset check at slow for both OTAs, so the rows printed 0 whatever the margin.
     - major
     - The held-switch circuit's operating point never converged and fell back to a 10 us transient, which integrated the reference step onto the banks. The shared include adds 10 Gohm at every node so op converges, and a witness node fails any state whose operating point is a transient.
     - ota1_loop and ota2_loop at every corner print each state's witness, common mode and offset (offsets below 11 uV).
   * - R20
     - Magic extracts one device per finger, so the drawn leaves would bring the whole circuit from 405 to about 1187 devices and some 134 minutes a corner.
     - blocker
     - Each drawn leaf is simulated from the netlist that scripts/merge_fingers.py writes from signoff extract, with each device's fingers merged and every capacitor kept.
     - tests/test_merge_fingers.py. make extracted merges ota from 431 fingers (118 of them shorted dummies) to 22 devices and int1_bank from 251 fingers to 51 devices. The modulator bench counts the MOS devices of the netlist it simulates (393).
   * - R21
     - A planted fault in the OTA's schematic stops moving anything once the drawn OTA's extracted netlist is simulated.
     - major
     - The fault that must move the model's SNDR goes into a leaf that stays schematic (the bias leaf or the sampler).
     - planted fault sampler_cs1_halved in the sampler, which stays schematic, with fails = "spec:sndr".
   * - R22
     - At 1500 time points per microsecond a corner still takes some 21 minutes, and the clock's pulse source alone costs about 1000 points per microsecond in restarts after its edges.
     - major
     - The clock reaches the sequencer from a smooth source with the same 200 ps edge behind 100 ohm and the pin's load, which sets no breakpoints. The floor that the bridges leave is measured with the analog blocks idle.
     - make floor keeps the sequencer, bridges and drivers with the analog core replaced by its gate loads: 1426 points per microsecond over 8 frames at tt, against 1356 for the whole circuit over the same frames, so the logic sets the floor near the budget of 1500.
   * - R23
     - OTA1's flicker noise read 2.1 uV/rtHz at 1 Hz against the 1.66 of the budget, with the input pair giving 63% of the power and the CMFB sinks 22%.
     - minor
     - A rerun of the same measurement, from the devices' own flicker contributions in a .noise run of the phi2 state, reads 1.34 uV/rtHz, with the pair at 64% and the CMFB sinks at 22%. Longer CMFB sinks cut their share but slowed settling at fast (286.9 ns), so they were kept.
     - ota1_noise at tt, schematic (run outside the sign-off configuration), and the model bench's noise deck at every corner: 1.36, 1.27 and 1.46 uV/rtHz at tt, slow and fast on the extracted OTA.
   * - R24
     - A held-phase .noise run integrates gate-current and switch noise into the summing node for ever, ten times OTA1's own flicker below 1 kHz.
     - major for sndr
     - The model takes OTA1's flicker from the OTA's own device contributions, its white noise above the 1/f corner and the kT/C parts from their own runs.
     - the model bench's noise deck takes OTA1's flicker from the sum of OTA1's own device contributions and the white noise above 100 kHz across Cf1's plates, and a model test holds the kT/C and white parts to their parameters within 15% in band (tests/test_model.py).

4 Findings of the model work
============================

The characterisation decks and the model were read against the budgets of the plan once they ran at every corner. Each finding below was shown with its figures, and no limit was eased. These findings are numbered M1 to M4, apart from the review rows that follow.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - OTA1's summing-node parasitic is 6.11 pF per side at tt, not the 1 pF of the budget, so OTA1's flicker noise and offset reach the input multiplied by 2.53 and its in-band flicker is some 8e-11 V^2 against the 3e-11 of the budget.
     - major for sndr
     - None in the circuit, because the referred flicker is lowest where the pair's capacitance is near Cs1, and the pair sits close to that. The model refers OTA1's noise and offset by the measured factor, so the SNDR row carries the cost.
     - model bench at every corner, which prints cp_pf and the SNDR (80.7, 81.6 and 79.0 dB at tt, slow and fast).
   * - M2
     - OTA1's DC gain is 64.3 dB at tt and 63.4 dB at fast, below the budget's 66 dB, and at fast it falls to 55.7 dB at 0.4 V of differential output. A model that joined the gains at 0 and 0.4 V by a line read 78.00 dB at fast.
     - major for sndr
     - The gain deck prints the gain at 0, 0.1, 0.2, 0.3 and 0.4 V, and the model interpolates between them.
     - model bench at fast: 78.95 dB with the five levels (design notes, section 47).
   * - M3
     - The model's quantization noise alone is 84.5 to 85.4 dB at -6 dBFS, against the budget's 88 dB from the linear estimate, so the budget's margin of 3.9 dB on the 78 dB row is smaller and the 84 dB stretch row cannot be met by halving the white and flicker parts.
     - minor
     - None. The stretch row gates nothing and stays printed as missed.
     - model test that matches the ideal model with a direct iteration of the loop equations bit for bit (tests/test_model.py).
   * - M4
     - The CMFB's eight switches are the only minimum-length switches of the design and read 266.5 kohm (sense side) and 212 kohm (refresh side) at slow, against the 2 kohm of the switch budget.
     - major
     - None yet. Switches sized for 2 kohm (NMOS 8/0.35 and PMOS 16/0.18 um, then 7.5/0.35 and 15/0.18 um) let the refresh capacitor load OTA1 in the transfer, and the core then settled in 200.44 and 200.27 ns at slow against its 200 ns row, so the first sizes were kept (design notes, section 49). Refreshing in phi1 would remove the conflict.
     - switch_ron at tt, slow and fast, which prints every switch's worst resistance over its range; the miss stands in the open items.

5 Review of the signed-off design
=================================

The design as signed off was read as netlists, layout and benches, and short benches were run at the corners named. Each finding is a fault that no row sees, with its failing case. The specification is unchanged and no limit was eased. R27, R30 and R32 name the rework of OTA1 with a chopper, which follows this table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R25
     - The bias's only start-up was a capacitive kick, so after a 1 ms supply ramp at tt ibias1 ended at 0.035 uA against 15 uA, and after a 10 ms ramp at slow at 0.40 uA (bias_start, schematic). The shunt MN11 had been added so that the zero-current state held and the planted start-up fault was caught.
     - blocker
     - A DC start-up of three devices senses the core's current through a copy of MN1 and pulls pg low until that current passes a weak pull-up's current (Design notes, section 50). MN11 is removed and RS lengthened to 64.7 um for 15 uA at tt (section 51). The planted fault sizes the sense device like the pull-up, so the start-up never releases.
     - bias_start at ramps of 1 us, 100 us, 1 ms and 10 ms at every corner (worst 0.024 us, schematic), and the planted fault no_bias_startup, which reads 50 us at every corner and ramp.
   * - R26
     - The step benches printed the last crossing of 0.05% from the step's start, not the error when the mux select opens 193.7 ns after phi2 rises, where the core alone left 535 ppm at slow.
     - major
     - Both step benches also print err_window_ppm, the error at the select's fall.
     - int1_step and int1_core_step at every corner. Without MN11 int1_step reads 10.2, 333.9 and 14.6 ppm and the core alone 2.0, 399.3 and 6.0 ppm at tt, slow and fast (extracted leaves and core). The goal of 155 ns at slow is not reached (185.4 ns, core alone).
   * - R27
     - OTA1's current sits mostly in its pair, so a positive step slews with 17 uA at slow.
     - major
     - OTA1's tail current is split equally between the pair and the output branches, 50 uA a side at tt, so a full-scale transfer slews with equal current on both edges. Every size comment of the schematic follows the device print of the loop deck.
     - ota1_loop with print_devices=1 on the schematic, and int1_step and int1_core_step at every corner (README, section 1).
   * - R28
     - The CMFB's refresh switches read 135 kohm to 2.8 Mohm over 5 mismatch samples at slow.
     - major
     - Three resizings met 2 kohm in every sample but slowed the core's step at slow past its row (200.44, 200.27 and 210.0 ns), because OTA1's CMFB sinks restore its output common mode slowly after Cs2 pulls it down (Design notes, sections 49 and 53). The first sizes stay until OTA1 is reworked, and the miss stands in the open items.
     - make switch-ron-mc (switch_ron, slow, 20 samples): up to 400 kohm and 2.38 Mohm.
   * - R29
     - The vbref diode carries 5 uA where OTA1's CMFB sinks need 6.8 uA at tt, so the output common mode sits 30 mV above vcmo.
     - moderate
     - A 2.5/0.3 um diode at 10 uA held both OTAs within 5 mV at tt and slow (15.8 mV at fast), but the lower common mode cost the core's step 20 ns at slow (section 53), so the diode stays and the goal is open.
     - ota1_loop and ota2_loop print cm_error_mv: 29.3, 35.0 and 8.8 mV for OTA1 and 37.6, 35.3 and 33.1 mV for OTA2 at tt, slow and fast.
   * - R30
     - OTA1's input quad is not common-centroid, because the upper tier is the lower tier mirrored and renamed.
     - major
     - The upper tier is the lower one reversed with its nets kept, and the sinks and top sources were redrawn with their centroids together. scripts/centroid.py reads each finger's device name from the built GDS and fails beyond 0.1 um.
     - make centroids: every group of OTA1 and the array at 0.000 um; tests/test_centroid.py with the old mirrored quad planted as a patch, which the script catches.
   * - R31
     - No offset figure was given, and the model fixed OTA1's offset at 0.
     - major
     - The offset bench converts a zero input for six frames from reset on the whole circuit and fits each channel's state steps against its decisions, so each channel's input-referred offset is read without the integrator's gain. The model takes ota1_offset_mv as a parameter.
     - offset bench (scripts/offset.py with tests/test_offset.py), and make offsets over 20 mismatch samples at every corner (datasheet, section 5).
   * - R32
     - The SNDR row has 1.0 dB of margin at fast, because OTA1's noise is referred by 2.53.
     - major
     - OTA1 is chopped once a frame at 1.0 of slot 1, inside eq, at its input and at its folding nodes, and the model applies the chopper's sign to OTA1's offset and flicker. The pair is 360/1 um, which puts 2.92 pF on each summing node at fast, because a smaller pair raised the carry-over at fast (Design notes, section 63). The flicker leaves the band, but the SNDR at fast is unchanged within 0.3 dB, and the 82 dB goal is missed.
     - model bench at every corner; make model-budget.
   * - R33
     - An input beyond full scale wound both integrators up, and channel 1 returned to its density for good only 35 frames after the step at slow.
     - major
     - The sequencer flags a channel after a run of 25 equal decisions (the model's longest run at plus and minus 0.8 FS with noise is 17, Design notes, section 54), holds its banks open in its next slot while a reset pair a bank clears them, and drives ovlN until 64 clean decisions.
     - make seq-sim (both testbenches check the flag and the reset) and make overload: channel 1 recovers 2 frames after the step at slow and at fast.
   * - R34
     - An overloaded channel's held bank plate in int2 left the rails and disturbed the other channels through its off switch.
     - major
     - Not mended. The run-length flag comes at frame 25, while the plate passes -0.1 V after 11 frames (Design notes, section 59). A flag on integrator 2's level or another parking of the held output plate is needed.
     - make overload at slow: channels 2 and 3 move by up to 289 mV in integrator 2 and the lowest plate reads -0.300 V. The miss stands in the open items.
   * - R35
     - The 64-frame run at fast stopped with 'timestep too small' at a comparator strobe after a small change of a driver.
     - major for CI
     - The comparator had no wire loads on its latch and StrongARM nodes. With 1 to 2 fF estimated on each, the run that stopped at 3.682 us at fast (one reset a bank, a tie at the first strobe of channel 2) runs through.
     - modulator bench at fast, 64 frames; and the modulator bench at fast for 8 frames with every driver's delay raised by 1 ns through the deck parameter drive_delay, which ran through in 361 s with the model's densities (agree 0 on each channel).
   * - R41
     - A deck including the top level loads no sequencer, the bias settling figures named no load, and README section 3 kept a stale sentence.
     - minor
     - Stated in README sections 1 to 3 and datasheet section 5.
     - Design notes, section 68.

6 Reading of the plan for margin and modes
==========================================

Section 7 of the plan was read by one reviewer with the specification, the plan and the signed-off design. R36 and R39 belong to the rework of OTA1, R37 and R38 to the test source and the decimator, which follow.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R36
     - A smaller Cp raises OTA1's crossover while the folding-node pole stays, which can take the margin below 55 deg.
     - major for ota1_pm
     - The pair's capacitance fell from 6.55 to 2.92 pF a side, while the folding node keeps its pole above the crossover. The lowest margin at fast rose from 57.9 to 69.4 deg.
     - ota1_loop at every corner (the chopper states load the two sides alike, and both gave the same margins on the schematic at fast).
   * - R37
     - A test switch in series with each pin adds devices and series resistance to the sampling path.
     - minor
     - Moved to the test source, which enters through a second sampling gate.
     - testsrc_step and switch_ron, with the test source.
   * - R38
     - A 19-bit CIC word wraps at full scale.
     - major for the decimator
     - Moved to the decimator, with a 20-bit word.
     - the decimator's testbench.
   * - R39
     - The error that is not noise holds SNDR to about 81.7 dB at fast.
     - minor
     - The model shows that the SNDR at fast does not follow OTA1's gain but its carry-over (Design notes, section 63). The chopped OTA1 reads 56.4 dB at 0 V and 49.3 dB at 0.4 V at fast, and the 66 dB goal is missed. The error that is not noise is budgeted by make model-budget (README, section 7).
     - make model-budget; the characterisation's gain at five levels.
   * - R40
     - A budget of 1500 points per microsecond times 400 devices was already spent at fast, and side-by-side configurations gain nothing on 2 cores.
     - major for CI time
     - The budget is what CI carries: each whole-circuit corner within 30 minutes on one thread, a product of time points per microsecond and devices of 7.0e5 or less, and all bench times within 200 core-minutes. The modulator bench prints points_devices, and CI runs its two configurations side by side.
     - modulator bench at every corner (README, section 5).
