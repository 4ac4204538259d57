* ctle behavioural stand-in: one zero, two poles, -6.5 dB at DC, 10 dB peaking at 1.28 GHz
.subckt ctle INP INN VCMIN OUTP OUTN IBIAS EN TRIM VDD VSS
.param a0=0.473 wz={6.2831853*350e6} wp1={6.2831853*2.5e9} wp2={6.2831853*5e9}
ein DIN VSS INP INN 1
rin DIN VSS 1meg
actle DIN DOUT filter
.model filter s_xfer(gain={a0} num_coeff=[{1/wz} 1] den_coeff=[{1/(wp1*wp2)} {1/wp1+1/wp2} 1])
bgate DG VSS v=v(DOUT)*(v(TRIM) < 0.6 ? 1 : 0)*(v(EN) > 0.6 ? 1 : 0)
bp OPI VSS v=0.68+0.5*v(DG)
bn ONI VSS v=0.68-0.5*v(DG)
rp OPI OUTP 250
rn ONI OUTN 250
rb IBIAS VSS 10k
.ends ctle
