.subckt mon_mux ctlep ctlen vrefp vrefn s1 s0 outp outn vdd vss

* SELECT DECODE
* Straight follows s0 and crossed follows s1, so select 3 closes both and ties the outputs
* to the reference common mode. The CTLE path closes only at select 0.
Xinv0 s0 s0b vdd vss mon_mux_inverter
Xinv1 s1 s1b vdd vss mon_mux_inverter
Nnr1 ectl s0 vss vss nmos_rvt l=20n nfin=1 ; static decode
Nnr2 ectl s1 vss vss nmos_rvt l=20n nfin=1 ; static decode
Npr1 ectl s0 nrmid vdd pmos_rvt l=20n nfin=1 ; static decode
Npr2 nrmid s1 vdd vdd pmos_rvt l=20n nfin=1 ; static decode
Xinv2 ectl ectlb vdd vss mon_mux_inverter

* CTLE PATH
* The common mode of 0.56 to 0.65 V leaves the NMOS little overdrive at 0.665 V, so the
* PMOS carries most of the signal.
Xtgp ctlep outp ectl ectlb vdd vss mon_mux_gate
Xtgn ctlen outn ectl ectlb vdd vss mon_mux_gate

* REFERENCE PATHS
* The reference gates match the CTLE gates, so range calibration sees the monitor input
* through the same resistance as normal operation.
Xstp vrefp outp s0 s0b vdd vss mon_mux_gate
Xstn vrefn outn s0 s0b vdd vss mon_mux_gate
Xcrp vrefn outp s1 s1b vdd vss mon_mux_gate
Xcrn vrefp outn s1 s1b vdd vss mon_mux_gate

* WIRE LOAD
Cw_s0b s0b vss {0.15f*cscale}
Cw_s1b s1b vss {0.15f*cscale}
Cw_ectl ectl vss {0.15f*cscale}
Cw_ectlb ectlb vss {0.15f*cscale}
Cw_nrmid nrmid vss {0.15f*cscale}
.ends mon_mux

.subckt mon_mux_inverter a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=1 ; static select line
Np y a vdd vdd pmos_rvt l=20n nfin=2 ; static select line
.ends mon_mux_inverter

.subckt mon_mux_gate a b en enb vdd vss
Nn a en b vss nmos_lvt l=20n nfin=8 ; helps near the low end of the common mode
Np a enb b vdd pmos_slvt l=20n nfin=16 ; about 0.5 kohm, so the monitor's own kickback barely moves its gain against the aux pair
.ends mon_mux_gate
