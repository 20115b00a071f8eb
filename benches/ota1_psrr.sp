Adaplex OTA1 supply rejection in integrator 1
* ==============================================================================
* ota1_psrr.sp : OTA1 differential supply rejection, phi2 transfer
* ==============================================================================

* The summing nodes have no DC path of their own. 470 k to vcmi stands for Cs1
* sampling against vcmi once a frame (1 / (524288 Hz x 4 pF)), and 4.7 M across
* each Cf holds OTA1's offset gain to 11. Below some 100 Hz these resistors, not
* the capacitors, close the loop: at 10 Hz the noise gain is about 11 where Cf
* alone would give 1.3, so OTA1's loop gain there is some 18 dB lower than in a
* held phase, and a current into a summing node sees 470 k in place of the
* impedance of Cf. The two outputs scale alike, so their ratio stays OTA1's own.
.param state = 0
.param chop  = 0
.param rsum1 = 470k
.param rcf1  = 4.7meg
.param rsum2 = 10meg
.param rcf2  = 100meg

.include $ROOT/benches/held_states.spice

.control
set num_threads=1

* Operating point from op alone. A step size of 0 turns off the transient
* fallback, so an op that does not converge ends the run in an error.
optran 1 1 1 0 0 0
op
let ocm_error = abs((v(op1) + v(on1)) / 2 - v(vcmo))
let offset = abs(v(op1) - v(on1))
* The summing common mode sits a tenth of the way from vcmi to vcmo
let sum_level = v(vcmi) + (v(vcmo) - v(vcmi)) * 470k / (470k + 4.7meg)
let sum_error = abs((v(sump1) + v(sumn1)) / 2 - sum_level)
set bias_ok = 1
if v(dcwit) < 0.99
  set bias_ok = 0
end
if ocm_error > 0.15
  set bias_ok = 0
end
if offset > 0.1
  set bias_ok = 0
end
if sum_error > 0.02
  set bias_ok = 0
end
set offset = "$&offset"
set sum_error = "$&sum_error"
set ocm_error = "$&ocm_error"

* Differential source in series with the inputs, then ripple on vdda
alter vdin1p acmag = 0.5
alter vdin1n acmag = 0.5
alter vdin1n acphase = 180
ac dec 10 10 100k
let gin = abs(v(op1) - v(on1))
set p_in = $curplot
alter vdin1p acmag = 0
alter vdin1n acmag = 0
alter vdda acmag = 1
ac dec 10 10 100k
let gsup = abs(v(op1) - v(on1))
let ratio = {$p_in}.gin / gsup
let psrr = 20 * log10(vecmin(ratio))
let gin_top = {$p_in}.gin[40]

* A dead or misbiased integrator fails the row. Above 10 kHz the capacitors
* set the noise gain near (Cf1 + Cs1 + Cp) / Cf1.
if $bias_ok = 0
  let psrr = 0
end
if gin_top < 1.1
  let psrr = 0
end
if gin_top > 2.5
  let psrr = 0
end
echo "noise gain at 100 kHz $&gin_top, offset $offset, output common-mode error $ocm_error, summing error $sum_error"
echo "psrr_db = $&psrr"
.endc

.end
