* rx_pad and rx_term review run
.include @CORNER@
.include @CELLS@/rx_pad.spice
.include @CELLS@/rx_term.spice

* SUPPLY
Vdd vdd 0 {vdd}

* SWITCH OPEN
Vpadp padp 0 dc 1.21 ac 0.5
Vpadn padn 0 dc 1.19 ac -0.5
Xpadp padp corep vdd 0 rx_pad
Xpadn padn coren vdd 0 rx_pad
Xterm corep coren 0 vdd 0 rx_term

* TERMINATION ALONE
Vtp tp 0 dc 1.2 ac 0.5
Vtn tn 0 dc 1.2 ac -0.5
Xterm2 tp tn 0 vdd 0 rx_term

* SWITCH CLOSED
Vsp sp 0 1.205
Vsn sn 0 1.195
Xterm3 sp sn vdd vdd 0 rx_term

* OPEN TAP
Xterm4 op on 0 vdd 0 rx_term

.control
set num_threads=1
let w = 2*pi*1e9

op
let rleg_p = (v(padp) - v(xterm.ctap)) / (-i(vpadp))
let rleg_n = (v(xterm.ctap) - v(padn)) / i(vpadn)
let rcore_p = (v(corep) - v(xterm.ctap)) / (-i(vpadp))
let vtap = v(xterm4.ctap)
print rleg_p rleg_n vtap
set rcp = $&rcore_p

ac lin 1 1e9 1e9
let cleg = imag(-i(vpadp)) / (w * 0.5)
let cterm = imag(-i(vtp)) / (w * 0.5)
print cleg cterm

foreach level 1.05 1.2 1.35
  alter vsp dc = $level + 0.005
  alter vsn dc = $level - 0.005
  op
  let iterm = (v(sp) - v(xterm3.ctap)) / $rcp
  let ron = (v(sp) - v(sn)) / (-i(vsp) - iterm)
  echo level $level
  print ron
end
.endc
.end
