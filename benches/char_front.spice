* Jacova characterisation: front-end pulse response and static transfer
.include "@HEADER@"
.include "@NETLIST@"
.include "@RX_SLICER@"
.include "@CHANNEL@"

* SUPPLY AND REFERENCE
vsupply vdd 0 @VDD@
vground vss 0 0
iref vdd iref 100u

* TRANSMITTER
* v(level) is the open-circuit differential level, 600 mV for a +3 symbol. Its dc value
* is swept for the transfer, and its pwl is one +3 symbol on an idle line.
vlevel level 0 dc 0 pwl(0 0 @T_LAUNCH@ 0 @T_RISEN@ 0.6 @T_FALL@ 0.6 @T_FALLEN@ 0)
btxp txp_open 0 v = 1.2 + 0.5*v(level)
btxn txn_open 0 v = 1.2 - 0.5*v(level)
rtxp txp_open txp 50
rtxn txn_open txn 50
xchannel txp txn padp padn channel

* PADS AND TERMINATION
xpad_p padp core_p vdd vss rx_pad
xpad_n padn core_n vdd vss rx_pad
xterm core_p core_n short_core vdd vss rx_term
cw_core_p core_p vss 12f $ 60 um pad to termination
cw_core_n core_n vss 12f
vshort short 0 0
xbuf_short short vss vss vdd vdd short_core sky130_fd_sc_hd__buf_1

* CTLE AND BIAS
xctle core_p core_n ctle_p ctle_n ictle vdd vss ctle
cw_ctle_p ctle_p vss 30f $ 150 um spine to seven slicers
cw_ctle_n ctle_n vss 30f
xbias iref ictle idac0 idac1 idac2 idac3 idac4 idac5 idac6 idca vdd vss bias
cw_iref iref vss 10f
cw_ictle ictle vss 8f
cw_idac0 idac0 vss 10f
cw_idac1 idac1 vss 10f
cw_idac2 idac2 vss 10f
cw_idac3 idac3 vss 10f
cw_idac4 idac4 vss 10f
cw_idac5 idac5 vss 10f
cw_idac6 idac6 vss 10f
cw_idca idca vss 15f

* SLICERS
* The slicers are held in reset, so no kickback enters the pulse response, and the baseline
* is the CTLE output at the operating point, which holds until the launch. Their DACs sit at
* code 128 with the bits tied to the rails.
vclock clock_source 0 0
rclock clock_source clock 50
xs_e_up ctle_p ctle_n clock vss vss vss vss vss vss vss vdd idac0 s_e_up sb_e_up vdd vss rx_slicer
xs_e_mid ctle_p ctle_n clock vss vss vss vss vss vss vss vdd idac1 s_e_mid sb_e_mid vdd vss rx_slicer
xs_e_lo ctle_p ctle_n clock vss vss vss vss vss vss vss vdd idac2 s_e_lo sb_e_lo vdd vss rx_slicer
xs_e_err ctle_p ctle_n clock vss vss vss vss vss vss vss vdd idac3 s_e_err sb_e_err vdd vss rx_slicer
xs_o_up ctle_p ctle_n clock vss vss vss vss vss vss vss vdd idac4 s_o_up sb_o_up vdd vss rx_slicer
xs_o_mid ctle_p ctle_n clock vss vss vss vss vss vss vss vdd idac5 s_o_mid sb_o_mid vdd vss rx_slicer
xs_o_lo ctle_p ctle_n clock vss vss vss vss vss vss vss vdd idac6 s_o_lo sb_o_lo vdd vss rx_slicer
cw_clock clock vss 40f
cw_s_e_up s_e_up vss 4f
cw_s_e_mid s_e_mid vss 4f
cw_s_e_lo s_e_lo vss 4f
cw_s_e_err s_e_err vss 4f
cw_s_o_up s_o_up vss 4f
cw_s_o_mid s_o_mid vss 4f
cw_s_o_lo s_o_lo vss 4f

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
option klu

* OPERATING POINT
op
let ctle_cm = (v(ctle_p) + v(ctle_n))/2
let ctle_offset = v(ctle_p) - v(ctle_n)
echo "ctle_cm_v = $&ctle_cm"
echo "ctle_offset_v = $&ctle_offset"
destroy all

* STATIC TRANSFER
dc vlevel -@SWEEP@ @SWEEP@ @SWEEP_STEP@
wrdata @TRANSFER@ v(level) v(ctle_p) v(ctle_n)
destroy all

* PULSE
tran @TSTEP@ @TSTOP@
wrdata @PULSE@ v(level) v(ctle_p) v(ctle_n)
quit 0
.endc
.end
