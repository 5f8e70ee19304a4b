* FLIP-FLOPS
* True single-phase clock flops, rising edge of ck, with an inverting output. Stage 2
* precharges while ck is low and stage 3 holds qn dynamically while ck is low, at most
* 333 ps on the word clocks, which costs a few mV at the slow corner.
.subckt demux14_flop d ck qn vdd vss
Np1 x1 d vdd vdd pmos_lvt l=20n nfin=2 ; stage 1 pull-up, two-high stack
Np2 x ck x1 vdd pmos_lvt l=20n nfin=2 ; stage 1 clock gate next to x
Nn1 x d vss vss nmos_lvt l=20n nfin=1 ; stage 1 pull-down, small to keep the hold short
Np3 y ck vdd vdd pmos_lvt l=20n nfin=1 ; precharge of y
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
.ends demux14_flop

* Output flop: stage 3 takes its pull-up from the shared supply vr and is held low by rstb.
* The clock device of stage 3 sits next to qn. At the foot it would share the charge of an
* unloaded output with the node below when ck falls.
.subckt demux14_outflop d ck rstb vr qn vdd vss
Np1 x1 d vdd vdd pmos_lvt l=20n nfin=3 ; stage 1 pull-up, wide for a short setup on a falling word bit
Np2 x ck x1 vdd pmos_lvt l=20n nfin=3 ; stage 1 clock gate, as wide as the data device
Nn1 x d vss vss nmos_rvt l=20n nfin=1 ; stage 1 pull-down, rvt to shorten the hold on a rising word bit
Np3 y ck vdd vdd pmos_lvt l=20n nfin=1 ; precharge of y
Nn2 y x y1 vss nmos_lvt l=20n nfin=2 ; evaluation
Nn3 y1 ck vss vss nmos_lvt l=20n nfin=2 ; evaluation foot
Np4 qn y vr vdd pmos_lvt l=20n nfin=2 ; output pull-up, drives the logic input and route
Nn4 qn ck q1 vss nmos_lvt l=20n nfin=2 ; output clock device, next to qn
Nn5 q1 y vss vss nmos_lvt l=20n nfin=2 ; output pull-down
Nn6 qn rstb vss vss nmos_rvt l=20n nfin=1 ; static clear, rvt for low leakage on the held word
Cw_x1 x1 vss {0.15f*cscale}
Cw_x x vss {0.15f*cscale}
Cw_y y vss {0.15f*cscale}
Cw_y1 y1 vss {0.15f*cscale}
Cw_q1 q1 vss {0.15f*cscale}
.ends demux14_outflop

.subckt demux14 din clk div4 clk1p5 rst_n d0 d1 d2 d3 vdd vss

* CLOCK BUFFERS
* The shift register captures din on the falling clk edge, one inverter after the pin,
* which centres the capture in the bit that the SR latch holds for one cycle.
Nc0n ckn clk vss vss nmos_lvt l=20n nfin=3 ; drives the clock gates of four flops, 24 fins
Nc0p ckn clk vdd vdd pmos_lvt l=20n nfin=3 ; drives the clock gates of four flops, 24 fins
Nw0n wkin div4 vss vss nmos_lvt l=20n nfin=1 ; small load on the divider output
Nw0p wkin div4 vdd vdd pmos_lvt l=20n nfin=1 ; small load on the divider output
Nw1n wkp wkin vss vss nmos_lvt l=20n nfin=3 ; drives four word flops, 24 fins
Nw1p wkp wkin vdd vdd pmos_lvt l=20n nfin=3 ; drives four word flops, 24 fins
Nr0n rkin clk1p5 vss vss nmos_lvt l=20n nfin=1 ; small load on the shared clk1p5 route
Nr0p rkin clk1p5 vdd vdd pmos_lvt l=20n nfin=1 ; small load on the shared clk1p5 route
Nr1n rkp rkin vss vss nmos_lvt l=20n nfin=3 ; drives four output flops, 32 fins
Nr1p rkp rkin vdd vdd pmos_lvt l=20n nfin=3 ; drives four output flops, 32 fins

* SHIFT REGISTER
* Every flop inverts, so s0 and s2 hold the complement of their bit.
Xs0 din ckn s0 vdd vss demux14_flop
Xs1 s0 ckn s1 vdd vss demux14_flop
Xs2 s1 ckn s2 vdd vss demux14_flop
Xs3 s2 ckn s3 vdd vss demux14_flop

* WORD REGISTER
* Loaded on the rising div4 edge, half a cycle after the last shift. s3 holds the earliest
* bit. Every word bit is held as its complement. The inverters for s2 and s0 sit before
* the word flops, where the path has 100 ps of slack, so that the four word bits change
* together and none of them narrows the retiming window.
Nv2n s2b s2 vss vss nmos_lvt l=20n nfin=1 ; polarity of s2, one gate load
Nv2p s2b s2 vdd vdd pmos_lvt l=20n nfin=2 ; polarity of s2, one gate load
Nv0n s0b s0 vss vss nmos_lvt l=20n nfin=1 ; polarity of s0, one gate load
Nv0p s0b s0 vdd vdd pmos_lvt l=20n nfin=2 ; polarity of s0, one gate load
Xw0 s3 wkp w0 vdd vss demux14_flop
Xw1 s2b wkp w1 vdd vss demux14_flop
Xw2 s1 wkp w2 vdd vss demux14_flop
Xw3 s0b wkp w3 vdd vss demux14_flop

* RETIMING ONTO CLK1P5
* The word reads zero while rst_n is low, because div4 and clk1p5 stand still in reset.
Nx0n rstb rst_n vss vss nmos_rvt l=20n nfin=1 ; static reset path, minimum size
Nx0p rstb rst_n vdd vdd pmos_rvt l=20n nfin=2 ; static reset path, drives five gates
Nhd vr rstb vdd vdd pmos_lvt l=20n nfin=4 ; output supply, off in reset, carries four pull-ups
Xr0 w0 rkp rstb vr d0 vdd vss demux14_outflop
Xr1 w1 rkp rstb vr d1 vdd vss demux14_outflop
Xr2 w2 rkp rstb vr d2 vdd vss demux14_outflop
Xr3 w3 rkp rstb vr d3 vdd vss demux14_outflop

* WIRE LOADS
Cw_ckn ckn vss {0.15f*cscale}
Cw_wkin wkin vss {0.15f*cscale}
Cw_wkp wkp vss {0.15f*cscale}
Cw_rkin rkin vss {0.15f*cscale}
Cw_rkp rkp vss {0.15f*cscale}
Cw_s0 s0 vss {0.15f*cscale}
Cw_s1 s1 vss {0.15f*cscale}
Cw_s2 s2 vss {0.15f*cscale}
Cw_s3 s3 vss {0.15f*cscale}
Cw_s2b s2b vss {0.15f*cscale}
Cw_s0b s0b vss {0.15f*cscale}
Cw_w0 w0 vss {0.15f*cscale}
Cw_w1 w1 vss {0.15f*cscale}
Cw_w2 w2 vss {0.15f*cscale}
Cw_w3 w3 vss {0.15f*cscale}
Cw_rstb rstb vss {0.15f*cscale}
Cw_vr vr vss {0.15f*cscale}
.ends demux14
