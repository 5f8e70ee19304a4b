* CML phase interpolator core with registered Gray code

.subckt pi_core ip in qp qn g5 g4 g3 g2 g1 g0 outp outn nbias vdd vss

* MIXING LOADS
* Two poles, 14 ps at the drains and 20 ps at the buffer gates, turn the input edges into ramps, so the
* phase against weight keeps its shape over the corners. The capacitors are nmos_slvt gates, whose
* capacitance moves against the resistor spread (0.83x at slow, 1.24x at fast), so the poles hold
* within 3% where kit capacitors would move them from 0.72x to 1.32x.
Rmp vdd sump {950*rscale} ; 0.6 V step for the 640 uA of the cells
Rmn vdd sumn {950*rscale} ; matches Rmp
Nmcp vss sump vss vss nmos_slvt l=20n nfin=156 ; 10 fF, first pole with Rmp and the drains
Nmcn vss sumn vss vss nmos_slvt l=20n nfin=156 ; matches Nmcp
Rfp sump mixp {1k*rscale} ; second pole, keeps the cells' drains off the buffer gates
Rfn sumn mixn {1k*rscale} ; matches Rfp
Nfcp vss mixp vss vss nmos_slvt l=20n nfin=156 ; 10 fF, second pole with Rfp and the buffer gates
Nfcn vss mixn vss vss nmos_slvt l=20n nfin=156 ; matches Nfcp

* AXIS PAIRS
Nipa sumn ip tip vss nmos_slvt l=20n nfin=32 ; 20 uA/fin at full weight, common source near 0.2 V at the crossing
Nipb sump in tip vss nmos_slvt l=20n nfin=32 ; matches Nipa
Nina sumn in tin vss nmos_slvt l=20n nfin=32 ; inverted I pair, same size as Nipa
Ninb sump ip tin vss nmos_slvt l=20n nfin=32 ; matches Nina
Nqpa sumn qp tqp vss nmos_slvt l=20n nfin=32 ; Q pair, same size as Nipa
Nqpb sump qn tqp vss nmos_slvt l=20n nfin=32 ; matches Nqpa
Nqna sumn qn tqn vss nmos_slvt l=20n nfin=32 ; inverted Q pair, same size as Nipa
Nqnb sump qp tqn vss nmos_slvt l=20n nfin=32 ; matches Nqna

* AXIS KEEPERS
* Every axis pair keeps 10 uA, so an unselected tail never floats and a sign change finds it biased.
* The keepers of a pair and its inverted twin cancel in the output.
Nkip tip nbias vss vss nmos_rvt l=20n nfin=1 ; 10 uA, one fin
Nkin tin nbias vss vss nmos_rvt l=20n nfin=1 ; matches Nkip
Nkqp tqp nbias vss vss nmos_rvt l=20n nfin=1 ; matches Nkip
Nkqn tqn nbias vss vss nmos_rvt l=20n nfin=1 ; matches Nkip

* AXIS SIGN
* The cells steer between the I axis (ti) and the Q axis (tq). The sign switches of an axis change
* only at the quadrant edge where that axis carries no cell current.
Nsip tip q4b ti vss nmos_slvt l=20n nfin=32 m=2 ; 64 fins carry 640 uA at full weight for about 40 mV
Nsin tin q4 ti vss nmos_slvt l=20n nfin=32 m=2 ; matches Nsip
Nsqp tqp q5b tq vss nmos_slvt l=20n nfin=32 m=2 ; matches Nsip
Nsqn tqn q5 tq vss nmos_slvt l=20n nfin=32 m=2 ; matches Nsip

* WEIGHT CELLS
* Cell j moves at step j of every quadrant. The weights, 64 fins in all, invert the phase against
* weight fraction of this core, set for the least error over the four corners, so each step
* moves the output crossing by close to 2.6 ps at every corner.
Xcell1 s1 sb1 ti tq nbias vss pi_core_cell fins=3 ; 30 uA
Xcell2 s2 sb2 ti tq nbias vss pi_core_cell fins=5 ; 50 uA
Xcell3 s3 sb3 ti tq nbias vss pi_core_cell fins=3 ; 30 uA
Xcell4 s4 sb4 ti tq nbias vss pi_core_cell fins=4 ; 40 uA
Xcell5 s5 sb5 ti tq nbias vss pi_core_cell fins=3 ; 30 uA
Xcell6 s6 sb6 ti tq nbias vss pi_core_cell fins=3 ; 30 uA
Xcell7 s7 sb7 ti tq nbias vss pi_core_cell fins=5 ; 50 uA
Xcell8 q3 q3b ti tq nbias vss pi_core_cell fins=4 ; 40 uA
Xcell9 s9 sb9 ti tq nbias vss pi_core_cell fins=3 ; 30 uA
Xcell10 s10 sb10 ti tq nbias vss pi_core_cell fins=5 ; 50 uA
Xcell11 s11 sb11 ti tq nbias vss pi_core_cell fins=5 ; 50 uA
Xcell12 s12 sb12 ti tq nbias vss pi_core_cell fins=5 ; 50 uA
Xcell13 s13 sb13 ti tq nbias vss pi_core_cell fins=4 ; 40 uA
Xcell14 s14 sb14 ti tq nbias vss pi_core_cell fins=5 ; 50 uA
Xcell15 s15 sb15 ti tq nbias vss pi_core_cell fins=4 ; 40 uA
Xcell16 h hb ti tq nbias vss pi_core_cell fins=3 ; 30 uA

* OUTPUT BUFFER
* A limiting stage gives every core nearly the same output edge and swing whatever its code, so
* the monitor core's inputs keep their shape at every pi_code.
Nbfa outn mixp tbuf vss nmos_slvt l=20n nfin=160 ; 2.5 uA/fin, a gain near 3 that holds up at the hot corner
Nbfb outp mixn tbuf vss nmos_slvt l=20n nfin=160 ; matches Nbfa
Nbft tbuf nbias vss vss nmos_rvt l=20n nfin=40 ; 400 uA
Rp vdd outp {1.35k*rscale} ; 0.54 V when fully switched at typical, 0.43 V with the cold tail current
Rn vdd outn {1.35k*rscale} ; matches Rp

* REGISTER CLOCK
* The skewed second inverter puts the register clock on a rail at the operating point. A clock
* sitting at mid-rail leaves the dynamic flops without a defined state, and the operating point fails.
Cck outp ck0 {2f*cscale} ; AC coupling, 10x the inverter input so the 0.3 V swing reaches it
Rck ck1 ck0 {100k*rscale} ; self-bias at the trip point, 200 ps against Cck
Xck1 ck0 ck1 vdd vss pi_core_inv
Xck2 ck1 ck2 vdd vss pi_core_skew
Xck3 ck2 ck3 vdd vss pi_core_inv
Xck4 ck3 ckr vdd vss pi_core_drv
Xck5 ckr ckrb vdd vss pi_core_drv

* Balance the load that the clock tap puts on outp.
Cdm outn dm0 {2f*cscale} ; matches Cck
Rdm dm1 dm0 {100k*rscale} ; matches Rck
Xdm1 dm0 dm1 vdd vss pi_core_inv

* CODE REGISTER
Xr5 g5 ckr ckrb q5 q5b vdd vss pi_core_flop fins=6
Xr4 g4 ckr ckrb q4 q4b vdd vss pi_core_flop fins=6
Xr3 g3 ckr ckrb q3 q3b vdd vss pi_core_flop fins=4
Xr2 g2 ckr ckrb q2 q2b vdd vss pi_core_flop fins=3
Xr1 g1 ckr ckrb q1 q1b vdd vss pi_core_flop fins=3
Xr0 g0 ckr ckrb q0 q0b vdd vss pi_core_flop fins=4

* QUADRANT PARITY
* h = g5 xor g4 is high in the odd quadrants and is the select of cell 16.
Xmh q5b q5 q4 q4b h vdd vss pi_core_mux
Xih h hb vdd vss pi_core_inv fins=4

* SELECT DECODE
* Select sj is high while cell j sits on the Q axis, for the 16 codes from step j on (modulo 32).
* Each select is a transmission-gate multiplexer of its two neighbours one level up, switched by one
* code bit. Its inputs are equal whenever that bit changes, so no select can glitch.

* switched by g2
Xm4 hb q3 q2 q2b s4 vdd vss pi_core_mux
Xi4 s4 sb4 vdd vss pi_core_inv fins=2
Xm12 hb q3b q2 q2b sb12 vdd vss pi_core_mux
Xi12 sb12 s12 vdd vss pi_core_inv fins=4

* switched by g1
Xm2 hb s4 q1 q1b s2 vdd vss pi_core_mux
Xi2 s2 sb2 vdd vss pi_core_inv fins=4
Xm6 q3b sb4 q1 q1b sb6 vdd vss pi_core_mux
Xi6 sb6 s6 vdd vss pi_core_inv fins=2
Xm10 q3b sb12 q1 q1b sb10 vdd vss pi_core_mux
Xi10 sb10 s10 vdd vss pi_core_inv fins=2
Xm14 h s12 q1 q1b s14 vdd vss pi_core_mux
Xi14 s14 sb14 vdd vss pi_core_inv fins=4

* switched by g0
Xm1 hb s2 q0 q0b s1 vdd vss pi_core_mux
Xi1 s1 sb1 vdd vss pi_core_inv fins=4
Xm3 sb4 sb2 q0 q0b sb3 vdd vss pi_core_mux
Xi3 sb3 s3 vdd vss pi_core_inv fins=4
Xm5 s4 s6 q0 q0b s5 vdd vss pi_core_mux
Xi5 s5 sb5 vdd vss pi_core_inv fins=2
Xm7 q3 s6 q0 q0b s7 vdd vss pi_core_mux
Xi7 s7 sb7 vdd vss pi_core_inv fins=2
Xm9 q3 s10 q0 q0b s9 vdd vss pi_core_mux
Xi9 s9 sb9 vdd vss pi_core_inv fins=2
Xm11 s12 s10 q0 q0b s11 vdd vss pi_core_mux
Xi11 s11 sb11 vdd vss pi_core_inv fins=2
Xm13 s12 s14 q0 q0b s13 vdd vss pi_core_mux
Xi13 s13 sb13 vdd vss pi_core_inv fins=4
Xm15 hb sb14 q0 q0b sb15 vdd vss pi_core_mux
Xi15 sb15 s15 vdd vss pi_core_inv fins=4

* WIRE LOADS
Cw_ti ti vss {0.15f*cscale}
Cw_tbuf tbuf vss {0.15f*cscale}
Cw_tq tq vss {0.15f*cscale}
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
Cw_h h vss {0.15f*cscale}
Cw_hb hb vss {0.15f*cscale}
Cw_s1 s1 vss {0.15f*cscale}
Cw_s2 s2 vss {0.15f*cscale}
Cw_s3 s3 vss {0.15f*cscale}
Cw_s4 s4 vss {0.15f*cscale}
Cw_s5 s5 vss {0.15f*cscale}
Cw_s6 s6 vss {0.15f*cscale}
Cw_s7 s7 vss {0.15f*cscale}
Cw_s9 s9 vss {0.15f*cscale}
Cw_s10 s10 vss {0.15f*cscale}
Cw_s11 s11 vss {0.15f*cscale}
Cw_s12 s12 vss {0.15f*cscale}
Cw_s13 s13 vss {0.15f*cscale}
Cw_s14 s14 vss {0.15f*cscale}
Cw_s15 s15 vss {0.15f*cscale}
Cw_sb1 sb1 vss {0.15f*cscale}
Cw_sb2 sb2 vss {0.15f*cscale}
Cw_sb3 sb3 vss {0.15f*cscale}
Cw_sb4 sb4 vss {0.15f*cscale}
Cw_sb5 sb5 vss {0.15f*cscale}
Cw_sb6 sb6 vss {0.15f*cscale}
Cw_sb7 sb7 vss {0.15f*cscale}
Cw_sb9 sb9 vss {0.15f*cscale}
Cw_sb10 sb10 vss {0.15f*cscale}
Cw_sb11 sb11 vss {0.15f*cscale}
Cw_sb12 sb12 vss {0.15f*cscale}
Cw_sb13 sb13 vss {0.15f*cscale}
Cw_sb14 sb14 vss {0.15f*cscale}
Cw_sb15 sb15 vss {0.15f*cscale}

.ends pi_core

* One weight cell: 10 uA a fin steered to the I or the Q axis.
.subckt pi_core_cell s sb ti tq nbias vss params: fins=4
Ntail tail nbias vss vss nmos_rvt l=20n nfin={fins} ; cell weight, 10 uA/fin
Nsi ti sb tail vss nmos_slvt l=20n nfin={2*fins} ; twice the tail, about 20 mV drop with the gate at vdd
Nsq tq s tail vss nmos_slvt l=20n nfin={2*fins} ; matches Nsi
Cw_tail tail vss {0.15f*cscale}
.ends pi_core_cell

* Dynamic master-slave flop on transmission gates, rising edge. The clock runs whenever the core
* does, so each storage node is refreshed every cycle, and the slave opens only on a settled master,
* so a held bit does not glitch.
.subckt pi_core_flop d clk clkb q qb vdd vss params: fins=3
Nmn d clkb m vss nmos_lvt l=20n nfin=2 ; master gate, open while clk is low
Nmp d clk m vdd pmos_lvt l=20n nfin=2 ; master gate, open while clk is low
Nmbn mb m vss vss nmos_lvt l=20n nfin=2 ; two-fin logic
Nmbp mb m vdd vdd pmos_lvt l=20n nfin=2 ; two-fin logic
Nsn mb clk s vss nmos_lvt l=20n nfin=2 ; slave gate, open while clk is high
Nsp mb clkb s vdd pmos_lvt l=20n nfin=2 ; slave gate, open while clk is high
Nbn q s vss vss nmos_lvt l=20n nfin={fins} ; drives the select gates of one decode level or the sign switches
Nbp q s vdd vdd pmos_lvt l=20n nfin={fins} ; drives the select gates of one decode level or the sign switches
Non qb q vss vss nmos_lvt l=20n nfin={fins} ; matches Nbn
Nop qb q vdd vdd pmos_lvt l=20n nfin={fins} ; matches Nbp
Cw_m m vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
.ends pi_core_flop

* y = a when s is high, b when s is low
.subckt pi_core_mux a b s sb y vdd vss
Nan a s y vss nmos_lvt l=20n nfin=2 ; two-fin transmission gate
Nap a sb y vdd pmos_lvt l=20n nfin=2 ; two-fin transmission gate
Nbn b sb y vss nmos_lvt l=20n nfin=2 ; two-fin transmission gate
Nbp b s y vdd pmos_lvt l=20n nfin=2 ; two-fin transmission gate
.ends pi_core_mux

.subckt pi_core_inv a y vdd vss params: fins=2
Np y a vdd vdd pmos_lvt l=20n nfin={fins} ; two-fin logic, four where it drives a large cell
Nn y a vss vss nmos_lvt l=20n nfin={fins} ; two-fin logic, four where it drives a large cell
.ends pi_core_inv

.subckt pi_core_skew a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1 ; weak pull-up, trip point below that of the self-biased stage
Nn y a vss vss nmos_lvt l=20n nfin=3 ; strong pull-down
.ends pi_core_skew

.subckt pi_core_drv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=6 ; drives the twelve clock gates of one phase and the next driver
Nn y a vss vss nmos_lvt l=20n nfin=6 ; drives the twelve clock gates of one phase and the next driver
.ends pi_core_drv
