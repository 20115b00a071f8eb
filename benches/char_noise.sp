Adaplex integrator 1 transfer-phase noise and summing-node parasitic
* ==============================================================================
* char_noise.sp : integrator 1 noise in phi2 and summing-node parasitic
* ==============================================================================

.param state = 0
.param chop  = 0
.param rsum1 = 10meg
.param rcf1  = 100meg
.param rsum2 = 10meg
.param rcf2  = 100meg

.include $ROOT/benches/held_states.spice

* ------------------------------------------------------------------------------
* Bank state probe
* ------------------------------------------------------------------------------
* The bank keeps the charge of Cf1, so its state is read across the
* capacitors' own plates (Cf1 on the p side sits between sumn1 and on1). The
* output alone also carries OTA1's input noise times the noise gain, and the
* bank switches' channel noise up to GHz, neither of which Cf1 keeps.
estate state 0 poly(4) xbank1.o1n 0 xbank1.s1n 0 xbank1.o1p 0 xbank1.s1p 0 0 1 -1 -1 1

* ------------------------------------------------------------------------------
* Capacitance probes at OTA1's summing nodes
* ------------------------------------------------------------------------------
* Idle in the noise run. For the parasitic, the bank is opened, a differential
* test current enters the summing nodes and the outputs are held together, so
* coupling from the outputs cannot multiply the node's capacitance.
icp   0   sump1 dc 0 ac 0
icn   0   sumn1 dc 0 ac 0
chold op1 on1   1e-18

.control
set num_threads=1
set filetype=ascii

* ------------------------------------------------------------------------------
* Transfer-phase noise
* ------------------------------------------------------------------------------
op
let dc_op = v(dcwit)
print dc_op
alter vdin1p acmag = 1
noise v(state) vdin1p dec 10 1 10g 1
setplot noise1
write char_noise.raw all

* ------------------------------------------------------------------------------
* Summing-node capacitance with the bank open
* ------------------------------------------------------------------------------
setplot op1
let hold = v(vddd)
alter vdin1p acmag = 0
alter vbs1   dc = -hold
alter vbs1b  dc = hold
alter vbo1   dc = -hold
alter vbo1b  dc = hold
alter vpk1   dc = hold
alter vpk1b  dc = -hold
alter chold  = 1e-6
alter icp    acmag = 1
alter icn    acmag = 1
alter icn    acphase = 180
op
let dc_bank_open = v(dcwit)
print dc_bank_open
ac lin 1 100k 100k
let node_c = imag(1 / v(sump1)) / (2 * pi * 100e3)
print node_c
let cs1 = @c.xs1.xcsp.c1[capacitance]
print cs1
.endc

.end
