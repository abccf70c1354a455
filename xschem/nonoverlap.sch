v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
nonoverlap  non-overlapping two-phase generator
------------------------------------------------------------} -150 -760 0 0 0.3 0.3 {}
C {ipin.sym} -150 0 0 0 {name=p_IN lab=IN}
C {opin.sym} 3000 -290 0 0 {name=p_P1 lab=P1}
C {opin.sym} 2580 -250 0 0 {name=p_P1B lab=P1B}
C {opin.sym} 2320 -250 0 0 {name=p_P1E lab=P1E}
C {opin.sym} 1640 -250 0 0 {name=p_P1EB lab=P1EB}
C {opin.sym} 3000 370 0 0 {name=p_P2 lab=P2}
C {opin.sym} 2580 410 0 0 {name=p_P2B lab=P2B}
C {opin.sym} 2320 410 0 0 {name=p_P2E lab=P2E}
C {opin.sym} 1640 410 0 0 {name=p_P2EB lab=P2EB}
C {iopin.sym} 100 -560 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} 100 560 0 1 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -420 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -470 0 0 {name=M5 l=3u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -370 0 0 {name=M6 l=3u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -200 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -420 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -200 0 0 {name=M9 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -420 0 0 {name=M10 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -200 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -420 0 0 {name=M12 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 -200 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 -420 0 0 {name=M14 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 460 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 460 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 190 0 0 {name=M17 l=3u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 290 0 0 {name=M18 l=3u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 460 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 240 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 460 0 0 {name=M21 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 240 0 0 {name=M22 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 460 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 240 0 0 {name=M24 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 460 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 240 0 0 {name=M26 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 780 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 460 780 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 780 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 980 780 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1240 780 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1150 -200 2 0 {name=C6 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1150 460 2 0 {name=C7 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1500 780 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1760 780 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2120 -200 2 0 {name=C10 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2120 460 2 0 {name=C11 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2020 780 0 0 {name=C12 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2280 780 0 0 {name=C13 model=cparasitic C=15f spiceprefix=X}
T {input complement,
minimum} 305 -445 0 0 0.18 0.18 {}
T {input complement,
minimum} 305 -225 0 0 0.18 0.18 {}
T {weak series pair
charges the gap cap} 705 -495 0 0 0.18 0.18 {}
T {weak series pair
charges the gap cap} 705 -395 0 0 0.18 0.18 {}
T {strong, so the phase
ends fast} 705 -225 0 0 0.18 0.18 {}
T {strong, so the
phase ends
fast} 1005 -225 0 0 0.18 0.18 {}
T {gap delay with the
weak NOR pull-up} 1170 -155 0 0 0.18 0.18 {}
T {drives an early
phase driver} 1645 -445 0 0 0.18 0.18 {}
T {drives an early
phase driver} 1645 -225 0 0 0.18 0.18 {}
T {weak, sets the lead
with its cap} 1945 -445 0 0 0.18 0.18 {}
T {weak, sets the lead
with its cap} 1945 -225 0 0 0.18 0.18 {}
T {early phase lead} 2140 -155 0 0 0.18 0.18 {}
T {lead stage, drives a
driver gate} 2585 -445 0 0 0.18 0.18 {}
T {lead stage, drives a
driver gate} 2585 -225 0 0 0.18 0.18 {}
T {drives driver gate
and feedback} 2885 -445 0 0 0.18 0.18 {}
T {drives driver gate
and feedback} 2885 -225 0 0 0.18 0.18 {}
T {weak series pair
charges the gap cap} 705 165 0 0 0.18 0.18 {}
T {weak series pair
charges the gap cap} 705 265 0 0 0.18 0.18 {}
T {strong, so the phase
ends fast} 705 435 0 0 0.18 0.18 {}
T {strong, so the
phase ends
fast} 1005 435 0 0 0.18 0.18 {}
T {gap delay with the
weak NOR pull-up} 1170 505 0 0 0.18 0.18 {}
T {drives an early
phase driver} 1645 215 0 0 0.18 0.18 {}
T {drives an early
phase driver} 1645 435 0 0 0.18 0.18 {}
T {weak, sets the lead
with its cap} 1945 215 0 0 0.18 0.18 {}
T {weak, sets the lead
with its cap} 1945 435 0 0 0.18 0.18 {}
T {early phase lead} 2140 505 0 0 0.18 0.18 {}
T {lead stage, drives a
driver gate} 2585 215 0 0 0.18 0.18 {}
T {lead stage, drives a
driver gate} 2585 435 0 0 0.18 0.18 {}
T {drives driver gate
and feedback} 2885 215 0 0 0.18 0.18 {}
T {drives driver gate
and feedback} 2885 435 0 0 0.18 0.18 {}
T {wire estimate} 290 760 0 0 0.18 0.18 {}
T {wire estimate} 550 760 0 0 0.18 0.18 {}
T {wire estimate} 810 760 0 0 0.18 0.18 {}
T {feedback wire
estimate} 1070 760 0 0 0.18 0.18 {}
T {feedback wire
estimate} 1330 760 0 0 0.18 0.18 {}
T {bottom plate,
5 percent} 1590 760 0 0 0.18 0.18 {}
T {bottom plate,
5 percent} 1850 760 0 0 0.18 0.18 {}
T {bottom plate,
5 percent} 2110 760 0 0 0.18 0.18 {}
T {bottom plate,
5 percent} 2370 760 0 0 0.18 0.18 {}
T {estimated wire loads and bottom plates} 200 680 0 0 0.2 0.2 {}
N 100 -560 2940 -560 {lab=VDD}
N 100 -100 2940 -100 {lab=VSS}
N 100 100 2940 100 {lab=VDD}
N 100 560 2940 560 {lab=VSS}
N 180 -420 160 -420 {lab=IN}
N 160 -420 160 -200 {lab=IN}
N 160 -200 180 -200 {lab=IN}
N 220 -390 220 -230 {lab=inb}
N 220 -450 220 -560 {lab=VDD}
N 220 -420 230 -420 {lab=VDD}
N 230 -420 230 -560 {lab=VDD}
N 220 -170 220 -100 {lab=VSS}
N 220 -200 230 -200 {lab=VSS}
N 230 -200 230 -100 {lab=VSS}
N 620 -500 620 -560 {lab=VDD}
N 620 -440 620 -400 {lab=s1}
N 620 -340 620 -230 {lab=x1}
N 620 -470 630 -470 {lab=VDD}
N 620 -370 630 -370 {lab=VDD}
N 630 -370 630 -560 {lab=VDD}
N 580 -470 520 -470 {lab=inb}
N 520 -470 520 -200 {lab=inb}
N 520 -200 580 -200 {lab=inb}
N 580 -370 560 -370 {lab=P2}
N 880 -200 860 -200 {lab=P2}
N 920 -230 920 -290 {lab=x1}
N 620 -290 920 -290 {lab=x1}
N 620 -170 620 -100 {lab=VSS}
N 620 -200 630 -200 {lab=VSS}
N 630 -200 630 -100 {lab=VSS}
N 920 -170 920 -100 {lab=VSS}
N 920 -200 930 -200 {lab=VSS}
N 930 -200 930 -100 {lab=VSS}
N 220 -290 520 -290 {lab=inb}
N 1150 -230 1150 -290 {lab=x1}
N 1150 -170 1150 -100 {lab=VSS}
N 1520 -420 1500 -420 {lab=x1}
N 1500 -420 1500 -200 {lab=x1}
N 1500 -200 1520 -200 {lab=x1}
N 1560 -390 1560 -230 {lab=P1EB}
N 1560 -450 1560 -560 {lab=VDD}
N 1560 -420 1570 -420 {lab=VDD}
N 1570 -420 1570 -560 {lab=VDD}
N 1560 -170 1560 -100 {lab=VSS}
N 1560 -200 1570 -200 {lab=VSS}
N 1570 -200 1570 -100 {lab=VSS}
N 920 -290 1500 -290 {lab=x1}
N 1820 -420 1800 -420 {lab=P1EB}
N 1800 -420 1800 -200 {lab=P1EB}
N 1800 -200 1820 -200 {lab=P1EB}
N 1860 -390 1860 -230 {lab=P1E}
N 1860 -450 1860 -560 {lab=VDD}
N 1860 -420 1870 -420 {lab=VDD}
N 1870 -420 1870 -560 {lab=VDD}
N 1860 -170 1860 -100 {lab=VSS}
N 1860 -200 1870 -200 {lab=VSS}
N 1870 -200 1870 -100 {lab=VSS}
N 1560 -290 1800 -290 {lab=P1EB}
N 2120 -230 2120 -290 {lab=P1E}
N 2120 -170 2120 -100 {lab=VSS}
N 2460 -420 2440 -420 {lab=P1E}
N 2440 -420 2440 -200 {lab=P1E}
N 2440 -200 2460 -200 {lab=P1E}
N 2500 -390 2500 -230 {lab=P1B}
N 2500 -450 2500 -560 {lab=VDD}
N 2500 -420 2510 -420 {lab=VDD}
N 2510 -420 2510 -560 {lab=VDD}
N 2500 -170 2500 -100 {lab=VSS}
N 2500 -200 2510 -200 {lab=VSS}
N 2510 -200 2510 -100 {lab=VSS}
N 1860 -290 2440 -290 {lab=P1E}
N 2760 -420 2740 -420 {lab=P1B}
N 2740 -420 2740 -200 {lab=P1B}
N 2740 -200 2760 -200 {lab=P1B}
N 2800 -390 2800 -230 {lab=P1}
N 2800 -450 2800 -560 {lab=VDD}
N 2800 -420 2810 -420 {lab=VDD}
N 2810 -420 2810 -560 {lab=VDD}
N 2800 -170 2800 -100 {lab=VSS}
N 2800 -200 2810 -200 {lab=VSS}
N 2810 -200 2810 -100 {lab=VSS}
N 2500 -290 2740 -290 {lab=P1B}
N 2800 -290 3000 -290 {lab=P1}
N 620 160 620 100 {lab=VDD}
N 620 220 620 260 {lab=s2}
N 620 320 620 430 {lab=x2}
N 620 190 630 190 {lab=VDD}
N 620 290 630 290 {lab=VDD}
N 630 290 630 100 {lab=VDD}
N 580 190 520 190 {lab=IN}
N 520 190 520 460 {lab=IN}
N 520 460 580 460 {lab=IN}
N 580 290 560 290 {lab=P1}
N 880 460 860 460 {lab=P1}
N 920 430 920 370 {lab=x2}
N 620 370 920 370 {lab=x2}
N 620 490 620 560 {lab=VSS}
N 620 460 630 460 {lab=VSS}
N 630 460 630 560 {lab=VSS}
N 920 490 920 560 {lab=VSS}
N 920 460 930 460 {lab=VSS}
N 930 460 930 560 {lab=VSS}
N 1150 430 1150 370 {lab=x2}
N 1150 490 1150 560 {lab=VSS}
N 1520 240 1500 240 {lab=x2}
N 1500 240 1500 460 {lab=x2}
N 1500 460 1520 460 {lab=x2}
N 1560 270 1560 430 {lab=P2EB}
N 1560 210 1560 100 {lab=VDD}
N 1560 240 1570 240 {lab=VDD}
N 1570 240 1570 100 {lab=VDD}
N 1560 490 1560 560 {lab=VSS}
N 1560 460 1570 460 {lab=VSS}
N 1570 460 1570 560 {lab=VSS}
N 920 370 1500 370 {lab=x2}
N 1820 240 1800 240 {lab=P2EB}
N 1800 240 1800 460 {lab=P2EB}
N 1800 460 1820 460 {lab=P2EB}
N 1860 270 1860 430 {lab=P2E}
N 1860 210 1860 100 {lab=VDD}
N 1860 240 1870 240 {lab=VDD}
N 1870 240 1870 100 {lab=VDD}
N 1860 490 1860 560 {lab=VSS}
N 1860 460 1870 460 {lab=VSS}
N 1870 460 1870 560 {lab=VSS}
N 1560 370 1800 370 {lab=P2EB}
N 2120 430 2120 370 {lab=P2E}
N 2120 490 2120 560 {lab=VSS}
N 2460 240 2440 240 {lab=P2E}
N 2440 240 2440 460 {lab=P2E}
N 2440 460 2460 460 {lab=P2E}
N 2500 270 2500 430 {lab=P2B}
N 2500 210 2500 100 {lab=VDD}
N 2500 240 2510 240 {lab=VDD}
N 2510 240 2510 100 {lab=VDD}
N 2500 490 2500 560 {lab=VSS}
N 2500 460 2510 460 {lab=VSS}
N 2510 460 2510 560 {lab=VSS}
N 1860 370 2440 370 {lab=P2E}
N 2760 240 2740 240 {lab=P2B}
N 2740 240 2740 460 {lab=P2B}
N 2740 460 2760 460 {lab=P2B}
N 2800 270 2800 430 {lab=P2}
N 2800 210 2800 100 {lab=VDD}
N 2800 240 2810 240 {lab=VDD}
N 2810 240 2810 100 {lab=VDD}
N 2800 490 2800 560 {lab=VSS}
N 2800 460 2810 460 {lab=VSS}
N 2810 460 2810 560 {lab=VSS}
N 2500 370 2740 370 {lab=P2B}
N 2800 370 3000 370 {lab=P2}
N -150 0 0 0 {lab=IN}
N 0 -290 0 370 {lab=IN}
N 0 -290 160 -290 {lab=IN}
N 0 370 520 370 {lab=IN}
N 1640 -290 1640 -250 {lab=P1EB}
N 2320 -290 2320 -250 {lab=P1E}
N 2580 -290 2580 -250 {lab=P1B}
N 1640 370 1640 410 {lab=P2EB}
N 2320 370 2320 410 {lab=P2E}
N 2580 370 2580 410 {lab=P2B}
C {lab_pin.sym} 100 -100 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 100 100 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 560 -370 0 0 {name=l3 lab=P2}
C {lab_pin.sym} 860 -200 0 0 {name=l4 lab=P2}
C {lab_pin.sym} 560 290 0 0 {name=l5 lab=P1}
C {lab_pin.sym} 860 460 0 0 {name=l6 lab=P1}
C {lab_wire.sym} 300 -290 0 0 {name=l7 lab=inb}
C {lab_wire.sym} 1000 -290 0 0 {name=l8 lab=x1}
C {lab_wire.sym} 1000 370 0 0 {name=l9 lab=x2}
C {lab_wire.sym} 620 -420 1 0 {name=l10 lab=s1}
C {lab_wire.sym} 620 240 1 0 {name=l11 lab=s2}
C {lab_pin.sym} 200 750 0 0 {name=l12 lab=inb}
C {lab_pin.sym} 200 810 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 460 750 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 460 810 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 720 750 0 0 {name=l16 lab=x2}
C {lab_pin.sym} 720 810 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 980 750 0 0 {name=l18 lab=P1}
C {lab_pin.sym} 980 810 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1240 750 0 0 {name=l20 lab=P2}
C {lab_pin.sym} 1240 810 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1500 750 0 0 {name=l22 lab=x1}
C {lab_pin.sym} 1500 810 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1760 750 0 0 {name=l24 lab=x2}
C {lab_pin.sym} 1760 810 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 2020 750 0 0 {name=l26 lab=P1E}
C {lab_pin.sym} 2020 810 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 2280 750 0 0 {name=l28 lab=P2E}
C {lab_pin.sym} 2280 810 0 0 {name=l29 lab=VSS}
