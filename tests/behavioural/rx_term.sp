* behavioural test view of rx_term
.subckt rx_term inp inn vcm_ac vss
R1 inp vcm_ac 50
R2 inn vcm_ac 50
C1 vcm_ac vss 2p
C2 inp vss 150f
C3 inn vss 150f
.ends rx_term
