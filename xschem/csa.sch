v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=in}
C {iopin.sym} -200 40 0 0 {name=p1 lab=fb}
C {opin.sym} -200 80 0 0 {name=p2 lab=out}
C {ipin.sym} -200 120 0 0 {name=p3 lab=nsink}
C {ipin.sym} -200 240 0 0 {name=p6 lab=pload}
C {ipin.sym} -200 280 0 0 {name=p79 lab=ncas}
C {ipin.sym} -200 320 0 0 {name=p80 lab=enable}
C {iopin.sym} -200 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vss}
T {every transistor is drawn and simulated as single fingers, because the model puts one gate contact and one bulk network on each instance} 240 -120 0 0 0.2 0.2 {}
T {with all fingers of m1 in one instance the gate and bulk resistance tripled its simulated noise} 240 -95 0 0 0.2 0.2 {}
T {input stage} 160 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M1 l=0.4u w=25u ng=1 m=200 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=p7 lab=fold}
C {lab_pin.sym} 180 0 0 0 {name=p8 lab=in}
C {lab_pin.sym} 220 -30 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=p10 lab=vdd}
T {5000 um, 1.8 ma, cgg 4.7 pf at tt, the enc minimum over width at 33 pf, 25 um fingers for gate resistance} 245 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 180 0 0 {name=M2 l=1u w=5u ng=1 m=98 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 0 {name=p11 lab=fold}
C {lab_pin.sym} 180 180 0 0 {name=p12 lab=nsink}
C {lab_pin.sym} 220 210 0 0 {name=p13 lab=nsrc}
C {lab_pin.sym} 220 180 0 0 {name=p14 lab=vss}
T {490 um, 98 x m5, 1.92 ma} 245 215 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 360 0 0 {name=R2 w=10u l=13.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 330 0 0 {name=p15 lab=nsrc}
C {lab_pin.sym} 200 390 0 0 {name=p16 lab=vss}
T {356 ohm, 0.69 v drop for low sink noise} 245 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 540 0 0 {name=M3 l=0.6u w=13.335u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=p17 lab=out}
C {lab_pin.sym} 180 540 0 0 {name=p18 lab=ncas}
C {lab_pin.sym} 220 570 0 0 {name=p19 lab=fold}
C {lab_pin.sym} 220 540 0 0 {name=p20 lab=vss}
T {267 um at the rated 0.6 um, because in power-down its gate falls to vss under a drain and source near vdd; w/l and vdsat as at 0.45 um} 245 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 720 0 0 {name=M4 l=1u w=10u ng=1 m=120 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=p21 lab=psrc}
C {lab_pin.sym} 180 720 0 0 {name=p22 lab=pload}
C {lab_pin.sym} 220 750 0 0 {name=p23 lab=out}
C {lab_pin.sym} 220 720 0 0 {name=p24 lab=vdd}
T {1200 um, 7.5 x m7, 0.15 ma in weak inversion, 0.12 v vdsat at tt} 245 755 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=R4 w=5u l=18.98u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 0 {name=p25 lab=vdd}
C {lab_pin.sym} 200 930 0 0 {name=p26 lab=psrc}
T {1 kohm, 0.15 v at tt, m4 keeps 0.35 v at ff, 3.0 v, 85 c} 245 935 0 0 0.2 0.2 {}
T {feedback and output} 580 130 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 620 200 0 0 {name=CF model=cap_cmim w=32.6u l=32.6u m=1 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=p27 lab=fb}
C {lab_pin.sym} 620 230 0 0 {name=p28 lab=out}
T {1.6 pf, 1600 fc still in the swing at 3.0 v, ss, -20 c} 665 235 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 620 380 0 0 {name=RF w=0.5u l=422.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 350 0 0 {name=p29 lab=fb}
C {lab_pin.sym} 620 410 0 0 {name=p30 lab=out}
T {1.37 mohm, 2.2 us with cf} 665 415 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 560 0 0 {name=CL model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=p31 lab=out}
C {lab_pin.sym} 620 590 0 0 {name=p32 lab=vss}
T {0.5 pf, phase margin at cdet 0} 665 595 0 0 0.2 0.2 {}
T {power-down clamp} 580 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 760 0 0 {name=M5 l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 730 0 0 {name=p81 lab=vdd}
C {lab_pin.sym} 600 760 0 0 {name=p82 lab=enable}
C {lab_pin.sym} 640 790 0 0 {name=p83 lab=in}
C {lab_pin.sym} 640 760 0 0 {name=p84 lab=vdd}
T {holds in at vdd while powered down, so the input device rests with no gate-source voltage whatever the pad current. On out instead it fed the shaper and the idle op-amps. 0.5 um for the rated vgs, two 2 um fingers for the drawn bands} 665 795 0 0 0.2 0.2 {}
