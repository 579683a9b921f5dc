import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / 'build' / 'layout'
PCELLS = BUILD / 'pcells'

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
M1 = (8, 0)
V1 = (19, 0)
M2 = (10, 0)
V2 = (29, 0)
M3 = (30, 0)
V3 = (49, 0)
M4 = (50, 0)
V4 = (66, 0)
M5 = (67, 0)
TV1 = (125, 0)
TM1 = (126, 0)
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# RULES
GRID = 0.005
BUS_W = 0.44
BUS_PITCH = 0.8
VIA = 0.19
TRACK_W = 0.3
TAB_W = 1.64

# LEAKAGE LOOP, ITS CONTROL AND THE POWER-ON ASSIST: (w, l) IN UM, AS IN THE SCHEMATIC
# Devices drawn as fingers of one PCell must keep one size; the script stops otherwise.
LOOP_SIZES = {
    'XLA': (4, 2), 'XLB': (4, 2), 'XLT': (1, 4),
    'XLPA': (2, 4), 'XLPO': (2, 4), 'XLPB': (2, 4), 'XLPC': (2, 4),
    'XLNM': (1, 8), 'XLNO': (1, 8), 'XLNMC': (5, 1), 'XLNOC': (5, 1),
    'XSBO': (0.6, 0.13), 'XSBT': (0.6, 0.13), 'XSGM': (0.3, 0.13),
    'XIPN': (0.3, 0.13), 'XIPP': (0.6, 0.13),
    'XRSN1': (0.3, 0.13), 'XRSN2': (0.3, 0.13), 'XRSP1': (0.6, 0.13), 'XRSP2': (0.6, 0.13),
    'XENN1': (0.3, 0.13), 'XENN2': (0.3, 0.13), 'XENP1': (0.6, 0.13), 'XENP2': (0.6, 0.13),
    'XEBN': (0.3, 0.13), 'XEBP': (0.6, 0.13),
    'XABN': (0.3, 0.13), 'XABP': (0.6, 0.13),
    'XAG2': (0.3, 0.13), 'XAFB': (0.3, 0.5),
}

lib = gdstk.Library('knit', unit=1e-6, precision=1e-9)
top = lib.new_cell('knit_core')
pcell_cells = {}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(layer, x0, y0, x1, y1, cell=None):
    (cell or top).add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))


def box(layer, x, y, w, h):
    rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


# PCELLS
def pcell(kind, **params):
    key = kind + '_' + '_'.join(f'{k}{v}' for k, v in params.items()).replace('.', 'p')
    if key in pcell_cells:
        return pcell_cells[key]
    path = PCELLS / f'{key}.gds'
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        # the kit's PCell library writes scratch modules under fixed names in the temp folder, so
        # two builds at once (signoff's faults) each need their own
        scratch = PCELLS / 'tmp'
        scratch.mkdir(exist_ok=True)
        env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout",
                   TMPDIR=str(scratch))
        # the kit's PCells run in KLayout's own Python, one cell a call
        subprocess.run([os.environ.get('PYTHON_EXE', 'python3'), str(ROOT / 'layout' / 'pcell.py'),
                        kind, key, str(path)] + [f'{k}={v}' for k, v in params.items()],
                       check=True, env=env)
    cell = gdstk.read_gds(str(path)).cells[0]
    lib.add(cell)
    pcell_cells[key] = cell
    return cell


def shapes(cell, layer):
    found = {}
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found[(round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))] = None
    return sorted(found, key=lambda b: (b[0], b[1]))


# VIAS
def via1(x, y):
    box(V1, x, y, VIA, VIA)
    box(M1, x, y, 0.21, 0.29)
    box(M2, x, y, 0.2, 0.29)


def via2(x, y):
    box(V2, x, y, VIA, VIA)
    box(M2, x, y, 0.2, 0.29)
    box(M3, x, y, 0.29, 0.2)


def via3(x, y):
    box(V3, x, y, VIA, VIA)
    box(M3, x, y, 0.4, 0.4)
    box(M4, x, y, 0.4, 0.4)


def via4(x, y):
    box(V4, x, y, VIA, VIA)
    box(M4, x, y, 0.4, 0.4)
    box(M5, x, y, 0.4, 0.4)


def contact(x, y):
    box(CONT, x, y, 0.16, 0.16)


# BUSES
class Bus:
    def __init__(self, net, y, width=BUS_W):
        self.net, self.y, self.width = net, y, width
        self.xs = []

    def tap(self, x):
        self.xs.append(x)
        via1(x, self.y)

    def drop(self, x):
        self.xs.append(x)
        via2(x, self.y)

    def draw(self, extra=0.2):
        rect(M2, min(self.xs) - extra, self.y - self.width / 2, max(self.xs) + extra, self.y + self.width / 2)


buses = []


# Buses of two nets that touch would short silently too.
def check_buses():
    drawn = [b for b in buses if b.xs]
    for i, a in enumerate(drawn):
        for b in drawn[i + 1:]:
            if a.net == b.net or abs(a.y - b.y) > (a.width + b.width) / 2 + 0.25:
                continue
            if min(a.xs) - 0.65 < max(b.xs) and min(b.xs) - 0.65 < max(a.xs):
                sys.exit(f'knit_core: Metal2 of {a.net} at y={a.y} runs into {b.net} at y={b.y}')


def bus(net, y, width=BUS_W):
    made = Bus(net, y, width)
    buses.append(made)
    return made


# DEVICES
def mos(kind, x, y, params, diffs, gates, routes, gate_routes=None):
    cell = pcell(kind, **params)
    top.add(gdstk.Reference(cell, (x, y)))
    strips = [s for s in shapes(cell, M1) if s[1] == 0.0]
    polys = [p for p in shapes(cell, GATPOLY)]
    height = strips[0][3]
    assert len(strips) == len(diffs) and len(polys) == len(gates), (kind, params)

    for strip, net in zip(strips, diffs):
        if net is None:
            # An inner node of a series pair has no wire. Its Metal1 is grown to the minimum area,
            # away from the gates.
            if (strip[2] - strip[0]) * height < 0.09:
                if (gate_routes or routes)[gates[0]].y > y:
                    rect(M1, x + strip[0], y - 0.3, x + strip[2], y + height)
                else:
                    rect(M1, x + strip[0], y, x + strip[2], y + height + 0.3)
            continue
        target = routes[net]
        xc = x + (strip[0] + strip[2]) / 2
        if target.y > y:
            rect(M1, x + strip[0], y + height - 0.1, x + strip[2], target.y + 0.145)
        else:
            rect(M1, x + strip[0], target.y - 0.145, x + strip[2], y + 0.1)
        target.tap(xc)

    for poly, net in zip(polys, gates):
        target = (gate_routes or routes)[net]
        xc = x + (poly[0] + poly[2]) / 2
        pad = max(poly[2] - poly[0], 0.3)
        if target.y > y:
            edge = y + height + 0.18
            rect(GATPOLY, xc - pad / 2, edge - 0.05, xc + pad / 2, edge + 0.4)
            contact(xc, edge + 0.22)
            rect(M1, xc - 0.13, edge + 0.09, xc + 0.13, target.y + 0.145)
        else:
            edge = y - 0.18
            rect(GATPOLY, xc - pad / 2, edge - 0.4, xc + pad / 2, edge + 0.05)
            contact(xc, edge - 0.22)
            rect(M1, xc - 0.13, target.y - 0.145, xc + 0.13, edge - 0.09)
        target.tap(xc)


def um(value):
    return f'{round(value, 4):g}u'


def fingers(*names, split=1, dummies=0):
    sizes = {LOOP_SIZES[name] for name in names}
    if len(sizes) != 1:
        sys.exit(f'knit_core: {", ".join(names)} are fingers of one PCell and need one size')
    w, l = sizes.pop()
    count = len(names) * split + dummies
    return dict(w=um(w / split * count), l=um(l), ng=count)


def finger_w(*names, split=1):
    return LOOP_SIZES[names[0]][0] / split


def tap(x, y, level, tie='p'):
    rect(ACTIV, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if tie == 'p':
        rect(PSD, x - 0.35, y - 0.35, x + 0.35, y + 0.35)
    contact(x, y)
    rect(M1, x - 0.13, min(y, level.y) - 0.145, x + 0.13, max(y, level.y) + 0.145)
    level.tap(x)


def width(kind, params):
    return max(s[2] for s in shapes(pcell(kind, **params), ACTIV))


def label(net, layer, x, y):
    box((layer[0], PIN_DATATYPE), x, y, 0.2, 0.2)
    top.add(gdstk.Label(net, (x, y), layer=layer[0], texttype=TEXT_DATATYPE))


def ring(x0, y0, x1, y1, tie):
    width = 0.6
    for a, b, c, d in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                       (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        rect(ACTIV, a, b, c, d)
        rect(M1, a, b, c, d)
        if tie == 'p':
            rect(PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
    count_x = int((x1 - x0 - width) / 0.5)
    count_y = int((y1 - y0 - width) / 0.5)
    for i in range(count_x + 1):
        x = x0 + width / 2 + i * (x1 - x0 - width) / count_x
        contact(x, y0 + width / 2)
        contact(x, y1 - width / 2)
    for i in range(1, count_y):
        y = y0 + width / 2 + i * (y1 - y0 - width) / count_y
        contact(x0 + width / 2, y)
        contact(x1 - width / 2, y)


def ring_drop(x, y):
    via1(x, y)
    via2(x, y)
    box(M2, x, y, 0.4, 0.4)


def resistor(x, y, params, nets, routes):
    cell = pcell('rppd', **params)
    top.add(gdstk.Reference(cell, (x, y)))
    pads = [p for p in shapes(cell, M1)]
    for pad, net in zip(pads, nets):
        target = routes[net]
        xc = x + (pad[0] + pad[2]) / 2
        rect(M1, xc - 0.13, target.y - 0.145, xc + 0.13, y + pad[3])
        target.tap(xc)


def capacitor(x, y, size, top_x, bottom_x):
    cell = pcell('cmim', w=f'{size}u', l=f'{size}u')
    top.add(gdstk.Reference(cell, (x, y)))

    # top plate: a TopMetal1 tab down past the bottom plate onto a Metal5 island
    tx, ty = x + top_x, y - 1.7
    rect(TM1, tx - TAB_W / 2, y + 1.0, tx + TAB_W / 2, ty - 0.65)
    box(TV1, tx, ty, 0.42, 0.42)
    box(M5, tx, ty, 0.8, 0.8)
    via4(tx, ty)
    via3(tx, ty)

    # bottom plate: down from its margin
    bx, by = x + bottom_x, y - 0.3
    via4(bx, by)
    via3(bx, by)
    return (tx, ty), (bx, by)


# METAL3 RISERS
# Risers of two nets that touch would short silently in the GDS, so the script stops instead.
drops = []


def drop(net, x, y0, y1):
    lo, hi = min(y0, y1), max(y0, y1)
    for other, ox, olo, ohi in drops:
        if other != net and abs(ox - x) < TRACK_W + 0.21 and olo < hi + 0.21 and lo < ohi + 0.21:
            sys.exit(f'knit_core: Metal3 of {net} at x={x} runs into {other} at x={ox}')
    drops.append((net, x, lo, hi))
    rect(M3, x - TRACK_W / 2, lo - 0.15, x + TRACK_W / 2, hi + 0.15)


def join(net, x, *levels):
    ys = []
    for level in levels:
        assert level.net == net, (level.net, net)
        level.drop(x)
        ys.append(level.y)
    drop(net, x, min(ys), max(ys))


def plate(net, x, y, channel):
    channel[net].drop(x)
    drop(net, x, y, channel[net].y)


# DISCHARGE SINKS: M2, TEN REFERENCE UNITS (R), TEN MREP SINK UNITS (S), TEN THRESHOLD-TOP SINK
# UNITS (K), EACH A LONG DEVICE UNDER ITS SELF-CASCODE, IN ONE COMMON-CENTROID ARRAY ABOUT M2
SINK_ROWS = ['DRSKRSKRSKRSD', 'DDKRSKMKSRKDD', 'DSRKSRKSRKSRD']
SINK_UNIT = {'M': ('VGM', 'IN'), 'R': ('IDIS', 'IDIS'), 'S': ('IDIS', 'VGR'), 'K': ('VGN2', 'X'),
             'D': ('VSSA', 'VSSA')}
SINK_X, SINK_Y, SINK_PITCH, SINK_ROW = 61.5, 1.5, 5.3, 12.4
# VGM leaves M2 on the top row's drain level of IN, which no unit of that row uses
VGM_Y = SINK_Y + 2 * SINK_ROW + 8.6


def sink_array(channel):
    ring(59.5, 0, 136.5, 39.3, 'p')
    risers = {}
    segments = []
    for row, pattern in enumerate(SINK_ROWS):
        y = SINK_Y + row * SINK_ROW
        routes = {'VSSA': bus('VSSA', y + 1.9), 'IDIS': bus('IDIS', y + 2.7)}
        drains = {net: bus(net, y + 8.6 + i * BUS_PITCH)
                  for i, net in enumerate(['IN', 'IDIS', 'VGR', 'X', 'VSSA'])}
        # VGN2 and M2's VGM share one level, in segments along the row
        row_segments = []
        for column, kind in enumerate(pattern):
            x = SINK_X + column * SINK_PITCH
            gate, drain = SINK_UNIT[kind]
            if gate in ('VGN2', 'VGM'):
                if not row_segments or row_segments[-1][0].net != gate:
                    row_segments.append((bus(gate, y + 3.5), []))
                row_segments[-1][1].append(column)
                gates = dict(routes, **{gate: row_segments[-1][0]})
            else:
                gates = routes
            if kind == 'D':
                lower = dict(gates, INNER=routes['VSSA'])
                upper = {'INNER': drains['VSSA'], 'DRAIN': drains['VSSA'], 'VSSA': drains['VSSA']}
            else:
                lower = dict(gates, INNER=bus(f'N{row}_{column}', y + 4.3))
                upper = dict(lower, DRAIN=drains[drain])
            mos('nmos', x, y, dict(w='1u', l='4u', ng=1), ['VSSA', 'INNER'], [gate], lower)
            mos('nmos', x + 0.6, y + 5.2, dict(w='5u', l='1u', ng=2), ['INNER', 'DRAIN', 'INNER'],
                [gate, gate], upper)
        for level in list(routes.values()) + list(drains.values()) + [row_segments[-1][0]]:
            if level.xs:
                risers.setdefault(level.net, []).append(level)
        segments.append(row_segments)
    for i, net in enumerate(['VSSA', 'IDIS', 'VGN2', 'IN', 'VGR', 'X']):
        join(net, 130.7 + i * BUS_PITCH, *risers[net], channel[net])

    # A VGN2 segment short of the risers drops to the bottom row's, in the gap after its last unit.
    # M2's own segment rises to the VGM level beside its gate taps.
    for row_segments in segments:
        for level, columns in row_segments[:-1]:
            x = SINK_X + columns[-1] * SINK_PITCH
            if level.net == 'VGM':
                join('VGM', x + 1.9, level, channel['VGM'])
            else:
                join('VGN2', x + SINK_PITCH - 0.3, level, segments[0][-1][0])


# M1 (MIDDLE), MREP (P) AND THRESHOLD TOP (T) UNITS: PMOS W=2U L=2U
# Each unit's source runs up to its series switch (2U/0.13U) in the row above: HOLD gates M1's,
# VSSA the always-on twins of Mrep and MT.
PMOS_ROW = 'DTPTPTPTPTP1PTPTPTPTPTD'
PMOS_UNIT = {'1': ('S1', 'IN', 'VG', 'OUT', 'HOLD'), 'P': ('SP', 'VGR', 'VGR', 'VREST', 'VSSA'),
             'T': ('ST', 'X', 'VGT', 'VTOP', 'VSSA')}
UNIT_PITCH, UNIT_Y, SWITCH_Y = 3.2, 83.5, 94.4


def unit_row(channel):
    units = {net: bus(net, 86.4 + i * BUS_PITCH)
             for i, net in enumerate(['OUT', 'IN', 'VG', 'VREST', 'VGR', 'VTOP', 'X', 'VGT', 'VDDA'])}
    gates = {'VSSA': bus('VSSA', 97.4), 'HOLD': bus('HOLD', 98.2)}
    count = {'P': 0, 'T': 0}
    for i, kind in enumerate(PMOS_ROW):
        x = 2 + i * UNIT_PITCH
        if kind == 'D':
            mos('pmos', x, UNIT_Y, dict(w='2u', l='2u', ng=1), ['VDDA', 'VDDA'], ['VDDA'], units)
            continue
        inner, drain, gate, rail, switch_gate = PMOS_UNIT[kind]
        if kind in count:
            count[kind] += 1
            inner = f'{inner}{count[kind]}'
        routes = dict(units, INNER=bus(inner, 93.6), **gates)
        mos('pmos', x, UNIT_Y, dict(w='2u', l='2u', ng=1), ['INNER', drain], [gate], routes)
        mos('pmos', x, SWITCH_Y, dict(w='2u', l='0.13u', ng=1), ['INNER', rail], [switch_gate], routes)
    rect(PSD, 1.82, UNIT_Y - 0.3, 2 + (len(PMOS_ROW) - 1) * UNIT_PITCH + 2.86, UNIT_Y + 2.3)
    for i, net in enumerate(units):
        join(net, 66.0 + i * BUS_PITCH, units[net], channel[net])
    join('VSSA', 65.0, gates['VSSA'], channel['VSSA'])
    label('HOLD', M2, gates['HOLD'].xs[0], gates['HOLD'].y)


# the small NMOS switches of the power-on assist, between the channel and the resistors' ends
ASSIST_Y = 62.5


def pmos_zone(channel, east, assist):
    rect(NWELL, 0, 62.0, 94.0, 99.7)
    ring(0.5, 62.5, 93.5, 99.2, 'n')
    ring_drop(40.0, 62.8)
    channel['VDDA'].drop(40.0)
    drop('VDDA', 40.0, channel['VDDA'].y, 62.8)

    # FOLD SOURCE MPF, TWO ROWS OF 36 FINGERS
    for y in (64.5, 73.5):
        fold = {net: bus(net, y + 5.9 + i * BUS_PITCH) for i, net in enumerate(['VDDA', 'FOLD', 'VBPF'])}
        mos('pmos', 2, y, dict(w='180u', l='1u', ng=36), ['VDDA', 'FOLD'] * 18 + ['VDDA'], ['VBPF'] * 36, fold)
        for i, net in enumerate(['VDDA', 'FOLD', 'VBPF']):
            join(net, 10.0 + i * BUS_PITCH, fold[net], channel[net])

    # PMOS CASCODE MPC
    cascode = {net: bus(net, 73.4 + i * BUS_PITCH) for i, net in enumerate(['FOLD', 'OUT', 'VBPC'])}
    mos('pmos', 55, 64.5, dict(w='120u', l='1u', ng=15), ['FOLD', 'OUT'] * 8, ['VBPC'] * 15, cascode)
    for i, net in enumerate(['FOLD', 'OUT', 'VBPC']):
        join(net, 60.0 + i * BUS_PITCH, cascode[net], channel[net])

    # MIC GATE SOURCE MPCI
    source = {net: bus(net, 70.4 + i * BUS_PITCH) for i, net in enumerate(['VCID', 'VDDA', 'VBPF'])}
    mos('pmos', 78, 64.5, dict(w='5u', l='1u', ng=1), ['VCID', 'VDDA'], ['VBPF'], source)
    for i, net in enumerate(['VCID', 'VDDA', 'VBPF']):
        join(net, 80.6 + i * BUS_PITCH, source[net], channel[net])

    # VBP FILTER RESISTOR, BODY IN THE WELL AT VDDA LIKE ITS SCHEMATIC BULK
    ends = {'VBP': bus('VBP', 64.3), 'VBPF': bus('VBPF', 65.1)}
    resistor(84, 66.3, dict(w='0.5u', l='24u', b=11), ['VBP', 'VBPF'], ends)
    join('VBPF', 86.0, ends['VBPF'], channel['VBPF'])

    # ITS POWER-ON ASSIST, XABP IN THE WELL ON MPCI'S VBPF LEVEL AND XABN JUST OUT OF IT
    switch = {'VBPF': source['VBPF'], 'VBP': bus('VBP', 72.8), 'PORB': bus('PORB', 74.6 + finger_w('XABP'))}
    mos('pmos', 80.6, 73.4, fingers('XABP'), ['VBPF', 'VBP'], ['PORB'], switch)
    join('VBP', 85.0, ends['VBP'], channel['VBP'], switch['VBP'])
    join('PORB', 83.4, switch['PORB'], east['PORB'])
    mos('nmos', 94.6, ASSIST_Y, fingers('XABN'), ['VBP', 'VBPF'], ['POR'], dict(ends, POR=assist['POR']))
    tap(96.1, ASSIST_Y + 0.15, assist['VSSA'])

    unit_row(channel)


# P-SUBSTRATE FILTER RESISTORS
# (left, right, length, bends, power-on bypass)
RESISTORS = [('VCID', 'VCI', '24u', 5, None), ('VBN', 'VBNF', '48u', 11, None),
             ('IDIS', 'VGN2', '48u', 11, 'XAG2'), ('VGR', 'VG', '48u', 11, None),
             ('VGR', 'VGT', '48u', 11, None), ('X', 'XZ', '24u', 11, None)]


def resistors(channel, assist):
    for i, (left, right, length, bends, bypass) in enumerate(RESISTORS):
        x = 96 + i * 9.2
        ends = {left: bus(left, 64.3), right: bus(right, 65.1)}
        resistor(x, 66.3, dict(w='0.5u', l=length, b=bends), [left, right], ends)
        join(left, x + 5.0, ends[left], channel[left])
        join(right, x + 6.0, ends[right], channel[right])
        if bypass:
            mos('nmos', x + 1.6, ASSIST_Y, fingers(bypass), [left, right], ['POR'],
                dict(ends, POR=assist['POR']))
            tap(x + 3.1, ASSIST_Y + 0.15, assist['VSSA'])

    # XAFB, THE CSA'S FOLLOWER SWITCH FROM OUT TO IN, BETWEEN VGN2'S AND VG'S FILTERS
    # Both its sides take one level under the resistors' ends, OUT's riser west of it, IN's east.
    x = XAFB_X
    ends = {'OUT': bus('OUT', 63.5), 'IN': bus('IN', 63.5)}
    mos('nmos', x, ASSIST_Y, fingers('XAFB'), ['OUT', 'IN'], ['POR'], dict(ends, POR=assist['POR']))
    tap(x - 0.7, ASSIST_Y + 0.15, assist['VSSA'])
    join('OUT', x - 0.1, ends['OUT'], channel['OUT'])
    join('IN', x + 2.7, ends['IN'], channel['IN'])


# LEAKAGE LOOP AMPLIFIER, RIGHT OF THE SINK ARRAY
# The NMOS pair, tail and self-cascoded mirrors sit in a p ring, the PMOS mirrors and the SB switches
# in an n ring above. The pair is common-centroid (AABBBBAA) about its shared source TL, so the dummy
# finger at each end is an off device on TL, which LVS drops.
LOOP_X = 137.2
XAFB_X = 121.3


def loop_amplifier(channel, east):
    pair = fingers('XLA', 'XLB', split=4, dummies=2)
    tail = fingers('XLT')
    lower = fingers('XLNM', 'XLNO')
    cascode = fingers('XLNMC', split=2), fingers('XLNOC', split=2)
    mirror_a, mirror_b = fingers('XLPA', 'XLPO'), fingers('XLPB', 'XLPC')
    switches, reset = fingers('XSBO', 'XSBT'), fingers('XSGM')

    # the rings close round the widest row
    x0 = LOOP_X
    x = x0 + 1.2
    span = width('nmos', lower)
    reset_x = x + span + 0.8
    tail_x = reset_x + width('nmos', reset) + 0.8
    switch_x = x0 + 1.3
    pmos_a = switch_x + width('pmos', switches) + 0.9
    pmos_b = pmos_a + width('pmos', mirror_a) + 0.9
    right = max(x + width('nmos', pair), tail_x + width('nmos', tail), pmos_b + width('pmos', mirror_b))
    x1 = math.ceil((right + 1.25) * 10) / 10

    # PAIR
    gates = {net: bus(net, 1.4 + i * BUS_PITCH) for i, net in enumerate(['VTOP', 'SB'])}
    y = gates['SB'].y + 1.0
    top = y + finger_w('XLA', split=4)
    drains = {net: bus(net, top + 0.9 + i * BUS_PITCH) for i, net in enumerate(['DA', 'TL', 'DB'])}
    mos('nmos', x, y, pair, ['TL', 'TL', 'DA', 'TL', 'DB', 'TL', 'DB', 'TL', 'DA', 'TL', 'TL'],
        ['TL'] + ['VTOP'] * 2 + ['SB'] * 4 + ['VTOP'] * 2 + ['TL'], dict(gates, **drains))

    # SELF-CASCODED NMOS MIRRORS SIDE BY SIDE ON ONE SOURCE, THEN XSGM AND THE TAIL
    y = drains['DB'].y + 1.3
    base = y + max(finger_w('XLNM'), finger_w('XLT')) + 0.9
    mirror = {net: bus(net, base + i * BUS_PITCH) for i, net in enumerate(['VSSA', 'DN'])}
    inner = base + 2 * BUS_PITCH
    mirror.update({net: bus(net, inner) for net in ['NM', 'NO', 'RST']})
    upper_y = inner + 0.9
    out_y = upper_y + max(finger_w('XLNMC', split=2), finger_w('XSGM')) + 0.9
    outputs = {net: bus(net, out_y + i * BUS_PITCH) for i, net in enumerate(['VGM', 'VGN2'])}
    mirror.update(outputs)
    mos('nmos', x, y, lower, ['NM', 'VSSA', 'NO'], ['DN', 'DN'], mirror)
    mos('nmos', x + 0.6, upper_y, cascode[0], ['NM', 'DN', 'NM'], ['DN', 'DN'], mirror)
    mos('nmos', x + span - 0.6 - width('nmos', cascode[1]), upper_y, cascode[1], ['NO', 'VGM', 'NO'],
        ['DN', 'DN'], mirror)
    mos('nmos', reset_x, upper_y, reset, ['VGM', 'VGN2'], ['RST'], mirror)
    # The tail's drain rises beside the mirrors, clear of the pair's drains.
    tail_gate, tail_drain = bus('VGN2', inner), bus('TL', mirror['DN'].y)
    mos('nmos', tail_x, y, tail, ['TL', 'VSSA'], ['VGN2'], {'TL': tail_drain, 'VSSA': mirror['VSSA']},
        {'VGN2': tail_gate})
    ring_top = outputs['VGN2'].y + 1.3
    ring(x0, 0, x1, ring_top, 'p')
    mirror['VSSA'].tap(x0 + 0.3)

    # PMOS MIRRORS AND SB SWITCHES, ALL WIRED BELOW THE DEVICES
    well = ring_top + 0.5
    levels = {net: bus(net, well + 1.4 + i * BUS_PITCH)
              for i, net in enumerate(['VDDA', 'DN', 'DB', 'DA', 'VGM', 'OUTS', 'SB', 'VTOP'])}
    y = levels['VTOP'].y + 0.9
    levels.update({net: bus(net, y + max(finger_w('XLPA'), finger_w('XSBO') + 0.9) + 0.1 + i * BUS_PITCH)
                   for i, net in enumerate(['ENB', 'EN'])})
    mos('pmos', switch_x, y, switches, ['OUTS', 'SB', 'VTOP'], ['ENB', 'EN'], levels)
    mos('pmos', pmos_a, y, mirror_a, ['VGM', 'VDDA', 'DA'], ['DA', 'DA'], levels)
    mos('pmos', pmos_b, y, mirror_b, ['DB', 'VDDA', 'DN'], ['DB', 'DB'], levels)
    well_top = levels['EN'].y + 1.3
    if well_top + 0.3 > VGM_Y - 1.0:
        sys.exit('knit_core: the loop amplifier grows into the VGM level')
    rect(NWELL, x0, well, x1, well_top + 0.3)
    ring(x0 + 0.3, well + 0.3, x1 - 0.3, well_top, 'n')
    levels['VDDA'].tap(x0 + 0.6)

    # RISERS
    ring_drop(switch_x + 3.1, ring_top - 0.3)
    channel['VSSA'].drop(switch_x + 3.1)
    drop('VSSA', switch_x + 3.1, ring_top - 0.3, channel['VSSA'].y)
    # OUTS is joined to OUT outside the core, where a probe can break the leakage loop
    label('OUTS', M2, min(levels['OUTS'].xs), levels['OUTS'].y)
    join('VTOP', switch_x + 1.5, gates['VTOP'], levels['VTOP'], channel['VTOP'])
    join('SB', switch_x + 2.3, gates['SB'], levels['SB'])
    join('VDDA', switch_x + 3.9, levels['VDDA'], east['VDDA'])
    join('DA', pmos_a + 3.1, drains['DA'], levels['DA'])
    join('VGM', pmos_a + 3.9, outputs['VGM'], levels['VGM'], channel['VGM'])
    join('DB', pmos_b + 1.04, drains['DB'], levels['DB'])
    join('DN', pmos_b + 4.04, mirror['DN'], levels['DN'])
    join('VGN2', tail_x + 1.94, tail_gate, outputs['VGN2'], channel['VGN2'])
    join('TL', tail_x + 0.95, drains['TL'], tail_drain)
    # the control's outputs rise beside XSGM
    control = {'RST': (mirror['RST'], reset_x + 1.14), 'ENB': (levels['ENB'], reset_x + 1.94),
               'EN': (levels['EN'], reset_x + 2.74)}
    return control


# LOOP CONTROL, ABOVE THE ASSIST STRIP RIGHT OF THE RESISTORS, AWAY FROM THE PAIR
# Each side is two PCells whose gates line up with the other side's, so every gate is one Metal1
# line from the NMOS to the PMOS.
CONTROL_X = 150.8


def loop_control(east, assist, rises):
    nmos_a = fingers('XRSN1', 'XRSN2', 'XENN1', 'XENN2')
    nmos_c = fingers('XIPN', 'XEBN')
    pmos_a = fingers('XRSP1', 'XRSP2', 'XENP1', 'XENP2')
    pmos_c = fingers('XIPP', 'XEBP')
    x = CONTROL_X
    x_c = x + width('nmos', nmos_a) + 0.8

    below = {'VSSA': assist['VSSA']}
    below.update({net: bus(net, assist['VSSA'].y + (i + 1) * BUS_PITCH)
                  for i, net in enumerate(['RST', 'EN', 'PORB', 'ENB'])})
    y_n = below['ENB'].y + 0.9
    middle = {net: bus(net, y_n + finger_w('XIPN') + 0.9 + i * BUS_PITCH)
              for i, net in enumerate(['LCOMP', 'PORB', 'RST', 'LHOLD', 'POR', 'EN'])}
    y_p = middle['EN'].y + 0.9
    above = {net: bus(net, y_p + finger_w('XIPP') + 0.9 + i * BUS_PITCH)
             for i, net in enumerate(['VDDA', 'RST', 'EN', 'PORB', 'ENB'])}

    mos('nmos', x, y_n, nmos_a, ['RST', None, 'VSSA', 'EN', 'VSSA'], ['LCOMP', 'PORB', 'RST', 'LHOLD'],
        below, middle)
    mos('nmos', x_c, y_n, nmos_c, ['PORB', 'VSSA', 'ENB'], ['POR', 'EN'], below, middle)
    mos('pmos', x, y_p, pmos_a, ['VDDA', 'RST', 'VDDA', None, 'EN'], ['LCOMP', 'PORB', 'RST', 'LHOLD'],
        above, middle)
    mos('pmos', x_c, y_p, pmos_c, ['PORB', 'VDDA', 'ENB'], ['POR', 'EN'], above, middle)
    right = x_c + width('nmos', nmos_c)
    rect(NWELL, x - 0.4, y_p - 0.5, right + 1.6, y_p + finger_w('XIPP') + 0.5)
    tap(right + 0.9, y_n + finger_w('XIPN') / 2, below['VSSA'])
    tap(right + 0.9, y_p + finger_w('XIPP') / 2, above['VDDA'], 'n')

    # The amplifier's rises may cross the control, every level of which carries one net.
    join('POR', x - 0.7, assist['POR'], middle['POR'])
    for net, levels in [('ENB', [below, above]), ('EN', [below, middle, above]),
                        ('RST', [below, middle, above])]:
        level, x_rise = rises[net]
        join(net, x_rise, level, *[group[net] for group in levels])
    x_east = max(right + 2.4, max(x_rise for level, x_rise in rises.values()) + 1.6)
    join('PORB', x_east, east['PORB'], below['PORB'], middle['PORB'], above['PORB'])
    join('VDDA', x_east + 0.8, east['VDDA'], above['VDDA'])
    label('LCOMP', M2, min(middle['LCOMP'].xs), middle['LCOMP'].y)
    label('LHOLD', M2, min(middle['LHOLD'].xs), middle['LHOLD'].y)


# CAPACITORS ABOVE THE DEVICES: (size, x, y, top plate, bottom plate, top pin, bottom pin)
CAPACITORS = [
    (9.08, 14, 2.5, 'IN', 'OUT', 2.5, 6.5),
    (38, 0, 16, 'VGT', 'VSSA', 8, 9),
    (38, 41, 16, 'XZ', 'VSSA', 3, 4),
    (31.5, 82, 16, 'OUT', 'VSSA', 3, 4),
    (38, 116.5, 16, 'VGM', 'VSSA', 3, 4),           # XCGM, over the sink array and the loop
    (38, 0, 58, 'VBPC', 'VDDA', 14, 15),
    (38, 41, 58, 'VGN2', 'VSSA', 6, 7),
    (38, 82, 58, 'VG', 'VSSA', 6, 7),
    (38, 123, 58, 'VBNF', 'VSSA', 3, 4),
    (54, 0, 100, 'VBPF', 'VDDA', 30, 31),
    (54, 57, 100, 'VTOP', 'VSSA', 7, 8),
    (30, 114, 100, 'VCI', 'VSSA', 3, 4),
    (20, 114, 134, 'VBNC', 'VSSA', 8, 9),
]


def capacitors(channel):
    for size, x, y, top_net, bottom_net, top_x, bottom_x in CAPACITORS:
        (tx, ty), (bx, by) = capacitor(x, y, size, top_x, bottom_x)
        plate(top_net, tx, ty, channel)
        plate(bottom_net, bx, by, channel)


def main():
    # CHANNEL (Metal2 tracks between the NMOS and the PMOS zones)
    channel_nets = ['IN', 'INA', 'OUT', 'FOLD', 'VCI', 'VCID', 'VBNF', 'VBN', 'VBNC', 'VBPF', 'VBP',
                    'VBPC', 'VREST', 'IDIS', 'VGN2', 'VGR', 'VG', 'VGT', 'X', 'XZ', 'VTOP']
    channel = {'VSSA': bus('VSSA', 41.8, 1.6)}
    for i, net in enumerate(channel_nets):
        channel[net] = bus(net, 43.4 + i * BUS_PITCH)
    channel['VDDA'] = bus('VDDA', channel[channel_nets[-1]].y + 1.6, 1.6)
    channel['VGM'] = bus('VGM', VGM_Y)                 # in the sink array, not the channel

    # East of the ends of their own nets, two channel tracks carry the loop's VDDA and PORB
    east = {'VDDA': bus('VDDA', channel['VBPC'].y), 'PORB': bus('PORB', channel['VREST'].y)}
    join('VDDA', 87.0, channel['VDDA'], east['VDDA'])

    # ASSIST STRIP, POR AND A SUBSTRATE TIE ALONG THE TOP OF THE CHANNEL EAST OF THE WELL
    assist = {'POR': bus('POR', ASSIST_Y - 1.5), 'VSSA': bus('VSSA', ASSIST_Y - 0.7)}
    join('VSSA', 113.0, assist['VSSA'], channel['VSSA'])

    # INPUT PAIR MI / MIC, INTERDIGITATED, ONE DUMMY GATE AT EACH END, IN ITS OWN RING
    ring(0, 0, 33.0, 19.2, 'p')
    ring(32.4, 0, 57.1, 19.2, 'p')
    y = 14.4
    csa = {net: bus(net, y + i * BUS_PITCH) for i, net in enumerate(['VSSA', 'XI', 'FOLD', 'INA', 'VCI'])}
    gates = ['VSSA'] + ['INA', 'VCI', 'VCI', 'INA'] * 8 + ['VSSA']
    diffs = ['VSSA', 'VSSA'] + ['XI', 'FOLD', 'XI', 'VSSA'] * 8 + ['VSSA']
    mos('nmos', 1.5, 1.5, dict(w='408u', l='0.5u', ng=34), diffs, gates, csa)

    # NMOS LOAD MNL AND CASCODE MNC, SHARING NX
    load = {'VSSA': bus('VSSA', 3.65), 'VBNF': bus('VBNF', 4.45), 'NX': bus('NX', 5.25),
            'OUT': bus('OUT', 12.5), 'VBNC': bus('VBNC', 13.3)}
    mos('nmos', 34, 1.5, dict(w='15u', l='1u', ng=12), ['VSSA', 'NX'] * 6 + ['VSSA'], ['VBNF'] * 12, load)
    mos('nmos', 34, 6.6, dict(w='60u', l='1u', ng=12), ['NX', 'OUT'] * 6 + ['NX'], ['VBNC'] * 12, load)

    # MIC GATE DIODES MDC / MDI
    diode = {'VSSA': bus('VSSA', 5.4), 'DCI': bus('DCI', 6.2), 'VCID': bus('VCID', 7.0)}
    mos('nmos', 53, 1.5, dict(w='6u', l='0.5u', ng=2), ['VCID', 'DCI', 'VSSA'], ['VCID', 'DCI'], diode)

    join('VSSA', 2.2, csa['VSSA'], channel['VSSA'])
    join('FOLD', 3.0, csa['FOLD'], channel['FOLD'])
    join('INA', 3.8, csa['INA'], channel['INA'])
    join('VCI', 4.6, csa['VCI'], channel['VCI'])
    join('OUT', 35.0, load['OUT'], channel['OUT'])
    join('VBNC', 35.8, load['VBNC'], channel['VBNC'])
    join('VBNF', 36.6, load['VBNF'], channel['VBNF'])
    join('VSSA', 37.4, load['VSSA'], channel['VSSA'])
    join('VSSA', 53.2, diode['VSSA'], channel['VSSA'])
    join('VCID', 54.0, diode['VCID'], channel['VCID'])
    ring_drop(30.0, 18.9)
    channel['VSSA'].drop(30.0)
    drop('VSSA', 30.0, 18.9, channel['VSSA'].y)

    # THRESHOLD SHUNT
    # Its drain VSH is a port of its own, joined to VTOP a level up, where a probe can break the loop.
    shunt = {'VSH': bus('VSH', 10.5), 'VSSA': bus('VSSA', 11.3), 'X': bus('X', 12.1)}
    mos('nmos', 53, 9.0, dict(w='0.6u', l='0.5u', ng=1), ['VSH', 'VSSA'], ['X'], shunt)
    join('X', 56.0, shunt['X'], channel['X'])
    shunt['VSSA'].tap(56.6)

    sink_array(channel)
    pmos_zone(channel, east, assist)
    resistors(channel, assist)
    loop_control(east, assist, loop_amplifier(channel, east))
    capacitors(channel)

    check_buses()
    for b in buses:
        if b.xs:
            b.draw()
    label('VSH', M2, min(shunt['VSH'].xs), shunt['VSH'].y)
    label('POR', M2, min(assist['POR'].xs), assist['POR'].y)
    for i, net in enumerate(['VSSA', 'IN', 'INA', 'OUT', 'VREST', 'IDIS', 'VTOP', 'VBP', 'VBPC', 'VBN',
                             'VBNC', 'VDDA']):
        label(net, M2, min(channel[net].xs) - 0.1, channel[net].y)

    BUILD.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(BUILD / 'knit_core.gds'))


if __name__ == '__main__':
    main()
