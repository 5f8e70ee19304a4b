.subckt strongarm_mon inp inn refp refn clk t5 t4 t3 t2 t1 t0 outp outn vdd vss

* INPUT PAIR AND TAIL
Nin1 dp inp tail vss nmos_lvt l=20n nfin=4 nf=8 ; 32 fins, 3.75 mV pair offset sigma, so both pairs together add 5.3 mV
Nin2 dn inn tail vss nmos_lvt l=20n nfin=4 nf=8 ; matched to Nin1
Ntail tail clk vss vss nmos_lvt l=20n nfin=4 nf=10 ; 40 fins, same ratio to the pair as the data slicer

* THRESHOLD PAIR
* The aux pair copies the main pair, tail included, so at equal common mode its gain
* matches the main pair's. refp sits on the dn side, so the threshold is refp - refn.
Nax1 dp refn taux vss nmos_lvt l=20n nfin=4 nf=8 ; same as Nin1 for unit aux-to-main gain
Nax2 dn refp taux vss nmos_lvt l=20n nfin=4 nf=8 ; same as Nin2
Ntaux taux clk vss vss nmos_lvt l=20n nfin=4 nf=10 ; same as Ntail

* KICKBACK NEUTRALISATION
* Each pair's channels fill from its gates at every rising edge, the higher gate giving more
* charge, so an input behind some resistance dips in proportion to the differential. Dummy
* channels on the same gates empty at the same moments and hand the charge back: the clocked
* ones as the tails turn on, the late ones as dp and dn fall and the pairs go into triode. Both
* pairs carry the same set, so their gains stay matched whatever source drives them.
Ndc1 clk refn clk vss nmos_lvt l=20n nfin=4 nf=4 ; 16 fins, half an input device, sized with the late dummies for no shift of the switching point on the RDAC
Ndc2 clk refp clk vss nmos_lvt l=20n nfin=4 nf=4 ; matched to Ndc1
Ndc3 clk inp clk vss nmos_lvt l=20n nfin=4 nf=4 ; same on the main pair
Ndc4 clk inn clk vss nmos_lvt l=20n nfin=4 nf=4 ; matched to Ndc3
Nlate1 late_p dp vss vss nmos_lvt l=20n nfin=6 ; inverter of dp, trips as dp falls through mid-rail
Nlate2 late_p dp vdd vdd pmos_lvt l=20n nfin=12 ; lifts its four late dummies within about 2 ps
Nlate3 late_n dn vss vss nmos_lvt l=20n nfin=6 ; matched to Nlate1
Nlate4 late_n dn vdd vdd pmos_lvt l=20n nfin=12 ; matched to Nlate2
Ndl1 late_p refn late_p vss nmos_lvt l=20n nfin=3 nf=3 ; 9 fins on each node, about the extra charge of an input device in triode
Ndl2 late_p refp late_p vss nmos_lvt l=20n nfin=3 nf=3 ; matched to Ndl1
Ndl3 late_p inp late_p vss nmos_lvt l=20n nfin=3 nf=3 ; matched to Ndl1
Ndl4 late_p inn late_p vss nmos_lvt l=20n nfin=3 nf=3 ; matched to Ndl1
Ndl5 late_n refn late_n vss nmos_lvt l=20n nfin=3 nf=3 ; same on dn, so every gate sees both nodes
Ndl6 late_n refp late_n vss nmos_lvt l=20n nfin=3 nf=3 ; matched to Ndl5
Ndl7 late_n inp late_n vss nmos_lvt l=20n nfin=3 nf=3 ; matched to Ndl5
Ndl8 late_n inn late_n vss nmos_lvt l=20n nfin=3 nf=3 ; matched to Ndl5
* Each input device's drain couples into its own gate. The same coupling from the other drain
* leaves only the common part, so the decision in progress does not move the threshold.
Cx1 refp dp {0.35f*cscale} ; about the drain overlap of Nax2 on dn
Cx2 refn dn {0.35f*cscale} ; matched to Cx1
Cx3 inp dn {0.35f*cscale} ; same for Nin1 on dp
Cx4 inn dp {0.35f*cscale} ; matched to Cx3

* CROSS-COUPLED LATCH
Nln1 xp xn dp vss nmos_slvt l=20n nfin=4 nf=5 ; 20 slvt fins, conduct while the pairs still have gain, so their mismatch reaches the input at 0.77 against 0.95 for 12 lvt fins
Nln2 xn xp dn vss nmos_slvt l=20n nfin=4 nf=5 ; matched to Nln1
Nlp1 xp xn vdd vdd pmos_lvt l=20n nfin=4 nf=2 ; 8 fins, pulls the losing side back to vdd
Nlp2 xn xp vdd vdd pmos_lvt l=20n nfin=4 nf=2 ; matched to Nlp1

* PRECHARGE
Nrx1 xp clk vdd vdd pmos_lvt l=20n nfin=3 ; resets the output node well within the half period at ss
Nrx2 xn clk vdd vdd pmos_lvt l=20n nfin=3 ; matched to Nrx1
Nrd1 dp clk vdd vdd pmos_lvt l=20n nfin=6 ; resets the integrating node, two pairs and its trim capacitors
Nrd2 dn clk vdd vdd pmos_lvt l=20n nfin=6 ; matched to Nrd1
Neqd dp clk dn vdd pmos_lvt l=20n nfin=4 ; shorts dp to dn so no decision history survives the reset
Neqx xp clk xn vdd pmos_lvt l=20n nfin=2 ; same for the outputs

* OFFSET TRIM
* A code above 32 switches on code-32 unit MOS capacitors at dp, a code below 32 switches on
* 32-code units at dn, so dp slows and the threshold rises with code. Each unit's channel is
* pulled to vss through its own driver to switch it on and held at vdd to switch it off.
Xbar5 t5 tb5 vdd vss strongarm_mon_inverter
Xbar4 t4 tb4 vdd vss strongarm_mon_inverter
Xbar3 t3 tb3 vdd vss strongarm_mon_inverter
Xbar2 t2 tb2 vdd vss strongarm_mon_inverter
Xbar1 t1 tb1 vdd vss strongarm_mon_inverter
Xbar0 t0 tb0 vdd vss strongarm_mon_inverter
Xup4 t5 t4 dp vdd vss strongarm_mon_trim_unit params: fins=16 drive=6 ; 16 units, driver scaled with the unit
Xup3 t5 t3 dp vdd vss strongarm_mon_trim_unit params: fins=8 drive=3 ; 8 units
Xup2 t5 t2 dp vdd vss strongarm_mon_trim_unit params: fins=4 drive=2 ; 4 units
Xup1 t5 t1 dp vdd vss strongarm_mon_trim_unit params: fins=2 drive=1 ; 2 units
Xup0 t5 t0 dp vdd vss strongarm_mon_trim_unit params: fins=1 drive=1 ; one unit, the trim step
Xdn4 tb5 tb4 dn vdd vss strongarm_mon_trim_unit params: fins=16 drive=6 ; mirror of Xup4
Xdn3 tb5 tb3 dn vdd vss strongarm_mon_trim_unit params: fins=8 drive=3 ; mirror of Xup3
Xdn2 tb5 tb2 dn vdd vss strongarm_mon_trim_unit params: fins=4 drive=2 ; mirror of Xup2
Xdn1 tb5 tb1 dn vdd vss strongarm_mon_trim_unit params: fins=2 drive=1 ; mirror of Xup1
Xdn0 tb5 tb0 dn vdd vss strongarm_mon_trim_unit params: fins=1 drive=1 ; mirror of Xup0
Xdnx tb5 tb5 dn vdd vss strongarm_mon_trim_unit params: fins=1 drive=1 ; the 32nd unit below code 32
Ncdp vdd dp vdd vss nmos_lvt l=20n nfin=1 ; always off, matches Xdnx's off load on dp
Nbase1 vss dp vss vss nmos_lvt l=20n nfin=38 ; base load, sets the trim step at most 1.5 mV at fast and the range at slow_cold, both at the lane common mode
Nbase2 vss dn vss vss nmos_lvt l=20n nfin=38 ; matched to Nbase1

* SR LATCH
* Each output is pulled up by its own falling comparator node and pulled down by the other
* one's buffer, so both outputs move one gate after the decision. A weak keeper holds the bit
* through precharge.
Xbufp xp sp vdd vss strongarm_mon_buffer
Xbufn xn sn vdd vss strongarm_mon_buffer
Nsup outp xp vdd vdd pmos_lvt l=20n nfin=3 ; sets outp, 1.5 fF plus wire in about 8 ps
Nsdn outp sn vss vss nmos_lvt l=20n nfin=2 ; clears outp
Nrup outn xn vdd vdd pmos_lvt l=20n nfin=3 ; matched to Nsup
Nrdn outn sp vss vss nmos_lvt l=20n nfin=2 ; matched to Nsdn
Xkeepp outn outp vdd vss strongarm_mon_keeper
Xkeepn outp outn vdd vss strongarm_mon_keeper

* WIRE LOAD
Cw_tail tail vss {0.15f*cscale}
Cw_taux taux vss {0.15f*cscale}
Cw_late_p late_p vss {0.15f*cscale}
Cw_late_n late_n vss {0.15f*cscale}
Cw_dp dp vss {0.15f*cscale}
Cw_dn dn vss {0.15f*cscale}
Cw_xp xp vss {0.15f*cscale}
Cw_xn xn vss {0.15f*cscale}
Cw_tb5 tb5 vss {0.15f*cscale}
Cw_tb4 tb4 vss {0.15f*cscale}
Cw_tb3 tb3 vss {0.15f*cscale}
Cw_tb2 tb2 vss {0.15f*cscale}
Cw_tb1 tb1 vss {0.15f*cscale}
Cw_tb0 tb0 vss {0.15f*cscale}
Cw_sp sp vss {0.15f*cscale}
Cw_sn sn vss {0.15f*cscale}
.ends strongarm_mon

.subckt strongarm_mon_inverter a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=1 ; static trim bit, minimum size
Np y a vdd vdd pmos_rvt l=20n nfin=1 ; static trim bit, minimum size
.ends strongarm_mon_inverter

.subckt strongarm_mon_trim_unit a b node vdd vss fins=1 drive=1
Ncap line node line vss nmos_lvt l=20n nfin={fins} ; MOS capacitor, 0.065 fF a fin on and 0.023 fF off
Nna line a mid vss nmos_lvt l=20n nfin={drive} ; stack scaled with the capacitor so every bit settles alike
Nnb mid b vss vss nmos_lvt l=20n nfin={drive} ; second device of the stack
Npa line a vdd vdd pmos_lvt l=20n nfin={drive} ; switches a unit off within a cycle after a code change
Npb line b vdd vdd pmos_lvt l=20n nfin={drive} ; same for the other input
Cw_line line vss {0.15f*cscale}
Cdec line vss {fins*0.8f*cscale} ; holds the unit's channel still while dp swings, so unit weights stay binary
Cw_mid mid vss {0.15f*cscale}
.ends strongarm_mon_trim_unit

.subckt strongarm_mon_buffer a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2 ; small load on the comparator node, drives one clear device
Np y a vdd vdd pmos_lvt l=20n nfin=3 ; rises fast as the comparator node falls
.ends strongarm_mon_buffer

.subckt strongarm_mon_keeper a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=1 ; weak, overpowered by the set and clear devices
Np y a vdd vdd pmos_rvt l=20n nfin=1 ; weak, overpowered by the set and clear devices
.ends strongarm_mon_keeper
