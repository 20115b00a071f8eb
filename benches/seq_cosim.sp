Adaplex sequencer co-simulated through d_cosim with kit drivers
* ==============================================================================
* seq_cosim.sp : sequencer vvp in ngspice, three frames from reset
* ==============================================================================

.lib     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 27

.param vddd     = 1.2
.param tclk     = {1/33.554432meg}
.param trelease = {34*tclk}
.param tstart   = {35.5*tclk}
* rst_n rises in mid-tick 34, and the second rising clk edge after it is
* 0.0 of slot 1 of the reset frame (tstart).

* ------------------------------------------------------------------------------
* Supply, clock, reset and comparator
* ------------------------------------------------------------------------------
vddd  vddd    0 {vddd}
vclk  clk_src 0 pulse(0 {vddd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
vrst  rst_src 0 pwl(0 0 {trelease} 0 {trelease+200p} {vddd})
rclk  clk_src clk   100
rrst  rst_src rst_n 100
cclk  clk     0     20f
crst  rst_n   0     20f

* The comparator is high from 4.0 of slot 1 to 12.0 of slot 2 of every frame,
* so channels 1, 2 and 3 decide 1, 1 and 0.
vcmp  cmp_src 0 pulse(0 {vddd} {tstart+4*tclk} 200p 200p {24*tclk-200p} {64*tclk})
rcmp  cmp_src q 100
ccmp  q       0 20f

* ------------------------------------------------------------------------------
* Sequencer through d_cosim
* ------------------------------------------------------------------------------
aclock [clk rst_n q] [d_clk d_rst_n d_cmp] seq_in
asequencer [d_clk d_rst_n d_cmp]
+ [d_sh d_she d_ref1p d_ref1n d_ref2p d_ref2n d_ref3p d_ref3n d_sel1 d_sel2 d_sel3
+  d_bs1 d_bs2 d_bs3 d_bo1 d_bo2 d_bo3 d_pk1 d_pk2 d_pk3 d_eq d_rst
+  d_phi1 d_phi1e d_phi2 d_phi2e d_refp d_refn d_cmp_clk d_bit1 d_bit2 d_bit3 d_frame] seq
aoutputs [d_sh d_she d_ref1p d_ref1n d_ref2p d_ref2n d_ref3p d_ref3n d_sel1 d_sel2 d_sel3
+  d_bs1 d_bs2 d_bs3 d_bo1 d_bo2 d_bo3 d_pk1 d_pk2 d_pk3 d_eq d_rst
+  d_phi1 d_phi1e d_phi2 d_phi2e d_refp d_refn d_cmp_clk d_bit1 d_bit2 d_bit3 d_frame]
+ [s_sh s_she s_ref1p s_ref1n s_ref2p s_ref2n s_ref3p s_ref3n s_sel1 s_sel2 s_sel3
+  s_bs1 s_bs2 s_bs3 s_bo1 s_bo2 s_bo3 s_pk1 s_pk2 s_pk3 s_eq s_rst
+  s_phi1 s_phi1e s_phi2 s_phi2e s_refp s_refn s_cmp_clk s_bit1 s_bit2 s_bit3 s_frame] seq_out

.model seq_in  adc_bridge (in_low = {0.3*vddd} in_high = {0.7*vddd} rise_delay = 10p fall_delay = 10p)
.model seq_out dac_bridge (out_low = 0 out_high = {vddd} out_undef = {vddd/2}
+                          input_load = 1f t_rise = 200p t_fall = 200p)
.model seq d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/seq.vvp"]

* ------------------------------------------------------------------------------
* Kit inverter pairs on a few lines
* ------------------------------------------------------------------------------
.subckt seq_drive a y yb vddd vss
xfirst  yb a  vddd vss sg13g2_inv_4
xsecond y  yb vddd vss sg13g2_inv_4
cy      y  vss 100f
cyb     yb vss 100f
.ends seq_drive

xdeq    s_eq    eq    eqb    vddd 0 seq_drive
xdsel2  s_sel2  sel2  sel2b  vddd 0 seq_drive
xdphi1  s_phi1  phi1  phi1b  vddd 0 seq_drive
xdphi2  s_phi2  phi2  phi2b  vddd 0 seq_drive
xdrst   s_rst   rst   rstb   vddd 0 seq_drive
xdbs3   s_bs3   bs3   bs3b   vddd 0 seq_drive
xdpk1   s_pk1   pk1   pk1b   vddd 0 seq_drive
xdframe s_frame frame frameb vddd 0 seq_drive
xdbit1  s_bit1  bit1  bit1b  vddd 0 seq_drive
xdbit2  s_bit2  bit2  bit2b  vddd 0 seq_drive
xdbit3  s_bit3  bit3  bit3b  vddd 0 seq_drive

* ------------------------------------------------------------------------------
* Edge times and levels
* ------------------------------------------------------------------------------
* Times are in seconds from the start of the run, levels in volts.
.meas tran pk1_reset    find v(pk1) at=500n
.meas tran rst_reset    find v(rst) at=500n
.meas tran eq_reset     find v(eq)  at=500n

* Reset frame, 8.0 of slot 1, 8.0 of slot 3 and 8.0 of the idle slot
.meas tran pk1_frame0   find v(pk1) at={tstart+8*tclk}
.meas tran eq_frame0    find v(eq)  at={tstart+40*tclk}
.meas tran bs3_frame0   find v(bs3) at={tstart+56*tclk}

* eq is high from the start of the run, so its first rise is taken in slot 2
* of the first frame after reset.
.meas tran t_eq_rise    when v(eq)=0.6        rise=1 td={tstart+72*tclk}
.meas tran t_eq_fall    when v(eq)=0.6        fall=1
.meas tran t_phi1_rise  when v(phi1)=0.6      rise=1
.meas tran t_cmp_rise   when v(s_cmp_clk)=0.6 rise=1
.meas tran t_phi2_rise  when v(phi2)=0.6      rise=1
.meas tran t_sel2_rise  when v(sel2)=0.6      rise=1
.meas tran t_sel2_fall  when v(sel2)=0.6      fall=1
.meas tran t_sh_rise    when v(s_sh)=0.6      rise=1
.meas tran t_she_fall   when v(s_she)=0.6     fall=1
* bs3 is high through reset, so its first rise is taken after the reset frame
.meas tran t_bs3_rise   when v(bs3)=0.6       rise=1 td={tstart+72*tclk}
.meas tran t_bs3_fall   when v(bs3)=0.6       fall=1
.meas tran t_rst_fall   when v(rst)=0.6       fall=1
.meas tran t_frame_rise when v(frame)=0.6     rise=1
.meas tran t_frame_fall when v(frame)=0.6     fall=1

.meas tran bit1_frame   find v(bit1) when v(frame)=0.6 rise=1
.meas tran bit2_frame   find v(bit2) when v(frame)=0.6 rise=1
.meas tran bit3_frame   find v(bit3) when v(frame)=0.6 rise=1

* Reference selects are read as selN falls at 15.5, half a tick before they do.
.meas tran ref1p_sel1   find v(s_ref1p) when v(s_sel1)=0.6 fall=1
.meas tran ref3n_sel3   find v(s_ref3n) when v(s_sel3)=0.6 fall=1
.meas tran refp_sel3    find v(s_refp)  when v(s_sel3)=0.6 fall=1

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(eq) v(phi1) v(phi2) v(sel2) v(rst) v(bs3) v(pk1) v(frame) v(bit1) v(bit2) v(bit3)
save v(s_cmp_clk) v(s_sh) v(s_she) v(s_sel1) v(s_sel3) v(s_ref1p) v(s_ref3n) v(s_refp)
tran 1n 7u
rusage totaltime
.endc
.end
