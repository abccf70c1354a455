v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
cmfb  switched-capacitor common-mode feedback
----------------------------------------------------------------------------} -200 -700 0 0 0.5 0.5 {}
C {iopin.sym} 0 -480 0 1 {name=p1 lab=OUTP}
C {iopin.sym} 0 480 0 1 {name=p2 lab=OUTN}
C {opin.sym} 1800 0 0 0 {name=p3 lab=CMC}
C {ipin.sym} -200 -160 0 0 {name=p4 lab=VCM}
C {ipin.sym} -200 -130 0 0 {name=p5 lab=VCMB}
C {ipin.sym} -200 -80 0 0 {name=p6 lab=P1}
C {ipin.sym} -200 -50 0 0 {name=p7 lab=P1B}
C {ipin.sym} -200 -20 0 0 {name=p8 lab=P2}
C {ipin.sym} -200 10 0 0 {name=p9 lab=P2B}
C {ipin.sym} -200 60 0 0 {name=p10 lab=RST}
C {ipin.sym} -200 90 0 0 {name=p11 lab=RSTB}
C {ipin.sym} -200 140 0 0 {name=p12 lab=PDH}
C {ipin.sym} -200 170 0 0 {name=p13 lab=PDHB}
C {iopin.sym} 1300 -180 3 0 {name=p14 lab=VDD}
C {iopin.sym} -200 220 0 1 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -280 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -400 2 1 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -400 0 0 {name=M3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -160 2 1 {name=M4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -160 2 1 {name=M5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 280 2 1 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 400 2 1 {name=M8 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 160 0 0 {name=M9 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 160 0 0 {name=M10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 60 2 1 {name=M11 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 180 2 1 {name=M12 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -60 0 0 {name=M13 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 -60 2 0 {name=C1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 60 0 0 {name=C2 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 620 -280 2 0 {name=C3 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 620 280 0 0 {name=C4 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
T {RST is not used, as the precharge switch
is a PMOS on RSTB.} -200 300 0 0 0.2 0.2 {}
T {refresh to output,
tgate for 0.5 to 2.5 V} 880 -425 0 0 0.18 0.18 {}
T {refresh to output,
tgate for 0.5 to 2.5 V} 880 375 0 0 0.18 0.18 {}
T {refresh to VCM,
node sits at 1.5 V} -60 -305 0 0 0.18 0.18 {}
T {refresh to VCM,
node sits at 1.5 V} -60 255 0 0 0.18 0.18 {}
T {refresh to VCMB,
node near VDD less
1 V} 160 -185 0 0 0.18 0.18 {}
T {refresh to VCMB,
node near VDD less
1 V} 160 135 0 0 0.18 0.18 {}
T {refresh to CMC,
node near VDD less
1 V} 720 -185 0 0 0.18 0.18 {}
T {refresh to CMC,
node near VDD less
1 V} 720 135 0 0 0.18 0.18 {}
T {refresh, equal to
sense for half the
error a cycle} 420 -310 0 0 0.18 0.18 {}
T {refresh, equal to
sense for half the
error a cycle} 420 250 0 0 0.18 0.18 {}
T {sense, 0.25 pF,
bottom plate on
OUTP} 1040 -150 0 0 0.18 0.18 {}
T {sense, 0.25 pF,
bottom plate on
OUTN} 1040 110 0 0 0.18 0.18 {}
T {PD parks CMC at VDD,
long and narrow for
low leakage into CMC} 1400 -120 0 0 0.18 0.18 {}
T {RST precharge of
the sense caps} 1620 45 0 0 0.18 0.18 {}
T {blocks the
precharge during
PD} 1620 165 0 0 0.18 0.18 {}
N 520 -430 520 -480 {lab=OUTP}
N 760 -430 760 -480 {lab=OUTP}
N 520 -370 520 -340 {lab=RAP}
N 520 -340 760 -340 {lab=RAP}
N 760 -340 760 -370 {lab=RAP}
N 200 -310 200 -340 {lab=RAP}
N 200 -340 520 -340 {lab=RAP}
N 620 -310 620 -340 {lab=RAP}
N 620 -250 620 -220 {lab=RBP}
N 620 -220 620 -190 {lab=RBP}
N 400 -190 400 -220 {lab=RBP}
N 400 -220 620 -220 {lab=RBP}
N 620 -130 620 0 {lab=CMC}
N 520 430 520 480 {lab=OUTN}
N 760 430 760 480 {lab=OUTN}
N 520 370 520 340 {lab=RAN}
N 520 340 760 340 {lab=RAN}
N 760 340 760 370 {lab=RAN}
N 200 310 200 340 {lab=RAN}
N 200 340 520 340 {lab=RAN}
N 620 310 620 340 {lab=RAN}
N 620 250 620 220 {lab=RBN}
N 620 220 620 190 {lab=RBN}
N 400 190 400 220 {lab=RBN}
N 400 220 620 220 {lab=RBN}
N 620 130 620 0 {lab=CMC}
N 160 -280 140 -280 {lab=P1}
N 160 280 140 280 {lab=P1}
N 480 -400 460 -400 {lab=P2}
N 480 400 460 400 {lab=P2}
N 720 -400 700 -400 {lab=P2B}
N 720 400 700 400 {lab=P2B}
N 360 -160 340 -160 {lab=P1B}
N 360 160 340 160 {lab=P1B}
N 580 -160 560 -160 {lab=P2B}
N 580 160 560 160 {lab=P2B}
N 200 -280 210 -280 {lab=VSS}
N 210 -280 210 -220 {lab=VSS}
N 200 280 210 280 {lab=VSS}
N 210 280 210 220 {lab=VSS}
N 520 -400 530 -400 {lab=VSS}
N 530 -400 530 -460 {lab=VSS}
N 520 400 530 400 {lab=VSS}
N 530 400 530 460 {lab=VSS}
N 760 -400 770 -400 {lab=VDD}
N 770 -400 770 -340 {lab=VDD}
N 760 400 770 400 {lab=VDD}
N 770 400 770 340 {lab=VDD}
N 400 -160 410 -160 {lab=VDD}
N 410 -160 410 -100 {lab=VDD}
N 400 160 410 160 {lab=VDD}
N 410 160 410 100 {lab=VDD}
N 620 -160 630 -160 {lab=VDD}
N 630 -160 630 -100 {lab=VDD}
N 620 160 630 160 {lab=VDD}
N 630 160 630 100 {lab=VDD}
N 200 -250 200 -220 {lab=VCM}
N 200 250 200 220 {lab=VCM}
N 400 -130 400 -100 {lab=VCMB}
N 400 130 400 100 {lab=VCMB}
N 0 -480 1000 -480 {lab=OUTP}
N 1000 -480 1000 -90 {lab=OUTP}
N 0 480 1000 480 {lab=OUTN}
N 1000 480 1000 90 {lab=OUTN}
N 1000 -30 1000 0 {lab=CMC}
N 1000 30 1000 0 {lab=CMC}
N 620 0 1800 0 {lab=CMC}
N 1300 -30 1300 0 {lab=CMC}
N 1300 -90 1300 -180 {lab=VDD}
N 1300 -60 1310 -60 {lab=VDD}
N 1310 -60 1310 -140 {lab=VDD}
N 1310 -140 1300 -140 {lab=VDD}
N 1260 -60 1240 -60 {lab=PDHB}
N 1520 30 1520 0 {lab=CMC}
N 1520 90 1520 150 {lab=RY}
N 1480 60 1460 60 {lab=RSTB}
N 1480 180 1460 180 {lab=PDH}
N 1520 60 1530 60 {lab=VDD}
N 1530 60 1530 120 {lab=VDD}
N 1520 180 1530 180 {lab=VDD}
N 1530 180 1530 240 {lab=VDD}
N 1520 210 1520 240 {lab=VCMB}
C {lab_pin.sym} 140 -280 0 0 {name=l1 lab=P1}
C {lab_pin.sym} 140 280 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 460 -400 0 0 {name=l3 lab=P2}
C {lab_pin.sym} 460 400 0 0 {name=l4 lab=P2}
C {lab_pin.sym} 700 -400 0 0 {name=l5 lab=P2B}
C {lab_pin.sym} 700 400 0 0 {name=l6 lab=P2B}
C {lab_pin.sym} 340 -160 0 0 {name=l7 lab=P1B}
C {lab_pin.sym} 340 160 0 0 {name=l8 lab=P1B}
C {lab_pin.sym} 560 -160 0 0 {name=l9 lab=P2B}
C {lab_pin.sym} 560 160 0 0 {name=l10 lab=P2B}
C {lab_pin.sym} 210 -220 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 210 220 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 530 -460 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 530 460 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 770 -340 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 770 340 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 410 -100 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 410 100 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 630 -100 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 630 100 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 200 -220 0 0 {name=l21 lab=VCM}
C {lab_pin.sym} 200 220 0 0 {name=l22 lab=VCM}
C {lab_pin.sym} 400 -100 0 0 {name=l23 lab=VCMB}
C {lab_pin.sym} 400 100 0 0 {name=l24 lab=VCMB}
C {lab_pin.sym} 1240 -60 0 0 {name=l25 lab=PDHB}
C {lab_pin.sym} 1460 60 0 0 {name=l26 lab=RSTB}
C {lab_pin.sym} 1460 180 0 0 {name=l27 lab=PDH}
C {lab_pin.sym} 1530 120 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1530 240 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1520 240 0 0 {name=l30 lab=VCMB}
C {lab_wire.sym} 300 -340 0 0 {name=l31 lab=RAP}
C {lab_wire.sym} 300 340 0 0 {name=l32 lab=RAN}
C {lab_wire.sym} 500 -220 0 0 {name=l33 lab=RBP}
C {lab_wire.sym} 500 220 0 0 {name=l34 lab=RBN}
C {lab_wire.sym} 1520 120 1 0 {name=l35 lab=RY}
