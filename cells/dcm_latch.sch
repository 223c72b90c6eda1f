v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=set}
C {devices/ipin.sym} -300 800 0 0 {name=p2 lab=reset}
C {devices/opin.sym} 2400 0 0 0 {name=p3 lab=q}
C {devices/opin.sym} 2400 800 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -300 -300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -260 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MSET1P L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=vdd}
T {L = 0.25, three stages give a 190 to 250 ps pulse} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MSET1N L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 60 0 0 {name=l2 sig_type=std_logic lab=vss}
T {half the PMOS} 40 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 90 0 0 {name=l4 sig_type=std_logic lab=vss}
N -20 -60 -20 60 {}
N 20 -30 20 30 {}
C {devices/lab_wire.sym} 20 0 0 0 {name=l5 sig_type=std_logic lab=set_delay1}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MSET2P L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {as the first stage} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MSET2N L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 60 0 0 {name=l7 sig_type=std_logic lab=vss}
T {as the first stage} 340 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 90 0 0 {name=l9 sig_type=std_logic lab=vss}
N 280 -60 280 60 {}
N 320 -30 320 30 {}
C {devices/lab_wire.sym} 320 0 0 0 {name=l10 sig_type=std_logic lab=set_delay2}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MSET3P L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {as the first stage} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MSET3N L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 60 0 0 {name=l12 sig_type=std_logic lab=vss}
T {as the first stage} 640 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 90 0 0 {name=l14 sig_type=std_logic lab=vss}
N 580 -60 580 60 {}
N 620 -30 620 30 {}
C {devices/lab_wire.sym} 620 0 0 0 {name=l15 sig_type=std_logic lab=set_late}
N -300 0 -20 0 {}
N 20 0 280 0 {}
N 320 0 580 0 {}
N 620 0 940 0 {}
N -100 0 -100 -200 {}
N -100 -200 900 -200 {}
N 900 -200 900 -20 {}
N 900 -20 980 -20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -80 0 0 {name=MSETPPA L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {drives a driver gate and the pulse inverter} 1040 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -80 0 0 {name=MSETPPB L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -80 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {as its partner} 1160 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 40 0 0 {name=MSETPNA L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 40 0 0 {name=l18 sig_type=std_logic lab=vss}
T {series pair, as wide as the PMOS} 1040 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=MSETPNB L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 140 0 0 {name=l19 sig_type=std_logic lab=vss}
T {as the upper NMOS} 1040 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -110 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 -110 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l22 sig_type=std_logic lab=vss}
N 1020 -50 1020 10 {}
N 1020 -20 1140 -20 {}
N 1140 -50 1140 -20 {}
N 1020 70 1020 110 {}
C {devices/lab_wire.sym} 1020 90 0 0 {name=l23 sig_type=std_logic lab=set_stack}
N 980 -80 980 40 {}
N 1100 -80 1100 -140 {}
N 1100 -140 940 -140 {}
N 940 -140 940 140 {}
N 940 140 980 140 {}
C {devices/lab_wire.sym} 1140 -20 0 0 {name=l24 sig_type=std_logic lab=set_pulse_b}
N 1140 -20 1280 -20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -60 0 0 {name=MSETIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -60 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {one NMOS gate to drive} 1340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=MSETIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 60 0 0 {name=l26 sig_type=std_logic lab=vss}
T {half the PMOS} 1340 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -90 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 90 0 0 {name=l28 sig_type=std_logic lab=vss}
N 1280 -60 1280 60 {}
N 1320 -30 1320 30 {}
C {devices/lab_wire.sym} 1320 0 0 0 {name=l29 sig_type=std_logic lab=set_pulse}
N 1200 -20 1200 -200 {}
N 1200 -200 1640 -200 {}
N 1640 -200 1640 -60 {}
N 1640 -60 1680 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 740 0 0 {name=MRESET1P L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 740 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {equal to the set side} 40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=MRESET1N L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 860 0 0 {name=l31 sig_type=std_logic lab=vss}
T {equal to the set side} 40 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 710 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 890 0 0 {name=l33 sig_type=std_logic lab=vss}
N -20 740 -20 860 {}
N 20 770 20 830 {}
C {devices/lab_wire.sym} 20 800 0 0 {name=l34 sig_type=std_logic lab=reset_delay1}
C {sky130_fd_pr/pfet_01v8.sym} 300 740 0 0 {name=MRESET2P L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 740 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {equal to the set side} 340 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 860 0 0 {name=MRESET2N L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 860 0 0 {name=l36 sig_type=std_logic lab=vss}
T {equal to the set side} 340 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 710 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 890 0 0 {name=l38 sig_type=std_logic lab=vss}
N 280 740 280 860 {}
N 320 770 320 830 {}
C {devices/lab_wire.sym} 320 800 0 0 {name=l39 sig_type=std_logic lab=reset_delay2}
C {sky130_fd_pr/pfet_01v8.sym} 600 740 0 0 {name=MRESET3P L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 740 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {equal to the set side} 640 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 860 0 0 {name=MRESET3N L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 860 0 0 {name=l41 sig_type=std_logic lab=vss}
T {equal to the set side} 640 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 710 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 890 0 0 {name=l43 sig_type=std_logic lab=vss}
N 580 740 580 860 {}
N 620 770 620 830 {}
C {devices/lab_wire.sym} 620 800 0 0 {name=l44 sig_type=std_logic lab=reset_late}
N -300 800 -20 800 {}
N 20 800 280 800 {}
N 320 800 580 800 {}
N 620 800 940 800 {}
N -100 800 -100 600 {}
N -100 600 900 600 {}
N 900 600 900 780 {}
N 900 780 980 780 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 720 0 0 {name=MRESETPPA L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {equal to the set side} 1040 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 720 0 0 {name=MRESETPPB L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {as its partner} 1160 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 840 0 0 {name=MRESETPNA L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l47 sig_type=std_logic lab=vss}
T {equal to the set side} 1040 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 940 0 0 {name=MRESETPNB L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 940 0 0 {name=l48 sig_type=std_logic lab=vss}
T {as the upper NMOS} 1040 930 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 690 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 690 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l51 sig_type=std_logic lab=vss}
N 1020 750 1020 810 {}
N 1020 780 1140 780 {}
N 1140 750 1140 780 {}
N 1020 870 1020 910 {}
C {devices/lab_wire.sym} 1020 890 0 0 {name=l52 sig_type=std_logic lab=reset_stack}
N 980 720 980 840 {}
N 1100 720 1100 660 {}
N 1100 660 940 660 {}
N 940 660 940 940 {}
N 940 940 980 940 {}
C {devices/lab_wire.sym} 1140 780 0 0 {name=l53 sig_type=std_logic lab=reset_pulse_b}
N 1140 780 1280 780 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 740 0 0 {name=MRESETIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 740 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {equal to the set side} 1340 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 860 0 0 {name=MRESETIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 860 0 0 {name=l55 sig_type=std_logic lab=vss}
T {equal to the set side} 1340 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 710 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 890 0 0 {name=l57 sig_type=std_logic lab=vss}
N 1280 740 1280 860 {}
N 1320 770 1320 830 {}
C {devices/lab_wire.sym} 1320 800 0 0 {name=l58 sig_type=std_logic lab=reset_pulse}
N 1200 780 1200 600 {}
N 1200 600 1640 600 {}
N 1640 600 1640 740 {}
N 1640 740 1680 740 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -60 0 0 {name=MSETUP L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -60 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {every edge has one PMOS rising and one NMOS falling} 1740 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 60 0 0 {name=MSETDOWN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 60 0 0 {name=l60 sig_type=std_logic lab=vss}
T {overrides the keeper PMOS} 1740 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 -90 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 90 0 0 {name=l62 sig_type=std_logic lab=vss}
N 1720 -30 1720 30 {}
C {devices/lab_wire.sym} 1720 0 0 0 {name=l63 sig_type=std_logic lab=q}
N 1720 0 2400 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 740 0 0 {name=MRESETUP L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 740 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {equal to the set side} 1740 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 860 0 0 {name=MRESETDOWN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 860 0 0 {name=l65 sig_type=std_logic lab=vss}
T {equal to the set side} 1740 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 710 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 890 0 0 {name=l67 sig_type=std_logic lab=vss}
N 1720 770 1720 830 {}
C {devices/lab_wire.sym} 1720 800 0 0 {name=l68 sig_type=std_logic lab=qb}
N 1720 800 2400 800 {}
N 1320 0 1440 0 {}
N 1440 0 1440 860 {}
N 1440 860 1680 860 {}
N 1320 800 1560 800 {}
N 1560 800 1560 60 {}
N 1560 60 1680 60 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 340 0 0 {name=MKEEPBP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 340 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {weak, holds the state between pulses} 2140 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 460 0 0 {name=MKEEPBN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 460 0 0 {name=l70 sig_type=std_logic lab=vss}
T {weak} 2140 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 310 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l72 sig_type=std_logic lab=vss}
N 2080 340 2080 460 {}
N 2120 370 2120 430 {}
C {devices/lab_wire.sym} 2120 400 0 0 {name=l73 sig_type=std_logic lab=qb}
N 2060 0 2060 400 {}
N 2060 400 2080 400 {}
N 2120 400 2160 400 {}
N 2160 400 2160 800 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 340 0 0 {name=MKEEPQP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 340 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {equal to its partner} 2300 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 460 0 0 {name=MKEEPQN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 460 0 0 {name=l75 sig_type=std_logic lab=vss}
T {equal to its partner} 2300 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2280 310 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 490 0 0 {name=l77 sig_type=std_logic lab=vss}
N 2240 340 2240 460 {}
N 2280 370 2280 430 {}
C {devices/lab_wire.sym} 2280 400 0 0 {name=l78 sig_type=std_logic lab=q}
N 2220 800 2220 400 {}
N 2220 400 2240 400 {}
N 2280 400 2320 400 {}
N 2320 400 2320 0 {}
