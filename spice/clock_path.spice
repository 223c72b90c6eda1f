.subckt clock_path ck1g ck250 ckasync
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15
+ ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27 ctl28 ctl29 ctl30 ctl31
+ ctl32 ctl33 ctl34 ctl35 ctl36 ctl37 ctl38 ctl39 ctl40 ctl41 ctl42 ctl43 ctl44 ctl45 ctl46 ctl47
+ ctl48 ctl49 ctl50 ctl51 ctl52 ctl53 ctl54 ctl55 ctl56 ctl57 ctl58 ctl59 ctl60 ctl61 ctl62 ctl63
+ ibias ph0 ph180 ld_even ld_odd dcm_q vdd vss

* INPUT BUFFERS
xin_ck1g ck1g vss vss vdd vdd ck1g_buf sky130_fd_sc_hd__clkbuf_2 $ drives the adjuster input stage
xin_ck250 ck250 vss vss vdd vdd ck250_in sky130_fd_sc_hd__clkbuf_2 $ same cell as CK1G, so the two inputs track
xin_ckasync ckasync vss vss vdd vdd ckasync_buf sky130_fd_sc_hd__clkbuf_4 $ sharp edge at the sampler tail
cw_ck1g_buf ck1g_buf vss 4f $ 20 um to the adjuster
cw_ckasync_buf ckasync_buf vss 10f $ 50 um to the monitor
cw_ck250_in ck250_in vss 2f $ 10 um to the delay buffer
cw_ck250_buf ck250_buf vss 20f $ 100 um to the retimer

* CK250 DELAY
* The split and the monitor latch put sample0 0.76 to 1.18 ns after CK1G over the corners, so
* CK250 is held back by a kit delay buffer to land near the middle of sample0's window at every
* corner. The buffer drives the 100 um run to the retimer, which slows it further.
xdly_ck250 ck250_in vss vss vdd vdd ck250_buf sky130_fd_sc_hd__clkdlybuf4s25_1 $ 0.26 ns at ff_cold to 0.46 ns at ss_cold

* DUTY-CYCLE ADJUSTER
xdca ck1g_buf dca_out
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15
+ ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27 ctl28 ctl29 ctl30 ctl31
+ ctl32 ctl33 ctl34 ctl35 ctl36 ctl37 ctl38 ctl39 ctl40 ctl41 ctl42 ctl43 ctl44 ctl45 ctl46 ctl47
+ ctl48 ctl49 ctl50 ctl51 ctl52 ctl53 ctl54 ctl55 ctl56 ctl57 ctl58 ctl59 ctl60 ctl61 ctl62 ctl63
+ ibias vdd vss dca
cw_dca_out dca_out vss 4f $ 20 um to the split

* SPLIT AND TREE DRIVERS
xsplit dca_out ph0 ph180 sample0 sample180 early0 early180 vdd vss clk_buf

* RETIMERS
* The retimers take their clocks ahead of the tree ends so that each load lands
* near the middle of its window. CK250 is sampled two stages early and the two
* load retimers four stages early, so x is set by sample0, not by ph0.
xsample ck250_buf sample0 ld_sample vdd vss tspc_dff
xeven ld_sample early180 ld_even_q vdd vss tspc_dff
xodd ld_even_q early0 ld_odd_q vdd vss tspc_dff
cw_ld_sample ld_sample vss 2f $ 10 um
cw_ld_even_q ld_even_q vss 4f $ 20 um to the odd retimer and the driver
cw_sample0 sample0 vss 2f $ 10 um
cw_sample180 sample180 vss 2f $ 10 um
cw_early0 early0 vss 2f $ 10 um
cw_early180 early180 vss 2f $ 10 um

* A spare flop on sample180 matches the sampler on sample0.
xbalance vss sample180 balance_q vdd vss tspc_dff

* LOAD DRIVERS
* Every picosecond in these drivers comes off the hold margin of the load flops.
xdrv_even_a ld_even_q vss vss vdd vdd ld_even_n sky130_fd_sc_hd__clkinv_2 $ light load on the retimer output
xdrv_even_b ld_even_n vss vss vdd vdd ld_even sky130_fd_sc_hd__clkinv_8 $ sixteen load flops and 100 um
xdrv_odd_a ld_odd_q vss vss vdd vdd ld_odd_n sky130_fd_sc_hd__clkinv_2 $ light load on the retimer output
xdrv_odd_b ld_odd_n vss vss vdd vdd ld_odd sky130_fd_sc_hd__clkinv_8 $ sixteen load flops with the dummy

* DUTY-CYCLE MONITOR
* The latch is set by ph0 rising and reset by ph180 rising at the tree ends, and the sampler
* compares its two outputs, so an overlap or a gap of the phases does not bias the count.
* The threshold pair of the sampler is held off with refp and refn at vss.
xdcm_latch ph0 ph180 dcm_high dcm_low vdd vss dcm_latch
cw_dcm_high dcm_high vss 2f $ 10 um to the sampler
cw_dcm_low dcm_low vss 2f $ 10 um to the sampler
xdcm dcm_high dcm_low vss vss ckasync_buf dcm_q dcm_qb vdd vss slicer
cw_dcm_qb dcm_qb vss 2f $ 10 um, unused
.ends clock_path
