* SOURCE-DEGENERATED CML EQUALISER STAGE
* Sizes are instance parameters with CTLE2's as defaults: rl load, rs and cs degeneration
* between the split tails, mpair, mtail and msw in units of four fins.
.subckt ctle_stage inp inn outp outn mute short nbias vdd vss rl=92 rs=220 cs=180f mpair=56 mtail=25 msw=16

* LOADS
Rlp vdd outp {rl*rscale} ; sets output common mode vdd - I*rl and the gain gm*rl
Rln vdd outn {rl*rscale} ; matched to Rlp

* INPUT PAIR
Nip outn inp srcp vss nmos_slvt l=20n nfin=4 m={mpair} ; slvt at 4 uA per fin keeps Vgs near 0.25 V, which leaves the tail 140 mV at 0.40 V input common mode
Nin outp inn srcn vss nmos_slvt l=20n nfin=4 m={mpair} ; matched to Nip

* DEGENERATION
Rdeg srcp srcn {rs*rscale} ; DC gain gm*rl/(1+gm*rs/2), no DC current flows in it
Cdeg srcp srcn {cs*cscale} ; zero at 1/(2*pi*rs*cs) gives the peaking

* SPLIT TAIL
Ntp srcp nbias vss vss nmos_rvt l=20n nfin=4 m={mtail} ; 10 uA per fin from nbias, about 9 at its 0.19 V drain
Ntn srcn nbias vss vss nmos_rvt l=20n nfin=4 m={mtail} ; matched to Ntp

* MUTE DUMMY PAIR
* Each source node feeds both outputs through two half-size devices, so under mute each load
* carries the mean of the two tails and the outputs sit at the working common mode.
Nmpp outp mute srcp vss nmos_slvt l=20n nfin=2 m={mpair} ; half of the pair size, gate at vdd lifts srcp and turns Nip off
Nmpn outn mute srcp vss nmos_slvt l=20n nfin=2 m={mpair} ; matched to Nmpp
Nmnp outp mute srcn vss nmos_slvt l=20n nfin=2 m={mpair} ; matched to Nmpp
Nmnn outn mute srcn vss nmos_slvt l=20n nfin=2 m={mpair} ; matched to Nmpp

* INPUT SHORT
Nsbp shortb short vdd vdd pmos_lvt l=20n nfin=2 ; drives only the switch gate
Nsbn shortb short vss vss nmos_lvt l=20n nfin=2 ; drives only the switch gate
Nswn inp short inn vss nmos_slvt l=20n nfin=4 m={msw} ; nmos half of the transmission gate, helps at the fast corner
Nswp inp shortb inn vdd pmos_slvt l=20n nfin=4 m={msw} ; pmos half carries the short at the 0.6 V input common mode

* WIRE LOADS
Cw_srcp srcp vss {0.15f*cscale}
Cw_srcn srcn vss {0.15f*cscale}
Cw_shortb shortb vss {0.15f*cscale}
.ends ctle_stage
