.subckt rx_clock_lane padp padn vtt vbn trim0 trim1 trim2 trim3 trim4 hyst0 hyst1 hyst_en en
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 cal_out vdd vss

* FRONT END
Xtermination padp padn vtt vss rx_termination
Xpreamp padp padn trim0 trim1 trim2 trim3 trim4 hyst0 hyst1 hyst_en en vbn outp outn cal_out vdd vss rx_preamp

* SPINE
Xspine outp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vdd vss clock_spine

* WIRE LOADS
Cw_outp outp vss {0.15f*cap_scale*wire_scale}
Cw_outn outn vss {0.15f*cap_scale*wire_scale}
.ends rx_clock_lane
