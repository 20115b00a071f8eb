Adaplex OTA1 differential and common-mode loop gain in integrator 1
* ==============================================================================
* ota1_loop.sp : OTA1 loop margins, Tian probe, three switch states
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
* 1 prints OTA1's devices, which only the schematic netlist names
.param print_devices = 0

.include $ROOT/benches/held_states.spice
vprint print_devices 0 {print_devices}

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
  let ocm = (v(op1) + v(on1)) / 2
  let ocm_error = abs(ocm - v(vcmo))
  let offset = v(op1) - v(on1)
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

  * OTA1 operating point in the transfer state
  let printing = v(print_devices)
  if $st > 0
    let printing = 0
  end
  if printing > 0.5
    foreach dev mnb mnm mnt mncm mncb mncx mncp mncn mnsp mnsn mnfp mnfn mcip mcin mcxp mcxn mcfp mcfn mcgp mcgn
      let id_ua = 1e6 * abs(@n.xota1.x{$dev}.nsg13_lv_nmos[ids])
      let gm_id = @n.xota1.x{$dev}.nsg13_lv_nmos[gm] / (1e-6 * id_ua + 1e-15)
      let vds = abs(@n.xota1.x{$dev}.nsg13_lv_nmos[vds])
      let vdsat = @n.xota1.x{$dev}.nsg13_lv_nmos[vdss]
      let gds_us = 1e6 * @n.xota1.x{$dev}.nsg13_lv_nmos[gds]
      let margin = vds - vdsat
      echo "device $dev id_ua $&id_ua gm_id $&gm_id vds $&vds vdsat $&vdsat margin $&margin gds_us $&gds_us"
    end
    foreach dev mpb mptb mpcb mpnc mpcx mpt mpip mpin mpsp mpsn mpcp mpcn
      let id_ua = 1e6 * abs(@n.xota1.x{$dev}.nsg13_lv_pmos[ids])
      let gm_id = @n.xota1.x{$dev}.nsg13_lv_pmos[gm] / (1e-6 * id_ua + 1e-15)
      let vds = abs(@n.xota1.x{$dev}.nsg13_lv_pmos[vds])
      let vdsat = @n.xota1.x{$dev}.nsg13_lv_pmos[vdss]
      let gds_us = 1e6 * @n.xota1.x{$dev}.nsg13_lv_pmos[gds]
      let margin = vds - vdsat
      echo "device $dev id_ua $&id_ua gm_id $&gm_id vds $&vds vdsat $&vdsat margin $&margin gds_us $&gds_us"
    end
  end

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
  alter vpp1 acmag = 1
  alter vpn1 acmag = 1
  alter vpn1 acphase = 180
  ac dec 10 1k 3g
  let tv = -(v(opx1) - v(onx1)) / (v(op1) - v(on1))
  set p_dv = $curplot
  alter vpp1 acmag = 0
  alter vpn1 acmag = 0
  alter ipp1 acmag = 1
  alter ipn1 acmag = 1
  alter ipn1 acphase = 180
  ac dec 10 1k 3g
  let id = (i(vpp1) - i(vpn1)) / 2
  let ti = -(id - 1) / id
  let t = ({$p_dv}.tv * ti - 1) / ({$p_dv}.tv + ti + 2)
  set p_dt = $curplot

  * Common-mode loop, same probes in phase
  alter ipp1 acmag = 0
  alter ipn1 acmag = 0
  alter ipn1 acphase = 0
  alter vpp1 acmag = 1
  alter vpn1 acmag = 1
  alter vpn1 acphase = 0
  ac dec 10 1k 3g
  let tv = -(v(opx1) + v(onx1)) / (v(op1) + v(on1))
  set p_cv = $curplot
  alter vpp1 acmag = 0
  alter vpn1 acmag = 0
  alter ipp1 acmag = 1
  alter ipn1 acmag = 1
  ac dec 10 1k 3g
  let ic = (i(vpp1) + i(vpn1)) / 2
  let ti = -(ic - 1) / ic
  let t = ({$p_cv}.tv * ti - 1) / ({$p_cv}.tv + ti + 2)
  set p_ct = $curplot
  alter ipp1 acmag = 0
  alter ipn1 acmag = 0

  * Margin at the first 0 dB crossing, 0 when there is none
  foreach mode 0 1
    if $mode = 0
      setplot $p_dt
    else
      setplot $p_ct
    end
    let tm = abs(t)

    * Differential loop gain of the transfer state for the datasheet
    if $st = 0
      if $mode = 0
        let loop_db = db(t)
        let loop_deg = 180 / pi * cph(t)
        set wr_singlescale
        set wr_vecnames
        wrdata ota1_loop_gain.dat loop_db loop_deg
      end
    end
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
