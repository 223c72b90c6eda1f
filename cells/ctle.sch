v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -230 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 700 -230 0 1 {name=p2 lab=inn}
C {devices/opin.sym} 780 -300 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 20 -300 0 1 {name=p4 lab=outn}
C {devices/iopin.sym} 480 50 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} 400 -450 3 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 400 200 1 0 {name=p7 lab=vss}
N 200 -420 400 -420 {}
N 400 -420 600 -420 {}
N 400 -420 400 -450 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 -360 0 0 {name=R1 L=6.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -360 0 1 {name=l1 sig_type=std_logic lab=vss}
T {410 ohm x 0.81 mA holds the output 0.33 V below vdd, at the DAC reference common mode} -230 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -360 0 0 {name=R2 L=6.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 -360 0 1 {name=l2 sig_type=std_logic lab=vss}
T {matches R1} 630 -380 0 0 0.2 0.2 {}
N 200 -390 200 -420 {}
N 600 -390 600 -420 {}
N 200 -330 200 -300 {}
N 200 -300 200 -260 {}
N 200 -300 60 -300 {}
N 60 -300 20 -300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -270 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -240 0 0 {name=l3 sig_type=std_logic lab=vss}
T {0.2 pF with the slicer load sets the pole that} -330 -270 0 0 0.2 0.2 {}
T {trims the boost above 1 GHz and its spread} -330 -250 0 0 0.2 0.2 {}
N 600 -330 600 -300 {}
N 600 -300 600 -260 {}
N 600 -300 740 -300 {}
N 740 -300 780 -300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -270 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 -240 0 0 {name=l4 sig_type=std_logic lab=vss}
T {matches C4} 770 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -230 0 0 {name=M1 L=0.15 W=70 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l5 sig_type=std_logic lab=vss}
N 160 -230 100 -230 {}
T {70 um for gm, keeps 6 dB of peaking at ff_hot} -330 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -230 0 1 {name=M2 L=0.15 W=70 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l6 sig_type=std_logic lab=vss}
N 640 -230 700 -230 {}
T {matches M1} 660 -210 0 0 0.2 0.2 {}
N 200 -200 200 -160 {}
N 200 -160 200 -110 {}
N 200 -110 200 -60 {}
N 200 -60 200 -10 {}
N 600 -200 600 -160 {}
N 600 -160 600 -110 {}
N 600 -110 600 -60 {}
N 600 -60 600 -10 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -160 1 0 {name=R3 L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -180 3 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 -160 1 0 {name=R5 L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -180 3 0 {name=l12 sig_type=std_logic lab=vss}
N 200 -160 270 -160 {}
N 330 -160 400 -160 {}
N 400 -160 470 -160 {}
N 530 -160 600 -160 {}
T {two 325 ohm halves, 650 ohm across the sources, set DC gain near -1 dB} 640 -170 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 400 -160 0 0 {name=l93 sig_type=std_logic lab=tap}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 -220 0 0 {name=R6 L=8 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -220 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -250 3 0 {name=l14 sig_type=std_logic lab=vss}
N 400 -190 400 -160 {}
T {520 ohm tap takes a third of the load current,} 220 -340 0 0 0.2 0.2 {}
T {less at hot and high-R corners, which keeps} 220 -320 0 0 0.2 0.2 {}
T {the outputs on the DAC reference common mode} 220 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -110 3 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
N 200 -110 370 -110 {}
N 430 -110 600 -110 {}
T {1.2 pF puts the main zero near 210 MHz} 640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 330 -60 1 0 {name=R4 L=36 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 330 -80 3 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 470 -60 3 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 200 -60 300 -60 {}
N 360 -60 400 -60 {}
N 400 -60 440 -60 {}
N 500 -60 600 -60 {}
T {2.1 kOhm and 1.8 pF add a 2 dB shelf from 40 MHz} 640 -70 0 0 0.2 0.2 {}
T {to cancel the channel's slow skin-effect tail} 640 -50 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 200 -10 0 0 {name=l90 sig_type=std_logic lab=src_p}
C {devices/lab_wire.sym} 600 -10 0 0 {name=l91 sig_type=std_logic lab=src_n}
C {devices/lab_wire.sym} 400 -60 0 0 {name=l92 sig_type=std_logic lab=shelf}
C {sky130_fd_pr/nfet_01v8.sym} 220 20 0 1 {name=M3 L=0.5 W=4 nf=1 mult=22 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 20 0 1 {name=l9 sig_type=std_logic lab=vss}
T {22 units per side with R6 for the load drop, wide for low Vdsat at ss_cold} -230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 20 0 0 {name=M4 L=0.5 W=4 nf=1 mult=22 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 20 0 0 {name=l10 sig_type=std_logic lab=vss}
T {matches M3} 630 40 0 0 0.2 0.2 {}
N 240 20 400 20 {}
N 400 20 560 20 {}
N 400 20 400 50 {}
N 400 50 400 80 {}
N 400 50 480 50 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 110 0 0 {name=M5 L=0.5 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 110 0 0 {name=l11 sig_type=std_logic lab=vss}
N 360 110 340 110 {}
N 340 110 340 50 {}
N 340 50 400 50 {}
T {unit of M3 and M4, takes 100 uA} 430 120 0 0 0.2 0.2 {}
N 200 50 200 170 {}
N 600 50 600 170 {}
N 400 140 400 170 {}
N 200 170 400 170 {}
N 400 170 600 170 {}
N 400 170 400 200 {}
