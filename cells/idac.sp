.subckt idac i5 i4 i3 i2 i1 i0 nref iout vdd vss

* BASE
Xbase iout vdd nref vss idac_branch fins=1458 switch_fins=81 ; 81 LSB always on, code 0 is 0.75 and code 63 is 1.333 of 108 LSB

* BINARY BITS
Xbit5 iout i5 nref vss idac_branch fins=576 switch_fins=32 ; 32 LSB
Xbit4 iout i4 nref vss idac_branch fins=288 switch_fins=16 ; 16 LSB
Xbit3 iout i3 nref vss idac_branch fins=144 switch_fins=8 ; 8 LSB
Xbit2 iout i2 nref vss idac_branch fins=72 switch_fins=4 ; 4 LSB
Xbit1 iout i1 nref vss idac_branch fins=36 switch_fins=2 ; 2 LSB
Xbit0 iout i0 nref vss idac_branch fins=18 switch_fins=1 ; 1 LSB
.ends idac

* ONE BRANCH
* The stacks take nref straight from the reference stack in bias_gen, which is a copy of this
* branch, so the current is IREF times the fin ratio at every corner. 18 fins per LSB keep the
* mirror's current sigma below 1 %, at 0.031 uA per fin.
.subckt idac_branch out on gate vss fins=2 switch_fins=1
Nswitch out on top vss nmos_lvt l=20n nfin={switch_fins} ; 0.55 uA per fin, about 40 mV drop, same density in every branch
N1 top gate s1 vss nmos_rvt l=20n nfin={fins} ; rvt like the reference stack, 18 fins per LSB, 144 fins of area per LSB
N2 s1 gate s2 vss nmos_rvt l=20n nfin={fins} ; stack member, see N1
N3 s2 gate s3 vss nmos_rvt l=20n nfin={fins} ; stack member, see N1
N4 s3 gate s4 vss nmos_rvt l=20n nfin={fins} ; stack member, see N1
N5 s4 gate s5 vss nmos_rvt l=20n nfin={fins} ; stack member, see N1
N6 s5 gate s6 vss nmos_rvt l=20n nfin={fins} ; stack member, see N1
N7 s6 gate s7 vss nmos_rvt l=20n nfin={fins} ; stack member, see N1
N8 s7 gate vss vss nmos_rvt l=20n nfin={fins} ; stack member, see N1

* WIRE LOADS
Cw_top top vss {0.15f*cscale}
Cw_s1 s1 vss {0.15f*cscale}
Cw_s2 s2 vss {0.15f*cscale}
Cw_s3 s3 vss {0.15f*cscale}
Cw_s4 s4 vss {0.15f*cscale}
Cw_s5 s5 vss {0.15f*cscale}
Cw_s6 s6 vss {0.15f*cscale}
Cw_s7 s7 vss {0.15f*cscale}
.ends idac_branch
