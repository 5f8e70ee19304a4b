riceye front end, pads to CTLE output with the lane's slicer load

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}
Iref vbench iref 20u

* BENCH TRANSMITTER
* 50 ohm per pin with the lane bench's common mode, 1 V of AC differential.
Vtxp txp 0 dc {tx_cm} ac 0.5
Vtxn txn 0 dc {tx_cm} ac -0.5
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
Vtde5 tde5 0 {vdd}
Vtde4 tde4 0 0
Vtde3 tde3 0 0
Vtde2 tde2 0 0
Vtde1 tde1 0 0
Vtde0 tde0 0 0
Vtdo5 tdo5 0 {vdd}
Vtdo4 tdo4 0 0
Vtdo3 tdo3 0 0
Vtdo2 tdo2 0 0
Vtdo1 tdo1 0 0
Vtdo0 tdo0 0 0
Vtee5 tee5 0 {vdd}
Vtee4 tee4 0 0
Vtee3 tee3 0 0
Vtee2 tee2 0 0
Vtee1 tee1 0 0
Vtee0 tee0 0 0
Vteo5 teo5 0 {vdd}
Vteo4 teo4 0 0
Vteo3 teo3 0 0
Vteo2 teo2 0 0
Vteo1 teo1 0 0
Vteo0 teo0 0 0
Vtm5 tm5 0 {vdd}
Vtm4 tm4 0 0
Vtm3 tm3 0 0
Vtm2 tm2 0 0
Vtm1 tm1 0 0
Vtm0 tm0 0 0

* LANE INSTANCES
* The mismatch file holds the seed-1 draw of CTLE1 and CTLE2 as alter lines.
.include lane_front.inc
.include mismatch_front.inc

.param tx_cm=0.45
* KLU, as in the lane deck: Sparse 1.3 lost its pivots at fast (-20 C) once the slicers' base
* load grew to 36 fins, and gmin and source stepping both failed.
.options rshunt=1e10 klu

.control
op
let ctle_cm_v = (v(ctlep) + v(ctlen)) / 2
let vmid_v = v(vmid)
let ctle_dc_offset_mv = (v(ctlep) - v(ctlen)) * 1000
print ctle_cm_v vmid_v ctle_dc_offset_mv
ac dec 20 1e7 4e10
let vpad = v(inp) - v(inn)
let ipad = (i(vtxn) - i(vtxp)) / 2
let zin = vpad / ipad
let h = (v(ctlep) - v(ctlen)) / vpad
let zin_re = real(zin)
let zin_im = imag(zin)
let h_re = real(h)
let h_im = imag(h)
set wr_vecnames
set wr_singlescale
wrdata frontend_ac.txt zin_re zin_im h_re h_im

* CAL_SHORT OFFSET
op
let vdd_v = v(vdd)
alter vcal dc = vdd_v
op
let ctle2_offset_mv = (v(ctlep) - v(ctlen)) * 1000
print ctle2_offset_mv
.endc
