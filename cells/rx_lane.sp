.subckt rx_lane padp padn vtt vbn clock trim0 trim1 trim2 trim3 trim4 hyst0 hyst1 hyst_en en
+ code0 code1 code2 code3 code4 code5 half rst q0 q1 q2 q3 q4 q5 q6 q7 ck15 cal_out vdd vss

* FRONT END
Xtermination padp padn vtt vss rx_termination
Xpreamp padp padn trim0 trim1 trim2 trim3 trim4 hyst0 hyst1 hyst_en en vbn outp outn cal_out vdd vss rx_preamp

* SAMPLING CLOCK
Xdelay clock code0 code1 code2 code3 code4 code5 half ck ckb vdd vss rx_delay_line
Xdivider ck ckb rst ck3 ck3b ck15 ck15b vdd vss rx_divider

* SAMPLERS AND DEMULTIPLEXER
Xeven outp outn ck even evenb vdd vss rx_saff
Xodd outp outn ckb odd oddb vdd vss rx_saff
Xdemux even odd ck3 ck3b ck15 ck15b q0 q1 q2 q3 q4 q5 q6 q7 vdd vss rx_demux

* WIRE LOADS
Cw_outp outp vss {0.15f*cap_scale*wire_scale}
Cw_outn outn vss {0.15f*cap_scale*wire_scale}
Cw_ck ck vss {0.15f*cap_scale*wire_scale}
Cw_ckb ckb vss {0.15f*cap_scale*wire_scale}
Cw_even even vss {0.15f*cap_scale*wire_scale}
Cw_evenb evenb vss {0.15f*cap_scale*wire_scale}
Cw_odd odd vss {0.15f*cap_scale*wire_scale}
Cw_oddb oddb vss {0.15f*cap_scale*wire_scale}
Cw_ck3 ck3 vss {0.15f*cap_scale*wire_scale}
Cw_ck3b ck3b vss {0.15f*cap_scale*wire_scale}
Cw_ck15b ck15b vss {0.15f*cap_scale*wire_scale}
.ends rx_lane
