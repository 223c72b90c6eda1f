import os
import shutil
import subprocess

import pytest

from meas.dca_code import CODES, ctl_bits

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_encoder(tmp_path, sources):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the encoder test")
    binary = tmp_path / "dca_encoder_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "dca_encoder_test", *sources],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    words = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["code"]:
            words[int(fields[1])] = fields[2]
        elif fields[:1] == ["reset"]:
            words["reset"] = fields[1]
    return words


def as_bits(word):
    """A Verilog %b word, MSB first, as the list ctl<0> .. ctl<63>."""
    assert len(word) == 64 and set(word) <= {"0", "1"}, word
    return [int(bit) for bit in reversed(word)]


def test_rtl_encoder_drives_the_lines_as_the_lane_bench(tmp_path):
    sources = [os.path.join(ROOT, "tb", "dca_encoder_test.sv"), os.path.join(ROOT, "rtl", "dca_encoder.sv")]
    words = run_encoder(tmp_path, sources)
    assert sorted(key for key in words if key != "reset") == list(range(CODES))
    for code in range(CODES):
        assert as_bits(words[code]) == ctl_bits(code), f"code {code}"
    assert as_bits(words["reset"]) == ctl_bits(32)


def test_a_swapped_encoder_is_seen(tmp_path):
    source = open(os.path.join(ROOT, "rtl", "dca_encoder.sv")).read()
    swapped = source.replace("ctl[k] <= k < int'(code);", "ctl[63 - k] <= k < int'(code);")
    assert swapped != source
    path = tmp_path / "dca_encoder.sv"
    path.write_text(swapped)
    words = run_encoder(tmp_path, [os.path.join(ROOT, "tb", "dca_encoder_test.sv"), str(path)])
    assert any(as_bits(words[code]) != ctl_bits(code) for code in range(CODES))
