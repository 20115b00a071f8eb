Adaplex integrator 2 settling in the phi2 transfer
* ==============================================================================
* int2_step.sp : integrator 2 step through Cr2, phi2 held
* ==============================================================================

* The references swap at 100 ns, which moves 2 Cr2 (vrefp - vrefn) into
* integrator 2, a step of 0.25 V differential at OTA2's output. OTA2's DC
* paths are made 1000 times weaker than in the loop decks, because 100 Mohm
* across Cf2 would drift the output by about 1 mV/us.
.param state = 0
.param chop  = 0
.param rsum1 = 10meg
.param rcf1  = 100meg
.param rsum2 = 10g
.param rcf2  = 100g

.include $ROOT/benches/held_states.spice

.control
set num_threads=1

* Operating point
op
let dc_op = v(dcwit)
let offset = v(op2) - v(on2)
set bias_ok = 1
if dc_op < 0.99
  set bias_ok = 0
end
if abs(offset) > 0.01
  set bias_ok = 0
end

* Reference swap with 0.3 ns edges behind the 100 ohm sources
alter @vrp[pulse] = [ 0.85 0.35 100n 0.3n 0.3n 1 2 ]
alter @vrn[pulse] = [ 0.35 0.85 100n 0.3n 0.3n 1 2 ]
save v(op2) v(on2)
tran 0.1n 400n 0 0.1n
let vd = v(op2) - v(on2)
meas tran v_start find vd at=99n
meas tran v_final find vd at=399n
let step_v = v_final - v_start

* Settling from the reference edge, 0.1% and 0.01% of the step
let err = abs(vd - v_final) / abs(step_v)
meas tran t_1 when err = 1e-3 fall=last
meas tran t_2 when err = 1e-4 fall=last
let settle_ns = (t_1 - 100n) * 1e9
let settle_fine_ns = (t_2 - 100n) * 1e9

* A dead or misbiased integrator prints the window length
if abs(step_v - 0.25) > 0.025
  let settle_ns = 300
  let settle_fine_ns = 300
end
if $bias_ok = 0
  let settle_ns = 300
  let settle_fine_ns = 300
end
echo "step_v $&step_v bias_ok $bias_ok settle_fine_ns $&settle_fine_ns"
echo "settle_ns = $&settle_ns"
.endc

.end
