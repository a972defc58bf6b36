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

* FEEDBACK ENABLE
* The output feedback is on only with hyst_en and en both high, so that a disabled pre-amplifier draws no trim current through it.
Nfen1 fbb hyst_en fbm vss nmos_slvt l=20n nfin=1 $ as Nenn, NAND of hyst_en and en
Nfen2 fbm en vss vss nmos_slvt l=20n nfin=1 $ as Nenn
Nfep1 fbb hyst_en vdd vdd pmos_slvt l=20n nfin=1 $ as Nenp
Nfep2 fbb en vdd vdd pmos_slvt l=20n nfin=1 $ as Nenp
Nfbn fb fbb vss vss nmos_slvt l=20n nfin=1 $ as Nenn
Nfbp fb fbb vdd vdd pmos_slvt l=20n nfin=1 $ as Nenp

* TAIL BIAS SWITCH
Ntgn vbn en tg vss nmos_slvt l=20n nfin=1 $ devices.csv typical nmos_slvt vgs=0.7: 42 uA a fin, passes gate charge only
Ntgp vbn enb tg vdd pmos_slvt l=20n nfin=1 $ devices.csv typical pmos_slvt vgs=0.7: 34 uA a fin, passes gate charge only
Ntgoff tg enb vss vss nmos_slvt l=20n nfin=1 $ devices.csv typical nmos_slvt vgs=0.7: 42 uA a fin, holds the tails off

* INPUT PAIR
N1 a inp s1 vss nmos_slvt l=20n nfin=8 $ devices.csv slow nmos_slvt vgs=0.275: 4.8 uA a fin, gm/ID 11
N2 b inn s2 vss nmos_slvt l=20n nfin=8 $ as N1
Rdeg s1 s2 {12k*res_scale} $ 6 kohm a side against 1/gm of 2.3 kohm, so the trim step follows the resistor ratio more than gm, 3.9 to 5.2 mV over the corners
* Split tails turn a tail's threshold error into offset through Rdeg. Four fins at a gate 70 mV higher than six needed
* run the tails at gm/ID 3.2 instead of 5.5 at typical and 5.6 instead of 10.5 at fast, so a tail device weighs 0.55 of a
* pair device at fast, not 1.22.
Ntail1 s1 tg vss vss nmos_slvt l=20n nfin=4 $ devices.csv typical nmos_slvt vgs=0.425: 18.8 uA a fin saturated; twice the bias replica, 38 uA at typical, 31 at slow, 45 at fast, in triode at 75 to 90 mV
Ntail2 s2 tg vss vss nmos_slvt l=20n nfin=4 $ as Ntail1

* LOADS
* A resistor beside each side's diode carries a third of the side's current and sets part of its conductance with no
* threshold of its own, so the load devices that add offset are single fins at about 8 uA: each weighs 0.44 of a pair
* device at fast, where the three-fin diodes weighed 1.24 and the two-fin cross-coupled devices 0.83. The cross-coupled
* device against the diode and the resistor keeps the loop gain near 0.7, below one with mismatch, so the front end never
* latches on its own.
Nda a a vdd vdd pmos_lvt l=20n nfin=1 $ devices.csv typical pmos_lvt vgs=0.4: 7.4 uA a fin, gm/ID 9.4
Ndb b b vdd vdd pmos_lvt l=20n nfin=1 $ as Nda
Nxa a b vdd vdd pmos_lvt l=20n nfin=1 $ as Nda
Nxb b a vdd vdd pmos_lvt l=20n nfin=1 $ as Nda
Rla a vdd {31k*res_scale} $ 13 uA at the 0.4 V load drop at typical, 32 uS beside the diode's 75
Rlb b vdd {31k*res_scale} $ as Rla

* OUTPUT FEEDBACK
* Hysteresis comes from the restored outputs: outp feeds current into b and outn into a through resistors, so each trip point
* lies where the input cancels a resistor current with the front end and the comparison in the same state as in calibration.
* hyst[1:0] adds resistors in parallel; the transmission gates carry a few uA, so their mismatch moves no trip point.
* A branch that is not fed from the outputs is tied to its twin across the pair instead of floating: 2R from a to b loads
* each side with R for a difference, as the branch fed from the rails does, and carries no current at a = b. So a and b see
* the same conductance in calibration and at every hysteresis code, the front end has one gain, and a comparison device's
* threshold error reaches the input with the same weight at the calibration threshold and at each midpoint.
Nfpn outp fb fp vss nmos_slvt l=20n nfin=1 $ devices.csv typical nmos_slvt vgs=0.7: 42 uA a fin, well above the feedback current
Nfpp outp fbb fp vdd pmos_slvt l=20n nfin=1 $ devices.csv typical pmos_slvt vgs=0.7: 34 uA a fin
Rfp fp b {89k*res_scale} $ about 19 mV of hysteresis at code 0 at typical and 24 at slow, where the pulse side of the budget binds
Nfp0n fp hyst0 fp0 vss nmos_slvt l=20n nfin=1 $ as Nfpn
Nfp0p fp hystb0 fp0 vdd pmos_slvt l=20n nfin=1 $ as Nfpp
Rfp0 fp0 b {140k*res_scale} $ hyst0, about 13 mV more
Nfp1n fp hyst1 fp1 vss nmos_slvt l=20n nfin=1 $ as Nfpn
Nfp1p fp hystb1 fp1 vdd pmos_slvt l=20n nfin=1 $ as Nfpp
Rfp1 fp1 b {82k*res_scale} $ hyst1, about 21 mV more
Nfnn outn fb fn vss nmos_slvt l=20n nfin=1 $ as Nfpn
Nfnp outn fbb fn vdd pmos_slvt l=20n nfin=1 $ as Nfpp
Rfn fn a {89k*res_scale} $ as Rfp
Nfn0n fn hyst0 fn0 vss nmos_slvt l=20n nfin=1 $ as Nfpn
Nfn0p fn hystb0 fn0 vdd pmos_slvt l=20n nfin=1 $ as Nfpp
Rfn0 fn0 a {140k*res_scale} $ as Rfp0
Nfn1n fn hyst1 fn1 vss nmos_slvt l=20n nfin=1 $ as Nfpn
Nfn1p fn hystb1 fn1 vdd pmos_slvt l=20n nfin=1 $ as Nfpp
Rfn1 fn1 a {82k*res_scale} $ as Rfp1
Nzbn fp fbb fn vss nmos_slvt l=20n nfin=1 $ as Nfpn, ties the base branches while the feedback is off
Nzbp fp fb fn vdd pmos_slvt l=20n nfin=1 $ as Nfpp
Nz0n fp0 hystb0 fn0 vss nmos_slvt l=20n nfin=1 $ as Nfpn, ties the hyst0 branches while hyst0 is low; with the feedback off and hyst0 high they meet through the base tie
Nz0p fp0 hyst0 fn0 vdd pmos_slvt l=20n nfin=1 $ as Nfpp
Nz1n fp1 hystb1 fn1 vss nmos_slvt l=20n nfin=1 $ as Nfpn, ties the hyst1 branches as Nz0n does
Nz1p fp1 hyst1 fn1 vdd pmos_slvt l=20n nfin=1 $ as Nfpp

* TRIM CURRENT
* Binary resistor weights from vdd, switched at the supply end into a or b. Only the resistors set the ratios, so the trim is
* monotonic at any mismatch. Switch width follows the weight to keep its on-resistance at the same 1 % of the resistor.
Nu0a ua0 trim0 vdd vdd pmos_slvt l=20n nfin=1 $ devices.csv typical pmos_slvt vgs=0.7: 34 uA a fin, on-resistance under 1 % of the unit
Ru0a ua0 a {620k*res_scale} $ one unit, about 0.65 uA: 31 codes of 4.4 mV at fast reach +-64 mV with the nominal offset, 4.8 at typical and 5.7 at slow
Nu0b ub0 trimb0 vdd vdd pmos_slvt l=20n nfin=1 $ as Nu0a
Ru0b ub0 b {620k*res_scale} $ as Ru0a
Nu1a ua1 trim1 vdd vdd pmos_slvt l=20n nfin=2 $ as Nu0a, two units
Ru1a ua1 a {310k*res_scale}
Nu1b ub1 trimb1 vdd vdd pmos_slvt l=20n nfin=2 $ as Nu1a
Ru1b ub1 b {310k*res_scale}
Nu2a ua2 trim2 vdd vdd pmos_slvt l=20n nfin=4 $ as Nu0a, four units
Ru2a ua2 a {155k*res_scale}
Nu2b ub2 trimb2 vdd vdd pmos_slvt l=20n nfin=4 $ as Nu2a
Ru2b ub2 b {155k*res_scale}
Nu3a ua3 trim3 vdd vdd pmos_slvt l=20n nfin=8 $ as Nu0a, eight units
Ru3a ua3 a {77.5k*res_scale}
Nu3b ub3 trimb3 vdd vdd pmos_slvt l=20n nfin=8 $ as Nu3a
Ru3b ub3 b {77.5k*res_scale}
Nu4a ua4 trim4 vdd vdd pmos_slvt l=20n nfin=16 $ as Nu0a, sixteen units
Ru4a ua4 a {38.75k*res_scale}
Nu4b ub4 trimb4 vdd vdd pmos_slvt l=20n nfin=16 $ as Nu4a
Ru4b ub4 b {38.75k*res_scale}

* CALIBRATION ROUNDING
* A unit into b with hyst_en low moves the calibration threshold by half a code, so the first code of an upward sweep at
* which cal_out flips is the nearest code, not the next one up. Its resistor is 1/0.885 of a unit's: the other 0.115 of
* half a code is the mean of the calibration threshold's difference from the midpoint over the mismatch run, 0.27, 0.46
* and 0.26 mV at typical, slow and fast with the feedback branches tied (design notes, Calibration mode).
Nuh uh hyst_en vdd vdd pmos_slvt l=20n nfin=1 $ as Nu0a
Ruh uh b {700k*res_scale}

* LEVEL RESTORE
* Each output compares a against b through a mirror, so that the trip point in calibration is a = b and not an inverter threshold.
* The pull-up of each output is twice its mirrored pull-down, so the comparison stays at a = b with half the gate load on a and b.
* The comparison devices are lvt, so that the side held near its diode level in the held state leaves the other one off.
Npa1 mp a vdd vdd pmos_lvt l=20n nfin=2 $ devices.csv typical pmos_lvt vgs=0.35: 4.3 uA a fin
Nmp mp mp vss vss nmos_slvt l=20n nfin=1 $ devices.csv slow nmos_slvt vgs=0.3: 6.1 uA a fin, mirror input
Npb1 op b vdd vdd pmos_lvt l=20n nfin=4 $ matched to Npa1, twice the width
Nop op mp vss vss nmos_slvt l=20n nfin=2 $ devices.csv slow nmos_slvt vgs=0.3: 6.1 uA a fin, mirror gain of two
Nopoff op en vdd vdd pmos_slvt l=20n nfin=1 $ devices.csv typical pmos_slvt vgs=0.7: 34 uA a fin, holds op high when disabled
Npb2 mn b vdd vdd pmos_lvt l=20n nfin=2 $ as Npa1
Nmn mn mn vss vss nmos_slvt l=20n nfin=1 $ as Nmp
Npa2 on a vdd vdd pmos_lvt l=20n nfin=4 $ matched to Npa1, twice the width
Non on mn vss vss nmos_slvt l=20n nfin=2 $ as Nop
Nonoff on en vdd vdd pmos_slvt l=20n nfin=1 $ as Nopoff

* OUTPUT INVERTERS
Noutpn outp op vss vss nmos_slvt l=20n nfin=3 $ fo4.csv slow slvt 4 fins 2 fF extra: 12.8 ps, two flip-flop inputs are about 1 fF
Noutpp outp op vdd vdd pmos_slvt l=20n nfin=3 $ as Noutpn
Noutnn outn on vss vss nmos_slvt l=20n nfin=3 $ as Noutpn
Noutnp outn on vdd vdd pmos_slvt l=20n nfin=3 $ as Noutpn

* CALIBRATION READOUT
* cal_out compares op with on, not op with an inverter threshold, so calibration weighs both comparison halves as the two
* trip points do. Its tail is off outside calibration.
Ncm1 cx on cs vss nmos_slvt l=20n nfin=1 $ devices.csv typical nmos_slvt vgs=0.35: 11.4 uA a fin
Ncm2 cy op cs vss nmos_slvt l=20n nfin=1 $ as Ncm1
Ncml1 cx cx vdd vdd pmos_slvt l=20n nfin=1 $ devices.csv typical pmos_slvt vgs=0.35: 8.3 uA a fin, mirror input
Ncml2 cy cx vdd vdd pmos_slvt l=20n nfin=1 $ as Ncml1
Ncmt cs tg ct vss nmos_slvt l=20n nfin=1 $ as Ntail1, one fin, a few uA in calibration only
Ncms ct fbb vss vss nmos_slvt l=20n nfin=1 $ as Nenn, on while the feedback is off
Ncb1n cz cy vss vss nmos_slvt l=20n nfin=1 $ as Nenn
Ncb1p cz cy vdd vdd pmos_slvt l=20n nfin=1 $ as Nenp
Ncaln cal_out cz vss vss nmos_slvt l=20n nfin=1 $ as Nenn, calibration readout only
Ncalp cal_out cz vdd vdd pmos_slvt l=20n nfin=1 $ as Nenp

* WIRE LOAD
Cw_enb enb vss {0.15f*cap_scale*wire_scale}
Cw_hystb0 hystb0 vss {0.15f*cap_scale*wire_scale}
Cw_hystb1 hystb1 vss {0.15f*cap_scale*wire_scale}
Cw_trimb0 trimb0 vss {0.15f*cap_scale*wire_scale}
Cw_trimb1 trimb1 vss {0.15f*cap_scale*wire_scale}
Cw_trimb2 trimb2 vss {0.15f*cap_scale*wire_scale}
Cw_trimb3 trimb3 vss {0.15f*cap_scale*wire_scale}
Cw_trimb4 trimb4 vss {0.15f*cap_scale*wire_scale}
Cw_fbb fbb vss {0.15f*cap_scale*wire_scale}
Cw_fbm fbm vss {0.15f*cap_scale*wire_scale}
Cw_fb fb vss {0.15f*cap_scale*wire_scale}
Cw_tg tg vss {0.15f*cap_scale*wire_scale}
Cw_a a vss {0.15f*cap_scale*wire_scale}
Cw_b b vss {0.15f*cap_scale*wire_scale}
Cw_s1 s1 vss {0.15f*cap_scale*wire_scale}
Cw_s2 s2 vss {0.15f*cap_scale*wire_scale}
Cw_fp fp vss {0.15f*cap_scale*wire_scale}
Cw_fp0 fp0 vss {0.15f*cap_scale*wire_scale}
Cw_fp1 fp1 vss {0.15f*cap_scale*wire_scale}
Cw_fn fn vss {0.15f*cap_scale*wire_scale}
Cw_fn0 fn0 vss {0.15f*cap_scale*wire_scale}
Cw_fn1 fn1 vss {0.15f*cap_scale*wire_scale}
Cw_ua0 ua0 vss {0.15f*cap_scale*wire_scale}
Cw_ub0 ub0 vss {0.15f*cap_scale*wire_scale}
Cw_ua1 ua1 vss {0.15f*cap_scale*wire_scale}
Cw_ub1 ub1 vss {0.15f*cap_scale*wire_scale}
Cw_ua2 ua2 vss {0.15f*cap_scale*wire_scale}
Cw_ub2 ub2 vss {0.15f*cap_scale*wire_scale}
Cw_ua3 ua3 vss {0.15f*cap_scale*wire_scale}
Cw_ub3 ub3 vss {0.15f*cap_scale*wire_scale}
Cw_ua4 ua4 vss {0.15f*cap_scale*wire_scale}
Cw_ub4 ub4 vss {0.15f*cap_scale*wire_scale}
Cw_uh uh vss {0.15f*cap_scale*wire_scale}
Cw_mp mp vss {0.15f*cap_scale*wire_scale}
Cw_op op vss {0.15f*cap_scale*wire_scale}
Cw_mn mn vss {0.15f*cap_scale*wire_scale}
Cw_on on vss {0.15f*cap_scale*wire_scale}
Cw_cx cx vss {0.15f*cap_scale*wire_scale}
Cw_cy cy vss {0.15f*cap_scale*wire_scale}
Cw_cs cs vss {0.15f*cap_scale*wire_scale}
Cw_ct ct vss {0.15f*cap_scale*wire_scale}
Cw_cz cz vss {0.15f*cap_scale*wire_scale}
.ends rx_preamp
