"""Threshold and resistor gradients over drawn blocks.

For cell_array the place of each unit and the cell it feeds come from the GDS: a unit is the
active strip that carries a unit_rRRcCC label, its place is the centre of its
source gate (the gate of length 0.9 um), and its cell is the d_CELL label on
the Metal2 track that the via on its drain side lands on. The extracted
netlist then gets a voltage step in series with the gate of each unit source.

For any other drawn block, read_drawn finds every MOS and rppd device of the GDS
by a KLayout extraction, with nets named by the block's labels, and pair gives
each selected device of the extracted netlist a drawn place.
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


# Any drawn block: devices found by a KLayout extraction of the GDS, paired with
# the flat extracted netlist by model, size and labelled nets.

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rppd")
CONDUCTORS = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2")


@dataclasses.dataclass(frozen=True)
class Drawn:
    model: str
    w_um: float
    l_um: float
    gate: str  # "" for a resistor
    ends: frozenset  # source and drain, or the resistor's two ends
    x: float  # gate or body centre, um
    y: float


@dataclasses.dataclass(frozen=True)
class Flat:
    index: int  # line number in the netlist
    name: str
    model: str
    w_um: float
    l_um: float
    gate: str
    ends: frozenset


def _key(device):
    return (device.model, round(device.w_um, 3), round(device.l_um, 3), device.gate, device.ends)


def read_drawn(path):
    """Every MOS and rppd device of the top cell, with nets named by its labels"""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GradientError(f"{path}: {error}")
    if layout.cells() == 0:
        raise GradientError(f"{path}: no cell")
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def polygons(layer):
        index = layout.find_layer(*layer)
        return l2n.make_polygon_layer(index) if index is not None else l2n.make_polygon_layer(layout.layer())

    activ, poly, cont = polygons(layers.ACTIV), polygons(layers.GATPOLY), polygons(layers.CONT)
    nwell, thick = polygons(layers.NWELL), polygons(layers.THICKOX)
    psd, salblock, polyres = polygons(layers.PSD), polygons(layers.SALBLOCK), polygons(layers.POLYRES)
    nsd, nsd_block = polygons(layers.NSD), polygons(layers.NSD_BLOCK)

    resistor_body = poly & polyres & psd & salblock - nsd - nsd_block
    wiring_poly = poly - resistor_body
    gates = activ & wiring_poly
    diffusion = activ - wiring_poly
    sd = {"p": diffusion & nwell, "n": diffusion - nwell}
    for kind, region in sd.items():
        l2n.register(region, f"{kind}_diffusion")
    for name, kind, region in (
        ("sg13_hv_pmos", "p", (gates & nwell) & thick),
        ("sg13_lv_pmos", "p", (gates & nwell) - thick),
        ("sg13_hv_nmos", "n", (gates - nwell) & thick),
        ("sg13_lv_nmos", "n", (gates - nwell) - thick),
    ):
        l2n.register(region, f"{name}_gate")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(name), {"SD": sd[kind], "G": region, "P": wiring_poly})
    l2n.register(resistor_body, "rppd_body")
    l2n.extract_devices(db.DeviceExtractorResistor("rppd", 1.0), {"R": resistor_body, "C": wiring_poly})

    l2n.connect(wiring_poly)
    l2n.connect(cont)
    for region in sd.values():
        l2n.connect(region)
        l2n.connect(region, cont)
    l2n.connect(wiring_poly, cont)
    metals = {}
    for conductor in CONDUCTORS:
        metals[conductor] = polygons(layers.METALS[conductor])
        l2n.connect(metals[conductor])
        index = layout.find_layer(*layers.text(conductor))
        if index is not None:
            labels = l2n.make_text_layer(index, f"{conductor}_text")
            l2n.connect(metals[conductor], labels)
    l2n.connect(cont, metals["metal1"])
    for cut, below, above in layers.CUTS.values():
        if below is None:
            continue
        via = polygons(cut)
        l2n.connect(via)
        l2n.connect(metals[below], via)
        l2n.connect(via, metals[above])
    l2n.extract_netlist()

    netlist = l2n.netlist()
    circuit = netlist.circuit_by_name(top.name)
    if circuit is None:
        raise GradientError(f"{path}: no circuit for {top.name}")
    scale = layout.dbu

    def net_name(device, terminal):
        net = device.net_for_terminal(terminal)
        return net.name or "" if net is not None else ""

    def centre(device, terminals):
        shapes = db.Region()
        for terminal in terminals:
            net = device.net_for_terminal(terminal)
            if net is None:
                raise GradientError(f"{path}: {device.expanded_name()} has terminal {terminal} open")
            for reference in net.each_terminal():
                if reference.device().id() == device.id() and reference.terminal_id() == terminal:
                    for layer_shapes in l2n.shapes_of_terminal(reference).values():
                        shapes += layer_shapes
        return shapes.bbox().center()

    found = []
    for device in circuit.each_device():
        model = device.device_class().name
        if model == "rppd":
            gate, ends, place = "", frozenset((net_name(device, 0), net_name(device, 1))), centre(device, (0, 1))
        else:
            gate, ends, place = net_name(device, 1), frozenset((net_name(device, 0), net_name(device, 2))), centre(device, (1,))
        found.append(Drawn(model, round(device.parameter("W"), 4), round(device.parameter("L"), 4), gate, ends, place.x * scale, place.y * scale))
    if not found:
        raise GradientError(f"{path}: no device found")
    return found


def _size_um(words, key):
    for word in words:
        if word.lower().startswith(key + "="):
            value = word[len(key) + 1:].lower()
            factor = {"u": 1.0, "n": 1e-3, "m": 1e3}.get(value[-1])
            try:
                return float(value[:-1]) * factor if factor else float(value) * 1e6
            except ValueError:
                break
    raise GradientError(f"no readable {key}= in: {' '.join(words)[:80]}")


def read_flat(lines):
    """Every MOS and rppd line of a flat extracted netlist"""
    devices = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words[1:] if word in MODELS), None)
        if model is None:
            continue
        position = words.index(model)
        nodes = words[1:position]
        parameters = words[position + 1:]
        if model == "rppd":
            if len(nodes) != 3:
                raise GradientError(f"{words[0]}: rppd with {len(nodes)} nodes, expected 3")
            gate, ends = "", frozenset(nodes[:2])
        else:
            if len(nodes) != 4:
                raise GradientError(f"{words[0]}: {model} with {len(nodes)} nodes, expected 4")
            gate, ends = nodes[1], frozenset((nodes[0], nodes[2]))
        devices.append(Flat(index, words[0], model, _size_um(parameters, "w"), _size_um(parameters, "l"), gate, ends))
    return devices


def pair(drawn, flat, selected):
    """Each selected netlist device with a drawn device of the same model, size and nets"""
    pool = {}
    for device in drawn:
        pool.setdefault(_key(device), []).append(device)
    wanted = {}
    for device in flat:
        if selected(device):
            wanted.setdefault(_key(device), []).append(device)
    if not wanted:
        raise GradientError("no netlist device selected")
    pairs = []
    for key, devices in wanted.items():
        candidates = pool.get(key, [])
        if len(candidates) != len(devices):
            model, width, length, gate, ends = key
            raise GradientError(f"{len(devices)} netlist and {len(candidates)} drawn {model} W {width:g} L {length:g} gate {gate or '-'} "
                                f"between {' '.join(sorted(ends))}; label every net of a matched device with its schematic name")
        # parallel and alike, so any order pairs them
        pairs.extend(zip(devices, sorted(candidates, key=lambda device: (device.x, device.y))))
    return sorted(pairs, key=lambda pair: pair[0].index)


def scaled_places(devices):
    """Places scaled so that the outermost devices lie at -1 and +1 on each axis.

    A group drawn in one row or one column lies at 0 across it.
    """
    if len(devices) < 2:
        raise GradientError(f"{len(devices)} devices, too few to scale")
    scaled = []
    for axis in ("x", "y"):
        values = [getattr(device, axis) for device in devices]
        low, high = min(values), max(values)
        scaled.append([2 * (value - low) / (high - low) - 1 if high > low else 0.0 for value in values])
    if not any(any(values) for values in scaled):
        raise GradientError(f"all {len(devices)} devices lie at one place")
    return list(zip(*scaled))


def resistor_step_pct(x, y, resistor_linear_pct, resistor_quadratic_pct, angle_deg):
    """Length step of a resistor unit at normalised place x, y, in percent"""
    return threshold_step_mv(x, y, resistor_linear_pct, resistor_quadratic_pct, angle_deg)


def stress_threshold(lines, pairs, steps_mv):
    """Lines with a source in series with each paired gate that raises its threshold magnitude"""
    out = list(lines)
    for number, ((device, _), step) in enumerate(zip(pairs, steps_mv)):
        if device.model == "rppd":
            raise GradientError(f"{device.name}: a resistor has no threshold")
        words = out[device.index].split()
        node = f"gradient_{number}"
        # an NMOS gate lower and a PMOS gate higher both cut the current
        sign = 1 if device.model.endswith("pmos") else -1
        words[2] = node
        out[device.index] = " ".join(words) + f"\nVGRADIENT_{number} {node} {device.gate} {sign * step * 1e-3:.6g}"
    return out


def stress_length(lines, pairs, steps_pct):
    """Lines with each paired resistor's length scaled by its step"""
    out = list(lines)
    for (device, _), step in zip(pairs, steps_pct):
        if device.model != "rppd":
            raise GradientError(f"{device.name}: only a resistor's length is scaled")
        words = out[device.index].split()
        for position, word in enumerate(words):
            if word.lower().startswith("l="):
                words[position] = f"l={device.l_um * (1 + step / 100):.6g}u"
        out[device.index] = " ".join(words)
    return out
