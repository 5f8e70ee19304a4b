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

* LOW DECODE
Xln0 c2 c1 c0 lowb0 vdd vss rdac_nand3 ; low bits 000
Xli0 lowb0 low0 vdd vss rdac_inverter ; drives 32 first-level NMOS gates
Xln1 c2 c1 t0 lowb1 vdd vss rdac_nand3 ; low bits 001
Xli1 lowb1 low1 vdd vss rdac_inverter ; drives 32 first-level NMOS gates
Xln2 c2 t1 c0 lowb2 vdd vss rdac_nand3 ; low bits 010
Xli2 lowb2 low2 vdd vss rdac_inverter ; drives 32 first-level NMOS gates
Xln3 c2 t1 t0 lowb3 vdd vss rdac_nand3 ; low bits 011
Xli3 lowb3 low3 vdd vss rdac_inverter ; drives 32 first-level NMOS gates
Xln4 t2 c1 c0 lowb4 vdd vss rdac_nand3 ; low bits 100
Xli4 lowb4 low4 vdd vss rdac_inverter ; drives 32 first-level NMOS gates
Xln5 t2 c1 t0 lowb5 vdd vss rdac_nand3 ; low bits 101
Xli5 lowb5 low5 vdd vss rdac_inverter ; drives 32 first-level NMOS gates
Xln6 t2 t1 c0 lowb6 vdd vss rdac_nand3 ; low bits 110
Xli6 lowb6 low6 vdd vss rdac_inverter ; drives 32 first-level NMOS gates
Xln7 t2 t1 t0 lowb7 vdd vss rdac_nand3 ; low bits 111
Xli7 lowb7 low7 vdd vss rdac_inverter ; drives 32 first-level NMOS gates

* HIGH DECODE
Xhn0 c6 c5 c4 c3 highb0 vdd vss rdac_nand4 ; high bits 0000
Xhi0 highb0 high0 vdd vss rdac_inverter ; drives two second-level gates
Xhn1 c6 c5 c4 t3 highb1 vdd vss rdac_nand4 ; high bits 0001
Xhi1 highb1 high1 vdd vss rdac_inverter ; drives two second-level gates
Xhn2 c6 c5 t4 c3 highb2 vdd vss rdac_nand4 ; high bits 0010
Xhi2 highb2 high2 vdd vss rdac_inverter ; drives two second-level gates
Xhn3 c6 c5 t4 t3 highb3 vdd vss rdac_nand4 ; high bits 0011
Xhi3 highb3 high3 vdd vss rdac_inverter ; drives two second-level gates
Xhn4 c6 t5 c4 c3 highb4 vdd vss rdac_nand4 ; high bits 0100
Xhi4 highb4 high4 vdd vss rdac_inverter ; drives two second-level gates
Xhn5 c6 t5 c4 t3 highb5 vdd vss rdac_nand4 ; high bits 0101
Xhi5 highb5 high5 vdd vss rdac_inverter ; drives two second-level gates
Xhn6 c6 t5 t4 c3 highb6 vdd vss rdac_nand4 ; high bits 0110
Xhi6 highb6 high6 vdd vss rdac_inverter ; drives two second-level gates
Xhn7 c6 t5 t4 t3 highb7 vdd vss rdac_nand4 ; high bits 0111
Xhi7 highb7 high7 vdd vss rdac_inverter ; drives two second-level gates
Xhn8 t6 c5 c4 c3 highb8 vdd vss rdac_nand4 ; high bits 1000
Xhi8 highb8 high8 vdd vss rdac_inverter ; drives two second-level gates
Xhn9 t6 c5 c4 t3 highb9 vdd vss rdac_nand4 ; high bits 1001
Xhi9 highb9 high9 vdd vss rdac_inverter ; drives two second-level gates
Xhn10 t6 c5 t4 c3 highb10 vdd vss rdac_nand4 ; high bits 1010
Xhi10 highb10 high10 vdd vss rdac_inverter ; drives two second-level gates
Xhn11 t6 c5 t4 t3 highb11 vdd vss rdac_nand4 ; high bits 1011
Xhi11 highb11 high11 vdd vss rdac_inverter ; drives two second-level gates
Xhn12 t6 t5 c4 c3 highb12 vdd vss rdac_nand4 ; high bits 1100
Xhi12 highb12 high12 vdd vss rdac_inverter ; drives two second-level gates
Xhn13 t6 t5 c4 t3 highb13 vdd vss rdac_nand4 ; high bits 1101
Xhi13 highb13 high13 vdd vss rdac_inverter ; drives two second-level gates
Xhn14 t6 t5 t4 c3 highb14 vdd vss rdac_nand4 ; high bits 1110
Xhi14 highb14 high14 vdd vss rdac_inverter ; drives two second-level gates
Xhn15 t6 t5 t4 t3 highb15 vdd vss rdac_nand4 ; high bits 1111
Xhi15 highb15 high15 vdd vss rdac_inverter ; drives two second-level gates

* STRING AND SELECTORS
Xgroup0 iin node1 low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 high0 highb0 high15 highb15 refp refn vdd vss rdac_group ; taps 0 to 7
Xgroup1 node1 node2 low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 high1 highb1 high14 highb14 refp refn vdd vss rdac_group ; taps 8 to 15
Xgroup2 node2 node3 low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 high2 highb2 high13 highb13 refp refn vdd vss rdac_group ; taps 16 to 23
Xgroup3 node3 node4 low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 high3 highb3 high12 highb12 refp refn vdd vss rdac_group ; taps 24 to 31
Xgroup4 node4 node5 low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 high4 highb4 high11 highb11 refp refn vdd vss rdac_group ; taps 32 to 39
Xgroup5 node5 node6 low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 high5 highb5 high10 highb10 refp refn vdd vss rdac_group ; taps 40 to 47
Xgroup6 node6 node7 low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 high6 highb6 high9 highb9 refp refn vdd vss rdac_group ; taps 48 to 55
Xgroup7 node7 centre low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 high7 highb7 high8 highb8 refp refn vdd vss rdac_group ; taps 56 to 63
Xgroup8 centre node9 low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 high8 highb8 high7 highb7 refp refn vdd vss rdac_group ; taps 64 to 71
Xgroup9 node9 node10 low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 high9 highb9 high6 highb6 refp refn vdd vss rdac_group ; taps 72 to 79
Xgroup10 node10 node11 low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 high10 highb10 high5 highb5 refp refn vdd vss rdac_group ; taps 80 to 87
Xgroup11 node11 node12 low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 high11 highb11 high4 highb4 refp refn vdd vss rdac_group ; taps 88 to 95
Xgroup12 node12 node13 low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 high12 highb12 high3 highb3 refp refn vdd vss rdac_group ; taps 96 to 103
Xgroup13 node13 node14 low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 high13 highb13 high2 highb2 refp refn vdd vss rdac_group ; taps 104 to 111
Xgroup14 node14 node15 low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 high14 highb14 high1 highb1 refp refn vdd vss rdac_group ; taps 112 to 119
Xgroup15 node15 top low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 high15 highb15 high0 highb0 refp refn vdd vss rdac_group ; taps 120 to 127

* CENTRE HOLD
* The current DAC sinks the string current at iin and Npass sources it at the top. The
* amplifier sets Npass so that the string centre sits at vmid, which carries no current.
Nsense dsense centre tail vss nmos_lvt l=20n nfin=16 ; 16 fins, 5.3 mV pair offset sigma on the output common mode, weak inversion at 2 uA
Nref gate vmid tail vss nmos_lvt l=20n nfin=16 ; matched to Nsense
Rtail tail vss {80k*rscale} ; about 4 uA, falls with rscale like the calibrated string current so Npass keeps its density
Nload dsense dsense vdd vdd pmos_lvt l=20n nfin=8 ; 0.25 uA per fin, the density of Npass
Nmirror gate dsense vdd vdd pmos_lvt l=20n nfin=8 ; matched to Nload
Npass top gate vdd vdd pmos_lvt l=20n nfin=8 m=30 ; 240 fins at 0.25 uA per fin, so the loop balances with the sense pair near zero input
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
Cw_lowb0 lowb0 vss {0.15f*cscale}
Cw_lowb1 lowb1 vss {0.15f*cscale}
Cw_lowb2 lowb2 vss {0.15f*cscale}
Cw_lowb3 lowb3 vss {0.15f*cscale}
Cw_lowb4 lowb4 vss {0.15f*cscale}
Cw_lowb5 lowb5 vss {0.15f*cscale}
Cw_lowb6 lowb6 vss {0.15f*cscale}
Cw_lowb7 lowb7 vss {0.15f*cscale}
Cw_low0 low0 vss {0.15f*cscale}
Cw_low1 low1 vss {0.15f*cscale}
Cw_low2 low2 vss {0.15f*cscale}
Cw_low3 low3 vss {0.15f*cscale}
Cw_low4 low4 vss {0.15f*cscale}
Cw_low5 low5 vss {0.15f*cscale}
Cw_low6 low6 vss {0.15f*cscale}
Cw_low7 low7 vss {0.15f*cscale}
Cw_highb0 highb0 vss {0.15f*cscale}
Cw_highb1 highb1 vss {0.15f*cscale}
Cw_highb2 highb2 vss {0.15f*cscale}
Cw_highb3 highb3 vss {0.15f*cscale}
Cw_highb4 highb4 vss {0.15f*cscale}
Cw_highb5 highb5 vss {0.15f*cscale}
Cw_highb6 highb6 vss {0.15f*cscale}
Cw_highb7 highb7 vss {0.15f*cscale}
Cw_highb8 highb8 vss {0.15f*cscale}
Cw_highb9 highb9 vss {0.15f*cscale}
Cw_highb10 highb10 vss {0.15f*cscale}
Cw_highb11 highb11 vss {0.15f*cscale}
Cw_highb12 highb12 vss {0.15f*cscale}
Cw_highb13 highb13 vss {0.15f*cscale}
Cw_highb14 highb14 vss {0.15f*cscale}
Cw_highb15 highb15 vss {0.15f*cscale}
Cw_high0 high0 vss {0.15f*cscale}
Cw_high1 high1 vss {0.15f*cscale}
Cw_high2 high2 vss {0.15f*cscale}
Cw_high3 high3 vss {0.15f*cscale}
Cw_high4 high4 vss {0.15f*cscale}
Cw_high5 high5 vss {0.15f*cscale}
Cw_high6 high6 vss {0.15f*cscale}
Cw_high7 high7 vss {0.15f*cscale}
Cw_high8 high8 vss {0.15f*cscale}
Cw_high9 high9 vss {0.15f*cscale}
Cw_high10 high10 vss {0.15f*cscale}
Cw_high11 high11 vss {0.15f*cscale}
Cw_high12 high12 vss {0.15f*cscale}
Cw_high13 high13 vss {0.15f*cscale}
Cw_high14 high14 vss {0.15f*cscale}
Cw_high15 high15 vss {0.15f*cscale}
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
.subckt rdac_group lo hi low0 low1 low2 low3 low4 low5 low6 low7 lowb0 lowb1 lowb2 lowb3 lowb4 lowb5 lowb6 lowb7 highp highpb highn highnb refp refn vdd vss
Rlo lo tap0 {4.26*rscale} ; half unit, the group edge lies mid-unit
R1 tap0 tap1 {8.52*rscale} ; 0.5 mV at 58.7 uA, the current of icode 25 at typical
R2 tap1 tap2 {8.52*rscale} ; unit
R3 tap2 tap3 {8.52*rscale} ; unit
R4 tap3 tap4 {8.52*rscale} ; unit
R5 tap4 tap5 {8.52*rscale} ; unit
R6 tap5 tap6 {8.52*rscale} ; unit
R7 tap6 tap7 {8.52*rscale} ; unit
Rhi tap7 hi {4.26*rscale} ; half unit
* SELECTORS
Npn0 tap0 low0 groupp vss nmos_lvt l=20n nfin=4 ; lvt, 4 fins, a full-scale step settles in 0.5 ns at the slow corner
Npp0 tap0 lowb0 groupp vdd pmos_lvt l=20n nfin=4 ; carries most of the conduction near 0.5 V
Npn1 tap1 low1 groupp vss nmos_lvt l=20n nfin=4 ; matched to Npn0
Npp1 tap1 lowb1 groupp vdd pmos_lvt l=20n nfin=4 ; matched to Npp0
Npn2 tap2 low2 groupp vss nmos_lvt l=20n nfin=4 ; matched to Npn0
Npp2 tap2 lowb2 groupp vdd pmos_lvt l=20n nfin=4 ; matched to Npp0
Npn3 tap3 low3 groupp vss nmos_lvt l=20n nfin=4 ; matched to Npn0
Npp3 tap3 lowb3 groupp vdd pmos_lvt l=20n nfin=4 ; matched to Npp0
Npn4 tap4 low4 groupp vss nmos_lvt l=20n nfin=4 ; matched to Npn0
Npp4 tap4 lowb4 groupp vdd pmos_lvt l=20n nfin=4 ; matched to Npp0
Npn5 tap5 low5 groupp vss nmos_lvt l=20n nfin=4 ; matched to Npn0
Npp5 tap5 lowb5 groupp vdd pmos_lvt l=20n nfin=4 ; matched to Npp0
Npn6 tap6 low6 groupp vss nmos_lvt l=20n nfin=4 ; matched to Npn0
Npp6 tap6 lowb6 groupp vdd pmos_lvt l=20n nfin=4 ; matched to Npp0
Npn7 tap7 low7 groupp vss nmos_lvt l=20n nfin=4 ; matched to Npn0
Npp7 tap7 lowb7 groupp vdd pmos_lvt l=20n nfin=4 ; matched to Npp0
Nnn0 tap0 low7 groupn vss nmos_lvt l=20n nfin=4 ; refn reads tap 127-k, so line 7-j, matched to Npn0
Nnp0 tap0 lowb7 groupn vdd pmos_lvt l=20n nfin=4 ; matched to Npp0
Nnn1 tap1 low6 groupn vss nmos_lvt l=20n nfin=4 ; matched to Npn0
Nnp1 tap1 lowb6 groupn vdd pmos_lvt l=20n nfin=4 ; matched to Npp0
Nnn2 tap2 low5 groupn vss nmos_lvt l=20n nfin=4 ; matched to Npn0
Nnp2 tap2 lowb5 groupn vdd pmos_lvt l=20n nfin=4 ; matched to Npp0
Nnn3 tap3 low4 groupn vss nmos_lvt l=20n nfin=4 ; matched to Npn0
Nnp3 tap3 lowb4 groupn vdd pmos_lvt l=20n nfin=4 ; matched to Npp0
Nnn4 tap4 low3 groupn vss nmos_lvt l=20n nfin=4 ; matched to Npn0
Nnp4 tap4 lowb3 groupn vdd pmos_lvt l=20n nfin=4 ; matched to Npp0
Nnn5 tap5 low2 groupn vss nmos_lvt l=20n nfin=4 ; matched to Npn0
Nnp5 tap5 lowb2 groupn vdd pmos_lvt l=20n nfin=4 ; matched to Npp0
Nnn6 tap6 low1 groupn vss nmos_lvt l=20n nfin=4 ; matched to Npn0
Nnp6 tap6 lowb1 groupn vdd pmos_lvt l=20n nfin=4 ; matched to Npp0
Nnn7 tap7 low0 groupn vss nmos_lvt l=20n nfin=4 ; matched to Npn0
Nnp7 tap7 lowb0 groupn vdd pmos_lvt l=20n nfin=4 ; matched to Npp0
Nsecpn groupp highp refp vss nmos_lvt l=20n nfin=4 ; lvt, 4 fins like the first level
Nsecpp groupp highpb refp vdd pmos_lvt l=20n nfin=4 ; lvt, 4 fins like the first level
Nsecnn groupn highn refn vss nmos_lvt l=20n nfin=4 ; lvt, 4 fins like the first level
Nsecnp groupn highnb refn vdd pmos_lvt l=20n nfin=4 ; lvt, 4 fins like the first level
Cw_tap0 tap0 vss {0.15f*cscale}
Cw_tap1 tap1 vss {0.15f*cscale}
Cw_tap2 tap2 vss {0.15f*cscale}
Cw_tap3 tap3 vss {0.15f*cscale}
Cw_tap4 tap4 vss {0.15f*cscale}
Cw_tap5 tap5 vss {0.15f*cscale}
Cw_tap6 tap6 vss {0.15f*cscale}
Cw_tap7 tap7 vss {0.15f*cscale}
Cw_groupp groupp vss {0.15f*cscale}
Cw_groupn groupn vss {0.15f*cscale}
.ends rdac_group

* LOGIC
.subckt rdac_inverter in out vdd vss
Nn out in vss vss nmos_rvt l=20n nfin=2 ; rvt for low leakage, a few ps is plenty
Np out in vdd vdd pmos_rvt l=20n nfin=2 ; balanced with Nn
.ends rdac_inverter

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

.subckt rdac_nand4 a b c d out vdd vss
Nna out a x1 vss nmos_rvt l=20n nfin=2 ; stack of four, settles in well under a word
Nnb x1 b x2 vss nmos_rvt l=20n nfin=2 ; stack member
Nnc x2 c x3 vss nmos_rvt l=20n nfin=2 ; stack member
Nnd x3 d vss vss nmos_rvt l=20n nfin=2 ; stack member
Npa out a vdd vdd pmos_rvt l=20n nfin=2 ; pull-up
Npb out b vdd vdd pmos_rvt l=20n nfin=2 ; pull-up
Npc out c vdd vdd pmos_rvt l=20n nfin=2 ; pull-up
Npd out d vdd vdd pmos_rvt l=20n nfin=2 ; pull-up
Cw_x1 x1 vss {0.15f*cscale}
Cw_x2 x2 vss {0.15f*cscale}
Cw_x3 x3 vss {0.15f*cscale}
.ends rdac_nand4
