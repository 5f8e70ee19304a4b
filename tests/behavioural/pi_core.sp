* behavioural test view of pi_core: Gray code decoded to a linear mix of I and Q by quadrant
.subckt pi_core ip in qp qn g5 g4 g3 g2 g1 g0 outp outn nbias vdd vss
Bcode code vss v = pi_core_gray(v(g5) > 0.35, v(g4) > 0.35, v(g3) > 0.35, v(g2) > 0.35, v(g1) > 0.35, v(g0) > 0.35)
.func pi_core_x(a, b) {a + b - 2 * a * b}
.func pi_core_gray(a5, a4, a3, a2, a1, a0) {32 * a5 + 16 * pi_core_x(a5, a4) + 8 * pi_core_x(pi_core_x(a5, a4), a3)
+ + 4 * pi_core_x(pi_core_x(pi_core_x(a5, a4), a3), a2) + 2 * pi_core_x(pi_core_x(pi_core_x(pi_core_x(a5, a4), a3), a2), a1)
+ + pi_core_x(pi_core_x(pi_core_x(pi_core_x(pi_core_x(a5, a4), a3), a2), a1), a0)}
Bmix mix vss v = pi_core_mix(v(code), v(ip) - v(in), v(qp) - v(qn))
.func pi_core_mix(k, i, q) {(k < 16) ? (1 - k / 16) * i + (k / 16) * q : (k < 32) ? (1 - (k - 16) / 16) * q - ((k - 16) / 16) * i :
+ (k < 48) ? -(1 - (k - 32) / 16) * i - ((k - 32) / 16) * q : -(1 - (k - 48) / 16) * q + ((k - 48) / 16) * i}
Bop op_i vss v = 0.55 + 0.15 * tanh(v(mix) / 0.08)
Bon on_i vss v = 0.55 - 0.15 * tanh(v(mix) / 0.08)
R1 op_i outp 300
R2 on_i outn 300
C1 outp vss 10f
C2 outn vss 10f
.ends pi_core
