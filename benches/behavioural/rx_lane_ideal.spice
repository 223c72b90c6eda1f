.subckt rx_lane_ideal padp padn short ck1g ck250 ckasync iref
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
+ dcm_q vdd vss tclk=0.7n

* Behavioural stand-in for rx_lane, built from ideal elements for bench development.
* tclk is the insertion delay from ck1g to ph0. It keeps the ck250 retimer clear of the
* ck250 edges, which the bench aligns with ck1g.

.param gain_dc=0.891 f_zero=420e6 f_pole=2.5e9 r_unit=1k
.param r_zero={r_unit*(f_pole/f_zero-1)}

* PADS AND TERMINATION
cpad_p padp vss 200f                  $ pad, ESD and short switch of one leg
cpad_n padn vss 200f
rterm_p padp tap 50
rterm_n padn tap 50
vtap tap vss 1.2
bshort short_on vss v=v(short,vss)-0.5*v(vdd,vss)
sshort padp padn short_on vss short_switch
.model short_switch sw(vt=0 vh=0 ron=25 roff=1e12)

* CTLE
* H(s) = gain_dc (1 + s/wz) / (1 + s/wp)^2, about 7 dB above DC at 1 GHz
ectle_in ctle_a vss padp padn {gain_dc*f_pole/f_zero}
rctle_zero ctle_a ctle_b {r_zero}
cctle_zero ctle_a ctle_b {1/(6.2831853*f_zero*r_zero)}
rctle_shunt ctle_b vss {r_unit}
ectle_buffer ctle_c vss ctle_b vss 1
rctle_pole ctle_c ctle_d {r_unit}
cctle_pole ctle_d vss {1/(6.2831853*f_pole*r_unit)}
bctle_p ctle_p vss v=v(vdd,vss)-0.35+0.5*v(ctle_d,vss)
bctle_n ctle_n vss v=v(vdd,vss)-0.35-0.5*v(ctle_d,vss)

* CLOCK PATH
aclock_in [ck1g ck250 ckasync] [ck1g_d ck250_d ckasync_d] clock_bridge
aph0 ck1g_d ph0_d insertion
aph180 ck1g_d ph180_d insertion_inverted
aretime_sample ck250_d ph0_d NULL NULL ck250_s NULL flop
aretime_even ck250_s ph180_d NULL NULL ld_even_d NULL flop
aretime_odd ld_even_d ph0_d NULL NULL ld_odd_d NULL flop
adcm ph0_d ckasync_d NULL NULL dcm_d NULL flop
aclock_out [ph0_d ph180_d ld_even_d ld_odd_d dcm_d] [ph0_u ph180_u ld_even_u ld_odd_u dcm_u] unit_bridge
bph0 ph0 vss v=v(ph0_u,vss)*v(vdd,vss)
bph180 ph180 vss v=v(ph180_u,vss)*v(vdd,vss)
bld_even ld_even vss v=v(ld_even_u,vss)*v(vdd,vss)
bld_odd ld_odd vss v=v(ld_odd_u,vss)*v(vdd,vss)
bdcm_q dcm_q vss v=v(dcm_u,vss)*v(vdd,vss)

* THRESHOLDS
xthr_e_up thr_e_up_d0 thr_e_up_d1 thr_e_up_d2 thr_e_up_d3 thr_e_up_d4 thr_e_up_d5 thr_e_up_d6 thr_e_up_d7 thr_e_up vdd vss threshold
xthr_e_mid thr_e_mid_d0 thr_e_mid_d1 thr_e_mid_d2 thr_e_mid_d3 thr_e_mid_d4 thr_e_mid_d5 thr_e_mid_d6 thr_e_mid_d7 thr_e_mid vdd vss threshold
xthr_e_lo thr_e_lo_d0 thr_e_lo_d1 thr_e_lo_d2 thr_e_lo_d3 thr_e_lo_d4 thr_e_lo_d5 thr_e_lo_d6 thr_e_lo_d7 thr_e_lo vdd vss threshold
xthr_e_err thr_e_err_d0 thr_e_err_d1 thr_e_err_d2 thr_e_err_d3 thr_e_err_d4 thr_e_err_d5 thr_e_err_d6 thr_e_err_d7 thr_e_err vdd vss threshold
xthr_o_up thr_o_up_d0 thr_o_up_d1 thr_o_up_d2 thr_o_up_d3 thr_o_up_d4 thr_o_up_d5 thr_o_up_d6 thr_o_up_d7 thr_o_up vdd vss threshold
xthr_o_mid thr_o_mid_d0 thr_o_mid_d1 thr_o_mid_d2 thr_o_mid_d3 thr_o_mid_d4 thr_o_mid_d5 thr_o_mid_d6 thr_o_mid_d7 thr_o_mid vdd vss threshold
xthr_o_lo thr_o_lo_d0 thr_o_lo_d1 thr_o_lo_d2 thr_o_lo_d3 thr_o_lo_d4 thr_o_lo_d5 thr_o_lo_d6 thr_o_lo_d7 thr_o_lo vdd vss threshold

* SLICERS AND DEMULTIPLEXERS
xs_e_up ctle_p ctle_n thr_e_up ph0_d ld_even_d q_e_up0 q_e_up1 q_e_up2 q_e_up3 vdd vss slice
xs_e_mid ctle_p ctle_n thr_e_mid ph0_d ld_even_d q_e_mid0 q_e_mid1 q_e_mid2 q_e_mid3 vdd vss slice
xs_e_lo ctle_p ctle_n thr_e_lo ph0_d ld_even_d q_e_lo0 q_e_lo1 q_e_lo2 q_e_lo3 vdd vss slice
xs_e_err ctle_p ctle_n thr_e_err ph0_d ld_even_d q_e_err0 q_e_err1 q_e_err2 q_e_err3 vdd vss slice
xs_o_up ctle_p ctle_n thr_o_up ph180_d ld_odd_d q_o_up0 q_o_up1 q_o_up2 q_o_up3 vdd vss slice
xs_o_mid ctle_p ctle_n thr_o_mid ph180_d ld_odd_d q_o_mid0 q_o_mid1 q_o_mid2 q_o_mid3 vdd vss slice
xs_o_lo ctle_p ctle_n thr_o_lo ph180_d ld_odd_d q_o_lo0 q_o_lo1 q_o_lo2 q_o_lo3 vdd vss slice

* BIAS AND SUPPLY
riref iref vss 5k                     $ bias input diode, 0.5 V at 100 uA
rsupply vdd vss 305.7                 $ the lane's 10.6 mW at 1.8 V, 2.65 pJ/bit

* DIGITAL MODELS
* Every XSPICE delay defaults to 1 ns, so each one is set here. A d_dff output moves
* clk_delay plus rise_delay after its clock edge.
.model clock_bridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model unit_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=2p t_fall=2p)
.model insertion d_buffer(rise_delay={tclk} fall_delay={tclk} input_load=0)
.model insertion_inverted d_inverter(rise_delay={tclk} fall_delay={tclk} input_load=0)
.model flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p ic=0)

* code to threshold at the slicer input, (code - 128) x 2.7 mV
.subckt threshold d0 d1 d2 d3 d4 d5 d6 d7 thr vdd vss
bcode thr vss v=2.7m*(-128
+ + 1*u(v(d0,vss)-0.5*v(vdd,vss)) + 2*u(v(d1,vss)-0.5*v(vdd,vss))
+ + 4*u(v(d2,vss)-0.5*v(vdd,vss)) + 8*u(v(d3,vss)-0.5*v(vdd,vss))
+ + 16*u(v(d4,vss)-0.5*v(vdd,vss)) + 32*u(v(d5,vss)-0.5*v(vdd,vss))
+ + 64*u(v(d6,vss)-0.5*v(vdd,vss)) + 128*u(v(d7,vss)-0.5*v(vdd,vss)))
.ends threshold

* one slicer and its demux4, q0 newest
.subckt slice inp inn thr clock load q0 q1 q2 q3 vdd vss
bover over vss v=v(inp,inn)-v(thr,vss)
* The decision can lag the input by one time step, so the bench keeps the step small.
adecide [over] [over_d] decide_bridge
alatch over_d clock NULL NULL s NULL latch
ashift0 s clock NULL NULL shift0 NULL flop
ashift1 shift0 clock NULL NULL shift1 NULL flop
ashift2 shift1 clock NULL NULL shift2 NULL flop
ashift3 shift2 clock NULL NULL shift3 NULL flop
aload0 shift0 load NULL NULL hold0 NULL flop
aload1 shift1 load NULL NULL hold1 NULL flop
aload2 shift2 load NULL NULL hold2 NULL flop
aload3 shift3 load NULL NULL hold3 NULL flop
aout [hold0 hold1 hold2 hold3] [u0 u1 u2 u3] unit_bridge
bq0 q0 vss v=v(u0,vss)*v(vdd,vss)
bq1 q1 vss v=v(u1,vss)*v(vdd,vss)
bq2 q2 vss v=v(u2,vss)*v(vdd,vss)
bq3 q3 vss v=v(u3,vss)*v(vdd,vss)
.model decide_bridge adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model latch d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p ic=0)
.ends slice

.ends rx_lane_ideal
