"""Threshold gradient over the drawn cell_array.

The place of each unit and the cell it feeds come from the GDS: a unit is the
active strip that carries a unit_rRRcCC label, its place is the centre of its
source gate (the gate of length 0.9 um), and its cell is the d_CELL label on
the Metal2 track that the via on its drain side lands on. The extracted
netlist then gets a voltage step in series with the gate of each unit source.
"""

import dataclasses
import math
import re

from glassbias import layers

SOURCE_L_UM = 0.9
CASCODE_L_UM = 0.5
UNIT_LABEL = re.compile(r"unit_r\d\dc\d\d$")

ACTIV, GATPOLY, VIA1, METAL2 = layers.ACTIV, layers.GATPOLY, layers.CUTS["via1"][0], layers.METALS["metal2"]
METAL1_TEXT, METAL2_TEXT = layers.text("metal1"), layers.text("metal2")


class GradientError(ValueError):
    pass


@dataclasses.dataclass
class Unit:
    label: str
    x: float  # source gate centre, um
    y: float
    cell: str


def threshold_step_mv(x, y, linear_mv, quadratic_mv, angle_deg):
    """dV(x, y) of a unit at normalised place x, y, in mV"""
    angle = math.radians(angle_deg)
    linear = linear_mv * (x * math.cos(angle) + y * math.sin(angle)) / (2 * (math.cos(angle) + math.sin(angle)))
    return linear + quadratic_mv * (x * x + y * y) / 2


def largest_step(steps):
    """Largest magnitude of the steps, in their unit"""
    return max(abs(step) for step in steps.values())


def normalise(units):
    """Places scaled so that the outermost unit centres lie at -1 and +1 on each axis"""
    if len(units) < 2:
        raise GradientError(f"{len(units)} units, too few to scale")
    scaled = {}
    for axis in ("x", "y"):
        values = [getattr(unit, axis) for unit in units]
        low, high = min(values), max(values)
        if not high > low:
            raise GradientError(f"every unit lies at {axis} = {low:g} um")
        scaled[axis] = [2 * (value - low) / (high - low) - 1 for value in values]
    return {unit.label: (x, y) for unit, x, y in zip(units, scaled["x"], scaled["y"])}


def read_units(path):
    """Units of the drawn array, found by their labels, gates and drain tracks"""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GradientError(f"{path}: {error}")
    if layout.cells() == 0:
        raise GradientError(f"{path}: no cell")
    top = layout.top_cell()
    scale = layout.dbu

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            raise GradientError(f"{path}: no layer {layer[0]}/{layer[1]}")
        return db.Region(top.begin_shapes_rec(index)).merged()

    def texts(layer):
        index = layout.find_layer(*layer)
        if index is None:
            raise GradientError(f"{path}: no text layer {layer[0]}/{layer[1]}")
        return [(shape.text.string, shape.text.trans.disp) for shape in top.shapes(index).each() if shape.is_text()]

    actives = region(ACTIV)
    gates = actives & region(GATPOLY)
    vias = region(VIA1)
    tracks = region(METAL2)
    track_labels = [(name, point) for name, point in texts(METAL2_TEXT) if name.startswith("d_")]

    units = []
    for label, point in texts(METAL1_TEXT):
        if not UNIT_LABEL.match(label):
            continue
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        strip = actives.interacting(probe)
        if strip.count() != 1:
            raise GradientError(f"{label}: on {strip.count()} active areas, expected one")
        own = gates.interacting(strip)
        lengths = {}
        for gate in own.each():
            box = gate.bbox()
            lengths.setdefault(round(min(box.width(), box.height()) * scale, 3), []).append(box)
        sources, cascodes = lengths.get(SOURCE_L_UM, []), lengths.get(CASCODE_L_UM, [])
        if len(sources) != 1 or len(cascodes) != 1:
            raise GradientError(f"{label}: {len(sources)} source and {len(cascodes)} cascode gates, expected one each")
        source, cascode = sources[0].center(), cascodes[0].center()
        # the drain lies past the cascode, away from the source
        direction = (cascode.x - source.x, cascode.y - source.y)
        drain_vias = [via for via in vias.interacting(strip).each()
                      if (via.bbox().center().x - cascode.x) * direction[0] + (via.bbox().center().y - cascode.y) * direction[1] > 0]
        cells = set()
        for via in drain_vias:
            landing = tracks.interacting(db.Region(via.bbox()))
            for name, spot in track_labels:
                if landing.interacting(db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))).count():
                    cells.add(name[2:])
        if len(cells) != 1:
            raise GradientError(f"{label}: drain joins {len(cells)} labelled drain lines ({' '.join(sorted(cells))}), expected one")
        units.append(Unit(label, source.x * scale, source.y * scale, cells.pop()))
    if not units:
        raise GradientError(f"{path}: no unit labels")
    return units


@dataclasses.dataclass
class Device:
    index: int  # line number in the netlist
    name: str
    drain: str
    gate: str
    source: str
    length_um: float


def _length_um(words):
    for word in words:
        if word.lower().startswith("l="):
            value = word[2:].lower()
            factor = {"u": 1.0, "n": 1e-3}.get(value[-1], None)
            try:
                return float(value[:-1]) * factor if factor else float(value) * 1e6
            except ValueError:
                break
    raise GradientError(f"no readable l= in: {' '.join(words)[:80]}")


def read_devices(lines, supply="vdda"):
    """Unit sources (gate vbp, L 0.9 um) and cascodes (gate vbc, L 0.5 um) of a flat netlist"""
    sources, cascodes = [], []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] != "sg13_hv_pmos":
            continue
        device = Device(index, words[0], words[1], words[2], words[3], _length_um(words[6:]))
        if device.gate == "vbp" and abs(device.length_um - SOURCE_L_UM) < 1e-3 and supply in (device.drain, device.source):
            sources.append(device)
        elif device.gate == "vbc" and abs(device.length_um - CASCODE_L_UM) < 1e-3:
            cascodes.append(device)
    return sources, cascodes


def match(units, sources, cascodes, supply="vdda"):
    """The unit of each source device: by its internal node's label, else the only one left of its cell"""
    feeds = {}
    for cascode in cascodes:
        for inner, outer in ((cascode.source, cascode.drain), (cascode.drain, cascode.source)):
            feeds.setdefault(inner, set()).add(outer)
    by_label = {unit.label: unit for unit in units}
    matched, left = {}, []
    for device in sources:
        inner = device.drain if device.source == supply else device.source
        if inner in by_label:
            matched[device.index] = by_label.pop(inner)
        else:
            left.append((device, inner))
    for device, inner in left:
        cells = {net[2:] for net in feeds.get(inner, ()) if net.startswith("d_")}
        if len(cells) != 1:
            raise GradientError(f"{device.name}: its node {inner} feeds {len(cells)} drain lines, expected one")
        cell = cells.pop()
        candidates = [unit for unit in by_label.values() if unit.cell == cell]
        if len(candidates) != 1:
            raise GradientError(f"{device.name}: node {inner} has no label and cell {cell} has {len(candidates)} unlabelled units left")
        matched[device.index] = by_label.pop(candidates[0].label)
    if by_label:
        raise GradientError(f"{len(by_label)} drawn units have no source device in the netlist, such as {next(iter(by_label))}")
    # every unit must feed, through its cascode, the drain line that the layout shows
    for device in sources:
        inner = device.drain if device.source == supply else device.source
        cells = {net[2:] for net in feeds.get(inner, ()) if net.startswith("d_")}
        if cells != {matched[device.index].cell}:
            raise GradientError(f"{matched[device.index].label}: drawn on d_{matched[device.index].cell}, netlist feeds {' '.join(sorted(cells))}")
    return matched


def stress(lines, matched, steps_mv):
    """Netlist lines with a source of steps_mv[label] in series with each matched unit's gate"""
    out = list(lines)
    for index, unit in matched.items():
        words = out[index].split()
        node = f"gradient_{unit.label}"
        words[2] = node
        out[index] = " ".join(words) + f"\nVGRADIENT_{unit.label} {node} vbp {steps_mv[unit.label] * 1e-3:.6g}"
    return out
