import importlib.util
import pathlib
import resource
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "channel.py"
RUN_DIR = ROOT / "build" / "run" / "channel" / "test"

UI = 500e-12
EDGE = 35e-12
START = 1e-9
LAUNCHED = 0.6     # V differential into a matched load
STEP = 2.5e-12
WINDOW_BEFORE = 3  # UI before the main cursor
WINDOW_AFTER = 30  # UI after it
LIMIT_PCT = 2.0

spec = importlib.util.spec_from_file_location("channel", SCRIPT)
channel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel)


@pytest.fixture(scope="module")
def params():
    return channel.load_parameters(channel.DEFAULT_PARAMETERS)


@pytest.fixture(scope="module")
def scale(params):
    return channel.length_scale(params)


@pytest.fixture(scope="module")
def reference(params, scale):
    return channel.model_pulse_response(params, scale, launched=LAUNCHED, ui=UI, edge=EDGE,
                                        start=START, step=STEP)


def worst_error_pct(t, expected, actual):
    main = int(np.argmax(expected))
    window = (t >= t[main] - WINDOW_BEFORE * UI) & (t <= t[main] + WINDOW_AFTER * UI)
    return 100 * np.max(abs(actual[window] - expected[window])) / expected[main]


# LOSS

def test_sdd21_at_nyquist(params, scale):
    loss = 20 * np.log10(abs(channel.sdd21(1e9, params, scale)[0]))
    print(f"\nchannel_sdd21_1ghz_db = {loss:.3f}")
    assert abs(loss + 8.0) <= 0.1


# REFERENCE PULSE

def test_reference_pulse_of_a_through():
    t, v = channel.pulse_response(lambda f: np.ones_like(f), launched=LAUNCHED, ui=UI, edge=EDGE,
                                  start=START, step=STEP)
    assert v.max() == pytest.approx(LAUNCHED, rel=0.01)
    above = t[v > LAUNCHED / 2]
    assert above[0] == pytest.approx(START + EDGE / 2, abs=5e-12)
    assert above[-1] - above[0] == pytest.approx(UI, abs=5e-12)


def test_comparison_catches_scale_and_delay(reference):
    t, v = reference
    shift = int(round(UI / STEP))
    assert worst_error_pct(t, v, v) == 0
    assert worst_error_pct(t, v, 2 * v) > LIMIT_PCT
    assert worst_error_pct(t, v, 0.5 * v) > LIMIT_PCT
    assert worst_error_pct(t, v, np.roll(v, shift)) > LIMIT_PCT
    assert worst_error_pct(t, v, np.roll(v, -shift)) > LIMIT_PCT


# SPICE FORM AGAINST THE MODEL

DECK = """channel pulse response
.include {spice}
vp sp 0 pulse(0 {emf} {start} {edge} {edge} {top} 1)
vn sn 0 pulse(0 {emf_n} {start} {edge} {edge} {top} 1)
rsp sp txp 50
rsn sn txn 50
xchannel txp txn rxp rxn {subckt}
crp rxp 0 200f
rrp rxp 0 50
crn rxn 0 200f
rrn rxn 0 50
.control
set num_threads=1
tran 5p {stop}
let vrx = v(rxp) - v(rxn)
wrdata {result} vrx
quit
.endc
.end
"""


def line_delay(text):
    delays = {float(word[3:]) for word in text.split() if word.startswith("td=")}
    assert len(delays) == 1, f"the lines give the delays {sorted(delays)}"
    return delays.pop()


# The delayed channel against the model, and the static channel against the model advanced by
# the ideal lines' delay.
@pytest.mark.parametrize("subckt", ["channel", "static_channel"])
def test_spice_pulse_matches_model(reference, subckt):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    run_dir = RUN_DIR / subckt
    run_dir.mkdir(parents=True, exist_ok=True)
    spice = run_dir / "channel.spice"
    result = run_dir / "pulse.txt"
    deck = run_dir / "pulse.spice"
    for stale in (spice, result):
        stale.unlink(missing_ok=True)

    generate = subprocess.run([sys.executable, str(SCRIPT), "--spice", str(spice)],
                              capture_output=True, text=True)
    assert generate.returncode == 0, generate.stderr

    t, expected = reference
    if subckt == "static_channel":
        static = spice.read_text().split(".subckt static_leg", 1)[1].split(".ends static_leg", 1)[0]
        assert not [line for line in static.splitlines() if line.lower().startswith("t")], \
            "static_leg holds a transmission line"
        expected = np.interp(t + line_delay(spice.read_text()), t, expected, right=expected[-1])
    main = int(np.argmax(expected))
    stop = t[main] + (WINDOW_AFTER + 1) * UI
    deck.write_text(DECK.format(subckt=subckt, spice=spice, emf=LAUNCHED, emf_n=-LAUNCHED, start=START, edge=EDGE,
                                top=UI - EDGE, stop=f"{stop:.4g}", result=result))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    assert run.returncode == 0 and result.exists(), run.stdout[-2000:] + run.stderr[-2000:]

    data = np.loadtxt(result)
    assert data.ndim == 2 and data.shape[1] >= 2 and np.all(np.isfinite(data)), f"{result} is garbled"
    assert data[-1, 0] >= stop * 0.999, "transient ended early"
    time, voltage = data[:, 0], data[:, 1]
    actual = np.interp(t, time, voltage)
    error = worst_error_pct(t, expected, actual)

    steps = np.diff(time)
    print(f"\n{subckt}:")
    print(f"channel_main_cursor_mv = {1e3 * expected[main]:.1f}")
    print(f"channel_spice_main_cursor_mv = {1e3 * actual[main]:.1f}")
    print(f"channel_pulse_error_pct = {error:.3f}")
    print(f"channel_ngspice_cpu_s = {cpu:.2f}")
    print(f"channel_time_points = {len(time)}")
    print(f"channel_smallest_step_ps = {1e12 * steps[steps > 0].min():.3f}")
    assert error <= LIMIT_PCT


# BAD INPUT

def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


GOOD = (ROOT / "model" / "channel.toml").read_text()
BROKEN = {
    "garbled": "[channel\nport_impedance_ohm = = 50\n",
    "missing_section": GOOD.replace("[cable]", "[cable_spare]"),
    "missing_key": GOOD.replace("tan_delta = 0.02", ""),
    "text_value": GOOD.replace("tan_delta = 0.02", 'tan_delta = "low"'),
    "negative_length": GOOD.replace("length_m = 0.50", "length_m = -0.50"),
    "unreachable_target": GOOD.replace("target_sdd21_db = -8.0", "target_sdd21_db = -0.011"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_bad_parameter_file_fails(case):
    cases = RUN_DIR / "cases"
    cases.mkdir(parents=True, exist_ok=True)
    path = cases / f"{case}.toml"
    path.write_text(BROKEN[case])
    output = cases / f"{case}.spice"
    output.unlink(missing_ok=True)
    run = run_script("--params", str(path), "--spice", str(output))
    assert run.returncode != 0
    assert "error" in run.stderr
    assert not output.exists()


def test_missing_parameter_file_fails():
    run = run_script("--params", str(RUN_DIR / "no_such_file.toml"), "--spice", str(RUN_DIR / "x.spice"))
    assert run.returncode != 0
    assert "not found" in run.stderr


@pytest.mark.parametrize("arguments", [[], ["--spice"], ["--plot", "loss.txt"], ["--frequency", "1e9"]])
def test_wrong_command_line_fails(arguments):
    run = run_script(*arguments)
    assert run.returncode != 0
    assert "error" in run.stderr
