tx_clock_spine characterisation: tap delays, tap skew, edges, duty cycle and power of the six TX clocks
.param vdd=0.70 res_scale=1 cap_scale=1 coupling_scale=1 wire_scale=1
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../cells/tx_divider.sp
.include ../cells/tx_clock_spine.sp
.include ../cells/tx_clock_buffer.sp

* SUPPLIES
* Each spine has its own supply, so its power is read alone.
Vdd vdd 0 {vdd}
Vbuffers vdd_buffers 0 {vdd}
Vspine_ck vdd_spine_ck 0 {vdd}
Vspine_ckb vdd_spine_ckb 0 {vdd}
Vspine_ck3 vdd_spine_ck3 0 {vdd}
Vspine_ck3b vdd_spine_ck3b 0 {vdd}
Vspine_ck15 vdd_spine_ck15 0 {vdd}
Vspine_ck15b vdd_spine_ck15b 0 {vdd}

* 6 GHZ CLOCK
Vck ck_src 0 PULSE(0 {vdd} 100p 20p 20p 63.33p 166.67p)
Vckb ckb_src 0 PULSE({vdd} 0 100p 20p 20p 63.33p 166.67p)
Rck ck_src ck {100*res_scale}
Rckb ckb_src ckb {100*res_scale}

* RESET
* Released at 530 ps, in the low half of ck, so the divided clocks start on the ck edge at 616 ps.
Vrst rst_src 0 PWL(0 {vdd} 520p {vdd} 540p 0)
Rrst rst_src rst {200*res_scale}

* DIVIDER
Xdivider ck ckb rst ck3 ck3b ck15 ck15b word vdd 0 tx_divider
Cword word 0 {2f*cap_scale} $ gearbox flops

* DEVICES UNDER TEST
Xspine_ck ck ck_tap0 ck_tap1 ck_tap2 ck_tap3 ck_tap4 ck_tap5 ck_tap6 ck_tap7 ck_tap8 ck_tap9 ck_tap10 ck_tap11 ck_tap12 ck_tap13 ck_tap14 ck_tap15 ck_tap16 vdd_spine_ck 0 tx_clock_spine
Xspine_ckb ckb ckb_tap0 ckb_tap1 ckb_tap2 ckb_tap3 ckb_tap4 ckb_tap5 ckb_tap6 ckb_tap7 ckb_tap8 ckb_tap9 ckb_tap10 ckb_tap11 ckb_tap12 ckb_tap13 ckb_tap14 ckb_tap15 ckb_tap16 vdd_spine_ckb 0 tx_clock_spine
Xspine_ck3 ck3 ck3_tap0 ck3_tap1 ck3_tap2 ck3_tap3 ck3_tap4 ck3_tap5 ck3_tap6 ck3_tap7 ck3_tap8 ck3_tap9 ck3_tap10 ck3_tap11 ck3_tap12 ck3_tap13 ck3_tap14 ck3_tap15 ck3_tap16 vdd_spine_ck3 0 tx_clock_spine
Xspine_ck3b ck3b ck3b_tap0 ck3b_tap1 ck3b_tap2 ck3b_tap3 ck3b_tap4 ck3b_tap5 ck3b_tap6 ck3b_tap7 ck3b_tap8 ck3b_tap9 ck3b_tap10 ck3b_tap11 ck3b_tap12 ck3b_tap13 ck3b_tap14 ck3b_tap15 ck3b_tap16 vdd_spine_ck3b 0 tx_clock_spine
Xspine_ck15 ck15 ck15_tap0 ck15_tap1 ck15_tap2 ck15_tap3 ck15_tap4 ck15_tap5 ck15_tap6 ck15_tap7 ck15_tap8 ck15_tap9 ck15_tap10 ck15_tap11 ck15_tap12 ck15_tap13 ck15_tap14 ck15_tap15 ck15_tap16 vdd_spine_ck15 0 tx_clock_spine
Xspine_ck15b ck15b ck15b_tap0 ck15b_tap1 ck15b_tap2 ck15b_tap3 ck15b_tap4 ck15b_tap5 ck15b_tap6 ck15b_tap7 ck15b_tap8 ck15b_tap9 ck15b_tap10 ck15b_tap11 ck15b_tap12 ck15b_tap13 ck15b_tap14 ck15b_tap15 ck15b_tap16 vdd_spine_ck15b 0 tx_clock_spine

* LOADS
* A local clock buffer on every tap, its outputs loaded with the serializer's clock pins as measured by
* benches/tx_serializer_pins_tb.sp at typical, and the lane's 0.15 fF of wire.
Xbuffer0 ck_tap0 ckb_tap0 ck3_tap0 ck3b_tap0 ck15_tap0 ck15b_tap0 ck_out0 ckb_out0 ck3_out0 ck3b_out0 ck15_out0 ck15b_out0 vdd_buffers 0 tx_clock_buffer
Xbuffer1 ck_tap1 ckb_tap1 ck3_tap1 ck3b_tap1 ck15_tap1 ck15b_tap1 ck_out1 ckb_out1 ck3_out1 ck3b_out1 ck15_out1 ck15b_out1 vdd_buffers 0 tx_clock_buffer
Xbuffer2 ck_tap2 ckb_tap2 ck3_tap2 ck3b_tap2 ck15_tap2 ck15b_tap2 ck_out2 ckb_out2 ck3_out2 ck3b_out2 ck15_out2 ck15b_out2 vdd_buffers 0 tx_clock_buffer
Xbuffer3 ck_tap3 ckb_tap3 ck3_tap3 ck3b_tap3 ck15_tap3 ck15b_tap3 ck_out3 ckb_out3 ck3_out3 ck3b_out3 ck15_out3 ck15b_out3 vdd_buffers 0 tx_clock_buffer
Xbuffer4 ck_tap4 ckb_tap4 ck3_tap4 ck3b_tap4 ck15_tap4 ck15b_tap4 ck_out4 ckb_out4 ck3_out4 ck3b_out4 ck15_out4 ck15b_out4 vdd_buffers 0 tx_clock_buffer
Xbuffer5 ck_tap5 ckb_tap5 ck3_tap5 ck3b_tap5 ck15_tap5 ck15b_tap5 ck_out5 ckb_out5 ck3_out5 ck3b_out5 ck15_out5 ck15b_out5 vdd_buffers 0 tx_clock_buffer
Xbuffer6 ck_tap6 ckb_tap6 ck3_tap6 ck3b_tap6 ck15_tap6 ck15b_tap6 ck_out6 ckb_out6 ck3_out6 ck3b_out6 ck15_out6 ck15b_out6 vdd_buffers 0 tx_clock_buffer
Xbuffer7 ck_tap7 ckb_tap7 ck3_tap7 ck3b_tap7 ck15_tap7 ck15b_tap7 ck_out7 ckb_out7 ck3_out7 ck3b_out7 ck15_out7 ck15b_out7 vdd_buffers 0 tx_clock_buffer
Xbuffer8 ck_tap8 ckb_tap8 ck3_tap8 ck3b_tap8 ck15_tap8 ck15b_tap8 ck_out8 ckb_out8 ck3_out8 ck3b_out8 ck15_out8 ck15b_out8 vdd_buffers 0 tx_clock_buffer
Xbuffer9 ck_tap9 ckb_tap9 ck3_tap9 ck3b_tap9 ck15_tap9 ck15b_tap9 ck_out9 ckb_out9 ck3_out9 ck3b_out9 ck15_out9 ck15b_out9 vdd_buffers 0 tx_clock_buffer
Xbuffer10 ck_tap10 ckb_tap10 ck3_tap10 ck3b_tap10 ck15_tap10 ck15b_tap10 ck_out10 ckb_out10 ck3_out10 ck3b_out10 ck15_out10 ck15b_out10 vdd_buffers 0 tx_clock_buffer
Xbuffer11 ck_tap11 ckb_tap11 ck3_tap11 ck3b_tap11 ck15_tap11 ck15b_tap11 ck_out11 ckb_out11 ck3_out11 ck3b_out11 ck15_out11 ck15b_out11 vdd_buffers 0 tx_clock_buffer
Xbuffer12 ck_tap12 ckb_tap12 ck3_tap12 ck3b_tap12 ck15_tap12 ck15b_tap12 ck_out12 ckb_out12 ck3_out12 ck3b_out12 ck15_out12 ck15b_out12 vdd_buffers 0 tx_clock_buffer
Xbuffer13 ck_tap13 ckb_tap13 ck3_tap13 ck3b_tap13 ck15_tap13 ck15b_tap13 ck_out13 ckb_out13 ck3_out13 ck3b_out13 ck15_out13 ck15b_out13 vdd_buffers 0 tx_clock_buffer
Xbuffer14 ck_tap14 ckb_tap14 ck3_tap14 ck3b_tap14 ck15_tap14 ck15b_tap14 ck_out14 ckb_out14 ck3_out14 ck3b_out14 ck15_out14 ck15b_out14 vdd_buffers 0 tx_clock_buffer
Xbuffer15 ck_tap15 ckb_tap15 ck3_tap15 ck3b_tap15 ck15_tap15 ck15b_tap15 ck_out15 ckb_out15 ck3_out15 ck3b_out15 ck15_out15 ck15b_out15 vdd_buffers 0 tx_clock_buffer
Xbuffer16 ck_tap16 ckb_tap16 ck3_tap16 ck3b_tap16 ck15_tap16 ck15b_tap16 ck_out16 ckb_out16 ck3_out16 ck3b_out16 ck15_out16 ck15b_out16 vdd_buffers 0 tx_clock_buffer
Cpin_ck_0 ck_out0 0 {0.52f*cap_scale}
Cwire_ck_0 ck_out0 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_0 ckb_out0 0 {0.49f*cap_scale}
Cwire_ckb_0 ckb_out0 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_0 ck3_out0 0 {0.38f*cap_scale}
Cwire_ck3_0 ck3_out0 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_0 ck3b_out0 0 {0.47f*cap_scale}
Cwire_ck3b_0 ck3b_out0 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_0 ck15_out0 0 {1.85f*cap_scale}
Cwire_ck15_0 ck15_out0 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_0 ck15b_out0 0 {1.64f*cap_scale}
Cwire_ck15b_0 ck15b_out0 0 {0.15f*cap_scale*wire_scale}
Cpin_ck_1 ck_out1 0 {0.52f*cap_scale}
Cwire_ck_1 ck_out1 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_1 ckb_out1 0 {0.49f*cap_scale}
Cwire_ckb_1 ckb_out1 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_1 ck3_out1 0 {0.38f*cap_scale}
Cwire_ck3_1 ck3_out1 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_1 ck3b_out1 0 {0.47f*cap_scale}
Cwire_ck3b_1 ck3b_out1 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_1 ck15_out1 0 {1.85f*cap_scale}
Cwire_ck15_1 ck15_out1 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_1 ck15b_out1 0 {1.64f*cap_scale}
Cwire_ck15b_1 ck15b_out1 0 {0.15f*cap_scale*wire_scale}
Cpin_ck_2 ck_out2 0 {0.52f*cap_scale}
Cwire_ck_2 ck_out2 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_2 ckb_out2 0 {0.49f*cap_scale}
Cwire_ckb_2 ckb_out2 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_2 ck3_out2 0 {0.38f*cap_scale}
Cwire_ck3_2 ck3_out2 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_2 ck3b_out2 0 {0.47f*cap_scale}
Cwire_ck3b_2 ck3b_out2 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_2 ck15_out2 0 {1.85f*cap_scale}
Cwire_ck15_2 ck15_out2 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_2 ck15b_out2 0 {1.64f*cap_scale}
Cwire_ck15b_2 ck15b_out2 0 {0.15f*cap_scale*wire_scale}
Cpin_ck_3 ck_out3 0 {0.52f*cap_scale}
Cwire_ck_3 ck_out3 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_3 ckb_out3 0 {0.49f*cap_scale}
Cwire_ckb_3 ckb_out3 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_3 ck3_out3 0 {0.38f*cap_scale}
Cwire_ck3_3 ck3_out3 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_3 ck3b_out3 0 {0.47f*cap_scale}
Cwire_ck3b_3 ck3b_out3 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_3 ck15_out3 0 {1.85f*cap_scale}
Cwire_ck15_3 ck15_out3 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_3 ck15b_out3 0 {1.64f*cap_scale}
Cwire_ck15b_3 ck15b_out3 0 {0.15f*cap_scale*wire_scale}
Cpin_ck_4 ck_out4 0 {0.52f*cap_scale}
Cwire_ck_4 ck_out4 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_4 ckb_out4 0 {0.49f*cap_scale}
Cwire_ckb_4 ckb_out4 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_4 ck3_out4 0 {0.38f*cap_scale}
Cwire_ck3_4 ck3_out4 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_4 ck3b_out4 0 {0.47f*cap_scale}
Cwire_ck3b_4 ck3b_out4 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_4 ck15_out4 0 {1.85f*cap_scale}
Cwire_ck15_4 ck15_out4 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_4 ck15b_out4 0 {1.64f*cap_scale}
Cwire_ck15b_4 ck15b_out4 0 {0.15f*cap_scale*wire_scale}
Cpin_ck_5 ck_out5 0 {0.52f*cap_scale}
Cwire_ck_5 ck_out5 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_5 ckb_out5 0 {0.49f*cap_scale}
Cwire_ckb_5 ckb_out5 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_5 ck3_out5 0 {0.38f*cap_scale}
Cwire_ck3_5 ck3_out5 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_5 ck3b_out5 0 {0.47f*cap_scale}
Cwire_ck3b_5 ck3b_out5 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_5 ck15_out5 0 {1.85f*cap_scale}
Cwire_ck15_5 ck15_out5 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_5 ck15b_out5 0 {1.64f*cap_scale}
Cwire_ck15b_5 ck15b_out5 0 {0.15f*cap_scale*wire_scale}
Cpin_ck_6 ck_out6 0 {0.52f*cap_scale}
Cwire_ck_6 ck_out6 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_6 ckb_out6 0 {0.49f*cap_scale}
Cwire_ckb_6 ckb_out6 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_6 ck3_out6 0 {0.38f*cap_scale}
Cwire_ck3_6 ck3_out6 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_6 ck3b_out6 0 {0.47f*cap_scale}
Cwire_ck3b_6 ck3b_out6 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_6 ck15_out6 0 {1.85f*cap_scale}
Cwire_ck15_6 ck15_out6 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_6 ck15b_out6 0 {1.64f*cap_scale}
Cwire_ck15b_6 ck15b_out6 0 {0.15f*cap_scale*wire_scale}
Cpin_ck_7 ck_out7 0 {0.52f*cap_scale}
Cwire_ck_7 ck_out7 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_7 ckb_out7 0 {0.49f*cap_scale}
Cwire_ckb_7 ckb_out7 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_7 ck3_out7 0 {0.38f*cap_scale}
Cwire_ck3_7 ck3_out7 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_7 ck3b_out7 0 {0.47f*cap_scale}
Cwire_ck3b_7 ck3b_out7 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_7 ck15_out7 0 {1.85f*cap_scale}
Cwire_ck15_7 ck15_out7 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_7 ck15b_out7 0 {1.64f*cap_scale}
Cwire_ck15b_7 ck15b_out7 0 {0.15f*cap_scale*wire_scale}
Cpin_ck_8 ck_out8 0 {0.52f*cap_scale}
Cwire_ck_8 ck_out8 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_8 ckb_out8 0 {0.49f*cap_scale}
Cwire_ckb_8 ckb_out8 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_8 ck3_out8 0 {0.38f*cap_scale}
Cwire_ck3_8 ck3_out8 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_8 ck3b_out8 0 {0.47f*cap_scale}
Cwire_ck3b_8 ck3b_out8 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_8 ck15_out8 0 {1.85f*cap_scale}
Cwire_ck15_8 ck15_out8 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_8 ck15b_out8 0 {1.64f*cap_scale}
Cwire_ck15b_8 ck15b_out8 0 {0.15f*cap_scale*wire_scale}
Cpin_ck_9 ck_out9 0 {0.52f*cap_scale}
Cwire_ck_9 ck_out9 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_9 ckb_out9 0 {0.49f*cap_scale}
Cwire_ckb_9 ckb_out9 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_9 ck3_out9 0 {0.38f*cap_scale}
Cwire_ck3_9 ck3_out9 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_9 ck3b_out9 0 {0.47f*cap_scale}
Cwire_ck3b_9 ck3b_out9 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_9 ck15_out9 0 {1.85f*cap_scale}
Cwire_ck15_9 ck15_out9 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_9 ck15b_out9 0 {1.64f*cap_scale}
Cwire_ck15b_9 ck15b_out9 0 {0.15f*cap_scale*wire_scale}
Cpin_ck_10 ck_out10 0 {0.52f*cap_scale}
Cwire_ck_10 ck_out10 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_10 ckb_out10 0 {0.49f*cap_scale}
Cwire_ckb_10 ckb_out10 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_10 ck3_out10 0 {0.38f*cap_scale}
Cwire_ck3_10 ck3_out10 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_10 ck3b_out10 0 {0.47f*cap_scale}
Cwire_ck3b_10 ck3b_out10 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_10 ck15_out10 0 {1.85f*cap_scale}
Cwire_ck15_10 ck15_out10 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_10 ck15b_out10 0 {1.64f*cap_scale}
Cwire_ck15b_10 ck15b_out10 0 {0.15f*cap_scale*wire_scale}
Cpin_ck_11 ck_out11 0 {0.52f*cap_scale}
Cwire_ck_11 ck_out11 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_11 ckb_out11 0 {0.49f*cap_scale}
Cwire_ckb_11 ckb_out11 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_11 ck3_out11 0 {0.38f*cap_scale}
Cwire_ck3_11 ck3_out11 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_11 ck3b_out11 0 {0.47f*cap_scale}
Cwire_ck3b_11 ck3b_out11 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_11 ck15_out11 0 {1.85f*cap_scale}
Cwire_ck15_11 ck15_out11 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_11 ck15b_out11 0 {1.64f*cap_scale}
Cwire_ck15b_11 ck15b_out11 0 {0.15f*cap_scale*wire_scale}
Cpin_ck_12 ck_out12 0 {0.52f*cap_scale}
Cwire_ck_12 ck_out12 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_12 ckb_out12 0 {0.49f*cap_scale}
Cwire_ckb_12 ckb_out12 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_12 ck3_out12 0 {0.38f*cap_scale}
Cwire_ck3_12 ck3_out12 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_12 ck3b_out12 0 {0.47f*cap_scale}
Cwire_ck3b_12 ck3b_out12 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_12 ck15_out12 0 {1.85f*cap_scale}
Cwire_ck15_12 ck15_out12 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_12 ck15b_out12 0 {1.64f*cap_scale}
Cwire_ck15b_12 ck15b_out12 0 {0.15f*cap_scale*wire_scale}
Cpin_ck_13 ck_out13 0 {0.52f*cap_scale}
Cwire_ck_13 ck_out13 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_13 ckb_out13 0 {0.49f*cap_scale}
Cwire_ckb_13 ckb_out13 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_13 ck3_out13 0 {0.38f*cap_scale}
Cwire_ck3_13 ck3_out13 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_13 ck3b_out13 0 {0.47f*cap_scale}
Cwire_ck3b_13 ck3b_out13 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_13 ck15_out13 0 {1.85f*cap_scale}
Cwire_ck15_13 ck15_out13 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_13 ck15b_out13 0 {1.64f*cap_scale}
Cwire_ck15b_13 ck15b_out13 0 {0.15f*cap_scale*wire_scale}
Cpin_ck_14 ck_out14 0 {0.52f*cap_scale}
Cwire_ck_14 ck_out14 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_14 ckb_out14 0 {0.49f*cap_scale}
Cwire_ckb_14 ckb_out14 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_14 ck3_out14 0 {0.38f*cap_scale}
Cwire_ck3_14 ck3_out14 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_14 ck3b_out14 0 {0.47f*cap_scale}
Cwire_ck3b_14 ck3b_out14 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_14 ck15_out14 0 {1.85f*cap_scale}
Cwire_ck15_14 ck15_out14 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_14 ck15b_out14 0 {1.64f*cap_scale}
Cwire_ck15b_14 ck15b_out14 0 {0.15f*cap_scale*wire_scale}
Cpin_ck_15 ck_out15 0 {0.52f*cap_scale}
Cwire_ck_15 ck_out15 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_15 ckb_out15 0 {0.49f*cap_scale}
Cwire_ckb_15 ckb_out15 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_15 ck3_out15 0 {0.38f*cap_scale}
Cwire_ck3_15 ck3_out15 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_15 ck3b_out15 0 {0.47f*cap_scale}
Cwire_ck3b_15 ck3b_out15 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_15 ck15_out15 0 {1.85f*cap_scale}
Cwire_ck15_15 ck15_out15 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_15 ck15b_out15 0 {1.64f*cap_scale}
Cwire_ck15b_15 ck15b_out15 0 {0.15f*cap_scale*wire_scale}
Cpin_ck_16 ck_out16 0 {0.52f*cap_scale}
Cwire_ck_16 ck_out16 0 {0.15f*cap_scale*wire_scale}
Cpin_ckb_16 ckb_out16 0 {0.49f*cap_scale}
Cwire_ckb_16 ckb_out16 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3_16 ck3_out16 0 {0.38f*cap_scale}
Cwire_ck3_16 ck3_out16 0 {0.15f*cap_scale*wire_scale}
Cpin_ck3b_16 ck3b_out16 0 {0.47f*cap_scale}
Cwire_ck3b_16 ck3b_out16 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15_16 ck15_out16 0 {1.85f*cap_scale}
Cwire_ck15_16 ck15_out16 0 {0.15f*cap_scale*wire_scale}
Cpin_ck15b_16 ck15b_out16 0 {1.64f*cap_scale}
Cwire_ck15b_16 ck15b_out16 0 {0.15f*cap_scale*wire_scale}

.options klu
.tran 1p 2700p 0 1p

.control
run
let vsup = v(vdd)[0]
let half = vsup/2
let low = 0.2*vsup
let high = 0.8*vsup
let tfinal = time[length(time) - 1]*1e12
echo sim_end_ps = $&tfinal
let failed = 0
let worst_skew = 0
let worst_edge = 0
let total_power = 0

* EVERY TAP OF EVERY CLOCK
* Edges after 1.3 ns, when every divided clock has settled, with delays from the spine input at half VDD.
let start = 1300e-12
let stop = 2650e-12
foreach clock ck ckb ck3 ck3b ck15 ck15b
  let rise = vector(17)*0
  let fall = vector(17)*0
  let duty = vector(17)*0
  let out = vector(17)*0
  let edge_rise = vector(17)*0
  let edge_fall = vector(17)*0
  let tin_rise = -1
  let tin_fall = -1
  let tin_next = -1
  meas tran tin_rise when v({$clock})=$&half rise=1 td=$&start
  meas tran tin_fall when v({$clock})=$&half fall=1 td=$&tin_rise
  meas tran tin_next when v({$clock})=$&half rise=1 td=$&tin_fall
  if tin_rise < 0 or tin_fall < tin_rise or tin_next < tin_fall or tin_next > stop
    let failed = failed + 1
  end
  let period = tin_next - tin_rise
  let tap = 0
  while tap < 17
    set k = "$&tap"
    let trise = -1
    let tfall = -1
    let tnext = -1
    let tout_rise = -1
    let tout_fall = -1
    let t20 = -1
    let t80 = -1
    let u80 = -1
    let u20 = -1
    meas tran trise when v({$clock}_tap{$k})=$&half rise=1 td=$&tin_rise
    meas tran tfall when v({$clock}_tap{$k})=$&half fall=1 td=$&tin_fall
    meas tran tnext when v({$clock}_tap{$k})=$&half rise=1 td=$&tin_next
    meas tran tout_rise when v({$clock}_out{$k})=$&half rise=1 td=$&tin_rise
    meas tran tout_fall when v({$clock}_out{$k})=$&half fall=1 td=$&tin_fall
    meas tran t20 when v({$clock}_tap{$k})=$&low rise=1 td=$&tin_rise
    meas tran t80 when v({$clock}_tap{$k})=$&high rise=1 td=$&tin_rise
    meas tran u80 when v({$clock}_tap{$k})=$&high fall=1 td=$&tin_fall
    meas tran u20 when v({$clock}_tap{$k})=$&low fall=1 td=$&tin_fall
    if trise < tin_rise or tfall < tin_fall or tnext < trise or tout_rise < trise or tout_fall < tfall or t80 < t20 or u20 < u80
      let failed = failed + 1
    end
    let rise[tap] = trise - tin_rise
    let fall[tap] = tfall - tin_fall
    let duty[tap] = 100*(tfall - trise)/(tnext - trise)
    let out[tap] = (tout_rise - tin_rise + tout_fall - tin_fall)/2
    let edge_rise[tap] = t80 - t20
    let edge_fall[tap] = u20 - u80
    let delay_ps = (rise[tap] + fall[tap])/2*1e12
    let duty_tap = duty[tap]
    let out_ps = out[tap]*1e12
    echo tap{$k}_{$clock}_ps = $&delay_ps
    echo tap{$k}_{$clock}_duty_percent = $&duty_tap
    echo out{$k}_{$clock}_ps = $&out_ps
    let tap = tap + 1
  end
  let skew = vecmax((rise + fall)/2) - vecmin((rise + fall)/2)
  let skew_ps = skew*1e12
  let skew_rise_ps = (vecmax(rise) - vecmin(rise))*1e12
  let skew_fall_ps = (vecmax(fall) - vecmin(fall))*1e12
  let out_skew_ps = (vecmax(out) - vecmin(out))*1e12
  let insertion_max_ps = vecmax((rise + fall)/2)*1e12
  let duty_min = vecmin(duty)
  let duty_max = vecmax(duty)
  let edge_rise_ps = vecmax(edge_rise)*1e12
  let edge_fall_ps = vecmax(edge_fall)*1e12
  if skew_ps > worst_skew
    let worst_skew = skew_ps
  end
  if edge_rise_ps > worst_edge
    let worst_edge = edge_rise_ps
  end
  if edge_fall_ps > worst_edge
    let worst_edge = edge_fall_ps
  end

  * power over whole periods of ck15, so every clock completes its cycles
  let tto = start + 666.67e-12
  meas tran supply avg i(vspine_{$clock}) from=$&start to=$&tto
  let power_uw = -supply*vsup*1e6
  let total_power = total_power + power_uw
  echo {$clock}_skew_ps = $&skew_ps
  echo {$clock}_skew_rise_ps = $&skew_rise_ps
  echo {$clock}_skew_fall_ps = $&skew_fall_ps
  echo {$clock}_out_skew_ps = $&out_skew_ps
  echo {$clock}_insertion_max_ps = $&insertion_max_ps
  echo {$clock}_duty_min_percent = $&duty_min
  echo {$clock}_duty_max_percent = $&duty_max
  echo {$clock}_edge_rise_max_ps = $&edge_rise_ps
  echo {$clock}_edge_fall_max_ps = $&edge_fall_ps
  echo {$clock}_power_uw = $&power_uw
end

* WHOLE SPINE
let tto = start + 666.67e-12
meas tran buffers avg i(vbuffers) from=$&start to=$&tto
let buffers_uw = -buffers*vsup*1e6
let spine_fj_per_bit = total_power*1e-6/12e9*1e15
let buffers_fj_per_bit = buffers_uw*1e-6/12e9*1e15
echo failed_measures = $&failed
echo tap_skew_ps = $&worst_skew
echo tap_edge_max_ps = $&worst_edge
echo spine_power_uw = $&total_power
echo spine_fj_per_bit = $&spine_fj_per_bit
echo buffers_power_uw = $&buffers_uw
echo buffers_fj_per_bit = $&buffers_fj_per_bit
if failed > 0
  quit 1
end
.endc
.end
