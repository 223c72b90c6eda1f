v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=1 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {input diode: 50 uA at about 0.2 V overdrive} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 700 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 740 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l8 lab=vss}
T {1/8 mirror: 6.25 uA into the pmos diode} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 0 0 0 {name=M6 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l12 lab=vdd}
T {pmos diode: L = 1 um, W = 2 um keeps vgs low at ss_cold} 1180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M7 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=vdd}
T {1:1 mirror, sources 6.25 uA into the unit diode} 1600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 0 0 0 {name=M3 L=8 W=0.5 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l20 lab=vss}
T {unit diode: 64 units, so one unit carries 97.7 nA} 2020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M4 L=8 W=0.5 nf=1 mult=108 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l21 lab=refp}
C {devices/lab_pin.sym} 280 260 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 320 290 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 260 0 0 {name=l24 lab=vss}
T {fixed load current: 107 units set the common-mode drop, one more unit centres code 128} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=M5 L=8 W=0.5 nf=1 mult=107 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 0 {name=l25 lab=refn}
C {devices/lab_pin.sym} 700 260 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 740 290 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 740 260 0 0 {name=l28 lab=vss}
T {fixed load current: 107 units} 760 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 260 0 0 {name=R1 L=14.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 230 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1140 290 0 0 {name=l30 lab=refp}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l31 lab=vss}
T {load: 2 x 97.7 nA x R gives 2.83 mV a code at refp - refn, 3.0 mV at the slicer input at tt} 1180 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 260 0 0 {name=R2 L=14.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1560 290 0 0 {name=l33 lab=refn}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l34 lab=vss}
T {load: matches R1} 1600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 260 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 230 0 0 {name=l35 lab=refp}
C {devices/lab_pin.sym} 1980 290 0 0 {name=l36 lab=vss}
T {bypass: 0.5 pF holds refp against the slicer's kickback} 2020 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 520 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 490 0 0 {name=l37 lab=refn}
C {devices/lab_pin.sym} 300 550 0 0 {name=l38 lab=vss}
T {bypass: matches C1} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=M10 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 490 0 0 {name=l39 lab=s0}
C {devices/lab_pin.sym} 700 520 0 0 {name=l40 lab=nbias}
C {devices/lab_pin.sym} 740 550 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 740 520 0 0 {name=l42 lab=vss}
T {bit 0 source: 1 units, L = 8 um for matching at the mid-code carry} 760 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 520 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 490 0 0 {name=l43 lab=refn}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l44 lab=d0}
C {devices/lab_pin.sym} 1160 550 0 0 {name=l45 lab=s0}
C {devices/lab_pin.sym} 1160 520 0 0 {name=l46 lab=vss}
T {steers to refn when d0 is high, raising the threshold} 1180 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 490 0 0 {name=l47 lab=refp}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l48 lab=db0}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l49 lab=s0}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l50 lab=vss}
T {steers to refp, width grows with the bit current} 1600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 520 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 550 0 0 {name=l51 lab=db0}
C {devices/lab_pin.sym} 1960 520 0 0 {name=l52 lab=d0}
C {devices/lab_pin.sym} 2000 490 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2000 520 0 0 {name=l54 lab=vdd}
T {local inverter, static} 2020 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 0 {name=l55 lab=db0}
C {devices/lab_pin.sym} 280 780 0 0 {name=l56 lab=d0}
C {devices/lab_pin.sym} 320 810 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 320 780 0 0 {name=l58 lab=vss}
T {local inverter, static} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=M20 L=8 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 750 0 0 {name=l59 lab=s1}
C {devices/lab_pin.sym} 700 780 0 0 {name=l60 lab=nbias}
C {devices/lab_pin.sym} 740 810 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 740 780 0 0 {name=l62 lab=vss}
T {bit 1 source: 2 units, L = 8 um for matching at the mid-code carry} 760 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 780 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 750 0 0 {name=l63 lab=refn}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l64 lab=d1}
C {devices/lab_pin.sym} 1160 810 0 0 {name=l65 lab=s1}
C {devices/lab_pin.sym} 1160 780 0 0 {name=l66 lab=vss}
T {steers to refn when d1 is high, raising the threshold} 1180 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 780 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l67 lab=refp}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l68 lab=db1}
C {devices/lab_pin.sym} 1580 810 0 0 {name=l69 lab=s1}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l70 lab=vss}
T {steers to refp, width grows with the bit current} 1600 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 780 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 810 0 0 {name=l71 lab=db1}
C {devices/lab_pin.sym} 1960 780 0 0 {name=l72 lab=d1}
C {devices/lab_pin.sym} 2000 750 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2000 780 0 0 {name=l74 lab=vdd}
T {local inverter, static} 2020 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l75 lab=db1}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l76 lab=d1}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l78 lab=vss}
T {local inverter, static} 340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=M30 L=8 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l79 lab=s2}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l80 lab=nbias}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l82 lab=vss}
T {bit 2 source: 4 units, L = 8 um for matching at the mid-code carry} 760 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1040 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1010 0 0 {name=l83 lab=refn}
C {devices/lab_pin.sym} 1120 1040 0 0 {name=l84 lab=d2}
C {devices/lab_pin.sym} 1160 1070 0 0 {name=l85 lab=s2}
C {devices/lab_pin.sym} 1160 1040 0 0 {name=l86 lab=vss}
T {steers to refn when d2 is high, raising the threshold} 1180 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1040 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1010 0 0 {name=l87 lab=refp}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=l88 lab=db2}
C {devices/lab_pin.sym} 1580 1070 0 0 {name=l89 lab=s2}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l90 lab=vss}
T {steers to refp, width grows with the bit current} 1600 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1040 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1070 0 0 {name=l91 lab=db2}
C {devices/lab_pin.sym} 1960 1040 0 0 {name=l92 lab=d2}
C {devices/lab_pin.sym} 2000 1010 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2000 1040 0 0 {name=l94 lab=vdd}
T {local inverter, static} 2020 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l95 lab=db2}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l96 lab=d2}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l98 lab=vss}
T {local inverter, static} 340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=M40 L=8 W=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 0 {name=l99 lab=s3}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l100 lab=nbias}
C {devices/lab_pin.sym} 740 1330 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l102 lab=vss}
T {bit 3 source: 8 units, L = 8 um for matching at the mid-code carry} 760 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1300 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1270 0 0 {name=l103 lab=refn}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l104 lab=d3}
C {devices/lab_pin.sym} 1160 1330 0 0 {name=l105 lab=s3}
C {devices/lab_pin.sym} 1160 1300 0 0 {name=l106 lab=vss}
T {steers to refn when d3 is high, raising the threshold} 1180 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1300 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1270 0 0 {name=l107 lab=refp}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l108 lab=db3}
C {devices/lab_pin.sym} 1580 1330 0 0 {name=l109 lab=s3}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l110 lab=vss}
T {steers to refp, width grows with the bit current} 1600 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1300 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1330 0 0 {name=l111 lab=db3}
C {devices/lab_pin.sym} 1960 1300 0 0 {name=l112 lab=d3}
C {devices/lab_pin.sym} 2000 1270 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2000 1300 0 0 {name=l114 lab=vdd}
T {local inverter, static} 2020 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l115 lab=db3}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l116 lab=d3}
C {devices/lab_pin.sym} 320 1590 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 320 1560 0 0 {name=l118 lab=vss}
T {local inverter, static} 340 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1560 0 0 {name=M50 L=8 W=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1530 0 0 {name=l119 lab=s4}
C {devices/lab_pin.sym} 700 1560 0 0 {name=l120 lab=nbias}
C {devices/lab_pin.sym} 740 1590 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 740 1560 0 0 {name=l122 lab=vss}
T {bit 4 source: 16 units, L = 8 um for matching at the mid-code carry} 760 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1560 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1530 0 0 {name=l123 lab=refn}
C {devices/lab_pin.sym} 1120 1560 0 0 {name=l124 lab=d4}
C {devices/lab_pin.sym} 1160 1590 0 0 {name=l125 lab=s4}
C {devices/lab_pin.sym} 1160 1560 0 0 {name=l126 lab=vss}
T {steers to refn when d4 is high, raising the threshold} 1180 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1560 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1530 0 0 {name=l127 lab=refp}
C {devices/lab_pin.sym} 1540 1560 0 0 {name=l128 lab=db4}
C {devices/lab_pin.sym} 1580 1590 0 0 {name=l129 lab=s4}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l130 lab=vss}
T {steers to refp, width grows with the bit current} 1600 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1560 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1590 0 0 {name=l131 lab=db4}
C {devices/lab_pin.sym} 1960 1560 0 0 {name=l132 lab=d4}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2000 1560 0 0 {name=l134 lab=vdd}
T {local inverter, static} 2020 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1820 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l135 lab=db4}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l136 lab=d4}
C {devices/lab_pin.sym} 320 1850 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l138 lab=vss}
T {local inverter, static} 340 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1820 0 0 {name=M60 L=8 W=0.5 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1790 0 0 {name=l139 lab=s5}
C {devices/lab_pin.sym} 700 1820 0 0 {name=l140 lab=nbias}
C {devices/lab_pin.sym} 740 1850 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 740 1820 0 0 {name=l142 lab=vss}
T {bit 5 source: 32 units, L = 8 um for matching at the mid-code carry} 760 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1820 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1790 0 0 {name=l143 lab=refn}
C {devices/lab_pin.sym} 1120 1820 0 0 {name=l144 lab=d5}
C {devices/lab_pin.sym} 1160 1850 0 0 {name=l145 lab=s5}
C {devices/lab_pin.sym} 1160 1820 0 0 {name=l146 lab=vss}
T {steers to refn when d5 is high, raising the threshold} 1180 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1820 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1790 0 0 {name=l147 lab=refp}
C {devices/lab_pin.sym} 1540 1820 0 0 {name=l148 lab=db5}
C {devices/lab_pin.sym} 1580 1850 0 0 {name=l149 lab=s5}
C {devices/lab_pin.sym} 1580 1820 0 0 {name=l150 lab=vss}
T {steers to refp, width grows with the bit current} 1600 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1820 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1850 0 0 {name=l151 lab=db5}
C {devices/lab_pin.sym} 1960 1820 0 0 {name=l152 lab=d5}
C {devices/lab_pin.sym} 2000 1790 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2000 1820 0 0 {name=l154 lab=vdd}
T {local inverter, static} 2020 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2080 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2050 0 0 {name=l155 lab=db5}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l156 lab=d5}
C {devices/lab_pin.sym} 320 2110 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 320 2080 0 0 {name=l158 lab=vss}
T {local inverter, static} 340 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2080 0 0 {name=M70 L=8 W=0.5 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2050 0 0 {name=l159 lab=s6}
C {devices/lab_pin.sym} 700 2080 0 0 {name=l160 lab=nbias}
C {devices/lab_pin.sym} 740 2110 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 740 2080 0 0 {name=l162 lab=vss}
T {bit 6 source: 64 units, L = 8 um for matching at the mid-code carry} 760 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2080 0 0 {name=M71 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 2050 0 0 {name=l163 lab=refn}
C {devices/lab_pin.sym} 1120 2080 0 0 {name=l164 lab=d6}
C {devices/lab_pin.sym} 1160 2110 0 0 {name=l165 lab=s6}
C {devices/lab_pin.sym} 1160 2080 0 0 {name=l166 lab=vss}
T {steers to refn when d6 is high, raising the threshold} 1180 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2080 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2050 0 0 {name=l167 lab=refp}
C {devices/lab_pin.sym} 1540 2080 0 0 {name=l168 lab=db6}
C {devices/lab_pin.sym} 1580 2110 0 0 {name=l169 lab=s6}
C {devices/lab_pin.sym} 1580 2080 0 0 {name=l170 lab=vss}
T {steers to refp, width grows with the bit current} 1600 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 2080 0 0 {name=M73 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2110 0 0 {name=l171 lab=db6}
C {devices/lab_pin.sym} 1960 2080 0 0 {name=l172 lab=d6}
C {devices/lab_pin.sym} 2000 2050 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 2000 2080 0 0 {name=l174 lab=vdd}
T {local inverter, static} 2020 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2340 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2310 0 0 {name=l175 lab=db6}
C {devices/lab_pin.sym} 280 2340 0 0 {name=l176 lab=d6}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 320 2340 0 0 {name=l178 lab=vss}
T {local inverter, static} 340 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2340 0 0 {name=M80 L=8 W=0.5 nf=1 mult=128 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2310 0 0 {name=l179 lab=s7}
C {devices/lab_pin.sym} 700 2340 0 0 {name=l180 lab=nbias}
C {devices/lab_pin.sym} 740 2370 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 740 2340 0 0 {name=l182 lab=vss}
T {bit 7 source: 128 units, L = 8 um for matching at the mid-code carry} 760 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2340 0 0 {name=M81 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 2310 0 0 {name=l183 lab=refn}
C {devices/lab_pin.sym} 1120 2340 0 0 {name=l184 lab=d7}
C {devices/lab_pin.sym} 1160 2370 0 0 {name=l185 lab=s7}
C {devices/lab_pin.sym} 1160 2340 0 0 {name=l186 lab=vss}
T {steers to refn when d7 is high, raising the threshold} 1180 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2340 0 0 {name=M82 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2310 0 0 {name=l187 lab=refp}
C {devices/lab_pin.sym} 1540 2340 0 0 {name=l188 lab=db7}
C {devices/lab_pin.sym} 1580 2370 0 0 {name=l189 lab=s7}
C {devices/lab_pin.sym} 1580 2340 0 0 {name=l190 lab=vss}
T {steers to refp, width grows with the bit current} 1600 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 2340 0 0 {name=M83 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2370 0 0 {name=l191 lab=db7}
C {devices/lab_pin.sym} 1960 2340 0 0 {name=l192 lab=d7}
C {devices/lab_pin.sym} 2000 2310 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2000 2340 0 0 {name=l194 lab=vdd}
T {local inverter, static} 2020 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2600 0 0 {name=M84 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2570 0 0 {name=l195 lab=db7}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l196 lab=d7}
C {devices/lab_pin.sym} 320 2630 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 320 2600 0 0 {name=l198 lab=vss}
T {local inverter, static} 340 2640 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=d1}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=d2}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=d3}
C {devices/ipin.sym} -200 -320 0 0 {name=p5 lab=d4}
C {devices/ipin.sym} -200 -300 0 0 {name=p6 lab=d5}
C {devices/ipin.sym} -200 -280 0 0 {name=p7 lab=d6}
C {devices/ipin.sym} -200 -260 0 0 {name=p8 lab=d7}
C {devices/ipin.sym} -200 -240 0 0 {name=p9 lab=ibias}
C {devices/opin.sym} -200 -220 0 0 {name=p10 lab=refp}
C {devices/opin.sym} -200 -200 0 0 {name=p11 lab=refn}
C {devices/iopin.sym} -200 -180 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -200 -160 0 0 {name=p13 lab=vss}
