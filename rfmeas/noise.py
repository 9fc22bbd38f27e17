from .errors import MeasureError
from .rawfile import read_raw

GROUPS = ("source", "m1", "m2", "lg", "ls", "ld", "rl", "bias", "esd", "rest")
NEEDED = ("source", "m1", "m2")
SUM_TOLERANCE = 1.0  # percent

SOURCE = "rsource"
INDUCTORS = {"xlg": "lg", "xls": "ls", "xld": "ld"}  # ind_q10 instances of either top
ESD_CELLS = {"esd_lcd", "esd_tanks", "esd_diodes", "esd_dist", "esd_section"}
RESISTORS = {"rppd", "rhigh", "rsil"}


def device_noise(path):
    """Output noise density of each device (V/sqrt(Hz)) and the total, from a one-point .noise raw file.

    ngspice writes each device's total as onoise_DEVICE and its parts as
    onoise_DEVICE_PART, so a name that extends another name by '_' is a part.
    """
    names, values = read_raw(path)
    if values.shape[0] != 1:
        raise MeasureError(f"{path}: {values.shape[0]} frequency points, one is read")
    density = {}
    for name, value in zip(names, values[0]):
        density.setdefault(name.lower(), float(value))
    if "onoise_spectrum" not in density:
        raise MeasureError(f"{path}: no onoise_spectrum")
    total = density["onoise_spectrum"]
    if not total > 0:
        raise MeasureError(f"{path}: onoise_spectrum is {total}")

    devices = {name[len("onoise_"):] for name in density if name.startswith("onoise_")}
    devices.discard("spectrum")
    totals = {}
    for device in devices:
        cuts = [position for position, letter in enumerate(device) if letter == "_"]
        if not any(device[:cut] in devices for cut in cuts):
            totals[device] = density["onoise_" + device]
    if not totals:
        raise MeasureError(f"{path}: no device noise; the noise command needs its points per summary")
    return totals, total


# LERRET-TANK GROUPS

def _transistor(element):
    return element.kind == "m" or (element.kind == "x" and element.model.endswith(("nmos", "pmos")))


def _resistor(element):
    return element.kind == "r" or (element.kind == "x" and element.model in RESISTORS)


def core_roles(cell):
    """M1, M2 and RL of lna_core by their nets, so that a renumbered, finger-by-finger extraction sorts alike."""
    transistors = {name: element for name, element in cell.items() if _transistor(element)}
    roles = {name: "m1" for name, element in transistors.items() if element.nodes[1] == "gate"}
    if not roles:
        raise MeasureError("lna_core: no transistor has its gate on GATE")

    # an extracted finger may have drain and source swapped
    channel = {net for name in roles for net in (transistors[name].nodes[0], transistors[name].nodes[2])}
    channel.discard("src")
    for name, element in transistors.items():
        if name not in roles and {element.nodes[0], element.nodes[2]} & channel:
            roles[name] = "m2"
    if "m2" not in roles.values():
        raise MeasureError(f"lna_core: no transistor stacked on M1's drain ({', '.join(sorted(channel))})")

    for name, element in cell.items():
        if _resistor(element) and "out" in element.nodes[:2]:
            roles[name] = "rl"
    return roles


def classify(netlist):
    """A function from a flattened device name to its group."""
    if "lna_core" not in netlist.subcircuits:
        raise MeasureError("the netlist has no lna_core")
    roles = core_roles(netlist.subcircuits["lna_core"])

    def group(device):
        element, chain = netlist.owner(device)
        if not chain:
            return "source" if element.name == SOURCE else "rest"
        cells = [cell for _, cell in chain]
        if cells[-1] == "lna_core":
            return roles.get(element.name, "rest")
        if ESD_CELLS & set(cells):
            return "esd"
        if "bias_mirror" in cells:
            return "bias"
        if cells[-1] == "ind_q10" and len(chain) == 2:
            return INDUCTORS.get(chain[-1][0], "rest")
        return "rest"

    return group


def noise_shares(path, netlist):
    """Each group's share of the output noise power in percent, and their sum."""
    totals, total = device_noise(path)
    group = classify(netlist)
    shares = dict.fromkeys(GROUPS, 0.0)
    found = set()
    for device, density in totals.items():
        name = group(device)
        shares[name] += 100.0 * (density / total) ** 2
        found.add(name)

    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise MeasureError(f"{path}: no device noise for {', '.join(missing)}")
    shares["sum"] = sum(shares[name] for name in GROUPS)
    if abs(shares["sum"] - 100.0) > SUM_TOLERANCE:
        raise MeasureError(f"{path}: the device shares add up to {shares['sum']:.2f}%, not 100%")
    return shares
