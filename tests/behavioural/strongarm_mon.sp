* behavioural test view of strongarm_mon
.subckt strongarm_mon inp inn refp refn clk t5 t4 t3 t2 t1 t0 outp outn vdd vss
Btrim trim vss v = 1m * (32 * (v(t5) > 0.35) + 16 * (v(t4) > 0.35) + 8 * (v(t3) > 0.35) + 4 * (v(t2) > 0.35)
+ + 2 * (v(t1) > 0.35) + (v(t0) > 0.35) - 32)
Bdec dec vss v = (v(inp) - v(inn) - v(refp) + v(refn) + v(trim)) > 0 ? 0.7 : 0
Ain [dec clk] [ddec dclk] strongarm_mon_adc
Aff ddec dclk null null dq dqb strongarm_mon_ff
Aout [dq dqb] [outp outn] strongarm_mon_dac
.model strongarm_mon_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1f fall_delay=1f)
.model strongarm_mon_ff d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=1p fall_delay=1p)
.model strongarm_mon_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8p t_fall=8p)
.ends strongarm_mon
