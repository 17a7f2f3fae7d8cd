"""Layout primitives, written as Magic Tcl that places the kit's devices with Magic's own IHP generators."""

from dataclasses import dataclass, field

GRID = 0.005
ROUTE = 0.6           # um, width of Metal2 and Metal3 routes
RING = 0.5            # um, square of the Metal1 pad under a via on a thin ring
VIA_INSET = 0.06      # um, a via area inside its metals
ISOLATION_RING = 1.05     # um, NWell ring of an isolbox, as the kit's PCell draws it
ISOLATION_OVERLAP = 0.65  # um, of the ring over nBuLay; nmosi.d asks 0.62
TRUNK_GAP = 0.8           # um, from the end of a finger to its trunk
TRUNK_METALS = ("m2", "m3", "m4", "m5")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty {self.layer} rectangle {self.x1} {self.y1} {self.x2} {self.y2}")

    def moved(self, dx, dy):
        return Rect(self.layer, snap(self.x1 + dx), snap(self.y1 + dy), snap(self.x2 + dx), snap(self.y2 + dy))

    @property
    def centre(self):
        return snap((self.x1 + self.x2) / 2), snap((self.y1 + self.y2) / 2)


def rect(layer, x1, y1, x2, y2):
    return Rect(layer, snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def around(layer, x, y, half):
    return rect(layer, x - half, y - half, x + half, y + half)


def via(lower, upper, x1, y1, x2, y2):
    """A via area with its two metals. Magic fills the area with cuts on GDS output."""
    cut = {("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3", ("m4", "m5"): "via4"}[lower, upper]
    return [rect(lower, x1, y1, x2, y2), rect(upper, x1, y1, x2, y2),
            rect(cut, x1 + VIA_INSET, y1 + VIA_INSET, x2 - VIA_INSET, y2 - VIA_INSET)]


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    x: float
    y: float


@dataclass
class Drawing:
    """What a cell's Tcl paints and labels, in um, with the ports' pads for the level above."""

    name: str
    box: tuple = (0.0, 0.0, 0.0, 0.0)
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pads: dict = field(default_factory=dict)
    lines: list = field(default_factory=list)   # Tcl of generated devices and rings

    def add(self, *shapes):
        for shape in shapes:
            if isinstance(shape, list):
                self.rects.extend(shape)
            else:
                self.rects.append(shape)


def tcl_box(x1, y1, x2, y2):
    return f"box {snap(x1)}um {snap(y1)}um {snap(x2)}um {snap(y2)}um"


@dataclass(frozen=True)
class SwitchPlan:
    """Places of an isolated switch, in um about the centre of its transistor."""

    finger_width: float
    fingers: int
    length: float
    trunk_width: float
    resistor_width: float
    resistor_length: float
    isolation_gap: float
    guard_gap: float

    @property
    def pitch(self):
        # Magic's generator sets fingers at the gate length plus contact and spacing
        return snap(self.length + 0.38)

    @property
    def half(self):
        return snap(self.fingers * self.pitch / 2)

    @property
    def contact_x(self):
        return [snap(-self.half + k * self.pitch) for k in range(self.fingers + 1)]

    @property
    def trunks(self):
        """y ranges of the drain trunk below the transistor and the source trunk above it."""
        near = snap(self.finger_width / 2 + TRUNK_GAP)
        far = snap(near + self.trunk_width)
        return (-far, -near), (near, far)

    @property
    def gate_via(self):
        """x range of the gate's Via1, left of the transistor, where no stripe runs."""
        return snap(-self.half - 1.5), snap(-self.half - 0.6)

    @property
    def body_ring(self):
        """Centre line of the body ring."""
        far = self.trunks[1][1]
        return snap(-self.half - 2.3), snap(-far - 0.8), snap(self.half + 2.3), snap(far + 0.8)

    @property
    def buried_layer(self):
        x1, y1, x2, y2 = self.body_ring
        g = self.isolation_gap
        return snap(x1 - g), snap(y1 - g), snap(x2 + g), snap(y2 + g)

    @property
    def isolation(self):
        """Outer edge of the NWell ring, which is the isolbox's size."""
        x1, y1, x2, y2 = self.buried_layer
        o = ISOLATION_RING - ISOLATION_OVERLAP
        return snap(x1 - o), snap(y1 - o), snap(x2 + o), snap(y2 + o)

    @property
    def isolation_tap(self):
        """Centre line of the n+ tap ring in the NWell ring."""
        x1, y1, x2, y2 = self.isolation
        h = ISOLATION_RING / 2
        return snap(x1 + h), snap(y1 + h), snap(x2 - h), snap(y2 - h)

    @property
    def isolbox_size(self):
        x1, y1, x2, y2 = self.isolation
        return snap(x2 - x1), snap(y2 - y1)

    @property
    def resistor_end(self):
        """x of the body resistor's terminals, which lie on y = resistor_y."""
        return snap(self.resistor_length / 2 + 0.24)

    @property
    def resistor_y(self):
        return snap(self.isolation[1] - self.guard_gap - 0.45)

    @property
    def jog_y(self):
        return snap(self.isolation[1] - self.guard_gap / 2)

    @property
    def source_column(self):
        return snap(max(self.isolation[2] + self.guard_gap / 2, self.resistor_end))

    @property
    def guard_ring(self):
        """Centre line of the substrate guard ring."""
        x1, y1, x2, y2 = self.isolation
        g = self.guard_gap
        left = min(x1, -self.resistor_end - 0.5) - g
        right = max(x2, self.resistor_end + 0.5, self.source_column + ROUTE / 2) + g
        bottom = self.resistor_y - 0.45 - g
        return snap(left), snap(bottom), snap(right), snap(y2 + g)


def plan(description, switch):
    return SwitchPlan(switch.finger_width, switch.fingers, switch.length, switch.trunk_width,
                      description.body_resistor.width, description.body_resistor.length,
                      description.isolation_gap, description.guard_gap)


def isolated_switch(description, name, switch):
    p = plan(description, switch)
    d = Drawing(name)
    w = p.finger_width / 2
    gx1, gy1, gx2, gy2 = p.guard_ring
    edge = 0.6  # pads reach past the guard ring by this much
    d.box = (snap(gx1 - edge), snap(gy1 - 0.25), snap(gx2 + edge), snap(gy2 + edge))

    # transistor and body resistor
    d.lines += [
        f"set nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w {p.finger_width} l {p.length} nf {p.fingers} "
        "guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]",
        f"set rbody [magic::gencell_makecell sg13g2::rhigh w {p.resistor_width} l {p.resistor_length} "
        "bar 0 guard 0 doports 0]",
        f"load {name}",
        "box 0um 0um 0um 0um",
        "getcell $nmos child 0 0",
        "identify m1",
        f"expect_box m1 {snap(-p.half - 0.15)} {snap(-w - 0.37)} {snap(p.half + 0.15)} {snap(w + 0.37)}",
        f"box 0um {p.resistor_y}um 0um {p.resistor_y}um",
        "getcell $rbody 90 child 0 0",
        "identify rbody",
    ]

    # Each contact stripe carries its own Metal2 and Metal3 stripe, drains down to the drain trunk and sources
    # up to the source trunk, so that no strap collects a whole switch's current in the active area. The vias
    # stay 0.05 um or more inside the ends of the stripes (V1.c1).
    (dy1, dy2), (sy1, sy2) = p.trunks
    end = snap(w - 0.07 - 0.125)
    for k, x in enumerate(p.contact_x):
        for cut in ("via1", "via2"):
            d.add(rect(cut, x - 0.125, -end, x + 0.125, end))
        y1, y2 = (dy2 - 0.1, w - 0.07) if k % 2 == 0 else (-w + 0.07, sy1 + 0.1)
        d.add(rect("m2", x - 0.13, y1, x + 0.13, y2), rect("m3", x - 0.13, y1, x + 0.13, y2))

    # trunks on Metal2 to Metal5, each out to its pad
    span = (snap(-p.half - 0.13), snap(p.half + 0.13))
    for metal in TRUNK_METALS:
        d.add(rect(metal, gx1 - edge, dy1, span[1], dy2), rect(metal, span[0], sy1, gx2 + edge, sy2))
    for y1, y2 in p.trunks:
        for lower, upper in zip(TRUNK_METALS, TRUNK_METALS[1:]):
            d.add(via(lower, upper, span[0], y1, span[1], y2))
    d.pads["d"] = rect("m2", gx1 - edge, dy1, gx1 - edge + ROUTE, dy2)
    d.pads["s"] = rect("m2", gx2 + edge - ROUTE, sy1, gx2 + edge, sy2)

    # gate: Metal1 over both gate buses, up on Metal2 left of the source trunk
    gv1, gv2 = p.gate_via
    d.add(rect("m1", -p.half, -w - 0.45, p.half, -w - 0.14))
    d.add(rect("m1", gv1, w + 0.14, p.half, w + 0.7))
    d.add(via("m1", "m2", gv1, w + 0.3, gv2, w + 0.7))
    d.add(rect("m2", gv1, w + 0.3, gv2, gy2 + edge))
    d.pads["g"] = rect("m2", gv1, gy2 + edge - ROUTE, gv2, gy2 + edge)

    # body ring, isolation ring and guard ring from the kit's generators
    bx1, by1, bx2, by2 = p.body_ring
    ix1, iy1, ix2, iy2 = p.isolation
    tx1, ty1, tx2, ty2 = p.isolation_tap
    d.add(rect("dnwell", *p.buried_layer), rect("nwell", ix1, iy1, ix2, iy1 + ISOLATION_RING),
          rect("nwell", ix1, iy2 - ISOLATION_RING, ix2, iy2), rect("nwell", ix1, iy1, ix1 + ISOLATION_RING, iy2),
          rect("nwell", ix2 - ISOLATION_RING, iy1, ix2, iy2))
    d.lines += [tcl_box(bx1, by1, bx2, by2), "sg13g2::guard_ring_draw psc psd",
                tcl_box(tx1, ty1, tx2, ty2), "sg13g2::guard_ring_draw nsc nsd",
                tcl_box(gx1, gy1, gx2, gy2), "sg13g2::guard_ring_draw psc psd"]

    # body to the resistor's left end
    xb = snap(-p.half / 2 if p.half > 2 else 0.0)
    r = ROUTE / 2
    d.add(around("m1", xb, by1, RING / 2), via("m1", "m2", xb - 0.25, by1 - 0.25, xb + 0.25, by1 + 0.25))
    d.add(rect("m2", xb - r, p.jog_y - r, xb + r, by1 + 0.25),
          rect("m2", min(xb, -p.resistor_end) - r, p.jog_y - r, max(xb, -p.resistor_end) + r, p.jog_y + r),
          rect("m2", -p.resistor_end - 0.185, p.resistor_y - 0.18, -p.resistor_end + 0.185, p.jog_y + r))

    # resistor's right end to the source trunk
    xs = p.source_column
    d.add(rect("m2", p.resistor_end - 0.185, p.resistor_y - 0.18, p.resistor_end + 0.185, p.jog_y + r),
          rect("m2", p.resistor_end - r, p.jog_y - r, xs + r, p.jog_y + r),
          rect("m2", xs - r, p.jog_y - r, xs + r, sy2))

    # isolation well up to the top edge, right of the gate
    xw = snap(min(max(p.half, 1.6), tx2 - 1.0))
    d.add(around("m1", xw, ty2, RING / 2), via("m1", "m2", xw - 0.25, ty2 - 0.25, xw + 0.25, ty2 + 0.25))
    d.add(rect("m2", xw - r, ty2 - 0.25, xw + r, gy2 + edge))
    d.pads["w"] = rect("m2", xw - r, gy2 + edge - ROUTE, xw + r, gy2 + edge)

    # substrate on the guard ring's left edge
    d.pads["sub"] = rect("m1", gx1 - 0.08, (gy1 + gy2) / 2 - 0.5, gx1 + 0.08, (gy1 + gy2) / 2 + 0.5)

    for port in ("d", "g", "s", "w"):
        x, y = d.pads[port].centre
        d.labels.append(Label(port, "m2", x, y))
    d.labels.append(Label("sub", "m1", gx1, snap((gy1 + gy2) / 2)))
    return d


def stacked_pair(name, top, bottom):
    """The top switch on the left, the bottom one on the right, joined at int between them."""
    d = Drawing(name)
    gap = 2.0
    tx1, ty1, tx2, ty2 = top.box
    bx1, by1, bx2, by2 = bottom.box
    # both cells stand on one bottom line
    top_at = (0.0, 0.0)
    bottom_at = (snap(tx2 + gap - bx1), snap(ty1 - by1))

    def pad(child, at, port):
        return child.pads[port].moved(*at)

    d.lines += [f"load {name}"]
    for child, at, instance in ((top, top_at, "xtop"), (bottom, bottom_at, "xbottom")):
        d.lines += [f"box {at[0]}um {at[1]}um {at[0]}um {at[1]}um", f"getcell {child.name} child 0 0",
                    f"identify {instance}"]

    r = ROUTE / 2
    # int: top source to bottom drain, in the gap
    ts, bd = pad(top, top_at, "s"), pad(bottom, bottom_at, "d")
    xi = snap(tx2 + gap / 2)
    for metal in TRUNK_METALS:
        d.add(rect(metal, ts.x2 - 0.01, min(ts.y1, bd.y1), bd.x1 + 0.01, max(ts.y2, bd.y2)))

    # top well to int, over the top of the gap
    tw = pad(top, top_at, "w")
    ceiling = snap(max(ty2, by2 + bottom_at[1]) + 1.0)
    d.add(rect("m2", tw.x1, tw.y1, tw.x2, ceiling), rect("m2", tw.x1, ceiling - ROUTE, xi + r, ceiling),
          rect("m2", xi - r, max(ts.y2, bd.y2) - 0.01, xi + r, ceiling))

    # vg_top on Metal3: the top gate and the bottom well
    tg, bw = pad(top, top_at, "g"), pad(bottom, bottom_at, "w")
    rail = snap(ceiling + 1.5)
    for one in (tg, bw):
        d.add(rect("m2", one.x1, one.y1, one.x2, rail + r), via("m2", "m3", one.x1, rail - r, one.x2, rail + r))
    d.add(rect("m3", tg.x1, rail - r, bw.x2, rail + r))

    # substrate: both guard rings joined, and tied to vss where the bottom source crosses its guard ring
    floor = snap(ty1 + 0.25)
    d.add(rect("m1", tx1 + 0.6, floor - 0.08, bx2 + bottom_at[0] - 0.6, floor + 0.08))
    bs = pad(bottom, bottom_at, "s")
    ring = snap(bs.x2 - 0.6)
    d.add(via("m1", "m2", ring - 0.4, bs.y1, ring + 0.4, bs.y2))

    d.box = (tx1, min(ty1, by1 + bottom_at[1]), bx2 + bottom_at[0], rail + 1.0)
    for port, shape, layer in (("d", pad(top, top_at, "d"), "m2"), ("g", pad(bottom, bottom_at, "g"), "m2"),
                               ("vg_top", rect("m3", tg.x1, rail - r, bw.x2, rail + r), "m3"),
                               ("int", rect("m2", xi - r, bd.y1, xi + r, bd.y2), "m2"), ("vss", bs, "m2")):
        x, y = shape.centre
        d.labels.append(Label(port, layer, x, y))
    return d


def tcl(drawing, gds_path):
    """The Magic script that draws the cell and writes its GDS."""
    out = ["# Written by aquastack.layout; do not edit", "drc off", "locking disable",
           "proc expect_box {instance x1 y1 x2 y2} {",
           "    select cell $instance",
           "    set found [box values]",
           "    foreach a $found b [list $x1 $y1 $x2 $y2] {",
           "        if {abs($a - $b) > 0.003} {",
           "            puts stderr \"aquastack: $instance spans $found, expected $x1 $y1 $x2 $y2\"",
           "            exit 1",
           "        }",
           "    }",
           "    select clear",
           "}"]
    out += drawing.lines
    for shape in drawing.rects:
        out += [tcl_box(shape.x1, shape.y1, shape.x2, shape.y2), f"paint {shape.layer}"]
    # Magic keeps a label only on paint of the cell's own, so each port gets a dot of its metal.
    for label in drawing.labels:
        out += [tcl_box(label.x - 0.08, label.y - 0.08, label.x + 0.08, label.y + 0.08), f"paint {label.layer}",
                tcl_box(label.x, label.y, label.x, label.y), f"label {label.text} c {label.layer}", "port make"]
    out += ["select clear", "writeall force", f"gds write {gds_path}", "quit -noprompt", ""]
    return "\n".join(out)
