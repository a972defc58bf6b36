.subckt rx_termination padp padn vtt vss

* PAD
Cpadp padp vss {150f*cap_scale}
Cpadn padn vss {150f*cap_scale}

* TERMINATION TO VTT
Rtp padp vtt {50*res_scale} $ sets the pre-amplifier's input common mode at vtt as well
Rtn padn vtt {50*res_scale}
.ends rx_termination
