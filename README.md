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
signoff benches on the sources of the commit that carries this table.

RESULTS_TABLE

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
