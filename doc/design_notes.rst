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

Link model
----------

Launch choice preferred a narrow opening
  The first rule scored each open phase by the smaller of its height over the best height and
  its nearer closure over half the width of its own opening. An isolated 40 ps opening then
  scored 1.0 at its centre and beat a 290 ps opening that was 20 % lower
  (``tests/test_model_eye.py``, wide plateau against a sharp peak). Taking the timing term over
  half the widest opening fixed that case, but on the tt record a 110 mV peak 45 ps inside the
  left closure set the height scale, and the chosen instant sat 204 ps from the left 1e-12 edge
  of the bathtub and 93 ps from the right. The rule now maximises the opening times the nearer
  timing margin, which gave 146 and 151 ps at tt with a 71 mV eye instead of 77 mV.

Pulse record shorter than the channel's tail
  The first synthetic record was 14 ns long, but the channel's flight delay is about 9.4 ns, so
  the record ended 4 ns after the main cursor with the tail still at 2 mV (0.8 % of h0), and the
  model took everything beyond as zero. The generator now writes 24 ns. A transistor pulse run
  that stops 14 ns after launch has the same fault (a scratch tt run ended 4.2 ns after its
  252 mV peak at 1.36 mV), so ``python3 -m model`` prints a line whenever a record ends above
  0.5 % of its peak.

Logic
-----

Reset test blind at time zero
  The first reset test held rst_n low from its declaration, which makes no edge in Icarus. The
  flops then took their first clock with an unknown reset and ran their data branch, and a word
  register with its reset removed still read 0 after reset. The test now asserts rst_n 1 ns into
  the run. With the word and cause registers left without reset it counts 36 unknown bits.

PRBS lock carried into RUN
  The checker already locks in LEVELS, where the nominal thresholds decide the data well, so RUN
  could pass on its first cycle before any word decided at the RUN thresholds had arrived. This
  was found while writing the RUN check, not in a run. The sequencer now holds the checker
  unlocked for the first 8 cycles of RUN and passes only on a lock after them. A smoke run with
  the data scrambled in RUN then ended in ERROR with cause 9.

Logic bench
-----------

Bench over its CPU budget
  The first Verilator bench took 10.8 CPU s to train once on the synthetic nominal tables, about
  200 s for the case list against 120 s. Half of it was noise. During DCC every DAC sits at code
  128, so all seven slicers are within a few mV of the idle input and each CK250 cycle needs 56
  Gaussian draws over the 11 ms of the search. The bench now uses the polar form of Box-Muller
  with two 32-bit uniforms from each 64-bit draw, presents the demux4 outputs and the monitor
  from the clock processes, polls STATUS every 8 cycles and is compiled with -O2. A training
  run takes 4.4 to 7 CPU s. A scratch run of 1e6 draws after the change gave a mean of -0.0001,
  a variance of 1.00005 and 15.82 % above one sigma.

Field count from $sscanf
  Verilator's $sscanf returns -1 instead of the count of converted fields when a trailing %s finds
  the end of the line, so a good line and a line with a field missing both gave -1. This was
  found in a scratch test before the first table run. The bench now splits each line itself and
  checks every field's characters before converting it.

Threshold DAC matching
----------------------

Seven gains from seven mirror chains
  Each DAC copied its 50 uA leg through a 1/8 NMOS mirror of 1/1 um devices and a 2/1 um PMOS
  mirror before reaching its unit diode. Under mismatch at tt (``benches/dac_mc.tcl``, 40 seeds)
  the LSBs of the seven DACs spread by 5.55 % (sigma), and a +-160 mV threshold set by the RUN
  rule landed up to 39.0 mV off its midpoint (12.9 mV rms). The small mirrors are gone. The leg
  now feeds a diode of 512 of the 0.5/8 um units that make the sources, so the unit current is
  fixed by count.

Diode alone not enough
  With the unit diode the spread was 1.29 % (9.5 mV worst threshold error). What remained came
  from the bias legs, 20/1 um PMOS of about 0.9 % each, and from the 0.35 um wide loads, also
  about 0.9 % each. Loads of res_high_po 1.41 um wide and 62 um long, 14.5 kohm as before, gave
  1.11 % (10.0 mV).

Bias legs too short
  The remaining spread was the bias legs. Every bias PMOS is now a unit of 50/4 um at 25 uA,
  two to each DAC and dca leg and four to the diode and the CTLE leg. Vsg stays near 1.3 V and
  the CTLE current moved by under 1 % (``make review-ctle``). The spread is 0.54 % with 5.7 mV
  worst threshold error (1.6 mV rms) over 160 thresholds.

Reference common mode spreads further
  The wide loads carry relatively less head resistance, which spreads less over the corners, so
  refp and refn now sit 54.0 mV below vdd - 0.35 V at ss_hot and 66.3 mV above it at ff_cold
  (``slicer_char.tcl``), where they sat 41 mV below and 59 mV above before. The CTLE output
  moves with its own poly loads, and against the CTLE output of ``make review-ctle`` the
  reference now differs by 14 mV at worst (ss_cold), against 11 mV before. LSB, range, DNL and
  the decision time hold at all five corners, so the loads were kept.

DAC Monte Carlo bench
---------------------

Every Monte Carlo sample alike
  The corner header's ``.option seed=1`` reseeds the generator each time ``reset`` parses the
  deck again, so ``setseed`` had no effect and every sample drew the same mismatch. The DAC
  bench drops the option and calls ``setseed`` before each ``reset``. Its last sample repeats the
  first seed, and the parser fails unless the two agree exactly and all other seeds differ.

Characterisation decks
----------------------

DAC sweep through the whole front end
  A ``.dc`` sweep of all 256 codes on the seven rx_slicer copies of the front-end deck took 78 CPU
  seconds at tt (0.3 s a code), because every code step re-converged the front end and all seven
  DACs. One DAC on its bias mirror now has its own deck, and the code steps in Gray order so that
  a single bit changes between points. The sweep takes 3 to 5 s.

Trip points between the measured codes
  A monotone cubic through the seven trip points (codes 0, 43, 85, 128, 171, 213, 255) missed an
  inner point by 2.5 mV when that point was left out, because the threshold pair's gain falls by
  about 1.5 % towards both ends of the range. The thresholds now come from a quintic in refp - refn,
  which meets a left-out point within 4 uV at tt.

DCA settling from an operating point
  Each code run from its own operating point drifted for about 10 ns: the adjuster's bias
  decoupling moves from its DC value to its switching average with a time constant near 3 ns,
  9 ps of high time at code 0 and 40 ps at code 63 (tt). Stepping the codes in one transient
  instead left the first pulse after each step about 1 ps off, since the switched legs kick the
  bias (up to 5 ps at ss_cold). The deck now steps the codes in order, 5 ns each, reads the last
  of four pulses and fails a code whose last two pulses differ by more than 0.05 %.

Per-decision operating points in the bisection
  Each bisection step of the trip deck is a fresh transient, and its operating point needs gmin
  stepping (about 0.8 s at tt), which neither node sets on the latches nor more iterations
  avoided. The bracket is therefore centred on 1.08 times refp - refn and the bisection stops at
  10 steps (at most 50 uV), so the deck runs 12 transients.

Trip-deck clock too slow at ss_cold
  The trip copies were first clocked by a kit clkbuf_4, whose edge on seven slicer clocks took
  about 0.5 ns at ss_cold, so the slicers never resolved before the clock fell and no bracket was
  found. The copies are now clocked through the lane's own split and tree driver (clk_buf), which
  also moved the outer trip points at tt by about 6 mV against the slow edge.

DCA steps at a 20 ps time step
  At ss_cold the DCA deck with a 20 ps maximum step showed 1 to 2 ps of pulse-to-pulse scatter, and
  code 0 failed the 0.05 % settling check. At 10 ps the scatter is under 0.2 ps, and code 0 now
  settles 12 ns before the first step.

Crossed corners
---------------

Leg capacitance at slow and hot transistors
  The leg reached 208.2 fF at x1 (ss, -40 C, typical R and C), 209.0 fF at x3 (ss, 125 C, low R
  and C) and 200.5 fF at x6 (tt, 125 C) against 200 fF (``make review-crossed``). The capacitor
  corner is not the cause, since x3 has the kit's low capacitors. The junctions are. In a copy of
  the netlist, removing the two ESD diodes took 58.5 fF off at tt and 63.4 fF at x1, and the pad
  plate and termination grew by another 6 fF at x1. The switch cannot give anything back, because
  its Ron at 1.05 V is already 47.7 ohm at x1. Halving the diode area (25 to 12.5 um2, in the
  copy only) gave 168.4 fF at tt, 177.1 fF at x1 and 170.9 fF at x6. We propose that change in
  ``cells/rx_pad.sch`` once the pad's ESD current has been checked at the smaller area, since the
  project states no ESD rating.

Termination above 55 ohm at fast and cold
  x4 (ff, -40 C, high R and C) gave 55.97 ohm a leg against 50 +-5 ohm. It is the same spread of
  the fixed poly as at ss_hot and ss_cold, with the sheet's temperature slope on top (49.2 ohm at
  x5, 50.3 at tt, 52.6 at x6). The trim already proposed for the locked corners covers it.

CTLE peaking spread wider than its window
  Peaking at 1 GHz ran from 6.01 dB at x2 (ff, 125 C, 1.71 V, low R and C) to 9.19 dB at x4 (ff,
  -40 C, 1.89 V, high R and C), against 6 to 9 dB. The R/C corner moves it most: at cold fast
  transistors the low corner gives 6.77 dB (ff_cold) and the high corner 9.19 dB (x4), while the
  ss corners differ by only 0.3 dB over temperature. The degeneration's R and C set both gm Rs
  and the zero, so re-centring cannot fit a 3.2 dB spread into 3 dB, and x2 sits on the lower
  edge already (DC gain -1.93 dB against -2 dB). We propose taking the tail current from a
  constant-gm reference built on the degeneration's own poly, so that gm Rs stops following the
  sheet, and running the crossings again. A register-selected step of degeneration capacitance
  is the fallback.

Split skew between ph0 falling and ph180 rising
  The clock path puts ph180's rising edge 50.0 ps after ph0's falling edge at x1, 23.8 to 37.3 ps
  at the other crossings and 32.8 ps at tt (``benches/clock_delay.tcl`` at code 32, also run at
  tt and ss_cold for comparison, 49.9 ps there), against 10 ps. The locked corners miss as well,
  so the cause is in the cell, not in the crossing. Both edges come from the same adjuster edge.
  ph0 falls through pull-downs in its last two stages and ph180 rises through pull-ups, and the
  tree drivers rise more slowly than they fall (48 against 40 ps at tt, 53 against 42 ps at x1).
  The cell couples the two paths at the sample stage and leaves the d and ph stages uncoupled.
  We propose adding the cross-coupled pair at the last stage and setting the P/N ratio of the d
  and ph stages for equal rise and fall delay at tt.

DCA step at cold with typical transistors
  The largest step is 1.149 % at x5 (tt, -40 C) against 0.5 %, where tt at 27 C gives 0.458 %.
  x1 (0.796 %) and x4 (2.225 %) repeat ss_cold and ff_cold to within 0.02 %, so the R/C corner
  barely bears on the chain, and x2 (ff, 125 C, 1.71 V) gave 0.552 %, below ff_hot's 0.672 %.
  It is the threshold-voltage dependence already noted for the cold corners, and x5 shows that
  temperature alone is enough. No new fix is proposed beyond the unit-device legs.

Locked-corner misses repeated at the crossings
  The slicer's q settles 518 ps after the clock at x1 and 488 ps at x3 against 400 ps, and its
  common-mode kickback is 12.0 to 21.4 mV against 5 mV at every crossing. The clock path takes
  3.60 mW at x5 and 3.95 mW at x6 against 2.3 mW. These are the causes already listed for the
  locked corners, and the crossings add nothing to them. The differential kickback (4.9 mV at
  x1) and q settling at x6 (383 ps) pass with little margin.

CTLE equalisation
-----------------

Over-equalised pulse with a slow tail
  At code 32 the model eye on the old CTLE was 70.7 mV at tt and 41.5 mV at ss_cold, with
  sum|h_k|/h0 of 0.268 and 0.327. The pulse had a first post-cursor of -39 mV (tt) and -67 mV
  (ss_cold) against h0 of 252 and 317 mV, followed by a positive tail of 2 to 3 mV a UI that
  decayed over about ten UI. One zero near 280 MHz boosted too much around 1 GHz and left the
  channel's slow skin-effect tail in place, and at ss_cold the high R and C corner lowered the zero
  and raised gm Rs together. We added a series R-C branch across the sources (2.1 kOhm, 1.8 pF)
  for a shelf from about 40 MHz and a 0.2 pF MIM load on each output to trim the boost above
  1 GHz. Rs, the loads and the tails then put peaking back inside 6 to 9 dB at every corner.
  Each attempt below is the front deck of the model bench at tt and ss_cold with the rest of the
  record taken from that corner's char.json, plus ``make review-ctle``.

  ======================================  =======  ===========  ===========  =============  ===========
  Attempt                                 eye tt   eye ss_cold  ISI ss_cold  outer ss_cold  peaking
  ======================================  =======  ===========  ===========  =============  ===========
  old (C1 24 um, Rs 480 ohm, 44 units)    70.7 mV  41.5 mV      0.327        317 mV         6.1..8.6 dB
  C1 20 um                                83.6 mV  74.4 mV      0.269        275 mV         4.8..7.3 dB
  shelf only                              119 mV   99.4 mV      0.206        324 mV         6.0..8.4 dB
  shelf and 0.2 pF loads                  135 mV   132 mV       0.136        301 mV         5.0..6.5 dB
  shelf, 0.2 pF loads, C1 22 um           139 mV   147 mV       0.101        284 mV         4.4..5.9 dB
  shelf, loads, Rs 640, RL 410, 48 units  117 mV   102 mV       0.227        347 mV         6.0..7.4 dB
  ======================================  =======  ===========  ===========  =============  ===========

Outer level against peaking
  The eye is best with about 5 to 6 dB of peaking at 1 GHz, where the sampled outer level is close
  to the DC level. The 6 dB floor at ff_hot needs more boost, and the corner spread of gm Rs and of
  the zero (1.4 dB of peaking, 1.2 dB of DC gain between ff_hot and ss_cold) carries the extra
  boost into ss_cold, where the first post-cursor is negative and h0 reaches 347 mV against the
  280 mV budget. The DAC still reaches it (423 mV of range at ss_cold). Lowering the gain to fix
  the outer level takes ff_hot under -2 dB of DC gain. The constant-gm tail already proposed for
  the peaking spread would narrow both spreads and let the gain come down.

Training thresholds
-------------------

Searches ending below the half point
  With the first RTL the logic bench left RUN thresholds up to 2.01 LSB from their midpoints
  (tt o_lo, r3_offsets_and_gain e_lo at 1.88 LSB, r4_bottom_pass o_mid at 1.65 LSB), against a
  limit of 1.5 LSB. The trim and level searches keep a bit only when more than half the
  decisions are ones, so each stopped on the last code below the 50 % point, about half an LSB
  low, and the RUN rule rounded every half code up. Both searches now count c and c + 1 once
  more after the binary search and keep the one nearer half, and the RUN rule rounds an odd sum
  of levels to the even code. The level search also counts 127 CK125 cycles a step, eight
  periods of the PRBS7 stream, so every symbol of the pattern is weighted alike.

Midpoints of level means
  The bench measured each threshold against the midpoint of the two level means, while LEVELS
  finds medians. ISI skews the levels, and in the tt tables the -3 level's median sits 4.3 mV
  (1.4 LSB) below its mean on phi0. The bench now takes the median of the noiseless samples of
  each level on its own phase.

Outer levels split at the nominal thresholds
  At ss_cold the +1 level reaches 192 mV and the +3 level starts at 235 mV, while the nominal
  thresholds sit 54 codes (about 174 mV there) from the trim. The top of the inner level was
  counted with the outer one, which pulled both medians down, and the outer thresholds ended 3.5
  to 4.2 LSB inside their midpoints with PRBS errors in RUN (the first RTL missed there by up to
  4.8 LSB against the level means). LEVELS now makes a second pass with the data slicers at the
  RUN codes of the first. With the final searches the ss_cold thresholds stay within 1.17 LSB over
  20 seeds.

Median inside a gap
  Three of the four levels have 32 samples on each phase, and at ss_cold the two middle ones of
  the -1 level lie 5 codes apart. Every code between them counts exactly half, and the search
  settled on the lowest, which left e_mid and o_mid 1.7 LSB low. Each level is now searched
  twice, once for the last code with more than half above and once for the last code with at
  least half above, and the level code is the middle of the two (odd sums to even). LEVELS takes
  21,600 cycles and its time-out is 2^15.

CTLE output common mode
-----------------------

Outputs below the DAC reference
  After the retune for the eye the CTLE outputs sat 104 mV (ff_cold) to 148 mV (ss_hot) below
  refp and refn, which the threshold DACs hold at 1.316 V (ss_hot) to 1.613 V (ff_cold). The
  slicer's threshold pair then runs at a higher overdrive than its data pair, so the
  input-referred step grew to 2.88 to 5.21 mV at the mid code and bent upwards towards the ends of
  the range. We reran the trip deck of ``benches/characterise.tcl`` with its source held at the
  reference common mode plus an offset (-60 to +30 mV). At zero offset the mid-code LSB is 2.99
  (tt), 3.54 (ss_hot), 3.21 (ss_cold), 2.76 (ff_hot) and 2.48 mV (ff_cold), and a positive offset
  straightens the curve. The step of refp - refn itself spreads from 2.34 to 3.32 mV a code over
  the corners, a ratio of 1.42 against 1.40 for the 2.5 to 3.5 mV budget. A CTLE load drop that
  scales with the reference drop therefore leaves ss_hot or ff_cold out of range. The outputs must
  sit above the reference at ss_hot and below it at ff_cold.

Uniform cut of the tail current
  With 35 tail units instead of 48 the outputs sit within 6 mV of the reference at every corner.
  The full records gave eyes of 118.5, 115.0, 108.2, 120.6 and 120.5 mV (tt, ss_hot, ss_cold,
  ff_hot, ff_cold), but the mid-code LSB was 3.55 mV at ss_hot and 2.48 mV at ff_cold, and
  peaking at ff_hot fell to 5.62 dB because gm dropped with the current.

Degenerated tail mirror
  A resistor under each tail (49 or 98 ohm) makes the current fall with the sheet resistance, but
  its PTAT term raises the current at hot, so the ratio of the ss_hot to the ff_cold load drop grew
  from 1.42 to 1.46. A resistor under the mirror diode instead reached 1.40 and pulled the
  ss_cold output 32 mV below the reference. Both were dropped.

Centre-tapped degeneration
  Rs is now split into two halves with a 520 ohm res_high_po from the centre tap to vss, which
  carries about a third of the load current and 22 tail units carry the rest. The tap current is
  the source voltage over a poly resistor, so it falls at ss_hot (high sheet resistance, lower
  source voltage) and rises at ff_cold. Differentially the tap is a virtual ground, so the
  equalisation is unchanged. With 23 units and the old input pair the outputs sat 19 mV above
  the reference at ss_hot and 26 mV below at ff_cold, and the LSB was 2.56 to 3.40 mV, but peaking
  at ff_hot was 5.80 dB. A 90 um pair raised it to 6.31 dB and took the ss_cold eye to 94.6 mV
  with sum|h_k|/h0 of 0.249. A 70 um pair with 325 ohm halves holds 6.10 dB and was kept.

  =========================  ==========  ===========  =========  ========  ===========  =========
  Attempt                    LSB ss_hot  LSB ff_cold  pk ff_hot  eye tt    eye ss_cold  worst ISI
  =========================  ==========  ===========  =========  ========  ===========  =========
  retune, 48 units           5.21 mV     2.88 mV      6.01 dB    117 mV    102 mV       0.23
  35 units                   3.55 mV     2.48 mV      5.62 dB    118.5 mV  108.2 mV     0.210
  tap, 23 units, 50 um pair  3.40 mV     2.56 mV      5.80 dB    115.8 mV  105.9 mV     0.214
  tap, 22 units, 90 um pair  3.42 mV     2.57 mV      6.31 dB    108.9 mV  94.6 mV      0.249
  tap, 22 units, 70 um pair  3.39 mV     2.56 mV      6.10 dB    111.7 mV  99.4 mV      0.233
  =========================  ==========  ===========  =========  ========  ===========  =========

  The LSB is the mid-code step of the characterised curve. The rows with 23 units and with the
  90 um pair come from the front decks with the clock and DCA runs of the retuned records, the
  others from full records.
  In the kept design the local LSB over codes 20 to 235 stays within 2.56 to 3.44 mV at every
  corner, and every corner trains in the logic bench with thresholds at most 1.14 LSB (ss_hot)
  from their level midpoints.

Adjuster layout
---------------

Lone gate contacts under the metal 1 area rule
  The first DRC run of ``layout/dca.tcl`` (``signoff run signoff/dca.toml --only drc``) found 144
  m1.6 errors in the KLayout deck and 432 met1.6 errors in Magic. The kit generator contacts a
  gate at both ends, and on a 0.15 um gate the contact that no wire uses carries 0.067 um² of
  metal 1, under the 0.083 um² rule. Every gate now gets a metal 1 bar on both sides.

MiM capacitors 1 um apart
  The same run found capm.11 errors. The bottom plate of the next capacitor is unrelated metal 3
  and must stay 1.34 um from the capacitor. The capacitors are now 2 um apart.

Small metal 3 pads
  The via3 and via2 stack that takes a capacitor lead to its spine had a 0.44 by 0.4 um metal 3
  pad, and the ``in`` and ``out`` tracks, which meet their drops at one point, were as small.
  Both are under the 0.24 um² rule (m3.6). The stack pad is now 0.5 um square, and a track
  shorter than 0.3 um is widened about its centre, which keeps 0.31 um to the next node.

A rerun that read the previous layout
  The script saved ``dca.mag`` in its run folder and began with ``load dca``, so the second run
  drew a second set of capacitors over the first, which the DRC run reported as via3 errors inside
  the capacitors. The script no longer saves a .mag, and ``make layout`` removes the GDS before
  Magic starts.

Stage nodes on parallel tracks
  In the first extraction (``signoff extract signoff/dca.toml dca``) n1 to n4 carried 7.3 fF of
  wiring each, 1.3 fF of it to the neighbouring stage nodes, because alternate nodes ran on two
  parallel metal 3 tracks and each inverter's gate and drain drops ran 0.16 um apart. Each
  inverter now has its p device over its n device, drains on the second strip, and all stage
  nodes share one track. n1 to n3 now carry 5.0 fF and n4 4.2 fF, of which 0.75 fF is to each
  neighbouring node.

Duty-cycle loop bench
---------------------

CK1G held high for the whole run
  The first curve run (``benches/dcc.tcl`` at ss_hot with a 45 % input) saw a single ph0 edge.
  The pulse width was computed in seconds and then written with an ``n`` suffix, so CK1G stayed
  high after its first edge. The width is now computed in nanoseconds, and the measurement fails
  when a window holds fewer than two whole periods.

Run time of the loaded clock path
  With the eight load slicers, their 32 shift flops, two threshold DACs for the references and
  64 kit buffers on the control lines, a 6 ns run at ss_hot cost 49 CPU s, of which about 22 s is
  ngspice's expansion of the netlist before the operating point. A 20 ps step limit saved a
  quarter of the time but moved the spacing by up to 0.5 %, so the 10 ps step stays. The static
  control lines now switch at the rails from sources, the slicer references come from a source
  behind the CTLE's load resistor, and KLU gives the same spacing 15 % sooner. A whole run still
  takes 172 to 227 CPU s at the slow corners against the 120 s planned (about 110 s for the
  curve, 80 s for the final run and 3 s for the search).

Edge movement with the CK250 phase
  On the committed chain at ss_hot the spacing at a fixed code moved by up to 0.23 % from one
  period to the next, repeating every CK250 period, so no code passed the 0.05 % settling check.
  The retimer's data and the monitor's kickback load the split. The curve run now holds CK250 and
  CKASYNC low, where each code settles to 0.02 %. The final run keeps every clock running and
  compares the means of its last two CK250 periods, and it prints the spread within the last one
  (0.19 % at ss_hot with a 45 % input).

Bias settling at code 0 and code 63
  With 6 ns windows, code 0 at ss_cold moved by 0.059 % between its last two periods and code 63
  by 0.09 %. The first window is now 10.7 ns and the others 7 ns.

Search that stops off target
  At ss_hot with a 55 % input the committed chain gives 50.63 % at code 0, so the search ends in
  ERROR with cause 1 at code 0. The bench was first run with the search's exit status passed
  through bash, which hid its CPU time and failed the bench. The status is now read from a line
  of its own, and the bench goes on to the transistor run and prints ``search_cause``.

Duty-cycle adjuster, steering DAC
---------------------------------

The notes below come from quick decks of the chain alone at codes 0, 1, 32, 62 and 63 (ideal
control sources, the bench's input buffer and load, 100 uA into ibias), unless they name the dca
bench.

Side B switches that never closed
  With kit ``pfet_01v8`` diodes at L = 1 um, pb sat 1.43 V below vdd at tt (a 4 um diode at
  32 uA), so MSB, whose gate sits at 0 V, stayed off and every d<k> on side B fell to 0 V. The
  chain moved by 2.8 % over the whole code range. The PMOS diodes, mirrors, P starving devices
  and MSB are now ``pfet_01v8_lvt``, which puts pb at 0.79 V at tt.

Range that hung on the starving current
  With 8 um P and 4 um N starving devices at 48 uA the range was 2.8 %, because the drain
  capacitance of sp<k> and sn<k> dumps onto the stage node before the starved current takes over.
  At 2 to 3.2 um the range was 55 % at 15 uA, 23 % at 24 uA and 7.5 % at 36 uA, and moved about
  as steeply over corners. The starving devices now stay narrow at 28 to 36 uA, and the range is
  set by the base of each side instead: 160 units against 64 switched ones keep the side current
  within 17 % of its middle value.

MSB starved of headroom at ss_cold
  At ss_cold pb fell to 0.66 V, and a 1.5 um MSB with its body at vdd passed under one unit, so
  d0 sat at 0.085 V and the legs on side B lost current. The side diodes are now 9.6 um wide,
  which puts pb at 0.71 V and d0 at 0.69 V there with a 1 um MSB.

PMOS trip point at slow corners
  With standard input PMOS devices the range was 39 % at ss_cold and 8 % at ff_hot, because a
  falling stage node must pass the magnitude of Vtp (about 1 V at ss_cold on a 1.71 V supply) before the next
  PMOS conducts. LVT input PMOS devices (0.84/0.35 um) brought the spread to 27.5 % at ss_cold and
  12.0 % at ff_hot, with the largest step 0.51 % at ss_cold.

Code 32 off centre
  Code 32 read 53.5 % at tt and 56.9 % at ss_cold. Cell 1 sees the sharp input, which shortens its
  N edge (47 ps mid to mid against 88 ps in the later cells) more than its P edge (50 against
  66 ps), and the rising path carries that N edge. The fixed cell now pulls down with 25 uA and
  pulls up with 46 uA, and code 32 reads 50.7 % at tt (dca bench). The centre still moves with
  process, to about 48.4 % at ff_cold and 52.0 % at ss_hot (quick decks), which costs range on
  one side.

Kick of a code edge held on d<k>
  A rising ctl<k> kicked d<k> from 0.90 V to 1.42 V, and a standard MSA, with its source near
  0.96 V, had too little overdrive to drain it, so the unit current went into d<k> for about
  1.5 ns before it reached side A. MSA is now ``nfet_01v8_lvt``, and d<k> settles in 0.3 ns.

Codes read before they settled
  The dca bench first held each code 4 ns with the clock 0.2 ns after the code change, and its
  last whole pulse left 1.8 ns before the next code, so it read each code 2.2 ns after the change
  and the last two periods differed by 0.15 % at tt. The clock now leads by 0.5 ns and codes are
  held 5 ns. At tt the last two periods still differ by up to 0.056 % at codes 1 to 11, against
  0.05 %, so the bench fails there. After a step the first period dips by about one step, from
  the kick of the switch gates on pa and pb, and the rest follows with a time constant near 1 ns at
  tt and 2 ns at ss_cold. Twice the current in the NMOS diodes with 8 fF in place of the 32 fF
  capacitors gave the same tail in a quick deck, so the side and NMOS diodes are not its cause,
  and the cause is still open.

Bench run at the five corners
  ``signoff sim signoff/jacova.toml dca --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`` on the
  schematic failed its settling check at tt, ss_hot, ss_cold and ff_hot and passed at ff_cold. The
  figures below are read from the kept waveforms with the check set aside, except at ff_cold.

  ======== ========= ========== ============ ============== =================
  Corner   Step (%)  Up (%)     Down (%)     Code 32 (%)    Last two (%)
  ======== ========= ========== ============ ============== =================
  tt       0.266     8.04       6.52         50.72          0.056
  ss_hot   0.320     10.71      6.58         52.04          0.117
  ss_cold  0.505     15.05      12.18        51.78          0.113
  ff_hot   0.226     5.01       6.94         48.93          0.051
  ff_cold  0.220     4.68       7.87         48.41          0.032
  ======== ========= ========== ============ ============== =================

  Every sweep is monotonic (smallest step 0.139 % at tt). The range up misses at the ff corners
  and the step misses at ss_cold, because the range still spreads by 2.3 times over process and
  code 32 moves from 48.4 % (ff_cold) to 52.0 % (ss_hot). The run took 246 CPU seconds at ff_cold.

Code 32 moved by mismatch
  ``signoff sim signoff/jacova.toml dca --corner tt --samples 2 -j 2`` (the nominal run and seeds
  1 and 2, with the kit's mismatch switched on in the header) gave code 32 at 44.43 % and 52.53 %,
  against 50.72 % without mismatch. The largest step stayed at 0.325 % and 0.322 %, and both sweeps
  rose at every code, but seed 1 left 1.98 % of range up and seed 2 5.13 % down. The bench's own
  input buffer and the kit buffers also carry mismatch in these runs, and their share of the
  offset has not been separated. Both runs failed the settling check (0.060 % and 0.056 %) and
  were read with it set aside.

Clock split and duty-cycle monitor
----------------------------------

Tree driver out of balance
  With two equal inverting paths cross-coupled at the d stage, ph180 still rose 8.9 ps (tt) and
  14.4 ps (ss_cold) after ph0 fell (``clock_delay.tcl``, code 32), because the 27 um NMOS of the
  tree driver fell faster than its PMOS rose. A cross pair on the tree ends (16.8/6 um) only
  brought ss_cold to 12.9 ps. With a 19.5 um NMOS the skew was -0.2, -6.7, +5.4 and -6.7 ps (tt,
  ss_hot, ss_cold, ff_hot), but ph0 fell in 61.8 ps at ss_hot, and at 21 um ph180 still fell in
  60.2 ps there. The driver is now 79.2/22 um. The skew moves by about 11 ps between ss_hot and
  ss_cold, because the NMOS loses more than the PMOS when hot, so the ratio centres that spread.

Set pulse as long as the phase
  The first monitor latch made its pulses with three inverters of L = 0.5 um. They lasted about
  430 ps at tt, so each pulse still held the latch when the other phase rose, and the monitor read
  50.66 % where the spacing was 56.12 % (``clock_monitor.tcl`` at tt, 50 % input). At L = 0.25 um
  the pulses last 186 ps (tt) and 250 ps (ss_cold).

Outputs resting at the same rail
  In a NAND latch one output moves a gate delay after the other, so q and qb both sit high for
  that delay at every edge. The sampler decided that flat part by its own small imbalance, which
  differs between the two edges, and a latch fed by ideal 550 ps phases read 51.5 % at ss_cold. The
  latch now drives each output with a PMOS from its own pulse and an NMOS from the other pulse,
  with a weak keeper, so every edge has one output rising and the other falling at the same time.
  The same test read 55.01 % at tt.

Sampling pulse too short at ss_cold
  With 250 ps CKASYNC pulses the sampler was reset before it had decided near the flip points,
  and the ideal-phase test read 54.10 % against 55 % at ss_cold. On the whole clock path at
  ss_cold a 0.5 ns pulse still read 54.91 % where the spacing was 55.70 %, while tt agreed within
  0.07 %. With 0.9 ns pulses, and the decision read after the pulse, the ideal-phase test read
  54.97 % (1.5 ns pulses gave 55.03 %). The bench now uses 0.9 ns, and the lane's CKASYNC is high
  for 5.3 ns.

Samples the bench lost
  The first bisection deck stopped placing samples after 25 decisions and ran on to the end of
  its transient. Each new stop now follows a ``delete all``, and a small deck took 40 stops in a
  row that way. The same deck also took a settled 0 (dcm_q at -0.2 uV) for a missing decision,
  so a decision is now missing only below -0.5 V.

Monitor bracket too narrow at ss_cold
  At ss_cold the sampler decides about 240 ps after the CKASYNC source edge, so the first up
  bracket (250 ps before the latch crossing) held no flip and the deck stopped. The bracket now
  starts 350 ps before the crossing and ends 50 ps after it.

Pin spacing that had not settled
  The first model bench with the redesigned adjuster (``signoff sim signoff/jacova.toml model
  --corner tt``) stopped in the characterisation: code 1's last two pulses differed by 0.326 %,
  and in that run the spacing was still rising by 0.5 to 1.8 ps a period at the end of each 5 ns
  code. The same pin measurement on the previous adjuster (``characterise.tcl --only dca`` at tt)
  settled every code within 0.007 %. The hold per code is left at 5 ns, and the adjuster's
  settling stays with that cell.

Adjuster layout, LVT devices
----------------------------

Standard devices where the schematic has LVT ones
  Once the schematic used ``pfet_01v8_lvt`` for every PMOS but the end inverter and
  ``nfet_01v8_lvt`` for MSA, ``signoff extract signoff/dca.toml dca`` on the previous script
  failed LVS on the device kinds, because every transistor came from the standard generators.
  The size table now names the kit device of each row, and the script stops on a length under
  the kit minimum (0.35 um for ``pfet_01v8_lvt``), which the generator would silently raise to
  0.35 um. The generated LVTN implant needed no extra shapes, and both DRC decks pass with it.

Widths divided as integers
  With MSP5 at 9 um on 2 fingers and MSN5 at 50 um on 4, the next extraction found 8 um and
  48 um in the layout. Tcl divided the whole widths of the table by nf as integers. The table
  values are now converted to floating point when they are read.

Tall MSN5 fingers on the stage nodes
  In the same run (``signoff run signoff/dca.toml --only drc,lvs,pex``) the 12.5 um fingers of
  MSN5 set the height of the whole n row, so the drops from the stage node track down to MIN1 to
  MIN5 grew. n1 to n3 carried 6.5 fF of wiring in place of 5.1 fF, 1.2 fF of it to each
  neighbouring node. MSN5 is now folded into fingers of 5 um, the height of MREF (5 fingers
  where the schematic has 2), and LVS matches it after merging the parallel fingers.

Duty-cycle adjuster, doubled unit current
-----------------------------------------

Settling tail that is not numerical
  The tt bench deck, cut to codes 0 to 12 (72 ns), was rerun with reltol 1e-4, vntol 1 uV,
  abstol 1e-13 and a 2 ps maximum step. The last two periods of codes 1 to 12 still differed by
  0.049 to 0.056 %, against 0.048 to 0.056 % with the bench settings, and no duty moved by more
  than 0.04 %. The tight run took 238 CPU seconds against 61, so the deck keeps its accuracy.

Side node pa after a code step
  Per-period means of the bias nodes in the cut deck showed ibias still to 0.02 mV and pb at its
  new value within one period. A rising ctl<k> kicks pa up by 1.6 mV (the channel charge of MSA
  and MSB, which reaches pa through d<k>), and pa then falls to a value 1.2 mV below the old one
  with a time constant near 1.2 ns at 40 uA. na follows pa with a further pole near 0.7 ns. On
  side B the kick goes the way of the step, which is why pb looked fast. Three changes were tried
  on the cut deck at tt:

  * CPA and CPB at 2 by 2 um (8 fF): last two periods 0.046 to 0.059 %, no gain, so the MIM
    capacitors are not what loads pa.
  * MMA and MMB at 9.6 um with MNA and MNB at 4 um: 0.055 to 0.065 %, worse, because the larger
    mirror gate loads pa.
  * Twice the unit current (MREF 100 um, 0.5 uA a unit, 80 to 112 uA a side) with the side diodes
    at 19.2 um, so pa and pb sit where they did: 0.023 to 0.031 %. MSP1 to MSP4 keep 5.5 um and
    their current, MDF and MSN5 scale with the reference.

  With the larger mirrors on top of the doubled current, na fell by 28 mV and the step at tt grew
  to 0.29 %. MNA and MNB at 3.5 um restore na, and that set (0.021 to 0.031 %) is the one now in
  the schematic. It also cuts the mirror mismatch, because MMA and MMB are 9.6 um2 in place of
  2.8 um2 and MNA and MNB 3.5 um2 in place of 1.15 um2.

Bench run with the doubled unit current
  ``signoff sim signoff/jacova.toml dca --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 2`` on the
  schematic passed at tt, ff_hot and ff_cold and failed its settling check at ss_hot (code 3,
  0.070 %) and ss_cold (code 3, 0.055 %, the only code above 0.05 %). The ss figures below are
  read from the kept waveforms with the check set aside. The bench prints no CPU time when it
  fails.

  ======== ========= ========== ======== ========== ============ ============ =======
  Corner   Step (%)  Least (%)  Up (%)   Down (%)   Code 32 (%)  Last two (%) CPU (s)
  ======== ========= ========== ======== ========== ============ ============ =======
  tt       0.303     0.191      7.95     8.16       49.88        0.031        262
  ss_hot   0.349     0.276      10.65    8.28       51.23        0.070        n/a
  ss_cold  0.545     0.384      14.58    14.44      50.48        0.055        n/a
  ff_hot   0.252     0.186      4.92     8.43       48.19        0.026        220
  ff_cold  0.254     0.204      4.73     9.70       47.54        0.017        218
  ======== ========= ========== ======== ========== ============ ============ =======

  The slow corners still settle too slowly, and the step at ss_cold grew from 0.505 to 0.545 %,
  because the old sweep read each code before its step had finished. Code 32 now spans 47.5 to
  51.2 %, so the range up still misses at both ff corners. The first tt run took 262 CPU seconds,
  over the 240 s limit, and a rerun of tt took 210, so the CPU time moves by about 20 % with the
  load on the machine.

Code 32 moved by the inverter NMOS devices
  ``signoff sim signoff/jacova.toml dca --corner tt --samples 2 -j 2`` gave code 32 at 43.41 %
  (seed 1) and 51.57 % (seed 2) against 49.88 %, close to the 44.43 % and 52.53 % of the smaller
  mirrors, so the mirror chain was not the cause. A static deck at code 32 with the seed 1 header
  reproduces 43.42 %. Setting the ``mult`` parameter of a group of instances to 1e6 removes their
  mismatch and leaves their nominal current, and with it the shift fell from -6.47 % to:

  * -0.42 % with every inverter device of the chain matched,
  * -0.47 % with only MIN1 to MIN5 and MNO matched,
  * -6.37 % with only MIP1 to MIP5 and MPO matched,
  * -6.18 % with MSP1 to MSP5 and MSN1 to MSN5 matched,
  * -6.10 % with MREF, the diodes, the mirrors and the legs matched (MBA, MBB and MBF kept
    theirs),
  * -6.73 % with the bench's input buffer and load matched.

  The 0.42/0.15 um input NMOS devices (13 mV of threshold spread) set the centre. Four times
  their area (0.84/0.3 um) moved the nominal centre to 54.5 % and gave shifts of -4.9 and +3.3 %
  for seeds 1 and 2, because the larger gate also slows the starved edge that drives it. This
  has not been solved in the schematic.

Duty-cycle loop bench on the steering-DAC adjuster
--------------------------------------------------

The first three notes come from bench runs and quick decks of the adjuster and split on one
netlist of cells/dca.sch. The ten ``signoff sim`` runs named below used a later resizing of the
same schematic.

Pulses lost inside the adjuster
  At ss_hot with a 45 % input, codes 0 to 12 gave no ph0 edge at all, and the adjuster output
  (dca_out) was already flat. Its fourth cell carried 20 % high pulses at code 0, which the
  fixed cell swallowed, so the split and the trees were not the cause. At ss_cold with a 55 %
  input, code 0 read 71 % and code 6 already held the output high. The bench now reads only the
  last three and a half periods of each window, leaves out a code that loses pulses there if it
  lies at an end of the curve, and says so in the table and in ``curve_lost_codes``. It fails
  when a lost code lies between kept ones, when fewer than three codes are kept, or when the
  kept duty does not rise with code. The table follows the end segments beyond the kept codes.

Codes that did not settle in their window
  With 7 ns holds and steps of about ten codes, the spacing still moved by up to 1 % a period
  at the end of each window at ss_hot. After a step the duty dips for two periods, then settles
  with a time constant near 1.5 ns, and an eight-code step (15 % at ss_hot) needs 16 to 18 ns to
  come within 0.05 %. Code 0 after start-up still drooped by 0.05 % a period at 15 ns. The curve
  now holds nine codes (0, 8, ... 56, 63), the first for 18 ns and the others for 20 ns.

Curve on a lighter deck
  The loaded clock path cost about 110 CPU s for the curve alone. The curve now runs on the
  input buffer, adjuster and split with the retimer flops on the split taps and each tree end
  lumped into 156 fF (92 fF of gate charge of four slicers and sixteen shift flops, measured at
  ss_hot, and 64 fF of wire). A 30 ns run of that deck costs 11 CPU s. The final run keeps the
  loaded clock path and 20 ns of settling, and ``table_duty_pct`` against ``spacing_pct`` shows
  the difference between the two decks at the code found.

Adjuster reference of 50 uA in the lane
  Near 50 % the curve rose by 1.9 % a code at ss_hot and 2.2 % a code at ss_cold (50 % input),
  against 0.35 to 0.55 % in the dca bench, and pulses were lost at the ends. The dca bench feeds
  100 uA into ibias, while the lane, the characterisation and this bench take it from the bias
  block, whose idca leg was two 25 uA units. A code 32 deck at ss_hot read 80.6 % at dca_out with
  the bias block and 52.0 % with 100 uA, and the operating point gave 48.7 uA into ibias. Every
  current of the adjuster follows ibias, and its gain goes as the inverse square of the current,
  so half the reference gave about four times the step. The idca leg of ``cells/bias.sch`` is now
  four units (97.5 uA at ss_hot), as the adjuster was sized for. The pulses lost above came from
  the same cause.

Duty-cycle adjuster, settling with the layout wiring
----------------------------------------------------

The notes below come from the dca bench deck cut to codes 0 to 12 (72 ns) with 100 fF from pa
and pb to vdd and 70 fF from na and nb to vss, the wiring expected from the re-planned layout,
unless they name the bench run.

Kick of a code edge held on pa
  With the wiring the cut deck of the previous schematic read 0.072 % at ss_hot (0.070 %
  without it) and 0.067 % at ss_cold, so the wiring is not what holds the codes back. An AC
  probe on pa at ss_hot (code 1, with the wiring and without the MIM capacitors) gave 2.9 kohm
  and a pole at 136 MHz. pa carries about 400 fF against the 0.33 mS of MDA at 64 uA: 102 fF of
  MDA gate, 51 fF of MMA, 74 fF of MSP2 and MSP4, the 100 fF of wiring and the junctions of the
  base and the legs. A rising ctl<k> lifts d<k> to about 1.23 V. MSA, with its source near
  0.9 V and its body at vss, has a threshold near 0.7 V, so the kick drains into pa over about
  1 ns. pa first rises by 0.2 to 0.4 mV and only then falls to its new value, and the duty
  barely moves in the first two periods after a step. Trials at ss_hot (worst pair of last
  periods):

  * CPA, CPB, CNA and CNB removed: 0.070 %.
  * MDA, MMA and MSP1 to MSP4 at half width, same ratios: 0.094 %, with a step near 0.5 %,
    because the wiring and junctions do not scale with the gates.
  * MMA and MMB at 19.2 um with MNA and MNB at 7 um (twice the NMOS diode current): 0.074 %.
  * MDA and MDB at 38.4 um alone: the chain current halves, and the output gave fewer than two
    pulses in the first window.
  * Twice the unit current (MREF 50 um, 1 uA a unit, 160 to 224 uA a side) with MDA and MDB at
    38.4 um, so pa and pb stay within 6 mV of where they were: 0.041 %, and 0.038 % without the
    MIM capacitors. pa then settles with a time constant near 0.7 ns in place of 1.1 ns.
  * The same with MMA and MMB doubled as well: 0.037 %, not worth the extra 100 uA.
  * The same with MSA at 1 um: 0.053 %, because the wider switch adds to the kick.
  * The same with MSB at 0.5 um: 0.032 %, but d0 fell to 0.06 V at ss_cold, so the units on
    side B left saturation and code 0 moved by 3 %.

  The schematic now has the doubled unit current with MDA and MDB at 38.4 um and no MIM
  capacitors on pa, pb, na and nb. MBF is cut to 28 units and MSN5 to 12.5 um, so the fixed cell
  keeps its 28 uA and 25 uA. With the wiring the cut deck reads 0.038 % at ss_hot, 0.019 % at
  ss_cold and 0.015 % at tt. The two sides now draw 384 uA in place of 192 uA, about 0.35 mW
  more at tt. At code 0 on ss_cold d0 sits at 0.25 V (0.60 V before), so MSB and the units on
  side B have less headroom left, and that has not been checked under mismatch.

Bench run with the doubled unit current and no decoupling
  ``signoff sim signoff/jacova.toml dca --corner ss_hot,ss_cold,tt,ff_hot,ff_cold -j 2`` on the
  schematic, without the wiring, passed the settling check at every corner.

  ======== ========= ========== ======== ========== ============ ============ =======
  Corner   Step (%)  Least (%)  Up (%)   Down (%)   Code 32 (%)  Last two (%) CPU (s)
  ======== ========= ========== ======== ========== ============ ============ =======
  tt       0.310     0.242      7.15     10.00      48.62        0.007        327
  ss_hot   0.373     0.292      9.88     10.02      50.03        0.029        262
  ss_cold  0.515     0.362      12.37    15.71      48.59        0.029        273
  ff_hot   0.282     0.218      4.43     10.79      46.83        0.008        316
  ff_cold  0.285     0.217      3.66     12.40      45.67        0.002        269
  ======== ========= ========== ======== ========== ============ ============ =======

  The settling is fixed, but code 32 moved down by 1.2 to 1.9 % at every corner, so the range up
  fell to 4.43 % at ff_hot (from 4.92 %) and 3.66 % at ff_cold (from 4.73 %). The units now
  carry twice the current density of MREF's 5 um fingers, and pa, pb, na and nb sit 4 to 6 mV
  from their old values at tt, which probably leaves the variable cells a few percent slower
  against the fixed cell. A wider MSN5 should move code 32 up, but its width has not been
  re-chosen or run. The step at ss_cold stays above
  0.5 %. Every bench run took more than 240 CPU seconds with the machine loaded (load average
  near 6), against 210 to 262 s for the previous schematic.

Adjuster layout, compact bases
------------------------------

Side tracks beside other nets
  The first plan with compact bases (each base in two rows of unit fingers facing a drain channel,
  ``signoff run signoff/dca.toml --only drc,lvs,pex``) still put 188 fF on pa and 183 fF on pb.
  Magic extractions of the same script with parts of the wiring left out showed three causes. The
  pa track ran 0.4 um from the vss track of the switch dummies over the whole array, each MSA drop
  ran 0.18 um beside its drain line (32 fF of d<k> in all), and the CPA and CPB leads ran about
  80 um under the chain between vdd leads (26 fF on each side). pa and pb now run over the centres
  of their switches and take each switch through a via stack, and the capacitors were moved under
  the end of the legs. That brought pa to 125 fF and pb to 133 fF.

Side nodes above 100 fF
  The same partial extractions split pa into about 43 fF for the base, 41 fF for the switch row
  (200 um of track, 64 via stacks and the crossing control and drain lines), 30 fF for the diode,
  mirror and starving gates in the chain, and the rest for the spine and CPA. Of the base share,
  14 fF is the coupling of the 80 drain strips to their own gates and sources, which any drawing
  of 160 units carries. A drain track in a channel with metal 2 drops cost the same 43 fF as a
  track over each row. Tracks on metal 4 over the rows saved 7 fF on each side, and spreading the
  chain tracks saved 3 fF. With the final schematic (wider side diodes, no MIM capacitors) pa
  carries 117 fF and pb 121 fF, so both stay about 20 % over the target.

Duty-cycle adjuster on its extracted wiring
-------------------------------------------

Chain that stopped on the extracted netlist
  The first lane run with the drawn adjuster (``signoff sim signoff/jacova.toml lane --corner
  ss_cold``, commit f585f47) stopped because ph0 never crossed mid-supply, and the dcc bench kept
  no curve code at ss_cold. A code 32 deck at ss_hot (bias block, clkbuf_2 input, split with
  lumped tree loads) gave 53.5 % at dca_out on the schematic and a flat output on the extracted
  netlist: n1 swung 0.02 to 1.46 V, n2 0.80 to 1.66 V and n3 only up to 0.27 V. Removing the
  extracted capacitors of the chain nodes alone (about 5 fF of wiring on each stage node and 3 fF
  on each starved rail) brought the full swing back, and the device lists of the two netlists
  agree device for device. The starved edges had been sized against the gate load alone, which
  the wiring doubles, so a 500 ps pulse no longer crossed four starved stages.
  The starving devices are now four times wider (MSP 22/1, MSN 12/1, MSP5 36/1, MSN5 72/1), the
  inverters twice (MIP 1.68/0.35, MIN 0.84/0.15, MPO 4, MNO 2.8) and each base 128 units instead
  of 160, which restores the gain lost to the higher starving current. Quick decks of the
  extracted netlist with those widths and a 50 % input read 40.9, 53.3 and 66.6 % at codes 0, 32
  and 63 at ss_hot, 32.1, 51.2 and 70.8 % at ss_cold, 40.7, 49.1 and 57.4 % at ff_cold, and
  40.4 and 50.6 % at codes 0 and 32 at tt. A 55 % input at ss_hot code 63 still passed 77.2 %. The range up at
  ff_cold is then about 7 %, and the mean step at ss_cold about 0.6 %, so the spread of the gain
  over process still sets which of dca_step and dca_range_up can be met.

Monitor deck and load clocks at the end codes
---------------------------------------------

Pauses the monitor deck missed
  The first complete ``clock_monitor.tcl`` decks stopped in two ways. At ss_cold with a 55 %
  target ngspice failed with "measure find(AT) out of interval", because the pause sat at the
  read instant, which is passed on with six digits and can land just before it. At tt the 55 %
  deck passed over a pause set with ``stop when time =`` and ran on to the end of its transient.
  We did not trace why that stop was missed. The deck now pauses with ``stop when time ge`` 20 ps
  after the read instant, which fires at the first step from that time on, and the six decks at
  tt and ss_cold then took every pause. The bisection was also cut from 12 to 10 steps a flip
  (0.04 % resolution), so a deck samples 57 cycles in place of 67.

Sweep targets set by a fixed offset
  The deck set the 45 and 55 % points by shifting the CK1G duty by the offset of the 50 % run,
  but the adjuster moves the spacing by about 1.4 times the input step at tt and 1.9 times at
  ss_cold. The 45 % target came out at 42.4 % (tt) and 37.0 % (ss_cold). At 37.0 % the monitor
  read 0.148 % high. The later inputs are now stepped by the missing spacing over the gain of the
  runs so far. The 45 % points were rerun with a 45 % CK1G (45.30 % at tt, 45.42 % at ss_cold),
  and the whole deck has not been rerun with the new targets.

Monitor reading high at ss_cold below 50 %
  At ss_cold the reading sits above the spacing by 0.036 % (54.5 %), 0.037 % (55.4 %), 0.108 %
  (45.4 %) and 0.148 % (37.0 %), so the 45 % point misses the 0.1 % limit. At tt every point from
  42.4 to 56.1 % agrees within 0.060 %. The spacing itself moves by 0.10 % from cycle to cycle
  over the ten cycles it is averaged on. The cause has not been found, and the miss stands.

Load-flop setup at the end codes
  ``review_r1.tcl`` with the new split still failed at code 63 with a 50 % CK1G: setup 0.278 ns
  at tt (spacing 60.6 %) and 0.206 ns at ss_cold (67.5 %) on the final adjuster. The odd load is
  retimed on ph0 while the odd shift register moves with ph180, and the even load the other way
  round, so every percent of spacing above 50 takes 10 ps from the odd setup and every percent
  below takes 10 ps from the even setup (measured from codes 0 and 63 at ss_cold and ff_cold).
  Setup reaches 0.3 ns on both sides only between about 36 and 58 % spacing at ss_cold. Moving
  the retimer taps moves that window without widening it, because setup and hold of one side
  share the 1 ns shift period, so no tap covers the 14 to 28 % that the codes span with a 50 %
  input, and the taps are kept. Once DCC has ended the spacing is held at 50 +-1 %, where the
  worst setup is about 0.37 ns. During the search it passes through the end-code spacings, but
  the demux words are not used before DCC ends. The ss_cold code 0 row also failed with
  9 of its 10 loads counted, which was the record length, and the record is now one CK250 period
  longer.

Slower codes after the wider starving devices
  With the starving devices four times wider, the dca bench on the extracted chain
  (``signoff run signoff/dca.toml``, commit 971db42) failed its settling rule at code 1 by
  0.096 % at tt and 0.177 % at ss_hot, and at ss_cold lost the output pulses at code 61, where
  the low time had become too short. The gates of MSN1 to MSN4 now load na and nb with about
  three times the charge, while MNA and MNB still ran at a quarter of the side current. MMA and
  MMB are now 19.2/1 and MNA and MNB 7/1, which doubles the current and the transconductance of
  the NMOS diodes, and each base is 144 units, which lowers the gain at ss_cold.

Codes that still settle too slowly on the extracted chain
  ``signoff sim signoff/dca.toml dca`` at the five corners (commit 99fbec3, first code 30 ns,
  then 5 ns a code) stopped on the settling rule at tt (code 1, 0.067 %), ss_hot (code 1,
  0.127 %), ss_cold (code 8, 0.051 %) and ff_hot (code 2, 0.051 %). ff_cold settled (0.033 %) and
  gave a largest step of 0.269 %, 5.99 % up and 8.87 % down, in 944 CPU seconds. The same codes
  in the characterisation's clock-path deck still moved by up to 0.151 % between their last two
  periods after 5 ns at ss_hot. The characterisation now holds each code 10 ns, which the lane
  needs. The dca bench keeps 5 ns, because 10 ns would take it to about half an hour of CPU a
  corner on the extracted chain, so the dca rows stay pending. Faster side diodes with less gate
  load on pa, pb, na and nb, or fewer extracted devices in the bases, are the next things to try.

Adjuster bases on wide fingers
------------------------------

The bases MBA and MBB are now 64.44/1 um on 12 fingers of 5.37 um and MBF 12.24/1 um on 2
fingers, each in one row with a dummy finger at both ends. The extracted adjuster holds 325
transistors in place of 621, and 1034 fF of wiring in place of 1273 fF (pa 102 fF, pb 106 fF,
ibias 209 fF). The tt settling deck of the extracted chain (codes 0, 1 and 2) took 40 CPU s
against 82 s for the previous netlist on the same machine load.

Base sized on the schematic form
  The first sizing matched the 144 units at tt within 0.1 % in an operating-point deck of the
  schematic lines (W = 62.28 um, nf = 12). The tt settling deck on the extracted netlist then read
  40.76 % at code 0 against 41.73 %, and a step of 0.387 % against 0.339 %. In its default mode
  ngspice bins a device of nf fingers on its whole W, while Magic writes every finger as a device
  of its own, and the 12 fingers of 5.19 um gave 4 % less current than W = 62.28 um on 12 fingers.
  The units are single fingers in both netlists and do not see this. The bases are now sized on
  the extracted form (MREF as ten 5 um devices), where they match the old bases within 0.1 % at
  tt. The schematic form reads 3.7 % (MBA, MBB) and 1.6 % (MBF) high at tt, about as MREF's own
  nf = 10 reads high there. With these sizes the deck reads 41.70 %, 42.04 % and 42.37 % at codes
  0, 1 and 2, against 41.73 %, 42.07 % and 42.40 %.

Base current no longer follows the units over corners
  In the extracted form the new bases carry 0.83 to 1.25 times the old current at the other
  corners (ss_cold 1.25, ss_hot 1.12, ff_cold 0.88, ff_hot 0.83), because the 0.5 um units move
  with process much more than MREF's 5 um fingers do. The units still set the step, so the swing
  against the base falls at the slow corners and rises at the fast ones, and the chain's standing
  current moves with it. The dca, dcc and lane benches have not been rerun at those corners.

Clock characterisation at ss_hot
--------------------------------

The model and lane benches stopped at ss_hot in CI (commit 5e4a255) with "the steps do not
bracket the decision instant". The clock-path deck pauses, reads the last rising edges of phi0
and phi180, and places the slicer input steps 2 ns later from them. It paused at 3.2 ns, when
each tree had sent its first edge only. On the extracted adjuster at ss_hot that first phi0 edge
leaves 100 ps later than the settled ones (1.393 ns after CK1G against 1.295 ns) and the first
phi180 edge 42 ps early, so every step fell outside the decision instant. The second edges are
still 18 and 10 ps off, the third within 4 ps. The deck now pauses at 5.2 ns, and the same deck
at ss_hot gives decision instants of 39.9 ps (even) and 33.6 ps (odd) after the clock crossing,
each bracketed within 4 ps (``benches/characterise.tcl --only clock``, 102 CPU s).

Adjuster codes held 8 ns
------------------------

A short deck of codes 0, 1 and 2 on the extracted adjuster (12 ns a code) showed how a code
settles. A code step first kicks pa up by 0.8 mV through the switches' gate overlap, while the
settled move is 1.2 mV down, and the duty then settles with a time constant of about 1.3 ns at tt
and 2 ns at ss_hot. With 5 ns holds the bench reads the fourth and fifth periods, which still
differ by 0.067 % at tt and 0.127 % at ss_hot. From the sixth to the seventh period they differ by
0.027 % (tt), 0.036 % (ss_hot), 0.015 % (ss_cold), 0.010 % (ff_hot) and 0.003 % (ff_cold). The
dca bench now holds each code 8 ns.

With the wide-finger bases and 8 ns holds (``signoff sim signoff/dca.toml dca``, commit 51c4d8e)
four corners settled (settle_max 0.006 to 0.034 %), and ss_hot stopped on its jump from code 0
to code 32 with a 55 % input, whose last two periods after 10 ns read 64.410 and 64.531 %. A
jump of 32 codes up moves pa and na by tens of millivolts, and after a slow start its remaining
error falls by a factor of about 0.45 a period. The jump windows are now 16 ns. The rerun at ss_hot
settled (0.010 %).

  ======== ======== ======== ========== ============ =========
  corner   step     step min range up   range down   CPU (s)
  ======== ======== ======== ========== ============ =========
  tt       0.379    0.283    11.33      8.30         502
  ss_hot   0.371    0.281    13.39      **5.88**     503
  ss_cold  0.353    0.254    11.37      6.46         483
  ff_hot   0.456    0.310    10.36      11.70        503
  ff_cold  0.396    0.300    9.31       11.40        530
  ======== ======== ======== ========== ============ =========

Three fixed-seed mismatch samples at tt gave a largest step of 0.380 to 0.457 %
(``signoff sim signoff/dca.toml dca --corner tt --samples 3``).

The control lines were driven by 64 kit buffers. In the settling deck a 1 kOhm source with a
50 ps edge in their place moved the duty by 0.01 % and took 29 CPU s against 53 s, so the bench
now drives them that way.

Input duty gain of the starved chain
------------------------------------

At ss_hot the dcc bench with a 55 % input ended at code 0 with 6.57 % of error (commit 51c4d8e),
because code 0 still gives 55.1 % at the adjuster output (dca bench). The chain amplifies the
input's duty error: from a 45 % to a 55 % input the output at code 32 moves by 15.5 % at tt,
21.8 % at ss_hot, 17.5 % at ss_cold, 15.5 % at ff_hot and 12.6 % at ff_cold. The starved edges are
slow against the 450 ps high time of a 45 % input. A deck at code 32 gave 10-90 % rise times of
300 to 330 ps at tt and 350 to 380 ps at ss_hot on n1 to n4, against falls of 145 to 260 ps, and
at ss_hot n3 peaks at 1.657 V of 1.71 V. A pulse whose edge has not finished when the next edge
arrives is shortened further, so each cell widens the duty error. The curve also sits high at the
slow corners: code 32 with a 50 % input gives 53.6 % at ss_hot, 52.0 % at ss_cold, 51.3 % at tt,
49.2 % at ff_hot and 49.0 % at ff_cold.

Two changes were tried on the extracted netlist with its widths edited, in a quick map of codes
0, 16, 32, 48 and 63 with 45, 50 and 55 % inputs (10 ns a point):

- The P starving devices of all five cells 1.6 times wider. The rising edges speed up, the curve
  centres at ss_hot (50.2 % at code 32) and the gain falls to 1.7, but the range halves (45.6 to
  54.8 % over the codes) because the rising edges carry most of the delay change.
- Half the base fingers, with every starving device 1.5 times wider. The steered fraction and the
  range grow (28.7 % at code 0 to 64.8 % at code 48 with a 50 % input), but the curve turns
  hyperbolic and a 45 % input falls to 7.8 % at code 0.
- Half the base fingers alone. At ss_hot the starved nodes no longer swing fully (n4 between
  0.3 and 1.6 V) and the output pulses break up.

None of them meets the range and the 55 % input together. The next design needs faster starved
edges on both sides with a larger steered fraction, or fewer starved cells each with more swing,
so that the gain from input to output duty stays near 1.

The range down at ss_hot (5.88 % against 6 %) needed only the centre moved. The fixed cell's P
starving device, 1.3, 1.6 and 2.0 times wider in the same quick map, moved code 32 at ss_hot from
53.6 % to 52.7, 52.1 and 51.6 % and at ff_cold from 49.0 % to 48.4, 48.2 and 47.9 %. It is now
57.6/1 um on 8 fingers (1.6 times), and the dca bench on the extracted chain (commit 855009d)
gives the three adjuster rows at every corner:

  ======== ======== ========== ============ =========
  corner   step     range up   range down   CPU (s)
  ======== ======== ========== ============ =========
  tt       0.346    9.12       8.86         325
  ss_hot   0.337    10.56      7.05         304
  ss_cold  0.312    8.88       7.49         323
  ff_hot   0.410    8.17       12.04        306
  ff_cold  0.359    7.63       11.56        326
  ======== ======== ========== ============ =========

The CPU times are those of five benches and three mismatch samples run at once beside a CI run.
A 55 % input at ss_hot still gives 53.6 % at code 0 in the quick map, so dcc_duty stays pending.

Where the chain's duty gain comes from
  The same quick map at ss_hot on the chain with the wider fixed cell (codes 0, 32 and 63 with
  45, 50 and 55 % inputs, widths edited in the extracted netlist) gives the gain from input to
  output duty at code 32 as 2.04. The inverter PMOS of all five cells twice as wide raises it to
  3.4, because each cell then loads the one before it more. The inverter NMOS twice as wide leaves
  it at 2.06 and moves the curve up by 8 %. Every starving device 1.5 times wider lowers it to
  1.5 but shrinks the span to 46.8 to 53.5 %. To bring a 55 % input to 50 % at the slicers at
  ss_hot, with the 1.4 % that the split and trees add there, the curve for a 50 % input must span
  about 38.5 to 58.7 % at ss_hot. Its centre also sits 3.5 % higher at ss_hot than at ff_cold, so
  a span that covers both would put the step at ff_hot near 0.56 %. The centre's drift over the
  corners likely comes from the chain mixing LVT PMOS and standard NMOS, whose strengths move
  apart over the corners; one flavour on both sides is the next thing to try.

CK250 retiming position after the split redesign
------------------------------------------------

The lane bench at ss_cold (commit 51c4d8e) missed the own row clock_x with x = 0.967 ns against
0.85 ns. The symmetric split and the monitor latch had moved sample0, which retimes CK250, later
by up to 0.39 ns, and ``benches/clock_delay.tcl`` at code 32 gave x of 0.80, 1.00, 0.95, 0.71
and 0.65 ns at tt, ss_hot, ss_cold, ff_hot and ff_cold. A kit delay buffer
(sky130_fd_sc_hd__clkdlybuf4s25_1) now follows CK250's input buffer and drives the 100 um run to
the retimer. A delay cell scales with the corner as the clock path does, so it narrows the spread
too: x is 0.55, 0.69, 0.58, 0.49 and 0.43 ns at the trained codes (whole CI run of commit
f957954). The buffer placed at the retimer with only 10 um after it gave 0.1 ns less delay.

Monitor reading at ss_cold
--------------------------

``make review-l1`` on the extracted adjuster (commit 7fcdd06) read the monitor 0.108 % above the
rising-edge spacing at ss_cold with a 46.35 % CK1G, as it had on the schematic adjuster. Each flip
point was bisected 10 times, to 0.39 ps, so the reading alone could be 0.039 % off, and each
bisection step samples a later cycle while the spacing moves by about 0.11 % from cycle to cycle.
The bench now bisects 12 times, to 0.1 ps, where ngspice's six-digit sampling instant stops it,
and the same point reads 0.098 % over. The other five points stay within 0.041 %. The margin at
ss_cold is thin, and the remaining error grows as the spacing falls, which points at the latch's
set and reset paths rather than at the adjuster.

Duty-cycle loop at ss_hot with a 55 % input
-------------------------------------------

Row dcc_duty holds at nine of its ten points and misses at ss_hot with a 55 % input. Three
attempts are recorded, each on the extracted adjuster:

1. Steering-DAC adjuster with the first fixed cell (dcc bench, commit 51c4d8e). The loop ends at
   code 0 with 6.57 % of error, because code 0 still gives 55.1 % at the adjuster output.
2. The fixed cell's P starving device 1.6 times wider, which centres the curve at the slow
   corners (whole CI run of commit f957954). The loop ends at code 0 with 4.549 % of error, the
   best figure so far. The other nine points are within 0.301 %.
3. Quick maps of the chain with widths edited in the extracted netlist (notes "Input duty gain of
   the starved chain" and "Where the chain's duty gain comes from"): wider P starving devices in
   every cell, half the base fingers with wider starving devices, half the base fingers alone,
   wider inverter PMOS or NMOS, and every starving device 1.5 times wider. The lowest input gain,
   1.5, came with a span of only 46.8 to 53.5 %, and none brings a 55 % input within 1 % of
   50 % at ss_hot while keeping the range rows.

The analysis in the second note shows why. The chain's gain from input to output duty is about 2
at ss_hot, so the curve for a 50 % input must span about 38.5 to 58.7 % there, and its centre
sits 3.5 % higher at ss_hot than at ff_cold, so the same span puts the step at ff_hot near
0.56 %, over the 0.5 % of dca_step. With four starved cells, dcc_duty and dca_step cannot both
be met at every corner. A chain with faster starved edges on both sides, or fewer starved cells
with more swing each, and one threshold flavour on both sides, is the way forward.

Duty-cycle loop exit at ss_cold
-------------------------------

The sequencer leaves DCC for WAIT_IDLE only when the monitor's count at the kept code lies
within N/200 of N/2. The dcc bench judged the loop on the split's spacing and let an off-target
end (cause 1) pass, so it could not see a lane that stops in ERROR. At ss_cold a 55 % CK1G needed
the adjuster's whole range down: the search ended at code 0, where the spacing was 50.303 % from
the project's CK1G source and 50.758 % from 100 ohm with 50 ps 20-80 % edges.

Monitor read on transistors
  The dcc bench now reads the monitor at the kept code. The clock path run records the latch
  outputs, and their window over a CK250 period is the latch's reading. One period of the tree
  ends is then replayed into the latch and its sampler, and the two flips are bisected with
  CKASYNC pulses as long as the lane's. The sampler adds -0.012 % at ss_cold and +0.098 % at
  ss_hot with a 55 % input. The logic searches again on the spacing table moved by that offset,
  and the new rows judge where it ends. On the circuit of commit 7279c99 (signoff sim) the
  monitor read 50.291 % at code 0 from the project's source, which leaves DCC, and 50.748 %
  from the slow edge, which stops in ERROR with cause 1. At ss_hot it read 54.595 %.

Monitor deck settings
  Prototype decks on the final run's waveform at ss_cold, code 0, with a 55 % input, settled
  three settings. CKASYNC pulses of 1.5 ns moved the reading by up to 0.06 % against pulses of
  5.26 ns, so the deck uses the lane's pulse and reads the decision after it. The replayed
  waveform thinned to 1 mV read 0.1 % low at a 10 ps step limit, and the full waveform gives the
  same reading at 5, 10 and 20 ps, so every point is replayed. Bisecting each of the four periods of a CK250 period took
  266 CPU s, so the deck bisects one period and the latch windows of all four come from the clock
  path run. The first check that the replayed latch matches the clock path's, at 0.02 %, failed
  by 0.024 % from the two runs' time steps, and it is now 0.05 %. The deck took 49 to 50 CPU s
  in the runs above.

Side B switches at ss_cold
  Each side B switch (pfet_01v8_lvt, source at pb, about 0.71 V at ss_cold) had its body at vdd.
  The 1 V of source-body bias left the unit drains at 0.08 V at ss_cold, code 0, so side B lost
  about a quarter of its steered current (review finding S2). The 64 switches now have their
  bodies on pb, in an n-well of their own with their ring and dummies. The dummies first kept
  their gates on vdd, and LVS counted 80 LVT PMOS devices against 79, because a dummy is dropped
  only when every pin is on one net. Their gates are on pb too. The unit drains now sit at
  0.67 V there, and pb carries 254.5 fF of wiring instead of 106.1 fF. The dca bench on the
  extracted adjuster gives (signoff sim signoff/dca.toml dca, commit bf89096):

  ======== ======== ========== ============ ====================
  corner   step     range up   range down   range down before
  ======== ======== ========== ============ ====================
  tt       0.347    9.10       8.84         8.86
  ss_hot   0.340    10.48      7.05         7.05
  ss_cold  0.325    8.93       9.22         7.48
  ff_hot   0.413    8.08       12.04        12.04
  ff_cold  0.360    7.66       11.54        11.55
  ======== ======== ========== ============ ====================

  With a 55 % CK1G at ss_cold the search now ends at code 3 (spacing 49.933 %, monitor
  49.931 %) from the project's source and at code 2 (50.023 %, 50.015 %) from the slow edge, so
  both leave DCC two or three codes above the rail. At ss_hot with 55 % the spacing at code 0
  is 54.5498 % against 54.5490 %. In an edited copy of the old final run's netlist 148 fF more
  on pb lowered it by 0.031 %, so the body tie alone raises it by about as much.

Bases of unit devices, rejected
  The bases are wide fingers whose current moves against the 0.5 um units over the corners
  (1.25 times at ss_cold, 0.83 at ff_hot). The extracted netlist with each base replaced by 144
  units (m = 144) and the switch bodies on pb spanned 32.98 to 70.61 % at ss_cold and 44.56 to
  56.75 % at ff_hot with a 50 % input, because the side currents then follow the units' own
  spread. The wide bases hold the total current, and they stay.

Duty-cycle loop away from the five corners
------------------------------------------

The dcc, dca and lane benches ran only at the five corners, so no bench ran the loop at tt away
from 1.8 V and 27 C, or with slow transistors at 1.89 V or at room temperature. Rows
dcc_exit_crossed and dcc_exit_crossed_slow_edge now run it at tt, ss and ff (each with its
corner's R and C) at every crossing of 1.71 and 1.89 V with -40, 27 and 125 C. One run of both
rows on the circuit of commit fc5125e (``signoff sim signoff/jacova.toml dcc --corner
tt,ss_hot,ff_hot --at vdd=1.71,1.89 --at temp=-40,27,125 --at duty_in=45,55``, which also ran
the slow edge with a 45 % input) found the fault; the README gives every point's code, spacing
and monitor reading. Every 45 % point trains from both sources, the highest kept code being 60
(ss at 1.71 V), apart from two slow-edge points at tt, 1.89 V where the bench stopped on its
replay check (0.053 and 0.056 % against 0.05 %). With a 55 % input training stops in ERROR
with cause 1 at tt, 125 C and at ss, 27 and 125 C, at both supply ends and from both sources.
At each of them the search ends at code 0, where the monitor reads 50.818 % (tt, 1.89 V, 125 C,
the nearest) to 54.879 % (ss, 1.71 V, 125 C, slow edge). At tt, 1.71 V, 27 C the same input
already ends at code 2 from the project's source and at code 1 from the slow edge.

Where the code-0 duty comes from
  Quick chain decks (the dcc bench's curve deck, held at one code for 30 ns and read over its
  last four periods, on a copy of the extracted adjuster of commit fc5125e) give the spacing at
  code 0 at ss, 1.71 V as 31.26, 39.93 and 48.92 % for 45, 50 and 55 % inputs at -40 C, and
  33.28, 43.66 and 54.53 % at 125 C. Two effects add up. The curve moves up by 3.7 % from -40 to
  125 C, and the chain's gain from input to output duty rises from 1.8 at -40 C to 2.1 at 125 C,
  so a 55 % input needs another 1.9 % of range hot. Most of the rise comes with the kit
  clkbuf_2 input buffer, whose own output duty moves from 49.42 to 50.30 % with a 50 % input:
  with the CK1G source driving the adjuster directly, code 0 rises only from 44.49 to 45.69 %
  with a 50 % input and from 53.25 to 56.24 % with 55 %, while the gain stays 1.75 cold and 2.1
  hot. Without the buffer the whole curve sits about 4.5 % higher, so removing it alone does
  not help. At tt, 1.71 V, 125 C the three inputs give 33.79, 42.70 and 51.90 %.
  On the other side, a 45 % input at code 63 gives only 51.64 % at tt, 1.71 V, -40 C, and at
  ss, 1.71 V the search already ends at code 60 of 63, so the curve cannot simply be moved down.

Three attempts at the cause are recorded, each a set of widths or models edited in that copy of
the extracted adjuster and run in the same quick decks:

1. More adjuster current, 150 uA into ibias in place of the bias block's 100 uA, to speed up the
   starved edges. At ss, 1.71 V, 125 C the chain's gain fell from 2.09 to 1.72, but the range
   fell faster: code 0 gave 38.43 % with a 45 % input and 55.59 % with 55 %, against 33.78 and
   54.65 % with an ideal 100 uA.
2. A larger steered fraction: both bases halved to 72 units and the starving mirrors of the four
   variable cells 1.7 times wider, so the centre current stays and the 64 units move each side
   by 31 % in place of 18 %. The 55 % input at ss, 1.71 V, 125 C fell only to 53.44 %, and the
   span with a 50 % input shrank to 44.91 to 57.51 % there and 41.88 to 55.76 % at ss_cold,
   likely because the wider starving devices dump more charge onto the stage nodes (note "Range
   that hung on the starving current"). A 45 % input then
   reached only 48.78 % at code 63 at ss_cold, so it would no longer train there.
3. One threshold flavour in the cells: the inverter NMOS devices of all five cells as
   nfet_01v8_lvt. At ss, 1.71 V, 125 C the 55 % input gave 56.64 % at code 0 (54.53 % before)
   and the 50 % input 46.86 % (43.66 %), while the rise from -40 to 125 C at code 0 stayed at
   3.6 % (3.7 % before).

Three further decks looked for the seat of the temperature rise. The fixed cell twice as fast
(both its starving devices doubled) moved the 55 % point at ss, 1.71 V, 125 C to 53.76 % and the
rise to 3.5 %. An LVT end-inverter PMOS (9/0.35 um) moved the whole curve up by about 15 % and the
rise to 4.6 %. With only the P edges starved (every N starving device eight times wider) the gain
at ss, 1.71 V, 125 C fell to 1.68, but the span with a 50 % input fell to 12.75 % (45.72 to
58.47 %), and the rise at code 0 stayed at 3.6 %. Neither a faster fixed cell nor the end
inverter's flavour removes the rise, and it stays when only the P edges are starved. No sizing of this chain
tried so far takes a 55 % input to 50 % at 125 C and keeps a 45 % input at -40 C within the same
63 codes at steps of at most 0.5 %. The points above stay unmet and listed. The next design has
to hold the chain's centre and gain over temperature and supply, with an input buffer whose duty
and edges hold over temperature (review finding S1 gives the edge and gain targets).

Offset bench
------------

Whole demultiplexers as slicer loads
  The first deck hung a full demux4 on every slicer, as the lane does. ngspice took 27 s to read
  it and 8.6 s a bisection step, 225 CPU s for the trip points alone at tt. Each slicer now drives
  the first shift register of its demux4, which is the whole load its output sees, and the rest
  of the demux4 is left out. The deck reads in about 7 s.

Ramp read before it arrived
  The first residual run ramped the far end over 16 ns and stopped, and no slicer flipped: the
  channel delays the ramp by 9.47 ns. The bench now reads td from the channel netlist, starts
  the clocks a nanosecond before the ramp reaches the CTLE and runs past its end.

Control vectors named like nodes
  A vector code_e_up in the control script was shadowed by the node code_e_up in every transient,
  so the bisection printed a whole waveform where it meant one code. The control vectors now have
  names that no node has (trial_*, ramp_span).

Trip points from single decisions against the residual ramp
  Each bisection step starts from an operating point and takes one decision a phase, because a
  code step takes the DAC's 7 ns output filter several time constants to settle. On the nominal
  tt deck the bisection puts every trip at code 128.5, but the ramp at the trim codes reads
  +4.09 mV at code 129 (half a code would be about +1.5 mV), +1.63 mV for e_err and +0.33 mV for
  the phi180 slicers at code 128. So a slicer that has decided 0 on every earlier cycle trips 1.3
  to 3 mV higher than one deciding from reset. The trimmed figure is the ramp's, so it carries
  this. The rows have 8 mV of room, so the bisection keeps its single decision.

CPU time over the plan
  A run takes 48.7 and 55.2 CPU s (signoff sim, tt, 27 C, samples 1 and 2) against 30 s: about
  7 s to read the deck, 15 s for the eight trip steps, 6 s for the four gain steps, 4 s for the
  model and the logic's TRIM and 13 s for the ramp. Every operating point needs gmin stepping
  (about 300 iterations, 0.55 s). Newton alone did not converge within 1000 iterations, and node
  sets on the slicer latches did not help. Static devices are bypassed at vntol = 1e-4, which
  halved the transient cost.

Sweep at -40 C stopped after ten runs
  Of the first ten samples at -40 C (make offset-sweep, stopped there for time), five ran. Two
  failed in a bisection step with "Timestep too small" at the initial time point on the pad's
  pw2nd ESD diode (samples 2 and 3), and in sample 7 e_err did not flip below +15.6 mV on the
  ramp at its trim code 129, although its bisection offset was only 4.2 mV. The first needs a
  retry of the step without device bypass, or the pad's _esd diodes. The second is either a
  large history effect in the slicer at -40 C or a bench fault, and is not yet explained.

ngspice crashes in the gain bisection
  The -40 C failures of the first sweep were not the circuit. Samples 2, 3 and 7 passed when the
  same headers were run again in other folders (build/offset2/r1_*), and two of three failed
  again with a longer folder path. ngspice 45 corrupts its heap in some runs of this deck: the
  run dies with a segmentation fault, "corrupted size vs. prev_size" or "free(): invalid size",
  or a transient fails at its initial time point. Valgrind on a cut-down deck (sample 7, -40 C)
  reports an invalid 8-byte read just before a 20-byte block at the start of the first gain
  step, the first transient with the short off. Every crash seen came in the gain bisection or
  later, and a given deck in a given folder fails the same way each time, so a retry in a fresh
  process did not help (samples 3, 7, 8 and 10 of the second sweep failed twice). Passing the
  loaded plan values through strings let samples 8 and 10 pass but not 3 and 7, so it was
  dropped. The cause is not found. The bench now names the crash and fails, and the rows stay
  pending on it.

Sample 7 at -40 C
  The e_err slicer that did not flip below +15.6 mV was the same corruption. The first time step
  after an identical operating point already differed from the rerun by about 1e-11 V, and the
  rerun of that run reads e_err at -0.73 mV at code 129. Three ramp-only reruns at the trim
  codes agreed bit for bit.

Slicer memory
  A ramp up and back down at the trim codes (sample 7, -40 C) shows that the rising trip lies
  about 2 mV above the falling one on six slicers (e_up -0.7 and -2.8 mV, e_lo +1.7 and -0.3 mV,
  o_lo +3.0 and +1.0 mV), so the slicer keeps a memory of its last decision. This is the 1.3 to
  3 mV that the first round saw between the bisection and the one-way ramp. The DAC's refp - refn
  drifts only a few microvolts a decision, so the memory is inside the slicer. We have not
  isolated it. The latch's held state loading the StrongARM outputs through the set and reset
  transistors is the likely path. The bench now ramps up and back, takes the midpoint as the
  offset and prints hysteresis_mv, which was 2.0 to 2.2 mV on the nine -40 C runs that finished.

Longer time steps on the ramp
  With the transient's largest step raised from 10 ps to 50 ps, the slicers toggled at random on
  the ramp, so the 10 ps limit stays. It costs about 5 CPU s for the 9.5 ns of channel delay
  before the ramp arrives. Of the 4.7 s spent on TRIM, 4.0 s is Verilator running DCC's
  12.5 ms ahead of TRIM's 1.3 us. A bench build with fewer DCC samples would save that.

Crash moved by splitting the run
  On a copy of sample 3's deck at -40 C the crash followed the plot handling around the `load`
  of the hand-written plan.raw and codes.raw and the `destroy all` after them, and which line
  avoided it changed with the heap layout. The run is now two ngspice processes with no `load`,
  no `shell` and no `destroy all`. The first (trip.sp) takes the trip points, the zero and probe
  operating points and the gain bisection, and it plans the gain bisection's far-end level and
  start codes in the control language from DAC lines summed during the trip bisection. The steps
  file records that plan, and meas.offset checks it against its own to 1 uV. The bench then
  builds the model tables and runs TRIM, and the second process (ramp.sp) runs the ramp at the
  trim codes, written into the deck as numbers. Only the nodes that are read are saved. The
  -40 C samples 3, 6 and 7 that crashed before now complete (build/offset3/m40_s*). Their trip,
  zero and probe records match the crashed runs digit for digit, and their plans match the
  plan.raw those runs wrote. Samples 1, 2, 4, 5, 9, 11 and 12, which passed before, give the
  same untrimmed figures, and their trimmed figures move by at most 1.23 mV (ramp step 2.5 mV).

Crash not gone
  The whole sweep with the split run (build/offset3/sweep, 125, 27 and -40 C, 20 samples each)
  completed 57 of 60 runs. Three still failed in trip.sp, in the gain bisection: a segmentation
  fault at 27 C sample 19 and -40 C sample 13, and "Timestep too small" at the initial time
  point on the pad's pw2nd diode at -40 C sample 18. The idle case lost sample 3 the same way.
  The same trip.sp of 27 C sample 19, run from another folder, completed with KLU, without KLU
  and without device bypass. A deck run twice from two folders also gives ramp results that
  differ by up to one ramp step, which points to a read of memory that ngspice 45 has not set.
  The deck's paths alone move the failure. The bench fails loudly on every such run. A gain
  bisection in a process of its own is the next step to try.

Rerun of a deck that ngspice kills
  Sample 19's trip.sp also completed when run again by hand in the very folder where it had
  crashed under signoff, so the failure depends on the process's surroundings as well as on
  the deck. The bench now runs a deck that dies (a signal, a heap message or "Timestep too
  small") once more from a copy one folder down, after clearing the steps file it appends to,
  and fails when the second run dies too. It prints the count as ngspice_reruns. In the whole
  sweep of 60 runs (``signoff sim signoff/jacova.toml offset --samples 20 --at
  temp=125,27,-40``, commit 6b5e5e0 with the offset bench) the same three decks died first
  (-40 C samples 13 and 18, 27 C sample 19), each completed on its rerun, and every run met
  the row (trimmed offset 1.79 to 5.54 mV). The idle case lost sample 3 the same way and gave
  8.12 mV on its rerun.

Rerun not enough in CI
  In the project's CI run of commit bcf0c10 the trip.sp of 27 C sample 3 died on both tries with
  "malloc(): invalid next size (unsorted)", and the spec stage failed on it. A clone at the CI's
  own path died the same way on both tries, each time it was run, in the fourth step of the
  gain bisection.

The crash's cause: the channel's lossless line in short transients
  Valgrind on that trip.sp reports an invalid 8-byte read, 16 bytes past a 16-byte block, in the
  fourth 1.32 ns transient of the trip bisection. In the stripped ngspice binary the reading
  routine walks the lossless-line instances and reads the delay-table entry at the table's
  current size; its control flow and field offsets match TRAaccept of ngspice's published
  source. The channel's two ideal lines delay by 9.47 ns, and every bisection step is a fresh
  transient of 1.32 ns, far shorter than that. The same deck cut to five trip steps gives that
  read with the lines and no error with each line replaced by its zero-delay form, a matched
  50 ohm input and a unity copy of its wave (valgrind on both copies). The channel's delay plays
  no part in the offset bench: the far end holds still during the trip and gain steps and ramps
  over 12 ns each way in the residual run. The "Timestep too small" at the initial time point of
  the earlier sweeps came in the same decks and has not been seen since.

  model/channel.py now also writes static_channel, the same legs with each ideal line in its
  zero-delay form. Its pulse response matches the model's, advanced by the line delay, within
  0.17 % (tests/test_channel.py, beside 0.17 % for the delayed channel). The offset bench uses
  it, starts its clocks 0.5 ns into the residual run, and runs each deck once: a crash fails
  the bench. Valgrind on the whole trip and ramp decks of 27 C sample 3 reports no error, and
  the sample completes at the CI's path (trimmed 3.07 mV, against 3.08 mV in the CI run of
  79802c3, where it had not crashed). The untrimmed figures are unchanged, as the trip steps
  start from the same operating points. Against the CI run of 79802c3, in four of the 63 runs one
  slicer trims one code away, and the largest change of a trimmed figure is 2.6 mV (27 C sample
  9), one ramp step. The 63 runs now print the same figures in every folder: the whole CI run of
  commit ced6696, at the CI's path, and the sweep below, in another clone, agree to the last
  digit, where before the same deck gave ramp results up to a ramp step apart between folders.

  The offset sweep's command (``signoff sim signoff/jacova.toml offset --corner tt --samples 20
  --at temp=-40,27,125``, build/offset/sweep) runs both offset rows at each temperature, so the
  +20 mV idle case ran 20 samples at -40, 27 and 125 C as well. All 120 runs completed, with no
  crash. Without the idle far end the trim leaves 4.43, 4.53 and 5.53 mV at worst, and sigma
  before trim is 13.5, 14.7 and 15.3 mV (unchanged). With it the trim leaves 9.53, 9.46 and
  10.70 mV at worst at -40, 27 and 125 C, and 6.92, 8.10 and 8.13 mV on the three 27 C samples
  that the row offset_trimmed_idle holds. The lane, model and characterisation benches still use
  the delayed channel, each in one transient longer than the line delay; valgrind has not been
  run on them.

Logic through the OpenROAD flow
-------------------------------

We take the logic through the stock flow on sky130hd and time it at ss_100C_1v60 and
ff_n40C_1v95 together, with a 5 % early and late derate. The first runs went to CTS and were
read with OpenSTA on the CTS database (build/flow/tryN); the last ones are whole flow bench runs
(build/flow/benchN).

Long paths at the slow corner
  The committed RTL ended CTS with a worst setup slack of -19.47 ns (try1). The worst path, in
  level_search, ran 27 ns through eight chained 10-bit increments of the sample counts, a 32-bit
  distance, its comparison with the distance of c, the median add and the order compare into
  code. prbs7_checker (-10.6 ns), offset_trim (-7.5), duty_search (-7.1) and thresholds (-6.2)
  missed too. Adders mapped to the kit's full-adder cells ripple at about 1 ns a bit at the
  slow corner. ABC_CLOCK_PERIOD_IN_PS = 4000 gave the same netlist, because the flow's ABC
  script carries no delay target, and was dropped.

Arithmetic rewritten, adders left to ABC
  Counts as trees, one signed balance in place of the count above, the off-target test as
  ``|count - N/2| > N/200`` in place of a product and a carry-select error count gave -10.7 ns
  (try4). With ADDER_MAP_FILE empty, so that ABC maps the adders, it was -3.7 ns (try5), and
  with the window limits kept in registers and both candidate medians registered ahead -2.1 to
  -2.8 ns (try6 to try8). ABC then built carry chains of three-input majority and parity cells,
  which take about 0.9 ns each at the slow corner. With those cells dont_use the worst slack was
  -1.9 ns and thresholds met timing (try11). Hierarchical synthesis (-2.5 ns, try10) and
  synthesis on the slow view at 55 % utilisation (-1.8 ns, try9) did not help and were dropped.
  55 % utilisation also overflowed the global router (try15).

A deciding cycle after each count
  A search step decided one cycle after its count met timing in both searches (only the PRBS
  count missed, by 1.42 ns, try12). Every step then took one cycle more, and 13 of the 19
  logic bench cases failed with "lock dropped while words were checked". RUN began later, and
  the bench's STATUS poll met the first RUN cycle, in which STATUS still shows the lock that the
  checker took at the nominal thresholds in LEVELS. The checker's hold drops it one cycle later.
  The deciding cycle was taken out again, and the RTL changes below keep every cycle as it was.

Counts retimed across the capture registers
  capture now hands out the values that its CK125 registers take, and the searches and the PRBS
  checker count them into registers of their own on the same edge: the level match, nibble
  counts of ones, and the wrong bits against both next predictions. The level pair sums that
  the thresholds use and the trim shifts are registered ahead as well. The worst slack after CTS
  was +0.005 ns (try14), so the repairs before routing aim 0.2 ns past zero
  (SETUP_SLACK_MARGIN). The RTL of commit 379944a routed with a setup miss of 0.430 ns (bench2), on the
  path from the sequencer's timer through the checker's hold and the prediction into the
  wrong-bit counts, and with +0.020 ns of hold. Forming both predictions and letting the hold
  choose between them routed with +0.182 ns setup, +0.076 ns hold and no violation (bench3),
  and the logic bench gave the same codes and traces with it; it is now in the RTL. Registering
  the sequencer's time-out comparisons and the level as a one-hot code on top routed at
  -0.052 ns (bench4) and was taken out again.

  The changes keep the logic's behaviour cycle for cycle. The 19 logic bench cases give
  byte-identical codes.txt, trace.txt and bench logs before and after, and a random comparison of
  every changed module with its committed version over 4e6 cycles (three seeds, also with short
  settle and count parameters) found no difference.

Routing run time
  With the platform's 20 % layer adjustment the global router left metal 3 and 4 nearly empty
  (6 % and 10 %), and detailed routing started from 5,023 violations (try16). A 50 % adjustment
  on metal 1 (flow/fastroute.tcl) moved wiring up (metal 3 15 %) and the start fell to 3,697
  (bench1). Each antenna repair after detailed routing repeats pin access, some five CPU minutes
  at this size, so the antennas are repaired once more after global routing with a 20 % margin
  on the ratio (flow/global_route.tcl), which left one repair pass in place of two (bench2).
  Placement at 50 % density with cell padding routed faster but lost 0.7 ns of setup (try18) and
  was dropped. The ORFS KLayout deck found no violation in bench1's GDS (npc.2 among them), so
  conb_1 gets no padding.

Checker hold outside RUN and past the timer's wrap
  Two faults of the logic, found in simulation while the timing fixes were checked, stood on
  the pending list. In RUN's first CK125 cycle STATUS still showed the lock that the checker had
  taken at the nominal thresholds during LEVELS, until the hold dropped it a cycle later. And
  the hold came from the sequencer's 24-bit timer, which wraps after 2^24 cycles of RUN, so it
  came back for 8 cycles every 134 ms and the lock dropped for about 12 cycles each time. The
  hold is now the inverse of a register, settled, which is set after SETTLE_CYCLES of RUN and
  kept for the rest of it, so the checker is held in every state before RUN and a lock always
  means the RUN thresholds. tb/sequencer_test.sv trains the sequencer alone into RUN and runs
  2^24 + 1024 cycles of it in 4.7 CPU s (Verilator). On the previous sequencer it reports the
  hold low in DCC to LEVELS and high again from RUN's cycle 16,777,216; on this one it reports
  nothing. The logic bench runs it as its twentieth case, sequencer_wrap. The other 19 cases
  give byte-identical codes.txt, trace.txt and bench logs. The hold now comes from a flop
  instead of the timer's comparison, which takes the timer off the path into the checker's
  wrong-bit counts: with both changes the flow bench (build/flow/bench5) routed with +0.200 ns
  setup at the slow corner, +0.052 ns hold at the fast corner, the 5 % derate and no violation,
  in 9,440 cells and 3254 CPU s.

Smaller logic
-------------

The logic was halved for CI's time: one trim engine serves the seven slicers in turn, one shared
adder and clamp computes the nominal and RUN threshold codes for a pair of slicers a cycle, and
level_search, the PRBS checker, the duty counter and the sequencer's timer lost width that they
did not use. The flow's own synthesis gives 4,613 cells against 8,624 on the RTL before, and
Yosys with the hierarchy kept gives offset_trim 672 sky130hd cells against 2,810 (127 flops
against 430).

Popcounts from the capture registers
  The first routed run of the smaller logic missed setup by 1.488 ns at the slow corner. Whole
  byte popcounts in level_search and a 7:1 select with a popcount in offset_trim were registered
  straight from the capture outputs, which CK250 launches half a CK125 cycle before the edge, so
  those paths had 4 ns. level_search keeps registered nibble counts again, and offset_trim
  registers only the selected slicer's eight decisions and counts them after the register. The
  same RTL then routed with +0.320 ns setup and +0.076 ns hold in 5,105 cells, on the flow
  settings of the time.

Codes moved by the bench's noise draws
  Five of the 19 earlier logic-bench cases end one code away from the run before the change (L1
  and L2 at ff_cold, whose RUN codes stay equal, a trim code of r4_bottom_pass, L1 of
  r4_top_pass and reset_in_trim, L0 of r8_outer_280), while every corner case keeps its DAC and
  DCA codes. The bench draws noise for every slicer within 8 sigma of its input, and with the
  trim sequential the six waiting slicers sit near the idle input for 1,120 cycles, so TRIM draws
  59,248 normal variates instead of 5,488 and every later draw moves. On noise-free copies of
  every case's tables the old and new RTL give identical codes in all 19 cases, and seeds 1 to
  8 on the old RTL show the same one-code spread.

Stale codes on a LEVELS entry
  ``refining`` stayed set after the second LEVELS pass and after every whole training, so a
  retrain drove the last RUN codes for one cycle on the next LEVELS entry, and the error
  slicer's level code was stale for one cycle in the same way. Both are cleared when LEVELS is
  left. The logic bench's case s8_retrain_levels checks every code in the first cycles after
  the retrain, and gave e_mid 130 where 129 was due on the RTL before the fix.

Error count read across a carry
  The first S7 case placed the carry on the edge of the ERRORS_HI read itself, which still sees
  the old value, so it could not fail. The case now times its reads exactly as the bench's
  register reads do, and the RTL before the fix reads 0x01ff for 0x0100 there.

Flow CPU
--------

The flow bench took 2,991 CPU s on two threads for the 9,440 cells of the logic before it was
halved (flow bench on commit e8e5ce9 on the machine of the CI run below). On the smaller logic
with the same settings it took about 1,300 CPU s, of which pin access ran twice (about 200 s in
the antenna pass after global routing and again at the start of detailed routing) and detailed
routing took about 560 s. The settings now in ``flow/config.mk`` and ``flow/detail_route.tcl``
are:

- one thread, because a second thread cost about 15 % more CPU for the same result
- one free site on each side of every cell, so that pin access takes each cell alone and the
  router meets fewer shorts between neighbouring pins
- detailed routing takes the pin access that global routing kept up to date
  (``-no_pin_access``), and an antenna repair after routing runs its own pin access in the hook,
  because a reroute without it stops on the new diodes
- metal 1 keeps a tenth of its tracks for global routing, which sent the horizontal wiring to
  metal 3 and cut the first pass's metal 1 shorts about four times
- a setup repair margin of 0.1 ns in place of 0.2 ns
- no per-stage metrics and no IR report, which no row reads

With them the bench took 705 CPU s in the whole CI run of commit 50d0cb3, for 5,221 cells with
+0.103 ns setup, +0.104 ns hold and no violation, against the 600 s budget. The runs that tried
to go further, each a whole flow on one thread on the smaller logic:

- with the stock antenna pass after global routing skipped, so that the hook's repair with a 20 %
  margin is the only one and no second check follows, 604 CPU s with the same slack while a CI
  run loaded the machine. This is now the setting. The flow bench on a fresh clone of commit
  9bcbb03 took 568.9 CPU s alone, with +0.103 ns setup, +0.102 ns hold and no violation.
- at 30 % utilisation and 45 % placement density, 742 CPU s, +0.162 ns setup.
- with the repair's TNS phase cut to 20 % and no last-gasp pass, -0.085 ns setup, which fails the
  row.
- with ABC's area script, 5,938 cells and about 667 CPU s.

An antenna repair after detailed routing, which the hook makes where the global router's
estimate fell short, costs 150 to 300 CPU s, so the budget was met with little margin.

Pin access looked for three access points on every pin. That took 72 CPU s on its own and made
every detailed-routing pass slower, because the router had more candidates. The padded cells
never abut, so one access point a pin is enough (``flow/pin_access.tcl`` adds the count to the
stock global-route step, and ``DETAILED_ROUTE_ARGS`` to any reroute). Pin access fell to 25 s and
detailed routing from 197 to 129 s, with one more but cheaper routing pass, and the slack grew to
+0.119 ns setup and +0.106 ns hold with no violation. The flow bench with the settings of commit
80ef770 took 283.6 CPU s alone, against 405.9 s for those of commit 9bcbb03 in the same session, and two runs side by
side gave the same databases and reports. With two access points routing ended on one antenna
violation, and the repair, a second pin access and the reroute cost 129 s more. The same
settings took about 30 % less CPU in that session than in the run of 9bcbb03, so budgets are
compared within one session. In the whole CI run of commit 9e3c3b5 the flow bench took 283.5 CPU s
with the same slack.

Characterisation cost
---------------------

The model bench took 748 to 825 CPU s a run in the whole CI run of commit 50d0cb3, and the lane
bench repeated the same work: about 60 % went to a 64-code duty curve of the extracted adjuster
at 10 ns a code, the clock deck ran at code 32 and again at the trained code, and the CTLE common
mode deck ran twice. The logic's duty search reads only the duty table and comes first in the
training, so the bench now runs the search alone on a curve of seven codes (0, 11, 21, 32, 42,
53 and 63, filled in by a monotone cubic), runs the clock deck once at the code it finds, and
builds the record and the tables at that code. The common mode comes from the front deck's
operating point. Against the full curves of that CI run the interpolation misses by 0.025 % at
most (``tests/test_characterise.py`` holds it to 0.03 % and checks that the search keeps as
good a code), and on commit 9a28c55 the model bench took 128.5 CPU s at tt and 129.6 s at ss_hot.
The clock deck pauses 4.4 ns instead of 5.2 ns and places its steps over four
cycles and 45 ps, with a 15 ps step limit, and the front deck takes a 10 ps step. At tt the
model bench keeps every code, and its eye moves by 0.05 mV. The holds of the seven-code curve
failed twice before they held:

- 6 ns holds with 8-code steps: the last pulses still differed by 0.18 % at tt.
- 10.5 ns holds: a hold that is not a whole number of periods moves the code change against
  the clock, so the parser read a pulse that the next code had already disturbed (0.070 % at
  code 53 at ss_hot). Holds are whole nanoseconds now.
- 10 ns holds with 11-code steps passed the 0.05 % rule at ss_cold but read 0.08 to 0.10 %
  below the one-code-at-a-time curve, because of a slow tail near 4 ns that the rule cannot see.
  The holds are 13 ns, and the curve is within 0.05 % at ss_cold and 0.005 % at tt.

In the whole CI run of commit 9e3c3b5 the model bench took 112 to 132 CPU s a run and the lane
bench 386 to 478 s, of which the PRBS run is about 300 s. At tt 58.8 s of that run is ngspice's
expansion of the kit's device subcircuits (its ``rusage`` on the lane deck of a ``make lane``
run), which grows with the square of the device count: a deck of 1,000 nfet_01v8 instances alone
takes 9.8 s to expand and one of 500 takes 2.6 s.

Duty-cycle loop bench cost
--------------------------

The dcc bench took 169 to 202 CPU s a run, about half in its nine-code curve at 20 ns a code and
half in the 20 ns final run. Parsing alone took 16 to 21 s of the final run, because ngspice's
set-up time grows with the square of the kit's device count (8, 32, 64 and 128 TSPC flops parse
in 0.41, 1.61, 4.33 and 14.87 s). The four slicers and shift chains of each clock tree see the
same input and clock, so the final run places them as one instance with ``m=4`` and four times
one slicer's wire loads: 20.4 s against 44.5 s at ss_hot with a 55 % input, with the same duty error and edges within
0.01 ps. The curve is now a coarse run of codes 0, 24, 48 and 63 at 8 ns, which only places the
crossing of 50 %, and a second run that settles the codes on the 8-code grid within four codes
of it (16 ns a code, 18 ns for the first). The bench fails if the crossing leaves the settled
codes after four runs. On commit eaeebc6 the ten points found the same codes as the CI run of
commit 50d0cb3 with duty errors within 0.0002 %, in 45.5 to 59.5 CPU s a run. The attempts that
did not hold:

- a coarser step in the final run: at 20 ps both phase edges arrive 1.9 to 3.7 ps late, an
  error of the integration that edge interpolation cannot recover (0.3 ps).
- ``trtol=1`` at 20 or 50 ps, or gear at 10 ps: edges 1 to 2 ps off.
- looser tolerances on the curve deck: no gain, because the 10 ps step limit sets the step
  count.
- one curve run with 12 ns holds: the ss_cold curve read 0.03 to 0.04 % low from a slow tail of
  about 3.5 ns, and the ss_cold point at 52.5 % is 0.03 % from choosing the next code.

In the whole CI run of commit 9e3c3b5 the bench took 49 to 65 CPU s a run, with the codes and
errors of the run of commit 50d0cb3.

Adjuster bench cost
-------------------

The dca bench took 233 to 300 CPU s a run in ``signoff/jacova.toml`` and 315 to 372 s in
``signoff/dca.toml``, for 630 ns of the extracted chain at a 10 ps step. The 45 and 55 % windows
are now visited inside the sweep at codes 0, 32 and 63, so no window jumps more than one code,
and the codes are held 7 ns: 506 ns in all, with KLU. On commit 7431e22 the bench took 110.6 to
119.3 CPU s at the five corners, and its figures stay within 0.005 % of those of the CI run of
commit 50d0cb3, except the 55 % reading at code 63 at ss_hot, 71.991 % against 71.945 %: the old window
followed a 31-code jump and was still moving 0.003 to 0.005 % a period when it was read. The
rule that the last two periods agree cannot see such a slow tail (the duty decayed by only
about 0.88 a period after a 32-code jump at ss_cold), and the new plan has no such jump. What
did not hold, on codes 0 to 12 at ss_hot against a 5 ps run:

- a 12.5 ps step: 1.25 times faster, but range_up moved by up to 0.047 % on whole runs, against
  a floor of about 0.025 % that the Newton tolerance sets on any single code.
- a 20 ps step: 0.081 % at worst. Gear at 20 ps: 0.42 %.
- device bypass: about a third less device evaluation, but the duty moved 0.05 to 0.1 %.
- the control lines as Norton sources: no gain, and single codes moved by up to 0.027 %.

The node tolerance (``vntol``) of 1e-3, 1e-4 or the default moved no figure by more than
0.001 %. In the whole CI run of commit 9e3c3b5 the bench took 113 to 120 CPU s a run in
``signoff/jacova.toml`` and 117 to 125 s in ``signoff/dca.toml``.

Offset bench cost
-----------------

The offset bench took 51 to 105 CPU s a run in the whole CI run of commit 50d0cb3. Its deck was
read twice, once for the bisection and once for the ramp, with the trim step between them. It
now runs in one ngspice process: the bisection and the gain steps, then a ``shell`` call back to
``benches/offset.tcl --trim``, which builds the model tables, runs the logic's TRIM and writes
the codes into a script that the same process sources for the ramp. The model tables and the
code check moved into that one step, which saves a Python start. On commit cf50f5f the figures of
40 sample runs and 8 idle runs at 125 and -40 C are the same as those of the old bench to the
last digit, and four runs one after another on one core took 34.6 to 36.6 CPU s against 38.3 to
40.6 s. What did not hold:

- an operating point without gmin stepping. ngspice cannot set a node set inside a running
  process, and a node set written into the deck from an earlier solution converged in 0.154 s
  against 0.24 s but landed up to 0.19 mV away, because each slicer's latch starts from its
  unstable midpoint. A node set on a control-only node or on the channel's line nodes made KLU
  abort the operating point with a message that is easy to miss.
- ``option noopiter``: the same output and no gain.
- a 20 ps step limit on the ramp moved e_mid from -1.72 to -4.20 mV, and device bypass moved
  four slicers by about one ramp step (2.5 mV), so the residual depends on both at the level of
  the 12 mV limit's margin.

About 11 s of each run are bisection transients, 4 s gmin operating points, 14 to 16 s the ramp,
4.6 s parsing and 4 s the logic, of which the duty search before TRIM takes 3.9 s. In the whole CI
run of commit 9e3c3b5 the bench took 28 to 38 CPU s a run, with the figures of the run of commit
50d0cb3.

The slicer's reset equalisers (below) took the bench to 32.6 to 42.9 CPU s a run in the whole CI
run of commit a411559, over its 40 s. The eight first demultiplexer flops are now their input
charge, as in the trip deck: on four runs alone on this machine a run took 28.3 to 29.1 CPU s
against 35.4 to 38.2 with the flops, with the same trip codes. Two of seven residuals moved by
about one ramp step on the sample compared, as the step limit and device bypass did above. In the
whole CI run of commit 59c42de the bench took 25 to 31 CPU s a run.

Trip points on the lane's own load
----------------------------------

The characterisation took the trip points on seven slicer copies with 30 fF on each input, where
the lane's CTLE output carries about 0.3 pF and seven slicers (review finding S4). The trip deck
now puts all seven slicers on a replica of the lane's front end (pads, termination, the CTLE with
its own loads, the spine), the neighbours at RUN codes estimated from the pulse peak and the DAC
sweep, and finds each code by a successive approximation in one transient. It took these steps:

- Seven codes spread over the range gave a table that missed its own points by up to 4.9 mV at
  ss_cold, because the trip steps wherever the tested slicer crosses a neighbour's threshold.
  The codes are measured around the estimated RUN codes, and the table passes through them.
- A trip taken after the search's own previous decision moved by up to 2 mV with the search's
  path at ss_cold. Each test decision now follows a decision 12 mV to one side, and the trip is
  the mean of the trips after a 0 and after a 1.
- The deck then took 88 to 129 CPU s, and the trip-to-reference ratio that placed the estimates
  was fixed at 1.04 while it is 1.06 at tt and 0.955 at ss_cold, so e_err trained outside its
  measured codes at three corners. Codes 0 and 255 now run first and their measured ratio places
  the other codes. Each DAC is its Thevenin equivalent from the DAC sweep, the clock's droop of
  refp - refn is referred out, and the odd slicer of the tested role is moved to another role's
  code during the test.
- At ss_cold a trip still moved by up to about 2 mV with the search's path, code 249 missed the
  table of its neighbours by 1.56 mV against the 1.51 mV bound, and a longer or a second history
  decision did not help. The same deck with reset equalisers in a copy of the slicer brought the
  difference between the trips after a 0 and after a 1 from 0.9 to 5.7 mV down to 0.1 to 2.6 mV
  at ss_cold, so the slicer's own memory was the cause (review finding S6). The slicer now has the
  equalisers (next note), and the table check passes at every corner.
- The seven TSPC flops behind the slicers took 40 % of the deck's CPU time. Taken off the slicer
  outputs and the clocks, they moved whole groups of trips by up to 2.6 mV at ff_cold, because
  the clock edge sets how the data and threshold pairs share the tail current and the flops load
  that edge. Each flop is now its input charge from a rising edge (1.5 fF on the slicer output,
  3.5 fF on the clock), which keeps the trips within 0.9 mV of the deck with the flops at
  ff_cold, at 60 % of the cost.

- Centring code 255's wide bracket between the corners' trip ratios (1.05 times its refp -
  refn) closed it in one pass at ff and saved 5 CPU s at ff_cold, but moved the ss_cold table by
  0.2 to 0.4 mV. The logic's TRIM on those tables then ended one code higher on e_up, e_lo and
  o_lo, and the logic bench placed e_up 2.21 LSB from its midpoint at ss_cold and o_lo 1.68 LSB
  at ss_hot against 1.5 LSB (whole CI run of commit d805a47). The change was taken back. Training
  lands within one code of a midpoint only while TRIM and the level search round the same way,
  and a table change well below an LSB can move both.

In the model bench runs of ``make -j5 model-tables`` on commit 6288f76, the two trip decks took
41 to 59 CPU s and the characterisation 130 to 165 CPU s. At ss_cold a bisection of the lane's
front end driven from the line (``benches/review_trip.tcl`` on commit 6ef91d8 at the trained
codes 203, 127, 53 and 242) puts e_up's trip at 212.3 mV, where the table of the whole CI run of
commit 59c42de gives 212.4 mV for code 203 (211.8 mV with the same devices listed in another
order, before the slicer was redrawn). With the 30 fF table the same comparison was 195.6
mV in the lane against 210.4 mV in the table.

The lane bench's distance of each trained threshold from its level midpoint now measures where
the thresholds really sit. The outer ones still lie outside their midpoints, because training
centres them on the model's levels and the model puts the outer level above the lane's. At
ss_cold the level search ends at code 242 for the upper outer level and 164 for the upper inner
one, 321.2 and 102.3 mV on the table, where the lane's level means are +307.5 and +103.9 mV
(whole CI run of commit 59c42de).

Slicer reset
------------

After the 480 ps low phase the StrongARM's ya and yb still differed by 2.1 mV at ss_cold,
because the 1 um reset devices pull each node to vdd from a different depth. A small input after
a large decision then tripped 1.5 mV off, and a decision made near the trip moved the next trip
by up to 5 mV. Two clocked PMOS equalisers (ya to yb and xa to xb, the size of the resets) were
added, and the slicer cell was redrawn as a circuit. ``benches/slicer_char.tcl`` gives
hysteresis_mv of -0.84 mV at ss_cold and -0.70 mV at tt on commit f7a379a, against -4.19 and
-1.24 mV on commit d4ebea1, and -0.60 to -0.84 mV at the five corners. q settles 488 ps after
the clock at ss_hot and 503 ps at ss_cold for a 2 mV input (514 ps before at ss_cold), and the
slicer takes 0.314 mW at ff_hot with the two extra gates on the clock (0.302 mW before).
