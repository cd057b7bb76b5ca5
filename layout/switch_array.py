import sys

from drawing import CONT, METAL, M1, M2, M3, M4, M5, POLY, TM1, TM2, VIA, Drawing, open_kit

open_kit("switch_array.py")
if len(sys.argv) != 2:
    sys.exit("usage: switch_array.py OUT.gds")

# connection weights: phase k closes weight (k - 2 p) mod 10 on path p, weight 0 and 5 are the zero slots
WEIGHT_BRANCH = {1: "a_p", 2: "b_p", 3: "b_p", 4: "a_p", 6: "c_n", 7: "b_n", 8: "b_n", 9: "c_n"}
# TopMetal2 lines from the bottom, as they run past the first group. The p and n lines of a branch lie side
# by side and swap places in the middle of every path, so each path's n group is the mirror of its p group.
# A phase line runs under every ground shield but the one between c and a, because its crossing would make
# a's taps heavier than c's and pull C_b/C_a and C_b/C_c apart.
LINES = ["vss"] * 8 + ["b_n", "b_p", "vss", "a_n", "a_p", "vss", "c_n", "c_p", "vss", "b_n", "b_p"]
BARE_SHIELD = 13
# b taps that reach the lower b pair, by path and weight. The others stop at the upper pair, and their count
# sets C_b near twice C_a and C_c, which holds C_b/C_a and C_b/C_c within 5 % of 1.95 (B's load conductance
# over A's). The front-end bench's output resistances are in the ratio 2.16, and with the connections that
# load each bus the bus nodes' resistances in 2.11, so the count is the largest that keeps C_b/C_c inside.
# Most are weights 7 and 8, which sit beside c's taps, because a long tap beside an a tap raises a-b coupling
# more than b-c.
LONG_B = {(path, weight) for path in range(5) for weight in (7, 8)} | {(0, 2), (1, 2), (2, 3), (3, 3), (4, 2)}
# drain tap width on TopMetal1, narrower than its stack to cut the capacitance of its crossings
TAP = 2.0

# plan (um)
PHASE_H = 2.6
PITCH = 60.0
CAP_X = (PITCH - 58.0) / 2
CELL = 6.4
CELL_X = 2.0
PLATE = 59.2
LEFT, RIGHT = -12.0, 10 * PITCH + 7.0
STRAP = 5.0

drawing = Drawing("switch_array")
rect, via_array, stack, label = drawing.rect, drawing.via_array, drawing.stack, drawing.label


def place(name, params, x, y, mirror=False):
    drawing.place(name, params, x, y, 180 if mirror else 0, mirror)


# heights, from the bottom capacitor row up
BOTTOM_TAB = (PLATE + 0.8, PLATE + 3.2)
LINE_Y = [BOTTOM_TAB[1] + 2.0 + 4.0 * i for i in range(len(LINES))]
# (lower, upper) heights of each p and n pair
PAIRS = [(LINE_Y[i], LINE_Y[i + 1]) for i in range(1, len(LINES) - 1) if LINES[i - 1] == "vss" != LINES[i]]
TWISTS = [(2 * path + 1) * PITCH for path in range(5)]


def swap(name):
    return name if name == "vss" else name[0] + ("_n" if name.endswith("_p") else "_p")


def lines_under(swapped):
    found = {}
    for name, low in zip(LINES, LINE_Y):
        found.setdefault(swap(name) if swapped else name, []).append((low, low + 2.0))
    return found


bus_lines = lines_under(False)
# phase line heights, one under every ground shield but the bare one
SHIELD_Y = [low - 0.3 for index, (name, low) in enumerate(zip(LINES, LINE_Y)) if name == "vss" and index != BARE_SHIELD]
# phase under each of those shields. Side by side lines carry phases three slots apart, so no edge meets a
# neighbour's opposite edge and a neighbour's edges kick only a gate that is off.
PHASE_ORDER = [0, 3, 6, 9, 2, 5, 8, 1, 4, 7]
PHASE_Y = [SHIELD_Y[PHASE_ORDER.index(phase)] for phase in range(10)]
y = LINE_Y[-1] + 2.0
DRAIN_STACK = (y + 2.0, y + 4.4)
PTAP_Y = DRAIN_STACK[1] + 0.8
NMOS_Y = PTAP_Y + 2.4
RPPD_Y = NMOS_Y + 5.6 + 0.18 + 0.61 + 0.7
RAIL = (RPPD_Y + 6.16 + 0.8, RPPD_Y + 6.16 + 1.8)
TOP_TAB = (RAIL[0], RAIL[0] + 2.4)
TOP_PLATE = TOP_TAB[1] + 0.8
TRACK_Y = [TOP_PLATE + 2.4 + 1.5 * t for t in range(10)]
HEIGHT = TOP_PLATE + PLATE


class Group:
    # one if node: eight connection switches and half of its path's zero slot, the odd groups mirrored
    def __init__(self, k):
        self.k = k
        self.path, self.side = divmod(k, 2)
        self.node = f"if_{'pn'[self.side]}{self.path}"
        self.x0 = k * PITCH
        self.mirror = self.side == 1
        self.lines = lines_under((k + 1) // 2 % 2 == 1)

    def x(self, local):
        return self.x0 + PITCH - local if self.mirror else self.x0 + local

    def rect(self, layer, x1, y1, x2, y2):
        rect(layer, self.x(x1), y1, self.x(x2), y2)

    def stack(self, x1, y1, x2, y2, low, high):
        stack(self.x(x1), y1, self.x(x2), y2, low, high)

    def cell_x(self, i):
        return CELL_X + CELL * i

    def crossing(self):
        return sorted((self.x(self.cell_x(3) + 5.0), self.x(self.cell_x(3) + 6.0)))

    def switches(self):
        for slot in range(10):
            weight = (slot - 2 * self.path) % 10
            if weight in WEIGHT_BRANCH:
                branch = WEIGHT_BRANCH[weight]
                if self.side:
                    branch = branch[0] + ("_n" if branch.endswith("_p") else "_p")
                yield slot, branch


def device(group, i, fingers, width, resistor_l):
    cx = group.cell_x(i)
    activ = 0.51 * fingers + 0.3
    place("nmos", {"w": f"{width}u", "l": "0.13u", "ng": str(fingers)},
          group.x(cx), NMOS_Y, group.mirror)
    place("rppd", {"w": "5u", "l": f"{resistor_l}u", "b": "0"},
          group.x(cx + 0.2), RPPD_Y, group.mirror)

    # gate bar
    group.rect(POLY, cx + 0.25, NMOS_Y - 0.58, cx + activ - 0.25, NMOS_Y - 0.15)
    group.rect(METAL[M1], cx + 0.2, NMOS_Y - 0.62, cx + activ - 0.2, NMOS_Y - 0.24)
    for j in range(fingers):
        xc = cx + 0.405 + 0.51 * j
        group.rect(CONT, xc - 0.08, NMOS_Y - 0.45, xc + 0.08, NMOS_Y - 0.29)

    # source and drain strips: odd strips to the drain bar, even strips to the mid plate
    for s in range(fingers + 1):
        xc = cx + 0.15 + 0.51 * s
        low = NMOS_Y + (0.35 if s % 2 else 3.45)
        group.rect(METAL[M1], xc - 0.125, low, xc + 0.125, low + 1.8)
        for v in range(3):
            vy = low + 0.1 + 0.7 * v
            group.rect(VIA[0], xc - 0.095, vy, xc + 0.095, vy + 0.19)
    group.rect(METAL[M2], cx, NMOS_Y + 0.3, cx + activ, NMOS_Y + 2.3)
    group.rect(METAL[M2], cx, NMOS_Y + 3.3, cx + 5.4, RPPD_Y - 0.1)

    # resistor ends
    top_end = RPPD_Y + resistor_l + 0.13
    for n in range(8):
        vx = cx + 0.5 + 0.6 * n
        group.rect(VIA[0], vx, RPPD_Y - 0.375, vx + 0.19, RPPD_Y - 0.185)
        group.rect(VIA[0], vx, top_end + 0.055, vx + 0.19, top_end + 0.245)
    group.rect(METAL[M2], cx + 0.4, top_end, cx + 5.0, RAIL[1])
    return cx, activ


def gate_drop(group, cx, phase):
    track = PHASE_Y[phase]
    group.rect(VIA[0], cx + 0.31, NMOS_Y - 0.525, cx + 0.5, NMOS_Y - 0.335)
    group.rect(METAL[M2], cx + 0.2, track + 0.1, cx + 1.2, NMOS_Y - 0.24)
    group.stack(cx + 0.1, track + 0.2, cx + 1.3, track + PHASE_H - 0.2, M2, M5)


groups = [Group(k) for k in range(10)]

for group in groups:

    # connection switches
    for i, (slot, branch) in enumerate(group.switches()):
        cx, activ = device(group, i, 10, 56, 4.24)
        gate_drop(group, cx, slot)
        group.rect(METAL[M2], cx + 2.0, DRAIN_STACK[0], cx + 5.0, NMOS_Y + 0.3)
        group.stack(cx + 2.3, DRAIN_STACK[0], cx + 4.7, DRAIN_STACK[1], M2, TM1)
        lines = group.lines[branch]
        if branch[0] == "b" and (group.path, (slot - 2 * group.path) % 10) not in LONG_B:
            lines = lines[-1:]
        group.rect(METAL[TM1], cx + 3.5 - TAP / 2, lines[0][0], cx + 3.5 + TAP / 2, DRAIN_STACK[0])
        for low, high in lines:
            via_array(5, group.x(cx + 3.5 - TAP / 2), low, group.x(cx + 3.5 + TAP / 2), high)

    # half of the zero slot: resistor to the node, switch to the other side's mid plate
    zero_phase = (2 * group.path + 5 * group.side) % 10
    cx, activ = device(group, 8, 5, 28, 6.16)
    gate_drop(group, cx, zero_phase)

    # substrate tie and node rail
    place("ptap1", {"w": "56.6u", "l": "0.78u"},
          group.x(CELL_X), PTAP_Y, group.mirror)
    group.rect(METAL[M2], CELL_X, RAIL[0], group.cell_x(8) + 5.4, RAIL[1])

    # top capacitor and the stub to the node's join track
    place("cmim", {"w": "58u", "l": "58u"}, group.x0 + CAP_X, TOP_PLATE + 0.6)
    cap = group.cell_x(1) + 5.7
    group.stack(cap - 1.2, TOP_TAB[0], cap + 1.2, TOP_TAB[1], M2, TM1)
    group.rect(METAL[TM1], cap - 1.2, TOP_TAB[0], cap + 1.2, TOP_PLATE + 5.0)
    stub = group.cell_x(5) + 5.4
    track = TRACK_Y[group.k]
    group.rect(METAL[M2], stub, RAIL[0], stub + 0.6, track + 1.0)
    via_array(1, group.x(stub), track, group.x(stub + 0.6), track + 1.0)
    label(TM1, group.node, group.x0 + PITCH / 2, TOP_PLATE + 30.0)

# zero slot cross wires between the two halves of each path
for path in range(5):
    left, right = groups[2 * path], groups[2 * path + 1]
    low, high = NMOS_Y + 0.8, NMOS_Y + 1.8
    # left switch drain to the right mid plate on Metal3
    stack(left.x(54.3), low, left.x(55.3), high, M2, M3)
    rect(METAL[M3], left.x(54.3), low, right.x(57.2), high)
    rect(METAL[M3], right.x(57.2), low, right.x(58.2), NMOS_Y + 5.0)
    stack(right.x(57.2), NMOS_Y + 4.0, right.x(58.2), NMOS_Y + 5.0, M2, M3)
    # right switch drain to the left mid plate on Metal4
    stack(right.x(54.3), low, right.x(55.3), high, M2, M4)
    rect(METAL[M4], right.x(54.3), low, left.x(57.2), high)
    rect(METAL[M4], left.x(57.2), low, left.x(58.2), NMOS_Y + 5.0)
    stack(left.x(57.2), NMOS_Y + 4.0, left.x(58.2), NMOS_Y + 5.0, M2, M4)

# bottom capacitors, mirrored about the array's centre, and their crossings to the join tracks
for column in range(10):
    group = groups[9 - column]
    place("cmim", {"w": "58u", "l": "58u"}, column * PITCH + CAP_X, 0.6)
    x1, x2 = groups[column].crossing()
    xc = (x1 + x2) / 2
    track = TRACK_Y[group.k]
    rect(METAL[TM1], xc - 1.2, PLATE - 4.0, xc + 1.2, BOTTOM_TAB[1])
    stack(xc - 1.2, BOTTOM_TAB[0], xc + 1.2, BOTTOM_TAB[1], M4, TM1)
    rect(METAL[M4], x1, BOTTOM_TAB[0], x2, track + 1.0)
    via_array(2, x1, track, x2, track + 1.0)
    stub = group.x(group.cell_x(5) + 5.4), group.x(group.cell_x(5) + 6.0)
    rect(METAL[M3], min(x1, *stub), track, max(x2, *stub), track + 1.0)

# branch buses and phase lines, entering from the left
# TopMetal2 keeps a bus line near 4 ohm end to end, small beside a 40 ohm switch. Each b bus is two lines,
# because b has twenty taps and half the source resistance, and so keeps the time constant of a and c.
# The ground shields stop one branch coupling into another.
for low, high in bus_lines["vss"]:
    rect(METAL[TM2], LEFT + 4.0, low, RIGHT, high)
    for x in (LEFT + 4.0, RIGHT - STRAP):
        stack(x, low, x + STRAP, high, M5, TM2)
for name, lines in bus_lines.items():
    if name != "vss":
        label(TM2, name, LEFT + 1.2, (lines[0][0] + lines[0][1]) / 2, 0.9)

# at every twist the upper line jogs down on TopMetal2 and the lower one passes under it on TopMetal1,
# in the gap between a path's two groups
ENDS = [LEFT, *TWISTS, 10 * PITCH]
for lower, upper in PAIRS:
    for segment, (start, stop) in enumerate(zip(ENDS, ENDS[1:])):
        first, last = segment == 0, segment == len(TWISTS)
        rect(METAL[TM2], start if first else start + 3.0, upper, stop if last else stop + 1.0, upper + 2.0)
        rect(METAL[TM2], start if first else start - 1.0, lower, stop if last else stop - 3.0, lower + 2.0)
    for x in TWISTS:
        rect(METAL[TM2], x - 1.0, lower, x + 1.0, upper + 2.0)
        rect(METAL[TM1], x - 5.0, lower, x - 3.0, upper + 2.0)
        rect(METAL[TM1], x - 5.0, upper, x + 5.0, upper + 2.0)
        via_array(5, x - 5.0, lower, x - 3.0, lower + 2.0)
        via_array(5, x + 3.0, upper, x + 5.0, upper + 2.0)
for phase, low in enumerate(PHASE_Y):
    rect(METAL[M3], LEFT, low, 10 * PITCH, low + PHASE_H)
    rect(METAL[M5], 0.0, low, 10 * PITCH, low + PHASE_H)
    label(M3, f"ph{phase}", LEFT + 1.2, low + PHASE_H / 2, 0.8)

# ground: capacitor bottom plates joined across the gaps, straps at both ends, substrate rail
for base in (0.0, TOP_PLATE):
    for column in range(11):
        x1 = (column - 1) * PITCH + CAP_X + 58.6 if column else LEFT + 4.0
        x2 = column * PITCH + CAP_X - 0.6 if column < 10 else RIGHT
        rect(METAL[M5], x1, base + 5.0, x2, base + PLATE - 5.0)
for x in (LEFT + 4.0, RIGHT - STRAP):
    rect(METAL[M5], x, 0.0, x + STRAP, HEIGHT)
    stack(x, PTAP_Y - 0.8, x + STRAP, PTAP_Y + 1.6, M1, M5)
rect(METAL[M1], LEFT + 4.0, PTAP_Y + 0.09, RIGHT, PTAP_Y + 0.69)
label(M5, "vss", LEFT + 4.0 + STRAP / 2, HEIGHT / 2)

drawing.write(sys.argv[1])
