riceye RDAC sign-off, monitor decisions at 6 GHz on the real RDAC string and selectors

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* MONITOR CLOCK
* The monitor interpolator's CML output as a 6 GHz bench clock behind 50 ohm, 0.3 V single
* ended, its rising crossing at clock_start. The edge is a tanh of a sine with the slope of a
* 25 ps linear edge at the crossing, since a PULSE source sets four breakpoints a period.
Bckp ckp_o 0 V=clock_cm+clock_swing/2*tanh(clock_sharpness*sin(clock_omega*(time-clock_start)))/tanh(clock_sharpness)
Rckp ckp_o ckp 50
Bckn ckn_o 0 V=clock_cm-clock_swing/2*tanh(clock_sharpness*sin(clock_omega*(time-clock_start)))/tanh(clock_sharpness)
Rckn ckn_o ckn 50

* ONE MONITOR THRESHOLD
* The RDAC, monitor mux and monitor under their lane names, so the alter lines of a seed's draw
* reach them. At a fixed code the RDAC's code buffers and decoder are static, so the RDAC comes
* without them (rdac_held) and its decoded lines arrive as supply nets. The current DAC is the
* string current that the tap operating point of the same seed and icode measured. The CTLE
* output is its sources behind CTLE2's 92 ohm loads, with the lane's route and vmid sense
* network. The bench reference is a tester behind 50 ohm with the lane's 200 fF on chip.
.subckt sign_chain_held ckp ckn ctle_src_p ctle_src_n vref_src_p vref_src_n ms1 ms0
+ vc6 vc5 vc4 vc3 vc2 vc1 vc0 ic5 ic4 ic3 ic2 ic1 ic0 t5 t4 t3 t2 t1 t0 sm_p sm_n vdd vss
+ c6 t6 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 grpb0 grpb1 grpb2 grpb3 grpb4 grpb5 grpb6 grpb7
+ params: istring=60u
Istring idac_out vss {istring}
Xrdac vc6 vc5 vc4 vc3 vc2 vc1 vc0 idac_out vmid refp refn vdd vss
+ c6 t6 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 grpb0 grpb1 grpb2 grpb3 grpb4 grpb5 grpb6 grpb7 rdac_held
Croute_refp refp vss {5f*wire_scale*cscale} ; RDAC route
Croute_refn refn vss {5f*wire_scale*cscale}
Rctle_p ctle_src_p ctlep {92*rscale} ; CTLE2 load
Rctle_n ctle_src_n ctlen {92*rscale}
Croute_p ctlep vss {10f*wire_scale*cscale} ; CTLE-to-slicer route
Croute_n ctlen vss {10f*wire_scale*cscale}
Cload_p ctlep vss 15f ; CTLE2's drains (10 fF at 6 GHz) and the four data and edge slicers' inputs
Cload_n ctlen vss 15f
Rsense_p ctlep vmid {50k*rscale}
Rsense_n ctlen vmid {50k*rscale}
Csense vmid vss {1p*cscale}
Rref_p vref_src_p vrefp 50
Rref_n vref_src_n vrefn 50
Cref_p vrefp vss {200f*cscale} ; reference decoupling
Cref_n vrefn vss {200f*cscale}
Xmux ctlep ctlen vrefp vrefn ms1 ms0 mm_p mm_n vdd vss mon_mux
Xbuf_m ckp ckn clkm clkmb vdd vss cml2cmos
Cdummy_m clkmb vss {6f*cscale} ; odd-phase slicer load absent on the monitor
Cpins_m clkm vss {3f*cscale} ; divider and demultiplexer clock pins
Xsa_m mm_p mm_n refp refn clkm t5 t4 t3 t2 t1 t0 sm_p sm_n vdd vss strongarm_mon
Cdemux_p sm_p vss {1.5f*cscale} ; demultiplexer input
Cdemux_n sm_n vss {1.5f*cscale}
Cw_ctlep ctlep vss {0.15f*cscale}
Cw_ctlen ctlen vss {0.15f*cscale}
Cw_vrefp vrefp vss {0.15f*cscale}
Cw_vrefn vrefn vss {0.15f*cscale}
Cw_mm_p mm_p vss {0.15f*cscale}
Cw_mm_n mm_n vss {0.15f*cscale}
Cw_sm_p sm_p vss {0.15f*cscale}
Cw_sm_n sm_n vss {0.15f*cscale}
Cw_clkm clkm vss {0.15f*cscale}
Cw_clkmb clkmb vss {0.15f*cscale}
Cw_idac_out idac_out vss {0.15f*cscale}
Cw_vmid vmid vss {0.15f*cscale}
Cw_refp refp vss {0.15f*cscale}
Cw_refn refn vss {0.15f*cscale}
.ends sign_chain_held

* The trim units' MOS capacitors and the RDAC's off stacks leave nodes with no DC path.
.options rshunt=1e9 klu

* STEP PACER
* Six capacitors on their own nodes, driven in six phases inside read_window, so that the
* truncation error holds every step there under 1 ps (pace_omega, read_window and pace_charge
* come from the bench).
Bpace0 pace0 0 V={read_window(time)*sin(pace_omega*time)}
Bpace1 pace1 0 V={read_window(time)*sin(pace_omega*time+0.5236)}
Bpace2 pace2 0 V={read_window(time)*sin(pace_omega*time+1.0472)}
Bpace3 pace3 0 V={read_window(time)*sin(pace_omega*time+1.5708)}
Bpace4 pace4 0 V={read_window(time)*sin(pace_omega*time+2.0944)}
Bpace5 pace5 0 V={read_window(time)*sin(pace_omega*time+2.6180)}
Cpace0 pace0 0 {pace_charge}
Cpace1 pace1 0 {pace_charge}
Cpace2 pace2 0 {pace_charge}
Cpace3 pace3 0 {pace_charge}
Cpace4 pace4 0 {pace_charge}
Cpace5 pace5 0 {pace_charge}
