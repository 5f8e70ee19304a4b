.subckt rdac v6 v5 v4 v3 v2 v1 v0 iin vmid refp refn vdd vss

* CODE BUFFERS
Xcb6 v6 c6 vdd vss rdac_inverter ; complement of v6
Xct6 c6 t6 vdd vss rdac_inverter ; buffered true v6
Xcb5 v5 c5 vdd vss rdac_inverter ; complement of v5
Xct5 c5 t5 vdd vss rdac_inverter ; buffered true v5
Xcb4 v4 c4 vdd vss rdac_inverter ; complement of v4
Xct4 c4 t4 vdd vss rdac_inverter ; buffered true v4
Xcb3 v3 c3 vdd vss rdac_inverter ; complement of v3
Xct3 c3 t3 vdd vss rdac_inverter ; buffered true v3
Xcb2 v2 c2 vdd vss rdac_inverter ; complement of v2
Xct2 c2 t2 vdd vss rdac_inverter ; buffered true v2
Xcb1 v1 c1 vdd vss rdac_inverter ; complement of v1
Xct1 c1 t1 vdd vss rdac_inverter ; buffered true v1
Xcb0 v0 c0 vdd vss rdac_inverter ; complement of v0
Xct0 c0 t0 vdd vss rdac_inverter ; buffered true v0

* HALF CODE
* Each selector covers one half of the string. The half code m is the code's low six bits
* when v6 is set and their complement otherwise, so m = 0 always picks the two centre taps.
Xfold5 c5 t5 t6 c6 mb5 vdd vss rdac_mux ; complement of half-code bit 5
Xmi5 mb5 m5 vdd vss rdac_inverter ; half-code bit 5
Xfold4 c4 t4 t6 c6 mb4 vdd vss rdac_mux ; complement of half-code bit 4
Xmi4 mb4 m4 vdd vss rdac_inverter ; half-code bit 4
Xfold3 c3 t3 t6 c6 mb3 vdd vss rdac_mux ; complement of half-code bit 3
Xmi3 mb3 m3 vdd vss rdac_inverter ; half-code bit 3
Xfold2 c2 t2 t6 c6 mb2 vdd vss rdac_mux ; complement of half-code bit 2
Xmi2 mb2 m2 vdd vss rdac_inverter ; half-code bit 2
Xfold1 c1 t1 t6 c6 mb1 vdd vss rdac_mux ; complement of half-code bit 1
Xmi1 mb1 m1 vdd vss rdac_inverter ; half-code bit 1
Xfold0 c0 t0 t6 c6 mb0 vdd vss rdac_mux ; complement of half-code bit 0
Xmi0 mb0 m0 vdd vss rdac_inverter ; half-code bit 0

* DECODE
* Active-low lines, since the selectors are PMOS only.
Xtap0 mb2 mb1 mb0 tapb0 vdd vss rdac_nand3 ; tap 0 of an upper group, 7 of a lower one
Xtap1 mb2 mb1 m0 tapb1 vdd vss rdac_nand3 ; tap 1 of an upper group, 6 of a lower one
Xtap2 mb2 m1 mb0 tapb2 vdd vss rdac_nand3 ; tap 2 of an upper group, 5 of a lower one
Xtap3 mb2 m1 m0 tapb3 vdd vss rdac_nand3 ; tap 3 of an upper group, 4 of a lower one
Xtap4 m2 mb1 mb0 tapb4 vdd vss rdac_nand3 ; tap 4 of an upper group, 3 of a lower one
Xtap5 m2 mb1 m0 tapb5 vdd vss rdac_nand3 ; tap 5 of an upper group, 2 of a lower one
Xtap6 m2 m1 mb0 tapb6 vdd vss rdac_nand3 ; tap 6 of an upper group, 1 of a lower one
Xtap7 m2 m1 m0 tapb7 vdd vss rdac_nand3 ; tap 7 of an upper group, 0 of a lower one
Xgrp0 mb5 mb4 mb3 grpb0 vdd vss rdac_nand3 ; group 8 and group 7
Xgrp1 mb5 mb4 m3 grpb1 vdd vss rdac_nand3 ; group 9 and group 6
Xgrp2 mb5 m4 mb3 grpb2 vdd vss rdac_nand3 ; group 10 and group 5
Xgrp3 mb5 m4 m3 grpb3 vdd vss rdac_nand3 ; group 11 and group 4
Xgrp4 m5 mb4 mb3 grpb4 vdd vss rdac_nand3 ; group 12 and group 3
Xgrp5 m5 mb4 m3 grpb5 vdd vss rdac_nand3 ; group 13 and group 2
Xgrp6 m5 m4 mb3 grpb6 vdd vss rdac_nand3 ; group 14 and group 1
Xgrp7 m5 m4 m3 grpb7 vdd vss rdac_nand3 ; group 15 and group 0

* STRING AND SELECTORS
* The upper half reads tap 64 + m and the lower half tap 63 - m, so the lower groups take
* the decode lines in reverse order.
Xgroup0 iin node1 tapb7 tapb6 tapb5 tapb4 tapb3 tapb2 tapb1 tapb0 grpb7 lower vdd vss rdac_group ; taps 0 to 7
Xgroup1 node1 node2 tapb7 tapb6 tapb5 tapb4 tapb3 tapb2 tapb1 tapb0 grpb6 lower vdd vss rdac_group ; taps 8 to 15
Xgroup2 node2 node3 tapb7 tapb6 tapb5 tapb4 tapb3 tapb2 tapb1 tapb0 grpb5 lower vdd vss rdac_group ; taps 16 to 23
Xgroup3 node3 node4 tapb7 tapb6 tapb5 tapb4 tapb3 tapb2 tapb1 tapb0 grpb4 lower vdd vss rdac_group ; taps 24 to 31
Xgroup4 node4 node5 tapb7 tapb6 tapb5 tapb4 tapb3 tapb2 tapb1 tapb0 grpb3 lower vdd vss rdac_group ; taps 32 to 39
Xgroup5 node5 node6 tapb7 tapb6 tapb5 tapb4 tapb3 tapb2 tapb1 tapb0 grpb2 lower vdd vss rdac_group ; taps 40 to 47
Xgroup6 node6 node7 tapb7 tapb6 tapb5 tapb4 tapb3 tapb2 tapb1 tapb0 grpb1 lower vdd vss rdac_group ; taps 48 to 55
Xgroup7 node7 centre tapb7 tapb6 tapb5 tapb4 tapb3 tapb2 tapb1 tapb0 grpb0 lower vdd vss rdac_group ; taps 56 to 63
Xgroup8 centre node9 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 grpb0 upper vdd vss rdac_group ; taps 64 to 71
Xgroup9 node9 node10 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 grpb1 upper vdd vss rdac_group ; taps 72 to 79
Xgroup10 node10 node11 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 grpb2 upper vdd vss rdac_group ; taps 80 to 87
Xgroup11 node11 node12 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 grpb3 upper vdd vss rdac_group ; taps 88 to 95
Xgroup12 node12 node13 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 grpb4 upper vdd vss rdac_group ; taps 96 to 103
Xgroup13 node13 node14 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 grpb5 upper vdd vss rdac_group ; taps 104 to 111
Xgroup14 node14 node15 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 grpb6 upper vdd vss rdac_group ; taps 112 to 119
Xgroup15 node15 top tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 grpb7 upper vdd vss rdac_group ; taps 120 to 127

* OUTPUT CROSSBAR
Nupperp upper c6 refp vdd pmos_lvt l=20n nfin=16 ; refp reads the upper half for codes 64 to 127, lvt for leakage like Ngroup, 16 fins as every path runs through it
Nlowerp lower t6 refp vdd pmos_lvt l=20n nfin=16 ; refp reads the lower half for codes 0 to 63, matched to Nupperp
Nlowern lower c6 refn vdd pmos_lvt l=20n nfin=16 ; matched to Nupperp
Nuppern upper t6 refn vdd pmos_lvt l=20n nfin=16 ; matched to Nupperp
Choldp refp vss {6f*cscale} ; halves the aux-pair kickback, a larger one slows settling at slow with doubled route load
Choldn refn vss {6f*cscale} ; matched to Choldp

* CENTRE HOLD
* The current DAC sinks the string current at iin and Npass sources it at the top. The
* amplifier sets Npass so that the string centre sits at vmid, which carries no current.
Nsense dsense centre tail vss nmos_lvt l=20n nfin=16 ; 16 fins, 5.3 mV pair offset sigma on the output common mode, weak inversion at 2 uA
Nref gate vmid tail vss nmos_lvt l=20n nfin=16 ; matched to Nsense
Rtail tail vss {80k*rscale} ; about 4 uA, falls with rscale like the calibrated string current so Npass keeps its density
Nload dsense dsense vdd vdd pmos_lvt l=20n nfin=32 ; 0.06 uA per fin, the density of Npass
Nmirror gate dsense vdd vdd pmos_lvt l=20n nfin=32 ; matched to Nload
Npass top gate vdd vdd pmos_lvt l=20n nfin=8 m=120 ; 960 fins at 0.06 uA per fin, so the loop balances near zero input and still holds with 38 mV across it at slow_cold
Ccomp gate top {30f*cscale} ; Miller capacitor, the centre is back within 0.5 mV 0.7 ns after a code change

* WIRE LOADS
Cw_c0 c0 vss {0.15f*cscale}
Cw_c1 c1 vss {0.15f*cscale}
Cw_c2 c2 vss {0.15f*cscale}
Cw_c3 c3 vss {0.15f*cscale}
Cw_c4 c4 vss {0.15f*cscale}
Cw_c5 c5 vss {0.15f*cscale}
Cw_c6 c6 vss {0.15f*cscale}
Cw_t0 t0 vss {0.15f*cscale}
Cw_t1 t1 vss {0.15f*cscale}
Cw_t2 t2 vss {0.15f*cscale}
Cw_t3 t3 vss {0.15f*cscale}
Cw_t4 t4 vss {0.15f*cscale}
Cw_t5 t5 vss {0.15f*cscale}
Cw_t6 t6 vss {0.15f*cscale}
Cw_mb0 mb0 vss {0.15f*cscale}
Cw_mb1 mb1 vss {0.15f*cscale}
Cw_mb2 mb2 vss {0.15f*cscale}
Cw_mb3 mb3 vss {0.15f*cscale}
Cw_mb4 mb4 vss {0.15f*cscale}
Cw_mb5 mb5 vss {0.15f*cscale}
Cw_m0 m0 vss {0.15f*cscale}
Cw_m1 m1 vss {0.15f*cscale}
Cw_m2 m2 vss {0.15f*cscale}
Cw_m3 m3 vss {0.15f*cscale}
Cw_m4 m4 vss {0.15f*cscale}
Cw_m5 m5 vss {0.15f*cscale}
Cw_tapb0 tapb0 vss {0.15f*cscale}
Cw_tapb1 tapb1 vss {0.15f*cscale}
Cw_tapb2 tapb2 vss {0.15f*cscale}
Cw_tapb3 tapb3 vss {0.15f*cscale}
Cw_tapb4 tapb4 vss {0.15f*cscale}
Cw_tapb5 tapb5 vss {0.15f*cscale}
Cw_tapb6 tapb6 vss {0.15f*cscale}
Cw_tapb7 tapb7 vss {0.15f*cscale}
Cw_grpb0 grpb0 vss {0.15f*cscale}
Cw_grpb1 grpb1 vss {0.15f*cscale}
Cw_grpb2 grpb2 vss {0.15f*cscale}
Cw_grpb3 grpb3 vss {0.15f*cscale}
Cw_grpb4 grpb4 vss {0.15f*cscale}
Cw_grpb5 grpb5 vss {0.15f*cscale}
Cw_grpb6 grpb6 vss {0.15f*cscale}
Cw_grpb7 grpb7 vss {0.15f*cscale}
Cw_upper upper vss {0.15f*cscale}
Cw_lower lower vss {0.15f*cscale}
Cw_node1 node1 vss {0.15f*cscale}
Cw_node2 node2 vss {0.15f*cscale}
Cw_node3 node3 vss {0.15f*cscale}
Cw_node4 node4 vss {0.15f*cscale}
Cw_node5 node5 vss {0.15f*cscale}
Cw_node6 node6 vss {0.15f*cscale}
Cw_node7 node7 vss {0.15f*cscale}
Cw_node9 node9 vss {0.15f*cscale}
Cw_node10 node10 vss {0.15f*cscale}
Cw_node11 node11 vss {0.15f*cscale}
Cw_node12 node12 vss {0.15f*cscale}
Cw_node13 node13 vss {0.15f*cscale}
Cw_node14 node14 vss {0.15f*cscale}
Cw_node15 node15 vss {0.15f*cscale}
Cw_centre centre vss {0.15f*cscale}
Cw_top top vss {0.15f*cscale}
Cw_tail tail vss {0.15f*cscale}
Cw_dsense dsense vss {0.15f*cscale}
Cw_gate gate vss {0.15f*cscale}
.ends rdac

* EIGHT TAPS
.subckt rdac_group lo hi s0 s1 s2 s3 s4 s5 s6 s7 select bus vdd vss
Rlo lo tap0 {4.19*rscale} ; half unit, the group edge lies mid-unit
R1 tap0 tap1 {8.38*rscale} ; 0.5 mV at 59.67 uA, the current of icode 25 at typical
R2 tap1 tap2 {8.38*rscale} ; unit
R3 tap2 tap3 {8.38*rscale} ; unit
R4 tap3 tap4 {8.38*rscale} ; unit
R5 tap4 tap5 {8.38*rscale} ; unit
R6 tap5 tap6 {8.38*rscale} ; unit
R7 tap6 tap7 {8.38*rscale} ; unit
Rhi tap7 hi {4.19*rscale} ; half unit
* SELECTORS
* The taps sit near 0.5 to 0.6 V, where a PMOS with its gate at 0 is well on and one
* with its gate at vdd is off, while an NMOS would barely conduct.
Ntap0 tap0 s0 group vdd pmos_slvt l=20n nfin=4 ; slvt for on resistance near 0.55 V, 4 fins, first of three devices in series
Ntap1 tap1 s1 group vdd pmos_slvt l=20n nfin=4 ; matched to Ntap0
Ntap2 tap2 s2 group vdd pmos_slvt l=20n nfin=4 ; matched to Ntap0
Ntap3 tap3 s3 group vdd pmos_slvt l=20n nfin=4 ; matched to Ntap0
Ntap4 tap4 s4 group vdd pmos_slvt l=20n nfin=4 ; matched to Ntap0
Ntap5 tap5 s5 group vdd pmos_slvt l=20n nfin=4 ; matched to Ntap0
Ntap6 tap6 s6 group vdd pmos_slvt l=20n nfin=4 ; matched to Ntap0
Ntap7 tap7 s7 group vdd pmos_slvt l=20n nfin=4 ; matched to Ntap0
Ngroup group select bus vdd pmos_lvt l=20n nfin=16 ; lvt, slvt leaked 0.37 mV into the output at the slow corner, 16 fins as its junctions load only the half bus
Cw_tap0 tap0 vss {0.15f*cscale}
Cw_tap1 tap1 vss {0.15f*cscale}
Cw_tap2 tap2 vss {0.15f*cscale}
Cw_tap3 tap3 vss {0.15f*cscale}
Cw_tap4 tap4 vss {0.15f*cscale}
Cw_tap5 tap5 vss {0.15f*cscale}
Cw_tap6 tap6 vss {0.15f*cscale}
Cw_tap7 tap7 vss {0.15f*cscale}
Cw_group group vss {0.15f*cscale}
.ends rdac_group

* LOGIC
.subckt rdac_inverter in out vdd vss
Nn out in vss vss nmos_rvt l=20n nfin=2 ; rvt for low leakage, a few ps is plenty
Np out in vdd vdd pmos_rvt l=20n nfin=2 ; balanced with Nn
.ends rdac_inverter

* out = a when sel is high, b when sel is low
.subckt rdac_mux a b sel selb out vdd vss
Nna a sel out vss nmos_rvt l=20n nfin=2 ; transmission gate, full swing both ways
Npa a selb out vdd pmos_rvt l=20n nfin=2 ; transmission gate, full swing both ways
Nnb b selb out vss nmos_rvt l=20n nfin=2 ; transmission gate, full swing both ways
Npb b sel out vdd pmos_rvt l=20n nfin=2 ; transmission gate, full swing both ways
.ends rdac_mux

.subckt rdac_nand3 a b c out vdd vss
Nna out a x1 vss nmos_rvt l=20n nfin=2 ; stack of three, settles in well under a word
Nnb x1 b x2 vss nmos_rvt l=20n nfin=2 ; stack member
Nnc x2 c vss vss nmos_rvt l=20n nfin=2 ; stack member
Npa out a vdd vdd pmos_rvt l=20n nfin=2 ; pull-up
Npb out b vdd vdd pmos_rvt l=20n nfin=2 ; pull-up
Npc out c vdd vdd pmos_rvt l=20n nfin=2 ; pull-up
Cw_x1 x1 vss {0.15f*cscale}
Cw_x2 x2 vss {0.15f*cscale}
.ends rdac_nand3
