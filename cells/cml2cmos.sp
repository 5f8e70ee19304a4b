* CML clock to rail-to-rail CMOS clock pair

.subckt cml2cmos inp inn clk clkb vdd vss

* INPUT COUPLING AND SELF-BIAS
* Each first-stage inverter is biased by a resistor from its own output, so its own trip point, mismatch
* included, sets the threshold. Its P to N ratio puts that trip point near vdd/2, where the output's
* mean sits at 50 % duty, so the bias does not pull the duty cycle.
Ccp inp gp {12f*cscale} ; 8x the first-stage gate capacitance, so the gate sees most of the CML swing
Ccn inn gn {12f*cscale} ; matches Ccp
Rbp ap gp {30k*rscale} ; bias settles within 1.5 ns of the clock starting, and the output adds only about 50 mV of tilt at the gate
Rbn an gn {30k*rscale} ; matches Rbp

* FIRST STAGE
N1pn ap gp vss vss nmos_lvt l=20n nfin=16 ; 16 fins hold the cell's duty-error sigma near 0.4 ps with 60 ps input edges
N1pp ap gp vdd vdd pmos_lvt l=20n nfin=18 ; P to N 9:8 puts the trip point near vdd/2, the output's mean at 50 % duty
N1nn an gn vss vss nmos_lvt l=20n nfin=16 ; matches N1pn
N1np an gn vdd vdd pmos_lvt l=20n nfin=18 ; matches N1pp

* SECOND STAGE
N2pn bp ap vss vss nmos_lvt l=20n nfin=3 ; light load on the first stage, whose edges are already steep, fan-out 2 into the third stage
N2pp bp ap vdd vdd pmos_lvt l=20n nfin=3 ; P equal to N, trimmed at typical to centre the duty cycle of the whole chain
N2nn bn an vss vss nmos_lvt l=20n nfin=3 ; matches N2pn
N2np bn an vdd vdd pmos_lvt l=20n nfin=3 ; matches N2pp
N2xpn bn bp vss vss nmos_lvt l=20n nfin=1 ; weak cross-coupling, a third of the second stage, pulls bp and bn into antiphase
N2xpp bn bp vdd vdd pmos_lvt l=20n nfin=1 ; weak cross-coupling pull-up
N2xnn bp bn vss vss nmos_lvt l=20n nfin=1 ; matches N2xpn
N2xnp bp bn vdd vdd pmos_lvt l=20n nfin=1 ; matches N2xpp

* THIRD STAGE
N3pn cp bp vss vss nmos_lvt l=20n nfin=4 ; fan-out about 4 toward the output stage
N3pp cp bp vdd vdd pmos_lvt l=20n nfin=5 ; P to N 5:4 for equal edges
N3nn cn bn vss vss nmos_lvt l=20n nfin=4 ; matches N3pn
N3np cn bn vdd vdd pmos_lvt l=20n nfin=5 ; matches N3pp

* OUTPUT STAGE
N4pn clk cp vss vss nmos_lvt l=20n nfin=12 ; 9 fF slicer, divider, demultiplexer and wire load in about 10 ps
N4pp clk cp vdd vdd pmos_lvt l=20n nfin=15 ; P to N 5:4 for equal edges
N4nn clkb cn vss vss nmos_lvt l=20n nfin=12 ; matches N4pn
N4np clkb cn vdd vdd pmos_lvt l=20n nfin=15 ; matches N4pp
N4xpn clkb clk vss vss nmos_lvt l=20n nfin=3 ; output cross-coupling, a quarter of the output stage, aligns the clk and clkb crossings
N4xpp clkb clk vdd vdd pmos_lvt l=20n nfin=4 ; output cross-coupling pull-up
N4xnn clk clkb vss vss nmos_lvt l=20n nfin=3 ; matches N4xpn
N4xnp clk clkb vdd vdd pmos_lvt l=20n nfin=4 ; matches N4xpp

* WIRE LOADS
Cw_gp gp vss {0.15f*cscale}
Cw_gn gn vss {0.15f*cscale}
Cw_ap ap vss {0.15f*cscale}
Cw_an an vss {0.15f*cscale}
Cw_bp bp vss {0.15f*cscale}
Cw_bn bn vss {0.15f*cscale}
Cw_cp cp vss {0.15f*cscale}
Cw_cn cn vss {0.15f*cscale}

.ends cml2cmos
