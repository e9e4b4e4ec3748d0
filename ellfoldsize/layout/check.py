"""Layout check of the amplifier's input pairs and guard ring, on top of sign-off DRC and LVS."""

import argparse
import math
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
import yaml

from ellfoldsize.layout.layers import UnknownKit, kit_by_name

# Magic writes on a 5 nm grid, so a symmetric placement lands well inside this.
CENTROID_TOLERANCE_UM = 0.01
# W and L are compared to well under one grid step
SIZE_TOLERANCE_UM = 0.001
# Ring contacts are grown by this fraction of their median gap before the
# closure test. That bridges gaps up to twice the median (Magic leaves wider
# gaps where two contact arrays meet) but not the gap that one missing contact
# leaves on a straight side.
CONTACT_GROWTH = 1.0

GDS_HEADER = b"\x00\x06\x00\x02"
EPSILON_UM = 1e-6


class CheckError(Exception):
    """The check cannot run on these inputs."""


@dataclass
class Item:
    name: str
    passed: bool
    reason: str

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.name}: {self.reason}"


@dataclass
class Result:
    items: list = field(default_factory=list)

    @property
    def passed(self):
        return bool(self.items) and all(item.passed for item in self.items)

    @property
    def verdict(self):
        return "LAYOUT CHECK PASS" if self.passed else "LAYOUT CHECK FAIL"

    def item(self, name):
        for item in self.items:
            if item.name == name:
                return item
        raise KeyError(name)

    def failed(self):
        return [item.name for item in self.items if not item.passed]

    def lines(self):
        return [item.line() for item in self.items] + [self.verdict]


@dataclass(eq=False)
class Unit:
    """One extracted transistor (one gate finger)."""

    device_class: str
    w: float
    l: float
    gate_net: int
    sd_nets: frozenset
    gate: db.Region
    area: float
    centroid: tuple
    box: db.DBox


# Reading

def _read_layout(gds_path, cell):
    path = Path(gds_path)
    if not path.is_file():
        raise CheckError(f"no GDS file {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    if not layout.has_cell(cell):
        raise CheckError(f"no cell {cell} in {path}")
    top = layout.cell(cell)
    top.flatten(True)
    return layout, top


class Extraction:
    """Flat regions, devices, nets and net names of one cell."""

    def __init__(self, layout, top, kit):
        self.kit = kit
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        # Layers
        indexes = {name: layout.layer(*pair) for name, pair in kit.layers.items()}
        self.deep = {name: self.l2n.make_layer(index, name) for name, index in indexes.items()}
        kit.derive(self.deep)
        for name in [name for name in self.deep if name not in indexes]:
            self.l2n.register(self.deep[name], name)
        self.flat = {name: db.Region(top.begin_shapes_rec(index)) for name, index in indexes.items()}
        kit.derive(self.flat)

        # Devices and connectivity
        for device in kit.devices:
            extractor = db.DeviceExtractorMOS3Transistor(device.device_class)
            layers = {"SD": self.deep[device.source_drain], "G": self.deep[device.gate],
                      "P": self.deep[device.poly]}
            self.l2n.extract_devices(extractor, layers)
        for lower, cut, upper in kit.stack:
            for name in (lower, cut, upper):
                self.l2n.connect(self.deep[name])
            self.l2n.connect(self.deep[lower], self.deep[cut])
            self.l2n.connect(self.deep[cut], self.deep[upper])
        self.l2n.extract_netlist()

        self.circuit = self.l2n.netlist().circuit_by_name(top.name)
        self.units = self._units() if self.circuit else []
        self.names_by_net, self.nets_by_name, self.stray_labels = self._labels(layout, top)

    def _units(self):
        internal = self.l2n.internal_layout()
        units = []
        for device in self.circuit.each_device():
            device_class = device.device_class()
            gate_id = device_class.terminal_id("G")
            transform = device.trans.to_itrans(self.dbu)
            gate = db.Region()
            cell = internal.cell(device.device_abstract.cell_index())
            for layer in internal.layer_indexes():
                for shape in cell.shapes(layer).each():
                    if shape.property("TERMINAL_ID") == gate_id:
                        gate.insert(shape.polygon.transformed(transform))
            gate.merge()
            if gate.is_empty():
                continue

            area, centroid = _area_centroid(gate, self.dbu)
            gate_net = device.net_for_terminal("G")
            sd_nets = [device.net_for_terminal(name) for name in ("S", "D")]
            units.append(Unit(
                device_class=device_class.name,
                w=device.parameter("W"),
                l=device.parameter("L"),
                gate_net=gate_net.cluster_id if gate_net else None,
                sd_nets=frozenset(net.cluster_id for net in sd_nets if net),
                gate=gate,
                area=area,
                centroid=centroid,
                box=gate.bbox().to_dtype(self.dbu),
            ))
        return units

    def _labels(self, layout, top):
        names_by_net, nets_by_name, stray = {}, {}, set()
        for conductor, text_layers in self.kit.labels.items():
            for pair in text_layers:
                index = layout.find_layer(*pair)
                if index is None:
                    continue
                for shape in top.shapes(index).each(db.Shapes.STexts):
                    text = shape.text
                    net = self.net_at(conductor, text.trans.disp)
                    if net is None:
                        stray.add(text.string)
                        continue
                    names_by_net.setdefault(net, set()).add(text.string)
                    nets_by_name.setdefault(text.string, set()).add(net)
        return names_by_net, nets_by_name, stray

    def net_at(self, conductor, point):
        net = self.l2n.probe_net(self.deep[conductor], db.Point(point.x, point.y))
        return net.cluster_id if net else None

    def net_label(self, net):
        names = self.names_by_net.get(net)
        return "/".join(sorted(names)) if names else "an unlabelled net"

    def no_label_reason(self, name):
        if name in self.stray_labels:
            return f"label {name} sits on no conductor shape"
        return f"no label gives net {name}"


# Geometry helpers

def _area_centroid(region, dbu):
    area = 0.0
    moment_x = moment_y = 0.0
    for trapezoid in region.decompose_trapezoids_to_region().each():
        points = [(p.x * dbu, p.y * dbu) for p in trapezoid.each_point_hull()]
        a, cx, cy = _shoelace(points)
        area += a
        moment_x += a * cx
        moment_y += a * cy
    if area <= 0:
        return 0.0, (math.nan, math.nan)
    return area, (moment_x / area, moment_y / area)


def _shoelace(points):
    twice_area = moment_x = moment_y = 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        twice_area += cross
        moment_x += (x0 + x1) * cross
        moment_y += (y0 + y1) * cross
    if twice_area == 0:
        return 0.0, 0.0, 0.0
    return abs(twice_area) / 2, moment_x / (3 * twice_area), moment_y / (3 * twice_area)


def _enclosing_rings(region, inner):
    """Polygons of region with a hole that contains every shape of inner."""
    rings = []
    for polygon in region.merged().each():
        for hole_index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(hole_index))))
            if (inner - hole).is_empty():
                rings.append(polygon)
                break
    return rings


def _median_gap(contacts):
    boxes = np.array([[b.left, b.bottom, b.right, b.top]
                      for b in (polygon.bbox() for polygon in contacts.each())], dtype=float)
    if len(boxes) < 2:
        return None
    gap_x = np.maximum(boxes[:, None, 0] - boxes[None, :, 2], boxes[None, :, 0] - boxes[:, None, 2])
    gap_y = np.maximum(boxes[:, None, 1] - boxes[None, :, 3], boxes[None, :, 1] - boxes[:, None, 3])
    gap = np.maximum(np.maximum(gap_x, gap_y), 0.0)
    np.fill_diagonal(gap, np.inf)
    return float(np.median(gap.min(axis=1)))


def _interior_point(polygon):
    trapezoid = polygon.decompose_trapezoids()[0]
    return trapezoid.bbox().center()


def _um(value):
    return f"{round(value, 3) + 0.0:.3f}"


# Pairs

def _same_size(unit, other):
    return (unit.device_class == other.device_class
            and abs(unit.w - other.w) <= SIZE_TOLERANCE_UM
            and abs(unit.l - other.l) <= SIZE_TOLERANCE_UM)


def _size_text(unit):
    return f"{unit.device_class} W {unit.w:g} L {unit.l:g}"


def _find_pair(extraction, drive, reference):
    """Returns (drive units, reference units) or raises CheckError with the reason."""
    for name in (drive, reference):
        if name not in extraction.nets_by_name:
            raise CheckError(extraction.no_label_reason(name))
    drive_nets = extraction.nets_by_name[drive]
    reference_nets = extraction.nets_by_name[reference]
    if drive_nets & reference_nets:
        raise CheckError(f"{drive} and {reference} are one net")

    reference_units = [u for u in extraction.units if u.gate_net in reference_nets]
    if not reference_units:
        raise CheckError(f"no device is gated by {reference}")
    sizes = sorted({_size_text(u) for u in reference_units})
    if len(sizes) > 1:
        raise CheckError(f"devices gated by {reference} differ in size ({', '.join(sizes)})")
    model = reference_units[0]

    # The partners hang on a source or drain net that every reference device
    # touches. Each such net gives one candidate group, and exactly one may
    # hold drive devices of the same size.
    shared = frozenset.intersection(*(u.sd_nets for u in reference_units))
    groups = set()
    for net in shared:
        group = frozenset(u for u in extraction.units
                          if u.gate_net in drive_nets and net in u.sd_nets and _same_size(u, model))
        if group:
            groups.add(group)
    if not groups:
        raise CheckError(f"no {drive} device of {_size_text(model)} shares a source or drain "
                         f"net with every {reference} device")
    if len(groups) > 1:
        counts = ", ".join(str(len(group)) for group in sorted(groups, key=len))
        raise CheckError(f"{len(groups)} candidate groups of {drive} devices ({counts} units) "
                         f"share a net with every {reference} device")
    drive_units = sorted(groups.pop(), key=lambda u: u.centroid)
    return drive_units, sorted(reference_units, key=lambda u: u.centroid)


def _centroid(units):
    area = sum(u.area for u in units)
    x = sum(u.area * u.centroid[0] for u in units) / area
    y = sum(u.area * u.centroid[1] for u in units) / area
    return x, y


def _check_centroid(drive, reference, drive_units, reference_units):
    drive_x, drive_y = _centroid(drive_units)
    reference_x, reference_y = _centroid(reference_units)
    offset_x = drive_x - reference_x
    offset_y = drive_y - reference_y
    passed = (abs(offset_x) <= CENTROID_TOLERANCE_UM + EPSILON_UM
              and abs(offset_y) <= CENTROID_TOLERANCE_UM + EPSILON_UM)
    reason = (f"{drive} {len(drive_units)} units at ({_um(drive_x)}, {_um(drive_y)}), "
              f"{reference} {len(reference_units)} units at ({_um(reference_x)}, {_um(reference_y)}), "
              f"offset x {round(offset_x, 4) + 0.0:+.4f} y {round(offset_y, 4) + 0.0:+.4f} um (limit {CENTROID_TOLERANCE_UM})")
    return passed, reason


# Dummies

def _rows(units):
    """Splits units into rows. Returns the row axis (0 is x), the span function and the rows."""
    along_x = sum(1 for u in units
                  if abs(u.box.width() - u.l) <= abs(u.box.height() - u.l))
    axis = 0 if 2 * along_x >= len(units) else 1
    across = 1 - axis

    def span(unit, direction):
        box = unit.box
        return (box.left, box.right) if direction == 0 else (box.bottom, box.top)

    rows = []
    for unit in sorted(units, key=lambda u: span(u, across)[0]):
        low, high = span(unit, across)
        if rows and low < rows[-1]["high"] - EPSILON_UM:
            rows[-1]["units"].append(unit)
            rows[-1]["high"] = max(rows[-1]["high"], high)
        else:
            rows.append({"units": [unit], "low": low, "high": high})
    return axis, span, rows


def _check_dummies(extraction, pair_units, dummy_net):
    if dummy_net not in extraction.nets_by_name:
        return False, extraction.no_label_reason(dummy_net)
    dummy_nets = extraction.nets_by_name[dummy_net]
    model = pair_units[0]
    axis, span, rows = _rows(pair_units)
    across = 1 - axis
    ends = ("left", "right") if axis == 0 else ("bottom", "top")
    members = set(pair_units)
    others = [u for u in extraction.units if u not in members]

    problems = []
    dummy_count = 0
    for row in rows:
        low = min(span(u, axis)[0] for u in row["units"])
        high = max(span(u, axis)[1] for u in row["units"])
        in_band = [u for u in others
                   if min(span(u, across)[1], row["high"]) - max(span(u, across)[0], row["low"]) > EPSILON_UM]
        place = f"row at {'y' if axis == 0 else 'x'} {_um((row['low'] + row['high']) / 2)}"

        beyond_low = [u for u in in_band if span(u, axis)[1] <= low + EPSILON_UM]
        beyond_high = [u for u in in_band if span(u, axis)[0] >= high - EPSILON_UM]
        nearest_low = max((span(u, axis)[1] for u in beyond_low), default=None)
        nearest_high = min((span(u, axis)[0] for u in beyond_high), default=None)
        for end, candidates, nearest in ((ends[0], beyond_low, nearest_low),
                                         (ends[1], beyond_high, nearest_high)):
            if nearest is None:
                problems.append(f"no device beyond the {end} end of the {place}")
                continue
            edge = 1 if end == ends[0] else 0
            closest = [u for u in candidates if abs(span(u, axis)[edge] - nearest) <= EPSILON_UM]
            for unit in closest:
                if unit.gate_net not in dummy_nets:
                    problems.append(f"the next device beyond the {end} end of the {place} is gated "
                                    f"by {extraction.net_label(unit.gate_net)}, not {dummy_net}")
                elif not _same_size(unit, model):
                    problems.append(f"the dummy beyond the {end} end of the {place} is "
                                    f"{_size_text(unit)}, not {_size_text(model)}")
                else:
                    dummy_count += 1

    if problems:
        return False, "; ".join(problems)
    return True, f"{dummy_count} dummies on {dummy_net} close {len(rows)} row(s) at both ends"


# Guard ring

def _ring_contacts(extraction, ring_tap, ring_metal):
    """Contact regions of the ring by cut name, bottom up."""
    flat = extraction.flat
    cuts = extraction.kit.ring_cuts
    contacts = {}
    for level, (cut, conductor) in enumerate(cuts):
        below = ring_tap if level == 0 else flat[conductor].interacting(ring_tap)
        found = flat[cut].inside(below).interacting(ring_tap)
        if level == len(cuts) - 1:
            found = found.inside(ring_metal)
        contacts[cut] = found
    return contacts


def _contacts_closed(contacts, gates):
    gap = _median_gap(contacts)
    if gap is None:
        return False, None
    grow = int(math.ceil(CONTACT_GROWTH * gap - 1e-9))
    grown = contacts.sized(grow, 0) + contacts.sized(0, grow)
    return bool(_enclosing_rings(grown, gates)), gap


def _ring_problems(extraction, polygon, gates, ring_net):
    kit = extraction.kit
    dbu = extraction.dbu
    ring_tap = db.Region(polygon)
    metal = extraction.flat[kit.ring_metal]
    problems = []
    notes = []

    metal_on_tap = metal & ring_tap
    metal_rings = _enclosing_rings(metal_on_tap, gates)
    if not metal_rings:
        problems.append(f"{kit.ring_metal} over the tap ring is not closed around the pair gates")

    ring_metal = metal.interacting(ring_tap)
    for cut, contacts in _ring_contacts(extraction, ring_tap, ring_metal).items():
        if contacts.is_empty():
            problems.append(f"no {cut} on the ring")
            continue
        closed, gap = _contacts_closed(contacts, gates)
        if gap is None:
            problems.append(f"only one {cut} on the ring")
        elif not closed:
            limit = 2 * math.ceil(CONTACT_GROWTH * gap - 1e-9) * dbu
            problems.append(f"{cut} along the ring is broken by a gap above {_um(limit)} um "
                            f"(median gap {_um(gap * dbu)} um)")
        else:
            notes.append(f"{contacts.count()} {cut} at median gap {_um(gap * dbu)} um")

    # Ring net
    tap_net = extraction.net_at("tap", _interior_point(polygon))
    if ring_net not in extraction.nets_by_name:
        problems.append(extraction.no_label_reason(ring_net))
    elif tap_net not in extraction.nets_by_name[ring_net]:
        problems.append(f"the ring is on {extraction.net_label(tap_net)}, not {ring_net}")
    for metal_ring in metal_rings:
        if extraction.net_at(kit.ring_metal, _interior_point(metal_ring)) != tap_net:
            problems.append(f"the {kit.ring_metal} ring is not on the net of the tap ring")
            break
    return problems, notes


def _check_ring(extraction, pair_units, ring_net):
    if not pair_units:
        return False, "no pair devices were found to enclose"
    gates = db.Region()
    for unit in pair_units:
        gates += unit.gate
    tap = extraction.flat[extraction.kit.substrate_tap]
    if tap.is_empty():
        return False, "no substrate tap in the cell"
    rings = _enclosing_rings(tap, gates)
    if not rings:
        closed = sum(1 for polygon in tap.merged().each() if polygon.holes())
        if not closed:
            return False, "the substrate tap forms no closed ring"
        return False, (f"none of the {closed} closed substrate tap rings encloses all "
                       f"{len(pair_units)} pair gates")

    # Any one complete ring will do. Nested rings are tried innermost first
    # and the report names the problems of the one that came closest.
    outcomes = []
    for polygon in sorted(rings, key=lambda p: p.area()):
        problems, notes = _ring_problems(extraction, polygon, gates, ring_net)
        if not problems:
            return True, (f"tap, {extraction.kit.ring_metal} and contacts closed around "
                          f"{len(pair_units)} pair gates on {ring_net} ({', '.join(notes)})")
        outcomes.append(problems)
    return False, "; ".join(min(outcomes, key=len))


# Check

def _pair_spec(pair):
    try:
        name = str(pair["name"])
        gates = [str(gate) for gate in pair["gates"]]
    except (KeyError, TypeError):
        raise CheckError(f"pair {pair!r} needs a name and two gates") from None
    if len(gates) != 2:
        raise CheckError(f"pair {name} needs two gates, not {len(gates)}")
    return name, gates


def check_layout(gds_path, kit, cell, pairs, dummy_net, ring_net):
    """Checks the pairs and the guard ring of one cell and returns a Result."""
    result = Result()
    try:
        kit_layers = kit_by_name(kit)
        specs = [_pair_spec(pair) for pair in pairs or []]
        if not specs:
            raise CheckError("no pairs given")
        layout, top = _read_layout(gds_path, cell)
        extraction = Extraction(layout, top, kit_layers)
    except (CheckError, UnknownKit) as error:
        result.items.append(Item("input", False, str(error)))
        return result

    if not extraction.units:
        result.items.append(Item("devices", False, f"no transistors extracted from {cell}"))

    enclosed = []
    for name, (drive, reference) in specs:
        try:
            drive_units, reference_units = _find_pair(extraction, drive, reference)
        except CheckError as error:
            result.items.append(Item(f"{name} devices", False, str(error)))
            for part in ("centroid", "dummies"):
                result.items.append(Item(f"{name} {part}", False, "not checked, the pair was not found"))
            continue
        result.items.append(Item(
            f"{name} devices", True,
            f"{len(drive_units)} {drive} and {len(reference_units)} {reference} units of "
            f"{_size_text(reference_units[0])}"))
        result.items.append(Item(f"{name} centroid",
                                 *_check_centroid(drive, reference, drive_units, reference_units)))
        pair_units = drive_units + reference_units
        result.items.append(Item(f"{name} dummies", *_check_dummies(extraction, pair_units, dummy_net)))
        enclosed += pair_units

    result.items.append(Item("guard ring", *_check_ring(extraction, enclosed, ring_net)))
    return result


# Command line

def _key(data, path, design):
    node = data
    for depth, key in enumerate(path):
        if not isinstance(node, dict) or key not in node:
            raise CheckError(f"{design} has no key {'.'.join(path[:depth + 1])}")
        node = node[key]
    return node


def design_inputs(design, block):
    try:
        data = yaml.safe_load(Path(design).read_text())
    except OSError as error:
        raise CheckError(f"cannot read {design}: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise CheckError(f"cannot parse {design}: {error}") from None
    section = (block, "layout_check")
    return {
        "kit": _key(data, ("kit",), design),
        "pairs": _key(data, section + ("pairs",), design),
        "dummy_net": _key(data, section + ("dummy_net",), design),
        "ring_net": _key(data, section + ("ring_net",), design),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ellfoldsize.layout.check",
                                     description="Check input pairs and guard ring of a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--design", required=True, help="design YAML, for example designs/sky130.yaml")
    parser.add_argument("--block", required=True, help="block key in the design, for example three_level_amp")
    parser.add_argument("--cell", help="top cell name (default: the block name)")
    args = parser.parse_args(argv)

    try:
        inputs = design_inputs(args.design, args.block)
        result = check_layout(args.gds, cell=args.cell or args.block, **inputs)
    except CheckError as error:
        result = Result([Item("design", False, str(error))])
    except Exception as error:
        # A crash is a failed check, never a silent pass
        traceback.print_exc()
        result = Result([Item("check", False, f"crashed: {error}")])

    for line in result.lines():
        print(line)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
