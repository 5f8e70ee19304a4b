* behavioural test view of clk_rx
.subckt clk_rx ckip ckin ckqp ckqn ip in qp qn nbias vdd vss
Bip ip_i vss v = 0.55 + 0.15 * tanh((v(ckip) - v(ckin)) / 0.1)
Bin in_i vss v = 0.55 - 0.15 * tanh((v(ckip) - v(ckin)) / 0.1)
Bqp qp_i vss v = 0.55 + 0.15 * tanh((v(ckqp) - v(ckqn)) / 0.1)
Bqn qn_i vss v = 0.55 - 0.15 * tanh((v(ckqp) - v(ckqn)) / 0.1)
R1 ip_i ip 300
R2 in_i in 300
R3 qp_i qp 300
R4 qn_i qn 300
C1 ip vss 10f
C2 in vss 10f
C3 qp vss 10f
C4 qn vss 10f
.ends clk_rx
