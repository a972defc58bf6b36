rx_saff characterisation: clock-to-q, aperture, power, input capacitance

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../cells/rx_saff.sp
.param vdd=0.70 res_scale=1 cap_scale=1 coupling_scale=1 wire_scale=1
.temp 25

.param period=166.67p ui=83.33p edge=20p
.param tsample=256.67p rise_at=-42p fall_at=41p data_period=10n small=2m

.subckt saff_tb_inv a y vdd vss nf=2
Np y a vdd vdd pmos_slvt l=20n nfin={nf}
Nn y a vss vss nmos_slvt l=20n nfin={nf}
.ends saff_tb_inv

* SUPPLIES
Vdd vdd 0 {vdd}
Vsaff vdd_saff 0 {vdd}

* CLOCK DRIVER
Vck ck_src 0 PULSE(0 {vdd} {tsample-period-edge/2} {edge} {edge} {period/2-edge} {period})
Rck ck_src ck_r {100*res_scale}
Xck1 ck_r ck_b vdd 0 saff_tb_inv nf=4
Xck2 ck_b ck_pin vdd 0 saff_tb_inv nf=8
Vick ck_pin ck 0

* DATA DRIVER
* A data pulse with its edges at rise_at and fall_at from the second clock edge.
* It repeats at data_period, long in the aperture sweep and two clock periods for power.
Vd d_src 0 PULSE(0 {vdd} {tsample+rise_at-edge/2} {edge} {edge} {fall_at-rise_at-edge} {data_period})
Vdb db_src 0 PULSE({vdd} 0 {tsample+rise_at-edge/2} {edge} {edge} {fall_at-rise_at-edge} {data_period})
Rd d_src d_r {100*res_scale}
Rdb db_src db_r {100*res_scale}
Xd1 d_r d_b vdd 0 saff_tb_inv nf=2
Xd2 d_b d_pin vdd 0 saff_tb_inv nf=4
Xdb1 db_r db_b vdd 0 saff_tb_inv nf=2
Xdb2 db_b db_pin vdd 0 saff_tb_inv nf=4
Vid d_pin d 0
Vidb db_pin db 0

* DEVICE UNDER TEST
Xsaff d db ck q qb vdd_saff 0 rx_saff

* LOAD
* One demultiplexer flop input on each output, taken as 1 fF.
Cq q 0 {1f*cap_scale}
Cqb qb 0 {1f*cap_scale}

* SMALL DIFFERENTIAL INSTANCE
* Inputs at mid-rail split by small, of opposite sign at the second and third clock edges.
Vsm sm_src 0 PULSE({vdd/2-small} {vdd/2+small} {tsample-period/2} {edge} {edge} {period-edge} {2*period})
Vsmb smb_src 0 PULSE({vdd/2+small} {vdd/2-small} {tsample-period/2} {edge} {edge} {period-edge} {2*period})
Rsm sm_src sm {100*res_scale}
Rsmb smb_src smb {100*res_scale}
Xsmall sm smb ck_pin qsm qsmb vdd 0 rx_saff
Cqsm qsm 0 {1f*cap_scale}
Cqsmb qsmb 0 {1f*cap_scale}

.control
set curplot = new
set scratch = $curplot

* NOMINAL CAPTURE
* The pulse is centred on the second clock edge.
alterparam rise_at = -42p
alterparam fall_at = 41p
reset
tran 0.5p 520p
let vhalf = v(vdd)[0]/2
set vhalf = "$&vhalf"
let tck = 0
let tq = 0
meas tran tck when v(ck)=$vhalf rise=2
meas tran tq when v(q)=$vhalf rise=1
let tcq = tq - tck
set tcq_rise = "$&tcq"

* SMALL DIFFERENTIAL
let tat = tck + 60p
let level = 0
meas tran level find v(qsm) at=$&tat
let small_errors = level lt vhalf
meas tran tck3 when v(ck)=$vhalf rise=3
let tat = tck3 + 60p
let level = 1
meas tran level find v(qsm) at=$&tat
let small_errors = small_errors + (level gt vhalf)
set small_errors = "$&small_errors"

* INPUT CHARGE
* The input capacitance is the charge a full swing draws through the pin's
* ammeter, divided by vdd. The data pin is taken at the larger of its edges
* in precharge and in evaluation.
let tdr = 0
let tdf = 0
meas tran tdr when v(d)=$vhalf rise=1
meas tran tdf when v(d)=$vhalf fall=1
let tfrom = tdr - 25p
let tto = tdr + 25p
let qdr = 0
meas tran qdr integ i(vid) from=$&tfrom to=$&tto
let tfrom = tdf - 25p
let tto = tdf + 25p
let qdf = 0
meas tran qdf integ i(vid) from=$&tfrom to=$&tto
let cd = qdr/v(vdd)[0]
if -qdf gt qdr
  let cd = -qdf/v(vdd)[0]
end
set cd = "$&cd"
let tfrom = tck - 25p
let tto = tck + 25p
let qck = 0
meas tran qck integ i(vick) from=$&tfrom to=$&tto
let cck = qck/v(vdd)[0]
set cck = "$&cck"
destroy $curplot
setplot $scratch

* POWER AND FALLING CLOCK-TO-Q
* Data toggles every clock cycle, so q toggles at 6 GHz for the worst case.
* Averaged over four cycles after settling.
alterparam rise_at = -42p
alterparam fall_at = 124.67p
alterparam data_period = 333.33p
reset
tran 0.5p 1400p
let tck = 0
let tq = 0
meas tran tck when v(ck)=$vhalf rise=6
meas tran tq when v(q)=$vhalf fall=1 td=$&tck
let tcq = tq - tck
if tcq gt 100p
  meas tran tck when v(ck)=$vhalf rise=7
  let tcq = tq - tck
end
set tcq_fall = "$&tcq"
let tstart = tck - 30p
let tstop = tstart + 4*166.67p
let iavg = 0
meas tran iavg avg i(vsaff) from=$&tstart to=$&tstop
let power = -iavg*v(vdd)[0]
set power = "$&power"
destroy $curplot
setplot $scratch
alterparam data_period = 10n

let vhalf = $vhalf
let limit = 1.1*$tcq_rise

* SETUP SWEEP
* The data pulse rises progressively later, in steps of 2 ps and then finer
* steps from the last passing point. A run passes when q captures the pulse
* with a clock-to-q no more than 10 % above nominal.
let setup = 1
let step = 2e-12
let offset = -30e-12
let done = 0
while done = 0
  set rise_now = "$&offset"
  let fall = offset + 83.33e-12
  set fall_now = "$&fall"
  alterparam rise_at = $rise_now
  alterparam fall_at = $fall_now
  reset
  tran 0.5p 460p
  let tck = 0
  let tedge = 0
  let tq = 1
  let qend = 0
  meas tran tck when v(ck)=$vhalf rise=2
  meas tran tedge when v(d)=$vhalf rise=1
  meas tran tq when v(q)=$vhalf rise=1
  let tat = tck + 120p
  meas tran qend find v(q) at=$&tat
  let skew = tedge - tck
  let delay = tq - tck
  set skew_now = "$&skew"
  set delay_now = "$&delay"
  set qend_now = "$&qend"
  destroy $curplot
  setplot $scratch
  if ($qend_now gt vhalf) and ($delay_now lt limit) and ($delay_now gt 0)
    let setup = -$skew_now
    let offset = offset + step
  else
    let offset = offset - step
    let step = step/4
    let offset = offset + step
    if step lt 0.1e-12
      let done = 1
    end
  end
  if offset gt 30e-12
    let done = 1
  end
end

* HOLD SWEEP
* The data pulse falls progressively earlier, from well after the edge.
let hold = 1
let step = 2e-12
let offset = 30e-12
let done = 0
while done = 0
  set fall_now = "$&offset"
  let rise = offset - 83.33e-12
  set rise_now = "$&rise"
  alterparam rise_at = $rise_now
  alterparam fall_at = $fall_now
  reset
  tran 0.5p 460p
  let tck = 0
  let tedge = 0
  let tq = 1
  let qend = 0
  meas tran tck when v(ck)=$vhalf rise=2
  meas tran tedge when v(d)=$vhalf fall=1
  meas tran tq when v(q)=$vhalf rise=1
  let tat = tck + 120p
  meas tran qend find v(q) at=$&tat
  let skew = tedge - tck
  let delay = tq - tck
  set skew_now = "$&skew"
  set delay_now = "$&delay"
  set qend_now = "$&qend"
  destroy $curplot
  setplot $scratch
  if ($qend_now gt vhalf) and ($delay_now lt limit) and ($delay_now gt 0)
    let hold = $skew_now
    let offset = offset - step
  else
    let offset = offset + step
    let step = step/4
    let offset = offset - step
    if step lt 0.1e-12
      let done = 1
    end
  end
  if offset lt -30e-12
    let done = 1
  end
end
let aperture = setup + hold
* The SAFF decides at the aperture's centre, this long after its clock crossing.
let aperture_centre = (hold - setup)/2

* RESULTS
echo "clock_to_q_rise = $tcq_rise"
echo "clock_to_q_fall = $tcq_fall"
echo "setup = $&setup"
echo "hold = $&hold"
echo "aperture = $&aperture"
echo "aperture_centre = $&aperture_centre"
echo "power = $power"
echo "cin_d = $cd"
echo "cin_ck = $cck"
echo "small_differential_errors = $small_errors"
.endc
.end
