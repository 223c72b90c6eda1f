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
