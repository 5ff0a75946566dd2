cp_ota loop gain, transconductance, offset and supply current

* typ corner. For slow use mos_ss, cap_wcs, -40 C and vsup=3.0, for fast mos_ff, cap_bcs, 105 C and vsup=3.6
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vsup=3.3
.param vinp=1.5 iload=0

.include ../../spice/cp_ota.spice

* shared sources
Vdd vdd_source 0 {vsup}
Vinp inp_source 0 {vinp}

* The loop is probed between OUT and INN in two copies, one with voltage and one with current
* injection, and the two are combined (Middlebrook), so the input gate load stays on OUT.

* voltage injection, also the dc and supply readings
Rdd_v vdd_source vdd_v 1
Rinp_v inp_source inp_v 1k
Ibias_v vbo_v 0 20u
Xota_v inp_v inn_v out_v vbo_v 0 vdd_v 0 cp_ota
Xcvx_v out_v 0 cap_cmim w=81.65u l=81.65u
Cjunction_v out_v 0 0.6p
Iload_v out_v 0 {iload}
Vprobe_v inn_v out_v dc 0 ac 1

* current injection at the same point
Rdd_i vdd_source vdd_i 1
Rinp_i inp_source inp_i 1k
Ibias_i vbo_i 0 20u
Xota_i inp_i inn_i out_i vbo_i 0 vdd_i 0 cp_ota
Xcvx_i out_i 0 cap_cmim w=81.65u l=81.65u
Cjunction_i out_i 0 0.6p
Iload_i out_i 0 {iload}
Vprobe_i inn_i out_i dc 0
Iprobe_i 0 inn_i dc 0 ac 1

* transconductance with the output held at VINP
Rdd_g vdd_source vdd_g 1
Rinp_g inp_source inp_g 1k
Ibias_g vbo_g 0 20u
Vinn_g inn_g inp_source dc 0 ac 1
Vhold_g out_g inp_source dc 0
Xota_g inp_g inn_g out_g vbo_g 0 vdd_g 0 cp_ota

.control
set noaskquit
set pm_worst = 180
set ugf_low = 1e12
set ugf_high = 0
set gm_low = 1e3
set offset_worst = 0
set ivdd_high = 0

* phase margin and VX error are the worst over loads of -30, +30 and 0 uA
foreach vin 600m 1500m 2400m
  alterparam vinp = $vin
  set pm_point = 180
  set error_point = 0
  foreach load -30u 30u 0
    alterparam iload = $load
    reset
    op
    let vx_error_mv = 1000 * (v(out_v) - v(inp_v))
    let ivdd_ua = 1e6 * (v(vdd_source) - v(vdd_v))
    let error_abs = abs(vx_error_mv)
    if error_abs > $error_point
      set error_point = "$&error_abs"
    end
    set offset_point = "$&vx_error_mv"
    set ivdd_point = "$&ivdd_ua"

    ac dec 50 10k 1g
    let tv = -v(out_v) / v(inn_v)
    let ti = i(Vprobe_i) / (1 - i(Vprobe_i))
    let loop_gain = (tv * ti - 1) / (tv + ti + 2)
    let loop_mag = mag(loop_gain)
    let loop_phase = 180 / pi * cph(loop_gain)

    * the loop gain falls monotonically, so the points above 1 count up to the crossing
    let above = loop_mag gt 1
    let upper = floor(mean(above) * length(above) + 0.5)
    let lower = upper - 1
    let f_lower = real(frequency[$&lower])
    let f_upper = real(frequency[$&upper])
    let fraction = log10(loop_mag[$&lower]) / (log10(loop_mag[$&lower]) - log10(loop_mag[$&upper]))
    let ugf_mhz = 1e-6 * 10^(log10(f_lower) + fraction * (log10(f_upper) - log10(f_lower)))
    let phase_ugf = loop_phase[$&lower] + fraction * (loop_phase[$&upper] - loop_phase[$&lower])
    let pm_now = 180 + phase_ugf
    let gm_ms = 1000 * mag(i(Vhold_g)[0])
    if pm_now < $pm_point
      set pm_point = "$&pm_now"
    end
    if ugf_mhz < $ugf_low
      set ugf_low = "$&ugf_mhz"
    end
    if ugf_mhz > $ugf_high
      set ugf_high = "$&ugf_mhz"
    end
  end

  echo "ugf_mhz_{$vin}v = $&ugf_mhz"
  echo "phase_margin_deg_{$vin}v = $pm_point"
  echo "gm_ms_{$vin}v = $&gm_ms"
  echo "offset_mv_{$vin}v = $offset_point"
  echo "vx_error_mv_{$vin}v = $error_point"
  echo "ivdd_ua_{$vin}v = $ivdd_point"
  if $pm_point < $pm_worst
    set pm_worst = $pm_point
  end
  if gm_ms < $gm_low
    set gm_low = "$&gm_ms"
  end
  if abs($offset_point) > $offset_worst
    let offset_abs = abs($offset_point)
    set offset_worst = "$&offset_abs"
  end
  if $ivdd_point > $ivdd_high
    set ivdd_high = $ivdd_point
  end
end

echo "phase_margin_deg = $pm_worst"
echo "ugf_mhz_min = $ugf_low"
echo "ugf_mhz_max = $ugf_high"
echo "gm_ms_min = $gm_low"
echo "offset_mv_max = $offset_worst"
echo "ivdd_ua_max = $ivdd_high"
.endc
.end
