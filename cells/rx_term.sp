* RECEIVER TERMINATION
.subckt rx_term inp inn vcm_ac vss
Rtp inp vcm_ac {50*rscale} ; half of the 100 ohm differential match
Rtn inn vcm_ac {50*rscale} ; half of the 100 ohm differential match
Ccm vcm_ac vss {2p*cscale} ; centre-tap decoupling, 13 ohm at 6 GHz for the common-mode return
Cpadp inp vss {150f*cscale} ; pad and ESD load of the channel model
Cpadn inn vss {150f*cscale} ; pad and ESD load of the channel model
.ends rx_term
