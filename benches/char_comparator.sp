Adaplex comparator offset and hysteresis for the model
* ==============================================================================
* char_comparator.sp : comparator thresholds after each decision
* ==============================================================================

.param vcm     = 0.6
.param rsource = 1k
.param csource = 2p
.param tslot   = {16/33.554432meg}
.param ttick   = {1/33.554432meg}
.param tfirst  = 10n
.param vfirst  = 0
.param vsecond = 0

.csparam vhalf   = {vdd/2}
.csparam tbefore = {tfirst + tslot - 5n}
.csparam tfrom   = {tfirst + tslot - 1n}
.csparam tafter  = {tfirst + tslot + ttick - 2n}
.csparam tend    = {tfirst + tslot + ttick + 10n}
.csparam tslot   = {tslot}
.csparam ttick   = {ttick}

* ------------------------------------------------------------------------------
* Supplies and clock through the kit buffer
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vclk clksrc 0 pulse(0 {vddd} {tfirst} 200p 200p {ttick-200p} {tslot})
rclk clksrc clkin 100
xclk clk clkin vddd 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* Differential input from OTA2 and its load
* ------------------------------------------------------------------------------
* The first decision sets the history and the second is the one measured. The
* input moves from vfirst to vsecond half a slot after the first decision.
.param tmove = {tfirst + tslot/2}
vip sip 0 pwl(0 {vcm + vfirst/2}  {tmove} {vcm + vfirst/2}  {tmove + 1n} {vcm + vsecond/2})
vin sin 0 pwl(0 {vcm - vfirst/2}  {tmove} {vcm - vfirst/2}  {tmove + 1n} {vcm - vsecond/2})
rip sip ip {rsource}
rin sin in {rsource}
cip ip 0 {csource}
cin in 0 {csource}

xdut ip in clk q qb vdda 0 comparator
xload qload q vddd 0 sg13g2_inv_1

.control
set num_threads=1
save v(q) v(clk) i(vdda)

* ------------------------------------------------------------------------------
* Threshold by bisection after each previous decision
* ------------------------------------------------------------------------------
* Shell variables carry the bracket, because each tran opens a new plot. A
* bracket that does not hold at both ends gives a threshold of 1 V.
foreach first -0.02 0.02
  alterparam vfirst = $first
  set below = -0.02
  set above = 0.03
  set ends = 0
  foreach edge $below $above
    alterparam vsecond = $edge
    reset
    tran 50p $&tend 0 1n
    meas tran qedge find v(q) at=$&tafter
    let ends = $ends + (qedge gt vhalf)
    set ends = $&ends
    destroy all
  end
  if $ends eq 1
    let step = 0
    set step = 0
    while $step lt 10
      let middle = ($below + $above)/2
      set middle = $&middle
      alterparam vsecond = $middle
      reset
      tran 50p $&tend 0 1n
      meas tran qmiddle find v(q) at=$&tafter
      if qmiddle gt vhalf
        set above = $middle
      else
        set below = $middle
      end
      destroy all
      let step = $step + 1
      set step = $&step
    end
    let threshold = ($below + $above)/2
  else
    let threshold = 1
  end
  if $first lt 0
    set threshold_low = $&threshold
  else
    set threshold_high = $&threshold
  end
  destroy all
end

* The bracket is 50 mV wide, so ten steps leave 49 uV.
let threshold_after_low  = $threshold_low
let threshold_after_high = $threshold_high
print threshold_after_low threshold_after_high
.endc
.end
