v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {series pair, twice the NMOS} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {series pair, twice the NMOS} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {minimum, x only has to fall} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {precharges y within a 0.45 ns low half} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=n2}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {series pair, y falls early in the high half} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {series pair, y falls early in the high half} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 lab=z}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=y}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {sets the slower falling clock-to-q} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=z}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 lab=n3}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
T {series pair} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 lab=n3}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=y}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
T {series pair} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M10 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l37 lab=q}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=z}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
T {drives two flop inputs and 10 fF of wire} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M11 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l41 lab=q}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 lab=z}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l44 lab=vss}
T {drives two flop inputs and 10 fF of wire} 1640 340 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=vss}
