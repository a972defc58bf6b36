.subckt rx_saff d db ck q qb vdd vss

* STRONGARM LATCH
Ntail tail ck vss vss nmos_slvt l=20n nfin=8 $ devices.csv typical nmos_slvt vgs=0.7: 42 uA a fin, 340 uA to discharge the latch in a few ps
Nind x1 d tail vss nmos_slvt l=20n nfin=4 $ devices.csv typical nmos_slvt vgs=0.35: gm/ID 8.2, 94 uS a fin for a small differential, cgg 47 aF a fin
Ninb x2 db tail vss nmos_slvt l=20n nfin=4 $ devices.csv typical nmos_slvt vgs=0.35: gm/ID 8.2, 94 uS a fin, cgg 47 aF a fin
Nlatn outn outp x1 vss nmos_slvt l=20n nfin=3 $ devices.csv typical nmos_slvt vgs=0.5: 96 uS a fin of regeneration
Nlatp outp outn x2 vss nmos_slvt l=20n nfin=3 $ devices.csv typical nmos_slvt vgs=0.5: 96 uS a fin of regeneration
Npcross_n outn outp vdd vdd pmos_slvt l=20n nfin=2 $ devices.csv typical pmos_slvt vgs=0.5: 81 uS a fin
Npcross_p outp outn vdd vdd pmos_slvt l=20n nfin=2 $ devices.csv typical pmos_slvt vgs=0.5: 81 uS a fin

* PRECHARGE
Npre_n outn ck vdd vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin=2 extra 1 fF: 9.6 ps, well inside the low half period
Npre_p outp ck vdd vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin=2 extra 1 fF: 9.6 ps
Npre_x1 x1 ck vdd vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin=1 extra 0: 5.3 ps
Npre_x2 x2 ck vdd vdd pmos_slvt l=20n nfin=1 $ fo4.csv typical slvt nfin=1 extra 0: 5.3 ps

* NAND SR LATCH
* The transistors gated by outn and outp sit at the foot of the stacks. Their gate
* load then no longer depends on the stored state, which otherwise gave the latch
* about 10 mV of hysteresis.
Npset q outn vdd vdd pmos_slvt l=20n nfin=3 $ fo4.csv typical slvt nfin=4 extra 1 fF: 7.5 ps
Nphold q qb vdd vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin=2 extra 1 fF: 9.6 ps
Nnset sq outn vss vss nmos_slvt l=20n nfin=4 $ stack of two, fo4.csv typical slvt nfin=2 extra 1 fF: 9.6 ps
Nnhold q qb sq vss nmos_slvt l=20n nfin=4 $ stack of two, fo4.csv typical slvt nfin=2 extra 1 fF: 9.6 ps
Npreset qb outp vdd vdd pmos_slvt l=20n nfin=3 $ fo4.csv typical slvt nfin=4 extra 1 fF: 7.5 ps
Nphold_b qb q vdd vdd pmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin=2 extra 1 fF: 9.6 ps
Nnreset sqb outp vss vss nmos_slvt l=20n nfin=4 $ stack of two, fo4.csv typical slvt nfin=2 extra 1 fF: 9.6 ps
Nnhold_b qb q sqb vss nmos_slvt l=20n nfin=4 $ stack of two, fo4.csv typical slvt nfin=2 extra 1 fF: 9.6 ps

* WIRE LOAD
Cw_tail tail vss {0.15f*cap_scale*wire_scale}
Cw_x1 x1 vss {0.15f*cap_scale*wire_scale}
Cw_x2 x2 vss {0.15f*cap_scale*wire_scale}
Cw_outn outn vss {0.15f*cap_scale*wire_scale}
Cw_outp outp vss {0.15f*cap_scale*wire_scale}
Cw_sq sq vss {0.15f*cap_scale*wire_scale}
Cw_sqb sqb vss {0.15f*cap_scale*wire_scale}
.ends rx_saff
