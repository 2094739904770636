"""Supply drop over the drawn cell_array, and the wiring run's comparison.

drop: the VDDA metal, vias and contacts of the GDS become a resistor network.
Each piece of metal is cut into rectangles on a grid of its own edges and of the
cuts that land on it, at most STEP_UM long, and each rectangle is a node joined
to its neighbours through the sheet resistance. Each via or contact is one
resistor. The cells of the vdda pin are held at the supply, and every labelled
unit draws its full-scale current through the vdda contacts in its active strip,
which meet at its source node. Sheet and cut resistances are the typical values
of the kit's SG13G2 Process Specification, sections 2.13 (Resistances) and 2.14
(Contact & Via Resistances).

compare: DNL, INL and full scale of one mismatch sample's static sweep,
capacitance-only extraction against the one with wiring resistance.
"""

import argparse
import bisect
import math
import re
import sys
from pathlib import Path

import numpy

from glassbias import layers, linearity
from glassbias.layers import ACTIV, PIN_DATATYPE, TEXT_DATATYPE

# ohm a square, typical
SHEET_OHM = {"metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088, "topmetal1": 0.018}
METALS = {name: layers.METALS[name] for name in SHEET_OHM}
# ohm a cut
CUT_OHM = {"contact": 17.0, "via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0, "topvia1": 2.2}
# layer, conductor below (None: diffusion), conductor above, ohm a cut
CUTS = {name: (*layers.CUTS[name], ohm) for name, ohm in CUT_OHM.items()}
NET = "vdda"
UNIT_LABEL = re.compile(r"unit_r(\d\d)c(\d\d)$")

# 4.28 mA full scale at trim code 31 on the 4 mA range, over 255 units
UNIT_UA = 4.28e3 / 255
STEP_UM = 1.0
SPREAD_LIMIT_MV = 1.0

# conjugate gradients, limited by count
TOLERANCE = 1e-12
ITERATIONS = 100000

# wiring run against the capacitance-only run
LIMITS = {"dnl_lsb": 0.05, "inl_lsb": 0.05, "full_scale_pct": 0.5}


class WiringError(ValueError):
    pass


def read_layout(path):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WiringError(f"{path}: unreadable: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WiringError(f"{path}: {len(tops)} top cells")
    return layout, tops[0]


def supply_shapes(layout, cell):
    """The vdda net's metal and cuts, each layer a merged Region; contacts join Metal1 only"""
    import klayout.db as db

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, layer in METALS.items():
        layers[name] = l2n.make_polygon_layer(layout.layer(*layer), name)
        l2n.connect(layers[name])
        l2n.connect(layers[name], l2n.make_text_layer(layout.layer(layer[0], TEXT_DATATYPE), f"{name}_text"))
    for name, (layer, below, above, _) in CUTS.items():
        layers[name] = l2n.make_polygon_layer(layout.layer(*layer), name)
        l2n.connect(layers[name], layers[above])
        if below:
            l2n.connect(layers[name], layers[below])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    nets = [net for net in (circuit.each_net() if circuit else []) if NET in (net.name or "").split(",")]
    if len(nets) != 1:
        raise WiringError(f"{len(nets)} pieces of net {NET}, expected one")
    return {name: l2n.shapes_of_net(nets[0], region, True).merged() for name, region in layers.items()}


def pins(layout, cell):
    """Pin boxes of the vdda net on any metal, as (metal, box)"""
    import klayout.db as db

    found = []
    for name, layer in METALS.items():
        text_layer = layout.find_layer(layer[0], TEXT_DATATYPE)
        pin_layer = layout.find_layer(layer[0], PIN_DATATYPE)
        if text_layer is None or pin_layer is None:
            continue
        points = [shape.trans() * shape.shape().text.trans.disp for shape in cell.begin_shapes_rec(text_layer).each()
                  if shape.shape().text.string == NET]
        for shape in cell.begin_shapes_rec(pin_layer).each():
            box = shape.shape().bbox().transformed(shape.trans())
            if any(box.contains(db.Point(point.x, point.y)) for point in points):
                found.append((name, box))
    if not found:
        raise WiringError(f"no pin box under a {NET} label")
    return found


def units(layout, cell):
    """Active polygon of each labelled unit"""
    import klayout.db as db

    text_layer = layout.find_layer(METALS["metal1"][0], TEXT_DATATYPE)
    activ_layer = layout.find_layer(*ACTIV)
    if text_layer is None or activ_layer is None:
        raise WiringError("no unit labels or no active area")
    activ = db.Region(cell.begin_shapes_rec(activ_layer)).merged()
    found = {}
    for shape in cell.begin_shapes_rec(text_layer).each():
        text = shape.shape().text
        if not UNIT_LABEL.match(text.string):
            continue
        point = shape.trans() * text.trans.disp
        strips = [polygon for polygon in activ.each() if polygon.inside(db.Point(point.x, point.y))]
        if len(strips) != 1:
            raise WiringError(f"unit {text.string} lies on {len(strips)} active strips")
        found[text.string] = strips[0]
    if not found:
        raise WiringError("no unit_rRRcCC labels")
    return found


class Places:
    """Polygons found by a point, through buckets of BUCKET_UM"""

    BUCKET_UM = 5.0

    def __init__(self, items, dbu):
        self.size = round(self.BUCKET_UM / dbu)
        self.buckets = {}
        for item, polygon in items:
            box = polygon.bbox()
            for i in range(box.left // self.size, box.right // self.size + 1):
                for j in range(box.bottom // self.size, box.top // self.size + 1):
                    self.buckets.setdefault((i, j), []).append((item, polygon))

    def find(self, point):
        for item, polygon in self.buckets.get((point.x // self.size, point.y // self.size), []):
            if polygon.bbox().contains(point) and polygon.inside(point):
                return item
        return None


class Grid:
    """Rectangles of one merged polygon of metal, on the lines of its edges and its pins

    A cut joins the rectangle under its centre.
    """

    def __init__(self, polygon, pins, dbu):
        # hull and holes
        xs = {edge.p1.x for edge in polygon.each_edge()}
        ys = {edge.p1.y for edge in polygon.each_edge()}
        for box in pins:
            xs |= {box.left, box.right}
            ys |= {box.bottom, box.top}
        box = polygon.bbox()
        self.xs = self.refine(sorted(x for x in xs if box.left <= x <= box.right), round(STEP_UM / dbu))
        self.ys = self.refine(sorted(y for y in ys if box.bottom <= y <= box.top), round(STEP_UM / dbu))
        self.polygon = polygon

    @staticmethod
    def refine(lines, step):
        refined = [lines[0]]
        for line in lines[1:]:
            parts = max(1, math.ceil((line - refined[-1]) / step))
            start = refined[-1]
            refined += [start + (line - start) * part // parts for part in range(1, parts + 1)]
        return refined

    def cell_of(self, x, y):
        i = bisect.bisect_right(self.xs, x) - 1
        j = bisect.bisect_right(self.ys, y) - 1
        if 0 <= i < len(self.xs) - 1 and 0 <= j < len(self.ys) - 1:
            return i, j
        return None


def network(layout, cell, unit_ua=UNIT_UA):
    """Nodes, resistors and the currents drawn, with the fixed (pin) nodes and each unit's node"""
    import klayout.db as db

    dbu = layout.dbu
    shapes = supply_shapes(layout, cell)
    pin_boxes = pins(layout, cell)
    unit_strips = units(layout, cell)
    cut_boxes = {name: [polygon.bbox() for polygon in shapes[name].each()] for name in CUTS}
    nodes = 0
    resistors = []  # (a, b, ohm)
    fixed = set()
    grids = {}
    for metal in METALS:
        grids[metal] = []
        for polygon in shapes[metal].each():
            mine = [box for name, box in pin_boxes if name == metal and polygon.bbox().overlaps(box)]
            grid = Grid(polygon, mine, dbu)
            index = {}
            for i in range(len(grid.xs) - 1):
                for j in range(len(grid.ys) - 1):
                    centre = db.Point((grid.xs[i] + grid.xs[i + 1]) // 2, (grid.ys[j] + grid.ys[j + 1]) // 2)
                    if polygon.inside(centre):
                        index[i, j] = nodes
                        if any(box.contains(centre) for box in mine):
                            fixed.add(nodes)
                        nodes += 1
            sheet = SHEET_OHM[metal]
            for (i, j), node in index.items():
                width = grid.xs[i + 1] - grid.xs[i]
                height = grid.ys[j + 1] - grid.ys[j]
                if (i + 1, j) in index:
                    length = (width + grid.xs[i + 2] - grid.xs[i + 1]) / 2
                    resistors.append((node, index[i + 1, j], sheet * length / height))
                if (i, j + 1) in index:
                    length = (height + grid.ys[j + 2] - grid.ys[j + 1]) / 2
                    resistors.append((node, index[i, j + 1], sheet * length / width))
            grids[metal].append(((grid, index), polygon))
    places = {metal: Places(grids[metal], dbu) for metal in METALS}
    strips = Places([(label, strip) for label, strip in unit_strips.items()], dbu)

    def node_at(metal, point):
        found = places[metal].find(point)
        if found is None:
            return None
        grid, index = found
        return index.get(grid.cell_of(point.x, point.y))

    unit_nodes = {}
    drawn = {}
    for name, (_, below, above, ohm) in CUTS.items():
        for box in cut_boxes[name]:
            top = node_at(above, box.center())
            if top is None:
                raise WiringError(f"{name} at {box.center().x * dbu:.3f}, {box.center().y * dbu:.3f} um lands on no {above}")
            if below:
                bottom = node_at(below, box.center())
                if bottom is None:
                    raise WiringError(f"{name} at {box.center().x * dbu:.3f}, {box.center().y * dbu:.3f} um has no {below}")
                resistors.append((bottom, top, ohm))
                continue
            # contacts reach a unit's source, or a tie or a dummy that draws nothing
            label = strips.find(box.center())
            if label is not None:
                if label not in unit_nodes:
                    unit_nodes[label] = nodes
                    drawn[nodes] = unit_ua * 1e-6
                    nodes += 1
                resistors.append((unit_nodes[label], top, ohm))
    missing = sorted(set(unit_strips) - set(unit_nodes))
    if missing:
        raise WiringError(f"{len(missing)} units have no vdda contact, such as {missing[0]}")
    if not fixed:
        raise WiringError("the pin box holds no node of the metal")
    return nodes, resistors, fixed, drawn, unit_nodes


def solve(nodes, resistors, fixed, drawn):
    """Node voltages against the pin, in volts, by conjugate gradients with Jacobi preconditioning"""
    # every node must reach the pin through resistors
    parent = list(range(nodes))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node
    for a, b, _ in resistors:
        parent[root(a)] = root(b)
    fed = {root(node) for node in fixed}
    cut_off = [node for node in drawn if root(node) not in fed]
    if cut_off:
        raise WiringError(f"{len(cut_off)} units do not reach the pin")

    a = numpy.array([r[0] for r in resistors])
    b = numpy.array([r[1] for r in resistors])
    conductance = numpy.array([1 / r[2] for r in resistors])
    free = numpy.ones(nodes, bool)
    free[list(fixed)] = False
    reached = numpy.zeros(nodes, bool)
    reached[[node for node in range(nodes) if root(node) in fed]] = True
    free &= reached
    diagonal = numpy.bincount(a, conductance, nodes) + numpy.bincount(b, conductance, nodes)
    both = free[a] & free[b]
    a2, b2, g2 = a[both], b[both], conductance[both]

    def apply(voltage):
        result = diagonal * voltage
        result -= numpy.bincount(a2, g2 * voltage[b2], nodes)
        result -= numpy.bincount(b2, g2 * voltage[a2], nodes)
        return numpy.where(free, result, 0.0)

    current = numpy.zeros(nodes)
    for node, amps in drawn.items():
        current[node] = -amps
    voltage = numpy.zeros(nodes)
    residual = current - apply(voltage)
    inverse = numpy.where(free, 1 / numpy.where(diagonal > 0, diagonal, 1), 0.0)
    direction = inverse * residual
    rho = residual @ direction
    norm = math.sqrt(current @ current)
    for _ in range(ITERATIONS):
        if math.sqrt(residual @ residual) <= TOLERANCE * norm:
            return voltage
        product = apply(direction)
        step = rho / (direction @ product)
        voltage += step * direction
        residual -= step * product
        preconditioned = inverse * residual
        rho, previous = residual @ preconditioned, rho
        direction = preconditioned + rho / previous * direction
    raise WiringError(f"no solution within {ITERATIONS} iterations")


def drops(path, unit_ua=UNIT_UA):
    """Drop below the pin at each unit's source node, in mV, by label"""
    layout, cell = read_layout(path)
    nodes, resistors, fixed, drawn, unit_nodes = network(layout, cell, unit_ua)
    voltage = solve(nodes, resistors, fixed, drawn)
    return {label: -voltage[node] * 1e3 for label, node in unit_nodes.items()}


def drop_map(result):
    """Rows of the grid, top row first, each unit's drop in mV; blank where no unit is labelled"""
    places = {tuple(int(n) for n in UNIT_LABEL.match(label).groups()): value for label, value in result.items()}
    rows = 1 + max(row for row, _ in places)
    columns = 1 + max(column for _, column in places)
    lines = ["row  " + " ".join(f"  c{column:02d}" for column in range(columns))]
    for row in range(rows):
        lines.append(f"r{row:02d}  " + " ".join(f"{places[row, column]:5.3f}" if (row, column) in places else "    -"
                                               for column in range(columns)))
    return "\n".join(lines)


def sweep_figures(path):
    """DNL and INL over both outputs, and IOUTP's full scale in mA"""
    outputs = linearity.read_sweep(path)
    result = linearity.figures(outputs)
    result["full_scale_ma"] = (outputs[0][-1] - outputs[0][0]) * 1e3
    if not result["full_scale_ma"] > 0:
        raise linearity.SweepError(f"{path}: IOUTP does not rise over the codes")
    return result


def compare(capacitance_path, wiring_path):
    """Figures of both runs and their differences, and the names of those past LIMITS"""
    plain = sweep_figures(capacitance_path)
    wired = sweep_figures(wiring_path)
    differences = {
        "dnl_lsb": wired["dnl_lsb"] - plain["dnl_lsb"],
        "inl_lsb": wired["inl_lsb"] - plain["inl_lsb"],
        "full_scale_pct": 100 * (wired["full_scale_ma"] / plain["full_scale_ma"] - 1),
    }
    past = [name for name, value in differences.items() if abs(value) > LIMITS[name]]
    return plain, wired, differences, past


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    drop = commands.add_parser("drop", help="drop map of the units' sources at full scale")
    drop.add_argument("gds")
    drop.add_argument("--unit-ua", type=float, default=UNIT_UA, help="current of each unit, uA")
    drop.add_argument("--map", help="file for the drop map")
    pair = commands.add_parser("compare", help="capacitance-only sweep against the wiring run's")
    pair.add_argument("capacitance")
    pair.add_argument("wiring")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "drop":
            result = drops(arguments.gds, arguments.unit_ua)
            text = drop_map(result)
            if arguments.map:
                Path(arguments.map).write_text(text + "\n")
            print(text)
            values = sorted(result.values())
            print(f"units = {len(values)}")
            print(f"least_drop_mv = {values[0]:.4f}")
            print(f"worst_drop_mv = {values[-1]:.4f}")
            print(f"spread_mv = {values[-1] - values[0]:.4f}")
            if values[-1] - values[0] > SPREAD_LIMIT_MV:
                print(f"wiring: spread over {SPREAD_LIMIT_MV} mV", file=sys.stderr)
                return 2
            return 0
        plain, wired, differences, past = compare(arguments.capacitance, arguments.wiring)
    except (WiringError, linearity.SweepError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for name in ("dnl_lsb", "inl_lsb", "full_scale_ma"):
        print(f"capacitance_{name} = {plain[name]:.4f}")
        print(f"wiring_{name} = {wired[name]:.4f}")
    for name, value in differences.items():
        print(f"difference_{name} = {value:.4f}")
    if past:
        print(f"wiring: past the limits: {', '.join(past)}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
