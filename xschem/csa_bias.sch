v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=iref}
C {opin.sym} -200 40 0 0 {name=p1 lab=nsink}
C {opin.sym} -200 80 0 0 {name=p2 lab=pload}
C {opin.sym} -200 120 0 0 {name=p3 lab=ncas}
C {iopin.sym} -200 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vss}
T {sink reference and filter} 1000 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=M5 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=p33 lab=iref}
C {lab_pin.sym} 1020 200 0 0 {name=p34 lab=iref}
C {lab_pin.sym} 1060 230 0 0 {name=p35 lab=nref}
C {lab_pin.sym} 1060 200 0 0 {name=p36 lab=vss}
T {one finger of m2 at 20 ua} 1085 235 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 380 0 0 {name=R5 w=1u l=135.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 350 0 0 {name=p37 lab=nref}
C {lab_pin.sym} 1040 410 0 0 {name=p38 lab=vss}
T {98 x r2} 1085 415 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 560 0 0 {name=R6 w=0.5u l=389u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 530 0 0 {name=p39 lab=iref}
C {lab_pin.sym} 1040 590 0 0 {name=p40 lab=nsink}
T {200 kohm} 1085 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 740 0 0 {name=C6 model=cap_cmim w=115.4u l=115.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 710 0 0 {name=p41 lab=nsink}
C {lab_pin.sym} 1040 770 0 0 {name=p42 lab=vss}
T {20 pf, pole at 40 khz} 1085 775 0 0 0.2 0.2 {}
T {load reference and filter} 1420 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 200 0 0 {name=M6 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=p43 lab=pbias}
C {lab_pin.sym} 1440 200 0 0 {name=p44 lab=iref}
C {lab_pin.sym} 1480 230 0 0 {name=p45 lab=nmir}
C {lab_pin.sym} 1480 200 0 0 {name=p46 lab=vss}
T {copy of m5} 1505 235 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 380 0 0 {name=R7 w=1u l=135.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 350 0 0 {name=p47 lab=nmir}
C {lab_pin.sym} 1460 410 0 0 {name=p48 lab=vss}
T {same as r5} 1505 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 560 0 0 {name=M7 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 530 0 0 {name=p49 lab=pref}
C {lab_pin.sym} 1440 560 0 0 {name=p50 lab=pbias}
C {lab_pin.sym} 1480 590 0 0 {name=p51 lab=pbias}
C {lab_pin.sym} 1480 560 0 0 {name=p52 lab=vdd}
T {m4 over 7.5} 1505 595 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 740 0 0 {name=R8 w=1u l=28.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 710 0 0 {name=p53 lab=vdd}
C {lab_pin.sym} 1460 770 0 0 {name=p54 lab=pref}
T {7.5 x r4} 1505 775 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 920 0 0 {name=R9 w=0.5u l=389u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 890 0 0 {name=p55 lab=pbias}
C {lab_pin.sym} 1460 950 0 0 {name=p56 lab=pload}
T {200 kohm} 1505 955 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 1100 0 0 {name=C9 model=cap_cmim w=115.4u l=115.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 0 {name=p57 lab=pload}
C {lab_pin.sym} 1460 1130 0 0 {name=p58 lab=vdd}
T {20 pf, pole at 40 khz} 1505 1135 0 0 0.2 0.2 {}
T {cascode bias} 1840 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 200 0 0 {name=M8 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=p59 lab=pcas}
C {lab_pin.sym} 1860 200 0 0 {name=p60 lab=pbias}
C {lab_pin.sym} 1900 230 0 0 {name=p61 lab=ncas}
C {lab_pin.sym} 1900 200 0 0 {name=p62 lab=vdd}
T {copy of m7} 1925 235 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 380 0 0 {name=R10 w=1u l=28.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 350 0 0 {name=p63 lab=vdd}
C {lab_pin.sym} 1880 410 0 0 {name=p64 lab=pcas}
T {same as r8} 1925 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 560 0 0 {name=M9 l=0.6u w=36u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 530 0 0 {name=p65 lab=ncas}
C {lab_pin.sym} 1860 560 0 0 {name=p66 lab=ncas}
C {lab_pin.sym} 1900 590 0 0 {name=p67 lab=ncasrc}
C {lab_pin.sym} 1900 560 0 0 {name=p68 lab=vss}
T {current density of m3, at its length} 1925 595 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 740 0 0 {name=R11 w=1u l=203.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 710 0 0 {name=p69 lab=ncasrc}
C {lab_pin.sym} 1880 770 0 0 {name=p70 lab=vss}
T {1.05 v, r2 drop plus sink vdsat} 1925 775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 920 0 0 {name=C11 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 890 0 0 {name=p71 lab=ncas}
C {lab_pin.sym} 1880 950 0 0 {name=p72 lab=vss}
T {10 pf, filters cascode bias noise} 1925 955 0 0 0.2 0.2 {}
