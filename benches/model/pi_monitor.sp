riceye monitor clock minus I clock at the slicer pins against hcode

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
* For pi_code 0, 21 and 42 in turn: a settling slot at hcode 0, then hcode 0, 8, 16, 24, 32,
* 40, 48, 56 and 63. Slot k starts at time mk, half a period away from the register clock of
* the core whose code changes, and Q takes pi_code + 16.
Vpi5 pi5 0 pwl(0 0 {m20} 0 {m20+20p} {vdd})
Vpi4 pi4 0 pwl(0 0 {m10} 0 {m10+20p} {vdd})
Vpi3 pi3 0 pwl(0 0 {m10} 0 {m10+20p} {vdd})
Vpi2 pi2 0 pwl(0 0 {m10} 0 {m10+20p} {vdd})
Vpi1 pi1 0 pwl(0 0 {m10} 0 {m10+20p} {vdd})
Vpi0 pi0 0 pwl(0 0 {m10} 0 {m10+20p} {vdd})
Vpq5 pq5 0 pwl(0 0 {m10} 0 {m10+20p} {vdd})
Vpq4 pq4 0 pwl(0 {vdd} {m20} {vdd} {m20+20p} 0)
Vpq3 pq3 0 pwl(0 {vdd} {m10} {vdd} {m10+20p} 0)
Vpq2 pq2 0 pwl(0 0 {m10} 0 {m10+20p} {vdd})
Vpq1 pq1 0 pwl(0 0 {m10} 0 {m10+20p} {vdd})
Vpq0 pq0 0 pwl(0 0 {m10} 0 {m10+20p} {vdd})
Vh5 h5 0 pwl(0 0 {m5} 0 {m5+20p} {vdd} {m10} {vdd} {m10+20p} 0 {m15} 0 {m15+20p} {vdd} {m20} {vdd} {m20+20p} 0 {m25} 0 {m25+20p} {vdd})
Vh4 h4 0 pwl(0 0 {m3} 0 {m3+20p} {vdd} {m7} {vdd} {m7+20p} 0 {m13} 0 {m13+20p} {vdd} {m17} {vdd} {m17+20p} 0 {m23} 0 {m23+20p} {vdd} {m27} {vdd} {m27+20p} 0)
Vh3 h3 0 pwl(0 0 {m2} 0 {m2+20p} {vdd} {m4} {vdd} {m4+20p} 0 {m6} 0 {m6+20p} {vdd} {m8} {vdd} {m8+20p} 0 {m12} 0 {m12+20p} {vdd} {m14} {vdd} {m14+20p} 0 {m16} 0 {m16+20p} {vdd} {m18} {vdd} {m18+20p} 0 {m22} 0 {m22+20p} {vdd} {m24} {vdd} {m24+20p} 0 {m26} 0 {m26+20p} {vdd} {m28} {vdd} {m28+20p} 0)
Vh2 h2 0 pwl(0 0 {m2} 0 {m2+20p} {vdd} {m3} {vdd} {m3+20p} 0 {m4} 0 {m4+20p} {vdd} {m5} {vdd} {m5+20p} 0 {m6} 0 {m6+20p} {vdd} {m7} {vdd} {m7+20p} 0 {m8} 0 {m8+20p} {vdd} {m9} {vdd} {m9+20p} 0 {m12} 0 {m12+20p} {vdd} {m13} {vdd} {m13+20p} 0 {m14} 0 {m14+20p} {vdd} {m15} {vdd} {m15+20p} 0 {m16} 0 {m16+20p} {vdd} {m17} {vdd} {m17+20p} 0 {m18} 0 {m18+20p} {vdd} {m19} {vdd} {m19+20p} 0 {m22} 0 {m22+20p} {vdd} {m23} {vdd} {m23+20p} 0 {m24} 0 {m24+20p} {vdd} {m25} {vdd} {m25+20p} 0 {m26} 0 {m26+20p} {vdd} {m27} {vdd} {m27+20p} 0 {m28} 0 {m28+20p} {vdd} {m29} {vdd} {m29+20p} 0)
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
write pi_monitor.raw v(clki) v(clkm)
.endc
