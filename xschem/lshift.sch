v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lshift  1.2 V to VDD level shifter
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 120 0 0 {name=p_IN lab=IN}
C {opin.sym} 1000 -20 0 0 {name=p_OUT lab=OUT}
C {opin.sym} 700 -20 0 0 {name=p_OUTB lab=OUTB}
C {iopin.sym} 280 60 0 1 {name=p_VDDD lab=VDDD}
C {iopin.sym} -200 -180 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -200 160 0 1 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 60 0 0 {name=MN1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 60 0 0 {name=MN2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 1 {name=MP1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -100 0 0 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 60 0 0 {name=MN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -100 0 0 {name=MP3 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 60 0 0 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -100 0 0 {name=MP4 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 340 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 340 340 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
T {wide: Vgs only
1.08 V at ss_cold} -180 20 0 0 0.2 0.2 {}
T {common gate from IN,
no input inverter} 300 190 0 0 0.2 0.2 {}
T {long and narrow so N
wins at sf 3.6 V} -60 -260 0 0 0.2 0.2 {}
T {long and narrow so N
wins at sf 3.6 V} 280 -260 0 0 0.2 0.2 {}
T {drives up to 0.5 pF} 540 -220 0 0 0.2 0.2 {}
T {drives up to 0.5 pF} 540 190 0 0 0.2 0.2 {}
T {drives up to 0.5 pF} 840 -220 0 0 0.2 0.2 {}
T {drives up to 0.5 pF} 840 190 0 0 0.2 0.2 {}
T {wire estimate} 190 320 0 0 0.2 0.2 {}
T {wire estimate} 430 320 0 0 0.2 0.2 {}
N -200 -180 940 -180 {lab=VDD}
N -200 160 940 160 {lab=VSS}
N 80 -130 80 -180 {lab=VDD}
N 80 -100 70 -100 {lab=VDD}
N 70 -100 70 -180 {lab=VDD}
N 380 -130 380 -180 {lab=VDD}
N 380 -100 390 -100 {lab=VDD}
N 390 -100 390 -180 {lab=VDD}
N 80 -70 80 -20 {lab=a}
N 80 -20 80 30 {lab=a}
N 380 -70 380 -40 {lab=b}
N 380 -40 380 30 {lab=b}
N 120 -100 140 -100 {lab=b}
N 140 -100 140 -40 {lab=b}
N 140 -40 380 -40 {lab=b}
N 340 -100 320 -100 {lab=a}
N 320 -100 320 -20 {lab=a}
N 320 -20 80 -20 {lab=a}
N 80 90 80 160 {lab=VSS}
N 80 60 90 60 {lab=VSS}
N 90 60 90 110 {lab=VSS}
N 90 110 80 110 {lab=VSS}
N -200 120 380 120 {lab=IN}
N 380 120 380 90 {lab=IN}
N 40 60 20 60 {lab=IN}
N 20 60 20 120 {lab=IN}
N 340 60 280 60 {lab=VDDD}
N 380 60 390 60 {lab=VSS}
N 390 60 390 160 {lab=VSS}
N 380 -40 500 -40 {lab=b}
N 500 -100 500 60 {lab=b}
N 500 -100 540 -100 {lab=b}
N 500 60 540 60 {lab=b}
N 800 -100 800 60 {lab=a}
N 800 -100 840 -100 {lab=a}
N 800 60 840 60 {lab=a}
N 580 -70 580 30 {lab=OUTB}
N 580 -20 700 -20 {lab=OUTB}
N 580 -130 580 -180 {lab=VDD}
N 580 -100 590 -100 {lab=VDD}
N 590 -100 590 -180 {lab=VDD}
N 580 90 580 160 {lab=VSS}
N 580 60 590 60 {lab=VSS}
N 590 60 590 160 {lab=VSS}
N 880 -70 880 30 {lab=OUT}
N 880 -20 1000 -20 {lab=OUT}
N 880 -130 880 -180 {lab=VDD}
N 880 -100 890 -100 {lab=VDD}
N 890 -100 890 -180 {lab=VDD}
N 880 90 880 160 {lab=VSS}
N 880 60 890 60 {lab=VSS}
N 890 60 890 160 {lab=VSS}
C {lab_wire.sym} 80 0 1 0 {name=l1 lab=a}
C {lab_wire.sym} 380 0 1 0 {name=l2 lab=b}
C {lab_pin.sym} 800 -20 0 0 {name=l3 lab=a}
C {lab_pin.sym} 100 310 0 0 {name=l4 lab=a}
C {lab_pin.sym} 100 370 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 340 310 0 0 {name=l6 lab=b}
C {lab_pin.sym} 340 370 0 0 {name=l7 lab=VSS}
