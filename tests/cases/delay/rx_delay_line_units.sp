.subckt rx_delay_line_input in out vdd vss
N1 out in vss vss nmos_slvt l=20n nfin=2
N2 out in vdd vdd pmos_slvt l=20n nfin=2
.ends rx_delay_line_input

.subckt rx_delay_line in code0 code1 code2 code3 code4 code5 half ck ckb vdd vss
Xinput in entry vdd vss rx_delay_line_input
Xhalf1_1 half1 vdd vss vdd vss rx_delay_line_load
Xload5_1 d1 on5 on5b vdd vss rx_delay_line_load
Xload5_2 d16 on5 on5b vdd vss rx_delay_line_load
Xload4_1 d4 on4 on4b vdd vss rx_delay_line_load
Xload4_2 d12 on4 on4b vdd vss rx_delay_line_load
Xload3_1 d2 on3 on3b vdd vss rx_delay_line_load
Xload2_1 d9 on2 on2b vdd vss rx_delay_line_load
Xload1_1 d7 on1 on1b vdd vss rx_delay_line_load
Xload1_2 d8 on1 on1b vdd vss rx_delay_line_load
Xload0_1 d1 on0 on0b vdd vss rx_delay_line_load
Xspare d16 vss vdd vdd vss rx_delay_line_load
Xend1 e vss vdd vdd vss rx_delay_line_load
.ends rx_delay_line

.subckt other_block node vdd vss
Xload0_2 d3 on0 on0b vdd vss rx_delay_line_load
.ends other_block
