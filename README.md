# Jacova

Jacova is the receive slice of a 2 GBd PAM4 link (4 Gb/s) in SKY130 at 1.8 V. It takes the
differential signal at the pad, equalises it with one CTLE stage, slices it with StrongARM
comparators whose thresholds come from 8-bit DACs, and demultiplexes each slicer's decisions to
250 MS/s in TSPC registers. The whole slice runs half-rate from one 1 GHz clock, which passes
through a digital duty-cycle adjuster before it reaches the slicers. SystemVerilog logic captures
the demultiplexer outputs, builds 32-bit words at 125 MHz and trains the lane by itself: the
duty-cycle code, each slicer's offset trim, the PAM4 levels and the three thresholds.

```
 bench Tx --channel--> rx_pad x2 --> rx_term --> ctle --+--> rx_slicer x4 on ph0 (up, mid, lo, err) --> demux4 x4 --> q_e_*
 600 mVppd  -8 dB       200 fF        2 x 50 ohm        |                                                   (ld_even)
 35 ps      at 1 GHz    per leg       short switch      +--> rx_slicer x3 on ph180 (up, mid, lo)      --> demux4 x3 --> q_o_*
                                                                                                            (ld_odd)
 CK1G --> input buffer --> dca (4 starved cells + fixed cell + end inverter) --> clk_buf split --> ph0, ph180 trees
                           ^ starving gates pa, pb, na, nb
            ctl[63:0] --> steering DAC of 64 unit legs (side A: c legs, side B: 64 - c legs)
 CK250 --> input buffer --> delay buffer --> one retimer on sample0 --> ld_even (retimed on early180) --> ld_odd (retimed on early0)
 ph0, ph180 at the tree ends --> dcm_latch (set by ph0 rising, reset by ph180 rising)
 CKASYNC --> DCM sampler (slicer comparing the latch outputs) --> dcm_q
 IREF 100 uA --> bias --> CTLE tails, seven DACs, 100 uA adjuster reference
```

## Training

The logic trains the lane by itself after reset, on CK125, and stops in RUN with the PRBS7
checker locked or in ERROR with a cause code. The far end must be idle during TRIM and sending
PRBS7 during LEVELS and RUN, so the sequencer waits for two register writes that tell it so.
The checker is held unlocked outside RUN and for RUN's first 8 cycles, so prbs_locked always
means a lock at the RUN thresholds. Its hold is registered from the state, so prbs_locked falls
one CK125 cycle after the sequencer leaves RUN, and after a CONTROL.start write in RUN, STATUS
reads 0x87 (IDLE, prbs_locked) for that one cycle.

| State | Short | What it does | Ends | Time-out (CK125 cycles) | Cause on failure |
|---|---|---|---|---|---|
| DCC | off | counts N = 131,072 monitor samples per estimate, six-step search from the MSB, then keeps c or c+1, whichever counts nearer N/2 | code kept | 2,097,152 | 1 off target (more than 0.5 % of N from N/2), 2 time-out |
| WAIT_IDLE | on | waits for CONTROL.tx_idle | the write | 131,072 | 3 |
| TRIM | on | one slicer after another (1,122 cycles in all), its 8-bit code searched for half ones over 64 decisions a step, then c or c+1 nearer half | seven trim codes | 2,048 | 4 code at a rail, 5 time-out |
| WAIT_DATA | off | waits for CONTROL.data_on | the write | 131,072 | 6 |
| LEVELS | off | the error slicer finds each level's median in two passes: first with the data slicers at trim +-54 codes, then at the thresholds of the first pass | four ordered level codes | 32,768 | 7 not ordered, 8 time-out |
| RUN | off | data code = (L_k + L_k+1)/2 - tau_error + tau_own, an odd sum rounded to even, the odd slicers too; the checker must lock | locked | 1,024 | 9 no lock |

Every time-out counts from the write or the state entry that starts its state. The threshold
rule cancels each slicer's offset but not its DAC's gain, so the seven DACs are matched (review
finding L2): each thr_dac feeds its bias leg into a diode of 512 of its own 0.5/8 um source units,
and `make review-dac-mc` (40 seeded mismatch samples at tt) gives sigma(LSB) 0.57 % between them
against the 1 % budget, with a worst +-160 mV threshold error of 7.2 mV after the rule. We chose
matching over a level search on every data slicer's own DAC because it keeps LEVELS on one slicer
and leaves the rule exact for offsets.

## Registers

The register port is synchronous to CK125. A write takes effect on the clock edge that samples
`reg_write`, and `reg_read_data` shows the register at `reg_address` one cycle later.

| Address | Name | Access | Contents |
|---|---|---|---|
| 0x00 | CONTROL | W, reads 0 | bit 0 start (retrain from DCC), bit 1 tx_idle, bit 2 data_on, bit 3 clear the PRBS error count |
| 0x01 | STATUS | R | bits 2:0 state (0 DCC, 1 WAIT_IDLE, 2 TRIM, 3 WAIT_DATA, 4 LEVELS, 5 RUN, 6 ERROR, 7 IDLE), bit 7 prbs_locked |
| 0x02 | CAUSE | R | 0 none, 1 to 9 as in the training table |
| 0x03 | DCA_CODE | R/W | read: code in use; write: override value (reset 32) |
| 0x04 to 0x0A | THR0 to THR6 | R/W | read: code in use; write: override value (reset 128); order e_up, e_mid, e_lo, e_err, o_up, o_mid, o_lo |
| 0x0B | OVERRIDE | R/W | bit k: DAC k uses its override value; bit 7: the DCA uses its override value |
| 0x0C, 0x0D | ERRORS_LO, ERRORS_HI | R | saturating 16-bit PRBS7 error count. It is taken in the first cycle that ERRORS_LO is addressed, ERRORS_LO holds that byte while it stays addressed, and ERRORS_HI returns the high byte of the same count |
| 0x10 to 0x16 | TRIM0 to TRIM6 | R | trim codes |
| 0x18 to 0x1B | L0 to L3 | R | level codes of -3, -1, +1, +3 |

A tx_idle or data_on write counts only while STATUS shows the matching wait state.

## Model

The NumPy link model (`python3 -m model`) is built at each corner from short transistor runs of
the same netlists as the lane (`benches/characterise.tcl`): the pulse response of channel, pads,
termination and CTLE into the seven slicer inputs, the CTLE's static transfer, each DAC's
input-referred threshold per code (trip points of the seven slicers on a replica of the lane's
front end, the other six at their estimated RUN codes, each found by successive approximation
after a known 0 and a known 1, around codes 0, 128, 255 and each outer slicer's RUN code), the duty cycle
at the split outputs with their wire loads at seven DCA codes, filled in between them by a monotone
cubic, and each phase's decision instant and the clock path's delays at the code in use. The
logic's duty search runs first on the duty table alone and finds that code, so the clock deck runs
once. From these it builds the eye of the lane's own
PRBS7 pattern at the decision instants, chooses the launch delay from that eye with both timing
margins, and builds the statistical eye with 2 mV rms input-referred noise and 4 ps rms random
jitter, its bathtub and a symbol error rate estimate at the trained thresholds. It also runs
10^6 symbols through a PRBS7 checker. A rate from the model is an estimate under those
assumptions and independent symbols, and a 127-symbol transistor run proves no low error rate.
The model writes the tables that the logic trains on (`tests/cases/tables/` holds those of the
five corners, generated by `make model-tables`).

## Results

The figures below come from one whole `.ci/run` on a clean clone of commit 8b11fe0, with the
adjuster as its extracted layout and every other block as a transistor schematic, simulated in
ngspice with the kit's models, estimated wire loads and junction areas, or from the NumPy model
built from them at the same corner. In that run `signoff/dca.toml` ended in SIGNOFF PASS. The lane
and model figures use the codes that the logic found on each corner's model. Against the whole
run of commit 59c42de the adjuster's side B switches have their bodies on pb (design notes,
"Duty-cycle loop exit at ss_cold"), which adds 1.74 % of range down at ss_cold and moves the
trained DCA code at ss_cold from 31 to 32 and at ff_cold from 33 to 32. The datasheet
(`doc/datasheet.rst`) gives every row with its margin, the latency budget and the offset before
and after trim.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| prbs_typical | 0 bit errors | 0 | | | | | lane | schematic, extracted adjuster |
| prbs_bits_typical | at least 254 | 254 | | | | | lane | schematic, extracted adjuster |
| prbs | 0 bit errors | 0 | 0 | 0 | 0 | 0 | lane | schematic, extracted adjuster |
| prbs_bits | at least 254 | 254 | 254 | 254 | 254 | 254 | lane | schematic, extracted adjuster |
| eye_slow | at least 50 mV | | 118.6 | 110.0 | | | lane | schematic, extracted adjuster |
| latency | at most 24 ns | 15.21 | 14.96 | 14.99 | 15.32 | 15.39 | lane | schematic, extracted adjuster, RTL in Icarus |
| model_agreement | at most 20 % | 4.2 | 8.1 | 8.3 | 1.4 | 2.7 | lane | model against transistors |
| energy (stretch) | at most 3 pJ/bit | **3.12** | 2.88 | 2.69 | **3.70** | **3.43** | lane | schematic, extracted adjuster |
| model_eye | at least 50 mV | 112.7 | 109.2 | 100.9 | 117.6 | 114.7 | model | model |
| model_training | 0 loops | 0 | 0 | 0 | 0 | 0 | model | model and RTL |
| ser (stretch) | at most -9 | -113 | -69 | -59 | -152 | -141 | model | model estimate |
| dcc_duty | at most 1 % | | see below | see below | | | dcc | extracted adjuster |
| dcc_exit (own row) | 0 stops | | 0 | 0 | | | dcc | extracted adjuster, monitor on transistors, 45 to 52.5 % |
| dcc_exit_55_ss_cold (own row) | 0 stops | | | 0 | | | dcc | extracted adjuster, monitor on transistors |
| dcc_exit_55_ss_hot (own row) | 0 stops | | **1** | | | | dcc | extracted adjuster, monitor on transistors |
| dcc_exit_crossed (own row) | 0 stops | **2** of 12 | **4** of 12 | | 0 of 12 | | dcc | as above, 45 and 55 % at 1.71 and 1.89 V with -40, 27 and 125 C |
| dcc_exit_crossed_slow_edge (own row) | 0 stops | **2** of 6 | **4** of 6 | | 0 of 6 | | dcc | as above, 55 %, CK1G from 100 ohm, 50 ps 20-80 % |
| dca_step | at most 0.5 % | 0.347 | 0.340 | 0.325 | 0.413 | 0.360 | dca | extracted, dca bench's own buffer |
| dca_range_up | at least 6 % | 9.10 | 10.48 | 8.93 | 8.08 | 7.66 | dca | extracted, dca bench's own buffer |
| dca_range_down | at least 6 % | 8.84 | 7.05 | 9.22 | 12.04 | 11.54 | dca | extracted, dca bench's own buffer |
| step (signoff/dca.toml) | at most 0.5 % | 0.347 | 0.340 | 0.325 | 0.413 | 0.360 | dca | extracted, dca bench's own buffer |
| step_mismatch (own row) | at most 0.5 % | 0.380 to 0.482 | | | | | dca | extracted, 3 fixed-seed samples |
| offset_trimmed | at most 12 mV | 5.78 (60 runs) | | | | | offset | schematic, 20 samples at -40, 27 and 125 C |
| offset_untrimmed (stretch) | reported | 42.8 (60 runs) | | | | | offset | schematic, 20 samples at -40, 27 and 125 C |
| offset_trimmed_idle (own row) | at most 12 mV | 8.31 (3 runs) | | | | | offset | schematic, far end at +20 mV, 3 samples at 27 C |
| logic_bench | 0 failures | 0 of 22 cases | | | | | logic | RTL |
| logic_cases | at least 5 | 22 | | | | | logic | RTL |
| logic_reset | 0 bits | 0 | | | | | logic | RTL (Icarus) |
| flow_setup | at least 0 ns | 0.119 | | | | | flow | routed, slow and fast corners |
| flow_hold | at least 0 ns | 0.106 | | | | | flow | routed, slow and fast corners |
| flow_derate | at least 5 % | 5 | | | | | flow | routed |
| flow_route | 0 violations | 0 | | | | | flow | detailed router |
| clock_x (own row) | 0.15 to 0.85 ns | 0.548 | 0.694 | 0.581 | 0.490 | 0.430 | lane | schematic, extracted adjuster |

The dca rows come from the dca bench, which drives the adjuster through a two-inverter buffer of
its own and feeds its reference 100 uA directly. In the slice the kit clkbuf_2 of `clock_path`
drives it and the bias block feeds it, and there the range down at ss_hot is smaller and close
to the 6 % limit, at the adjuster's output and at the slicers' rising-edge spacing, and the steps
differ too. The dca figures therefore hold for that bench's buffer only.

The dcc bench closes the duty loop at ss_hot and ss_cold for five CK1G duties each. The logic's
search runs on the curve of the rising-edge spacing at the slicers' clock, and the bench reports
|spacing - 50 %| 20 ns after the code found. It then reads the duty monitor at that code as the
chip does, from the latch window on the loaded clock path and the StrongARM sampler on a
replayed clock period, and runs the search again on that reading. The dcc_exit rows judge
whether the sequencer then leaves DCC for WAIT_IDLE. Every bench of the project drives CK1G
from 50 ohm with linear 50 ps 0-100 % edges (30 ps 20-80 %), and the dca and dcc figures hold
for that source.

| CK1G duty | 45 % | 47.5 % | 50 % | 52.5 % | 55 % |
|---|---|---|---|---|---|
| ss_hot: code, error, monitor (%) | 60, 0.140, 50.118 | 42, 0.134, 50.111 | 22, 0.090, 49.885 | 3, 0.091, 49.891 | 0, **4.550**, **54.596** |
| ss_cold: code, error, monitor (%) | 60, 0.112, 49.876 | 47, 0.150, 50.128 | 32, 0.063, 49.935 | 18, 0.103, 50.078 | 3, 0.067, 49.931 |

With a 55 % input at ss_hot the loop runs out of codes. The starved chain widens an input's duty
error about twice at ss_hot, so code 0 still gives 54.5 % there. The count is then far outside
the 0.5 % rule, the search ends off target and training stops in ERROR with cause 1, so at
ss_hot a 55 % CK1G gives no data at all. Rows dcc_duty and dcc_exit_55_ss_hot stand in
signoff/pending for this point, and the analysis is in `doc/design_notes.rst`.

Rows dcc_exit_crossed and dcc_exit_crossed_slow_edge run the same bench with typical, slow and
fast transistors (with the R and C of tt, ss_hot and ff_hot) at every crossing of 1.71 and
1.89 V with -40, 27 and 125 C. The table gives the kept code, the spacing and the monitor
reading (%) at each point, from one `signoff sim` of both rows on commit fc5125e, which also ran
the slow edge with a 45 % input (not a row, to hold the CI run's time). The slow edge is 100 ohm
with 50 ps 20-80 % edges.

| Transistors, supply, temperature | 45 %, project's source | 45 %, slow edge (one run) | 55 %, project's source | 55 %, slow edge |
|---|---|---|---|---|
| tt, 1.71 V, -40 C | 58, 50.020, 50.040 | 57, 50.062, 50.085 | 9, 49.828, 49.837 | 8, 49.885, 49.913 |
| tt, 1.71 V, 27 C | 57, 49.834, 49.851 | 57, 50.117, 50.148 | 2, 49.856, 49.881 | 1, 49.861, 49.846 |
| tt, 1.71 V, 125 C | 57, 49.953, 49.980 | 57, 50.164, 50.143 | **0, 51.928, 51.957, ERROR** | **0, 52.125, 52.158, ERROR** |
| tt, 1.89 V, -40 C | 54, 50.036, 50.044 | bench stopped (1) | 7, 49.829, 49.877 | 6, 49.967, 49.960 |
| tt, 1.89 V, 27 C | 53, 49.879, 49.903 | 52, 49.892, 49.921 | 3, 49.943, 49.960 | 2, 49.916, 49.942 |
| tt, 1.89 V, 125 C | 54, 50.105, 50.134 | bench stopped (1) | **0, 50.806, 50.818, ERROR** | **0, 51.026, 51.111, ERROR** |
| ss, 1.71 V, -40 C | 60, 49.888, 49.876 | 59, 49.947, 49.934 | 3, 49.933, 49.931 | 2, 50.023, 50.015 |
| ss, 1.71 V, 27 C | 60, 49.901, 49.880 | 59, 49.952, 49.936 | **0, 51.438, 51.452, ERROR** | **0, 51.846, 51.852, ERROR** |
| ss, 1.71 V, 125 C | 60, 50.140, 50.118 | 59, 50.096, 50.077 | **0, 54.550, 54.596, ERROR** | **0, 54.833, 54.879, ERROR** |
| ss, 1.89 V, -40 C | 54, 49.901, 49.928 | 53, 49.977, 49.991 | 1, 50.027, 50.048 | 0, 50.125, 50.161 |
| ss, 1.89 V, 27 C | 55, 50.023, 50.050 | 54, 50.023, 50.051 | **0, 51.197, 51.221, ERROR** | **0, 51.551, 51.582, ERROR** |
| ss, 1.89 V, 125 C | 56, 50.081, 50.106 | 55, 50.027, 50.004 | **0, 53.310, 53.411, ERROR** | **0, 53.553, 53.669, ERROR** |
| ff, 1.71 V, -40 C | 56, 50.022, 49.999 | 55, 49.998, 50.008 | 12, 49.820, 49.851 | 11, 49.889, 49.869 |
| ff, 1.71 V, 27 C | 56, 50.077, 50.100 | 55, 50.013, 50.032 | 7, 49.959, 49.979 | 6, 49.878, 49.906 |
| ff, 1.71 V, 125 C | 56, 49.880, 49.899 | 56, 49.935, 49.989 | 1, 49.935, 49.965 | 1, 50.031, 50.048 |
| ff, 1.89 V, -40 C | 53, 50.004, 50.046 | 52, 50.007, 50.048 | 12, 50.145, 50.150 | 10, 49.836, 49.879 |
| ff, 1.89 V, 27 C | 53, 50.133, 50.178 | 52, 50.058, 50.096 | 8, 49.909, 49.919 | 7, 49.846, 49.858 |
| ff, 1.89 V, 125 C | 53, 49.859, 49.877 | 53, 49.976, 50.011 | 4, 49.848, 49.890 | 4, 49.966, 49.996 |

(1) At tt, 1.89 V with -40 and 125 C the bench stopped at code 53 on its own check that the
replayed latch window stays within 0.05 % of the clock path's (0.053 and 0.056 % off), so these
two points of the one-off run give no figure.

A 45 % CK1G trains at every point that gave a figure. A 55 % CK1G stops training in ERROR with
cause 1, so the slice gives no data, with typical transistors at 125 C and with slow transistors
at 27 and 125 C, at both supply ends and from both sources (ss at 1.71 V and 125 C is ss_hot).
With fast transistors, and at -40 C with any, it trains. A slower edge raises the duty, so a
source must be no slower than the slow edge, and none slower has been run. These rows stand in
signoff/pending with dcc_duty.

The ser row is an estimate from the model, assuming 2 mV rms Gaussian input-referred noise, 4 ps
rms random jitter, independent symbols, no slicer offset and no kickback. The transistor lane compares 254 bits a corner, which
proves no low error rate. The model's long run checked 10^6 symbols a corner with the same noise
and jitter and found no bit error. The energy row is a stretch row and gates nothing. The clock
path takes 4.4 to 6.2 mW of it (`benches/clock_delay.tcl` at code 32), against a plan of 2.3 mW.

The extracted adjuster carries 999.8 fF of wiring, which the lane prints beside its eye. Its layout
(`make layout`, `doc/dca_layout.png`) passes DRC in the kit's KLayout deck and Magic's full rules
and matches its schematic in LVS. Its duty per code at the five corners, from the same CI run, is
plotted in `doc/dca_duty.png` (`make doc/dca_duty.png` after `signoff run signoff/dca.toml`).

| Corner | DCA code | Outer/inner DAC codes | Launch (ns) | Model margins at 1e-12, left/right (ps) | Lane eye heights (mV) | Level means (mV) | Supply (mW) | CPU model / lane (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 29 | 190, 128, 66, err 220 | 0.150 | 110 / 125 | 114.0, 118.3, 116.8 | -260, -88, +88, +260 | 12.5 | 470 / 1133 |
| ss_hot | 22 | 193, 128, 63, err 226 | 0.402 | 82 / 93 | 121.4, 118.6, 123.1 | -305, -107, +103, +309 | 11.5 | 454 / 1056 |
| ss_cold | 32 | 203, 127, 53, err 242 | 0.365 | 93 / 106 | 110.5, 110.0, 112.4 | -305, -106, +104, +307 | 10.8 | 444 / 1121 |
| ff_hot | 29 | 180, 128, 76, err 206 | 0.042 | 120 / 135 | 115.6, 119.4, 118.6 | -216, -72, +73, +216 | 14.8 | 450 / 1136 |
| ff_cold | 32 | 192, 128, 64, err 224 | 0.974 | 136 / 146 | 111.9, 116.5, 114.6 | -243, -81, +83, +243 | 13.7 | 529 / 1357 |

Launch is the start of the far end's transition of symbol 0, an even symbol, at the
transmitter's open-circuit source (before its 50 ohm and the channel), after the start of a CK1G
source rising edge, modulo 1 ns. The slice has no phase recovery, so the far end's phase must be
set at each corner, and the model's timing margins in the same row are its tolerance: a launch
that puts the decision instants near a symbol edge closes the 50 mV eye.

The lane bench also gives each trained data threshold's distance from the midpoint of its two
level means at the decision instants of its own phase. The threshold is the one that the model's
trip table gives for the trained code. That table is taken with all seven slicers on a replica
of the lane's front end, and at ss_cold a bisection of the lane's own front end at the trained
codes puts e_up's trip 0.1 mV from it (design notes, "Trip points on the lane's own load"), so
these figures say where the thresholds sit in the lane (mV):

| Corner | e_up | e_mid | e_lo | o_up | o_mid | o_lo |
|---|---|---|---|---|---|---|
| tt | +4.82 | -0.58 | -6.88 | +7.16 | +0.26 | -7.15 |
| ss_hot | +2.15 | +2.56 | -6.87 | +7.93 | -0.17 | -8.02 |
| ss_cold | +3.99 | -1.72 | -8.40 | +9.37 | -2.75 | -9.81 |
| ff_hot | +4.91 | -1.60 | -8.36 | +5.37 | -0.14 | -7.20 |
| ff_cold | +6.11 | -2.73 | -8.88 | +6.67 | +0.43 | -8.35 |

The outer thresholds sit outside their midpoints because training centres them on the model's
levels, and the model puts the outer levels above the lane's. At ss_cold the level search ends
at code 242 for the upper outer level and 164 for the upper inner one, 321.2 and 102.3 mV on the
trip table, where the lane's level means are +307.3 and +103.9 mV.

The eyes are taken at each phase's decision instant, which the model bench characterises at the
corner (15.6 to 36.6 ps after the clock's mid-supply crossing). The lane bench also runs the
model bench's work, because benches share no results. In this run, in which both configurations
and pytest shared the cores, the lane bench took 1,056 to 1,357 CPU seconds a corner, the model
bench 444 to 529, the dca bench 400 to 419 (410 to 476 in `signoff/dca.toml`), the dcc bench
230 to 318, the offset bench 76 to 124 a run, the logic bench 200 and the flow bench 731. The
benches took 413 CPU minutes in all, fault runs included, and the whole run 3,614 s on eight
cores. The machine of this run was about three times slower than that of the whole CI run of
commit 59c42de (122 CPU minutes, 1,075 s): the offset bench, which did not change, took 76 to
124 CPU s a run there against 25 to 31. The dcc bench grew by its monitor deck and the second
search, from 104 to 161 CPU s at ss_cold with a 55 % input (signoff sim on the same machine,
quiet). `make test` lists
every run's time and their sum at its end.

The offset bench finds each slicer's trip point by bisection of its DAC code with the input
shorted, runs the logic's TRIM on a model built from those trip points, and measures what is
left on a slow far-end ramp up and back at the codes found. Over 20 mismatch samples at -40, 27
and 125 C the offset before trim has a sigma of 13.8 to 15.5 mV, over the slicer's 10 mV
budget, and the trim leaves 5.78 mV at worst. The bench's channel has no line delay, because
ngspice 45's lossless line reads past its delay table in the bisection's short transients and
killed some runs (design notes). With the far end idling at +20 mV during the trim, 20 samples at
each temperature left 10.70 mV at worst before the slicer's reset equalisers (offset sweep,
`doc/design_review.rst`, R6).

The logic goes through the stock OpenROAD flow on sky130hd (`flow/`), timed at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) views together with a 5 % derate. It routes
with no violation, +0.119 ns of setup slack at the slow corner and +0.106 ns of hold slack at
the fast corner, in 5,221 cells (`doc/flow_routed.png`, drawn from the flow bench alone on the
settings of commit 80ef770, with the same figures). The flow bench runs on one thread and took
731.2 CPU s in the whole CI run of commit 8b11fe0 on the slower machine, 281.7 CPU s in that of
commit 59c42de, against 705 CPU s in that of commit 50d0cb3
and 2,991 CPU s on two threads for the 9,440 cells of the logic before it was halved (flow bench
on commit e8e5ce9, same machine).

## Set-up

```
make          # leaf-cell netlists, channel, the Verilator logic bench and the Icarus reset test
make lane     # model, training and the transistor lane at tt (CORNER=ss_cold for another), writes build/run/lane/eye_tt.png
make test     # everything CI runs: the build, pytest and signoff run
```

`make lane` runs the lane bench through `signoff sim`, as the sign-off does, so the adjuster is its
extracted layout. It exits non-zero on a bit error, a missing latency or a failed run, and its run
folder is `build/run/lane/spec/lane/<corner>`. `make layout` draws the adjuster with
`layout/dca.tcl` into `build/layout/dca.gds`, `make dca` runs its bench at one corner and
`make dcc CORNER=ss_cold DUTY_IN=45` the closed duty-cycle loop, both on the extracted adjuster. `make logic`, `make reset-test` and
`make rtl-lint` build, run and lint the logic, and `make flow` takes it through the stock OpenROAD flow (about 5 CPU minutes on one thread), after which `make doc/flow_routed.png` draws the routed block. `make char CORNER=...` writes one corner's
characterisation record and `make model-tables` the logic's tables from them. The longer review
runs are `make review-r1`, `make review-rterm`, `make review-ctle`, `make review-dac-mc` (L2,
about 6 CPU minutes), `make review-l1` (the monitor's reading against the rising-edge spacing) and `make review-crossed` (every block bench at six crossed corners, about
65 CPU minutes), whose results are kept in `doc/design_review.rst`. `make offset-sweep` runs the
offset bench's 60 mismatch runs and prints the mean and sigma of the offset before trim at each
temperature. After `make test`, `make doc/eye_tt.png`, `doc/model_bathtub_tt.png` and
`doc/training_trace.png` redraw the plots from the signoff run's lane bench, and `make bench-cpu`
lists the CPU time that every bench run printed (`make test` ends with it). `.ci/run` installs
the Python packages (scikit-rf, scipy, matplotlib, pytest) and Debian's tcl, checks for the EDA
tools and the flow scripts, and then runs `make test`.

## Sign-off

The project needs the `signoff` command, which judges every locked row of
`signoff/jacova.limits.toml` through `signoff/jacova.toml`, and the drawn adjuster through
`signoff/dca.toml` (kind analog: DRC, LVS, extraction and its own row on the extracted chain).
In both, every bench simulates the adjuster's extracted netlist. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the slice
is not signed off while any row stands there.

Other tools: ngspice 45, xschem, Magic, Netgen, KLayout, Verilator 5, Icarus Verilog, tclsh 8.6,
GNU make and Python 3.11 with NumPy. The kit is sky130A under `$PDK_ROOT`.

## Differences from the published correction

The duty-cycle correction follows "Digital duty-cycle correction circuit for clock paths in
radiation-tolerant high-speed wireline transmitters" (Klekotko et al., TWEPP 2023), sections 2.1
to 2.3, with these differences:

- One chain instead of three. The published clock paths are triplicated with majority voting
  against single-event transients; this slice has no radiation requirement, so the triplication
  is dropped.
- A 6-bit code with a six-step binary search that always measures the final code c and c+1 and
  keeps the nearer, instead of 16-bit words per cell and five steps. This ends within half a step
  of 50 %.
- A steering current DAC of 64 unit legs (0.5/1 um, mirrored from the reference) sets one
  starving device per edge, instead of switch-sized legs in every cell. Each code moves one unit
  from the falling-edge side to the rising-edge side, so the steps are matched by the units and
  the total current stays constant.
- 1 GHz instead of 12.8 GHz.
- The duty-cycle monitor samples an SR latch that ph0's rising edge sets and ph180's rising edge
  resets at the far end of the trees, instead of sampling one clock after the adjuster, so it
  reads the rising-edge spacing that the slicers use, split and trees included.

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, one block a file |
| layout/ | the adjuster's Magic Tcl layout script and the PNG renderer of both layouts |
| spice/ | hand-written levels: rx_slicer, demux4, clock_path, rx_lane |
| rtl/ | the logic, one SystemVerilog module a file, top `jacova_logic` |
| tb/ | the Verilator bench on the model's tables, its table generator, the sequencer test past its timer's wrap, the Icarus reset test |
| benches/ | bench scripts (Tcl), deck templates, the measurement package `meas` (Python) |
| model/ | the channel model and the NumPy link model |
| flow/ | the logic's configuration and constraints for the stock OpenROAD flow, and its report reader |
| signoff/ | the configuration, the copies of the locked limits, the pending list |
| doc/ | datasheet, design review table, design notes, plots |
| tests/ | pytest tests, cases/ (own inputs and the generated corner tables), faults/ |
