v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
opamp  two-stage Miller op-amp with input and output choppers
----------------------------------------------------------------------------} 100 -700 0 0 0.5 0.5 {}
C {ipin.sym} 100 100 0 0 {name=p1 lab=INP}
C {ipin.sym} 100 140 0 0 {name=p2 lab=INN}
C {opin.sym} 4240 110 0 0 {name=p3 lab=OUTP}
C {opin.sym} 4940 110 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 3880 -280 0 0 {name=p5 lab=CMC}
C {opin.sym} 5660 -140 0 0 {name=p6 lab=VCMB}
C {ipin.sym} 100 -340 0 0 {name=p7 lab=CH1}
C {ipin.sym} 100 -310 0 0 {name=p8 lab=CH1B}
C {ipin.sym} 100 -280 0 0 {name=p9 lab=CH2}
C {ipin.sym} 100 -250 0 0 {name=p10 lab=CH2B}
C {iopin.sym} 100 -200 0 1 {name=p11 lab=IBP}
C {ipin.sym} 100 -440 0 0 {name=p12 lab=PDH}
C {ipin.sym} 100 -410 0 0 {name=p13 lab=PDHB}
C {ipin.sym} 100 -380 0 0 {name=p16 lab=HOLD}
C {iopin.sym} 1000 -420 0 1 {name=p14 lab=VDD}
C {iopin.sym} 200 420 0 1 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -280 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 -280 0 0 {name=M2 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -100 0 0 {name=M3 l=1u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -100 0 1 {name=M4 l=1u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 220 0 1 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 220 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 220 0 0 {name=M7 l=1u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 220 0 0 {name=M8 l=1u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -280 0 0 {name=M9 l=1u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -280 0 0 {name=M10 l=1u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 20 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 20 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 20 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 20 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 20 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 20 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 20 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 20 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 220 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -280 0 0 {name=M20 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -20 0 0 {name=M21 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 320 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 320 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -280 0 0 {name=M24 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 -280 0 0 {name=M25 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1800 60 0 0 {name=R1 w=0.5u l=680u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2140 60 0 1 {name=R2 w=0.5u l=680u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3720 -40 0 0 {name=R3 w=1u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4420 -40 0 0 {name=R4 w=1u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3720 60 0 0 {name=C1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4420 60 0 0 {name=C2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
T {CH1B and CH2B are not used, as the choppers are NMOS switches.} 100 -540 0 0 0.2 0.2 {}
T {PD pull-up of bias gate,
minimum size} 1265 -305 0 0 0.18 0.18 {}
T {bias diode, 10 uA out of
IBP} 1585 -305 0 0 0.18 0.18 {}
T {tail, 2x diode for 20 uA} 2035 -305 0 0 0.18 0.18 {}
T {input pair, wide for
gm at 10 uA} 1500 -150 0 0 0.18 0.18 {}
T {input pair, wide for
gm at 10 uA} 2400 -150 0 0 0.18 0.18 {}
T {stage-1 CM sense, 2 MOhm, near
the stage-1 output resistance} 1820 -45 0 0 0.18 0.18 {}
T {stage-1 load, long L
for output resistance} 1480 190 0 0 0.18 0.18 {}
T {stage-1 load, long L
for output resistance} 2320 190 0 0 0.18 0.18 {}
T {input chopper,
straight on CH1} 385 -5 0 0 0.18 0.18 {}
T {input chopper,
straight on CH1} 705 -5 0 0 0.18 0.18 {}
T {input chopper,
crossed on CH2} 1025 -5 0 0 0.18 0.18 {}
T {input chopper,
crossed on CH2} 1345 -5 0 0 0.18 0.18 {}
T {output chopper,
straight on CH1} 2585 -5 0 0 0.18 0.18 {}
T {output chopper,
straight on CH1} 2905 -5 0 0 0.18 0.18 {}
T {output chopper,
crossed on CH2} 3225 -5 0 0 0.18 0.18 {}
T {output chopper,
crossed on CH2} 3545 -5 0 0 0.18 0.18 {}
T {stage-2 source, ten
replica fingers, Vdsat
under 0.5 V} 4085 -305 0 0 0.18 0.18 {}
T {stage 2, ten replica
fingers, 5x load W/L
for 50 uA} 4085 195 0 0 0.18 0.18 {}
T {PD clamp, minimum size} 3705 295 0 0 0.18 0.18 {}
T {Miller nulling, 10.4
kOhm, left-half-plane
zero, 40 um: 64.7 deg
at ff_hot, 32 um: 60.1} 3840 -60 0 0 0.18 0.18 {}
T {Miller cap, 1.35 pF
for 5 MHz with the
pair gm, bottom plate
on OUTP} 3840 20 0 0 0.18 0.18 {}
T {stage-2 source, ten
replica fingers, Vdsat
under 0.5 V} 4785 -305 0 0 0.18 0.18 {}
T {stage 2, ten replica
fingers, 5x load W/L
for 50 uA} 4785 195 0 0 0.18 0.18 {}
T {PD clamp, minimum size} 4405 295 0 0 0.18 0.18 {}
T {Miller nulling, 10.4
kOhm, left-half-plane
zero, 40 um: 64.7 deg
at ff_hot, 32 um: 60.1} 4540 -60 0 0 0.18 0.18 {}
T {Miller cap, 1.35 pF
for 5 MHz with the
pair gm, bottom plate
on OUTN} 4540 20 0 0 0.18 0.18 {}
T {replica source, one
finger, sets VCMB} 5185 -305 0 0 0.18 0.18 {}
T {drops the replica
drain to about VCM,
wide for a low Vsg} 5185 -45 0 0 0.18 0.18 {}
T {replica of stage 2,
one finger, 1/10
current} 5185 195 0 0 0.18 0.18 {}
T {PD pull-up of replica
gate, minimum size} 5585 -305 0 0 0.18 0.18 {}
N 1000 -420 5560 -420 {lab=VDD}
N 200 420 5200 420 {lab=VSS}
N 1200 -310 1200 -420 {lab=VDD}
N 1200 -280 1210 -280 {lab=VDD}
N 1210 -280 1210 -420 {lab=VDD}
N 1520 -310 1520 -420 {lab=VDD}
N 1520 -280 1530 -280 {lab=VDD}
N 1530 -280 1530 -420 {lab=VDD}
N 1970 -310 1970 -420 {lab=VDD}
N 1970 -280 1980 -280 {lab=VDD}
N 1980 -280 1980 -420 {lab=VDD}
N 1160 -280 1140 -280 {lab=PDHB}
N 100 -200 1820 -200 {lab=IBP}
N 1820 -200 1820 -280 {lab=IBP}
N 1820 -280 1930 -280 {lab=IBP}
N 1200 -250 1200 -200 {lab=IBP}
N 1520 -250 1520 -200 {lab=IBP}
N 1480 -280 1460 -280 {lab=IBP}
N 1460 -280 1460 -200 {lab=IBP}
N 1970 -250 1970 -180 {lab=TAIL}
N 1720 -180 2220 -180 {lab=TAIL}
N 1720 -130 1720 -180 {lab=TAIL}
N 2220 -130 2220 -180 {lab=TAIL}
N 1720 -100 1730 -100 {lab=TAIL}
N 1730 -100 1730 -160 {lab=TAIL}
N 1730 -160 1720 -160 {lab=TAIL}
N 2220 -100 2210 -100 {lab=TAIL}
N 2210 -100 2210 -160 {lab=TAIL}
N 2210 -160 2220 -160 {lab=TAIL}
N 2260 -100 2300 -100 {lab=GB}
N 1720 -70 1720 190 {lab=D1A}
N 2220 -70 2220 190 {lab=D1B}
N 1720 0 1800 0 {lab=D1A}
N 1800 0 1800 30 {lab=D1A}
N 2220 0 2140 0 {lab=D1B}
N 2140 0 2140 30 {lab=D1B}
N 1800 90 1800 120 {lab=CMS}
N 1800 120 2140 120 {lab=CMS}
N 2140 120 2140 90 {lab=CMS}
N 1970 120 1970 220 {lab=CMS}
N 1760 220 2180 220 {lab=CMS}
N 1720 250 1720 420 {lab=VSS}
N 2220 250 2220 420 {lab=VSS}
N 1720 220 1710 220 {lab=VSS}
N 1710 220 1710 420 {lab=VSS}
N 2220 220 2230 220 {lab=VSS}
N 2230 220 2230 420 {lab=VSS}
N 320 -10 320 -100 {lab=GA}
N 320 -100 1680 -100 {lab=GA}
N 1280 -10 1280 -100 {lab=GA}
N 640 -10 640 -60 {lab=GB}
N 640 -60 960 -60 {lab=GB}
N 960 -60 960 -10 {lab=GB}
N 320 50 320 100 {lab=INP}
N 960 50 960 100 {lab=INP}
N 100 100 960 100 {lab=INP}
N 640 50 640 140 {lab=INN}
N 1280 50 1280 140 {lab=INN}
N 100 140 1280 140 {lab=INN}
N 280 20 260 20 {lab=CH1}
N 320 20 330 20 {lab=VSS}
N 330 20 330 80 {lab=VSS}
N 600 20 580 20 {lab=CH1}
N 640 20 650 20 {lab=VSS}
N 650 20 650 80 {lab=VSS}
N 920 20 900 20 {lab=CH2}
N 960 20 970 20 {lab=VSS}
N 970 20 970 80 {lab=VSS}
N 1240 20 1220 20 {lab=CH2}
N 1280 20 1290 20 {lab=VSS}
N 1290 20 1290 80 {lab=VSS}
N 2520 -10 2520 -100 {lab=G2P}
N 3160 -10 3160 -100 {lab=G2P}
N 2840 -10 2840 -60 {lab=G2N}
N 2840 -60 3480 -60 {lab=G2N}
N 3480 -60 3480 -10 {lab=G2N}
N 2520 50 2520 100 {lab=D1A}
N 3480 50 3480 100 {lab=D1A}
N 2440 100 3480 100 {lab=D1A}
N 2840 50 2840 140 {lab=D1B}
N 3160 50 3160 140 {lab=D1B}
N 2220 140 3160 140 {lab=D1B}
N 2480 20 2460 20 {lab=CH1}
N 2520 20 2530 20 {lab=VSS}
N 2530 20 2530 80 {lab=VSS}
N 2800 20 2780 20 {lab=CH1}
N 2840 20 2850 20 {lab=VSS}
N 2850 20 2850 80 {lab=VSS}
N 3120 20 3100 20 {lab=CH2}
N 3160 20 3170 20 {lab=VSS}
N 3170 20 3170 80 {lab=VSS}
N 3440 20 3420 20 {lab=CH2}
N 3480 20 3490 20 {lab=VSS}
N 3490 20 3490 80 {lab=VSS}
N 3640 -100 3720 -100 {lab=G2P}
N 3720 -100 3720 -70 {lab=G2P}
N 3640 -100 3640 220 {lab=G2P}
N 3640 220 3980 220 {lab=G2P}
N 3720 -10 3720 30 {lab=ZP}
N 3720 90 3720 110 {lab=OUTP}
N 3720 110 4020 110 {lab=OUTP}
N 4020 110 4240 110 {lab=OUTP}
N 4020 -250 4020 110 {lab=OUTP}
N 4020 110 4020 190 {lab=OUTP}
N 4020 -310 4020 -420 {lab=VDD}
N 4020 -280 4030 -280 {lab=VDD}
N 4030 -280 4030 -420 {lab=VDD}
N 4020 250 4020 420 {lab=VSS}
N 4020 220 4030 220 {lab=VSS}
N 4030 220 4030 420 {lab=VSS}
N 3640 290 3640 220 {lab=G2P}
N 3640 350 3640 420 {lab=VSS}
N 3640 320 3650 320 {lab=VSS}
N 3650 320 3650 420 {lab=VSS}
N 3600 320 3580 320 {lab=PDH}
N 2520 -100 3640 -100 {lab=G2P}
N 3980 -280 3880 -280 {lab=CMC}
N 4340 -100 4420 -100 {lab=G2N}
N 4420 -100 4420 -70 {lab=G2N}
N 4340 -100 4340 220 {lab=G2N}
N 4340 220 4680 220 {lab=G2N}
N 4420 -10 4420 30 {lab=ZN}
N 4420 90 4420 110 {lab=OUTN}
N 4420 110 4720 110 {lab=OUTN}
N 4720 110 4940 110 {lab=OUTN}
N 4720 -250 4720 110 {lab=OUTN}
N 4720 110 4720 190 {lab=OUTN}
N 4720 -310 4720 -420 {lab=VDD}
N 4720 -280 4730 -280 {lab=VDD}
N 4730 -280 4730 -420 {lab=VDD}
N 4720 250 4720 420 {lab=VSS}
N 4720 220 4730 220 {lab=VSS}
N 4730 220 4730 420 {lab=VSS}
N 4340 290 4340 220 {lab=G2N}
N 4340 350 4340 420 {lab=VSS}
N 4340 320 4350 320 {lab=VSS}
N 4350 320 4350 420 {lab=VSS}
N 4300 320 4280 320 {lab=PDH}
N 4680 -280 4640 -280 {lab=CMC}
N 5120 -310 5120 -420 {lab=VDD}
N 5120 -280 5130 -280 {lab=VDD}
N 5130 -280 5130 -420 {lab=VDD}
N 5520 -310 5520 -420 {lab=VDD}
N 5520 -280 5530 -280 {lab=VDD}
N 5530 -280 5530 -420 {lab=VDD}
N 5120 250 5120 420 {lab=VSS}
N 5120 220 5130 220 {lab=VSS}
N 5130 220 5130 420 {lab=VSS}
N 5120 -250 5120 -140 {lab=VCMB}
N 5120 -140 5120 -50 {lab=VCMB}
N 5080 -280 5060 -280 {lab=VCMB}
N 5060 -280 5060 -140 {lab=VCMB}
N 5060 -140 5120 -140 {lab=VCMB}
N 5120 -140 5660 -140 {lab=VCMB}
N 5520 -250 5520 -140 {lab=VCMB}
N 5480 -280 5460 -280 {lab=PDHB}
N 5120 -20 5130 -20 {lab=VCMB}
N 5130 -20 5130 -100 {lab=VCMB}
N 5130 -100 5120 -100 {lab=VCMB}
N 5120 10 5120 190 {lab=X}
N 5080 -20 5060 -20 {lab=X}
N 5060 -20 5060 100 {lab=X}
N 5060 100 5120 100 {lab=X}
N 5080 220 5060 220 {lab=CMS}
C {lab_pin.sym} 1140 -280 0 0 {name=l1 lab=PDHB}
C {lab_pin.sym} 2300 -100 0 1 {name=l2 lab=GB}
C {lab_pin.sym} 640 -60 0 0 {name=l3 lab=GB}
C {lab_pin.sym} 260 20 0 0 {name=l4 lab=CH1}
C {lab_pin.sym} 330 80 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 580 20 0 0 {name=l6 lab=CH1}
C {lab_pin.sym} 650 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 900 20 0 0 {name=l8 lab=CH2}
C {lab_pin.sym} 970 80 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1220 20 0 0 {name=l10 lab=CH2}
C {lab_pin.sym} 1290 80 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 3480 -60 0 1 {name=l12 lab=G2N}
C {lab_pin.sym} 2440 100 0 0 {name=l13 lab=D1A}
C {lab_pin.sym} 2460 20 0 0 {name=l14 lab=CH1}
C {lab_pin.sym} 2530 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 2780 20 0 0 {name=l16 lab=CH1}
C {lab_pin.sym} 2850 80 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 3100 20 0 0 {name=l18 lab=CH2}
C {lab_pin.sym} 3170 80 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 3420 20 0 0 {name=l20 lab=CH2}
C {lab_pin.sym} 3490 80 0 1 {name=l21 lab=VSS}
C {lab_wire.sym} 3720 -5 0 0 {name=l22 lab=ZP}
C {lab_pin.sym} 3580 320 0 0 {name=l23 lab=PDH}
C {lab_wire.sym} 4420 -5 0 0 {name=l24 lab=ZN}
C {lab_pin.sym} 4280 320 0 0 {name=l25 lab=PDH}
C {lab_pin.sym} 4340 -100 0 0 {name=l26 lab=G2N}
C {lab_pin.sym} 4640 -280 0 0 {name=l27 lab=CMC}
C {lab_pin.sym} 5460 -280 0 0 {name=l28 lab=PDHB}
C {lab_pin.sym} 5060 220 0 0 {name=l29 lab=CMS}
C {lab_wire.sym} 1800 -180 0 0 {name=l30 lab=TAIL}
C {lab_wire.sym} 1780 0 0 0 {name=l31 lab=D1A}
C {lab_wire.sym} 2180 0 0 0 {name=l32 lab=D1B}
C {lab_wire.sym} 1500 -100 0 0 {name=l33 lab=GA}
C {lab_wire.sym} 1970 170 1 0 {name=l34 lab=CMS}
C {lab_wire.sym} 3560 -100 0 0 {name=l35 lab=G2P}
C {lab_wire.sym} 5120 60 1 0 {name=l36 lab=X}
C {lab_wire.sym} 5300 -140 0 0 {name=l37 lab=VCMB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 560 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 560 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3640 530 3640 510 {lab=G2P}
N 3600 560 3580 560 {lab=HOLD}
N 3640 590 3640 610 {lab=CMS}
N 3640 560 3660 560 {lab=VSS}
N 4340 530 4340 510 {lab=G2N}
N 4300 560 4280 560 {lab=HOLD}
N 4340 590 4340 610 {lab=CMS}
N 4340 560 4360 560 {lab=VSS}
C {lab_pin.sym} 3640 510 0 1 {name=l60 lab=G2P}
C {lab_pin.sym} 3580 560 0 0 {name=l61 lab=HOLD}
C {lab_pin.sym} 3640 610 0 1 {name=l62 lab=CMS}
C {lab_pin.sym} 3660 560 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 4340 510 0 1 {name=l64 lab=G2N}
C {lab_pin.sym} 4280 560 0 0 {name=l65 lab=HOLD}
C {lab_pin.sym} 4340 610 0 1 {name=l66 lab=CMS}
C {lab_pin.sym} 4360 560 0 1 {name=l67 lab=VSS}
T {wake-up hold, driver gates to CMS
from pda release to edge 3} 3700 600 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1800 560 0 0 {name=C3 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2140 560 0 0 {name=C4 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
N 1800 530 1800 510 {lab=CMS}
N 1800 590 1800 610 {lab=D1A}
N 2140 530 2140 510 {lab=CMS}
N 2140 590 2140 610 {lab=D1B}
C {lab_pin.sym} 1800 510 0 1 {name=l68 lab=CMS}
C {lab_pin.sym} 1800 610 0 1 {name=l69 lab=D1A}
C {lab_pin.sym} 2140 510 0 1 {name=l70 lab=CMS}
C {lab_pin.sym} 2140 610 0 1 {name=l71 lab=D1B}
T {CM sense bypass, 25 fF across R1 and R2.
The CMS node pole of the 2 MOhm sense sits
near the CM loop crossover (about 1 MHz)} 1860 600 0 0 0.18 0.18 {}
