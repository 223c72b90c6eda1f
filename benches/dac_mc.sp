* threshold DAC matching, bias and seven DACs under device mismatch
.include @HEADER@
.include @CELLS@/bias.spice
.include @CELLS@/thr_dac.spice
.include @CELLS@/slicer.spice
.include @CELLS@/rx_term.spice
.include @CELLS@/ctle.spice
.include @ROOT@/spice/rx_slicer.spice
.include @KIT_CELLS@

* SUPPLIES
vsup vdd 0 {vdd}
vdig vddd 0 {vdd}

* REFERENCE AND BIAS
iref vdd iref 100u
xbias iref ictle idac0 idac1 idac2 idac3 idac4 idac5 idac6 idca vdd 0 bias
cw_iref iref 0 10f
cw_ictle ictle 0 8f
cw_idca idca 0 15f

* CTLE AT ITS IDLE POINT
xterm core_p core_n 0 vdd 0 rx_term
xctle core_p core_n ctle_p ctle_n ictle vdd 0 ctle
cw_ctle_p ctle_p 0 30f
cw_ctle_n ctle_n 0 30f

* ADJUSTER INPUT
* Only the adjuster's input diode is drawn, because its legs take no current from the idca
* line and would nearly triple the set-up time of every sample.
xdca_diode idca idca 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4.4

* CODE BITS
* One buffer a bit drives all seven DACs, whose inputs draw no static current.
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0
xbuf0 b0 0 0 vddd vddd d0 sky130_fd_sc_hd__buf_1
xbuf1 b1 0 0 vddd vddd d1 sky130_fd_sc_hd__buf_1
xbuf2 b2 0 0 vddd vddd d2 sky130_fd_sc_hd__buf_1
xbuf3 b3 0 0 vddd vddd d3 sky130_fd_sc_hd__buf_1
xbuf4 b4 0 0 vddd vddd d4 sky130_fd_sc_hd__buf_1
xbuf5 b5 0 0 vddd vddd d5 sky130_fd_sc_hd__buf_1
xbuf6 b6 0 0 vddd vddd d6 sky130_fd_sc_hd__buf_1
xbuf7 b7 0 0 vddd vddd d7 sky130_fd_sc_hd__buf_1

* SLICERS WITH THEIR DACS
* Clocks are held low through 50 ohm, so every StrongARM sits in reset.
rclk clk 0 50
xs_e_up ctle_p ctle_n clk d0 d1 d2 d3 d4 d5 d6 d7 idac0 q0 qb0 vdd 0 rx_slicer
xs_e_mid ctle_p ctle_n clk d0 d1 d2 d3 d4 d5 d6 d7 idac1 q1 qb1 vdd 0 rx_slicer
xs_e_lo ctle_p ctle_n clk d0 d1 d2 d3 d4 d5 d6 d7 idac2 q2 qb2 vdd 0 rx_slicer
xs_e_err ctle_p ctle_n clk d0 d1 d2 d3 d4 d5 d6 d7 idac3 q3 qb3 vdd 0 rx_slicer
xs_o_up ctle_p ctle_n clk d0 d1 d2 d3 d4 d5 d6 d7 idac4 q4 qb4 vdd 0 rx_slicer
xs_o_mid ctle_p ctle_n clk d0 d1 d2 d3 d4 d5 d6 d7 idac5 q5 qb5 vdd 0 rx_slicer
xs_o_lo ctle_p ctle_n clk d0 d1 d2 d3 d4 d5 d6 d7 idac6 q6 qb6 vdd 0 rx_slicer
cw_idac0 idac0 0 10f
cw_idac1 idac1 0 10f
cw_idac2 idac2 0 10f
cw_idac3 idac3 0 10f
cw_idac4 idac4 0 10f
cw_idac5 idac5 0 10f
cw_idac6 idac6 0 10f

.control
set num_threads=1
let supply = @vsup[dc]
set supply = "$&supply"

* SAMPLES
* setseed before reset makes each sample repeatable. The last seed repeats the first, and
* the parser checks that it came out identical.
set samples = ( @SEEDS@ )
set codes = ( @CODES@ )
set count = 0
foreach seed $samples
  setseed $seed
  reset
  if $count = @REPEAT_AT@
    set tag = repeat
  else
    set tag = point
  end

  foreach code $codes
    let c = $code
    let b = floor(c/1) - 2*floor(c/2)
    alter @vb0[dc] = b*$supply
    let b = floor(c/2) - 2*floor(c/4)
    alter @vb1[dc] = b*$supply
    let b = floor(c/4) - 2*floor(c/8)
    alter @vb2[dc] = b*$supply
    let b = floor(c/8) - 2*floor(c/16)
    alter @vb3[dc] = b*$supply
    let b = floor(c/16) - 2*floor(c/32)
    alter @vb4[dc] = b*$supply
    let b = floor(c/32) - 2*floor(c/64)
    alter @vb5[dc] = b*$supply
    let b = floor(c/64) - 2*floor(c/128)
    alter @vb6[dc] = b*$supply
    let b = floor(c/128) - 2*floor(c/256)
    alter @vb7[dc] = b*$supply
    op
    let r0 = v(xs_e_up.refp) - v(xs_e_up.refn)
    let r1 = v(xs_e_mid.refp) - v(xs_e_mid.refn)
    let r2 = v(xs_e_lo.refp) - v(xs_e_lo.refn)
    let r3 = v(xs_e_err.refp) - v(xs_e_err.refn)
    let r4 = v(xs_o_up.refp) - v(xs_o_up.refn)
    let r5 = v(xs_o_mid.refp) - v(xs_o_mid.refn)
    let r6 = v(xs_o_lo.refp) - v(xs_o_lo.refn)
    echo "$tag $seed $code $&r0 $&r1 $&r2 $&r3 $&r4 $&r5 $&r6"
    destroy all
  end
  let next = $count + 1
  set count = "$&next"
end

quit 0
.endc
.end
