* CML phase interpolator core with registered Gray code

.subckt pi_core ip in qp qn g5 g4 g3 g2 g1 g0 outp outn nbias vdd vss

* OUTPUT LOADS
Rp vdd outp {460*rscale} ; 0.43 V step for the 930 uA of cells and keepers gives 0.25-0.3 V after the output pole
Rn vdd outn {460*rscale} ; matches Rp
Cp outp vss {19.5f*cscale} ; 9 ps with Rp, slows the edges for the next core and makes the three cores' loads alike
Cn outn vss {19.5f*cscale} ; matches Cp

* AXIS PAIRS
Nipa outn ip tip vss nmos_slvt l=20n nfin=32 ; 28 uA/fin at full weight, common source stays near 0.2 V at the crossing
Nipb outp in tip vss nmos_slvt l=20n nfin=32 ; matches Nipa
Nina outn in tin vss nmos_slvt l=20n nfin=32 ; inverted I pair, same size as Nipa
Ninb outp ip tin vss nmos_slvt l=20n nfin=32 ; matches Nina
Nqpa outn qp tqp vss nmos_slvt l=20n nfin=32 ; Q pair, same size as Nipa
Nqpb outp qn tqp vss nmos_slvt l=20n nfin=32 ; matches Nqpa
Nqna outn qn tqn vss nmos_slvt l=20n nfin=32 ; inverted Q pair, same size as Nipa
Nqnb outp qp tqn vss nmos_slvt l=20n nfin=32 ; matches Nqna

* AXIS KEEPERS
* Every axis pair keeps 10 uA, so an unselected tail never floats and a sign change finds it biased.
* The keepers of a pair and its inverted twin cancel in the output.
Nkip tip nbias vss vss nmos_rvt l=20n nfin=1 ; 10 uA, a quarter of a weight cell
Nkin tin nbias vss vss nmos_rvt l=20n nfin=1 ; matches Nkip
Nkqp tqp nbias vss vss nmos_rvt l=20n nfin=1 ; matches Nkip
Nkqn tqn nbias vss vss nmos_rvt l=20n nfin=1 ; matches Nkip

* WEIGHT CELLS
* Cell j moves at step j of every quadrant. The weights, 89 fins in all, are sized from the phase
* against weight fraction of this core at typical, so each step moves the output crossing by close to 2.6 ps.
Xcell1 t1 nt1 q4 q4b q5 q5b tip tin tqp tqn nbias vdd vss pi_core_cell fins=10 ; 100 uA
Xcell2 t2 nt2 q4 q4b q5 q5b tip tin tqp tqn nbias vdd vss pi_core_cell fins=8 ; 80 uA
Xcell3 t3 nt3 q4 q4b q5 q5b tip tin tqp tqn nbias vdd vss pi_core_cell fins=6 ; 60 uA
Xcell4 t4 nt4 q4 q4b q5 q5b tip tin tqp tqn nbias vdd vss pi_core_cell fins=5 ; 50 uA
Xcell5 t5 nt5 q4 q4b q5 q5b tip tin tqp tqn nbias vdd vss pi_core_cell fins=4 ; 40 uA
Xcell6 t6 nt6 q4 q4b q5 q5b tip tin tqp tqn nbias vdd vss pi_core_cell fins=3 ; 30 uA
Xcell7 t7 nt7 q4 q4b q5 q5b tip tin tqp tqn nbias vdd vss pi_core_cell fins=2 ; 20 uA
Xcell8 t8 nt8 q4 q4b q5 q5b tip tin tqp tqn nbias vdd vss pi_core_cell fins=2 ; 20 uA
Xcell9 t9 nt9 q4 q4b q5 q5b tip tin tqp tqn nbias vdd vss pi_core_cell fins=2 ; 20 uA
Xcell10 t10 nt10 q4 q4b q5 q5b tip tin tqp tqn nbias vdd vss pi_core_cell fins=3 ; 30 uA
Xcell11 t11 nt11 q4 q4b q5 q5b tip tin tqp tqn nbias vdd vss pi_core_cell fins=4 ; 40 uA
Xcell12 t12 nt12 q4 q4b q5 q5b tip tin tqp tqn nbias vdd vss pi_core_cell fins=6 ; 60 uA
Xcell13 t13 nt13 q4 q4b q5 q5b tip tin tqp tqn nbias vdd vss pi_core_cell fins=7 ; 70 uA
Xcell14 t14 nt14 q4 q4b q5 q5b tip tin tqp tqn nbias vdd vss pi_core_cell fins=8 ; 80 uA
Xcell15 t15 nt15 q4 q4b q5 q5b tip tin tqp tqn nbias vdd vss pi_core_cell fins=9 ; 90 uA
Xcell16 t16 nt16 q4 q4b q5 q5b tip tin tqp tqn nbias vdd vss pi_core_cell fins=10 ; 100 uA

* REGISTER CLOCK
* The register samples 17 ps after the outp rising crossing at typical. The decoded weights then move
* 40 to 150 ps later, depending on the decode depth of the changing bit.
Cck outp ck0 {2f*cscale} ; AC coupling, 10x the inverter input so the 0.3 V swing reaches it
Rck ck1 ck0 {100k*rscale} ; self-bias at the trip point, 200 ps against Cck
Xck1 ck0 ck1 vdd vss pi_core_inv
Xck2 ck1 ck2 vdd vss pi_core_inv
Xck3 ck2 ck3 vdd vss pi_core_inv
Xck4 ck3 ckr vdd vss pi_core_drv
Xck5 ckr ckrb vdd vss pi_core_drv

* Balance the load that the clock tap puts on outp.
Cdm outn dm0 {2f*cscale} ; matches Cck
Rdm dm1 dm0 {100k*rscale} ; matches Rck
Xdm1 dm0 dm1 vdd vss pi_core_inv

* CODE REGISTER
Xr5 g5 ckr ckrb q5 q5b vdd vss pi_core_flop
Xr4 g4 ckr ckrb q4 q4b vdd vss pi_core_flop
Xr3 g3 ckr ckrb q3 q3b vdd vss pi_core_flop
Xr2 g2 ckr ckrb q2 q2b vdd vss pi_core_flop
Xr1 g1 ckr ckrb q1 q1b vdd vss pi_core_flop
Xr0 g0 ckr ckrb q0 q0b vdd vss pi_core_flop

* THERMOMETER DECODE OF G3..G0
Xu21n q1 q0 nu21 vdd vss pi_core_nor2
Xu21 nu21 u21 vdd vss pi_core_inv
Xu23 q1b q0 u23 vdd vss pi_core_nor2
Xu23n u23 nu23 vdd vss pi_core_inv

Xu31n q2 u21 nu31 vdd vss pi_core_nor2
Xu31 nu31 u31 vdd vss pi_core_inv
Xu32n q2 q1 nu32 vdd vss pi_core_nor2
Xu32 nu32 u32 vdd vss pi_core_inv
Xu33n q2 u23 nu33 vdd vss pi_core_nor2
Xu33 nu33 u33 vdd vss pi_core_inv
Xu35 q2b u23 u35 vdd vss pi_core_nor2
Xu35n u35 nu35 vdd vss pi_core_inv
Xu36 q2b q1 u36 vdd vss pi_core_nor2
Xu36n u36 nu36 vdd vss pi_core_inv
Xu37 q2b u21 u37 vdd vss pi_core_nor2
Xu37n u37 nu37 vdd vss pi_core_inv

* THERMOMETER DECODE, LEVEL FOUR
Xu41 q3b nu31 u41 vdd vss pi_core_nand2
Xu42 q3b nu32 u42 vdd vss pi_core_nand2
Xu43 q3b nu33 u43 vdd vss pi_core_nand2
Xu44 q3b q2b u44 vdd vss pi_core_nand2
Xu45 q3b nu35 u45 vdd vss pi_core_nand2
Xu46 q3b nu36 u46 vdd vss pi_core_nand2
Xu47 q3b nu37 u47 vdd vss pi_core_nand2
Xu49 q3b u37 u49 vdd vss pi_core_nor2
Xu410 q3b u36 u410 vdd vss pi_core_nor2
Xu411 q3b u35 u411 vdd vss pi_core_nor2
Xu412 q3b q2 u412 vdd vss pi_core_nor2
Xu413 q3b u33 u413 vdd vss pi_core_nor2
Xu414 q3b u32 u414 vdd vss pi_core_nor2
Xu415 q3b u31 u415 vdd vss pi_core_nor2

* QUADRANT PARITY
* h = g5 xor g4 adds the seventeenth state, since I and Q fold at different codes.
Xnh q4 q5b q4b q5 nh vdd vss pi_core_aoi22
Xh nh h vdd vss pi_core_inv

* CELL SELECT
* Every quadrant moves the cells in the same order, 1 to 16, so the cells can carry unequal weights.
* Odd quadrants select the mirrored thermometer bit. The third product term keeps a cell steady
* while h changes.
Xnt1 nh u41 h u415 u41 u415 nt1 vdd vss pi_core_aoi222
Xnt2 nh u42 h u414 u42 u414 nt2 vdd vss pi_core_aoi222
Xnt3 nh u43 h u413 u43 u413 nt3 vdd vss pi_core_aoi222
Xnt4 nh u44 h u412 u44 u412 nt4 vdd vss pi_core_aoi222
Xnt5 nh u45 h u411 u45 u411 nt5 vdd vss pi_core_aoi222
Xnt6 nh u46 h u410 u46 u410 nt6 vdd vss pi_core_aoi222
Xnt7 nh u47 h u49 u47 u49 nt7 vdd vss pi_core_aoi222
Xnt8 q3 nt8 vdd vss pi_core_inv
Xnt9 nh u49 h u47 u49 u47 nt9 vdd vss pi_core_aoi222
Xnt10 nh u410 h u46 u410 u46 nt10 vdd vss pi_core_aoi222
Xnt11 nh u411 h u45 u411 u45 nt11 vdd vss pi_core_aoi222
Xnt12 nh u412 h u44 u412 u44 nt12 vdd vss pi_core_aoi222
Xnt13 nh u413 h u43 u413 u43 nt13 vdd vss pi_core_aoi222
Xnt14 nh u414 h u42 u414 u42 nt14 vdd vss pi_core_aoi222
Xnt15 nh u415 h u41 u415 u41 nt15 vdd vss pi_core_aoi222
Xnt16 h nt16 vdd vss pi_core_inv
Xt1 nt1 t1 vdd vss pi_core_inv
Xt2 nt2 t2 vdd vss pi_core_inv
Xt3 nt3 t3 vdd vss pi_core_inv
Xt4 nt4 t4 vdd vss pi_core_inv
Xt5 nt5 t5 vdd vss pi_core_inv
Xt6 nt6 t6 vdd vss pi_core_inv
Xt7 nt7 t7 vdd vss pi_core_inv
Xt8 nt8 t8 vdd vss pi_core_inv
Xt9 nt9 t9 vdd vss pi_core_inv
Xt10 nt10 t10 vdd vss pi_core_inv
Xt11 nt11 t11 vdd vss pi_core_inv
Xt12 nt12 t12 vdd vss pi_core_inv
Xt13 nt13 t13 vdd vss pi_core_inv
Xt14 nt14 t14 vdd vss pi_core_inv
Xt15 nt15 t15 vdd vss pi_core_inv
Xt16 nt16 t16 vdd vss pi_core_inv

* WIRE LOADS
Cw_tip tip vss {0.15f*cscale}
Cw_tin tin vss {0.15f*cscale}
Cw_tqp tqp vss {0.15f*cscale}
Cw_tqn tqn vss {0.15f*cscale}
Cw_ck0 ck0 vss {0.15f*cscale}
Cw_ck1 ck1 vss {0.15f*cscale}
Cw_ck2 ck2 vss {0.15f*cscale}
Cw_ck3 ck3 vss {0.15f*cscale}
Cw_ckr ckr vss {0.15f*cscale}
Cw_ckrb ckrb vss {0.15f*cscale}
Cw_dm0 dm0 vss {0.15f*cscale}
Cw_dm1 dm1 vss {0.15f*cscale}
Cw_q0 q0 vss {0.15f*cscale}
Cw_q1 q1 vss {0.15f*cscale}
Cw_q2 q2 vss {0.15f*cscale}
Cw_q3 q3 vss {0.15f*cscale}
Cw_q4 q4 vss {0.15f*cscale}
Cw_q5 q5 vss {0.15f*cscale}
Cw_q0b q0b vss {0.15f*cscale}
Cw_q1b q1b vss {0.15f*cscale}
Cw_q2b q2b vss {0.15f*cscale}
Cw_q3b q3b vss {0.15f*cscale}
Cw_q4b q4b vss {0.15f*cscale}
Cw_q5b q5b vss {0.15f*cscale}
Cw_nu21 nu21 vss {0.15f*cscale}
Cw_u21 u21 vss {0.15f*cscale}
Cw_u23 u23 vss {0.15f*cscale}
Cw_nu23 nu23 vss {0.15f*cscale}
Cw_nu31 nu31 vss {0.15f*cscale}
Cw_u31 u31 vss {0.15f*cscale}
Cw_nu32 nu32 vss {0.15f*cscale}
Cw_u32 u32 vss {0.15f*cscale}
Cw_nu33 nu33 vss {0.15f*cscale}
Cw_u33 u33 vss {0.15f*cscale}
Cw_u35 u35 vss {0.15f*cscale}
Cw_nu35 nu35 vss {0.15f*cscale}
Cw_u36 u36 vss {0.15f*cscale}
Cw_nu36 nu36 vss {0.15f*cscale}
Cw_u37 u37 vss {0.15f*cscale}
Cw_nu37 nu37 vss {0.15f*cscale}
Cw_u41 u41 vss {0.15f*cscale}
Cw_u42 u42 vss {0.15f*cscale}
Cw_u43 u43 vss {0.15f*cscale}
Cw_u44 u44 vss {0.15f*cscale}
Cw_u45 u45 vss {0.15f*cscale}
Cw_u46 u46 vss {0.15f*cscale}
Cw_u47 u47 vss {0.15f*cscale}
Cw_u49 u49 vss {0.15f*cscale}
Cw_u410 u410 vss {0.15f*cscale}
Cw_u411 u411 vss {0.15f*cscale}
Cw_u412 u412 vss {0.15f*cscale}
Cw_u413 u413 vss {0.15f*cscale}
Cw_u414 u414 vss {0.15f*cscale}
Cw_u415 u415 vss {0.15f*cscale}
Cw_nh nh vss {0.15f*cscale}
Cw_h h vss {0.15f*cscale}
Cw_nt1 nt1 vss {0.15f*cscale}
Cw_nt2 nt2 vss {0.15f*cscale}
Cw_nt3 nt3 vss {0.15f*cscale}
Cw_nt4 nt4 vss {0.15f*cscale}
Cw_nt5 nt5 vss {0.15f*cscale}
Cw_nt6 nt6 vss {0.15f*cscale}
Cw_nt7 nt7 vss {0.15f*cscale}
Cw_nt8 nt8 vss {0.15f*cscale}
Cw_nt9 nt9 vss {0.15f*cscale}
Cw_nt10 nt10 vss {0.15f*cscale}
Cw_nt11 nt11 vss {0.15f*cscale}
Cw_nt12 nt12 vss {0.15f*cscale}
Cw_nt13 nt13 vss {0.15f*cscale}
Cw_nt14 nt14 vss {0.15f*cscale}
Cw_nt15 nt15 vss {0.15f*cscale}
Cw_nt16 nt16 vss {0.15f*cscale}
Cw_t1 t1 vss {0.15f*cscale}
Cw_t2 t2 vss {0.15f*cscale}
Cw_t3 t3 vss {0.15f*cscale}
Cw_t4 t4 vss {0.15f*cscale}
Cw_t5 t5 vss {0.15f*cscale}
Cw_t6 t6 vss {0.15f*cscale}
Cw_t7 t7 vss {0.15f*cscale}
Cw_t8 t8 vss {0.15f*cscale}
Cw_t9 t9 vss {0.15f*cscale}
Cw_t10 t10 vss {0.15f*cscale}
Cw_t11 t11 vss {0.15f*cscale}
Cw_t12 t12 vss {0.15f*cscale}
Cw_t13 t13 vss {0.15f*cscale}
Cw_t14 t14 vss {0.15f*cscale}
Cw_t15 t15 vss {0.15f*cscale}
Cw_t16 t16 vss {0.15f*cscale}

.ends pi_core

* One weight cell: 10 uA a fin steered to one of the four axis pairs.
.subckt pi_core_cell t tb si sib sq sqb tip tin tqp tqn nbias vdd vss params: fins=4
Ntail tail nbias vss vss nmos_rvt l=20n nfin={fins} ; cell weight, 10 uA/fin
Nsa tip a tail vss nmos_slvt l=20n nfin={fins} ; scales with the tail, about 40 mV drop at 10 uA/fin with the gate at vdd
Nsb tin b tail vss nmos_slvt l=20n nfin={fins} ; matches Nsa
Nsc tqp c tail vss nmos_slvt l=20n nfin={fins} ; matches Nsa
Nsd tqn d tail vss nmos_slvt l=20n nfin={fins} ; matches Nsa
Xa t si a vdd vss pi_core_nor2
Xb t sib b vdd vss pi_core_nor2
Xc tb sq c vdd vss pi_core_nor2
Xd tb sqb d vdd vss pi_core_nor2
Cw_tail tail vss {0.15f*cscale}
Cw_a a vss {0.15f*cscale}
Cw_b b vss {0.15f*cscale}
Cw_c c vss {0.15f*cscale}
Cw_d d vss {0.15f*cscale}
.ends pi_core_cell

* Static master-slave flop, rising edge. A true single-phase flop was tried first and glitched its
* output low on every clock edge while holding a zero.
.subckt pi_core_flop d clk clkb q qb vdd vss
Nm1n d clkb m vss nmos_lvt l=20n nfin=2 ; master input gate, two-fin logic
Nm1p d clk m vdd pmos_lvt l=20n nfin=2 ; master input gate, two-fin logic
Xm2 m mb vdd vss pi_core_inv
Nm3n mf clk m vss nmos_lvt l=20n nfin=1 ; master feedback gate, weaker than the input gate
Nm3p mf clkb m vdd pmos_lvt l=20n nfin=1 ; master feedback gate, weaker than the input gate
Nm4n mf mb vss vss nmos_lvt l=20n nfin=1 ; master keeper, one fin
Nm4p mf mb vdd vdd pmos_lvt l=20n nfin=1 ; master keeper, one fin
Ns1n mb clk s vss nmos_lvt l=20n nfin=2 ; slave input gate, two-fin logic
Ns1p mb clkb s vdd pmos_lvt l=20n nfin=2 ; slave input gate, two-fin logic
Xs2 s q vdd vss pi_core_inv3
Ns3n sf clkb s vss nmos_lvt l=20n nfin=1 ; slave feedback gate, weaker than the input gate
Ns3p sf clk s vdd pmos_lvt l=20n nfin=1 ; slave feedback gate, weaker than the input gate
Ns4n sf q vss vss nmos_lvt l=20n nfin=1 ; slave keeper, one fin
Ns4p sf q vdd vdd pmos_lvt l=20n nfin=1 ; slave keeper, one fin
Xs5 q qb vdd vss pi_core_inv3
Cw_m m vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_mf mf vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_sf sf vss {0.15f*cscale}
.ends pi_core_flop

.subckt pi_core_inv3 a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=3 ; flop output, fans out to the decode and sixteen cells
Nn y a vss vss nmos_lvt l=20n nfin=3 ; flop output, fans out to the decode and sixteen cells
.ends pi_core_inv3

.subckt pi_core_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 ; two-fin logic
Nn y a vss vss nmos_lvt l=20n nfin=2 ; two-fin logic
.ends pi_core_inv

.subckt pi_core_drv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=6 ; drives 24 clock gates of the six flops and the next driver
Nn y a vss vss nmos_lvt l=20n nfin=6 ; drives 24 clock gates of the six flops and the next driver
.ends pi_core_drv

.subckt pi_core_nor2 a b y vdd vss
Npa m a vdd vdd pmos_lvt l=20n nfin=2 ; two-fin logic
Npb y b m vdd pmos_lvt l=20n nfin=2 ; two-fin logic
Nna y a vss vss nmos_lvt l=20n nfin=2 ; two-fin logic
Nnb y b vss vss nmos_lvt l=20n nfin=2 ; two-fin logic
Cw_m m vss {0.15f*cscale}
.ends pi_core_nor2

.subckt pi_core_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2 ; two-fin logic
Npb y b vdd vdd pmos_lvt l=20n nfin=2 ; two-fin logic
Nna y a m vss nmos_lvt l=20n nfin=2 ; two-fin logic
Nnb m b vss vss nmos_lvt l=20n nfin=2 ; two-fin logic
Cw_m m vss {0.15f*cscale}
.ends pi_core_nand2

* y = not (a1 and a2 or b1 and b2 or c1 and c2)
.subckt pi_core_aoi222 a1 a2 b1 b2 c1 c2 y vdd vss
Npa1 m a1 vdd vdd pmos_lvt l=20n nfin=2 ; two-fin logic
Npa2 m a2 vdd vdd pmos_lvt l=20n nfin=2 ; two-fin logic
Npb1 k b1 m vdd pmos_lvt l=20n nfin=2 ; two-fin logic
Npb2 k b2 m vdd pmos_lvt l=20n nfin=2 ; two-fin logic
Npc1 y c1 k vdd pmos_lvt l=20n nfin=2 ; two-fin logic
Npc2 y c2 k vdd pmos_lvt l=20n nfin=2 ; two-fin logic
Nna1 y a1 ka vss nmos_lvt l=20n nfin=2 ; two-fin logic
Nna2 ka a2 vss vss nmos_lvt l=20n nfin=2 ; two-fin logic
Nnb1 y b1 kb vss nmos_lvt l=20n nfin=2 ; two-fin logic
Nnb2 kb b2 vss vss nmos_lvt l=20n nfin=2 ; two-fin logic
Nnc1 y c1 kc vss nmos_lvt l=20n nfin=2 ; two-fin logic
Nnc2 kc c2 vss vss nmos_lvt l=20n nfin=2 ; two-fin logic
Cw_m m vss {0.15f*cscale}
Cw_k k vss {0.15f*cscale}
Cw_ka ka vss {0.15f*cscale}
Cw_kb kb vss {0.15f*cscale}
Cw_kc kc vss {0.15f*cscale}
.ends pi_core_aoi222

* y = not (a1 and a2 or b1 and b2)
.subckt pi_core_aoi22 a1 a2 b1 b2 y vdd vss
Npa1 m a1 vdd vdd pmos_lvt l=20n nfin=2 ; two-fin logic
Npa2 m a2 vdd vdd pmos_lvt l=20n nfin=2 ; two-fin logic
Npb1 y b1 m vdd pmos_lvt l=20n nfin=2 ; two-fin logic
Npb2 y b2 m vdd pmos_lvt l=20n nfin=2 ; two-fin logic
Nna1 y a1 ka vss nmos_lvt l=20n nfin=2 ; two-fin logic
Nna2 ka a2 vss vss nmos_lvt l=20n nfin=2 ; two-fin logic
Nnb1 y b1 kb vss nmos_lvt l=20n nfin=2 ; two-fin logic
Nnb2 kb b2 vss vss nmos_lvt l=20n nfin=2 ; two-fin logic
Cw_m m vss {0.15f*cscale}
Cw_ka ka vss {0.15f*cscale}
Cw_kb kb vss {0.15f*cscale}
.ends pi_core_aoi22
