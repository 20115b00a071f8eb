# Adaplex

Adaplex is a three-channel, time-multiplexed, second-order switched-capacitor delta-sigma modulator for IHP SG13G2 on 1.2 V sg13_lv devices. It is the rail-telemetry ADC of a power-management chip. The three channels are sampled together at 524288 Hz and converted one after another by one modulator clocked at 2.097152 MHz, which gives an oversampling ratio of 128 in a 2048 Hz band. Each channel has its own bank of integrating capacitors in both integrators, so every channel keeps its own noise-shaping state.

```
 inp1/inn1 -> [sampler 1] --\
 inp2/inn2 -> [sampler 2] ---[mux]--> [ota+cmfb, int1_bank] --> [int2_bank, ota+cmfb] --> [comparator] --> cmp
 inp3/inn3 -> [sampler 3] --/                 int1                        int2
 vrefp/vrefn -> samplers, int2_bank        bias -> vcmi, vcmo, bias currents
 clk, rst_n, cmp -> [sequencer] -> phases, selects, reference selects (through kit inverters), bit1..3, frame
```

## 1 Results

The table below holds every figure of the current design with the run that made it. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). The sign-off figures come from `signoff run signoff/adaplex.toml` and `signoff run signoff/int1_core.toml` on the chopped OTA1 (commit 6b90938, whose circuits, benches and model are those of this commit), where ota, cmfb and int1_bank are simulated from their extracted netlists and the other leaves from their schematics. int1_core ended in SIGNOFF PASS. A fresh-clone .ci/run of commit 2b9df1f with an empty HOME then ended in SIGNOFF PASS for both configurations (210 tests passed, 41 minutes on 8 cores) with the same figures, and took 1763, 1629 and 1902 s for the modulator bench at tt, slow and fast. adaplex ended in SIGNOFF FAIL only because the tt modulator bench stopped at density.py (Design notes, section 66), and its tt figures below were read again from its table with the repaired script and the model on the same parameters; every other row passed, and the faults were caught. A row of the specification that is not met, or not measured yet, stands in `signoff/pending` with its reason.

| Figure | Limit | tt | slow | fast | Bench | Netlist |
|---|---|---|---|---|---|---|
| Channel 1 density error, +0.5 FS, 64 frames from reset | 0.05 FS max | 0.031 | 0.031 | 0 | modulator | extracted core |
| Channel 2 density error, -0.25 FS | 0.05 FS max | 0 | 0.031 | 0 | modulator | extracted core |
| Channel 3 density error, +0.125 FS | 0.05 FS max | 0 | 0 | 0 | modulator | extracted core |
| Analog supply current, last 32 frames | 1.0 mA max at tt | 0.372 mA | 0.225 mA | 0.558 mA | modulator | extracted core |
| Integrator 1 peak differential swing | | 0.385 V | 0.387 V | 0.375 V | modulator | extracted core |
| Integrator 2 peak differential swing | | 0.209 V | 0.161 V | 0.212 V | modulator | extracted core |
| Integrator 1 step settling to 0.05% | 200 ns max | 97.5 ns | 148.4 ns | 69.7 ns | int1_step | extracted core |
| Integrator 1 error when the mux select opens (err_window_ppm) | | 3.7 ppm | 17.5 ppm | 18.6 ppm | int1_step | extracted core |
| OTA1 loop phase margin, lowest of three states | 55 deg min | 70.2 deg | 69.2 deg | 69.4 deg | ota1_loop | extracted core |
| OTA1 common-mode loop phase margin | 45 deg min | 83.6 deg | 83.4 deg | 84.1 deg | ota1_loop | extracted core |
| OTA1 output common mode against vcmo, worst state (cm_error_mv) | | 2.0 mV | 2.2 mV | 3.7 mV | ota1_loop | extracted core |
| OTA1 supply rejection, 10 Hz to 100 kHz, worst of 20 mismatch samples | 50 dB min | 67.2 dB (20 samples, 67.2 to 86.9 dB) | | | ota1_psrr | extracted core |
| OTA2 loop phase margin, lowest of three states | 55 deg min | 75.8 deg | 75.7 deg | 74.3 deg | ota2_loop | OTA2 schematic, core extracted |
| OTA2 common-mode loop phase margin | 45 deg min | 83.1 deg | 83.9 deg | 82.8 deg | ota2_loop | OTA2 schematic, core extracted |
| OTA2 output common mode against vcmo, worst state (cm_error_mv) | | 37.6 mV | 35.3 mV | 33.1 mV | ota2_loop | OTA2 schematic, core extracted |
| Bias settling to 1%, each bias output into a 2/1 um diode, worst of ramps of 1 us, 100 us, 1 ms and 10 ms | 20 us max | 0 us | 0.024 us (1 us ramp) | 0 us | bias_start | schematic |
| Model against transistors, channel 1 64-frame mean | 0.05 FS max | 0 | 0.031 | 0.031 | modulator | model and extracted core |
| Model against transistors, channel 2 | 0.05 FS max | 0 | 0.031 | 0.031 | modulator | model and extracted core |
| Model against transistors, channel 3 | 0.05 FS max | 0 | 0 | 0 | modulator | model and extracted core |
| SNDR at -6 dBFS in 2048 Hz, worst channel | 78 dB min | 81.9 dB | 82.7 dB | 78.4 dB | model | model, parameters from the extracted core |
| SNDR, stretch | 84 dB, gates nothing | 81.9 dB | 82.7 dB | 78.4 dB | model | model |
| Crosstalk, worst pair | -80 dB max | -99.3 dB | -105.4 dB | -81.9 dB | model | model |
| Sequencer testbench failures, alone and around the model | 0 max | 0 | | | sequencer_sim | Icarus |
| Sequencer outputs unknown after reset | 0 max | 0 | | | sequencer_sim | Icarus |
| Sequencer setup and hold slack at slow and fast, 5% derate | 0 ns min | 4.97 / 0.134 ns | | | sequencer_flow | OpenROAD |
| Sequencer detailed-route violations | 0 max | 0 | | | sequencer_flow | OpenROAD |
| Core step settling to 0.05%, core alone | 200 ns max | 91.4 ns | 140.7 ns | 65.1 ns | int1_core_step | extracted int1_core |
| Core error when the mux select opens (err_window_ppm) | | 2.4 ppm | 40.1 ppm | 13.7 ppm | int1_core_step | extracted int1_core |

The figures below have no row of their own. Those marked as characterisation are printed by the model bench in the same CI run, and the others were made by `signoff sim` with the bench and corner given, outside the CI run.

| Figure | tt | slow | fast | Bench | Netlist |
|---|---|---|---|---|---|
| OTA2 DC gain, lowest at 0 and +-0.2 V differential output | 57.3 dB | 58.6 dB | 56.5 dB | ota2_gain | schematic |
| Integrator 2 step settling to 0.1%, 0.25 V through Cr2 | 96.4 ns | 151.5 ns | 68.3 ns | int2_step | schematic |
| OTA1 flicker noise at 1 Hz, referred to its input, chopped out of band | 2.75 uV/rtHz | 2.51 uV/rtHz | 3.05 uV/rtHz | model (characterisation) | extracted core |
| OTA1 summing-node parasitic Cp per side | 2.78 pF | 2.63 pF | 2.92 pF | model (characterisation) | extracted core |
| OTA1 DC gain at 0 and 0.4 V differential output | 56.8 / 56.0 dB | 58.2 / 57.9 dB | 56.4 / 49.3 dB | model (characterisation) | extracted core |
| Integrator 1 carry-over into the next channel (carry1) | 5.0e-6 | 2.2e-6 | 4.0e-5 | model (characterisation) | extracted core |
| OTA1 offset left by the chopper, nominal (ota1_residual_mv) | 0.0000 mV | 0.0000 mV | 0.0000 mV | model (characterisation) | extracted core |
| Worst switch on-resistance, Cs1 path (budget 1 kohm) | 306 ohm | 394 ohm | 236 ohm | switch_ron | extracted core |
| Worst switch on-resistance, CMFB (budget 2 kohm) | 11.0 kohm | 266.5 kohm | 3.7 kohm | switch_ron | extracted core |
| Worst switch on-resistance, CMFB, 20 mismatch samples | | 2.38 Mohm | | make switch-ron-mc | extracted core |

A loop deck prints 0 for a state whose operating point is not a DC solution or whose OTA misbiases, and every state's margin, common mode and offset stand in its log. The blocks' shortest benches were also run at four crossings of the ranges (section 4).

## 2 Use

Three commands serve a new user. The first builds what the whole circuit needs and runs use case 1 (three rails converted from reset) on transistors at the typical corner, the second runs every check of a landing, and the third runs the crossings.

| Command | What it does |
|---|---|
| `make sim` | leaf netlists, layouts, extracted leaves and the sequencer from source, then the whole circuit from reset at tt for 64 frames (modulator bench); prints err_ch1..3, ianalog_ma, each integrator's peak swing, the run's time in seconds (run_s), the time points per simulated microsecond (points_per_us) and the MOS devices in the simulated netlist (devices) |
| `make check` | everything from source, the project's tests, `signoff run` on each configuration in signoff/, then the open items |
| `make crossings` | each block's shortest bench at the four crossings of section 4, from crossings/crossings.toml, which CI does not run |
| `make plots` | the datasheet's curves at tt (doc/*.png) from the int1_step and ota1_loop benches and from the model, with the parameters that the model bench characterised |
| `make seq-sim` | the sequencer's two Icarus testbenches, alone with a patterned comparator and in the loop with the model |
| `make flow` | the sequencer's place and route (section 6) |
| `make offsets` | each channel's input-referred offset over 20 fixed-seed mismatch samples at every corner (offset bench), with the mean and the worst sample of each corner |
| `make overload` | the stepped-overload run and the unmodified run at slow and fast, and the figures of section 8 |
| `make switch-ron-mc` | every switch's on-resistance at slow over 20 fixed-seed mismatch samples, worst sample of each class |
| `make centroids` | the centroid offset of every matched group in OTA1 and the array from the built GDS, 0.1 um at most |
| `make model-budget` | the model bench at every corner for its parameters, then the model on the same tones with its noise on and off and OTA1's chopper off and on, beside the ideal loop (section 7) |
| `make finger-op` | OTA1's operating point in the loop deck from the merged and the per-finger extraction at tt, which must agree within 1 mV |

`make sim` characterises the blocks at tt, converts use case 1 on transistors, runs the model without noise on the same inputs, and prints the agreement of each channel's 64-frame mean beside the transistor figures.

spice/adaplex.spice loads the sequencer from `$ROOT/build/seq.vvp`, which ngspice reads literally and in lower case, so a deck of one's own that includes the top level must give that line a lower-case path to build/seq.vvp once `make rtl` has built it. Otherwise ngspice warns that it cannot open the file and runs on with every bridge output low. The benches do this through scripts/decks.py, which links build/seq.vvp into the run folder as seq.vvp and loads it by that name.

Once `make all` has built everything, `signoff sim signoff/adaplex.toml modulator --corner slow` runs the same bench at another corner, and `--at frames=8` shortens it to about 21 us for design work. `make floor` runs the modulator deck's sequencer, bridges and drivers with the analog core replaced by its estimated gate loads (8 frames, tt) and prints its time points per microsecond. `make pictures` remakes the layout pictures.

## 3 Layout

Integrator 1's core is drawn: OTA1 (ota), its switched-capacitor CMFB (cmfb) and the three channel banks with their common-centroid array (int1_bank), placed in the assembly int1_core. Each leaf is drawn by its own KLayout script in layout/ from the kit's PCells, with shared helpers in layout/kit.py, and layout/int1_core.py places the three leaves and joins them on fixed tracks. `make layout` writes the leaves' GDS and `make core` the assembly's, both under build/gds/, which is never committed.

The matching is drawn as follows. OTA1's input pair is an ABBA quad in its own well inside a ring of dummies, whose upper tier is the lower one reversed. The NMOS sinks are interdigitated in rows of odd finger counts with end dummies and a dummy finger in the middle of each row, the PMOS top sources in one row whose drains run in ABBA order, and the cascodes are mirrored islands. The chopper's switches at the pair's gates have their own row under the quad, and those at the folding nodes stand between the NMOS cascodes, each row mirrored about OTA1's axis. The 24 units of 4 pF form a 4 by 6 grid in a ring of dummy strips tied to vss, with each bank's p and n groups on two point-symmetric pairs, so every group's centroid lies at the array's centre. Summing-side wires run on TopMetal1 and TopMetal2 with vss shields between banks, output-side wires run on Metal5 and Metal4, and the two cross only at right angles. In the bank every summing, output and input net runs between two shields, with buses and trunks of equal length on both nets of a pair.

Every bench of signoff/adaplex.toml simulates the three drawn leaves from their extracted netlists (capacitance only). `make extracted` runs `signoff extract` on each leaf and merges each device's fingers back into one instance with scripts/merge_fingers.py, which keeps every capacitor and drops shorted dummies, so OTA1's 425 extracted fingers, 69 of them shorted dummies, become 32 devices (make all's output). int1.spice adds the assembly's wires between the leaves (31, 31, 68 and 66 fF on sump, sumn, op and on), taken from the int1_core extraction at tt less the leaves' own. signoff/int1_core.toml judges the assembly alone with DRC, LVS and its extracted netlist, and plants one layout fault (a unit pair of bank 2 wired into bank 1), which LVS catches.

The pictures below are made from the built GDS by `make pictures` (scripts/layout_picture.py).

| Cell | Size | Picture |
|---|---|---|
| int1_core | 558.7 x 1045.6 um | doc/int1_core_layout.png |
| int1_bank | 554.2 x 652.1 um | doc/int1_bank_layout.png |
| ota | 297.1 x 304.3 um | doc/ota_layout.png |
| cmfb | 86.4 x 59.7 um | doc/cmfb_layout.png |

![int1_core](doc/int1_core_layout.png)

The leaves' scripts tag every finger and every capacitor unit with the name of its schematic device, as a text on layer 250/0, which no mask, DRC deck or extraction reads. A finger is named after the device whose gate, source and drain nets it joins, so a slip in the nets renames the finger rather than hiding behind the script's intent. `make centroids` runs scripts/centroid.py on the leaves' GDS. It finds the gate (poly over active) or MIM under each tag, checks each device's finger count against the schematic, and prints each matched group's offset: the distance between the two devices' area-weighted centroids for OTA1's pairs, and between a bank group's centroid and the centre of all 24 units for the array. It fails above 0.1 um or where a group, tag or finger is missing. The table below gives its output on the current layouts (make centroids).

| Cell | Group | Devices | Offset |
|---|---|---|---|
| ota | input pair | MPIP, MPIN | 0.000 um |
| ota | NMOS sinks | MNSP, MNSN | 0.000 um |
| ota | PMOS top sources | MPSP, MPSN | 0.000 um |
| int1_bank | each of the six bank groups | CF1P1 to CF3N4, four units each | 0.000 um |

Before the repair the input pair's centroids lay 33.120 um apart, the sinks' 0.974 um and the sources' 8.760 um (Design notes, section 61). tests/test_centroid.py runs the script on the built GDS, on a synthetic GDS of known centroids, and on a copy of layout/ota.py with the old mirrored quad planted (tests/cases/ota_quad_mirrored.patch), which it must fail.

Each p and n pair of the bank's wiring lies within 2.5 fF and OTA1's folding nodes within 3 fF of each other (signoff extract of each leaf). After the repair of Design notes section 61, fp and fn carry 329.3 and 331.5 fF, counting every extracted capacitor on each node. The assembly's op and on carry 304.6 and 296.1 fF, whose 8.5 fF difference is mostly coupling to vss in the assembly's own wiring. The shields cost some 4.5 ns of settling at slow (Design notes, section 37).

## 4 Crossings

Each block's shortest bench was run once at four crossings of the specification's ranges by `make crossings`, on the schematic netlists. ss_cold is ss at 1.08 V and -40 C with typical passives, ff_hot_low is ff at 1.08 V and 85 C, ss_bcs is ss at 1.08 V and -40 C with bcs passives, and ff_wcs is ff at 1.32 V and 85 C with wcs passives. The table below holds the results after the two fixes that the first run called for.

| Bench and figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| int1_step settle_ns (200 max) | 150.4 | 155.1 | 125.7 | 69.6 |
| ota1_loop pm_deg / cm_pm_deg | 58.5 / 70.0 | 57.7 / 77.1 | 57.6 / 70.6 | 58.2 / 71.1 |
| ota2_loop pm_deg / cm_pm_deg | 75.1 / 83.2 | 74.9 / 83.6 | 74.1 / 82.9 | 75.6 / 82.7 |
| comparator_char vos_mv / tdecide_ns | 3.57 / 0.79 | 5.29 / 0.28 | 3.57 / 0.79 | 5.68 / 0.22 |
| bias_start settle_us, worst of ramps 1 us to 10 ms, DC start-up with MN11 | 0.0086 | 0 | 0 | 0 |

The first run found integrator 1's step 2.6% short at ff_hot_low, because OTA1's NMOS cascodes left saturation there. Both of OTA1's cascode biases now come from replicas over devices in triode. The same run showed that bias_start took its expected current from the supply alone, and it now scales that current from a copy of the reference's resistor and the temperature. The ota2_loop and comparator_char rows come from the first run, before OTA1 changed.

## 5 Run time

The whole-circuit run holds 428 MOS devices and simulates 64 frames after reset, about 128 us. Its cost is set by the time points, because nearly all of its CPU time goes into device evaluation. The deck clocks the sequencer from a smooth 200 ps edge that sets no breakpoints, behind 100 ohm and 5 fF of pin load, and runs at reltol 1e-3 with trtol restored to 7 (ngspice lowers it to 1 for any XSPICE device). Each bank's park switches take their gates from the bank's own output-side driver, so no driver is spent on them.

The table below gives the run at each corner on one thread in the signoff run of the chopped OTA1 (modulator bench, extracted core), which shared the machine with a second whole signoff run. At tt the bench stopped at density.py (Design notes, section 66), and its figures were read again from its table, which does not print the characterisation's time. Run time is counted from the deck being written to the waveform table being written, and time points are the accepted and rejected points of the transient. The bench also characterises the blocks first and runs the model on use case 1 afterwards, which adds the characterisation's time and about 2 s.

| Corner | Run time | Characterisation | Time points per simulated us | MOS devices | Product |
|---|---|---|---|---|---|
| tt | 2130 s | not printed | 1400 | 428 | 5.99e5 |
| slow | 2044 s | 252 s | 1293 | 428 | 5.54e5 |
| fast | 2339 s | 249 s | 1499 | 428 | 6.42e5 |

The budget is what CI can carry: each corner within 30 minutes on one thread, which is a product of time points per simulated microsecond and devices of 7.0e5 or less, and all bench times within 200 minutes of one core. The modulator bench prints the product as points_devices, and every corner meets it. The run times above were taken with the other configuration and an offset sweep running beside them on the same 8 cores, and each corner took 31 to 35 minutes, so the 30-minute budget is missed under that load and stands in the open items. The split reset lines, their drivers and the overload pins added 20 devices to the 396 of the first signed-off design. The first cut (pulse clock, reltol 1e-4, 405 devices) took 2716 to 2775 s a corner and 3170 points a microsecond at tt.

The deck parameter drive_delay (0 in the rows) delays every switch driver by stretching the bridge's edges, so a run can be shown not to hang on one strobe's timing. `SIGNOFF_FRAMES=8 signoff sim signoff/adaplex.toml modulator --corner fast --at drive_delay=1e-9` ran through in 361 s at 1522 points a microsecond, and each channel's density matched the model's over the 8 frames.

CI runs its two configurations side by side. The fresh-clone run of .ci/run on commit 0aff8df took 45 minutes on this 8-core machine with an empty HOME, beside the 4-core offset sweep of section 8, and used 141.5 minutes of CPU in all, within the 200-minute budget. A 2-core machine, where signoff runs two benches at a time, is estimated at some 75 minutes, and CI misses the specification's 30-minute aim on either machine.

## 6 Sequencer place and route

`make flow` places and routes the sequencer (adaplex_seq) with the kit's stock OpenROAD flow on sg13g2_stdcell, in build/flow on two cores, with timing repaired at the slow and the fast Liberty corner. The final database is then timed again in OpenSTA with the committed constraints (flow/constraint.sdc) at both corners with 5% early and late derates. The constraints state a 29.802 ns clock whose falling edge sits at half the period, because registers load on both edges, and every output is budgeted against both edges so that it settles within half a tick. The comparator input cmp has an input delay of 8 ns, an allowance for the strobe's delay and the latch's regeneration that has not been taken from the comparator bench. Both corners read the flow's one extracted parasitics file (nominal RC). The flow's own `make lvs` fails as installed and is not run, and the routed sequencer is not checked by DRC or LVS here.

The table below gives the figures of the sequencer_flow bench run through `signoff sim`, which took 97 s and placed 593 cells with the overload watch's run and clean counters (make flow).

| Figure | Limit | Value | Corner |
|---|---|---|---|
| Worst setup slack | 0 ns min | 4.97 ns | slow |
| Worst hold slack | 0 ns min | 0.134 ns | fast |
| Detailed-route violations | 0 max | 0 | |

## 7 Model

The real-number model (model/) is SystemVerilog with real numbers and runs in Icarus Verilog 13 (`iverilog -g2012`), the simulator that already builds the sequencer for d_cosim. Icarus was chosen because it takes real ports, reads the parameters as plusargs and draws a seeded normal variate, so the model runs repeatably from a fixed seed with no C++ build, and the sequencer drives the same ports in the bench around the model. The model holds one state for each channel in each integrator and acts on the sequencer's own outputs. Its parameters, listed below, come from five characterisation decks (benches/char_*.sp) that scripts/characterise.py runs at the bench's own corner, with the extracted core, and writes into model_params.txt.

| Parameter | Deck | Meaning |
|---|---|---|
| a1, tau1_ns, slew1_v_per_us, carry1, retain1, retain2 | char_carry | integrator 1's charge gain, time constant and slew, the carry-over into the next channel and each integrator's retention over a frame |
| gain1_*, gain2_* | char_ota_gain | each OTA's DC gain at 0, 0.1, 0.2, 0.3 and 0.4 V differential output |
| cmp_offset_mv, cmp_hyst_mv | char_comparator | the comparator's offset with its sign and its hysteresis |
| ktc_v2, cs1_pf | char_ktc | the sampling kT/C per sample and Cs1 |
| white_v2, flicker_v2_1hz, cp_pf | char_noise | integrator 1's transfer white noise, OTA1's flicker noise from its own devices and the summing-node parasitic |

The model bench (scripts/model_bench.py) characterises the blocks and then runs the model with three -6 dBFS tones at bins 25, 35 and 45 of 2^18 for 2^18 frames after 1024 settling frames, and scripts/spectrum.py prints the worst channel's SNDR and the worst pair's crosstalk. The characterisation takes some 55 s and the model some 75 s a corner on one thread (CI run). The modulator bench (scripts/modulator_bench.py) characterises the blocks, runs the transistor deck and then the model without noise on use case 1, and prints agree_ch1..3. `python3 scripts/run_model.py sndr --params FILE` or `uc1 --params FILE` runs the model alone on a parameter file, such as the test case tests/cases/model_params_tt.txt.

OTA1's chopper is in the model and on by default, as in the circuit. One line of model/adaplex_model.sv (`int  chop = 1;`) sets the default, and the plusarg +chop=0 (`run_model.py --chop 0`) turns it off. The characterisation measures OTA1's offset in both chopper states (char_residual) and gives the model their mean as ota1_residual_mv, 0.0000 mV at nominal. The chopper's phase is low after reset and toggles in slot 1's eq tick of every frame, the first frame included. OTA1's offset and flicker are multiplied by its sign (+1 or -1) at every transfer, while the switches' residual offset (ota1_residual_mv, default 0 mV) keeps its sign, and both are referred to the input by (Cs1 + Cp)/Cs1. The loop testbench checks that the phase changes exactly once a frame before the frame's first transfer when the sequencer drives the model.

The error that is not noise is read from the model with its noise off. The table below gives the worst channel's SNDR on the model bench's three tones (`make model-budget`, parameters from the model bench at each corner on the extracted core of the unchopped OTA1 with its 960/1 um pair, seed 1). The ideal loop keeps the corner's comparator offset and sets every other non-ideal term and the noise to zero, so it gives the loop's quantization limit. With the noise off the chopper changes nothing, because the characterisation gives no OTA1 offset.

| Corner | Ideal loop | Noise off | Noise on, chop 0 | Noise on, chop 1 |
|---|---|---|---|---|
| tt | 84.72 dB | 84.61 dB | 80.68 dB | 81.96 dB |
| slow | 84.82 dB | 84.61 dB | 81.85 dB | 82.49 dB |
| fast | 84.38 dB | 82.19 dB | 78.66 dB | 79.73 dB |

At fast the gain curve, leak, carry-over and settling add 2.2e-9 to 2.8e-9 of the signal power to a channel (ideal loop against noise off, channel by channel), which alone would allow 85.5 to 86.6 dB. With the chopper on, the in-band parts at fast are the transfer white noise (1.16e-10 V^2), quantization (1.14e-10 V^2), the error that is not noise (8.1e-11 V^2) and kT/C (2.3e-11 V^2), which add up to the 79.7 dB that the model prints, so the flicker is gone and the white noise referred by today's Cp is the largest part (Design notes, section 62).

## 8 Start-up, overload and offset

The bias starts from a DC start-up of three devices. MP12 (0.15/40 um) pulls a start node towards vdda, MN13, a copy of the core's diode MN1, pulls it down with the core's current, and MN14 pulls pg low while the start node is high, so the start-up injects at any ramp rate until the core carries more than MP12's current. It then draws 0.14, 0.11 and 0.18 uA at tt, slow and fast, measured before MN11 was removed (Design notes, section 50). The shunt MN11, which had held the zero-current state, is removed and RS is 64.7 um for 15 uA at tt (Design notes, section 51). bias_start meets its row at ramps of 1 us, 100 us, 1 ms and 10 ms at every corner (table of section 1), and the planted fault no_bias_startup, a sense device drawn like the pull-up so that the start-up never releases, reads 50 us at every corner and ramp.

The sequencer flags a channel whose decisions keep one value for more than 24 frames, because the model's longest run at plus and minus 0.8 FS with its noise is 17 (Design notes, section 54). In the channel's slot of the next frame its banks in both integrators are held open with eq on while their own reset line (rst1 to rst3) ties them to vcmi and vcmo, and ovl1 to ovl3 stay high until 64 clean decisions follow the reset. The table below gives `make overload` (channel 1 at +1.2 FS for 24 frames, then +0.5 FS, channels 2 and 3 as in use case 1, against the unmodified run, extracted core). Channel 1 recovers within its goal, but integrator 2's held bank 1 plate falls below vss some 12 frames before the flag and disturbs the other channels through its off switch, so the isolation goals are missed and stand in the open items (Design notes, section 59).

| Figure | Goal | slow | fast |
|---|---|---|---|
| Channel 1 recovery after the step | 16 frames max | 2 frames | 2 frames |
| Channels 2 and 3, largest change of integrator 1 and 2 states | 2 mV max | 250.4 and 288.9 mV | not measured |
| Channel 2 and 3 means, overload and reference | unchanged | -0.250 and -0.219, 0.125 and 0.125 FS | |
| Lowest held plate | -0.1 V min | -0.300 V | -0.169 V |

The fast figures come from a run made before the comparator had its wire loads, when the unmodified run at fast stopped at its first strobe (Design notes, section 60), so only the overload run's own figures stand there.

Each channel's input-referred offset is read by the offset bench, which converts a zero input for six frames from reset on the whole circuit and fits each channel's state steps against its decisions (scripts/offset.py). `make offsets` runs it over 20 fixed-seed mismatch samples at every corner, and the datasheet (section 5) gives the mean and the worst sample. The offset is untrimmed, and the model takes OTA1's offset as the parameter ota1_offset_mv.

## 9 Margin goals

The table below gives each goal of the margin work with its best figure, at its worst corner. None of them is a row of the specification, and every row stays met.

| Goal | Best figure | Run | Status |
|---|---|---|---|
| Bias starts after 1 us to 10 ms ramps at every corner | 0.024 us worst, each bias output into a 2/1 um diode | bias_start, CI run | met |
| CMFB switches 2 kohm or less in every mismatch sample at slow | 2.38 Mohm as built; 1.73 kohm in a third resizing that slowed the core's step to 210.0 ns | make switch-ron-mc; int1_core sign-off on a branch | missed after three attempts (Design notes, sections 49 and 53) |
| Output common mode within 10 mV of vcmo | 3.7 mV (OTA1, fast), 37.6 mV (OTA2, tt) | ota1_loop, ota2_loop, signoff run of the chopped OTA1 | met for OTA1, whose CMFB sinks were tripled; missed for OTA2 |
| Integrator 1 step within 155 ns at slow, core alone, and 250 ppm or less at the select's fall | 140.7 ns, 40.1 ppm; int1_step 148.4 ns with the chopper low and 148.9 ns with it high | int1_core_step and int1_step (`--at chop=1`), signoff run of the chopped OTA1 | met |
| SNDR at -6 dBFS 82 dB or more at every corner (model) | 78.44 dB at fast (82.0 at tt) | model bench, signoff run of the chopped OTA1 | missed after three pair sizes (Design notes, sections 63 and 65) |
| OTA1 DC gain 66 dB or more out to 0.4 V at fast | 49.3 dB at 0.4 V, 56.4 dB at 0 V | characterisation, fast | missed; the model's SNDR follows the carry-over, not this gain (Design notes, section 63) |
| OTA1 phase margin 60 deg or more in every state and chopper state | 69.2 deg at slow with the chopper high, 69.4 deg at fast with it low | ota1_loop at every corner with chop 0 (signoff run) and chop 1 (`--at chop=1`), extracted core | met |
| Cp 2 pF or less a side | 2.92 pF at fast | characterisation | missed; the 180/1 um pair met it at 1.82 pF but raised the carry-over and lost the SNDR and crosstalk rows at fast |
| Matched groups centred within 0.1 um | 0.000 um in every group | make centroids | met |
| Overload recovery within 16 frames | 2 frames | make overload, slow and fast | met |
| Other channels within 2 mV during an overload | 288.9 mV | make overload, slow | missed |
| Held plates within 0.1 V of the rails | -0.300 V | make overload, slow | missed |

## 10 Tools

The project needs the tools below on PATH and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| xschem | leaf netlists |
| KLayout with its Python module | leaf and core layouts from the kit's PCells |
| ngspice 45 | benches, with d_cosim for the sequencer |
| Icarus Verilog | sequencer simulation and co-simulation |
| OpenROAD flow scripts (ORFS) with OpenROAD and Yosys | the sequencer's place and route, from $FLOW_HOME (default /opt/orfs/flow) |
| Python 3 with numpy and pytest | measurement scripts and their tests |
| matplotlib | the datasheet's curves (make plots), outside CI |
