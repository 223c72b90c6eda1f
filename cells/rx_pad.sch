v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=4.4 L=4.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {plate and route to substrate, about 40 fF. The PDK has no pad device, so a MIM of that value stands in} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 320 0 0 0 {name=R1 W=4 L=8 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 lab=pad}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 lab=core}
T {plate to diodes, 8 um of 4 um met1 (0.25 ohm)} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 640 0 0 0 {name=D1 model=diode_pw2nd_05v5_esd area=25 perim=20 spiceprefix=X}
C {devices/lab_pin.sym} 640 30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l6 lab=core}
T {ESD variant, because the plain model has a near-zero series resistance that spoils DC currents} 680 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 960 0 0 0 {name=D2 model=diode_pd2nw_05v5_esd area=25 perim=20 spiceprefix=X}
C {devices/lab_pin.sym} 960 30 0 0 {name=l7 lab=core}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l8 lab=vdd}
T {5 x 5 um, matches D1} 1000 45 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=core}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=vss}
