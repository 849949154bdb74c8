v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=csa_out}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=sum1}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=out1}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=sum2}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=out2}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=range}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
T {pole-zero differentiator} -20 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=Cd model=cap_cmim w=65.68e-6 l=65.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=p10 lab=csa_out}
C {lab_pin.sym} 0 -370 0 0 {name=p11 lab=pz}
T {6.5 pf, (r1 + csa rout) * cd near 13 ns} 20 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 -400 0 0 {name=Rpz w=0.5e-6 l=104.49e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=p12 lab=csa_out}
C {lab_pin.sym} 200 -370 0 0 {name=p13 lab=pz}
T {rhigh as rf so rpz * cd tracks rf * cf, 339 kohm} 220 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R1 w=2e-6 l=7.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 0 {name=p14 lab=pz}
C {lab_pin.sym} 400 -370 0 0 {name=p15 lab=sum1}
T {1 kohm, near the csa rout, its noise against gain spread} 420 -410 0 0 0.2 0.2 {}
T {first integrator, high gain} -20 -270 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=Rf1 w=1e-6 l=53.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=p16 lab=sum1}
C {lab_pin.sym} 0 -170 0 0 {name=p17 lab=out1}
T {14 kohm, stage gain near 7, a1 stays linear at 3.0 v, 85 c} 20 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=Ci1 model=cap_cmim w=17.51e-6 l=17.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=p18 lab=out1}
C {lab_pin.sym} 200 -170 0 0 {name=p19 lab=sum1}
T {0.46 pf, rf1 * ci1 near 6.5 ns} 220 -210 0 0 0.2 0.2 {}
T {low gain branches, switched on the summing node} -20 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rx w=1e-6 l=7.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=p20 lab=out1}
C {lab_pin.sym} 0 30 0 0 {name=p21 lab=rx_sw}
T {with its switch, sets the low-gain ratio of eight} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=Mrxn l=0.6u w=20u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=p22 lab=rx_sw}
C {lab_pin.sym} 180 0 0 0 {name=p23 lab=range}
C {lab_pin.sym} 220 30 0 0 {name=p24 lab=sum1}
C {lab_pin.sym} 220 0 0 0 {name=p25 lab=vss}
T {about 180 ohm with its pmos at tt, part of rx, rated length, w/l kept} 240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=Mrxp l=0.5u w=37.5u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=p26 lab=rx_sw}
C {lab_pin.sym} 380 0 0 0 {name=p27 lab=range_b}
C {lab_pin.sym} 420 30 0 0 {name=p28 lab=sum1}
C {lab_pin.sym} 420 0 0 0 {name=p29 lab=vdd}
T {twice the nmos, 680 ohm to its 240 ohm at tt, rated length} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=Cx model=cap_cmim w=52.8e-6 l=52.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=p30 lab=out1}
C {lab_pin.sym} 0 180 0 0 {name=p31 lab=cx_sw}
T {4.2 pf, trimmed so both ranges peak together} 20 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 150 0 0 {name=Mcxn l=0.6u w=80u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=p32 lab=cx_sw}
C {lab_pin.sym} 180 150 0 0 {name=p33 lab=range}
C {lab_pin.sym} 220 180 0 0 {name=p34 lab=sum1}
C {lab_pin.sym} 220 150 0 0 {name=p35 lab=vss}
T {rsw * cx under 0.5 ns at ss_hot, rated length, w/l kept} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 150 0 0 {name=Mcxp l=0.5u w=150u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=p36 lab=cx_sw}
C {lab_pin.sym} 380 150 0 0 {name=p37 lab=range_b}
C {lab_pin.sym} 420 180 0 0 {name=p38 lab=sum1}
C {lab_pin.sym} 420 150 0 0 {name=p39 lab=vdd}
T {twice the nmos} 440 140 0 0 0.2 0.2 {}
T {range inverter} 600 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=Minvp l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p40 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=p41 lab=range}
C {lab_pin.sym} 620 30 0 0 {name=p42 lab=range_b}
C {lab_pin.sym} 620 0 0 0 {name=p43 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=Minvn l=0.6u w=1.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=p44 lab=range_b}
C {lab_pin.sym} 580 150 0 0 {name=p45 lab=range}
C {lab_pin.sym} 620 180 0 0 {name=p46 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=p47 lab=vss}
T {static pin, small, rated length for its rail-to-rail gate} 640 140 0 0 0.2 0.2 {}
T {second integrator} -20 260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 330 0 0 {name=R2 w=1e-6 l=14.48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 300 0 0 {name=p48 lab=out1}
C {lab_pin.sym} 0 360 0 0 {name=p49 lab=sum2}
T {3.8 kohm, a light load on a1, centres the channel gain with the drawn csa and the rated op-amp} 20 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 330 0 0 {name=Rf2 w=1e-6 l=44.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 300 0 0 {name=p50 lab=sum2}
C {lab_pin.sym} 200 360 0 0 {name=p51 lab=out2}
T {11.5 kohm, sets the channel gain} 220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 330 0 0 {name=Ci2 model=cap_cmim w=19.37e-6 l=19.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 300 0 0 {name=p52 lab=out2}
C {lab_pin.sym} 400 360 0 0 {name=p53 lab=sum2}
T {0.57 pf, rf2 * ci2 near 6.5 ns} 420 320 0 0 0.2 0.2 {}
T {estimated wire loads} 600 240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 600 330 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 300 0 0 {name=p54 lab=sum1}
C {lab_pin.sym} 600 360 0 0 {name=p55 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 330 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 300 0 0 {name=p56 lab=sum2}
C {lab_pin.sym} 700 360 0 0 {name=p57 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 330 0 0 {name=Cw3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 800 300 0 0 {name=p58 lab=out1}
C {lab_pin.sym} 800 360 0 0 {name=p59 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 330 0 0 {name=Cw4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 300 0 0 {name=p60 lab=pz}
C {lab_pin.sym} 900 360 0 0 {name=p61 lab=vss}
T {20 ff, summing node} 620 280 0 0 0.2 0.2 {}
T {20 ff, summing node} 720 300 0 0 0.2 0.2 {}
T {30 ff, a1 output to r2} 820 280 0 0 0.2 0.2 {}
T {30 ff, cd to r1} 920 300 0 0 0.2 0.2 {}
