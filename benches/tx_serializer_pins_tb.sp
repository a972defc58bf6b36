tx_serializer clock pins: charge drawn at each rising edge in operation, as an effective capacitance
.param vdd=0.70 res_scale=1 cap_scale=1 coupling_scale=1 wire_scale=1
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../cells/tx_divider.sp
.include ../cells/tx_serializer.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vser vdd_ser 0 {vdd}

* 6 GHZ CLOCK AND BUFFERS
Vck cks 0 PULSE(0 {vdd} 100p 20p 20p 63.33p 166.67p)
Vckb ckbs 0 PULSE({vdd} 0 100p 20p 20p 63.33p 166.67p)
Rck cks ckr 100
Rckb ckbs ckbr 100
Nckp1 ckn ckr vdd vdd pmos_slvt l=20n nfin=4
Nckn1 ckn ckr 0 0 nmos_slvt l=20n nfin=4
Nckp2 ck ckn vdd vdd pmos_slvt l=20n nfin=8
Nckn2 ck ckn 0 0 nmos_slvt l=20n nfin=8
Nckbp1 ckbn ckbr vdd vdd pmos_slvt l=20n nfin=4
Nckbn1 ckbn ckbr 0 0 nmos_slvt l=20n nfin=4
Nckbp2 ckb ckbn vdd vdd pmos_slvt l=20n nfin=8
Nckbn2 ckb ckbn 0 0 nmos_slvt l=20n nfin=8

* RESET
Vrst rsts 0 PWL(0 {vdd} 520p {vdd} 540p 0)
Rrst rsts rst 200

* DIVIDER
Xdiv ck ckb rst ck3 ck3b ck15 ck15b word vdd 0 tx_divider
Cword word 0 2f

* AMMETERS AT THE PINS
Vi_ck ck ck_pin 0
Vi_ckb ckb ckb_pin 0
Vi_ck3 ck3 ck3_pin 0
Vi_ck3b ck3b ck3b_pin 0
Vi_ck15 ck15 ck15_pin 0
Vi_ck15b ck15b ck15b_pin 0

* SERIALIZER, D = 1,0,1,1,0,0,1,0
Rd0 vdd d0 200
Rd1 0 d1 200
Rd2 vdd d2 200
Rd3 vdd d3 200
Rd4 0 d4 200
Rd5 0 d5 200
Rd6 vdd d6 200
Rd7 0 d7 200
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck_pin ckb_pin ck3_pin ck3b_pin ck15_pin ck15b_pin q qb vdd_ser 0 tx_serializer
Nlqp ql q vdd vdd pmos_slvt l=20n nfin=4 $ a light inverter stands in for tx_driver
Nlqn ql q 0 0 nmos_slvt l=20n nfin=4
Nlqbp qbl qb vdd vdd pmos_slvt l=20n nfin=4
Nlqbn qbl qb 0 0 nmos_slvt l=20n nfin=4

.options klu
.tran 1p 2700p 0 1p

.control
run
let vsup = v(vdd)[0]
let half = 0.5*vsup
let tfinal = time[length(time) - 1]*1e12
echo "sim_end_ps = $&tfinal"

* ONE CK15 PERIOD AFTER TWO WORDS
* Charge into a pin from 40 ps before each of its rising crossings in the window to 40 ps after.
let t0 = 2*666.67e-12 + 600e-12
let t1 = t0 + 666.67e-12
let failed = 0
* ck rises four times in the window, ck3 twice and ck15 once.
let count = 4
foreach pin ck ckb ck3 ck3b ck15 ck15b
  let charge = 0
  let i = 1
  while i <= count
    let tr = -1
    meas tran tr when v({$pin})=$&half rise=$&i td=$&t0
    if tr < t0 or tr > t1
      let failed = failed + 1
    end
    let ta = tr - 40e-12
    let tb = tr + 40e-12
    meas tran q integ i(vi_{$pin}) from=$&ta to=$&tb
    let charge = charge + q
    let i = i + 1
  end
  let c_ff = charge/count/vsup*1e15
  echo {$pin}_pin_ff = $&c_ff
  if "$pin" = "ckb" or "$pin" = "ck3b"
    let count = count/2
  end
end
echo failed_measures = $&failed
.endc
.end
