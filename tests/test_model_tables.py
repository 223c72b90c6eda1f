import json
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest
from meas.stimulus import build, write
from synthetic_char import ROOT, SLICERS, duty_curve, linear_dac, record, triangle_pulse

from model import ModelError
from model.eye import find_launch
from model.pulse import Link
from model.record import load_char, parse_char
from model.tables import check_pinned, dac_reach, read_codes, read_tables, trained_thresholds, write_tables

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PEAK = 3.2e-9


def small_record():
    # symmetric cursors and a 50 % spacing put the best phase on the peak
    return record(triangle_pulse(PEAK, 0.24, tail=[(-500e-12, 0.02), (500e-12, 0.02)]),
                  duty=duty_curve(centre=50.0))


def run_model(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "benches"))
    return subprocess.run([sys.executable, "-m", "model", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures_of(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines() if " = " in line}


# TABLES

def test_tables_round_trip(tmp_path):
    char = parse_char(small_record())
    launch = find_launch(Link(char), char.dca_code)
    write_tables(tmp_path, char, launch.levels, launch.samples, 2.0)
    tables = read_tables(tmp_path)
    assert tables["duty"] == pytest.approx(char.duty, abs=1e-4)
    assert tables["dac"][3] == pytest.approx(char.dac["e_err"] * 1e3, abs=1e-4)
    assert tables["offset"] == pytest.approx(np.zeros(7))
    assert list(tables["levels"]) == list(launch.levels)
    assert tables["samples"] == pytest.approx(launch.samples * 1e3, abs=1e-4)
    assert tables["params"] == {"noise_mv": 2.0, "idle_mv": 0.0}
    lines = (tmp_path / "dac.txt").read_text().splitlines()
    assert len([line for line in lines if not line.startswith("#")]) == 1792


@pytest.mark.parametrize("name", ["duty.txt", "dac.txt", "offset.txt", "samples.txt", "params.txt"])
def test_missing_or_garbled_table_fails(tmp_path, name):
    char = parse_char(small_record())
    launch = find_launch(Link(char), char.dca_code)
    write_tables(tmp_path, char, launch.levels, launch.samples, 2.0)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1] + " 7"]) + "\n")
    with pytest.raises(ModelError, match=name):
        read_tables(tmp_path)
    path.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(ModelError, match=name):
        read_tables(tmp_path)
    path.unlink()
    with pytest.raises(ModelError, match="no such file"):
        read_tables(tmp_path)


def test_codes_reader_and_thresholds():
    codes = read_codes(CASES / "codes_good.txt")
    assert codes["dca_code"] == 33 and codes["thr_o_lo_code"] == 74 and codes["state"] == "5"
    char = parse_char(small_record())
    thresholds = trained_thresholds(char, codes)
    assert thresholds["e_up"] == pytest.approx((183 - 128) * 2.97e-3 + 0.4e-3)
    assert thresholds["o_lo"] == pytest.approx((74 - 128) * 2.97e-3 + 0.4e-3)


def test_trained_code_away_from_every_trip_point_fails():
    codes = read_codes(CASES / "codes_good.txt")
    pinned = small_record()
    trained = sorted({codes[f"thr_{slicer}_code"] for slicer in SLICERS})
    for entry in pinned["dac"].values():
        entry.update(measured_codes=[0, 255] + [code + 6 for code in trained], pin_spread_codes=6)
    check_pinned(parse_char(pinned), codes)
    for entry in pinned["dac"].values():
        entry.update(measured_codes=[0, 255] + [code + 7 for code in trained])
    with pytest.raises(ModelError, match="7 codes from its nearest trip point, more than the 6"):
        check_pinned(parse_char(pinned), codes)


@pytest.mark.parametrize("case, message", [("codes_no_dca.txt", "no dca_code"),
                                           ("codes_garbled.txt", "thr_e_mid_code"),
                                           ("codes_out_of_range.txt", "outside 0 to 255"),
                                           ("codes_missing.txt", "no such file")])
def test_bad_codes_fail(case, message):
    with pytest.raises(ModelError, match=message):
        read_codes(CASES / case)


def test_repeated_code_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text((CASES / "codes_good.txt").read_text() + "dca_code 34\n")
    with pytest.raises(ModelError, match="twice"):
        read_codes(path)


@pytest.mark.parametrize("slicer, code, offset", [("e_up", 0, 0.02), ("o_lo", 255, -0.02)])
def test_dac_reach_is_the_smallest_of_either_end(slicer, code, offset):
    dac = {name: linear_dac() for name in SLICERS}
    dac[slicer] = linear_dac(offset=offset)
    char = parse_char(record(triangle_pulse(PEAK, 0.24), dac=dac))
    expected = abs(dac[slicer][code])
    assert expected < 0.361
    assert dac_reach(char) == pytest.approx(expected)


# CHARACTERISATION RECORD

def test_garbled_char_json_fails():
    with pytest.raises(ModelError, match="not JSON"):
        load_char(CASES / "char_truncated.json")
    with pytest.raises(ModelError, match="no such file"):
        load_char(CASES / "char_missing.json")


@pytest.mark.parametrize("damage, message", [
    (lambda r: r.pop("clock"), "no 'clock'"),
    (lambda r: r["dac"].pop("o_mid"), "no 'o_mid'"),
    (lambda r: r["pulse"]["response_v"].__setitem__(5, float("nan")), "NaN"),
    (lambda r: r["pulse"].update(response_v=r["pulse"]["response_v"][:9000]), "need at least 12 ns"),
    (lambda r: r["ctle_transfer"]["output_v"].reverse(), "rise with the input"),
    (lambda r: r["dca"].update(duty_pct=r["dca"]["duty_pct"][:63]), "need 64"),
    (lambda r: r["clock"].update(dca_code=64), "outside 0 to 63"),
    (lambda r: r["clock"].update(period_s="1n"), "finite number"),
    (lambda r: r["pulse"].update(symbol=1), r"\+3 pulse"),
    (lambda r: r["dac"]["e_up"].pop("measured_codes"), "no 'measured_codes'"),
    (lambda r: r["dac"]["e_lo"].update(measured_codes=[0, 256]), "codes from 0 to 255"),
    (lambda r: r["dac"]["e_err"].update(pin_spread_codes=-1), "must not be negative"),
])
def test_damaged_char_fails(damage, message):
    damaged = small_record()
    damage(damaged)
    with pytest.raises(ModelError, match=message):
        parse_char(damaged)


# COMMAND LINE

def test_command_line(tmp_path):
    char_path = tmp_path / "char.json"
    char_path.write_text(json.dumps(small_record()))
    result = run_model("tables", "--char", str(char_path), "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["h0_mv"] == pytest.approx(240.0, abs=1e-3)
    assert figures["isi_ratio"] == pytest.approx(40 / 240, abs=1e-4)
    assert figures["eye_min_mv"] == pytest.approx(80.0, abs=1e-3)
    assert figures["sampling_phase_ps"] == pytest.approx(3200, abs=1)
    assert figures["launch_delay_ns"] == pytest.approx(0.562, abs=0.001)
    assert figures["dac_range_mv"] == pytest.approx(127 * 2.97 + 0.4, abs=1e-3)

    codes = (CASES / "codes_good.txt").read_text().replace("dca_code 33", "dca_code 32")
    (tmp_path / "codes.txt").write_text(codes)
    result = run_model("evaluate", "--char", str(char_path), "--codes", str(tmp_path / "codes.txt"),
                       "--symbols", "20000", "--bathtub-png", str(tmp_path / "bathtub.png"))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    # h0 = 240 mV and h-1 = h1 = 20 mV: every eye is (2 h0 - 6 (|h-1| + |h1|)) / 3
    assert figures["eye_min_mv"] == pytest.approx(80.0, abs=1e-3)
    assert figures["long_run_bit_errors"] == 0 and figures["long_run_symbols"] == 20000
    assert figures["thr_e_up_mv"] == pytest.approx(55 * 2.97 + 0.4, abs=1e-3)
    assert "estimate" in result.stdout
    assert (tmp_path / "bathtub.png").stat().st_size > 1000

    sent = build(preamble=10, symbols=127, flush=4, launch_delay=0.562e-9)
    write(tmp_path, sent)
    (tmp_path / "instants.txt").write_text("".join(f"{index} 3.2e-9\n" for index in range(10, 137)))
    result = run_model("pattern-eye", "--char", str(char_path), "--codes", str(tmp_path / "codes.txt"),
                       "--sent", str(tmp_path / "sent.json"), "--instants", str(tmp_path / "instants.txt"))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["model_eye_min_mv"] == pytest.approx(80.0, abs=1e-3)


def test_command_line_fails_on_bad_input(tmp_path):
    char_path = tmp_path / "char.json"
    char_path.write_text(json.dumps(small_record()))
    for arguments in (["tables", "--char", str(CASES / "char_truncated.json"), "--out", str(tmp_path)],
                      ["evaluate", "--char", str(char_path), "--codes", str(CASES / "codes_garbled.txt")],
                      ["pattern-eye", "--char", str(char_path), "--codes", str(CASES / "codes_good.txt"),
                       "--sent", str(CASES / "sent_truncated.json"), "--instants", str(tmp_path / "none.txt")]):
        result = run_model(*arguments)
        assert result.returncode != 0
        assert result.stderr.startswith("model: ")
    sent = build(preamble=10, symbols=127, flush=4, launch_delay=0.0)
    write(tmp_path, sent)
    result = run_model("pattern-eye", "--char", str(char_path), "--codes", str(CASES / "codes_good.txt"),
                       "--sent", str(tmp_path / "sent.json"), "--instants", str(CASES / "instants_garbled.txt"))
    assert result.returncode != 0 and "line 2" in result.stderr
