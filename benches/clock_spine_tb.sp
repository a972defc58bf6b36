clock_spine characterisation: insertion delay, tap skew, duty cycle, power at 6 GHz

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../cells/clock_spine.sp
.include ../cells/rx_delay_line.sp
.param vdd=0.70 res_scale=1 cap_scale=1 coupling_scale=1 wire_scale=1
.temp 25

.param period=166.67p edge=20p
.csparam vsupply={vdd}

.subckt spine_tb_inv a y vdd vss nf=2
Np y a vdd vdd pmos_slvt l=20n nfin={nf}
Nn y a vss vss nmos_slvt l=20n nfin={nf}
.ends spine_tb_inv

* SUPPLIES
Vdd vdd 0 {vdd}
Vspine vdd_spine 0 {vdd}

* CLOCK DRIVER
* Two inverters, the second as large as the pre-amplifier's output inverter.
Vck ck_src 0 PULSE(0 {vdd} 20p {edge} {edge} {period/2-edge} {period})
Rck ck_src ck_r {100*res_scale}
Xck1 ck_r ck_b vdd 0 spine_tb_inv nf=2
Xck2 ck_b in vdd 0 spine_tb_inv nf=4

* DEVICE UNDER TEST
Xspine in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vdd_spine 0 clock_spine

* LOADS
* The first stage of a delay line on every tap, each driving the first loaded stage's gates (0.4 fF).
Xload0 tap0 out0 vdd 0 rx_delay_line_input
Xload1 tap1 out1 vdd 0 rx_delay_line_input
Xload2 tap2 out2 vdd 0 rx_delay_line_input
Xload3 tap3 out3 vdd 0 rx_delay_line_input
Xload4 tap4 out4 vdd 0 rx_delay_line_input
Xload5 tap5 out5 vdd 0 rx_delay_line_input
Xload6 tap6 out6 vdd 0 rx_delay_line_input
Xload7 tap7 out7 vdd 0 rx_delay_line_input
Xload8 tap8 out8 vdd 0 rx_delay_line_input
Xload9 tap9 out9 vdd 0 rx_delay_line_input
Xload10 tap10 out10 vdd 0 rx_delay_line_input
Xload11 tap11 out11 vdd 0 rx_delay_line_input
Xload12 tap12 out12 vdd 0 rx_delay_line_input
Xload13 tap13 out13 vdd 0 rx_delay_line_input
Xload14 tap14 out14 vdd 0 rx_delay_line_input
Xload15 tap15 out15 vdd 0 rx_delay_line_input
Cout0 out0 0 {0.4f*cap_scale}
Cout1 out1 0 {0.4f*cap_scale}
Cout2 out2 0 {0.4f*cap_scale}
Cout3 out3 0 {0.4f*cap_scale}
Cout4 out4 0 {0.4f*cap_scale}
Cout5 out5 0 {0.4f*cap_scale}
Cout6 out6 0 {0.4f*cap_scale}
Cout7 out7 0 {0.4f*cap_scale}
Cout8 out8 0 {0.4f*cap_scale}
Cout9 out9 0 {0.4f*cap_scale}
Cout10 out10 0 {0.4f*cap_scale}
Cout11 out11 0 {0.4f*cap_scale}
Cout12 out12 0 {0.4f*cap_scale}
Cout13 out13 0 {0.4f*cap_scale}
Cout14 out14 0 {0.4f*cap_scale}
Cout15 out15 0 {0.4f*cap_scale}

.option klu gminsteps=0 rshunt=1e10

.control
let vhalf = vsupply/2
set vhalf = "$&vhalf"
tran 1p 1100p 0 1p

* EVERY TAP ON THE FOURTH PERIOD
let failed = 0
let rise = vector(16)*0
let fall = vector(16)*0
let duty = vector(16)*0
let tap = 0
while tap < 16
  let found_rise = -1
  let found_fall = -1
  let found_next = -1
  let found_high = -1
  meas tran found_rise trig v(in) val=$vhalf rise=4 targ v(tap$&tap) val=$vhalf rise=4
  meas tran found_fall trig v(in) val=$vhalf fall=4 targ v(tap$&tap) val=$vhalf fall=4
  meas tran found_next trig v(in) val=$vhalf rise=4 targ v(tap$&tap) val=$vhalf rise=5
  meas tran found_high trig v(in) val=$vhalf rise=4 targ v(tap$&tap) val=$vhalf fall=4
  if found_rise > 0 and found_fall > 0 and found_next > found_rise
    let rise[tap] = found_rise
    let fall[tap] = found_fall
    let duty[tap] = 100*(found_high - found_rise)/(found_next - found_rise)
  else
    let failed = failed + 1
  end
  let tap = tap + 1
end
meas tran in_high trig v(in) val=$vhalf rise=4 targ v(in) val=$vhalf fall=4
meas tran in_period trig v(in) val=$vhalf rise=4 targ v(in) val=$vhalf rise=5
meas tran t_start when v(in)=$vhalf rise=3
meas tran t_stop when v(in)=$vhalf rise=6
meas tran supply avg i(vspine) from=t_start to=t_stop
meas tran tap_low min v(tap0) from=600p to=1100p
meas tran tap_high max v(tap0) from=600p to=1100p

* RESULTS
let insertion_min_ps = vecmin((rise + fall)/2)*1e12
let insertion_max_ps = vecmax((rise + fall)/2)*1e12
let duty_in_percent = 100*in_high/in_period
let skew_rise_ps = (vecmax(rise) - vecmin(rise))*1e12
let skew_fall_ps = (vecmax(fall) - vecmin(fall))*1e12
let duty_min_percent = vecmin(duty)
let duty_max_percent = vecmax(duty)
let power_uw = -supply*vsupply*1e6
let swing = (tap_high - tap_low)/vsupply
if swing < 0.95
  let failed = failed + 1
end
echo failed_measures = $&failed
if failed = 0
  echo insertion_min_ps = $&insertion_min_ps
  echo insertion_max_ps = $&insertion_max_ps
  echo skew_rise_ps = $&skew_rise_ps
  echo skew_fall_ps = $&skew_fall_ps
  echo duty_min_percent = $&duty_min_percent
  echo duty_max_percent = $&duty_max_percent
  echo duty_in_percent = $&duty_in_percent
  echo tap0_swing_of_vdd = $&swing
  echo power_uw = $&power_uw
  let tap = 0
  while tap < 16
    let rise_ps = rise[tap]*1e12
    let fall_ps = fall[tap]*1e12
    let duty_tap = duty[tap]
    echo tap $&tap: rise_ps = $&rise_ps fall_ps = $&fall_ps duty_percent = $&duty_tap
    let tap = tap + 1
  end
else
  quit 1
end
.endc
.end
