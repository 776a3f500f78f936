"""Binary-weighted metal-finger capacitor array with a dummy ring, over its bit switches."""

import itertools
from dataclasses import dataclass

from . import magic
from .guard_ring import draw_ring
from .magic import Box, Canvas, LayoutError, SizeError, column, row
from .nfet_switch import NfetSwitch

BITS = 6

# metal2 sidewall coupling of the kit's nominal Magic extraction style, in
# aF for one um of facing edges, divided by (spacing + offset)
SIDEWALL_AF = 50.0
SIDEWALL_OFFSET_UM = 0.3

PIECE = 28
TRACK_GAP = 28
STUB = 28
CONTACT_REACH = 29
DUMMY_CLEARANCE = 1000
RING_GAP = 100
SWITCH_TRACK = 220
RING_MARGIN = 60


def row_roles(order, edge_fingers, plate_fingers):
    """Role of each finger along one row: dummy, top, edge, or the bit of a plate finger."""
    roles = ["dummy", "top"]
    for index, bit in enumerate(order):
        if index:
            roles += ["edge"] * edge_fingers
        roles += [bit, "top"] * plate_fingers * 2 ** bit
    return roles + ["dummy"]


def padded(roles, width):
    """A row widened to width fingers by edge fingers inside its dummies, as evenly as can be."""
    extra = width - len(roles)
    if extra < 0:
        raise LayoutError(f"a row of {len(roles)} fingers does not fit in {width}")
    left = extra // 2
    return roles[:1] + ["edge"] * left + roles[1:-1] + ["edge"] * (extra - left) + roles[-1:]


def gradient_worst(rows):
    """Largest code step, in plate fingers times fingers, under a unit gradient along the rows."""
    positions = {}
    for roles in rows:
        for index, role in enumerate(roles):
            if isinstance(role, int):
                positions.setdefault(role, []).append(index)
    count = sum(len(found) for found in positions.values())
    middle = sum(sum(found) for found in positions.values()) / count
    errors = {bit: sum(index - middle for index in found) for bit, found in positions.items()}
    return max(abs(sum(errors[bit] * (((code + 1) >> bit & 1) - (code >> bit & 1)) for bit in errors))
               for code in range(2 ** len(errors) - 1))


def row_orders(edge_fingers, plate_fingers, bits=BITS):
    """Bits of the lower and the upper row, the upper in the order least moved by a gradient.

    The MSB fills the lower row alone and the other bits the upper one,
    which then holds one unit less. Of the upper row's orders, the one
    whose worst code step moves least under a linear gradient along the
    rows is taken.
    """
    lower = (bits - 1,)
    best = None
    for upper in itertools.permutations(range(bits - 1)):
        rows = [row_roles(lower, edge_fingers, plate_fingers), row_roles(upper, edge_fingers, plate_fingers)]
        width = max(len(roles) for roles in rows)
        worst = gradient_worst([padded(roles, width) for roles in rows])
        if best is None or worst < best[0]:
            best = (worst, upper)
    return lower, best[1]


def unit_estimate_ff(length_um, spacing_um, width_um, plate_fingers=2, piece_um=0.14, gap_um=0.14):
    """Top-to-plate coupling of one unit from the kit's sidewall coefficient.

    Each plate finger faces a top finger on both sides over length_um, its
    top end faces the top spine and each top finger's end faces the unit's
    piece, all across spacing_um. The gaps between the fingers look down
    onto the piece, and the gap on the unit's left onto the drain track
    below it, across the whole finger length.
    """
    across = SIDEWALL_AF / (spacing_um + SIDEWALL_OFFSET_UM)
    sides = 2 * plate_fingers * length_um * across
    ends = 2 * plate_fingers * width_um * across
    channel = length_um + 2 * spacing_um + SIDEWALL_OFFSET_UM
    gaps = (2 * plate_fingers - 1) * spacing_um * SIDEWALL_AF / channel
    left = spacing_um * SIDEWALL_AF / (channel + piece_um + gap_um)
    return (sides + ends + gaps + left) * 1e-3


def length_for(unit_ff, spacing_um, width_um, plate_fingers=2):
    """Finger length on the 5 nm grid whose estimate is nearest unit_ff."""
    steps = range(round(0.5 / magic.UNIT_UM), round(20 / magic.UNIT_UM))
    return min((abs(unit_estimate_ff(n * magic.UNIT_UM, spacing_um, width_um, plate_fingers) - unit_ff),
                round(n * magic.UNIT_UM, 3)) for n in steps)[1]


@dataclass(frozen=True)
class FingerCapArray:
    """Six binary-weighted runs of metal2 finger units in two rows about one top-plate spine.

    A unit is plate_fingers plate fingers, each between two top fingers,
    a piece of metal2 under them and one switch finger below it, so every
    unit sees the same top plate, the same neighbours and the same
    switch. Each bit is one run of 2^k units over its own switch of 2^k
    fingers, so no plate crosses another. The MSB fills the lower row and
    the other bits the upper row, the lower row's mirror image about the
    spine, so the spine has fingers along both edges. Runs are parted by
    edge fingers on the top plate. Dummy fingers on the net dummy flank the
    outer top fingers and join a ring round both rows, kept well clear of
    the plates.

    The last fingers of each switch take their gate from a reset track of
    their own, one finger a bit with reset_share at 0. A positive share
    gives bit k share times 2^k of them, rounded half to even as the sizing
    study rounds, and at least one.
    """

    name: str
    finger_length: float
    spacing: float = 0.14
    finger_width: float = 0.14
    plate_fingers: int = 2
    edge_fingers: int = 4
    switch_width: float = 0.42
    switch_length: float = 0.15
    reset_share: float = 0.0

    def __post_init__(self):
        Canvas(self.name)
        magic.units(self.finger_length, "finger length", 0.5)
        magic.units(self.spacing, "finger spacing", 0.14)
        magic.units(self.finger_width, "finger width", 0.14)
        magic.count(self.plate_fingers, "plate fingers a unit")
        magic.count(self.edge_fingers, "edge fingers between runs", minimum=2)
        share = self.reset_share
        if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 <= share <= 1:
            raise SizeError(f"reset share must be a fraction from 0 to 1, not {share!r}")
        self.device()

    @property
    def plates(self):
        return tuple(f"plate{bit}" for bit in range(BITS))

    @property
    def gates(self):
        return tuple(f"{gate}{bit}" for bit in range(BITS) for gate in self.switch(bit).gates)

    @property
    def ports(self):
        return ("top",) + self.plates + self.gates + ("dummy", "vss")

    def reset_fingers(self, bit):
        """Fingers of bit k on its reset track: share times 2^k, rounded half to even, and at least one."""
        return max(1, round(self.reset_share * 2 ** bit))

    def switch(self, bit):
        """Bit k's switch of 2^k unit fingers, whose last reset_fingers(k) reset the plate on their own gate."""
        return NfetSwitch(f"switch{bit}", self.switch_width, self.switch_length, fingers=2 ** bit,
                          reset_fingers=self.reset_fingers(bit))

    def device(self):
        return self.switch(0).device()

    def devices(self):
        return [self.device()]

    def unit_estimate_ff(self):
        return unit_estimate_ff(self.finger_length, self.spacing, self.finger_width, self.plate_fingers,
                                PIECE * magic.UNIT_UM, TRACK_GAP * magic.UNIT_UM)

    def rows(self):
        """Roles of the fingers of the lower and the upper row, padded to one width."""
        orders = row_orders(self.edge_fingers, self.plate_fingers)
        rows = [row_roles(order, self.edge_fingers, self.plate_fingers) for order in orders]
        width = max(len(roles) for roles in rows)
        return [padded(roles, width) for roles in rows]

    def draw_row(self, outlines, roles, name):
        """One row below its spine: fingers, pieces, runs over their switches, ring, and the two side dummies.

        Returns the canvas with its ports labelled, and the ring's band.
        """
        width = magic.units(self.finger_width, "finger width")
        space = magic.units(self.spacing, "finger spacing")
        length = magic.units(self.finger_length, "finger length")
        pitch = width + space
        unit = 2 * self.plate_fingers * pitch
        canvas = Canvas(name)

        def x_of(index):
            return index * pitch

        # heights
        plate_top = PIECE + space + length
        spine_bottom = plate_top + space
        spine_top = spine_bottom + PIECE
        track_top = -TRACK_GAP

        # fingers, the spine and the dummies beside them
        tops = [i for i, role in enumerate(roles) if role in ("top", "edge")]
        for index, role in enumerate(roles):
            if role in ("top", "edge"):
                canvas.paint("metal2", column(x_of(index), PIECE + space, spine_bottom, width))
            elif role == "dummy":
                canvas.paint("metal2", column(x_of(index), PIECE + space, spine_top, width))
            else:
                canvas.paint("metal2", column(x_of(index), PIECE, plate_top, width))
        spine = canvas.paint("metal2", Box(x_of(tops[0]) - width // 2, spine_bottom,
                                           x_of(tops[-1]) + width // 2, spine_top))
        canvas.port("top", "metal2", spine)

        # runs: a piece and a stub a unit, one drain track a run
        runs = {}
        for bit in sorted({role for role in roles if isinstance(role, int)}):
            first = roles.index(bit)
            last = first + 2 ** bit * 2 * self.plate_fingers - 1
            if roles[last] != "top" or roles[first:last + 1].count(bit) != 2 ** bit * self.plate_fingers:
                raise LayoutError(f"{self.name}: the run of bit {bit} is not whole")
            stubs = []
            for start in range(first, last, 2 * self.plate_fingers):
                canvas.paint("metal2", Box(x_of(start) - width // 2, 0,
                                           x_of(start + 2 * self.plate_fingers - 1) + width // 2, PIECE))
                stubs.append(x_of(start) + unit // 2 - pitch // 2)
            runs[bit] = (x_of(first) - width // 2 - space, x_of(last) + width // 2 - space, stubs)

        # switches under their runs, flipped so the drain tracks face up
        placed = {}
        for bit, (left, right, stubs) in runs.items():
            core, terminals = self.switch(bit).core(outlines, pitch=unit, first_track=SWITCH_TRACK,
                                                    clearance=0, source_track=False)
            drain_y = terminals["drain"][1].center_y
            x = stubs[0] - core.instances[0].x
            y = track_top - magic.METAL2_WIDTH // 2 + drain_y
            placed[bit] = canvas.merge(core, x, y, flip_y=True, prefix=f"bit{bit}_")
            drain = placed[bit]["drain"][1]
            track = canvas.paint("metal2", Box(left, drain.y0, right, drain.y1))
            for stub in stubs:
                canvas.paint("metal2", column(stub, track.y1, 0, STUB))
            canvas.port(f"plate{bit}", "metal2", track)
            for gate in self.switch(bit).gates:
                canvas.port(f"{gate}{bit}", "metal2", placed[bit][gate][1])

        # ring round the switches, bare on top where the drains rise through it
        devices = [p.body for p in canvas.instances]
        gates = [placed[bit][gate][1] for bit in runs for gate in self.switch(bit).gates]
        inner = magic.bounding(devices + gates).grown(RING_MARGIN)
        band = draw_ring(canvas, inner, "ptap", group="switches", bare_top=True)

        # sources straight onto the ring's top side
        for placed_device in canvas.instances:
            source = placed_device.source
            canvas.paint("metal1", Box(source.x0, source.y0, source.x1, band.y1 + CONTACT_REACH))
            canvas.paint("viali", magic.around(source.center_x, band.y1, magic.TAP_CONTACT))
        return canvas, band

    def draw(self, outlines):
        width = magic.units(self.finger_width, "finger width")
        space = magic.units(self.spacing, "finger spacing")
        length = magic.units(self.finger_length, "finger length")
        pitch = width + space
        spine_bottom = PIECE + 2 * space + length
        mirror = 2 * spine_bottom + PIECE
        lower, upper = self.rows()
        canvas = Canvas(self.name)

        # the upper row is the lower one's mirror image about the shared spine
        below, below_band = self.draw_row(outlines, lower, "lower")
        above, above_band = self.draw_row(outlines, upper, "upper")
        ports = canvas.merge(below, prefix="lower_")
        mirrored = canvas.merge(above, 0, mirror, flip_y=True, prefix="upper_")
        above_band = above_band.moved(0, mirror, flip_y=True)
        for name, (layer, box) in list(ports.items()) + list(mirrored.items()):
            if name != "top":
                canvas.port(name, layer, box)
        canvas.port("top", *ports["top"])

        # vss: the lower ring, and a link to the upper one outside both
        canvas.port("vss", "metal1", column(below_band.x0, below_band.y0, below_band.y1, magic.TAP_METAL))
        ring_left = min(below_band.x0, above_band.x0) - magic.TAP_WIDTH
        ring_right = max(below_band.x1, above_band.x1) + magic.TAP_WIDTH
        link = ring_left - RING_GAP
        heights = []
        for band in (below_band, above_band):
            y = band.center_y
            canvas.paint("metal2", row(y, link, band.x0, magic.METAL2_WIDTH))
            canvas.via1(band.x0, y)
            canvas.via2(link, y)
            heights.append(y)
        canvas.paint("metal3", column(link, heights[0], heights[1], magic.METAL3_WIDTH))

        # dummy ring round both rows, joined to the side dummies at the spine, far from the plates
        plates = [box for name, _, box in canvas.ports if name.startswith("plate")]
        left = min(link - RING_GAP, min(box.x0 for box in plates) - DUMMY_CLEARANCE)
        right = max(ring_right + RING_GAP, max(box.x1 for box in plates) + DUMMY_CLEARANCE)
        bottom = below_band.y0 - magic.TAP_WIDTH - RING_GAP
        top = above_band.y1 + magic.TAP_WIDTH + RING_GAP
        for x, edge in ((0, left), ((len(lower) - 1) * pitch, right)):
            canvas.paint("metal2", Box(min(x, edge) - width // 2, spine_bottom, max(x, edge) + width // 2,
                                       spine_bottom + PIECE))
            canvas.paint("metal2", column(edge, bottom, top, width))
        canvas.paint("metal2", row(bottom, left - width // 2, right + width // 2, width))
        canvas.paint("metal2", row(top, left - width // 2, right + width // 2, width))
        canvas.port("dummy", "metal2", column(left, bottom, top, width))
        return canvas
