import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

import rfmeas
from rfmeas import MeasureError
from rfmeas.rf import skrf
from recorded import commit_name, layout_source, sim_command, simulate

CONFIG = Path("signoff/lerret.toml")
OUT = Path("build/touchstone")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
EMF = 1.0  # the AC sources' magnitude in esd.sp and the stability decks
Z0 = 50.0
SPAN_HZ = (0.1e9, 10e9)
WORKERS = 2
TIMEOUT = 1800  # seconds for one bench at one corner
BLOCK_MAX_OHM = 0.01  # the coupling capacitor's reactance at the lowest frequency, taken as a short

# bench and variant, each variant with its own run folder
JOBS = [("esd", "tank"), ("stability", "tank"), ("stability", "wide")]

# esd.sp's networks and where their ports sit
NETWORKS = {
    "lcd": "esd_lcd alone, a shunt on the pad node, which ports 1 and 2 share",
    "conv": "esd_conv alone, a shunt on the pad node, which ports 1 and 2 share",
    "dist": "esd_dist alone, from the pad (port 1) to the LNA side (port 2)",
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)


# RUN FILES

def port_runs(run, fed1_name, fed2_name, port1, port2):
    fed1 = rfmeas.read_wrdata(run / fed1_name)
    fed2 = rfmeas.read_wrdata(run / fed2_name)
    if fed1.scale.shape != fed2.scale.shape or not np.allclose(fed1.scale, fed2.scale, rtol=1e-9):
        raise MeasureError(f"{run}: {fed1_name} and {fed2_name} hold different frequencies")
    low, high = fed1.scale[0], fed1.scale[-1]
    if not (math.isclose(low, SPAN_HZ[0], rel_tol=1e-6) and math.isclose(high, SPAN_HZ[1], rel_tol=1e-6)):
        raise MeasureError(f"{run / fed1_name}: runs from {low / 1e9:g} to {high / 1e9:g} GHz, "
                           f"{SPAN_HZ[0] / 1e9:g} to {SPAN_HZ[1] / 1e9:g} GHz expected")
    return rfmeas.two_port(fed1.scale, fed1[port1], fed1[port2], fed2[port1], fed2[port2], emf=EMF, z0=Z0)


def spice_value(token, where):
    match = VALUE.fullmatch(token)
    if match is None:
        raise MeasureError(f"{where}: '{token}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def deck_elements(deck, names):
    """Nodes and value of each named two-terminal element at the top level of a deck."""
    try:
        text = deck.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {deck}: {error.strerror or error}") from error
    wanted = {name.lower() for name in names}
    found = {}
    scope = None
    for line in text.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword in (".subckt", ".control"):
            scope = keyword
        elif keyword in (".ends", ".endc"):
            scope = None
        elif scope is None and keyword in wanted:
            if len(words) != 4 or keyword in found:
                raise MeasureError(f"{deck}: '{line.strip()}' is not the one line NAME NODE NODE VALUE")
            found[keyword] = ({words[1].lower(), words[2].lower()}, spice_value(words[3], deck))
    missing = sorted(wanted - found.keys())
    if missing:
        raise MeasureError(f"{deck}: no {', '.join(missing)} at the top level")
    return found


# NETWORKS

def esd_network(run, name):
    return port_runs(run, f"{name}_fed1.txt", f"{name}_fed2.txt", "v(p1)", "v(p2)"), []


def whole_ip(run):
    """The IP alone, with the next stage's load at OUT taken out of Y22."""
    network = port_runs(run, "port1_fed.txt", "port2_fed.txt", "v(rfin)", "v(out_port)")
    deck = run / "run.sp"
    elements = deck_elements(deck, ["Cload", "Rload", "Cblock"])
    expected = {"cload": {"out", "0"}, "rload": {"out", "0"}, "cblock": {"out_port", "out"}}
    for name, nodes in expected.items():
        if elements[name][0] != nodes:
            raise MeasureError(f"{deck}: {name} is on {' '.join(sorted(elements[name][0]))}, "
                               f"{' '.join(sorted(nodes))} expected")
    c_load = elements["cload"][1]
    r_load = elements["rload"][1]
    c_block = elements["cblock"][1]

    # The coupling capacitor stays in as a short. At 1 uF it is under 2 mohm at 0.1 GHz, against 50 ohm.
    omega = 2 * np.pi * network.f
    block_ohm = 1 / (omega[0] * c_block)
    if block_ohm > BLOCK_MAX_OHM:
        raise MeasureError(f"{deck}: Cblock is {block_ohm:.3g} ohm at {network.f[0] / 1e9:g} GHz, too much for a short")

    y = network.y.copy()
    y[:, 1, 1] -= 1 / r_load + 1j * omega * c_load
    alone = skrf.Network(frequency=network.frequency, s=skrf.y2s(y, z0=Z0), z0=Z0)
    notes = [
        f"port 2 at OUT without the next stage's load (Cload {c_load * 1e15:g} fF and Rload {r_load / 1e3:g} kohm "
        "at OUT), whose admittance is taken out of Y22",
        f"the {c_block * 1e6:g} uF coupling capacitor between OUT and port 2 is left in as a short, "
        f"{block_ohm * 1e3:.1f} mohm at {network.f[0] / 1e9:g} GHz",
    ]
    return alone, notes


def planned(bench, variant, corner):
    """File, heading and conversion of every file that one run of the bench gives."""
    if bench == "esd":
        return [(OUT / f"esd_{name}_{corner}.s2p", f"ESD network {words}", partial(esd_network, name=name))
                for name, words in NETWORKS.items()]
    return [(OUT / f"lerret_{variant}_{corner}.s2p",
             f"lerret_{variant}, the whole IP from RFIN (port 1) to OUT (port 2)", whole_ip)]


# FILES

def source_words(outcome):
    source = layout_source(outcome)
    if source == "extracted layout":
        return "simulated on the extracted layout"
    return f"simulated on netlists that signoff names as follows: {source}"


def record(path, heading, convert, run, outcome, command, corner, commit):
    try:
        network, notes = convert(run)
        comments = [heading, f"corner {corner}", "S-parameters referred to 50 ohm at both ports", *notes,
                    source_words(outcome), f"commit {commit}", f"from {command} (make touchstone)"]
        rfmeas.write_touchstone(network, path, comments)
    except MeasureError as error:
        return False, f"{path}: not written, {error}"

    try:
        back = rfmeas.read_touchstone(path)
        if not np.allclose(back.s, network.s, rtol=1e-9, atol=1e-12):
            raise MeasureError(f"{path}: reads back other S-parameters than were written")
    except MeasureError as error:
        path.unlink(missing_ok=True)
        return False, f"{path}: removed, it does not read back: {error}"
    return True, f"{path}: {len(back.f)} points, {back.f[0] / 1e9:g} to {back.f[-1] / 1e9:g} GHz"


def run_job(job, commit):
    """Every corner of one bench on one variant, in turn, because the corners share a run folder."""
    bench, variant = job
    failures = 0
    for corner in CORNERS:
        outcome = simulate(CONFIG, bench, corner, TIMEOUT, variant=variant)
        files = planned(bench, variant, corner)
        if "failed" in outcome:
            for path, *_ in files:
                print(f"{path}: not written, {bench} on {variant} at {corner} failed: {outcome['failed']}", flush=True)
            failures += len(files)
            continue

        run = Path(outcome["folder"]) / bench / corner
        command = " ".join(sim_command(CONFIG, bench, corner, variant))
        for path, heading, convert in files:
            good, line = record(path, heading, convert, run, outcome, command, corner, commit)
            failures += not good
            print(line, flush=True)
    return failures


def main():
    if OUT.exists():
        shutil.rmtree(OUT)
    OUT.mkdir(parents=True)
    commit = commit_name()

    with ThreadPoolExecutor(WORKERS) as pool:
        failures = sum(pool.map(partial(run_job, commit=commit), JOBS))
    written = len(list(OUT.glob("*.s2p")))
    print(f"{written} files in {OUT}, {failures} not written")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
