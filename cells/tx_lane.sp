.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck3 ck3b ck15 ck15b en idle slew0 slew1 vtt padp padn vdd vss

* SERIALIZER
Xserializer d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck3 ck3b ck15 ck15b q qb vdd vss tx_serializer

* DRIVER AND COUPLER
Xdriver q qb en idle slew0 slew1 vtt outp outn vdd vss tx_driver
Xcoupler outp outn vtt padp padn vss tx_coupler

* WIRE LOADS
Cw_q q vss {0.15f*cap_scale*wire_scale}
Cw_qb qb vss {0.15f*cap_scale*wire_scale}
Cw_outp outp vss {0.15f*cap_scale*wire_scale}
Cw_outn outn vss {0.15f*cap_scale*wire_scale}
.ends tx_lane
