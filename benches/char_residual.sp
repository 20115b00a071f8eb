Adaplex OTA1 residual offset of the chopper
* ==============================================================================
* char_residual.sp : OTA1 input offset in both chopper states
* ==============================================================================

* The offset that changes sign with the chopper leaves the channel at half its
* sample rate. The mean of the two states stays and is the residual.
.param state = 0
.param chop  = 0
.param rsum1 = 10meg
.param rcf1  = 100meg
.param rsum2 = 10meg
.param rcf2  = 100meg

.include $ROOT/benches/held_states.spice

.control
set num_threads=1
optran 1 1 1 0 0 0

* Chopper low
alterparam chop = 0
reset
op
let witness = v(dcwit)
let offset = v(gp1) - v(gn1)
set witness_low = "$&witness"
set offset_low = "$&offset"

* Chopper high
alterparam chop = 1
reset
op
let witness = v(dcwit)
let offset = v(gp1) - v(gn1)

* Each op opens a plot of its own, so the low state's figures travel as text
let dc_op = min($witness_low, witness)
let residual_mv = 1000 * ($offset_low + offset) / 2
let chopped_mv = 1000 * ($offset_low - offset) / 2
print dc_op residual_mv chopped_mv
.endc
.end
