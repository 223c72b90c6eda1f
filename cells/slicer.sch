v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -880 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 880 -400 0 1 {name=p2 lab=inn}
C {devices/ipin.sym} 880 -320 0 1 {name=p3 lab=refp}
C {devices/ipin.sym} -880 -320 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -880 -260 0 0 {name=p5 lab=clk}
C {devices/opin.sym} 2400 -860 0 0 {name=p6 lab=q}
C {devices/opin.sym} 2400 -300 0 0 {name=p7 lab=qb}
C {devices/iopin.sym} 0 -1000 3 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 -190 1 0 {name=p9 lab=vss}
N -780 -960 780 -960 {}
N 0 -960 0 -1000 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -900 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -820 -900 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -780 -900 0 0 {name=l2 sig_type=std_logic lab=vdd}
N -780 -930 -780 -960 {}
T {reset of xa clears the
previous decision's memory} -770 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -540 -900 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -560 -900 0 0 {name=l3 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -520 -900 0 0 {name=l4 sig_type=std_logic lab=vdd}
N -520 -930 -520 -960 {}
T {reset: ya to vdd well within
the 500 ps low phase} -510 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -240 -900 0 1 {name=M7 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 -900 0 1 {name=l5 sig_type=std_logic lab=vdd}
N -260 -930 -260 -960 {}
T {latch pmos: restores the
high side to vdd} -200 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -900 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -900 0 0 {name=l6 sig_type=std_logic lab=vdd}
N 260 -930 260 -960 {}
T {latch pmos: matches M7} 270 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -900 0 1 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -900 0 1 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 520 -900 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 520 -930 520 -960 {}
T {reset: matches M9} 570 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 1 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 780 -900 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 780 -930 780 -960 {}
T {reset: matches M11} 830 -860 0 0 0.2 0.2 {}
N -520 -870 -520 -800 {}
N -520 -800 -260 -800 {}
N -260 -870 -260 -610 {}
N -260 -800 -30 -800 {}
C {devices/lab_wire.sym} -120 -800 0 0 {name=l11 sig_type=std_logic lab=ya}
N 520 -870 520 -800 {}
N 520 -800 260 -800 {}
N 260 -870 260 -610 {}
N 260 -800 30 -800 {}
C {devices/lab_wire.sym} 160 -800 0 0 {name=l12 sig_type=std_logic lab=yb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -780 1 1 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 0 -800 0 -830 {}
C {devices/lab_pin.sym} 0 -830 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 0 -760 0 -740 {}
C {devices/lab_pin.sym} 0 -740 0 0 {name=l14 sig_type=std_logic lab=clk}
T {equaliser: ya = yb at
the end of reset, so no
decision is remembered} -200 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -240 -580 0 1 {name=M5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 -580 0 1 {name=l15 sig_type=std_logic lab=vss}
T {latch nmos: regeneration gain, half
the pair width to keep xa/xb light} -560 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -580 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -580 0 0 {name=l16 sig_type=std_logic lab=vss}
T {latch nmos: matches M5} 380 -640 0 0 0.2 0.2 {}
N -220 -900 -220 -580 {}
N 220 -900 220 -580 {}
N -260 -680 220 -680 {}
N 260 -660 -220 -660 {}
N -260 -550 -260 -430 {}
N 260 -550 260 -430 {}
N -780 -870 -780 -500 {}
N -780 -500 -260 -500 {}
N -260 -500 -30 -500 {}
C {devices/lab_wire.sym} -400 -500 0 0 {name=l17 sig_type=std_logic lab=xa}
N 780 -870 780 -500 {}
N 780 -500 260 -500 {}
N 260 -500 30 -500 {}
C {devices/lab_wire.sym} 440 -500 0 0 {name=l18 sig_type=std_logic lab=xb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 1 1 {name=M28 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 0 -500 0 -530 {}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 0 -460 0 -440 {}
C {devices/lab_pin.sym} 0 -440 0 0 {name=l20 sig_type=std_logic lab=clk}
T {equaliser: xa = xb at the
end of reset, as M27} 40 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -540 -400 0 0 {name=M1 L=0.2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -520 -400 0 0 {name=l21 sig_type=std_logic lab=vss}
T {data pair: 0.8 um2 for offset,
about 7 fF of gate} -770 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -240 -400 0 1 {name=M3 L=0.2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 -400 0 1 {name=l22 sig_type=std_logic lab=vss}
T {threshold pair: same size as the data
pair, so the trip point is refp - refn} -460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -400 0 0 {name=M4 L=0.2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l23 sig_type=std_logic lab=vss}
T {threshold pair: matches M3} 270 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -400 0 1 {name=M2 L=0.2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {data pair: matches M1} 600 -470 0 0 0.2 0.2 {}
N -520 -430 -260 -430 {}
N 520 -430 260 -430 {}
N -880 -400 -560 -400 {}
N 880 -400 560 -400 {}
N -220 -400 -180 -400 {}
N -180 -400 -180 -320 {}
N -180 -320 -880 -320 {}
N 220 -400 180 -400 {}
N 180 -400 180 -320 {}
N 180 -320 880 -320 {}
N -520 -370 -260 -370 {}
N -260 -370 0 -370 {}
N 0 -370 260 -370 {}
N 260 -370 520 -370 {}
C {devices/lab_wire.sym} -80 -370 0 0 {name=l25 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -20 -260 0 0 {name=M0 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -260 0 0 {name=l26 sig_type=std_logic lab=vss}
T {tail: sets the integration current,
2 mV decided well inside 350 ps at ss} 100 -280 0 0 0.2 0.2 {}
N 0 -290 0 -370 {}
N 0 -230 0 -190 {}
N -40 -260 -880 -260 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -640 0 0 {name=M13 L=0.15 W=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -640 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -670 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {isolating inverter, weak pull-up
puts its trip point near 0.6 V,
below the common-mode dip of ya} 1100 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -520 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -520 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 -490 0 0 {name=l30 sig_type=std_logic lab=vss}
T {isolating inverter: its load
on ya does not depend on q} 1100 -460 0 0 0.2 0.2 {}
N 1140 -640 1140 -520 {}
N 1140 -580 1080 -580 {}
C {devices/lab_pin.sym} 1080 -580 0 0 {name=l31 sig_type=std_logic lab=ya}
N 1180 -610 1180 -550 {}
N 1180 -580 1360 -580 {}
C {devices/lab_wire.sym} 1300 -580 0 0 {name=l32 sig_type=std_logic lab=sa}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -580 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -580 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -550 0 0 {name=l34 sig_type=std_logic lab=vss}
T {set: pulls qbi down against
the small latch when ya falls} 1300 -530 0 0 0.2 0.2 {}
N 1400 -610 1400 -640 {}
N 1400 -640 1580 -640 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 1 {name=M21 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -700 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -730 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {latch pull-up: mirror of M19} 1480 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -580 0 1 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -580 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -550 0 1 {name=l38 sig_type=std_logic lab=vss}
T {latch pull-down:
mirror of M20} 1460 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=M19 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -700 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -730 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {latch pull-up: weak, so the
set device wins at ss_cold} 1830 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -580 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -580 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -550 0 0 {name=l42 sig_type=std_logic lab=vss}
T {latch pull-down} 1700 -500 0 0 0.2 0.2 {}
N 1580 -670 1580 -610 {}
N 1820 -670 1820 -610 {}
N 1620 -700 1620 -580 {}
N 1780 -700 1780 -580 {}
N 1580 -660 1780 -660 {}
N 1820 -620 1620 -620 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -580 0 1 {name=M18 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -580 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -550 0 1 {name=l44 sig_type=std_logic lab=vss}
T {reset: mirror of M17} 1900 -500 0 0 0.2 0.2 {}
N 2000 -610 2000 -640 {}
N 2000 -640 1820 -640 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -640 0 1 {name=M15 L=0.15 W=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -640 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -670 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {isolating inverter: mirror of M13} 2150 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -520 0 1 {name=M16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -520 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -490 0 1 {name=l48 sig_type=std_logic lab=vss}
T {isolating inverter: mirror of M14} 2150 -460 0 0 0.2 0.2 {}
N 2220 -610 2220 -550 {}
N 2220 -580 2040 -580 {}
C {devices/lab_wire.sym} 2160 -580 0 0 {name=l49 sig_type=std_logic lab=sb}
N 2260 -640 2260 -520 {}
N 2260 -580 2320 -580 {}
C {devices/lab_pin.sym} 2320 -580 0 1 {name=l50 sig_type=std_logic lab=yb}
N 1780 -700 1780 -860 {}
C {devices/lab_wire.sym} 1780 -760 0 0 {name=l51 sig_type=std_logic lab=qbi}
N 1780 -860 2020 -860 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -920 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -920 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 -950 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {output inverter: keeps the load on q
off the latch, 10 fF of route plus
the demultiplexer} 2160 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -800 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -800 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 -770 0 0 {name=l55 sig_type=std_logic lab=vss}
T {output inverter} 2160 -800 0 0 0.2 0.2 {}
N 2020 -920 2020 -800 {}
N 2060 -890 2060 -830 {}
N 2060 -860 2400 -860 {}
N 1620 -580 1620 -300 {}
C {devices/lab_wire.sym} 1620 -400 0 0 {name=l56 sig_type=std_logic lab=qi}
N 1620 -300 2020 -300 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -360 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -360 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 -390 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {output inverter: mirror of M23} 2160 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -240 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -240 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 -210 0 0 {name=l60 sig_type=std_logic lab=vss}
T {output inverter: mirror of M24} 2160 -240 0 0 0.2 0.2 {}
N 2020 -360 2020 -240 {}
N 2060 -330 2060 -270 {}
N 2060 -300 2400 -300 {}
