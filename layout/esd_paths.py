"""Current density on each drawn ESD terminal's path from its devices to its pin, read from the GDS."""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.sparse import csr_array
from scipy.sparse.csgraph import breadth_first_order, maximum_flow

# LIMITS
# The kit's 2 kV pad diode (diodevdd_2kv) carries 1.33 A on a 7.6 um Metal2 plate, with 231 anode contacts
# and 72 Via1. Its figures stand for a pulse of about 100 ns, where the kit's current-density table is for DC life.
AMPERES_PER_UM2 = 0.36
CONTACT_MA = 5.8
VIA_MA = 18.5

# LAYERS
# Typical thicknesses in um, as in the kit's parasitics/itf/sg13g2_typ.itf.
METALS = [
    ("Metal1", (8, 0), 0.42),
    ("Metal2", (10, 0), 0.49),
    ("Metal3", (30, 0), 0.49),
    ("Metal4", (50, 0), 0.49),
    ("Metal5", (67, 0), 0.49),
    ("TopMetal1", (126, 0), 2.0),
    ("TopMetal2", (134, 0), 3.0),
]
VIAS = [("Via1", (19, 0)), ("Via2", (29, 0)), ("Via3", (49, 0)), ("Via4", (66, 0)),
        ("TopVia1", (125, 0)), ("TopVia2", (133, 0))]
LIMITED_VIAS = {"Via1", "Via2", "Via3", "Via4"}
CONTACT = (6, 0)
ACTIV = (1, 0)
GATPOLY = (5, 0)
PIN_PURPOSE = 2
LABEL_PURPOSE = 25

# Capacities are whole numbers of 5 nm (the kit's grid) times 10 nm, and scipy's flow runs in 32 bits.
LENGTH_UNIT_NM = 5
THICKNESS_UNIT_NM = 10
UNIT_UM2 = LENGTH_UNIT_NM * THICKNESS_UNIT_NM / 1e6
UNLIMITED = 1 << 30


class PathError(Exception):
    pass


def read_currents(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PathError(f"{path}: {error}") from error
    terminals = []
    for cell, pins in table.items():
        if not isinstance(pins, dict) or not pins:
            raise PathError(f"{path}: [{cell}] holds no pins")
        for pin, entry in pins.items():
            amperes = entry.get("amperes") if isinstance(entry, dict) else None
            if not isinstance(amperes, (int, float)) or isinstance(amperes, bool) or amperes <= 0:
                raise PathError(f"{path}: {cell} {pin} has no positive amperes")
            terminals.append((cell, pin, float(amperes)))
    return terminals


# LAYOUT
def load(gds, cell):
    if not Path(gds).is_file():
        raise PathError(f"no layout {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    if abs(layout.dbu - 0.001) > 1e-9:
        raise PathError(f"{gds}: database unit {layout.dbu} um, where 0.001 is read")
    top = layout.cell(cell)
    if top is None:
        raise PathError(f"{gds}: no cell {cell}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def find_pin(layout, top, pin):
    """The pin's layer and its box on that layer's pin purpose, from the label the box carries."""
    found = []
    for name, (layer, _), _ in METALS:
        labels = layout.find_layer(layer, LABEL_PURPOSE)
        shapes = layout.find_layer(layer, PIN_PURPOSE)
        if labels is None or shapes is None:
            continue
        for text in top.shapes(labels).each():
            if not text.is_text() or text.text_string != pin:
                continue
            point = text.text_pos
            for shape in top.shapes(shapes).each():
                if shape.bbox().contains(point):
                    found.append((name, shape.bbox()))
    if not found:
        raise PathError(f"{top.name}: no pin {pin} with a pin box")
    if len(found) > 1:
        raise PathError(f"{top.name}: pin {pin} has {len(found)} boxes")
    return found[0]


def net_regions(layout, top, pin_layer, pin_box):
    """The pin's net on every metal and via layer, and its contacts, traced through the cell's hierarchy."""
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = {name: netlist.make_layer(layout.layer(*layer), name) for name, layer, _ in METALS}
    vias = {name: netlist.make_layer(layout.layer(*layer), name) for name, layer in VIAS}
    contact = netlist.make_layer(layout.layer(*CONTACT), "Cont")
    for name in metals:
        netlist.connect(metals[name])
    netlist.connect(contact)
    netlist.connect(contact, metals["Metal1"])
    for (name, _), (lower, _, _), (upper, _, _) in zip(VIAS, METALS, METALS[1:]):
        netlist.connect(vias[name])
        netlist.connect(metals[lower], vias[name])
        netlist.connect(vias[name], metals[upper])
    netlist.extract_netlist()

    net = netlist.probe_net(metals[pin_layer], pin_box.center())
    if net is None:
        raise PathError(f"{top.name}: no metal under the pin at {pin_box.center()}")
    shapes = {name: netlist.shapes_of_net(net, metals[name], True) for name in metals}
    # A cut that two device cells both draw is one cut.
    cuts = {name: netlist.shapes_of_net(net, vias[name], True).merged() for name in vias}
    diffusion = region(layout, top, ACTIV) - region(layout, top, GATPOLY)
    contacts = netlist.shapes_of_net(net, contact, True) & diffusion
    return shapes, cuts, contacts


# GRAPH
def boxes_of(shapes):
    boxes = []
    for polygon in shapes.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise PathError(f"an edge off 90 degrees at {part.bbox()}")
            boxes.append(part.bbox())
    return boxes


class Grid:
    """One metal of the net, cut into the cells between every x and y where an edge of any metal of the net
    lies, so that the cells of strapped layers line up."""

    def __init__(self, boxes, xs, ys):
        self.xs = xs
        self.ys = ys
        self.filled = np.zeros((max(len(ys) - 1, 0), max(len(xs) - 1, 0)), dtype=bool)
        if not boxes:
            self.filled = np.zeros((0, 0), dtype=bool)
        for box in boxes:
            self.filled[np.searchsorted(ys, box.bottom):np.searchsorted(ys, box.top),
                        np.searchsorted(xs, box.left):np.searchsorted(xs, box.right)] = True

    def number(self, first):
        self.ids = np.full(self.filled.shape, -1, dtype=np.int64)
        count = int(self.filled.sum())
        self.ids[self.filled] = np.arange(first, first + count)
        return count

    def cell_of(self, point):
        column = np.searchsorted(self.xs, point.x, side="right") - 1
        row = np.searchsorted(self.ys, point.y, side="right") - 1
        if not (0 <= row < self.filled.shape[0] and 0 <= column < self.filled.shape[1]):
            return -1
        return int(self.ids[row, column])

    def cells_in(self, box):
        rows = slice(np.searchsorted(self.ys, box.bottom), np.searchsorted(self.ys, box.top))
        columns = slice(np.searchsorted(self.xs, box.left), np.searchsorted(self.xs, box.right))
        inside = self.ids[rows, columns]
        return inside[inside >= 0]

    def faces(self):
        """Neighbouring cells and the length of the side they share, in nm."""
        heights = np.diff(self.ys)
        widths = np.diff(self.xs)
        across = self.filled[:, :-1] & self.filled[:, 1:]
        rows, columns = np.nonzero(across)
        sideways = (self.ids[rows, columns], self.ids[rows, columns + 1], heights[rows])
        across = self.filled[:-1, :] & self.filled[1:, :]
        rows, columns = np.nonzero(across)
        upward = (self.ids[rows, columns], self.ids[rows + 1, columns], widths[columns])
        return [np.concatenate(parts) for parts in zip(sideways, upward)]


class PathGraph:
    def __init__(self, shapes, cuts, contacts, pin_layer, pin_box):
        boxes = {name: boxes_of(shapes[name]) for name, _, _ in METALS}
        every = [box for layer in boxes.values() for box in layer] + [pin_box]
        xs = np.array(sorted({x for box in every for x in (box.left, box.right)}), dtype=np.int64)
        ys = np.array(sorted({y for box in every for y in (box.bottom, box.top)}), dtype=np.int64)
        self.grids = {}
        count = 2    # 0 is the contacts, 1 the pin
        for name, _, _ in METALS:
            grid = Grid(boxes[name], xs, ys)
            count += grid.number(count)
            self.grids[name] = grid
        self.size = count

        # metal faces, in nm by 10 nm of cross-section
        self.metal = []
        for name, _, thickness in METALS:
            first, second, length = self.grids[name].faces()
            if np.any(length % LENGTH_UNIT_NM):
                raise PathError(f"{name} has an edge off the {LENGTH_UNIT_NM} nm grid")
            capacity = length // LENGTH_UNIT_NM * round(thickness * 1000 / THICKNESS_UNIT_NM)
            self.metal.append((name, first, second, capacity))

        # via cuts between the cells above and below each one
        self.vias = {}
        for (name, _), (lower, _, _), (upper, _, _) in zip(VIAS, METALS, METALS[1:]):
            pairs = []
            for cut in cuts[name].each():
                centre = cut.bbox().center()
                below = self.grids[lower].cell_of(centre)
                above = self.grids[upper].cell_of(centre)
                if below < 0 or above < 0:
                    raise PathError(f"{name} cut at {centre} has no metal of the net on both sides")
                pairs.append((below, above))
            self.vias[name] = np.array(pairs, dtype=np.int64).reshape(-1, 2)

        self.sources = []
        for contact in contacts.each():
            cell = self.grids["Metal1"].cell_of(contact.bbox().center())
            if cell < 0:
                raise PathError(f"contact at {contact.bbox().center()} has no Metal1 of the net")
            self.sources.append(cell)
        self.sources = np.unique(np.array(self.sources, dtype=np.int64))
        self.sinks = self.grids[pin_layer].cells_in(pin_box)
        self.contacts = contacts.count()

    def matrix(self, metal_capacity, via_capacity, sources):
        first, second, capacity = [], [], []
        for _, a, b, metal in self.metal:
            values = metal_capacity(metal)
            first += [a, b]
            second += [b, a]
            capacity += [values, values]
        for name, pairs in self.vias.items():
            values = np.full(len(pairs), via_capacity(name), dtype=np.int64)
            first += [pairs[:, 0], pairs[:, 1]]
            second += [pairs[:, 1], pairs[:, 0]]
            capacity += [values, values]
        first += [np.zeros(len(sources), dtype=np.int64), self.sinks]
        second += [sources, np.ones(len(self.sinks), dtype=np.int64)]
        capacity += [np.full(len(sources), UNLIMITED), np.full(len(self.sinks), UNLIMITED)]
        graph = csr_array((np.concatenate(capacity), (np.concatenate(first), np.concatenate(second))),
                          shape=(self.size, self.size), dtype=np.int64)
        graph.sum_duplicates()
        if graph.data.max(initial=0) >= UNLIMITED and graph.data[graph.data < UNLIMITED].sum() >= UNLIMITED:
            raise PathError("the metal's capacities do not fit the flow's 32 bits")
        graph.data = np.minimum(graph.data, UNLIMITED).astype(np.int32)
        return graph

    def reached(self, graph, start=0):
        graph = graph.copy()
        graph.eliminate_zeros()
        order = breadth_first_order(graph, start, directed=True, return_predecessors=False)
        return set(order.tolist())

    def least_metal(self):
        """The least cross-section of metal that parts every contact from the pin, in um2, and its layers."""
        # Contacts that reach the pin through vias alone pass no metal, so the rest is taken at full current.
        through_vias = self.matrix(lambda metal: np.zeros_like(metal), lambda name: 1, self.sources)
        beneath = self.reached(through_vias.T.tocsr(), start=1)
        sources = np.array([cell for cell in self.sources.tolist() if cell not in beneath], dtype=np.int64)
        if len(sources) == 0:
            return None, {}
        graph = self.matrix(lambda metal: metal, lambda name: UNLIMITED, sources)
        result = maximum_flow(graph, 0, 1)
        residual = graph - result.flow
        residual.data[residual.data < 0] = 0
        residual.eliminate_zeros()
        side = self.reached(residual)
        layers = {}
        thickness = {name: value for name, _, value in METALS}
        for name, a, b, metal in self.metal:
            crossing = np.array([(x in side) != (y in side) for x, y in zip(a.tolist(), b.tolist())], dtype=bool)
            if crossing.any():
                width = metal[crossing].sum() * UNIT_UM2 / thickness[name]
                layers[name] = width
        area = result.flow_value * UNIT_UM2
        return area, layers

    def least_cuts(self, level):
        """The least number of one via level's cuts that every path from the contacts to the pin crosses."""
        if len(self.vias[level]) == 0:
            return None
        bypass = self.matrix(lambda metal: np.ones_like(metal), lambda name: 0 if name == level else 1,
                             self.sources)
        if 1 in self.reached(bypass):
            return None
        ceiling = len(self.vias[level]) + 1
        graph = self.matrix(lambda metal: np.full_like(metal, ceiling),
                            lambda name: 1 if name == level else ceiling, self.sources)
        return int(maximum_flow(graph, 0, 1).flow_value)


# REPORT
def measure(gds, cell, pin, amperes):
    layout, top = load(gds, cell)
    pin_layer, pin_box = find_pin(layout, top, pin)
    shapes, cuts, contacts = net_regions(layout, top, pin_layer, pin_box)
    if contacts.count() == 0:
        raise PathError(f"{cell} {pin}: no contact on diffusion in the pin's net")
    graph = PathGraph(shapes, cuts, contacts, pin_layer, pin_box)
    area, layers = graph.least_metal()
    levels = {name: graph.least_cuts(name) for name, _ in VIAS}
    pin_size = (pin_box.width() * layout.dbu, pin_box.height() * layout.dbu)
    return {
        "cell": cell, "pin": pin, "amperes": amperes, "pin_layer": pin_layer, "pin_size": pin_size,
        "contacts": graph.contacts, "contact_ma": amperes * 1000 / graph.contacts,
        "area": area, "layers": layers, "density": None if area is None else amperes / area,
        "vias": {name: count for name, count in levels.items() if count is not None},
    }


def overs(figures):
    found = []
    if figures["contact_ma"] > CONTACT_MA:
        found.append(f"{figures['contact_ma']:.2f} mA per contact")
    for name, count in figures["vias"].items():
        if name in LIMITED_VIAS and figures["amperes"] * 1000 / count > VIA_MA:
            found.append(f"{figures['amperes'] * 1000 / count:.1f} mA per {name} cut")
    if figures["density"] is not None and figures["density"] > AMPERES_PER_UM2:
        found.append(f"{figures['density']:.3f} A/um2 of metal")
    return found


def lines(figures):
    vias = ", ".join(f"{name} {count} ({figures['amperes'] * 1000 / count:.1f} mA)"
                     for name, count in figures["vias"].items()) or "none"
    if figures["area"] is None:
        metal = "every contact lies under the pin"
    else:
        parts = " + ".join(f"{name} {width:.2f} um" for name, width in figures["layers"].items())
        metal = f"{figures['area']:.3f} um2 ({parts}), {figures['density']:.3f} A/um2"
    thickness = {name: value for name, _, value in METALS}
    parent = ", ".join(f"{name} {figures['amperes'] / AMPERES_PER_UM2 / thickness[name]:.2f} um"
                       for name in dict.fromkeys([figures["pin_layer"], "TopMetal1", "TopMetal2"]))
    over = overs(figures)
    return [
        f"{figures['cell']} {figures['pin']}: {figures['amperes']:.3f} A, pin box {figures['pin_size'][0]:.2f} x "
        f"{figures['pin_size'][1]:.2f} um on {figures['pin_layer']}",
        f"  contacts {figures['contacts']} ({figures['contact_ma']:.2f} mA each)",
        f"  via cuts on every path: {vias}",
        f"  least metal cross-section: {metal}",
        f"  parent wiring at least: {parent}",
        f"  {'over: ' + ', '.join(over) if over else 'within the limits'}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to read, default every cell in the currents file")
    parser.add_argument("--currents", default="layout/esd_currents.toml")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    arguments = parser.parse_args(argv)
    try:
        terminals = read_currents(arguments.currents)
        known = {cell for cell, _, _ in terminals}
        missing = [cell for cell in arguments.cells if cell not in known]
        if missing:
            raise PathError(f"{arguments.currents}: no currents for {', '.join(missing)}")
        failed = False
        for cell, pin, amperes in terminals:
            if arguments.cells and cell not in arguments.cells:
                continue
            figures = measure(Path(arguments.gds) / f"{cell}.gds", cell, pin, amperes)
            print("\n".join(lines(figures)), flush=True)
            failed |= bool(overs(figures))
    except PathError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"limits: {AMPERES_PER_UM2} A/um2 of metal, {CONTACT_MA} mA per contact, {VIA_MA} mA per Via1 to Via4 cut")
    print("ESD PATHS OVER A LIMIT" if failed else "ESD PATHS WITHIN THE LIMITS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
