* Jacova offset bench: termination, CTLE and the seven slicers with their DACs
.include "@HEADER@"
.include "@NETLIST@"
.include "@RX_SLICER@"
.include "@CHANNEL@"

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref 100u

* FAR END
* v(level) is the transmitter's open-circuit differential level, so a level into a matched
* load is half of it. The residual run adds a ramp of v(span) either side of it.
vlevel level 0 dc 0
vspan span 0 dc @SPAN@
vramp ramp 0 dc 0 pwl(@RAMP@)
btxp txp_open 0 v = 1.2 + 0.5*(v(level) + v(span)*v(ramp))
btxn txn_open 0 v = 1.2 - 0.5*(v(level) + v(span)*v(ramp))
rtxp txp_open txp 50
rtxn txn_open txn 50
* The channel has no line delay here, because ngspice 45's lossless line reads past its delay
* table in the bisection's short transients. The far end holds still or ramps slowly.
xchannel txp txn padp padn static_channel

* PADS AND TERMINATION
xpad_p padp core_p vdd vss rx_pad
xpad_n padn core_n vdd vss rx_pad
xterm core_p core_n short_core vdd vss rx_term
cw_core_p core_p vss 12f $ 60 um pad to termination
cw_core_n core_n vss 12f
vshort short 0 dc 0
xbuf_short short vss vss vdd vdd short_core sky130_fd_sc_hd__buf_1

* CTLE AND BIAS
xctle core_p core_n ctle_p ctle_n ictle vdd vss ctle
cw_ctle_p ctle_p vss 30f $ 150 um spine to seven slicers
cw_ctle_n ctle_n vss 30f
xbias iref ictle idac0 idac1 idac2 idac3 idac4 idac5 idac6 idca vdd vss bias
cw_iref iref vss 10f $ 50 um from the pad ring
cw_ictle ictle vss 8f $ 40 um
cw_idac0 idac0 vss 10f $ 50 um
cw_idac1 idac1 vss 10f $ 50 um
cw_idac2 idac2 vss 10f $ 50 um
cw_idac3 idac3 vss 10f $ 50 um
cw_idac4 idac4 vss 10f $ 50 um
cw_idac5 idac5 vss 10f $ 50 um
cw_idac6 idac6 vss 10f $ 50 um
cw_idca idca vss 15f $ 80 um to the clock path

* CLOCKS
* Each phase comes from a 50 ohm source through a kit clock buffer, which gives the slicers
* an edge near the tree's.
vck0 ck0_source 0 pulse(0 {vdd} @PHI0@ 50p 50p 450p 1n)
rck0 ck0_source ck0 50
xck0 ck0 vss vss vdd vdd ph0 sky130_fd_sc_hd__clkbuf_4
vck180 ck180_source 0 pulse(0 {vdd} @PHI180@ 50p 50p 450p 1n)
rck180 ck180_source ck180 50
xck180 ck180 vss vss vdd vdd ph180 sky130_fd_sc_hd__clkbuf_4
cw_ph0 ph0 vss 40f $ 200 um tree end to eight loads
cw_ph180 ph180 vss 40f

* DAC CODES
* Each slicer's code is a voltage, and its bits sit at the rails, where the lane's kit
* buffers hold them between code changes.
@CODES@

* SLICERS
xs_e_up ctle_p ctle_n ph0 dac_e_up_0 dac_e_up_1 dac_e_up_2 dac_e_up_3 dac_e_up_4 dac_e_up_5 dac_e_up_6 dac_e_up_7 idac0 s_e_up sb_e_up vdd vss rx_slicer
xs_e_mid ctle_p ctle_n ph0 dac_e_mid_0 dac_e_mid_1 dac_e_mid_2 dac_e_mid_3 dac_e_mid_4 dac_e_mid_5 dac_e_mid_6 dac_e_mid_7 idac1 s_e_mid sb_e_mid vdd vss rx_slicer
xs_e_lo ctle_p ctle_n ph0 dac_e_lo_0 dac_e_lo_1 dac_e_lo_2 dac_e_lo_3 dac_e_lo_4 dac_e_lo_5 dac_e_lo_6 dac_e_lo_7 idac2 s_e_lo sb_e_lo vdd vss rx_slicer
xs_e_err ctle_p ctle_n ph0 dac_e_err_0 dac_e_err_1 dac_e_err_2 dac_e_err_3 dac_e_err_4 dac_e_err_5 dac_e_err_6 dac_e_err_7 idac3 s_e_err sb_e_err vdd vss rx_slicer
xs_o_up ctle_p ctle_n ph180 dac_o_up_0 dac_o_up_1 dac_o_up_2 dac_o_up_3 dac_o_up_4 dac_o_up_5 dac_o_up_6 dac_o_up_7 idac4 s_o_up sb_o_up vdd vss rx_slicer
xs_o_mid ctle_p ctle_n ph180 dac_o_mid_0 dac_o_mid_1 dac_o_mid_2 dac_o_mid_3 dac_o_mid_4 dac_o_mid_5 dac_o_mid_6 dac_o_mid_7 idac5 s_o_mid sb_o_mid vdd vss rx_slicer
xs_o_lo ctle_p ctle_n ph180 dac_o_lo_0 dac_o_lo_1 dac_o_lo_2 dac_o_lo_3 dac_o_lo_4 dac_o_lo_5 dac_o_lo_6 dac_o_lo_7 idac6 s_o_lo sb_o_lo vdd vss rx_slicer
cw_s_e_up s_e_up vss 4f $ 20 um to the demultiplexer
cw_s_e_mid s_e_mid vss 4f $ 20 um to the demultiplexer
cw_s_e_lo s_e_lo vss 4f $ 20 um to the demultiplexer
cw_s_e_err s_e_err vss 4f $ 20 um to the demultiplexer
cw_s_o_up s_o_up vss 4f $ 20 um to the demultiplexer
cw_s_o_mid s_o_mid vss 4f $ 20 um to the demultiplexer
cw_s_o_lo s_o_lo vss 4f $ 20 um to the demultiplexer

* SHIFT REGISTERS
* Each slicer drives the first shift register of its demux4, here as that flop's input charge
* from a rising edge (1.5 fF on the slicer output, 3.5 fF on its clock). The flop's clock load
* shapes the edge that sets the trip, and the charge keeps it at a fifth less CPU.
cflop_e_up s_e_up vss 1.5f
cflop_clock_e_up ph0 vss 3.5f
cflop_e_mid s_e_mid vss 1.5f
cflop_clock_e_mid ph0 vss 3.5f
cflop_e_lo s_e_lo vss 1.5f
cflop_clock_e_lo ph0 vss 3.5f
cflop_e_err s_e_err vss 1.5f
cflop_clock_e_err ph0 vss 3.5f
cflop_o_up s_o_up vss 1.5f
cflop_clock_o_up ph180 vss 3.5f
cflop_o_mid s_o_mid vss 1.5f
cflop_clock_o_mid ph180 vss 3.5f
cflop_o_lo s_o_lo vss 1.5f
cflop_clock_o_lo ph180 vss 3.5f
cflop_dummy s_dummy vss 1.5f
cflop_clock_dummy ph180 vss 3.5f

* PHI180 DUMMY LOAD
xs_dummy vdd vdd vdd vdd ph180 s_dummy sb_dummy vdd vss slicer

@CONTROL@
.end
