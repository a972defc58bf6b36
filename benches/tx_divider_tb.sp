tx_divider on a 6 GHz clock, loaded by the TX clock spines
.param vdd=0.70 res_scale=1 cap_scale=1 coupling_scale=1 wire_scale=1
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../cells/tx_divider.sp
.include ../cells/tx_clock_spine.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdiv vdd_div 0 {vdd}
Vspine vdd_spine 0 {vdd}

* 6 GHZ CLOCK AND BUFFERS
Vck cks vss PULSE(0 {vdd} 100p 20p 20p 63.33p 166.67p)
Vckb ckbs vss PULSE({vdd} 0 100p 20p 20p 63.33p 166.67p)
Rck cks ckr 100
Rckb ckbs ckbr 100
Nckp1 ckn ckr vdd vdd pmos_slvt l=20n nfin=4
Nckn1 ckn ckr vss vss nmos_slvt l=20n nfin=4
Nckp2 ck ckn vdd vdd pmos_slvt l=20n nfin=8
Nckn2 ck ckn vss vss nmos_slvt l=20n nfin=8
Nckbp1 ckbn ckbr vdd vdd pmos_slvt l=20n nfin=4
Nckbn1 ckbn ckbr vss vss nmos_slvt l=20n nfin=4
Nckbp2 ckb ckbn vdd vdd pmos_slvt l=20n nfin=8
Nckbn2 ckb ckbn vss vss nmos_slvt l=20n nfin=8

* RESET
* Released at 530 ps, in the low half of ck, so the first divided edges follow the ck edge at 616 ps.
Vrst rsts vss PWL(0 {vdd} 520p {vdd} 540p 0)
Rrst rsts rst 200

* DIVIDER AND ITS LOAD
Xdiv ck ckb rst ck3 ck3b ck15 ck15b word vdd_div vss tx_divider
* The taps carry their wire only, because the divider sees nothing past each spine's first inverter.
Xspine_ck ck ck_tap0 ck_tap1 ck_tap2 ck_tap3 ck_tap4 ck_tap5 ck_tap6 ck_tap7 ck_tap8 ck_tap9 ck_tap10 ck_tap11 ck_tap12 ck_tap13 ck_tap14 ck_tap15 ck_tap16 vdd_spine vss tx_clock_spine
Xspine_ckb ckb ckb_tap0 ckb_tap1 ckb_tap2 ckb_tap3 ckb_tap4 ckb_tap5 ckb_tap6 ckb_tap7 ckb_tap8 ckb_tap9 ckb_tap10 ckb_tap11 ckb_tap12 ckb_tap13 ckb_tap14 ckb_tap15 ckb_tap16 vdd_spine vss tx_clock_spine
Xspine_ck3 ck3 ck3_tap0 ck3_tap1 ck3_tap2 ck3_tap3 ck3_tap4 ck3_tap5 ck3_tap6 ck3_tap7 ck3_tap8 ck3_tap9 ck3_tap10 ck3_tap11 ck3_tap12 ck3_tap13 ck3_tap14 ck3_tap15 ck3_tap16 vdd_spine vss tx_clock_spine
Xspine_ck3b ck3b ck3b_tap0 ck3b_tap1 ck3b_tap2 ck3b_tap3 ck3b_tap4 ck3b_tap5 ck3b_tap6 ck3b_tap7 ck3b_tap8 ck3b_tap9 ck3b_tap10 ck3b_tap11 ck3b_tap12 ck3b_tap13 ck3b_tap14 ck3b_tap15 ck3b_tap16 vdd_spine vss tx_clock_spine
Xspine_ck15 ck15 ck15_tap0 ck15_tap1 ck15_tap2 ck15_tap3 ck15_tap4 ck15_tap5 ck15_tap6 ck15_tap7 ck15_tap8 ck15_tap9 ck15_tap10 ck15_tap11 ck15_tap12 ck15_tap13 ck15_tap14 ck15_tap15 ck15_tap16 vdd_spine vss tx_clock_spine
Xspine_ck15b ck15b ck15b_tap0 ck15b_tap1 ck15b_tap2 ck15b_tap3 ck15b_tap4 ck15b_tap5 ck15b_tap6 ck15b_tap7 ck15b_tap8 ck15b_tap9 ck15b_tap10 ck15b_tap11 ck15b_tap12 ck15b_tap13 ck15b_tap14 ck15b_tap15 ck15b_tap16 vdd_spine vss tx_clock_spine
Cword word vss 2f $ gearbox flops

.tran 1p 4200p 0 1p

.control
run
let tfinal = time[length(time) - 1]*1e12
echo "sim_end_ps = $&tfinal"
let half = 0.5*v(vdd)[0]
let vsup = v(vdd)[0]
let per = 166.667e-12

* STATE DURING RESET
meas tran v3 find v(ck3) at=450e-12
meas tran v15 find v(ck15) at=450e-12
echo "ck3_in_reset = $&v3"
echo "ck15_in_reset = $&v15"

* FIRST EDGES AFTER RELEASE
meas tran trel when v(rst)=$&half fall=1
meas tran tck1 when v(ck)=$&half rise=1
meas tran t3 when v(ck3)=$&half rise=1
meas tran t15 when v(ck15)=$&half rise=1
let nrel = floor((trel - tck1)/per) + 1
let n3 = floor((t3 - tck1 - 15e-12)/per) - nrel + 1
let n15 = floor((t15 - tck1 - 15e-12)/per) - nrel + 1
echo "ck3_first_rise_ck_edge_after_rst = $&n3"
echo "ck15_first_rise_ck_edge_after_rst = $&n15"

* DELAY FROM THE MAKING CK EDGE, BOTH EDGES
let tstart = 600e-12
let tlast = 0

let dmin = 1
let dmax = -1
let i = 1
while i < 40
  meas tran te when v(ck3)=$&half cross=$&i td=$&tstart
  if te <= tlast
    break
  end
  let tlast = te
  let dl = te - tck1 - per*floor((te - tck1 - 15e-12)/per)
  if dl < dmin
    let dmin = dl
  end
  if dl > dmax
    let dmax = dl
  end
  let i = i + 1
end
let tlast = 0
let ck3_delay_min_ps = dmin*1e12
let ck3_delay_max_ps = dmax*1e12
let ck3_edge_error_ps = (dmax - dmin)*1e12
echo "ck3_delay_min_ps = $&ck3_delay_min_ps"
echo "ck3_delay_max_ps = $&ck3_delay_max_ps"
echo "ck3_edge_error_ps = $&ck3_edge_error_ps"

let dmin = 1
let dmax = -1
let i = 1
while i < 40
  meas tran te when v(ck3b)=$&half cross=$&i td=$&tstart
  if te <= tlast
    break
  end
  let tlast = te
  let dl = te - tck1 - per*floor((te - tck1 - 15e-12)/per)
  if dl < dmin
    let dmin = dl
  end
  if dl > dmax
    let dmax = dl
  end
  let i = i + 1
end
let tlast = 0
let ck3b_delay_min_ps = dmin*1e12
let ck3b_delay_max_ps = dmax*1e12
let ck3b_edge_error_ps = (dmax - dmin)*1e12
echo "ck3b_delay_min_ps = $&ck3b_delay_min_ps"
echo "ck3b_delay_max_ps = $&ck3b_delay_max_ps"
echo "ck3b_edge_error_ps = $&ck3b_edge_error_ps"

let dmin = 1
let dmax = -1
let i = 1
while i < 40
  meas tran te when v(ck15)=$&half cross=$&i td=$&tstart
  if te <= tlast
    break
  end
  let tlast = te
  let dl = te - tck1 - per*floor((te - tck1 - 15e-12)/per)
  if dl < dmin
    let dmin = dl
  end
  if dl > dmax
    let dmax = dl
  end
  let i = i + 1
end
let tlast = 0
let ck15_delay_min_ps = dmin*1e12
let ck15_delay_max_ps = dmax*1e12
let ck15_edge_error_ps = (dmax - dmin)*1e12
echo "ck15_delay_min_ps = $&ck15_delay_min_ps"
echo "ck15_delay_max_ps = $&ck15_delay_max_ps"
echo "ck15_edge_error_ps = $&ck15_edge_error_ps"

let dmin = 1
let dmax = -1
let i = 1
while i < 40
  meas tran te when v(ck15b)=$&half cross=$&i td=$&tstart
  if te <= tlast
    break
  end
  let tlast = te
  let dl = te - tck1 - per*floor((te - tck1 - 15e-12)/per)
  if dl < dmin
    let dmin = dl
  end
  if dl > dmax
    let dmax = dl
  end
  let i = i + 1
end
let tlast = 0
let ck15b_delay_min_ps = dmin*1e12
let ck15b_delay_max_ps = dmax*1e12
let ck15b_edge_error_ps = (dmax - dmin)*1e12
echo "ck15b_delay_min_ps = $&ck15b_delay_min_ps"
echo "ck15b_delay_max_ps = $&ck15b_delay_max_ps"
echo "ck15b_edge_error_ps = $&ck15b_edge_error_ps"

let dmin = 1
let dmax = -1
let i = 1
while i < 40
  meas tran te when v(word)=$&half cross=$&i td=$&tstart
  if te <= tlast
    break
  end
  let tlast = te
  let dl = te - tck1 - per*floor((te - tck1 - 15e-12)/per)
  if dl < dmin
    let dmin = dl
  end
  if dl > dmax
    let dmax = dl
  end
  let i = i + 1
end
let tlast = 0
let word_delay_min_ps = dmin*1e12
let word_delay_max_ps = dmax*1e12
let word_edge_error_ps = (dmax - dmin)*1e12
echo "word_delay_min_ps = $&word_delay_min_ps"
echo "word_delay_max_ps = $&word_delay_max_ps"
echo "word_edge_error_ps = $&word_edge_error_ps"

* DUTY AND COMPLEMENT SKEW
meas tran r3 when v(ck3)=$&half rise=2
meas tran f3 when v(ck3)=$&half fall=1 td=$&r3
let tfm = f3 - 20e-12
meas tran r3b when v(ck3b)=$&half rise=1 td=$&tfm
let ck3_duty = (f3 - r3)/(2*per)
let ck3_skew_ps = (r3b - f3)*1e12
echo "ck3_duty = $&ck3_duty"
echo "ck3_ck3b_skew_ps = $&ck3_skew_ps"
meas tran r15 when v(ck15)=$&half rise=2
meas tran f15 when v(ck15)=$&half fall=1 td=$&r15
let ck15_duty = (f15 - r15)/(4*per)
echo "ck15_duty = $&ck15_duty"

* POWER
meas tran idiv avg i(Vdiv) from=1e-9 to=3.6667e-9
let p_div_uw = -idiv*vsup*1e6
let e_div_fj_per_bit = -idiv*vsup*83.333e-12*1e15
echo "divider_power_uw = $&p_div_uw"
echo "divider_energy_fj_per_bit = $&e_div_fj_per_bit"
.endc
.end
