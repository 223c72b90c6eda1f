* Jacova behavioural lane, PRBS7 PAM4 through the channel
* Run in the folder that holds tx.inc and sent.json from meas.stimulus, with PYTHONPATH at benches.

.param vdd=1.8
.include ../../build/channel/channel.spice
.include rx_lane_ideal.spice

* SUPPLY
* The lane's supply node is not called vdd. ngspice-45 reads only the first 100 nodes of an
* instance line as nodes and puts the parameter vdd in place of a later node of that name.
vsupply supply 0 {vdd}
vss vss 0 0
vone one 0 {vdd}

* TRANSMITTER
.include tx.inc
rtxp txp_open txp 50
rtxn txn_open txn 50
xchannel txp txn padp padn channel

* CLOCKS
vck1g ck1g_source 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
rck1g ck1g_source ck1g 50
vck250 ck250_source 0 pulse(0 {vdd} 1n 50p 50p 1950p 4n)
rck250 ck250_source ck250 50
vckasync ckasync_source 0 pulse(0 {vdd} 3.3n 50p 50p 5.259017n 10.618034n)
rckasync ckasync_source ckasync 50

* REFERENCE CURRENT AND CONTROLS
iref supply iref 100u
vshort short 0 0

* LANE
* codes: up 187 (+159.3 mV), mid 128, lo 69 (-159.3 mV), err 217 (+240.3 mV)
xlane padp padn short ck1g ck250 ckasync iref
+ one one 0 one one one 0 one
+ 0 0 0 0 0 0 0 one
+ one 0 one 0 0 0 one 0
+ one 0 0 one one 0 one one
+ one one 0 one one one 0 one
+ 0 0 0 0 0 0 0 one
+ one 0 one 0 0 0 one 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q_e_up0 q_e_up1 q_e_up2 q_e_up3
+ q_e_mid0 q_e_mid1 q_e_mid2 q_e_mid3
+ q_e_lo0 q_e_lo1 q_e_lo2 q_e_lo3
+ q_e_err0 q_e_err1 q_e_err2 q_e_err3
+ q_o_up0 q_o_up1 q_o_up2 q_o_up3
+ q_o_mid0 q_o_mid1 q_o_mid2 q_o_mid3
+ q_o_lo0 q_o_lo1 q_o_lo2 q_o_lo3
+ dcm_q supply vss rx_lane_ideal

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran 5p 101n
let ctle_p = v(xlane.ctle_p)
let ctle_n = v(xlane.ctle_n)
let ph0 = v(xlane.ph0)
let ph180 = v(xlane.ph180)
let ld_even = v(xlane.ld_even)
let ld_odd = v(xlane.ld_odd)
let ivdd = -i(vsupply)
wrdata lane.txt ctle_p ctle_n ph0 ph180 ld_even ld_odd
+ q_e_up0 q_e_up1 q_e_up2 q_e_up3 q_e_mid0 q_e_mid1 q_e_mid2 q_e_mid3
+ q_e_lo0 q_e_lo1 q_e_lo2 q_e_lo3 q_e_err0 q_e_err1 q_e_err2 q_e_err3
+ q_o_up0 q_o_up1 q_o_up2 q_o_up3 q_o_mid0 q_o_mid1 q_o_mid2 q_o_mid3
+ q_o_lo0 q_o_lo1 q_o_lo2 q_o_lo3 ivdd
rusage time
shell python3 -m meas.lane_report --wave lane.txt --sent sent.json --vdd 1.8
quit
.endc
.end
