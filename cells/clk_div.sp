* FLIP-FLOP
* Transmission-gate master-slave, rising edge of ck, ckb its complement.
.subckt clk_div_dff d ck ckb q qn vdd vss
Nmtn d ckb m vss nmos_lvt l=20n nfin=2 ; input gate, 2 fins keep setup short at the slow corners
Nmtp d ck m vdd pmos_lvt l=20n nfin=2 ; input gate, matches the nmos half
Nmin mb m vss vss nmos_lvt l=20n nfin=2 ; master inverter drives the slave gate and its keeper
Nmip mb m vdd vdd pmos_lvt l=20n nfin=2 ; master inverter, balanced rise and fall
Nmkn1 m ck mkn vss nmos_rvt l=20n nfin=1 ; keeper only holds m, minimum size
Nmkn2 mkn mb vss vss nmos_rvt l=20n nfin=1 ; keeper only holds m, minimum size
Nmkp1 m ckb mkp vdd pmos_rvt l=20n nfin=1 ; keeper only holds m, minimum size
Nmkp2 mkp mb vdd vdd pmos_rvt l=20n nfin=1 ; keeper only holds m, minimum size
Nstn mb ck qn vss nmos_lvt l=20n nfin=2 ; slave gate sets clock-to-output
Nstp mb ckb qn vdd pmos_lvt l=20n nfin=2 ; slave gate, matches the nmos half
Nsin q qn vss vss nmos_lvt l=20n nfin=3 ; output inverter drives a gate load and a short route
Nsip q qn vdd vdd pmos_lvt l=20n nfin=3 ; output inverter, balanced rise and fall
Nskn1 qn ckb skn vss nmos_rvt l=20n nfin=1 ; keeper only holds qn, minimum size
Nskn2 skn q vss vss nmos_rvt l=20n nfin=1 ; keeper only holds qn, minimum size
Nskp1 qn ck skp vdd pmos_rvt l=20n nfin=1 ; keeper only holds qn, minimum size
Nskp2 skp q vdd vdd pmos_rvt l=20n nfin=1 ; keeper only holds qn, minimum size
Cw_m m vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_mkn mkn vss {0.15f*cscale}
Cw_mkp mkp vss {0.15f*cscale}
Cw_skn skn vss {0.15f*cscale}
Cw_skp skp vss {0.15f*cscale}
.ends clk_div_dff

.subckt clk_div clk rst_n rst_out div4 clk1p5 vdd vss

* CLOCK BUFFER
Nc0n clkn clk vss vss nmos_lvt l=20n nfin=2 ; small load on the CML-to-CMOS output
Nc0p clkn clk vdd vdd pmos_lvt l=20n nfin=2 ; small load on the CML-to-CMOS output
Nc1n ckp clkn vss vss nmos_lvt l=20n nfin=4 ; drives five flops' ck and the last stage, fan-out about 4
Nc1p ckp clkn vdd vdd pmos_lvt l=20n nfin=4 ; drives five flops' ck and the last stage, fan-out about 4
Nc2n ckn ckp vss vss nmos_lvt l=20n nfin=5 ; drives five flops' ckb, fan-out about 3
Nc2p ckn ckp vdd vdd pmos_lvt l=20n nfin=5 ; drives five flops' ckb, fan-out about 3

* RESET SYNCHRONISER
* sync1 samples rst_n on the falling clock edge and sync2 on the rising edge. On the I stream
* they form the two-flop synchroniser with half a cycle to resolve. A downstream divider
* samples the previous rst_out 125 ps after its launch instead of 41.7 ps, because
* clock-to-output plus setup leaves only a few ps of the 41.7 ps at the slow corners.
Xsync1 rst_n ckn ckp sync1 sync1n vdd vss clk_div_dff
Xsync2 sync1 ckp ckn run run_dff_n vdd vss clk_div_dff
Nrn_n run_n run vss vss nmos_lvt l=20n nfin=2 ; run_n fans out to three gates
Nrn_p run_n run vdd vdd pmos_lvt l=20n nfin=2 ; run_n fans out to three gates

* JOHNSON COUNTER
* a <= run & !b, b <= run & a, so the count starts from 00 one cycle after run rises.
Na_n1 da run_n vss vss nmos_lvt l=20n nfin=2 ; nor pull-down, one fin per input would do, 2 for speed
Na_n2 da bq vss vss nmos_lvt l=20n nfin=2 ; nor pull-down
Na_p1 da_x run_n vdd vdd pmos_lvt l=20n nfin=3 ; two-high pmos stack, wider to match the pull-down
Na_p2 da bq da_x vdd pmos_lvt l=20n nfin=3 ; two-high pmos stack, wider to match the pull-down
Xa da ckp ckn aq aqn vdd vss clk_div_dff
Nb_n1 db run_n vss vss nmos_lvt l=20n nfin=2 ; nor pull-down
Nb_n2 db aqn vss vss nmos_lvt l=20n nfin=2 ; nor pull-down
Nb_p1 db_x run_n vdd vdd pmos_lvt l=20n nfin=3 ; two-high pmos stack
Nb_p2 db aqn db_x vdd pmos_lvt l=20n nfin=3 ; two-high pmos stack
Xb db ckp ckn bq bqn vdd vss clk_div_dff

* RELEASE TO THE NEXT DIVIDER
* rst_out rises three cycles after run, on the count state 11, and then holds.
* The next divider needs one more cycle to reach its own run, so every hop costs
* exactly four cycles and all counters keep the same phase of the count.
Nh_n1 hold_n aq hold_x vss nmos_lvt l=20n nfin=2 ; aoi21 series pair for a and b
Nh_n2 hold_x bq vss vss nmos_lvt l=20n nfin=2 ; aoi21 series pair for a and b
Nh_n3 hold_n rq vss vss nmos_lvt l=20n nfin=1 ; aoi21 hold branch, not timing critical
Nh_p1 hold_y aq vdd vdd pmos_lvt l=20n nfin=2 ; aoi21 parallel pair
Nh_p2 hold_y bq vdd vdd pmos_lvt l=20n nfin=2 ; aoi21 parallel pair
Nh_p3 hold_n rq hold_y vdd pmos_lvt l=20n nfin=2 ; aoi21 series device
Nr_n1 dr run_n vss vss nmos_lvt l=20n nfin=1 ; nor for the release flop, one cycle of slack
Nr_n2 dr hold_n vss vss nmos_lvt l=20n nfin=1 ; nor for the release flop, one cycle of slack
Nr_p1 dr_x run_n vdd vdd pmos_lvt l=20n nfin=2 ; two-high pmos stack
Nr_p2 dr hold_n dr_x vdd pmos_lvt l=20n nfin=2 ; two-high pmos stack
Xr dr ckp ckn rq rqn vdd vss clk_div_dff
Nro1n rst_outn rq vss vss nmos_lvt l=20n nfin=1 ; buffer isolates the flop from the route
Nro1p rst_outn rq vdd vdd pmos_lvt l=20n nfin=1 ; buffer isolates the flop from the route
Nro2n rst_out rst_outn vss vss nmos_lvt l=20n nfin=3 ; drives the route to the next divider
Nro2p rst_out rst_outn vdd vdd pmos_lvt l=20n nfin=3 ; drives the route to the next divider

* OUTPUT BUFFERS
Nd1n div4n aq vss vss nmos_lvt l=20n nfin=2 ; first stage of the div4 buffer
Nd1p div4n aq vdd vdd pmos_lvt l=20n nfin=2 ; first stage of the div4 buffer
Nd2n div4 div4n vss vss nmos_lvt l=20n nfin=3 ; drives one demultiplexer and its route
Nd2p div4 div4n vdd vdd pmos_lvt l=20n nfin=3 ; drives one demultiplexer and its route
* clk1p5 is the inverse of b and rises three cycles after div4. Four more stages than the
* div4 path delay it by about one flop clock-to-output plus the retiming setup, which
* centres the capture between the word boundaries of all streams.
Nk1n k1 bqn vss vss nmos_lvt l=20n nfin=1 ; delay stage, minimum size, light load on the flop's inner node
Nk1p k1 bqn vdd vdd pmos_lvt l=20n nfin=1 ; delay stage, minimum size
Nk2n k2 k1 vss vss nmos_lvt l=20n nfin=1 ; delay stage, minimum size
Nk2p k2 k1 vdd vdd pmos_lvt l=20n nfin=1 ; delay stage, minimum size
Nk3n k3 k2 vss vss nmos_lvt l=20n nfin=1 ; delay stage, minimum size
Nk3p k3 k2 vdd vdd pmos_lvt l=20n nfin=1 ; delay stage, minimum size
Nk4n k4 k3 vss vss nmos_lvt l=20n nfin=1 ; delay stage, minimum size
Nk4p k4 k3 vdd vdd pmos_lvt l=20n nfin=1 ; delay stage, minimum size
Nk5n k5 k4 vss vss nmos_lvt l=20n nfin=2 ; taper towards the output stage
Nk5p k5 k4 vdd vdd pmos_lvt l=20n nfin=2 ; taper towards the output stage
Nk6n clk1p5 k5 vss vss nmos_lvt l=20n nfin=4 ; drives five demultiplexers and their route
Nk6p clk1p5 k5 vdd vdd pmos_lvt l=20n nfin=4 ; drives five demultiplexers and their route

* WIRE LOADS
Cw_clkn clkn vss {0.15f*cscale}
Cw_ckn ckn vss {0.15f*cscale}
Cw_ckp ckp vss {0.15f*cscale}
Cw_sync1 sync1 vss {0.15f*cscale}
Cw_sync1n sync1n vss {0.15f*cscale}
Cw_run run vss {0.15f*cscale}
Cw_run_dff_n run_dff_n vss {0.15f*cscale}
Cw_run_n run_n vss {0.15f*cscale}
Cw_da da vss {0.15f*cscale}
Cw_da_x da_x vss {0.15f*cscale}
Cw_aq aq vss {0.15f*cscale}
Cw_aqn aqn vss {0.15f*cscale}
Cw_db db vss {0.15f*cscale}
Cw_db_x db_x vss {0.15f*cscale}
Cw_bq bq vss {0.15f*cscale}
Cw_bqn bqn vss {0.15f*cscale}
Cw_hold_n hold_n vss {0.15f*cscale}
Cw_hold_x hold_x vss {0.15f*cscale}
Cw_hold_y hold_y vss {0.15f*cscale}
Cw_dr dr vss {0.15f*cscale}
Cw_dr_x dr_x vss {0.15f*cscale}
Cw_rq rq vss {0.15f*cscale}
Cw_rqn rqn vss {0.15f*cscale}
Cw_rst_outn rst_outn vss {0.15f*cscale}
Cw_div4n div4n vss {0.15f*cscale}
Cw_k1 k1 vss {0.15f*cscale}
Cw_k2 k2 vss {0.15f*cscale}
Cw_k3 k3 vss {0.15f*cscale}
Cw_k4 k4 vss {0.15f*cscale}
Cw_k5 k5 vss {0.15f*cscale}
.ends clk_div
