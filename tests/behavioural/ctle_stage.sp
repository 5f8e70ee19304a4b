* behavioural test view of ctle_stage: linear zero and two poles around a 0.55 V output common mode
.subckt ctle_stage inp inn outp outn mute short nbias vdd vss adc=0.8 fz=1.8g fp1=7g fp2=16g rl=0 rs=0 cs=0 mpair=0 mtail=0 msw=0
Bin di vss v = (v(inp) - v(inn)) * (1 - (v(short) > 0.35)) * (1 - (v(mute) > 0.35))
Gdc vss x di vss {adc/1k}
Rx x vss 1k
Cx x vss {1/(6.2831853*fp1*1k)}
Cz di zs {adc/(1k*6.2831853*fz)}
Vz zs vss 0
Fz vss x Vz 1
Ey y0 vss x vss 1
Ry y0 y 1k
Cy y vss {1/(6.2831853*fp2*1k)}
Bp outp_i vss v = 0.55 + 0.5 * 0.25 * tanh(v(y) / 0.25)
Bn outn_i vss v = 0.55 - 0.5 * 0.25 * tanh(v(y) / 0.25)
Rp outp_i outp 50
Rn outn_i outn 50
.ends ctle_stage
