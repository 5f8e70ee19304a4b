riceye I clock at the slicer pin against pi_code, with the Q core beside it

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}
Iref vbench iref 20u
Xbias iref nbias nref vmid vdd vss bias_gen

* BENCH CLOCKS
* As the lane bench drives them: a tanh of a sine, 0.3 V single ended about 0.5 V with the
* slope of a 25 ps edge at its crossing, 50 ohm, Q a quarter period behind I. ckip crosses
* its midpoint at 12.5 ps. PULSE sources cut the step at each of their corners, which
* doubled the CPU time at a 5 ps ceiling.
Bckip ckip_o 0 V=0.5+0.15*tanh(2.0533*sin(3.769911e+10*(time-12.5e-12)))/tanh(2.0533)
Rckip ckip_o ckip 50
Bckin ckin_o 0 V=0.5-0.15*tanh(2.0533*sin(3.769911e+10*(time-12.5e-12)))/tanh(2.0533)
Rckin ckin_o ckin 50
Bckqp ckqp_o 0 V=0.5+0.15*tanh(2.0533*sin(3.769911e+10*(time-54.167e-12)))/tanh(2.0533)
Rckqp ckqp_o ckqp 50
Bckqn ckqn_o 0 V=0.5-0.15*tanh(2.0533*sin(3.769911e+10*(time-54.167e-12)))/tanh(2.0533)
Rckqn ckqn_o ckqn 50

* CODES
* pi_code 0 to 63 and then 0 again, code k from time ck on, and Q at pi_code + 16. The bench
* sets each ck half a period away from the I core's register clock and two periods or more
* after the last change.
Vpi5 pi5 0 pwl(0 0 {c32} 0 {c32+20p} {vdd} {c64} {vdd} {c64+20p} 0)
Vpi4 pi4 0 pwl(0 0 {c16} 0 {c16+20p} {vdd} {c48} {vdd} {c48+20p} 0)
Vpi3 pi3 0 pwl(0 0 {c8} 0 {c8+20p} {vdd} {c24} {vdd} {c24+20p} 0 {c40} 0 {c40+20p} {vdd} {c56} {vdd} {c56+20p} 0)
Vpi2 pi2 0 pwl(0 0 {c4} 0 {c4+20p} {vdd} {c12} {vdd} {c12+20p} 0 {c20} 0 {c20+20p} {vdd} {c28} {vdd} {c28+20p} 0 {c36} 0 {c36+20p} {vdd} {c44} {vdd} {c44+20p} 0 {c52} 0 {c52+20p} {vdd} {c60} {vdd} {c60+20p} 0)
Vpi1 pi1 0 pwl(0 0 {c2} 0 {c2+20p} {vdd} {c6} {vdd} {c6+20p} 0 {c10} 0 {c10+20p} {vdd} {c14} {vdd} {c14+20p} 0 {c18} 0 {c18+20p} {vdd} {c22} {vdd} {c22+20p} 0 {c26} 0 {c26+20p} {vdd} {c30} {vdd} {c30+20p} 0 {c34} 0 {c34+20p} {vdd} {c38} {vdd} {c38+20p} 0 {c42} 0 {c42+20p} {vdd} {c46} {vdd} {c46+20p} 0 {c50} 0 {c50+20p} {vdd} {c54} {vdd} {c54+20p} 0 {c58} 0 {c58+20p} {vdd} {c62} {vdd} {c62+20p} 0)
Vpi0 pi0 0 pwl(0 0 {c1} 0 {c1+20p} {vdd} {c3} {vdd} {c3+20p} 0 {c5} 0 {c5+20p} {vdd} {c7} {vdd} {c7+20p} 0 {c9} 0 {c9+20p} {vdd} {c11} {vdd} {c11+20p} 0 {c13} 0 {c13+20p} {vdd} {c15} {vdd} {c15+20p} 0 {c17} 0 {c17+20p} {vdd} {c19} {vdd} {c19+20p} 0 {c21} 0 {c21+20p} {vdd} {c23} {vdd} {c23+20p} 0 {c25} 0 {c25+20p} {vdd} {c27} {vdd} {c27+20p} 0 {c29} 0 {c29+20p} {vdd} {c31} {vdd} {c31+20p} 0 {c33} 0 {c33+20p} {vdd} {c35} {vdd} {c35+20p} 0 {c37} 0 {c37+20p} {vdd} {c39} {vdd} {c39+20p} 0 {c41} 0 {c41+20p} {vdd} {c43} {vdd} {c43+20p} 0 {c45} 0 {c45+20p} {vdd} {c47} {vdd} {c47+20p} 0 {c49} 0 {c49+20p} {vdd} {c51} {vdd} {c51+20p} 0 {c53} 0 {c53+20p} {vdd} {c55} {vdd} {c55+20p} 0 {c57} 0 {c57+20p} {vdd} {c59} {vdd} {c59+20p} 0 {c61} 0 {c61+20p} {vdd} {c63} {vdd} {c63+20p} 0)
Vpq5 pq5 0 pwl(0 0 {c16} 0 {c16+20p} {vdd} {c48} {vdd} {c48+20p} 0)
Vpq4 pq4 0 pwl(0 {vdd} {c32} {vdd} {c32+20p} 0 {c64} 0 {c64+20p} {vdd})
Vpq3 pq3 0 pwl(0 {vdd} {c8} {vdd} {c8+20p} 0 {c24} 0 {c24+20p} {vdd} {c40} {vdd} {c40+20p} 0 {c56} 0 {c56+20p} {vdd})
Vpq2 pq2 0 pwl(0 0 {c4} 0 {c4+20p} {vdd} {c12} {vdd} {c12+20p} 0 {c20} 0 {c20+20p} {vdd} {c28} {vdd} {c28+20p} 0 {c36} 0 {c36+20p} {vdd} {c44} {vdd} {c44+20p} 0 {c52} 0 {c52+20p} {vdd} {c60} {vdd} {c60+20p} 0)
Vpq1 pq1 0 pwl(0 0 {c2} 0 {c2+20p} {vdd} {c6} {vdd} {c6+20p} 0 {c10} 0 {c10+20p} {vdd} {c14} {vdd} {c14+20p} 0 {c18} 0 {c18+20p} {vdd} {c22} {vdd} {c22+20p} 0 {c26} 0 {c26+20p} {vdd} {c30} {vdd} {c30+20p} 0 {c34} 0 {c34+20p} {vdd} {c38} {vdd} {c38+20p} 0 {c42} 0 {c42+20p} {vdd} {c46} {vdd} {c46+20p} 0 {c50} 0 {c50+20p} {vdd} {c54} {vdd} {c54+20p} 0 {c58} 0 {c58+20p} {vdd} {c62} {vdd} {c62+20p} 0)
Vpq0 pq0 0 pwl(0 0 {c1} 0 {c1+20p} {vdd} {c3} {vdd} {c3+20p} 0 {c5} 0 {c5+20p} {vdd} {c7} {vdd} {c7+20p} 0 {c9} 0 {c9+20p} {vdd} {c11} {vdd} {c11+20p} 0 {c13} 0 {c13+20p} {vdd} {c15} {vdd} {c15+20p} 0 {c17} 0 {c17+20p} {vdd} {c19} {vdd} {c19+20p} 0 {c21} 0 {c21+20p} {vdd} {c23} {vdd} {c23+20p} 0 {c25} 0 {c25+20p} {vdd} {c27} {vdd} {c27+20p} 0 {c29} 0 {c29+20p} {vdd} {c31} {vdd} {c31+20p} 0 {c33} 0 {c33+20p} {vdd} {c35} {vdd} {c35+20p} 0 {c37} 0 {c37+20p} {vdd} {c39} {vdd} {c39+20p} 0 {c41} 0 {c41+20p} {vdd} {c43} {vdd} {c43+20p} 0 {c45} 0 {c45+20p} {vdd} {c47} {vdd} {c47+20p} 0 {c49} 0 {c49+20p} {vdd} {c51} {vdd} {c51+20p} 0 {c53} 0 {c53+20p} {vdd} {c55} {vdd} {c55+20p} 0 {c57} 0 {c57+20p} {vdd} {c59} {vdd} {c59+20p} 0 {c61} 0 {c61+20p} {vdd} {c63} {vdd} {c63+20p} 0)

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

* The operating point of the dynamic registers and AC-coupled clocks took about 5000
* iterations, more than the first nanosecond of transient, so the run starts from zero with uic
* and the codes change only once the clocks have settled. The bench sets the largest step
* tmax to 5 ps and reruns with 3 ps, then 2 ps, if the run stops on a time step too small, as it
* does at the fast corner. Against 2 ps, 5 ps moved the I instants by at most 0.29 step (0.75 ps)
* at typical and halved the CPU time, and 3 ps moved them by 0.09 step at fast.
.options rshunt=1e10 method=gear
.tran 1p {stop} 0 {tmax} uic
.control
run
write pi_sweep.raw v(pii_p) v(pii_n) v(clki)
.endc
