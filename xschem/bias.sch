v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch  reference diode and three 10 uA mirror outputs
------------------------------------------------------------} -200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MSW l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=NC}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PDH}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {PD series switch, 4u/0.4u drops about 30 mV at 10 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MC0 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN0 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MC1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MN1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MC2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=MN2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MC3 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MN3 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 200 0 0 {name=MPC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 400 0 0 {name=MPB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 740 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 740 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 740 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 740 0 0 {name=CWC model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 740 0 0 {name=CWB model=cparasitic C=5f spiceprefix=X}
T {output cascode,
as MC0} 505 175 0 0 0.2 0.2 {}
T {output mirror,
as MN0 for 10 uA} 505 375 0 0 0.2 0.2 {}
T {output cascode,
as MC0} 805 175 0 0 0.2 0.2 {}
T {output mirror,
as MN0 for 10 uA} 805 375 0 0 0.2 0.2 {}
T {output cascode,
as MC0} 1105 175 0 0 0.2 0.2 {}
T {output mirror,
as MN0 for 10 uA} 1105 375 0 0 0.2 0.2 {}
T {PD pull-down of
the cascode gates} -420 240 0 0 0.2 0.2 {}
T {PD pull-down of
the mirror gates} 1425 375 0 0 0.2 0.2 {}
T {reference cascode
diode, 8u/1u wide to
keep IBIAS near 2 V} 105 175 0 0 0.2 0.2 {}
T {reference diode, 8u/4u
long for matching} 105 375 0 0 0.2 0.2 {}
N 20 -30 20 -100 {lab=IBIAS}
N 20 30 20 120 {lab=NC}
N 20 120 20 170 {lab=NC}
N 20 230 20 320 {lab=NB}
N 20 320 20 370 {lab=NB}
N 20 430 20 520 {lab=VSS}
N -20 200 -40 200 {lab=NC}
N -40 200 -40 120 {lab=NC}
N -20 400 -40 400 {lab=NB}
N -40 400 -40 320 {lab=NB}
N 20 200 30 200 {lab=VSS}
N 30 200 30 280 {lab=VSS}
N 20 400 30 400 {lab=VSS}
N 30 400 30 520 {lab=VSS}
N -180 120 20 120 {lab=NC}
N 20 120 960 120 {lab=NC}
N -40 320 20 320 {lab=NB}
N 20 320 1340 320 {lab=NB}
N 360 120 360 200 {lab=NC}
N 360 200 380 200 {lab=NC}
N 360 320 360 400 {lab=NB}
N 360 400 380 400 {lab=NB}
N 420 170 420 -100 {lab=IBP1}
N 420 230 420 370 {lab=X1}
N 420 430 420 520 {lab=VSS}
N 420 200 430 200 {lab=VSS}
N 430 200 430 280 {lab=VSS}
N 420 400 430 400 {lab=VSS}
N 430 400 430 520 {lab=VSS}
N 660 120 660 200 {lab=NC}
N 660 200 680 200 {lab=NC}
N 660 320 660 400 {lab=NB}
N 660 400 680 400 {lab=NB}
N 720 170 720 -100 {lab=IBP2}
N 720 230 720 370 {lab=X2}
N 720 430 720 520 {lab=VSS}
N 720 200 730 200 {lab=VSS}
N 730 200 730 280 {lab=VSS}
N 720 400 730 400 {lab=VSS}
N 730 400 730 520 {lab=VSS}
N 960 120 960 200 {lab=NC}
N 960 200 980 200 {lab=NC}
N 960 320 960 400 {lab=NB}
N 960 400 980 400 {lab=NB}
N 1020 170 1020 -100 {lab=IBP3}
N 1020 230 1020 370 {lab=X3}
N 1020 430 1020 520 {lab=VSS}
N 1020 200 1030 200 {lab=VSS}
N 1030 200 1030 280 {lab=VSS}
N 1020 400 1030 400 {lab=VSS}
N 1030 400 1030 520 {lab=VSS}
N -180 170 -180 120 {lab=NC}
N -180 230 -180 520 {lab=VSS}
N -180 200 -170 200 {lab=VSS}
N -170 200 -170 520 {lab=VSS}
N -220 200 -240 200 {lab=PDH}
N 1340 370 1340 320 {lab=NB}
N 1340 430 1340 520 {lab=VSS}
N 1340 400 1350 400 {lab=VSS}
N 1350 400 1350 520 {lab=VSS}
N 1300 400 1280 400 {lab=PDH}
N -260 520 1350 520 {lab=VSS}
C {lab_pin.sym} 30 280 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 430 280 0 1 {name=l6 lab=VSS}
C {lab_wire.sym} 420 350 1 0 {name=l7 lab=X1}
C {lab_pin.sym} 730 280 0 1 {name=l8 lab=VSS}
C {lab_wire.sym} 720 350 1 0 {name=l9 lab=X2}
C {lab_pin.sym} 1030 280 0 1 {name=l10 lab=VSS}
C {lab_wire.sym} 1020 350 1 0 {name=l11 lab=X3}
C {lab_pin.sym} -240 200 0 0 {name=l12 lab=PDH}
C {lab_pin.sym} 1280 400 0 0 {name=l13 lab=PDH}
C {lab_wire.sym} -100 120 0 0 {name=l14 lab=NC}
C {lab_wire.sym} 100 320 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 100 710 0 0 {name=l16 lab=IBP1}
C {lab_pin.sym} 100 770 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 300 710 0 0 {name=l18 lab=IBP2}
C {lab_pin.sym} 300 770 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 500 710 0 0 {name=l20 lab=IBP3}
C {lab_pin.sym} 500 770 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 700 710 0 0 {name=l22 lab=NC}
C {lab_pin.sym} 700 770 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 900 710 0 0 {name=l24 lab=NB}
C {lab_pin.sym} 900 770 0 0 {name=l25 lab=VSS}
T {estimated wire loads} 100 640 0 0 0.2 0.2 {}
T {PDHB is not used, as the series switch is a PMOS on PDH.} -480 -60 0 0 0.2 0.2 {}
C {iopin.sym} 20 -100 3 0 {name=p1 lab=IBIAS}
C {iopin.sym} 420 -100 3 0 {name=p2 lab=IBP1}
C {iopin.sym} 720 -100 3 0 {name=p3 lab=IBP2}
C {iopin.sym} 1020 -100 3 0 {name=p4 lab=IBP3}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=PDH}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=PDHB}
C {iopin.sym} -200 -180 0 1 {name=p7 lab=VDD}
C {iopin.sym} -260 520 0 1 {name=p8 lab=VSS}
