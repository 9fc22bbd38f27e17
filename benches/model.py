import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import rfmeas
from rfmeas import modelfit
from rfmeas.compression import input_compression_dbm
from rfmeas.intercept import emf_amplitude, input_intercept_dbm, two_tone_products
from rfmeas.netlist import parent_text

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "lerret_tank.osdi"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

F0 = 2.45e9
FIT_FREQUENCIES = (2.40e9, 2.45e9, 2.48e9)
LOAD_R, LOAD_C = 2e3, 200e-15
EMF = 1.0  # AC source magnitude in both decks
IREF = 100e-6  # bench reference current in both decks

# TRANSISTOR SWEEP
# The first point is the small-signal reference. The bias shifts slowly under a large tone (RB with CB),
# so each run is short: 12 ns from the operating point, read over its last 12 cycles.
TRANSISTOR_DBM = (-40, -24, -20, -16, -12, -8, -4, 0)
TRANSISTOR_STOP = 12e-9
WINDOW_CYCLES = 12
SETTLE_TOLERANCE_DB = 0.05  # between the two halves of the window

# MODEL SWEEPS
# Placed around the fitted law's own 1 dB point; the two tones sit 15 and 20 dB under it.
MODEL_SPAN_DB = (-20.0, 8.0)
MODEL_STEP_DB = 1.0
MODEL_STOP = 10e-9
TONE_LOW, TONE_HIGH = 2.44e9, 2.45e9
TWO_TONE_BACKOFF_DB = (20.0, 15.0)
TWO_TONE_SETTLE = 20e-9
TWO_TONE_SPACINGS = 1  # 100 ns window
INTERCEPT_SPREAD_DB = 1.0  # the two levels must agree, else the products are not third order
LAW_TOLERANCE_DB = 0.5  # simulated model against its own fitted law


def fail(message):
    sys.exit(f"model: {message}")


def load_admittance(freq):
    return 1.0 / LOAD_R + 2j * np.pi * np.asarray(freq) * LOAD_C


def environment():
    try:
        return {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        fail(f"{missing.args[0]} is not set; this bench runs under signoff")


def write_deck(template, folder, name, fields):
    text = (DECKS / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.replace("alter @", ""):
        fail(f"{template}: a field was left unfilled")
    (folder / name).write_text(text)
    return name


def write_spiceinit(folder):
    if not OSDI.is_file():
        fail(f"{OSDI.relative_to(ROOT)} is missing; run make model")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in KIT_OSDI:
        path = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / name
        if not path.is_file():
            fail(f"{path} is missing")
        lines.append(f"osdi {path}")
    lines.append(f"osdi {OSDI}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, deck):
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "Error" in text or "error:" in text.lower():
        fail(f"ngspice failed on {deck}, see {log}")


def pick(freq, wanted):
    index = [int(np.argmin(np.abs(freq - f))) for f in wanted]
    if any(abs(freq[i] - f) > 1e3 for i, f in zip(index, wanted)):
        fail("a fit frequency is missing from the AC run")
    return np.array(index)


def tone_gain_db(path, amplitude):
    table = rfmeas.read_wrdata(path)
    time, out = table.scale, table["v(out)"]
    period = 1.0 / F0
    start = time[-1] - WINDOW_CYCLES * period
    whole = rfmeas.tone_amplitude(time, out, F0, start, WINDOW_CYCLES)

    # SETTLING
    half = WINDOW_CYCLES // 2
    first = rfmeas.tone_amplitude(time, out, F0, start, half)
    second = rfmeas.tone_amplitude(time, out, F0, start + half * period, half)
    if abs(20 * math.log10(second / first)) > SETTLE_TOLERANCE_DB:
        fail(f"{path.name}: the tone moves by more than {SETTLE_TOLERANCE_DB} dB across the window")
    return 20 * math.log10(whole / (amplitude / 2)), table


# TRANSISTORS

def transistor_runs(env, top):
    folder = env["dir"]
    cells = [
        line.split()[1] for line in env["netlist"].read_text().splitlines() if line.lower().startswith(".subckt")
    ]
    (folder / "parents.spice").write_text(parent_text(ROOT / "design" / f"{top}.spice", cells))
    amplitudes = [emf_amplitude(p) for p in TRANSISTOR_DBM]
    deck = write_deck(
        "transistor.sp",
        folder,
        "transistor.sp",
        {
            "HEADER": env["header"],
            "NETLIST": env["netlist"],
            "PARENTS": folder / "parents.spice",
            "TOP": top,
            "AMPLITUDES": " ".join(f"{a:.6g}" for a in amplitudes),
            "TRAN_STOP": f"{TRANSISTOR_STOP:.6g}",
        },
    )
    ngspice(folder, deck)

    ac = rfmeas.read_wrdata(folder / "transistor_ac.txt")
    output = rfmeas.read_wrdata(folder / "transistor_output.txt")
    freq = ac.scale
    v_in = ac["v(rfin)"]
    impedance = 50.0 * v_in / (EMF - v_in)
    gain = ac["v(out)"] / (EMF / 2)
    admittance = 1.0 / output["v(out)"] - load_admittance(output.scale)

    gains = []
    for index, amplitude in enumerate(amplitudes):
        gain_db, table = tone_gain_db(folder / f"transistor_tone_{index}.txt", amplitude)
        gains.append(gain_db)
        if index == 0:
            window = table.scale >= table.scale[-1] - WINDOW_CYCLES / F0
            supply = -table["i(vsupply)"] - table["v(out)"] / LOAD_R
            idd = float(np.mean(supply[window]))
            riref = float(np.mean(table["v(iref)"][window])) / IREF
    return freq, v_in, impedance, admittance, gain, np.array(gains), idd, riref


# FIT

def fit(freq, impedance, admittance, gain, sweep_gain_db, idd, riref):
    at = pick(freq, FIT_FREQUENCIES)
    cpad, rin, lin, cin = modelfit.fit_input(freq[at], impedance[at])
    rout, lout, cout = modelfit.fit_parallel_rlc(freq[at], admittance[at])
    gm = modelfit.fit_transconductance(
        freq[at], gain[at], cpad, rin, lin, cin, rout, lout, cout, load_admittance(freq[at])
    )
    drive = abs(modelfit.control_per_emf(F0, cpad, rin, lin, cin))
    isat, rms = modelfit.fit_saturation(TRANSISTOR_DBM, sweep_gain_db, gm, drive)
    parameters = modelfit.ModelParameters(cpad, rin, lin, cin, gm, isat, rout, lout, cout, idd, riref)
    return parameters, drive, rms


# MODEL

def model_runs(env, parameters, drive, freq):
    folder = env["dir"]
    (folder / "model_card.spice").write_text(parameters.card())
    law_p1db = law_compression_point(parameters, drive)
    sweep = np.arange(law_p1db + MODEL_SPAN_DB[0], law_p1db + MODEL_SPAN_DB[1] + 1e-9, MODEL_STEP_DB)
    amplitudes = [emf_amplitude(p) for p in sweep]
    tone_dbm = [law_p1db - backoff for backoff in TWO_TONE_BACKOFF_DB]
    stop = TWO_TONE_SETTLE + TWO_TONE_SPACINGS / (TONE_HIGH - TONE_LOW)
    deck = write_deck(
        "behavioural.sp",
        folder,
        "behavioural.sp",
        {
            "CARD": folder / "model_card.spice",
            "VDD": f"{env['vdd']:.6g}",
            "AMPLITUDES": " ".join(f"{a:.6g}" for a in amplitudes),
            "TRAN_STOP": f"{MODEL_STOP:.6g}",
            "TWO_TONE_AMPLITUDES": " ".join(f"{emf_amplitude(p):.6g}" for p in tone_dbm),
            "TWO_TONE_STOP": f"{stop:.6g}",
        },
    )
    ngspice(folder, deck)

    ac = rfmeas.read_wrdata(folder / "model_ac.txt")
    gain = ac["v(out)"] / (EMF / 2)
    if not np.allclose(ac.scale, freq):
        fail("the model's AC frequencies differ from the transistors'")
    sweep_gain = [tone_gain_db(folder / f"model_tone_{i}.txt", a)[0] for i, a in enumerate(amplitudes)]

    intercepts = []
    for index, power in enumerate(tone_dbm):
        table = rfmeas.read_wrdata(folder / f"model_two_tone_{index}.txt")
        products = two_tone_products(
            table.scale, table["v(out)"], TONE_LOW, TONE_HIGH, TWO_TONE_SETTLE, TWO_TONE_SPACINGS
        )
        intercepts.append(input_intercept_dbm(power, products))
    return ac["v(rfin)"], gain, sweep, np.array(sweep_gain), intercepts


def law_compression_point(parameters, drive):
    grid = np.arange(-60.0, 30.0, 0.05)
    law = modelfit.tanh_compression_db(grid, parameters.isat, parameters.gm, drive)
    return input_compression_dbm(grid, law)


def main():
    if len(sys.argv) != 2 or not (ROOT / "design" / f"{sys.argv[1]}.spice").is_file():
        fail("give the top level, lerret_tank or lerret_wide")
    top = sys.argv[1]
    env = environment()
    write_spiceinit(env["dir"])
    try:
        freq, v_in, impedance, admittance, gain, sweep_gain, idd, riref = transistor_runs(env, top)
        parameters, drive, fit_rms = fit(freq, impedance, admittance, gain, sweep_gain, idd, riref)
        model_v_in, model_gain, sweep, model_sweep_gain, intercepts = model_runs(env, parameters, drive, freq)

        at = pick(freq, [F0])[0]
        transistor_db = 20 * math.log10(abs(gain[at]))
        model_db = 20 * math.log10(abs(model_gain[at]))
        band_error = float(np.max(np.abs(rfmeas.db20(model_gain) - rfmeas.db20(gain))))
        s11 = rfmeas.db20(rfmeas.reflection(v_in[at], EMF))
        model_s11 = rfmeas.db20(rfmeas.reflection(model_v_in[at], EMF))
        law_db = 20 * math.log10(abs(modelfit.model_gain(F0, parameters, load_admittance(F0))))
        if abs(model_db - law_db) > 0.05:
            fail(f"the compiled model gives {model_db:.3f} dB against its own equations' {law_db:.3f} dB")

        p1db = input_compression_dbm(sweep, model_sweep_gain)
        transistor_p1db = input_compression_dbm(TRANSISTOR_DBM, sweep_gain)
        iip3 = intercepts[0]
        if abs(intercepts[1] - intercepts[0]) > INTERCEPT_SPREAD_DB:
            fail(f"IIP3 reads {intercepts[0]:.2f} and {intercepts[1]:.2f} dBm at the two tone levels")
        law_iip3 = modelfit.tanh_intercept_dbm(parameters.isat, parameters.gm, drive)
        if abs(iip3 - law_iip3) > LAW_TOLERANCE_DB:
            fail(f"two-tone IIP3 {iip3:.2f} dBm is off the tanh law's {law_iip3:.2f} dBm")
    except rfmeas.MeasureError as error:
        fail(str(error))

    figures = {
        "gain_error_db": abs(model_db - transistor_db),
        "transistor_gain_db": transistor_db,
        "model_gain_db": model_db,
        "band_gain_error_db": band_error,
        "transistor_s11_db": s11,
        "model_s11_db": model_s11,
        "iip3_dbm": iip3,
        "p1db_dbm": p1db,
        "transistor_p1db_dbm": transistor_p1db,
        "fit_compression_rms_db": fit_rms,
        "fit_cpad_ff": parameters.cpad * 1e15,
        "fit_rin_ohm": parameters.rin,
        "fit_lin_nh": parameters.lin * 1e9,
        "fit_cin_pf": parameters.cin * 1e12,
        "fit_gm_ms": parameters.gm * 1e3,
        "fit_isat_ma": parameters.isat * 1e3,
        "fit_rout_ohm": parameters.rout,
        "fit_lout_nh": parameters.lout * 1e9,
        "fit_cout_ff": parameters.cout * 1e15,
        "fit_idd_ma": parameters.idd * 1e3,
        "fit_riref_kohm": parameters.riref * 1e-3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # SWEEPS FOR THE DATASHEET
    with open(env["dir"] / "model_sweeps.txt", "w") as out:
        out.write("source power_dbm gain_db\n")
        for power, value in zip(TRANSISTOR_DBM, sweep_gain):
            out.write(f"transistor {power:.6g} {value:.6g}\n")
        for power, value in zip(sweep, model_sweep_gain):
            out.write(f"model {power:.6g} {value:.6g}\n")


if __name__ == "__main__":
    main()
