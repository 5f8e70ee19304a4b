* behavioural test view of idac: 0.75 to 1.33 of 20 uA into iout
.subckt idac i5 i4 i3 i2 i1 i0 nref iout vdd vss
Bk k vss v = 32 * (v(i5) > 0.35) + 16 * (v(i4) > 0.35) + 8 * (v(i3) > 0.35) + 4 * (v(i2) > 0.35) + 2 * (v(i1) > 0.35) + (v(i0) > 0.35)
Bout iout vss i = -20u * (0.75 + 0.58 * v(k) / 63)
.ends idac
