* behavioural test view of clk_div: Johnson divide-by-4 released by a retimed reset
.subckt clk_div clk rst_n rst_out div4 clk1p5 vdd vss
Ain [clk rst_n] [dclk drst] clk_div_adc
Ackb dclk dclkb clk_div_inv

* reset synchroniser, first flop on the falling edge
As1 drst dclkb null null sync1 null clk_div_ff
As2 sync1 dclk null null run null clk_div_ff
Astop run stop clk_div_inv

* Johnson counter held at 00 until run
Aa bn dclk null stop a null clk_div_ff
Ab a dclk null stop b bn clk_div_ff

* release three cycles after run, then held
Ar1 b dclk null stop r1 null clk_div_ff
Ar2 release dclk r1 stop release null clk_div_ff

Aout [release a bn] [rst_out div4 clk1p5] clk_div_dac
.model clk_div_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1f fall_delay=1f)
.model clk_div_ff d_dff(clk_delay=12p set_delay=12p reset_delay=12p rise_delay=1p fall_delay=1p)
.model clk_div_inv d_inverter(rise_delay=1p fall_delay=1p)
.model clk_div_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends clk_div
