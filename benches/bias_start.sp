Adaplex bias reference start-up after a supply ramp
* ==============================================================================
* bias_start.sp : bias start-up and settling after a supply ramp
* ==============================================================================

.param rsupply = 10
.param thold   = 50u
.param tramp   = {ramp_us*1u}

* ------------------------------------------------------------------------------
* Design value of the reference current
* ------------------------------------------------------------------------------
* A constant-gm reference holds gm, so its current goes as T^1.5 over its rppd
* resistance squared. A copy of that resistor and a temperature probe give the
* value at any corner, so process, passives and temperature may cross freely.
.param ref_tt = 5u
.param res_tt = 15.8k

vrsense rsense 0 0.1
xrsense rsense 0 0 rppd w=1e-6 l=61e-6 m=1 b=0
btemp   kelvin 0 v = temper + 273.15

.csparam tramp  = {tramp}
.csparam tstop  = {tramp + thold}
.csparam tfinal = {tramp + thold - 5u}
.csparam ref_tt = {ref_tt}
.csparam res_tt = {res_tt}

* ------------------------------------------------------------------------------
* Supply ramp through the board resistance
* ------------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdda {rsupply}

* ------------------------------------------------------------------------------
* Bias cell and its OTA terminations
* ------------------------------------------------------------------------------
xdut ibias1 ibias2 vbref vcmi vcmo vdda 0 bias

* Each OTA ends its ibias pin in a diode-connected NMOS. Zero-volt sources in
* series read the two currents.
vsense1 ibias1 term1 0
xterm1  term1 term1 0 0 sg13_lv_nmos w=2u l=1u ng=1
vsense2 ibias2 term2 0
xterm2  term2 term2 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
set num_threads=1
save i(vsense1) i(vsense2) i(vsupply) v(vbref) v(vcmi) v(vcmo) i(vrsense) v(kelvin)
tran 20n $&tstop 0 50n

* final values after the hold
meas tran final1 avg i(vsense1) from=$&tfinal to=$&tstop
meas tran final2 avg i(vsense2) from=$&tfinal to=$&tstop
meas tran supply avg i(vsupply) from=$&tfinal to=$&tstop
meas tran vbref avg v(vbref) from=$&tfinal to=$&tstop
meas tran vcmi avg v(vcmi) from=$&tfinal to=$&tstop
meas tran vcmo avg v(vcmo) from=$&tfinal to=$&tstop
meas tran isense avg i(vrsense) from=$&tfinal to=$&tstop
meas tran kelvin avg v(kelvin) from=$&tfinal to=$&tstop
let res = 0.1 / abs(isense)
let iref = $&ref_tt * ($&res_tt / res)^2 * (kelvin / 300.15)^1.5

* last excursion beyond 1 percent
let out1 = abs(i(vsense1) - final1) gt 0.01*abs(final1)
let out2 = abs(i(vsense2) - final2) gt 0.01*abs(final2)
let last1 = vecmax(time*out1)
let last2 = vecmax(time*out2)
let late = (last1 + last2 + abs(last1 - last2))/2 - tramp
let settle_us = 1e6*(late + abs(late))/2

* A dead or misbiased reference reports the whole hold, which fails the row.
let wrong1 = abs(final1/(3*iref) - 1) gt 0.25
let wrong2 = abs(final2/iref - 1) gt 0.25
if wrong1 or wrong2
  let settle_us = 1e6*(tstop - tramp)
end

let ibias1_ua  = 1e6*final1
let ibias2_ua  = 1e6*final2
let isupply_ua = -1e6*supply
let iref_ua    = 1e6*iref
let res_kohm = res / 1000
print settle_us ibias1_ua ibias2_ua iref_ua isupply_ua res_kohm vbref vcmi vcmo
.endc
.end
