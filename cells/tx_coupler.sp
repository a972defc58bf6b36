.subckt tx_coupler outp outn vtt padp padn vss

* COUPLING CAPACITORS
Ccp outp padp {650f*coupling_scale} $ 553 fF at slow gives 345 mV at the TX pad and a 113 mV worst pulse at the RX pad at slew 3
Ccn outn padn {650f*coupling_scale}

* PAD AND SOURCE TERMINATION
Cpadp padp vss {150f*cap_scale}
Cpadn padn vss {150f*cap_scale}
Rtp padp vtt {50*res_scale} $ back-terminates the line, so reflections from the far end die here
Rtn padn vtt {50*res_scale}
.ends tx_coupler
