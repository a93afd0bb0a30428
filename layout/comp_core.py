# ==============================================================================
# comp_core.py    drawn comparator core for IHP SG13G2
# ==============================================================================

import os
import sys

import gdstk

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
METAL3   = (30, 0)
VIA1     = (19, 0)
VIA2     = (29, 0)
PSD      = (14, 0)
NWELL    = (31, 0)
SALBLOCK = (28, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)
PIN      = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT     = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# ------------------------------------------------------------------------------
# Rules used by the generators (um)
# ------------------------------------------------------------------------------

GRID      = 0.005
STRIP     = 0.30     # source or drain strip of Activ
CUT       = 0.16     # contact
CUT_SPACE = 0.18
CUT_GATE  = 0.11     # contact on Activ to gate
ENDCAP    = 0.18     # gate past Activ
PAD       = 0.31     # gate pad height
WIRE1     = 0.21     # Metal1 strip, wide enough for a Via1
WIRE      = 0.21     # Metal2 and Metal3 tracks
VIA       = 0.19
MIN_RUN   = 0.70     # Metal2 and Metal3 length for the 0.144 um2 area

cell = gdstk.Cell("comp_core")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

def m1(x0, y0, x1, y1):
    rect(METAL1, x0, y0, x1, y1)


def via1(x, y):
    square(VIA1, x, y, VIA)


def via2(x, y):
    square(VIA2, x, y, VIA)


def m2(y, xa, xb):
    xa, xb = sorted((xa, xb))
    if xb - xa + 0.3 < MIN_RUN:
        grow = (MIN_RUN - (xb - xa)) / 2
        xa, xb = xa - grow, xb + grow
    else:
        xa, xb = xa - 0.15, xb + 0.15
    rect(METAL2, xa, y - WIRE / 2, xb, y + WIRE / 2)


def m3(x, ya, yb):
    ya, yb = sorted((ya, yb))
    if yb - ya + 0.3 < MIN_RUN:
        grow = (MIN_RUN - (yb - ya)) / 2
        ya, yb = ya - grow, yb + grow
    else:
        ya, yb = ya - 0.15, yb + 0.15
    rect(METAL3, x - WIRE / 2, ya, x + WIRE / 2, yb)


def track(y, points):
    """Metal2 at y through points (x, kind); kind 0 passes, 1 drops a Via1, 2 a Via2, 12 both."""
    xs = [x for x, _ in points]
    m2(y, min(xs), max(xs))
    for x, kind in points:
        if kind in (1, 12):
            via1(x, y)
        if kind in (2, 12):
            via2(x, y)


def riser(x, ya, yb):
    """Metal3 from ya to yb with a Via2 at each end."""
    m3(x, ya, yb)
    via2(x, ya)
    via2(x, yb)


def stack(x, y):
    """Via1, Metal2 landing and Via2 on one spot."""
    via1(x, y)
    rect(METAL2, x - 0.15, y - 0.24, x + 0.15, y + 0.24)
    via2(x, y)


def label(net, layer, x, y):
    square(PIN[layer], x, y, 0.2)
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=TEXT[layer][0],
                         texttype=TEXT[layer][1]))


# ------------------------------------------------------------------------------
# MOS
# ------------------------------------------------------------------------------

class Mos:
    pass


def mos(x0, y0, w, l, strips, gates, side="bottom"):
    """Fingers left to right; gates grouped into one pad per run of one net."""
    pitch = l + CUT + 2 * CUT_GATE
    count = len(gates)
    x1 = x0 + count * pitch + STRIP
    y1 = y0 + w
    rect(ACTIV, x0, y0, x1, y1)
    dev = Mos()
    dev.x0, dev.x1, dev.y0, dev.y1 = x0, x1, y0, y1
    dev.s = []
    dev.nets = strips

    # strips
    cuts = int((w - 0.14 + CUT_SPACE) / (CUT + CUT_SPACE) + 1e-6)
    span = cuts * CUT + (cuts - 1) * CUT_SPACE
    first = y0 + (w - span) / 2
    reach = max(0.0, 0.45 - w)    # Metal1 area of a short strip
    for i in range(count + 1):
        xc = x0 + i * pitch + STRIP / 2
        dev.s.append(snap(xc))
        for k in range(cuts):
            yc = first + CUT / 2 + k * (CUT + CUT_SPACE)
            square(CONT, xc, yc, CUT)
        if side == "bottom":
            m1(xc - WIRE1 / 2, y0, xc + WIRE1 / 2, y1 + reach)
        else:
            m1(xc - WIRE1 / 2, y0 - reach, xc + WIRE1 / 2, y1)

    # gates and pads
    if side == "bottom":
        pad0, pad1 = y0 - ENDCAP - PAD, y0 - ENDCAP
        poly0, poly1 = pad0, y1 + ENDCAP
    else:
        pad0, pad1 = y1 + ENDCAP, y1 + ENDCAP + PAD
        poly0, poly1 = y0 - ENDCAP, pad1
    dev.pady = snap((pad0 + pad1) / 2)
    dev.pad0, dev.pad1 = pad0, pad1
    lefts = [x0 + 0.07 + CUT + CUT_GATE + j * pitch for j in range(count)]
    for gl in lefts:
        rect(GATPOLY, gl, poly0, gl + l, poly1)
        square(CONT, gl + l / 2, dev.pady, CUT)
    dev.g = []
    extra = max(0.0, (0.30 - l) / 2)
    j = 0
    while j < count:
        k = j
        while k + 1 < count and gates[k + 1] == gates[j]:
            k += 1
        bx0, bx1 = lefts[j] - extra, lefts[k] + l + extra
        rect(GATPOLY, bx0, pad0, bx1, pad1)
        m1(bx0, pad0, bx1, pad1)
        dev.g.append((gates[j], snap(bx0), snap(bx1)))
        j = k + 1

    return dev


def strip_to(dev, i, y, via=1):
    """Extend strip i to reach y; via 0 none, 1 a Via1, 12 a stack."""
    x = dev.s[i]
    lo, hi = min(dev.y0, y - 0.15), max(dev.y1, y + 0.15)
    m1(x - WIRE1 / 2, lo, x + WIRE1 / 2, hi)
    if via in (1, 12):
        via1(x, y)
    if via in (2, 12):
        rect(METAL2, x - 0.15, y - 0.24, x + 0.15, y + 0.24)
        via2(x, y)


def pad_to(dev, g, y):
    """Extend gate pad g as a 0.3 um Metal1 column to y."""
    _, bx0, bx1 = dev.g[g]
    xc = (bx0 + bx1) / 2
    lo, hi = min(dev.pad0, y - 0.15), max(dev.pad1, y + 0.15)
    m1(xc - 0.15, lo, xc + 0.15, hi)
    return snap(xc)


def padx(dev, g):
    _, bx0, bx1 = dev.g[g]
    return snap((bx0 + bx1) / 2)


# ------------------------------------------------------------------------------
# Taps and resistors
# ------------------------------------------------------------------------------

def tap(x0, y0, x1, y1, kind="p"):
    rect(ACTIV, x0, y0, x1, y1)
    m1(x0, y0, x1, y1)
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    cuts = int((length - 0.2 + CUT_SPACE) / (CUT + CUT_SPACE))
    span = cuts * CUT + (cuts - 1) * CUT_SPACE
    for k in range(cuts):
        offset = (length - span) / 2 + CUT / 2 + k * (CUT + CUT_SPACE)
        if horizontal:
            square(CONT, x0 + offset, (y0 + y1) / 2, CUT)
        else:
            square(CONT, (x0 + x1) / 2, y0 + offset, CUT)
    if kind == "p":
        rect(PSD, x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)


def rppd(xc, y0, length):
    """Vertical rppd, w = 1 um, bar contacts at both heads."""
    x0, x1 = xc - 0.5, xc + 0.5
    y1 = y0 + length
    rect(POLYRES, x0, y0, x1, y1)
    for base, sign in ((y0, -1), (y1, 1)):
        rect(GATPOLY, x0, base, x1, base + sign * 0.43)
        rect(CONT, x0 + 0.07, base + sign * 0.20, x1 - 0.07, base + sign * 0.36)
        m1(x0 + 0.02, base + sign * 0.13, x1 - 0.02, base + sign * 0.43)
    return (snap(y0 - 0.28), snap(y1 + 0.28))


# ------------------------------------------------------------------------------
# Supply spines
# ------------------------------------------------------------------------------

XVDD = 18.6
XVSS = 19.2

# ------------------------------------------------------------------------------
# Preamplifier loads
# ------------------------------------------------------------------------------
# Dummy, RP, RN, dummy; every head at the bottom is VDD, the dummies' top
# heads are tied back to VDD so that LVS drops them as shorted.

LOADS = (-2.4, -0.8, 0.8, 2.4)
for xc in LOADS:
    bottom, top = rppd(xc, 1.0, 42.0)
rect(SALBLOCK, -3.1, 1.0, 3.1, 43.0)
rect(PSD, -3.08, 0.39, 3.08, 43.61)
rect(EXTBLOCK, -3.1, 0.39, 3.1, 43.61)
m1(-2.88, 0.57, 2.88, 0.87)
for xc in (-2.4, 2.4):
    stack(xc, top)
    stack(xc, bottom)
    riser(xc, bottom, top)
track(bottom, [(2.4, 0), (XVDD, 2)])
stack(-0.8, top)
stack(0.8, top)

# ------------------------------------------------------------------------------
# Preamplifier input pair in its substrate ring
# ------------------------------------------------------------------------------
# A A B B B B A A with a dummy finger at each end; A is XM1 (INP, drain OUTN)

tap(-5.51, 44.0, 5.51, 44.36)
tap(-5.51, 52.2, 5.51, 52.56)
tap(-5.51, 44.36, -5.15, 52.2)
tap(5.15, 44.36, 5.51, 52.2)
track(44.18, [(5.33, 1), (XVSS, 2)])

pair = mos(-4.55, 45.6, 6.0, 0.5,
           ["CS", "CS", "OUTN", "CS", "OUTP", "CS", "OUTP", "CS", "OUTN", "CS", "CS"],
           ["CS", "INP", "INP", "INN", "INN", "INN", "INN", "INP", "INP", "CS"])

# dummies' gates on the common source
for i, g in ((0, 0), (10, 4)):
    x = pair.s[i]
    _, bx0, bx1 = pair.g[g]
    m1(x - WIRE1 / 2, pair.pad0, x + WIRE1 / 2, pair.y0)
    m1(min(x - WIRE1 / 2, bx0), pair.pad0, max(x + WIRE1 / 2, bx1), pair.pad1)

track(pair.pady, [(padx(pair, 1), 1), (padx(pair, 3), 1)])
pad_to(pair, 2, 44.8)
track(44.8, [(-1.0, 0), (padx(pair, 2), 1), (1.0, 0)])

# ------------------------------------------------------------------------------
# Preamplifier tail, steering and clamps
# ------------------------------------------------------------------------------

# XM4, XM3, XM3, XM4 around TAIL
steer = mos(6.2, 46.0, 4.0, 0.13, ["VDD", "TAIL", "CS", "TAIL", "VDD"],
            ["SAMPLE", "SAMPLEB", "SAMPLEB", "SAMPLE"])
# XM5, six units of the bias diode
sink = mos(9.2, 46.0, 2.0, 1.0, ["VSS", "TAIL"] * 3 + ["VSS"], ["VBN"] * 6)

# clamps XM9 and XM10 on a shared VDD drain, gates on VDD
clamp = mos(-9.0, 48.0, 0.3, 0.13, ["OUTP", "VDD", "OUTN"], ["VDD", "VDD"])
m1(clamp.s[1] - WIRE1 / 2, clamp.pad0, clamp.s[1] + WIRE1 / 2, clamp.y0)

track(46.4, [(pair.s[i], 1) for i in (0, 1, 3, 5, 7, 9, 10)] + [(steer.s[2], 1)])
strip_to(clamp, 0, 48.6, via=0)
strip_to(clamp, 2, 49.6, via=0)
track(48.6, [(clamp.s[0], 1), (pair.s[4], 1), (pair.s[6], 1), (-0.8, 2)])
track(49.6, [(clamp.s[2], 1), (pair.s[2], 1), (pair.s[8], 1), (0.8, 2)])

# clamp drain from the left dummy load's VDD riser
stack(clamp.s[1], clamp.pady)
riser(clamp.s[1], top, clamp.pady)
track(top, [(clamp.s[1], 2), (-2.4, 2)])

track(steer.pady, [(padx(steer, 0), 1), (padx(steer, 2), 1), (10.5, 2)])
pad_to(steer, 1, 45.1)
track(45.1, [(padx(steer, 1), 1), (9.68, 2)])
track(47.4, [(steer.s[1], 1), (steer.s[3], 1)] + [(sink.s[i], 1) for i in (1, 3, 5)])
track(48.4, [(steer.s[0], 1), (steer.s[4], 1), (XVDD, 2)])
track(46.4, [(sink.s[i], 1) for i in (0, 2, 4, 6)] + [(XVSS, 2)])

# common-source pull-up XM6 above the tail, in a well of its own: the common
# source stays inside the preamplifier, away from the latch's switching nets,
# whose edges it would otherwise hand to the steered input device
cs_up = mos(11.0, 49.5, 2.0, 0.13, ["CS", "VDD"], ["SAMPLEB"])
rect(PSD, cs_up.x0 - 0.3, cs_up.pad0 - 0.05, cs_up.x1 + 0.3, cs_up.y1 + 0.3)
tap(10.9, 52.3, 11.9, 52.6, "n")
rect(NWELL, 10.4, 48.6, 12.4, 53.0)
m1(cs_up.s[1] - WIRE1 / 2, cs_up.y1, cs_up.s[1] + WIRE1 / 2, 52.6)
track(52.45, [(11.4, 1), (XVDD, 2)])
strip_to(steer, 2, 51.9)
strip_to(cs_up, 0, 51.9)
track(51.9, [(steer.s[2], 1), (cs_up.s[0], 1)])

# ------------------------------------------------------------------------------
# Dynamic amplifier: cross quad, cascodes above in the order of the row below
# ------------------------------------------------------------------------------
# Bottom row A B, top row B A, cascodes B A; A is XM1 (OUTP, XN), B is XM2.

quad_ba = mos(-2.33, 54.0, 0.75, 0.2, ["CSD", "XN", "CSD"], ["OUTP", "OUTP"])
quad_bb = mos(0.87, 54.0, 0.75, 0.2, ["CSD", "XP", "CSD"], ["OUTN", "OUTN"])
quad_tb = mos(-2.33, 57.9, 0.75, 0.2, ["CSD", "XP", "CSD"], ["OUTN", "OUTN"])
quad_ta = mos(0.87, 57.9, 0.75, 0.2, ["CSD", "XN", "CSD"], ["OUTP", "OUTP"])
casc_b = mos(-3.26, 60.4, 1.0, 0.13, ["LP", "XP"], ["LATBD"])
casc_a = mos(2.45, 60.4, 1.0, 0.13, ["XN", "LN"], ["LATBD"])
# tail: XM10 on LATB at the common source, XM5 on CLKC beside it and in series
# below it, so that CLKC's edges land on TS
tail_s = mos(3.5, 54.0, 1.0, 0.13, ["CSD", "TS"], ["LATBD"])
tail_d = mos(4.6, 54.0, 0.5, 1.0, ["TS", "VSS"], ["CLKC"])

# OUTP and OUTN from the loads, mirrored about the axis
riser(-0.8, top, 55.9)
riser(0.8, top, 57.16)
track(53.665, [(padx(quad_ba, 0), 1), (-0.8, 2)])
track(53.665, [(0.8, 2), (padx(quad_bb, 0), 1)])
pad_to(quad_ta, 0, 55.9)
pad_to(quad_tb, 0, 57.16)
track(55.9, [(-0.8, 2), (padx(quad_ta, 0), 1)])
track(57.16, [(0.8, 2), (padx(quad_tb, 0), 1)])

# common source
track(54.35, [(x, 1) for x in quad_ba.s[0::2] + quad_bb.s[0::2]] + [(0.0, 2), (tail_s.s[0], 1)])
track(58.25, [(x, 1) for x in quad_tb.s[0::2] + quad_ta.s[0::2]] + [(0.0, 2)])
riser(0.0, 54.35, 58.25)
m1(tail_s.s[1] - WIRE1 / 2, 54.1, tail_d.s[0] + WIRE1 / 2, 54.31)
track(54.35, [(tail_d.s[1], 1), (XVSS, 2)])

# XN and XP cross over between the rows, between OUTP's and OUTN's crossings.
# Each output runs beside the drain of the other side's device, XP by OUTP and
# XN by OUTN, so their coupling cancels some of the pair's own gate-drain
# capacitance rather than adding to it.
for dev, y in ((quad_ba, 55.1), (quad_bb, 55.1), (quad_ta, 59.0), (quad_tb, 59.0)):
    strip_to(dev, 1, y, via=0)
stack(quad_ba.s[1], 55.1)
stack(quad_bb.s[1], 55.1)
riser(quad_ba.s[1], 55.1, 56.74)
riser(quad_bb.s[1], 55.1, 56.32)
track(56.74, [(quad_ba.s[1], 2), (2.6, 2)])
track(56.32, [(quad_bb.s[1], 2), (-2.6, 2)])
riser(2.6, 56.74, 60.9)
riser(-2.6, 56.32, 60.9)
track(59.0, [(2.6, 2), (quad_ta.s[1], 1)])
track(59.0, [(-2.6, 2), (quad_tb.s[1], 1)])
stack(casc_a.s[0], 60.9)
stack(casc_b.s[1], 60.9)

# equaliser XM11 between the cascodes, on the axis, in a well of its own whose
# tap takes VDD from the spine; its CLKC track reaches both CLKC risers, so XN
# and XP see the same coupling to it
eq = mos(-0.405, 60.635, 0.5, 0.13, ["XP", "XN"], ["CLKC"], side="top")
rect(PSD, eq.x0 - 0.3, eq.y0 - 0.3, eq.x1 + 0.3, eq.pad1 + 0.05)
tap(-0.4, 59.45, 0.4, 59.75, "n")
rect(NWELL, -0.9, 59.15, 0.9, 61.93)
track(59.6, [(0.0, 1), (XVDD, 2)])
m1(casc_b.s[1], 60.78, eq.s[0], 60.99)
m1(eq.s[1], 60.78, casc_a.s[0], 60.99)
track(eq.pady, [(-4.45, 2), (padx(eq, 0), 1), (4.45, 2)])

track(casc_b.pady, [(padx(casc_b, 0), 1), (padx(casc_a, 0), 1), (7.1, 2), (8.37, 2)])
pad_to(tail_s, 0, 53.0)
track(53.0, [(padx(tail_s, 0), 1), (7.1, 2)])
riser(7.1, 53.0, casc_b.pady)

# ------------------------------------------------------------------------------
# Latch and logic rows
# ------------------------------------------------------------------------------
# NMOS gates face up and PMOS gates face down, so a gate shared by both is one
# Metal1 column. The latch and the SR latch are mirrored about x = 0.

NTOP = 65.0
PBOT = 68.1
RAIL = PBOT + 3.48

# stacks on PMOS strips, and tracks above the PMOS row
PS0, PS1, PS2, PS3 = PBOT + 0.25, PBOT + 0.4, PBOT + 0.5, PBOT + 0.7
C_COMP, C_CSL, C_LATCH = PBOT + 1.61, PBOT + 2.03, PBOT + 2.45


def nrow(x0, w, l, strips, gates):
    return mos(x0, NTOP - w, w, l, strips, gates, "top")


def prow(x0, w, l, strips, gates):
    return mos(x0, PBOT, w, l, strips, gates, "bottom")


def column(ndev, pdev, g):
    _, bx0, bx1 = ndev.g[g]
    m1(bx0, ndev.pad0, bx1, pdev.pad1)
    return snap((bx0 + bx1) / 2)


# delay chain, LAT NAND and driver
d1_n = nrow(-15.08, 0.5, 0.15, ["D1", "VSS", "D2"], ["CLKC", "D1"])
d1_p = prow(-15.08, 1.0, 0.15, ["D1", "VDD", "D2"], ["CLKC", "D1"])
d2_n = nrow(-13.22, 0.5, 0.15, ["D3", "VSS", "D4"], ["D2", "D3"])
d2_p = prow(-13.22, 1.0, 0.15, ["D3", "VDD", "D4"], ["D2", "D3"])
nand_n = nrow(-11.36, 1.0, 0.13, ["LATBL", "NA", "VSS"], ["CLKC", "D4"])
nand_p = prow(-11.36, 1.0, 0.13, ["VDD", "LATBL", "VDD"], ["CLKC", "D4"])
drv_n = nrow(-9.54, 0.75, 0.13, ["VSS", "LAT", "VSS"], ["LATBL", "LATBL"])
drv_p = prow(-9.54, 1.5, 0.13, ["VDD", "LAT", "VDD"], ["LATBL", "LATBL"])

# SR latch and buffers, left half (LP side) and its mirror
sr_n = nrow(-7.72, 0.8, 0.13, ["COMP_N", "SN", "VSS"], ["BP2", "COMP_P"])
sr_p = prow(-7.72, 0.8, 0.13, ["COMP_N", "VDD", "COMP_N"], ["BP2", "COMP_P"])
bp2_n = nrow(-5.9, 0.5, 0.13, ["VSS", "BP2"], ["BP1"])
bp2_p = prow(-5.9, 1.0, 0.13, ["VDD", "BP2"], ["BP1"])
bp1_n = nrow(-4.59, 0.5, 0.13, ["VSS", "BP1"], ["LP"])
bp1_p = prow(-4.59, 0.5, 0.13, ["VDD", "BP1"], ["LP"])
bn1_n = nrow(3.78, 0.5, 0.13, ["BN1", "VSS"], ["LN"])
bn1_p = prow(3.78, 0.5, 0.13, ["BN1", "VDD"], ["LN"])
bn2_n = nrow(5.09, 0.5, 0.13, ["BN2", "VSS"], ["BN1"])
bn2_p = prow(5.09, 1.0, 0.13, ["BN2", "VDD"], ["BN1"])
sr_n2 = nrow(6.4, 0.8, 0.13, ["VSS", "SP", "COMP_P"], ["COMP_N", "BN2"])
sr_p2 = prow(6.4, 0.8, 0.13, ["COMP_P", "VDD", "COMP_P"], ["COMP_N", "BN2"])

# cross-coupled pair with the LAT switch between its halves
core_n = nrow(-1.17, 2.0, 0.13, ["LP", "CSL", "VSS", "CSL", "LN"], ["LN", "LAT", "LAT", "LP"])
core_p = prow(-0.66, 2.0, 0.13, ["LP", "VDD", "LN"], ["LN", "LP"])
# XM6 as two halves, the dynamic amplifier's resets outside them
pull_l = prow(-1.97, 0.5, 0.13, ["VDD", "CSL"], ["LAT"])
pull_r = prow(1.16, 0.5, 0.13, ["CSL", "VDD"], ["LAT"])
reset_p = prow(-3.28, 1.0, 0.13, ["VDD", "LP"], ["CLKC"])
reset_n = prow(2.47, 1.0, 0.13, ["LN", "VDD"], ["CLKC"])

# LATB of the dynamic amplifier, SAMPLE inverter, preamplifier pull-up
latbd_n = nrow(8.22, 0.5, 0.13, ["LATBD", "VSS"], ["LAT"])
latbd_p = prow(8.22, 1.0, 0.13, ["LATBD", "VDD"], ["LAT"])
smp_n = nrow(9.53, 0.5, 0.13, ["SAMPLEB", "VSS"], ["SAMPLE"])
smp_p = prow(9.53, 1.0, 0.13, ["SAMPLEB", "VDD"], ["SAMPLE"])

pdevs = [d1_p, d2_p, nand_p, drv_p, sr_p, bp2_p, bp1_p, bn1_p, bn2_p, sr_p2,
         core_p, pull_l, pull_r, reset_p, reset_n, latbd_p, smp_p]
ndevs = [d1_n, d2_n, nand_n, drv_n, sr_n, bp2_n, bp1_n, bn1_n, bn2_n, sr_n2,
         core_n, latbd_n, smp_n]

# wells, implant and supply rails
rect(PSD, -15.26, PBOT - 0.58, 11.83, PBOT + 2.3)
rect(NWELL, -15.6, PBOT - 0.7, 12.2, RAIL + 0.47)
tap(-15.2, RAIL - 0.18, 11.8, RAIL + 0.18, "n")
track(RAIL, [(11.6, 1), (XVDD, 2)])
for dev in pdevs:
    for x, net in zip(dev.s, dev.nets):
        if net == "VDD":
            m1(x - WIRE1 / 2, dev.y1, x + WIRE1 / 2, RAIL)
vss = []
for dev in ndevs:
    for i, net in enumerate(dev.nets):
        if net == "VSS":
            strip_to(dev, i, 62.74)
            vss.append((dev.s[i], 1))
track(62.74, vss + [(XVSS, 2)])
riser(XVDD, bottom, RAIL)
m3(XVSS, 44.18, 62.74)
for y in (44.18, 46.4, 54.35, 62.74):
    via2(XVSS, y)
for y in (48.4,):
    via2(XVDD, y)

# shared gate columns
gate = {}
for ndev, pdev in ((d1_n, d1_p), (d2_n, d2_p), (nand_n, nand_p), (drv_n, drv_p),
                   (sr_n, sr_p), (bp2_n, bp2_p), (bp1_n, bp1_p), (bn1_n, bn1_p),
                   (bn2_n, bn2_p), (sr_n2, sr_p2), (latbd_n, latbd_p), (smp_n, smp_p)):
    for g in range(len(ndev.g)):
        gate[(ndev, g)] = column(ndev, pdev, g)

# tracks between the rows
LAT_N = core_n.pady      # LAT, under the NMOS pads
T1, T2 = 65.85, 66.27     # LN, LP
LAT_M = 66.785            # LAT again, so LP and LN see the same neighbours
T3 = 67.3                 # CLKC
LAT_P = core_p.pady      # LAT and buffers, under the PMOS pads

# delay chain: drains stacked under one Metal3 each
for ndev, pdev, i in ((d1_n, d1_p, 0), (d1_n, d1_p, 2), (d2_n, d2_p, 0), (d2_n, d2_p, 2)):
    x = ndev.s[i]
    stack(x, 64.75)
    stack(x, PS2)
    riser(x, 64.75, PS2)
track(T1, [(d1_n.s[0], 2), (gate[(d1_n, 1)], 1)])
track(T2, [(d1_n.s[2], 2), (gate[(d2_n, 0)], 1)])
track(T1, [(d2_n.s[0], 2), (gate[(d2_n, 1)], 1)])
track(T2, [(d2_n.s[2], 2), (gate[(nand_n, 1)], 1)])
track(T3, [(gate[(d1_n, 0)], 1), (gate[(nand_n, 0)], 1), (-2.875, 1), (2.875, 1), (4.45, 2)])
track(T3, [(-4.45, 2)])
pad_to(reset_p, 0, T3)
pad_to(reset_n, 0, T3)

# LATB of the latch and LAT
stack(nand_n.s[0], 64.6)
stack(nand_p.s[1], PS2)
riser(nand_n.s[0], 64.6, T1)
riser(nand_p.s[1], T1, PS2)
track(T1, [(nand_n.s[0], 2), (nand_p.s[1], 2), (gate[(drv_n, 0)], 1)])
stack(drv_n.s[1], 64.6)
stack(drv_p.s[1], PS3)
riser(drv_n.s[1], 64.6, PS3)
track(LAT_N, [(drv_n.s[1], 2), (0.0, 12), (gate[(latbd_n, 0)], 1)])
riser(0.0, LAT_N, LAT_P)
track(LAT_M, [(-4.5, 0), (0.0, 2), (4.5, 0)])
track(LAT_P, [(padx(pull_l, 0), 1), (0.0, 2), (padx(pull_r, 0), 1)])

# buffers
for ndev, pdev, i, target, y in ((bp1_n, bp1_p, 1, gate[(bp2_n, 0)], LAT_P),
                                 (bn1_n, bn1_p, 0, gate[(bn2_n, 0)], LAT_P),
                                 (bp2_n, bp2_p, 1, gate[(sr_n, 0)], T2),
                                 (bn2_n, bn2_p, 0, gate[(sr_n2, 1)], T2)):
    x = ndev.s[i]
    stack(x, 64.75)
    ytop = PS0 if pdev.y1 - pdev.y0 < 0.9 else PS2
    stack(x, ytop)
    riser(x, 64.75, ytop)
    track(y, [(x, 2), (target, 1)])

# SR outputs cross under the latch
for ndev, pdev, i, j, target, y in ((sr_n, sr_p, 0, 2, gate[(sr_n2, 0)], 63.62),
                                    (sr_n2, sr_p2, 2, 0, gate[(sr_n, 1)], 63.2)):
    x = ndev.s[i]
    stack(x, 64.6)
    stack(x, PS1)
    riser(x, y, PS1)
    track(y, [(x, 2), (target, 2)])
    riser(target, y, T1)
    track(T1, [(target, 12)])
    strip_to(pdev, i, C_COMP, via=0)
    strip_to(pdev, j, C_COMP, via=0)
    track(C_COMP, [(pdev.s[i], 1), (pdev.s[j], 1)])

# LP and LN, mirrored
for casc, ci, side, ng, pg, col, y_gate, xr in ((casc_b, 0, -1, 2, 1, gate[(bp1_n, 0)], T2, -1.45),
                                               (casc_a, 1, 1, 0, 0, gate[(bn1_n, 0)], T1, 1.45)):
    drain_n = 0 if side < 0 else 4
    drain_p = 0 if side < 0 else 2
    reset = reset_p if side < 0 else reset_n
    reset_i = 1 if side < 0 else 0
    strip_to(casc, ci, 61.9, via=0)
    strip_to(core_n, drain_n, 61.9, via=0)
    track(61.9, [(casc.s[ci], 1), (xr, 2), (core_n.s[drain_n], 1)])
    # both columns span both tracks, so each track crosses the same metal
    xn = pad_to(core_n, ng, T2)
    xp = pad_to(core_p, pg, T1)
    track(y_gate, [(xn, 1), (xp, 1), (xr, 2), (col, 1)])
    strip_to(core_p, drain_p, C_LATCH, via=0)
    strip_to(reset, reset_i, C_LATCH, via=0)
    track(C_LATCH, [(core_p.s[drain_p], 1), (xr, 2), (reset.s[reset_i], 1)])
    riser(xr, 61.9, C_LATCH)

# latch common source
for i in (1, 3):
    strip_to(core_n, i, 62.32, via=0)
track(62.32, [(core_n.s[1], 1), (-0.8, 2), (0.8, 2), (core_n.s[3], 1)])
strip_to(pull_l, 1, C_CSL, via=0)
strip_to(pull_r, 0, C_CSL, via=0)
track(C_CSL, [(pull_l.s[1], 1), (-0.8, 2), (0.8, 2), (pull_r.s[0], 1)])
riser(-0.8, 62.32, C_CSL)
riser(0.8, 62.32, C_CSL)

# LATB of the dynamic amplifier
stack(latbd_n.s[0], 64.75)
stack(latbd_p.s[0], PS2)
riser(latbd_n.s[0], casc_b.pady, PS2)

# SAMPLE and SAMPLEB
riser(10.5, steer.pady, T3)
track(T3, [(gate[(smp_n, 0)], 1), (10.5, 2)])
stack(smp_n.s[0], 64.75)
stack(smp_p.s[0], PS2)
riser(smp_n.s[0], 45.1, PS2)
track(cs_up.pady, [(smp_n.s[0], 2), (padx(cs_up, 0), 1)])

# CLKC down to the dynamic amplifier's tail
track(tail_d.pady, [(4.45, 2), (padx(tail_d, 0), 1)])
riser(4.45, tail_d.pady, T3)

# an idle mirror of that riser keeps CLKC's coupling to LP and LN equal
m3(-4.45, tail_d.pady, T3)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label("INP", METAL2, -1.2, pair.pady)
label("INN", METAL2, 0.7, 44.8)
label("VBN", METAL1, 13.0, sink.pady)
label("SAMPLE", METAL2, 9.2, steer.pady)
label("CLKC", METAL1, padx(tail_d, 0) + 0.3, tail_d.pady)
label("COMP_P", METAL3, sr_n2.s[2], 66.2)
label("COMP_N", METAL3, sr_n.s[0], 66.2)
label("VDD", METAL1, 0.0, RAIL)
label("VSS", METAL1, -3.0, 44.18)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/comp_core.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
library = gdstk.Library("comp_core", unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(out)
