riceye RDAC and current DAC operating points against icode, and the string taps at icode 25

* SUPPLIES AND BIAS
* IREF feeds bias_gen, whose nref mirrors into the current DAC as in the lane.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}
Iref vbench iref 20u
Xbias iref nbias nref bias_vmid vdd vss bias_gen

* VMID
* The lane senses vmid on the CTLE2 outputs through two 50 kohm resistors. The bench holds
* their Thevenin equivalent at the vmid of the front-end run.
Vvmid vmid_src 0 {vmid_v}
Rvmid vmid_src vmid {25k*rscale}

* CODES
* vcode 64 and icode 25, the reset codes.
Vvc6 vc6 0 {vdd}
Vvc5 vc5 0 0
Vvc4 vc4 0 0
Vvc3 vc3 0 0
Vvc2 vc2 0 0
Vvc1 vc1 0 0
Vvc0 vc0 0 0
Vic5 ic5 0 0
Vic4 ic4 0 {vdd}
Vic3 ic3 0 {vdd}
Vic2 ic2 0 0
Vic1 ic1 0 0
Vic0 ic0 0 {vdd}

* LANE INSTANCES
Xidac ic5 ic4 ic3 ic2 ic1 ic0 nref idac_out vdd vss idac
Xrdac vc6 vc5 vc4 vc3 vc2 vc1 vc0 idac_out vmid refp refn vdd vss rdac
Croute_refp refp vss {5f*wire_scale*cscale}
Croute_refn refn vss {5f*wire_scale*cscale}

* CURRENT DAC COPIES
* Copies at codes 0, 1, 2, 4, 8, 16 and 32 hold their outputs at the lane's idac_out voltage.
* The branches share only their gate and output, so at a fixed output voltage the current of
* any code is the sum of those parts, and the resistive string drops in proportion.
Xcopy0 vss vss vss vss vss vss nref copy0 vdd vss idac
Vsense0 copy0 hold0 0
Ehold0 hold0 0 idac_out 0 1
Xcopy1 vss vss vss vss vss vdd nref copy1 vdd vss idac
Vsense1 copy1 hold1 0
Ehold1 hold1 0 idac_out 0 1
Xcopy2 vss vss vss vss vdd vss nref copy2 vdd vss idac
Vsense2 copy2 hold2 0
Ehold2 hold2 0 idac_out 0 1
Xcopy4 vss vss vss vdd vss vss nref copy4 vdd vss idac
Vsense4 copy4 hold4 0
Ehold4 hold4 0 idac_out 0 1
Xcopy8 vss vss vdd vss vss vss nref copy8 vdd vss idac
Vsense8 copy8 hold8 0
Ehold8 hold8 0 idac_out 0 1
Xcopy16 vss vdd vss vss vss vss nref copy16 vdd vss idac
Vsense16 copy16 hold16 0
Ehold16 hold16 0 idac_out 0 1
Xcopy32 vdd vss vss vss vss vss nref copy32 vdd vss idac
Vsense32 copy32 hold32 0
Ehold32 hold32 0 idac_out 0 1

* The off selector stacks and the decoder leave nodes nearly floating, and the operating
* point fails at the cold corner without the shunt.
.options rshunt=1e10

.control
op
let string_v = v(xrdac.xgroup15.tap7) - v(xrdac.xgroup0.tap0)
let idac_out_v = v(idac_out)
print string_v idac_out_v
print v(xrdac.xgroup0.tap0) v(xrdac.xgroup0.tap1) v(xrdac.xgroup0.tap2) v(xrdac.xgroup0.tap3) v(xrdac.xgroup0.tap4) v(xrdac.xgroup0.tap5) v(xrdac.xgroup0.tap6) v(xrdac.xgroup0.tap7)
print v(xrdac.xgroup1.tap0) v(xrdac.xgroup1.tap1) v(xrdac.xgroup1.tap2) v(xrdac.xgroup1.tap3) v(xrdac.xgroup1.tap4) v(xrdac.xgroup1.tap5) v(xrdac.xgroup1.tap6) v(xrdac.xgroup1.tap7)
print v(xrdac.xgroup2.tap0) v(xrdac.xgroup2.tap1) v(xrdac.xgroup2.tap2) v(xrdac.xgroup2.tap3) v(xrdac.xgroup2.tap4) v(xrdac.xgroup2.tap5) v(xrdac.xgroup2.tap6) v(xrdac.xgroup2.tap7)
print v(xrdac.xgroup3.tap0) v(xrdac.xgroup3.tap1) v(xrdac.xgroup3.tap2) v(xrdac.xgroup3.tap3) v(xrdac.xgroup3.tap4) v(xrdac.xgroup3.tap5) v(xrdac.xgroup3.tap6) v(xrdac.xgroup3.tap7)
print v(xrdac.xgroup4.tap0) v(xrdac.xgroup4.tap1) v(xrdac.xgroup4.tap2) v(xrdac.xgroup4.tap3) v(xrdac.xgroup4.tap4) v(xrdac.xgroup4.tap5) v(xrdac.xgroup4.tap6) v(xrdac.xgroup4.tap7)
print v(xrdac.xgroup5.tap0) v(xrdac.xgroup5.tap1) v(xrdac.xgroup5.tap2) v(xrdac.xgroup5.tap3) v(xrdac.xgroup5.tap4) v(xrdac.xgroup5.tap5) v(xrdac.xgroup5.tap6) v(xrdac.xgroup5.tap7)
print v(xrdac.xgroup6.tap0) v(xrdac.xgroup6.tap1) v(xrdac.xgroup6.tap2) v(xrdac.xgroup6.tap3) v(xrdac.xgroup6.tap4) v(xrdac.xgroup6.tap5) v(xrdac.xgroup6.tap6) v(xrdac.xgroup6.tap7)
print v(xrdac.xgroup7.tap0) v(xrdac.xgroup7.tap1) v(xrdac.xgroup7.tap2) v(xrdac.xgroup7.tap3) v(xrdac.xgroup7.tap4) v(xrdac.xgroup7.tap5) v(xrdac.xgroup7.tap6) v(xrdac.xgroup7.tap7)
print v(xrdac.xgroup8.tap0) v(xrdac.xgroup8.tap1) v(xrdac.xgroup8.tap2) v(xrdac.xgroup8.tap3) v(xrdac.xgroup8.tap4) v(xrdac.xgroup8.tap5) v(xrdac.xgroup8.tap6) v(xrdac.xgroup8.tap7)
print v(xrdac.xgroup9.tap0) v(xrdac.xgroup9.tap1) v(xrdac.xgroup9.tap2) v(xrdac.xgroup9.tap3) v(xrdac.xgroup9.tap4) v(xrdac.xgroup9.tap5) v(xrdac.xgroup9.tap6) v(xrdac.xgroup9.tap7)
print v(xrdac.xgroup10.tap0) v(xrdac.xgroup10.tap1) v(xrdac.xgroup10.tap2) v(xrdac.xgroup10.tap3) v(xrdac.xgroup10.tap4) v(xrdac.xgroup10.tap5) v(xrdac.xgroup10.tap6) v(xrdac.xgroup10.tap7)
print v(xrdac.xgroup11.tap0) v(xrdac.xgroup11.tap1) v(xrdac.xgroup11.tap2) v(xrdac.xgroup11.tap3) v(xrdac.xgroup11.tap4) v(xrdac.xgroup11.tap5) v(xrdac.xgroup11.tap6) v(xrdac.xgroup11.tap7)
print v(xrdac.xgroup12.tap0) v(xrdac.xgroup12.tap1) v(xrdac.xgroup12.tap2) v(xrdac.xgroup12.tap3) v(xrdac.xgroup12.tap4) v(xrdac.xgroup12.tap5) v(xrdac.xgroup12.tap6) v(xrdac.xgroup12.tap7)
print v(xrdac.xgroup13.tap0) v(xrdac.xgroup13.tap1) v(xrdac.xgroup13.tap2) v(xrdac.xgroup13.tap3) v(xrdac.xgroup13.tap4) v(xrdac.xgroup13.tap5) v(xrdac.xgroup13.tap6) v(xrdac.xgroup13.tap7)
print v(xrdac.xgroup14.tap0) v(xrdac.xgroup14.tap1) v(xrdac.xgroup14.tap2) v(xrdac.xgroup14.tap3) v(xrdac.xgroup14.tap4) v(xrdac.xgroup14.tap5) v(xrdac.xgroup14.tap6) v(xrdac.xgroup14.tap7)
print v(xrdac.xgroup15.tap0) v(xrdac.xgroup15.tap1) v(xrdac.xgroup15.tap2) v(xrdac.xgroup15.tap3) v(xrdac.xgroup15.tap4) v(xrdac.xgroup15.tap5) v(xrdac.xgroup15.tap6) v(xrdac.xgroup15.tap7)
print i(vsense0) i(vsense1) i(vsense2) i(vsense4) i(vsense8) i(vsense16) i(vsense32)
.endc
