v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p1 lab=inn}
C {opin.sym} -200 80 0 0 {name=p2 lab=out}
C {ipin.sym} -200 120 0 0 {name=p3 lab=iref}
C {iopin.sym} -200 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MB0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l6 lab=iref}
C {lab_pin.sym} 80 0 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 120 30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l9 lab=vss}
T {iref diode, long l for matching} 160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l10 lab=pbias}
C {lab_pin.sym} 400 0 0 0 {name=l11 lab=iref}
C {lab_pin.sym} 440 30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l13 lab=vss}
T {copies iref 1:1} 480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 0 0 0 {name=MB2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 760 30 0 1 {name=l16 lab=pbias}
C {lab_pin.sym} 760 0 0 1 {name=l17 lab=vdd}
T {one 10 um unit of the pmos mirror} 800 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 0 0 0 {name=MTP l=1u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1040 0 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 1080 30 0 1 {name=l20 lab=ptail}
C {lab_pin.sym} 1080 0 0 1 {name=l21 lab=vdd}
T {9 units, 180 ua tail, slew current for cc} 1120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 0 0 0 {name=M1 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l22 lab=ptail}
C {lab_pin.sym} 1360 0 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 1400 30 0 1 {name=l24 lab=mirror}
C {lab_pin.sym} 1400 0 0 1 {name=l25 lab=ptail}
T {gm 0.64 ms at 90 ua, 60 ff of gate so that ch is not kicked} 1440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=M2 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l26 lab=ptail}
C {lab_pin.sym} 1680 0 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 1720 30 0 1 {name=l28 lab=stage1}
C {lab_pin.sym} 1720 0 0 1 {name=l29 lab=ptail}
T {same as m1} 1760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 220 0 0 {name=M3 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l30 lab=mirror}
C {lab_pin.sym} 80 220 0 0 {name=l31 lab=mirror}
C {lab_pin.sym} 120 250 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 120 220 0 1 {name=l33 lab=vss}
T {mirror load, vgs near that of m5} 160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 220 0 0 {name=M4 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l34 lab=stage1}
C {lab_pin.sym} 400 220 0 0 {name=l35 lab=mirror}
C {lab_pin.sym} 440 250 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 440 220 0 1 {name=l37 lab=vss}
T {same as m3} 480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 220 0 0 {name=M5 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 190 0 1 {name=l38 lab=out}
C {lab_pin.sym} 720 220 0 0 {name=l39 lab=stage1}
C {lab_pin.sym} 760 250 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 760 220 0 1 {name=l41 lab=vss}
T {short l, gm for the 2 pf load} 800 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 220 0 0 {name=M6 l=1u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 190 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1040 220 0 0 {name=l43 lab=pbias}
C {lab_pin.sym} 1080 250 0 1 {name=l44 lab=out}
C {lab_pin.sym} 1080 220 0 1 {name=l45 lab=vdd}
T {20 units, 400 ua output} 1120 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 220 0 0 {name=RZ w=2e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 190 0 1 {name=l46 lab=stage1}
C {lab_pin.sym} 1380 250 0 1 {name=l47 lab=comp}
T {about 1.1 kohm, lhp zero near the load pole} 1440 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 220 0 0 {name=CC model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l48 lab=comp}
C {lab_pin.sym} 1700 250 0 1 {name=l49 lab=out}
T {0.8 pf, about 120 mhz at tt and 230 v/us with the tail} 1760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 440 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 410 0 1 {name=l50 lab=stage1}
C {lab_pin.sym} 100 470 0 1 {name=l51 lab=vss}
T {estimated wire load} 160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 440 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 420 410 0 1 {name=l52 lab=out}
C {lab_pin.sym} 420 470 0 1 {name=l53 lab=vss}
T {estimated wire load} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 740 440 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l54 lab=inp}
C {lab_pin.sym} 740 470 0 1 {name=l55 lab=vss}
T {estimated wire load} 800 380 0 0 0.2 0.2 {}
