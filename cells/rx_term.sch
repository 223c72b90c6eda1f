v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RP1 L=2.25 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=ctap}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {four in parallel give 50 ohm at tt with heads} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 0 0 0 {name=RP2 L=2.25 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l4 lab=inp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=ctap}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=vss}
T {four in parallel give 50 ohm at tt with heads} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 640 0 0 0 {name=RP3 L=2.25 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 640 30 0 0 {name=l8 lab=ctap}
C {devices/lab_pin.sym} 620 0 0 0 {name=l9 lab=vss}
T {four in parallel give 50 ohm at tt with heads} 680 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 0 0 0 {name=RP4 L=2.25 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 960 30 0 0 {name=l11 lab=ctap}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 lab=vss}
T {four in parallel give 50 ohm at tt with heads} 1000 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1280 0 0 0 {name=RN1 L=2.25 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=inn}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l14 lab=ctap}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l15 lab=vss}
T {four in parallel give 50 ohm at tt with heads} 1320 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 0 0 0 {name=RN2 L=2.25 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l16 lab=inn}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l17 lab=ctap}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vss}
T {four in parallel give 50 ohm at tt with heads} 1640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 220 0 0 {name=RN3 L=2.25 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l19 lab=inn}
C {devices/lab_pin.sym} 0 250 0 0 {name=l20 lab=ctap}
C {devices/lab_pin.sym} -20 220 0 0 {name=l21 lab=vss}
T {four in parallel give 50 ohm at tt with heads} 40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 220 0 0 {name=RN4 L=2.25 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 190 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 320 250 0 0 {name=l23 lab=ctap}
C {devices/lab_pin.sym} 300 220 0 0 {name=l24 lab=vss}
T {four in parallel give 50 ohm at tt with heads} 360 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 220 0 0 {name=R9 L=7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 190 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 640 250 0 0 {name=l26 lab=ctap}
C {devices/lab_pin.sym} 620 220 0 0 {name=l27 lab=vss}
T {upper divider leg, about 51 k} 680 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 220 0 0 {name=R10 L=14.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 190 0 0 {name=l28 lab=ctap}
C {devices/lab_pin.sym} 960 250 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 940 220 0 0 {name=l30 lab=vss}
T {lower leg, twice the upper for 2/3 vdd} 1000 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 220 0 0 {name=C1 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l31 lab=ctap}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l32 lab=vss}
T {3.5 pF, 45 ohm at 1 GHz for the common-mode return} 1320 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 220 0 0 {name=M1 L=0.35 W=260 nf=52 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l33 lab=inp}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l34 lab=short_b}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l35 lab=inn}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l36 lab=vdd}
T {carries the short, lvt for gate drive, 50 ohm at ss_cold with the pads at 1.05 V} 1640 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=M2 L=0.15 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l37 lab=inp}
C {devices/lab_pin.sym} -20 440 0 0 {name=l38 lab=short}
C {devices/lab_pin.sym} 20 470 0 0 {name=l39 lab=inn}
C {devices/lab_pin.sym} 20 440 0 0 {name=l40 lab=vss}
T {helps at ff only, kept small for off capacitance} 40 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 440 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 470 0 0 {name=l41 lab=short_b}
C {devices/lab_pin.sym} 300 440 0 0 {name=l42 lab=short}
C {devices/lab_pin.sym} 340 410 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 340 440 0 0 {name=l44 lab=vdd}
T {static control, minimum inverter} 360 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 0 {name=l45 lab=short_b}
C {devices/lab_pin.sym} 620 440 0 0 {name=l46 lab=short}
C {devices/lab_pin.sym} 660 470 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 660 440 0 0 {name=l48 lab=vss}
T {static control, minimum inverter} 680 485 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=short}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=vss}
