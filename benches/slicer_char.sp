* rx_slicer characterisation: decision time, input load, kickback, power, threshold DAC transfer
.include corner.spice
.include netlist.spice

* SUPPLIES
vsup vdd 0 {vdd}
vdig vddd 0 {vdd}
vbs vbias 0 {vdd}
ibias vbias ibias dc 50u

* CTLE OUTPUT MODEL
* The drive is built from control sources so that one deck serves the static bisection and
* the clocked patterns without a re-parse.
vcm cm 0 dc {vdd - 0.35}
vid vidn 0 dc 0
vamp amp 0 dc 0
vrampp rampp 0 dc 0
vpat pat 0 pwl(0 1 0.9n 1 0.93n -1 1.9n -1 1.93n 1 2.9n 1 2.93n -1 5n -1)
vramp ramp 0 pwl(0 0 1n 0 5n 1)
bdp ip_drv 0 v = v(cm) + 0.5*v(vidn) + 0.5*v(amp)*v(pat) + v(rampp)*v(ramp)
bdn in_drv 0 v = v(cm) - 0.5*v(vidn) - 0.5*v(amp)*v(pat)
rp ip_drv ctle_p 300
rn in_drv ctle_n 300
cp ctle_p 0 150f
cn ctle_n 0 150f
vsip ctle_p inp dc 0
vsin ctle_n inn dc 0

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
rclk clk_src clk_drv 50
vcks clk_drv clk dc 0

* CODE BITS
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0
vb5 b5 0 dc 0
vb6 b6 0 dc 0
vb7 b7 0 dc 0
xbuf0 b0 0 0 vddd vddd d0 sky130_fd_sc_hd__buf_1
xbuf1 b1 0 0 vddd vddd d1 sky130_fd_sc_hd__buf_1
xbuf2 b2 0 0 vddd vddd d2 sky130_fd_sc_hd__buf_1
xbuf3 b3 0 0 vddd vddd d3 sky130_fd_sc_hd__buf_1
xbuf4 b4 0 0 vddd vddd d4 sky130_fd_sc_hd__buf_1
xbuf5 b5 0 0 vddd vddd d5 sky130_fd_sc_hd__buf_1
xbuf6 b6 0 0 vddd vddd d6 sky130_fd_sc_hd__buf_1
xbuf7 b7 0 0 vddd vddd d7 sky130_fd_sc_hd__buf_1

* DAC SUPPLY COPY
* A second thr_dac on its own supply gives the DAC's share of the power.
vdac vdac 0 {vdd}
ibias_copy vbias ibias_copy dc 50u
xdac_copy d0 d1 d2 d3 d4 d5 d6 d7 ibias_copy refp_copy refn_copy vdac 0 thr_dac

* DEVICE UNDER TEST
xdut inp inn clk d0 d1 d2 d3 d4 d5 d6 d7 ibias q qb vdd 0 rx_slicer

* NEXT STAGE
cw_q q 0 10f     $ 100 um route to the demultiplexer
xload_q q 0 0 vddd vddd q_next sky130_fd_sc_hd__buf_1
xload_qb qb 0 0 vddd vddd qb_next sky130_fd_sc_hd__buf_1

* The hold latch starts with q low, so every single decision of the sweep starts alike.
.nodeset v(xdut.xslicer.qi)=0

.options method=gear reltol=1e-4

.control
set num_threads=1
destroy all

let supply = @vsup[dc]
let half = supply/2
set supply = "$&supply"
set half = "$&half"

* THRESHOLD SWEEP
* Each code is settled by the operating point, and each bisection step is one decision from
* reset. q is read just before the next rising edge, where the demultiplexer samples it, so a
* decision that has not resolved before the reset reads as the old state.
let trips = vector(256)*0
set codes = ( 0 64 96 120 121 122 123 124 125 126 127 128 129 130 131 132 133 134 135 136 160 192 255 )
foreach code $codes
  let c = $code
  let b = floor(c/1) - 2*floor(c/2)
  alter @vb0[dc] = b*supply
  let b = floor(c/2) - 2*floor(c/4)
  alter @vb1[dc] = b*supply
  let b = floor(c/4) - 2*floor(c/8)
  alter @vb2[dc] = b*supply
  let b = floor(c/8) - 2*floor(c/16)
  alter @vb3[dc] = b*supply
  let b = floor(c/16) - 2*floor(c/32)
  alter @vb4[dc] = b*supply
  let b = floor(c/32) - 2*floor(c/64)
  alter @vb5[dc] = b*supply
  let b = floor(c/64) - 2*floor(c/128)
  alter @vb6[dc] = b*supply
  let b = floor(c/128) - 2*floor(c/256)
  alter @vb7[dc] = b*supply
  alter @vid[dc] = 0
  op
  let ref = v(xdut.refp) - v(xdut.refn)
  let refcm = (v(xdut.refp) + v(xdut.refn))/2 - v(cm)
  let dacpower = -i(vdac)*supply
  set ref = "$&ref"
  set refcm = "$&refcm"
  set dacpower = "$&dacpower"
  destroy all
  let scaled = $ref*1e3
  echo "figure ref_diff_mv_$code $&scaled"
  if $code = 128
    let scaled = $refcm*1e3
    echo "figure ref_cm_error_mv $&scaled"
    let scaled = $dacpower*1e3
    echo "figure dac_power_mw $&scaled"
  end

  let width = 0.012
  let low = $ref - width
  let high = $ref + width
  let bracket = 0
  let tries = 0
  while tries < 4
    alter @vid[dc] = low
    tran 5p 1.2n
    meas tran qlow find v(q) at=1.15n
    set qlow = "$&qlow"
    destroy all
    alter @vid[dc] = high
    tran 5p 1.2n
    meas tran qhigh find v(q) at=1.15n
    set qhigh = "$&qhigh"
    destroy all
    if $qlow < $half
      if $qhigh > $half
        let bracket = 1
        break
      end
    end
    let width = 2*width
    let low = $ref - width
    let high = $ref + width
    let tries = tries + 1
  end
  if bracket = 0
    echo "error: no bracket for the threshold at code $code"
    quit 1
  end

  let step = 0
  while step < 12
    let middle = (low + high)/2
    alter @vid[dc] = middle
    tran 5p 1.2n
    meas tran qmid find v(q) at=1.15n
    set qmid = "$&qmid"
    destroy all
    if $qmid > $half
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trip = (low + high)/2
  let trips[c] = trip
  let scaled = trip*1e3
  echo "figure trip_mv_$code $&scaled"
  if $code = 128
    set trip128 = "$&trip"
  end
end

* TRANSFER FIGURES
let lsb = (trips[255] - trips[0])/255
let scaled = lsb*1e3
echo "figure lsb_mv $&scaled"
let scaled = trips[0]*1e3
echo "figure range_low_mv $&scaled"
let scaled = trips[255]*1e3
echo "figure range_high_mv $&scaled"
let scaled = trips[128]*1e3
echo "figure offset_mid_mv $&scaled"

let worst = 0
let k = 120
while k < 136
  let dnl = abs((trips[k+1] - trips[k])/lsb - 1)
  if dnl > worst
    let worst = dnl
  end
  let k = k + 1
end
echo "figure dnl_mid_lsb $&worst"

let reversals = 0
let previous = -1
foreach code $codes
  let c = $code
  if c > 0
    if trips[c] < trips[previous]
      let reversals = reversals + 1
    end
  end
  let previous = c
end
echo "figure monotonic_errors $&reversals"

foreach target 0 160 -160 240
  let nominal = 128 + floor(($target*1e-3 - trips[128])/lsb + 0.5)
  echo "figure code_for_mv_$target $&nominal"
end

* HYSTERESIS
* Two-cycle bisection: the first decision is forced high (prior 1) or low (prior 2) by 400 mV
* more input than the second, which is read.
alter @vb0[dc] = 0
alter @vb1[dc] = 0
alter @vb2[dc] = 0
alter @vb3[dc] = 0
alter @vb4[dc] = 0
alter @vb5[dc] = 0
alter @vb6[dc] = 0
alter @vb7[dc] = supply
foreach prior 1 2
  let force = 0.2*(3 - 2*$prior)
  let low = $trip128 - 0.012
  let high = $trip128 + 0.012
  let step = 0
  while step < 12
    let middle = (low + high)/2
    let offset = middle + force
    alter @vamp[dc] = force
    alter @vid[dc] = offset
    tran 5p 2.2n
    meas tran qmid find v(q) at=2.15n
    set qmid = "$&qmid"
    destroy all
    if $qmid > $half
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  if $prior = 1
    let after_high = (low + high)/2
    set after_high = "$&after_high"
  else
    let after_low = (low + high)/2
    set after_low = "$&after_low"
  end
end
let scaled = 1e3*($after_high - $after_low)
echo "figure hysteresis_mv $&scaled"

* DECISION TIME AND CLOCK TO Q
* The read decision sits SIZE mV past the trip point that belongs to its prior state.
foreach size 2 10 200
  foreach prior 1 2
    let force = 0.2*(3 - 2*$prior)
    if $prior = 1
      let target = $after_high - $size*1e-3
    else
      let target = $after_low + $size*1e-3
    end
    let offset = target + force
    alter @vamp[dc] = force
    alter @vid[dc] = offset
    tran 2p 2.2n
    let dyab = v(xdut.xslicer.yb) - v(xdut.xslicer.ya)
    if $prior = 1
      meas tran decide trig v(clk) val=$half rise=2 targ dyab val=-$half fall=1 td=1.0n
      meas tran clock_to_q trig v(clk) val=$half rise=2 targ v(q) val=$half fall=1 td=1.0n
      let level = 0.1*supply
      meas tran settle trig v(clk) val=$half rise=2 targ v(q) val=$&level fall=1 td=1.0n
    else
      meas tran decide trig v(clk) val=$half rise=2 targ dyab val=$half rise=1 td=1.0n
      meas tran clock_to_q trig v(clk) val=$half rise=2 targ v(q) val=$half rise=1 td=1.0n
      let level = 0.9*supply
      meas tran settle trig v(clk) val=$half rise=2 targ v(q) val=$&level rise=1 td=1.0n
    end
    let scaled = decide*1e12
    set decide$prior = "$&scaled"
    let scaled = clock_to_q*1e12
    set clock$prior = "$&scaled"
    let scaled = settle*1e12
    set settle$prior = "$&scaled"
    destroy all
  end
  let worst = 0.5*($decide1 + $decide2 + abs($decide1 - $decide2))
  echo "figure decide_ps_$size $&worst"
  let worst = 0.5*($clock1 + $clock2 + abs($clock1 - $clock2))
  echo "figure clk_to_q_ps_$size $&worst"
  let worst = 0.5*($settle1 + $settle2 + abs($settle1 - $settle2))
  echo "figure q_settled_ps_$size $&worst"
end

* KICKBACK AND POWER
* The pattern alternates the sign each cycle around the code-128 trip point, so q toggles on
* every edge. The DAC current is static and is taken from the copy on its own supply.
alter @vid[dc] = $trip128
alter @vamp[dc] = 0
op
let dacpower = -i(vdac)*supply
set dacpower = "$&dacpower"
destroy all

foreach size 10 200
  let amplitude = $size*1e-3
  alter @vamp[dc] = amplitude
  tran 2p 4.5n
  let kdiff = v(ctle_p) - v(ctle_n) - v(ip_drv) + v(in_drv)
  let kcm = (v(ctle_p) + v(ctle_n) - v(ip_drv) - v(in_drv))/2
  meas tran kd2max max kdiff from=2.12n to=2.88n
  meas tran kd2min min kdiff from=2.12n to=2.88n
  meas tran kd3max max kdiff from=3.12n to=3.88n
  meas tran kd3min min kdiff from=3.12n to=3.88n
  meas tran kc2max max kcm from=2.12n to=2.88n
  meas tran kc2min min kcm from=2.12n to=2.88n
  meas tran kc3max max kcm from=3.12n to=3.88n
  meas tran kc3min min kcm from=3.12n to=3.88n
  meas tran q2 find v(q) at=3.15n
  meas tran q3 find v(q) at=4.15n
  meas tran supply_current avg i(vsup) from=1n to=4n
  meas tran clock_charge integ i(vcks) from=2.1n to=2.5n
  let toggles = (q2 gt $half) + (q3 lt $half)
  let kick_2 = 0.5*(abs(kd2max) + abs(kd2min) + abs(abs(kd2max) - abs(kd2min)))
  let kick_3 = 0.5*(abs(kd3max) + abs(kd3min) + abs(abs(kd3max) - abs(kd3min)))
  let kick_diff = 0.5e3*(kick_2 + kick_3 + abs(kick_2 - kick_3))
  let kick_2 = 0.5*(abs(kc2max) + abs(kc2min) + abs(abs(kc2max) - abs(kc2min)))
  let kick_3 = 0.5*(abs(kc3max) + abs(kc3min) + abs(abs(kc3max) - abs(kc3min)))
  let kick_cm = 0.5e3*(kick_2 + kick_3 + abs(kick_2 - kick_3))
  let slicer_power = 1e3*(-supply_current*supply - $dacpower)
  let clock_cap = 1e15*clock_charge/supply
  echo "figure pattern_toggles_$size $&toggles"
  echo "figure kick_diff_mv_$size $&kick_diff"
  echo "figure kick_cm_mv_$size $&kick_cm"
  echo "figure slicer_power_mw_$size $&slicer_power"
  echo "figure clk_pin_ff_$size $&clock_cap"
  destroy all
end
alter @vamp[dc] = 0

* INPUT CAPACITANCE
* Charge into inp over two whole cycles, ramped less flat, over the change of v(inp). Run with
* inp on the deciding side (+50 mV) and on the losing side (-100 mV).
foreach side 50 -100
  let offset = $side*1e-3
  alter @vid[dc] = offset
  alter @vrampp[dc] = 0
  tran 5p 4.2n
  meas tran flat_charge integ i(vsip) from=2n to=4n
  set flat_charge = "$&flat_charge"
  destroy all
  alter @vrampp[dc] = 0.05
  tran 5p 4.2n
  meas tran ramp_charge integ i(vsip) from=2n to=4n
  meas tran vstart find v(inp) at=2n
  meas tran vstop find v(inp) at=4n
  let cin = 1e15*(ramp_charge - $flat_charge)/(vstop - vstart)
  echo "figure cin_ff_$side $&cin"
  destroy all
end

quit 0
.endc
.end
