* LANE BIAS
.subckt bias_gen iref nbias nref vmid vdd vss rcore=8.4k
* vmid is no longer made here. The lane senses it on the CTLE outputs, and the port stays
* unconnected until every instance line drops it, so that no netlist loses a node.

* CONSTANT-GM CORE
* Weak-inversion beta multiplier, I = n*Vt*ln(8)/Rcore, so gm of the slvt core devices
* follows 1/R and the CTLE gain gm*rl holds against the resistor spread.
Nc1 ngate ngate vss vss nmos_slvt l=20n nfin=4 ; slvt like the CTLE input pair, 2.5 uA per fin keeps it near weak inversion
Nc2 pgate ngate nsrc vss nmos_slvt l=20n nfin=4 m=8 ; 8 times Nc1 sets the ln(8) of the core current
Rcore nsrc vss {rcore*rscale} ; sets the core current near 10 uA at typical
Npc1 ngate pgate vdd vdd pmos_lvt l=20n nfin=4 m=2 ; 8 fins at 1.2 uA per fin leave 0.25 V for Nc1 at 0.665 V
Npc2 pgate pgate vdd vdd pmos_lvt l=20n nfin=4 m=2 ; matched to Npc1

* START-UP
* IREF pulls node kick low until the core runs, then Npx lifts it and turns Npk off.
Nsu kick nref vss vss nmos_rvt l=20n nfin=1 ; one fin on the reference stack's gate, about 0.35 uA pull-down
Npx kick pgate vdd vdd pmos_lvt l=20n nfin=4 m=2 ; mirrors the 10 uA core current, far above the pull-down
Npk ngate kick vdd vdd pmos_rvt l=20n nfin=1 ; injects start-up current into Nc1, rvt keeps its leakage low once off

* CURRENT DAC REFERENCE
* A copy of a current DAC branch, switch and eight-high stack, so the mirror ratio is the fin
* ratio at every corner. 36 LSB of fins sets one LSB to IREF / 36.
Nrefsw iref vdd rtop vss nmos_lvt l=20n nfin=36 ; always-on copy of a branch switch, 0.55 uA per fin like every branch
Nref1 rtop nref r1 vss nmos_rvt l=20n nfin=648 ; 36 LSB at 18 fins, 5184 fins in the stack, 0.2 mV of Vt sigma
Nref2 r1 nref r2 vss nmos_rvt l=20n nfin=648 ; stack member, see Nref1
Nref3 r2 nref r3 vss nmos_rvt l=20n nfin=648 ; stack member, see Nref1
Nref4 r3 nref r4 vss nmos_rvt l=20n nfin=648 ; stack member, see Nref1
Nref5 r4 nref r5 vss nmos_rvt l=20n nfin=648 ; stack member, see Nref1
Nref6 r5 nref r6 vss nmos_rvt l=20n nfin=648 ; stack member, see Nref1
Nref7 r6 nref r7 vss nmos_rvt l=20n nfin=648 ; stack member, see Nref1
Nref8 r7 nref vss vss nmos_rvt l=20n nfin=648 ; stack member, see Nref1
Rref iref nref {10k*rscale} ; closes the diode, carries no DC current and filters nref with the gate load

* TAIL BIAS LINE
Npnb nbias pgate vdd vdd pmos_lvt l=20n nfin=4 m=8 ; four times the core current, 40 uA
Nnb nbias nbias vss vss nmos_rvt l=20n nfin=4 ; 10 uA per fin reference diode for every CML tail

* WIRE LOADS
Cw_ngate ngate vss {0.15f*cscale}
Cw_pgate pgate vss {0.15f*cscale}
Cw_nsrc nsrc vss {0.15f*cscale}
Cw_kick kick vss {0.15f*cscale}
Cw_rtop rtop vss {0.15f*cscale}
Cw_r1 r1 vss {0.15f*cscale}
Cw_r2 r2 vss {0.15f*cscale}
Cw_r3 r3 vss {0.15f*cscale}
Cw_r4 r4 vss {0.15f*cscale}
Cw_r5 r5 vss {0.15f*cscale}
Cw_r6 r6 vss {0.15f*cscale}
Cw_r7 r7 vss {0.15f*cscale}
.ends bias_gen
