.subckt rx_delay_line_input in out vdd vss
N1 out in vss vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin=2 no extra load: 5.3 ps, 0.19 fF at the tap (devices.csv cgg 47 aF a fin)
N2 out in vdd vdd pmos_slvt l=20n nfin=2 $ as N1
.ends rx_delay_line_input

.subckt rx_delay_line_load node on onb vdd vss
N1 node on cap vss nmos_slvt l=20n nfin=1 $ devices.csv typical nmos_slvt vgs=0.7: 42 uA a fin, quick against the stage
N2 node onb cap vdd pmos_slvt l=20n nfin=1 $ as N1
N3 vss cap vss vss nmos_slvt l=20n nfin=2 $ devices.csv typical nmos_slvt vgs=0.7: cgg 61 aF a fin, 0.25 fF a unit with the pmos
N4 vdd cap vdd vdd pmos_slvt l=20n nfin=2 $ devices.csv typical pmos_slvt vgs=0.7: cgg 61 aF a fin
Cw_cap cap vss {0.15f*cap_scale*wire_scale}
.ends rx_delay_line_load

.subckt rx_delay_line in code0 code1 code2 code3 code4 code5 half ck ckb vdd vss

* CODE BUFFERS
Non0bn on0b code0 vss vss nmos_rvt l=20n nfin=1 $ devices.csv typical nmos_rvt vgs=0.7: 32 uA a fin, static, rvt for leakage
Non0bp on0b code0 vdd vdd pmos_rvt l=20n nfin=1 $ devices.csv typical pmos_rvt vgs=0.7: 25 uA a fin, static, rvt for leakage
Non0n on0 on0b vss vss nmos_rvt l=20n nfin=1 $ as Non0bn
Non0p on0 on0b vdd vdd pmos_rvt l=20n nfin=1 $ as Non0bp
Non1bn on1b code1 vss vss nmos_rvt l=20n nfin=1 $ as Non0bn
Non1bp on1b code1 vdd vdd pmos_rvt l=20n nfin=1 $ as Non0bp
Non1n on1 on1b vss vss nmos_rvt l=20n nfin=1 $ as Non0bn
Non1p on1 on1b vdd vdd pmos_rvt l=20n nfin=1 $ as Non0bp
Non2bn on2b code2 vss vss nmos_rvt l=20n nfin=1 $ as Non0bn
Non2bp on2b code2 vdd vdd pmos_rvt l=20n nfin=1 $ as Non0bp
Non2n on2 on2b vss vss nmos_rvt l=20n nfin=1 $ as Non0bn
Non2p on2 on2b vdd vdd pmos_rvt l=20n nfin=1 $ as Non0bp
Non3bn on3b code3 vss vss nmos_rvt l=20n nfin=1 $ as Non0bn
Non3bp on3b code3 vdd vdd pmos_rvt l=20n nfin=1 $ as Non0bp
Non3n on3 on3b vss vss nmos_rvt l=20n nfin=1 $ as Non0bn
Non3p on3 on3b vdd vdd pmos_rvt l=20n nfin=1 $ as Non0bp
Non4bn on4b code4 vss vss nmos_rvt l=20n nfin=1 $ as Non0bn
Non4bp on4b code4 vdd vdd pmos_rvt l=20n nfin=1 $ as Non0bp
Non4n on4 on4b vss vss nmos_rvt l=20n nfin=1 $ as Non0bn
Non4p on4 on4b vdd vdd pmos_rvt l=20n nfin=1 $ as Non0bp
Non5bn on5b code5 vss vss nmos_rvt l=20n nfin=1 $ as Non0bn
Non5bp on5b code5 vdd vdd pmos_rvt l=20n nfin=1 $ as Non0bp
Non5n on5 on5b vss vss nmos_rvt l=20n nfin=1 $ as Non0bn
Non5p on5 on5b vdd vdd pmos_rvt l=20n nfin=1 $ as Non0bp
Nonhbn on_halfb half vss vss nmos_rvt l=20n nfin=1 $ as Non0bn
Nonhbp on_halfb half vdd vdd pmos_rvt l=20n nfin=1 $ as Non0bp
Nonhn on_half on_halfb vss vss nmos_rvt l=20n nfin=1 $ as Non0bn
Nonhp on_half on_halfb vdd vdd pmos_rvt l=20n nfin=1 $ as Non0bp

* INPUT STAGE
Xinput in entry vdd vss rx_delay_line_input

* HALF STEP
* With half high the input reaches d0 through four more stages of two units each. They sit ahead of the
* loaded stages, so the extra delay does not depend on the code, and the branch not selected is held static.
* The NOR's fins are set by simulation so that half leaves ck's duty cycle at fast as it was.
Nh1na half1 entry vss vss nmos_slvt l=20n nfin=3 $ fo4.csv fast slvt nfin=1 extra 1 fF: 10.6 ps, fall matched to its pmos stack
Nh1nb half1 on_halfb vss vss nmos_slvt l=20n nfin=3 $ as Nh1na
Nh1pa h1s entry vdd vdd pmos_slvt l=20n nfin=5 $ stack of two, as Nh1na
Nh1pb half1 on_halfb h1s vdd pmos_slvt l=20n nfin=5 $ stack of two, as Nh1na
Nh2n half2 half1 vss vss nmos_slvt l=20n nfin=1 $ fo4.csv fast slvt nfin=1 extra 1 fF: 10.6 ps, four stages for half a UI at fast
Nh2p half2 half1 vdd vdd pmos_slvt l=20n nfin=1 $ as Nh2n
Nh3n half3 half2 vss vss nmos_slvt l=20n nfin=1 $ as Nh2n
Nh3p half3 half2 vdd vdd pmos_slvt l=20n nfin=1 $ as Nh2n
Nh4n half4 half3 vss vss nmos_slvt l=20n nfin=1 $ as Nh2n
Nh4p half4 half3 vdd vdd pmos_slvt l=20n nfin=1 $ as Nh2n
Xhalf1_1 half1 vdd vss vdd vss rx_delay_line_load
Xhalf1_2 half1 vdd vss vdd vss rx_delay_line_load
Xhalf2_1 half2 vdd vss vdd vss rx_delay_line_load
Xhalf2_2 half2 vdd vss vdd vss rx_delay_line_load
Xhalf3_1 half3 vdd vss vdd vss rx_delay_line_load
Xhalf3_2 half3 vdd vss vdd vss rx_delay_line_load
Xhalf4_1 half4 vdd vss vdd vss rx_delay_line_load
Xhalf4_2 half4 vdd vss vdd vss rx_delay_line_load

* HALF SELECT
* The NAND pair's slow rise on late and fast fall on d0 meet on the same edge, so they cancel.
Nean early entry es vss nmos_slvt l=20n nfin=2 $ stack of two, fo4.csv typical slvt nfin=1 extra 1 fF: 13.8 ps
Nebn es on_halfb vss vss nmos_slvt l=20n nfin=2 $ stack of two, as Nean
Neap early entry vdd vdd pmos_slvt l=20n nfin=1 $ as Nean
Nebp early on_halfb vdd vdd pmos_slvt l=20n nfin=1 $ as Nean
Nlan late half4 ls vss nmos_slvt l=20n nfin=2 $ as Nean
Nlbn ls on_half vss vss nmos_slvt l=20n nfin=2 $ as Nean
Nlap late half4 vdd vdd pmos_slvt l=20n nfin=1 $ as Nean
Nlbp late on_half vdd vdd pmos_slvt l=20n nfin=1 $ as Nean
Nsan d0 early ss vss nmos_slvt l=20n nfin=4 $ stack of two, fo4.csv typical slvt nfin=2 no extra load: 5.3 ps, drives the first loaded stage as the input stage did
Nsbn ss late vss vss nmos_slvt l=20n nfin=4 $ as Nsan
Nsap d0 early vdd vdd pmos_slvt l=20n nfin=2 $ as Nsan
Nsbp d0 late vdd vdd pmos_slvt l=20n nfin=2 $ as Nsap

* LOADED STAGES
Nd1n d1 d0 vss vss nmos_slvt l=20n nfin=2 $ fo4.csv slow slvt nfin=2 extra 2 fF: 20.8 ps rising, every unit in still settles in the 83 ps half period
Nd1p d1 d0 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n
Nd2n d2 d1 vss vss nmos_slvt l=20n nfin=2 $ as Nd1n
Nd2p d2 d1 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n
Nd3n d3 d2 vss vss nmos_slvt l=20n nfin=2 $ as Nd1n
Nd3p d3 d2 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n
Nd4n d4 d3 vss vss nmos_slvt l=20n nfin=2 $ as Nd1n
Nd4p d4 d3 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n
Nd5n d5 d4 vss vss nmos_slvt l=20n nfin=2 $ as Nd1n
Nd5p d5 d4 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n
Nd6n d6 d5 vss vss nmos_slvt l=20n nfin=2 $ as Nd1n
Nd6p d6 d5 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n
Nd7n d7 d6 vss vss nmos_slvt l=20n nfin=2 $ as Nd1n
Nd7p d7 d6 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n
Nd8n d8 d7 vss vss nmos_slvt l=20n nfin=2 $ as Nd1n
Nd8p d8 d7 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n
Nd9n d9 d8 vss vss nmos_slvt l=20n nfin=2 $ as Nd1n
Nd9p d9 d8 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n
Nd10n d10 d9 vss vss nmos_slvt l=20n nfin=2 $ as Nd1n
Nd10p d10 d9 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n
Nd11n d11 d10 vss vss nmos_slvt l=20n nfin=2 $ as Nd1n
Nd11p d11 d10 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n
Nd12n d12 d11 vss vss nmos_slvt l=20n nfin=2 $ as Nd1n
Nd12p d12 d11 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n
Nd13n d13 d12 vss vss nmos_slvt l=20n nfin=2 $ as Nd1n
Nd13p d13 d12 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n
Nd14n d14 d13 vss vss nmos_slvt l=20n nfin=2 $ as Nd1n
Nd14p d14 d13 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n
Nd15n d15 d14 vss vss nmos_slvt l=20n nfin=2 $ as Nd1n
Nd15p d15 d14 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n
Nd16n d16 d15 vss vss nmos_slvt l=20n nfin=2 $ as Nd1n
Nd16p d16 d15 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n

* UNIT LOADS
* Four slots a stage. Every group but the single unit has as many units on odd stages as on even ones
* because a unit on a rising node adds 0.2 ps more than one on a falling node.
Xload5_1 d1 on5 on5b vdd vss rx_delay_line_load
Xload5_2 d1 on5 on5b vdd vss rx_delay_line_load
Xload5_3 d2 on5 on5b vdd vss rx_delay_line_load
Xload5_4 d2 on5 on5b vdd vss rx_delay_line_load
Xload5_5 d3 on5 on5b vdd vss rx_delay_line_load
Xload5_6 d3 on5 on5b vdd vss rx_delay_line_load
Xload5_7 d4 on5 on5b vdd vss rx_delay_line_load
Xload5_8 d4 on5 on5b vdd vss rx_delay_line_load
Xload5_9 d5 on5 on5b vdd vss rx_delay_line_load
Xload5_10 d5 on5 on5b vdd vss rx_delay_line_load
Xload5_11 d6 on5 on5b vdd vss rx_delay_line_load
Xload5_12 d6 on5 on5b vdd vss rx_delay_line_load
Xload5_13 d7 on5 on5b vdd vss rx_delay_line_load
Xload5_14 d7 on5 on5b vdd vss rx_delay_line_load
Xload5_15 d8 on5 on5b vdd vss rx_delay_line_load
Xload5_16 d8 on5 on5b vdd vss rx_delay_line_load
Xload5_17 d9 on5 on5b vdd vss rx_delay_line_load
Xload5_18 d9 on5 on5b vdd vss rx_delay_line_load
Xload5_19 d10 on5 on5b vdd vss rx_delay_line_load
Xload5_20 d10 on5 on5b vdd vss rx_delay_line_load
Xload5_21 d11 on5 on5b vdd vss rx_delay_line_load
Xload5_22 d11 on5 on5b vdd vss rx_delay_line_load
Xload5_23 d12 on5 on5b vdd vss rx_delay_line_load
Xload5_24 d12 on5 on5b vdd vss rx_delay_line_load
Xload5_25 d13 on5 on5b vdd vss rx_delay_line_load
Xload5_26 d13 on5 on5b vdd vss rx_delay_line_load
Xload5_27 d14 on5 on5b vdd vss rx_delay_line_load
Xload5_28 d14 on5 on5b vdd vss rx_delay_line_load
Xload5_29 d15 on5 on5b vdd vss rx_delay_line_load
Xload5_30 d15 on5 on5b vdd vss rx_delay_line_load
Xload5_31 d16 on5 on5b vdd vss rx_delay_line_load
Xload5_32 d16 on5 on5b vdd vss rx_delay_line_load
Xload4_1 d1 on4 on4b vdd vss rx_delay_line_load
Xload4_2 d2 on4 on4b vdd vss rx_delay_line_load
Xload4_3 d3 on4 on4b vdd vss rx_delay_line_load
Xload4_4 d4 on4 on4b vdd vss rx_delay_line_load
Xload4_5 d5 on4 on4b vdd vss rx_delay_line_load
Xload4_6 d6 on4 on4b vdd vss rx_delay_line_load
Xload4_7 d7 on4 on4b vdd vss rx_delay_line_load
Xload4_8 d8 on4 on4b vdd vss rx_delay_line_load
Xload4_9 d9 on4 on4b vdd vss rx_delay_line_load
Xload4_10 d10 on4 on4b vdd vss rx_delay_line_load
Xload4_11 d11 on4 on4b vdd vss rx_delay_line_load
Xload4_12 d12 on4 on4b vdd vss rx_delay_line_load
Xload4_13 d13 on4 on4b vdd vss rx_delay_line_load
Xload4_14 d14 on4 on4b vdd vss rx_delay_line_load
Xload4_15 d15 on4 on4b vdd vss rx_delay_line_load
Xload4_16 d16 on4 on4b vdd vss rx_delay_line_load
Xload3_1 d2 on3 on3b vdd vss rx_delay_line_load
Xload3_2 d4 on3 on3b vdd vss rx_delay_line_load
Xload3_3 d6 on3 on3b vdd vss rx_delay_line_load
Xload3_4 d9 on3 on3b vdd vss rx_delay_line_load
Xload3_5 d11 on3 on3b vdd vss rx_delay_line_load
Xload3_6 d13 on3 on3b vdd vss rx_delay_line_load
Xload3_7 d14 on3 on3b vdd vss rx_delay_line_load
Xload3_8 d15 on3 on3b vdd vss rx_delay_line_load
Xload2_1 d3 on2 on2b vdd vss rx_delay_line_load
Xload2_2 d5 on2 on2b vdd vss rx_delay_line_load
Xload2_3 d10 on2 on2b vdd vss rx_delay_line_load
Xload2_4 d12 on2 on2b vdd vss rx_delay_line_load
Xload1_1 d7 on1 on1b vdd vss rx_delay_line_load
Xload1_2 d8 on1 on1b vdd vss rx_delay_line_load
Xload0_1 d1 on0 on0b vdd vss rx_delay_line_load
Xspare d16 vss vdd vdd vss rx_delay_line_load

* END STAGE
* A copy of a loaded stage with its units off, so the last loaded stage sees the load of any other.
Nen e d16 vss vss nmos_slvt l=20n nfin=2 $ as Nd1n
Nep e d16 vdd vdd pmos_slvt l=20n nfin=2 $ as Nd1n
Xend1 e vss vdd vdd vss rx_delay_line_load
Xend2 e vss vdd vdd vss rx_delay_line_load
Xend3 e vss vdd vdd vss rx_delay_line_load
Xend4 e vss vdd vdd vss rx_delay_line_load
Nfn f e vss vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin=2 extra 1 fF: 9.6 ps
Nfp f e vdd vdd pmos_slvt l=20n nfin=2 $ as Nfn

* PHASE SPLITTER
* The pass gate stands in for an inverter's delay on the ckb side.
Nt1n t1 f vss vss nmos_slvt l=20n nfin=2 $ as Nfn
Nt1p t1 f vdd vdd pmos_slvt l=20n nfin=2 $ as Nfn
Nc1n f vdd c1 vss nmos_slvt l=20n nfin=2 $ as Nfn
Nc1p f vss c1 vdd pmos_slvt l=20n nfin=2 $ as Nfn
Nt2n t2 t1 vss vss nmos_slvt l=20n nfin=2 $ as Nfn
Nt2p t2 t1 vdd vdd pmos_slvt l=20n nfin=2 $ as Nfn
Nc2n c2 c1 vss vss nmos_slvt l=20n nfin=2 $ as Nfn
Nc2p c2 c1 vdd vdd pmos_slvt l=20n nfin=2 $ as Nfn

* EDGE ALIGNMENT
Nx1n c1 t1 vss vss nmos_slvt l=20n nfin=1 $ devices.csv typical nmos_slvt vgs=0.7: 42 uA a fin, half the path inverter, pulls the edges together without holding them
Nx1p c1 t1 vdd vdd pmos_slvt l=20n nfin=1 $ as Nx1n
Nx2n t1 c1 vss vss nmos_slvt l=20n nfin=1 $ as Nx1n
Nx2p t1 c1 vdd vdd pmos_slvt l=20n nfin=1 $ as Nx1n
Nx3n c2 t2 vss vss nmos_slvt l=20n nfin=1 $ as Nx1n
Nx3p c2 t2 vdd vdd pmos_slvt l=20n nfin=1 $ as Nx1n
Nx4n t2 c2 vss vss nmos_slvt l=20n nfin=1 $ as Nx1n
Nx4p t2 c2 vdd vdd pmos_slvt l=20n nfin=1 $ as Nx1n

* OUTPUT DRIVERS
Nckn ck t2 vss vss nmos_slvt l=20n nfin=4 $ fo4.csv slow slvt nfin=4 extra 8 fF: 34 ps rising, the sampler and the divider
Nckp ck t2 vdd vdd pmos_slvt l=20n nfin=4 $ as Nckn
Nckbn ckb c2 vss vss nmos_slvt l=20n nfin=4 $ as Nckn
Nckbp ckb c2 vdd vdd pmos_slvt l=20n nfin=4 $ as Nckn

* WIRE LOADS
Cw_on0b on0b vss {0.15f*cap_scale*wire_scale}
Cw_on1b on1b vss {0.15f*cap_scale*wire_scale}
Cw_on2b on2b vss {0.15f*cap_scale*wire_scale}
Cw_on3b on3b vss {0.15f*cap_scale*wire_scale}
Cw_on4b on4b vss {0.15f*cap_scale*wire_scale}
Cw_on5b on5b vss {0.15f*cap_scale*wire_scale}
Cw_on0 on0 vss {0.15f*cap_scale*wire_scale}
Cw_on1 on1 vss {0.15f*cap_scale*wire_scale}
Cw_on2 on2 vss {0.15f*cap_scale*wire_scale}
Cw_on3 on3 vss {0.15f*cap_scale*wire_scale}
Cw_on4 on4 vss {0.15f*cap_scale*wire_scale}
Cw_on5 on5 vss {0.15f*cap_scale*wire_scale}
Cw_on_halfb on_halfb vss {0.15f*cap_scale*wire_scale}
Cw_on_half on_half vss {0.15f*cap_scale*wire_scale}
Cw_entry entry vss {0.15f*cap_scale*wire_scale}
Cw_half1 half1 vss {0.15f*cap_scale*wire_scale}
Cw_h1s h1s vss {0.15f*cap_scale*wire_scale}
Cw_half2 half2 vss {0.15f*cap_scale*wire_scale}
Cw_half3 half3 vss {0.15f*cap_scale*wire_scale}
Cw_half4 half4 vss {0.15f*cap_scale*wire_scale}
Cw_early early vss {0.15f*cap_scale*wire_scale}
Cw_es es vss {0.15f*cap_scale*wire_scale}
Cw_late late vss {0.15f*cap_scale*wire_scale}
Cw_ls ls vss {0.15f*cap_scale*wire_scale}
Cw_ss ss vss {0.15f*cap_scale*wire_scale}
Cw_d0 d0 vss {0.15f*cap_scale*wire_scale}
Cw_d1 d1 vss {0.15f*cap_scale*wire_scale}
Cw_d2 d2 vss {0.15f*cap_scale*wire_scale}
Cw_d3 d3 vss {0.15f*cap_scale*wire_scale}
Cw_d4 d4 vss {0.15f*cap_scale*wire_scale}
Cw_d5 d5 vss {0.15f*cap_scale*wire_scale}
Cw_d6 d6 vss {0.15f*cap_scale*wire_scale}
Cw_d7 d7 vss {0.15f*cap_scale*wire_scale}
Cw_d8 d8 vss {0.15f*cap_scale*wire_scale}
Cw_d9 d9 vss {0.15f*cap_scale*wire_scale}
Cw_d10 d10 vss {0.15f*cap_scale*wire_scale}
Cw_d11 d11 vss {0.15f*cap_scale*wire_scale}
Cw_d12 d12 vss {0.15f*cap_scale*wire_scale}
Cw_d13 d13 vss {0.15f*cap_scale*wire_scale}
Cw_d14 d14 vss {0.15f*cap_scale*wire_scale}
Cw_d15 d15 vss {0.15f*cap_scale*wire_scale}
Cw_d16 d16 vss {0.15f*cap_scale*wire_scale}
Cw_e e vss {0.15f*cap_scale*wire_scale}
Cw_f f vss {0.15f*cap_scale*wire_scale}
Cw_t1 t1 vss {0.15f*cap_scale*wire_scale}
Cw_c1 c1 vss {0.15f*cap_scale*wire_scale}
Cw_t2 t2 vss {0.15f*cap_scale*wire_scale}
Cw_c2 c2 vss {0.15f*cap_scale*wire_scale}
.ends rx_delay_line
