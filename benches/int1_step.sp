Adaplex integrator 1 full-scale step settling
* ==============================================================================
* int1_step.sp : integrator 1 full-scale charge transfer settling
* ==============================================================================

.include $ROOT/spice/drive.spice
.include $ROOT/spice/int1_core.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice

.param rsource = 25k
.param rref    = 100
.param edge    = 200p
.param tick    = {1/33.554432meg}
.param t_step  = {201*tick}
.param t_hold  = 3000n
.param chop    = 0
* Full scale from reset: +1 FS sampled, the bit selects -FS, so the step is
* Cs1/Cf1 x (0.5 V + 0.5 V) = 0.25 V differential.

* ------------------------------------------------------------------------------
* Supplies, reference and input
* ------------------------------------------------------------------------------
vdda  vdda 0 pwl(0 0 200n {vdd})
vddd  vddd 0 pwl(0 0 200n {vddd})
vrefp vrefp_src 0 0.85
vrefn vrefn_src 0 0.35
rrefp vrefp_src vrefp {rref}
rrefn vrefn_src vrefn {rref}
vinp  sp 0 0.85
vinn  sn 0 0.35
rinp  sp inp1 {rsource}
rinn  sn inn1 {rsource}
rinp2 vcm_src inp2 {rsource}
rinn2 vcm_src inn2 {rsource}
rinp3 vcm_src inp3 {rsource}
rinn3 vcm_src inn3 {rsource}
vcm   vcm_src 0 0.6

* ------------------------------------------------------------------------------
* Control lines through the kit drivers
* ------------------------------------------------------------------------------
vrst   c_rst   0 pwl(0 {vddd} {192*tick} {vddd} {192*tick+edge} 0)
veq    c_eq    0 pwl(0 {vddd} {193.5*tick} {vddd} {193.5*tick+edge} 0)
vbo    c_bo    0 pwl(0 0 {193*tick} 0 {193*tick+edge} {vddd})
vbs    c_bs    0 pwl(0 {vddd} {192*tick} {vddd} {192*tick+edge} 0 {194*tick} 0 {194*tick+edge} {vddd})
vsh    c_sh    0 pwl(0 0 {177*tick} 0 {177*tick+edge} {vddd} {191*tick} {vddd} {191*tick+edge} 0)
vshe   c_she   0 pwl(0 0 {177*tick} 0 {177*tick+edge} {vddd} {190.5*tick} {vddd} {190.5*tick+edge} 0)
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
vtrans c_trans 0 pwl(0 0 {201*tick} 0 {201*tick+edge} {vddd})
vhigh c_high 0 {vddd}
vlow  c_low  0 0
vchop c_chop 0 {chop * vddd}

xdrst  c_rst  rst  rstb  vddd 0 adaplex_drive
xdeq   c_eq   eq   eqb   vddd 0 adaplex_drive
xdbo   c_bo   bo1  pk1   vddd 0 adaplex_drive
xdbs   c_bs   bs1  bs1b  vddd 0 adaplex_drive
xdbsr  c_rst  bsr  bsrb  vddd 0 adaplex_drive
xdsh   c_sh   sh   shb   vddd 0 adaplex_drive
xdshe  c_she  she  sheb  vddd 0 adaplex_drive
xdphi1 c_phi1 phi1 phi1b vddd 0 adaplex_drive
xdphi2 c_phi2 phi2 phi2b vddd 0 adaplex_drive
xdtran c_trans trans transb vddd 0 adaplex_drive
xdon   c_high tie_hi  tie_hib  vddd 0 adaplex_drive
xdidle c_low  tie_lo tie_lob   vddd 0 adaplex_drive
xdchop c_chop chop   chopb     vddd 0 adaplex_drive

* ------------------------------------------------------------------------------
* Integrator 1 in channel 1's transfer, integrator 2 as its load
* ------------------------------------------------------------------------------
* Three reset frames as the sequencer gives them: output plates parked, summing
* plates on the OTA inputs so the reset switches hold them at vcmi, eq on,
* the CMFB refreshed in every converting slot and the inputs sampled in the
* last idle slot. Bank 1 is then connected output side first, and channel 1's transfer at
* tick 9 is held for t_hold so the final value is known. Banks 2 and 3 stay
* parked.
xbias ibias1 ibias2 vbref vcmi vcmo vdda 0 bias

xint1 inp1 inn1 inp2 inn2 inp3 inn3 op1 on1 vrefp vrefn vcmi vcmo vbref ibias1
+ sh shb she sheb tie_lo tie_lob trans transb tie_lo tie_lob tie_lo tie_lob tie_lo tie_lob tie_lo tie_lob
+ trans transb tie_lo tie_lob tie_lo tie_lob
+ bs1 bs1b bsr bsrb bsr bsrb bo1 pk1 tie_lo tie_lob tie_lo tie_lob pk1 bo1 tie_hi tie_hib tie_hi tie_hib
+ eq eqb rst rstb rst rstb rst rstb phi1 phi1b phi2 phi2b chop chopb vdda 0 int1

xint2 op1 on1 op2 on2 vrefp vrefn vcmi vcmo vbref ibias2
+ phi1 phi1b phi1 phi1b phi2 phi2b trans transb tie_lo tie_lob trans transb
+ bs1 bs1b bsr bsrb bsr bsrb bo1 pk1 tie_lo tie_lob tie_lo tie_lob pk1 bo1 tie_hi tie_hib tie_hi tie_hib
+ eq eqb rst rstb rst rstb rst rstb vdda 0 int2

.control
set num_threads=1
save v(op1) v(on1)
tran 0.1n 8990n 0 0.5n uic

* times match t_step and t_hold above
let t_step = 201 / 33.554432e6
let t_end  = t_step + 3000e-9
let step_ideal = 0.25
let vout = v(op1) - v(on1)
set wr_singlescale
set wr_vecnames
wrdata int1_step.dat vout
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
