* behavioural test view of mon_mux
.subckt mon_mux ctlep ctlen vrefp vrefn s1 s0 outp outn vdd vss
Bsel sel vss v = 2 * (v(s1) > 0.35) + (v(s0) > 0.35)
Bp outp_i vss v = v(sel) < 0.5 ? v(ctlep) : v(sel) < 1.5 ? v(vrefp) : v(sel) < 2.5 ? v(vrefn) : (v(vrefp) + v(vrefn)) / 2
Bn outn_i vss v = v(sel) < 0.5 ? v(ctlen) : v(sel) < 1.5 ? v(vrefn) : v(sel) < 2.5 ? v(vrefp) : (v(vrefp) + v(vrefn)) / 2
R1 outp_i outp 100
R2 outn_i outn 100
.ends mon_mux
