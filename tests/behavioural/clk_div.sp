* behavioural test view of clk_div: Johnson divide-by-4 released by a retimed reset
.subckt clk_div clk rst_n rst_out div4 clk1p5 vdd vss
Ain [clk rst_n] [dclk drst] clk_div_adc
Ar1 drst dclk null null r1 null clk_div_ff
Ar2 r1 dclk null null r2 null clk_div_ff
Ainv r2 reset clk_div_inv
Aq1 q2b dclk null reset q1 q1b clk_div_ff
Aq2 q1 dclk null reset q2 q2b clk_div_ff
Aout [r1 q1 q2b] [rst_out div4 clk1p5] clk_div_dac
.model clk_div_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1f fall_delay=1f)
.model clk_div_ff d_dff(clk_delay=12p set_delay=12p reset_delay=12p rise_delay=1p fall_delay=1p)
.model clk_div_inv d_inverter(rise_delay=1p fall_delay=1p)
.model clk_div_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends clk_div
