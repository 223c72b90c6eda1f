v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 300 0 0 {name=p1 lab=in}
C {devices/opin.sym} 2200 600 0 0 {name=p2 lab=ph0}
C {devices/opin.sym} 2200 0 0 0 {name=p3 lab=ph180}
C {devices/opin.sym} 1400 750 0 0 {name=p4 lab=sample0}
C {devices/opin.sym} 1400 -150 0 0 {name=p5 lab=sample180}
C {devices/opin.sym} 600 750 0 0 {name=p6 lab=early0}
C {devices/opin.sym} 600 -150 0 0 {name=p7 lab=early180}
C {devices/iopin.sym} -200 -200 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 -160 0 0 {name=p9 lab=vss}
N -200 300 -60 300 {}
N -60 0 -60 600 {}
N -60 600 -20 600 {}
N -60 0 380 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MSPLITP L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 540 0 0 {name=l1 sig_type=std_logic lab=vdd}
T {2/1, the same load on the adjuster as the phi180 input stage} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MSPLITN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 660 0 0 {name=l2 sig_type=std_logic lab=vss}
T {half the PMOS} 40 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 510 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 690 0 0 {name=l4 sig_type=std_logic lab=vss}
N -20 540 -20 660 {}
N 20 570 20 630 {}
C {devices/lab_wire.sym} 20 600 0 0 {name=l5 sig_type=std_logic lab=inb}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=ME180P L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {also clocks a retimer} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=ME180N L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 60 0 0 {name=l7 sig_type=std_logic lab=vss}
T {fanout of three} 440 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 90 0 0 {name=l9 sig_type=std_logic lab=vss}
N 380 -60 380 60 {}
N 420 -30 420 30 {}
C {devices/lab_wire.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=early180}
N 420 0 780 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MB180P L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {fanout of three into the sample stage} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MB180N L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 60 0 0 {name=l12 sig_type=std_logic lab=vss}
T {half the PMOS} 840 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 90 0 0 {name=l14 sig_type=std_logic lab=vss}
N 780 -60 780 60 {}
N 820 -30 820 30 {}
C {devices/lab_wire.sym} 820 0 0 0 {name=l15 sig_type=std_logic lab=b180}
N 820 0 1180 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=MS180P L=0.15 W=6.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {fanout of three, also clocks a retimer} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=MS180N L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l17 sig_type=std_logic lab=vss}
T {half the PMOS} 1240 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l19 sig_type=std_logic lab=vss}
N 1180 -60 1180 60 {}
N 1220 -30 1220 30 {}
C {devices/lab_wire.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=sample180}
N 1220 0 1580 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -60 0 0 {name=MD180P L=0.15 W=25.2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -60 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {fanout of three, PMOS follows the driver} 1640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=MD180N L=0.15 W=9.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 60 0 0 {name=l22 sig_type=std_logic lab=vss}
T {fanout of three} 1640 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -90 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l24 sig_type=std_logic lab=vss}
N 1580 -60 1580 60 {}
N 1620 -30 1620 30 {}
C {devices/lab_wire.sym} 1620 0 0 0 {name=l25 sig_type=std_logic lab=d180}
N 1620 0 1980 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -60 0 0 {name=MT180P L=0.15 W=79.2 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -60 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {tree driver, 200 fF in 60 ps at ss_hot} 2040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 60 0 0 {name=MT180N L=0.15 W=22.0 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 60 0 0 {name=l27 sig_type=std_logic lab=vss}
T {weaker than usual, so ph0 falls as ph180 rises} 2040 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -90 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 90 0 0 {name=l29 sig_type=std_logic lab=vss}
N 1980 -60 1980 60 {}
N 2020 -30 2020 30 {}
C {devices/lab_wire.sym} 2020 0 0 0 {name=l30 sig_type=std_logic lab=ph180}
N 2020 0 2200 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 540 0 0 {name=ME0P L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 540 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {equal to the phi180 device} 440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=ME0N L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 660 0 0 {name=l32 sig_type=std_logic lab=vss}
T {equal to the phi180 device} 440 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 510 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 690 0 0 {name=l34 sig_type=std_logic lab=vss}
N 380 540 380 660 {}
N 420 570 420 630 {}
C {devices/lab_wire.sym} 420 600 0 0 {name=l35 sig_type=std_logic lab=early0}
N 420 600 780 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 540 0 0 {name=MB0P L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 540 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {equal to the phi180 device} 840 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=MB0N L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 660 0 0 {name=l37 sig_type=std_logic lab=vss}
T {equal to the phi180 device} 840 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 510 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 690 0 0 {name=l39 sig_type=std_logic lab=vss}
N 780 540 780 660 {}
N 820 570 820 630 {}
C {devices/lab_wire.sym} 820 600 0 0 {name=l40 sig_type=std_logic lab=b0}
N 820 600 1180 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 540 0 0 {name=MS0P L=0.15 W=6.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 540 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {equal to the phi180 device} 1240 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=MS0N L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l42 sig_type=std_logic lab=vss}
T {equal to the phi180 device} 1240 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l44 sig_type=std_logic lab=vss}
N 1180 540 1180 660 {}
N 1220 570 1220 630 {}
C {devices/lab_wire.sym} 1220 600 0 0 {name=l45 sig_type=std_logic lab=sample0}
N 1220 600 1580 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 540 0 0 {name=MD0P L=0.15 W=25.2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 540 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {equal to the phi180 device} 1640 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=MD0N L=0.15 W=9.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 660 0 0 {name=l47 sig_type=std_logic lab=vss}
T {equal to the phi180 device} 1640 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 690 0 0 {name=l49 sig_type=std_logic lab=vss}
N 1580 540 1580 660 {}
N 1620 570 1620 630 {}
C {devices/lab_wire.sym} 1620 600 0 0 {name=l50 sig_type=std_logic lab=d0}
N 1620 600 1980 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 540 0 0 {name=MT0P L=0.15 W=79.2 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 540 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {equal to the phi180 device} 2040 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 660 0 0 {name=MT0N L=0.15 W=22.0 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 660 0 0 {name=l52 sig_type=std_logic lab=vss}
T {equal to the phi180 device} 2040 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 510 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 690 0 0 {name=l54 sig_type=std_logic lab=vss}
N 1980 540 1980 660 {}
N 2020 570 2020 630 {}
C {devices/lab_wire.sym} 2020 600 0 0 {name=l55 sig_type=std_logic lab=ph0}
N 2020 600 2200 600 {}
N 20 600 380 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 240 0 0 {name=MXE0P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 240 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {weak, only trims the splitter delay} 540 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 360 0 0 {name=MXE0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 360 0 0 {name=l57 sig_type=std_logic lab=vss}
T {half the PMOS} 540 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 210 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 390 0 0 {name=l59 sig_type=std_logic lab=vss}
N 480 240 480 360 {}
N 520 270 520 330 {}
C {devices/lab_wire.sym} 520 300 0 0 {name=l60 sig_type=std_logic lab=early0}
N 460 0 460 300 {}
N 460 300 480 300 {}
N 520 300 560 300 {}
N 560 300 560 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 240 0 0 {name=MXE180P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 240 0 0 {name=l61 sig_type=std_logic lab=vdd}
T {equal to its partner} 700 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 360 0 0 {name=MXE180N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 360 0 0 {name=l62 sig_type=std_logic lab=vss}
T {equal to its partner} 700 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 210 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 390 0 0 {name=l64 sig_type=std_logic lab=vss}
N 640 240 640 360 {}
N 680 270 680 330 {}
C {devices/lab_wire.sym} 680 300 0 0 {name=l65 sig_type=std_logic lab=early180}
N 620 600 620 300 {}
N 620 300 640 300 {}
N 680 300 720 300 {}
N 720 300 720 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 240 0 0 {name=MXS0P L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {a third of the sample stage} 1340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 360 0 0 {name=MXS0N L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 360 0 0 {name=l67 sig_type=std_logic lab=vss}
T {half the PMOS} 1340 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 390 0 0 {name=l69 sig_type=std_logic lab=vss}
N 1280 240 1280 360 {}
N 1320 270 1320 330 {}
C {devices/lab_wire.sym} 1320 300 0 0 {name=l70 sig_type=std_logic lab=sample0}
N 1260 0 1260 300 {}
N 1260 300 1280 300 {}
N 1320 300 1360 300 {}
N 1360 300 1360 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 240 0 0 {name=MXS180P L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {equal to its partner} 1500 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 360 0 0 {name=MXS180N L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l72 sig_type=std_logic lab=vss}
T {equal to its partner} 1500 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 210 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 390 0 0 {name=l74 sig_type=std_logic lab=vss}
N 1440 240 1440 360 {}
N 1480 270 1480 330 {}
C {devices/lab_wire.sym} 1480 300 0 0 {name=l75 sig_type=std_logic lab=sample180}
N 1420 600 1420 300 {}
N 1420 300 1440 300 {}
N 1480 300 1520 300 {}
N 1520 300 1520 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 240 0 0 {name=MXD0P L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 240 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {holds d0 and d180 in antiphase} 1740 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 360 0 0 {name=MXD0N L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l77 sig_type=std_logic lab=vss}
T {half the PMOS} 1740 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 210 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 390 0 0 {name=l79 sig_type=std_logic lab=vss}
N 1680 240 1680 360 {}
N 1720 270 1720 330 {}
C {devices/lab_wire.sym} 1720 300 0 0 {name=l80 sig_type=std_logic lab=d0}
N 1660 0 1660 300 {}
N 1660 300 1680 300 {}
N 1720 300 1760 300 {}
N 1760 300 1760 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 240 0 0 {name=MXD180P L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 240 0 0 {name=l81 sig_type=std_logic lab=vdd}
T {equal to its partner} 1900 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 360 0 0 {name=MXD180N L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 360 0 0 {name=l82 sig_type=std_logic lab=vss}
T {equal to its partner} 1900 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 210 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 390 0 0 {name=l84 sig_type=std_logic lab=vss}
N 1840 240 1840 360 {}
N 1880 270 1880 330 {}
C {devices/lab_wire.sym} 1880 300 0 0 {name=l85 sig_type=std_logic lab=d180}
N 1820 600 1820 300 {}
N 1820 300 1840 300 {}
N 1880 300 1920 300 {}
N 1920 300 1920 0 {}
N 600 0 600 -150 {}
N 600 600 600 750 {}
N 1400 0 1400 -150 {}
N 1400 600 1400 750 {}
