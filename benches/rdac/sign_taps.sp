riceye RDAC sign-off, string taps of every mismatch seed at the icodes the searches visit

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* ONE SEED AT ONE CODE
* IREF, the lane's bias, current DAC and RDAC under their lane names, so the alter lines of a
* seed's draw reach them. vmid is the Thevenin source of the lane's two 50 kohm sense resistors
* at that seed's CTLE output common mode, and nothing draws current from it at DC.
* The string current leaves at string_out and enters the current DAC at sink, so a source
* between them outside the copy reads it.
.subckt sign_string ic5 ic4 ic3 ic2 ic1 ic0 vc6 vc5 vc4 vc3 vc2 vc1 vc0 vmid_src refp refn string_out sink vdd vss
Iref vdd iref 20u
Xbias iref nbias nref bias_vmid vdd vss bias_gen
Xidac ic5 ic4 ic3 ic2 ic1 ic0 nref sink vdd vss idac
Xrdac vc6 vc5 vc4 vc3 vc2 vc1 vc0 string_out vmid refp refn vdd vss rdac
Rsense vmid_src vmid {25k*rscale}
.ends sign_string

* The same with the RDAC's code buffers and decoder held, its decoded lines arriving as supply
* nets, for the copies whose selectors go unchecked.
.subckt sign_string_held ic5 ic4 ic3 ic2 ic1 ic0 vc6 vc5 vc4 vc3 vc2 vc1 vc0 vmid_src refp refn string_out sink vdd vss
+ c6 t6 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 grpb0 grpb1 grpb2 grpb3 grpb4 grpb5 grpb6 grpb7
Iref vdd iref 20u
Xbias iref nbias nref bias_vmid vdd vss bias_gen
Xidac ic5 ic4 ic3 ic2 ic1 ic0 nref sink vdd vss idac
Xrdac vc6 vc5 vc4 vc3 vc2 vc1 vc0 string_out vmid refp refn vdd vss
+ c6 t6 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 grpb0 grpb1 grpb2 grpb3 grpb4 grpb5 grpb6 grpb7 rdac_held
Rsense vmid_src vmid {25k*rscale}
.ends sign_string_held

* The off selector stacks and decoder nodes are nearly floating, and the operating point
* needs the shunt.
.options rshunt=1e10 klu
