rx_demux check: two SAFFs and the demultiplexer on a 12 Gb/s PRBS7 stream

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../cells/rx_saff.sp
.include ../cells/rx_demux.sp
.include ../cells/rx_divider.sp
.param vdd=0.70 res_scale=1 cap_scale=1 coupling_scale=1 wire_scale=1
.temp 25

.param period=166.667p ui=83.333p edge=20p tfirst=241.667p

.subckt demux_tb_inv a y vdd vss nf=2
Np y a vdd vdd pmos_slvt l=20n nfin={nf}
Nn y a vss vss nmos_slvt l=20n nfin={nf}
.ends demux_tb_inv

* SUPPLIES
Vdd vdd 0 {vdd}
Vdemux vdd_demux 0 {vdd}

* CLOCKS
* ck rises at the centre of every even bit at the source.
Vck ck_src 0 PULSE(0 {vdd} {tfirst-edge/2} {edge} {edge} {period/2-edge} {period})
Vckb ckb_src 0 PULSE({vdd} 0 {tfirst-edge/2} {edge} {edge} {period/2-edge} {period})
Rck ck_src ck_r {100*res_scale}
Rckb ckb_src ckb_r {100*res_scale}
Xck1 ck_r ck_i vdd 0 demux_tb_inv nf=4
Xck2 ck_i ck vdd 0 demux_tb_inv nf=8
Xckb1 ckb_r ckb_i vdd 0 demux_tb_inv nf=4
Xckb2 ckb_i ckb vdd 0 demux_tb_inv nf=8

* DIVIDER
* Reset is held until before the first clock edge.
Vrst rst_src 0 PWL(0 {vdd} 150p {vdd} 170p 0)
Rrst rst_src rst {100*res_scale}
Xdivider ck ckb rst ck3_out ck3b ck15_out ck15b vdd 0 rx_divider
Vick3 ck3_out ck3 0
Vick15 ck15_out ck15 0

* DATA, PRBS7 AT 12 GB/S
Vd d_src 0 PWL(
+ 0.000p {0} 689.998p {0} 709.998p {vdd} 773.331p {vdd} 793.331p {0} 1189.996p {0}
+ 1209.996p {vdd} 1356.662p {vdd} 1376.662p {0} 1689.994p {0} 1709.994p {vdd} 1773.327p {vdd}
+ 1793.327p {0} 1856.660p {0} 1876.660p {vdd} 1939.993p {vdd} 1959.993p {0} 2189.992p {0}
+ 2209.992p {vdd} 2523.324p {vdd} 2543.324p {0} 2689.990p {0} 2709.990p {vdd} 2773.323p {vdd}
+ 2793.323p {0} 3023.322p {0} 3043.322p {vdd} 3106.655p {vdd} 3126.655p {0} 3189.988p {0}
+ 3209.988p {vdd} 3356.654p {vdd} 3376.654p {0} 3523.320p {0} 3543.320p {vdd} 3773.319p {vdd}
+ 3793.319p {0} 3856.652p {0} 3876.652p {vdd} 3939.985p {vdd} 3959.985p {0} 4023.318p {0}
+ 4043.318p {vdd} 4106.651p {vdd} 4126.651p {0} 4273.317p {0} 4293.317p {vdd} 4689.982p {vdd}
+ 4709.982p {0} 4773.315p {0} 4793.315p {vdd} 4856.648p {vdd} 4876.648p {0} 5189.980p {0}
+ 5209.980p {vdd} 5439.979p {vdd} 5459.979p {0} 5689.978p {0} 5709.978p {vdd} 5773.311p {vdd}
+ 5793.311p {0} 5939.977p {0} 5959.977p {vdd} 6023.310p {vdd} 6043.310p {0} 6189.976p {0}
+ 6209.976p {vdd} 6356.642p {vdd} 6376.642p {0} 6439.975p {0} 6459.975p {vdd} 6606.641p {vdd}
+ 6626.641p {0} 6689.974p {0} 6709.974p {vdd} 6773.307p {vdd} 6793.307p {0} 6856.640p {0}
+ 6876.640p {vdd} 7023.306p {vdd} 7043.306p {0} 7106.639p {0} 7126.639p {vdd} 7439.971p {vdd}
+ 7459.971p {0} 7523.304p {0} 7543.304p {vdd} 7689.970p {vdd} 7709.970p {0} 7939.969p {0}
+ 7959.969p {vdd} 8106.635p {vdd} 8126.635p {0} 8189.968p {0} 8209.968p {vdd} 8273.301p {vdd}
+ 8293.301p {0} 8439.967p {0} 8459.967p {vdd} 8523.300p {vdd} 8543.300p {0} 8606.633p {0}
+ 8626.633p {vdd} 8856.632p {vdd} 8876.632p {0} 8939.965p {0} 8959.965p {vdd} 9189.964p {vdd}
+ 9209.964p {0} 9356.630p {0} 9376.630p {vdd} 9523.296p {vdd} 9543.296p {0} 9689.962p {0}
+ 9709.962p {vdd} 9773.295p {vdd} 9793.295p {0} 9856.628p {0} 9876.628p {vdd} 9939.961p {vdd}
+ 9959.961p {0} 10023.294p {0} 10043.294p {vdd} 10106.627p {vdd} 10126.627p {0} 10189.960p {0}
+ 10209.960p {vdd}
+ )
Vdb db_src 0 PWL(
+ 0.000p {vdd} 689.998p {vdd} 709.998p {0} 773.331p {0} 793.331p {vdd} 1189.996p {vdd}
+ 1209.996p {0} 1356.662p {0} 1376.662p {vdd} 1689.994p {vdd} 1709.994p {0} 1773.327p {0}
+ 1793.327p {vdd} 1856.660p {vdd} 1876.660p {0} 1939.993p {0} 1959.993p {vdd} 2189.992p {vdd}
+ 2209.992p {0} 2523.324p {0} 2543.324p {vdd} 2689.990p {vdd} 2709.990p {0} 2773.323p {0}
+ 2793.323p {vdd} 3023.322p {vdd} 3043.322p {0} 3106.655p {0} 3126.655p {vdd} 3189.988p {vdd}
+ 3209.988p {0} 3356.654p {0} 3376.654p {vdd} 3523.320p {vdd} 3543.320p {0} 3773.319p {0}
+ 3793.319p {vdd} 3856.652p {vdd} 3876.652p {0} 3939.985p {0} 3959.985p {vdd} 4023.318p {vdd}
+ 4043.318p {0} 4106.651p {0} 4126.651p {vdd} 4273.317p {vdd} 4293.317p {0} 4689.982p {0}
+ 4709.982p {vdd} 4773.315p {vdd} 4793.315p {0} 4856.648p {0} 4876.648p {vdd} 5189.980p {vdd}
+ 5209.980p {0} 5439.979p {0} 5459.979p {vdd} 5689.978p {vdd} 5709.978p {0} 5773.311p {0}
+ 5793.311p {vdd} 5939.977p {vdd} 5959.977p {0} 6023.310p {0} 6043.310p {vdd} 6189.976p {vdd}
+ 6209.976p {0} 6356.642p {0} 6376.642p {vdd} 6439.975p {vdd} 6459.975p {0} 6606.641p {0}
+ 6626.641p {vdd} 6689.974p {vdd} 6709.974p {0} 6773.307p {0} 6793.307p {vdd} 6856.640p {vdd}
+ 6876.640p {0} 7023.306p {0} 7043.306p {vdd} 7106.639p {vdd} 7126.639p {0} 7439.971p {0}
+ 7459.971p {vdd} 7523.304p {vdd} 7543.304p {0} 7689.970p {0} 7709.970p {vdd} 7939.969p {vdd}
+ 7959.969p {0} 8106.635p {0} 8126.635p {vdd} 8189.968p {vdd} 8209.968p {0} 8273.301p {0}
+ 8293.301p {vdd} 8439.967p {vdd} 8459.967p {0} 8523.300p {0} 8543.300p {vdd} 8606.633p {vdd}
+ 8626.633p {0} 8856.632p {0} 8876.632p {vdd} 8939.965p {vdd} 8959.965p {0} 9189.964p {0}
+ 9209.964p {vdd} 9356.630p {vdd} 9376.630p {0} 9523.296p {0} 9543.296p {vdd} 9689.962p {vdd}
+ 9709.962p {0} 9773.295p {0} 9793.295p {vdd} 9856.628p {vdd} 9876.628p {0} 9939.961p {0}
+ 9959.961p {vdd} 10023.294p {vdd} 10043.294p {0} 10106.627p {0} 10126.627p {vdd} 10189.960p {vdd}
+ 10209.960p {0}
+ )
Rd d_src d_r {100*res_scale}
Rdb db_src db_r {100*res_scale}
Xd1 d_r d_i vdd 0 demux_tb_inv nf=2
Xd2 d_i d vdd 0 demux_tb_inv nf=4
Xdb1 db_r db_i vdd 0 demux_tb_inv nf=2
Xdb2 db_i db vdd 0 demux_tb_inv nf=4

* SAMPLERS
Xeven d db ck even evenb vdd 0 rx_saff
Xodd d db ckb odd oddb vdd 0 rx_saff

* DEVICE UNDER TEST
Xdemux even odd ck3 ck3b ck15 ck15b q0 q1 q2 q3 q4 q5 q6 q7 vdd_demux 0 rx_demux

* LOAD
* One standard-cell flop data input on each output, taken as 1 fF.
Cq0 q0 0 {1f*cap_scale}
Cq1 q1 0 {1f*cap_scale}
Cq2 q2 0 {1f*cap_scale}
Cq3 q3 0 {1f*cap_scale}
Cq4 q4 0 {1f*cap_scale}
Cq5 q5 0 {1f*cap_scale}
Cq6 q6 0 {1f*cap_scale}
Cq7 q7 0 {1f*cap_scale}

.control
* The operating point of the latches and the divider does not converge, so the
* run starts from all nodes at zero with the divider in reset.
tran 1p 11.2n 0 1p uic
let vhalf = v(vdd)[0]/2
set vhalf = "$&vhalf"
let tstop = 11.2e-9
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
let nbits = length(bits)

* FIRST SAMPLING EDGE
* Bit 0 is sampled by the first rising edge of ck at the even SAFF.
meas tran tck0 when v(ck)=$vhalf rise=1

* WORDS
* Each word is read half a ck15 period after a rising edge of ck15, for the
* edges after 1.2 ns, when the divider is out of reset and the pipeline is full.
* The first word found in the sent stream fixes the alignment and every later
* word must follow it. A word found nowhere counts as 8 errors.
meas tran t15a when v(ck15)=$vhalf rise=1 td=1.2n
meas tran t15b when v(ck15)=$vhalf rise=2 td=1.2n
let half = (t15b - t15a)/2
let errors = 0
let words = 0
let aligned = 0
let start = -1
let latency_first = 0
let tcq = 0
let previous = 0
let k = 1
let done = 0
while done = 0
  let t15 = 0
  meas tran t15 when v(ck15)=$vhalf rise=$&k td=1.2n
  let tread = t15 + half
  if tread gt tstop - 20p
    let done = 1
  else
    let word = vector(8)
    foreach i 0 1 2 3 4 5 6 7
      let level = 0
      meas tran level find v(q$i) at=$&tread
      let word[$i] = level gt vhalf
    end
    if start lt 0
      let m = 0
      while m lt nbits - 8
        let mismatch = 0
        foreach i 0 1 2 3 4 5 6 7
          let mismatch = mismatch + abs(word[$i] - bits[m + $i])
        end
        if mismatch = 0
          let start = m
          let m = nbits
        end
        let m = m + 1
      end
      if start ge 0
        let latency_first = t15 - (tck0 + start*83.333p)
      end
    end
    if start lt 0
      let errors = errors + 8
      let words = words + 1
    else
      let first = start + 8*aligned
      if first + 7 lt nbits
        foreach i 0 1 2 3 4 5 6 7
          let errors = errors + abs(word[$i] - bits[first + $i])
        end
        if (tcq eq 0) and (aligned gt 0) and (word[0] ne previous)
          meas tran tq0 when v(q0)=$vhalf cross=1 td=$&t15
          let tcq = tq0 - t15
        end
        let previous = word[0]
        echo word $&words at $&t15 from bit $&first is $&word
        let words = words + 1
        let aligned = aligned + 1
      else
        let done = 1
      end
    end
  end
  let k = k + 1
  if k gt 40
    let done = 1
  end
end

* A short or aborted run counts every missing word of the 8 required as errors.
if words lt 8
  let errors = errors + 8*(8 - words)
end

* LATENCY
* From the SAFF clock edge that samples a bit to its demultiplexer output,
* with ck15 to q taken on q0 at the first word where q0 switches.
let latency_oldest = latency_first + tcq
let latency_newest = latency_oldest - 7*83.333p

* POWER
let tfrom = t15a
let tto = t15a + 8*2*half
meas tran idemux avg i(vdemux) from=$&tfrom to=$&tto
let power = -idemux*v(vdd)[0]

* CLOCK INPUT CAPACITANCE
* Charge drawn through the pin's ammeter on one rising edge, divided by vdd.
meas tran t3 when v(ck3)=$vhalf rise=4
let tfrom = t3 - 30p
let tto = t3 + 30p
meas tran q3 integ i(vick3) from=$&tfrom to=$&tto
let cin_ck3 = q3/v(vdd)[0]
let tfrom = t15a - 30p
let tto = t15a + 30p
meas tran q15 integ i(vick15) from=$&tfrom to=$&tto
let cin_ck15 = q15/v(vdd)[0]

* RESULTS
echo "words_checked = $&words"
echo "first_bit_index = $&start"
echo "demux_errors = $&errors"
echo "ck15_to_q = $&tcq"
echo "latency_q0 = $&latency_oldest"
echo "latency_q7 = $&latency_newest"
echo "power = $&power"
echo "cin_ck3 = $&cin_ck3"
echo "cin_ck15 = $&cin_ck15"
.endc
.end
