riceye slicer decision instant against its clock pin, one vernier sweep

* SUPPLIES AND CLOCK
* The clock source is that of the slicer benches: rail to rail, 15 ps edges, 100 ohm.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clksrc 0 pulse(0 {vdd} 92.5p 15p 15p 68.333p 166.667p)
Rclk clksrc clk 100

* INPUT STEP
* A 10 mV differential step (-5 to +5 mV) rises step_first after the source clock edge of
* cycle 0 and one step_spacing later in every cycle after, and falls back in the precharge half.
Vstp stp 0 pulse({in_cm-0.0025} {in_cm+0.0025} {100p+step_first-1p} 2p 2p 105p {166.667p+step_spacing})
Rstp stp inp 50
Vstn stn 0 pulse({in_cm+0.0025} {in_cm-0.0025} {100p+step_first-1p} 2p 2p 105p {166.667p+step_spacing})
Rstn stn inn 50

* SLICER AT TRIM CODE 32
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Xsa_de inp inn clk t5 t4 t3 t2 t1 t0 outp outn vdd vss strongarm
Cop outp vss 1.5f
Con outn vss 1.5f

.options rshunt=1e9
.tran 0.5p {100p+cycles*166.667p+5p} 0 1p
.control
run
write decision.raw v(clk) v(outp) v(outn)
.endc
