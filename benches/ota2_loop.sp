Adaplex OTA2 differential and common-mode loop gain in integrator 2
* ==============================================================================
* ota2_loop.sp : OTA2 loop margins, Tian probe, three switch states
* ==============================================================================

* The summing nodes carry a few nA of gate and switch leakage. 10 M to vcmi
* and 100 M across each Cf hold them within 30 mV of vcmi at tt and slow and
* 70 mV at fast, and give a DC gain of 10 for offsets. Their corners lie below
* 1 kHz, four decades under the crossovers.
.param state = 0
.param chop  = 0
.param rsum1 = 10meg
.param rcf1  = 100meg
.param rsum2 = 10meg
.param rcf2  = 100meg

.include $ROOT/benches/held_states.spice

.control
set num_threads=1
set pm_all = 180
set cm_all = 180
set cm_err = 0

foreach st 0 1 2
  alterparam state = $st
  reset

  * Bias check on a true DC solution only
  op
  let ocm = (v(op2) + v(on2)) / 2
  let ocm_error = abs(ocm - v(vcmo))
  let offset = v(op2) - v(on2)
  let dc_op = v(dcwit)
  set bias_ok = 1
  if dc_op < 0.99
    set bias_ok = 0
  end
  if ocm_error > 0.15
    set bias_ok = 0
  end
  if abs(offset) > 0.1
    set bias_ok = 0
  end
  set ocm = "$&ocm"
  set offset = "$&offset"
  set dc_op = "$&dc_op"

  * Output common mode against vcmo, 1 V without a DC solution
  let cm_mv = 1000 * (ocm - v(vcmo))
  let cm_abs = abs(cm_mv)
  if dc_op < 0.99
    let cm_abs = 1000
  end
  if cm_abs > $cm_err
    set cm_err = "$&cm_abs"
  end
  set cm_mv = "$&cm_mv"

  * Differential loop, voltage then current injection
  alter vpp2 acmag = 1
  alter vpn2 acmag = 1
  alter vpn2 acphase = 180
  ac dec 10 1k 3g
  let tv = -(v(opx2) - v(onx2)) / (v(op2) - v(on2))
  set p_dv = $curplot
  alter vpp2 acmag = 0
  alter vpn2 acmag = 0
  alter ipp2 acmag = 1
  alter ipn2 acmag = 1
  alter ipn2 acphase = 180
  ac dec 10 1k 3g
  let id = (i(vpp2) - i(vpn2)) / 2
  let ti = -(id - 1) / id
  let t = ({$p_dv}.tv * ti - 1) / ({$p_dv}.tv + ti + 2)
  set p_dt = $curplot

  * Common-mode loop, same probes in phase
  alter ipp2 acmag = 0
  alter ipn2 acmag = 0
  alter ipn2 acphase = 0
  alter vpp2 acmag = 1
  alter vpn2 acmag = 1
  alter vpn2 acphase = 0
  ac dec 10 1k 3g
  let tv = -(v(opx2) + v(onx2)) / (v(op2) + v(on2))
  set p_cv = $curplot
  alter vpp2 acmag = 0
  alter vpn2 acmag = 0
  alter ipp2 acmag = 1
  alter ipn2 acmag = 1
  ac dec 10 1k 3g
  let ic = (i(vpp2) + i(vpn2)) / 2
  let ti = -(ic - 1) / ic
  let t = ({$p_cv}.tv * ti - 1) / ({$p_cv}.tv + ti + 2)
  set p_ct = $curplot
  alter ipp2 acmag = 0
  alter ipn2 acmag = 0

  * Margin at the first 0 dB crossing, 0 when there is none
  foreach mode 0 1
    if $mode = 0
      setplot $p_dt
    else
      setplot $p_ct
    end
    let tm = abs(t)
    let ph = 180 / pi * cph(t)
    let n = length(tm)
    let k = 0
    let pm = 0
    let fu = 0
    let found = 0
    let tm0 = tm[0]
    if tm[0] > 1
      while k < n - 1
        if found = 0
          if tm[k + 1] < 1
            let x = log10(tm[k]) / (log10(tm[k]) - log10(tm[k + 1]))
            let pm = 180 + ph[k] + x * (ph[k + 1] - ph[k])
            let fu = frequency[k] * (frequency[k + 1] / frequency[k]) ^ x
            let found = 1
          end
        end
        let k = k + 1
      end
    end
    if $bias_ok = 0
      let pm = 0
    end
    echo "state $st mode $mode dc_op $dc_op ocm $ocm cm_mv $cm_mv offset $offset bias_ok $bias_ok loop_gain_1k $&tm0 crossover_hz $&fu margin_deg $&pm"
    if $mode = 0
      if pm < $pm_all
        set pm_all = "$&pm"
      end
    else
      if pm < $cm_all
        set cm_all = "$&pm"
      end
    end
  end
end

echo "pm_deg = $pm_all"
echo "cm_pm_deg = $cm_all"
echo "cm_error_mv = $cm_err"
.endc

.end
