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

## 19 Clock pin load that cost more than the pulse edges

A clock from a B-source with smooth 200 ps edges sets no breakpoints, and it cut the time points of the 2-frame modulator run at tt from 30410 to 23208 while it drove the sequencer's bridge directly. Behind 50 ohm with 20 fF of pin load, the same run took 66684 points. ngspice checks the truncation error of every capacitor's charge through each clock edge, and it lowers trtol from 7 to 1 as soon as an XSPICE device is in the circuit. The modulator deck now restores trtol 7 (`set xtrtol=7`), because its only XSPICE devices are the sequencer and its bridges, and the pin load is 5 fF, one clock buffer input and its wire.

## 20 Charge tolerance that broke the whole-circuit run

With the clock fixed, the deck with the analog core replaced by its gate loads (`make floor`, 8 frames, tt) still took 1426 points a microsecond at reltol 1e-3, a third of them rejected. The small charges of the drivers' and switches' gate and junction nodes set the step after every logic edge, because their truncation-error floor is chgtol (1e-14 C by default). With chgtol at 1e-13 the same floor deck took 541 points a microsecond and the 2-frame whole circuit 436, but the 64-frame modulator runs failed. At tt the transient stopped at 121.9 us with "Timestep too small", at slow the channel 1 error moved from 0 to 0.031 FS, at fast the channel 2 error moved from 0.031 to 0 FS, and integrator 2 swung 0.399 V at fast against 0.184 V in the first cut. chgtol stays at its default.
