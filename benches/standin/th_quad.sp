* th_quad behavioural stand-in: ideal switches onto 100 fF
.subckt th_quad INP INN SHORT CK0 CK1 CK2 CK3 H0P H0N H1P H1N H2P H2N H3P H3N VCMS VDD VSS
.model thsw sw(vt=0.6 vh=0.01 ron=100 roff=1e12)
s0p INP H0P CK0 VSS thsw
s0n INN H0N CK0 VSS thsw
s1p INP H1P CK1 VSS thsw
s1n INN H1N CK1 VSS thsw
s2p INP H2P CK2 VSS thsw
s2n INN H2N CK2 VSS thsw
s3p INP H3P CK3 VSS thsw
s3n INN H3N CK3 VSS thsw
c0p H0P VSS 100f
c0n H0N VSS 100f
c1p H1P VSS 100f
c1n H1N VSS 100f
c2p H2P VSS 100f
c2n H2N VSS 100f
c3p H3P VSS 100f
c3n H3N VSS 100f
ssh INP INN SHORT VSS thsw
rsp INP VCMS 10k
rsn INN VCMS 10k
cs VCMS VSS 1p
.ends th_quad
