* CML receivers for the bench quadrature clocks

.subckt clk_rx ckip ckin ckqp ckqn ip in qp qn nbias vdd vss

* I CHANNEL
Nia in ckip taili vss nmos_slvt l=20n nfin=40 ; 9.8 uA/fin at the crossing keeps the tail 0.17 V above vss at 0.5 V input common mode
Nib ip ckin taili vss nmos_slvt l=20n nfin=40 ; matches Nia
Nti taili nbias vss vss nmos_rvt l=20n nfin=84 ; 840 uA at 10 uA/fin in saturation, about 0.75 mA at the 0.17 V tail of the crossing
Rip vdd ip {400*rscale} ; 0.31 V step for 780 uA, common mode vdd - 0.16 V
Rin vdd in {400*rscale} ; matches Rip
Cip ip vss {48f*cscale} ; slows the edges towards a sine so the interpolators mix ramps, not steps
Cin in vss {48f*cscale} ; matches Cip
Cw_taili taili vss {0.15f*cscale}

* Q CHANNEL
Nqa qn ckqp tailq vss nmos_slvt l=20n nfin=40 ; same as Nia
Nqb qp ckqn tailq vss nmos_slvt l=20n nfin=40 ; same as Nia
Ntq tailq nbias vss vss nmos_rvt l=20n nfin=78 ; same as Nti
Rqp vdd qp {400*rscale} ; same as Rip
Rqn vdd qn {400*rscale} ; same as Rip
Cqp qp vss {48f*cscale} ; same as Cip
Cqn qn vss {48f*cscale} ; same as Cip
Cw_tailq tailq vss {0.15f*cscale}

.ends clk_rx
