# Jacova

Jacova is the receive slice of a 2 GBd PAM4 link (4 Gb/s) in SKY130 at 1.8 V. It takes the
differential signal at the pad, equalises it with one CTLE stage, slices it with StrongARM
comparators whose thresholds come from 8-bit DACs, and demultiplexes each slicer's decisions to
250 MS/s in TSPC registers. The whole slice runs half-rate from one 1 GHz clock, which passes
through a digital duty-cycle adjuster before it reaches the slicers. The logic that trains the
lane and assembles 32-bit words at 125 MHz follows in a later stage of the project.

```
 bench Tx --channel--> rx_pad x2 --> rx_term --> ctle --+--> rx_slicer x4 on ph0 (up, mid, lo, err) --> demux4 x4 --> q_e_*
 600 mVppd  -8 dB       200 fF        2 x 50 ohm        |                                                   (ld_even)
 35 ps      at 1 GHz    per leg       short switch      +--> rx_slicer x3 on ph180 (up, mid, lo)      --> demux4 x3 --> q_o_*
                                                                                                            (ld_odd)
 CK1G --> input buffer --> dca (4 starved cells + fixed cell + end inverter) --> clk_buf split --> ph0, ph180 trees
 CK250 --> input buffer --> one retimer on ph0 --> ld_even (retimed on ph180) --> ld_odd (retimed on ph0)
 CKASYNC --> DCM sampler (slicer comparing ph0 with ph180) --> dcm_q
 IREF 100 uA --> bias --> CTLE tails, seven DACs, dca legs
```

## Results

Every figure below comes from the transistor schematics simulated in ngspice with the kit's
models, estimated wire loads and junction areas. Nothing is extracted from a layout yet, and no
figure comes from the model, which is not built yet. The runs are single-corner runs of the
signoff benches on the sources of the commit that carries this table, and a whole `.ci/run` on a
clean clone of that commit printed the same bit errors, eyes and dca figures.

| Row | Limit | Figure | Corner | Run | Source |
|---|---|---|---|---|---|
| prbs_typical | 0 bit errors | 0 | tt | lane bench | schematic |
| prbs_bits_typical | at least 254 bits | 254 | tt | lane bench | schematic |
| prbs | 0 bit errors | 0, 0, 0, 0, 0 | tt, ss_hot, ss_cold, ff_hot, ff_cold | lane bench | schematic |
| prbs_bits | at least 254 bits | 254 at each | all five | lane bench | schematic |
| eye_slow | at least 50 mV | 102.9, 104.8 mV | ss_hot, ss_cold | lane bench | schematic (the chain is not drawn yet) |
| latency | at most 24 ns | not measured | | the RTL is not built | |
| model_agreement | at most 20 % | not measured | | the model is not built | |
| energy (stretch) | at most 3 pJ/bit | 2.90, 2.76, 2.56, 3.41, 3.14 | tt, ss_hot, ss_cold, ff_hot, ff_cold | lane bench | schematic |
| model_eye | at least 50 mV | not measured | | the model is not built | |
| model_training | 0 loops | not measured | | the model and logic are not built | |
| ser (stretch) | at most -9 | not measured | | the model is not built | |
| dcc_duty | at most 1 % | not measured | | the dcc bench is not built | |
| dca_step | at most 0.5 % | 0.46, 0.32, **0.79**, **0.67**, **2.24** % | tt, ss_hot, ss_cold, ff_hot, ff_cold | dca bench | schematic |
| dca_range_up | at least 6 % | 9.76, 7.57, 15.44, 7.51, 17.27 % | tt, ss_hot, ss_cold, ff_hot, ff_cold | dca bench | schematic |
| dca_range_down | at least 6 % | 9.90, 6.17, 15.35, 13.26, 25.99 % | tt, ss_hot, ss_cold, ff_hot, ff_cold | dca bench | schematic |
| offset_trimmed | at most 12 mV | not measured | | the offset bench is not built | |
| offset_untrimmed (stretch) | reported | not measured | | the offset bench is not built | |
| logic_bench, logic_cases, logic_reset | 0 failures, 5 cases, 0 bits | not measured | | the logic is not built | |
| flow_setup, flow_hold, flow_derate, flow_route | 0 ns, 0 ns, 5 %, 0 | not measured | | the flow is not built | |
| clock_x (own row, case C2) | 0.15 to 0.85 ns | 0.579, 0.622, 0.743, 0.490, 0.610 ns | tt, ss_hot, ss_cold, ff_hot, ff_cold | lane bench | schematic |

The lane bench (`tclsh benches/lane.tcl`, the command that signoff runs) simulates the whole
transistor lane for 157 symbols after a pulse run that sets the launch delay. It took 857 to
995 CPU seconds a corner with eight runs sharing the machine. Its other figures at each corner:

| Corner | Eye, smallest (mV) | Level means (mV) | Launch delay (ns) | Supply power (mW) | CPU (s) |
|---|---|---|---|---|---|
| tt | 106.5 | -222, -75, +75, +223 | 0.121 | 11.6 | 873 |
| ss_hot | 102.9 | -277, -96, +92, +281 | 0.211 | 11.0 | 857 |
| ss_cold | 104.8 | -275, -95, +92, +278 | 0.370 | 10.2 | 870 |
| ff_hot | 95.1 | -187, -61, +64, +185 | 0.952 | 13.6 | 878 |
| ff_cold | 102.6 | -197, -65, +69, +194 | 0.136 | 12.6 | 995 |

The dca bench (`tclsh benches/dca.tcl`) sweeps the 64 codes with a 50 % input and took 131 to
167 CPU seconds a corner.

Rows of the specification that are not met, or whose bench does not exist yet, are listed with
their figure or reason in `signoff/pending`, which CI prints.

## Set-up

```
make lane     # the transistor lane at tt (CORNER=ss_cold for another corner), writes doc/eye_tt.png
make test     # everything CI runs: netlists, channel, pytest, signoff run
```

`make review-r1`, `make review-rterm` and `make review-ctle` run the longer review sweeps, whose
results are kept in `doc/design_review.rst`. `.ci/run` installs the Python packages (scikit-rf,
scipy, matplotlib, pytest) and Debian's tcl, and then runs `make test`.

## Sign-off

The project needs the `signoff` command, which judges every locked row of
`signoff/jacova.limits.toml` through `signoff/jacova.toml`. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the slice
is not signed off while any row stands there.

Other tools: ngspice 45, xschem, tclsh 8.6, GNU make and Python 3.11 with NumPy. The kit is
sky130A under `$PDK_ROOT`.

## Codes before training

The logic does not exist yet, so the lane runs at nominal codes. Each DAC code is
128 + round(threshold / 2.97 mV) for the design thresholds at the slicer input (0 and +-160 mV for
the data slicers, +240 mV for the error slicer), and the dca code is 32. `benches/meas/codes.py`
computes them.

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
- Legs mirrored from the reference current instead of switch-sized legs, so the step follows
  capacitance and supply over corners rather than transistor speed.
- 1 GHz instead of 12.8 GHz.
- The duty-cycle monitor compares ph0 with ph180 at the far end of the trees instead of sampling
  one clock after the adjuster, so it also sees the split and the trees.

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, one block a file |
| spice/ | hand-written levels: rx_slicer, demux4, clock_path, rx_lane |
| benches/ | bench scripts (Tcl), deck templates, the measurement package `meas` (Python), the behavioural lane |
| model/ | the channel model |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| doc/ | design review table, design notes, plots |
| tests/ | pytest tests, cases/ (own inputs), fixtures/, faults/ |
