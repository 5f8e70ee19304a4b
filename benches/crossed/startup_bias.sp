bias_gen start-up from a 1 us supply ramp
* The corner's header and the cells are placed after this title line by startup.py.

* SUPPLY
* The bench supply ramps through its own resistance and the package inductance into the
* on-chip decoupling.
Vramp vsrc 0 PWL(0 0 1u {vdd})
Rsource vsrc vpkg 1
Lpackage vpkg vdd 1n
Cdecouple vdd vss {50p*cscale}
Vss vss 0 0

* REFERENCE CURRENT
* IREF comes from the bench with the supply, so it ramps with it.
Vbench vbench 0 PWL(0 0 1u {vdd})
Iref vbench iref PWL(0 0 1u 20u)

* BIAS AND ITS LOADS
Xbias iref nbias nref vmid_unused vdd vss bias_gen
Ntail tdrain nbias vss vss nmos_rvt l=20n nfin=4 m=25 ; a CTLE2-sized tail on nbias
Rtail vdd tdrain {400*rscale} ; about 0.2 V of Vds once running
Cl_nbias nbias vss {200f*cscale} ; gates of the other CML tails and the route
Vcode_on code_on vss PWL(0 0 1u {vdd}) ; icode 25 from reset, bits 4, 3 and 0 set
Xidac vss code_on code_on vss vss code_on nref iout vdd vss idac ; the lane's only other gate load on nref
Rstring vdd iout {2k*rscale} ; the RDAC string and the CTLE2 load above it, lumped
Cw_nbias nbias vss {0.15f*cscale}
Cw_nref nref vss {0.15f*cscale}
Cw_tdrain tdrain vss {0.15f*cscale}
Cw_iout iout vss {0.15f*cscale}

.options rshunt=1e10
.tran 1n 1.2u 0 1n

.control
set filetype=binary
run
write startup_bias.raw v(vdd) v(nbias) v(nref) v(xbias.nsrc) v(xbias.kick)

* END OF THE RUN
meas tran vdd_end find v(vdd) at=1.2u
meas tran nbias_end find v(nbias) at=1.2u
meas tran nref_end find v(nref) at=1.2u
meas tran core_source_end find v(xbias.nsrc) at=1.2u
meas tran kick_end find v(xbias.kick) at=1.2u

* SETTLING
let nbias_error = abs(v(nbias) - nbias_end)
let nref_error = abs(v(nref) - nref_end)
let core_source_half = core_source_end / 2
meas tran core_half_time when v(xbias.nsrc)=$&core_source_half rise=1
meas tran vdd_at_core_half find v(vdd) when v(xbias.nsrc)=$&core_source_half rise=1
meas tran nbias_settle_time when nbias_error=0.01 fall=last
meas tran nref_settle_time when nref_error=0.001 fall=last
.endc
