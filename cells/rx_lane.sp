.subckt rx_lane inp inn ckip ckin ckqp ckqn iref vrefp vrefn rst_n cal msel1 msel0
+ pi5 pi4 pi3 pi2 pi1 pi0 pq5 pq4 pq3 pq2 pq1 pq0 h5 h4 h3 h2 h1 h0
+ vc6 vc5 vc4 vc3 vc2 vc1 vc0 ic5 ic4 ic3 ic2 ic1 ic0
+ tde5 tde4 tde3 tde2 tde1 tde0 tdo5 tdo4 tdo3 tdo2 tdo1 tdo0 tee5 tee4 tee3 tee2 tee1 tee0
+ teo5 teo4 teo3 teo2 teo1 teo0 tm5 tm4 tm3 tm2 tm1 tm0
+ de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3 m0 m1 m2 m3 clk1p5 vmid vdd vss

* FRONT END
Xterm inp inn vcm_ac vss rx_term
Xctle1 inp inn c1p c1n cal vss nbias vdd vss ctle_stage rl=300 rs=600 cs=450f mpair=18 mtail=8 msw=1
Xctle2 c1p c1n ctlep ctlen vss cal nbias vdd vss ctle_stage rl=92 rs=220 cs=180f mpair=56 mtail=25 msw=16
Xbias iref nbias nref vmid vdd vss bias_gen
Croute_p ctlep vss {10f*wire_scale*cscale} ; CTLE-to-slicer route
Croute_n ctlen vss {10f*wire_scale*cscale}

* CLOCKS
Xclkrx ckip ckin ckqp ckqn ci_p ci_n cq_p cq_n nbias vdd vss clk_rx
Xpi_i ci_p ci_n cq_p cq_n pi5 pi4 pi3 pi2 pi1 pi0 pii_p pii_n nbias vdd vss pi_core
Xpi_q ci_p ci_n cq_p cq_n pq5 pq4 pq3 pq2 pq1 pq0 piq_p piq_n nbias vdd vss pi_core
Xpi_m pii_p pii_n piq_p piq_n h5 h4 h3 h2 h1 h0 pim_p pim_n nbias vdd vss pi_core
Xbuf_i pii_p pii_n clki clkib vdd vss cml2cmos
Xbuf_q piq_p piq_n clkq clkqb vdd vss cml2cmos
Xbuf_m pim_p pim_n clkm clkmb vdd vss cml2cmos
Cdummy_m clkmb vss {6f*cscale} ; stands for the odd-phase slicer load absent on the monitor

* SLICERS
Xsa_de ctlep ctlen clki tde5 tde4 tde3 tde2 tde1 tde0 sde_p sde_n vdd vss strongarm
Xsa_do ctlep ctlen clkib tdo5 tdo4 tdo3 tdo2 tdo1 tdo0 sdo_p sdo_n vdd vss strongarm
Xsa_ee ctlep ctlen clkq tee5 tee4 tee3 tee2 tee1 tee0 see_p see_n vdd vss strongarm
Xsa_eo ctlep ctlen clkqb teo5 teo4 teo3 teo2 teo1 teo0 seo_p seo_n vdd vss strongarm
Cref_p vrefp vss {200f*cscale} ; reference decoupling
Cref_n vrefn vss {200f*cscale}
Xmux ctlep ctlen vrefp vrefn msel1 msel0 mm_p mm_n vdd vss mon_mux
Xsa_m mm_p mm_n refp refn clkm tm5 tm4 tm3 tm2 tm1 tm0 sm_p sm_n vdd vss strongarm_mon

* MONITOR THRESHOLD
* vmid is CTLE2's own output common mode, so the RDAC centre and the test pin follow its
* mismatch. Nothing may draw current from vmid, since its source resistance is 25 kohm.
Rsense_p ctlep vmid {50k*rscale} ; 540 times the 92 ohm load, costs 0.2 % of differential gain
Rsense_n ctlen vmid {50k*rscale} ; matched to Rsense_p
Csense vmid vss {1p*cscale} ; 25 ns with the two resistors, filters the data pattern's common mode
Xidac ic5 ic4 ic3 ic2 ic1 ic0 nref idac_out vdd vss idac
Xrdac vc6 vc5 vc4 vc3 vc2 vc1 vc0 idac_out vmid refp refn vdd vss rdac
Croute_refp refp vss {5f*wire_scale*cscale} ; RDAC route
Croute_refn refn vss {5f*wire_scale*cscale}

* DIVIDERS
Xdiv_i clki rst_n rst_i div_i clk1p5 vdd vss clk_div
Xdiv_q clkq rst_i rst_q div_q spare_q vdd vss clk_div
Xdiv_ib clkib rst_q rst_ib div_ib spare_ib vdd vss clk_div
Xdiv_qb clkqb rst_ib rst_qb div_qb spare_qb vdd vss clk_div
Xdiv_m clkm rel_m rst_m div_m spare_m vdd vss clk_div

* Monitor release
* At hcode 0 the monitor clock follows I by the M core's delay, under half a cycle, and a full
* hop would start its count one cycle behind I. rel_m = rst_qb | b of the Qb divider (spare_qb is the
* inverse of b) rises one cycle before rst_qb and then holds, which shortens that hop by a cycle.
Nrm_in rst_qbn rst_qb vss vss nmos_lvt l=20n nfin=1 ; inverter, one gate load
Nrm_ip rst_qbn rst_qb vdd vdd pmos_lvt l=20n nfin=1 ; inverter, one gate load
Nrm_n1 rel_m rst_qbn rm1 vss nmos_lvt l=20n nfin=1 ; nand pull-down, drives one flop input
Nrm_n2 rm1 spare_qb vss vss nmos_lvt l=20n nfin=1 ; nand pull-down, drives one flop input
Nrm_p1 rel_m rst_qbn vdd vdd pmos_lvt l=20n nfin=1 ; nand pull-up, drives one flop input
Nrm_p2 rel_m spare_qb vdd vdd pmos_lvt l=20n nfin=1 ; nand pull-up, drives one flop input
Cw_rst_qbn rst_qbn vss {0.15f*cscale}
Cw_rm1 rm1 vss {0.15f*cscale}
Cw_rel_m rel_m vss {0.15f*cscale}

* DEMULTIPLEXERS
Xdmx_de sde_p clki div_i clk1p5 rst_i de0 de1 de2 de3 vdd vss demux14
Xdmx_do sdo_p clkib div_ib clk1p5 rst_ib do0 do1 do2 do3 vdd vss demux14
Xdmx_ee see_p clkq div_q clk1p5 rst_q ee0 ee1 ee2 ee3 vdd vss demux14
Xdmx_eo seo_p clkqb div_qb clk1p5 rst_qb eo0 eo1 eo2 eo3 vdd vss demux14
Xdmx_m sm_p clkm div_m clk1p5 rst_m m0 m1 m2 m3 vdd vss demux14

* LOCAL WIRE LOADS
Cw_vcm_ac vcm_ac vss {0.15f*cscale}
Cw_c1p c1p vss {0.15f*cscale}
Cw_c1n c1n vss {0.15f*cscale}
Cw_ctlep ctlep vss {0.15f*cscale}
Cw_ctlen ctlen vss {0.15f*cscale}
Cw_nbias nbias vss {0.15f*cscale}
Cw_nref nref vss {0.15f*cscale}
Cw_vmid vmid vss {0.15f*cscale}
Cw_ci_p ci_p vss {0.15f*cscale}
Cw_ci_n ci_n vss {0.15f*cscale}
Cw_cq_p cq_p vss {0.15f*cscale}
Cw_cq_n cq_n vss {0.15f*cscale}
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
Cw_idac_out idac_out vss {0.15f*cscale}
Cw_refp refp vss {0.15f*cscale}
Cw_refn refn vss {0.15f*cscale}
Cw_rst_i rst_i vss {0.15f*cscale}
Cw_rst_q rst_q vss {0.15f*cscale}
Cw_rst_ib rst_ib vss {0.15f*cscale}
Cw_rst_qb rst_qb vss {0.15f*cscale}
Cw_rst_m rst_m vss {0.15f*cscale}
Cw_div_i div_i vss {0.15f*cscale}
Cw_div_q div_q vss {0.15f*cscale}
Cw_div_ib div_ib vss {0.15f*cscale}
Cw_div_qb div_qb vss {0.15f*cscale}
Cw_div_m div_m vss {0.15f*cscale}
Cw_spare_q spare_q vss {0.15f*cscale}
Cw_spare_ib spare_ib vss {0.15f*cscale}
Cw_spare_qb spare_qb vss {0.15f*cscale}
Cw_spare_m spare_m vss {0.15f*cscale}
.ends rx_lane
