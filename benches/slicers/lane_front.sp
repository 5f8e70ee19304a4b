riceye slicer sign-off front end, pads to CTLE output with the lane's slicer load

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}
Iref vbench iref 20u

* BENCH TRANSMITTER
* 50 ohm per pin at the lane bench's common mode. The differential steps for the DC gain of CTLE2.
Vtxp txq 0 dc {tx_cm}
Vstep txp txq dc 0
Vtxn txn 0 dc {tx_cm}
Rtxp txp inp 50
Rtxn txn inn 50

* SLICERS IN PRECHARGE
* Clocks low, trims at code 32 and the monitor mux on the CTLE net. The RDAC and the bench
* reference sit at vmid, since only their common mode reaches the slicer inputs.
Vcal cal 0 0
Vclki clki 0 0
Vclkib clkib 0 0
Vclkq clkq 0 0
Vclkqb clkqb 0 0
Vclkm clkm 0 0
Vmsel1 msel1 0 0
Vmsel0 msel0 0 0
Vrefp refp vmid 0
Vrefn refn vmid 0
Vvrefp vrefp vmid 0
Vvrefn vrefn vmid 0
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vtde5 tde5 t5 0
Vtde4 tde4 t4 0
Vtde3 tde3 t3 0
Vtde2 tde2 t2 0
Vtde1 tde1 t1 0
Vtde0 tde0 t0 0
Vtdo5 tdo5 t5 0
Vtdo4 tdo4 t4 0
Vtdo3 tdo3 t3 0
Vtdo2 tdo2 t2 0
Vtdo1 tdo1 t1 0
Vtdo0 tdo0 t0 0
Vtee5 tee5 t5 0
Vtee4 tee4 t4 0
Vtee3 tee3 t3 0
Vtee2 tee2 t2 0
Vtee1 tee1 t1 0
Vtee0 tee0 t0 0
Vteo5 teo5 t5 0
Vteo4 teo4 t4 0
Vteo3 teo3 t3 0
Vteo2 teo2 t2 0
Vteo1 teo1 t1 0
Vteo0 teo0 t0 0
Vtm5 tm5 t5 0
Vtm4 tm4 t4 0
Vtm3 tm3 t3 0
Vtm2 tm2 t2 0
Vtm1 tm1 t1 0
Vtm0 tm0 t0 0

* LANE INSTANCES
.include lane_front.inc

.param tx_cm=0.45
.options rshunt=1e10

.control
op
let ctle_cm_v = (v(ctlep) + v(ctlen)) / 2
let vmid_v = v(vmid)
let c1_cm_v = (v(c1p) + v(c1n)) / 2
let c1_zero_v = v(c1p) - v(c1n)
let ctle_zero_v = v(ctlep) - v(ctlen)
print ctle_cm_v vmid_v c1_cm_v c1_zero_v ctle_zero_v

* DC GAIN OF CTLE2
alter vstep dc = 0.02
op
let c1_step_v = v(c1p) - v(c1n)
let ctle_step_v = v(ctlep) - v(ctlen)
print c1_step_v ctle_step_v
.endc
