import argparse
import os
import re
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator
import numpy as np

import rfmeas
from rfmeas.compression import input_compression_dbm
from rfmeas.intercept import available_dbm, input_intercept_dbm, two_tone_products

from recorded import commit_name, sim_command, simulate

ROOT = Path(__file__).resolve().parents[1]

# the esd bench's post script carries the network plot's source level and pad susceptance
sys.path.insert(0, str(ROOT / "benches"))
import esd_post
CELLS = ["esd_diodes", "esd_tanks", "esd_section", "rail_clamp", "lna_core", "bias_mirror", "enable_ctl",
         "gate_diodes"]
TANK_CELLS = [cell for cell in CELLS if cell != "esd_section"]  # the cells that lerret_tank instantiates
ESD_CELLS = ["esd_diodes", "esd_tanks", "esd_section"]
CORNER = "tt"
TIMEOUT = 3600  # seconds for one bench
EMF = 1.0  # AC source magnitude in sweep.sp

SIZE = (7.0, 4.5)  # inches at 100 dpi
DPI = 100
MAX_BYTES = 80_000

COMMIT = commit_name()

# SPECIFICATION
BAND = (2.40e9, 2.48e9)
GAIN_MIN_DB = 14.0
NF_MAX_DB = 4.0
S11_MAX_DB = -8.0
PAD_MAX_V = 4.5
REPORT_FREQUENCIES = (2.40e9, 2.45e9, 2.48e9)
LINE_LOSS_MAX_DB = 1.0  # rows line_loss and line_s11 of signoff/lerret/wide.toml
LINE_S11_MAX_DB = -10.0

# ESD NETWORKS ALONE
NETWORKS = {"lcd": ("LCD", "tab:blue"), "dist": ("distributed", "tab:green"),
            "conv": ("conventional", "tab:red")}
NETWORK_SPAN = (0.1e9, 10e9)
NETWORK_NETLISTS = "Networks design/esd_lcd.spice, esd_dist.spice and esd_conv.spice"

# SWEEP
SWEEP_SPAN = (2.30e9, 2.60e9)
SWEEP_POINTS = 61

# ZAP
ZAP_STOP = 150e-9
ZAP_EDGE = 8e-9  # right panel, the rising edge

# TWO TONES, as set in benches/model.py
TONE_LOW, TONE_HIGH = 2.44e9, 2.45e9
TWO_TONE_SETTLE = 20e-9
TWO_TONE_WINDOW = 100e-9
SPECTRUM_STEP = 2e-12  # resample step, the simulator's own step limit
SPECTRUM_SPAN = (2.38e9, 2.51e9)
SPECTRUM_TOLERANCE = 0.1  # dB, FFT bin against the tone projection
LABELS = {"low": "2.44 GHz", "high": "2.45 GHz", "im3_low": "IM3 2.43 GHz", "im3_high": "IM3 2.46 GHz"}
PRODUCTS = {
    "low": TONE_LOW,
    "high": TONE_HIGH,
    "im3_low": 2 * TONE_LOW - TONE_HIGH,
    "im3_high": 2 * TONE_HIGH - TONE_LOW,
}

# agreement with the figures that each bench printed itself
DB_TOLERANCE = 0.01
VOLT_TOLERANCE = 1e-3
MS_TOLERANCE = 0.01


class PlotError(Exception):
    pass


# RUNS

class Run:
    def __init__(self, config, bench, variant, cells):
        self.config = config
        self.bench = bench
        self.variant = variant
        self.cells = cells
        self.command = " ".join(sim_command(config, bench, CORNER, variant))
        self.folder = None
        self.started = None

    def simulate(self):
        print(self.command, flush=True)
        self.started = time.time()
        outcome = simulate(self.config, self.bench, CORNER, TIMEOUT, variant=self.variant)
        if "failed" in outcome:
            raise PlotError(f"'{self.command}' failed: {outcome['failed']}")
        # signoff names the folder after the configuration's name, so it is taken from its "runs in" line
        if outcome["folder"] == "unknown":
            raise PlotError(f"'{self.command}' did not say where it ran")
        self.folder = ROOT / outcome["folder"] / self.bench / CORNER
        print(f"{self.bench} {CORNER}: {len(outcome['figures'])} figures in {outcome['seconds']:.0f} s", flush=True)
        self.check_extracted()

    def file(self, name):
        path = self.folder / name
        if not path.is_file():
            raise PlotError(f"{self.bench}: {path.relative_to(ROOT)} is missing")
        if path.stat().st_mtime < self.started - 1.0:
            raise PlotError(f"{self.bench}: {path.relative_to(ROOT)} is older than this run")
        return path

    def check_extracted(self):
        # Each figure says it comes from the extracted layout, so the cells this run simulated are read back.
        text = self.file("cells.spice").read_text()
        for cell in self.cells:
            if not re.search(rf"^\* {cell}, extracted by ", text, re.MULTILINE):
                raise PlotError(f"{self.bench}: the run did not simulate the extracted {cell}")
        for cell in CELLS:
            if re.search(rf"^\.subckt {cell} ", text, re.MULTILINE | re.IGNORECASE) and \
                    not re.search(rf"^\* {cell}, extracted by ", text, re.MULTILINE):
                raise PlotError(f"{self.bench}: the run simulated {cell} from another netlist than its extraction")

    def figures(self, log):
        values = {}
        pattern = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")
        for line in self.file(log).read_text().splitlines():
            match = pattern.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
        return values

    def printed(self, log, name):
        values = self.figures(log)
        if name not in values:
            raise PlotError(f"{self.bench}: {log} prints no {name}")
        return values[name]


def agree(label, value, printed, tolerance):
    if not abs(value - printed) <= tolerance:
        raise PlotError(f"{label} reads {value:.4f} here and {printed:.4f} in the bench's log")


def footer(figure, run, source):
    figure.text(
        0.01,
        0.012,
        f"Generated by records/plots.py (make plots) on commit {COMMIT} from\n'{run.command}'.\n{source}.",
        fontsize=7,
        color="0.35",
    )


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path.relative_to(ROOT)} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path.relative_to(ROOT)} ({size} bytes)")


def at_frequency(freq, values, wanted):
    index = int(np.argmin(np.abs(freq - wanted)))
    if abs(freq[index] - wanted) > 1e3:
        raise PlotError(f"{wanted / 1e9:.2f} GHz is not a point of the sweep")
    return float(values[index])


# GAIN, NOISE FIGURE AND MATCH

def plot_sweep(run, output):
    ac = rfmeas.read_wrdata(run.file("sweep_ac.txt"), min_rows=SWEEP_POINTS)
    noise = rfmeas.read_wrdata(run.file("sweep_noise.txt"), min_rows=SWEEP_POINTS)
    freq = ac.scale
    if len(freq) != SWEEP_POINTS or not np.allclose(noise.scale, freq, rtol=1e-6):
        raise PlotError(f"sweep: expected {SWEEP_POINTS} matching points in the AC and noise files")
    if not (np.isclose(freq[0], SWEEP_SPAN[0], rtol=1e-6) and np.isclose(freq[-1], SWEEP_SPAN[1], rtol=1e-6)):
        raise PlotError(f"sweep: runs {freq[0]:.4g} to {freq[-1]:.4g} Hz, not 2.3 to 2.6 GHz")

    gain = rfmeas.gain_db(ac["v(out)"], EMF)
    s11 = rfmeas.db20(rfmeas.reflection(ac["v(rfin)"], EMF))
    nf = rfmeas.noise_figure_db(noise["inoise_spectrum"])

    log = "post.log"
    agree("gain at 2.45 GHz", at_frequency(freq, gain, 2.45e9), run.printed(log, "gain_centre_db"), DB_TOLERANCE)
    agree("NF at 2.45 GHz", at_frequency(freq, nf, 2.45e9), run.printed(log, "nf_centre_db"), DB_TOLERANCE)
    agree("S11 at 2.45 GHz", at_frequency(freq, s11, 2.45e9), run.printed(log, "s11_centre_db"), DB_TOLERANCE)

    figure, axes = plt.subplots(figsize=SIZE)
    ghz = freq / 1e9
    band = [f / 1e9 for f in BAND]
    axes.axvspan(*band, color="0.9", zorder=0, label="2.40 to 2.48 GHz")
    for values, limit, colour, name, words in (
        (gain, GAIN_MIN_DB, "tab:blue", "gain", "at least 14 dB"),
        (nf, NF_MAX_DB, "tab:red", "NF", "at most 4.0 dB"),
        (s11, S11_MAX_DB, "tab:green", "S11", "at most -8 dB"),
    ):
        axes.plot(ghz, values, color=colour, linewidth=1.6, label=name)
        axes.hlines(limit, *band, colors=colour, linestyles="--", linewidth=1.2)
        axes.text(band[1] + 0.004, limit, f"{name} limit, {words}", va="center", fontsize=7, color=colour)
    axes.set_xlim(ghz[0], ghz[-1])
    axes.set_ylim(-30, 25)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_title("Gain, noise figure at the pad and S11, tt", fontsize=10)
    axes.grid(True, color="0.8", linewidth=0.5)
    axes.legend(loc="lower left", fontsize=8, ncol=4)
    figure.subplots_adjust(left=0.09, right=0.97, top=0.92, bottom=0.2)
    footer(figure, run, "Extracted layout of the seven cells of lerret_tank")
    save(figure, output)

    return {
        f: (at_frequency(freq, gain, f), at_frequency(freq, nf, f), at_frequency(freq, s11, f))
        for f in REPORT_FREQUENCIES
    }


# ZAP

def read_zap(path):
    # Written without wr_vecnames or wr_singlescale, so each vector comes with its own time column.
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 4:
            raise PlotError(f"{path.name}: line {number} has {len(tokens)} columns, 4 expected")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise PlotError(f"{path.name}: line {number} is not numeric") from None
    data = np.array(rows)
    if len(data) < 100 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path.name}: {len(data)} rows, or a value that is not finite")
    seconds, pad, gate_time, gate = data.T
    # ten digits can print two close steps alike, so equal times are allowed
    if not np.array_equal(seconds, gate_time) or np.any(np.diff(seconds) < 0):
        raise PlotError(f"{path.name}: the time columns differ or run backwards")
    if abs(seconds[-1] - ZAP_STOP) > 1e-12:
        raise PlotError(f"{path.name}: ends at {seconds[-1]:g} s, not {ZAP_STOP:g} s")
    return seconds, pad, gate


def plot_zap(run, output):
    seconds, pad, gate = read_zap(run.file("zap_wave.txt"))
    agree("pad peak", float(pad.max()), run.printed("run.log", "pad_peak_v"), VOLT_TOLERANCE)
    agree("gate peak", float(gate.max()), run.printed("run.log", "gate_stress_v"), VOLT_TOLERANCE)

    figure, (whole, edge) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [2, 1]}, sharey=True)
    ns = seconds * 1e9
    peak = int(np.argmax(pad))
    for axes, stop in ((whole, ZAP_STOP), (edge, ZAP_EDGE)):
        axes.plot(ns, pad, color="tab:blue", linewidth=1.4, label="pad, v(rfin)")
        axes.plot(ns, gate, color="tab:orange", linewidth=1.4, label="M1 gate")
        axes.axhline(PAD_MAX_V, color="tab:red", linestyle="--", linewidth=1.2, label="pad limit, 4.5 V")
        axes.set_xlim(0, stop * 1e9)
        axes.set_xlabel("time (ns)")
        axes.grid(True, color="0.8", linewidth=0.5)
    edge.plot(ns[peak], pad[peak], "o", color="tab:blue", markersize=4)
    gate_peak = int(np.argmax(gate))
    edge.plot(ns[gate_peak], gate[gate_peak], "o", color="tab:orange", markersize=4)
    for index, volts, offset in ((peak, pad, 6), (gate_peak, gate, -14)):
        edge.annotate(
            f"{volts[index]:.2f} V at {ns[index]:.1f} ns",
            (ns[index], volts[index]),
            xytext=(8, offset),
            textcoords="offset points",
            fontsize=8,
        )
    whole.set_ylim(-2.5, 5.5)
    whole.set_ylabel("V")
    whole.set_title("8 V zap, 2 ns rise, 100 ns, from 50 ohm, tt", fontsize=10)
    edge.set_title("rising edge", fontsize=10)
    whole.legend(loc="lower center", fontsize=8, ncol=3)
    figure.subplots_adjust(left=0.08, right=0.97, top=0.92, bottom=0.2, wspace=0.08)
    footer(figure, run, "Extracted layout of the seven cells of lerret_tank, VDD floating")
    save(figure, output)
    return float(pad.max()), float(gate.max())


# COMPRESSION

def read_sweeps(path):
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["source", "power_dbm", "gain_db"]:
        raise PlotError(f"{path.name}: the header is not 'source power_dbm gain_db'")
    sweeps = {"transistor": ([], []), "model": ([], [])}
    for number, tokens in enumerate(lines[1:], 2):
        if len(tokens) != 3 or tokens[0] not in sweeps:
            raise PlotError(f"{path.name}: line {number} is not 'transistor|model POWER GAIN'")
        try:
            power, gain = float(tokens[1]), float(tokens[2])
        except ValueError:
            raise PlotError(f"{path.name}: line {number} is not numeric") from None
        if not (np.isfinite(power) and np.isfinite(gain)):
            raise PlotError(f"{path.name}: line {number} holds a value that is not finite")
        sweeps[tokens[0]][0].append(power)
        sweeps[tokens[0]][1].append(gain)
    result = {}
    for source, (power, gain) in sweeps.items():
        if len(power) < 3:
            raise PlotError(f"{path.name}: {len(power)} {source} points, at least 3 needed")
        result[source] = (np.array(power), np.array(gain))
    return result


def plot_compression(run, output):
    sweeps = read_sweeps(run.file("model_sweeps.txt"))
    points = {source: input_compression_dbm(*sweep) for source, sweep in sweeps.items()}
    agree("model 1 dB point", points["model"], run.printed("command.log", "p1db_dbm"), DB_TOLERANCE)
    agree(
        "transistor 1 dB point",
        points["transistor"],
        run.printed("command.log", "transistor_p1db_dbm"),
        DB_TOLERANCE,
    )

    figure, axes = plt.subplots(figsize=SIZE)
    styles = {
        "transistor": dict(color="tab:blue", marker="o", markersize=5, linewidth=1.2),
        "model": dict(color="tab:orange", linewidth=1.6),
    }
    names = {"transistor": "transistors", "model": "behavioural model"}
    for source, (power, gain) in sweeps.items():
        point = points[source]
        axes.plot(power, gain, label=f"{names[source]}, 1 dB point {point:.1f} dBm", **styles[source])
        level = gain[0] - 1.0
        axes.plot(point, level, "D", color=styles[source]["color"], markersize=7, markeredgecolor="black")
        axes.axvline(point, color=styles[source]["color"], linestyle=":", linewidth=1.0)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("gain at 2.45 GHz (dB)")
    axes.set_title("Single-tone compression at 2.45 GHz, tt", fontsize=10)
    axes.grid(True, color="0.8", linewidth=0.5)
    axes.legend(loc="lower left", fontsize=8)
    figure.subplots_adjust(left=0.09, right=0.97, top=0.92, bottom=0.2)
    footer(figure, run, "Transistors from the extracted layout of the seven cells of lerret_tank, behavioural model "
           "fitted to them")
    save(figure, output)
    return points


# TWO TONES

def two_tone_power(run):
    # The tone amplitudes are filled into the deck by benches/model.py, and its last sweep is the two tones.
    lines = [line.split() for line in run.file("behavioural.sp").read_text().splitlines()]
    sweeps = [tokens[2:] for tokens in lines if tokens[:2] == ["foreach", "amplitude"]]
    if len(sweeps) < 2 or not sweeps[-1]:
        raise PlotError("model: behavioural.sp holds no two-tone amplitudes")
    try:
        return available_dbm(float(sweeps[-1][0]))
    except ValueError:
        raise PlotError("model: the first two-tone amplitude in behavioural.sp is not a number") from None


def spectrum(seconds, volts):
    start, stop = TWO_TONE_SETTLE, TWO_TONE_SETTLE + TWO_TONE_WINDOW
    if seconds[0] > start or seconds[-1] < stop * (1 - 1e-9):
        raise PlotError(f"two-tone: the run covers {seconds[0]:g} to {seconds[-1]:g} s, short of {stop:g} s")
    count = int(round(TWO_TONE_WINDOW / SPECTRUM_STEP))
    grid = start + np.arange(count) * SPECTRUM_STEP
    samples = np.interp(grid, seconds, volts)
    amplitude = 2.0 * np.abs(np.fft.rfft(samples)) / count
    freq = np.fft.rfftfreq(count, SPECTRUM_STEP)
    return freq, amplitude


def plot_two_tone(run, output):
    table = rfmeas.read_wrdata(run.file("model_two_tone_0.txt"), min_rows=1000)
    seconds, volts = table.scale, table["v(out)"]
    power = two_tone_power(run)
    products = two_tone_products(seconds, volts, TONE_LOW, TONE_HIGH, TWO_TONE_SETTLE, 1)
    iip3 = input_intercept_dbm(power, products)
    agree("IIP3", iip3, run.printed("command.log", "iip3_dbm"), DB_TOLERANCE)

    freq, amplitude = spectrum(seconds, volts)
    for name, value in products.items():
        bin_level = 20 * np.log10(at_frequency(freq, amplitude, PRODUCTS[name]))
        agree(f"the {LABELS[name]} line", bin_level, 20 * np.log10(value), SPECTRUM_TOLERANCE)
    keep = (freq >= SPECTRUM_SPAN[0]) & (freq <= SPECTRUM_SPAN[1])
    level = 20 * np.log10(np.maximum(amplitude[keep], 1e-12))
    floor = -160.0

    figure, axes = plt.subplots(figsize=SIZE)
    ghz = freq[keep] / 1e9
    axes.vlines(ghz, floor, level, color="tab:blue", linewidth=1.2)
    axes.plot(ghz, level, "o", color="tab:blue", markersize=3)
    align = {"low": "right", "high": "left", "im3_low": "right", "im3_high": "left"}
    for name, value in products.items():
        axes.annotate(
            f"{LABELS[name]}\n{20 * np.log10(value):.1f} dBV",
            (PRODUCTS[name] / 1e9, 20 * np.log10(value)),
            xytext=(-4 if align[name] == "right" else 4, 6),
            textcoords="offset points",
            ha=align[name],
            fontsize=7,
        )
    axes.set_xlim(SPECTRUM_SPAN[0] / 1e9, SPECTRUM_SPAN[1] / 1e9)
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("v(out) amplitude (dBV, peak)")
    axes.set_title(
        f"Model two-tone output, {power:.1f} dBm available per tone, IIP3 {iip3:.1f} dBm, tt",
        fontsize=10,
    )
    axes.grid(True, color="0.8", linewidth=0.5)
    figure.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=0.2)
    footer(
        figure,
        run,
        "Behavioural model fitted to the extracted layout of the seven cells of lerret_tank, FFT of a 100 ns window "
        "after 20 ns",
    )
    save(figure, output)
    return power, iip3


# ESD NETWORKS ALONE

def network_curves(run, name):
    fed1 = rfmeas.read_wrdata(run.file(f"{name}_fed1.txt"))
    fed2 = rfmeas.read_wrdata(run.file(f"{name}_fed2.txt"))
    freq = fed1.scale
    if fed2.scale.shape != freq.shape or not np.allclose(fed2.scale, freq, rtol=1e-9):
        raise PlotError(f"esd: {name}_fed1.txt and {name}_fed2.txt hold different frequencies")
    if not (np.isclose(freq[0], NETWORK_SPAN[0], rtol=1e-6) and np.isclose(freq[-1], NETWORK_SPAN[1], rtol=1e-6)):
        raise PlotError(f"esd: {name} runs {freq[0]:.4g} to {freq[-1]:.4g} Hz, not 0.1 to 10 GHz")

    s = rfmeas.two_port(freq, fed1["v(p1)"], fed1["v(p2)"], fed2["v(p1)"], fed2["v(p2)"], emf=esd_post.EMF).s
    curves = {
        "il": -rfmeas.db20(s[:, 1, 0]),
        "s11": rfmeas.db20(s[:, 0, 0]),
        "pad_b": esd_post.added_susceptance_ms(fed1["v(p1)"]),
    }
    for figure, unit, tolerance in (("il", "dB", DB_TOLERANCE), ("s11", "dB", DB_TOLERANCE),
                                    ("pad_b", "mS", MS_TOLERANCE)):
        printed = run.printed("post.log", f"{name}_wide_{figure}_{unit.lower()}")
        agree(f"{name} worst {figure}", rfmeas.worst(curves[figure], freq, "max")[0], printed, tolerance)
    return freq, curves


def plot_esd_networks(run, output):
    curves = {name: network_curves(run, name) for name in NETWORKS}

    figure, panels = plt.subplots(3, 1, figsize=(SIZE[0], 5.4), sharex=True)
    band = [f / 1e9 for f in BAND]
    span = [f / 1e9 for f in NETWORK_SPAN]
    for axes, (key, label) in zip(panels, (("il", "loss (dB)"), ("s11", "S11 (dB)"), ("pad_b", "pad B (mS)"))):
        axes.axvspan(*band, color="0.85", zorder=0, label="2.40 to 2.48 GHz")
        for name, (words, colour) in NETWORKS.items():
            freq, values = curves[name]
            axes.plot(freq / 1e9, values[key], color=colour, linewidth=1.5, label=words)
        axes.set_ylabel(label, fontsize=9)
        axes.tick_params(labelsize=8)
        axes.yaxis.set_major_locator(MaxNLocator(4, steps=[1, 2, 5, 10]))
        axes.grid(True, color="0.8", linewidth=0.5)
    loss, match, susceptance = panels
    for axes, limit, words in ((loss, LINE_LOSS_MAX_DB, "at most 1.0 dB"), (match, LINE_S11_MAX_DB, "at most -10 dB")):
        axes.hlines(limit, *span, colors="tab:green", linestyles="--", linewidth=1.2)
        axes.annotate(f"line limit, {words}", (span[0], limit), xytext=(4, 3), textcoords="offset points",
                      fontsize=7, color="tab:green")

    susceptance.set_xscale("log")
    susceptance.set_xlim(*span)
    susceptance.set_xticks([0.1, 0.2, 0.5, 1, 2, 5, 10], ["0.1", "0.2", "0.5", "1", "2", "5", "10"])
    susceptance.set_xlabel("frequency (GHz)", fontsize=9)
    loss.set_ylim(bottom=0)
    susceptance.set_ylim(bottom=0)
    loss.set_title("Insertion loss, S11 and pad susceptance of the ESD networks alone, 50 ohm ports, tt", fontsize=10)
    loss.legend(loc="upper left", fontsize=7)
    figure.subplots_adjust(left=0.1, right=0.97, top=0.95, bottom=0.16, hspace=0.12)
    cells = f"{', '.join(ESD_CELLS[:-1])} and {ESD_CELLS[-1]}"
    footer(figure, run, f"{NETWORK_NETLISTS} on the extracted layout of {cells}")
    save(figure, output)
    return {name: {key: float(values.max()) for key, values in curve.items()} for name, (_, curve) in curves.items()}


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff sim runs at tt.")
    parser.add_argument("--config", default="signoff/lerret.toml")
    parser.add_argument("--output", default="doc/plots")
    options = parser.parse_args()

    # signoff takes the configuration's paths from the project's root
    os.chdir(ROOT)
    output = ROOT / options.output
    output.mkdir(parents=True, exist_ok=True)
    runs = {bench: Run(options.config, bench, "tank", TANK_CELLS) for bench in ("sweep", "zap", "model")}
    # the line's own limits are rows of the wide top, and the bench is the same deck on either top
    runs["esd"] = Run(options.config, "esd", "wide", ESD_CELLS)
    try:
        for run in runs.values():
            run.simulate()
        sweep = plot_sweep(runs["sweep"], output / "rf_sweep.png")
        pad, gate = plot_zap(runs["zap"], output / "zap.png")
        points = plot_compression(runs["model"], output / "model_compression.png")
        power, iip3 = plot_two_tone(runs["model"], output / "model_two_tone.png")
        networks = plot_esd_networks(runs["esd"], output / "esd_networks.png")
    except (PlotError, rfmeas.MeasureError) as error:
        sys.exit(f"plots: {error}")

    # FIGURES SHOWN
    for frequency, (gain, nf, s11) in sweep.items():
        print(f"{frequency / 1e9:.2f} GHz: gain {gain:.2f} dB, NF {nf:.2f} dB, S11 {s11:.1f} dB")
    print(f"zap: pad peak {pad:.3f} V, gate peak {gate:.3f} V")
    print(f"1 dB points: transistors {points['transistor']:.2f} dBm, model {points['model']:.2f} dBm")
    print(f"two tones at {power:.2f} dBm each: IIP3 {iip3:.2f} dBm")
    for name, worst in networks.items():
        print(f"{name}, 0.1 to 10 GHz: loss {worst['il']:.2f} dB, S11 {worst['s11']:.1f} dB, "
              f"pad susceptance {worst['pad_b']:.2f} mS")


if __name__ == "__main__":
    main()
