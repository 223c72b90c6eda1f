v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 1 {name=M1 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {takes IREF at about 0.9 V} -260 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 30 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=vss}
N -20 -30 -20 -60 {}
N -20 -60 60 -60 {}
N 60 -60 60 0 {}
N 20 0 60 0 {}
N 60 0 220 0 {}
N -140 -60 -20 -60 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {copies IREF to the PMOS diode} 280 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 280 -200 0 1 {name=M3 L=4.0 W=50.0 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {4 units for 100 uA} 60 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -230 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 260 -30 260 -140 {}
N 260 -140 260 -170 {}
N 260 -140 320 -140 {}
N 320 -140 320 -200 {}
N 300 -200 320 -200 {}
N 320 -200 320 -260 {}
C {devices/lab_wire.sym} 320 -260 0 0 {name=l7 sig_type=std_logic lab=pgate}
T {PMOS units of 50/4 um. The 4 um length holds the legs within about 0.2 % of each other, and the width keeps Vsg near 1.3 V.} 60 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -200 0 0 {name=M4 L=4.0 W=50.0 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {4 units, 100 uA to the CTLE} 520 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l9 sig_type=std_logic lab=vdd}
N 460 -200 440 -200 {}
N 440 -200 440 -260 {}
N 500 -170 500 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M5 L=4.0 W=50.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {2 units, 50 uA} 740 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 680 -200 660 -200 {}
N 660 -200 660 -260 {}
N 720 -170 720 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -200 0 0 {name=M6 L=4.0 W=50.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {2 units, 50 uA} 960 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 940 -230 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 900 -200 880 -200 {}
N 880 -200 880 -260 {}
N 940 -170 940 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -200 0 0 {name=M7 L=4.0 W=50.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {2 units, 50 uA} 1180 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 -230 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 1120 -200 1100 -200 {}
N 1100 -200 1100 -260 {}
N 1160 -170 1160 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -200 0 0 {name=M8 L=4.0 W=50.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {2 units, 50 uA} 1400 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -230 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 1340 -200 1320 -200 {}
N 1320 -200 1320 -260 {}
N 1380 -170 1380 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -200 0 0 {name=M9 L=4.0 W=50.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {2 units, 50 uA} 1620 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 -200 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 1560 -200 1540 -200 {}
N 1540 -200 1540 -260 {}
N 1600 -170 1600 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M10 L=4.0 W=50.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {2 units, 50 uA} 1840 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l21 sig_type=std_logic lab=vdd}
N 1780 -200 1760 -200 {}
N 1760 -200 1760 -260 {}
N 1820 -170 1820 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -200 0 0 {name=M11 L=4.0 W=50.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {2 units, 50 uA} 2060 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2040 -230 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2040 -200 0 0 {name=l23 sig_type=std_logic lab=vdd}
N 2000 -200 1980 -200 {}
N 1980 -200 1980 -260 {}
N 2040 -170 2040 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -200 0 0 {name=M12 L=4.0 W=50.0 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {4 units, 100 uA into the adjuster reference} 2280 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 -230 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 -200 0 0 {name=l25 sig_type=std_logic lab=vdd}
N 2220 -200 2200 -200 {}
N 2200 -200 2200 -260 {}
N 2260 -170 2260 -60 {}
N 320 -260 440 -260 {}
N 440 -260 660 -260 {}
N 660 -260 880 -260 {}
N 880 -260 1100 -260 {}
N 1100 -260 1320 -260 {}
N 1320 -260 1540 -260 {}
N 1540 -260 1760 -260 {}
N 1760 -260 1980 -260 {}
N 1980 -260 2200 -260 {}
C {devices/ipin.sym} -140 -60 0 0 {name=p1 lab=iref}
C {devices/opin.sym} 500 -60 0 0 {name=p2 lab=ictle}
C {devices/opin.sym} 720 -60 0 0 {name=p3 lab=idac0}
C {devices/opin.sym} 940 -60 0 0 {name=p4 lab=idac1}
C {devices/opin.sym} 1160 -60 0 0 {name=p5 lab=idac2}
C {devices/opin.sym} 1380 -60 0 0 {name=p6 lab=idac3}
C {devices/opin.sym} 1600 -60 0 0 {name=p7 lab=idac4}
C {devices/opin.sym} 1820 -60 0 0 {name=p8 lab=idac5}
C {devices/opin.sym} 2040 -60 0 0 {name=p9 lab=idac6}
C {devices/opin.sym} 2260 -60 0 0 {name=p10 lab=idca}
C {devices/iopin.sym} -200 -240 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -200 -220 0 0 {name=p12 lab=vss}
