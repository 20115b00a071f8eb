Adaplex sampling-phase kT/C of the hold capacitors
* ==============================================================================
* char_ktc.sp : sampler noise on Cs1 with sh closed
* ==============================================================================

.option rshunt = 1e10

* ------------------------------------------------------------------------------
* Supplies, bias, references and rail dividers
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
xbias ibias1 ibias2 vbref vcmi vcmo vdda 0 bias
.nodeset v(xbias.ng) = 0.36 v(xbias.pg) = {vdd - 0.5}
rl1   ibias1 0 30k
rl2   ibias2 0 30k

vrp   vrp   0 0.85
vrn   vrn   0 0.35
rrp   vrp   vrefp 100
rrn   vrn   vrefn 100
vrail rail  0 dc 0.6 ac 1
rip1  rail  inp1 25k
rin1  rail  inn1 25k

* ------------------------------------------------------------------------------
* Sampler 1 in its sampling phase, mux open
* ------------------------------------------------------------------------------
vsh   sh    vddd 0
vshb  shb   0    0
vshe  she   vddd 0
vsheb sheb  0    0
vlow  low   0    0
vhigh high  vddd 0

xs1  inp1 inn1 a1p a1n vrefp vrefn vcmi sh shb she sheb low high low high vdda 0 sampler
xmux a1p a1n vcmi vcmi vcmi vcmi sump sumn low high low high low high vdda 0 mux
cwp  sump 0 1p
cwn  sumn 0 1p

* Differential voltage across both hold capacitors, a noiseless probe
ecs  across 0 poly(4) xs1.lpp 0 a1p 0 xs1.lpn 0 a1n 0 0 1 -1 -1 1

vdcwit dcsrc 0 1
rdcwit dcsrc dcwit 1meg
cdcwit dcwit 0 1m

.control
set num_threads=1
op
let dc_op = v(dcwit)
print dc_op
noise v(across) vrail dec 10 1k 100g 1
setplot noise2
let ktc_total = onoise_total^2
print ktc_total
setplot op1
let cs1 = @c.xs1.xcsp.c1[capacitance]
print cs1
.endc

.end
