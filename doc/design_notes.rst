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

Lane bench
----------

Supply lost past the hundredth node
  ngspice reads a node past the hundredth on an instance line as a .param of the same name. The
  lane instance has 192 nodes and the corner header defines ``vdd``, so the lane's supply floated
  and every block drew nothing. The bench names its supply nodes ``supply`` and ``0``.

Set-up time of the kit models
  The kit's combined models keep their binned .model cards inside each transistor subcircuit, and
  by default ngspice copies them for every instance. Setting up 200 TSPC flip-flops took 116 CPU
  seconds and the first lane deck about 140, before any analysis. The bench runs ngspice with
  ``set ngbehavior=hs`` in its start-up file, which shares the cards. A TSPC flip-flop, a slicer
  and a buffer gave the same edge times at ss_cold either way, and 100 flip-flops set up in 3.7 s
  instead of 30 s.
