v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tgate.sch  transmission-gate switch
------------------------------------------------------------} -140 -300 0 0 0.3 0.3 {}
C {iopin.sym} -140 -80 0 1 {name=p1 lab=A}
C {iopin.sym} 420 80 0 0 {name=p2 lab=B}
C {ipin.sym} -140 0 0 0 {name=p3 lab=G}
C {ipin.sym} 420 0 0 1 {name=p4 lab=GB}
C {iopin.sym} 100 -40 0 1 {name=p5 lab=VDD}
C {iopin.sym} 160 40 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 1 {name=M2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2u/0.45u: minimum length, wide enough for a 0.7 pF
plate to settle well inside a phase} -140 130 0 0 0.2 0.2 {}
T {4u/0.4u: twice the NMOS width for the lower hole
mobility, carries the upper part of the swing} 140 -170 0 0 0.2 0.2 {}
N 20 -30 20 -80 {lab=A}
N 20 -80 240 -80 {lab=A}
N 240 -80 240 -30 {lab=A}
N -140 -80 20 -80 {lab=A}
N 20 30 20 80 {lab=B}
N 20 80 240 80 {lab=B}
N 240 80 240 30 {lab=B}
N 240 80 420 80 {lab=B}
N -140 0 -20 0 {lab=G}
N 280 0 420 0 {lab=GB}
N 20 0 30 0 {lab=VSS}
N 30 0 30 40 {lab=VSS}
N 30 40 160 40 {lab=VSS}
N 240 0 230 0 {lab=VDD}
N 230 0 230 -40 {lab=VDD}
N 230 -40 100 -40 {lab=VDD}
