Adaplex use case 1: three rails from reset on transistors
* ==============================================================================
* modulator.sp : whole circuit, use case 1, 64 frames from reset
* ==============================================================================

.include $ROOT/spice/drive.spice
.include $ROOT/spice/int1_core.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/adaplex.spice

.param fs_volt  = 0.5
.param in1_fs   = 0.5
.param in2_fs   = -0.25
.param in3_fs   = 0.125
.param vin_cm   = 0.6
.param rsource  = 25k
.param rref     = 100
.param tclk     = {1/33.554432meg}
.param tframe   = {64*tclk}
.param trst     = 1u
.param tramp    = 200n
.param frames   = 64
* Extra delay of every switch driver, 0 for the rows; raised only to show that
* the run does not hang on one strobe's timing (design review R35).
.param drive_delay = 0
.param count    = {frames}
* The run covers the reset, its extra frame, the frames and a little more.
.param tstop    = {trst + (count + 2.5)*tframe}

* ------------------------------------------------------------------------------
* Supplies, reference and clock
* ------------------------------------------------------------------------------
vdda  vdda 0 pwl(0 0 {tramp} {vdd})
vddd  vddd 0 pwl(0 0 {tramp} {vddd})
vrefp vrefp_src 0 0.85
vrefn vrefn_src 0 0.35
rrefp vrefp_src vrefp {rref}
rrefn vrefn_src vrefn {rref}
vrst  rst_n 0 pwl(0 0 {trst} 0 {trst+200p} {vddd})

* A pulse source restarts the time step after each of its edge corners. This
* clock has the same 200 ps edge (10 to 90%) and sets no breakpoint. The pin
* load is one clock buffer input and its wire (the kit's flip-flops show
* 2.8 fF on their clock pins).
bclk  clk_src 0 v = {vddd/2}*(1 - tanh(52*sin(2*pi*time/tclk)))
rclk  clk_src clk 100
cclk  clk     0   5f

* ------------------------------------------------------------------------------
* Rail dividers as Thevenin sources
* ------------------------------------------------------------------------------
vinp1 sp1 0 {vin_cm + in1_fs*fs_volt/2}
vinn1 sn1 0 {vin_cm - in1_fs*fs_volt/2}
vinp2 sp2 0 {vin_cm + in2_fs*fs_volt/2}
vinn2 sn2 0 {vin_cm - in2_fs*fs_volt/2}
vinp3 sp3 0 {vin_cm + in3_fs*fs_volt/2}
vinn3 sn3 0 {vin_cm - in3_fs*fs_volt/2}
rinp1 sp1 inp1 {rsource}
rinn1 sn1 inn1 {rsource}
rinp2 sp2 inp2 {rsource}
rinn2 sn2 inn2 {rsource}
rinp3 sp3 inp3 {rsource}
rinn3 sn3 inn3 {rsource}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut vdda vddd 0 clk rst_n vrefp vrefn inp1 inn1 inp2 inn2 inp3 inn3
+    bit1 bit2 bit3 frame ovl1 ovl2 ovl3 adaplex drive_delay={drive_delay}
cbit1  bit1  0 20f
cbit2  bit2  0 20f
cbit3  bit3  0 20f
cframe frame 0 20f
covl1  ovl1  0 20f
covl2  ovl2  0 20f
covl3  ovl3  0 20f

.csparam tstop = {tstop}

* ------------------------------------------------------------------------------
* Run-cost options
* ------------------------------------------------------------------------------
* Looser than the other benches, because this deck's figures are bit densities
* over 64 frames.
.options reltol=1e-3

.control
set num_threads=1

* ngspice lowers trtol from 7 to 1 once an XSPICE device is in the circuit.
* Here the only XSPICE devices are the sequencer and its bridges, which hold
* no analog state, so the default is restored.
set xtrtol=7

save v(frame) v(bit1) v(bit2) v(bit3) i(vdda) v(xdut.op1) v(xdut.on1) v(xdut.op2) v(xdut.on2)
* The run starts from zero with the supplies ramping, because the whole
* circuit's operating point does not converge with the sequencer in the loop.
tran 1n $&tstop 0 5n uic
rusage all > rusage.txt
inventory > inventory.txt
set wr_singlescale
set wr_vecnames
wrdata modulator.dat v(frame) v(bit1) v(bit2) v(bit3) i(vdda) v(xdut.op1) v(xdut.on1) v(xdut.op2) v(xdut.on2)
.endc
.end
