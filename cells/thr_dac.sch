v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=8 W=0.5 nf=1 mult=512 model=nfet_01v8 spiceprefix=X}
T {input diode of 512 units, 97.7 nA each from the 50 uA leg} 40 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l2 sig_type=std_logic lab=vss}
N 20 170 20 140 {}
N 20 140 -40 140 {}
N -40 140 -40 200 {}
N -20 200 -40 200 {}
N -40 200 -40 280 {}
N -160 140 -40 140 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M4 L=8 W=0.5 nf=1 mult=108 model=nfet_01v8 spiceprefix=X}
T {108 units on refp set the common-mode drop} 540 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 230 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l4 sig_type=std_logic lab=vss}
N 480 200 460 200 {}
N 460 200 460 280 {}
N 520 170 520 -120 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M5 L=8 W=0.5 nf=1 mult=107 model=nfet_01v8 spiceprefix=X}
T {107 units on refn, one fewer centres code 128} 940 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 230 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l6 sig_type=std_logic lab=vss}
N 880 200 860 200 {}
N 860 200 860 280 {}
N 920 170 920 -60 {}
T {the fixed and bit sources are all 0.5/8 um units of the input diode, long for matching} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -200 0 0 {name=R1 L=62 model=res_high_po_1p41 spiceprefix=X mult=1}
T {14.5 kohm, 1.41 um wide so R1 + R2 match to 0.15 %} 120 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
N 100 -170 100 -120 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 -90 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF holds refp against kickback} -300 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 -60 0 0 {name=l9 sig_type=std_logic lab=vss}
N -160 -120 -60 -120 {}
N -60 -120 100 -120 {}
N 100 -120 520 -120 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M10 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bit 0 source of 1 unit} 1440 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l11 sig_type=std_logic lab=vss}
N 1380 200 1360 200 {}
N 1360 200 1360 280 {}
N 1420 170 1420 110 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 40 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {steers to refn when d is high} 1070 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 40 0 1 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 40 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 40 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 40 0 0 {name=l14 sig_type=std_logic lab=d0}
N 1360 70 1360 110 {lab=s0}
N 1480 70 1480 110 {lab=s0}
N 1360 110 1420 110 {lab=s0}
N 1420 110 1480 110 {lab=s0}
C {devices/lab_wire.sym} 1420 110 0 0 {name=l15 sig_type=std_logic lab=s0}
N 1360 10 1360 -60 {}
N 1480 10 1480 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 0 0 1 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 110 0 1 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 140 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 110 0 1 {name=l19 sig_type=std_logic lab=vss}
N 1560 30 1560 55 {lab=db0}
N 1560 55 1560 80 {lab=db0}
C {devices/lab_wire.sym} 1530 55 0 0 {name=l20 sig_type=std_logic lab=db0}
N 1560 55 1530 55 {lab=db0}
N 1530 55 1530 40 {lab=db0}
N 1530 40 1520 40 {lab=db0}
N 1600 0 1620 0 {}
N 1620 0 1620 55 {}
N 1620 55 1620 110 {}
N 1620 110 1600 110 {}
N 1620 55 1640 55 {}
C {devices/lab_pin.sym} 1640 55 0 1 {name=l21 sig_type=std_logic lab=d0}
T {local inverters drive the refp switches} 1500 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=M20 L=8 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {bit 1 source of 2 units} 1860 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l23 sig_type=std_logic lab=vss}
N 1800 200 1780 200 {}
N 1780 200 1780 280 {}
N 1840 170 1840 110 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 40 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 40 0 1 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 40 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 40 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 40 0 0 {name=l26 sig_type=std_logic lab=d1}
N 1780 70 1780 110 {lab=s1}
N 1900 70 1900 110 {lab=s1}
N 1780 110 1840 110 {lab=s1}
N 1840 110 1900 110 {lab=s1}
C {devices/lab_wire.sym} 1840 110 0 0 {name=l27 sig_type=std_logic lab=s1}
N 1780 10 1780 -60 {}
N 1900 10 1900 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 1 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 110 0 1 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -30 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 140 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 110 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1980 30 1980 55 {lab=db1}
N 1980 55 1980 80 {lab=db1}
C {devices/lab_wire.sym} 1950 55 0 0 {name=l32 sig_type=std_logic lab=db1}
N 1980 55 1950 55 {lab=db1}
N 1950 55 1950 40 {lab=db1}
N 1950 40 1940 40 {lab=db1}
N 2020 0 2040 0 {}
N 2040 0 2040 55 {}
N 2040 55 2040 110 {}
N 2040 110 2020 110 {}
N 2040 55 2060 55 {}
C {devices/lab_pin.sym} 2060 55 0 1 {name=l33 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 2240 200 0 0 {name=M30 L=8 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {bit 2 source of 4 units} 2280 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 230 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 200 0 0 {name=l35 sig_type=std_logic lab=vss}
N 2220 200 2200 200 {}
N 2200 200 2200 280 {}
N 2260 170 2260 110 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 40 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 40 0 1 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 40 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 40 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 40 0 0 {name=l38 sig_type=std_logic lab=d2}
N 2200 70 2200 110 {lab=s2}
N 2320 70 2320 110 {lab=s2}
N 2200 110 2260 110 {lab=s2}
N 2260 110 2320 110 {lab=s2}
C {devices/lab_wire.sym} 2260 110 0 0 {name=l39 sig_type=std_logic lab=s2}
N 2200 10 2200 -60 {}
N 2320 10 2320 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 2420 0 0 1 {name=M33 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 110 0 1 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 0 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 140 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2400 110 0 1 {name=l43 sig_type=std_logic lab=vss}
N 2400 30 2400 55 {lab=db2}
N 2400 55 2400 80 {lab=db2}
C {devices/lab_wire.sym} 2370 55 0 0 {name=l44 sig_type=std_logic lab=db2}
N 2400 55 2370 55 {lab=db2}
N 2370 55 2370 40 {lab=db2}
N 2370 40 2360 40 {lab=db2}
N 2440 0 2460 0 {}
N 2460 0 2460 55 {}
N 2460 55 2460 110 {}
N 2460 110 2440 110 {}
N 2460 55 2480 55 {}
C {devices/lab_pin.sym} 2480 55 0 1 {name=l45 sig_type=std_logic lab=d2}
C {sky130_fd_pr/nfet_01v8.sym} 2660 200 0 0 {name=M40 L=8 W=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {bit 3 source of 8 units} 2700 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2680 230 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l47 sig_type=std_logic lab=vss}
N 2640 200 2620 200 {}
N 2620 200 2620 280 {}
N 2680 170 2680 110 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 40 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 40 0 1 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 40 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2740 40 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 40 0 0 {name=l50 sig_type=std_logic lab=d3}
N 2620 70 2620 110 {lab=s3}
N 2740 70 2740 110 {lab=s3}
N 2620 110 2680 110 {lab=s3}
N 2680 110 2740 110 {lab=s3}
C {devices/lab_wire.sym} 2680 110 0 0 {name=l51 sig_type=std_logic lab=s3}
N 2620 10 2620 -60 {}
N 2740 10 2740 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 0 0 1 {name=M43 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 110 0 1 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 140 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 110 0 1 {name=l55 sig_type=std_logic lab=vss}
N 2820 30 2820 55 {lab=db3}
N 2820 55 2820 80 {lab=db3}
C {devices/lab_wire.sym} 2790 55 0 0 {name=l56 sig_type=std_logic lab=db3}
N 2820 55 2790 55 {lab=db3}
N 2790 55 2790 40 {lab=db3}
N 2790 40 2780 40 {lab=db3}
N 2860 0 2880 0 {}
N 2880 0 2880 55 {}
N 2880 55 2880 110 {}
N 2880 110 2860 110 {}
N 2880 55 2900 55 {}
C {devices/lab_pin.sym} 2900 55 0 1 {name=l57 sig_type=std_logic lab=d3}
C {sky130_fd_pr/nfet_01v8.sym} 3080 200 0 0 {name=M50 L=8 W=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
T {bit 4 source of 16 units} 3120 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3100 230 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3100 200 0 0 {name=l59 sig_type=std_logic lab=vss}
N 3060 200 3040 200 {}
N 3040 200 3040 280 {}
N 3100 170 3100 110 {}
C {sky130_fd_pr/nfet_01v8.sym} 3020 40 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3180 40 0 1 {name=M52 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3040 40 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3160 40 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3000 40 0 0 {name=l62 sig_type=std_logic lab=d4}
N 3040 70 3040 110 {lab=s4}
N 3160 70 3160 110 {lab=s4}
N 3040 110 3100 110 {lab=s4}
N 3100 110 3160 110 {lab=s4}
C {devices/lab_wire.sym} 3100 110 0 0 {name=l63 sig_type=std_logic lab=s4}
N 3040 10 3040 -60 {}
N 3160 10 3160 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 3260 0 0 1 {name=M53 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3260 110 0 1 {name=M54 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3240 -30 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3240 0 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3240 140 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3240 110 0 1 {name=l67 sig_type=std_logic lab=vss}
N 3240 30 3240 55 {lab=db4}
N 3240 55 3240 80 {lab=db4}
C {devices/lab_wire.sym} 3210 55 0 0 {name=l68 sig_type=std_logic lab=db4}
N 3240 55 3210 55 {lab=db4}
N 3210 55 3210 40 {lab=db4}
N 3210 40 3200 40 {lab=db4}
N 3280 0 3300 0 {}
N 3300 0 3300 55 {}
N 3300 55 3300 110 {}
N 3300 110 3280 110 {}
N 3300 55 3320 55 {}
C {devices/lab_pin.sym} 3320 55 0 1 {name=l69 sig_type=std_logic lab=d4}
T {switches and inverters are minimum size, and the switch width grows with the bit current from bit 4} 2880 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=M60 L=8 W=0.5 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
T {bit 5 source of 32 units} 3540 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3520 230 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 200 0 0 {name=l71 sig_type=std_logic lab=vss}
N 3480 200 3460 200 {}
N 3460 200 3460 280 {}
N 3520 170 3520 110 {}
C {sky130_fd_pr/nfet_01v8.sym} 3440 40 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 40 0 1 {name=M62 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3460 40 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3580 40 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 40 0 0 {name=l74 sig_type=std_logic lab=d5}
N 3460 70 3460 110 {lab=s5}
N 3580 70 3580 110 {lab=s5}
N 3460 110 3520 110 {lab=s5}
N 3520 110 3580 110 {lab=s5}
C {devices/lab_wire.sym} 3520 110 0 0 {name=l75 sig_type=std_logic lab=s5}
N 3460 10 3460 -60 {}
N 3580 10 3580 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 3680 0 0 1 {name=M63 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3680 110 0 1 {name=M64 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 -30 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3660 0 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3660 140 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3660 110 0 1 {name=l79 sig_type=std_logic lab=vss}
N 3660 30 3660 55 {lab=db5}
N 3660 55 3660 80 {lab=db5}
C {devices/lab_wire.sym} 3630 55 0 0 {name=l80 sig_type=std_logic lab=db5}
N 3660 55 3630 55 {lab=db5}
N 3630 55 3630 40 {lab=db5}
N 3630 40 3620 40 {lab=db5}
N 3700 0 3720 0 {}
N 3720 0 3720 55 {}
N 3720 55 3720 110 {}
N 3720 110 3700 110 {}
N 3720 55 3740 55 {}
C {devices/lab_pin.sym} 3740 55 0 1 {name=l81 sig_type=std_logic lab=d5}
C {sky130_fd_pr/nfet_01v8.sym} 3920 200 0 0 {name=M70 L=8 W=0.5 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
T {bit 6 source of 64 units} 3960 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3940 230 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3940 200 0 0 {name=l83 sig_type=std_logic lab=vss}
N 3900 200 3880 200 {}
N 3880 200 3880 280 {}
N 3940 170 3940 110 {}
C {sky130_fd_pr/nfet_01v8.sym} 3860 40 0 0 {name=M71 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4020 40 0 1 {name=M72 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3880 40 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4000 40 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3840 40 0 0 {name=l86 sig_type=std_logic lab=d6}
N 3880 70 3880 110 {lab=s6}
N 4000 70 4000 110 {lab=s6}
N 3880 110 3940 110 {lab=s6}
N 3940 110 4000 110 {lab=s6}
C {devices/lab_wire.sym} 3940 110 0 0 {name=l87 sig_type=std_logic lab=s6}
N 3880 10 3880 -60 {}
N 4000 10 4000 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 0 0 1 {name=M73 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 110 0 1 {name=M74 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4080 -30 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4080 0 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4080 140 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4080 110 0 1 {name=l91 sig_type=std_logic lab=vss}
N 4080 30 4080 55 {lab=db6}
N 4080 55 4080 80 {lab=db6}
C {devices/lab_wire.sym} 4050 55 0 0 {name=l92 sig_type=std_logic lab=db6}
N 4080 55 4050 55 {lab=db6}
N 4050 55 4050 40 {lab=db6}
N 4050 40 4040 40 {lab=db6}
N 4120 0 4140 0 {}
N 4140 0 4140 55 {}
N 4140 55 4140 110 {}
N 4140 110 4120 110 {}
N 4140 55 4160 55 {}
C {devices/lab_pin.sym} 4160 55 0 1 {name=l93 sig_type=std_logic lab=d6}
C {sky130_fd_pr/nfet_01v8.sym} 4340 200 0 0 {name=M80 L=8 W=0.5 nf=1 mult=128 model=nfet_01v8 spiceprefix=X}
T {bit 7 source of 128 units} 4380 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4360 230 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4360 200 0 0 {name=l95 sig_type=std_logic lab=vss}
N 4320 200 4300 200 {}
N 4300 200 4300 280 {}
N 4360 170 4360 110 {}
C {sky130_fd_pr/nfet_01v8.sym} 4280 40 0 0 {name=M81 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4440 40 0 1 {name=M82 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4300 40 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4420 40 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4260 40 0 0 {name=l98 sig_type=std_logic lab=d7}
N 4300 70 4300 110 {lab=s7}
N 4420 70 4420 110 {lab=s7}
N 4300 110 4360 110 {lab=s7}
N 4360 110 4420 110 {lab=s7}
C {devices/lab_wire.sym} 4360 110 0 0 {name=l99 sig_type=std_logic lab=s7}
N 4300 10 4300 -60 {}
N 4420 10 4420 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 4520 0 0 1 {name=M83 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4520 110 0 1 {name=M84 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4500 -30 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4500 0 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4500 140 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4500 110 0 1 {name=l103 sig_type=std_logic lab=vss}
N 4500 30 4500 55 {lab=db7}
N 4500 55 4500 80 {lab=db7}
C {devices/lab_wire.sym} 4470 55 0 0 {name=l104 sig_type=std_logic lab=db7}
N 4500 55 4470 55 {lab=db7}
N 4470 55 4470 40 {lab=db7}
N 4470 40 4460 40 {lab=db7}
N 4540 0 4560 0 {}
N 4560 0 4560 55 {}
N 4560 55 4560 110 {}
N 4560 110 4540 110 {}
N 4560 55 4580 55 {}
C {devices/lab_pin.sym} 4580 55 0 1 {name=l105 sig_type=std_logic lab=d7}
N 520 -120 1480 -120 {}
N 1480 -120 1900 -120 {}
N 1900 -120 2320 -120 {}
N 2320 -120 2740 -120 {}
N 2740 -120 3160 -120 {}
N 3160 -120 3580 -120 {}
N 3580 -120 4000 -120 {}
N 4000 -120 4420 -120 {}
N -40 280 460 280 {}
N 460 280 860 280 {}
N 860 280 1360 280 {}
N 1360 280 1780 280 {}
N 1780 280 2200 280 {}
N 2200 280 2620 280 {}
N 2620 280 3040 280 {}
N 3040 280 3460 280 {}
N 3460 280 3880 280 {}
N 3880 280 4300 280 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 4700 -200 0 0 {name=R2 L=62 model=res_high_po_1p41 spiceprefix=X mult=1}
T {matches R1} 4720 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4700 -230 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4680 -200 0 1 {name=l107 sig_type=std_logic lab=vss}
N 4700 -170 4700 -60 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 -30 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {matches C1} 4840 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4800 0 0 0 {name=l108 sig_type=std_logic lab=vss}
N 920 -60 1360 -60 {}
N 1360 -60 1780 -60 {}
N 1780 -60 2200 -60 {}
N 2200 -60 2620 -60 {}
N 2620 -60 3040 -60 {}
N 3040 -60 3460 -60 {}
N 3460 -60 3880 -60 {}
N 3880 -60 4300 -60 {}
N 4300 -60 4700 -60 {}
N 4700 -60 4800 -60 {}
N 4800 -60 4900 -60 {}
C {devices/ipin.sym} -200 -380 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} -200 -360 0 0 {name=p2 lab=d1}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=d2}
C {devices/ipin.sym} -200 -320 0 0 {name=p4 lab=d3}
C {devices/ipin.sym} -200 -300 0 0 {name=p5 lab=d4}
C {devices/ipin.sym} -200 -280 0 0 {name=p6 lab=d5}
C {devices/ipin.sym} -200 -260 0 0 {name=p7 lab=d6}
C {devices/ipin.sym} -200 -240 0 0 {name=p8 lab=d7}
C {devices/ipin.sym} -160 140 0 0 {name=p9 lab=ibias}
C {devices/opin.sym} -160 -120 0 0 {name=p10 lab=refp}
C {devices/opin.sym} 4900 -60 0 0 {name=p11 lab=refn}
C {devices/iopin.sym} -200 -200 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -200 -180 0 0 {name=p13 lab=vss}
