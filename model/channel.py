#!/usr/bin/env python3
import argparse
import math
import pathlib
import shutil
import subprocess
import sys
import tomllib
import warnings

import numpy as np
import skrf as rf
from scipy.optimize import brentq
from skrf.media import DistributedCircuit

ROOT = pathlib.Path(__file__).resolve().parents[1]
DEFAULT_PARAMETERS = ROOT / "model" / "channel.toml"
RUN_DIR = ROOT / "build" / "run" / "channel"
STATE_CAPACITANCE = 1e-12  # every filter state node

SECTIONS = ("trace", "cable")
SCHEMA = {
    "channel": {
        "port_impedance_ohm": (1.0, 1e3),
        "pad_capacitance_f": (0.0, 10e-12),
        "target_sdd21_db": (-60.0, -0.01),
        "target_frequency_hz": (1e6, 100e9),
    },
    "trace": {
        "length_m": (1e-4, 100.0),
        "inductance_h_per_m": (1e-9, 1e-5),
        "capacitance_f_per_m": (1e-12, 1e-8),
        "rdc_ohm_per_m": (0.0, 1e3),
        "rs_ohm_per_m_sqrt_hz": (0.0, 1.0),
        "tan_delta": (0.0, 0.2),
    },
    "spice": {
        "poles_real": (0, 20),
        "poles_complex": (0, 20),
        "fit_top_hz": (1e8, 100e9),
        "delay_reference_hz": (1e8, 1e12),
        "delay_margin_s": (0.0, 1e-9),
    },
}
SCHEMA["cable"] = SCHEMA["trace"]


class ChannelError(Exception):
    pass


# PARAMETERS

def load_parameters(path):
    path = pathlib.Path(path)
    try:
        with open(path, "rb") as handle:
            raw = tomllib.load(handle)
    except FileNotFoundError:
        raise ChannelError(f"parameter file {path} not found")
    except tomllib.TOMLDecodeError as error:
        raise ChannelError(f"parameter file {path} is not valid TOML: {error}")

    unknown = sorted(set(raw) - set(SCHEMA))
    if unknown:
        raise ChannelError(f"{path}: unknown section(s): {', '.join(unknown)}")
    params = {"source": path}
    for section, keys in SCHEMA.items():
        table = raw.get(section)
        if not isinstance(table, dict):
            raise ChannelError(f"{path}: section [{section}] is missing")
        unknown = sorted(set(table) - set(keys))
        if unknown:
            raise ChannelError(f"{path}: unknown key(s) in [{section}]: {', '.join(unknown)}")
        params[section] = {}
        for key, (low, high) in keys.items():
            if key not in table:
                raise ChannelError(f"{path}: [{section}] {key} is missing")
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ChannelError(f"{path}: [{section}] {key} must be a number, got {value!r}")
            if not (math.isfinite(value) and low <= value <= high):
                raise ChannelError(f"{path}: [{section}] {key} = {value} is outside {low:g} to {high:g}")
            params[section][key] = float(value)
    for key in ("poles_real", "poles_complex"):
        if not params["spice"][key].is_integer():
            raise ChannelError(f"{path}: [spice] {key} must be a whole number")
    if params["spice"]["poles_real"] + params["spice"]["poles_complex"] < 1:
        raise ChannelError(f"{path}: [spice] needs at least one pole")
    return params


# LINE SECTIONS

def dielectric_exponent(tan_delta):
    return 2.0 / math.pi * math.atan(tan_delta)


def capacitance(section, f):
    # C(f) = C(1 GHz) (f / 1 GHz)^-n keeps tan(delta) constant and the line causal.
    return section["capacitance_f_per_m"] * (f / 1e9) ** -dielectric_exponent(section["tan_delta"])


def section_media(frequency, section, z_port):
    f = frequency.f
    omega = 2 * np.pi * f
    resistance = section["rdc_ohm_per_m"] + section["rs_ohm_per_m_sqrt_hz"] * np.sqrt(f)
    # skin effect carries its internal reactance, equal to its resistance
    inductance = section["inductance_h_per_m"] + section["rs_ohm_per_m_sqrt_hz"] * np.sqrt(f) / omega
    shunt_c = capacitance(section, f)
    conductance = omega * shunt_c * section["tan_delta"]
    return DistributedCircuit(frequency, z0_port=z_port, C=shunt_c, L=inductance, R=resistance, G=conductance)


def leg_network(f, params, scale, tx_pad=True, rx_pad=True):
    frequency = rf.Frequency.from_f(np.atleast_1d(np.asarray(f, dtype=float)), unit="Hz")
    z_port = params["channel"]["port_impedance_ohm"]
    network = None
    for name in SECTIONS:
        section = params[name]
        line = section_media(frequency, section, z_port).line(section["length_m"] * scale, "m")
        network = line if network is None else network ** line
    pad = rf.media.DefinedGammaZ0(frequency, z0_port=z_port, z0=z_port).shunt_capacitor(
        params["channel"]["pad_capacitance_f"])
    if tx_pad:
        network = pad ** network
    if rx_pad:
        network = network ** pad
    return network


def sdd21(f, params, scale, tx_pad=True, rx_pad=True):
    leg = leg_network(f, params, scale, tx_pad, rx_pad)
    pair = rf.network.concat_ports([leg, leg], port_order="second")  # txp txn rxp rxn
    pair.se2gmm(p=2)
    return pair.s[:, 1, 0]


def length_scale(params):
    f_target = params["channel"]["target_frequency_hz"]
    target = params["channel"]["target_sdd21_db"]

    def miss(scale):
        return 20 * np.log10(max(abs(sdd21(f_target, params, scale)[0]), 1e-30)) - target

    low, high = 1e-3, 1e2
    if miss(low) * miss(high) > 0:
        raise ChannelError(f"no length scale between {low:g} and {high:g} gives {target} dB")
    return brentq(miss, low, high, xtol=1e-9)


def flight_delay(params, scale):
    f_ref = params["spice"]["delay_reference_hz"]
    return sum(params[name]["length_m"] * scale
               * math.sqrt(params[name]["inductance_h_per_m"] * capacitance(params[name], f_ref))
               for name in SECTIONS)


# RATIONAL FIT OF THE LINES

class LineFit:
    def __init__(self, params):
        self.params = params
        self.scale = length_scale(params)
        self.delay = flight_delay(params, self.scale) - params["spice"]["delay_margin_s"]

        # The DC resistance is split into real resistors at both ends and taken
        # out of the fitted part, so the matched fit has unity gain at DC and the
        # common mode passes without a shunt current.
        z = params["channel"]["port_impedance_ohm"]
        self.end_resistance = 0.5 * sum(params[name]["rdc_ohm_per_m"] * params[name]["length_m"] * self.scale
                                        for name in SECTIONS)
        spice = params["spice"]
        f = np.concatenate([np.geomspace(1e4, 20e6, 24, endpoint=False),
                            np.arange(20e6, spice["fit_top_hz"] * (1 + 1e-9), 20e6)])
        frequency = rf.Frequency.from_f(f, unit="Hz")
        end = rf.media.DefinedGammaZ0(frequency, z0_port=z, z0=z).resistor(-self.end_resistance)
        lines = end ** leg_network(f, params, self.scale, tx_pad=False, rx_pad=False) ** end
        f = np.concatenate([[0.0], f])
        self.f = f
        self.target = np.concatenate([[1.0], lines.s[:, 1, 0] * np.exp(2j * np.pi * f[1:] * self.delay)])

        data = rf.Network(frequency=rf.Frequency.from_f(f, unit="Hz"), s=self.target.reshape(-1, 1, 1), z0=z)
        fit = rf.vectorFitting.VectorFitting(data)
        # scikit-rf reads a one-port fit as a reflection and warns at |H| = 1 (DC),
        # so the gain bound is checked here instead
        with warnings.catch_warnings():
            warnings.filterwarnings("ignore", message=".*passive.*", category=UserWarning)
            fit.vector_fit(n_poles_real=int(spice["poles_real"]), n_poles_cmplx=int(spice["poles_complex"]),
                           init_pole_spacing="lin", fit_constant=True, fit_proportional=False)
        self.poles = np.asarray(fit.poles)
        self.residues = np.asarray(fit.residues[0])
        self.constant = float(np.real(fit.constant_coeff[0]))
        if np.any(self.poles.real >= 0):
            raise ChannelError("vector fit returned an unstable pole")
        gain = np.max(abs(self.response(np.concatenate([[0.0], np.geomspace(1.0, 1e12, 2000)]))))
        if gain > 1 + 1e-6:
            raise ChannelError(f"fitted line loss has gain {gain:.6f} above unity")
        self.worst_fit_error = float(np.max(abs(self.response(f) - self.target)))

    def response(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        h = np.full(s.shape, self.constant, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            h += residue / (s - pole)
            if pole.imag != 0:
                h += np.conj(residue) / (s - np.conj(pole))
        return h

    def stage_lines(self, prefix, source, output):
        z = self.params["channel"]["port_impedance_ohm"]
        c = STATE_CAPACITANCE
        lines = [f"g{prefix}d 0 {output} {source} 0 {self.constant / z:.9g}"]
        for index, (pole, residue) in enumerate(zip(self.poles, self.residues)):
            name = f"{prefix}{index}"
            sigma, omega = -pole.real, abs(pole.imag)
            if pole.imag == 0:
                node = f"x{name}"
                lines += [f"c{name} {node} 0 {c:g}",
                          f"r{name} {node} 0 {1 / (c * sigma):.9g}",
                          f"g{name}i 0 {node} {source} 0 {c * sigma:.9g}",
                          f"g{name}o 0 {output} {node} 0 {residue.real / sigma / z:.9g}"]
                continue
            # state pair holds |p| Re and |p| Im of u/(s - p)
            if pole.imag < 0:
                residue = np.conj(residue)
            magnitude = abs(pole)
            real, imag = f"x{name}r", f"x{name}j"
            lines += [f"c{name}r {real} 0 {c:g}",
                      f"r{name}r {real} 0 {1 / (c * sigma):.9g}",
                      f"g{name}k 0 {real} {imag} 0 {-c * omega:.9g}",
                      f"g{name}i 0 {real} {source} 0 {c * magnitude:.9g}",
                      f"c{name}j {imag} 0 {c:g}",
                      f"r{name}j {imag} 0 {1 / (c * sigma):.9g}",
                      f"g{name}m 0 {imag} {real} 0 {c * omega:.9g}",
                      f"g{name}o 0 {output} {real} 0 {2 * residue.real / magnitude / z:.9g}",
                      f"g{name}q 0 {output} {imag} 0 {-2 * residue.imag / magnitude / z:.9g}"]
        return lines


# SPICE FORM

def leg_lines(fit, name, delayed):
    """One leg as a subcircuit. Without the delay, each ideal line becomes what it is at zero
    delay: its matched input on the loss stages and a unity copy of that wave at its output."""
    z = fit.params["channel"]["port_impedance_ohm"]
    pad = fit.params["channel"]["pad_capacitance_f"]
    line = f"z0={z:g} td={fit.delay:.9g} rel=10"

    def ideal(wave, start, end):
        if delayed:
            return [f"t{wave} {start} 0 {end} 0 {line}"]
        return [f"r{wave}_in {start} 0 {z:g}", f"e{wave} {end} 0 {start} 0 1"]

    return [
        f".subckt {name} tx rx",
        "* transmitter pad and ESD",
        f"ctx tx 0 {pad:g}",
        "",
        "* TRANSMITTER PORT",
        "* half the DC resistance of the leg",
        f"rdc1 tx p1 {fit.end_resistance:.6g}",
        f"rp1 p1 b1 {z:g}",
        "eb1 b1 0 bo 0 2",
        "ea1 a1 0 p1 bo 1",
        "",
        "* FORWARD LOSS",
        "* the matched line input is the summing load of the stage currents",
        *fit.stage_lines("f", "a1", "fi"),
        *ideal("fwd", "fi", "fo"),
        f"rfwd fo 0 {z:g}",
        "",
        "* RECEIVER PORT",
        f"rdc2 rx p2 {fit.end_resistance:.6g}",
        f"rp2 p2 b2 {z:g}",
        "eb2 b2 0 fo 0 2",
        "ea2 a2 0 p2 fo 1",
        "",
        "* BACKWARD LOSS",
        *fit.stage_lines("b", "a2", "bi"),
        *ideal("bwd", "bi", "bo"),
        f"rbwd bo 0 {z:g}",
        f".ends {name}",
        "",
    ]


def spice_text(fit):
    params = fit.params
    pad = params["channel"]["pad_capacitance_f"]
    trace = params["trace"]["length_m"] * fit.scale
    cable = params["cable"]["length_m"] * fit.scale
    loss = 20 * np.log10(abs(sdd21(params["channel"]["target_frequency_hz"], params, fit.scale)[0]))
    source = params["source"]
    if source.resolve().is_relative_to(ROOT):
        source = source.resolve().relative_to(ROOT)

    header = [
        f"* Generated by model/channel.py from {source}. Do not edit.",
        f"* trace {trace:.4f} m, cable {cable:.4f} m, Sdd21 {loss:.3f} dB at "
        f"{params['channel']['target_frequency_hz'] / 1e9:g} GHz with {pad * 1e15:g} fF pads at both ends",
        "* Each leg is a matched line: rational fit of its loss with the delay taken out,",
        "* then an ideal line for the delay. Forward and backward waves have their own path.",
        "* The receiver pad is not included.",
        "* static_channel is the same channel without the ideal lines' delay, for benches whose far",
        "* end holds still or moves slowly: ngspice 45's lossless line reads past its delay table in",
        "* a series of transients shorter than its delay (doc/design_notes.rst).",
        "",
    ]
    deck = header + leg_lines(fit, "channel_leg", delayed=True) + [
        ".subckt channel txp txn rxp rxn",
        "xp txp rxp channel_leg",
        "xn txn rxn channel_leg",
        ".ends channel",
        "",
    ] + leg_lines(fit, "static_leg", delayed=False) + [
        ".subckt static_channel txp txn rxp rxn",
        "xp txp rxp static_leg",
        "xn txn rxn static_leg",
        ".ends static_channel",
        "",
    ]
    return "\n".join(deck)


def element_count(text):
    in_leg = False
    count = 0
    for raw in text.splitlines():
        word = raw.strip().lower()
        if word.startswith(".subckt channel_leg"):
            in_leg = True
        elif word.startswith(".ends"):
            in_leg = False
        elif in_leg and word and word[0] in "rcletgvifh":
            count += 1
    return 2 * count


def write_spice(fit, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = spice_text(fit)
    path.write_text(text)
    return text


# PULSE RESPONSE

def pulse_response(transfer, launched=0.6, ui=500e-12, edge=35e-12, start=1e-9, window=64e-9, step=2.5e-12):
    # transfer(f) is Sdd21 between the 50 ohm source and the loaded receiver;
    # launched is the differential height into a matched load
    count = int(round(window / step))
    f = np.fft.rfftfreq(count, step)
    f[0] = 1e3  # the line model has no value at DC
    spectrum = ui * np.sinc(f * ui) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * (start + ui / 2 + edge / 2))
    voltage = np.fft.irfft(launched * spectrum * transfer(f), count) / step
    return np.arange(count) * step, voltage


def model_pulse_response(params, scale, **kwargs):
    return pulse_response(lambda f: sdd21(f, params, scale), **kwargs)


# SPICE AC FOR THE PLOT

def ngspice_sdd21(spice_path, z, pad, run_dir, f_start=10e6, f_stop=5e9):
    if shutil.which("ngspice") is None:
        raise ChannelError("ngspice not found on PATH")
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    result = run_dir / "ac_sdd21.txt"
    result.unlink(missing_ok=True)
    deck = run_dir / "ac_sdd21.spice"
    deck.write_text(f"""channel Sdd21 in ac
.include {pathlib.Path(spice_path).resolve()}
vp sp 0 dc 0 ac 1
vn sn 0 dc 0 ac 1 180
rsp sp txp {z:g}
rsn sn txn {z:g}
xchannel txp txn rxp rxn channel
crp rxp 0 {pad:g}
rrp rxp 0 {z:g}
crn rxn 0 {pad:g}
rrn rxn 0 {z:g}
.control
set num_threads=1
ac dec 40 {f_start:g} {f_stop:g}
let sdd21 = v(rxp) - v(rxn)
wrdata {result} sdd21
quit
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True)
    if run.returncode != 0 or not result.exists():
        raise ChannelError(f"ngspice ac run failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    data = np.loadtxt(result)
    if data.ndim != 2 or data.shape[1] < 3 or not np.all(np.isfinite(data)):
        raise ChannelError(f"{result} holds no usable ac data")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def write_plot(fit, path, run_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    params = fit.params
    spice_path = pathlib.Path(run_dir) / "channel.spice"
    write_spice(fit, spice_path)
    f_spice, s_spice = ngspice_sdd21(spice_path, params["channel"]["port_impedance_ohm"],
                                     params["channel"]["pad_capacitance_f"], run_dir)
    f = np.geomspace(10e6, 5e9, 400)
    model = 20 * np.log10(abs(sdd21(f, params, fit.scale)))
    f_target = params["channel"]["target_frequency_hz"]
    at_target = 20 * np.log10(abs(sdd21(f_target, params, fit.scale)[0]))

    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.semilogx(f / 1e9, model, lw=2, label="RLGC model (scikit-rf)")
    axes.semilogx(f_spice / 1e9, 20 * np.log10(abs(s_spice)), "--", lw=1.5, label="SPICE form (ngspice ac)")
    axes.plot([f_target / 1e9], [at_target], "o", color="k")
    axes.annotate(f"{at_target:.2f} dB at {f_target / 1e9:g} GHz", (f_target / 1e9, at_target),
                  xytext=(8, 8), textcoords="offset points")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|Sdd21| (dB)")
    axes.set_title("Channel with 200 fF pads at both ends, 100 ohm differential", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=9)
    figure.text(0.99, 0.01, "python3 model/channel.py --plot", fontsize=7, ha="right", color="0.4")
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return float(np.interp(np.log(f_target), np.log(f_spice), 20 * np.log10(abs(s_spice))))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Differential RLGC channel of model/channel.toml.")
    parser.add_argument("--params", default=str(DEFAULT_PARAMETERS), help="parameter file (TOML)")
    parser.add_argument("--spice", metavar="PATH", help="write the channel subcircuit")
    parser.add_argument("--plot", metavar="PNG", help="write |Sdd21| of the model and its SPICE form")
    parser.add_argument("--run-dir", default=str(RUN_DIR), help="folder for the plot's ngspice run")
    args = parser.parse_args(argv)
    if not args.spice and not args.plot:
        parser.error("nothing to do: give --spice PATH and/or --plot PNG")
    if args.plot and not args.plot.lower().endswith(".png"):
        parser.error(f"--plot expects a .png file, got {args.plot}")

    try:
        params = load_parameters(args.params)
        fit = LineFit(params)
        f_target = params["channel"]["target_frequency_hz"]
        loss = 20 * np.log10(abs(sdd21(f_target, params, fit.scale)[0]))
        if args.spice:
            text = write_spice(fit, args.spice)
            print(f"channel_elements = {element_count(text)}")
        if args.plot:
            spice_loss = write_plot(fit, args.plot, args.run_dir)
            print(f"channel_spice_sdd21_target_db = {spice_loss:.3f}")
    except ChannelError as error:
        print(f"channel.py: error: {error}", file=sys.stderr)
        return 1

    print(f"channel_sdd21_target_db = {loss:.3f}")
    print(f"channel_trace_m = {params['trace']['length_m'] * fit.scale:.4f}")
    print(f"channel_cable_m = {params['cable']['length_m'] * fit.scale:.4f}")
    print(f"channel_delay_ns = {fit.delay * 1e9:.3f}")
    print(f"channel_fit_error = {fit.worst_fit_error:.2e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
