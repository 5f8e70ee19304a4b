bias_gen and the divider chain from a 100 ns supply ramp with the clocks running
* The corner's header, the cells and the DIVIDERS section of rx_lane are placed after this
* title line by startup.py.

* SUPPLY
Vramp vsrc 0 PWL(0 0 100n {vdd})
Rsource vsrc vpkg 1
Lpackage vpkg vdd 1n
Cdecouple vdd vss {50p*cscale}
Vss vss 0 0

* BIAS AND ITS LOADS
Vbench vbench 0 PWL(0 0 100n {vdd})
Iref vbench iref PWL(0 0 100n 20u)
Xbias iref nbias nref vmid_unused vdd vss bias_gen
Ntail tdrain nbias vss vss nmos_rvt l=20n nfin=4 m=25 ; a CTLE2-sized tail on nbias
Rtail vdd tdrain {400*rscale} ; about 0.2 V of Vds once running
Cl_nbias nbias vss {200f*cscale} ; gates of the other CML tails and the route
Vcode_on code_on vss PWL(0 0 100n {vdd}) ; icode 25 from reset, bits 4, 3 and 0 set
Xidac vss code_on code_on vss vss code_on nref iout vdd vss idac ; the lane's only other gate load on nref
Rstring vdd iout {2k*rscale} ; the RDAC string and the CTLE2 load above it, lumped
Cw_nbias nbias vss {0.15f*cscale}
Cw_nref nref vss {0.15f*cscale}
Cw_tdrain tdrain vss {0.15f*cscale}
Cw_iout iout vss {0.15f*cscale}

* CLOCKS
* Bench clocks at 6 GHz from the start, each squared by two inverters on the ramping supply,
* so a clock pin never swings beyond the supply. M runs with I (hcode 0).
.subckt clock_buffer in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2
Nn2 out mid vss vss nmos_lvt l=20n nfin=4
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4
Cw_mid mid vss {0.15f*cscale}
.ends clock_buffer
Vck_i ck_i 0 PULSE(0 {vdd} 0.1n 15p 15p 68.33p 166.6667p)
Vck_q ck_q 0 PULSE(0 {vdd} 0.141667n 15p 15p 68.33p 166.6667p)
Vck_ib ck_ib 0 PULSE(0 {vdd} 0.183333n 15p 15p 68.33p 166.6667p)
Vck_qb ck_qb 0 PULSE(0 {vdd} 0.225n 15p 15p 68.33p 166.6667p)
Vck_m ck_m 0 PULSE(0 {vdd} 0.1n 15p 15p 68.33p 166.6667p)
Rck_i ck_i ckin_i 100
Rck_q ck_q ckin_q 100
Rck_ib ck_ib ckin_ib 100
Rck_qb ck_qb ckin_qb 100
Rck_m ck_m ckin_m 100
Xbuf_i ckin_i clki vdd vss clock_buffer
Xbuf_q ckin_q clkq vdd vss clock_buffer
Xbuf_ib ckin_ib clkib vdd vss clock_buffer
Xbuf_qb ckin_qb clkqb vdd vss clock_buffer
Xbuf_m ckin_m clkm vdd vss clock_buffer
Cw_clki clki vss {0.15f*cscale}
Cw_clkq clkq vss {0.15f*cscale}
Cw_clkib clkib vss {0.15f*cscale}
Cw_clkqb clkqb vss {0.15f*cscale}
Cw_clkm clkm vss {0.15f*cscale}

* POWER-ON RESET
* rst_n is released 30 ns after the ramp ends, once the supply has settled.
Vrst rst_src 0 PWL(0 0 130n 0 130.02n {vdd})
Rrst rst_src rst_n 100
Cw_rst_n rst_n vss {0.15f*cscale}

* DIVIDER LOADS
* Each div4 drives one demultiplexer and clk1p5 drives all five.
Cl_div_i div_i vss {1f*cscale}
Cl_div_q div_q vss {1f*cscale}
Cl_div_ib div_ib vss {1f*cscale}
Cl_div_qb div_qb vss {1f*cscale}
Cl_div_m div_m vss {1f*cscale}
Cl_clk1p5 clk1p5 vss {3f*cscale}

* The dynamic flops need steps of 2 ps or less while the clocks run.
.options rshunt=1e10 method=gear
.tran 1p 138n 0 2p

.control
set filetype=binary
run
write startup_dividers.raw v(vdd) v(nbias) v(xbias.nsrc) v(rst_n) v(clki) v(div_i) v(div_q) v(div_ib) v(div_qb) v(div_m) v(clk1p5)
meas tran vdd_end find v(vdd) at=137n
meas tran core_source_end find v(xbias.nsrc) at=137n
meas tran nbias_end find v(nbias) at=137n
let half = vdd_end / 2

* DIVIDERS HELD IN RESET
meas tran div_i_before max v(div_i) from=110n to=130n
meas tran div_q_before max v(div_q) from=110n to=130n
meas tran div_ib_before max v(div_ib) from=110n to=130n
meas tran div_qb_before max v(div_qb) from=110n to=130n
meas tran div_m_before max v(div_m) from=110n to=130n

* FIRST DIV4 EDGES AFTER RELEASE
meas tran div_i_first when v(div_i)=$&half rise=1 from=130n
meas tran div_q_first when v(div_q)=$&half rise=1 from=130n
meas tran div_ib_first when v(div_ib)=$&half rise=1 from=130n
meas tran div_qb_first when v(div_qb)=$&half rise=1 from=130n
meas tran div_m_first when v(div_m)=$&half rise=1 from=130n
meas tran div_i_second when v(div_i)=$&half rise=2 from=130n
meas tran div_m_second when v(div_m)=$&half rise=2 from=130n
.endc
