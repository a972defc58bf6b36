rx_delay_line code step from 63 to 0 with the clock running, and the lane's divider behind it

.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.include ../cells/rx_delay_line.sp
.include ../cells/rx_saff.sp
.include ../cells/rx_divider.sp
.param vdd=0.665 res_scale=0.85 cap_scale=1.15 coupling_scale=0.85 wire_scale=1
.temp 125

.param period=166.67p edge=20p tstep=2000p

* SUPPLY
Vdd vdd 0 PWL(0 0 100p {vdd})

* CLOCK, AS FROM A SPINE TAP
Vck ck_src 0 PULSE(0 {vdd} 250p {edge} {edge} {period/2-edge} {period})
Rck ck_src ck_r 100
Xtap ck_r in vdd 0 rx_delay_line_input

* CODE 63 UNTIL TSTEP, THEN 0 IN ONE STEP
Vcode code_src 0 PWL(0 {vdd} {tstep} {vdd} {tstep+20p} 0)
Rcode0 code_src code0 1k
Rcode1 code_src code1 1k
Rcode2 code_src code2 1k
Rcode3 code_src code3 1k
Rcode4 code_src code4 1k
Rcode5 code_src code5 1k
Rhalf half 0 1k

* DELAY LINE, SAMPLERS AND DIVIDER
Xline in code0 code1 code2 code3 code4 code5 half ck ckb vdd 0 rx_delay_line
Xeven pd pn ck even evenb vdd 0 rx_saff
Xodd pd pn ckb odd oddb vdd 0 rx_saff
Rpd pd 0 1k
Rpn pn vdd 1k
Vrst rst_src 0 PWL(0 {vdd} 900p {vdd} 920p 0)
Rrst rst_src rst 1k
Xdivider ck ckb rst ck3 ck3b ck15 ck15b vdd 0 rx_divider
Cck3 ck3 0 {2f*cap_scale}
Cck3b ck3b 0 {2f*cap_scale}
Cck15 ck15 0 {2f*cap_scale}
Cck15b ck15b 0 {2f*cap_scale}

.options rshunt=1e12 klu
.tran 1p 4000p 0 1p uic

.control
run
* ck phases after the step, and the divider's period before and after
meas tran high1 trig v(ck) val=0.3325 rise=1 td=2000p targ v(ck) val=0.3325 fall=1 td=2000p
meas tran low1 trig v(ck) val=0.3325 fall=1 td=2000p targ v(ck) val=0.3325 rise=2 td=2000p
meas tran high2 trig v(ck) val=0.3325 rise=2 td=2000p targ v(ck) val=0.3325 fall=2 td=2000p
meas tran low2 trig v(ck) val=0.3325 fall=2 td=2000p targ v(ck) val=0.3325 rise=3 td=2000p
let phases = vector(4)
let phases[0] = high1
let phases[1] = low1
let phases[2] = high2
let phases[3] = low2
let ck_min_phase_ps = vecmin(phases)*1e12
print ck_min_phase_ps
meas tran ck15_period_before trig v(ck15) val=0.3325 rise=1 targ v(ck15) val=0.3325 rise=2
meas tran ck15_period_after trig v(ck15) val=0.3325 rise=2 targ v(ck15) val=0.3325 rise=3
.endc
.end
