.subckt vtt_source vtt vdd vss

* DIVIDER
Rtop vdd vtt {2k*res_scale} $ 175 uA through the pair at 0.7 V
Rbottom vtt vss {2k*res_scale}

* DECOUPLING
Cdecap vtt vss {20p*cap_scale} $ holds vtt while 17 pairs inject pulses, 20 ns time constant
.ends vtt_source
