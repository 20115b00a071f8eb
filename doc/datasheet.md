# Adaplex datasheet

Adaplex is a three-channel, time-multiplexed, second-order switched-capacitor delta-sigma modulator for rail telemetry in a power-management chip, built in IHP SG13G2 on 1.2 V sg13_lv devices. Three hold capacitors sample their rails together at 524288 Hz, and one modulator clocked at 2.097152 MHz converts them one after another in a frame of four slots, the fourth of which is idle and carries the simultaneous sample. Each integrator keeps one bank of feedback capacitors for each channel, so every channel keeps its own noise-shaping state. The oversampling ratio is 128 in a 2048 Hz band, and three framed bitstreams leave the sequencer for a decimator that follows.

## 1 Design

Each channel obeys the loop equations below, with both integrators delaying, a noise transfer function of (1 - z^-1)^2 and a signal transfer function of z^-2.

    v1[n+1] = v1[n] + a1 (u[n] - y[n] Vfs)          a1 = Cs1/Cf1 = 0.25
    v2[n+1] = v2[n] + g2 v1[n] - b2 y[n] Vfs        g2 = Cs2/Cf2 = 0.5, b2 = Cr2/Cf2 = 0.25
    y[n]    = sign(v2[n] - vos)

The hold capacitor Cs1 of each channel is also the input and reference capacitor of integrator 1. It samples its rail in the idle slot and gives its charge to the channel's own bank of Cf1 in the channel's slot, with its plate switched to the reference that the channel's bit selects. Between two banks each OTA's inputs and outputs are shorted for one tick (eq) while no bank is connected on its summing side, so no charge of one channel is handed to the next. A deselected bank's output plate is parked at vcmo.

The blocks are listed in the table below. Leaf cells are xschem schematics, the levels above them are SPICE subcircuits, and the sequencer is synthesisable SystemVerilog.

| Block | Contents |
|---|---|
| sampler (three) | bottom-plate sampling transmission gates, Cs1 = 4 pF per side, reference switches |
| mux | transmission-gate 3-to-1 mux from the samplers' plates to OTA1 |
| ota | OTA1, fully differential folded cascode with a PMOS input pair of 960/1 um, 280 uA |
| ota2 | OTA2, the same topology sized for 89 uA |
| cmfb (two) | switched-capacitor common-mode feedback, one for each OTA |
| int1_bank | three banks of Cf1 = 16 pF per side with bank, park, reset and eq switches |
| int2_bank | Cs2 = 1 pF, Cr2 = 0.5 pF and three banks of Cf2 = 2 pF with their switches |
| comparator | StrongARM with SR latch and a deliberate offset of about 5 mV |
| bias | constant-gm reference on rppd with a DC start-up, vcmi = vdda/4 and vcmo = vdda/2 |
| sequencer | phases, selects, reference selects and the three framed bitstreams |

## 2 Changes from the published modulator

Adaplex carries the multiplexed modulator of the three-phase energy meter described in "Multi-channel sigma-delta A/D converter for an integrated power meter" (Mirković and Petković, sections 3 and 4) to SG13G2. That design keeps the original 524288 Hz sampling rate, adds sample-and-holds ahead of a 3-to-1 mux, and raises the switching rate four times to about 2.1 MHz, which its conclusion names as the limit of its existing OTA (7.3 MHz GBW and 5 V/us). Four things changed here.

- The supply is 1.2 V, so the swing budget is 0.25 to 0.83 V per side. The first integrator's coefficient is a1 = 0.25, with a separate input and reference capacitor in integrator 2, so integrator 1 stays within 0.34 V and integrator 2 within 0.27 V differential at -6 dBFS (model, every corner).
- The capacitors were rescaled for the fourfold rate and the noise budget. Cs1 = 4 pF sets the sampled kT/C, and Cf1 = 16 pF, Cs2 = 1 pF, Cr2 = 0.5 pF and Cf2 = 2 pF set the coefficients. Each transfer has 194 ns.
- The OTA is new. OTA1 is a folded cascode whose lowest loop margin is 70.2 deg at tt (ota1_loop, extracted), and its full-scale step settles to 0.05% in 97.5 ns at tt and 148.4 ns at slow (int1_step, extracted).
- OTA1 is chopped once a frame, at its input and at its folding nodes, inside the eq tick of slot 1, so its offset and flicker reach each channel at half the channel's sample rate. Its pair is then sized for gm and carry-over rather than flicker (360/1 um, Cp 2.78 pF a side at tt).

## 3 Pins

The pins are listed in the table below. Full scale is a differential input of plus or minus (vrefp - vrefn) = 0.5 V.

| Pin | Direction | Description |
|---|---|---|
| vdda | supply | analog supply, 1.08 to 1.32 V |
| vddd | supply | digital supply of the sequencer and the switch drivers |
| vss | supply | ground |
| clk | input | 33.554432 MHz, 16 ticks a slot |
| rst_n | input | asynchronous reset, active low |
| vrefp, vrefn | input | 0.85 V and 0.35 V, from the bench through 100 ohm |
| inp1..inp3, inn1..inn3 | input | rails from their dividers, 25 kohm per pin, common mode 0.6 V |
| bit1..bit3 | output | framed bitstreams, one bit a frame for each channel |
| frame | output | frame marker, high for 8 ticks of the idle slot |
| ovl1..ovl3 | output | overload flag of each channel, from its detection until 64 clean decisions after the channel's reset |

## 4 Timing

The sequencer runs at 16 ticks per slot (29.8 ns a tick) and every phase edge falls on a half tick. The table below gives one slot of channel N, where k.5 is the falling clock edge in tick k.

| Signal | High during |
|---|---|
| eq | 0.5 to 1.5 of slots 1, 2 and 3 |
| bsN (summing side of bank N) | 2.0 of slot N to 0.0 of the next slot, bank 3 through the idle slot |
| boN (output side of bank N) | 1.0 of slot N to 0.5 of the next slot |
| phi1 | 3.0 to 8.0, integrator 2 samples OTA1's output |
| cmp_clk | 8.0 to 9.0, the comparator decides |
| phi2, selN and the reference selects | 9.0 to 16.0, selN and phi2e fall at 15.5 |
| sh, she | ticks 1 to 14 of the idle slot, she half a tick earlier |
| frame | ticks 4 to 12 of the idle slot |
| chop | toggles at 1.0 of slot 1 in every frame, inside eq; low through the reset frame |

The framed bits change at 0.0 of the idle slot and hold the three decisions of the frame just converted. After rst_n rises the sequencer holds every bank in reset for one frame, and the first frame marker follows the first converted frame.

A channel whose decisions keep one value for more than 24 frames is overloaded, since the model's longest run at plus and minus 0.8 FS with its noise is 17. In the channel's slot of the next frame its banks in both integrators stay open on both sides, no transfer is made, eq stays on from 0.5 of that slot to 1.5 of the next, and the bank's reset line (rst1 to rst3) ties its plates to vcmi and vcmo from 0.0 of the slot to 0.0 of the next. The other channels keep their slots. The overload output changes with the framed bits and falls after 64 decisions without a new overload.

## 5 Performance

The table below gives every row of the specification at tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). OTA1, its CMFB and int1_bank are simulated from their extracted netlists and the other leaves from their schematics. Transistor figures come from the modulator, int1_step, ota1_loop, ota2_loop, ota1_psrr and bias_start benches of `signoff run signoff/adaplex.toml`, model figures from its model bench, and the core's figure from `signoff run signoff/int1_core.toml`, in the signoff run of the chopped OTA1 named in the README.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Channel 1 density error, +0.5 FS, 64 frames | 0.05 FS max | 0.031 | 0.031 | 0 | transistors |
| Channel 2 density error, -0.25 FS | 0.05 FS max | 0 | 0.031 | 0 | transistors |
| Channel 3 density error, +0.125 FS | 0.05 FS max | 0 | 0 | 0 | transistors |
| Model against transistors, channel 1 | 0.05 FS max | 0 | 0.031 | 0.031 | model and transistors |
| Model against transistors, channel 2 | 0.05 FS max | 0 | 0.031 | 0.031 | model and transistors |
| Model against transistors, channel 3 | 0.05 FS max | 0 | 0 | 0 | model and transistors |
| Analog supply current | 1.0 mA max at tt | 0.372 mA | 0.225 mA | 0.558 mA | transistors |
| Integrator 1 step settling to 0.05% | 200 ns max | 97.5 ns | 148.4 ns | 69.7 ns | extracted core |
| Core step settling, core alone | 200 ns max | 91.4 ns | 140.7 ns | 65.1 ns | extracted int1_core |
| OTA1 loop phase margin, lowest of three states | 55 deg min | 70.2 deg | 69.2 deg | 69.4 deg | extracted core |
| OTA1 common-mode loop phase margin | 45 deg min | 83.6 deg | 83.4 deg | 84.1 deg | extracted core |
| OTA1 supply rejection, worst of 20 mismatch samples | 50 dB min | 67.2 dB | | | extracted core |
| OTA2 loop phase margin | 55 deg min | 75.8 deg | 75.7 deg | 74.3 deg | schematic |
| OTA2 common-mode loop phase margin | 45 deg min | 83.1 deg | 83.9 deg | 82.8 deg | schematic |
| Bias settling to 1%, each bias output into a 2/1 um diode, worst of 1 us, 100 us, 1 ms and 10 ms ramps | 20 us max | 0 us | 0.024 us | 0 us | schematic |
| SNDR at -6 dBFS, worst channel | 78 dB min | 81.9 dB | 82.7 dB | 78.4 dB | model |
| SNDR stretch | 84 dB, gates nothing | 81.9 dB | 82.7 dB | 78.4 dB | model |
| Crosstalk, worst pair | -80 dB max | -99.3 dB | -105.4 dB | -81.9 dB | model |

The sequencer's rows are judged once, since no transistor corner bears on them. Its testbenches report no failure and no unknown output after reset, and the placed and routed sequencer has 4.97 ns of setup slack (slow), 0.134 ns of hold slack (fast) with a 5% derate, and no routing violation (sequencer_sim and sequencer_flow benches).

Offset is untrimmed. The 0.031 FS density errors are two bits of 64, which the comparator's deliberate offset and the exact ties that dyadic inputs return to after reset leave in the first frames.

The table below gives the stepped overload, channel 1 at +1.2 FS for 24 frames and then +0.5 FS with channels 2 and 3 as in use case 1, against the unmodified run at the same corner (make overload, extracted core). Channel 1 recovers well within its goal, but the overload reaches the other channels through integrator 2's held bank, whose summing plate is pushed below vss before the flag comes, so the isolation goals are not met (open item overload_isolation).

| Figure | Goal | slow | fast |
|---|---|---|---|
| Channel 1 recovery after the step | 16 frames max | 2 frames | 2 frames |
| Channels 2 and 3, largest change of integrator 1 and 2 states | 2 mV max | 250.4 and 288.9 mV | not measured |
| Channel 2 mean, overload and reference | unchanged | -0.250 and -0.219 FS | |
| Lowest held plate against vss | -0.1 V min | -0.300 V | -0.169 V |

Offset is untrimmed. The table below gives each channel's input-referred offset over 20 fixed-seed mismatch samples at each corner (make offsets: offset bench, six frames from reset with every input at zero, extracted core). Sample 12 at fast stopped with 'timestep too small' at 8.93 us and is left out, so fast holds 19 samples. The sweep was made on the unchopped OTA1 with its 960/1 um pair and has not been rerun on the chopped one.

| Corner | Channel 1 mean / worst | Channel 2 mean / worst | Channel 3 mean / worst | Worst sample |
|---|---|---|---|---|
| tt | -0.026 / -0.849 mV | -0.009 / -0.835 mV | -0.003 / -0.805 mV | 17 |
| slow | -0.044 / -0.942 mV | -0.030 / -0.894 mV | -0.015 / -0.911 mV | 17 |
| fast | -0.015 / -0.794 mV | 0.002 / -0.781 mV | 0.007 / -0.716 mV | 17 |

## 6 Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure below is an estimate from .noise runs of the blocks, which the model bench makes at its own corner and the model adds from a seeded generator. The kT/C of the sampling phase comes from a .noise run of the sampler with sh closed, the white noise of integrator 1 from a .noise run of its transfer phase read across Cf1's own plates above 100 kHz, and OTA1's flicker noise from the OTA's own device contributions in the same run. OTA1's flicker noise and offset reach the input multiplied by (Cs1 + Cp)/Cs1, because eq empties the summing node's parasitic Cp every frame. The table below gives each part at each corner (model bench).

| Part | tt | slow | fast |
|---|---|---|---|
| Sampling kT/C per sample, differential input | 2.21e-9 V^2 | 1.59e-9 V^2 | 2.90e-9 V^2 |
| Transfer white noise per sample, differential input | 1.02e-8 V^2 | 6.67e-9 V^2 | 1.47e-8 V^2 |
| OTA1 flicker at 1 Hz, at its input, chopped to half the channel rate | 2.75 uV/rtHz | 2.51 uV/rtHz | 3.05 uV/rtHz |
| Summing-node parasitic Cp per side | 2.78 pF | 2.63 pF | 2.92 pF |
| Factor (Cs1 + Cp)/Cs1 | 1.69 | 1.60 | 1.81 |
| OTA1 offset left by the chopper, nominal | 0.0000 mV | 0.0000 mV | 0.0000 mV |

OTA1's chopper moves its flicker out of the band, so the pair no longer sets Cp for the flicker budget, and the referral factor fell from 2.53 to 1.69 at tt. The SNDR at fast is now held by the transfer white noise, the quantization and integrator 1's carry-over into the next channel, which grows at the hot corner (Design notes, section 63). The model's quantization noise alone is 84.4 to 84.8 dB at -6 dBFS at each corner's comparator offset (make model-budget), below the linear estimate of 88 dB, so the stretch row of 84 dB is out of reach of this design. These figures come from the model bench in the signoff run of the chopped OTA1 on its extracted core.

## 7 Model

The real-number model (model/) is SystemVerilog and runs in Icarus Verilog. It holds one state for each channel in each integrator and applies, at the events of the sequencer's own outputs, the loop equations with OTA1's and OTA2's DC gain over the output swing, integrator 1's settling and slew within the transfer, the comparator's offset and hysteresis, each integrator's retention over a frame as a leak, the carry-over of integrator 1's state into the next channel, and the three noise parts. OTA1's chopper is modelled as a sign on OTA1's offset and flicker that changes once a frame, and the chopper's residual offset from the characterisation keeps its sign. Its parameters come from five characterisation decks that the model bench and the modulator bench run at their own corner, so a change of a leaf reaches the model. The modulator bench runs the model without noise on use case 1 beside the transistors and prints the agreement of each channel's 64-frame mean.

SNDR is measured by scripts/spectrum.py from 2^18 samples a channel with a Hann window, tones at bins 25, 35 and 45 of 2^18 (50, 70 and 90 Hz) at -6 dBFS on the three channels at once, and the band from bin 3 to 2048 Hz. Crosstalk is the power at one channel's tone bins in another channel over that tone's power.

## 8 Layout

Integrator 1's core is drawn: OTA1, its CMFB and int1_bank, placed in the assembly int1_core of 558.7 by 1045.6 um. OTA1's input pair is an ABBA quad in two tiers inside a ring of dummies, its chopper's switches are drawn in mirrored pairs, its NMOS sinks and PMOS top sources are interdigitated with end dummies, and the 24 units of Cf1 form a 4 by 6 common-centroid array inside a ring of dummy strips. Summing-side and output-side wires run on different metals and cross only at right angles. The assembly has no DRC violation, matches its schematic in LVS, and settles its full-scale step within the row at every corner on its extracted netlist (int1_core sign-off).

![int1_core layout](int1_core_layout.png)

The centroids of every matched group are measured from the built GDS, where each finger and capacitor unit carries the name of its schematic device. The table below gives the offsets, with a limit of 0.1 um (make centroids on the current layouts).

| Cell | Group | Offset |
|---|---|---|
| ota | Input pair, MPIP and MPIN | 0.000 um |
| ota | NMOS sinks, MNSP and MNSN | 0.000 um |
| ota | PMOS top sources, MPSP and MPSN | 0.000 um |
| int1_bank | Each bank and side against the array's centre | 0.000 um |

The figures of sections 5 and 6, except the offset sweep, come from the signoff run of both configurations on the chopped OTA1 with these centroids, on its extracted core.

## 9 Curves

The curves below were drawn by `make plots` before the DC start-up, the per-bank reset and the comparator's wire loads, and have not been redrawn since. They are drawn by scripts/plot_curves.py and scripts/model_curves.py at tt, from the int1_step and ota1_loop benches on the extracted core and from the model with the parameters of the model bench.

The model's SNDR rises with the input level up to 83.6 dB at -1 dBFS with no overload, and reads 80.7 dB at -6 dBFS, 77.0 dB at -10 dBFS and 7.3 dB at -80 dBFS (make plots, tt, worst channel). The spectrum shows the second-order shaping above the band and OTA1's flicker noise below some 20 Hz.

![Model spectrum at -6 dBFS](model_spectrum.png)

![SNDR against input level](model_sndr_levels.png)

![Integrator 1 step](int1_step.png)

![OTA1 loop gain](ota1_loop_gain.png)
