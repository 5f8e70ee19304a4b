riceye monitor clock minus I clock at the slicer pins against hcode

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}
Iref vbench iref 20u
Xbias iref nbias nref vmid vdd vss bias_gen

* BENCH CLOCKS
* As the lane bench drives them: 0.3 V single ended about 0.5 V, 25 ps edges, 50 ohm,
* Q a quarter period behind I. ckip crosses its midpoint at 12.5 ps.
Vckip ckip_o 0 pulse(0.35 0.65 0 25p 25p 58.333p 166.667p)
Rckip ckip_o ckip 50
Vckin ckin_o 0 pulse(0.65 0.35 0 25p 25p 58.333p 166.667p)
Rckin ckin_o ckin 50
Vckqp ckqp_o 0 pulse(0.35 0.65 41.667p 25p 25p 58.333p 166.667p)
Rckqp ckqp_o ckqp 50
Vckqn ckqn_o 0 pulse(0.65 0.35 41.667p 25p 25p 58.333p 166.667p)
Rckqn ckqn_o ckqn 50

* CODES
* For pi_code 0, 21 and 42 in turn: a settling slot at hcode 0, then hcode 0, 8, 16, 24, 32,
* 40, 48, 56 and 63. Each slot holds two clock periods from 600.000p on; Q takes pi_code + 16.
Vpi5 pi5 0 pwl(0.000p 0 7266.667p 0 7286.667p {vdd})
Vpi4 pi4 0 pwl(0.000p 0 3933.333p 0 3953.333p {vdd})
Vpi3 pi3 0 pwl(0.000p 0 3933.333p 0 3953.333p {vdd})
Vpi2 pi2 0 pwl(0.000p 0 3933.333p 0 3953.333p {vdd})
Vpi1 pi1 0 pwl(0.000p 0 3933.333p 0 3953.333p {vdd})
Vpi0 pi0 0 pwl(0.000p 0 3933.333p 0 3953.333p {vdd})
Vpq5 pq5 0 pwl(0.000p 0 3933.333p 0 3953.333p {vdd})
Vpq4 pq4 0 pwl(0.000p {vdd} 7266.667p {vdd} 7286.667p 0)
Vpq3 pq3 0 pwl(0.000p {vdd} 3933.333p {vdd} 3953.333p 0)
Vpq2 pq2 0 pwl(0.000p 0 3933.333p 0 3953.333p {vdd})
Vpq1 pq1 0 pwl(0.000p 0 3933.333p 0 3953.333p {vdd})
Vpq0 pq0 0 pwl(0.000p 0 3933.333p 0 3953.333p {vdd})
Vh5 h5 0 pwl(0.000p 0 2266.667p 0 2286.667p {vdd} 3933.333p {vdd} 3953.333p 0 5600.000p 0 5620.000p {vdd} 7266.667p {vdd} 7286.667p 0 8933.333p 0 8953.333p {vdd})
Vh4 h4 0 pwl(0.000p 0 1600.000p 0 1620.000p {vdd} 2933.333p {vdd} 2953.333p 0 4933.333p 0 4953.333p {vdd} 6266.667p {vdd} 6286.667p 0 8266.667p 0 8286.667p {vdd} 9600.000p {vdd} 9620.000p 0)
Vh3 h3 0 pwl(0.000p 0 1266.667p 0 1286.667p {vdd} 1933.333p {vdd} 1953.333p 0 2600.000p 0 2620.000p {vdd} 3266.667p {vdd} 3286.667p 0 4600.000p 0 4620.000p {vdd} 5266.667p {vdd} 5286.667p 0 5933.333p 0 5953.333p {vdd} 6600.000p {vdd} 6620.000p 0 7933.333p 0 7953.333p {vdd} 8600.000p {vdd} 8620.000p 0 9266.667p 0 9286.667p {vdd} 9933.333p {vdd} 9953.333p 0)
Vh2 h2 0 pwl(0.000p 0 1266.667p 0 1286.667p {vdd} 1600.000p {vdd} 1620.000p 0 1933.333p 0 1953.333p {vdd} 2266.667p {vdd} 2286.667p 0 2600.000p 0 2620.000p {vdd} 2933.333p {vdd} 2953.333p 0 3266.667p 0 3286.667p {vdd} 3600.000p {vdd} 3620.000p 0 4600.000p 0 4620.000p {vdd} 4933.333p {vdd} 4953.333p 0 5266.667p 0 5286.667p {vdd} 5600.000p {vdd} 5620.000p 0 5933.333p 0 5953.333p {vdd} 6266.667p {vdd} 6286.667p 0 6600.000p 0 6620.000p {vdd} 6933.333p {vdd} 6953.333p 0 7933.333p 0 7953.333p {vdd} 8266.667p {vdd} 8286.667p 0 8600.000p 0 8620.000p {vdd} 8933.333p {vdd} 8953.333p 0 9266.667p 0 9286.667p {vdd} 9600.000p {vdd} 9620.000p 0 9933.333p 0 9953.333p {vdd} 10266.667p {vdd} 10286.667p 0)
Vh1 h1 0 0
Vh0 h0 0 0

* LANE CLOCK PATH
Xclkrx ckip ckin ckqp ckqn ci_p ci_n cq_p cq_n nbias vdd vss clk_rx
Xpi_i ci_p ci_n cq_p cq_n pi5 pi4 pi3 pi2 pi1 pi0 pii_p pii_n nbias vdd vss pi_core
Xpi_q ci_p ci_n cq_p cq_n pq5 pq4 pq3 pq2 pq1 pq0 piq_p piq_n nbias vdd vss pi_core
Xbuf_i pii_p pii_n clki clkib vdd vss cml2cmos
Xpi_m pii_p pii_n piq_p piq_n h5 h4 h3 h2 h1 h0 pim_p pim_n nbias vdd vss pi_core
Xbuf_m pim_p pim_n clkm clkmb vdd vss cml2cmos
Cdummy_m clkmb vss {6f*cscale}
* The Q buffer stands as a capacitor, 1.5 fF a pin.
Cbufq_p piq_p vss {1.5f*cscale}
Cbufq_n piq_n vss {1.5f*cscale}

* DECISION-PIN LOADS
* Each buffer output drives a slicer clock pin (4 fF), a divider and a demultiplexer
* (1.5 fF each) and 2 fF of wire.
Cpin_clki clki vss {9f*cscale}
Cpin_clkib clkib vss {9f*cscale}
Cpin_clkm clkm vss {9f*cscale}
Cw_ci_p ci_p vss {0.15f*cscale}
Cw_ci_n ci_n vss {0.15f*cscale}
Cw_cq_p cq_p vss {0.15f*cscale}
Cw_cq_n cq_n vss {0.15f*cscale}
Cw_pii_p pii_p vss {0.15f*cscale}
Cw_pii_n pii_n vss {0.15f*cscale}
Cw_piq_p piq_p vss {0.15f*cscale}
Cw_piq_n piq_n vss {0.15f*cscale}
Cw_pim_p pim_p vss {0.15f*cscale}
Cw_pim_n pim_n vss {0.15f*cscale}
Cw_clki clki vss {0.15f*cscale}
Cw_clkib clkib vss {0.15f*cscale}
Cw_clkm clkm vss {0.15f*cscale}
Cw_clkmb clkmb vss {0.15f*cscale}
Cw_nbias nbias vss {0.15f*cscale}
Cw_nref nref vss {0.15f*cscale}
Cw_vmid vmid vss {0.15f*cscale}

.options rshunt=1e10
.control
tran 1p 10600.000p 0 5p
write pi_monitor.raw v(clki) v(clkm)
.endc
