.subckt tx_coupler outp outn vtt padp padn vss

* COUPLING CAPACITORS
Ccp outp padp {500f*coupling_scale} $ 425 fF at slow still gives about 340 mV at the pad with a 35 ps edge
Ccn outn padn {500f*coupling_scale}

* PAD AND SOURCE TERMINATION
Cpadp padp vss {150f*cap_scale}
Cpadn padn vss {150f*cap_scale}
Rtp padp vtt {50*res_scale} $ back-terminates the line, so reflections from the far end die here
Rtn padn vtt {50*res_scale}
.ends tx_coupler
