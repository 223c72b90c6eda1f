Jacova receive slice
====================

Jacova is the receive slice of a 2 GBd PAM4 link (4 Gb/s) in SKY130 at 1.8 V. It takes a
differential signal from the pad, equalises it in one CTLE stage, and slices each symbol in
StrongARM comparators whose thresholds come from 8-bit DACs. Each slicer's decisions are
demultiplexed to 250 MS/s in TSPC registers, and the logic assembles 32-bit words (16 symbols) on
a 125 MHz clock, with no elastic buffer. The slice runs half-rate from one 1 GHz clock, which passes
through a digital duty-cycle corrector before it reaches the slicers. The logic trains the lane by
itself: the duty-cycle code, each slicer's offset trim, the four PAM4 levels and the three
thresholds.

Every figure below names the run that made it and says whether it comes from the NumPy model,
from transistor schematics or from an extracted layout. The duty-cycle adjuster is the one drawn
block, and every transistor run uses its extracted netlist. The other blocks are schematics with
estimated wire loads and junction areas. A 254-bit transistor run proves no low error rate, so
error rates below are estimates from the model. No compliance with any standard is claimed.

Block diagram
-------------

::

   padp, padn --> rx_pad x2 --> rx_term --> ctle --+--> 3 data slicers + error slicer on ph0 --> demux4 x4 --+
   (channel)      200 fF        2 x 50 ohm         |    (thr_dac each)                                       |
                  per leg       short switch       +--> 3 data slicers on ph180              --> demux4 x3 --+--> logic
                                                                                                              word[31:0]
   CK1G --> input buffer --> dca (4 starved cells + fixed cell + end inverter) --> split --> ph0, ph180 trees
                             ^ ctl[63:0] from the logic (steering DAC of 64 unit legs)
   CK250 --> input buffer --> delay buffer --> retimer on ph0 --> ld_even (on ph180) --> ld_odd (on ph0)
   ph0, ph180 at the tree ends --> SR latch --> StrongARM sampled by CKASYNC --> dcm_q --> logic
   IREF 100 uA --> bias --> CTLE tails, seven DACs, adjuster reference

Ports
-----

The analog slice (``spice/rx_lane.spice``) and the logic (``rtl/jacova_logic.sv``) are joined by
the demultiplexer outputs, the DAC codes, the adjuster's control lines, the short switch and the
monitor output.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - padp, padn
     - in
     - differential line input, 100 ohm differential termination to an internal 1.2 V tap. The
       slice has no phase recovery, so the far end's phase against ck1g must be set at each
       corner. The README's Launch column gives the phase used, and the model's timing margins
       beside it are its tolerance: a launch that puts the decision instants near a symbol edge
       closes the eye.
   * - ck1g
     - in
     - 1 GHz half-rate clock, duty cycle 45 to 55 %. The adjuster and loop figures hold for a
       source of 50 ohm with linear 50 ps 0-100 % edges (30 ps 20-80 %), which every bench uses.
       Rows dcc_exit_crossed and dcc_exit_crossed_slow_edge also run 100 ohm with 50 ps 20-80 %
       edges, and a source must be no slower than that, because a slower edge raises the duty.
       A 45 % input trains at every crossing of 1.71 and 1.89 V with -40, 27 and 125 C that
       was run. A 55 % input stops training in ERROR, and the slice gives no data, with typical
       transistors at 125 C and with slow transistors at 27 and 125 C, at both supply ends
       (README, below the dcc table).
   * - ck250, ck125
     - in
     - 250 MHz and 125 MHz clocks, phase-aligned with ck1g (rising edges coincide)
   * - ckasync
     - in
     - asynchronous sampling clock of the duty-cycle monitor, period 10.618034 ns
   * - iref
     - in
     - 100 uA reference current into the slice
   * - vdd, vss
     - supply
     - 1.8 V +-5 %
   * - rst_n
     - in
     - asynchronous reset of the logic, released synchronously in each clock domain
   * - reg_write, reg_address[4:0], reg_write_data[7:0]
     - in
     - register port, synchronous to ck125
   * - reg_read_data[7:0]
     - out
     - register at reg_address, one ck125 cycle after the address
   * - word[31:0]
     - out
     - 16 received symbols registered on ck125, the earliest symbol's bit pair in word[31:30]. A
       pair is Gray-coded with its first bit the more significant (00 is -3, 01 is -1, 11 is +1,
       10 is +3), and the checker expects PRBS7 (x^7 + x^6 + 1) in that bit order. A far end that
       maps in binary or sends a pair the other way round never locks, and RUN ends with cause 9.
   * - prbs_locked
     - out
     - the PRBS7 checker is locked. It is low outside RUN and in RUN's first 8 ck125 cycles, but
       falls only one ck125 cycle after the sequencer leaves RUN, so STATUS reads 0x87 in the
       cycle after a CONTROL.start write in RUN.

Registers
---------

A write takes effect on the ck125 edge that samples ``reg_write``.

.. list-table::
   :header-rows: 1
   :widths: 14 16 10 60

   * - Address
     - Name
     - Access
     - Contents
   * - 0x00
     - CONTROL
     - W
     - bit 0 start (retrain from DCC), bit 1 tx_idle, bit 2 data_on, bit 3 clear the error count
   * - 0x01
     - STATUS
     - R
     - bits 2:0 state (0 DCC, 1 WAIT_IDLE, 2 TRIM, 3 WAIT_DATA, 4 LEVELS, 5 RUN, 6 ERROR, 7 IDLE),
       bit 7 prbs_locked
   * - 0x02
     - CAUSE
     - R
     - 0 none, 1 DCC off target, 2 DCC time-out, 3 WAIT_IDLE time-out, 4 TRIM rail, 5 TRIM
       time-out, 6 WAIT_DATA time-out, 7 levels not ordered, 8 LEVELS time-out, 9 no PRBS lock
   * - 0x03
     - DCA_CODE
     - R/W
     - code in use, override value on write (reset 32)
   * - 0x04 to 0x0A
     - THR0 to THR6
     - R/W
     - DAC codes in use, override values on write (reset 128), order e_up, e_mid, e_lo, e_err,
       o_up, o_mid, o_lo
   * - 0x0B
     - OVERRIDE
     - R/W
     - bit k: DAC k takes its override value, bit 7: the adjuster takes its override value
   * - 0x0C, 0x0D
     - ERRORS_LO, ERRORS_HI
     - R
     - saturating 16-bit PRBS7 error count, taken in the first cycle that ERRORS_LO is addressed.
       ERRORS_LO holds that byte while it stays addressed, and ERRORS_HI returns the high byte of
       the same count.
   * - 0x10 to 0x16
     - TRIM0 to TRIM6
     - R
     - offset trim codes
   * - 0x18 to 0x1B
     - L0 to L3
     - R
     - level codes of -3, -1, +1 and +3

Training
--------

Training starts when reset is released, and again on CONTROL.start. The far end must be idle
during TRIM and must send PRBS7 during LEVELS and RUN, so the sequencer waits for a register write
before each. Every time-out counts ck125 cycles from the write or state entry that starts it, and a
failure stops the sequencer in ERROR with its cause in CAUSE.

.. list-table::
   :header-rows: 1
   :widths: 14 8 50 14 14

   * - State
     - Short
     - Action
     - Time-out
     - Cause
   * - DCC
     - off
     - six-step search of the 6-bit adjuster code on the monitor's count of 131,072 samples, then
       the nearer of c and c+1
     - 2,097,152
     - 1, 2
   * - WAIT_IDLE
     - on
     - waits for CONTROL.tx_idle
     - 131,072
     - 3
   * - TRIM
     - on
     - each slicer's DAC code in turn searched for half ones over 64 decisions a step (1,122
       cycles for the seven)
     - 2,048
     - 4, 5
   * - WAIT_DATA
     - off
     - waits for CONTROL.data_on
     - 131,072
     - 6
   * - LEVELS
     - off
     - the error slicer finds the median of each PAM4 level
     - 32,768
     - 7, 8
   * - RUN
     - off
     - data code = (L_k + L_k+1)/2 - tau_error + tau_own, PRBS7 checker locks
     - 1,024
     - 9

.. figure:: training_trace.png

   Training on the tt model: the adjuster code during DCC, then the seven DAC codes through TRIM,
   LEVELS and RUN (lane bench at tt, whole CI run of commit 8b11fe0).

Results
-------

Corners are tt (1.80 V, 27 C), ss_hot (1.71 V, 125 C), ss_cold (1.71 V, -40 C), ff_hot (1.89 V,
125 C) and ff_cold (1.89 V, -40 C), with the kit's high resistors and capacitors at ss and low at
ff. The margin is the distance from the worst figure to the limit. The figures come from the
whole CI run of commit 8b11fe0 (``signoff run`` of both configurations), the flow's among them.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 16 14 18

   * - Row
     - Limit
     - Worst figure
     - Where
     - Margin
     - Source
   * - prbs_typical
     - 0 bit errors
     - 0 of 254
     - tt
     - 0
     - schematic, extracted adjuster
   * - prbs
     - 0 bit errors
     - 0 of 254
     - every corner
     - 0
     - schematic, extracted adjuster
   * - prbs_bits, prbs_bits_typical
     - at least 254 bits
     - 254
     - every corner
     - 0
     - schematic, extracted adjuster
   * - eye_slow
     - at least 50 mV
     - 110.0 mV
     - ss_cold
     - 60.0 mV
     - schematic, extracted adjuster
   * - latency
     - at most 24 ns
     - 15.39 ns
     - ff_cold
     - 8.61 ns
     - schematic, extracted adjuster, RTL in Icarus
   * - model_agreement
     - at most 20 %
     - 8.3 %
     - ss_cold
     - 11.7 %
     - model against schematic
   * - energy (stretch)
     - at most 3 pJ/bit
     - 3.70 pJ/bit
     - ff_hot
     - missed by 0.70
     - schematic, extracted adjuster
   * - model_eye
     - at least 50 mV
     - 100.9 mV
     - ss_cold
     - 50.9 mV
     - model
   * - model_training
     - 0 loops
     - 0
     - every corner
     - 0
     - model and RTL
   * - ser (stretch)
     - at most 1e-9
     - 1e-58.8
     - ss_cold
     - 49.8 decades
     - model estimate
   * - dcc_duty
     - at most 1 %
     - 4.550 %
     - ss_hot, 55 % input
     - missed by 3.55 %
     - extracted adjuster, schematic clock path
   * - dcc_exit and its 55 % rows (own rows)
     - 0 stops
     - 1 stop
     - ss_hot, 55 % input
     - missed, listed with dcc_duty; 0 at the other ten points
     - extracted adjuster, monitor on the schematic clock path
   * - dca_step
     - at most 0.5 %
     - 0.413 %
     - ff_hot
     - 0.087 %
     - extracted, dca bench's own input buffer and ideal reference
   * - dca_range_up
     - at least 6 %
     - 7.66 %
     - ff_cold
     - 1.66 %
     - extracted, dca bench's own input buffer and ideal reference
   * - dca_range_down
     - at least 6 %
     - 7.05 %
     - ss_hot
     - not stated: smaller in the slice, close to 6 %
     - extracted, dca bench's own input buffer and ideal reference
   * - offset_trimmed
     - at most 12 mV
     - 5.78 mV
     - tt, 27 C
     - 6.22 mV
     - schematic, 60 mismatch samples
   * - offset_untrimmed (stretch)
     - reported
     - 42.8 mV
     - tt, 125 C
     - 
     - schematic, 60 mismatch samples
   * - logic_bench
     - 0 failed checks
     - 0
     - 
     - 0
     - RTL in Verilator
   * - logic_cases
     - at least 5 cases
     - 22
     - 
     - 17
     - RTL in Verilator
   * - logic_reset
     - 0 unknown bits
     - 0 of 580
     - 
     - 0
     - RTL in Icarus
   * - flow_setup
     - at least 0 ns
     - 0.119 ns
     - slow
     - 0.119 ns
     - routed, OpenSTA
   * - flow_hold
     - at least 0 ns
     - 0.106 ns
     - fast
     - 0.106 ns
     - routed, OpenSTA
   * - flow_derate
     - at least 5 %
     - 5 %
     - 
     - 0
     - routed, OpenSTA
   * - flow_route
     - 0 violations
     - 0
     - 
     - 0
     - detailed router

Energy and power
----------------

Energy per bit is the supply power of the whole transistor lane, clock path and adjuster
included, over 4 Gb/s, at the codes trained at the corner (lane bench, whole CI run of commit
8b11fe0). The energy row is a stretch row and gates nothing.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Energy (pJ/bit)
     - 3.12
     - 2.88
     - 2.69
     - 3.70
     - 3.43
   * - Supply power (mW)
     - 12.5
     - 11.5
     - 10.8
     - 14.8
     - 13.7

The clock path with the adjuster takes 4.4 to 6.2 mW of this (``benches/clock_delay.tcl`` at code
32), against 2.3 mW in the plan, so the stretch row of 3 pJ/bit is met at the slow corners only.

Latency
-------

The latency runs from the pad crossing of a word's first symbol to the CK125 edge that registers
the word. The lane bench measures the pad crossing and the demultiplexer outputs on its own
transistor run and replays those outputs into the real capture RTL (capture on CK250, PAM4 decode,
1:2 and the word register) in Icarus, at the lane's own clock phases. It prints the worst word of
the run, and every word's bits must equal those sent. The figures come from the whole CI run of
commit 8b11fe0.

.. list-table::
   :header-rows: 1

   * - Stage
     - Plan (ns)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - pad to decision
     - 0.75
     - 0.263
     - 0.296
     - 0.276
     - 0.256
     - 0.234
   * - decision to demultiplexer output
     - 4.0
     - 4.648
     - 4.712
     - 4.740
     - 4.636
     - 4.606
   * - demultiplexer output to CK250 capture
     - at most 5.0
     - 2.298
     - 1.948
     - 1.978
     - 2.426
     - 2.548
   * - capture to word register
     - at most 8.0
     - 8.001
     - 8.001
     - 8.001
     - 8.001
     - 8.001
   * - total
     - 18.75
     - 15.21
     - 14.96
     - 14.99
     - 15.32
     - 15.39

Most of the latency is the word filling up, because the earliest symbol waits for the other 15
(7.5 ns), and the capture and word registers add up to two CK250 cycles. The demultiplexer outputs
change 1.45 to 2.55 ns after the CK250 pin's rising edge, and the flow takes those times as the
input delays of the logic.

Slicer offset
-------------

Each slicer's offset is measured with the short on, referred to the slicer input, at tt with 20
fixed-seed mismatch samples at -40, 27 and 125 C. The trip points are found by bisection of the DAC
codes, one decision a step, the logic's TRIM runs on a model of them, and a far-end ramp up and
back at the codes found measures what is left, as the midpoint of the rising and falling trips.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Sigma before trim (mV)
     - Worst before trim (mV)
     - Worst after trim (mV)
     - Hysteresis (mV)
   * - -40 C
     - 13.8
     - 36.7
     - 4.72
     - 2.2
   * - 27 C
     - 14.7
     - 40.0
     - 5.78
     - 2.0
   * - 125 C
     - 15.5
     - 42.8
     - 4.64
     - 2.0

The figures come from the offset bench's 60 runs in the whole CI run of commit 8b11fe0
(transistor schematics, the slicer with its reset equalisers). Sigma is taken over the seven
slicers of every sample. The far-end ramp moves about 3 mV a decision, so a hysteresis of one
step is the ramp's resolution, and the offset after trim is the midpoint of the rising and
falling trips. The bench's channel has no line delay: the far end holds still or ramps slowly,
and ngspice 45's lossless line reads past its delay table in the bisection's short transients.

With the far end idling at +20 mV differential during the trim, the short lets 3 to 10 mV of it
reach the CTLE output. On the three samples at 27 C of the own row offset_trimmed_idle the trim
leaves 8.31 mV at worst (same CI run), and over 20 samples at each of -40, 27 and 125 C it
left 9.53, 9.46 and 10.70 mV at worst (offset sweep on the logic before it trimmed one slicer
at a time, and on the slicer before its reset equalisers). The spread before trim is larger than
the slicer's 10 mV budget, and the trim range covers it.

Error rate estimate
-------------------

The model builds a statistical eye at each phase's decision instant from the characterised pulse
response, with independent, equiprobable symbols in place of the PRBS7 sequence, 2 mV rms Gaussian
input-referred noise and 4 ps rms random jitter. The estimate assumes no slicer offset and no
kickback: each threshold is the characterised trip point of its trained code. At the trained thresholds its symbol error rate estimate is
1e-113 at tt and 1e-59 at ss_cold, the worst corner (model bench, whole CI run of commit 8b11fe0).
Its long run checked 10^6 symbols a corner with the same noise and jitter and found no error. The
transistor lane compared 254 bits (127 symbols) at each corner, 1,270 bits in all, without an
error.

.. figure:: model_bathtub_ss_cold.png

   Model bathtub at ss_cold, the corner with the narrowest eye (lane bench, whole CI run of commit
   8b11fe0). The 1e-12 timing margins are 93 ps left and 106 ps right of the chosen phase.

Duty-cycle correction
---------------------

The adjuster steers 64 unit currents (0.5/1 um legs mirrored from IREF) between the starving
devices of the rising and the falling edge, so each code moves one unit and the total current
stays constant. The side B switches have their bodies on their source, pb, so that they pass a
full unit at ss_cold. Its extracted netlist holds 329 transistors and 999.8 fF of wiring in
16,122 um^2, with no DRC error in the kit's KLayout deck or Magic's full rules, and it matches
its schematic in LVS (``signoff run signoff/dca.toml``, whole CI run of commit 8b11fe0).

The correction follows "Digital duty-cycle correction circuit for clock paths in
radiation-tolerant high-speed wireline transmitters" (Klekotko et al., TWEPP 2023), sections 2.1
to 2.3, with these differences:

- One chain instead of three, because the slice has no radiation requirement, so the triplication
  and its voting are dropped.
- A 6-bit code with a six-step search that ends on the nearer of c and c+1, instead of 16-bit words
  per cell and five steps.
- A steering current DAC mirrored from the reference instead of switch-sized legs in each cell.
- 1 GHz instead of 12.8 GHz.
- A monitor that compares the rising edges of the two phases at the far end of the clock trees
  instead of one clock after the adjuster.

The logic's search runs on the monitor's count, which the dcc bench reads at the code kept as
the chip does: the latch window on the loaded clock path and the StrongARM sampler on a replayed
clock period. The loop misses its row at one point. With a 55 % input at ss_hot it ends at code
0 with a 4.55 % error, because the starved chain widens an input's duty error about twice at
that corner. The count there is far outside the 0.5 % rule, so the search ends off target and
training stops in ERROR with cause 1, and at ss_hot a 55 % CK1G gives no data. The other nine
points are within 0.15 %, and the sequencer leaves DCC for WAIT_IDLE at each of them (whole CI
run of commit 8b11fe0).

Away from the five corners the loop was run at tt, ss and ff at each crossing of 1.71 and
1.89 V with -40, 27 and 125 C (rows dcc_exit_crossed and dcc_exit_crossed_slow_edge). A 45 %
input trains at all of them from the project's source, and from the slower source at the 16
points where a one-off run gave a figure. A 55 % input stops training in ERROR with cause 1 with
typical transistors at 125 C and with slow transistors at 27 and 125 C, at both supply ends and
from both sources. There the chain's curve sits higher, because it rises with temperature and as
the supply falls, and the chain widens the input's error more (design notes, "Duty-cycle loop
away from the five corners"). The README gives the code, spacing and monitor reading at every
point.

Plots
-----

.. figure:: channel_loss.png

   Channel insertion loss, 8 dB at 1 GHz with 200 fF per leg at both ends (model/channel.py).

.. figure:: eye_tt.png

   Transistor eye at the slicer input at tt (lane bench, whole CI run of commit 8b11fe0).

.. figure:: eye_ss_cold.png

   Transistor eye at the slicer input at ss_cold (lane bench, whole CI run of commit 8b11fe0).

.. figure:: model_bathtub_tt.png

   Model bathtub at tt (lane bench, whole CI run of commit 8b11fe0).

.. figure:: dca_duty.png

   Duty cycle per adjuster code with a 50 % input at the five corners, extracted adjuster
   (``signoff run signoff/dca.toml``, whole CI run of commit 8b11fe0).

.. figure:: dca_layout.png

   Adjuster layout (``make layout``, commit 8b11fe0).

.. figure:: flow_routed.png

   The logic routed by the stock OpenROAD flow on sky130hd, metal 1 to metal 5, 5,221 cells in
   0.109 mm^2 of core (flow bench alone on the settings of commit 80ef770,
   ``make doc/flow_routed.png`` after ``make flow``).

Open items
----------

The slice is not signed off while a row of the specification stands in ``signoff/pending``, and
one does: dcc_duty at ss_hot with a 55 % input (4.550 %, limit 1 %), where training stops in
ERROR with cause 1 (own row dcc_exit_55_ss_hot). Three attempts are recorded in the design notes,
and the analysis there shows that four starved cells cannot meet this point and dca_step
together. The own rows dcc_exit_crossed and dcc_exit_crossed_slow_edge are listed too: a 55 %
CK1G stops training with typical transistors at 125 C and with slow transistors at 27 and
125 C, at both supply ends. Three more attempts at their cause are recorded in the design notes.

The energy row is a stretch row and is missed at tt and at the fast corners. These budgets of the
plan are missed and kept on the same list with their figures:

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - Figure
   * - termination per leg
     - 50 +-5 ohm
     - 42.4 to 59.5 ohm over corners (no trim)
   * - pad and termination per leg
     - 200 fF
     - 223.7 fF at ss_hot
   * - outer level at the slicer input
     - 280 mV
     - 308.7 mV at ss_hot
   * - residual ISI
     - 22 % of h0
     - 24.9 % at ss_cold, 24.4 % at ss_hot
   * - slicer q settled after clk
     - 400 ps
     - 503 ps at ss_cold
   * - slicer kickback, common mode
     - 5 mV
     - 11 to 21 mV
   * - slicer power
     - 0.3 mW
     - 0.314 mW at ff_hot
   * - slicer offset sigma before trim
     - 10 mV
     - 13.8 to 15.5 mV
   * - clock path with the adjuster
     - 2.3 mW
     - 4.4 to 6.2 mW
   * - lane power at tt
     - 10.6 mW
     - 12.5 mW
   * - load-flop setup at adjuster code 63
     - 0.3 ns
     - 0.225 ns
