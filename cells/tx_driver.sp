.subckt tx_driver_side in act actb ena enab enb enbb enc encb idle idleb vtt out vdd vss

* INPUT INVERTER
Nin_n data in vss vss nmos_slvt l=20n nfin=12 $ devices.csv typical nmos_slvt vgs=0.70: 61 aF a fin, 1.7 fF at d against 12 fF at data
Nin_p data in vdd vdd pmos_slvt l=20n nfin=16 $ devices.csv typical pmos_slvt vgs=0.70: 34 uA a fin against 42 for nmos

* PULL-UP GATE DRIVE
* The turn-on paths are segmented for the slew code and the turn-off device is several times stronger,
* so the output pmos is off before the nmos of the same side turns on.
Npg_base pg act pg_s0 vss nmos_slvt l=20n nfin=8 $ devices.csv typical nmos_slvt vgs=0.70: 42 uA a fin, stack of 8 gives 25 ps at outp
Npg_base_data pg_s0 data vss vss nmos_slvt l=20n nfin=8 $ as Npg_base
Npg_a pg ena pg_s1 vss nmos_slvt l=20n nfin=4 $ devices.csv typical nmos_slvt vgs=0.70: 42 uA a fin, code 1 adds half the base
Npg_a_data pg_s1 data vss vss nmos_slvt l=20n nfin=4 $ as Npg_a
Npg_b pg enb pg_s2 vss nmos_slvt l=20n nfin=14 $ devices.csv slow nmos_slvt vgs=0.65: 28 uA a fin, codes 2 and 3 cover the slow corner
Npg_b_data pg_s2 data vss vss nmos_slvt l=20n nfin=14 $ as Npg_b
Npg_c pg enc pg_s3 vss nmos_slvt l=20n nfin=19 $ devices.csv slow nmos_slvt vgs=0.65: 28 uA a fin, 45 fins at code 3 give 18 ps and 350 mV at slow
Npg_c_data pg_s3 data vss vss nmos_slvt l=20n nfin=19 $ as Npg_c
Npg_off pg data vdd vdd pmos_slvt l=20n nfin=64 $ devices.csv typical pmos_slvt vgs=0.70: 34 uA a fin, 2.3 times the code 3 pull-down stack
Npg_hold pg act vdd vdd pmos_slvt l=20n nfin=4 $ devices.csv typical pmos_slvt vgs=0.70: 34 uA a fin, static hold when disabled

* PULL-DOWN GATE DRIVE
Nng_base ng actb ng_s0 vdd pmos_slvt l=20n nfin=8 $ devices.csv typical pmos_slvt vgs=0.70: 34 uA a fin, matches the pmos side edge into a smaller gate
Nng_base_data ng_s0 data vdd vdd pmos_slvt l=20n nfin=8 $ as Nng_base
Nng_a ng enab ng_s1 vdd pmos_slvt l=20n nfin=4 $ devices.csv typical pmos_slvt vgs=0.70: 34 uA a fin, code 1 adds half the base
Nng_a_data ng_s1 data vdd vdd pmos_slvt l=20n nfin=4 $ as Nng_a
Nng_b ng enbb ng_s2 vdd pmos_slvt l=20n nfin=14 $ devices.csv slow pmos_slvt vgs=0.65: 21 uA a fin
Nng_b_data ng_s2 data vdd vdd pmos_slvt l=20n nfin=14 $ as Nng_b
Nng_c ng encb ng_s3 vdd pmos_slvt l=20n nfin=19 $ devices.csv slow pmos_slvt vgs=0.65: 21 uA a fin, 45 fins at code 3 like the pull-up side
Nng_c_data ng_s3 data vdd vdd pmos_slvt l=20n nfin=19 $ as Nng_c
Nng_off ng data vss vss nmos_slvt l=20n nfin=48 $ devices.csv typical nmos_slvt vgs=0.70: 42 uA a fin, 2.6 times the code 3 pull-up stack
Nng_hold ng actb vss vss nmos_slvt l=20n nfin=4 $ devices.csv typical nmos_slvt vgs=0.70: 42 uA a fin, static hold when disabled

* OUTPUT STAGE
Nout_p out pg vdd vdd pmos_slvt l=20n nfin=640 $ devices.csv slow pmos_slvt vgs=0.65: 21 uA a fin, 13.6 mA
Nout_n out ng vss vss nmos_slvt l=20n nfin=460 $ devices.csv slow nmos_slvt vgs=0.65: 28 uA a fin, 13.1 mA

* IDLE PRECHARGE
* Sized against the off-state leakage of the output stage at 125 C, which pulls out away from vtt.
Nidle_n out idle vtt vss nmos_slvt l=20n nfin=24 $ devices.csv slow nmos_slvt vgs=0.325: 7.6 uA a fin, 4 mV error at slow
Nidle_p out idleb vtt vdd pmos_slvt l=20n nfin=24 $ devices.csv slow pmos_slvt vgs=0.325: 6.1 uA a fin

* WIRE LOADS
Cw_data data vss {0.15f*cap_scale*wire_scale}
Cw_pg pg vss {0.15f*cap_scale*wire_scale}
Cw_ng ng vss {0.15f*cap_scale*wire_scale}
Cw_pg_s0 pg_s0 vss {0.15f*cap_scale*wire_scale}
Cw_pg_s1 pg_s1 vss {0.15f*cap_scale*wire_scale}
Cw_pg_s2 pg_s2 vss {0.15f*cap_scale*wire_scale}
Cw_pg_s3 pg_s3 vss {0.15f*cap_scale*wire_scale}
Cw_ng_s0 ng_s0 vss {0.15f*cap_scale*wire_scale}
Cw_ng_s1 ng_s1 vss {0.15f*cap_scale*wire_scale}
Cw_ng_s2 ng_s2 vss {0.15f*cap_scale*wire_scale}
Cw_ng_s3 ng_s3 vss {0.15f*cap_scale*wire_scale}
.ends tx_driver_side

.subckt tx_driver d db en idle slew0 slew1 vtt outp outn vdd vss

* ENABLE
Nidleb_n idleb idle vss vss nmos_slvt l=20n nfin=2 $ devices.csv typical nmos_slvt vgs=0.70: 42 uA a fin, static control
Nidleb_p idleb idle vdd vdd pmos_slvt l=20n nfin=2 $ devices.csv typical pmos_slvt vgs=0.70: 34 uA a fin, static control
Nactb_n1 actb en actb_s vss nmos_slvt l=20n nfin=2 $ as Nidleb_n
Nactb_n2 actb_s idleb vss vss nmos_slvt l=20n nfin=2 $ as Nidleb_n
Nactb_p1 actb en vdd vdd pmos_slvt l=20n nfin=2 $ as Nidleb_p
Nactb_p2 actb idleb vdd vdd pmos_slvt l=20n nfin=2 $ as Nidleb_p
Nact_n act actb vss vss nmos_slvt l=20n nfin=2 $ as Nidleb_n
Nact_p act actb vdd vdd pmos_slvt l=20n nfin=2 $ as Nidleb_p

* SLEW DECODE
* Thermometer enables: segment a from code 1, b from code 2, c at code 3.
Nenab_n1 enab act enab_s vss nmos_slvt l=20n nfin=2 $ as Nidleb_n
Nenab_n2 enab_s slew0 vss vss nmos_slvt l=20n nfin=2 $ as Nidleb_n
Nenab_n3 enab_s slew1 vss vss nmos_slvt l=20n nfin=2 $ as Nidleb_n
Nenab_p1 enab act vdd vdd pmos_slvt l=20n nfin=2 $ as Nidleb_p
Nenab_p2 enab slew0 enab_t vdd pmos_slvt l=20n nfin=2 $ as Nidleb_p
Nenab_p3 enab_t slew1 vdd vdd pmos_slvt l=20n nfin=2 $ as Nidleb_p
Nena_n ena enab vss vss nmos_slvt l=20n nfin=2 $ as Nidleb_n
Nena_p ena enab vdd vdd pmos_slvt l=20n nfin=2 $ as Nidleb_p
Nenbb_n1 enbb act enbb_s vss nmos_slvt l=20n nfin=2 $ as Nidleb_n
Nenbb_n2 enbb_s slew1 vss vss nmos_slvt l=20n nfin=2 $ as Nidleb_n
Nenbb_p1 enbb act vdd vdd pmos_slvt l=20n nfin=2 $ as Nidleb_p
Nenbb_p2 enbb slew1 vdd vdd pmos_slvt l=20n nfin=2 $ as Nidleb_p
Nenb_n enb enbb vss vss nmos_slvt l=20n nfin=2 $ as Nidleb_n
Nenb_p enb enbb vdd vdd pmos_slvt l=20n nfin=2 $ as Nidleb_p
Nencb_n1 encb act encb_s vss nmos_slvt l=20n nfin=2 $ as Nidleb_n
Nencb_n2 encb_s slew1 encb_t vss nmos_slvt l=20n nfin=2 $ as Nidleb_n
Nencb_n3 encb_t slew0 vss vss nmos_slvt l=20n nfin=2 $ as Nidleb_n
Nencb_p1 encb act vdd vdd pmos_slvt l=20n nfin=2 $ as Nidleb_p
Nencb_p2 encb slew1 vdd vdd pmos_slvt l=20n nfin=2 $ as Nidleb_p
Nencb_p3 encb slew0 vdd vdd pmos_slvt l=20n nfin=2 $ as Nidleb_p
Nenc_n enc encb vss vss nmos_slvt l=20n nfin=2 $ as Nidleb_n
Nenc_p enc encb vdd vdd pmos_slvt l=20n nfin=2 $ as Nidleb_p

* SIDES
Xpositive db act actb ena enab enb enbb enc encb idle idleb vtt outp vdd vss tx_driver_side
Xnegative d act actb ena enab enb enbb enc encb idle idleb vtt outn vdd vss tx_driver_side

* WIRE LOADS
Cw_idleb idleb vss {0.15f*cap_scale*wire_scale}
Cw_actb actb vss {0.15f*cap_scale*wire_scale}
Cw_actb_s actb_s vss {0.15f*cap_scale*wire_scale}
Cw_act act vss {0.15f*cap_scale*wire_scale}
Cw_enab enab vss {0.15f*cap_scale*wire_scale}
Cw_enab_s enab_s vss {0.15f*cap_scale*wire_scale}
Cw_enab_t enab_t vss {0.15f*cap_scale*wire_scale}
Cw_ena ena vss {0.15f*cap_scale*wire_scale}
Cw_enbb enbb vss {0.15f*cap_scale*wire_scale}
Cw_enbb_s enbb_s vss {0.15f*cap_scale*wire_scale}
Cw_enb enb vss {0.15f*cap_scale*wire_scale}
Cw_encb encb vss {0.15f*cap_scale*wire_scale}
Cw_encb_s encb_s vss {0.15f*cap_scale*wire_scale}
Cw_encb_t encb_t vss {0.15f*cap_scale*wire_scale}
Cw_enc enc vss {0.15f*cap_scale*wire_scale}
.ends tx_driver
