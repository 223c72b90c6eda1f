* ctle small-signal and transfer check
.include @CORNER@
.include @CELLS@/rx_pad.spice
.include @CELLS@/rx_term.spice
.include @CELLS@/ctle.spice
.include @CELLS@/bias.spice

* SUPPLIES
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}
Vdd vdd 0 {vdd}

* REFERENCE AND BIAS
Iref vddb iref 100u
Xbias iref ictle idac0 idac1 idac2 idac3 idac4 idac5 idac6 idca vddb 0 bias
Victle ictle ibias 0
Vdac0 idac0 0 0.7
Vdac1 idac1 0 0.7
Vdac2 idac2 0 0.7
Vdac3 idac3 0 0.7
Vdac4 idac4 0 0.7
Vdac5 idac5 0 0.7
Vdac6 idac6 0 0.7
Vdca idca 0 0.7

* SOURCE, PADS AND TERMINATION
Vtxp txp 0 dc 1.2 ac 0.5
Btxn txn 0 v = 2.4 - v(txp)
Rtxp txp padp 50
Rtxn txn padn 50
Xpadp padp inp vdd 0 rx_pad
Xpadn padn inn vdd 0 rx_pad
Xterm inp inn 0 vdd 0 rx_term

* CTLE AND SLICER LOAD
Xctle inp inn outp outn ibias vddc 0 ctle
cw_outp outp 0 150f
cw_outn outn 0 150f

.control
set num_threads=1

op
let vocm = (v(outp) + v(outn)) / 2
let pctle = -i(vddc) * v(vddc)
let iout = i(victle) + i(vdac0) + i(vdac1) + i(vdac2) + i(vdac3) + i(vdac4) + i(vdac5) + i(vdac6) + i(vdca)
let pbias = (-i(vddb) - iout - 100e-6) * v(vddb)
let ictle = i(victle)
print vocm pctle pbias ictle
foreach pin 0.5 0.7 0.9
  alter vdac0 dc = $pin
  alter vdca dc = $pin
  op
  let idac = i(vdac0)
  let idca = i(vdca)
  echo pin $pin
  print idac idca
end
alter vdac0 dc = 0.7
alter vdca dc = 0.7

ac dec 40 1e6 1e10
let h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_dc find h at=10e6
meas ac gain_1g find h at=1e9
let peaking = gain_1g - gain_dc
print peaking

dc vtxp 0.6 1.8 0.002
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas dc vo_small find vout when vin=0.01
meas dc vo_pos find vout when vin=0.27
meas dc vo_neg find vout when vin=-0.27
meas dc vo_inner find vout when vin=0.09
let compression = 1 - vo_pos / (27 * vo_small)
print compression
.endc
.end
