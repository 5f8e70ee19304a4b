* behavioural test view of bias_gen
.subckt bias_gen iref nbias nref vmid vdd vss
Rref iref vss 20k
Vn nbias_i vss 0.42
Rn nbias_i nbias 1k
Vr nref_i vss 0.40
Rr nref_i nref 1k
.ends bias_gen
