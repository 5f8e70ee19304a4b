* behavioural test view of rdac: threshold (k - 63.5) * 0.5 mV * iin / 19.6 uA * 2 around vmid
.subckt rdac v6 v5 v4 v3 v2 v1 v0 iin vmid refp refn vdd vss
Vsense iin_i vss 0.3
Rin iin iin_i 1
Bk k vss v = 64 * (v(v6) > 0.35) + 32 * (v(v5) > 0.35) + 16 * (v(v4) > 0.35) + 8 * (v(v3) > 0.35) + 4 * (v(v2) > 0.35)
+ + 2 * (v(v1) > 0.35) + (v(v0) > 0.35)
Bp refp vss v = v(vmid) + 0.5 * (v(k) - 63.5) * 0.5m * i(vsense) / 19.6u * 2
Bn refn vss v = v(vmid) - 0.5 * (v(k) - 63.5) * 0.5m * i(vsense) / 19.6u * 2
.ends rdac
