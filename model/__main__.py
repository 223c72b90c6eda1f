import argparse
import sys

import numpy as np
from meas import MeasurementError
from meas.eye import EYES
from meas.stimulus import load_sent

from . import ModelError
from .clocking import phase_decision_delay, spacing_mismatch
from .eye import find_launch, level_medians, sent_eye
from .longrun import long_run
from .pulse import Link
from .record import DATA_SLICERS, load_char
from .statistical import BATHTUB_STEP_S, JITTER_S, NOISE_V, bathtub, bathtub_margins
from .tables import check_pinned, dac_lsb, dac_reach, read_codes, read_rows, trained_thresholds, write_tables

LONG_RUN_SYMBOLS = 1_000_000
LONG_RUN_SEED = 1
MIDPOINTS = {"up": (1, 3), "mid": (-1, 1), "lo": (-3, -1)}


def pulse_figures(char, phase):
    """h0 and sum|h_k| / h0 of the characterised pulse at the chosen phase."""
    offsets = np.arange(-int(phase // char.ui) - 1, int((char.pulse_time[-1] - phase) // char.ui) + 2)
    values = np.interp(phase + offsets * char.ui, char.pulse_time, char.pulse, left=0.0, right=0.0)
    main = float(values[offsets == 0][0])
    return main, float(np.sum(np.abs(values[offsets != 0])) / main)


def record_notes(char, code):
    notes = [f"record: corner {char.corner}, source {char.source}, DCA code {code} "
             f"(record measured at {char.dca_code})"]
    delays = ", ".join(f"{phase} {phase_decision_delay(char, phase) * 1e12:.1f} ps" for phase in DATA_SLICERS)
    notes.append(f"decision delay after the clock crossing: {delays}")
    peak = int(np.argmax(char.pulse))
    remaining = abs(char.pulse[-1]) / char.pulse[peak]
    if remaining > 0.005:
        notes.append(f"the pulse record ends {(char.pulse_time[-1] - char.pulse_time[peak]) * 1e9:.2f} ns after "
                     f"its peak at {remaining * 100:.1f} % of it; the tail beyond is taken as zero")
    mismatch = spacing_mismatch(char)
    if abs(mismatch) > 5e-12:
        notes.append(f"ph180 - ph0 delay differs from the duty curve by {mismatch * 1e12:.1f} ps; "
                     "the model places phi180 by the duty curve")
    return notes


def launch_notes(launch):
    notes = [f"launch: symbol 0 on phi0, decided {launch.phase * 1e12:.1f} ps (even) and "
             f"{launch.odd_phase * 1e12:.1f} ps (odd) after launch; margins are from the PRBS7 eye > 0"]
    for side, closed in (("left", launch.left_closed), ("right", launch.right_closed)):
        if not closed:
            notes.append(f"the {side} timing margin reaches the end of the phase sweep and is a lower bound")
    if launch.eye_min <= 0:
        notes.append("the PRBS7 eye is closed at every phase; the least closed phase is used")
    return notes


# SUBCOMMANDS

def run_tables(arguments):
    char = load_char(arguments.char)
    link = Link(char)
    launch = find_launch(link, char.dca_code)
    write_tables(arguments.out, char, launch.levels, launch.samples, NOISE_V * 1e3, run=arguments.made_by)
    main, isi = pulse_figures(char, launch.phase)
    figures = {
        "h0_mv": main * 1e3,
        "isi_ratio": isi,
        "dac_range_mv": dac_reach(char) * 1e3,
        "sampling_phase_ps": launch.phase * 1e12,
        "launch_delay_ns": launch.delay * 1e9,
        "eye_margin_left_ps": launch.left * 1e12,
        "eye_margin_right_ps": launch.right * 1e12,
        "eye_min_mv": launch.eye_min * 1e3,
    }
    notes = record_notes(char, char.dca_code) + launch_notes(launch)
    notes.append(f"tables written to {arguments.out}")
    return figures, notes


def threshold_figures(char, codes, launch, thresholds):
    figures = {}
    for phase, slicers in DATA_SLICERS.items():
        parity = 0 if phase == "even" else 1
        medians = dict(zip((-3, -1, 1, 3), level_medians(launch.samples[parity::2], launch.levels[parity::2])))
        for slicer in slicers:
            below, above = MIDPOINTS[slicer.split("_")[1]]
            midpoint = (medians[below] + medians[above]) / 2
            figures[f"thr_{slicer}_mv"] = thresholds[slicer] * 1e3
            figures[f"thr_{slicer}_from_midpoint_lsb"] = (thresholds[slicer] - midpoint) / dac_lsb(char, slicer)
    figures["thr_e_err_mv"] = thresholds["e_err"] * 1e3
    return figures


def run_evaluate(arguments):
    char = load_char(arguments.char)
    codes = read_codes(arguments.codes)
    if arguments.symbols < 1000:
        raise ModelError(f"--symbols {arguments.symbols} is too short for a long run")
    link = Link(char)
    code = codes["dca_code"]
    launch = find_launch(link, code)
    check_pinned(char, codes)
    thresholds = trained_thresholds(char, codes)
    by_phase = {phase: tuple(thresholds[slicer] for slicer in reversed(slicers))
                for phase, slicers in DATA_SLICERS.items()}

    # STATISTICAL EYE
    start = launch.phase - BATHTUB_STEP_S * np.floor((launch.phase - launch.phases[0]) / BATHTUB_STEP_S)
    phases, log10_ser = bathtub(link, code, [start, launch.phases[-1]], by_phase)
    chosen = int(np.argmin(np.abs(phases - launch.phase)))
    margins = {}
    for label, target in (("1e9", -9.0), ("1e12", -12.0)):
        left, right, _, _ = bathtub_margins(phases, log10_ser, launch.phase, target)
        margins[f"margin_left_{label}_ps"] = left * 1e12
        margins[f"margin_right_{label}_ps"] = right * 1e12

    # LONG RUN
    run = long_run(link, launch.phase, launch.odd_phase, thresholds, arguments.symbols, NOISE_V, JITTER_S,
                   LONG_RUN_SEED)

    figures = {
        "eye_min_mv": launch.eye_min * 1e3,
        **{f"eye_{name}_mv": height * 1e3 for name, height in zip(EYES, launch.heights)},
        "ser_log10": float(log10_ser[chosen]),
        "noise_mv": NOISE_V * 1e3,
        "jitter_ps": JITTER_S * 1e12,
        **margins,
        "launch_delay_ns": launch.delay * 1e9,
        "sampling_phase_ps": launch.phase * 1e12,
        "eye_margin_left_ps": launch.left * 1e12,
        "eye_margin_right_ps": launch.right * 1e12,
        "long_run_symbols": run["symbols"],
        "long_run_bit_errors": run["bit_errors"],
        **threshold_figures(char, codes, launch, thresholds),
    }
    notes = record_notes(char, code) + launch_notes(launch)
    notes.append(f"ser_log10 and the 1e-9 and 1e-12 margins are estimates from the model, assuming "
                 f"{NOISE_V * 1e3:.1f} mV rms Gaussian input-referred noise, {JITTER_S * 1e12:.1f} ps rms "
                 "random jitter (convolved in time) and independent equiprobable symbols")
    notes.append(f"long run: {run['symbols']} PRBS7 PAM4 symbols, seed {LONG_RUN_SEED}, with the same noise "
                 f"and jitter, {run['symbol_errors']} symbol errors")
    notes.append(f"logic state {codes['state']}, cause {codes['cause']}; thresholds are at the trained codes "
                 "with no slicer offset")
    if arguments.bathtub_png:
        from .plot import bathtub_png
        bathtub_png(arguments.bathtub_png, phases, log10_ser, launch.phase,
                    f"Model bathtub, {char.corner} ({char.source}), DCA code {code} "
                    f"({NOISE_V * 1e3:.0f} mV noise, {JITTER_S * 1e12:.0f} ps jitter)")
        notes.append(f"bathtub plot written to {arguments.bathtub_png}")
    return figures, notes


def run_pattern_eye(arguments):
    char = load_char(arguments.char)
    codes = read_codes(arguments.codes)
    sent = load_sent(arguments.sent)
    if abs(sent.ui - char.ui) > 1e-3 * char.ui:
        raise ModelError(f"{arguments.sent}: ui {sent.ui} differs from the record's {char.ui}")
    rows = read_rows(arguments.instants, (int, float))
    indices = [row[0] for row in rows]
    offsets = [row[1] for row in rows]
    heights, _ = sent_eye(Link(char), sent, indices, offsets)
    figures = {f"model_eye_{name}_mv": height * 1e3 for name, height in zip(EYES, heights)}
    figures["model_eye_min_mv"] = float(heights.min()) * 1e3
    notes = [f"record: corner {char.corner}, source {char.source}; {len(indices)} symbols of "
             f"{arguments.sent} sampled at the given instants (logic DCA code {codes['dca_code']})"]
    return figures, notes


def run_delays(arguments):
    char = load_char(arguments.char)
    figures = {f"decision_delay_{phase}_ps": phase_decision_delay(char, phase) * 1e12 for phase in DATA_SLICERS}
    return figures, [f"record: corner {char.corner}, source {char.source}"]


def parser():
    top = argparse.ArgumentParser(prog="python3 -m model", description="Statistical link model of the lane.")
    commands = top.add_subparsers(dest="command", required=True)

    tables = commands.add_parser("tables", help="write the logic bench's tables for one corner")
    tables.add_argument("--char", required=True, help="characterisation record (char.json)")
    tables.add_argument("--out", required=True, help="folder for the five table files")
    tables.add_argument("--made-by", help="the run and commit that made the record, for the tables' headers")
    tables.set_defaults(run=run_tables)

    evaluate = commands.add_parser("evaluate", help="eyes, SER estimate, bathtub and long run at the trained codes")
    evaluate.add_argument("--char", required=True)
    evaluate.add_argument("--codes", required=True, help="codes.txt written by the logic bench")
    evaluate.add_argument("--bathtub-png", help="write the bathtub plot here")
    evaluate.add_argument("--symbols", type=int, default=LONG_RUN_SYMBOLS, help="long-run symbols")
    evaluate.set_defaults(run=run_evaluate)

    pattern = commands.add_parser("pattern-eye", help="model eye of a sent record at given instants")
    pattern.add_argument("--char", required=True)
    pattern.add_argument("--codes", required=True)
    pattern.add_argument("--sent", required=True, help="sent.json of the transmitter")
    pattern.add_argument("--instants", required=True, help="lines of `symbol_index offset_s`")
    pattern.set_defaults(run=run_pattern_eye)

    delays = commands.add_parser("delays", help="decision instant of each phase after its clock crossing")
    delays.add_argument("--char", required=True)
    delays.set_defaults(run=run_delays)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures, notes = arguments.run(arguments)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.4f}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
