.subckt rx_demux_flop d ck ckb q vdd vss

* MASTER
Nmaster_n d ckb m vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin=1 extra 0: 5.3 ps
Nmaster_p d ck m vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin=1 extra 0: 5.3 ps
Nmi_n mb m vss vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin=1 extra 0: 5.3 ps
Nmi_p mb m vdd vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin=1 extra 0: 5.3 ps
Nmf_n mf mb vss vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin=1 extra 0: 5.3 ps
Nmf_p mf mb vdd vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin=1 extra 0: 5.3 ps
Nmfg_n mf ck m vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin=1 extra 0: 5.3 ps
Nmfg_p mf ckb m vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin=1 extra 0: 5.3 ps

* SLAVE
Nslave_n mb ck s vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin=1 extra 0: 5.3 ps
Nslave_p mb ckb s vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin=1 extra 0: 5.3 ps
Nso_n q s vss vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin=2 extra 1 fF: 9.6 ps into the next flop or the output load
Nso_p q s vdd vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin=2 extra 1 fF: 9.6 ps into the next flop or the output load
Nsf_n sf q vss vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin=1 extra 0: 5.3 ps
Nsf_p sf q vdd vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin=1 extra 0: 5.3 ps
Nsfg_n sf ckb s vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin=1 extra 0: 5.3 ps
Nsfg_p sf ck s vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin=1 extra 0: 5.3 ps

* WIRE LOAD
Cw_m m vss {0.15f*cap_scale*wire_scale}
Cw_mb mb vss {0.15f*cap_scale*wire_scale}
Cw_mf mf vss {0.15f*cap_scale*wire_scale}
Cw_s s vss {0.15f*cap_scale*wire_scale}
Cw_sf sf vss {0.15f*cap_scale*wire_scale}
.ends rx_demux_flop

.subckt rx_demux_delay a y vdd vss
Nd1_n y1 a vss vss nmos_rvt l=20n nfin=1 $ fo4.csv typical rvt nfin=1 extra 0: 6.3 ps a stage, about 50 ps for eight
Nd1_p y1 a vdd vdd pmos_rvt l=20n nfin=1 $ fo4.csv typical rvt nfin=1 extra 0: 6.3 ps
Nd2_n y2 y1 vss vss nmos_rvt l=20n nfin=1 $ fo4.csv typical rvt nfin=1 extra 0: 6.3 ps
Nd2_p y2 y1 vdd vdd pmos_rvt l=20n nfin=1 $ fo4.csv typical rvt nfin=1 extra 0: 6.3 ps
Nd3_n y3 y2 vss vss nmos_rvt l=20n nfin=1 $ fo4.csv typical rvt nfin=1 extra 0: 6.3 ps
Nd3_p y3 y2 vdd vdd pmos_rvt l=20n nfin=1 $ fo4.csv typical rvt nfin=1 extra 0: 6.3 ps
Nd4_n y4 y3 vss vss nmos_rvt l=20n nfin=1 $ fo4.csv typical rvt nfin=1 extra 0: 6.3 ps
Nd4_p y4 y3 vdd vdd pmos_rvt l=20n nfin=1 $ fo4.csv typical rvt nfin=1 extra 0: 6.3 ps
Nd5_n y5 y4 vss vss nmos_rvt l=20n nfin=1 $ fo4.csv typical rvt nfin=1 extra 0: 6.3 ps
Nd5_p y5 y4 vdd vdd pmos_rvt l=20n nfin=1 $ fo4.csv typical rvt nfin=1 extra 0: 6.3 ps
Nd6_n y6 y5 vss vss nmos_rvt l=20n nfin=1 $ fo4.csv typical rvt nfin=1 extra 0: 6.3 ps
Nd6_p y6 y5 vdd vdd pmos_rvt l=20n nfin=1 $ fo4.csv typical rvt nfin=1 extra 0: 6.3 ps
Nd7_n y7 y6 vss vss nmos_rvt l=20n nfin=1 $ fo4.csv typical rvt nfin=1 extra 0: 6.3 ps
Nd7_p y7 y6 vdd vdd pmos_rvt l=20n nfin=1 $ fo4.csv typical rvt nfin=1 extra 0: 6.3 ps
Nd8_n y y7 vss vss nmos_rvt l=20n nfin=1 $ fo4.csv typical rvt nfin=1 extra 0: 6.3 ps
Nd8_p y y7 vdd vdd pmos_rvt l=20n nfin=1 $ fo4.csv typical rvt nfin=1 extra 0: 6.3 ps

* WIRE LOAD
Cw_y1 y1 vss {0.15f*cap_scale*wire_scale}
Cw_y2 y2 vss {0.15f*cap_scale*wire_scale}
Cw_y3 y3 vss {0.15f*cap_scale*wire_scale}
Cw_y4 y4 vss {0.15f*cap_scale*wire_scale}
Cw_y5 y5 vss {0.15f*cap_scale*wire_scale}
Cw_y6 y6 vss {0.15f*cap_scale*wire_scale}
Cw_y7 y7 vss {0.15f*cap_scale*wire_scale}
.ends rx_demux_delay

.subckt rx_demux even odd ck3 ck3b ck15 ck15b q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* EVEN DATA DELAY
* The even stream changes one SAFF clock-to-q after a rising edge of ck, close to
* where ck3 switches. It is delayed by about a third of its bit to clear the ck3 edges.
Xdelay even even_late vdd vss rx_demux_delay

* FIRST LEVEL, 1:2 ON CK3
Xeven_a even_late ck3 ck3b even_a vdd vss rx_demux_flop
Xodd_a odd ck3 ck3b odd_a vdd vss rx_demux_flop
Xeven_b even_late ck3b ck3 even_b vdd vss rx_demux_flop
Xodd_b odd ck3b ck3 odd_b vdd vss rx_demux_flop

* RETIME TO THE FALLING EDGE OF CK3
* All four 3 Gb/s streams then change just after ck3 falls, midway between ck15 edges.
Xeven_ar even_a ck3b ck3 even_ar vdd vss rx_demux_flop
Xodd_ar odd_a ck3b ck3 odd_ar vdd vss rx_demux_flop

* SECOND LEVEL, 1:2 ON CK15
* The flops on ck15b take the older four bits of each word, so they feed q0 to q3.
Xlate0 even_ar ck15 ck15b q4 vdd vss rx_demux_flop
Xlate1 odd_ar ck15 ck15b q5 vdd vss rx_demux_flop
Xlate2 even_b ck15 ck15b q6 vdd vss rx_demux_flop
Xlate3 odd_b ck15 ck15b q7 vdd vss rx_demux_flop
Xearly0 even_ar ck15b ck15 early0 vdd vss rx_demux_flop
Xearly1 odd_ar ck15b ck15 early1 vdd vss rx_demux_flop
Xearly2 even_b ck15b ck15 early2 vdd vss rx_demux_flop
Xearly3 odd_b ck15b ck15 early3 vdd vss rx_demux_flop

* RETIME TO THE RISING EDGE OF CK15
Xword0 early0 ck15 ck15b q0 vdd vss rx_demux_flop
Xword1 early1 ck15 ck15b q1 vdd vss rx_demux_flop
Xword2 early2 ck15 ck15b q2 vdd vss rx_demux_flop
Xword3 early3 ck15 ck15b q3 vdd vss rx_demux_flop

* WIRE LOAD
Cw_even_late even_late vss {0.15f*cap_scale*wire_scale}
Cw_even_a even_a vss {0.15f*cap_scale*wire_scale}
Cw_odd_a odd_a vss {0.15f*cap_scale*wire_scale}
Cw_even_b even_b vss {0.15f*cap_scale*wire_scale}
Cw_odd_b odd_b vss {0.15f*cap_scale*wire_scale}
Cw_even_ar even_ar vss {0.15f*cap_scale*wire_scale}
Cw_odd_ar odd_ar vss {0.15f*cap_scale*wire_scale}
Cw_early0 early0 vss {0.15f*cap_scale*wire_scale}
Cw_early1 early1 vss {0.15f*cap_scale*wire_scale}
Cw_early2 early2 vss {0.15f*cap_scale*wire_scale}
Cw_early3 early3 vss {0.15f*cap_scale*wire_scale}
.ends rx_demux
