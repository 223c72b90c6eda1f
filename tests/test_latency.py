import json
import os
import subprocess
import sys

import numpy as np
import pytest

from meas import MeasurementError
from meas.latency import (COLUMNS, Q_LINES, match_words, measure, pad_delay, read_instants, read_rtl_log,
                          run_rtl, word_value)
from meas.stimulus import Sent, build

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "latency")
TESTBENCH = os.path.join(ROOT, "tb", "latency_tb.sv")
RTL = os.path.join(ROOT, "rtl", "capture.sv")

VDD = 1.8
UI = 0.5e-9
EDGE = 35e-12
PAD_DELAY = 9.6e-9 + EDGE / 2          # launch to the pad crossing of the synthetic channel
DECISION = 0.3e-9                      # pad crossing to decision
FIRST_CK250 = 1.025e-9
GROUP_START = 3                        # the CK250 cycle whose even load carries symbol S0
STOP = 90e-9
STEP = 10e-12
RAMP = 20e-12


def ck250_edge(n, moved):
    return FIRST_CK250 + 4e-9 * n + moved.get(n, 0.0)


def pulses(time, rises, high):
    corners = []
    for rise in rises:
        corners += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD),
                    (rise + high - RAMP / 2, VDD), (rise + high + RAMP / 2, 0.0)]
    corners = np.array(corners)
    return np.interp(time, corners[:, 0], corners[:, 1], left=0.0, right=0.0)


def held(time, changes):
    """A logic line that starts low and takes each (time, bit) change with a linear ramp."""
    corners = [(0.0, 0.0)]
    level = 0.0
    for when, bit in changes:
        new = VDD * bit
        if new != level:
            corners += [(when - RAMP / 2, level), (when + RAMP / 2, new)]
            level = new
    corners = np.array(corners)
    return np.interp(time, corners[:, 0], corners[:, 1])


def thermometer(level):
    return {"up": int(level == 3), "mid": int(level >= 1), "lo": int(level >= -1), "err": int(level >= 1)}


def synthetic_lane(folder, first_symbol=0, odd_load_first=False, odd_earlier=False, moved=None,
                   swap_pads=False, ck125_shift=0.0):
    """Wave, sent.json and instants.txt of an ideal lane whose latency is 14.7 ns.

    Group n of eight symbols starts at sent index first_symbol + 8 (n - GROUP_START); its even
    half loads 1.6 ns after CK250 edge n and its odd half 2.1 ns after it (1.35 ns with
    odd_load_first), and every q line changes 100 ps after its load. The first symbol of each
    group is decided 2.4 ns before edge n and crossed the pad 0.3 ns before that. The word on
    CK125 edge m holds group m - 3, so its latency is 12 + 2.7 = 14.7 ns. moved shifts
    coincident CK250 and CK125 edges by index.
    """
    moved = moved or {}
    launch_delay = ck250_edge(GROUP_START, {}) - 2.4e-9 - DECISION - PAD_DELAY - first_symbol * UI
    record = build(12, 127, 18, launch_delay, ui=UI, edge=EDGE)
    sent = Sent(record)
    time = np.arange(0.0, STOP, STEP)
    columns = {"time": time}

    # PAD
    corners = [(0.0, 0.0)]
    level = 0.0
    for launch, symbol in zip(sent.launch, sent.symbols):
        new = 0.05 * symbol
        if new != level:
            corners += [(launch + PAD_DELAY - EDGE / 2, level), (launch + PAD_DELAY + EDGE / 2, new)]
            level = new
    corners = np.array(corners)
    difference = np.interp(time, corners[:, 0], corners[:, 1])
    sign = -1 if swap_pads else 1
    columns["padp"] = 1.2 + sign * difference / 2
    columns["padn"] = 1.2 - sign * difference / 2

    # CLOCKS AND LOADS
    cycles = range(int((STOP - FIRST_CK250) / 4e-9) + 1)
    edges = [ck250_edge(n, moved) for n in cycles]
    columns["ck250"] = pulses(time, edges, 2e-9)
    columns["ck125"] = pulses(time, [edge + ck125_shift for edge in edges[0::2]], 4e-9)
    even_loads = [FIRST_CK250 + 4e-9 * n + 1.6e-9 for n in cycles]
    odd_loads = [FIRST_CK250 + 4e-9 * n + (1.35e-9 if odd_load_first else 2.1e-9) for n in cycles]
    columns["ld_even"] = pulses(time, even_loads, 1e-9)
    columns["ld_odd"] = pulses(time, odd_loads, 1e-9)

    # DEMUX4 OUTPUTS
    def level_of(index):
        return int(sent.symbols[index]) if 0 <= index < len(sent.symbols) else -3

    for side, loads in (("e", even_loads), ("o", odd_loads)):
        offset = 0 if side == "e" else (-1 if odd_earlier else 1)
        for bit in range(4):
            for slicer in ("up", "mid", "lo", "err"):
                if side == "o" and slicer == "err":
                    continue
                changes = []
                for n, load in zip(cycles, loads):
                    index = first_symbol + 8 * (n - GROUP_START) + offset + 2 * (3 - bit)
                    changes.append((load + 100e-12, thermometer(level_of(index))[slicer]))
                columns[f"q_{side}_{slicer}{bit}"] = held(time, changes)
    for bit in range(4):
        columns[f"q_o_err{bit}"] = np.zeros_like(time)

    names = ["time"] + COLUMNS
    np.savetxt(folder / "lane.txt", np.column_stack([columns[name] for name in names]), fmt="%.6e",
               header=" ".join(names), comments="")
    (folder / "sent.json").write_text(json.dumps(record))
    with open(folder / "instants.txt", "w") as handle:
        for index in sent.window_indices():
            handle.write(f"{index} {PAD_DELAY + DECISION:.6e}\n")
    return folder


def run(folder, wave="lane.txt", instants="instants.txt"):
    lines = measure(str(folder / wave), str(folder / "sent.json"), str(folder / instants), VDD,
                    str(folder / "replay"), TESTBENCH, RTL)
    figures = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures, lines


# KNOWN ANSWER

@pytest.fixture(scope="module")
def even_first(tmp_path_factory):
    return synthetic_lane(tmp_path_factory.mktemp("even_first"))


def test_even_first_lane_gives_the_exact_latency_and_stages(even_first):
    figures, lines = run(even_first)
    assert figures["latency_ns"] == pytest.approx(14.7, abs=1e-3)
    assert figures["latency_pad_to_decision_ns"] == pytest.approx(0.3, abs=1e-3)
    assert figures["latency_decision_to_demux_ns"] == pytest.approx(4.1, abs=1e-3)
    assert figures["latency_demux_to_capture_ns"] == pytest.approx(2.3, abs=1e-3)
    assert figures["latency_capture_to_word_ns"] == pytest.approx(8.0, abs=1e-3)
    assert figures["latency_words"] == 7
    assert figures["latency_bits_checked"] == 224
    assert figures["demux_q_after_ck250_min_ns"] == pytest.approx(1.7, abs=1e-3)
    assert figures["demux_q_after_ck250_max_ns"] == pytest.approx(2.2, abs=1e-3)
    assert any(line.startswith("pad crossing: 9.6175 ns") for line in lines)


def test_odd_load_first_takes_the_even_load_of_the_first_symbol(tmp_path):
    figures, _ = run(synthetic_lane(tmp_path, odd_load_first=True))
    assert figures["latency_ns"] == pytest.approx(14.7, abs=1e-3)
    assert figures["latency_decision_to_demux_ns"] == pytest.approx(4.1, abs=1e-3)
    assert figures["latency_demux_to_capture_ns"] == pytest.approx(2.3, abs=1e-3)
    assert figures["demux_q_after_ck250_min_ns"] == pytest.approx(1.45, abs=1e-3)
    assert figures["demux_q_after_ck250_max_ns"] == pytest.approx(1.7, abs=1e-3)


def test_words_starting_at_odd_sent_symbols_are_timed_from_their_earliest(tmp_path):
    figures, lines = run(synthetic_lane(tmp_path, first_symbol=1))
    assert figures["latency_ns"] == pytest.approx(14.7, abs=1e-3)
    assert figures["latency_words"] == 7
    assert any(line.startswith("worst word: symbols 17 to 32") for line in lines)


@pytest.mark.parametrize("early, late", [(15e-12, 5e-12), (5e-12, 15e-12)])
def test_worst_word_is_the_latest_in_either_order(tmp_path, early, late):
    # CK125 edges 8 and 20 register the first and last window words
    figures, lines = run(synthetic_lane(tmp_path, moved={8: early, 20: late}))
    assert figures["latency_ns"] == pytest.approx(14.715, abs=1e-3)
    first = "16 to 31" if early > late else "112 to 127"
    assert any(line.startswith(f"worst word: symbols {first}") for line in lines)


# MAPPING ERRORS

def test_odd_symbol_ahead_of_its_even_partner_fails_as_a_bit_mismatch(tmp_path):
    with pytest.raises(MeasurementError, match="differ from the sent symbols"):
        run(synthetic_lane(tmp_path, odd_earlier=True))


def test_swapped_half_words_fail_as_a_bit_mismatch():
    sent = Sent(build(12, 127, 18, 0.2e-9, ui=UI))
    pad_times = sent.launch + PAD_DELAY
    starts = 16 * np.arange(9)
    times = pad_times[starts] + 14.7e-9
    words = [(when, word_value(sent.symbols[start:start + 16])) for when, start in zip(times, starts)]
    match = match_words(words, sent, pad_times)
    assert list(match.starts[match.full]) == [16, 32, 48, 64, 80, 96, 112]
    swapped = [(when, ((value & 0xFFFF) << 16) | (value >> 16)) for when, value in words]
    with pytest.raises(MeasurementError, match="differ from the sent symbols"):
        match_words(swapped, sent, pad_times)


def test_word_carries_the_earliest_symbol_at_the_top_with_its_first_bit_higher():
    assert word_value([3, -1, 1, -3] + [-3] * 12) == 0x9C000000


# PAD CROSSING

def test_pad_delay_is_the_crossing_of_opposite_level_transitions(even_first):
    sent = Sent(json.loads((even_first / "sent.json").read_text()))
    data = np.loadtxt(even_first / "lane.txt", skiprows=1)
    delay, count, spread = pad_delay(data[:, 0], data[:, 1] - data[:, 2], sent)
    assert delay == pytest.approx(PAD_DELAY, abs=0.5e-12)
    assert count >= 30
    assert spread < 1e-12


def test_swapped_pad_legs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="does not follow the sent symbols"):
        run(synthetic_lane(tmp_path, swap_pads=True))


# MISSING OR GARBLED INPUTS

def test_wave_without_pad_columns_fails_from_the_command_line(even_first, tmp_path):
    data = np.loadtxt(even_first / "lane.txt", skiprows=1)
    names = ["time"] + COLUMNS
    keep = [index for index, name in enumerate(names) if name not in ("padp", "padn")]
    np.savetxt(tmp_path / "lane.txt", data[:, keep], fmt="%.6e", header=" ".join(names[i] for i in keep),
               comments="")
    command = [sys.executable, "-m", "meas.latency", "--wave", str(tmp_path / "lane.txt"),
               "--sent", str(even_first / "sent.json"), "--instants", str(even_first / "instants.txt"),
               "--vdd", "1.8", "--out", str(tmp_path / "replay"), "--testbench", TESTBENCH, "--rtl", RTL]
    result = subprocess.run(command, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": os.path.join(ROOT, "benches")})
    assert result.returncode == 1
    assert "missing columns padp, padn" in result.stderr
    assert "latency_ns" not in result.stdout


def test_ck125_off_the_ck250_edges_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no CK250 edge within"):
        run(synthetic_lane(tmp_path, ck125_shift=0.2e-9))


def test_missing_decision_instant_of_a_first_symbol_fails(even_first, tmp_path):
    lines = (even_first / "instants.txt").read_text().splitlines()
    (even_first / "instants_without_16.txt").write_text(
        "\n".join(line for line in lines if not line.startswith("16 ")) + "\n")
    with pytest.raises(MeasurementError, match="no decision instant for symbol 16"):
        run(even_first, instants="instants_without_16.txt")


def test_q_line_stuck_between_levels_fails(even_first):
    data = np.loadtxt(even_first / "lane.txt", skiprows=1)
    names = ["time"] + COLUMNS
    data[:, names.index("q_e_mid2")] = VDD / 2
    np.savetxt(even_first / "stuck.txt", data, fmt="%.6e", header=" ".join(names), comments="")
    with pytest.raises(MeasurementError, match="q_e_mid2 never reaches a logic level"):
        run(even_first, wave="stuck.txt")


def test_q_change_on_a_ck250_edge_fails(even_first):
    data = np.loadtxt(even_first / "lane.txt", skiprows=1)
    names = ["time"] + COLUMNS
    time = data[:, 0]
    column = names.index("q_o_lo0")
    data[:, column] = np.where(time > FIRST_CK250 + 4e-9 * 10, VDD - data[:, column], data[:, column])
    np.savetxt(even_first / "racing.txt", data, fmt="%.6e", header=" ".join(names), comments="")
    with pytest.raises(MeasurementError, match="too close for the capture"):
        run(even_first, wave="racing.txt")


@pytest.mark.parametrize("name", ["instants_garbled.txt", "instants_repeated.txt"])
def test_garbled_instants_fail(name):
    with pytest.raises(MeasurementError):
        read_instants(os.path.join(CASES, name))


def test_rtl_log_reads_words_and_unknown_values():
    captures, words = read_rtl_log(os.path.join(CASES, "rtl_log_good.txt"))
    assert captures[1] == (pytest.approx(5.025e-9), 0x9C3F)
    assert words == [(pytest.approx(1.025e-9), 0), (pytest.approx(9.025e-9), 0x9C3F01E8)]
    _, unknown = read_rtl_log(os.path.join(CASES, "rtl_log_unknown.txt"))
    assert unknown[0][1] is None


@pytest.mark.parametrize("name", ["rtl_log_no_end.txt", "rtl_log_short_word.txt", "no_such_log.txt"])
def test_incomplete_rtl_log_fails(name):
    with pytest.raises(MeasurementError):
        read_rtl_log(os.path.join(CASES, name))


def test_replay_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="iverilog is not on the path"):
        run_rtl(str(tmp_path), TESTBENCH, RTL, str(tmp_path / "stimulus.txt"))


def test_every_demux4_output_is_replayed():
    assert len(Q_LINES) == 28
    assert Q_LINES[:4] == ["q_e_up0", "q_e_up1", "q_e_up2", "q_e_up3"]
    assert Q_LINES[-1] == "q_o_lo3"
