* behavioural test view of cml2cmos
.subckt cml2cmos inp inn clk clkb vdd vss
Bp clk_i vss v = v(vdd) / 2 * (1 + tanh((v(inp) - v(inn)) / 0.03))
Bn clkb_i vss v = v(vdd) / 2 * (1 - tanh((v(inp) - v(inn)) / 0.03))
R1 clk_i clk 200
R2 clkb_i clkb 200
C1 clk vss 20f
C2 clkb vss 20f
.ends cml2cmos
