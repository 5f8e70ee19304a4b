* behavioural test view of demux14: shift on the falling clk edge, load on div4, retime on clk1p5
.subckt demux14 din clk div4 clk1p5 rst_n d0 d1 d2 d3 vdd vss
Ain [din clk div4 clk1p5 rst_n] [ddin dclk ddiv dcap drst] demux14_adc
Ackb dclk dclkb demux14_inv
Aclr drst clear demux14_inv
As0 ddin dclkb null null s0 null demux14_ff
As1 s0 dclkb null null s1 null demux14_ff
As2 s1 dclkb null null s2 null demux14_ff
As3 s2 dclkb null null s3 null demux14_ff
Aw0 s3 ddiv null null w0 null demux14_ff
Aw1 s2 ddiv null null w1 null demux14_ff
Aw2 s1 ddiv null null w2 null demux14_ff
Aw3 s0 ddiv null null w3 null demux14_ff
Ar0 w0 dcap null clear r0 null demux14_ff
Ar1 w1 dcap null clear r1 null demux14_ff
Ar2 w2 dcap null clear r2 null demux14_ff
Ar3 w3 dcap null clear r3 null demux14_ff
Aout [r0 r1 r2 r3] [d0 d1 d2 d3] demux14_dac
.model demux14_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1f fall_delay=1f)
.model demux14_ff d_dff(clk_delay=12p set_delay=12p reset_delay=12p rise_delay=1p fall_delay=1p)
.model demux14_inv d_inverter(rise_delay=1p fall_delay=1p)
.model demux14_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends demux14
