v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch and dummies} 1150 -350 0 0 0.3 0.3 {}
T {phase drivers} 0 -550 0 0 0.3 0.3 {}
T {the pass gate matches the extra inverter on the nmos side, so both halves open together} 0 -600 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=hold}
C {opin.sym} -400 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=enable}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M1 l=0.6u w=10.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l6 lab=in}
C {lab_pin.sym} 1180 0 0 0 {name=l7 lab=track_n}
C {lab_pin.sym} 1220 30 0 0 {name=l8 lab=out}
C {lab_pin.sym} 1220 0 0 0 {name=l9 lab=vss}
T {ron*ch under 1 ns at ss_hot, rated length, w/l kept} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=M2 l=0.5u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l10 lab=in}
C {lab_pin.sym} 1180 -200 0 0 {name=l11 lab=track_p}
C {lab_pin.sym} 1220 -170 0 0 {name=l12 lab=out}
C {lab_pin.sym} 1220 -200 0 0 {name=l13 lab=vdd}
T {ron*ch under 1 ns at ss_hot, rated length, w/l kept} 1240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M3 l=0.6u w=5.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l14 lab=out}
C {lab_pin.sym} 1480 0 0 0 {name=l15 lab=track_p}
C {lab_pin.sym} 1520 30 0 0 {name=l16 lab=out}
C {lab_pin.sym} 1520 0 0 0 {name=l17 lab=vss}
T {half of m1, same length} 1540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=M4 l=0.5u w=16.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l18 lab=out}
C {lab_pin.sym} 1480 -200 0 0 {name=l19 lab=track_n}
C {lab_pin.sym} 1520 -170 0 0 {name=l20 lab=out}
C {lab_pin.sym} 1520 -200 0 0 {name=l21 lab=vdd}
T {half of m2 plus 10%, flattens the pedestal, same length} 1540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C1 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l22 lab=out}
C {lab_pin.sym} 1800 30 0 0 {name=l23 lab=vss}
T {1.5 pf, ron*ch 0.85 ns at ss_hot} 1840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M5 l=0.5u w=6.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l25 lab=hold}
C {lab_pin.sym} 20 -70 0 0 {name=l26 lab=hold_n}
C {lab_pin.sym} 20 -100 0 0 {name=l27 lab=vdd}
T {drives predriver and pass gate, rated length, w/l kept} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=M6 l=0.6u w=5.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l28 lab=hold_n}
C {lab_pin.sym} -20 50 0 0 {name=l29 lab=hold}
C {lab_pin.sym} 20 80 0 0 {name=l30 lab=stack}
C {lab_pin.sym} 20 50 0 0 {name=l31 lab=vss}
T {drives predriver and pass gate through m16, rated length, twice the inverter width for the series pair} 40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=M7 l=0.5u w=3.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l33 lab=hold_n}
C {lab_pin.sym} 320 -370 0 0 {name=l34 lab=hold_buffered}
C {lab_pin.sym} 320 -400 0 0 {name=l35 lab=vdd}
T {small, delay matched by m11 and m12, rated length} 340 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -250 0 0 {name=M8 l=0.6u w=1.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l36 lab=hold_buffered}
C {lab_pin.sym} 280 -250 0 0 {name=l37 lab=hold_n}
C {lab_pin.sym} 320 -220 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 320 -250 0 0 {name=l39 lab=vss}
T {small, delay matched by m11 and m12, rated length} 340 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M9 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l41 lab=hold_buffered}
C {lab_pin.sym} 620 -370 0 0 {name=l42 lab=track_n}
C {lab_pin.sym} 620 -400 0 0 {name=l43 lab=vdd}
T {track start only, not critical, rated length} 640 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -250 0 0 {name=M10 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l44 lab=track_n}
C {lab_pin.sym} 580 -250 0 0 {name=l45 lab=hold_buffered}
C {lab_pin.sym} 620 -220 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 620 -250 0 0 {name=l47 lab=vss}
T {fast fall on track_n, rated length, w/l kept} 640 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M11 l=0.6u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l48 lab=hold_n}
C {lab_pin.sym} 280 200 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 320 230 0 0 {name=l50 lab=hold_delayed}
C {lab_pin.sym} 320 200 0 0 {name=l51 lab=vss}
T {small, delay matches m7 and m8, rated length} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M12 l=0.5u w=1.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l52 lab=hold_n}
C {lab_pin.sym} 280 0 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 320 30 0 0 {name=l54 lab=hold_delayed}
C {lab_pin.sym} 320 0 0 0 {name=l55 lab=vdd}
T {small, delay matches m7 and m8, rated length} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M13 l=0.5u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l57 lab=hold_delayed}
C {lab_pin.sym} 620 30 0 0 {name=l58 lab=track_p}
C {lab_pin.sym} 620 0 0 0 {name=l59 lab=vdd}
T {wide for the m2 gate load, rated length, w/l kept} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=M14 l=0.6u w=2.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l60 lab=track_p}
C {lab_pin.sym} 580 150 0 0 {name=l61 lab=hold_delayed}
C {lab_pin.sym} 620 180 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l63 lab=vss}
T {track start only, not critical, rated length} 640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 300 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l64 lab=out}
C {lab_pin.sym} 1800 330 0 0 {name=l65 lab=vss}
T {wire to the buffer} 1840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l66 lab=track_n}
C {lab_pin.sym} 2000 330 0 0 {name=l67 lab=vss}
T {driver to switch} 2040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 300 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2200 270 0 0 {name=l68 lab=track_p}
C {lab_pin.sym} 2200 330 0 0 {name=l69 lab=vss}
T {driver to switch} 2240 250 0 0 0.2 0.2 {}
T {gate of the first stage} -350 -420 0 0 0.3 0.3 {}
T {with enable low the first stage holds hold_n high and the switch tracks, so a hold strobed in power-down draws nothing from vdd} -350 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M15 l=0.5u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l71 lab=enable}
C {lab_pin.sym} 20 -270 0 0 {name=l72 lab=hold_n}
C {lab_pin.sym} 20 -300 0 0 {name=l73 lab=vdd}
T {static, small} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M16 l=0.6u w=5.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l74 lab=stack}
C {lab_pin.sym} -20 250 0 0 {name=l75 lab=enable}
C {lab_pin.sym} 20 280 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l77 lab=vss}
T {in series with m6, both twice the inverter's width to keep its fall} 40 200 0 0 0.2 0.2 {}
