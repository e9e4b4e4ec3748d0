"""SKY130 backend: Magic Tcl that draws the placement with the kit's device generators."""

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ellfoldsize.layout.placement import DUMMY

# Geometry of the kit's generator for one finger, no guard ring and a top gate contact only.
# Taken from the ruleset in the kit's Magic Tcl (gate_to_diffcont, diff_extension, gate_to_polycont).
DIFF_EXTENSION = 0.29
GATE_TO_DIFF_CONTACT = 0.145
GATE_TO_POLY_CONTACT = 0.275
GATE_EXTENSION = 0.13
CONTACT = 0.17
POLY_SURROUND = 0.08
STRIP_HALF = 0.115
# The generator centres the device's bounding box on the box point.
CENTRE_SHIFT = (GATE_TO_POLY_CONTACT + CONTACT / 2 + POLY_SURROUND - GATE_EXTENSION) / 2

UNIT_SPACING = 0.42
VIA = 0.26
VIA_OVERHANG = 0.03
TRACK = VIA + 2 * VIA_OVERHANG
TRACK_PITCH = 0.7
GATE_TRACK_OFFSET = 0.9
ROW_GAP = 1.0
RING_WIDTH = 0.8
RING_MARGIN = 0.8
CONTACT_INSET = 0.15
CHANNEL_GAP = 0.7
CHANNEL_PITCH = 0.8
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    def tcl(self):
        return f"box {snap(self.x1)}um {snap(self.y1)}um {snap(self.x2)}um {snap(self.y2)}um"


class Drawing:
    """Collects Tcl for one cell and the unit cells it places."""

    def __init__(self, cell):
        self.cell = cell
        self.units = {}
        self.lines = []
        self.port_index = 0

    def paint(self, layer, box):
        self.lines += [box.tcl(), f"paint {layer}"]

    def device(self, model, x, y, w, l):
        # The kit's generator always draws at the origin of the cell being edited, so each
        # size becomes a unit cell of its own and is placed by its origin.
        name = f"{self.cell}_{model.split('__')[-1]}_w{w:g}_l{l:g}".replace(".", "p")
        self.units[name] = (model, w, l)
        self.lines += [f"box {snap(x)}um {snap(y)}um {snap(x)}um {snap(y)}um", f"getcell {name} child 0 0"]

    def port(self, net, layer, box):
        self.port_index += 1
        self.lines += [
            box.tcl(),
            f"label {net} FreeSans 0 0 0 0 c {layer}",
            f"port make {self.port_index}",
        ]

    def finish(self, gds):
        head = []
        for name, (model, w, l) in sorted(self.units.items()):
            head += [
                f"load {name} -silent",
                "box 0um 0um 0um 0um",
                f"set params [sky130::{model}_defaults]",
                f"dict set params w {w:g}",
                f"dict set params l {l:g}",
                "dict set params nf 1",
                "dict set params guard 0",
                "dict set params botc 0",
                f"sky130::{model}_draw $params",
                f"save {name}",
            ]
        head += [f"load {self.cell} -silent", "drc off", "box 0um 0um 0um 0um"]
        tail = [
            "drc on",
            "select top cell",
            "drc style drc(full)",
            "drc check",
            "drc catchup",
            'puts "magic drc count: [drc list count total]"',
            "save",
            f"gds write {gds}",
            "quit -noprompt",
        ]
        return "\n".join(head + self.lines + tail) + "\n"


def unit_width(unit):
    return unit.l + 2 * DIFF_EXTENSION


def strips(unit, x):
    """x of the left and right source/drain metal1 strips of a unit centred at x."""
    offset = unit.l / 2 + GATE_TO_DIFF_CONTACT
    return x - offset, x + offset


class Sky130Layout:
    def __init__(self, placement, model):
        self.placement = placement
        self.model = model
        self.tracks = {}
        self.rows = []
        self.drawing = Drawing(placement.cell)

    def build(self):
        self._place_rows()
        self._ring()
        start = self.ring_outer.x2 + CHANNEL_GAP + TRACK / 2
        self.channel_x = {net: start + CHANNEL_PITCH * index for index, net in enumerate(self.placement.channel_nets)}
        self._dummies()
        self._tracks_and_vias()
        self._channel()
        self._ports()
        return self.drawing

    def _place_rows(self):
        y = 0.0
        for row in self.placement.rows:
            if len({unit.w for unit in row.units}) != 1:
                raise ValueError(f"row {row.name}: every unit of a row must share one width")
            height = row.units[0].w
            widths = [unit_width(unit) for unit in row.units]
            span = sum(widths) + UNIT_SPACING * (len(widths) - 1)
            x = -span / 2
            centres = []
            for unit, width in zip(row.units, widths):
                centres.append(x + width / 2)
                x += width + UNIT_SPACING
            bottom = y
            gate_contact = bottom + height + GATE_TO_POLY_CONTACT
            sd_tracks = {net: bottom + height * (index + 1) / (len(row.diffusion_nets) + 1)
                         for index, net in enumerate(row.diffusion_nets)}
            gate_tracks = {net: gate_contact + GATE_TRACK_OFFSET + TRACK_PITCH * index
                           for index, net in enumerate(row.gate_nets)}
            top = max(gate_tracks.values()) + TRACK / 2
            self.rows.append(dict(row=row, centres=centres, bottom=bottom, height=height,
                                  gate_contact=gate_contact, sd_tracks=sd_tracks,
                                  gate_tracks=gate_tracks, top=top, left=-span / 2, right=span / 2))
            for unit, centre in zip(row.units, centres):
                # Every unit of a row shares its diffusion bottom, so the box point moves with w.
                self.drawing.device(self.model, centre, bottom + unit.w / 2 + CENTRE_SHIFT, unit.w, unit.l)
            y = top + ROW_GAP

        self.left = min(row["left"] for row in self.rows)
        self.right = max(row["right"] for row in self.rows)
        self.bottom = self.rows[0]["bottom"] - GATE_EXTENSION
        self.top = self.rows[-1]["top"]

    def _ring(self):
        inner = Box(self.left - RING_MARGIN, self.bottom - RING_MARGIN, self.right + RING_MARGIN, self.top + RING_MARGIN)
        outer = Box(inner.x1 - RING_WIDTH, inner.y1 - RING_WIDTH, inner.x2 + RING_WIDTH, inner.y2 + RING_WIDTH)
        self.ring_inner, self.ring_outer = inner, outer
        for layer in ("psd", "locali", "metal1"):
            for side in self._ring_sides(outer, 0, RING_WIDTH):
                self.drawing.paint(layer, side)

        # Tap contacts on the outer path, first-metal contacts on the inner one, so they never share a tile.
        for side in self._ring_sides(outer, CONTACT_INSET, CONTACT):
            self.drawing.paint("psc", side)
        for side in self._ring_sides(outer, RING_WIDTH - CONTACT_INSET - CONTACT, CONTACT):
            self.drawing.paint("mcon", side)

    @staticmethod
    def _ring_sides(outer, inset, width):
        x1, y1, x2, y2 = outer.x1 + inset, outer.y1 + inset, outer.x2 - inset, outer.y2 - inset
        return [
            Box(x1, y1, x2, y1 + width),
            Box(x1, y2 - width, x2, y2),
            Box(x1, y1, x1 + width, y2),
            Box(x2 - width, y1, x2, y2),
        ]

    def _dummies(self):
        for placed in self.rows:
            row = placed["row"]
            for unit, centre in zip(row.units, placed["centres"]):
                if not unit.dummy:
                    continue
                left_strip, right_strip = strips(unit, centre)
                to_left = centre < 0
                edge = self.ring_inner.x1 if to_left else self.ring_inner.x2
                far = right_strip + STRIP_HALF if to_left else left_strip - STRIP_HALF
                low, high = sorted((edge, far))
                tie = placed["bottom"] + min(0.6, unit.w / 3)
                self.drawing.paint("metal1", Box(low, tie - 0.15, high, tie + 0.15))
                gate = placed["gate_contact"]
                near = centre + 0.145 if to_left else centre - 0.145
                low, high = sorted((edge, near))
                self.drawing.paint("metal1", Box(low, gate - STRIP_HALF, high, gate + STRIP_HALF))

    def _via(self, x, y):
        self.drawing.paint("via1", Box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))

    def _tracks_and_vias(self):
        channel_x = self.channel_x
        port_end = max(channel_x.values()) + CHANNEL_PITCH if channel_x else self.ring_outer.x2 + CHANNEL_GAP
        self.track_spans = []
        for placed in self.rows:
            row = placed["row"]
            touches = {}
            for unit, centre in zip(row.units, placed["centres"]):
                if unit.dummy:
                    continue
                for net, x in zip((unit.left, unit.right), strips(unit, centre)):
                    y = placed["sd_tracks"][net]
                    self.drawing.paint("metal1", Box(x - VIA / 2, y - TRACK / 2, x + VIA / 2, y + TRACK / 2))
                    self._via(x, y)
                    touches.setdefault(net, []).append(x)
                y = placed["gate_tracks"][unit.gate]
                gate = placed["gate_contact"]
                self.drawing.paint("metal1", Box(centre - VIA / 2, gate - STRIP_HALF, centre + VIA / 2, y + TRACK / 2))
                self._via(centre, y)
                touches.setdefault(unit.gate, []).append(centre)

            for net, y in {**placed["sd_tracks"], **placed["gate_tracks"]}.items():
                xs = touches.get(net, [])
                if not xs:
                    raise ValueError(f"row {row.name}: track {net} reaches no device")
                if net == self.placement.ring_net:
                    ring_x = (self.ring_outer.x1 + self.ring_inner.x1) / 2
                    xs = xs + [ring_x]
                    self._via(ring_x, y)
                elif net in channel_x:
                    xs = xs + [channel_x[net]]
                    self._via(channel_x[net], y)
                elif net in self.placement.ports:
                    xs = xs + [port_end]
                x1, x2 = min(xs) - VIA / 2 - VIA_OVERHANG, max(xs) + VIA / 2 + VIA_OVERHANG
                self.drawing.paint("metal2", Box(x1, y - TRACK / 2, x2, y + TRACK / 2))
                self.track_spans.append((net, y, x1, x2))

    def _channel(self):
        for net, x in self.channel_x.items():
            ys = [y for name, y, _, _ in self.track_spans if name == net]
            if len(ys) < 2:
                raise ValueError(f"channel wire {net} joins fewer than two tracks")
            self.drawing.paint("metal1", Box(x - TRACK / 2, min(ys) - TRACK / 2, x + TRACK / 2, max(ys) + TRACK / 2))

    def _ports(self):
        ring = self.ring_outer
        for net in self.placement.ports:
            if net == self.placement.ring_net:
                self.drawing.port(net, "metal1", Box(ring.x1, ring.y1 + 1, ring.x1 + RING_WIDTH, ring.y1 + 1 + RING_WIDTH))
            elif net == self.placement.supply_net:
                # Nothing in the amplifier draws from VDD, but the port is kept for the block above.
                y = ring.y2 + 0.6
                rail = Box(ring.x1, y, ring.x2, y + TRACK)
                self.drawing.paint("metal2", rail)
                self.drawing.port(net, "metal2", rail)
            elif net in self.channel_x:
                x = self.channel_x[net]
                ys = [y for name, y, _, _ in self.track_spans if name == net]
                self.drawing.port(net, "metal1", Box(x - TRACK / 2, max(ys) - TRACK / 2, x + TRACK / 2, max(ys) + TRACK / 2))
            else:
                spans = [span for span in self.track_spans if span[0] == net]
                if len(spans) != 1:
                    raise ValueError(f"port {net} has {len(spans)} tracks, expected one")
                _, y, _, x2 = spans[0]
                self.drawing.port(net, "metal2", Box(x2 - TRACK, y - TRACK / 2, x2, y + TRACK / 2))


def write_script(placement, model, gds, script):
    script = Path(script)
    script.parent.mkdir(parents=True, exist_ok=True)
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    layout = Sky130Layout(placement, model)
    text = layout.build().finish(os.path.relpath(Path(gds).resolve(), script.parent.resolve()))
    script.write_text(text)
    return script


def run_magic(script, log):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    rc = Path(pdk, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not rc.is_file():
        raise RuntimeError(f"no Magic startup file at {rc}")
    script = Path(script)
    with open(log, "w") as handle:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                              cwd=script.parent, stdout=handle, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if done.returncode != 0 or "magic drc count" not in text:
        raise RuntimeError(f"Magic failed on {script} (exit {done.returncode}); see {log}")
    return text
