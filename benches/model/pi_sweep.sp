riceye I clock at the slicer pin against pi_code, with the Q core beside it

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
* pi_code 0 to 63 and then 0 again, each held two clock periods from 600.000p on; Q takes pi_code + 16.
Vpi5 pi5 0 pwl(0.000p 0 11266.667p 0 11286.667p {vdd} 21933.333p {vdd} 21953.333p 0)
Vpi4 pi4 0 pwl(0.000p 0 5933.333p 0 5953.333p {vdd} 16600.000p {vdd} 16620.000p 0)
Vpi3 pi3 0 pwl(0.000p 0 3266.667p 0 3286.667p {vdd} 8600.000p {vdd} 8620.000p 0 13933.333p 0 13953.333p {vdd} 19266.667p {vdd} 19286.667p 0)
Vpi2 pi2 0 pwl(0.000p 0 1933.333p 0 1953.333p {vdd} 4600.000p {vdd} 4620.000p 0 7266.667p 0 7286.667p {vdd} 9933.333p {vdd} 9953.333p 0 12600.000p 0 12620.000p {vdd} 15266.667p {vdd} 15286.667p 0 17933.333p 0 17953.333p {vdd} 20600.000p {vdd} 20620.000p 0)
Vpi1 pi1 0 pwl(0.000p 0 1266.667p 0 1286.667p {vdd} 2600.000p {vdd} 2620.000p 0 3933.333p 0 3953.333p {vdd} 5266.667p {vdd} 5286.667p 0 6600.000p 0 6620.000p {vdd} 7933.333p {vdd} 7953.333p 0 9266.667p 0 9286.667p {vdd} 10600.000p {vdd} 10620.000p 0 11933.333p 0 11953.333p {vdd} 13266.667p {vdd} 13286.667p 0 14600.000p 0 14620.000p {vdd} 15933.333p {vdd} 15953.333p 0 17266.667p 0 17286.667p {vdd} 18600.000p {vdd} 18620.000p 0 19933.333p 0 19953.333p {vdd} 21266.667p {vdd} 21286.667p 0)
Vpi0 pi0 0 pwl(0.000p 0 933.333p 0 953.333p {vdd} 1600.000p {vdd} 1620.000p 0 2266.667p 0 2286.667p {vdd} 2933.333p {vdd} 2953.333p 0 3600.000p 0 3620.000p {vdd} 4266.667p {vdd} 4286.667p 0 4933.333p 0 4953.333p {vdd} 5600.000p {vdd} 5620.000p 0 6266.667p 0 6286.667p {vdd} 6933.333p {vdd} 6953.333p 0 7600.000p 0 7620.000p {vdd} 8266.667p {vdd} 8286.667p 0 8933.333p 0 8953.333p {vdd} 9600.000p {vdd} 9620.000p 0 10266.667p 0 10286.667p {vdd} 10933.333p {vdd} 10953.333p 0 11600.000p 0 11620.000p {vdd} 12266.667p {vdd} 12286.667p 0 12933.333p 0 12953.333p {vdd} 13600.000p {vdd} 13620.000p 0 14266.667p 0 14286.667p {vdd} 14933.333p {vdd} 14953.333p 0 15600.000p 0 15620.000p {vdd} 16266.667p {vdd} 16286.667p 0 16933.333p 0 16953.333p {vdd} 17600.000p {vdd} 17620.000p 0 18266.667p 0 18286.667p {vdd} 18933.333p {vdd} 18953.333p 0 19600.000p 0 19620.000p {vdd} 20266.667p {vdd} 20286.667p 0 20933.333p 0 20953.333p {vdd} 21600.000p {vdd} 21620.000p 0)
Vpq5 pq5 0 pwl(0.000p 0 5933.333p 0 5953.333p {vdd} 16600.000p {vdd} 16620.000p 0)
Vpq4 pq4 0 pwl(0.000p {vdd} 11266.667p {vdd} 11286.667p 0 21933.333p 0 21953.333p {vdd})
Vpq3 pq3 0 pwl(0.000p {vdd} 3266.667p {vdd} 3286.667p 0 8600.000p 0 8620.000p {vdd} 13933.333p {vdd} 13953.333p 0 19266.667p 0 19286.667p {vdd})
Vpq2 pq2 0 pwl(0.000p 0 1933.333p 0 1953.333p {vdd} 4600.000p {vdd} 4620.000p 0 7266.667p 0 7286.667p {vdd} 9933.333p {vdd} 9953.333p 0 12600.000p 0 12620.000p {vdd} 15266.667p {vdd} 15286.667p 0 17933.333p 0 17953.333p {vdd} 20600.000p {vdd} 20620.000p 0)
Vpq1 pq1 0 pwl(0.000p 0 1266.667p 0 1286.667p {vdd} 2600.000p {vdd} 2620.000p 0 3933.333p 0 3953.333p {vdd} 5266.667p {vdd} 5286.667p 0 6600.000p 0 6620.000p {vdd} 7933.333p {vdd} 7953.333p 0 9266.667p 0 9286.667p {vdd} 10600.000p {vdd} 10620.000p 0 11933.333p 0 11953.333p {vdd} 13266.667p {vdd} 13286.667p 0 14600.000p 0 14620.000p {vdd} 15933.333p {vdd} 15953.333p 0 17266.667p 0 17286.667p {vdd} 18600.000p {vdd} 18620.000p 0 19933.333p 0 19953.333p {vdd} 21266.667p {vdd} 21286.667p 0)
Vpq0 pq0 0 pwl(0.000p 0 933.333p 0 953.333p {vdd} 1600.000p {vdd} 1620.000p 0 2266.667p 0 2286.667p {vdd} 2933.333p {vdd} 2953.333p 0 3600.000p 0 3620.000p {vdd} 4266.667p {vdd} 4286.667p 0 4933.333p 0 4953.333p {vdd} 5600.000p {vdd} 5620.000p 0 6266.667p 0 6286.667p {vdd} 6933.333p {vdd} 6953.333p 0 7600.000p 0 7620.000p {vdd} 8266.667p {vdd} 8286.667p 0 8933.333p 0 8953.333p {vdd} 9600.000p {vdd} 9620.000p 0 10266.667p 0 10286.667p {vdd} 10933.333p {vdd} 10953.333p 0 11600.000p 0 11620.000p {vdd} 12266.667p {vdd} 12286.667p 0 12933.333p 0 12953.333p {vdd} 13600.000p {vdd} 13620.000p 0 14266.667p 0 14286.667p {vdd} 14933.333p {vdd} 14953.333p 0 15600.000p 0 15620.000p {vdd} 16266.667p {vdd} 16286.667p 0 16933.333p 0 16953.333p {vdd} 17600.000p {vdd} 17620.000p 0 18266.667p 0 18286.667p {vdd} 18933.333p {vdd} 18953.333p 0 19600.000p 0 19620.000p {vdd} 20266.667p {vdd} 20286.667p 0 20933.333p 0 20953.333p {vdd} 21600.000p {vdd} 21620.000p 0)

* LANE CLOCK PATH
Xclkrx ckip ckin ckqp ckqn ci_p ci_n cq_p cq_n nbias vdd vss clk_rx
Xpi_i ci_p ci_n cq_p cq_n pi5 pi4 pi3 pi2 pi1 pi0 pii_p pii_n nbias vdd vss pi_core
Xpi_q ci_p ci_n cq_p cq_n pq5 pq4 pq3 pq2 pq1 pq0 piq_p piq_n nbias vdd vss pi_core
Xbuf_i pii_p pii_n clki clkib vdd vss cml2cmos

* The monitor core's inputs and the Q buffer stand as capacitors, 1.5 fF a pin.
Cmon_ip pii_p vss {1.5f*cscale}
Cmon_in pii_n vss {1.5f*cscale}
Cmon_qp piq_p vss {3f*cscale}
Cmon_qn piq_n vss {3f*cscale}

* DECISION-PIN LOADS
* Each buffer output drives a slicer clock pin (4 fF), a divider and a demultiplexer
* (1.5 fF each) and 2 fF of wire.
Cpin_clki clki vss {9f*cscale}
Cpin_clkib clkib vss {9f*cscale}
Cw_ci_p ci_p vss {0.15f*cscale}
Cw_ci_n ci_n vss {0.15f*cscale}
Cw_cq_p cq_p vss {0.15f*cscale}
Cw_cq_n cq_n vss {0.15f*cscale}
Cw_pii_p pii_p vss {0.15f*cscale}
Cw_pii_n pii_n vss {0.15f*cscale}
Cw_piq_p piq_p vss {0.15f*cscale}
Cw_piq_n piq_n vss {0.15f*cscale}
Cw_clki clki vss {0.15f*cscale}
Cw_clkib clkib vss {0.15f*cscale}
Cw_nbias nbias vss {0.15f*cscale}
Cw_nref nref vss {0.15f*cscale}
Cw_vmid vmid vss {0.15f*cscale}

.options rshunt=1e10
.control
tran 1p 22266.667p 0 5p
write pi_sweep.raw v(pii_p) v(pii_n) v(clki)
.endc
