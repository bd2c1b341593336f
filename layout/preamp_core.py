#-------------------------------------------------------------------------------
# preamp_core.py        drawn pre_ota and pre_fb
#-------------------------------------------------------------------------------
"""Write build/layout/pre_ota.gds and build/layout/pre_fb.gds.

Every device is drawn in rows of fingers. Each net of a row has one horizontal
Metal2 track, and each track runs left into a channel of Metal3 columns, one
column a net, where a Via2 joins it to its own net."""

import argparse
from pathlib import Path

import gdstk

# ---- layers -------------------------------------------------------------------
ACTIV, GATPOLY, CONT, METAL1, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0)
METAL2, VIA1, SALBLOCK, VIA2, METAL3 = (10, 0), (19, 0), (28, 0), (29, 0), (30, 0)
NWELL, MIM, VIA3, METAL4, VIA4, METAL5 = (31, 0), (36, 0), (49, 0), (50, 0), (66, 0), (67, 0)
EXTBLOCK, TOPVIA1, TOPMETAL1, POLYRES, VMIM = (111, 0), (125, 0), (126, 0), (128, 0), (129, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

# ---- rules in nm, from the kit's PCell technology file --------------------------
CUT, CUT_SPACE = 160, 200              # Cont, spaced as in an array
CUT_IN_ACTIV, CUT_IN_POLY = 70, 70
CUT_TO_GATE = 110
GATE_OVER_ACTIV = 180
VIA, VIA_SPACE = 190, 220               # Via1 to Via4
MIM_VIA, MIM_VIA_SPACE = 420, 840       # Vmim and TopVia1
PSD_OVER_ACTIV, PSD_OVER_GATE_END = 180, 300
NWELL_OVER_PACTIV, NWELL_OVER_NTAP = 310, 240
COLUMN = CUT + 2 * CUT_IN_ACTIV        # diffusion under one contact column
STRAP = 260                            # Metal1 over a contact column
TRACK, TRACK_PITCH = 500, 900          # Metal2 tracks
PAD_GAP = 500                          # Activ edge to the gate track
TAP = 700                              # tap strip width
LANE, LANE_PITCH = 1000, 2000          # Metal3 channel columns
STRAP3 = 600                           # Metal3 from a well tap to its island's own source
ISLAND_GAP, WELL_GAP = 1000, 4000      # islands of one well, islands of separate wells


def snap(value):
    return int(round(value / 5.0)) * 5


class Block:
    """One cell under construction, in nm."""

    def __init__(self, name, nets):
        self.cell = gdstk.Cell(name)
        self.lanes = {net: -(len(nets) - n) * LANE_PITCH for n, net in enumerate(nets)}
        self.tracks = []               # (net, y0, y1, x0) of Metal2 to be run left into the channel

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0 / 1e3, y0 / 1e3), (x1 / 1e3, y1 / 1e3),
                                      layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Fill a box with square cuts, centred."""
        pitch = size + space
        nx, ny = max(1, (x1 - x0 + space) // pitch), max(1, (y1 - y0 + space) // pitch)
        left = (x0 + x1 - nx * pitch + space) / 2
        bottom = (y0 + y1 - ny * pitch + space) / 2
        for i in range(int(nx)):
            for j in range(int(ny)):
                self.rect(layer, left + i * pitch, bottom + j * pitch,
                          left + i * pitch + size, bottom + j * pitch + size)

    def via12(self, x0, y0, x1, y1):
        self.cuts(VIA1, x0 + 30, y0 + 60, x1 - 30, y1 - 60, VIA, VIA_SPACE)

    def track(self, net, x0, y0, x1, y1):
        """A Metal2 track that the channel joins to its net."""
        self.rect(METAL2, x0, y0, x1, y1)
        self.tracks.append((net, y0, y1, x0))

    def channel(self, top, bottom):
        """Metal3 columns and the Metal2 runs from each track into its column."""
        for net, x in self.lanes.items():
            self.rect(METAL3, x, bottom, x + LANE, top)
        for net, y0, y1, x0 in self.tracks:
            lane = self.lanes[net]
            self.rect(METAL2, lane, y0, x0 + 10, y1)
            self.cuts(VIA2, lane + 50, y0 + 50, lane + LANE - 50, y1 - 50, VIA, VIA_SPACE)

    def port(self, net, y):
        x = self.lanes[net]
        self.rect(METAL3_PIN, x, y, x + LANE, y + LANE)
        self.cell.add(gdstk.Label(net, ((x + LANE / 2) / 1e3, (y + LANE / 2) / 1e3),
                                  layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))


# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------

def finger_pitch(length):
    return CUT + 2 * CUT_TO_GATE + length


def island(block, x, y, width, length, columns, gates, pmos, dummy_ends):
    """Fingers on one diffusion: columns holds len(gates) + 1 net names.

    With dummy_ends, the first and last gates are poly dummies beside the
    diffusion, not transistors. Returns the x of each contact column's centre,
    each gate's (x0, x1) and the island's right end."""
    pitch = finger_pitch(length)
    count = len(gates)
    inner = range(1, count) if dummy_ends else range(count + 1)
    left, right = x + inner[0] * pitch, x + inner[-1] * pitch + COLUMN
    block.rect(ACTIV, left, y, right, y + width)
    centres, spans = [], []
    for k in range(count + 1):
        column = x + k * pitch
        centres.append(column + COLUMN / 2 if k in inner else None)
        if k in inner:
            block.cuts(CONT, column + CUT_IN_ACTIV, y + CUT_IN_ACTIV, column + CUT_IN_ACTIV + CUT,
                       y + width - CUT_IN_ACTIV, CUT, CUT_SPACE)
            block.rect(METAL1, column + COLUMN / 2 - STRAP / 2, y, column + COLUMN / 2 + STRAP / 2, y + width)
        if k < count:
            gate = column + CUT + CUT_IN_ACTIV + CUT_TO_GATE
            # Poly dummies keep the rule's 70 nm from the diffusion.
            shift = -30 if dummy_ends and k == 0 else 30 if dummy_ends and k == count - 1 else 0
            spans.append((gate + shift, gate + shift + length))
    if pmos:
        block.rect(PSD, left - PSD_OVER_ACTIV, y - PSD_OVER_GATE_END, right + PSD_OVER_ACTIV,
                   y + width + PSD_OVER_GATE_END)
    return centres, spans, x + count * pitch + COLUMN


def row_span(length, devices, tap_net):
    """Width of a row of islands as mos_row draws it."""
    gap = ISLAND_GAP if isinstance(tap_net, str) else WELL_GAP
    islands = [len(gates) * finger_pitch(length) + COLUMN for _, gates, _ in devices]
    return sum(islands) + gap * (len(islands) - 1)


def strap(block, x, low, high):
    """Metal3 from one Metal2 level to another, with a Via2 at each end."""
    block.rect(METAL3, x, low, x + STRAP3, high + TRACK)
    for level in (low, high):
        block.cuts(VIA2, x + 50, level + 50, x + STRAP3 - 50, level + TRACK - 50, VIA, VIA_SPACE)


def mos_row(block, x, y, width, length, devices, pmos, tap_net, gate_side):
    """A row of islands with its tracks and two tap strips.

    devices holds, for each island, (columns, gates, dummy_ends). gate_side maps a gate net
    to "top" or "bottom". tap_net is one net for the whole row, or one net for each island:
    then every island has its own well, and its taps are strapped in Metal3 to its own
    track of that net. Returns the row's (x1, y0, y1)."""
    column_nets = sorted({net for columns, _, dummy_ends in devices
                          for net in (columns[1:-1] if dummy_ends else columns)})
    pitch = (width - 2 * 150) / len(column_nets)
    if pitch < TRACK + 210:
        raise ValueError(f"{len(column_nets)} tracks do not fit in {width} nm")
    level = {net: y + 150 + n * pitch + (pitch - TRACK) / 2 for n, net in enumerate(column_nets)}
    gap = ISLAND_GAP if isinstance(tap_net, str) else WELL_GAP

    # islands, straps, gates
    gate_nets = {"top": [], "bottom": []}
    for columns, gates, _ in devices:
        for net in gates:
            side = gate_side.get(net, "top")
            if net not in gate_nets[side]:
                gate_nets[side].append(net)
    cursor = x
    gate_level = {}
    extents = []
    for side, sign in (("top", 1), ("bottom", -1)):
        for n, net in enumerate(gate_nets[side]):
            base = y + width + PAD_GAP if sign > 0 else y - PAD_GAP - TRACK
            gate_level[net] = base + sign * n * TRACK_PITCH
    for columns, gates, dummy_ends in devices:
        centres, spans, right = island(block, cursor, y, width, length, columns, gates, pmos, dummy_ends)
        extents.append((cursor, right))
        for centre, net in zip(centres, columns):
            if centre is None:
                continue
            block.via12(centre - STRAP / 2, level[net], centre + STRAP / 2, level[net] + TRACK)
        for (g0, g1), net in zip(spans, gates):
            middle, pad = (g0 + g1) / 2, max(g1 - g0, COLUMN)
            p0, p1 = middle - pad / 2, middle + pad / 2
            block.rect(GATPOLY, g0, y - GATE_OVER_ACTIV, g1, y + width + GATE_OVER_ACTIV)
            if gate_side.get(net, "top") == "top":
                cut_y = y + width + PAD_GAP - CUT_IN_POLY - CUT
                block.rect(GATPOLY, p0, y + width + 100, p1, cut_y + CUT + CUT_IN_POLY)
                block.rect(METAL1, p0, cut_y - 60, p1, gate_level[net] + TRACK)
            else:
                cut_y = y - PAD_GAP + CUT_IN_POLY
                block.rect(GATPOLY, p0, cut_y - CUT_IN_POLY, p1, y - 100)
                block.rect(METAL1, p0, gate_level[net], p1, cut_y + CUT + 60)
            block.cuts(CONT, p0 + CUT_IN_POLY, cut_y, p1 - CUT_IN_POLY, cut_y + CUT, CUT, CUT_SPACE)
            block.via12(p0, gate_level[net], p1, gate_level[net] + TRACK)
        cursor = right + gap
    x1 = cursor - gap

    # tracks
    for net in column_nets:
        block.track(net, x, level[net], x1, level[net] + TRACK)
    for net, level_y in gate_level.items():
        block.track(net, x, level_y, x1, level_y + TRACK)

    # taps
    top_gate = max([gate_level[n] + TRACK for n in gate_nets["top"]], default=y + width + GATE_OVER_ACTIV)
    bottom_gate = min([gate_level[n] for n in gate_nets["bottom"]], default=y - GATE_OVER_ACTIV)
    low = min(bottom_gate, y - PSD_OVER_GATE_END) - 400 - TAP
    high = max(top_gate, y + width + PSD_OVER_GATE_END) + 400
    wells = [(tap_net, x, x1)] if isinstance(tap_net, str) else list(zip(tap_net, *zip(*extents)))
    for net, left, right in wells:
        for tap_y in (low, high):
            block.rect(ACTIV, left, tap_y, right, tap_y + TAP)
            block.cuts(CONT, left + 100, tap_y + CUT_IN_ACTIV, right - 100, tap_y + TAP - CUT_IN_ACTIV,
                       CUT, CUT_SPACE)
            block.rect(METAL1, left, tap_y, right, tap_y + TAP)
            block.via12(left + 100, tap_y + 100, right - 100, tap_y + TAP - 100)
            if isinstance(tap_net, str):
                block.track(net, left, tap_y + 100, right, tap_y + TAP - 100)
            else:
                block.rect(METAL2, left, tap_y + 100, right, tap_y + TAP - 100)
                middle = (left + right - STRAP3) / 2
                ends = (left + 500, right - 500 - STRAP3) if right - left > 10000 else ()
                for strap_x in (*ends, middle):
                    strap(block, strap_x, *sorted((tap_y + 100, level[net])))
            if not pmos:
                block.rect(PSD, left - 30, tap_y - 30, right + 30, tap_y + TAP + 30)
        if pmos:
            block.rect(NWELL, left - NWELL_OVER_PACTIV - 200, low - NWELL_OVER_NTAP,
                       right + NWELL_OVER_PACTIV + 200, high + TAP + NWELL_OVER_NTAP)
    return x1, low, high + TAP


def paired(units, first, second, drains, source, dummy):
    """Columns and gates of one island of two-finger units sharing their drains.

    units is a string such as "ABBA"; a poly dummy on the dummy net closes
    each end."""
    columns, gates = [dummy, source], [dummy]
    for unit in units:
        device = first if unit == "A" else second
        columns += [drains[unit], source]
        gates += [device, device]
    columns.append(dummy)
    gates.append(dummy)
    return columns, gates, True


def single(count, gate, source, drain, dummy=None):
    """Columns and gates of one device of count fingers, closed by poly dummies
    on the dummy net if one is given."""
    columns = [source if k % 2 == 0 else drain for k in range(count + 1)]
    if dummy is None:
        return columns, [gate] * count, False
    return [dummy, *columns, dummy], [dummy, *[gate] * count, dummy], True


def ring(nets, gates, count, dummy):
    """Columns and gates of one island in which four switches share their diffusions in
    the cyclic order of nets, the second half mirroring the first.

    Every switch then has its centroid at the island's centre. count, the island's
    finger count, is a multiple of eight."""
    half = count // 2
    columns = [nets[k % len(nets)] for k in range(half + 1)]
    fingers = [gates[k % len(gates)] for k in range(half)]
    columns += columns[-2::-1]
    fingers += fingers[::-1]
    return [dummy, *columns, dummy], [dummy, *fingers, dummy], True


# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

HEAD = 430                             # poly head beyond the body, holding the contacts


def rppd(block, x, y, width, length, across=False):
    """One rppd with its body from y to y + length, or from x to x + length if
    across. Returns its two head boxes of Metal1."""
    def box(layer, u0, v0, u1, v1):
        # u runs across the body and v along it
        corners = (x + v0, y + u0, x + v1, y + u1) if across else (x + u0, y + v0, x + u1, y + v1)
        if layer:
            block.rect(layer, *corners)
        return corners

    box(GATPOLY, 0, -HEAD, width, length + HEAD)
    box(POLYRES, 0, 0, width, length)
    box(SALBLOCK, -200, 0, width + 200, length)
    box(PSD, -180, -HEAD - 180, width + 180, length + HEAD + 180)
    box(EXTBLOCK, -200, -HEAD - 180, width + 200, length + HEAD + 180)
    heads = []
    for cut in (-360, length + 200):
        block.cuts(CONT, *box(None, 70, cut, width - 70, cut + CUT), CUT, CUT_SPACE)
        heads.append(box(METAL1, 20, cut - 70, width - 20, cut + CUT + 70))
    return heads


def mim(block, x, y, side):
    """One cap_cmim: Metal5 bottom plate, Vmim array under a TopMetal1 top plate."""
    block.rect(MIM, x, y, x + side, y + side)
    block.rect(METAL5, x - 600, y - 600, x + side + 600, y + side + 600)
    block.cuts(VMIM, x + 600, y + 600, x + side - 600, y + side - 600, MIM_VIA, MIM_VIA_SPACE)
    block.rect(TOPMETAL1, x + 550, y + 550, x + side - 550, y + side - 550)


def stack(block, x, y, top):
    """Vias from a Metal3 channel column up to Metal5, and to TopMetal1 if top."""
    for cut in (VIA3, VIA4):
        block.cuts(cut, x + 100, y + 100, x + LANE - 100, y + 1900, VIA, VIA_SPACE)
    block.rect(METAL4, x, y, x + LANE, y + 2000)
    block.rect(METAL5, x, y, x + LANE, y + 2000)
    if top:
        block.rect(METAL5, x - 500, y - 500, x + LANE + 500, y + 2500)
        block.cuts(TOPVIA1, x, y, x + LANE, y + 2000, MIM_VIA, MIM_VIA_SPACE)
        block.rect(TOPMETAL1, x - 500, y - 500, x + LANE + 500, y + 2500)


def drop(block, net, head, level, down):
    """Metal1 from a head to a Metal2 level, with its Via1; a channel track if net."""
    x0, y0, x1, y1 = head
    middle = (x0 + x1) / 2
    block.rect(METAL1, middle - 200, level if down else level + TRACK, middle + 200, y0 if down else y1)
    block.via12(middle - 200, level, middle + 200, level + TRACK)
    if net:
        block.tracks.append((net, level, level + TRACK, middle + 200))
    return middle


# ------------------------------------------------------------------------------
# pre_ota
# ------------------------------------------------------------------------------

def row_height_below(bottom_gates):
    return (PAD_GAP + TRACK + (bottom_gates - 1) * TRACK_PITCH if bottom_gates else PSD_OVER_GATE_END) + 400 + TAP


def place_rows(block, top, rows, axis=None):
    """Rows upward from top, each (gap, width, length, devices, pmos, tap_net, gate_side),
    centred on axis if one is given. Returns the top of the last row."""
    for gap, width, length, devices, pmos, tap_net, gate_side in rows:
        below = row_height_below(sum(side == "bottom" for side in gate_side.values()))
        x = 0 if axis is None else snap(axis - row_span(length, devices, tap_net) / 2)
        _, _, top = mos_row(block, x, top + gap + below, width, length, devices, pmos, tap_net, gate_side)
    return top


# ---- degeneration units ---------------------------------------------------------
RESISTOR_W, RESISTOR_L, RESISTOR_PITCH = 2000, 29500, 2900

# Units from left to right as (bottom net, top net). The mirror's sixteen alternate
# s3 and s4 and mirror at the pair's axis. The replica string of the second stage
# and XM6's three units sit outside them, with dummies between.
DEGENERATION = [("VSS", "VSS"), ("rr1", "rr2"), ("rr3", "rr2"), ("rr3", "rr4"), ("VSS", "rr4"),
                ("VSS", "VSS"),
                *[("s3" if unit == "A" else "s4", "VSS") for unit in "ABABABABBABABABA"],
                ("VSS", "VSS"), ("s6", "VSS"), ("s6", "VSS"), ("s6", "VSS"), ("VSS", "VSS")]
MIRROR_UNITS = 6, 22                   # first and end index of the mirror's units
LEVELS_BELOW = {"s3": 0, "s4": 1, "s6": 2, "rr1": 3, "VSS": 4}


def degeneration(block, bottom, axis):
    """The row of rppd units above bottom, centred on axis. Returns its top."""
    heads_bottom = bottom + 1000 + TRACK + len(LEVELS_BELOW) * TRACK_PITCH
    body = heads_bottom + HEAD
    centre = sum(MIRROR_UNITS) / 2 - 0.5
    heads = [rppd(block, snap(axis + (n - centre) * RESISTOR_PITCH - RESISTOR_W / 2), body,
                  RESISTOR_W, RESISTOR_L) for n in range(len(DEGENERATION))]
    above = heads[0][1][3] + 1000
    for n, nets in enumerate(DEGENERATION):
        for side, net in enumerate(nets):
            if net == "VSS" and side == 1:
                drop(block, net, heads[n][side], above, False)
            elif net in LEVELS_BELOW:
                level = heads_bottom - 1000 - TRACK - LEVELS_BELOW[net] * TRACK_PITCH
                drop(block, net, heads[n][side], level, True)
            elif n + 1 < len(DEGENERATION) and DEGENERATION[n + 1][side] == net:
                left, right = heads[n][side], heads[n + 1][side]
                block.rect(METAL1, left[2] - 10, left[1], right[0] + 10, left[3])
    return above + TRACK


# ---- Miller capacitor -------------------------------------------------------------
MIM_SIDE, MIM_PITCH = 60000, 62000
MIM_COLUMNS, MIM_ROWS = 4, 7           # 28 places, the top right one left empty


def pre_ota():
    # Neighbouring columns couple by about 40 fF along the cell's height. The phases
    # keep to the far side behind OUT, and each net that the choppers swap has its
    # twin's kind of neighbours: a bias net or the common source.
    block = Block("pre_ota", ["PH1", "PH2", "OUT", "cz", "n2", "d6", "s6", "stage1", "mirror",
                              "VDD", "INP", "VSS", "INN", "IB", "g1", "tail", "g2", "nb", "d1", "shift",
                              "d2", "casc", "c1", "cascn", "c2", "rep6", "s3", "rr1", "s4"])

    # The input pair sets the axis on which every row is centred.
    pair = [[paired(("AB" if row % 2 == 0 else "BA") * 25, "g1", "g2", {"A": "d1", "B": "d2"}, "tail", "tail")]
            for row in range(10)]
    axis = row_span(2500, pair[0], "tail") / 2

    top = place_rows(block, 0, [
        # follower and its sink, NMOS bias diode, cascode-gate sink
        (0, 4000, 2000, [single(27, "nb", "VSS", "OUT"), single(1, "nb", "VSS", "nb"),
                         single(1, "nb", "VSS", "casc")], False, "VSS", {}),
        (2000, 10000, 2000, [single(40, "n2", "OUT", "VDD")], False, "VSS", {}),

        # second stage and its replica
        (2000, 8000, 500, [single(12, "cascn", "d6", "n2"), single(1, "cascn", "rep6", "cascn")],
         False, "VSS", {}),
        (2000, 25000, 4000, [single(15, "stage1", "s6", "d6"), single(1, "rep6", "rr1", "rep6")],
         False, "VSS", {}),
    ], axis)
    top = degeneration(block, top + 2000, axis)

    # replica cascode's resistor from the common source
    y = top + 2000
    left, right = rppd(block, 2000, y, 500, 96000, across=True)
    drop(block, "tail", left, y + 2000, False)
    drop(block, "shift", right, y + 2000 + TRACK_PITCH, False)
    top = y + 2000 + TRACK_PITCH + TRACK

    top = place_rows(block, top, [
        # mirror, XM3 and XM4 crossed over two rows and mirrored at the axis
        (2000, 25000, 4000, [single(20, "mirror", "s3", "c1", "VSS"), single(20, "mirror", "s4", "c2", "VSS")],
         False, "VSS", {}),
        (2000, 25000, 4000, [single(20, "mirror", "s4", "c2", "VSS"), single(20, "mirror", "s3", "c1", "VSS")],
         False, "VSS", {}),

        # demodulator, XSD3 XSD1 | XSD2 XSD4, so c1's switches mirror c2's at the axis.
        # Both phases take tracks above the row, behind the dummies' VSS track, because
        # a phase track beside a signal track couples into it along the run to the channel.
        (2000, 10000, 130, [single(4, "PH2", "c1", "mirror", "VSS"), single(4, "PH1", "c1", "stage1", "VSS"),
                            single(4, "PH1", "c2", "mirror", "VSS"), single(4, "PH2", "c2", "stage1", "VSS")],
         False, "VSS", {}),

        # cascodes, each in a well on its own source, the replica between them on the axis
        (3000, 30000, 1000, [single(64, "casc", "d1", "c1"), single(2, "casc", "shift", "casc"),
                             single(64, "casc", "d2", "c2")], True, ("d1", "shift", "d2"), {}),

        # PMOS bias, tail and second-stage sources in one VDD well
        (3000, 30000, 2000, [single(12, "IB", "VDD", "n2"), single(64, "IB", "VDD", "tail"),
                             single(2, "IB", "VDD", "IB"), single(1, "IB", "VDD", "nb"),
                             single(1, "IB", "VDD", "cascn")], True, "VDD", {}),

        # input pair, ABAB rows alternating with BABA for one common centroid. The gate
        # tracks change sides from row to row, so g1 and g2 see the same neighbours.
        *[(3000 if row == 0 else 400, 30000, 2500, pair[row], True, "tail",
           {("g2", "g1")[row % 2]: "bottom"}) for row in range(10)],

        # input chopper, its four switches sharing one centroid
        (3000, 10000, 130, [ring(("INP", "g1", "INN", "g2"), ("PH1", "PH2", "PH1", "PH2"), 96, "VSS")],
         False, "VSS", {}),
    ], axis)

    # nulling resistor and Miller capacitors
    base = top + 4000
    low, high = rppd(block, 1000, base + 1000, 1000, 11500)
    drop(block, "stage1", low, low[1] - 1500, True)
    drop(block, "cz", high, high[3] + 1000, False)
    caps = (4000, base)
    for i in range(MIM_COLUMNS):
        for j in range(MIM_ROWS):
            if (i, j) != (MIM_COLUMNS - 1, MIM_ROWS - 1):
                mim(block, caps[0] + 600 + i * MIM_PITCH, caps[1] + 600 + j * MIM_PITCH, MIM_SIDE)
    right, top = caps[0] + MIM_COLUMNS * MIM_PITCH, caps[1] + MIM_ROWS * MIM_PITCH
    # The bottom-plate sheet leaves the empty place out, which would break the slit rule.
    block.rect(METAL5, caps[0], caps[1], right, top - MIM_PITCH)
    block.rect(METAL5, caps[0], top - MIM_PITCH, right - MIM_PITCH, top)
    for i in range(MIM_COLUMNS - 1):
        x = caps[0] + 600 + i * MIM_PITCH + MIM_SIDE - 550
        block.rect(TOPMETAL1, x, caps[1] + 1150, x + MIM_PITCH - MIM_SIDE + 1100, top - 1150)
    for j in range(MIM_ROWS - 1):
        y = caps[1] + 600 + j * MIM_PITCH + MIM_SIDE - 550
        block.rect(TOPMETAL1, caps[0] + 1150, y, right - 1150, y + MIM_PITCH - MIM_SIDE + 1100)

    # plates to the channel
    lane = block.lanes["n2"]
    block.rect(METAL5, lane, caps[1] + 2000, caps[0], caps[1] + 4000)
    stack(block, lane, caps[1] + 2000, False)
    lane = block.lanes["cz"]
    block.rect(TOPMETAL1, lane - 500, top + 2000, caps[0] + 3000, top + 4000)
    block.rect(TOPMETAL1, caps[0] + 1150, top - 3000, caps[0] + 3000, top + 4000)
    stack(block, lane, top + 2000, True)

    block.channel(top + 5000, 0)
    for net in ("VDD", "VSS", "IB", "INP", "INN", "OUT", "PH1", "PH2"):
        block.port(net, top + 3000)
    return block.cell


# ------------------------------------------------------------------------------
# pre_fb
# ------------------------------------------------------------------------------

UNIT_W, UNIT_L, UNIT_PITCH = 4000, 1015, 4900

# String units in series order, by position in a row of 60. The 6 units from
# RET sit at the centre, the next 13 on both sides of them and the last 41
# outside, so the three parts and both taps share a centroid within one unit.
SERIES = [*range(27, 33), *range(33, 39), *range(26, 19, -1), *range(19, -1, -1), *range(39, 60)]
TAPS = {5: "tap6", 18: "tap19"}        # node after the series unit of this index
DUMMIES = 2                            # at each end of the row


def pre_fb():
    block = Block("pre_fb", ["VDD", "VSS", "OUT", "RET", "INN", "PRE20", "IN", "VCM", "tap6", "tap19", "PRE20B"])

    # tap switches and select inverter
    top = place_rows(block, 0, [
        (0, 5000, 130, [single(24, "PRE20", "tap6", "INN"), single(16, "PRE20B", "tap19", "INN")],
         False, "VSS", {}),
        (2000, 2000, 130, [single(1, "PRE20", "VSS", "PRE20B")], False, "VSS", {}),
        (3000, 2000, 130, [single(1, "PRE20", "VDD", "PRE20B")], True, "VDD", {}),
    ])

    # string
    levels = ({"RET": 0, "OUT": 1, "tap6": 2, 11: 3, "VSS": 4},    # below the row
              {"tap19": 0, 38: 1, "VSS": 2})                      # above it
    body = top + 3000 + 1000 + 430 + len(levels[0]) * TRACK_PITCH
    heads = []
    for position in range(60 + 2 * DUMMIES):
        heads.append(rppd(block, position * UNIT_PITCH, body, UNIT_W, UNIT_L))
    below = heads[0][0][1] - 1000 - TRACK
    above = heads[0][1][3] + 1000

    def level(key, side):
        return below - levels[0][key] * TRACK_PITCH if side == 0 else above + levels[1][key] * TRACK_PITCH

    for position in [*range(DUMMIES), *range(60 + DUMMIES, 60 + 2 * DUMMIES)]:
        for side in (0, 1):
            drop(block, "VSS", heads[position][side], level("VSS", side), side == 0)
    unit = [heads[p + DUMMIES] for p in SERIES]
    drop(block, "RET", unit[0][0], level("RET", 0), True)
    drop(block, "OUT", unit[59][0], level("OUT", 0), True)
    for k in range(59):
        side = 1 if k % 2 == 0 else 0                  # out end of unit k: top when k is even
        a, b = unit[k][side], unit[k + 1][side]
        if abs(SERIES[k] - SERIES[k + 1]) == 1:
            left, right = sorted((a, b))
            block.rect(METAL1, left[2] - 10, left[1], right[0] + 10, left[3])
        else:
            ends = [drop(block, None, head, level(k, side), side == 0) for head in (a, b)]
            block.rect(METAL2, min(ends) - 200, level(k, side), max(ends) + 200, level(k, side) + TRACK)
        if k in TAPS:
            drop(block, TAPS[k], a, level(TAPS[k], side), side == 0)

    # input bias
    y = level("VSS", 1) + 3000
    left, right = rppd(block, 1000, y, 500, 196700, across=True)
    drop(block, "IN", left, y + 2000, False)
    drop(block, "VCM", right, y + 2000 + TRACK_PITCH, False)

    # the lowest track sets the channel's foot
    foot = min(y0 for _, y0, _, _ in block.tracks) - 2000
    roof = y + 7000
    block.channel(roof, foot)
    for net in ("VDD", "VSS", "OUT", "RET", "INN", "PRE20", "IN", "VCM"):
        block.port(net, roof - 1500)
    return block.cell


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="draw pre_ota and pre_fb")
    parser.add_argument("--output", default="build/layout")
    args = parser.parse_args(argv)
    folder = Path(args.output)
    folder.mkdir(parents=True, exist_ok=True)
    for make in (pre_ota, pre_fb):
        cell = make()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(folder / f"{cell.name}.gds")
        print(f"{cell.name}: {cell.bounding_box()}")


if __name__ == "__main__":
    main()
