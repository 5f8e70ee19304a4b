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

* Output flop: clocked-inverter master and slave and a static output inverter. A held bit keeps
* the slave node and the output still across the clock edge, where a precharged stage would
* first pull the output low. ckb leads ck by one inverter, so the rising-edge overlap opens only
* pull-ups and the falling-edge overlap only pull-downs, which the clocked-inverter pair rides
* through. Reset pulls the master low while clk1p5 stands high, so the transparent slave sets s
* and q reads zero, and no pull-up is shared between the four outputs.
.subckt demux14_outflop d ck ckb rstb q vdd vss
Nm1 m1 d vdd vdd pmos_lvt l=20n nfin=2 ; master pull-up, two-high stack against a falling word bit
Nm2 m ck m1 vdd pmos_lvt l=20n nfin=2 ; master clock gate next to m, as wide as the data device
Nm3 m ckb m2 vss nmos_lvt l=20n nfin=1 ; master clock gate next to m
Nm4 m2 d vss vss nmos_rvt l=20n nfin=1 ; master pull-down, rvt to keep the hold short
Nm5 m rstb vss vss nmos_rvt l=20n nfin=1 ; reset, rvt for low leakage on a held one
Ns1 s1 m vdd vdd pmos_lvt l=20n nfin=2 ; slave pull-up, drives one output gate
Ns2 s ckb s1 vdd pmos_lvt l=20n nfin=2 ; slave clock gate next to s
Ns3 s ck s2 vss nmos_lvt l=20n nfin=1 ; slave clock gate next to s
Ns4 s2 m vss vss nmos_lvt l=20n nfin=1 ; slave pull-down, drives one output gate
No1 q s vdd vdd pmos_lvt l=20n nfin=2 ; output pull-up, drives the logic input and route
No2 q s vss vss nmos_lvt l=20n nfin=2 ; output pull-down, drives the logic input and route
Cw_m1 m1 vss {0.15f*cscale}
Cw_m m vss {0.15f*cscale}
Cw_m2 m2 vss {0.15f*cscale}
Cw_s1 s1 vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_s2 s2 vss {0.15f*cscale}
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
Nr0n rkin clk1p5 vss vss nmos_lvt l=20n nfin=2 ; ckb of four output flops and rkp, 16 fins
Nr0p rkin clk1p5 vdd vdd pmos_lvt l=20n nfin=2 ; ckb of four output flops and rkp, 16 fins
Nr1n rkp rkin vss vss nmos_lvt l=20n nfin=2 ; ck of four output flops, 12 fins
Nr1p rkp rkin vdd vdd pmos_lvt l=20n nfin=2 ; ck of four output flops, 12 fins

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
Nx0p rstb rst_n vdd vdd pmos_rvt l=20n nfin=2 ; static reset path, drives four gates
Xr0 w0 rkp rkin rstb d0 vdd vss demux14_outflop
Xr1 w1 rkp rkin rstb d1 vdd vss demux14_outflop
Xr2 w2 rkp rkin rstb d2 vdd vss demux14_outflop
Xr3 w3 rkp rkin rstb d3 vdd vss demux14_outflop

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
.ends demux14
