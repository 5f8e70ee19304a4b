.subckt lane_slicers srcp srcn ckip ckin ckqp ckqn ckmp ckmn nbias refsrc msel1 msel0
+ tde5 tde4 tde3 tde2 tde1 tde0 tdo5 tdo4 tdo3 tdo2 tdo1 tdo0 tee5 tee4 tee3 tee2 tee1 tee0
+ teo5 teo4 teo3 teo2 teo1 teo0 tm5 tm4 tm3 tm2 tm1 tm0 vdd vss
* Instance names follow rx_lane, so the lane's own mismatch draw reaches each device.

* CTLE1 OUTPUT
* CTLE1's load resistors are its output impedance, so the bench drives c1p and c1n through them.
Rc1p srcp c1p {300*rscale}
Rc1n srcn c1n {300*rscale}

* FRONT END
Xctle2 c1p c1n ctlep ctlen vss vss nbias vdd vss ctle_stage rl=92 rs=220 cs=180f mpair=56 mtail=25 msw=16
Croute_p ctlep vss {10f*wire_scale*cscale}
Croute_n ctlen vss {10f*wire_scale*cscale}

* CLOCKS
* Each buffer sees its interpolator core's 1.35 kohm load as source impedance.
Rpii_p ckip pii_p {1.35k*rscale}
Rpii_n ckin pii_n {1.35k*rscale}
Rpiq_p ckqp piq_p {1.35k*rscale}
Rpiq_n ckqn piq_n {1.35k*rscale}
Rpim_p ckmp pim_p {1.35k*rscale}
Rpim_n ckmn pim_n {1.35k*rscale}
Xbuf_i pii_p pii_n clki clkib vdd vss cml2cmos
Xbuf_q piq_p piq_n clkq clkqb vdd vss cml2cmos
Xbuf_m pim_p pim_n clkm clkmb vdd vss cml2cmos
Cdummy_m clkmb vss {6f*cscale}

* DIVIDER AND DEMULTIPLEXER CLOCK PINS
Cdiv_i clki vss {1.5f*cscale}
Cdmx_de clki vss {1.5f*cscale}
Cdiv_ib clkib vss {1.5f*cscale}
Cdmx_do clkib vss {1.5f*cscale}
Cdiv_q clkq vss {1.5f*cscale}
Cdmx_ee clkq vss {1.5f*cscale}
Cdiv_qb clkqb vss {1.5f*cscale}
Cdmx_eo clkqb vss {1.5f*cscale}
Cdiv_m clkm vss {1.5f*cscale}
Cdmx_m clkm vss {1.5f*cscale}

* SLICERS
Xsa_de ctlep ctlen clki tde5 tde4 tde3 tde2 tde1 tde0 sde_p sde_n vdd vss strongarm
Xsa_do ctlep ctlen clkib tdo5 tdo4 tdo3 tdo2 tdo1 tdo0 sdo_p sdo_n vdd vss strongarm
Xsa_ee ctlep ctlen clkq tee5 tee4 tee3 tee2 tee1 tee0 see_p see_n vdd vss strongarm
Xsa_eo ctlep ctlen clkqb teo5 teo4 teo3 teo2 teo1 teo0 seo_p seo_n vdd vss strongarm
Rvrefp refsrc vrefp {1k*rscale}
Rvrefn refsrc vrefn {1k*rscale}
Cref_p vrefp vss {200f*cscale}
Cref_n vrefn vss {200f*cscale}
Xmux ctlep ctlen vrefp vrefn msel1 msel0 mm_p mm_n vdd vss mon_mux
Xsa_m mm_p mm_n refp refn clkm tm5 tm4 tm3 tm2 tm1 tm0 sm_p sm_n vdd vss strongarm_mon

* MONITOR THRESHOLD
* The RDAC at a mid code, as the aux pair sees it: about 2.5 kohm of string and three series
* selectors to the reference common mode, its 6 fF hold capacitors and the route.
Rrdac_p refsrc refp {2.5k*rscale}
Rrdac_n refsrc refn {2.5k*rscale}
Chold_p refp vss {6f*cscale}
Chold_n refn vss {6f*cscale}
Croute_refp refp vss {5f*wire_scale*cscale}
Croute_refn refn vss {5f*wire_scale*cscale}

* DEMULTIPLEXER DATA PINS
Cdin_de sde_p vss {1.5f*cscale}
Cdin_do sdo_p vss {1.5f*cscale}
Cdin_ee see_p vss {1.5f*cscale}
Cdin_eo seo_p vss {1.5f*cscale}
Cdin_m sm_p vss {1.5f*cscale}

* LOCAL WIRE LOADS
Cw_c1p c1p vss {0.15f*cscale}
Cw_c1n c1n vss {0.15f*cscale}
Cw_ctlep ctlep vss {0.15f*cscale}
Cw_ctlen ctlen vss {0.15f*cscale}
Cw_pii_p pii_p vss {0.15f*cscale}
Cw_pii_n pii_n vss {0.15f*cscale}
Cw_piq_p piq_p vss {0.15f*cscale}
Cw_piq_n piq_n vss {0.15f*cscale}
Cw_pim_p pim_p vss {0.15f*cscale}
Cw_pim_n pim_n vss {0.15f*cscale}
Cw_clki clki vss {0.15f*cscale}
Cw_clkib clkib vss {0.15f*cscale}
Cw_clkq clkq vss {0.15f*cscale}
Cw_clkqb clkqb vss {0.15f*cscale}
Cw_clkm clkm vss {0.15f*cscale}
Cw_clkmb clkmb vss {0.15f*cscale}
Cw_sde_p sde_p vss {0.15f*cscale}
Cw_sde_n sde_n vss {0.15f*cscale}
Cw_sdo_p sdo_p vss {0.15f*cscale}
Cw_sdo_n sdo_n vss {0.15f*cscale}
Cw_see_p see_p vss {0.15f*cscale}
Cw_see_n see_n vss {0.15f*cscale}
Cw_seo_p seo_p vss {0.15f*cscale}
Cw_seo_n seo_n vss {0.15f*cscale}
Cw_mm_p mm_p vss {0.15f*cscale}
Cw_mm_n mm_n vss {0.15f*cscale}
Cw_sm_p sm_p vss {0.15f*cscale}
Cw_sm_n sm_n vss {0.15f*cscale}
Cw_refp refp vss {0.15f*cscale}
Cw_refn refn vss {0.15f*cscale}
.ends lane_slicers
