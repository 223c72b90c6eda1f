Design review
=============

The plan was reviewed before design work started, and the table below keeps the findings with
the fix that went in and the test or run that covers each. Cases C1 and C2 came from a second
reading of the plan and were checked against the first lane, and C3 and C4 from runs of the
built slice. Figures name the run that made them. A run that has not been made yet is said so.
S1 to S11 come from a review of the built slice, and the rows that say "not yet made" are open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The load clocks sampled CK250 twice, so the even/odd order flipped between ff_cold and
       ss_cold, and each load fired one clock-to-q after the shift edge of its own register.
     - high
     - One sample of CK250 on ph0, ld_even is that sample retimed on ph180 and ld_odd is ld_even
       retimed on ph0 (``spice/clock_path.spice``).
     - ``make review-r1``: clock_path and demux4 with CK250's phase walked over 1 ns in 50 ps
       steps inside one transient. Results below.
   * - R2
     - The clock path's insertion delay was never measured, so the eye centre and the CK250
       retiming window moved by up to one UI over corners.
     - high
     - x is measured on the unwrapped delay difference, the lane bench centres its launch on the
       measured clock phase and pulse response at each corner.
     - ``benches/clock_delay.tcl`` at five corners, and the lane bench's latency and
       demultiplexer timing, which the flow's input delays take (figures below). The model bench measures
       CK1G to each phase and to the retimer at the trained DCA code, the launch delay comes from
       the model's eye with those delays, and the lane compares its eye with the model's at the
       same instants (``model_eye_error_pct``) at every corner.
   * - R3
     - RUN thresholds carried the error slicer's offset into all six data slicers.
     - high
     - Data code = (L_k + L_k+1)/2 - tau_error + tau_own (``rtl/thresholds.sv``), the odd
       slicers too.
     - The logic bench's case ``r3_offsets_and_gain`` (error-slicer offset +25 mV, data-slicer
       offsets +-15 mV, DAC LSBs spread by the measured 0.57 %): every data threshold must land
       within 1.5 LSB of the midpoint of its two level medians. It passes with 1.26 LSB at worst
       over seeds 1 to 20. The model prints each trained threshold's distance from its midpoint at
       every corner (``thr_*_from_midpoint_lsb``).
   * - R4
     - The search ended a whole step off, the rails were undefined and the DCM could not see
       skew between unequally loaded trees.
     - medium
     - Search keeps c and c+1, golden-ratio sampling clock, N = 131,072, the ph180 tree carries a
       dummy slicer and demux4 (``spice/rx_lane.spice``) and a spare retimer flop
       (``spice/clock_path.spice``).
     - Tree loading is in the lane. The logic bench's cases ``r4_crossing_low`` and
       ``r4_crossing_high`` (crossing 0.1 and 0.9 of a step above code 40, expect 40 and 41) and
       the four rail cases (duty(63) 49.6 and 48.5 %, duty(0) 50.4 and 51.5 %, expect pass, fail,
       pass, fail), which pass in the whole CI run of commit 59c42de.
   * - R5
     - Switch-sized adjuster legs made the range follow transistor speed, about 2x over corners.
     - high
     - Legs are IREF mirrors switched by the code (``cells/dca.sch``).
     - The dca bench at five corners (figures below).
   * - R6
     - The NMOS short switch could not turn on at a 1.2 V common mode.
     - medium
     - A transmission gate whose low-Vt PMOS carries the current (``cells/rx_term.sch``).
     - ``make review-rterm`` at five corners (figures below), and the own row
       offset_trimmed_idle: the offset bench with the far end idling at +20 mV differential during
       the trim, three samples at 27 C, 7.04, 8.26 and 8.31 mV after trim against 12 mV (whole
       CI run of commit 59c42de), and 10.70 mV at worst over 20 samples at each of -40, 27 and
       125 C (offset sweep below, on the logic before it trimmed one slicer at a time and on the
       slicer before its reset equalisers). The short passes 3 to 10 mV of the idle level to the CTLE
       output.
   * - R7
     - The offset bench alone would have cost about 12 CPU hours.
     - medium
     - Bisection trip points, TRIM on the model, one confirming transient.
     - The offset bench (``benches/offset.tcl``) runs in one ngspice process and took 25 to 31
       CPU s a run in the whole CI run of commit 59c42de, against the 40 s budget of S9, so the
       63 runs of the offset rows took 29 CPU minutes (51 to 105 s a run and 81 minutes in that
       of commit 50d0cb3). Every bench prints its CPU time (``cpu_s``), and ``make test`` lists
       them and their sum after the signoff runs.
   * - R8
     - A 7-bit DAC could not reach the outer level plus the error slicer's offset.
     - medium
     - An 8-bit DAC, LSB 2.5 to 3.5 mV, range at least +-320 mV.
     - ``benches/slicer_char.tcl`` (figures below).
   * - R9
     - The power table met 3 pJ/bit at tt only.
     - medium
     - 10.6 mW at tt.
     - lane.energy_pj_per_bit at every corner (stretch row).
   * - R10
     - Residual ISI of 12 % of h0 is out of reach for one CTLE stage.
     - low
     - Budget of 22 %.
     - The model bench prints h0 and the residual ratio (``isi_ratio``) of the characterised pulse
       at every corner: 0.180, 0.244, 0.249, 0.106 and 0.136 at tt, ss_hot, ss_cold, ff_hot and
       ff_cold in the whole CI run of commit 59c42de, over the 22 % budget at the slow corners.
   * - C1
     - TRIM needs the far end idle and LEVELS needs data, but the sequencer neither signals the
       change nor waits for it. With the far end sending, TRIM ends tens of mV off. With it idle,
       LEVELS finds no levels and ends in ERROR.
     - high
     - The sequencer gets two wait states, before TRIM and before LEVELS, shown in the status
       register and left by register writes ("transmitter idle", "data on"). Each time-out starts
       after that write.
     - The logic bench's cases ``no_tx_idle`` (ends in ERROR, cause 3) and ``levels_no_data``
       (data on written with the far end idle, ends in ERROR, cause 8), and every nominal case,
       which writes both. All pass in the whole CI run of commit 59c42de.
   * - C2
     - x taken modulo 1 ns can pass at all five corners while a part between them sits on a CK250
       edge, so words slip as the link warms.
     - high
     - The rule applies to the unwrapped delay difference, which must stay inside n + 0.15 to
       n + 0.85 ns with one n at every corner and code. CK250 passes through a buffer matched to
       CK1G's input buffer and then a kit delay buffer that centres x.
     - ``benches/clock_delay.tcl`` prints x wrapped and unwrapped. The lane prints x at its corner.
   * - C3
     - At ss_cold a 55 % CK1G needed the whole range down, so the search ended at code 0 on or
       past the off-target rule and training stopped.
     - high
     - Side B switch bodies on pb (S2).
     - Rows dcc_exit, dcc_exit_55_ss_cold and dcc_exit_crossed_slow_edge (ss, 1.71 V, -40 C).
   * - C4
     - With a 55 % CK1G the search runs out of codes at tt and 125 C, and with slow transistors at
       27 and 125 C, so training stops in ERROR.
     - high
     - Not yet made; three attempts in the design notes.
     - dcc_exit_crossed, dcc_exit_crossed_slow_edge (signoff/pending).
   * - L2
     - Each threshold DAC mirrored IREF through its own small devices, so the seven LSBs differed
       by sigma 5.7 % and the RUN rule, which cancels offsets but not gains, put a +-160 mV
       threshold about 9 mV (sigma) off its midpoint.
     - high
     - The DACs are matched rather than searched one by one: each thr_dac feeds its bias leg into
       a diode of 512 of its own 0.5/8 um source units, the loads are 1.41 um wide poly, and the
       bias PMOS are 50/4 um units graded by count (``cells/thr_dac.sch``, ``cells/bias.sch``).
     - ``make review-dac-mc`` (results below) and the logic bench's R3 case with the measured
       sigma.
   * - L1
     - The split sent ph0 through a transmission gate and ph180 through an inverter, so ph180
       rose 23 to 50 ps after ph0 fell, and the monitor read ph0's high time rather than the
       rising-edge spacing that the slicers use (48.9 % at tt where the spacing was 51.3 %).
     - high
     - The split is two equal inverting paths, cross-coupled at three stages
       (``cells/clk_buf.sch``). ``cells/dcm_latch.sch`` is set by ph0 rising and reset by ph180
       rising at the tree ends, and the asynchronous StrongARM samples its two outputs.
     - ``benches/clock_delay.tcl`` prints the split skew at five corners, ``make review-l1``
       prints the spacing beside the monitor's reading, and the dcc bench judges duty as that
       spacing. Results below.
   * - L3
     - The adjuster's legs were minimum-length mirrors of sub-micron width, so the steps fell at
       random under mismatch and the range moved with the always-on leg.
     - high
     - A steering current DAC of 64 unit legs (0.5/1 um, 1 uA each) moves one unit a code from
       the falling-edge side to the rising-edge side, and one starving device per edge takes its
       gate from that side's diode (``cells/dca.sch``). The chain is drawn in
       ``layout/dca.tcl``, and every bench simulates its extracted netlist.
     - dca_step, dca_range_up and dca_range_down at every corner on the extracted chain, the
       own row step_mismatch of ``signoff/dca.toml`` on three fixed-seed samples at tt, and
       that configuration's step row. Results below.
   * - L5
     - The dca bench read each code 1.5 ns after it changed, before it had settled.
     - medium
     - Each code is held 7 ns (16 ns for the first), the 45 and 55 % windows sit at codes 0, 32
       and 63 inside the sweep, 8 ns each, so no window follows a jump of more than one code, and
       the bench fails when the last two periods of any window differ by more than 0.05 %. The
       characterisation holds its seven codes 13 ns under the same rule, and the dcc bench holds
       its settled curve codes 16 ns and settles the code found 20 ns.
     - The dca bench's own check (``settle_max_pct``, 0.020 % at worst) and the dcc bench's
       (``curve_drift_pct``, 0.009 % at worst), in the whole CI run of commit 59c42de.
   * - L4
     - The eye and the launch were taken at ph0's mid-supply crossing, while the slicer decides
       about 30 ps later, where the equalised pulse has already fallen from its peak.
     - medium
     - The model bench characterises each phase's decision instant at the corner
       (``benches/characterise.tcl``). The model's eye, the launch delay, the lane's eye and the
       model comparison all use it, and the launch is chosen from the model's eye with both timing
       margins printed.
     - The lane bench's eye at the decision instant and ``model_eye_error_pct``, the model bench's
       bathtub and margins at every corner.
   * - S1
     - At ss_hot the starved edges take 312 to 407 ps (rise) and 175 to 267 ps (fall) against a
       450 ps high time, so each inversion widens the duty error 1.1 to 1.2 times and the chain's
       duty gain is about 2. A 55 % input then ends at code 0 with 4.549 % of error.
     - high
     - Not yet made. The adjuster is to be resized for edges of at most 200/150 ps at code 32 at
       ss_hot and a duty gain of at most 1.3, with one threshold flavour on the input devices and
       graded legs. dcc_duty stays binding.
     - dcc_duty at its ten points, which misses one today (signoff/pending), and the dca bench's
       gain, edges and centre, which it does not print yet.
   * - S2
     - At ss_cold, code 0, side B's unit legs sit at 0.08 V, so its LVT steering switches set the
       leg current and the step follows their mismatch.
     - medium
     - Made. Each side B switch has its body on its source, pb, in an n-well of its own, and the
       legs sit at 0.67 V there (design notes, "Duty-cycle loop exit at ss_cold").
     - dcc_exit_55_ss_cold and dcc_exit_crossed_slow_edge. step_mismatch at ss_cold is not yet a row
       (signoff/pending, review-s2).
   * - S3
     - A threshold step is R x IREF / 512 with a constant IREF while the CTLE's levels follow a
       resistor ratio and gm, so thresholds trained cold sit 14.8 LSB off their midpoints hot at ff.
     - high
     - Not yet made. A DAC LSB that follows the signal, or tracking of the outer level in RUN.
     - A bench that trains at one temperature end and runs at the other, at ss and ff in both
       directions, which is not built yet.
   * - S4
     - The trip points are characterised on 30 fF per slicer input where the lane's node carries
       about 0.3 pF, so e_up trains about 10 mV below its eye centre at ss_cold.
     - medium
     - Made. The trip deck puts the seven slicers on a replica of the lane's front end, the
       neighbours at their estimated RUN codes, and takes each trip after a known 0 and a known 1
       (design notes, "Trip points on the lane's own load"). It needed the slicer's reset
       equalisers of S6. At ss_cold a bisection of the lane's front end driven from the line at
       the trained codes puts e_up's trip at 212.3 mV against 212.4 mV in the table (195.6 mV
       against 210.4 mV on 30 fF).
     - ``threshold_*_from_midpoint_mv`` of the lane bench at every corner. In the whole CI run of
       commit 59c42de the data thresholds sit -9.61 to +9.19 mV from their midpoints, the outer
       ones outside them, because training centres them on the model's levels, which lie above
       the lane's (README).
   * - S5
     - refp and refn filter to vss while the CTLE outputs follow vdd, so a +30 mV supply step
       moves e_up's trip by 0.42 mV per mV at ss_cold.
     - medium
     - Not yet made. The reference filter returned to the supply that the slicer's pair sees.
     - A supply-step case of the slicer bench, not yet built.
   * - S6
     - After the 480 ps low phase ya and yb still differ by 2.1 mV at ss_cold, so a small input
       after a large decision trips at -+1.54 mV.
     - low
     - Partly made. Equalisers across ya/yb and xa/xb during reset, and the slicer cell redrawn as
       a circuit (design notes, "Slicer reset"). The slicer bench's trip after a +-300 mV decision
       and an own row on it are not built yet.
     - ``hysteresis_mv`` of ``benches/slicer_char.tcl``: -0.60 to -0.84 mV at the five corners,
       against -4.19 mV at ss_cold before.
   * - S7
     - ERRORS_LO and ERRORS_HI came from the live counter two cycles apart, so a read across a
       carry assembled 0x01ff for 0x0100.
     - medium
     - The count is taken in the first cycle that ERRORS_LO is addressed, and ERRORS_HI returns
       the high byte of that count (``rtl/register_file.sv``).
     - The logic bench's case ``s7_errors_carry``, which reads across a carry from 0x00ff to
       0x0100. The RTL before the fix read 0x01ff there.
   * - S8
     - A CONTROL.start in the second LEVELS pass left ``refining`` set, so the next LEVELS entry
       drove the RUN codes for one cycle.
     - low
     - ``refining`` is cleared whenever LEVELS is left, and the error slicer's level code returns
       to 128 outside LEVELS, which was stale for one cycle in the same way
       (``rtl/level_search.sv``). The flag also stayed set after every whole training, so an
       ordinary retrain from RUN showed the same glitch.
     - The logic bench's case ``s8_retrain_levels``, which checks every threshold code in the
       first cycles of LEVELS after a retrain in the second pass. The RTL before the fix gave
       e_mid 130 where 129 was due.
   * - S9
     - CI took 7,165 s of the 7,200 s after which a run does not land. The flow ran last and
       alone, each fault reran its row at every corner, the two configurations ran one after the
       other, and the logic held seven trim engines side by side.
     - high
     - The lock lists the logic and flow rows first. One trim engine serves the seven slicers and
       the RUN codes are computed once. The flow routes on one thread with pin access taken once,
       one access point a pin and cells padded apart. Each fault aims at a row of one corner.
       ``make test`` builds in parallel and runs pytest and both configurations side by side. The
       characterisation runs its clock deck once, at the code that the duty search finds on a
       seven-code curve. The dca, dcc and offset benches were made cheaper (design notes).
     - CI's wall time and ``make bench-cpu``. The whole CI run of commit 59c42de took 1,075 s on
       eight cores, and its benches 122 CPU minutes, fault runs included (4,226 s and 390 CPU
       minutes in that of commit 50d0cb3). A run took at most 500 CPU s in the lane bench
       (budget 700), 172 in the model bench (200), 122 in the dca bench (150), 60 in the dcc
       bench (120), 31 in the offset bench (40) and 282 in the flow bench (600).
   * - S10
     - The logic bench's corner cases train on tables made before the steering adjuster (duty
       69.66 % at code 63 at ss_cold against 60.14 % today).
     - medium
     - The tables are regenerated from each corner's model bench (``make model-tables``), and
       each header names the run and the commit that made them.
     - The logic bench's five corner cases on the regenerated tables, which pass in the whole CI
       run of commit 59c42de.
   * - S11
     - Figures on the extracted adjuster are labelled schematic, ``meas.wiring`` prints 0.0 fF
       and exits 0 on a subcircuit with no capacitors, and some figures name older runs.
     - low
     - The record's source comes from the netlist used ("schematic, extracted adjuster" when
       the dca subcircuit holds extracted capacitors), ``meas.wiring`` fails on a subcircuit with
       no capacitor, and the figures here, in the README, the datasheet and signoff/pending are
       restated from the whole CI run of commit 59c42de.
     - ``tests/test_wiring.py`` and ``tests/test_characterise.py``.

Review runs
-----------

R6, termination and short switch
  ``make review-rterm``, schematic, per leg. Ron is taken with both switch terminals at the given
  voltage and 5 mV across the switch. The leg capacitance is pad plus termination in
  differential mode at 1 GHz.

  ======== ========== ============ ============ ============ ========== ========== ========
  corner   R leg ohm  Ron 1.05 V   Ron 1.20 V   Ron 1.35 V   Cterm fF   Cleg fF    tap V
  ======== ========== ============ ============ ============ ========== ========== ========
  tt       50.30      34.5         29.2         24.1         98.1       197.2      1.207
  ss_hot   59.53      45.2         36.4         30.2         109.4      223.7      1.146
  ss_cold  55.76      47.7         31.7         24.6         105.0      215.9      1.146
  ff_hot   45.21      26.7         26.9         24.8         91.3       177.4      1.267
  ff_cold  42.38      21.6         22.5         19.2         87.8       171.6      1.267
  ======== ========== ============ ============ ============ ========== ========== ========

  The switch is under 50 ohm at every corner, so R6 is closed. Two budgets of the termination are
  missed and stand in signoff/pending: the leg resistance (50 +-5 ohm) at ss_hot, ss_cold and
  ff_cold, and the leg capacitance (200 fF) at the two slow corners, where the kit's capacitors
  are at their high corner.

CTLE and bias (R8, R10)
  ``make review-ctle``, schematic, driven through rx_pad and rx_term from 50 ohm, 150 fF per
  output. The outer level and compression come from a DC sweep with +-270 mV at the input.

  ======== ======== =========== ======== ======== ========= ========= ==========
  corner   DC dB    peak dB     CM V     P mW     outer mV  comp %    ictle uA
  ======== ======== =========== ======== ======== ========= ========= ==========
  tt       -1.36    6.81        1.469    2.89     226       0.5       97.4
  ss_hot   -1.16    6.66        1.338    2.58     228       0.4       97.4
  ss_cold  -0.98    7.31        1.387    2.42     233       0.5       94.9
  ff_hot   -1.76    6.10        1.549    3.46     217       0.5       99.3
  ff_cold  -0.76    7.02        1.589    3.29     243       0.9       97.7
  ======== ======== =========== ======== ======== ========= ========= ==========

  The CTLE was retuned for the eye at the decision instant and its output common mode set by a
  centre-tapped source resistor (design notes, "CTLE equalisation" and "CTLE output common
  mode"). The model bench's records in the whole CI run of commit 59c42de give the residual ISI at
  the model's sampling phase as 0.180 (tt), 0.244 (ss_hot), 0.249 (ss_cold), 0.106 (ff_hot) and
  0.136 (ff_cold) of h0, so the 22 % budget of R10 is missed at ss_hot by 2.4 points and at
  ss_cold by 2.9. The threshold DAC's input-referred LSB at the mid code is 3.05, 3.41, 3.01,
  2.99 and 2.60 mV at the same corners.

R6 and R7, slicer offset with mismatch
  The offset bench at tt, 20 fixed-seed mismatch samples at each temperature (the offset sweep
  ``signoff sim signoff/jacova.toml offset --corner tt --samples 20 --at temp=-40,27,125`` on
  the bench with the channel's zero-delay form, build/offset/sweep, schematic). Each run bisects
  the seven DAC codes with the short on, one decision a step, runs the logic's TRIM in Verilator
  on a model of those trip points, and measures what is left on a far-end ramp up and back at
  the codes found. Sigma is taken over the seven slicers of every sample. The sweep also ran the
  R6 case, the far end idling at +20 mV differential during the trim, at every temperature.

  ====== ========== ====== ============== ============== =============== ============== ===========
  temp   far end    runs   sigma before   worst before   worst after     hysteresis     CPU (s)
  ====== ========== ====== ============== ============== =============== ============== ===========
  -40 C  quiet      20     13.5 mV        41.3 mV        4.43 mV         2.1 mV         56 to 82
  27 C   quiet      20     14.7 mV        46.0 mV        4.53 mV         4.2 mV         61 to 97
  125 C  quiet      20     15.3 mV        43.1 mV        5.53 mV         4.4 mV         47 to 70
  -40 C  +20 mV     20     13.4 mV        47.0 mV        9.53 mV         4.3 mV         64 to 94
  27 C   +20 mV     20     14.5 mV        52.4 mV        9.46 mV         4.2 mV         73 to 117
  125 C  +20 mV     20     15.3 mV        49.4 mV        10.70 mV        4.2 mV         78 to 102
  ====== ========== ====== ============== ============== =============== ============== ===========

  Every run meets 12 mV after trim; the idle far end costs up to 5 mV of it. The spread before
  trim is over the slicer's 10 mV budget at every temperature, and the trim absorbs it with
  codes inside 15 codes of the mid code. All 120 runs completed. The bench's channel now has no
  line delay, because ngspice 45's lossless line read past its delay table in the bisection's
  short transients and killed some runs, in the project's CI run of bcf0c10 too (design notes,
  "The crash's cause: the channel's lossless line in short transients").

R1, load clocks
  ``tclsh benches/review_r1.tcl`` (``make review-r1`` runs all 15 rows), schematic,
  clock_path and one demux4 a phase with the slicers' clock loads. CK250 runs at 4.05 ns, so
  its phase walks 50 ps a cycle over 0 to 0.95 ns inside one transient. Each row checks 20 loads
  a side. Setup and hold are the worst over the sweep, against 0.3 ns.

  ======== ===== ========== ============== ========== ========= ========
  corner   code  bit errors order errors   setup ns   hold ns   result
  ======== ===== ========== ============== ========== ========= ========
  tt       0     0          0              0.345      0.487     pass
  tt       32    0          0              0.351      0.492     pass
  tt       63    0          0              0.251      0.393     FAIL
  ss_hot   0     0          0              0.377      0.520     pass
  ss_hot   32    0          0              0.324      0.467     pass
  ss_hot   63    0          0              0.254      0.397     FAIL
  ss_cold  0     0          0              0.305      0.410     FAIL
  ss_cold  32    0          0              0.347      0.457     pass
  ss_cold  63    0          2              0.194      0.302     FAIL
  ff_hot   0     0          0              0.328      0.462     pass
  ff_hot   32    0          0              0.385      0.518     pass
  ff_hot   63    0          0              0.276      0.409     FAIL
  ff_cold  0     0          0              0.216      0.323     FAIL
  ff_cold  32    0          0              0.401      0.509     pass
  ff_cold  63    0          0              0.191      0.300     FAIL
  ======== ===== ========== ============== ========== ========= ========

  At code 32 every corner passes. At code 63 the adjuster's high time grows by about 60 ps, the
  odd load moves towards the next shift edge and the setup falls under 0.3 ns. At ss_cold the
  even half came second twice. At ff_cold both end codes fail on setup, where the adjuster's
  duty swings furthest (24.0 % to 67.3 % over the codes, dca bench). At ss_cold code 0 and ff_cold
  code 0 only 18 and 19 of the 20 loads a side were seen in the record, so those rows fail
  although no bit was wrong. The failures stand in
  signoff/pending. Clocking the odd retimer from sample0, two stages ahead of ph0, is the fix to
  try next.

R1 at the end codes after the split redesign
  ``tclsh benches/review_r1.tcl --codes "0 63"`` (CK250 phase in 50 ps steps), on the leaf
  netlist with the extracted adjuster of commit 7fcdd06 in place of its schematic, before the
  fixed cell was widened. Setup and hold are given for the even and odd sides. No bit or order
  error occurred in any row. The sweep took 5517 CPU seconds.

  ======== ===== ============ ============ ============ ========
  corner   code  spacing %    setup ns     hold ns      result
  ======== ===== ============ ============ ============ ========
  tt       0     42.41        0.344/0.461  0.593/0.477  pass
  tt       63    61.86        0.539/0.266  0.398/0.671  FAIL
  ss_hot   0     45.27        0.363/0.416  0.550/0.498  pass
  ss_hot   63    64.40        0.554/0.225  0.360/0.689  FAIL
  ss_cold  0     43.29        0.367/0.449  0.551/0.470  pass
  ss_cold  63    61.19        0.546/0.270  0.373/0.649  FAIL
  ff_hot   0     41.48        0.341/0.485  0.606/0.463  pass
  ff_hot   63    63.54        0.562/0.265  0.386/0.684  FAIL
  ff_cold  0     40.35        0.347/0.509  0.606/0.445  pass
  ff_cold  63    61.01        0.554/0.302  0.399/0.652  pass
  ======== ===== ============ ============ ============ ========

  The load-flop setup moves by about 10 ps per percent of spacing, in opposite directions on the
  two sides, so the odd side falls under 0.3 ns above about 58 % spacing and the even side
  below about 36 %. Moving the retimer taps shifts that window but cannot widen it, so the taps
  are kept. Once the duty loop has ended the spacing is held at 50 +- 1 %, where the worst setup
  is about 0.37 ns, and the demultiplexer words are not used during the search, so the codes the
  loop leaves in use stay clear of the misses. The misses at code 63 stand in signoff/pending.

L1, split skew and monitor
  ``tclsh benches/clock_delay.tcl`` at code 32 gives ph180 rising 1.6, -4.7, 7.2, -4.9 and 4.9 ps
  after ph0 falls at tt, ss_hot, ss_cold, ff_hot and ff_cold, against 10 ps (extracted adjuster
  of commit 51c4d8e, clock path of fe82b85). ``make review-l1`` runs the clock path with the
  lane's loads at three CK1G duties and finds the two flip points of the monitor by bisecting the
  CKASYNC instant 12 times, to 0.01 %. It was run with the extracted adjuster of commit 7fcdd06
  (``benches/clock_monitor.tcl --netlist`` on the leaf netlist with the extracted dca, one
  process a corner):

  ======== ========= ============ ============ ========== ===========
  corner   CK1G %    spacing %    reading %    diff %     spread %
  ======== ========= ============ ============ ========== ===========
  tt       45.54     45.148       45.132       -0.016     0.115
  tt       50.00     51.990       51.955       -0.035     0.146
  tt       53.01     56.703       56.665       -0.037     0.152
  ss_cold  46.35     45.252       45.350       +0.098     0.111
  ss_cold  50.00     51.760       51.801       +0.041     0.094
  ss_cold  53.24     57.768       57.762       -0.006     0.128
  ======== ========= ============ ============ ========== ===========

  The reading agrees within 0.1 % at every point, with only 0.002 % to spare at ss_cold with the
  lowest input. With 10 bisection steps (0.04 %) the same point read 0.108 % over, on this
  adjuster and on the schematic adjuster of commit a6428ae. The error grows as the spacing falls
  at ss_cold, which points at the latch or the sampler rather than at the adjuster. The spacing
  itself moves by the spread shown from cycle to cycle over the ten cycles averaged, and each
  bisection step samples a later cycle, so a single reading carries part of that spread. The
  sweep took 1614 (tt) and 1559 (ss_cold) CPU seconds.

R2 and C2, clock path and x
  The lane bench measures x at the retimer's clock pin on every run, at the trained code. The
  split and the monitor latch of L1 moved the retimer clock 0.03 to 0.39 ns later than before, so
  x reached 1.0 ns at ss_hot, and CK250 now passes a kit delay buffer (clkdlybuf4s25) after its
  input buffer. The unwrapped difference stays inside 0.15 to 0.85 ns with n = 0 at every corner
  (whole CI run of commit f957954), and the project's own row clock_x holds it there.

  ======== =============================== ============== ================
  corner   CK1G to retimer clock (ns)      CK250 (ns)     x unwrapped (ns)
  ======== =============================== ============== ================
  tt       0.932                           0.385          0.547
  ss_hot   1.182                           0.488          0.694
  ss_cold  1.136                           0.555          0.581
  ff_hot   0.829                           0.339          0.490
  ff_cold  0.758                           0.328          0.429
  ======== =============================== ============== ================

R2, latency and the hand-off to the logic
  The lane bench prints the latency from the pad crossing of a word's first symbol to the CK125
  edge that registers the word. It replays the demultiplexer outputs of its own transistor run
  into the capture RTL in Icarus at the lane's clock phases, and it prints the times at which the
  outputs change after the CK250 pin's edge, which the flow takes as the logic's input delays
  (1.453 to 2.551 ns in ``flow/constraint.sdc``). Whole CI run of commit 79802c3, ns:

  ======== ============ ============== ============== ============== ========== ================
  corner   pad to       decision to    demux to       capture to     total      demux outputs
           decision     demux output   CK250 capture  word register             after CK250
  ======== ============ ============== ============== ============== ========== ================
  plan     0.75         4.0            at most 5.0    at most 8.0    18.75
  tt       0.264        4.652          2.298          8.001          15.22      1.676 to 2.196
  ss_hot   0.296        4.714          1.948          8.001          14.96      2.013 to 2.551
  ss_cold  0.276        4.742          1.976          8.001          14.99      1.988 to 2.509
  ff_hot   0.258        4.617          2.447          8.001          15.32      1.531 to 2.050
  ff_cold  0.233        4.611          2.544          8.001          15.39      1.454 to 1.960
  ======== ============ ============== ============== ============== ========== ================

  The latency is under the plan's 18.75 ns at every corner because x keeps both halves clear of
  a CK250 edge, so the plan's last 1 ns is never spent.

R5, L3 and L5, adjuster range, step and settling
  The first lane's adjuster (switched legs of graded width in every cell) gave, in
  ``tclsh benches/dca.tcl`` at each corner on the schematic with a 50 % input and one pulse a code:

  ======== =========== =========== ============ ==============
  corner   step max %  step min %  range up %   range down %
  ======== =========== =========== ============ ==============
  tt       0.458       0.113       9.76         9.90
  ss_hot   0.324       0.056       7.57         6.17
  ss_cold  0.793       0.062       15.44        15.35
  ff_hot   0.672       0.136       7.51         13.26
  ff_cold  2.240       0.184       17.27        25.99
  ======== =========== =========== ============ ==============

  The redesigned adjuster is a steering DAC with one starving device per edge, drawn in
  ``layout/dca.tcl``. Its bases are a few wide fingers, and the fixed cell's P starving device is
  sized to centre the curve at the slow corners, and its side B switches have their bodies on pb.
  The whole CI run of commit 8b11fe0 gives, on the extracted chain with 7 ns a code and the 45 and
  55 % windows at codes 0, 32 and 63, driven by the dca bench's own buffer:

  ======== =========== =========== ============ ============== ============ =======
  corner   step max %  step min %  range up %   range down %   settle %     CPU s
  ======== =========== =========== ============ ============== ============ =======
  tt       0.347       0.261       9.10         8.84           0.006        400
  ss_hot   0.340       0.256       10.48        7.05           0.014        407
  ss_cold  0.325       0.267       8.93         9.22           0.007        402
  ff_hot   0.413       0.282       8.08         12.04          0.016        405
  ff_cold  0.360       0.279       7.66         11.54          0.005        419
  ======== =========== =========== ============ ============== ============ =======

  Three fixed-seed mismatch samples at tt give a largest step of 0.380, 0.389 and 0.482 %
  (own row step_mismatch). The gain of the slow corners is no longer about twice that of ff,
  because the bases now follow the reference rather than the narrow units. The CPU times were
  taken with the other benches of the run sharing the cores, on a machine about three times slower
  than that of the whole CI run of commit 59c42de, where the same bench took 107 to 112 CPU s
  against a budget of 150 s. The loop
  row dcc_duty misses at ss_hot with a 55 % input
  (4.55 %), where the chain doubles the input's duty error, and the attempts on it are in the
  design notes.

R8, threshold DAC
  ``tclsh benches/slicer_char.tcl`` at each corner on the matched DACs of L2: LSB 2.79 to
  3.01 mV at the slicer input, range -357/+354 mV at worst (ff_cold), no monotonicity error, DNL
  under 0.06 LSB around code 128 without mismatch. The model bench's characterisation gives 2.95,
  3.25, 2.83, 2.90 and 2.66 mV at tt, ss_hot, ss_cold, ff_hot and ff_cold from the trip points of
  the seven slicers on a replica of the lane's front end (whole CI run of commit 59c42de).

R9, power
  The lane's supply power was 11.6 mW at tt (2.90 pJ/bit) and 13.6 mW at ff_hot (3.41 pJ/bit) on
  the first lane. In the whole CI run of commit 59c42de it is 12.5 mW at tt (3.13 pJ/bit), 11.5 and
  10.7 mW at ss_hot and ss_cold, and 14.8 and 13.7 mW at ff_hot and ff_cold (3.69 and 3.43 pJ/bit),
  above the 10.6 mW plan because the clock path takes 4.4 to 6.2 mW against 2.3 mW. The retuned
  CTLE takes 2.4 to 3.5 mW. The lane bench prints energy per bit at every corner.

L2, threshold DAC matching
  ``make review-dac-mc``, schematic, bias, CTLE and the seven rx_slicer as in the lane with the
  kit's mismatch models, 40 seeded samples at tt. The LSB of each DAC is referred to the slicer
  input with the threshold pair's gain (1.042 at tt), and the threshold error is that of a data
  threshold at +-160 mV after the RUN rule.

  ================================== =========== ======================== =======
  cells                              sigma(LSB)  worst / rms error (mV)   CPU s
  ================================== =========== ======================== =======
  first lane                         5.55 %      39.0 / 12.9              420
  unit diode only                    1.29 %      9.5 / 3.1                416
  and 1.41 um loads                  1.11 %      10.0 / 2.7               412
  and 50/4 um bias units (drawn)     0.57 %      7.2 / 1.8                371
  ================================== =========== ======================== =======

  The budget of 1 % is met, so the RUN rule stays as it is. The DAC budgets on the new cells are
  under R8 above.

.. include:: crossed_corners.rst.inc

