v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M0 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {tail: sets the integration current, 2 mV decided well inside 350 ps at ss} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M1 L=0.2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l5 lab=xa}
C {devices/lab_pin.sym} 700 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 740 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 740 0 0 0 {name=l8 lab=vss}
T {data pair: 0.8 um2 for offset, about 7 fF of gate} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=M2 L=0.2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l9 lab=xb}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l12 lab=vss}
T {data pair: matches M1} 1180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M3 L=0.2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l13 lab=xa}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l14 lab=refn}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
T {threshold pair: same size as the data pair, so the trip point is refp - refn} 1600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 0 0 0 {name=M4 L=0.2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l17 lab=xb}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l18 lab=refp}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l20 lab=vss}
T {threshold pair: matches M3} 2020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l21 lab=ya}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l22 lab=yb}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l23 lab=xa}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l24 lab=vss}
T {latch nmos: regeneration gain, half the pair width to keep xa/xb light} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l25 lab=yb}
C {devices/lab_pin.sym} 280 260 0 0 {name=l26 lab=ya}
C {devices/lab_pin.sym} 320 290 0 0 {name=l27 lab=xb}
C {devices/lab_pin.sym} 320 260 0 0 {name=l28 lab=vss}
T {latch nmos: matches M5} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 0 {name=l29 lab=ya}
C {devices/lab_pin.sym} 700 260 0 0 {name=l30 lab=yb}
C {devices/lab_pin.sym} 740 230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 740 260 0 0 {name=l32 lab=vdd}
T {latch pmos: restores the high side to vdd} 760 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 260 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 290 0 0 {name=l33 lab=yb}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l34 lab=ya}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1160 260 0 0 {name=l36 lab=vdd}
T {latch pmos: matches M7} 1180 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 260 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l37 lab=ya}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l40 lab=vdd}
T {reset: ya to vdd well within the 500 ps low phase} 1600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 260 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 290 0 0 {name=l41 lab=yb}
C {devices/lab_pin.sym} 1960 260 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2000 260 0 0 {name=l44 lab=vdd}
T {reset: matches M9} 2020 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 260 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 0 {name=l45 lab=xa}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2420 260 0 0 {name=l48 lab=vdd}
T {reset of xa clears the previous decision's memory} 2440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 550 0 0 {name=l49 lab=xb}
C {devices/lab_pin.sym} 280 520 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 320 490 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 320 520 0 0 {name=l52 lab=vdd}
T {reset: matches M11} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 520 0 0 {name=M13 L=0.15 W=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 550 0 0 {name=l53 lab=sa}
C {devices/lab_pin.sym} 700 520 0 0 {name=l54 lab=ya}
C {devices/lab_pin.sym} 740 490 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 740 520 0 0 {name=l56 lab=vdd}
T {isolating inverter, weak pull-up puts its trip point near 0.6 V, below the common-mode dip of ya} 760 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 520 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 490 0 0 {name=l57 lab=sa}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l58 lab=ya}
C {devices/lab_pin.sym} 1160 550 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1160 520 0 0 {name=l60 lab=vss}
T {isolating inverter: its load on ya does not depend on q} 1180 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 520 0 0 {name=M15 L=0.15 W=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l61 lab=sb}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l62 lab=yb}
C {devices/lab_pin.sym} 1580 490 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l64 lab=vdd}
T {isolating inverter: mirror of M13} 1600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 520 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 490 0 0 {name=l65 lab=sb}
C {devices/lab_pin.sym} 1960 520 0 0 {name=l66 lab=yb}
C {devices/lab_pin.sym} 2000 550 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2000 520 0 0 {name=l68 lab=vss}
T {isolating inverter: mirror of M14} 2020 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 520 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 490 0 0 {name=l69 lab=qbi}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l70 lab=sa}
C {devices/lab_pin.sym} 2420 550 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2420 520 0 0 {name=l72 lab=vss}
T {set: pulls qbi down against the small latch when ya falls} 2440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=M18 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 0 {name=l73 lab=qi}
C {devices/lab_pin.sym} 280 780 0 0 {name=l74 lab=sb}
C {devices/lab_pin.sym} 320 810 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 320 780 0 0 {name=l76 lab=vss}
T {reset: mirror of M17} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 780 0 0 {name=M19 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 810 0 0 {name=l77 lab=qi}
C {devices/lab_pin.sym} 700 780 0 0 {name=l78 lab=qbi}
C {devices/lab_pin.sym} 740 750 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 740 780 0 0 {name=l80 lab=vdd}
T {latch pull-up: weak, so the set device wins at ss_cold} 760 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 780 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 750 0 0 {name=l81 lab=qi}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l82 lab=qbi}
C {devices/lab_pin.sym} 1160 810 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1160 780 0 0 {name=l84 lab=vss}
T {latch pull-down} 1180 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 780 0 0 {name=M21 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 810 0 0 {name=l85 lab=qbi}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l86 lab=qi}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l88 lab=vdd}
T {latch pull-up: mirror of M19} 1600 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 780 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 750 0 0 {name=l89 lab=qbi}
C {devices/lab_pin.sym} 1960 780 0 0 {name=l90 lab=qi}
C {devices/lab_pin.sym} 2000 810 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2000 780 0 0 {name=l92 lab=vss}
T {latch pull-down: mirror of M20} 2020 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 780 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 810 0 0 {name=l93 lab=q}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l94 lab=qbi}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l96 lab=vdd}
T {output inverter: keeps the load on q off the latch, 10 fF of route plus the demultiplexer} 2440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l97 lab=q}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l98 lab=qbi}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l100 lab=vss}
T {output inverter} 340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1040 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l101 lab=qb}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l102 lab=qi}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l104 lab=vdd}
T {output inverter: mirror of M23} 760 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1040 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1010 0 0 {name=l105 lab=qb}
C {devices/lab_pin.sym} 1120 1040 0 0 {name=l106 lab=qi}
C {devices/lab_pin.sym} 1160 1070 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1160 1040 0 0 {name=l108 lab=vss}
T {output inverter: mirror of M24} 1180 1080 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -200 -320 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -200 -300 0 0 {name=p6 lab=q}
C {devices/opin.sym} -200 -280 0 0 {name=p7 lab=qb}
C {devices/iopin.sym} -200 -260 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 -240 0 0 {name=p9 lab=vss}
