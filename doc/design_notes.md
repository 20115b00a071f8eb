# Design notes

Each entry records a design failure that was met, its cause and its fix.

## 1 Netlists written against the wrong kit

The leaf netlists came out with every device marked missing. The Makefile took the kit name from the environment, where another kit is the default on this machine, so xschem loaded the wrong symbol libraries. The kit is now fixed in the Makefile, and a netlist that still holds an unresolved symbol fails the build.

## 2 Gate drivers over the device budget

A kit buffer and an inverter on each control line would have cost six devices a line, about 170 devices for the drivers alone, which would have pushed the whole circuit past its 400-device budget for the simulation time. Each line is now driven by two kit inverters in a chain, which gives both polarities with four devices.

## 3 Switch resistance sweep that did not converge

A DC sweep of every switch path at once, with tight tolerances, failed its operating point at the slow corner and then ran for more than ten minutes without finishing. The deck was removed. The switch sizes stand on their written reasons until the integrator benches show their settling, and a per-switch check is listed as open.

## 4 Bias reference that started without its start-up

During a 100 us supply ramp at tt the constant-gm core started with its start-up path removed. In weak inversion its loop gain near zero current is about four, so leakage grew on its own, and the planted fault could not be caught. A long NMOS (W 0.15 um, L 40 um) gated by vdda now shunts the core's NMOS gate node, which holds the zero-current state at tt and slow. At ff and 85 C leakage still starts the core alone, so the planted fault is caught at tt and slow only.

## 5 Shunt that cut the reference current

The first shunt, at L 20 um, took 17% of the reference current. Its length was doubled to 40 um and the rppd resistor set to l = 61 um (15.8 kohm) for 5.0 uA at tt.

## 6 Comparator threshold that moved with the last decision

The comparator's threshold first moved about 6 mV with its previous decision, because the NAND latch loaded the StrongARM outputs with a gate capacitance that changed with q. Each StrongARM output now drives the grounded NMOS of its NAND gate, and the hysteresis fell to 0.6 to 1.2 mV (comparator_char, tt, slow and fast).

## 7 Co-simulation that hung on a wide port

ngspice hung at the first step with the sequencer's 33-bit output vector. Its Icarus link carries each port in one 32-bit word and loops on a wider one. The wrapper now has two output ports (bits 32 to 16 and 15 to 0), packed in the order they are declared, so the 33-node list in the top level is unchanged.

## 8 Flip-flops clocked twice

The analog-to-digital bridge reports an unknown level while clk lies between its two thresholds, so each clk edge reached Icarus as 0, unknown, 1, which is two edges. The wrapper now holds the last known level of each input.

## 9 Reset that drove vcmo to the rail

In the first reset frame the banks followed their normal schedule while the reset switches tied their plates to vcmi and vcmo. With a bank's output side closed, the OTA's outputs were tied to the vcmo net, its CMFB sensed exactly vcmo whatever the level, and the OTA pulled the shared vcmo net to 1.16 V (int1_step, tt, first version), which took 3 us to recover. Output sides are now open and parked while rst is high.

## 10 Summing node that floated through reset

With every bank open during reset and eq shorting the OTA's inputs, nothing set the summing node's common mode. The operating point left it at 0.89 V, above the PMOS input pair's range, and the OTA output stayed at its rail. While rst is high the summing sides of all three banks are now closed, so the reset switches hold the OTA's inputs at vcmi, and they open at 0.0 of slot 1 while eq is still on. The rule that no summing side is closed together with eq applies outside reset, where a bank holds a channel's state.

## 11 OTA gain lost to sinks in triode

The first OTA had its NMOS sinks in triode with the folding nodes at 0.15 V, and its DC gain was 58 to 60 dB. The NMOS cascode bias was raised and the sinks were widened and lengthened to 8 um, which gave 64 dB at tt. The fast corner still reads 63 dB against the 66 dB of the gain budget, because the NMOS output conductance stays high even at that length.

## 12 Mirror ratio error from finger widths

A one-finger diode driving 24-finger sinks gave a 35% current error. All mirrors in the OTA now use equal finger widths.

## 13 Bias pin below the reference's floor

A wide diode of 6 um length put the OTA's ibias pin at 0.25 V, below the 0.3 V that the bias cell's PMOS outputs need. A 24/8 um diode puts it at 0.36 V.

## 14 Summing nodes lifted by leakage in the loop decks

About 1 nA of input-pair gate current and switch leakage lifted the summing nodes to 0.45 to 0.5 V through 100 Gohm bias resistors in the loop decks. The resistors are now 10 Mohm to vcmi and 100 Mohm across each Cf. In the circuit the summing node has no DC path while a bank is held, so this leakage also moves OTA1's input common mode slowly, which the whole-circuit run shows.

## 15 CMFB node without an operating point in AC analysis

With the switches held for an AC analysis, the CMFB's output node had no defined operating point, and a search for it wandered because of the steep common-mode gain. The loop decks represent the refresh by its averaged charge transfer, a source of vbref plus the output common mode less vcmo behind the equivalent resistance of the refresh capacitor.

## 16 Integrator 2 reference of the wrong sign

The first whole-circuit run decided -1 on every channel in every frame while integrator 2 ran away negative. Integrator 2's reference capacitor Cr2 had its top plate on the same side of the OTA as the input capacitor's other half, so the reference added to the state instead of subtracting it and the loop was positive. The two Cr2 top plates were exchanged in the int2_bank schematic, and an 8-frame run at tt then toggled on every channel.

## 17 Whole-circuit operating point that did not converge

The operating point of the whole circuit failed with the sequencer in the loop, in alternations between the comparator's latch and the co-simulated logic. The modulator bench now starts from zero with both supplies ramped over 200 ns and skips the operating point, which also exercises the bias start-up inside the whole circuit.

## 18 Step deck that tied an OTA output to a logic level

The first integrator 1 step deck named its constant-high control line on1, the same name as OTA1's negative output, so a kit inverter held that output at vddd. The OTA's output common mode sat at 1.1 V, 200 uA flowed from vddd, and the step came out at a third of its size. The constant control lines now have names of their own, and the deck settles in 81.7 ns at tt (int1_step, schematic).

## 19 Loop decks that took a transient for their operating point

The phi2 state of both loop decks failed its own offset check at slow (design review R19). The DC operating point of the held-switch circuit never converged, in any state or corner, because an internal node of the rppd model in the bias leaf left the matrix singular. Gmin and source stepping failed and ngspice ran its 10 us transient operating point instead. Over that transient the held circuit integrates like the real one. In phi2 the reference reaches Cs1 through ref1p as a 0.5 V differential step, which lands on Cf1 as 0.125 V at OTA1's output, and Cr2 puts a similar step on Cf2. The 10 Mohm and 100 Mohm paths have time constants of 0.2 to 1.6 ms and remove nothing in 10 us. At slow OTA1's outputs read 0.123 V apart and its summing nodes sat at 0.54 V against vcmi at 0.27 V, outside the input range, so the margins of the other states were also taken at a wrong bias (ota1_loop, slow, schematic). At tt the same artefact read 0.05 V and passed.

The held-switch circuit now lives in one include shared by the loop decks. It adds 10 Gohm from every node to ground, which lets the DC solution converge by gmin stepping in every state at every corner (1 Tohm still failed in the tick 8 state at tt), and a witness node behind 1 Mohm and 1 mF that reaches 1 V only in a DC solution. A state whose operating point falls back to a transient fails its bias check, and every state's line in the log gives the witness, the output common mode and the offset. With a true operating point the offsets are below 11 uV and every state passes (ota1_loop and ota2_loop, tt, slow and fast, schematic). The ota1_psrr and ota1_noise decks get a DC solution the same way, with ngspice's transient fallback turned off (`optran 1 1 1 0 0 0`), so an operating point that fails ends the run in an error.

## 20 Supply deck with the summing nodes lifted by its own resistors

The ota1_psrr deck ties each summing node to vcmi through 470 kohm, which stands for Cs1 sampling against vcmi once a frame (1/(524288 Hz x 4 pF)), and puts 4.7 Mohm across each Cf to hold OTA1's offset gain to 11. The path to the output at vcmo lifts the summing common mode by a tenth of vcmo - vcmi (29 mV at tt), which first failed the deck's own 20 mV check. The check now compares against that divider level. Below some 100 Hz these resistors, not the capacitors, close the loop. At 10 Hz the noise gain from the input source is about 11, where Cf alone would give 1.3, so OTA1's loop gain there is about 18 dB lower than in a held phase, and a current into a summing node sees 470 kohm in place of Cf. Both outputs of the ratio scale alike, so the figure stays OTA1's input-referred rejection. The deck reads 89.2 dB without mismatch and 69.5 to 90.7 dB over the 20 mismatch samples at tt (ota1_psrr, schematic).

## 21 Longer CMFB sinks that slowed settling at the fast corner

Lengthening OTA1's CMFB sinks from 2/1 um to 8/4 um cut their share of OTA1's flicker noise from 22% to 2%, but integrator 1 then settled in 286.9 ns at the fast corner against 55.3 ns before (int1_step, fast, schematic). At 4/2 um it settled in 154.7 ns at fast and 191.6 ns at slow. The sinks' gate capacitance loads the CMFB node, which the 200 fF sensing capacitors drive, so the common-mode loop slows as the sinks grow. The sinks are back at 2/1 um. OTA1's flicker noise with them is 1.34 uV/rtHz at 1 Hz at its input (ota1_noise, tt, schematic), inside the 1.66 uV/rtHz of the budget, with the input pair giving 64% of the power and the CMFB sinks 22%.

## 22 OTA2 sized as a copy of OTA1

OTA2 was the ota cell at a third of OTA1's current, so its 960 um input pair and 172/8 um sinks loaded the folding nodes three times more against its crossover (design review R16). With the OTA alone at slow in the ota2_gain arrangement, its folding nodes sat at 0.127 V, where the fixed sinks were 24 mV and the CMFB sinks 5 mV above their saturation voltage and the top sources 43 mV (ota cell in place of ota2, slow, schematic). The new leaf ota2 is sized for its own 5 uA bias: a 96/1 um input pair, L 4 sinks of 52 um, L 2 NMOS cascodes and 40 uA in the tail. Its lowest loop margin is 74.0 deg and its lowest common-mode margin 82.3 deg (ota2_loop, fast, schematic), and it draws 89 uA at tt (ota2_gain, tt, schematic). Its DC gain is 55.3 to 56.5 dB at 0 and 0.2 V differential output over the corners (ota2_gain, schematic), some 6 dB below the old cell's because of the shorter sinks. That leaves integrator 2 a leak of about 1.3e-3 a sample, which the loop shapes. A 0.25 V step through Cr2 settles to 0.1% in 151.5 ns at slow, within the 194 ns of phi2 (int2_step, slow, schematic).

## 23 NMOS cascode bias that followed the corner

A long narrow diode (2/16 um) for the NMOS cascode bias of OTA2 put the folding nodes at 0.22 V at slow and 0.48 V at fast, because the bias current rises from 2.8 uA to 7.8 uA across the corners and the diode's overdrive rises faster than that of the cascodes. At fast the NMOS cascodes left saturation and the gain fell to 45 dB at 0.2 V differential output. The bias is now a replica of the cascode at its current density over a device in triode, so the folding nodes follow the sinks' saturation voltage, at 0.16, 0.24 and 0.33 V (ota2_gain, slow, tt and fast, schematic).

## 24 Bias core found off by a DC deck

The constant-gm core has a second DC solution with no current. With half-unit bias branches in OTA2, the DC search of ota2_gain at slow settled there and OTA2 drew 0.02 uA, which the deck's check turned into a failing figure. The DC decks now set a nodeset on the core's two gate nodes, so the search starts from the running state.

## 25 Start-up bench that took its corner from the supply

The bias_start bench found the design value of the reference current from the supply alone (1.08 V meant slow, 1.32 V fast), so at the crossings of the ranges it compared the current with the wrong corner's value and printed its whole hold as a failure, although the reference started and settled (bias_start at ff_hot_low, ss_bcs and ff_wcs, schematic, first run of make crossings). The bench now measures a copy of the reference's rppd resistor and the temperature and scales the typical 5 uA by the resistance squared and by T^1.5. At tt, slow and fast it expects 5.04, 2.91 and 7.92 uA against 5.00, 2.77 and 7.81 uA drawn (bias_start, ramp 1 us, schematic).

## 26 Integrator 1 short of its step at fast and hot on a low supply

At the ff_hot_low crossing (ff, 1.08 V, 85 C) integrator 1's full-scale step came out at 0.2435 V, 2.6% short of Cs1/Cf1 times the input, so int1_step printed its whole window (3000 ns). OTA1's loop gain at 1 kHz there is 94.5 in the phi2 state, against 645 at ss_cold and 395 at ff_wcs (ota1_loop at the crossings, schematic), and its output common mode sits 62 mV below vcmo, so a device of OTA1 leaves saturation with fast devices on the low supply. OTA1 was mended as note 30 describes.

## 27 Crossings of the ranges

The table below holds each block's shortest bench at the four crossings, as `make crossings` ran them on the schematic netlists (crossings/crossings.toml: ss_cold is ss, 1.08 V, -40 C with typical passives; ff_hot_low is ff, 1.08 V, 85 C; ss_bcs is ss, 1.08 V, -40 C with bcs passives; ff_wcs is ff, 1.32 V, 85 C with wcs passives). bias_start is the rerun after note 25, and the int1_step and ota1_loop rows are the reruns after note 30.

| Bench and figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| int1_step settle_ns (200 max) | 150.4 | 155.1 (first run failed: 3000, step 2.6% short) | 125.7 | 69.6 |
| ota1_loop pm_deg / cm_pm_deg | 58.5 / 70.0 | 57.7 / 77.1 | 57.6 / 70.6 | 58.2 / 71.1 |
| ota2_loop pm_deg / cm_pm_deg | 75.1 / 83.2 | 74.9 / 83.6 | 74.1 / 82.9 | 75.6 / 82.7 |
| comparator_char vos_mv / tdecide_ns | 3.57 / 0.79 | 5.29 / 0.28 | 3.57 / 0.79 | 5.68 / 0.22 |
| bias_start settle_us, 1 and 100 us ramps | 0.015 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |

## 28 Clock pin load that cost more than the pulse edges

A clock from a B-source with smooth 200 ps edges sets no breakpoints, and it cut the time points of the 2-frame modulator run at tt from 30410 to 23208 while it drove the sequencer's bridge directly. Behind 50 ohm with 20 fF of pin load, the same run took 66684 points. ngspice checks the truncation error of every capacitor's charge through each clock edge, and it lowers trtol from 7 to 1 as soon as an XSPICE device is in the circuit. The modulator deck now restores trtol 7 (`set xtrtol=7`), because its only XSPICE devices are the sequencer and its bridges, and the pin load is 5 fF, one clock buffer input and its wire.

## 29 Charge tolerance that broke the whole-circuit run

With the clock fixed, the deck with the analog core replaced by its gate loads (`make floor`, 8 frames, tt) still took 1426 points a microsecond at reltol 1e-3, a third of them rejected. The small charges of the drivers' and switches' gate and junction nodes set the step after every logic edge, because their truncation-error floor is chgtol (1e-14 C by default). With chgtol at 1e-13 the same floor deck took 541 points a microsecond and the 2-frame whole circuit 436, but the 64-frame modulator runs failed. At tt the transient stopped at 121.9 us with "Timestep too small", at slow the channel 1 error moved from 0 to 0.031 FS, at fast the channel 2 error moved from 0.031 to 0 FS, and integrator 2 swung 0.399 V at fast against 0.184 V in the first cut. chgtol stays at its default.

## 30 OTA1 cascodes that left saturation at fast and hot on a low supply

An operating point of OTA1 in the held phi2 state at ff_hot_low (schematic) showed that only two devices had left saturation, the NMOS cascodes MNCP and MNCN, with 0.118 V across them against a saturation voltage of 0.161 V. Their gate bias came from a 2/8 um diode whose overdrive grew faster over the corners than that of the cascodes, so the folding nodes rose from 0.18 V at slow to 0.36 V at ff_hot_low and 0.41 V at fast, while the sinks need only 0.13 to 0.25 V. The PMOS cascodes had the same kind of bias from a 2/4 um diode and stood 38 mV inside saturation with the outputs 62 mV low, so they would have left it once the output common mode came back to vcmo.

Both cascode biases now follow OTA2's circuit (note 23). MNCB (8/2 um) replicates MNCP at its current density over MNCX (1/4 um) in triode, and MPCB (16/1 um) replicates MPCP over MPCX (3/2 um) from vdda. MPNC and MNCM were resized to feed the replicas at the cascodes' density, which leaves OTA1's current within 1 uA of before at tt. The two triode devices sit in the bias rows of the layout, which adds one Metal4 bus to each row and 2 um to the cell's height, while its width and the positions of its port trunks are unchanged. The table below gives the new levels in the same held state (schematic), with the margin of each device above its saturation voltage.

| Corner | Folding nodes | Sink margin | NMOS cascode margin | Top source margin | Outputs |
|---|---|---|---|---|---|
| slow | 0.177 V | 50 mV | 308 mV | 35 mV | 0.581 V |
| tt | 0.255 V | 71 mV | 246 mV | 61 mV | 0.630 V |
| fast | 0.346 V | 99 mV | 154 mV | 92 mV | 0.664 V |
| ff_hot_low | 0.309 V | 78 mV | 37 mV | 72 mV | 0.504 V |

At ff_hot_low OTA1's loop gain at 1 kHz in the phi2 state rose from 94.5 to 318 and integrator 1 settles in 155.1 ns with a step of 0.2457 V (ota1_loop and int1_step, ff_hot_low, schematic). The other crossings read 150.4, 125.7 and 69.6 ns for int1_step and 58.5, 57.6 and 58.2 deg for the lowest loop margin at ss_cold, ss_bcs and ff_wcs (schematic). On the extracted OTA the table below holds the sign-off benches.

| Figure | tt | slow | fast |
|---|---|---|---|
| int1_step settle_ns | 90.2 | 185.0 | 56.7 |
| ota1_loop pm_deg | 60.0 | 60.2 | 58.4 |
| ota1_loop cm_pm_deg | 79.3 | 78.0 | 81.1 |

Slow settling lost 2.1 ns and the fast margin 0.2 deg against the extracted leaves before the change. OTA1's supply rejection over 20 mismatch samples is 61.8 to 77.5 dB (ota1_psrr, tt, extracted) and 68.3 to 90.5 dB on the schematic, against 69.4 to 90.5 dB before the change (ota1_psrr, tt, schematic), and its flicker noise moved from 1.34 to 1.36 uV/rtHz at 1 Hz (ota1_noise, tt, schematic).

An 8-frame run of the whole circuit still converts, with densities of 0.25, -0.25 and 0 on the three channels, which an 8-bit count resolves only to 0.25 FS, an analog current of 0.395 mA and peak swings of 0.313 V and 0.144 V (modulator, tt, 8 frames, extracted ota, cmfb and int1_bank). The full 64-frame run was not repeated.

## 31 Unequal wiring on the two halves of OTA1

The first OTA1 layout ordered each channel's buses in the order of their stubs, so fp always lay next to the bias buses and carried 351 fF against 294 fF on fn (signoff extract, ota). The rails now sit in the middle of each channel with one net of each mirror pair below them and the other above, alternating from channel to channel, which gives 316 and 302 fF. The channels are odd in number, so 14 fF remain.

## 32 Short-channel switches drawn as long devices

int1_bank's switches were first drawn with the island style of OTA1, one Metal3 stub for every gate and every stripe. At L = 0.15 to 0.35 um the stubs overlapped, which gave Metal1 to Metal3 spacing errors and LVS shorts (ip to in, op to on, ip to bs1), and the per-finger gate pads were narrower than a contact. Short switches now have all gates on one poly bar with a single stub, and sources and drains joined on two Metal2 bars that leave past the island's ends. The CMFB's minimum-length switches needed their own track layout for the same reason, with a widened poly pad for gates under 0.30 um.

## 33 Summing nodes of two banks side by side

With adjacent TopMetal2 summing tracks of different banks, one bank's summing node coupled 67 to 76 fF to the next bank's (signoff extract, int1_bank). That charge would pass between channels at every transfer. vss shields on TopMetal2 now run between the banks' track pairs, which leaves 20 to 29 fF, mostly between the adjacent left trunks.

## 34 Layout scripts that failed silently

KLayout in batch mode exits with status 0 when a script stops on SystemExit, so OTA1's check of its drawn finger counts could fail and leave an old GDS in place. The scripts raise RuntimeError, and make removes the GDS before each run and stops when none is written.

## 35 Leaves placed in database units

The first assembly placed its leaves with a complex transformation whose micron offsets were read as database units, so all three leaves overlapped near the origin and DRC reported thousands of device errors. The leaves are now placed with DCellInstArray and DTrans.

## 36 Output riser beside vcmo

In the assembly the bank's vcmo trunk dropped straight down 1 um beside on's riser, so on carried about 9 fF more than op. vcmo now leaves on its own Metal4 bus past the bank's right edge before it drops, which brought on from 372.2 to 363.5 fF (int1_core extraction).

## 37 Shields that slowed integrator 1

int1_bank's p and n wiring first differed by up to 91 fF (o3p 476 against o3n 385 fF) because all output tracks left the array downwards and the trunks had unlike neighbours, and the assembly's op and on differed by 20 fF (int1_core extraction). Every summing, output and input net of the bank now runs between two shields, both nets of a pair have buses and trunks of equal length, and OTA1's p and n buses alternate channel by channel, which leaves each pair of the bank within 2.5 fF and fp and fn within 3 fF. At the kit's 1 um bus pitch the shields loaded every bus from both sides, and the core then settled in 202.9 ns at slow (int1_core_step, slow, extracted). The bus pitch in the bank is now 2 um, and the core settles in 196.1 ns at slow against 191.6 ns before the shields (int1_core_step, slow, extracted), so the symmetry costs some 4.5 ns of the settling margin and 178 um of the bank's height.

## 38 Whole-circuit run just over its time-point budget at fast

With the drawn leaves extracted, the 64-frame run took 1511 and 1512 time points per simulated microsecond at fast in two fresh-clone CI runs against the plan's 1500, while tt and slow stayed under it (modulator bench). Four levers were tried beyond those kept in note 28. A maximum step of 10 ns in place of 5 ns raised a 2-frame run at tt from 1302 to 1562 points a microsecond, bridge edges of 1 ns in place of 200 ps gave 1475 against 1466, a charge tolerance of 1e-13 broke the 64-frame densities (note 29), and an absolute current tolerance of 1e-10 A with a voltage tolerance of 10 uV gave 1476.7 against 1474.8 over 8 frames at fast (modulator deck copies, fast, 8 frames, extracted core). The floor that the sequencer, its bridges and the clock pin leave is 1426 points a microsecond at tt (make floor), so the logic sets the cost and the miss stays listed. Two more levers were tried over 8 frames at fast, against 1474.8 points a microsecond for the deck as it stands. A trtol of 10 gave 1109.6 but moved channel 3's density from 0 to 0.25 and integrator 2's peak swing from 0.139 to 0.172 V, and trapezoidal integration gave 693.3 but moved all three densities (modulator deck copies, fast, 8 frames, extracted core). Neither keeps the waveform of the accepted run, so neither was kept. A trtol of 8.5 kept every 8-frame figure at fast and took 1336.7 points a microsecond, and over 64 frames it gave 1284.9, 1186.4 and 1367.5 at tt, slow and fast, within the budget at every corner. It moved two densities, though, channel 1 at slow from 0.469 to 0.5 and channel 2 at fast from -0.219 to -0.25, and integrator 2's peak swing at slow from 0.158 to 0.207 V (modulator deck copy with trtol 8.5, 64 frames, extracted core), so the decision sequence after reset is not the accepted run's and the lever was not kept. A trtol of 7.5 gave exactly the time points of 7.

## 39 Sequencer reset input left without an input delay

The first timing report of the sequencer's flow flagged rst_n as an input with no input delay, because the constraints gave it only a maximum delay of 10 ns. The constraints now give it an input delay of 0 against clk and keep the 10 ns bound with hold left out, so the constraint check is clean (sequencer_flow bench). The router leaves its violation report empty when the route is clean, so an empty file cannot be told from a report cut short. The figure script therefore also requires the flow's own violation count from the route metrics to agree.

## 40 Summing-node parasitic six times the budget's

The budget took OTA1's summing-node parasitic Cp as about 1 pF, so that OTA1's flicker noise and offset reach the input multiplied by (Cs1 + Cp)/Cs1 = 1.25. The characterisation deck measures Cp with the bank open and a differential test current into the summing nodes, and reads 6.11 pF per side at tt, 5.57 at slow and 6.60 at fast (model bench, char_noise), most of it the gate capacitance of OTA1's 960/1 um input pair that the flicker budget sized. The factor is therefore 2.53, and OTA1's in-band flicker referred to the input is some 8e-11 V^2 at tt against the budget's 3e-11. The model refers OTA1's noise and offset by the measured factor, so the SNDR row carries the cost. A smaller pair would raise the flicker density as fast as it lowers Cp, so the pair was kept.

## 41 CMFB not yet settled in a short transient

From a zero start the switched-capacitor CMFB needs some 17 refresh cycles, so after one reset frame OTA1's output common mode in the carry-over deck was still 0.47 V per side against its steady 0.64 V. The deck now starts the CMFB capacitors at their steady charge with .ic (outputs at vcmo, the CMFB node and the refresh capacitor's lower plate at vbref). A plain op ignores .ic and then failed gmin stepping, and source stepping left vbref at 0.078 V, so vbref is read from a 20 ps transient whose initial solution holds the .ic nodes.

## 42 Transfer noise read at the OTA output

The first white-noise figure, integrated at OTA1's output in the held transfer state, was 3.2e-7 V^2 per sample at the input. That output carries OTA1's input noise times the noise gain, which leaves with the summing node's charge, and the bank switches' channel noise up to GHz, neither of which Cf1 keeps. The deck now reads the noise across Cf1's own plates, which gives 9.9e-9 V^2 at tt (model bench, char_noise).

## 43 Slew read from the feedthrough step

In the first 4 ns of a transfer the summing node's jump couples through Cf1 and moves the output by -0.28 V, against the step's direction. The steepest slope of either sign read 54 V/us at tt. The deck now takes the steepest slope toward the final value, 16.7 V/us at tt (model bench, char_carry).

## 44 Gain deck loaded by its feedback resistors

With 1 Mohm and 10 Mohm as the DC feedback of the gain deck, OTA1 read 0.8 dB and OTA2 1.5 dB low, because the resistors load the cascoded outputs. The characterisation deck uses 100 Mohm and 1 Gohm. The design check ota2_gain used the same 1 Mohm and 10 Mohm and read 55.8 dB at tt. It now uses 100 Mohm and 1 Gohm as well and reads 57.3, 58.6 and 56.5 dB at tt, slow and fast (ota2_gain, schematic).

## 45 Flicker contributions read by name

ngspice lists two flicker vectors for each PSP device in its noise summary, and the first is zero for these devices, so a lookup by name returned nothing for most of OTA1. The characterisation now sums every flicker vector that belongs to OTA1, and reads 1.357 uV/rtHz at 1 Hz at tt, as ota1_noise did. A test of this sum first passed with a wrong expected value, because pytest.approx allows 1e-12 absolute by default, so tests of small quantities set abs=0.

## 46 Quantization noise above the linear estimate

With every non-ideal term off, the model gives 84.5 to 85.4 dB at -6 dBFS, an in-band error of 0.9e-10 to 1.1e-10 V^2, against the budget's 4.9e-11 V^2 (88 dB) from the linear estimate. An ideal run matches a direct iteration of the loop equations bit for bit, so this is the loop itself. The margin on the 78 dB row is therefore smaller than the budget's 3.9 dB, and the 84 dB stretch row cannot be met by halving the white and flicker parts alone.

## 47 Model gain taken as a straight line in dB

The model first took OTA1's and OTA2's DC gain at 0 V and at 0.4 V of differential output and joined them by a straight line in dB. At fast the gain holds 63.2 dB out to 0.2 V and 61.7 dB at 0.3 V before it falls to 55.7 dB at 0.4 V (model bench, fast, gain deck), so the line read some 4 dB too little gain at integrator 1's 0.34 V peak, and the model printed 78.00 dB of SNDR at fast against the row's 78. The gain deck now also prints the gain at 0.1, 0.2 and 0.3 V, the model interpolates between all five levels, and the same parameters give 78.82 dB at fast (run_model.py sndr on the fast corner's parameter file).

## 48 Planted slip that the model stopped catching

The first planted fault for the SNDR row shortened RD2 of the bias leaf's vcmi and vcmo divider from 57.7 to 5.77 um, which lifts vcmo by some 0.17 V and cuts both OTAs' gain at 0.4 V of swing to 48 to 50 dB. With the gain joined by a straight line in dB, the model printed 76.15 dB at tt and caught it. Once the model took the gain at five levels (note 47), the same slip gave 79.7, 81.8 and 78.3 dB at tt, slow and fast, because the gain holds within 4 dB out to 0.2 V where most of the swing lies (model bench on a patched copy). The planted fault now draws the sampler's hold capacitors at 2 pF in place of 4 pF, which the model reads as 76.2 dB at tt and 74.4 dB at fast (model bench on a patched copy).

## 49 CMFB switches over the switch budget

The CMFB's eight switches are drawn at minimum length (NMOS 0.5/0.13 um, PMOS 1/0.13 um), and because the halo implant gives a short device the higher threshold they read 266.5 kohm (sense side) and 212 kohm (refresh side) at slow against the 2 kohm budget (switch_ron, slow, extracted cmfb). The refresh capacitor is 100 fF, so even at slow its time constant of 27 ns leaves some 7.7 time constants in a 7-tick phase, and both common-mode loops hold their margins. Two resizings were tried. NMOS 8/0.35 um with PMOS 16/0.18 um in the sense gates and NMOS 5/0.35 um at the refresh side read 1735 and 1609 ohm at slow, but with a low-resistance phi2 path the refresh capacitor loads OTA1's outputs during the transfer, and the core's step then settled in 200.44 ns at slow against the 200 ns row (int1_core sign-off on a branch). NMOS 7.5/0.35 um with PMOS 15/0.18 um, the smallest that meets 2 kohm, gave 200.27 ns. Both also raised the output common mode in phi1 by up to 77 mV at fast, from the refresh switches' channel charge. The switches were therefore kept at their first sizes and the miss stays listed. Moving the CMFB's refresh to phi1, so that the refresh capacitor never loads a transfer, would remove the conflict and needs a change of the phase table.

## 50 Bias left off by a slow supply ramp

The bias's first start-up was a capacitive kick. A 0.6 pF capacitor from vdda lifted the gate of an NMOS that pulled pg low, and its drive followed the ramp's slope, so a slow ramp left it too weak to start the core. MN11 (0.15/40 um, gate on vdda) holds the zero-current state, and the core stayed off after a 1 ms ramp at tt (ibias1 0.035 uA against 15 uA) and after a 2 ms ramp at slow (0.44 uA against 8.7 uA, bias_start, schematic). A power-management rail with a soft start ramps in milliseconds.

The kick is replaced by a DC start-up of three devices. MP12 (0.15/40 um, gate on vss) pulls the start node towards vdda, MN13, a copy of MN1, pulls it down with the core's current, and MN14 (0.5/1 um) pulls pg low while the start node is high. The start-up therefore injects at any ramp rate for as long as the core carries less than MP12's current, and it is released once the core passes that threshold. With MN14's source tied to its drain the core stayed off at tt (ibias1 0.008 uA) and at slow after both a 1 us and a 10 ms ramp, and started at fast only (a copy of the bias_start deck, schematic), so the start-up is what starts the core at tt and slow.

In operation MP12's current is all that the start-up draws, and MN14's leakage into pg is the only current it adds to the core. The table below gives both from the same deck copy with zero-volt sources in series with MP12 and MN14 (schematic, 1 ms ramp).

| Corner | MP12 current | Start node | MN14 leakage |
|---|---|---|---|
| tt | 0.143 uA | 2.1 mV | 0.11 nA |
| slow | 0.113 uA | 2.4 mV | 0.15 pA |
| fast | 0.176 uA | 2.1 mV | 6.2 nA |

MN11 is kept, because it now sets part of the reference. It takes about 0.2 uA of MP3's current from MN1, and without it ibias1 rose to 16.16 uA at tt (+8.0%), 9.87 uA at slow (+19.0%) and 24.30 uA at fast (+4.1%), against 14.96, 8.29 and 23.34 uA with it (same deck copy). RS at 63 and 65 um and MN2 at K = 2, 3, 6 and 8 were tried in its place (deck copy with an earlier sizing of the start-up) and none gave the present spread over the corners, since the slow to tt ratio of ibias1 came out between 0.578 and 0.625 against 0.554 with MN11.

The table below gives the reference with the DC start-up against the kick, from bias_start on the schematic (the kick after a 1 us ramp). Every one of the 12 runs (tt, slow and fast at ramps of 1 us, 100 us, 1 ms and 10 ms) settled within 0.031 us of the ramp's end, and the currents do not depend on the ramp.

| Corner | ibias1, kick | ibias1, DC | ibias2, kick | ibias2, DC | vbref, kick | vbref, DC |
|---|---|---|---|---|---|---|
| tt | 14.965 uA | 14.964 uA | 5.0048 uA | 5.0046 uA | 0.36147 V | 0.36146 V |
| slow | 8.2928 uA | 8.2928 uA | 2.7739 uA | 2.7739 uA | 0.40083 V | 0.40083 V |
| fast | 23.359 uA | 23.337 uA | 7.8119 uA | 7.8046 uA | 0.33402 V | 0.33392 V |

At the four crossings of the ranges every ramp settled within 0.009 us (bias_start, crossings configuration, schematic).

Over 8 frames at tt the whole circuit gave the same densities with the DC start-up as with the kick (err_ch1 to err_ch3 of 0.25, 0 and 0.125 FS in both, 8 frames being too short for the rows). The analog current rose from 0.3952 to 0.3953 mA, the devices from 396 to 397 and the time points went from 1366 to 1362 per simulated microsecond (modulator bench, tt, frames = 8, extracted core).

The planted slip gives MN13 the size of MP12, so it never sinks what MP12 supplies and MN14 holds pg low for good. ibias1 then reads 104.0, 82.8 and 124.6 uA at tt, slow and fast and the row reads the whole 50 us hold at every corner and ramp (bias_start on a patched copy).

## 51 Reference set by the shunt MN11

MN11 (NMOS 0.15/40 um from ng to vss, gate on vdda) was added to hold the zero-current state for the capacitive kick, and the DC start-up of note 50 does not need it. It took some 0.2 uA of MP3's current from MN1, though, so it set part of the reference, and removing it alone raised ibias1 to 16.16, 9.87 and 24.30 uA at tt, slow and fast (bias_start, schematic). MN11 is now removed and RS is lengthened from 61 to 64.7 um, which brings ibias1 back to 15.0 uA at tt. Note that ibias1 fell by only 7.7% for 6.6% more length between 61 and 65 um (bias_start, tt, schematic), so the length needed is well above the square-law estimate of 63.4 um.

The table below compares the reference with MN11 and RS at 61 um against the present core (bias_start, 1 us ramp, schematic). The supply current is that of the whole bias cell.

| Corner | ibias1 before | ibias1 now | ibias2 before | ibias2 now | vbref before | vbref now | Supply before | Supply now |
|---|---|---|---|---|---|---|---|---|
| tt   | 14.964 uA | 15.001 uA | 5.0046 uA | 5.0168 uA | 0.36146 V | 0.36164 V | 55.20 uA | 55.28 uA |
| slow |  8.293 uA |  9.158 uA | 2.7739 uA | 3.0637 uA | 0.40083 V | 0.40581 V | 36.11 uA | 38.14 uA |
| fast | 23.337 uA | 22.532 uA | 7.8046 uA | 7.5349 uA | 0.33392 V | 0.33044 V | 78.96 uA | 77.05 uA |

The spread over the corners is therefore narrower than with MN11. The slow corner gains 10.4% of current and the fast corner loses 3.4%. Every one of the 12 start-up runs (tt, slow and fast at ramps of 1 us, 100 us, 1 ms and 10 ms) settled within 0.024 us of the ramp's end (bias_start, schematic). With the planted start-up slip, ibias1 reads 102.7, 81.8 and 123.1 uA at tt, slow and fast, and every corner and ramp reads the whole 50 us hold (bias_start on a patched copy, schematic), so the slip is caught without MN11.

RS at 64.8 um stopped the 1 us ramp at slow with "timestep too small" at 0.75 us, where the start-up hands over to the core, while the lengths tried around it (64.0 to 65.2 um in steps of 0.1 or 0.2 um) all ran (bias_start, slow, schematic). The stop is numerical and leaves the row unmeasured, so any change to the core must rerun the 1 us ramp at slow.

The table below gives the rows that follow the bias, each from the same bench on the design with MN11 and on the present one. int1_step, ota1_loop, ota2_loop and ota1_psrr ran with the drawn leaves extracted and the other leaves from their schematics, and int1_core_step ran on the extracted int1_core, with the bias leaf from its schematic in both.

| Figure | Corner | With MN11 | Without MN11 |
|---|---|---|---|
| int1_step settle_ns (200 max) | tt   | 87.69 ns | 87.51 ns |
|                               | slow | 188.47 ns | 177.07 ns |
|                               | fast | 55.58 ns | 57.24 ns |
| int1_step err_window_ppm      | tt   | 10.6 | 10.1 |
|                               | slow | 440.2 | 333.9 |
|                               | fast | 16.2 | 14.6 |
| int1_core_step settle_ns (200 max) | tt | 86.37 ns | 86.15 ns |
|                                    | slow | 193.81 ns | 185.38 ns |
|                                    | fast | 56.85 ns | 58.37 ns |
| int1_core_step err_window_ppm | tt | 2.0 | 2.0 |
|                               | slow | 501.2 | 399.3 |
|                               | fast | 6.0 | 6.0 |
| ota1_loop pm_deg / cm_pm_deg (55 / 45 min) | tt | 59.33 / 80.76 deg | 59.32 / 80.77 deg |
|                                            | slow | 59.65 / 79.43 deg | 58.92 / 79.80 deg |
|                                            | fast | 57.71 / 82.65 deg | 57.90 / 82.37 deg |
| ota2_loop pm_deg / cm_pm_deg (55 / 45 min) | tt | 75.81 / 83.12 deg | 75.80 / 83.12 deg |
|                                            | slow | 76.15 / 83.91 deg | 75.73 / 83.91 deg |
|                                            | fast | 74.21 / 82.80 deg | 74.34 / 82.77 deg |
| OTA1 output common mode, three states | tt | 0.6294 to 0.6296 V | 0.6292 to 0.6294 V |
|                                       | slow | 0.5799 to 0.5802 V | 0.5748 to 0.5751 V |
|                                       | fast | 0.6635 to 0.6643 V | 0.6683 to 0.6690 V |
| OTA2 output common mode, three states | tt | 0.6376 to 0.6378 V | 0.6375 to 0.6377 V |
|                                       | slow | 0.5770 to 0.5772 V | 0.5751 to 0.5754 V |
|                                       | fast | 0.6916 V | 0.6933 to 0.6934 V |
| ota1_psrr psrr_db, worst of 20 samples (50 min) | tt | 62.0 dB | 63.8 dB |

The modulator bench stops at slow in its characterisation, with MN11 and without it, because char_noise's operating point with the bank open falls back to a transient (witness 0.0817). The bias does not cause this, since the kick-era bias stops the same way. The 8-frame run at slow was therefore made with a copy of the bench that leaves out the characterisation and the model. Both designs gave the same densities (err_ch1 to err_ch3 of 0.25, 0 and 0.125 FS, 8 frames being too short for the rows), and the analog current rose from 0.2196 to 0.2397 mA. Integrator 1's peak swing went from 0.324 to 0.320 V, integrator 2's from 0.146 to 0.145 V, and the run took 1271.5 points a microsecond with 396 devices against 1277 with 397 (modulator bench copy, slow, frames = 8, extracted core).

## 52 DC paths of the held-state decks

The held-state decks (ota1_loop, ota2_loop, ota1_psrr, int2_step and the characterisation's noise deck) found their operating point with `.option rshunt = 1e10`, which also loads every device's internal nodes. OTA1's per-finger netlist then drew 1.5 nA more at its inputs than the merged one, and the summing node sat 13 mV apart between the two (ota1_loop, tt). Each floating capacitor plate now gets its own 10 Gohm to ground, and `make finger-op` reads 0.006 mV between the per-finger and merged OTA1 at tt. The first list left bank 1's summing plates out, and the characterisation's bank-open step then fell back to a transient at tt and slow, which stopped the model and modulator benches. Bank 1's plates in both integrators now have their paths too (model bench, tt, slow and fast, characterisation complete).

## 53 CMFB switches for 2 kohm, third attempt

The third resizing met 2 kohm at slow in every one of 20 mismatch samples (NMOS 8/0.35 um with PMOS 16/0.18 um in the transmission gates, NMOS 8/0.35 um at the bottom plates: 1608 to 1727 and 1029 to 1552 ohm, switch_ron, slow, extracted cmfb). With a 2.5/0.3 um vbref diode at 10 uA both output common modes sat within 5 mV of vcmo at tt and slow, but 15.8 mV at fast from the bottom switches' gate current through the averaged refresh resistance. The core's step then settled in 221.0 ns at slow with the refresh in phi1 and 210.0 ns with it back in phi2, against the 200 ns row (int1_core sign-off on a branch). Changing one cause at a time in that run showed that the step slows by nearly 1 ns for each millivolt that OTA1's output common mode sits low when the transfer begins, because Cs2 pulls it down in every phi1 and OTA1's CMFB sinks (2/1 um, some 5 uA of 110 uA a side) restore it slowly. Moving sink current into the CMFB sinks gave 173.5 ns in an edited copy of the same run, whose operating point and margins were not checked. That change lies in OTA1, which the chopper rework redraws, so the CMFB keeps its first sizes and the switch budget stays open with this third attempt recorded.

## 54 Overload threshold from the model's run lengths

A second-order loop driven beyond full scale winds its integrators up to the rails and does not come back on its own (design review R33). The sequencer therefore takes a run of equal decisions as the sign of overload. The model was run with all three channels at one DC level, noise on, seed 1 and 65536 frames a level (`run_model.py runs`, parameters of the test case at tt). The table below gives the longest run of each channel.

| Level (FS) | Channel 1 | Channel 2 | Channel 3 |
|---|---|---|---|
| +0.8 | 16 | 15 | 15 |
| -0.8 | 17 | 17 | 17 |
| +0.7 | 11 | 11 | 11 |
| -0.7 | 11 | 11 | 11 |
| +0.6 | 9 | 8 | 8 |
| -0.6 | 8 | 9 | 8 |
| +0.5 | 7 | 7 | 7 |
| -0.5 | 7 | 7 | 7 |

Seeds 2 and 3 at plus and minus 0.8 FS gave 15 to 17 as well. Beyond the stable range the runs grow quickly: 18 to 24 at plus and minus 0.85 FS, 27 to 37 at 0.9 FS and 58 at 0.95 FS (32768 frames, seed 1). A run longer than 24 decisions marks a channel overloaded, which is 7 decisions beyond the longest run at 0.8 FS and as long as the longest run at -0.85 FS.

## 55 Bank reset of an overloaded channel

A channel whose run of equal decisions grows past 24 (note 54) is flagged in its own decision, and its banks are reset in its slot of the next frame. For that slot, and for bank 3 through the idle slot as well, the bank's summing and output sides stay open, no transfer is made and eq stays on from 0.5 of the slot to 1.5 of the next one, so both OTAs keep their inputs and outputs shorted while no bank closes their loop. The bank's reset line (rst1, rst2 or rst3) is high from 0.0 of the held slot to 0.0 of the next slot and ties its plates to vcmi and vcmo as at power-up. Each line is also high through the power-on reset frame. The other channels keep their own slots unchanged. The overload outputs ovl1 to ovl3 change with the framed bits at 0.0 of the idle slot and fall once the channel has made 64 decisions without a new overload after its reset.

The table below gives the loop testbench's figures for channel 1 at 1.2 FS for 24 frames after use case 1, then 0.5 FS (make seq-sim, model with the test-case parameters and noise off).

| Figure | Value |
|---|---|
| Bank resets of channel 1 | 1 |
| Frames from the overload's start to the flag | 24 |
| Frames from the bank reset to the flag's fall | 64 |
| Largest state of channel 1 in either integrator after its reset | 0 V |
| Frames from the step to a 16-frame density within 0.125 FS of 0.5 for good | 0 |

The reset gates of int1_bank and int2_bank are split into one pair a bank (rst1/rst1b to rst3/rst3b), and each pair is driven from its own sequencer output through a kit inverter pair, which brings the whole circuit to 416 MOS devices with the three overload pins buffered like the framed bits. The drawn int1_bank carries three reset trunks on each side in place of one, which widens it to 554.2 x 652.1 um and int1_core to 558.7 x 995.2 um, and int1_core passes DRC and LVS (signoff run of the int1_core configuration, DRC and LVS only). The sequencer's co-simulation wrapper carries the new outputs on a third port after the first two, because d_cosim drops the bits beyond a shorter node list, so a deck that lists only the first 33 outputs still runs.

The overload watch adds run and clean counters for each channel, and the sequencer grows from 200 to 593 placed cells. Its worst setup slack is 4.97 ns at slow and its worst hold slack 0.134 ns at fast, with no detailed-route violation (make flow).

## 56 Benches left on the common reset

Splitting the reset into one pair a bank (note 55) changed the port lists of int1_bank, int2_bank, int1_core, int1 and int2, while seven decks still passed the single pair rst and rstb. ngspice then stops on the port count, so int1_step, int1_core_step, switch_ron, the characterisation decks built on held_states.spice and char_carry.sp could not run, and the floor deck's stubs and its adaplex instance no longer matched the top level. Every such instance now passes `rst rstb rst rstb rst rstb`, so all three banks reset together as before. The floor's stubs split each reset load into three equal parts (206 fF on rstN and 212 fF on rstNb, from the same gate-area rule as the other loads) and its adaplex instance carries the three overload pins.

The table below gives the benches at tt after the change (extracted ota, cmfb and int1_bank, other leaves from their schematics).

| Bench | Figure | Value |
|---|---|---|
| int1_step | settling to 0.05% | 87.7 ns |
| int1_step | error when the select opens | 10.6 ppm |
| ota1_loop | phase margin, lowest state | 59.34 deg |
| ota1_loop | common-mode phase margin | 80.79 deg |
| ota2_loop | phase margin, lowest state | 75.81 deg |
| ota2_loop | common-mode phase margin | 83.11 deg |
| ota1_psrr | lowest rejection, 2 mismatch samples | 71.81 dB |
| switch_ron | Cs1 path, worst switch | 306 ohm |
| switch_ron | CMFB, worst switch | 11.0 kohm |
| int2_step | settling to 0.1% | 97.4 ns |
| ota2_gain | DC gain, lowest level | 57.28 dB |
| bias_start | settling after ramps of 1 us to 10 ms | 0 us |
| floor | time points per simulated microsecond | 1425 |

The int1_core configuration passed DRC, LVS and its layout fault, and the core alone settled in 86.4, 193.9 and 56.9 ns at tt, slow and fast, with 2.4, 502 and 5.6 ppm of error when the select opens (signoff run of the int1_core configuration).

## 57 Summing plates left floating with bank 1 open

The characterisation's capacitance step opens bank 1 in held_states.spice, which opens bank 1 of integrator 2 as well, because both integrators share the select nets. Both banks' summing plates (s1p and s1n) then have no DC path, since the explicit 10 Gohm paths of that deck cover banks 2 and 3 only. The operating point falls back to a transient and the characterisation stops on its witness, which read 0.521 at tt with the split reset and 0.475 with the int1_bank netlist from before the split (char_noise, tt), so the split does not cause it. At fast the same step converged. With 10 Gohm from xbank1.s1p, xbank1.s1n, xbank2.s1p and xbank2.s1n to ground in a copy of the deck, the witness read 1.000 and the summing node read 10.11 pF with Cs1 (char_noise copy, tt). The whole-circuit figures of note 58 come from a copy of the project with those four paths, because the modulator bench characterises its blocks before it runs the deck.

## 58 Whole circuit over 8 frames with one reset a bank

The table below gives the modulator bench at tt over 8 frames with the split reset (frames = 8, extracted ota, cmfb and int1_bank, held-state deck with the paths of note 57). The densities equal those of note 50, and 8 frames are too short for the density rows.

| Figure | Value |
|---|---|
| err_ch1, err_ch2, err_ch3 | 0.25, 0, 0.125 FS |
| agree_ch1, agree_ch2, agree_ch3 | 0, 0, 0 FS |
| Analog supply current | 0.3953 mA |
| Integrator 1 and 2 peak swing | 0.315 and 0.142 V |
| MOS devices | 417 |
| Time points per simulated microsecond | 1368.6 |
| Time points times devices | 5.71e5 |
| Run time on one thread | 257 s |

## 59 Overload reset too late for the held plates

Channel 1 at 1.2 FS for 24 frames and then 0.5 FS was compared with use case 1 at slow (make overload, both decks, extracted core). Channel 1 is flagged after 25 equal decisions, its banks are reset in frame 26, and its 16-frame density is back within 0.125 FS of 0.5 two frames after the step, well inside the 16-frame goal. The other goals are missed. Channels 2 and 3 leave the unmodified run's integrator states by up to 289 mV, channel 2's 64-frame mean moves by one decision (from -0.219 to -0.25 FS), channel 3's mean is unchanged, and integrator 2's held bank 1 plate s1n reaches -0.300 V against the 0.1 V goal.

The table below gives both corners (overload deck and use-case reference, extracted core). At fast the reference run stopped at 3.682 us (note 60) and the overload run stopped at 123.37 us, at cmp_clk of slot 2 in its 63rd frame with 79 mV across OTA2's outputs, so the fast figures cover 63 frames of the overload run alone.

| Figure | Goal | slow | fast |
|---|---|---|---|
| Channel 1 flagged, frames from reset | | 25 | 25 |
| Channel 1 recovery after the step | 16 frames max | 2 frames | 2 frames |
| Channels 2 and 3, largest change of integrator 1 state | 2 mV max | 250.4 mV | not measured |
| Channels 2 and 3, largest change of integrator 2 state | 2 mV max | 288.9 mV | not measured |
| Channel 2 mean, overload and reference | unchanged | -0.25 and -0.219 FS | -0.238 FS over 63 frames |
| Channel 3 mean, overload and reference | unchanged | 0.125 and 0.125 FS | 0.143 FS over 63 frames |
| Lowest held plate (integrator 2, bank 1, s1n) | -0.1 V min | -0.300 V | -0.169 V |
| Highest plate against vdda | 0.1 V max | 0.002 V | -0.071 V |

The overload run at fast took 1513 time points per simulated microsecond with 417 devices, a product of 6.31e5, and 1628 s on one thread for 123.37 us.

The coupling path is integrator 2's held bank 1. Once channel 1's integrator 2 is wound up, its output plates carry the output's full swing, and parking o1n (the plate on op2's side) at vcmo pushes the floating summing plate s1n to vcmo + vcmi - op2, which is -0.27 V at slow with op2 at the upper rail. The NMOS summing switch of that bank, whose gate is at 0 V, then draws charge from OTA2's summing node in every other slot, so the connected bank of channel 2 or 3 loses it. The table below follows the run frame by frame, with frames counted from 0 at the first frame after reset and states read 0.2 tick before each channel's select opens.

| Frame | Channel 1 op2 / on2 | Lowest s1n, integrator 2 | Lowest s1n, integrator 1 | Channel 2 integrator 2 change | Channel 3 integrator 2 change |
|---|---|---|---|---|---|
| 10 | 0.939 / 0.228 V | -0.066 V | 0.004 V | -0.38 mV | 0.12 mV |
| 12 | 1.034 / 0.102 V | -0.179 V | -0.028 V | -0.23 mV | 0.47 mV |
| 13 | 1.066 / 0.060 V | -0.224 V | -0.044 V | 1.27 mV | 2.32 mV |
| 15 | 1.080 / 0.036 V | -0.285 V | -0.072 V | 15.9 mV | 20.2 mV |
| 17 | 1.080 / 0.033 V | -0.292 V | -0.099 V | 39.3 mV | 48.1 mV |

Integrator 1 of channels 2 and 3 stays within 0.35 mV of the unmodified run until their decisions first differ, in frames 18 and 20, after which both integrators differ by a reference step. The drift therefore starts some 12 frames before the flag, once the held plate falls below about -0.2 V, and no run-length threshold can act in time, because the longest run within the stable range is 17 decisions (note 54) while the plate passes -0.1 V after 11. A fix must keep the held summing plates inside the rails while the run is still short, for instance by flagging on integrator 2's level or by parking the held output plate nearer the plate's own swing, and was not reached.

## 60 Whole circuit at fast stopped at channel 2's first decision

The 64-frame run of use case 1 at fast stopped with 'timestep too small' at 3.682 us, both as the modulator bench and as the reference deck of the overload configuration (extracted core, 417 devices). That instant is the rising edge of cmp_clk in slot 2 of the first frame after reset, where channel 2's integrator 2 still holds its reset state, and op2 and on2 stood 17 uV apart at 0.608 V just before the strobe (modulator.dat of the same run). The comparator therefore regenerates from a tie, as in design review R35, and the density rows, the agreement and the time-point product at fast could not be measured on this netlist. The stepped-overload deck at fast passed this instant, because channel 1's overloaded transfer leaves different charge on the shared nodes.

The comparator had no estimated wire loads on its StrongARM and latch nodes, so its regeneration from a tie was limited by device capacitance alone. With 2 fF on oip, oin, q and qb and 1 fF on dip and din the same 1-frame deck at fast ran through 3.682 us, and the 64-frame runs completed at every corner with the densities within one decision of their inputs (modulator bench, tt, slow and fast, extracted core, 416 devices, time-point products 5.87e5, 5.44e5 and 6.27e5).

## 61 OTA1's matched groups were not common-centroid

OTA1's input quad was drawn with its upper tier as the lower tier reversed and with in and ip exchanged. The exchange restores the lower tier's order, so MPIN lay on the left and MPIP on the right in both tiers, while the documents called the quad ABBA. LVS cannot see this, because every finger still joins the right nets. The upper tier is now the lower one reversed with its nets kept.

The centroid check that came with the repair (scripts/centroid.py, make centroids) also failed the sinks and the top sources. Each sink row ran drains a, b, a, ... from end to end, which puts MNSP's centroid one finger pitch over the row's finger count to the left of MNSN's, and all five rows ran the same way. With 43 fingers a device and drain stripes at both row ends, no order of the rows cancels that, because the odd count always leaves one row whose offset has no partner. Each sink row now has a dummy finger in the middle, with its right half the left half reversed and the two drains exchanged, and the rows of 9 alternate in direction. The sources' drains ran a, b, a, b, and now run a, b, b, a, which reads the same from either end. The table below gives the offsets before and after (make centroids).

| Group | Before | After |
|---|---|---|
| Input pair, MPIP and MPIN | 33.120 um | 0.000 um |
| NMOS sinks, MNSP and MNSN | 0.974 um | 0.000 um |
| PMOS top sources, MPSP and MPSN | 8.760 um | 0.000 um |
| Array, each bank and side | 0.000 um | 0.000 um |

The middle dummies widen OTA1 from 229.7 to 238.1 um. The extraction of the repaired OTA carries 329.3 and 331.5 fF on fp and fn (308.1 and 311.1 fF before), 286.1 and 285.1 fF on ip and in (273.2 and 273.2 fF), and 72.7 and 69.7 fF on sp and sn (69.9 and 68.2 fF), counting every extracted capacitor on each node. The sources' palindromic drain order leaves the sp and sn buses of unequal length, which accounts for their 3.0 fF difference. int1_core passes DRC and LVS (signoff run signoff/int1_core.toml --only drc,lvs), the core alone settles in 185.4 ns at slow (int1_core_step, extracted int1_core), and OTA1's lowest loop phase margin at fast is 57.6 deg (ota1_loop, extracted core). The other corners and benches were not rerun on the repaired OTA.

## 62 Chopped model at fast below 82 dB

With OTA1's chopper turned on in the model, today's parameters give 79.73 dB at fast against 78.66 dB unchopped, while the chopper rework aims at 82 dB or more at every corner (make model-budget, model bench parameters of the extracted core, seed 1). The chopper removes the flicker, but the transfer white noise, referred to the input by (Cs1 + Cp)/Cs1 = 2.82 at fast, is 1.16e-10 V^2 in band, and the noise-off model reads 82.19 dB against 84.38 dB for the ideal loop, so the error that is not noise and quantization together leave no room for any noise part.

The fix lies in the rework of OTA1 and was not simulated here. A referral factor of 1.5 would lower the white noise by some 3.5 times if it scales with the factor squared, which gives an estimated 81 dB at fast with today's gain curve. The 82 dB goal therefore also needs OTA1's gain of 66 dB or more out to 0.4 V at fast, which shrinks the error that is not noise, and each step is judged by rerunning make model-budget with the new characterisation.

## 63 OTA1 gain lost when its current moved into the output branches

The chopped OTA1 carries half its tail current in each output branch, so a full-scale transfer slews with equal current on both edges, and its 180/1 um pair holds Cp at 1.82 pF a side (model bench characterisation, fast, schematic). Each sink then carries twice a pair device's current, and at fast the folding node's conductance is dominated by the L 8 sinks (29 uS at 124 uA, 0.14 V above Vdsat) and the CMFB sinks (10.5 uS), while the NMOS cascodes give an intrinsic gain of about 21. OTA1's DC gain at fast therefore reads 54.6 dB at 0 V and 47.5 dB at 0.4 V of differential output, against 66 dB as the goal and some 64 and 55.7 dB for the unchopped OTA1 (char_ota_gain through the characterisation, fast, schematic). Cascodes of 96/2 um raised the gain by under 2 dB and took the lowest loop margin at fast from 68.3 to 56.0 deg (ota1_loop, fast, schematic), so they were not kept. The sinks' Vdsat was lowered by doubling the ibias diode, which left the folding node some 0.1 V of room for both margins at fast. The gain goal is missed and the model's SNDR with this gain curve has not been run. A higher output resistance at the folding node, for instance longer sinks that load the node less or a gain-boosted NMOS cascode, would be the next lever.

The model showed that OTA1's DC gain no longer limits the modulator. With gain1 raised by 6 dB at every level and carry1 left at 5.5e-5, the model at fast with the chopper gave 77.1 dB of SNDR and -79.1 dB of crosstalk, the same as before, while halving carry1 alone gave 79.8 dB and -85.3 dB (model bench on edited parameter files, fast, chop 1). The carry-over is therefore the figure to size for.

The carry-over does not follow the gain. In the carry-over deck (char_carry, fast, schematic) the two runs differ by under 5e-9 of the held value at the end of the equalise tick, and the difference builds up again afterwards, about half of it before the next channel's transfer and half during it, with the same sign in channels 2 and 3. NMOS cascodes of 144/2 um, which raise the output resistance, left carry1 at 6.0e-5, and so did an OTA1 with its choppers replaced by shorts. Decoupling the bias lines with 100 pF changed it by under 5%, and doubling the CMFB sinks (with the fixed sinks cut to keep the total) by 4%. Only the gate area of the input pair moved it, as the table below shows. It is also a hot-corner effect, because the same OTA1 gives 1.1e-6 at tt and 5.4e-6 at slow, so a leakage path into the summing nodes is suspected but has not been found.

The following pair sizes were run in the carry-over deck at fast (schematic, same OTA1 otherwise).

| Pair W/L (um) | Gate area (um2) | cp_pf | carry1 |
|---|---|---|---|
| 180/1 | 180 | 1.82 | 5.5e-5 |
| 360/0.5 | 180 | 1.69 | 5.6e-5 |
| 540/0.5 | 270 | 2.19 | 4.5e-5 |
| 720/0.5 | 360 | 2.66 | 4.0e-5 |
| 960/1 | 960 | not run | 2.0e-5 |

The pair is now 720/0.5 um (ng 72), in weak inversion at gm/id 27 at tt, with all other devices unchanged. The lowest margin of the OTA1 loop in any state is 63.6 deg at fast, 64.4 deg at tt and 63.4 deg at slow with the chopper at either phase, and int1_step settles in 127.7 ns at slow (ota1_loop and int1_step, schematic). OTA1's gain reads 58.2 dB at 0 V and 51.3 dB at 0.4 V at fast, so the gain goal and the old OTA1's 63.5 and 57.2 dB are still missed. The NMOS devices of the kit set that limit: at fast an lv NMOS gives an intrinsic gain of about 45 at L 8 and 23 at L 1, and only 29 at L 2, so longer sinks or cascodes do not restore the folding node's resistance, while the PMOS cascodes give 85. The model results with this pair are listed below (model bench, schematic, chop 1).

| Corner | cp_pf | gain1_mid_db | gain1_edge_db | carry1 | sndr_db | crosstalk_db |
|---|---|---|---|---|---|---|
| fast | 2.66 | 58.21 | 51.25 | 4.0e-5 | 78.83 | -81.85 |
| tt | 2.52 | 58.59 | 57.79 | 1.1e-6 | 81.97 | -107.11 |
| slow | 2.40 | 59.83 | 59.54 | 5.4e-6 | 83.08 | -98.94 |

The SNDR and crosstalk rows hold at every corner, but with under 1 dB of margin at fast, and Cp exceeds its 2.0 pF goal. The 80 dB and -85 dB goals at fast need carry1 near 2.7e-5, which by the table above needs some 600 um2 of pair gate or the source of the hot leakage found and removed. OTA1's layout has not been redrawn for these sizes.

## 64 OTA1's layout with its chopper

The chopped OTA1 is drawn with its eight chopper switches in two rows of four compact NMOS islands. The input chopper has its own row right under the input quad, so gp and gn join the quad's lower buses on short trunks, and the folding-node chopper stands between the two NMOS cascodes in their row, one channel above the sinks, so foldp and foldn need no trunk. In each row the left pair of switches is drawn and the right pair is its mirror image with the nets exchanged, so each of gp, gn, foldp and foldn sees one straight and one crossed switch of the same size. A mirrored compact island now runs its source and drain bars out of the opposite ends, which keeps the mirror exact.

The builders take their finger counts from the schematic. The sinks are split into drain-ended rows of odd counts within 230 um, the fewest rows first, with every count of 1 modulo 4 used an even number of times in rows of alternating direction (65 fingers a device gives one row of 11 and six of 9). The sources take one source-ended row when their count is a multiple of 4 and fits, and drain-ended rows otherwise. The bias devices are packed into rows of the same width.

Two failures were met on the way. The old quad builder assumed an even number of fingers a device in each tier. With 18 fingers a device each tier holds 9, and the last finger of the left device would have stood between two tail stripes on gn, so a tier with an odd half now runs its drains out to both ends and its end dummies stand apart. Those dummies, at the usual 0.6 um from the quad, failed pSD.b (4 notches under 0.31 um, DRC of ota), so every PMOS device with dummies of its own keeps them 1.0 um away. A variant netlist with 20, 22, 64, 25 and 3 fingers for the pair, the sources, the sinks, the tail and the input switches passed DRC of ota, the match of `signoff extract` and the centroid check, and was not committed.

The planted mirrored quad now sits 12.420 um off, against 33.120 um with the 48-finger pair, so its test asks for more than ten times the limit instead of 30 um.

The table below gives the extracted wiring capacitance on each node, every capacitor of build/extracted/ota.spice counted once for each of its nodes (make extracted on the chopped schematic). Device capacitance is in the models and is not counted here.

| Node pair | p side | n side | Difference |
|---|---|---|---|
| fp, fn | 342.14 fF | 344.75 fF | -2.61 fF |
| foldp, foldn | 18.13 fF | 19.04 fF | -0.91 fF |
| gp, gn | 141.33 fF | 140.85 fF | 0.47 fF |
| ip, in | 41.28 fF | 40.64 fF | 0.64 fF |
| op, on | 73.25 fF | 69.34 fF | 3.91 fF |
| sp, sn | 98.82 fF | 94.76 fF | 4.06 fF |

foldp and foldn have one bus each in a single channel. The kit's ordering first put one of them next to the devices and the other beyond the shared buses, whose stubs then crossed nc and vss, and the folding nodes carried 22.86 and 28.32 fF. The two now take the two tracks next to the devices (nearest in layout/kit.py), which brought them to the figures above, while op and on moved one track out and gained some 6 fF each, small beside their loads. int1_core passes DRC and LVS (signoff run signoff/int1_core.toml --only drc,lvs). No bench was run on the chopped OTA.

## 65 OTA1's pair at 0.5 um broke the Metal3 spacing

With the pair at 720/0.5 um the drawn OTA1 failed M3.b 904 times (signoff run layout/leaves.toml --only drc), because the finger pitch of 0.88 um leaves 0.14 um between a gate's Metal3 stub and the next stripe's. At 480/0.75 um eight violations were left at the tier ends. The pair is now 360/1 um, the same 360 um2 of gate, whose 1.38 um pitch is clean. At fast it gives Cp 2.92 pF, carry1 4.0e-5, a model SNDR of 78.44 dB and crosstalk of -81.94 dB (model bench, fast, extracted core), against 78.83 dB and -81.85 dB for the 720/0.5 um pair on the schematic.

The loop deck printed OTA1's devices by their schematic names, which the merged extraction does not carry, so ota1_loop stopped on the extracted netlist. The print now runs only with print_devices=1, on the schematic (`signoff sim signoff/adaplex.toml ota1_loop --schematic --at print_devices=1`).

## 66 Several points at one instant in the modulator's table

The modulator bench at tt on the chopped OTA1 ended with 'time is not increasing', because ngspice wrote five points at 108.37779 us while it cut its step at an edge, and density.py refused every table whose time did not rise at each row (signoff run of the chopped OTA1, extracted core). density.py now refuses only a time that runs backwards and keeps the last point of each instant, and tests/test_density.py holds both cases. The tt figures of that run were read again from its table with the repaired script.

## 67 The misplaced-unit fault stopped int1_bank's script

Once int1_bank tagged each capacitor unit with a schematic unit of its group, the planted fault int1_bank_unit_in_wrong_bank (two of bank 2's p units drawn in bank 1's p group) made the script pop a name from bank 1's empty list, so the fault's build failed and signoff counted it as not caught (signoff run signoff/int1_core.toml on the chopped OTA1). A group drawn with more units than the schematic now names the extra ones after the group (CF1P5, CF1P6), so the faulty layout builds and its LVS fails as intended. The fault passed again in `signoff run signoff/int1_core.toml --only faults` and in the fresh-clone CI run of 2b9df1f.

## 68 Three statements of the README that did not hold

The README did not say how the top level finds its sequencer. spice/adaplex.spice names `$ROOT/build/seq.vvp` in its d_cosim model, and ngspice neither expands the variable nor keeps the case of that path, so a deck that includes the top level as shipped loads no sequencer and runs on with every bridge output low after two warnings. A small deck with the same model printed "Unable to open input file" for a path with capitals and loaded the sequencer from a lower-case one (ngspice 45, outside the benches). The benches work only because scripts/decks.py links build/seq.vvp into the run folder as seq.vvp, and README section 2 now says so.

The bias settling row gave no load. bias_start ends each bias output in a 2/1 um diode, which stands in for the OTAs' bias devices (OTA1's MNB is 48/8 um in 12 fingers), so its figures hold for that load only and the row in README section 1 and the datasheet's section 5 now names it. Settling into the OTAs themselves was not measured by any bench of the project.

README section 3 still said that the figures of section 1 came before the redrawn input quad and gave a phase margin of 57.6 deg at fast, while section 1 names the sign-off run of 6b90938, which holds that quad, and 69.4 deg. The two sentences are withdrawn.
