.subckt rx_preamp inp inn trim0 trim1 trim2 trim3 trim4 hyst0 hyst1 hyst_en en vbn outp outn cal_out vdd vss

* CONTROL INVERTERS
Nenn enb en vss vss nmos_slvt l=20n nfin=1 $ devices.csv typical nmos_slvt vgs=0.7: 42 uA a fin, static control
Nenp enb en vdd vdd pmos_slvt l=20n nfin=1 $ devices.csv typical pmos_slvt vgs=0.7: 34 uA a fin, static control
Nh0n hystb0 hyst0 vss vss nmos_slvt l=20n nfin=1 $ as Nenn
Nh0p hystb0 hyst0 vdd vdd pmos_slvt l=20n nfin=1 $ as Nenp
Nh1n hystb1 hyst1 vss vss nmos_slvt l=20n nfin=1 $ as Nenn
Nh1p hystb1 hyst1 vdd vdd pmos_slvt l=20n nfin=1 $ as Nenp
Nt0n trimb0 trim0 vss vss nmos_slvt l=20n nfin=1 $ as Nenn
Nt0p trimb0 trim0 vdd vdd pmos_slvt l=20n nfin=1 $ as Nenp
Nt1n trimb1 trim1 vss vss nmos_slvt l=20n nfin=1 $ as Nenn
Nt1p trimb1 trim1 vdd vdd pmos_slvt l=20n nfin=1 $ as Nenp
Nt2n trimb2 trim2 vss vss nmos_slvt l=20n nfin=1 $ as Nenn
Nt2p trimb2 trim2 vdd vdd pmos_slvt l=20n nfin=1 $ as Nenp
Nt3n trimb3 trim3 vss vss nmos_slvt l=20n nfin=1 $ as Nenn
Nt3p trimb3 trim3 vdd vdd pmos_slvt l=20n nfin=1 $ as Nenp
Nt4n trimb4 trim4 vss vss nmos_slvt l=20n nfin=1 $ as Nenn
Nt4p trimb4 trim4 vdd vdd pmos_slvt l=20n nfin=1 $ as Nenp

* TAIL BIAS SWITCH
Ntgn vbn en tg vss nmos_slvt l=20n nfin=1 $ devices.csv typical nmos_slvt vgs=0.7: 42 uA a fin, passes gate charge only
Ntgp vbn enb tg vdd pmos_slvt l=20n nfin=1 $ devices.csv typical pmos_slvt vgs=0.7: 34 uA a fin, passes gate charge only
Ntgoff tg enb vss vss nmos_slvt l=20n nfin=1 $ devices.csv typical nmos_slvt vgs=0.7: 42 uA a fin, holds the tails off

* INPUT PAIR
N1 a inp s1 vss nmos_slvt l=20n nfin=8 $ devices.csv slow nmos_slvt vgs=0.275: 4.8 uA a fin, gm/ID 11
N2 b inn s2 vss nmos_slvt l=20n nfin=8 $ devices.csv slow nmos_slvt vgs=0.275: 4.8 uA a fin, gm/ID 11
Rdeg s1 s2 {3k*res_scale} $ keeps the pair linear over hysteresis plus full trim
Ntail1 s1 tg vss vss nmos_slvt l=20n nfin=6 $ devices.csv typical nmos_slvt vgs=0.35: 11.4 uA a fin saturated, in triode here, twice the bias replica, about 40 uA at typical
Ntail2 s2 tg vss vss nmos_slvt l=20n nfin=6 $ as Ntail1

* DIODE LOADS
Nda a a vdd vdd pmos_lvt l=20n nfin=3 $ devices.csv slow pmos_lvt vgs=0.325: 3.6 uA a fin, narrow to keep a and b light
Ndb b b vdd vdd pmos_lvt l=20n nfin=3 $ as Nda

* CALIBRATION DIODES
Nsca ya hyst_en vdd vdd pmos_lvt l=20n nfin=12 $ devices.csv typical pmos_lvt vgs=0.7: 30 uA a fin, switch wider than the Nsa diode
Nsa a a ya vdd pmos_lvt l=20n nfin=10 $ devices.csv slow pmos_lvt vgs=0.325: 3.6 uA a fin, diode width above the widest cross-coupled setting, loop gain below one
Nscb yb hyst_en vdd vdd pmos_lvt l=20n nfin=12 $ as Nsca
Nsb b b yb vdd pmos_lvt l=20n nfin=10 $ as Nsa

* CROSS-COUPLED PAIR
Nxa a b vdd vdd pmos_lvt l=20n nfin=6 $ devices.csv slow pmos_lvt vgs=0.325: 3.6 uA a fin, twice the diode, about 30 mV of hysteresis at typical
Nxb b a vdd vdd pmos_lvt l=20n nfin=6 $ as Nxa
Nsw0a za0 hystb0 vdd vdd pmos_lvt l=20n nfin=4 $ devices.csv typical pmos_lvt vgs=0.7: 30 uA a fin, twice the segment
Nx0a a b za0 vdd pmos_lvt l=20n nfin=2 $ devices.csv slow pmos_lvt vgs=0.325: 3.6 uA a fin, hyst0 segment, about 16 mV more
Nsw0b zb0 hystb0 vdd vdd pmos_lvt l=20n nfin=4 $ as Nsw0a
Nx0b b a zb0 vdd pmos_lvt l=20n nfin=2 $ as Nx0a
Nsw1a za1 hystb1 vdd vdd pmos_lvt l=20n nfin=8 $ devices.csv typical pmos_lvt vgs=0.7: 30 uA a fin, twice the segment
Nx1a a b za1 vdd pmos_lvt l=20n nfin=4 $ devices.csv slow pmos_lvt vgs=0.325: 3.6 uA a fin, hyst1 segment, about 30 mV more
Nsw1b zb1 hystb1 vdd vdd pmos_lvt l=20n nfin=8 $ as Nsw1a
Nx1b b a zb1 vdd pmos_lvt l=20n nfin=4 $ as Nx1a

* TRIM CURRENT
* The reference is a one-fin replica of a pair side at the input common mode, so the trim step follows the tail current and the degeneration at every corner.
Rcmp inp vcm {50k*res_scale}
Rcmn inn vcm {50k*res_scale}
Nrefin vp vcm vr vss nmos_slvt l=20n nfin=1 $ devices.csv typical nmos_slvt vgs=0.275: 5.1 uA a fin
Nref vr tg vss vss nmos_slvt l=20n nfin=1 $ matched to Ntail1, one-fin replica
Nrefd vp vp vdd vdd pmos_rvt l=20n nfin=7 $ devices.csv typical pmos_rvt vgs=0.325: 1.0 uA a fin, about 0.9 uA a unit fin, 4.4 mV a code at typical
Nu0 u0 vp vdd vdd pmos_rvt l=20n nfin=1 $ matched to Nrefd, one unit
Nu0a a trim0 u0 vdd pmos_slvt l=20n nfin=1 $ devices.csv typical pmos_slvt vgs=0.7: 34 uA a fin, well above the step current
Nu0b b trimb0 u0 vdd pmos_slvt l=20n nfin=1 $ as Nu0a
Nu1 u1 vp vdd vdd pmos_rvt l=20n nfin=2 $ matched to Nrefd, two units
Nu1a a trim1 u1 vdd pmos_slvt l=20n nfin=1 $ as Nu0a
Nu1b b trimb1 u1 vdd pmos_slvt l=20n nfin=1 $ as Nu0a
Nu2 u2 vp vdd vdd pmos_rvt l=20n nfin=4 $ matched to Nrefd, four units
Nu2a a trim2 u2 vdd pmos_slvt l=20n nfin=1 $ as Nu0a
Nu2b b trimb2 u2 vdd pmos_slvt l=20n nfin=1 $ as Nu0a
Nu3 u3 vp vdd vdd pmos_rvt l=20n nfin=8 $ matched to Nrefd, eight units
Nu3a a trim3 u3 vdd pmos_slvt l=20n nfin=1 $ as Nu0a
Nu3b b trimb3 u3 vdd pmos_slvt l=20n nfin=1 $ as Nu0a
Nu4 u4 vp vdd vdd pmos_rvt l=20n nfin=16 $ matched to Nrefd, sixteen units
Nu4a a trim4 u4 vdd pmos_slvt l=20n nfin=2 $ devices.csv typical pmos_slvt vgs=0.7: 34 uA a fin, two fins for sixteen units
Nu4b b trimb4 u4 vdd pmos_slvt l=20n nfin=2 $ as Nu4a

* LEVEL RESTORE
* Each output compares a against b through a mirror, so that the trip point in calibration is a = b and not an inverter threshold.
* The pull-up of each output is twice its mirrored pull-down, so the comparison stays at a = b with half the gate load on a and b.
Npa1 mp a vdd vdd pmos_slvt l=20n nfin=2 $ devices.csv slow pmos_slvt vgs=0.3: 5.1 uA a fin, twice lvt
Nmp mp mp vss vss nmos_slvt l=20n nfin=1 $ devices.csv slow nmos_slvt vgs=0.3: 6.1 uA a fin, mirror input
Npb1 op b vdd vdd pmos_slvt l=20n nfin=4 $ matched to Npa1, twice the width
Nop op mp vss vss nmos_slvt l=20n nfin=2 $ devices.csv slow nmos_slvt vgs=0.3: 6.1 uA a fin, mirror gain of two
Nopoff op en vdd vdd pmos_slvt l=20n nfin=1 $ devices.csv typical pmos_slvt vgs=0.7: 34 uA a fin, holds op high when disabled
Npb2 mn b vdd vdd pmos_slvt l=20n nfin=2 $ as Npa1
Nmn mn mn vss vss nmos_slvt l=20n nfin=1 $ as Nmp
Npa2 on a vdd vdd pmos_slvt l=20n nfin=4 $ matched to Npa1, twice the width
Non on mn vss vss nmos_slvt l=20n nfin=2 $ as Nop
Nonoff on en vdd vdd pmos_slvt l=20n nfin=1 $ as Nopoff

* OUTPUT INVERTERS
Noutpn outp op vss vss nmos_slvt l=20n nfin=3 $ fo4.csv slow slvt 4 fins 2 fF extra: 12.8 ps, two flip-flop inputs are about 1 fF
Noutpp outp op vdd vdd pmos_slvt l=20n nfin=3 $ as Noutpn
Noutnn outn on vss vss nmos_slvt l=20n nfin=3 $ as Noutpn
Noutnp outn on vdd vdd pmos_slvt l=20n nfin=3 $ as Noutpn
Ncaln cal_out op vss vss nmos_slvt l=20n nfin=1 $ devices.csv typical nmos_slvt vgs=0.7: 42 uA a fin, calibration readout only
Ncalp cal_out op vdd vdd pmos_slvt l=20n nfin=1 $ as Ncaln

* WIRE LOAD
Cw_enb enb vss {0.15f*cap_scale*wire_scale}
Cw_hystb0 hystb0 vss {0.15f*cap_scale*wire_scale}
Cw_hystb1 hystb1 vss {0.15f*cap_scale*wire_scale}
Cw_trimb0 trimb0 vss {0.15f*cap_scale*wire_scale}
Cw_trimb1 trimb1 vss {0.15f*cap_scale*wire_scale}
Cw_trimb2 trimb2 vss {0.15f*cap_scale*wire_scale}
Cw_trimb3 trimb3 vss {0.15f*cap_scale*wire_scale}
Cw_trimb4 trimb4 vss {0.15f*cap_scale*wire_scale}
Cw_tg tg vss {0.15f*cap_scale*wire_scale}
Cw_a a vss {0.15f*cap_scale*wire_scale}
Cw_b b vss {0.15f*cap_scale*wire_scale}
Cw_s1 s1 vss {0.15f*cap_scale*wire_scale}
Cw_s2 s2 vss {0.15f*cap_scale*wire_scale}
Cw_ya ya vss {0.15f*cap_scale*wire_scale}
Cw_yb yb vss {0.15f*cap_scale*wire_scale}
Cw_za0 za0 vss {0.15f*cap_scale*wire_scale}
Cw_zb0 zb0 vss {0.15f*cap_scale*wire_scale}
Cw_za1 za1 vss {0.15f*cap_scale*wire_scale}
Cw_zb1 zb1 vss {0.15f*cap_scale*wire_scale}
Cw_vcm vcm vss {0.15f*cap_scale*wire_scale}
Cw_vr vr vss {0.15f*cap_scale*wire_scale}
Cw_vp vp vss {0.15f*cap_scale*wire_scale}
Cw_u0 u0 vss {0.15f*cap_scale*wire_scale}
Cw_u1 u1 vss {0.15f*cap_scale*wire_scale}
Cw_u2 u2 vss {0.15f*cap_scale*wire_scale}
Cw_u3 u3 vss {0.15f*cap_scale*wire_scale}
Cw_u4 u4 vss {0.15f*cap_scale*wire_scale}
Cw_mp mp vss {0.15f*cap_scale*wire_scale}
Cw_op op vss {0.15f*cap_scale*wire_scale}
Cw_mn mn vss {0.15f*cap_scale*wire_scale}
Cw_on on vss {0.15f*cap_scale*wire_scale}
.ends rx_preamp
