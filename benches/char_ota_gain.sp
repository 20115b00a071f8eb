Adaplex OTA1 and OTA2 DC gain over the output swing
* ==============================================================================
* char_ota_gain.sp : OTA1 and OTA2 DC gain along a swept output
* ==============================================================================

* Each OTA has an inverting gain of 10 around it and is swept together with
* the other. Gain is the slope of the output over that of the error between
* the OTA's inputs.
.param req = {1 / (2.097152e6 * 0.75 * 100f)}
.param chop = 0
.option rshunt = 1e10

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
xbias ibias1 ibias2 vbref vcmi vcmo vdda 0 bias
.nodeset v(xbias.ng) = 0.36 v(xbias.pg) = {vdd - 0.5}

* ------------------------------------------------------------------------------
* Drive, common to both OTAs
* ------------------------------------------------------------------------------
* The drive's common mode puts the summing nodes at vcmi.
vid  vid 0 0
bsp  srcp 0 v = (11 * v(vcmi) - v(vcmo)) / 10 + v(vid) / 2
bsn  srcn 0 v = (11 * v(vcmi) - v(vcmo)) / 10 - v(vid) / 2

* ------------------------------------------------------------------------------
* OTA1
* ------------------------------------------------------------------------------
vota1 vota1 0 {vdd}
vchop chop  0 {chop * vdd}
vchopb chopb 0 {(1 - chop) * vdd}
xota1 sump1 sumn1 op1 on1 cmfb1 ibias1 chop chopb vota1 0 ota
cop1  op1 0 5p
con1  on1 0 5p
rip1  srcp sump1 100meg
rin1  srcn sumn1 100meg
rfp1  sump1 on1 1g
rfn1  sumn1 op1 1g
bq1   q1 0 v = v(vbref) + (v(op1) + v(on1)) / 2 - v(vcmo)
rq1   q1 cmfb1 {req / 2}

* ------------------------------------------------------------------------------
* OTA2
* ------------------------------------------------------------------------------
vota2 vota2 0 {vdd}
xota2 sump2 sumn2 op2 on2 cmfb2 ibias2 vota2 0 ota2
cop2  op2 0 1p
con2  on2 0 1p
rip2  srcp sump2 100meg
rin2  srcn sumn2 100meg
rfp2  sump2 on2 1g
rfn2  sumn2 op2 1g
bq2   q2 0 v = v(vbref) + (v(op2) + v(on2)) / 2 - v(vcmo)
rq2   q2 cmfb2 {req / 2}

vdcwit dcsrc 0 1
rdcwit dcsrc dcwit 1meg
cdcwit dcwit 0 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let dc_op = v(dcwit)
print dc_op
dc vid -0.06 0.06 0.5m
let vod1 = v(op1) - v(on1)
let vie1 = v(sump1) - v(sumn1)
let vod2 = v(op2) - v(on2)
let vie2 = v(sump2) - v(sumn2)
wrdata char_ota_gain.dat vod1 vie1 vod2 vie2
.endc

.end
