Design notes
============

Each note records a failure met while designing a block, with its cause and the fix that went in.
Figures name the run that made them.

Channel
-------

Non-causal loss model
  The loss formulas alone, with a fixed C and a constant loss tangent, gave a response that started
  before the flight delay: a 24 mV precursor (6.5 % of the main cursor) 50 ps ahead of the line
  delay, which no causal SPICE form can follow (the first fit was 11.7 % off). C(f) now follows
  (f/1 GHz)^(-2/pi atan(tan delta)) and the skin term carries a reactance equal to its resistance,
  as a causal line must. R(f) and G(f) keep their form.

Mixed-mode port order
  The legs were joined as [txp, rxp, txn, rxn], which scikit-rf's mixed-mode conversion pairs
  wrongly, so Sdd21 came out as zero and the length solve failed. The order is now
  [txp, txn, rxp, rxn].

Common mode pulled low
  A matched two-port whose DC gain is below one must shunt current. With the 1.2 V bench each leg
  sank 0.76 mA and the receiver sat at 1.162 V. Half of the DC resistance now sits as real series
  resistors at each end and the fitted part has unity gain at DC, so the receiver sits at 1.2000 V.

Length-solve bracket
  At a length scale of 1000 the loss was infinite and the solve broke. The scale is searched up to
  100, with a floor under the magnitude.

Passivity warning
  scikit-rf treats the one-port fit as a reflection and warns where it reaches one at DC. That
  warning is silenced, and channel.py checks instead that the fitted gain never exceeds one.

Front end
---------

Termination spread over corners
  Two 50 ohm legs of res_high_po measure 50.3 ohm at tt but 59.5 ohm at ss_hot, 55.8 ohm at
  ss_cold and 42.4 ohm at ff_cold (``make review-rterm``). The kit's poly sheet corner is about
  +-14 %, the heads add their own spread and res_high_po has a positive temperature coefficient,
  and every poly type in the kit spreads alike. A fixed resistor cannot hold 50 +-5 ohm, so the
  budget is missed at three corners and stands in signoff/pending. A trimmed termination (a
  thermometer of parallel legs set by the logic) is the planned fix.

Short switch too weak at 1.05 V
  A 200 um low-Vt PMOS gave 58 ohm at ss_hot and 62 ohm at ss_cold. It is now 260 um, 47.7 ohm at
  worst, and the pad capacitor was trimmed to keep the leg at 197 fF at tt.

ESD diode models
  The plain diode_pw2nd_05v5 and diode_pd2nw_05v5 models carry a series resistance near 6e-10
  ohm, and the round-off gave +-5 uA errors in the DC solution, which skewed the measured leg
  resistance by 4 %. The _esd variants, with 1.1 ohm, are used instead.

Multiplier ignored on kit resistors and capacitors
  ngspice ignores m and mult on the kit's resistor and MIM subcircuits, so the first termination
  measured 200 ohm instead of 50. Parallel devices are drawn as separate instances. FETs multiply
  correctly.

Bias mirror in triode
  The first PMOS diode, 4/2 um, needed 1.42 V of source-gate voltage and pushed the copying NMOS
  into triode, so the outputs gave 48 uA instead of 100. The PMOS units are now 20/1 um.

Starved CTLE tails
  A 20 um input pair over 2 um tails left the source node at 0.28 V and gave only 2.7 dB of
  peaking. The pair is now 50 um, the tails 44 x 4 um, with 1.15 pF of degeneration.

Slicer and threshold DAC
------------------------

DAC output stuck at zero
  The 1/8 mirror was an NMOS feeding the NMOS unit diode, so both sank current and the unit bias
  sat at 0 V. A PMOS diode and mirror now source 6.25 uA into the unit diode.

Offset from the hold latch
  The NAND hold latch sat directly on the StrongARM outputs, and the stacked NMOS gated by one
  output had a source node that floated or was grounded depending on q. The outputs saw a load
  that depended on the last decision, which gave -23 mV of offset. Isolating inverters now sit
  between the StrongARM and the latch.

Latch kept the old decision
  Both StrongARM outputs dip to about 0.85 V before they split. During the dip both PMOS set
  devices of the NAND latch conducted and coupled the old q back, so a +-2 mV input never changed
  q. The outputs now drive inverters whose trip point lies below the dip, followed by NMOS set and
  reset devices into a small hold latch.

Slow rising q
  A NOR latch with series PMOS gave 440 ps clock-to-q at tt for 2 mV. The NMOS-set latch with
  output inverters brought it to 339 ps and keeps the demux load off the latch.

Hysteresis that was the bench's
  Reading q at the end of evaluation counted slow decisions as the old state, which looked like 6
  to 8 mV of hysteresis at ss_cold and made the DAC curve non-monotonic. q is read just before the
  next rising edge, where the demultiplexer samples it.

Stale measures
  An ngspice measure at a time equal to the stop time fails, and a failed measure keeps its old
  value, so some figures were silently stale. The stop time is past every read point and the
  driver fails on any ngspice error line.

Crowbar current in the DAC power
  DAC power taken from the whole-circuit operating point included crowbar current of the hold
  latch sitting at its metastable point. The bench gives a copy of thr_dac its own supply and sets
  the latch with a nodeset.

Settling at the slow corners
  With a 2 mV input q settles 485 ps (ss_hot) and 516 ps (ss_cold) after the clock against a
  budget of 400 ps, and the common-mode kickback at the CTLE output is 11 to 22 mV. The lane still
  decides correctly because the demultiplexer samples q one clock later. Both stand in
  signoff/pending until a faster output stage is drawn.

Clocking and demultiplexer
--------------------------

TSPC keepers
  Keepers with 1 to 4 um long gates loaded the dynamic nodes and raised the falling clock-to-q to
  372 to 566 ps at ss_cold, and at L = 4 um the flop failed. Leakage at ff_hot holds state well
  past 8 ns, so the keepers were removed (146 ps at ss_cold).

Split that froze
  Cross-coupled inverters on the first stage of clk_buf fought the adjuster output through the
  pass gate and ph0 never toggled. Cross-coupling is kept at the third stage only, which strong
  inverters drive.

PRBS generator in lock-up
  The XNOR PRBS7 of the R1 bench started in its all-ones lock-up state. The bench caught it and
  failed. It is now an XOR register seeded through an OR gate.

x too small
  An extra buffer on CK250 gave x = 0.276 ns at tt. CK250 now passes through the same clkbuf_2
  as CK1G and x is 0.35 to 0.55 ns over the corners run.

Hold at the load flops
  Each load fired after the full tree delay, the retimer's clock-to-q and two inverters, which
  left 0.281 ns of hold at tt against 0.3 ns (``review_r1.tcl`` at tt, code 32). A single
  inverting driver would have moved the RTL capture by 2 ns, driver sizing saved only 15 ps and
  a faster TSPC speeds the shift flops by as much. The retimers now take their clocks from the
  split, ahead of the tree ends (sample0, early180, early0), so the structure is unchanged and the
  hold is 0.492 ns at tt with 0.351 ns of setup. The CK250 sampler moved to sample0 as well,
  because with it left on ph0 the sample-to-even hop had only about 0.08 ns of setup at ss.

Slow rising edge at ss_hot
  ph0 rose in 63 ps at ss_hot against 60 ps, limited by the PMOS of the last two stages. They
  are now 25.2 and 75.6 um (58.6 ps). Removing two tree stages to save power gave 69 to 87 ps at
  tt, because the split cannot drive a fourth stage big enough for a fast tree driver, so the four
  stages stay.

Clock-path power
  The clock path takes 3.2 to 4.6 mW (``clock_delay.tcl`` at code 32) against the plan's
  2.3 mW. The tree loads (about 200 fF a phase) take about 1.3 mW on their own and 60 ps edges
  need a driver about 1.5 times smaller than its load, which adds as much again. The budget stands
  in signoff/pending.

Duty-cycle adjuster
-------------------

Leg below the minimum width
  A 0.41 um leg had no model ("could not find a valid modelname"). Legs are at least 0.42 um.

Code with no effect
  L = 0.5 um mirrors at low current density put so much drain capacitance on the starved nodes
  that charge sharing swamped the mirrored current (0.01 % per step). The mirrors are now
  L = 0.15 um at high density.

Range and grading
  An always-on current of 45 uA gave a 33 % span with under-graded legs, and a larger one gave +-3 %.
  The always-on leg is 55 uA with the grading between the two, and the fixed cell's pull-down is
  0.9 of full so code 32 sits at 50 % at tt.

Bench input buffer
  The bench's own input buffer gave 50.65 % at the adjuster input. It was resized for 50.00 % at
  tt.

Bias settling
  Code 0 read high, and the first step came out negative at the cold corners (-0.071 % at
  ss_cold, -0.186 % at ff_cold), because the bias lines, slowed by their 0.8 pF decoupling, were
  still settling from start-up. A 12 ns warm-up at ff_cold moved code 0 from 26.04 % to 25.67 %
  and left codes 2 and up alone. The bench now waits 10 ns, and the smallest step is positive at
  every corner.

Step twice as large at cold as at hot
  The sum of all 63 steps is 13.7 % at ss_hot and 30.6 % at ss_cold, 20.5 % at ff_hot and 42.6 %
  at ff_cold, so the largest step is 0.79 % at ss_cold, 0.67 % at ff_hot and 2.24 % at ff_cold
  against 0.5 % (``make dca`` at each corner). A starved edge is slow, and its delay is set where
  the next cell's input devices begin to conduct, which follows the threshold voltages and rises
  at cold. Mirroring the leg currents does not remove that. Three changes were tried at tt and
  ff_cold and rejected: weaker input devices collapsed the range, a static inverter after each
  starved stage made the cells non-inverting and walked code 32 to 39 % at ff_cold, and a
  starved stage followed by two static inverters removed most of the temperature dependence but
  left only +-4 % of range, and with larger legs its edges carried over from pulse to pulse. The
  step stays in signoff/pending.

Narrow leg mirrors
  A 0.44 um NMOS leg against the 4.4 um diode at L = 0.15 um carries 63 % of its nominal current
  at tt, 43 % at ff_cold and 53 % at ss_hot, while the PMOS legs carry 104 to 108 %. Grading legs
  by width is therefore not stable over corners. Building every mirror from one unit device and
  setting the ratios by count is the next change to try, together with cascoded legs, so that the
  drain capacitance between the mirrors and the input devices stops sharing charge with the
  starved node.

Measurement code
----------------

Flip-flops one clock late
  An XSPICE d_dff output moves its clock delay plus its rise delay after the clock, and the rise
  and fall delays default to 1 ns, so the behavioural lane read a fixed pattern. Both are 1 ps.

Error inside an open eye
  In the behavioural lane one error appeared at a 1.05 ns launch delay with a 104 mV eye, because
  the ideal slicer sampled 10 to 20 ps before the analog ph0 crossing. Faster output ramps and a
  5 ps step removed it.

Lane bench
----------

Supply lost past the hundredth node
  ngspice reads a node past the hundredth on an instance line as a .param of the same name. The
  lane instance has 192 nodes and the corner header defines ``vdd``, so the lane's supply floated
  and every block drew nothing. The bench names its supply nodes ``supply`` and ``0``.

Set-up time of the kit models
  The kit's combined models keep their binned .model cards inside each transistor subcircuit, and
  ngspice copies them for every instance, so set-up grows faster than the transistor count: 100
  TSPC flip-flops took 30 CPU seconds and 200 took 116, and the lane deck about 140 before any
  analysis. ``set ngbehavior=hs`` shares the cards (3.7 s for 100 flip-flops) but also applies the
  kit's scale option to model parameters, and the tt lane then showed PAM4 levels of +-233 mV
  against +-219 mV in the default mode, with a 111 mV eye against 102 mV. The benches keep the
  default mode and pay the set-up time. The pulse run was shortened to 19 ns, the PRBS run to 12
  preamble and 18 flush symbols, and both use KLU and a 20 ps maximum step, which brought the
  tt lane to about 14 CPU minutes.
