v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=R1 L=4.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {330 ohm x 1.05 mA sets the output 0.35 V below vdd} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 0 0 0 {name=R2 L=4.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=vss}
T {matches R1} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M1 L=0.15 W=50 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l7 lab=outn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=inp}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 lab=src_p}
C {devices/lab_pin.sym} 660 0 0 0 {name=l10 lab=vss}
T {wide for gm, so gm x Rs/2 leaves room for 9 dB of boost} 680 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M2 L=0.15 W=50 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l11 lab=outp}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 lab=inn}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 lab=src_n}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 lab=vss}
T {matches M1} 1000 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1280 0 0 0 {name=R3 L=7.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l15 lab=src_p}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l16 lab=src_n}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l17 lab=vss}
T {480 ohm sets DC gain near -1 dB} 1320 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=l18 lab=src_p}
C {devices/lab_pin.sym} 0 250 0 0 {name=l19 lab=src_n}
T {1.2 pF puts the zero near 280 MHz for 7.5 dB at 1 GHz} 40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=M3 L=0.5 W=4 nf=1 mult=44 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 0 {name=l20 lab=src_p}
C {devices/lab_pin.sym} 300 220 0 0 {name=l21 lab=ibias}
C {devices/lab_pin.sym} 340 250 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 340 220 0 0 {name=l23 lab=vss}
T {11 x ibias per side, wide for low Vdsat at ss_cold} 360 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=M4 L=0.5 W=4 nf=1 mult=44 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 0 {name=l24 lab=src_n}
C {devices/lab_pin.sym} 620 220 0 0 {name=l25 lab=ibias}
C {devices/lab_pin.sym} 660 250 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 660 220 0 0 {name=l27 lab=vss}
T {matches M3} 680 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=M5 L=0.5 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 0 {name=l28 lab=ibias}
C {devices/lab_pin.sym} 940 220 0 0 {name=l29 lab=ibias}
C {devices/lab_pin.sym} 980 250 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 980 220 0 0 {name=l31 lab=vss}
T {unit of M3 and M4, takes 100 uA} 1000 265 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -160 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=vss}
