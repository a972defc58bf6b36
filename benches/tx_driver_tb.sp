tx_driver characterisation at 12 Gb/s with idle exit and entry into the coupler and line

* CORNER
.param vdd=0.70 res_scale=1 cap_scale=1 coupling_scale=1 wire_scale=1
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm

.include ../cells/vtt_source.sp
.include ../cells/tx_coupler.sp
.include ../cells/tx_driver.sp
.include ../cells/rx_termination.sp
.include ../channel/pair_6db.sp

* SLEW CODE
* The lane runs code 1 at typical, 3 at slow and 0 at fast.
.param slew0=1 slew1=0

* TIMING
.param ui=83.333p edge=20p texit=0.4n t0=0.6n
.param tidle={t0+14*ui} tend={t0+14*ui+3n}

* SUPPLIES
Vdrv vdd 0 {vdd}
Vser vdd_ser 0 {vdd}
Vaux vdd_aux 0 {vdd}
Xvtt vtt vdd_aux 0 vtt_source

* DATA 0 1 0 0 1 1 1 0 1 0 1 0
Vsrc src 0 PWL(0 0 {t0+1*ui} 0 {t0+1*ui+edge} {vdd} {t0+2*ui} {vdd} {t0+2*ui+edge} 0
+ {t0+4*ui} 0 {t0+4*ui+edge} {vdd} {t0+7*ui} {vdd} {t0+7*ui+edge} 0 {t0+8*ui} 0 {t0+8*ui+edge} {vdd}
+ {t0+9*ui} {vdd} {t0+9*ui+edge} 0 {t0+10*ui} 0 {t0+10*ui+edge} {vdd} {t0+11*ui} {vdd} {t0+11*ui+edge} 0)
Vsrcb srcb 0 PWL(0 {vdd} {t0+1*ui} {vdd} {t0+1*ui+edge} 0 {t0+2*ui} 0 {t0+2*ui+edge} {vdd}
+ {t0+4*ui} {vdd} {t0+4*ui+edge} 0 {t0+7*ui} 0 {t0+7*ui+edge} {vdd} {t0+8*ui} {vdd} {t0+8*ui+edge} 0
+ {t0+9*ui} 0 {t0+9*ui+edge} {vdd} {t0+10*ui} {vdd} {t0+10*ui+edge} 0 {t0+11*ui} 0 {t0+11*ui+edge} {vdd})
Rsrc src src_r 200
Rsrcb srcb srcb_r 200

* SERIALIZER OUTPUT STAGE STAND-IN
Nsa1_n ser_a src_r 0 0 nmos_slvt l=20n nfin=4
Nsa1_p ser_a src_r vdd_ser vdd_ser pmos_slvt l=20n nfin=4
Nsa2_n ser_d ser_a 0 0 nmos_slvt l=20n nfin=4
Nsa2_p ser_d ser_a vdd_ser vdd_ser pmos_slvt l=20n nfin=4
Nsb1_n ser_b srcb_r 0 0 nmos_slvt l=20n nfin=4
Nsb1_p ser_b srcb_r vdd_ser vdd_ser pmos_slvt l=20n nfin=4
Nsb2_n ser_db ser_b 0 0 nmos_slvt l=20n nfin=4
Nsb2_p ser_db ser_b vdd_ser vdd_ser pmos_slvt l=20n nfin=4
Vsense_d ser_d d 0
Vsense_db ser_db db 0

* CONTROLS
Vidle idle_src 0 PWL(0 {vdd} {texit} {vdd} {texit+edge} 0 {tidle} 0 {tidle+edge} {vdd})
Ridle idle_src idle 200
Ven en_src 0 {vdd}
Ren en_src en 1k
Vslew0 slew0_src 0 {slew0*vdd}
Rslew0 slew0_src slew0 1k
Vslew1 slew1_src 0 {slew1*vdd}
Rslew1 slew1_src slew1 1k

* DRIVER
Xdut d db en idle slew0 slew1 vtt outp outn vdd 0 tx_driver

* COUPLER, LINE AND FAR END
Xcoupler outp outn vtt padp padn 0 tx_coupler
Xline padp padn farp farn channel_pair_6db
Xfar farp farn vtt 0 rx_termination

.tran 0.5p {tend} 0 0.5p

.control
run

* WINDOWS
let v = vdd_ser[0]
let ui = 83.333e-12
let t0 = 0.6e-9
let texit = 0.4e-9
let tidle = t0 + 14*ui
let tstop = time[length(time)-1]
let t_end = tstop - 1e-12
let lo = 0.2*v
let hi = 0.8*v
let t_bit4 = t0 + 3.5*ui
let t_bit7 = t0 + 6.5*ui
let t_data = t0 + 0.5*ui
let t_last = t0 + 13*ui
let t_before_exit = texit - 20e-12
let t_bit1 = t0 + ui - 20e-12
let t_bit1_end = t0 + 2*ui - 20e-12
let diff = v(padp) - v(padn)
let far = v(farp) - v(farn)
let isup = -i(vdrv)
let idp = i(vsense_d)
let idn = i(vsense_db)

* SENTINELS
* A failed measure keeps its old value, so every figure starts at -999 and is checked below.
let t_rise = -999
let t_fall = -999
let pulse_pos = -999
let pulse_neg = -999
let far_pos = -999
let far_neg = -999
let pulse_exit = -999
let pulse_exit_wrong = -999
let pulse_entry_pos = -999
let pulse_entry_neg = -999
let ipeak = -999
let q_window = -999
let qd = -999
let qdb = -999
let vp_start = -999
let vn_start = -999
let vt_start = -999
let vp_end = -999
let vn_end = -999
let vt_end = -999

* EDGES AT OUTP
meas tran t_rise trig v(outp) val=$&lo rise=1 td=$&t_bit4 targ v(outp) val=$&hi rise=1 td=$&t_bit4
meas tran t_fall trig v(outp) val=$&hi fall=1 td=$&t_bit7 targ v(outp) val=$&lo fall=1 td=$&t_bit7

* PAD PULSES
meas tran pulse_pos max diff from=$&t_data to=$&t_last
meas tran pulse_neg min diff from=$&t_data to=$&t_last
meas tran far_pos max far from=$&t_data to=$&t_last
meas tran far_neg min far from=$&t_data to=$&t_last
meas tran pulse_exit min diff from=$&texit to=$&t_data
meas tran pulse_exit_wrong max diff from=$&texit to=$&t_data
meas tran pulse_entry_pos max diff from=$&tidle to=$&tstop
meas tran pulse_entry_neg min diff from=$&tidle to=$&tstop

* SUPPLY
meas tran ipeak max isup from=$&t_data to=$&t_last
meas tran q_window integ isup from=$&t0 to=$&t_last

* INPUT CHARGE
meas tran qd integ idp from=$&t_bit1 to=$&t_bit1_end
meas tran qdb integ idn from=$&t_bit1 to=$&t_bit1_end

* IDLE LEVELS
meas tran vp_start find v(outp) at=$&t_before_exit
meas tran vn_start find v(outn) at=$&t_before_exit
meas tran vt_start find v(vtt) at=$&t_before_exit
meas tran vp_end find v(outp) at=$&t_end
meas tran vn_end find v(outn) at=$&t_end
meas tran vt_end find v(vtt) at=$&t_end

* FIGURES
let fails = 0
if tstop < tidle + 2.9e-9
  echo "transient stopped early"
  let fails = fails + 1
end
foreach name t_rise t_fall pulse_pos pulse_neg far_pos far_neg pulse_exit pulse_exit_wrong pulse_entry_pos pulse_entry_neg ipeak q_window qd qdb vp_start vn_start vt_start vp_end vn_end vt_end
  let value = $name
  if value = -999
    echo "measure $name failed"
    let fails = fails + 1
  end
end
let edge_rise_ps = t_rise*1e12
let edge_fall_ps = t_fall*1e12
let pad_pulse_mv = 1e3*(pulse_pos - pulse_neg - abs(pulse_pos + pulse_neg))/2
echo "sim_end_ns = $&tstop"
echo "edge_rise_ps = $&edge_rise_ps"
echo "edge_fall_ps = $&edge_fall_ps"
let x = 1e3*pulse_pos
echo "pad_pulse_pos_mv = $&x"
let x = -1e3*pulse_neg
echo "pad_pulse_neg_mv = $&x"
echo "pad_pulse_mv = $&pad_pulse_mv"
let x = 1e3*(far_pos - far_neg - abs(far_pos + far_neg))/2
echo "far_pulse_mv = $&x"
let x = -1e3*pulse_exit
echo "pad_pulse_idle_exit_mv = $&x"
let x = 1e3*pulse_exit_wrong
echo "pad_glitch_idle_exit_mv = $&x"
let x = 1e3*(pulse_entry_pos - pulse_entry_neg + abs(pulse_entry_pos + pulse_entry_neg))/2
echo "pad_pulse_idle_entry_mv = $&x"
let x = 1e3*ipeak
echo "supply_peak_ma = $&x"
let e_window = q_window*v
let x = 1e15*e_window/8
echo "energy_per_transition_fj = $&x"
let x = 1e15*e_window/8*0.5
echo "energy_per_bit_fj = $&x"
let x = 1e15*qd/v
echo "cin_d_ff = $&x"
let x = -1e15*qdb/v
echo "cin_db_ff = $&x"
let err_p = abs(vp_start - vt_start)
let err_n = abs(vn_start - vt_start)
let x = 1e3*(err_p + err_n + abs(err_p - err_n))/2
echo "idle_error_start_mv = $&x"
let err_p = abs(vp_end - vt_end)
let err_n = abs(vn_end - vt_end)
let x = 1e3*(err_p + err_n + abs(err_p - err_n))/2
echo "idle_error_end_mv = $&x"
echo "measure_failures = $&fails"
if fails > 0
  quit 1
end
.endc
.end
