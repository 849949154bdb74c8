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
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 0 0 0 {name=M5 l=1u w=250u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1040 0 0 0 {name=l19 lab=pbias_f}
C {lab_pin.sym} 1080 30 0 1 {name=l20 lab=tail}
C {lab_pin.sym} 1080 0 0 1 {name=l21 lab=vdd}
T {25 units, 500 ua tail} 1120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 0 0 0 {name=M1 l=0.5u w=2000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 1360 0 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 1400 30 0 1 {name=l24 lab=mirror}
C {lab_pin.sym} 1400 0 0 1 {name=l25 lab=tail}
T {weak inversion, gm 4.7 ms, 4.05 ms at ss_hot. rated 0.5 um at the w/l of 1600 / 0.4, because vref rises to vdd in power-down with the drains near vss} 1440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=M2 l=0.5u w=2000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 1680 0 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 1720 30 0 1 {name=l28 lab=stage1}
C {lab_pin.sym} 1720 0 0 1 {name=l29 lab=tail}
T {same as m1} 1760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 220 0 0 {name=M3 l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l30 lab=mirror}
C {lab_pin.sym} 80 220 0 0 {name=l31 lab=mirror}
C {lab_pin.sym} 120 250 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 120 220 0 1 {name=l33 lab=vss}
T {l 1 um keeps gm low for offset and noise} 160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 220 0 0 {name=M4 l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l34 lab=stage1}
C {lab_pin.sym} 400 220 0 0 {name=l35 lab=mirror}
C {lab_pin.sym} 440 250 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 440 220 0 1 {name=l37 lab=vss}
T {same as m3} 480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 220 0 0 {name=M6 l=0.6u w=226.7u ng=23 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 190 0 1 {name=l38 lab=out}
C {lab_pin.sym} 720 220 0 0 {name=l39 lab=stage1}
C {lab_pin.sym} 760 250 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 760 220 0 1 {name=l41 lab=vss}
T {gm2 sets the second pole, density of m7 kept. rated 0.6 um at the w/l of 170 / 0.45, because an output at its top rail puts the supply across gate and drain} 800 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 220 0 0 {name=M7 l=1u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 190 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1040 220 0 0 {name=l43 lab=pbias_f}
C {lab_pin.sym} 1080 250 0 1 {name=l44 lab=out}
C {lab_pin.sym} 1080 220 0 1 {name=l45 lab=vdd}
T {40 units, 800 ua, so a1 sources the pole-zero current of a low-gain full scale} 1120 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 220 0 0 {name=RZ w=3e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 190 0 1 {name=l46 lab=stage1}
C {lab_pin.sym} 1380 250 0 1 {name=l47 lab=comp}
T {about 540 ohm, lhp zero, low-gain margin at ss_cold} 1440 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 220 0 0 {name=CC model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l48 lab=comp}
C {lab_pin.sym} 1700 250 0 1 {name=l49 lab=out}
T {1.5 pf, gbw 350 mhz at ss_hot} 1760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 440 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 410 0 1 {name=l50 lab=stage1}
C {lab_pin.sym} 100 470 0 1 {name=l51 lab=vss}
T {estimated wire load} 160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 440 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 420 410 0 1 {name=l52 lab=out}
C {lab_pin.sym} 420 470 0 1 {name=l53 lab=vss}
T {estimated wire load} 480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 740 440 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l54 lab=tail}
C {lab_pin.sym} 740 470 0 1 {name=l55 lab=vss}
T {estimated wire load} 800 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1060 440 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l56 lab=inn}
C {lab_pin.sym} 1060 470 0 1 {name=l57 lab=vss}
T {estimated wire load} 1120 380 0 0 0.2 0.2 {}
T {bias line filter} 1340 400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1400 500 0 0 {name=Rfilt w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 470 0 0 {name=l90 lab=pbias}
C {lab_pin.sym} 1400 530 0 0 {name=l91 lab=pbias_f}
T {97 kohm, keeps the mirror noise out of the tail and output source} 1420 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 500 0 0 {name=Cfilt model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 470 0 0 {name=l92 lab=pbias_f}
C {lab_pin.sym} 1700 530 0 0 {name=l93 lab=vdd}
T {5 pf to vdd, pole at 330 khz} 1720 490 0 0 0.2 0.2 {}
T {output clamp} 80 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 700 0 0 {name=M8 l=0.6u w=53.3u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l94 lab=inn}
C {lab_pin.sym} 80 700 0 0 {name=l95 lab=iref}
C {lab_pin.sym} 120 730 0 1 {name=l96 lab=out}
C {lab_pin.sym} 120 700 0 1 {name=l97 lab=vss}
T {gate on the iref diode, takes the 0.4 ma that r2 brings from a1 at its rail near 0.2 v so a2 stays in its loop, under 1 ua above 0.5 v. rated 0.6 um at the w/l of 40 / 0.45, because out floats to vdd in power-down with the gate at vss} 160 640 0 0 0.2 0.2 {}
