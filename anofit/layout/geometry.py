# Layout geometry

from collections import defaultdict
from dataclasses import dataclass, field

UNIT = 200  # Magic internal units per um (sky130A, magscale 1 2)


def u(um):
    return int(round(um * UNIT))


# Rules and pitches, in internal units
VIA1 = u(0.26)
VIA2 = u(0.28)
TRACK_W = u(0.26)
SLOT = u(0.42)
SLOT_EDGE = u(0.15)
PAIR_SLOT = u(0.80)
M3_W = u(0.40)
M3_PITCH = u(0.80)
STUB_W = u(0.26)
DEV_SPACE = u(0.45)
STEP_SPACE = u(1.10)
HVI_LEAST = u(0.47)
RAIL_H = u(0.60)
TAP_GAP = u(0.45)
# Under slots keep 0.04 um more than the over pitch, because Magic pads a via1's metal2 by up to 0.01 um to one side
UNDER_SLOT = u(0.46)
UNDER_EDGE = UNDER_SLOT - SLOT_EDGE
NWELL_MARGIN = u(0.40)
WELL_GAP = u(1.40)
TRACK_GAP = u(0.30)
RING_W = u(0.60)
ROW_MARGIN = u(0.60)


@dataclass
class Shape:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    # the net that the shape carries, where the code that draws it knows one; the wiring model reads it
    net: str = ""


@dataclass
class Cell:
    """Geometry of one generated device, in its own coordinates."""

    key: tuple
    name: str = ""
    box: tuple = (0, 0, 0, 0)
    diff: tuple = (0, 0)
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    @property
    def width(self):
        return self.box[2] - self.box[0]


@dataclass
class Placed:
    name: str
    cell: Cell
    x: int
    y: int
    drain: str = ""
    gate: str = ""
    source: str = ""
    swapped: bool = False

    def strip(self, index):
        x0, y0, x1, y1 = self.cell.strips[index]
        return (x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y)

    def strip_nets(self):
        for index in range(len(self.cell.strips)):
            yield index, self.source if (index % 2 == 0) != self.swapped else self.drain

    def gate_span(self):
        boxes = [(x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y) for x0, y0, x1, y1 in self.cell.gates]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    @property
    def left(self):
        return self.x + self.cell.box[0]

    @property
    def right(self):
        return self.x + self.cell.box[2]


@dataclass
class Track:
    """A horizontal metal2 wire of one net in one slot group."""

    net: str
    group: str
    y: int = 0
    x0: int = 0
    x1: int = 0
    slots: tuple = ()
    points: list = field(default_factory=list)
    fixed: bool = False
    columns: list = field(default_factory=list)
    # the height that the track's gate stubs reach: above the track where a nest of mirrored pairs asks for it
    reach: int = 0


class Drawing:
    def __init__(self):
        self.shapes = []
        self.labels = []
        self.instances = []

    def rect(self, layer, x0, y0, x1, y1, net=""):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.shapes.append(Shape(layer, x0, y0, x1, y1, net))

    def via1(self, x, y, net=""):
        half = VIA1 // 2
        self.rect("m1", x - half, y - half - u(0.04), x + half, y + half + u(0.04), net)
        self.rect("via1", x - half, y - half, x + half, y + half, net)

    def via2(self, x, y, net=""):
        half = VIA2 // 2
        self.rect("m2", x - half - u(0.05), y - half, x + half + u(0.05), y + half, net)
        self.rect("via2", x - half, y - half, x + half, y + half, net)


class Layout:
    """What a floorplan has placed so far: shapes, devices, tracks, columns and supply rails.

    devices maps a transistor's name to (kind, drain, gate, source); mirrored maps a net to its mirror net and
    the block whose centre is the axis, both ways."""

    def __init__(self, devices, mirrored=None):
        self.devices = devices
        self.mirrored = {}
        for first, (second, block) in (mirrored or {}).items():
            self.mirrored[first] = (second, block)
            self.mirrored[second] = (first, block)
        self.drawing = Drawing()
        self.placed = []
        self.tracks = []
        self.columns = defaultdict(list)
        self.ties = defaultdict(list)
        self.rails = defaultdict(list)
        self.group_band = {}
        self.channel_centre = ()

    def partner(self, net):
        return self.mirrored.get(net, (None, None))

    def band_of(self, track):
        group = track.group.split(".")[0]
        return self.group_band.get(group, group)

    def kind(self, name):
        if name not in self.devices:
            raise KeyError(name)
        return self.devices[name][0]
