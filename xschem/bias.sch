v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos input and copy} -50 0 0 0 0.3 0.3 {}
T {pmos reference and outputs} 550 -600 0 0 0.3 0.3 {}
T {power-down} -300 -800 0 0 0.3 0.3 {}
T {vref divider and filter} 1950 -600 0 0 0.3 0.3 {}
T {in power-down the divider is cut at its foot, and vref rises to vdd} 1950 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=powerdown}
C {opin.sym} -400 -520 0 0 {name=p3 lab=iref_csa}
C {opin.sym} -400 -480 0 0 {name=p4 lab=iref_a1}
C {opin.sym} -400 -440 0 0 {name=p5 lab=iref_a2}
C {opin.sym} -400 -400 0 0 {name=p6 lab=iref_a3}
C {opin.sym} -400 -360 0 0 {name=p7 lab=vref}
C {opin.sym} -400 -240 0 0 {name=p10 lab=enable}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1u l=57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 0 -170 0 0 {name=l11 lab=nbias}
T {20 uA x 15k sets the mirror vds} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l12 lab=nbias}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 20 130 0 0 {name=l14 lab=nstack_in}
C {lab_pin.sym} 20 100 0 0 {name=l15 lab=vss}
T {cascode, small vgs} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M2 l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l16 lab=nstack_in}
C {lab_pin.sym} -20 250 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 20 280 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=vss}
T {80 um2, 0.8% sigma per pair} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l20 lab=pcasc}
C {lab_pin.sym} 280 100 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 320 130 0 0 {name=l22 lab=nstack_out}
C {lab_pin.sym} 320 100 0 0 {name=l23 lab=vss}
T {same as input cascode} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=M4 l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l24 lab=nstack_out}
C {lab_pin.sym} 280 250 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 320 280 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 320 250 0 0 {name=l27 lab=vss}
T {copy of input device} 340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -450 0 0 {name=M5 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 580 -450 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 620 -420 0 0 {name=l30 lab=pstack_ref}
C {lab_pin.sym} 620 -450 0 0 {name=l31 lab=vdd}
T {80 um2, 0.35% sigma per output} 640 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M6 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l32 lab=pstack_ref}
C {lab_pin.sym} 580 -300 0 0 {name=l33 lab=pcasc}
C {lab_pin.sym} 620 -270 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 620 -300 0 0 {name=l35 lab=vdd}
T {cascode, short for small vsg} 640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 -150 0 0 {name=R2 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -180 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 620 -120 0 0 {name=l37 lab=pcasc}
T {20k, pmos mirror vsd near 0.3 v} 660 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -450 0 0 {name=M7 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -480 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 880 -450 0 0 {name=l39 lab=pbias}
C {lab_pin.sym} 920 -420 0 0 {name=l40 lab=pstack_csa}
C {lab_pin.sym} 920 -450 0 0 {name=l41 lab=vdd}
T {same as reference} 940 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=M8 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l42 lab=pstack_csa}
C {lab_pin.sym} 880 -300 0 0 {name=l43 lab=pcasc}
C {lab_pin.sym} 920 -270 0 0 {name=l44 lab=iref_csa}
C {lab_pin.sym} 920 -300 0 0 {name=l45 lab=vdd}
T {same as reference} 940 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -450 0 0 {name=M9 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -480 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1130 -450 0 0 {name=l47 lab=pbias}
C {lab_pin.sym} 1170 -420 0 0 {name=l48 lab=pstack_a1}
C {lab_pin.sym} 1170 -450 0 0 {name=l49 lab=vdd}
T {same as reference} 1190 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -300 0 0 {name=M10 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -330 0 0 {name=l50 lab=pstack_a1}
C {lab_pin.sym} 1130 -300 0 0 {name=l51 lab=pcasc}
C {lab_pin.sym} 1170 -270 0 0 {name=l52 lab=iref_a1}
C {lab_pin.sym} 1170 -300 0 0 {name=l53 lab=vdd}
T {same as reference} 1190 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -450 0 0 {name=M11 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -480 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1380 -450 0 0 {name=l55 lab=pbias}
C {lab_pin.sym} 1420 -420 0 0 {name=l56 lab=pstack_a2}
C {lab_pin.sym} 1420 -450 0 0 {name=l57 lab=vdd}
T {same as reference} 1440 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=M12 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l58 lab=pstack_a2}
C {lab_pin.sym} 1380 -300 0 0 {name=l59 lab=pcasc}
C {lab_pin.sym} 1420 -270 0 0 {name=l60 lab=iref_a2}
C {lab_pin.sym} 1420 -300 0 0 {name=l61 lab=vdd}
T {same as reference} 1440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -450 0 0 {name=M13 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -480 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1630 -450 0 0 {name=l63 lab=pbias}
C {lab_pin.sym} 1670 -420 0 0 {name=l64 lab=pstack_a3}
C {lab_pin.sym} 1670 -450 0 0 {name=l65 lab=vdd}
T {same as reference} 1690 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -300 0 0 {name=M14 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -330 0 0 {name=l66 lab=pstack_a3}
C {lab_pin.sym} 1630 -300 0 0 {name=l67 lab=pcasc}
C {lab_pin.sym} 1670 -270 0 0 {name=l68 lab=iref_a3}
C {lab_pin.sym} 1670 -300 0 0 {name=l69 lab=vdd}
T {same as reference} 1690 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=M15 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} -20 -700 0 0 {name=l71 lab=powerdown}
C {lab_pin.sym} 20 -670 0 0 {name=l72 lab=enable}
C {lab_pin.sym} 20 -700 0 0 {name=l73 lab=vdd}
T {static input, small, rated length for its rail-to-rail gate} 40 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -550 0 0 {name=M16 l=0.6u w=1.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -580 0 0 {name=l74 lab=enable}
C {lab_pin.sym} -20 -550 0 0 {name=l75 lab=powerdown}
C {lab_pin.sym} 20 -520 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 20 -550 0 0 {name=l77 lab=vss}
T {static input, small, rated length for its rail-to-rail gate} 40 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 -100 0 0 {name=M17 l=0.6u w=2.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -130 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} -270 -100 0 0 {name=l79 lab=powerdown}
C {lab_pin.sym} -230 -70 0 0 {name=l80 lab=vss}
C {lab_pin.sym} -230 -100 0 0 {name=l81 lab=vss}
T {sinks bench current, few mv, rated length, w/l kept} -210 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 100 0 0 {name=M18 l=0.6u w=1.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -230 70 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} -270 100 0 0 {name=l83 lab=powerdown}
C {lab_pin.sym} -230 130 0 0 {name=l84 lab=vss}
C {lab_pin.sym} -230 100 0 0 {name=l85 lab=vss}
T {no dc current, rated length for its rail-to-rail gate} -210 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 300 0 0 {name=M22 l=0.6u w=1.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -230 270 0 0 {name=l120 lab=iref_csa}
C {lab_pin.sym} -270 300 0 0 {name=l121 lab=powerdown}
C {lab_pin.sym} -230 330 0 0 {name=l122 lab=vss}
C {lab_pin.sym} -230 300 0 0 {name=l123 lab=vss}
T {empties the gate filters of the block, rated length} -210 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 450 0 0 {name=M23 l=0.6u w=1.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -230 420 0 0 {name=l124 lab=iref_a1}
C {lab_pin.sym} -270 450 0 0 {name=l125 lab=powerdown}
C {lab_pin.sym} -230 480 0 0 {name=l126 lab=vss}
C {lab_pin.sym} -230 450 0 0 {name=l127 lab=vss}
T {empties the gate filters of the block, rated length} -210 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 600 0 0 {name=M24 l=0.6u w=1.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -230 570 0 0 {name=l128 lab=iref_a2}
C {lab_pin.sym} -270 600 0 0 {name=l129 lab=powerdown}
C {lab_pin.sym} -230 630 0 0 {name=l130 lab=vss}
C {lab_pin.sym} -230 600 0 0 {name=l131 lab=vss}
T {empties the gate filters of the block, rated length} -210 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 750 0 0 {name=M25 l=0.6u w=1.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -230 720 0 0 {name=l132 lab=iref_a3}
C {lab_pin.sym} -270 750 0 0 {name=l133 lab=powerdown}
C {lab_pin.sym} -230 780 0 0 {name=l134 lab=vss}
C {lab_pin.sym} -230 750 0 0 {name=l135 lab=vss}
T {empties the gate filters of the block, rated length} -210 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -450 0 0 {name=M19 l=0.5u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -480 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 330 -450 0 0 {name=l87 lab=enable}
C {lab_pin.sym} 370 -420 0 0 {name=l88 lab=pbias}
C {lab_pin.sym} 370 -450 0 0 {name=l89 lab=vdd}
T {no dc current, rated length for its rail-to-rail gate} 390 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -250 0 0 {name=M20 l=0.5u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -280 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 330 -250 0 0 {name=l91 lab=enable}
C {lab_pin.sym} 370 -220 0 0 {name=l92 lab=pcasc}
C {lab_pin.sym} 370 -250 0 0 {name=l93 lab=vdd}
T {no dc current, rated length for its rail-to-rail gate} 390 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -450 0 0 {name=R3 w=1u l=160u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -480 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2000 -420 0 0 {name=l95 lab=vdivider}
T {41k, 40 uA with r4} 2040 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -250 0 0 {name=R4 w=1u l=159.72u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -280 0 0 {name=l96 lab=vdivider}
C {lab_pin.sym} 2000 -220 0 0 {name=l97 lab=divider_foot}
T {r3 less the switch, so vref stays at vdd/2} 2040 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -50 0 0 {name=M21 l=0.6u w=26.7u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -80 0 0 {name=l116 lab=divider_foot}
C {lab_pin.sym} 1980 -50 0 0 {name=l117 lab=enable}
C {lab_pin.sym} 2020 -20 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2020 -50 0 0 {name=l119 lab=vss}
T {about 70 ohm at tt, taken off r4, rated length, w/l kept} 2040 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -350 0 0 {name=R5 w=1u l=155u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -380 0 0 {name=l98 lab=vdivider}
C {lab_pin.sym} 2200 -320 0 0 {name=l99 lab=vref}
T {40k, no dc current} 2240 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -250 0 0 {name=C1 model=cap_cmim w=90u l=90u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -280 0 0 {name=l100 lab=vref}
C {lab_pin.sym} 2400 -220 0 0 {name=l101 lab=vss}
T {12 pf, pole near 220 khz with r5} 2440 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l102 lab=iref_csa}
C {lab_pin.sym} 900 230 0 0 {name=l103 lab=vss}
T {wire to the block} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l104 lab=iref_a1}
C {lab_pin.sym} 1100 230 0 0 {name=l105 lab=vss}
T {wire to the block} 1140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 200 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l106 lab=iref_a2}
C {lab_pin.sym} 1300 230 0 0 {name=l107 lab=vss}
T {wire to the block} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l108 lab=iref_a3}
C {lab_pin.sym} 1500 230 0 0 {name=l109 lab=vss}
T {wire to the block} 1540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 200 0 0 {name=C6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l110 lab=vref}
C {lab_pin.sym} 1700 230 0 0 {name=l111 lab=vss}
T {wire to the block} 1740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 200 0 0 {name=C7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=l112 lab=pbias}
C {lab_pin.sym} 1900 230 0 0 {name=l113 lab=vdd}
T {gate line across the mirror} 1940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 200 0 0 {name=C8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l114 lab=pcasc}
C {lab_pin.sym} 2100 230 0 0 {name=l115 lab=vdd}
T {gate line across the mirror} 2140 150 0 0 0.2 0.2 {}
