rx_preamp offset calibration: trim sweep with hysteresis off
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../cells/rx_preamp.sp
.include ../cells/bias_source.sp
.include ../cells/rx_termination.sp
.include ../cells/vtt_source.sp

* CORNER
* slow: 7nm_SS.pm, vdd=0.665, temp 125, res_scale=0.85, cap_scale=1.15, coupling_scale=0.85
* fast: 7nm_FF.pm, vdd=0.735, temp -40, res_scale=1.15, cap_scale=0.85, coupling_scale=1.15
.param vdd=0.70 res_scale=1 cap_scale=1 coupling_scale=1 wire_scale=1
.temp 25

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Xvtt vtt vdd 0 vtt_source
Xbias vbn vbp vdd 0 bias_source

* IDLE PADS
Xterm padp padn vtt 0 rx_termination

* CONTROLS THROUGH 1K
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vh0 h0 0 0
Vh1 h1 0 0
Vhen hen 0 0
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
Xpreamp padp padn trim0 trim1 trim2 trim3 trim4 hyst0 hyst1 hyst_en enable vbn outp outn cal_out vdd 0 rx_preamp

* LOADS
* Data-lane flip-flop inputs and the synchronizer flop input.
Cloadp outp 0 {4f*cap_scale}
Cloadn outn 0 {4f*cap_scale}
Ccal cal_out 0 {0.6f*cap_scale}

.control
op
let supply = v(vdd)
set vhi = "$&supply"
let threshold = v(vdd)/2
set vmid = "$&threshold"
set found = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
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
  op
  let flag = v(cal_out)
  if flag > $vmid
    echo "cal_code = $code"
    set found = 1
    break
  end
end
if $found = 0
  echo "cal_code = -1"
end
.endc
.end
