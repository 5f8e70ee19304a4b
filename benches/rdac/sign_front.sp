riceye RDAC sign-off, CTLE output common mode and vmid of each mismatch seed

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}
Iref vbench iref 20u

* BENCH TRANSMITTER
* Both pins at the lane bench's common mode behind 50 ohm, no data.
Vtxp txp 0 {tx_cm}
Vtxn txn 0 {tx_cm}
Rtxp txp inp 50
Rtxn txn inn 50
Vcal cal 0 0

* LANE INSTANCES
* The front end and the vmid sense network as rx_lane writes them.
.include sign_front_lane.inc

.param tx_cm=0.45
.options rshunt=1e10
