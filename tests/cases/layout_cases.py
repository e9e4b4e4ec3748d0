"""Synthetic SKY130 amplifier cells for the layout check tests."""

import copy

import klayout.db as db

CELL = "three_level_amp"

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
}

# Device drawing in nm
SOURCE_DRAIN = 500
DIFF_SPACE = 300
POLY_EXTENSION = 130
PAD = 330
CONTACT = 170
STUB = 170
TRACK = 200
TRACK_PITCH = 500
VIA = 150

# Guard ring drawing in nm
RING_WIDTH = 410
LICON_PITCH = 340
MCON_PITCH = 360
RING_MARGIN = 1500

# Rows as in the real cell: A is a VIN unit, B a reference unit, D a dummy,
# X a device on BIAS of the unit size. A lower-case b or d is drawn 5 nm wider.
ROWS = [
    {"name": "bottom", "w": 10000, "l": 500, "sequence": "DABBAD",
     "gates": ("VIN", "REF2"), "source": "S0", "drains": ("SR", "SL")},
    {"name": "lower", "w": 16000, "l": 150, "sequence": "DABABABAABABABAD",
     "gates": ("VIN", "REF1"), "source": "SL", "drains": ("OUTA", "OUTB")},
    {"name": "upper", "w": 16000, "l": 150, "sequence": "DBABABABBABABABD",
     "gates": ("VIN", "REF3"), "source": "SR", "drains": ("OUTA", "OUTB")},
]

RING = {"margin": 0, "rows": None, "missing": None, "cut": None, "label": "VSS", "joined": True,
        "layers": ("tap", "li1", "met1"), "cuts": ("licon", "mcon")}

LAYOUT_CHECK = {
    "pairs": [{"name": row["name"], "gates": list(row["gates"])} for row in ROWS],
    "dummy_net": "VSS",
    "ring_net": "VSS",
}


def rows(**changes):
    """Copy of ROWS with the given row fields replaced, as name={field: value}."""
    result = copy.deepcopy(ROWS)
    for row in result:
        row.update(changes.get(row["name"], {}))
    return result


def ring(**changes):
    result = dict(RING)
    result.update(changes)
    return result


class AmpCell:
    def __init__(self, rows, rings, unlabelled=()):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.rings = rings
        self.unlabelled = set(unlabelled)
        self.tracks = {}
        self.row_boxes = []
        self.joined = False

        y = 0
        for row in rows:
            y = self._row(row, y)
        self._finish_tracks()
        for ring_spec in rings:
            self._ring(ring_spec)
        self._labels()

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layers[layer]).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + size - half, y + size - half)

    # Devices

    def _row(self, row, y):
        gate_nets = {*row["gates"], "VSS"}
        if "X" in row["sequence"]:
            gate_nets.add("BIAS")
        gate_nets = sorted(gate_nets)
        sd_nets = sorted({row["source"], *row["drains"], "VSS"})
        sd_tracks = {net: y + index * TRACK_PITCH for index, net in enumerate(sd_nets)}
        diff_bottom = y + len(sd_nets) * TRACK_PITCH + 500
        gate_base = diff_bottom + row["w"] + POLY_EXTENSION + PAD + 700
        gate_tracks = {net: gate_base + index * TRACK_PITCH for index, net in enumerate(gate_nets)}

        pitch = 2 * SOURCE_DRAIN + row["l"] + DIFF_SPACE
        shifts = row.get("shift", {})
        x = 0
        index = 0
        for kind in row["sequence"]:
            width = row["w"]
            if kind in "ABb":
                side = 0 if kind == "A" else 1
                gate, drain, source = row["gates"][side], row["drains"][side], row["source"]
                width += 5 if kind == "b" else 0
            elif kind in "Dd":
                gate = drain = source = "VSS"
                width += 5 if kind == "d" else 0
            elif kind == "X":
                gate, drain, source = "BIAS", "VSS", "VSS"
            else:
                raise ValueError(f"unknown device kind {kind!r}")
            dx, dy = shifts.get(index, (0, 0))
            self._device(x + dx, diff_bottom + dy, width, row["l"], (gate, gate_tracks[gate]),
                         (source, sd_tracks[source]), (drain, sd_tracks[drain]))
            x += pitch
            index += 1

        top = gate_tracks[gate_nets[-1]] + TRACK_PITCH
        self.row_boxes.append(db.Box(0, y, x, top))
        return top + 1500

    def _device(self, x, y, w, l, gate, source, drain):
        diff_right = x + 2 * SOURCE_DRAIN + l
        self.box("diff", x, y, diff_right, y + w)
        self.box("nsdm", x - 125, y - 125, diff_right + 125, y + w + 125)

        gate_left = x + SOURCE_DRAIN
        gate_x = gate_left + l // 2
        pad_y = y + w + POLY_EXTENSION + PAD // 2
        self.box("poly", gate_left, y - POLY_EXTENSION, gate_left + l, y + w + POLY_EXTENSION)
        self.square("poly", gate_x, pad_y, PAD)
        self._contact_stack(gate_x, pad_y, gate)

        middle = y + w // 2
        self._contact_stack(x + SOURCE_DRAIN // 2, middle, source)
        self._contact_stack(diff_right - SOURCE_DRAIN // 2, middle, drain)

    def _contact_stack(self, x, y, terminal):
        net, track = terminal
        self.tracks.setdefault(terminal, []).append(x)
        self.square("licon", x, y, CONTACT)
        self.square("li1", x, y, PAD)
        self.square("mcon", x, y, CONTACT)
        low, high = sorted((y, track))
        self.box("met1", x - STUB // 2, low - STUB // 2, x + STUB // 2, high + STUB // 2)
        self.square("via", x, track, VIA)

    # Routing

    def _finish_tracks(self):
        right = max(box.right for box in self.row_boxes) + 1000
        by_net = {}
        for (net, track), xs in sorted(self.tracks.items()):
            by_net.setdefault(net, []).append((track, xs))

        # Nets on several tracks are joined by a met3 column at the right
        self.columns = {}
        for net, tracks in sorted(by_net.items()):
            if len(tracks) > 1:
                self.columns[net] = right + 600 * len(self.columns)
        self.inner_right = right + 600 * len(self.columns)
        self.inner_left = -1000

        self.track_boxes = {}
        for net, tracks in by_net.items():
            for track, xs in tracks:
                left, stop = min(xs) - TRACK // 2, max(xs) + TRACK // 2
                if net in self.columns:
                    stop = self.columns[net] + TRACK // 2
                    self.square("via2", self.columns[net], track, TRACK)
                self.box("met2", left, track - TRACK // 2, stop, track + TRACK // 2)
                self.track_boxes.setdefault(net, []).append(db.Box(left, track - TRACK // 2, stop, track + TRACK // 2))
            if net in self.columns:
                ys = [track for track, _ in tracks]
                x = self.columns[net]
                self.box("met3", x - TRACK // 2, min(ys) - TRACK // 2, x + TRACK // 2, max(ys) + TRACK // 2)

    # Guard ring

    def _ring(self, spec):
        enclosed = self.row_boxes if spec["rows"] is None else [self.row_boxes[i] for i in spec["rows"]]
        bottom = min(box.bottom for box in enclosed)
        top = max(box.top for box in enclosed)
        margin = RING_MARGIN + spec["margin"]
        outer = db.Box(self.inner_left - margin - RING_WIDTH, bottom - margin - RING_WIDTH,
                       self.inner_right + margin + RING_WIDTH, top + margin + RING_WIDTH)
        inner = outer.enlarged(-RING_WIDTH, -RING_WIDTH)
        bars = [
            db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top),
        ]
        cut = spec["cut"]
        for layer in spec["layers"]:
            region = db.Region()
            for bar in bars:
                region.insert(bar)
            if cut and layer in cut["layers"]:
                region -= db.Region(self._cut_box(bars[0], cut["at"]))
            self.cell.shapes(self.layers[layer]).insert(region)
        psdm = db.Region()
        for bar in bars:
            psdm.insert(bar.enlarged(125, 125))
        self.cell.shapes(self.layers["psdm"]).insert(psdm.merged())

        for cut_layer, pitch in (("licon", LICON_PITCH), ("mcon", MCON_PITCH)):
            if cut_layer not in spec["cuts"]:
                continue
            for bar_index, bar in enumerate(bars):
                centres = self._contact_row(bar, pitch)
                missing = spec["missing"]
                if missing and missing["layer"] == cut_layer and bar_index == missing.get("bar", 0):
                    # Drop one contact and pull its next neighbour back by shift
                    index = missing["index"]
                    x, y = centres[index + 1]
                    shift = missing.get("shift", 0)
                    centres[index + 1] = (x - shift, y) if bar_index < 2 else (x, y - shift)
                    del centres[index]
                for x, y in centres:
                    if cut and bar_index == 0 and self._cut_box(bar, cut["at"]).contains(db.Point(x, y)):
                        continue
                    self.square(cut_layer, x, y, CONTACT)

        # The VSS tracks run out to the left bar, so the dummies and the ring share a net
        if spec is not self.rings[0]:
            return
        self.ring_label_at = (bars[2].center().x, bars[2].center().y)
        self.ring_label = spec["label"]
        self.joined = spec["joined"]
        if spec["joined"]:
            x = outer.left + RING_WIDTH // 2
            for track in self.track_boxes.get("VSS", []):
                self.box("met2", x - TRACK // 2, track.bottom, track.left, track.top)
                self.square("via", x, track.center().y, VIA)

    @staticmethod
    def _contact_row(bar, pitch):
        """Contact centres along a bar, centred in it as Magic places an array."""
        horizontal = bar.width() >= bar.height()
        length = bar.width() if horizontal else bar.height()
        count = (length - CONTACT) // pitch + 1
        start = (length - CONTACT - (count - 1) * pitch) // 2 + CONTACT // 2
        if horizontal:
            return [(bar.left + start + i * pitch, bar.center().y) for i in range(count)]
        return [(bar.center().x, bar.bottom + start + i * pitch) for i in range(count)]

    @staticmethod
    def _cut_box(bar, at):
        x = bar.left + int(at * bar.width())
        return db.Box(x - CONTACT // 2, bar.bottom - 10, x + CONTACT - CONTACT // 2, bar.top + 10)

    # Labels

    def _labels(self):
        for net, boxes in sorted(self.track_boxes.items()):
            if net in self.unlabelled or (net == "VSS" and self.rings and self.joined):
                continue
            box = boxes[0]
            x, y = box.left + 100, box.center().y
            self.cell.shapes(self.layers["met2_label"]).insert(db.Text(net, x, y))
            self.box("met2_pin", x - 50, y - 50, x + 50, y + 50)
        if self.rings and self.ring_label not in self.unlabelled:
            x, y = self.ring_label_at
            self.cell.shapes(self.layers["met1_label"]).insert(db.Text(self.ring_label, x, y))
            self.box("met1_pin", x - 100, y - 100, x + 100, y + 100)

    def write(self, path):
        self.layout.write(str(path))
        return path


def build_amp(path, rows=None, rings=None, unlabelled=()):
    """Writes the cell to path and returns path. rings=[] leaves the guard ring out."""
    rows = ROWS if rows is None else rows
    rings = [RING] if rings is None else rings
    return AmpCell(rows, rings, unlabelled).write(path)
