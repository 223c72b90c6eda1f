.subckt rx_lane padp padn short ck1g ck250 ckasync iref
+ thr_e_up_d0 thr_e_up_d1 thr_e_up_d2 thr_e_up_d3 thr_e_up_d4 thr_e_up_d5 thr_e_up_d6 thr_e_up_d7
+ thr_e_mid_d0 thr_e_mid_d1 thr_e_mid_d2 thr_e_mid_d3 thr_e_mid_d4 thr_e_mid_d5 thr_e_mid_d6 thr_e_mid_d7
+ thr_e_lo_d0 thr_e_lo_d1 thr_e_lo_d2 thr_e_lo_d3 thr_e_lo_d4 thr_e_lo_d5 thr_e_lo_d6 thr_e_lo_d7
+ thr_e_err_d0 thr_e_err_d1 thr_e_err_d2 thr_e_err_d3 thr_e_err_d4 thr_e_err_d5 thr_e_err_d6 thr_e_err_d7
+ thr_o_up_d0 thr_o_up_d1 thr_o_up_d2 thr_o_up_d3 thr_o_up_d4 thr_o_up_d5 thr_o_up_d6 thr_o_up_d7
+ thr_o_mid_d0 thr_o_mid_d1 thr_o_mid_d2 thr_o_mid_d3 thr_o_mid_d4 thr_o_mid_d5 thr_o_mid_d6 thr_o_mid_d7
+ thr_o_lo_d0 thr_o_lo_d1 thr_o_lo_d2 thr_o_lo_d3 thr_o_lo_d4 thr_o_lo_d5 thr_o_lo_d6 thr_o_lo_d7
+ dca_ctl0 dca_ctl1 dca_ctl2 dca_ctl3 dca_ctl4 dca_ctl5 dca_ctl6 dca_ctl7
+ dca_ctl8 dca_ctl9 dca_ctl10 dca_ctl11 dca_ctl12 dca_ctl13 dca_ctl14 dca_ctl15
+ dca_ctl16 dca_ctl17 dca_ctl18 dca_ctl19 dca_ctl20 dca_ctl21 dca_ctl22 dca_ctl23
+ dca_ctl24 dca_ctl25 dca_ctl26 dca_ctl27 dca_ctl28 dca_ctl29 dca_ctl30 dca_ctl31
+ dca_ctl32 dca_ctl33 dca_ctl34 dca_ctl35 dca_ctl36 dca_ctl37 dca_ctl38 dca_ctl39
+ dca_ctl40 dca_ctl41 dca_ctl42 dca_ctl43 dca_ctl44 dca_ctl45 dca_ctl46 dca_ctl47
+ dca_ctl48 dca_ctl49 dca_ctl50 dca_ctl51 dca_ctl52 dca_ctl53 dca_ctl54 dca_ctl55
+ dca_ctl56 dca_ctl57 dca_ctl58 dca_ctl59 dca_ctl60 dca_ctl61 dca_ctl62 dca_ctl63
+ q_e_up0 q_e_up1 q_e_up2 q_e_up3
+ q_e_mid0 q_e_mid1 q_e_mid2 q_e_mid3
+ q_e_lo0 q_e_lo1 q_e_lo2 q_e_lo3
+ q_e_err0 q_e_err1 q_e_err2 q_e_err3
+ q_o_up0 q_o_up1 q_o_up2 q_o_up3
+ q_o_mid0 q_o_mid1 q_o_mid2 q_o_mid3
+ q_o_lo0 q_o_lo1 q_o_lo2 q_o_lo3
+ dcm_q vdd vss

* PADS AND TERMINATION
xpad_p padp core_p vdd vss rx_pad
xpad_n padn core_n vdd vss rx_pad
xterm core_p core_n short_core vdd vss rx_term
cw_core_p core_p vss 12f $ 60 um pad to termination
cw_core_n core_n vss 12f

* CTLE
xctle core_p core_n ctle_p ctle_n ictle vdd vss ctle
cw_ctle_p ctle_p vss 30f $ 150 um spine to seven slicers
cw_ctle_n ctle_n vss 30f

* BIAS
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

* DEMULTIPLEXERS
xd_e_up s_e_up ph0 ld_even q_e_up0 q_e_up1 q_e_up2 q_e_up3 vdd vss demux4
xd_e_mid s_e_mid ph0 ld_even q_e_mid0 q_e_mid1 q_e_mid2 q_e_mid3 vdd vss demux4
xd_e_lo s_e_lo ph0 ld_even q_e_lo0 q_e_lo1 q_e_lo2 q_e_lo3 vdd vss demux4
xd_e_err s_e_err ph0 ld_even q_e_err0 q_e_err1 q_e_err2 q_e_err3 vdd vss demux4
xd_o_up s_o_up ph180 ld_odd q_o_up0 q_o_up1 q_o_up2 q_o_up3 vdd vss demux4
xd_o_mid s_o_mid ph180 ld_odd q_o_mid0 q_o_mid1 q_o_mid2 q_o_mid3 vdd vss demux4
xd_o_lo s_o_lo ph180 ld_odd q_o_lo0 q_o_lo1 q_o_lo2 q_o_lo3 vdd vss demux4

* PHI180 DUMMY LOAD
* A slicer and demux4 on ph180 mirror the error slicer's clock load, so both trees match.
xs_dummy vdd vdd vdd vdd ph180 s_dummy sb_dummy vdd vss slicer
xd_dummy s_dummy ph180 ld_odd dummy0 dummy1 dummy2 dummy3 vdd vss demux4

* CLOCK PATH
xclock ck1g ck250 ckasync
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15
+ ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27 ctl28 ctl29 ctl30 ctl31
+ ctl32 ctl33 ctl34 ctl35 ctl36 ctl37 ctl38 ctl39 ctl40 ctl41 ctl42 ctl43 ctl44 ctl45 ctl46 ctl47
+ ctl48 ctl49 ctl50 ctl51 ctl52 ctl53 ctl54 ctl55 ctl56 ctl57 ctl58 ctl59 ctl60 ctl61 ctl62 ctl63
+ idca ph0 ph180 ld_even ld_odd dcm_q vdd vss clock_path
cw_ph0 ph0 vss 40f $ 200 um tree end to eight loads
cw_ph180 ph180 vss 40f
cw_ld_even ld_even vss 20f $ 100 um to four demux4
cw_ld_odd ld_odd vss 20f

* OUTPUT LOADS
* Each output goes to an RTL flop on CK250: 20 um of wire and one D pin.
cw_q_e_up0 q_e_up0 vss 5f
cw_q_e_up1 q_e_up1 vss 5f
cw_q_e_up2 q_e_up2 vss 5f
cw_q_e_up3 q_e_up3 vss 5f
cw_q_e_mid0 q_e_mid0 vss 5f
cw_q_e_mid1 q_e_mid1 vss 5f
cw_q_e_mid2 q_e_mid2 vss 5f
cw_q_e_mid3 q_e_mid3 vss 5f
cw_q_e_lo0 q_e_lo0 vss 5f
cw_q_e_lo1 q_e_lo1 vss 5f
cw_q_e_lo2 q_e_lo2 vss 5f
cw_q_e_lo3 q_e_lo3 vss 5f
cw_q_e_err0 q_e_err0 vss 5f
cw_q_e_err1 q_e_err1 vss 5f
cw_q_e_err2 q_e_err2 vss 5f
cw_q_e_err3 q_e_err3 vss 5f
cw_q_o_up0 q_o_up0 vss 5f
cw_q_o_up1 q_o_up1 vss 5f
cw_q_o_up2 q_o_up2 vss 5f
cw_q_o_up3 q_o_up3 vss 5f
cw_q_o_mid0 q_o_mid0 vss 5f
cw_q_o_mid1 q_o_mid1 vss 5f
cw_q_o_mid2 q_o_mid2 vss 5f
cw_q_o_mid3 q_o_mid3 vss 5f
cw_q_o_lo0 q_o_lo0 vss 5f
cw_q_o_lo1 q_o_lo1 vss 5f
cw_q_o_lo2 q_o_lo2 vss 5f
cw_q_o_lo3 q_o_lo3 vss 5f
cw_dcm_q dcm_q vss 5f

* CONTROL BUFFERS
xbuf_short short vss vss vdd vdd short_core sky130_fd_sc_hd__buf_1
xbuf_e_up_0 thr_e_up_d0 vss vss vdd vdd dac_e_up_0 sky130_fd_sc_hd__buf_1
xbuf_e_up_1 thr_e_up_d1 vss vss vdd vdd dac_e_up_1 sky130_fd_sc_hd__buf_1
xbuf_e_up_2 thr_e_up_d2 vss vss vdd vdd dac_e_up_2 sky130_fd_sc_hd__buf_1
xbuf_e_up_3 thr_e_up_d3 vss vss vdd vdd dac_e_up_3 sky130_fd_sc_hd__buf_1
xbuf_e_up_4 thr_e_up_d4 vss vss vdd vdd dac_e_up_4 sky130_fd_sc_hd__buf_1
xbuf_e_up_5 thr_e_up_d5 vss vss vdd vdd dac_e_up_5 sky130_fd_sc_hd__buf_1
xbuf_e_up_6 thr_e_up_d6 vss vss vdd vdd dac_e_up_6 sky130_fd_sc_hd__buf_1
xbuf_e_up_7 thr_e_up_d7 vss vss vdd vdd dac_e_up_7 sky130_fd_sc_hd__buf_1
xbuf_e_mid_0 thr_e_mid_d0 vss vss vdd vdd dac_e_mid_0 sky130_fd_sc_hd__buf_1
xbuf_e_mid_1 thr_e_mid_d1 vss vss vdd vdd dac_e_mid_1 sky130_fd_sc_hd__buf_1
xbuf_e_mid_2 thr_e_mid_d2 vss vss vdd vdd dac_e_mid_2 sky130_fd_sc_hd__buf_1
xbuf_e_mid_3 thr_e_mid_d3 vss vss vdd vdd dac_e_mid_3 sky130_fd_sc_hd__buf_1
xbuf_e_mid_4 thr_e_mid_d4 vss vss vdd vdd dac_e_mid_4 sky130_fd_sc_hd__buf_1
xbuf_e_mid_5 thr_e_mid_d5 vss vss vdd vdd dac_e_mid_5 sky130_fd_sc_hd__buf_1
xbuf_e_mid_6 thr_e_mid_d6 vss vss vdd vdd dac_e_mid_6 sky130_fd_sc_hd__buf_1
xbuf_e_mid_7 thr_e_mid_d7 vss vss vdd vdd dac_e_mid_7 sky130_fd_sc_hd__buf_1
xbuf_e_lo_0 thr_e_lo_d0 vss vss vdd vdd dac_e_lo_0 sky130_fd_sc_hd__buf_1
xbuf_e_lo_1 thr_e_lo_d1 vss vss vdd vdd dac_e_lo_1 sky130_fd_sc_hd__buf_1
xbuf_e_lo_2 thr_e_lo_d2 vss vss vdd vdd dac_e_lo_2 sky130_fd_sc_hd__buf_1
xbuf_e_lo_3 thr_e_lo_d3 vss vss vdd vdd dac_e_lo_3 sky130_fd_sc_hd__buf_1
xbuf_e_lo_4 thr_e_lo_d4 vss vss vdd vdd dac_e_lo_4 sky130_fd_sc_hd__buf_1
xbuf_e_lo_5 thr_e_lo_d5 vss vss vdd vdd dac_e_lo_5 sky130_fd_sc_hd__buf_1
xbuf_e_lo_6 thr_e_lo_d6 vss vss vdd vdd dac_e_lo_6 sky130_fd_sc_hd__buf_1
xbuf_e_lo_7 thr_e_lo_d7 vss vss vdd vdd dac_e_lo_7 sky130_fd_sc_hd__buf_1
xbuf_e_err_0 thr_e_err_d0 vss vss vdd vdd dac_e_err_0 sky130_fd_sc_hd__buf_1
xbuf_e_err_1 thr_e_err_d1 vss vss vdd vdd dac_e_err_1 sky130_fd_sc_hd__buf_1
xbuf_e_err_2 thr_e_err_d2 vss vss vdd vdd dac_e_err_2 sky130_fd_sc_hd__buf_1
xbuf_e_err_3 thr_e_err_d3 vss vss vdd vdd dac_e_err_3 sky130_fd_sc_hd__buf_1
xbuf_e_err_4 thr_e_err_d4 vss vss vdd vdd dac_e_err_4 sky130_fd_sc_hd__buf_1
xbuf_e_err_5 thr_e_err_d5 vss vss vdd vdd dac_e_err_5 sky130_fd_sc_hd__buf_1
xbuf_e_err_6 thr_e_err_d6 vss vss vdd vdd dac_e_err_6 sky130_fd_sc_hd__buf_1
xbuf_e_err_7 thr_e_err_d7 vss vss vdd vdd dac_e_err_7 sky130_fd_sc_hd__buf_1
xbuf_o_up_0 thr_o_up_d0 vss vss vdd vdd dac_o_up_0 sky130_fd_sc_hd__buf_1
xbuf_o_up_1 thr_o_up_d1 vss vss vdd vdd dac_o_up_1 sky130_fd_sc_hd__buf_1
xbuf_o_up_2 thr_o_up_d2 vss vss vdd vdd dac_o_up_2 sky130_fd_sc_hd__buf_1
xbuf_o_up_3 thr_o_up_d3 vss vss vdd vdd dac_o_up_3 sky130_fd_sc_hd__buf_1
xbuf_o_up_4 thr_o_up_d4 vss vss vdd vdd dac_o_up_4 sky130_fd_sc_hd__buf_1
xbuf_o_up_5 thr_o_up_d5 vss vss vdd vdd dac_o_up_5 sky130_fd_sc_hd__buf_1
xbuf_o_up_6 thr_o_up_d6 vss vss vdd vdd dac_o_up_6 sky130_fd_sc_hd__buf_1
xbuf_o_up_7 thr_o_up_d7 vss vss vdd vdd dac_o_up_7 sky130_fd_sc_hd__buf_1
xbuf_o_mid_0 thr_o_mid_d0 vss vss vdd vdd dac_o_mid_0 sky130_fd_sc_hd__buf_1
xbuf_o_mid_1 thr_o_mid_d1 vss vss vdd vdd dac_o_mid_1 sky130_fd_sc_hd__buf_1
xbuf_o_mid_2 thr_o_mid_d2 vss vss vdd vdd dac_o_mid_2 sky130_fd_sc_hd__buf_1
xbuf_o_mid_3 thr_o_mid_d3 vss vss vdd vdd dac_o_mid_3 sky130_fd_sc_hd__buf_1
xbuf_o_mid_4 thr_o_mid_d4 vss vss vdd vdd dac_o_mid_4 sky130_fd_sc_hd__buf_1
xbuf_o_mid_5 thr_o_mid_d5 vss vss vdd vdd dac_o_mid_5 sky130_fd_sc_hd__buf_1
xbuf_o_mid_6 thr_o_mid_d6 vss vss vdd vdd dac_o_mid_6 sky130_fd_sc_hd__buf_1
xbuf_o_mid_7 thr_o_mid_d7 vss vss vdd vdd dac_o_mid_7 sky130_fd_sc_hd__buf_1
xbuf_o_lo_0 thr_o_lo_d0 vss vss vdd vdd dac_o_lo_0 sky130_fd_sc_hd__buf_1
xbuf_o_lo_1 thr_o_lo_d1 vss vss vdd vdd dac_o_lo_1 sky130_fd_sc_hd__buf_1
xbuf_o_lo_2 thr_o_lo_d2 vss vss vdd vdd dac_o_lo_2 sky130_fd_sc_hd__buf_1
xbuf_o_lo_3 thr_o_lo_d3 vss vss vdd vdd dac_o_lo_3 sky130_fd_sc_hd__buf_1
xbuf_o_lo_4 thr_o_lo_d4 vss vss vdd vdd dac_o_lo_4 sky130_fd_sc_hd__buf_1
xbuf_o_lo_5 thr_o_lo_d5 vss vss vdd vdd dac_o_lo_5 sky130_fd_sc_hd__buf_1
xbuf_o_lo_6 thr_o_lo_d6 vss vss vdd vdd dac_o_lo_6 sky130_fd_sc_hd__buf_1
xbuf_o_lo_7 thr_o_lo_d7 vss vss vdd vdd dac_o_lo_7 sky130_fd_sc_hd__buf_1
xbuf_ctl0 dca_ctl0 vss vss vdd vdd ctl0 sky130_fd_sc_hd__buf_1
xbuf_ctl1 dca_ctl1 vss vss vdd vdd ctl1 sky130_fd_sc_hd__buf_1
xbuf_ctl2 dca_ctl2 vss vss vdd vdd ctl2 sky130_fd_sc_hd__buf_1
xbuf_ctl3 dca_ctl3 vss vss vdd vdd ctl3 sky130_fd_sc_hd__buf_1
xbuf_ctl4 dca_ctl4 vss vss vdd vdd ctl4 sky130_fd_sc_hd__buf_1
xbuf_ctl5 dca_ctl5 vss vss vdd vdd ctl5 sky130_fd_sc_hd__buf_1
xbuf_ctl6 dca_ctl6 vss vss vdd vdd ctl6 sky130_fd_sc_hd__buf_1
xbuf_ctl7 dca_ctl7 vss vss vdd vdd ctl7 sky130_fd_sc_hd__buf_1
xbuf_ctl8 dca_ctl8 vss vss vdd vdd ctl8 sky130_fd_sc_hd__buf_1
xbuf_ctl9 dca_ctl9 vss vss vdd vdd ctl9 sky130_fd_sc_hd__buf_1
xbuf_ctl10 dca_ctl10 vss vss vdd vdd ctl10 sky130_fd_sc_hd__buf_1
xbuf_ctl11 dca_ctl11 vss vss vdd vdd ctl11 sky130_fd_sc_hd__buf_1
xbuf_ctl12 dca_ctl12 vss vss vdd vdd ctl12 sky130_fd_sc_hd__buf_1
xbuf_ctl13 dca_ctl13 vss vss vdd vdd ctl13 sky130_fd_sc_hd__buf_1
xbuf_ctl14 dca_ctl14 vss vss vdd vdd ctl14 sky130_fd_sc_hd__buf_1
xbuf_ctl15 dca_ctl15 vss vss vdd vdd ctl15 sky130_fd_sc_hd__buf_1
xbuf_ctl16 dca_ctl16 vss vss vdd vdd ctl16 sky130_fd_sc_hd__buf_1
xbuf_ctl17 dca_ctl17 vss vss vdd vdd ctl17 sky130_fd_sc_hd__buf_1
xbuf_ctl18 dca_ctl18 vss vss vdd vdd ctl18 sky130_fd_sc_hd__buf_1
xbuf_ctl19 dca_ctl19 vss vss vdd vdd ctl19 sky130_fd_sc_hd__buf_1
xbuf_ctl20 dca_ctl20 vss vss vdd vdd ctl20 sky130_fd_sc_hd__buf_1
xbuf_ctl21 dca_ctl21 vss vss vdd vdd ctl21 sky130_fd_sc_hd__buf_1
xbuf_ctl22 dca_ctl22 vss vss vdd vdd ctl22 sky130_fd_sc_hd__buf_1
xbuf_ctl23 dca_ctl23 vss vss vdd vdd ctl23 sky130_fd_sc_hd__buf_1
xbuf_ctl24 dca_ctl24 vss vss vdd vdd ctl24 sky130_fd_sc_hd__buf_1
xbuf_ctl25 dca_ctl25 vss vss vdd vdd ctl25 sky130_fd_sc_hd__buf_1
xbuf_ctl26 dca_ctl26 vss vss vdd vdd ctl26 sky130_fd_sc_hd__buf_1
xbuf_ctl27 dca_ctl27 vss vss vdd vdd ctl27 sky130_fd_sc_hd__buf_1
xbuf_ctl28 dca_ctl28 vss vss vdd vdd ctl28 sky130_fd_sc_hd__buf_1
xbuf_ctl29 dca_ctl29 vss vss vdd vdd ctl29 sky130_fd_sc_hd__buf_1
xbuf_ctl30 dca_ctl30 vss vss vdd vdd ctl30 sky130_fd_sc_hd__buf_1
xbuf_ctl31 dca_ctl31 vss vss vdd vdd ctl31 sky130_fd_sc_hd__buf_1
xbuf_ctl32 dca_ctl32 vss vss vdd vdd ctl32 sky130_fd_sc_hd__buf_1
xbuf_ctl33 dca_ctl33 vss vss vdd vdd ctl33 sky130_fd_sc_hd__buf_1
xbuf_ctl34 dca_ctl34 vss vss vdd vdd ctl34 sky130_fd_sc_hd__buf_1
xbuf_ctl35 dca_ctl35 vss vss vdd vdd ctl35 sky130_fd_sc_hd__buf_1
xbuf_ctl36 dca_ctl36 vss vss vdd vdd ctl36 sky130_fd_sc_hd__buf_1
xbuf_ctl37 dca_ctl37 vss vss vdd vdd ctl37 sky130_fd_sc_hd__buf_1
xbuf_ctl38 dca_ctl38 vss vss vdd vdd ctl38 sky130_fd_sc_hd__buf_1
xbuf_ctl39 dca_ctl39 vss vss vdd vdd ctl39 sky130_fd_sc_hd__buf_1
xbuf_ctl40 dca_ctl40 vss vss vdd vdd ctl40 sky130_fd_sc_hd__buf_1
xbuf_ctl41 dca_ctl41 vss vss vdd vdd ctl41 sky130_fd_sc_hd__buf_1
xbuf_ctl42 dca_ctl42 vss vss vdd vdd ctl42 sky130_fd_sc_hd__buf_1
xbuf_ctl43 dca_ctl43 vss vss vdd vdd ctl43 sky130_fd_sc_hd__buf_1
xbuf_ctl44 dca_ctl44 vss vss vdd vdd ctl44 sky130_fd_sc_hd__buf_1
xbuf_ctl45 dca_ctl45 vss vss vdd vdd ctl45 sky130_fd_sc_hd__buf_1
xbuf_ctl46 dca_ctl46 vss vss vdd vdd ctl46 sky130_fd_sc_hd__buf_1
xbuf_ctl47 dca_ctl47 vss vss vdd vdd ctl47 sky130_fd_sc_hd__buf_1
xbuf_ctl48 dca_ctl48 vss vss vdd vdd ctl48 sky130_fd_sc_hd__buf_1
xbuf_ctl49 dca_ctl49 vss vss vdd vdd ctl49 sky130_fd_sc_hd__buf_1
xbuf_ctl50 dca_ctl50 vss vss vdd vdd ctl50 sky130_fd_sc_hd__buf_1
xbuf_ctl51 dca_ctl51 vss vss vdd vdd ctl51 sky130_fd_sc_hd__buf_1
xbuf_ctl52 dca_ctl52 vss vss vdd vdd ctl52 sky130_fd_sc_hd__buf_1
xbuf_ctl53 dca_ctl53 vss vss vdd vdd ctl53 sky130_fd_sc_hd__buf_1
xbuf_ctl54 dca_ctl54 vss vss vdd vdd ctl54 sky130_fd_sc_hd__buf_1
xbuf_ctl55 dca_ctl55 vss vss vdd vdd ctl55 sky130_fd_sc_hd__buf_1
xbuf_ctl56 dca_ctl56 vss vss vdd vdd ctl56 sky130_fd_sc_hd__buf_1
xbuf_ctl57 dca_ctl57 vss vss vdd vdd ctl57 sky130_fd_sc_hd__buf_1
xbuf_ctl58 dca_ctl58 vss vss vdd vdd ctl58 sky130_fd_sc_hd__buf_1
xbuf_ctl59 dca_ctl59 vss vss vdd vdd ctl59 sky130_fd_sc_hd__buf_1
xbuf_ctl60 dca_ctl60 vss vss vdd vdd ctl60 sky130_fd_sc_hd__buf_1
xbuf_ctl61 dca_ctl61 vss vss vdd vdd ctl61 sky130_fd_sc_hd__buf_1
xbuf_ctl62 dca_ctl62 vss vss vdd vdd ctl62 sky130_fd_sc_hd__buf_1
xbuf_ctl63 dca_ctl63 vss vss vdd vdd ctl63 sky130_fd_sc_hd__buf_1
.ends rx_lane
