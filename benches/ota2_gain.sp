Adaplex OTA2 DC gain over the output swing
* ==============================================================================
* ota2_gain.sp : OTA2 DC gain over 0.4 V differential swing
* ==============================================================================

* Inverting gain of 10 around OTA2. The gain is the slope of the output over
* the slope of the error between OTA2's inputs along a DC sweep.
.param req = {1 / (2.097152e6 * 0.75 * 100f)}
.option rshunt = 1e10

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
xbias ibias1 ibias2 vbref vcmi vcmo vdda 0 bias

* The bias core also has a zero-current solution. Start the operating point
* from the running core so that the DC search does not settle there.
.nodeset v(xbias.ng) = 0.36 v(xbias.pg) = {vdd - 0.5}
rl1   ibias1 0 30k

* ------------------------------------------------------------------------------
* OTA2 with its loads
* ------------------------------------------------------------------------------
vota vota 0 {vdd}
xota sump sumn op on cmfb ibias2 vota 0 ota2
cop  op 0 1p
con  on 0 1p

* The drive's common mode puts the summing nodes at vcmi.
vid  vid 0 0
bsp  srcp 0 v = (11 * v(vcmi) - v(vcmo)) / 10 + v(vid) / 2
bsn  srcn 0 v = (11 * v(vcmi) - v(vcmo)) / 10 - v(vid) / 2
rip  srcp sump 100meg
rin  srcn sumn 100meg
rfp  sump on   1g
rfn  sumn op   1g

* Averaged CMFB refresh, as in the loop decks
bq   q 0 v = v(vbref) + (v(op) + v(on)) / 2 - v(vcmo)
rq   q cmfb {req / 2}

* dcwit reaches 1 V only in a DC solution
vdcwit dcsrc 0 1
rdcwit dcsrc dcwit 1meg
cdcwit dcwit 0 1m

.control
set num_threads=1

* Operating point
op
let dc_op = v(dcwit)
let ocm = (v(op) + v(on)) / 2 - v(vcmo)
let fold = v(xota.fp)
let iota = -1e6 * i(vota)
echo "dc_op $&dc_op ocm_error $&ocm folding_node $&fold ibias $&v(ibias2) supply_ua $&iota"
set bias_ok = 1
if dc_op < 0.99
  set bias_ok = 0
end
if abs(ocm) > 0.15
  set bias_ok = 0
end

* Sweep across the swing
dc vid -0.06 0.06 0.5m
let vod = v(op) - v(on)
let vie = v(sump) - v(sumn)
let a = abs(deriv(vod) / deriv(vie))
let reach = 1
if vecmax(vod) < 0.25
  let reach = 0
end
if vecmin(vod) > -0.25
  let reach = 0
end

* Gain at the centre and both ends, 0 when the swing is not reached
let gain_db = 0
if reach = 1
  meas dc a_mid find a when vod = 0
  meas dc a_pos find a when vod = 0.2
  meas dc a_neg find a when vod = -0.2
  let g_mid = 20 * log10(a_mid)
  let g_pos = 20 * log10(a_pos)
  let g_neg = 20 * log10(a_neg)
  echo "gain_db at 0, +0.2 and -0.2 V: $&g_mid $&g_pos $&g_neg"
  let gain_db = g_mid
  if g_pos < gain_db
    let gain_db = g_pos
  end
  if g_neg < gain_db
    let gain_db = g_neg
  end
end
if $bias_ok = 0
  let gain_db = 0
end
echo "gain_db = $&gain_db"
.endc

.end
