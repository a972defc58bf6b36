.subckt rx_divider ck ckb rst ck3 ck3b ck15 ck15b vdd vss

* RESET BUFFER
Nrp1 rstn rst vdd vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nrn1 rstn rst vss vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nrp2 rsti rstn vdd vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Nrn2 rsti rstn vss vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps

* DIVIDE BY TWO CHAIN
Xdiv3 ck rsti ck3 ck3b vdd vss rx_divider_stage
Xdiv15 ck3 rsti ck15 ck15b vdd vss rx_divider_stage

* CKB BALANCE
* The chain clocks on ck alone, so ckb carries a dummy gate load equal to the first stage's to keep the clock buffers matched.
Ndp vdd ckb vdd vdd pmos_slvt l=20n nfin=4 $ devices.csv typical pmos_slvt vgs=0.7: cgg 61 aF a fin, as Np2 and Np3
Ndn vss ckb vss vss nmos_slvt l=20n nfin=3 $ devices.csv typical nmos_slvt vgs=0.7: cgg 61 aF a fin, as Nn3 and Nn4

* WIRE LOAD
Cw_rstn rstn vss {0.15f*cap_scale*wire_scale}
Cw_rsti rsti vss {0.15f*cap_scale*wire_scale}
.ends rx_divider

.subckt rx_divider_stage ck rst out outb vdd vss

* TSPC TOGGLE FLOP
Np1 s1 state vdd vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Np2 a ck s1 vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Nn1 a state vss vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Npr s2 rst vdd vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Np3 b ck s2 vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Nn2 b a s3 vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Nn3 s3 ck vss vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Nnr b rst vss vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Np4 state b vdd vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps

* The clocked device sits next to the state node, so a precharged b cannot share charge onto a held high state.
Nn4 state ck s4 vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps, slows the fall to match the two-stage rise
Nn5 s4 b vss vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps

* BALANCED OUTPUT SPLIT
Nbp1 n1 state vdd vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nbn1 n1 state vss vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nbp2 n2 n1 vdd vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nbn2 n2 n1 vss vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nbp3 out n2 vdd vdd pmos_slvt l=20n nfin=3 $ fo4.csv typical slvt nfin 4, 2 fF: 9.6 ps
Nbn3 out n2 vss vss nmos_slvt l=20n nfin=3 $ fo4.csv typical slvt nfin 4, 2 fF: 9.6 ps

* The always-on pass gate stands in for the missing inverter, so out and outb switch together.
Ntgn n1 vdd n3 vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Ntgp n1 vss n3 vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nbp4 outb n3 vdd vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 2 fF: 13.8 ps, one fin under out to cancel the faster pass-gate branch
Nbn4 outb n3 vss vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 2 fF: 13.8 ps

* COMPLEMENT ALIGNMENT
Nxp1 out outb vdd vdd pmos_slvt l=20n nfin=1 $ devices.csv typical pmos_slvt vgs=0.7: 34 uA a fin, a third of the driver
Nxn1 out outb vss vss nmos_slvt l=20n nfin=1 $ devices.csv typical nmos_slvt vgs=0.7: 42 uA a fin, a third of the driver
Nxp2 outb out vdd vdd pmos_slvt l=20n nfin=1 $ devices.csv typical pmos_slvt vgs=0.7: 34 uA a fin
Nxn2 outb out vss vss nmos_slvt l=20n nfin=1 $ devices.csv typical nmos_slvt vgs=0.7: 42 uA a fin

* WIRE LOAD
Cw_s1 s1 vss {0.15f*cap_scale*wire_scale}
Cw_a a vss {0.15f*cap_scale*wire_scale}
Cw_s2 s2 vss {0.15f*cap_scale*wire_scale}
Cw_b b vss {0.15f*cap_scale*wire_scale}
Cw_s3 s3 vss {0.15f*cap_scale*wire_scale}
Cw_state state vss {0.15f*cap_scale*wire_scale}
Cw_s4 s4 vss {0.15f*cap_scale*wire_scale}
Cw_n1 n1 vss {0.15f*cap_scale*wire_scale}
Cw_n2 n2 vss {0.15f*cap_scale*wire_scale}
Cw_n3 n3 vss {0.15f*cap_scale*wire_scale}
.ends rx_divider_stage
