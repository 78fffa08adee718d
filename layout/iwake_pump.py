# IWAKE pump core layout

import argparse
import os

import klayout.db as db

# GDS layers of sky130A as (layer, datatype)
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GATE = 0.35
INNER = 0.58
END = 0.29
BAR = 0.6
TRACK = 0.4
TRACK_PITCH = 0.9
PAD_OFFSET = 1.25
TAP_GAP = 0.45
TAP_WIDTH = 0.41
RING = 1.5
RING_TAP = 0.55

UNIT = 22.4
STRIP = 3.0
PITCH = 24.0
COLUMNS = 8


def snap(value):
    return round(value / 0.005) * 0.005


class Frame:
    """Maps a device's own coordinates onto the core, with optional mirroring."""

    def __init__(self, x, y, flip_x=False, flip_y=False):
        self.x, self.y = x, y
        self.sx = -1 if flip_x else 1
        self.sy = -1 if flip_y else 1

    def point(self, x, y):
        return self.x + self.sx * x, self.y + self.sy * y

    def box(self, x0, y0, x1, y1):
        ax, ay = self.point(x0, y0)
        bx, by = self.point(x1, y1)
        return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("iwake_pump")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_index = {name: self.layout.layer(*spec) for name, spec in LABELS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(round(snap(min(x0, x1)) * 1000), round(snap(min(y0, y1)) * 1000),
                     round(snap(max(x0, x1)) * 1000), round(snap(max(y0, y1)) * 1000))
        self.top.shapes(self.index[layer]).insert(box)

    def label(self, layer, text, x, y):
        trans = db.Trans(round(snap(x) * 1000), round(snap(y) * 1000))
        self.top.shapes(self.label_index[layer]).insert(db.Text(text, trans))

    def cut(self, layer, x, y, size):
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    # stack vias from met1 or met2 up to met3
    def stack(self, x, y, low):
        if low == "met1":
            self.cut("via1", x, y, 0.15)
            self.cut("met1", x, y, 0.36)
        self.cut("met2", x, y, 0.4)
        self.cut("via2", x, y, 0.2)
        self.cut("met3", x, y, 0.5)

    def wire(self, layer, x0, y0, x1, y1, width):
        half = width / 2
        if abs(y1 - y0) < 1e-9:
            self.rect(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        elif abs(x1 - x0) < 1e-9:
            self.rect(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        else:
            raise ValueError("wires are horizontal or vertical")

    def contacts_column(self, x, y0, y1, cut, size, space):
        count = int((y1 - y0 + space) // (size + space))
        span = count * size + (count - 1) * space
        start = y0 + (y1 - y0 - span) / 2
        for index in range(count):
            bottom = start + index * (size + space)
            self.rect(cut, x - size / 2, bottom, x + size / 2, bottom + size)
        return start, start + span

    def contacts_row(self, y, x0, x1, cut, size, space):
        count = int((x1 - x0 + space) // (size + space))
        span = count * size + (count - 1) * space
        start = x0 + (x1 - x0 - span) / 2
        for index in range(count):
            left = start + index * (size + space)
            self.rect(cut, left, y - size / 2, left + size, y + size / 2)


def finger_count(width):
    """Even finger count whose finger width is nearest 10 um on the 5 nm grid."""
    best = None
    for count in range(2, 200, 2):
        finger = width / count
        if abs(finger - snap(finger)) > 1e-9 or finger < 0.42:
            continue
        score = abs(finger - 10.0)
        if best is None or score < best[0]:
            best = (score, count)
    if best is None:
        raise ValueError(f"no even finger count fits {width} um")
    return best[1]


def diff_length(fingers):
    return fingers * GATE + (fingers - 1) * INNER + 2 * END


def strip_span(fingers, index):
    if index == 0:
        return 0.0, END
    if index == fingers:
        return diff_length(fingers) - END, diff_length(fingers)
    left = END + (index - 1) * (GATE + INNER) + GATE
    return left, left + INNER


def mos(core, frame, kind, fingers, width, roles, gate_side, tie_reach=0.0):
    """Draw one MOS in its frame and return its pins in core coordinates.

    Strip roles: "bottom" and "top" are met1 combs to bars below and above the
    diffusion, "tie" runs li down by tie_reach, None leaves the strip bare.
    """
    length = diff_length(fingers)
    implant = "nsdm" if kind == "n" else "psdm"

    def rect(layer, x0, y0, x1, y1):
        core.rect(layer, *frame.box(x0, y0, x1, y1))

    # draw diffusion, implant and threshold marker
    rect("diff", 0, 0, length, width)
    rect(implant, -0.125, -0.125, length + 0.125, width + 0.125)
    rect("lvtn", -0.18, -0.18, length + 0.18, width + 0.18)

    # draw gates joined by a poly bar above them
    top_poly = width + 0.7
    for index in range(fingers):
        left = END + index * (GATE + INNER)
        rect("poly", left, -0.13, left + GATE, top_poly)
    rect("poly", END, width + 0.2, length - END, top_poly)

    # contact the bar and bring it out to the gate pad
    centres = [END + index * (GATE + INNER) + GATE / 2 for index in range(fingers)]
    for centre in centres:
        rect("licon", centre - 0.085, width + 0.365, centre + 0.085, width + 0.535)
    rect("npc", centres[0] - 0.185, width + 0.265, centres[-1] + 0.185, width + 0.635)
    pad = -PAD_OFFSET if gate_side == "left" else length + PAD_OFFSET
    rect("li", min(pad - 0.165, centres[0] - 0.085), width + 0.285,
         max(pad + 0.165, centres[-1] + 0.085), width + 0.615)
    rect("mcon", pad - 0.085, width + 0.365, pad + 0.085, width + 0.535)
    rect("met1", pad - 0.15, width + 0.3, pad + 0.15, width + 0.6)

    # contact source and drain strips
    bars = {"bottom": [], "top": []}
    for index, role in enumerate(roles):
        if role is None:
            continue
        left, right = strip_span(fingers, index)
        centre = (left + right) / 2
        count = int((width - 0.16 + 0.17) // 0.34)
        span = count * 0.34 - 0.17
        first = (width - span) / 2
        last = first + span
        for row in range(count):
            bottom = first + row * 0.34
            rect("licon", centre - 0.085, bottom, centre + 0.085, bottom + 0.17)
        if role == "tie":
            rect("li", centre - 0.085, -tie_reach, centre + 0.085, last + 0.08)
            continue
        rect("li", centre - 0.085, first - 0.08, centre + 0.085, last + 0.08)
        mcount = int((span + 0.19) // 0.36)
        mspan = mcount * 0.36 - 0.19
        mfirst = first + (span - mspan) / 2
        for row in range(mcount):
            bottom = mfirst + row * 0.36
            rect("mcon", centre - 0.085, bottom, centre + 0.085, bottom + 0.17)
        if role == "bottom":
            rect("met1", centre - 0.13, -0.4 - BAR, centre + 0.13, mfirst + mspan + 0.06)
        else:
            rect("met1", centre - 0.13, mfirst - 0.06, centre + 0.13, width + 0.9 + BAR)
        bars[role].append(centre)

    pins = {"diff": frame.box(0, 0, length, width)}
    if bars["bottom"]:
        pins["bottom"] = frame.box(bars["bottom"][0] - 0.13, -0.4 - BAR, bars["bottom"][-1] + 0.13, -0.4)
        core.rect("met1", *pins["bottom"])
    if bars["top"]:
        pins["top"] = frame.box(bars["top"][0] - 0.13, width + 0.9, bars["top"][-1] + 0.13, width + 0.9 + BAR)
        core.rect("met1", *pins["top"])
    pins["gate"] = frame.point(pad, width + 0.45)
    return pins


def tap_strip(core, kind, x0, y0, y1, reach_to=None, contacts=None):
    """Vertical body tap with li, optionally running its li on to reach_to."""
    implant = "psdm" if kind == "p" else "nsdm"
    x1 = x0 + TAP_WIDTH
    core.rect("tap", x0, y0, x1, y1)
    core.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    low, high = contacts if contacts else (y0 + 0.12, y1 - 0.12)
    low, high = core.contacts_column((x0 + x1) / 2, low, high, "licon", 0.17, 0.17)
    li_low, li_high = low - 0.08, high + 0.08
    if reach_to is not None:
        li_low, li_high = min(li_low, reach_to), max(li_high, reach_to)
    core.rect("li", (x0 + x1) / 2 - 0.085, li_low, (x0 + x1) / 2 + 0.085, li_high)


def tap_bar(core, kind, x0, x1, y0):
    """Horizontal body tap of TAP_WIDTH with li along it."""
    implant = "psdm" if kind == "p" else "nsdm"
    y1 = y0 + TAP_WIDTH
    core.rect("tap", x0, y0, x1, y1)
    core.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    core.contacts_row((y0 + y1) / 2, x0 + 0.12, x1 - 0.12, "licon", 0.17, 0.17)
    core.rect("li", x0 + 0.04, (y0 + y1) / 2 - 0.085, x1 - 0.04, (y0 + y1) / 2 + 0.085)


def ring(core, kind, x0, y0, x1, y1):
    """Closed tap ring of TAP_WIDTH whose outer edge is the given box."""
    tap_bar(core, kind, x0, x1, y0)
    tap_bar(core, kind, x0, x1, y1 - TAP_WIDTH)
    contacts = (y0 + TAP_WIDTH + 0.3, y1 - TAP_WIDTH - 0.3)
    tap_strip(core, kind, x0, y0, y1, contacts=contacts)
    tap_strip(core, kind, x1 - TAP_WIDTH, y0, y1, contacts=contacts)
    mid = TAP_WIDTH / 2
    core.rect("li", x0 + mid - 0.085, y0 + mid, x0 + mid + 0.085, y1 - mid)
    core.rect("li", x1 - mid - 0.085, y0 + mid, x1 - mid + 0.085, y1 - mid)


class Stage:
    """Switch group of one stage: NMOS pair in its island above the PMOS pair."""

    def __init__(self, name, n_width, n_fingers, p_width, p_fingers, nets):
        self.name = name
        self.n_width, self.n_fingers = n_width, n_fingers
        self.p_width, self.p_fingers = p_width, p_fingers
        self.nets = nets
        self.n_length = diff_length(n_fingers)
        self.p_length = diff_length(p_fingers)
        # list peak followers and island selectors (fingers, width, strips, gate net, drain net)
        self.smalls = [
            (2, 2.0, ["tie", None, "top"], "B", "A"),
            (2, 2.0, ["tie", None, "top"], "A", "B"),
            (1, 2.0, ["tie", "top"], "HI", "LO"),
            (2, 4.0, ["tie", "top", "tie"], "LO", "HI"),
        ]
        small_span = sum(diff_length(item[0]) + PAD_OFFSET + 1.6 for item in self.smalls)

        # widen the NMOS pair until the small PMOS row fits between its drain drops
        inner = 2 * (TAP_GAP + TAP_WIDTH) - TAP_WIDTH
        needed = small_span + 4.5 - 2 * self.n_length
        self.pair_gap = max(inner, needed)
        self.n_span = 2 * self.n_length + self.pair_gap
        self.p_span = 2 * self.p_length + 2 * (TAP_GAP + TAP_WIDTH) - TAP_WIDTH
        self.width = max(self.n_span, self.p_span) + 2 * (PAD_OFFSET + 0.6) + 2 * 4.5

    def height_layout(self):
        """Vertical levels of the group, from its bottom at 0."""
        levels = {}
        levels["body"] = 0.6
        levels["p_diff"] = levels["body"] + 0.33 + 0.5 + BAR + 0.4 + 0.6
        levels["p_well_top"] = levels["p_diff"] + self.p_width + 0.5
        p_bar_top = levels["p_diff"] + self.p_width + 0.9 + BAR
        levels["tracks"] = [p_bar_top + 0.6 + TRACK / 2 + index * TRACK_PITCH for index in range(4)]
        tracks_top = levels["tracks"][-1] + TRACK / 2
        small_max = max(item[1] for item in self.smalls)

        # place the small PMOS, which hang below this level, clear of the tracks and the PMOS well
        small_top = max(tracks_top + 0.5 + BAR + 0.9 + small_max,
                        levels["p_well_top"] + 4.5 + 0.6 + small_max)
        levels["small_top"] = small_top
        levels["dnwell_bottom"] = small_top - small_max - 0.3
        levels["ring_tap"] = small_top + 0.5
        levels["ring_inner"] = small_top + 1.2
        levels["n_diff"] = small_top + 1.9
        levels["ring_top_inner"] = levels["n_diff"] + self.n_width + 0.5
        levels["dnwell_top"] = levels["ring_top_inner"] + RING - 0.4
        levels["top"] = levels["dnwell_top"] + 0.4
        return levels

    def draw(self, core, x0, y0, bars, trunks):
        levels = self.height_layout()
        nets = self.nets
        centre = x0 + self.width / 2

        # draw the island and its n-well ring
        island_x0 = centre - self.n_span / 2 - TAP_GAP - TAP_WIDTH - 0.3 - (RING - 0.4)
        island_x1 = centre + self.n_span / 2 + TAP_GAP + TAP_WIDTH + 0.3 + (RING - 0.4)
        dn_y0 = y0 + levels["dnwell_bottom"]
        dn_y1 = y0 + levels["dnwell_top"]
        core.rect("dnwell", island_x0, dn_y0, island_x1, dn_y1)
        ring_x0, ring_x1 = island_x0 - 0.4, island_x1 + 0.4
        ring_y0, ring_y1 = dn_y0 - 0.4, dn_y1 + 0.4
        inner_x0, inner_x1 = ring_x0 + RING, ring_x1 - RING
        inner_y0 = y0 + levels["ring_inner"]
        inner_y1 = y0 + levels["ring_top_inner"]
        core.rect("nwell", ring_x0, ring_y0, ring_x1, inner_y0)
        core.rect("nwell", ring_x0, inner_y1, ring_x1, ring_y1)
        core.rect("nwell", ring_x0, ring_y0, inner_x0, ring_y1)
        core.rect("nwell", inner_x1, ring_y0, ring_x1, ring_y1)

        # tap the ring and label the island net
        tap_y0 = y0 + levels["ring_tap"]
        top_tap_y = ring_y1 - RING_TAP - TAP_WIDTH
        tap_bar(core, "n", ring_x0 + RING_TAP, ring_x1 - RING_TAP, tap_y0)
        tap_bar(core, "n", ring_x0 + RING_TAP, ring_x1 - RING_TAP, top_tap_y)
        side_x0 = ring_x0 + RING_TAP
        side_x1 = ring_x1 - RING_TAP - TAP_WIDTH
        contacts = (tap_y0 + TAP_WIDTH + 0.3, top_tap_y - 0.3)
        tap_strip(core, "n", side_x0, tap_y0, top_tap_y + TAP_WIDTH, contacts=contacts)
        tap_strip(core, "n", side_x1, tap_y0, top_tap_y + TAP_WIDTH, contacts=contacts)
        middle = TAP_WIDTH / 2
        core.rect("li", side_x0 + middle - 0.085, tap_y0 + middle, side_x0 + middle + 0.085, top_tap_y + middle)
        core.rect("li", side_x1 + middle - 0.085, tap_y0 + middle, side_x1 + middle + 0.085, top_tap_y + middle)
        pw_x = side_x0 + middle
        pw_y = top_tap_y + middle
        core.cut("mcon", pw_x, pw_y, 0.17)
        core.rect("met1", pw_x - 0.4, pw_y - 0.2, pw_x + 0.4, pw_y + 0.2)
        core.label("met1", nets["PW"], pw_x, pw_y)

        # draw the NMOS pair with its drains facing the channel below
        n_y = y0 + levels["n_diff"]
        na_x = centre - self.n_span / 2
        nb_x = centre + self.n_span / 2
        roles_n = ["bottom" if index % 2 == 0 else "top" for index in range(self.n_fingers + 1)]
        mna = mos(core, Frame(na_x, n_y + self.n_width, flip_y=True), "n", self.n_fingers,
                  self.n_width, roles_n, "left")
        mnb = mos(core, Frame(nb_x, n_y + self.n_width, flip_x=True, flip_y=True), "n",
                  self.n_fingers, self.n_width, roles_n, "left")
        tap_top = top_tap_y + middle
        for tap_x in (na_x - TAP_GAP - TAP_WIDTH, na_x + self.n_length + TAP_GAP,
                      nb_x - self.n_length - TAP_GAP - TAP_WIDTH, nb_x + TAP_GAP):
            tap_strip(core, "p", tap_x, n_y, n_y + self.n_width, reach_to=tap_top)

        # join the NMOS sources and take them to the stage input
        source_y = (mna["bottom"][1] + mna["bottom"][3]) / 2
        core.rect("met1", mna["bottom"][0], mna["bottom"][1], mnb["bottom"][2], mna["bottom"][3])
        self.to_trunk(core, "met1", mnb["bottom"][2], source_y, trunks[nets["IN"]])

        # draw the PMOS pair in its own n-well, tapped to the stage input
        p_y = y0 + levels["p_diff"]
        pa_x = centre - self.p_span / 2
        pb_x = centre + self.p_span / 2
        roles_p = ["bottom" if index % 2 == 0 else "top" for index in range(self.p_fingers + 1)]
        mpa = mos(core, Frame(pa_x, p_y), "p", self.p_fingers, self.p_width, roles_p, "left")
        mpb = mos(core, Frame(pb_x, p_y, flip_x=True), "p", self.p_fingers, self.p_width, roles_p, "left")
        body_y = y0 + levels["body"]
        core.rect("nwell", pa_x - 2.0, p_y - 0.6, pb_x + 2.0, y0 + levels["p_well_top"])
        for tap_x in (pa_x - TAP_GAP - TAP_WIDTH, pa_x + self.p_length + TAP_GAP,
                      pb_x - self.p_length - TAP_GAP - TAP_WIDTH, pb_x + TAP_GAP):
            tap_strip(core, "n", tap_x, p_y, p_y + self.p_width, reach_to=body_y + 0.165)
        core.rect("li", pa_x - TAP_GAP - TAP_WIDTH, body_y, pb_x + 1.6, body_y + 0.33)
        core.cut("mcon", pb_x + 1.3, body_y + 0.165, 0.17)
        core.rect("met1", pb_x + 1.1, body_y, pb_x + 1.5, body_y + 0.33)
        self.to_trunk(core, "met1", pb_x + 1.1, body_y + 0.165, trunks[nets["WELL"]], width=0.33)

        # join the PMOS sources and take them to the stage output
        source_y = (mpa["bottom"][1] + mpa["bottom"][3]) / 2
        core.rect("met1", mpa["bottom"][0], mpa["bottom"][1], mpb["bottom"][2], mpa["bottom"][3])
        self.to_trunk(core, "met1", mpb["bottom"][2], source_y, trunks[nets["OUT"]])

        # assign the channel tracks
        tracks = {name: y0 + level for name, level in zip(("B", "A", "LO", "HI"), levels["tracks"])}
        drops = {"A": [], "B": [], "LO": [], "HI": []}

        # drop the drains to their tracks
        for pin, net, downward in ((mna["top"], "A", True), (mnb["top"], "B", True),
                                   (mpa["top"], "A", False), (mpb["top"], "B", False)):
            outer_left = pin is mna["top"] or pin is mpa["top"]
            x = pin[0] + 0.15 if outer_left else pin[2] - 0.15
            y = pin[1] + 0.15 if downward else pin[3] - 0.15
            core.wire("met1", x, y, x, tracks[net], 0.3)
            drops[net].append(x)
        a_x, b_x = drops["A"][0], drops["B"][0]

        # cross-couple the gates
        for pin, net in ((mna["gate"], "B"), (mnb["gate"], "A"), (mpa["gate"], "B"), (mpb["gate"], "A")):
            core.wire("met1", pin[0], pin[1], pin[0], tracks[net], 0.3)
            drops[net].append(pin[0])

        # place selectors and peak followers in the ring below the NMOS pair
        small_top = y0 + levels["small_top"]
        cursor = a_x + 1.2 + PAD_OFFSET + 0.4
        for fingers, width, roles, gate_net, top_net in self.smalls:
            pins = mos(core, Frame(cursor, small_top, flip_y=True), "p", fingers, width, roles,
                       "left", tie_reach=tap_y0 + TAP_WIDTH / 2 - small_top)
            gx, gy = pins["gate"]
            core.wire("met1", gx, gy, gx, tracks[gate_net], 0.3)
            drops[gate_net].append(gx)
            top = pins["top"]
            tx = (top[0] + top[2]) / 2
            core.wire("met1", tx, top[1], tx, tracks[top_net], 0.3)
            drops[top_net].append(tx)
            cursor += diff_length(fingers) + PAD_OFFSET + 1.6
        if cursor - 1.0 > b_x - 0.6:
            raise ValueError(f"{self.name}: small PMOS row overlaps the B drop")

        # draw the tracks with their vias
        for net, xs in drops.items():
            y = tracks[net]
            for x in xs:
                core.cut("via1", x, y, 0.15)
                core.rect("met1", x - 0.15, y - 0.18, x + 0.15, y + 0.18)
            if net in ("A", "B"):
                bar_x = bars[net]
                core.wire("met2", bar_x, y, max(xs), y, TRACK)
                core.cut("via2", bar_x, y, 0.2)
            else:
                trunk_x = trunks[nets[net]]
                core.wire("met2", min(xs), y, trunk_x, y, TRACK)
                core.cut("via2", trunk_x, y, 0.2)

        self.extent = (ring_x0, y0, ring_x1, ring_y1)
        self.track_y = tracks

    @staticmethod
    def to_trunk(core, layer, x, y, trunk_x, width=BAR):
        core.wire(layer, x, y, trunk_x, y, width)
        core.stack(trunk_x, y, layer)


def main():
    parser = argparse.ArgumentParser(description="Draw the IWAKE pump core.")
    parser.add_argument("--out", default="build/layout/iwake_pump.gds")
    parser.add_argument("--units", type=int, default=16, help="MIM units per flying capacitor")
    parser.add_argument("--nmos-width", type=float, default=160.0, help="main NMOS width in um")
    parser.add_argument("--pmos-width", type=float, default=160.0, help="main PMOS width in um")
    args = parser.parse_args()
    if args.units % 4:
        parser.error("--units must be a multiple of 4")

    core = Core()
    n_fingers = finger_count(args.nmos_width)
    p_fingers = finger_count(args.pmos_width)
    rows_per_stage = args.units // 4
    rows = 3 * rows_per_stage + 1
    print(f"iwake_pump: {args.units} units per capacitor, NMOS {args.nmos_width} um in "
          f"{n_fingers} fingers, PMOS {args.pmos_width} um in {p_fingers} fingers")

    # assign the units, auxiliary row at the bottom and stage 1 at the top
    margin = (PITCH - UNIT) / 2
    array_width = COLUMNS * PITCH
    array_height = rows * PITCH
    units = {}
    for stage in range(3):
        first_row = rows - (stage + 1) * rows_per_stage
        for row in range(first_row, first_row + rows_per_stage):
            for column in range(COLUMNS):
                side = "A" if column % 2 == 0 else "B"
                units[(row, column)] = f"{side}{stage + 1}"
    units[(0, COLUMNS // 2)] = "AX"
    units[(0, COLUMNS // 2 - 1)] = "BX"

    # join the PH1 columns below the array and the PH2 columns above it
    bus = 3.0
    low_bus = -margin - 1.34 - 0.2
    high_bus = array_height + margin + 1.34 + 0.2
    for column in range(COLUMNS):
        x0 = column * PITCH + margin - 0.14
        x1 = x0 + UNIT + 0.28
        if column % 2 == 0:
            core.rect("met3", x0, low_bus - bus, x1, array_height - margin + 0.14)
        else:
            core.rect("met3", x0, margin - 0.14, x1, high_bus + bus)
    core.rect("met3", margin - 0.14, low_bus - bus, array_width - margin + 0.14, low_bus)
    core.rect("met3", margin - 0.14, high_bus, array_width - margin + 0.14, high_bus + bus)
    core.label("met3", "PH1", array_width / 2, low_bus - bus / 2)
    core.label("met3", "PH2", array_width / 2, high_bus + bus / 2)

    # strap the top plates down each column of a stage on met4
    # The strips run over their own units only, since a top plate wire over a unit
    # of the other phase couples against the pumping swing.
    bar_b = array_width + 2.2
    bar_a = bar_b + 3.0
    strips = {}
    for (row, column), net in units.items():
        x0 = column * PITCH + margin
        y0 = row * PITCH + margin
        core.rect("capm", x0, y0, x0 + UNIT, y0 + UNIT)
        centre = x0 + UNIT / 2
        for vx in (centre - 1.0, centre, centre + 1.0):
            for vy in frange(y0 + 0.6, y0 + UNIT - 0.6, 1.2):
                core.cut("via3", vx, vy, 0.2)
        low, high = strips.get((net, column), (y0, y0 + UNIT))
        strips[(net, column)] = (min(low, y0), max(high, y0 + UNIT))
    collectors = {}
    for (net, column), (low, high) in strips.items():
        centre = column * PITCH + PITCH / 2
        core.rect("met4", centre - STRIP / 2, low, centre + STRIP / 2, high)
        span = collectors.setdefault(net, [low, high, []])
        span[0], span[1] = min(span[0], low), max(span[1], high)
        span[2].append(centre)

    # collect each net's strips on met5 and take it to its bar
    collector_y = {}
    for net, (low, high, columns) in collectors.items():
        y = (low + high) / 2 + (-3.0 if net.startswith("A") else 3.0)
        end = bar_a if net.startswith("A") else bar_b
        core.rect("met5", min(columns) - 0.8, y - 0.8, end + 0.8, y + 0.8)
        for x in columns + [end]:
            core.cut("via4", x, y, 0.8)
        core.cut("met4", end, y, 1.4)
        for dx in (-0.3, 0.3):
            for dy in (-0.3, 0.3):
                core.cut("via3", end + dx, y + dy, 0.2)
        collector_y[net] = y

    # place the switch groups beside their rows
    group_x = bar_a + 2.5
    nets_of = {
        1: {"IN": "VIN", "OUT": "V1", "WELL": "VIN", "LO": "VIN", "HI": "V1", "PW": "PW1"},
        2: {"IN": "V1", "OUT": "V2", "WELL": "V1", "LO": "V1", "HI": "V2", "PW": "PW2"},
        3: {"IN": "V2", "OUT": "VOUT", "WELL": "V2", "LO": "V2", "HI": "VAUX", "PW": "PW3"},
        "X": {"IN": "V2", "OUT": "VAUX", "WELL": "V2", "LO": "V2", "HI": "VAUX", "PW": "PWX"},
    }
    groups = []
    for stage in (1, 2, 3):
        groups.append((str(stage), Stage(f"stage{stage}", args.nmos_width / n_fingers, n_fingers,
                                         args.pmos_width / p_fingers, p_fingers, nets_of[stage])))
    groups.append(("X", Stage("aux", 8.0, 2, 8.0, 4, nets_of["X"])))
    group_width = max(stage.width for _, stage in groups)
    trunk_x0 = group_x + group_width + 2.0
    trunk_names = ["VIN", "V1", "V2", "VOUT", "VAUX"]
    trunks = {name: trunk_x0 + index * 2.5 for index, name in enumerate(trunk_names)}

    trunk_span = {name: [] for name in trunk_names}
    extents = []
    for suffix, stage in groups:
        if suffix == "X":
            centre_y = PITCH / 2
        else:
            number = int(suffix)
            first_row = rows - number * rows_per_stage
            centre_y = (first_row + rows_per_stage / 2) * PITCH
        levels = stage.height_layout()
        y0 = centre_y - (levels["tracks"][0] + levels["tracks"][1]) / 2
        stage_x = group_x + (group_width - stage.width) / 2
        bars = {"A": bar_a, "B": bar_b}
        stage.draw(core, stage_x, y0, bars, trunks)
        extents.append(stage.extent)
        for net in set(stage.nets[key] for key in ("IN", "OUT", "WELL", "LO", "HI")):
            trunk_span[net] += [stage.extent[1], stage.extent[3]]

        # drop each top plate bar to its channel track
        for side, bar_x in (("A", bar_a), ("B", bar_b)):
            net = side + suffix
            track = stage.track_y[side]
            y = collector_y.get(net, track)
            core.rect("met3", bar_x - 0.75, min(y, track) - 0.7, bar_x + 0.75, max(y, track) + 0.7)
            core.label("met3", net, bar_x, track)

    # run the pumped nodes on vertical trunks
    for name, x in trunks.items():
        low, high = min(trunk_span[name]), max(trunk_span[name])
        core.rect("met3", x - 0.5, low, x + 0.5, high)
        core.label("met3", name, x, (low + high) / 2)

    # surround the core with the substrate tap ring
    left = -4.0
    bottom = min(low_bus - bus, min(extent[1] for extent in extents)) - 4.0
    right = max(trunks.values()) + 4.0
    top = max(high_bus + bus, max(extent[3] for extent in extents)) + 4.0
    ring(core, "p", left, bottom, right, top)
    core.rect("met1", left, bottom, right, bottom + TAP_WIDTH)
    core.contacts_row(bottom + TAP_WIDTH / 2, left + 0.3, right - 0.3, "mcon", 0.17, 0.19)
    core.label("met1", "VSS", (left + right) / 2, bottom + TAP_WIDTH / 2)

    width, height = right - left, top - bottom
    print(f"iwake_pump: core {width:.1f} x {height:.1f} um, {width * height / 1e6:.4f} mm2")
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    core.layout.write(args.out)
    print(f"iwake_pump: wrote {args.out}")


def frange(start, stop, step):
    values = []
    value = start
    while value <= stop + 1e-9:
        values.append(value)
        value += step
    return values


if __name__ == "__main__":
    main()
