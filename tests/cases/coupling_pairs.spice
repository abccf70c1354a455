* amp, C-only extraction by Magic, parallel fingers merged
.subckt amp INP INN OUTP OUTN VSS
X0 OUTP GA VSS VSS sg13_hv_nmos l=1u w=2u
X1 OUTN GB VSS VSS sg13_hv_nmos l=1u w=2u
C0 GA OUTP 0.5f
C1 GB OUTN 0.4f
C2 GA VSS 2f
C3 GB VSS 2f
C4 GA OUTN 0.1f
C5 GA GB 0.3f
C6 GA INP 1e-18
.ends amp
