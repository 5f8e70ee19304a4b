riceye slicer thresholds against trim code, five slicers with the lane's instance names

* SUPPLIES AND CLOCK
* Each slicer takes the clock through its own 100 ohm, as from a CMOS buffer.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clksrc 0 pulse(0 {vdd} 92.5p 15p 15p 68.333p 166.667p)
Rclk_de clksrc clk_de 100
Rclk_do clksrc clk_do 100
Rclk_ee clksrc clk_ee 100
Rclk_eo clksrc clk_eo 100
Rclk_m clksrc clk_m 100

* TRIM CODES 0, 16, 32, 48 AND 63
* Each code holds two cycles and changes in the precharge half: a cycle at -span that
* settles the trim and gives every counted decision a 0 before it, then the counted cycle.
* The first counted cycle is cycle 1 and the last cycle 9.
Vtrim5 trim5 0 pwl(0.000p 0 708.333p 0 718.333p {vdd})
Vtrim4 trim4 0 pwl(0.000p 0 375.000p 0 385.000p {vdd} 708.333p {vdd} 718.333p 0 1041.667p 0 1051.667p {vdd})
Vtrim3 trim3 0 pwl(0.000p 0 1375.000p 0 1385.000p {vdd})
Vtrim2 trim2 0 pwl(0.000p 0 1375.000p 0 1385.000p {vdd})
Vtrim1 trim1 0 pwl(0.000p 0 1375.000p 0 1385.000p {vdd})
Vtrim0 trim0 0 pwl(0.000p 0 1375.000p 0 1385.000p {vdd})

* INPUTS
* lvl_<slicer><j> is the differential of the counted cycle at the j-th trim code.
Vde_p inde_p_src 0 pwl(0.000p {in_cm+(-span)/2} 208.333p {in_cm+(-span)/2} 213.333p {in_cm+(lvl_de0)/2} 375.000p {in_cm+(lvl_de0)/2} 380.000p {in_cm+(-span)/2} 541.667p {in_cm+(-span)/2} 546.667p {in_cm+(lvl_de1)/2} 708.333p {in_cm+(lvl_de1)/2} 713.333p {in_cm+(-span)/2} 875.000p {in_cm+(-span)/2} 880.000p {in_cm+(lvl_de2)/2} 1041.667p {in_cm+(lvl_de2)/2} 1046.667p {in_cm+(-span)/2} 1208.333p {in_cm+(-span)/2} 1213.333p {in_cm+(lvl_de3)/2} 1375.000p {in_cm+(lvl_de3)/2} 1380.000p {in_cm+(-span)/2} 1541.667p {in_cm+(-span)/2} 1546.667p {in_cm+(lvl_de4)/2} 1708.333p {in_cm+(lvl_de4)/2} 1713.333p {in_cm+(-span)/2})
Rde_p inde_p_src inde_p 100
Vde_n inde_n_src 0 pwl(0.000p {in_cm-(-span)/2} 208.333p {in_cm-(-span)/2} 213.333p {in_cm-(lvl_de0)/2} 375.000p {in_cm-(lvl_de0)/2} 380.000p {in_cm-(-span)/2} 541.667p {in_cm-(-span)/2} 546.667p {in_cm-(lvl_de1)/2} 708.333p {in_cm-(lvl_de1)/2} 713.333p {in_cm-(-span)/2} 875.000p {in_cm-(-span)/2} 880.000p {in_cm-(lvl_de2)/2} 1041.667p {in_cm-(lvl_de2)/2} 1046.667p {in_cm-(-span)/2} 1208.333p {in_cm-(-span)/2} 1213.333p {in_cm-(lvl_de3)/2} 1375.000p {in_cm-(lvl_de3)/2} 1380.000p {in_cm-(-span)/2} 1541.667p {in_cm-(-span)/2} 1546.667p {in_cm-(lvl_de4)/2} 1708.333p {in_cm-(lvl_de4)/2} 1713.333p {in_cm-(-span)/2})
Rde_n inde_n_src inde_n 100
Vdo_p indo_p_src 0 pwl(0.000p {in_cm+(-span)/2} 208.333p {in_cm+(-span)/2} 213.333p {in_cm+(lvl_do0)/2} 375.000p {in_cm+(lvl_do0)/2} 380.000p {in_cm+(-span)/2} 541.667p {in_cm+(-span)/2} 546.667p {in_cm+(lvl_do1)/2} 708.333p {in_cm+(lvl_do1)/2} 713.333p {in_cm+(-span)/2} 875.000p {in_cm+(-span)/2} 880.000p {in_cm+(lvl_do2)/2} 1041.667p {in_cm+(lvl_do2)/2} 1046.667p {in_cm+(-span)/2} 1208.333p {in_cm+(-span)/2} 1213.333p {in_cm+(lvl_do3)/2} 1375.000p {in_cm+(lvl_do3)/2} 1380.000p {in_cm+(-span)/2} 1541.667p {in_cm+(-span)/2} 1546.667p {in_cm+(lvl_do4)/2} 1708.333p {in_cm+(lvl_do4)/2} 1713.333p {in_cm+(-span)/2})
Rdo_p indo_p_src indo_p 100
Vdo_n indo_n_src 0 pwl(0.000p {in_cm-(-span)/2} 208.333p {in_cm-(-span)/2} 213.333p {in_cm-(lvl_do0)/2} 375.000p {in_cm-(lvl_do0)/2} 380.000p {in_cm-(-span)/2} 541.667p {in_cm-(-span)/2} 546.667p {in_cm-(lvl_do1)/2} 708.333p {in_cm-(lvl_do1)/2} 713.333p {in_cm-(-span)/2} 875.000p {in_cm-(-span)/2} 880.000p {in_cm-(lvl_do2)/2} 1041.667p {in_cm-(lvl_do2)/2} 1046.667p {in_cm-(-span)/2} 1208.333p {in_cm-(-span)/2} 1213.333p {in_cm-(lvl_do3)/2} 1375.000p {in_cm-(lvl_do3)/2} 1380.000p {in_cm-(-span)/2} 1541.667p {in_cm-(-span)/2} 1546.667p {in_cm-(lvl_do4)/2} 1708.333p {in_cm-(lvl_do4)/2} 1713.333p {in_cm-(-span)/2})
Rdo_n indo_n_src indo_n 100
Vee_p inee_p_src 0 pwl(0.000p {in_cm+(-span)/2} 208.333p {in_cm+(-span)/2} 213.333p {in_cm+(lvl_ee0)/2} 375.000p {in_cm+(lvl_ee0)/2} 380.000p {in_cm+(-span)/2} 541.667p {in_cm+(-span)/2} 546.667p {in_cm+(lvl_ee1)/2} 708.333p {in_cm+(lvl_ee1)/2} 713.333p {in_cm+(-span)/2} 875.000p {in_cm+(-span)/2} 880.000p {in_cm+(lvl_ee2)/2} 1041.667p {in_cm+(lvl_ee2)/2} 1046.667p {in_cm+(-span)/2} 1208.333p {in_cm+(-span)/2} 1213.333p {in_cm+(lvl_ee3)/2} 1375.000p {in_cm+(lvl_ee3)/2} 1380.000p {in_cm+(-span)/2} 1541.667p {in_cm+(-span)/2} 1546.667p {in_cm+(lvl_ee4)/2} 1708.333p {in_cm+(lvl_ee4)/2} 1713.333p {in_cm+(-span)/2})
Ree_p inee_p_src inee_p 100
Vee_n inee_n_src 0 pwl(0.000p {in_cm-(-span)/2} 208.333p {in_cm-(-span)/2} 213.333p {in_cm-(lvl_ee0)/2} 375.000p {in_cm-(lvl_ee0)/2} 380.000p {in_cm-(-span)/2} 541.667p {in_cm-(-span)/2} 546.667p {in_cm-(lvl_ee1)/2} 708.333p {in_cm-(lvl_ee1)/2} 713.333p {in_cm-(-span)/2} 875.000p {in_cm-(-span)/2} 880.000p {in_cm-(lvl_ee2)/2} 1041.667p {in_cm-(lvl_ee2)/2} 1046.667p {in_cm-(-span)/2} 1208.333p {in_cm-(-span)/2} 1213.333p {in_cm-(lvl_ee3)/2} 1375.000p {in_cm-(lvl_ee3)/2} 1380.000p {in_cm-(-span)/2} 1541.667p {in_cm-(-span)/2} 1546.667p {in_cm-(lvl_ee4)/2} 1708.333p {in_cm-(lvl_ee4)/2} 1713.333p {in_cm-(-span)/2})
Ree_n inee_n_src inee_n 100
Veo_p ineo_p_src 0 pwl(0.000p {in_cm+(-span)/2} 208.333p {in_cm+(-span)/2} 213.333p {in_cm+(lvl_eo0)/2} 375.000p {in_cm+(lvl_eo0)/2} 380.000p {in_cm+(-span)/2} 541.667p {in_cm+(-span)/2} 546.667p {in_cm+(lvl_eo1)/2} 708.333p {in_cm+(lvl_eo1)/2} 713.333p {in_cm+(-span)/2} 875.000p {in_cm+(-span)/2} 880.000p {in_cm+(lvl_eo2)/2} 1041.667p {in_cm+(lvl_eo2)/2} 1046.667p {in_cm+(-span)/2} 1208.333p {in_cm+(-span)/2} 1213.333p {in_cm+(lvl_eo3)/2} 1375.000p {in_cm+(lvl_eo3)/2} 1380.000p {in_cm+(-span)/2} 1541.667p {in_cm+(-span)/2} 1546.667p {in_cm+(lvl_eo4)/2} 1708.333p {in_cm+(lvl_eo4)/2} 1713.333p {in_cm+(-span)/2})
Reo_p ineo_p_src ineo_p 100
Veo_n ineo_n_src 0 pwl(0.000p {in_cm-(-span)/2} 208.333p {in_cm-(-span)/2} 213.333p {in_cm-(lvl_eo0)/2} 375.000p {in_cm-(lvl_eo0)/2} 380.000p {in_cm-(-span)/2} 541.667p {in_cm-(-span)/2} 546.667p {in_cm-(lvl_eo1)/2} 708.333p {in_cm-(lvl_eo1)/2} 713.333p {in_cm-(-span)/2} 875.000p {in_cm-(-span)/2} 880.000p {in_cm-(lvl_eo2)/2} 1041.667p {in_cm-(lvl_eo2)/2} 1046.667p {in_cm-(-span)/2} 1208.333p {in_cm-(-span)/2} 1213.333p {in_cm-(lvl_eo3)/2} 1375.000p {in_cm-(lvl_eo3)/2} 1380.000p {in_cm-(-span)/2} 1541.667p {in_cm-(-span)/2} 1546.667p {in_cm-(lvl_eo4)/2} 1708.333p {in_cm-(lvl_eo4)/2} 1713.333p {in_cm-(-span)/2})
Reo_n ineo_n_src ineo_n 100
Vm_p inm_p_src 0 pwl(0.000p {in_cm+(-span)/2} 208.333p {in_cm+(-span)/2} 213.333p {in_cm+(lvl_m0)/2} 375.000p {in_cm+(lvl_m0)/2} 380.000p {in_cm+(-span)/2} 541.667p {in_cm+(-span)/2} 546.667p {in_cm+(lvl_m1)/2} 708.333p {in_cm+(lvl_m1)/2} 713.333p {in_cm+(-span)/2} 875.000p {in_cm+(-span)/2} 880.000p {in_cm+(lvl_m2)/2} 1041.667p {in_cm+(lvl_m2)/2} 1046.667p {in_cm+(-span)/2} 1208.333p {in_cm+(-span)/2} 1213.333p {in_cm+(lvl_m3)/2} 1375.000p {in_cm+(lvl_m3)/2} 1380.000p {in_cm+(-span)/2} 1541.667p {in_cm+(-span)/2} 1546.667p {in_cm+(lvl_m4)/2} 1708.333p {in_cm+(lvl_m4)/2} 1713.333p {in_cm+(-span)/2})
Rm_p inm_p_src inm_p 100
Vm_n inm_n_src 0 pwl(0.000p {in_cm-(-span)/2} 208.333p {in_cm-(-span)/2} 213.333p {in_cm-(lvl_m0)/2} 375.000p {in_cm-(lvl_m0)/2} 380.000p {in_cm-(-span)/2} 541.667p {in_cm-(-span)/2} 546.667p {in_cm-(lvl_m1)/2} 708.333p {in_cm-(lvl_m1)/2} 713.333p {in_cm-(-span)/2} 875.000p {in_cm-(-span)/2} 880.000p {in_cm-(lvl_m2)/2} 1041.667p {in_cm-(lvl_m2)/2} 1046.667p {in_cm-(-span)/2} 1208.333p {in_cm-(-span)/2} 1213.333p {in_cm-(lvl_m3)/2} 1375.000p {in_cm-(lvl_m3)/2} 1380.000p {in_cm-(-span)/2} 1541.667p {in_cm-(-span)/2} 1546.667p {in_cm-(lvl_m4)/2} 1708.333p {in_cm-(lvl_m4)/2} 1713.333p {in_cm-(-span)/2})
Rm_n inm_n_src inm_n 100

* SLICERS
* Instance names as in rx_lane, so the alter lines of the lane's seed-1 draw reach them.
Xsa_de inde_p inde_n clk_de trim5 trim4 trim3 trim2 trim1 trim0 sde_p sde_n vdd vss strongarm
Xsa_do indo_p indo_n clk_do trim5 trim4 trim3 trim2 trim1 trim0 sdo_p sdo_n vdd vss strongarm
Xsa_ee inee_p inee_n clk_ee trim5 trim4 trim3 trim2 trim1 trim0 see_p see_n vdd vss strongarm
Xsa_eo ineo_p ineo_n clk_eo trim5 trim4 trim3 trim2 trim1 trim0 seo_p seo_n vdd vss strongarm
Vmsel1 msel1 0 0
Vmsel0 msel0 0 0
Vref refp 0 {in_cm}
Vrefx refn refp 0
Vvref vrefp refp 0
Vvrefx vrefn refp 0
Xmux inm_p inm_n vrefp vrefn msel1 msel0 mm_p mm_n vdd vss mon_mux
Xsa_m mm_p mm_n refp refn clk_m trim5 trim4 trim3 trim2 trim1 trim0 sm_p sm_n vdd vss strongarm_mon

Cout_dep sde_p vss 1.5f
Cout_den sde_n vss 1.5f
Cout_dop sdo_p vss 1.5f
Cout_don sdo_n vss 1.5f
Cout_eep see_p vss 1.5f
Cout_een see_n vss 1.5f
Cout_eop seo_p vss 1.5f
Cout_eon seo_n vss 1.5f
Cout_mp sm_p vss 1.5f
Cout_mn sm_n vss 1.5f

.include mismatch_slicers.inc

* The trim units' MOS capacitors leave nodes with no DC path, and the operating point needs the shunt.
.options rshunt=1e9
.param span=0.08

.control
tran 2p 1771.667p
write slicer_threshold.raw v(clk_de) v(sde_p) v(sde_n) v(sdo_p) v(sdo_n) v(see_p) v(see_n) v(seo_p) v(seo_n) v(sm_p) v(sm_n)
.endc
