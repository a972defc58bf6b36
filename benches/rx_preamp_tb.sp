rx_preamp characterisation: trip points, trim, delay and current
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../cells/rx_preamp.sp
.include ../cells/bias_source.sp
.include ../cells/rx_termination.sp
.include ../cells/vtt_source.sp
.include ../cells/rx_saff.sp

* CORNER
* slow: 7nm_SS.pm, vdd=0.665, temp 125, res_scale=0.85, cap_scale=1.15, coupling_scale=0.85, peak=0.130
* fast: 7nm_FF.pm, vdd=0.735, temp -40, res_scale=1.15, cap_scale=0.85, coupling_scale=1.15, peak=0.198
* The peak sets the single-bit pad pulse to about 160 mV at typical, 120 mV at slow and 215 mV at fast.
.param vdd=0.70 res_scale=1 cap_scale=1 coupling_scale=1 wire_scale=1
.param peak=0.158
.param drive={peak*1.04}
.temp 25

* SUPPLIES AND BIAS
* The transients start from power-up, since at ss, 0.665 V and -40 C no operating point is found with hysteresis
* on. The control section turns the supplies' flat pwl into a ramp from 0; dc analyses take the dc value. vtt and
* the pads start at vdd/2, because vtt_source's 20 ns time constant would leave the common mode low for the run.
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1n {vdd})
Vpre vdd_pre 0 dc {vdd} pwl(0 {vdd} 1n {vdd})
Xvtt vtt vdd 0 vtt_source
Xbias vbn vbp vdd 0 bias_source
.ic v(vtt)={vdd/2} v(padp)={vdd/2} v(padn)={vdd/2}

* LINE AND TERMINATION
* The pad difference is v(sum) only where the termination is 50 ohms, so every trip point is measured on the pads.
* The ramp after 4 ns sweeps the input slowly up and down for the full-trim check.
Vramp ramp 0 dc 0 pwl(0 0 4n 0 4.1n -0.35 8.1n 0.35 12.1n -0.35)
Vpulse sum ramp pwl(0 0 1000p {-0.0000*drive} 1005p {-0.0381*drive} 1010p {-0.1464*drive} 
+ 1015p {-0.3087*drive} 1020p {-0.5000*drive} 1025p {-0.6913*drive} 1030p {-0.8536*drive} 
+ 1035p {-0.9619*drive} 1040p {-1.0000*drive} 1045p {-0.9619*drive} 1050p {-0.8536*drive} 
+ 1055p {-0.6913*drive} 1060p {-0.5000*drive} 1065p {-0.3087*drive} 1070p {-0.1464*drive} 
+ 1075p {-0.0381*drive} 1080p {-0.0000*drive} 2000p {0.0000*drive} 2005p {0.0381*drive} 
+ 2010p {0.1464*drive} 2015p {0.3087*drive} 2020p {0.5000*drive} 2025p {0.6913*drive} 
+ 2030p {0.8536*drive} 2035p {0.9619*drive} 2040p {1.0000*drive} 2045p {0.9619*drive} 
+ 2050p {0.8536*drive} 2055p {0.6913*drive} 2060p {0.5000*drive} 2065p {0.3087*drive} 
+ 2070p {0.1464*drive} 2075p {0.0381*drive} 2080p {0.0000*drive})
Ep srcp vtt sum 0 1
En srcn vtt sum 0 -1
Rlinep srcp padp 50
Rlinen srcn padn 50
Xterm padp padn vtt 0 rx_termination

* CONTROLS THROUGH 1K
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}
Vh0 h0 0 0
Vh1 h1 0 0
Vhen hen 0 {vdd}
Ven en 0 {vdd}
Rt0 t0 trim0 1k
Rt1 t1 trim1 1k
Rt2 t2 trim2 1k
Rt3 t3 trim3 1k
Rt4 t4 trim4 1k
Rh0 h0 hyst0 1k
Rh1 h1 hyst1 1k
Rhen hen hyst_en 1k
Ren en enable 1k

* DEVICE UNDER TEST
Xpreamp padp padn trim0 trim1 trim2 trim3 trim4 hyst0 hyst1 hyst_en enable vbn outp outn cal_out vdd_pre 0 rx_preamp

* LOADS
* Two sense-amplifier flip-flops of a data lane, clock held low, and the synchronizer flop input.
Vck ck 0 0
Xsaff0 outp outn ck q0 qb0 vdd 0 rx_saff
Xsaff1 outp outn ck q1 qb1 vdd 0 rx_saff
Ccal cal_out 0 0.6f

* A 1 Tohm shunt on every node and 500 Newton iterations a point let the dc sweeps pass the trip points, where
* the output feedback makes the operating point jump; the shunt draws under 1 pA a node.
.options rshunt=1e12 itl1=500 itl2=500

.control
op
let supply = v(vdd)
set vhi = "$&supply"
let half = v(vdd)/2
set vmid = "$&half"
let current = -i(vpre)*1e6
echo "supply_ua = $&current"

* TRIP POINTS WITH HYSTERESIS
foreach code 0 1 2 3
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2)
  let level = bit0*$vhi
  alter vh0 dc = $&level
  let level = bit1*$vhi
  alter vh1 dc = $&level
  dc vramp -0.35 0.35 0.0005
  let pad = v(padp) - v(padn)
  meas dc up find pad when v(outp)=$vmid rise=1
  set upper = "$&up"
  dc vramp 0.35 -0.35 -0.0005
  let pad = v(padp) - v(padn)
  meas dc down find pad when v(outp)=$vmid fall=1
  set lower = "$&down"
  let hyst = ($upper - $lower)/2*1000
  let middle = ($upper + $lower)/2*1000
  let upper_mv = $upper*1000
  let lower_mv = $lower*1000
  echo "trip_up_h$code = $&upper_mv"
  echo "trip_down_h$code = $&lower_mv"
  echo "hysteresis_h$code = $&hyst"
  echo "midpoint_h$code = $&middle"
end

* SINGLE TRIP POINT WITH HYST_EN LOW
alter vhen dc = 0
dc vramp -0.35 0.35 0.0005
let pad = v(padp) - v(padn)
meas dc up find pad when v(outp)=$vmid rise=1
set upper = "$&up"
dc vramp 0.35 -0.35 -0.0005
let pad = v(padp) - v(padn)
meas dc down find pad when v(outp)=$vmid fall=1
set lower = "$&down"
let split = ($upper - $lower)*1000
echo "cal_trip_split_mv = $&split"

* TRIM STEP AND RANGE
foreach code 0 8 16 24 31
  let remainder = $code
  let bit4 = floor(remainder/16)
  let remainder = remainder - 16*bit4
  let bit3 = floor(remainder/8)
  let remainder = remainder - 8*bit3
  let bit2 = floor(remainder/4)
  let remainder = remainder - 4*bit2
  let bit1 = floor(remainder/2)
  let bit0 = remainder - 2*bit1
  let level = bit0*$vhi
  alter vt0 dc = $&level
  let level = bit1*$vhi
  alter vt1 dc = $&level
  let level = bit2*$vhi
  alter vt2 dc = $&level
  let level = bit3*$vhi
  alter vt3 dc = $&level
  let level = bit4*$vhi
  alter vt4 dc = $&level
  dc vramp -0.35 0.35 0.0005
  let pad = v(padp) - v(padn)
  meas dc up find pad when v(outp)=$vmid rise=1
  let trip_mv = up*1000
  echo "trim_trip_c$code = $&trip_mv"
  if $code = 0
    set first = "$&trip_mv"
  end
  if $code = 31
    set last = "$&trip_mv"
  end
end
let step = ($first - $last)/31
echo "trim_step_mv = $&step"

* TRIP POINTS AT FULL TRIM AND HIGHEST HYSTERESIS
* Both trip points must survive at trim codes 0 and 31 with hyst[1:0] = 3. A slow transient ramp is used because a dc sweep can stop at the regenerative point.
alter vdd pwl = [ 0 0 100p $vhi ]
alter vpre pwl = [ 0 0 100p $vhi ]
alter vhen dc = $vhi
alter vh0 dc = $vhi
alter vh1 dc = $vhi
foreach code 0 31
  let level = floor($code/16)*$vhi
  alter vt0 dc = $&level
  alter vt1 dc = $&level
  alter vt2 dc = $&level
  alter vt3 dc = $&level
  alter vt4 dc = $&level
  set upper = "none"
  set lower = "none"
  tran 1p 12.1n 4n 1p uic
  let pad = v(padp) - v(padn)
  meas tran start find v(outp) at=4.15n
  meas tran middle find v(outp) at=8.05n
  meas tran finish find v(outp) at=12.05n
  let crossed = (start lt $vmid) and (middle gt $vmid)
  if crossed
    meas tran up find pad when v(outp)=$vmid rise=1 from=4.1n
    let trip_mv = up*1000
    set upper = "$&trip_mv"
  end
  let crossed = (middle gt $vmid) and (finish lt $vmid)
  if crossed
    meas tran down find pad when v(outp)=$vmid fall=1 from=8.1n
    let trip_mv = down*1000
    set lower = "$&trip_mv"
  end
  echo "full_trim_trip_up_c$code = $upper"
  echo "full_trim_trip_down_c$code = $lower"
end
alter vh0 dc = 0
alter vh1 dc = 0

* DELAY FROM PULSE PEAK
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $vhi
alter vhen dc = $vhi
alter vramp dc = 0
foreach code 0 1 2 3
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2)
  let level = bit0*$vhi
  alter vh0 dc = $&level
  let level = bit1*$vhi
  alter vh1 dc = $&level
  tran 0.5p 3n 0 0.5p uic
  let diff = v(padp) - v(padn)
  meas tran pad_peak max diff from=1.9n to=2.2n
  let half_peak = pad_peak/2
  meas tran lead when diff=half_peak rise=1 from=1.9n
  meas tran trail when diff=half_peak fall=1 from=1.9n
  let peak_time = (lead + trail)/2
  meas tran rise_time when v(outp)=$vmid rise=1 from=1.9n
  meas tran fall_time when v(outn)=$vmid fall=1 from=1.9n
  let delay = (rise_time - peak_time)*1e12
  let delay_n = (fall_time - peak_time)*1e12
  let peak_mv = pad_peak*1000
  echo "pad_peak_mv_h$code = $&peak_mv"
  echo "delay_outp_ps_h$code = $&delay"
  echo "delay_outn_ps_h$code = $&delay_n"
  meas tran supply_mean avg i(vpre) from=200p
  let current = -supply_mean*1e6
  echo "supply_mean_ua_h$code = $&current"
end

* POWER DOWN
alter ven dc = 0
op
let current = -i(vpre)*1e6
echo "supply_off_ua = $&current"
let level = v(outp)
echo "outp_off = $&level"
let level = v(outn)
echo "outn_off = $&level"
let level = v(cal_out)
echo "cal_out_off = $&level"
.endc
.end
