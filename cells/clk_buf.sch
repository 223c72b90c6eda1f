v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTN L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=early0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {pass gate matched to the phi180 inverter, drives the b stage and two retimer clocks} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MTP L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=early0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {pass gate matched to the phi180 inverter, drives the b stage and two retimer clocks} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M1P L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=early180}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {first phi180 inverter, drives the b stage and two retimer clocks} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M1N L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=early180}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {first phi180 inverter, drives the b stage and two retimer clocks} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M2_0P L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l17 lab=b0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=early0}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {fanout of three} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M2_0N L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=b0}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=early0}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {fanout of three} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3_0P L=0.15 W=6.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 lab=sample0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=b0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {fanout of three} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M3_0N L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=sample0}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=b0}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
T {fanout of three} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M4_0P L=0.15 W=25.2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l33 lab=d0}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=sample0}
C {devices/lab_pin.sym} 820 270 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=vdd}
T {fanout of three, PMOS follows the driver} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M4_0N L=0.15 W=9.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 lab=d0}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=sample0}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=vss}
T {fanout of three} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M5_0P L=0.15 W=75.6 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l41 lab=ph0}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 lab=d0}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l44 lab=vdd}
T {tree driver, 200 fF within 60 ps at ss_hot, PMOS sized for the slower rising edge} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M5_0N L=0.15 W=27.0 nf=7 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l45 lab=ph0}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 lab=d0}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l48 lab=vss}
T {tree driver, 200 fF within 60 ps at ss_hot, PMOS sized for the slower rising edge} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M2_180P L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 lab=b180}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=early180}
C {devices/lab_pin.sym} 20 570 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {fanout of three} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M2_180N L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 lab=b180}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=early180}
C {devices/lab_pin.sym} 420 630 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
T {fanout of three} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M3_180P L=0.15 W=6.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l57 lab=sample180}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=b180}
C {devices/lab_pin.sym} 820 570 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 lab=vdd}
T {fanout of three} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M3_180N L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 lab=sample180}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=b180}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 lab=vss}
T {fanout of three} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M4_180P L=0.15 W=25.2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l65 lab=d180}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 lab=sample180}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l68 lab=vdd}
T {fanout of three, PMOS follows the driver} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M4_180N L=0.15 W=9.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l69 lab=d180}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 lab=sample180}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l72 lab=vss}
T {fanout of three} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M5_180P L=0.15 W=75.6 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l73 lab=ph180}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=d180}
C {devices/lab_pin.sym} 20 870 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 lab=vdd}
T {tree driver, 200 fF within 60 ps at ss_hot, PMOS sized for the slower rising edge} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M5_180N L=0.15 W=27.0 nf=7 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l77 lab=ph180}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 lab=d180}
C {devices/lab_pin.sym} 420 930 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l80 lab=vss}
T {tree driver, 200 fF within 60 ps at ss_hot, PMOS sized for the slower rising edge} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MX3P L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l81 lab=sample180}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 lab=sample0}
C {devices/lab_pin.sym} 820 870 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 820 900 0 0 {name=l84 lab=vdd}
T {cross-coupled at a third of the stage, pulls the phases into antiphase} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MX3N L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l85 lab=sample180}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 lab=sample0}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l88 lab=vss}
T {cross-coupled at a third of the stage, pulls the phases into antiphase} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MX4P L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l89 lab=sample0}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l90 lab=sample180}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l92 lab=vdd}
T {cross-coupled at a third of the stage, pulls the phases into antiphase} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MX4N L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l93 lab=sample0}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l94 lab=sample180}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l96 lab=vss}
T {cross-coupled at a third of the stage, pulls the phases into antiphase} 2040 940 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -280 0 0 {name=p2 lab=ph0}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=ph180}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=sample0}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=sample180}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=early0}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=early180}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p9 lab=vss}
