* FLIP-FLOP
* Transmission-gate master-slave, rising edge of ck, ckb its complement.
.subckt demux14_dff d ck ckb q qn vdd vss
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
.ends demux14_dff

.subckt demux14 din clk div4 clk1p5 rst_n d0 d1 d2 d3 vdd vss

* CLOCK BUFFERS
* The shift register captures din on the falling clk edge, about 100 ps after the slicer
* clock, which centres the capture in the bit that the SR latch holds for one cycle.
Nc0n ckin clk vss vss nmos_lvt l=20n nfin=2 ; small load on the CML-to-CMOS output
Nc0p ckin clk vdd vdd pmos_lvt l=20n nfin=2 ; small load on the CML-to-CMOS output
Nc1n ckp ckin vss vss nmos_lvt l=20n nfin=4 ; drives four flops' ckb and the last stage
Nc1p ckp ckin vdd vdd pmos_lvt l=20n nfin=4 ; drives four flops' ckb and the last stage
Nc2n ckn ckp vss vss nmos_lvt l=20n nfin=4 ; drives four flops' ck
Nc2p ckn ckp vdd vdd pmos_lvt l=20n nfin=4 ; drives four flops' ck
Nw0n wkin div4 vss vss nmos_lvt l=20n nfin=1 ; small load on the divider output
Nw0p wkin div4 vdd vdd pmos_lvt l=20n nfin=1 ; small load on the divider output
Nw1n wkp wkin vss vss nmos_lvt l=20n nfin=2 ; drives four word flops' ck
Nw1p wkp wkin vdd vdd pmos_lvt l=20n nfin=2 ; drives four word flops' ck
Nw2n wkn wkp vss vss nmos_lvt l=20n nfin=2 ; drives four word flops' ckb
Nw2p wkn wkp vdd vdd pmos_lvt l=20n nfin=2 ; drives four word flops' ckb
Nr0n rkin clk1p5 vss vss nmos_lvt l=20n nfin=1 ; small load on the shared clk1p5 route
Nr0p rkin clk1p5 vdd vdd pmos_lvt l=20n nfin=1 ; small load on the shared clk1p5 route
Nr1n rkp rkin vss vss nmos_lvt l=20n nfin=2 ; drives four retiming flops' ck
Nr1p rkp rkin vdd vdd pmos_lvt l=20n nfin=2 ; drives four retiming flops' ck
Nr2n rkn rkp vss vss nmos_lvt l=20n nfin=2 ; drives four retiming flops' ckb
Nr2p rkn rkp vdd vdd pmos_lvt l=20n nfin=2 ; drives four retiming flops' ckb

* SHIFT REGISTER
Xs0 din ckn ckp s0 s0n vdd vss demux14_dff
Xs1 s0 ckn ckp s1 s1n vdd vss demux14_dff
Xs2 s1 ckn ckp s2 s2n vdd vss demux14_dff
Xs3 s2 ckn ckp s3 s3n vdd vss demux14_dff

* WORD REGISTER
* Loaded on the rising div4 edge, half a cycle after the last shift. s3 holds the earliest bit.
Xw0 s3 wkp wkn w0 w0n vdd vss demux14_dff
Xw1 s2 wkp wkn w1 w1n vdd vss demux14_dff
Xw2 s1 wkp wkn w2 w2n vdd vss demux14_dff
Xw3 s0 wkp wkn w3 w3n vdd vss demux14_dff

* RETIMING ONTO CLK1P5
Xr0 w0 rkp rkn r0 r0n vdd vss demux14_dff
Xr1 w1 rkp rkn r1 r1n vdd vss demux14_dff
Xr2 w2 rkp rkn r2 r2n vdd vss demux14_dff
Xr3 w3 rkp rkn r3 r3n vdd vss demux14_dff

* OUTPUTS
* The word reads zero while rst_n is low, because div4 and clk1p5 stand still in reset.
Nx0n rstb rst_n vss vss nmos_rvt l=20n nfin=1 ; static reset path, minimum size
Nx0p rstb rst_n vdd vdd pmos_rvt l=20n nfin=2 ; static reset path, drives four nor inputs
Nd0a d0 r0n vss vss nmos_lvt l=20n nfin=2 ; nor pull-down drives the logic input and route
Nd0b d0 rstb vss vss nmos_lvt l=20n nfin=1 ; reset pull-down, static
Nd0c d0_x rstb vdd vdd pmos_lvt l=20n nfin=3 ; two-high pmos stack, wider to match the pull-down
Nd0d d0 r0n d0_x vdd pmos_lvt l=20n nfin=3 ; two-high pmos stack, wider to match the pull-down
Nd1a d1 r1n vss vss nmos_lvt l=20n nfin=2 ; nor pull-down drives the logic input and route
Nd1b d1 rstb vss vss nmos_lvt l=20n nfin=1 ; reset pull-down, static
Nd1c d1_x rstb vdd vdd pmos_lvt l=20n nfin=3 ; two-high pmos stack
Nd1d d1 r1n d1_x vdd pmos_lvt l=20n nfin=3 ; two-high pmos stack
Nd2a d2 r2n vss vss nmos_lvt l=20n nfin=2 ; nor pull-down drives the logic input and route
Nd2b d2 rstb vss vss nmos_lvt l=20n nfin=1 ; reset pull-down, static
Nd2c d2_x rstb vdd vdd pmos_lvt l=20n nfin=3 ; two-high pmos stack
Nd2d d2 r2n d2_x vdd pmos_lvt l=20n nfin=3 ; two-high pmos stack
Nd3a d3 r3n vss vss nmos_lvt l=20n nfin=2 ; nor pull-down drives the logic input and route
Nd3b d3 rstb vss vss nmos_lvt l=20n nfin=1 ; reset pull-down, static
Nd3c d3_x rstb vdd vdd pmos_lvt l=20n nfin=3 ; two-high pmos stack
Nd3d d3 r3n d3_x vdd pmos_lvt l=20n nfin=3 ; two-high pmos stack

* WIRE LOADS
Cw_ckin ckin vss {0.15f*cscale}
Cw_ckp ckp vss {0.15f*cscale}
Cw_ckn ckn vss {0.15f*cscale}
Cw_wkin wkin vss {0.15f*cscale}
Cw_wkp wkp vss {0.15f*cscale}
Cw_wkn wkn vss {0.15f*cscale}
Cw_rkin rkin vss {0.15f*cscale}
Cw_rkp rkp vss {0.15f*cscale}
Cw_rkn rkn vss {0.15f*cscale}
Cw_s0 s0 vss {0.15f*cscale}
Cw_s0n s0n vss {0.15f*cscale}
Cw_s1 s1 vss {0.15f*cscale}
Cw_s1n s1n vss {0.15f*cscale}
Cw_s2 s2 vss {0.15f*cscale}
Cw_s2n s2n vss {0.15f*cscale}
Cw_s3 s3 vss {0.15f*cscale}
Cw_s3n s3n vss {0.15f*cscale}
Cw_w0 w0 vss {0.15f*cscale}
Cw_w0n w0n vss {0.15f*cscale}
Cw_w1 w1 vss {0.15f*cscale}
Cw_w1n w1n vss {0.15f*cscale}
Cw_w2 w2 vss {0.15f*cscale}
Cw_w2n w2n vss {0.15f*cscale}
Cw_w3 w3 vss {0.15f*cscale}
Cw_w3n w3n vss {0.15f*cscale}
Cw_r0 r0 vss {0.15f*cscale}
Cw_r0n r0n vss {0.15f*cscale}
Cw_r1 r1 vss {0.15f*cscale}
Cw_r1n r1n vss {0.15f*cscale}
Cw_r2 r2 vss {0.15f*cscale}
Cw_r2n r2n vss {0.15f*cscale}
Cw_r3 r3 vss {0.15f*cscale}
Cw_r3n r3n vss {0.15f*cscale}
Cw_rstb rstb vss {0.15f*cscale}
Cw_d0_x d0_x vss {0.15f*cscale}
Cw_d1_x d1_x vss {0.15f*cscale}
Cw_d2_x d2_x vss {0.15f*cscale}
Cw_d3_x d3_x vss {0.15f*cscale}
.ends demux14
