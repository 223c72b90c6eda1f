v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {takes IREF at about 0.9 V} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=pgate}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {copies IREF to the PMOS diode} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M3 L=1 W=20 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 lab=pgate}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=pgate}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {two 50 uA units, wide so Vsg of 1.3 V leaves M2 saturated} 680 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M4 L=1 W=20 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 lab=ictle}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=pgate}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {100 uA, L = 1 for output resistance} 1000 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M5 L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l17 lab=idac0}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=pgate}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {one 50 uA unit} 1320 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M6 L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l21 lab=idac1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=pgate}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {one 50 uA unit} 1640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M7 L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l25 lab=idac2}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=pgate}
C {devices/lab_pin.sym} 20 190 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
T {one 50 uA unit} 40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=M8 L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 250 0 0 {name=l29 lab=idac3}
C {devices/lab_pin.sym} 300 220 0 0 {name=l30 lab=pgate}
C {devices/lab_pin.sym} 340 190 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 340 220 0 0 {name=l32 lab=vdd}
T {one 50 uA unit} 360 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 220 0 0 {name=M9 L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 250 0 0 {name=l33 lab=idac4}
C {devices/lab_pin.sym} 620 220 0 0 {name=l34 lab=pgate}
C {devices/lab_pin.sym} 660 190 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 660 220 0 0 {name=l36 lab=vdd}
T {one 50 uA unit} 680 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=M10 L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 250 0 0 {name=l37 lab=idac5}
C {devices/lab_pin.sym} 940 220 0 0 {name=l38 lab=pgate}
C {devices/lab_pin.sym} 980 190 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 980 220 0 0 {name=l40 lab=vdd}
T {one 50 uA unit} 1000 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 220 0 0 {name=M11 L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l41 lab=idac6}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l42 lab=pgate}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1300 220 0 0 {name=l44 lab=vdd}
T {one 50 uA unit} 1320 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 220 0 0 {name=M12 L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l45 lab=idca}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l46 lab=pgate}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l48 lab=vdd}
T {one 50 uA unit} 1640 265 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -300 -180 0 0 {name=p2 lab=ictle}
C {devices/opin.sym} -300 -160 0 0 {name=p3 lab=idac0}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=idac1}
C {devices/opin.sym} -300 -120 0 0 {name=p5 lab=idac2}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=idac3}
C {devices/opin.sym} -300 -80 0 0 {name=p7 lab=idac4}
C {devices/opin.sym} -300 -60 0 0 {name=p8 lab=idac5}
C {devices/opin.sym} -300 -40 0 0 {name=p9 lab=idac6}
C {devices/opin.sym} -300 -20 0 0 {name=p10 lab=idca}
C {devices/iopin.sym} -300 0 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 20 0 0 {name=p12 lab=vss}
