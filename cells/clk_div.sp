* FLIP-FLOPS
* True single-phase clock flops, rising edge of ck, with an inverting output. Stage 1 is a
* clocked gate, stage 2 precharges while ck is low and stage 3 holds q dynamically while ck
* is low. The clock runs at all times, so no node floats for more than half a cycle.
.subckt clk_div_flop d ck qn vdd vss
Np1 x1 d vdd vdd pmos_lvt l=20n nfin=2 ; stage 1 pull-up, two-high stack
Np2 x ck x1 vdd pmos_lvt l=20n nfin=2 ; stage 1 clock gate next to x
Nn1 x d vss vss nmos_lvt l=20n nfin=1 ; stage 1 pull-down, small to keep the hold short
Np3 y ck vdd vdd pmos_lvt l=20n nfin=1 ; precharge of y, half a cycle to do it
Nn2 y x y1 vss nmos_lvt l=20n nfin=2 ; evaluation, fast so that qn barely droops
Nn3 y1 ck vss vss nmos_lvt l=20n nfin=2 ; evaluation foot
Np4 qn y vdd vdd pmos_lvt l=20n nfin=2 ; stage 3 pull-up drives a gate load and a short route
Nn4 qn y q1 vss nmos_lvt l=20n nfin=1 ; stage 3 pull-down, small against the droop at the clock edge
Nn5 q1 ck vss vss nmos_lvt l=20n nfin=1 ; stage 3 foot
Cw_x1 x1 vss {0.15f*cscale}
Cw_x x vss {0.15f*cscale}
Cw_y y vss {0.15f*cscale}
Cw_y1 y1 vss {0.15f*cscale}
Cw_q1 q1 vss {0.15f*cscale}
.ends clk_div_flop

* qn <= !(e | f) on the rising edge, stage 1 is a clocked NOR
.subckt clk_div_norflop e f ck qn vdd vss
Np1 x1 e vdd vdd pmos_lvt l=20n nfin=2 ; three-high pmos stack, half a cycle to rise
Np2 x2 f x1 vdd pmos_lvt l=20n nfin=2 ; three-high pmos stack
Np3 x ck x2 vdd pmos_lvt l=20n nfin=2 ; stage 1 clock gate next to x
Nn1 x e vss vss nmos_lvt l=20n nfin=1 ; nor pull-down, small to keep the hold short
Nn2 x f vss vss nmos_lvt l=20n nfin=1 ; nor pull-down
Np4 y ck vdd vdd pmos_lvt l=20n nfin=1 ; precharge of y
Nn3 y x y1 vss nmos_lvt l=20n nfin=2 ; evaluation
Nn4 y1 ck vss vss nmos_lvt l=20n nfin=2 ; evaluation foot
Np5 qn y vdd vdd pmos_lvt l=20n nfin=2 ; stage 3 pull-up
Nn5 qn y q1 vss nmos_lvt l=20n nfin=1 ; stage 3 pull-down, small against the droop
Nn6 q1 ck vss vss nmos_lvt l=20n nfin=1 ; stage 3 foot
Cw_x1 x1 vss {0.15f*cscale}
Cw_x2 x2 vss {0.15f*cscale}
Cw_x x vss {0.15f*cscale}
Cw_y y vss {0.15f*cscale}
Cw_y1 y1 vss {0.15f*cscale}
Cw_q1 q1 vss {0.15f*cscale}
.ends clk_div_norflop

.subckt clk_div clk rst_n rst_out div4 clk1p5 vdd vss

* CLOCK BUFFER
* ckn rises on the falling clk edge and clocks sync1, ckp clocks the other four flops.
Nc0n ckn clk vss vss nmos_lvt l=20n nfin=2 ; small load on the CML-to-CMOS output
Nc0p ckn clk vdd vdd pmos_lvt l=20n nfin=2 ; small load on the CML-to-CMOS output
Nc1n ckp ckn vss vss nmos_lvt l=20n nfin=4 ; drives the clock gates of four flops, 24 fins
Nc1p ckp ckn vdd vdd pmos_lvt l=20n nfin=4 ; drives the clock gates of four flops, 24 fins

* RESET SYNCHRONISER
* sync1 samples rst_n on the falling clock edge and sync2 on the rising edge. On the I stream
* they form the two-flop synchroniser with half a cycle to resolve. A downstream divider
* samples the previous rst_out 125 ps after its launch instead of 41.7 ps, because
* clock-to-output plus setup leaves only a few ps of the 41.7 ps at the slow corners.
Xsync1 rst_n ckn sync1n vdd vss clk_div_flop
Xsync2 sync1n ckp run vdd vss clk_div_flop
Nrn_n run_n run vss vss nmos_lvt l=20n nfin=1 ; run_n drives two nor inputs
Nrn_p run_n run vdd vdd pmos_lvt l=20n nfin=2 ; run_n drives two nor inputs

* JOHNSON COUNTER
* a <= run & !b, b <= run & a, so the count starts from 00 one cycle after run rises.
Xa run_n bq ckp aq vdd vss clk_div_norflop
Nan_n aqn aq vss vss nmos_lvt l=20n nfin=1 ; complement of a for b and div4
Nan_p aqn aq vdd vdd pmos_lvt l=20n nfin=2 ; complement of a for b and div4
Xb run_n aqn ckp bq vdd vss clk_div_norflop

* RELEASE TO THE NEXT DIVIDER
* rst_out <= run & (rst_out | b): b first reads 1 at the third edge after run, so rst_out rises
* three cycles after run and then holds. The next divider needs one more cycle to reach
* its own run, so every hop costs exactly four cycles and all counters keep the same phase.
Nr_p1 x1 run vdd vdd pmos_lvt l=20n nfin=2 ; oai pull-up, run branch
Nr_p2 x1 rst_out x2 vdd pmos_lvt l=20n nfin=2 ; oai pull-up, series pair for rst_out and b
Nr_p3 x2 bq vdd vdd pmos_lvt l=20n nfin=2 ; oai pull-up, series pair for rst_out and b
Nr_p4 x ckp x1 vdd pmos_lvt l=20n nfin=2 ; stage 1 clock gate
Nr_n1 x run x3 vss nmos_lvt l=20n nfin=1 ; oai pull-down, run in series
Nr_n2 x3 rst_out vss vss nmos_lvt l=20n nfin=1 ; oai pull-down, hold branch
Nr_n3 x3 bq vss vss nmos_lvt l=20n nfin=1 ; oai pull-down, set branch
Nr_p5 y ckp vdd vdd pmos_lvt l=20n nfin=1 ; precharge of y
Nr_n4 y x y1 vss nmos_lvt l=20n nfin=2 ; evaluation
Nr_n5 y1 ckp vss vss nmos_lvt l=20n nfin=2 ; evaluation foot
Nr_p6 rqn y vdd vdd pmos_lvt l=20n nfin=2 ; stage 3 pull-up
Nr_n6 rqn y q1 vss nmos_lvt l=20n nfin=1 ; stage 3 pull-down
Nr_n7 q1 ckp vss vss nmos_lvt l=20n nfin=1 ; stage 3 foot
Nro_n rst_out rqn vss vss nmos_lvt l=20n nfin=2 ; drives rst_out and its route
Nro_p rst_out rqn vdd vdd pmos_lvt l=20n nfin=3 ; drives rst_out and its route

* OUTPUT BUFFERS
Nd_n div4 aqn vss vss nmos_lvt l=20n nfin=2 ; drives one demultiplexer and its route
Nd_p div4 aqn vdd vdd pmos_lvt l=20n nfin=3 ; drives one demultiplexer and its route
* clk1p5 is the inverse of b and rises three cycles after div4. The three stages after b
* against the two after a delay it by about one flop clock-to-output plus the retiming
* setup, which centres the capture between the word boundaries of all streams.
Nk1n k1 bq vss vss nmos_lvt l=20n nfin=1 ; delay stage, minimum size
Nk1p k1 bq vdd vdd pmos_lvt l=20n nfin=1 ; delay stage, minimum size
Nk2n k2 k1 vss vss nmos_lvt l=20n nfin=1 ; delay stage, minimum size
Nk2p k2 k1 vdd vdd pmos_lvt l=20n nfin=1 ; delay stage, minimum size
Nk3n clk1p5 k2 vss vss nmos_lvt l=20n nfin=4 ; drives five demultiplexers and their route
Nk3p clk1p5 k2 vdd vdd pmos_lvt l=20n nfin=4 ; drives five demultiplexers and their route

* WIRE LOADS
Cw_ckn ckn vss {0.15f*cscale}
Cw_ckp ckp vss {0.15f*cscale}
Cw_sync1n sync1n vss {0.15f*cscale}
Cw_run run vss {0.15f*cscale}
Cw_run_n run_n vss {0.15f*cscale}
Cw_aq aq vss {0.15f*cscale}
Cw_aqn aqn vss {0.15f*cscale}
Cw_bq bq vss {0.15f*cscale}
Cw_x1 x1 vss {0.15f*cscale}
Cw_x2 x2 vss {0.15f*cscale}
Cw_x3 x3 vss {0.15f*cscale}
Cw_x x vss {0.15f*cscale}
Cw_y y vss {0.15f*cscale}
Cw_y1 y1 vss {0.15f*cscale}
Cw_q1 q1 vss {0.15f*cscale}
Cw_rqn rqn vss {0.15f*cscale}
Cw_k1 k1 vss {0.15f*cscale}
Cw_k2 k2 vss {0.15f*cscale}
.ends clk_div
