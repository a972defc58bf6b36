tx_divider, tx_clock_buffer and tx_serializer lane, PRBS words and clock pattern at 12 Gb/s
.param vdd=0.70 res_scale=1 cap_scale=1 coupling_scale=1 wire_scale=1
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../cells/tx_divider.sp
.include ../cells/tx_serializer.sp
.include ../cells/tx_clock_buffer.sp
.include ../cells/tx_driver.sp
.include ../cells/tx_coupler.sp
.include ../cells/rx_termination.sp
.include ../cells/vtt_source.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdiv vdd_div 0 {vdd}
Vser vdd_ser 0 {vdd}
Vdivc vdd_divc 0 {vdd}
Vserc vdd_serc 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vbufc vdd_bufc 0 {vdd}

* 6 GHZ CLOCK SOURCES
Vck cks vss PULSE(0 {vdd} 100p 20p 20p 63.33p 166.67p)
Vckb ckbs vss PULSE({vdd} 0 100p 20p 20p 63.33p 166.67p)

* DATA LANE TAP
* Two inverters stand in for the spine tap, and the lane buffers its clocks as tx_lane does.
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

* CLOCK LANE TAP
Rckc cks ckcr 100
Rckbc ckbs ckbcr 100
Nckcp1 ckcn ckcr vdd vdd pmos_slvt l=20n nfin=4
Nckcn1 ckcn ckcr vss vss nmos_slvt l=20n nfin=4
Nckcp2 ckc ckcn vdd vdd pmos_slvt l=20n nfin=8
Nckcn2 ckc ckcn vss vss nmos_slvt l=20n nfin=8
Nckbcp1 ckbcn ckbcr vdd vdd pmos_slvt l=20n nfin=4
Nckbcn1 ckbcn ckbcr vss vss nmos_slvt l=20n nfin=4
Nckbcp2 ckbc ckbcn vdd vdd pmos_slvt l=20n nfin=8
Nckbcn2 ckbc ckbcn vss vss nmos_slvt l=20n nfin=8

* RESET
* Released at 530 ps, in the low half of ck, so ck3, ck15 and word first rise on the ck edge at 616 ps.
Vrst rsts vss PWL(0 {vdd} 520p {vdd} 540p 0)
Rrst rsts rst 200

* DATA WORDS
* Each word is applied about 100 ps after the ck edge that drops ck15, through 200 ohm.
Vd0 ds0 vss PWL(0 {vdd} 1033.33p {vdd} 1053.33p {vdd} 1700.00p {vdd} 1720.00p {vdd} 2366.67p {vdd} 2386.67p 0 3033.33p 0 3053.33p 0 3700.00p 0 3720.00p {vdd})
Rd0 ds0 d0 200
Vd1 ds1 vss PWL(0 {vdd} 1033.33p {vdd} 1053.33p {vdd} 1700.00p {vdd} 1720.00p 0 2366.67p 0 2386.67p {vdd} 3033.33p {vdd} 3053.33p 0 3700.00p 0 3720.00p {vdd})
Rd1 ds1 d1 200
Vd2 ds2 vss PWL(0 0 1033.33p 0 1053.33p 0 1700.00p 0 1720.00p 0 2366.67p 0 2386.67p {vdd} 3033.33p {vdd} 3053.33p {vdd} 3700.00p {vdd} 3720.00p {vdd})
Rd2 ds2 d2 200
Vd3 ds3 vss PWL(0 {vdd} 1033.33p {vdd} 1053.33p 0 1700.00p 0 1720.00p {vdd} 2366.67p {vdd} 2386.67p {vdd} 3033.33p {vdd} 3053.33p 0 3700.00p 0 3720.00p {vdd})
Rd3 ds3 d3 200
Vd4 ds4 vss PWL(0 {vdd} 1033.33p {vdd} 1053.33p 0 1700.00p 0 1720.00p 0 2366.67p 0 2386.67p 0 3033.33p 0 3053.33p {vdd} 3700.00p {vdd} 3720.00p {vdd})
Rd4 ds4 d4 200
Vd5 ds5 vss PWL(0 {vdd} 1033.33p {vdd} 1053.33p {vdd} 1700.00p {vdd} 1720.00p {vdd} 2366.67p {vdd} 2386.67p 0 3033.33p 0 3053.33p 0 3700.00p 0 3720.00p {vdd})
Rd5 ds5 d5 200
Vd6 ds6 vss PWL(0 {vdd} 1033.33p {vdd} 1053.33p {vdd} 1700.00p {vdd} 1720.00p {vdd} 2366.67p {vdd} 2386.67p {vdd} 3033.33p {vdd} 3053.33p {vdd} 3700.00p {vdd} 3720.00p {vdd})
Rd6 ds6 d6 200
Vd7 ds7 vss PWL(0 0 1033.33p 0 1053.33p 0 1700.00p 0 1720.00p {vdd} 2366.67p {vdd} 2386.67p {vdd} 3033.33p {vdd} 3053.33p 0 3700.00p 0 3720.00p 0)
Rd7 ds7 d7 200

* DATA LANE
Xdiv ck ckb rst ck3 ck3b ck15 ck15b word vdd_div vss tx_divider
Xbuf ck ckb ck3 ck3b ck15 ck15b ckl ckbl ck3l ck3bl ck15l ck15bl vdd_buf vss tx_clock_buffer
Xser d0 d1 d2 d3 d4 d5 d6 d7 ckl ckbl ck3l ck3bl ck15l ck15bl q qb vdd_ser vss tx_serializer
Cword word vss 2f $ gearbox flops

* CLOCK LANE, D = 0,1,0,1,0,1,0,1
Rc0 vss dc0 200
Rc1 vdd dc1 200
Rc2 vss dc2 200
Rc3 vdd dc3 200
Rc4 vss dc4 200
Rc5 vdd dc5 200
Rc6 vss dc6 200
Rc7 vdd dc7 200
Xdivc ckc ckbc rst ck3c ck3bc ck15c ck15bc wordc vdd_divc vss tx_divider
Xbufc ckc ckbc ck3c ck3bc ck15c ck15bc ckcl ckbcl ck3cl ck3bcl ck15cl ck15bcl vdd_bufc vss tx_clock_buffer
Xserc dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 ckcl ckbcl ck3cl ck3bcl ck15cl ck15bcl qc qbc vdd_serc vss tx_serializer
Cwordc wordc vss 2f

* LANE CLOCK WIRES
Cw_ckl ckl vss {0.15f*cap_scale*wire_scale}
Cw_ckbl ckbl vss {0.15f*cap_scale*wire_scale}
Cw_ck3l ck3l vss {0.15f*cap_scale*wire_scale}
Cw_ck3bl ck3bl vss {0.15f*cap_scale*wire_scale}
Cw_ck15l ck15l vss {0.15f*cap_scale*wire_scale}
Cw_ck15bl ck15bl vss {0.15f*cap_scale*wire_scale}
Cw_ckcl ckcl vss {0.15f*cap_scale*wire_scale}
Cw_ckbcl ckbcl vss {0.15f*cap_scale*wire_scale}
Cw_ck3cl ck3cl vss {0.15f*cap_scale*wire_scale}
Cw_ck3bcl ck3bcl vss {0.15f*cap_scale*wire_scale}
Cw_ck15cl ck15cl vss {0.15f*cap_scale*wire_scale}
Cw_ck15bcl ck15bcl vss {0.15f*cap_scale*wire_scale}

* TX DRIVERS
* Slew code 1, the typical setting, with the pads terminated in place of the line.
Vaux vdd_aux 0 {vdd}
Ren vdd en 1k
Ridle vss idle 1k
Rslew0 vdd slew0 1k
Rslew1 vss slew1 1k
Xdrv q qb en idle slew0 slew1 vtt outp outn vdd vss tx_driver
Xcoupler outp outn vtt padp padn vss tx_coupler
Xterm padp padn vtt vss rx_termination
Xvtt vtt vdd_aux vss vtt_source
Xdrvc qc qbc en idle slew0 slew1 vttc outpc outnc vdd vss tx_driver
Xcouplerc outpc outnc vttc padpc padnc vss tx_coupler
Xtermc padpc padnc vttc vss rx_termination
Xvttc vttc vdd_aux vss vtt_source

.tran 1p 5393p 0 1p

.control
run
let half = 0.5*v(vdd)[0]
let vsup = v(vdd)[0]
let ui = 83.333e-12
let per = 2*ui

* RUN COMPLETE
let tfinal = time[length(time) - 1]*1e12
echo "sim_end_ps = $&tfinal"

* LATENCY OF A TIMED WORD
meas tran tck1 when v(ck)=$&half rise=1
meas tran tcap when v(ck15)=$&half rise=3
let ncap = floor((tcap - tck1)/per)
let tckcap = tck1 + ncap*per
let tfrom = tckcap + 3.5*per - 0.5*ui
meas tran tq when v(q)=$&half cross=1 td=$&tfrom
let latency_ps = (tq - tcap)*1e12
let ck_to_q_ps = (tq - tckcap - 3.5*per)*1e12
echo "serializer_latency_ps = $&latency_ps"
echo "ck_edge_to_q_ps = $&ck_to_q_ps"

* BIT CHECK AT UI CENTRES
compose expect values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
let nbits = length(expect)
let k = 0
let errors = 0
let errors_qb = 0
let errors_clock = 0
while k < nbits
  let tc = tq + (k - 16 + 0.5)*ui
  meas tran vq find v(q) at=$&tc
  meas tran vqb find v(qb) at=$&tc
  meas tran vqc find v(qc) at=$&tc
  let want = expect[k]
  let wantc = k - 2*floor(k/2)
  if abs(vq - want*vsup) > half
    let errors = errors + 1
  end
  if abs(vqb - (1 - want)*vsup) > half
    let errors_qb = errors_qb + 1
  end
  if abs(vqc - wantc*vsup) > half
    let errors_clock = errors_clock + 1
  end
  let k = k + 1
end
echo "serial_errors = $&errors"
echo "serial_errors_qb = $&errors_qb"
echo "clock_lane_errors = $&errors_clock"

* EDGE SPREAD ON THE PRBS SECTION
let tstart = tq - 0.25*ui
let tend = tq + 31*ui
let i = 1
let rmin = 1
let rmax = -1
let smax = 0
let tlast = 0
while i < 200
  meas tran te when v(q)=$&half cross=$&i td=$&tstart
  meas tran teb when v(qb)=$&half cross=$&i td=$&tstart
  if te > tend
    break
  end
  if te <= tlast
    break
  end
  let tlast = te
  let r = te - tq - ui*floor((te - tq)/ui + 0.5)
  if r < rmin
    let rmin = r
  end
  if r > rmax
    let rmax = r
  end
  let s = abs(teb - te)
  if s > smax
    let smax = s
  end
  let i = i + 1
end
let q_edges = i - 1
let q_jitter_pkpk_ps = (rmax - rmin)*1e12
let q_qb_skew_ps = smax*1e12
echo "q_edges = $&q_edges"
echo "q_jitter_pkpk_ps = $&q_jitter_pkpk_ps"
echo "q_qb_skew_max_ps = $&q_qb_skew_ps"

* CLOCK LANE SQUARE WAVE
let i = 1
let rmin = 1
let rmax = -1
let tlast = 0
while i < 200
  meas tran te when v(qc)=$&half cross=$&i td=$&tstart
  if te > tend
    break
  end
  if te <= tlast
    break
  end
  let tlast = te
  let r = te - tq - ui*floor((te - tq)/ui + 0.5)
  if r < rmin
    let rmin = r
  end
  if r > rmax
    let rmax = r
  end
  let i = i + 1
end
let clock_edges = i - 1
let clock_jitter_pkpk_ps = (rmax - rmin)*1e12
echo "clock_lane_edges = $&clock_edges"
echo "clock_lane_edge_pkpk_ps = $&clock_jitter_pkpk_ps"
meas tran tcr when v(qc)=$&half rise=1 td=$&tstart
meas tran tcf when v(qc)=$&half fall=1 td=$&tcr
let clock_high_ps = (tcf - tcr)*1e12
echo "clock_lane_high_ps = $&clock_high_ps"

* ENERGY OVER FOUR PRBS WORDS
let tfrom = tcap
let tto = tcap + 32*ui
meas tran idiv avg i(Vdiv) from=$&tfrom to=$&tto
meas tran iser avg i(Vser) from=$&tfrom to=$&tto
meas tran ibuf avg i(Vbuf) from=$&tfrom to=$&tto
let e_div_fj = -idiv*vsup*ui*1e15
let e_ser_fj = -iser*vsup*ui*1e15
echo "divider_energy_fj_per_bit = $&e_div_fj"
let e_buf_fj = -ibuf*vsup*ui*1e15
echo "serializer_energy_fj_per_bit = $&e_ser_fj"
echo "clock_buffer_energy_fj_per_bit = $&e_buf_fj"
.endc
.end
