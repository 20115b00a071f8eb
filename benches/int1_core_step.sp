Adaplex integrator 1 core full-scale step settling
* ==============================================================================
* int1_core_step.sp : drawn integrator 1 core, full-scale step
* ==============================================================================

.include $ROOT/spice/drive.spice
.include $ROOT/spice/int1_core.spice
.include $ROOT/build/spice/bias.spice

.param rdrive  = 100
.param edge    = 200p
.param tick    = {1/33.554432meg}
.param t_step  = {201*tick}
.param t_hold  = 3000n
.param chop    = 0
* The Cs1 plates move from +1 FS to -1 FS, so the step is Cs1/Cf1 x 1.0 V =
* 0.25 V differential, as in the full integrator.

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdda  vdda 0 pwl(0 0 200n {vdd})
vddd  vddd 0 pwl(0 0 200n {vddd})
xbias ibias1 ibias2 vbref vcmi vcmo vdda 0 bias

* ------------------------------------------------------------------------------
* Cs1 as a kit capacitor driven through 100 ohm
* ------------------------------------------------------------------------------
vplp  plp_src 0 pwl(0 0.85 {t_step} 0.85 {t_step+edge} 0.35)
vpln  pln_src 0 pwl(0 0.35 {t_step} 0.35 {t_step+edge} 0.85)
rplp  plp_src plp {rdrive}
rpln  pln_src pln {rdrive}
xcsp  plp sump cap_cmim w=51.59u l=51.59u m=1
xcsn  pln sumn cap_cmim w=51.59u l=51.59u m=1

* ------------------------------------------------------------------------------
* Control lines through the kit drivers
* ------------------------------------------------------------------------------
vrst   c_rst   0 pwl(0 {vddd} {192*tick} {vddd} {192*tick+edge} 0)
veq    c_eq    0 pwl(0 {vddd} {193.5*tick} {vddd} {193.5*tick+edge} 0)
vbo    c_bo    0 pwl(0 0 {193*tick} 0 {193*tick+edge} {vddd})
vbs    c_bs    0 pwl(0 {vddd} {192*tick} {vddd} {192*tick+edge} 0 {194*tick} 0 {194*tick+edge} {vddd})
vphi1  c_phi1  0 pwl(0 0
+ {3*tick} 0 {3*tick+edge} {vddd}
+ {8*tick} {vddd} {8*tick+edge} 0
+ {19*tick} 0 {19*tick+edge} {vddd}
+ {24*tick} {vddd} {24*tick+edge} 0
+ {35*tick} 0 {35*tick+edge} {vddd}
+ {40*tick} {vddd} {40*tick+edge} 0
+ {67*tick} 0 {67*tick+edge} {vddd}
+ {72*tick} {vddd} {72*tick+edge} 0
+ {83*tick} 0 {83*tick+edge} {vddd}
+ {88*tick} {vddd} {88*tick+edge} 0
+ {99*tick} 0 {99*tick+edge} {vddd}
+ {104*tick} {vddd} {104*tick+edge} 0
+ {131*tick} 0 {131*tick+edge} {vddd}
+ {136*tick} {vddd} {136*tick+edge} 0
+ {147*tick} 0 {147*tick+edge} {vddd}
+ {152*tick} {vddd} {152*tick+edge} 0
+ {163*tick} 0 {163*tick+edge} {vddd}
+ {168*tick} {vddd} {168*tick+edge} 0
+ {195*tick} 0 {195*tick+edge} {vddd}
+ {200*tick} {vddd} {200*tick+edge} 0)
vphi2  c_phi2  0 pwl(0 0
+ {9*tick} 0 {9*tick+edge} {vddd}
+ {16*tick} {vddd} {16*tick+edge} 0
+ {25*tick} 0 {25*tick+edge} {vddd}
+ {32*tick} {vddd} {32*tick+edge} 0
+ {41*tick} 0 {41*tick+edge} {vddd}
+ {48*tick} {vddd} {48*tick+edge} 0
+ {73*tick} 0 {73*tick+edge} {vddd}
+ {80*tick} {vddd} {80*tick+edge} 0
+ {89*tick} 0 {89*tick+edge} {vddd}
+ {96*tick} {vddd} {96*tick+edge} 0
+ {105*tick} 0 {105*tick+edge} {vddd}
+ {112*tick} {vddd} {112*tick+edge} 0
+ {137*tick} 0 {137*tick+edge} {vddd}
+ {144*tick} {vddd} {144*tick+edge} 0
+ {153*tick} 0 {153*tick+edge} {vddd}
+ {160*tick} {vddd} {160*tick+edge} 0
+ {169*tick} 0 {169*tick+edge} {vddd}
+ {176*tick} {vddd} {176*tick+edge} 0
+ {201*tick} 0 {201*tick+edge} {vddd})
vhigh c_high 0 {vddd}
vlow  c_low  0 0
vchop c_chop 0 {chop * vddd}

xdrst  c_rst  rst  rstb  vddd 0 adaplex_drive
xdeq   c_eq   eq   eqb   vddd 0 adaplex_drive
xdbo   c_bo   bo1  pk1   vddd 0 adaplex_drive
xdbs   c_bs   bs1  bs1b  vddd 0 adaplex_drive
xdbsr  c_rst  bsr  bsrb  vddd 0 adaplex_drive
xdphi1 c_phi1 phi1 phi1b vddd 0 adaplex_drive
xdphi2 c_phi2 phi2 phi2b vddd 0 adaplex_drive
xdon   c_high tie_hi  tie_hib  vddd 0 adaplex_drive
xdidle c_low  tie_lo tie_lob   vddd 0 adaplex_drive
xdchop c_chop chop   chopb     vddd 0 adaplex_drive

* ------------------------------------------------------------------------------
* Core in channel 1's transfer
* ------------------------------------------------------------------------------
* Reset as the sequencer gives it, then bank 1 is connected output side first
* and the Cs1 plates step at tick 201. The step is held for t_hold so the final
* value is known. Banks 2 and 3 stay parked.
xcore sump sumn op1 on1 vcmi vcmo vbref ibias1 phi1 phi1b phi2 phi2b
+ bs1 bs1b bsr bsrb bsr bsrb bo1 pk1 tie_lo tie_lob tie_lo tie_lob pk1 bo1 tie_hi tie_hib tie_hi tie_hib
+ eq eqb rst rstb rst rstb rst rstb chop chopb vdda 0 int1_core

* ------------------------------------------------------------------------------
* Next stage: Cs2 with integrator 2's sampling switches
* ------------------------------------------------------------------------------
* Cs2 takes OTA1's output in phi1 and gives its charge to a summing node held
* at vcmi in phi2, with the switch sizes of int2_bank.
xs2np op1 phi1  c2p 0    sg13_lv_nmos w=18u l=0.35u ng=3 m=1
xs2pp c2p phi1b op1 vdda sg13_lv_pmos w=36u l=0.18u ng=6 m=1
xs2nn on1 phi1  c2n 0    sg13_lv_nmos w=18u l=0.35u ng=3 m=1
xs2pn c2n phi1b on1 vdda sg13_lv_pmos w=36u l=0.18u ng=6 m=1
xs2rp c2p phi2  vcmi 0   sg13_lv_nmos w=18u l=0.35u ng=3 m=1
xs2rn c2n phi2  vcmi 0   sg13_lv_nmos w=18u l=0.35u ng=3 m=1
xc2p  c2p vcmi cap_cmim w=25.8u l=25.8u m=1
xc2n  c2n vcmi cap_cmim w=25.8u l=25.8u m=1

.control
set num_threads=1
save v(op1) v(on1)
tran 0.1n 8990n 0 0.5n uic

* times match t_step and t_hold above
let t_step = 201 / 33.554432e6
let t_end  = t_step + 3000e-9
let step_ideal = 0.25
let vout = v(op1) - v(on1)
meas tran v_start find vout at=5985n
meas tran v_final find vout at=8970n
let step = v_final - v_start
let tolerance = 5e-4 * abs(step)
let error = abs(vout - v_final)

* Error when the mux select opens, 6.5 ticks after phi2 rises. The start
* value stands until the measure succeeds, so a failed one reads 1e6 ppm.
let t_window = t_step + 6.5 / 33.554432e6
let v_window = v_start
meas tran v_window find vout at=$&t_window
let err_window_ppm = 1e6 * abs(v_window - v_final) / abs(step)

* A failed search leaves the default, the end of the window.
let t_last = t_end
meas tran t_last when error=tolerance cross=last from=5991n
let settle_ns = (t_last - t_step) * 1e9

* A step more than 2% away from Cs1/Cf1 times the input means the integrator
* did not act, so the whole window is printed and the row fails.
if abs(abs(step) - step_ideal) > 0.02 * step_ideal
  let settle_ns = (t_end - t_step) * 1e9
  let err_window_ppm = 1e6
end
let step_v = step
print step_v
print settle_ns
print err_window_ppm
.endc
.end
