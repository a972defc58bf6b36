.subckt tx_clock_spine in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vdd vss

* TAPERED DRIVER
* Four inverters with a fan-out near three keep the polarity of in, and the two edge delays of each
* inverter pair cancel in the duty cycle. Every clock of the slice has its own spine of this kind.
N1n a1 in vss vss nmos_slvt l=20n nfin=4 $ fo4.csv typical slvt nfin=4 extra 1 fF: 7.5 ps, a light load on the 100 ohm source and the divider's nfin 3 outputs
N1p a1 in vdd vdd pmos_slvt l=20n nfin=4 $ as N1n
N2n a2 a1 vss vss nmos_slvt l=20n nfin=12 $ fan-out 3 from nfin 4, fo4.csv typical slvt no extra load: 5.3 ps at fan-out 4
N2p a2 a1 vdd vdd pmos_slvt l=20n nfin=12 $ as N2n
N3n a3 a2 vss vss nmos_slvt l=20n nfin=32 $ fan-out 2.7, fo4.csv typical slvt no extra load: 5.3 ps at fan-out 4
N3p a3 a2 vdd vdd pmos_slvt l=20n nfin=32 $ as N3n
N4n tap8 a3 vss vss nmos_slvt l=20n nfin=88 $ fo4.csv typical slvt nfin=16 extra 16 fF: 13.8 ps, scaled by 5.5 to the 142 fF spine
N4p tap8 a3 vdd vdd pmos_slvt l=20n nfin=104 $ fo4.csv slow slvt tplh 1.26 times tphl, less here because the rising edge of a3 is the quicker one

* SPINE WIRE
* The driver sits at the middle lane position, so its output is tap8 and the end taps are 320 um away.
* Each tap carries the 40 um of wire around it, a wide upper-metal track taken as 0.5 ohm/um (20 ohm
* and 8 fF for 40 um), with its resistance in series between taps.
R7 tap8 tap7 {20*res_scale*wire_scale}
R6 tap7 tap6 {20*res_scale*wire_scale}
R5 tap6 tap5 {20*res_scale*wire_scale}
R4 tap5 tap4 {20*res_scale*wire_scale}
R3 tap4 tap3 {20*res_scale*wire_scale}
R2 tap3 tap2 {20*res_scale*wire_scale}
R1 tap2 tap1 {20*res_scale*wire_scale}
R0 tap1 tap0 {20*res_scale*wire_scale}
R9 tap8 tap9 {20*res_scale*wire_scale}
R10 tap9 tap10 {20*res_scale*wire_scale}
R11 tap10 tap11 {20*res_scale*wire_scale}
R12 tap11 tap12 {20*res_scale*wire_scale}
R13 tap12 tap13 {20*res_scale*wire_scale}
R14 tap13 tap14 {20*res_scale*wire_scale}
R15 tap14 tap15 {20*res_scale*wire_scale}
R16 tap15 tap16 {20*res_scale*wire_scale}
Cwire0 tap0 vss {8f*cap_scale*wire_scale}
Cwire1 tap1 vss {8f*cap_scale*wire_scale}
Cwire2 tap2 vss {8f*cap_scale*wire_scale}
Cwire3 tap3 vss {8f*cap_scale*wire_scale}
Cwire4 tap4 vss {8f*cap_scale*wire_scale}
Cwire5 tap5 vss {8f*cap_scale*wire_scale}
Cwire6 tap6 vss {8f*cap_scale*wire_scale}
Cwire7 tap7 vss {8f*cap_scale*wire_scale}
Cwire8 tap8 vss {8f*cap_scale*wire_scale}
Cwire9 tap9 vss {8f*cap_scale*wire_scale}
Cwire10 tap10 vss {8f*cap_scale*wire_scale}
Cwire11 tap11 vss {8f*cap_scale*wire_scale}
Cwire12 tap12 vss {8f*cap_scale*wire_scale}
Cwire13 tap13 vss {8f*cap_scale*wire_scale}
Cwire14 tap14 vss {8f*cap_scale*wire_scale}
Cwire15 tap15 vss {8f*cap_scale*wire_scale}
Cwire16 tap16 vss {8f*cap_scale*wire_scale}

* WIRE LOADS
Cw_a1 a1 vss {0.15f*cap_scale*wire_scale}
Cw_a2 a2 vss {0.15f*cap_scale*wire_scale}
Cw_a3 a3 vss {0.15f*cap_scale*wire_scale}
.ends tx_clock_spine
