rx_delay_line characterisation: delay at every code, half, ck and ckb alignment, duty cycle, power

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../cells/rx_delay_line.sp
.include ../cells/rx_saff.sp
.param vdd=0.70 res_scale=1 cap_scale=1 coupling_scale=1 wire_scale=1
.temp 25

.param period=166.67p edge=20p
.csparam vsupply={vdd}

.subckt delay_tb_inv a y vdd vss nf=2
Np y a vdd vdd pmos_slvt l=20n nfin={nf}
Nn y a vss vss nmos_slvt l=20n nfin={nf}
.ends delay_tb_inv

* SUPPLIES
Vdd vdd 0 {vdd}
Vline vdd_line 0 {vdd}

* CLOCK DRIVER
* Two inverters stand in for a spine tap.
Vck ck_src 0 PULSE(0 {vdd} 20p {edge} {edge} {period/2-edge} {period})
Rck ck_src ck_r {100*res_scale}
Xck1 ck_r ck_b vdd 0 delay_tb_inv nf=2
Xck2 ck_b in vdd 0 delay_tb_inv nf=4

* CODE
Vcode0 code0_src 0 0
Vcode1 code1_src 0 0
Vcode2 code2_src 0 0
Vcode3 code3_src 0 0
Vcode4 code4_src 0 0
Vcode5 code5_src 0 0
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k
Rcode3 code3_src code3 1k
Rcode4 code4_src code4 1k
Rcode5 code5_src code5 1k

* HALF
Vhalf half_src 0 0
Rhalf half_src half 1k

* DEVICE UNDER TEST
Xline in code0 code1 code2 code3 code4 code5 half ck ckb vdd_line 0 rx_delay_line

* LOADS
* Each output clocks one sense-amplifier flip-flop. The divider's clock input is taken as 3 fF.
Xeven pd pn ck even evenb vdd 0 rx_saff
Xodd pd pn ckb odd oddb vdd 0 rx_saff
Rpd pd 0 1k
Rpn pn vdd 1k
Cdivider_ck ck 0 {3f*cap_scale}
Cdivider_ckb ckb 0 {3f*cap_scale}

.option klu gminsteps=0 rshunt=1e10

.control
set curplot = new
set scratch = $curplot
let vhalf = vsupply/2
set vhalf = "$&vhalf"
let delay = vector(64)*0
let failed = 0
save v(in) v(ck) v(ckb) i(vline) v(xline.d16)

* DELAY AT EVERY CODE
* The first edge out of a settled start is measured, so each run stops just after it arrives.
* Gmin stepping is off because it costs seconds on every code; a code whose operating point
* fails without it is run again with it.
let code = 0
let tstop = 700p
while code < 64
  let weight = 1
  let bit = 0
  while bit < 6
    let level = (floor(code/weight) - 2*floor(code/(2*weight)))*vsupply
    alter vcode$&bit dc = $&level
    let weight = 2*weight
    let bit = bit + 1
  end
  tran 1p $&tstop 0 1p
  set run = $curplot
  meas tran rising trig v(in) val=$vhalf rise=1 targ v(ck) val=$vhalf rise=1
  setplot $scratch
  let found = {$run}.rising
  destroy $run
  if found <= 0
    option gminsteps=10
    tran 1p $&tstop 0 1p
    set run = $curplot
    meas tran rising trig v(in) val=$vhalf rise=1 targ v(ck) val=$vhalf rise=1
    setplot $scratch
    let found = {$run}.rising
    destroy $run
    option gminsteps=0
  end
  if found > 0
    let delay[code] = found
  else
    let failed = failed + 1
  end
  let code = code + 1
  let tstop = delay[0] + 50p + 4.5p*code
end
let step = delay[1,63] - delay[0,62]
let min_step_ps = vecmin(step)*1e12
let max_step_ps = vecmax(step)*1e12
let range_ps = (delay[63] - delay[0])*1e12
let delay_code0_ps = delay[0]*1e12
let delay_code63_ps = delay[63]*1e12

* HALF AT THE FIRST AND LAST CODE
let half_delay = vector(2)*0
alter vhalf dc = $&vsupply
let setting = 0
while setting < 2
  let bit = 0
  while bit < 6
    let level = setting*vsupply
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  let tstop = delay[63*setting] + 150p
  tran 1p $&tstop 0 1p
  set run = $curplot
  meas tran rising trig v(in) val=$vhalf rise=1 targ v(ck) val=$vhalf rise=1
  setplot $scratch
  let found = {$run}.rising
  destroy $run
  if found > 0
    let half_delay[setting] = found - delay[63*setting]
  else
    let failed = failed + 1
  end
  let setting = setting + 1
end
alter vhalf dc = 0
let half_code0_ps = half_delay[0]*1e12
let half_code63_ps = half_delay[1]*1e12

* CLOCK AT 6 GHZ, FIRST AND LAST CODE, HALF LOW AND HIGH
* Eight periods, measured on the fifth and sixth rising edges.
let setting = 0
while setting < 4
  let code_high = setting - 2*floor(setting/2)
  let half_high = floor(setting/2)
  let bit = 0
  while bit < 6
    let level = code_high*vsupply
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  let level = half_high*vsupply
  alter vhalf dc = $&level
  tran 1p 1400p 0 1p
  set run = $curplot
  meas tran settled trig v(in) val=$vhalf rise=5 targ v(ck) val=$vhalf rise=5
  meas tran ck_rise trig v(in) val=$vhalf rise=5 targ v(ck) val=$vhalf rise=5
  meas tran ck_fall trig v(in) val=$vhalf rise=5 targ v(ck) val=$vhalf fall=5
  meas tran ck_next trig v(in) val=$vhalf rise=5 targ v(ck) val=$vhalf rise=6
  meas tran ckb_fall trig v(in) val=$vhalf rise=5 targ v(ckb) val=$vhalf fall=5
  meas tran ckb_rise trig v(in) val=$vhalf rise=5 targ v(ckb) val=$vhalf rise=5
  meas tran ck_low min v(ck) from=900p to=1400p
  meas tran ck_high max v(ck) from=900p to=1400p
  meas tran inner_low min v(xline.d16) from=900p to=1400p
  meas tran inner_high max v(xline.d16) from=900p to=1400p
  meas tran t_start when v(ck)=$vhalf rise=3
  meas tran t_stop when v(ck)=$vhalf rise=6
  meas tran supply avg i(vline) from=t_start to=t_stop
  setplot $scratch
  let first = {$run}.settled - delay[63*code_high] - half_delay[code_high]*half_high
  let period = {$run}.ck_next - {$run}.ck_rise
  let edge_rise = ({$run}.ckb_fall - {$run}.ck_rise)*1e12
  let edge_fall = ({$run}.ckb_rise - {$run}.ck_fall)*1e12
  let duty_ck = 100*({$run}.ck_fall - {$run}.ck_rise)/period
  let duty_ckb = 100*({$run}.ckb_rise - {$run}.ckb_fall)/period
  let swing = ({$run}.ck_high - {$run}.ck_low)/vsupply
  let inner = ({$run}.inner_high - {$run}.inner_low)/vsupply
  let power_uw = -{$run}.supply*vsupply*1e6
  let first_ps = first*1e12
  let period_ps = period*1e12
  let check = 63*code_high
  if period < 160p or period > 173p or swing < 0.95
    let failed = failed + 1
  end
  echo code $&check half $&half_high: settled_minus_first_edge_ps = $&first_ps
  echo code $&check half $&half_high: ck_period_ps = $&period_ps
  echo code $&check half $&half_high: ckb_fall_minus_ck_rise_ps = $&edge_rise
  echo code $&check half $&half_high: ckb_rise_minus_ck_fall_ps = $&edge_fall
  echo code $&check half $&half_high: duty_ck_percent = $&duty_ck
  echo code $&check half $&half_high: duty_ckb_percent = $&duty_ckb
  echo code $&check half $&half_high: ck_swing_of_vdd = $&swing
  echo code $&check half $&half_high: last_stage_swing_of_vdd = $&inner
  echo code $&check half $&half_high: power_uw = $&power_uw
  destroy $run
  let setting = setting + 1
end

* RESULTS
echo failed_measures = $&failed
if failed = 0
  echo delay_code0_ps = $&delay_code0_ps
  echo delay_code63_ps = $&delay_code63_ps
  echo min_step_ps = $&min_step_ps
  echo max_step_ps = $&max_step_ps
  echo range_ps = $&range_ps
  echo half_code0_ps = $&half_code0_ps
  echo half_code63_ps = $&half_code63_ps
  print step*1e12 > steps.txt
else
  quit 1
end
.endc
.end
