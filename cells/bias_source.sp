.subckt bias_source vbn vbp vdd vss

* REPLICA OF ONE PAIR SIDE
* vbn is the gate of a replica of the input device and its tail, with the input at vdd/2 as the termination sets it, so every pre-amplifier tail carries twice the reference current although the tail runs in triode.
Rn vdd vbn {14k*res_scale} $ about 19 uA at typical, 16 at slow and 23 at fast
Rtop vdd vmid {100k*res_scale}
Rbottom vmid vss {100k*res_scale}
Nbin vbn vmid vs vss nmos_slvt l=20n nfin=4 $ half the input device, devices.csv typical nmos_slvt vgs=0.275: 5.1 uA a fin
Nbt vs vbn vss vss nmos_slvt l=20n nfin=2 $ half the tail device, devices.csv typical nmos_slvt vgs=0.425: 18.8 uA a fin saturated, in triode here

* PMOS BIAS
Rp vbp vss {60k*res_scale} $ about 5 uA at typical
Nbp vbp vbp vdd vdd pmos_slvt l=20n nfin=1 $ devices.csv typical pmos_slvt vgs=0.275: 3.6 uA a fin

* WIRE LOAD
Cw_vmid vmid vss {0.15f*cap_scale*wire_scale}
Cw_vs vs vss {0.15f*cap_scale*wire_scale}
.ends bias_source
