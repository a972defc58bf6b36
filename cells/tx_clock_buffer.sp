.subckt tx_clock_buffer ck ckb ck3 ck3b ck15 ck15b ck_out ckb_out ck3_out ck3b_out ck15_out ck15b_out vdd vss

* SPINE SIDE
* Every first stage is the same, so the six spines see equal taps and keep equal delays.
N1n_ck ck_mid ck vss vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin=2 extra 0.5 fF: about 7 ps into the nfin 4 second stage
N1p_ck ck_mid ck vdd vdd pmos_slvt l=20n nfin=2 $ as N1n_ck
N1n_ckb ckb_mid ckb vss vss nmos_slvt l=20n nfin=2 $ as N1n_ck
N1p_ckb ckb_mid ckb vdd vdd pmos_slvt l=20n nfin=2 $ as N1n_ck
N1n_ck3 ck3_mid ck3 vss vss nmos_slvt l=20n nfin=2 $ as N1n_ck
N1p_ck3 ck3_mid ck3 vdd vdd pmos_slvt l=20n nfin=2 $ as N1n_ck
N1n_ck3b ck3b_mid ck3b vss vss nmos_slvt l=20n nfin=2 $ as N1n_ck
N1p_ck3b ck3b_mid ck3b vdd vdd pmos_slvt l=20n nfin=2 $ as N1n_ck
N1n_ck15 ck15_mid ck15 vss vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin=2 extra 1 fF: 9.6 ps into the nfin 8 second stage
N1p_ck15 ck15_mid ck15 vdd vdd pmos_slvt l=20n nfin=2 $ as N1n_ck15
N1n_ck15b ck15b_mid ck15b vss vss nmos_slvt l=20n nfin=2 $ as N1n_ck15
N1p_ck15b ck15b_mid ck15b vdd vdd pmos_slvt l=20n nfin=2 $ as N1n_ck15

* SERIALIZER SIDE
* The loads are the serializer's clock pins as measured in operation (ck 0.52, ck3 0.38 to 0.47, ck15 1.6 to 1.9 fF)
* plus the lane's own wire. ck and ck3 get equal stages, so the retiming edge keeps the divider's offset from ck.
N2n_ck ck_out ck_mid vss vss nmos_slvt l=20n nfin=4 $ fo4.csv typical slvt nfin=4 extra 1 fF: 7.5 ps on about 0.7 fF
N2p_ck ck_out ck_mid vdd vdd pmos_slvt l=20n nfin=4 $ as N2n_ck
N2n_ckb ckb_out ckb_mid vss vss nmos_slvt l=20n nfin=4 $ as N2n_ck
N2p_ckb ckb_out ckb_mid vdd vdd pmos_slvt l=20n nfin=4 $ as N2n_ck
N2n_ck3 ck3_out ck3_mid vss vss nmos_slvt l=20n nfin=4 $ as N2n_ck
N2p_ck3 ck3_out ck3_mid vdd vdd pmos_slvt l=20n nfin=4 $ as N2n_ck
N2n_ck3b ck3b_out ck3b_mid vss vss nmos_slvt l=20n nfin=4 $ as N2n_ck
N2p_ck3b ck3b_out ck3b_mid vdd vdd pmos_slvt l=20n nfin=4 $ as N2n_ck
N2n_ck15 ck15_out ck15_mid vss vss nmos_slvt l=20n nfin=8 $ fo4.csv typical slvt nfin=8 extra 2 fF: 7.5 ps on about 2 fF
N2p_ck15 ck15_out ck15_mid vdd vdd pmos_slvt l=20n nfin=8 $ as N2n_ck15
N2n_ck15b ck15b_out ck15b_mid vss vss nmos_slvt l=20n nfin=8 $ as N2n_ck15
N2p_ck15b ck15b_out ck15b_mid vdd vdd pmos_slvt l=20n nfin=8 $ as N2n_ck15

* WIRE LOADS
Cw_ck_mid ck_mid vss {0.15f*cap_scale*wire_scale}
Cw_ckb_mid ckb_mid vss {0.15f*cap_scale*wire_scale}
Cw_ck3_mid ck3_mid vss {0.15f*cap_scale*wire_scale}
Cw_ck3b_mid ck3b_mid vss {0.15f*cap_scale*wire_scale}
Cw_ck15_mid ck15_mid vss {0.15f*cap_scale*wire_scale}
Cw_ck15b_mid ck15b_mid vss {0.15f*cap_scale*wire_scale}
.ends tx_clock_buffer
