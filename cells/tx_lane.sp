.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck3 ck3b ck15 ck15b en idle slew0 slew1 vtt padp padn vdd vss

* LOCAL CLOCKS
* ck to ck15b come from this lane's taps of the TX clock spines.
Xclocks ck ckb ck3 ck3b ck15 ck15b ck_local ckb_local ck3_local ck3b_local ck15_local ck15b_local vdd vss tx_clock_buffer

* SERIALIZER
Xserializer d0 d1 d2 d3 d4 d5 d6 d7 ck_local ckb_local ck3_local ck3b_local ck15_local ck15b_local q qb vdd vss
+ tx_serializer

* DRIVER AND COUPLER
Xdriver q qb en idle slew0 slew1 vtt outp outn vdd vss tx_driver
Xcoupler outp outn vtt padp padn vss tx_coupler

* WIRE LOADS
Cw_ck_local ck_local vss {0.15f*cap_scale*wire_scale}
Cw_ckb_local ckb_local vss {0.15f*cap_scale*wire_scale}
Cw_ck3_local ck3_local vss {0.15f*cap_scale*wire_scale}
Cw_ck3b_local ck3b_local vss {0.15f*cap_scale*wire_scale}
Cw_ck15_local ck15_local vss {0.15f*cap_scale*wire_scale}
Cw_ck15b_local ck15b_local vss {0.15f*cap_scale*wire_scale}
Cw_q q vss {0.15f*cap_scale*wire_scale}
Cw_qb qb vss {0.15f*cap_scale*wire_scale}
Cw_outp outp vss {0.15f*cap_scale*wire_scale}
Cw_outn outn vss {0.15f*cap_scale*wire_scale}
.ends tx_lane
