.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck3 ck3b ck15 ck15b q qb vdd vss

* WORD CAPTURE ON CK15 RISING
Xcap0m d0 ck15b ck15 cap0m vdd vss tx_serializer_latch
Xcap0s cap0m ck15 ck15b cap0 vdd vss tx_serializer_latch
Xcap1m d1 ck15b ck15 cap1m vdd vss tx_serializer_latch
Xcap1s cap1m ck15 ck15b cap1 vdd vss tx_serializer_latch
Xcap2m d2 ck15b ck15 cap2m vdd vss tx_serializer_latch
Xcap2s cap2m ck15 ck15b cap2 vdd vss tx_serializer_latch
Xcap3m d3 ck15b ck15 cap3m vdd vss tx_serializer_latch
Xcap3s cap3m ck15 ck15b cap3 vdd vss tx_serializer_latch
Xcap4m d4 ck15b ck15 cap4m vdd vss tx_serializer_latch
Xcap4s cap4m ck15 ck15b cap4 vdd vss tx_serializer_latch
Xcap5m d5 ck15b ck15 cap5m vdd vss tx_serializer_latch
Xcap5s cap5m ck15 ck15b cap5 vdd vss tx_serializer_latch
Xcap6m d6 ck15b ck15 cap6m vdd vss tx_serializer_latch
Xcap6s cap6m ck15 ck15b cap6 vdd vss tx_serializer_latch
Xcap7m d7 ck15b ck15 cap7m vdd vss tx_serializer_latch
Xcap7s cap7m ck15 ck15b cap7 vdd vss tx_serializer_latch

* SECOND HALF WORD
* d4 to d7 leave after the next capture edge, so they are held for another half period of ck15.
Xhold4 cap4 ck15b ck15 hold4 vdd vss tx_serializer_latch
Xhold5 cap5 ck15b ck15 hold5 vdd vss tx_serializer_latch
Xhold6 cap6 ck15b ck15 hold6 vdd vss tx_serializer_latch
Xhold7 cap7 ck15b ck15 hold7 vdd vss tx_serializer_latch

* 8 TO 4 ON CK15
* Bit k and bit k+4 share a mux, and the four streams are named by the ck3 and ck phase in which they reach q.
Xmux04 cap0 hold4 ck15b ck15 odd0 vdd vss tx_serializer_mux
Xmux15 cap1 hold5 ck15b ck15 even1 vdd vss tx_serializer_mux
Xmux26 cap2 hold6 ck15b ck15 odd1 vdd vss tx_serializer_mux
Xmux37 cap3 hold7 ck15b ck15 even0 vdd vss tx_serializer_mux

* RETIME ON CK3
Xret_even0 even0 ck3b ck3 even0r vdd vss tx_serializer_latch
Xret_even1 even1 ck3 ck3b even1r vdd vss tx_serializer_latch
Xret_odd0 odd0 ck3 ck3b odd0r vdd vss tx_serializer_latch
Xret_odd1 odd1 ck3b ck3 odd1r vdd vss tx_serializer_latch

* 4 TO 2 ON CK3
Xmux_even even0r even1r ck3 ck3b even vdd vss tx_serializer_mux
Xmux_odd odd0r odd1r ck3b ck3 odd vdd vss tx_serializer_mux

* RETIME ON CK
Xret_even even ckb ck evenr evenrb vdd vss tx_serializer_final_latch
Xret_odd odd ck ckb oddr oddrb vdd vss tx_serializer_final_latch

* 2 TO 1 ON CK
* Both inputs are settled half a period before their select edge, so every q edge is timed by ck alone.
Ntqn evenrb ck qpre vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Ntqp evenrb ckb qpre vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Nbqn oddrb ckb qpre vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Nbqp oddrb ck qpre vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Ntqbn evenr ck qbpre vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Ntqbp evenr ckb qbpre vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Nbqbn oddr ckb qbpre vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Nbqbp oddr ck qbpre vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps

* OUTPUT DRIVERS
Nqp q qpre vdd vdd pmos_slvt l=20n nfin=4 $ fo4.csv typical slvt nfin 4, 2 fF: 9.6 ps
Nqn q qpre vss vss nmos_slvt l=20n nfin=4 $ fo4.csv typical slvt nfin 4, 2 fF: 9.6 ps
Nqbp qb qbpre vdd vdd pmos_slvt l=20n nfin=4 $ fo4.csv typical slvt nfin 4, 2 fF: 9.6 ps
Nqbn qb qbpre vss vss nmos_slvt l=20n nfin=4 $ fo4.csv typical slvt nfin 4, 2 fF: 9.6 ps

* COMPLEMENT ALIGNMENT
Nxp1 q qb vdd vdd pmos_slvt l=20n nfin=1 $ devices.csv typical pmos_slvt vgs=0.7: 34 uA a fin, a quarter of the driver
Nxn1 q qb vss vss nmos_slvt l=20n nfin=1 $ devices.csv typical nmos_slvt vgs=0.7: 42 uA a fin, a quarter of the driver
Nxp2 qb q vdd vdd pmos_slvt l=20n nfin=1 $ devices.csv typical pmos_slvt vgs=0.7: 34 uA a fin
Nxn2 qb q vss vss nmos_slvt l=20n nfin=1 $ devices.csv typical nmos_slvt vgs=0.7: 42 uA a fin

* WIRE LOAD
Cw_cap0m cap0m vss {0.15f*cap_scale*wire_scale}
Cw_cap1m cap1m vss {0.15f*cap_scale*wire_scale}
Cw_cap2m cap2m vss {0.15f*cap_scale*wire_scale}
Cw_cap3m cap3m vss {0.15f*cap_scale*wire_scale}
Cw_cap4m cap4m vss {0.15f*cap_scale*wire_scale}
Cw_cap5m cap5m vss {0.15f*cap_scale*wire_scale}
Cw_cap6m cap6m vss {0.15f*cap_scale*wire_scale}
Cw_cap7m cap7m vss {0.15f*cap_scale*wire_scale}
Cw_cap0 cap0 vss {0.15f*cap_scale*wire_scale}
Cw_cap1 cap1 vss {0.15f*cap_scale*wire_scale}
Cw_cap2 cap2 vss {0.15f*cap_scale*wire_scale}
Cw_cap3 cap3 vss {0.15f*cap_scale*wire_scale}
Cw_cap4 cap4 vss {0.15f*cap_scale*wire_scale}
Cw_cap5 cap5 vss {0.15f*cap_scale*wire_scale}
Cw_cap6 cap6 vss {0.15f*cap_scale*wire_scale}
Cw_cap7 cap7 vss {0.15f*cap_scale*wire_scale}
Cw_hold4 hold4 vss {0.15f*cap_scale*wire_scale}
Cw_hold5 hold5 vss {0.15f*cap_scale*wire_scale}
Cw_hold6 hold6 vss {0.15f*cap_scale*wire_scale}
Cw_hold7 hold7 vss {0.15f*cap_scale*wire_scale}
Cw_odd0 odd0 vss {0.15f*cap_scale*wire_scale}
Cw_odd1 odd1 vss {0.15f*cap_scale*wire_scale}
Cw_even0 even0 vss {0.15f*cap_scale*wire_scale}
Cw_even1 even1 vss {0.15f*cap_scale*wire_scale}
Cw_odd0r odd0r vss {0.15f*cap_scale*wire_scale}
Cw_odd1r odd1r vss {0.15f*cap_scale*wire_scale}
Cw_even0r even0r vss {0.15f*cap_scale*wire_scale}
Cw_even1r even1r vss {0.15f*cap_scale*wire_scale}
Cw_even even vss {0.15f*cap_scale*wire_scale}
Cw_odd odd vss {0.15f*cap_scale*wire_scale}
Cw_evenr evenr vss {0.15f*cap_scale*wire_scale}
Cw_evenrb evenrb vss {0.15f*cap_scale*wire_scale}
Cw_oddr oddr vss {0.15f*cap_scale*wire_scale}
Cw_oddrb oddrb vss {0.15f*cap_scale*wire_scale}
Cw_qpre qpre vss {0.15f*cap_scale*wire_scale}
Cw_qbpre qbpre vss {0.15f*cap_scale*wire_scale}
.ends tx_serializer

.subckt tx_serializer_latch d en enb q vdd vss

* INPUT CLOCKED INVERTER
Nip1 ip d vdd vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nip2 x enb ip vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nin2 x en in vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nin1 in d vss vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps

* OUTPUT
Nop q x vdd vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Non q x vss vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps

* FEEDBACK CLOCKED INVERTER
Nfp1 fp q vdd vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nfp2 x en fp vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nfn2 x enb fn vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nfn1 fn q vss vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps

* WIRE LOAD
Cw_ip ip vss {0.15f*cap_scale*wire_scale}
Cw_in in vss {0.15f*cap_scale*wire_scale}
Cw_x x vss {0.15f*cap_scale*wire_scale}
Cw_fp fp vss {0.15f*cap_scale*wire_scale}
Cw_fn fn vss {0.15f*cap_scale*wire_scale}
.ends tx_serializer_latch

.subckt tx_serializer_final_latch d en enb q qb vdd vss

* INPUT CLOCKED INVERTER
Nip1 ip d vdd vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Nip2 x enb ip vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Nin2 x en in vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Nin1 in d vss vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps

* OUTPUTS
Nop q x vdd vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Non q x vss vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Nobp qb q vdd vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps
Nobn qb q vss vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin 2, 1 fF: 9.6 ps

* FEEDBACK CLOCKED INVERTER
Nfp1 fp q vdd vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nfp2 x en fp vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nfn2 x enb fn vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nfn1 fn q vss vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps

* WIRE LOAD
Cw_ip ip vss {0.15f*cap_scale*wire_scale}
Cw_in in vss {0.15f*cap_scale*wire_scale}
Cw_x x vss {0.15f*cap_scale*wire_scale}
Cw_fp fp vss {0.15f*cap_scale*wire_scale}
Cw_fn fn vss {0.15f*cap_scale*wire_scale}
.ends tx_serializer_final_latch

.subckt tx_serializer_mux a b sel selb out vdd vss
Nan a sel out vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nap a selb out vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nbn b selb out vss nmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
Nbp b sel out vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin 1: 5.3 ps
.ends tx_serializer_mux
