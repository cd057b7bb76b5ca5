import sys

from drawing import CONT, METAL, M1, M2, M3, M4, M5, POLY, TM1, TM2, VIA, Drawing, open_kit

open_kit("lna.py")
if len(sys.argv) != 2:
    sys.exit("usage: lna.py OUT.gds")

# device pieces along the row, a palindrome, so the CG and CS centroids fall together in both axes
ORDER = "SGSSGSSGSSGS"
PIECE = {"G": {"fingers": 10, "height": 6.0}, "S": {"fingers": 36, "height": 2.5}}
FINGER_PITCH = 0.68
GAP = 2.0

# plan (um)
CAP_PITCH = 43.0
CAP_X = 62.0
CENTRE = CAP_X + 3 * CAP_PITCH
DCG_PLATE = 51.2
WIDTH = 2 * CENTRE
CS_GATE_Y = (45.0, 46.5)
CG_BIAS_Y = (47.3, 49.3)
ROW_Y = 54.2
PTAP_Y = 58.6
VSS_Y = (58.5, 59.5)
OUT_N_Y = (61.0, 63.5)
OUT_P_Y = (64.5, 67.0)
RES_Y = 70.0
VDD_Y = (77.0, 79.0)
TOP = 82.0

drawing = Drawing("lna")
rect, via_array, stack, place, label = (drawing.rect, drawing.via_array, drawing.stack, drawing.place,
                                         drawing.label)


def piece(kind, x0):
    fingers, height = PIECE[kind]["fingers"], PIECE[kind]["height"]
    width = FINGER_PITCH * fingers + 0.3
    bottom = ROW_Y - height / 2
    place("nmos", {"w": f"{height * fingers:g}u", "l": "0.3u", "ng": str(fingers)}, x0, bottom)

    # gate bar under the fingers
    rect(POLY, x0 + 0.25, bottom - 0.58, x0 + width - 0.25, bottom - 0.15)
    rect(METAL[M1], x0 + 0.2, bottom - 0.62, x0 + width - 0.2, bottom - 0.24)
    for j in range(fingers):
        xc = x0 + 0.49 + FINGER_PITCH * j
        rect(CONT, xc - 0.08, bottom - 0.45, xc + 0.08, bottom - 0.29)

    # source strips to the lower band, drain strips to the upper band
    margin = 0.1 if kind == "S" else 0.2
    source = (bottom + margin, bottom + height / 2 - 0.2 - (0.05 if kind == "S" else 0))
    drain = (bottom + height / 2 + 0.2 + (0.05 if kind == "S" else 0), bottom + height - margin)
    for s in range(fingers + 1):
        xc = x0 + 0.15 + FINGER_PITCH * s
        low, high = drain if s % 2 else source
        rect(METAL[M1], xc - 0.125, low, xc + 0.125, high)
        vias = int((high - low - 0.2 + 0.22) / 0.41)
        for v in range(vias):
            vy = low + 0.1 + 0.41 * v
            rect(VIA[0], xc - 0.095, vy, xc + 0.095, vy + 0.19)
    rect(METAL[M2], x0, drain[0], x0 + width, drain[1])
    rect(METAL[M3], x0, drain[0], x0 + width, drain[1])
    via_array(1, x0, drain[0], x0 + width, drain[1])
    return width, bottom, source, drain


def gate_tap(x, bottom, line):
    rect(VIA[0], x - 0.095, bottom - 0.525, x + 0.095, bottom - 0.335)
    rect(METAL[M2], x - 0.3, line[0], x + 0.3, bottom - 0.275)
    rect(METAL[M3], x - 0.3, line[0], x + 0.3, line[1])
    via_array(1, x - 0.3, line[0], x + 0.3, line[1])


def drain_tap(x, top_of_band, line, half=0.5):
    rect(METAL[M3], x - half, top_of_band - 0.5, x + half, line[1])
    rect(METAL[M4], x - half, line[0], x + half, line[1])
    via_array(2, x - half, line[0], x + half, line[1])


# device row
row_width = sum(FINGER_PITCH * PIECE[kind]["fingers"] + 0.3 for kind in ORDER) + GAP * (len(ORDER) - 1)
ROW_X = (CENTRE - row_width / 2, CENTRE + row_width / 2)
x = ROW_X[0]
straps = set()
for kind in ORDER:
    width, bottom, source, drain = piece(kind, x)
    if kind == "G":
        # source straight up to the rf_in bus on TopMetal2
        stack(x, source[0], x + width, source[1], M2, TM2)
        gate_tap(x + width / 2, bottom, CG_BIAS_Y)
        drain_tap(x + width / 2, drain[1], OUT_P_Y, 1.0)
    else:
        # source band out into both gaps, where vss straps rise to the substrate tie
        rect(METAL[M2], x - GAP / 2, source[0], x + width + GAP / 2, source[1])
        straps |= {round(x - GAP / 2, 3), round(x + width + GAP / 2, 3)}
        for tap in (0.2, 0.5, 0.8):
            gate_tap(x + 0.49 + FINGER_PITCH * round(tap * 35), bottom, CS_GATE_Y)
            drain_tap(x + 0.49 + FINGER_PITCH * round(tap * 35), drain[1], OUT_N_Y)
    x += width + GAP
for strap in straps:
    rect(METAL[M2], strap - 0.4, ROW_Y - 1.2, strap + 0.4, VSS_Y[1])

# substrate tie and vss rail over it, joined to the gate capacitor plates at both ends
TIE = (CAP_X - 17.0, WIDTH - CAP_X + 17.0)
place("ptap1", {"w": f"{TIE[1] - TIE[0]:g}u", "l": "0.78u"}, TIE[0], PTAP_Y)
rect(METAL[M2], TIE[0], VSS_Y[0], TIE[1], VSS_Y[1])
via_array(0, TIE[0] + 5.5, PTAP_Y + 0.14, TIE[1] - 5.5, PTAP_Y + 0.64)
for x1 in (TIE[0], TIE[1] - 5.0):
    stack(x1, PTAP_Y - 1.0, x1 + 5.0, PTAP_Y + 1.8, M1, M5)
label(M2, "vss", TIE[0] + 8.0, sum(VSS_Y) / 2, 0.4)

# CG gate capacitors at both ends of the row, bottom plates on vss
for x0 in (0.0, WIDTH - DCG_PLATE):
    place("cmim", {"w": "50u", "l": "50u"}, x0 + 0.6, 0.6)
    rect(METAL[M5], x0, 0.0, x0 + DCG_PLATE, PTAP_Y + 1.8)
    # the gate line climbs to TopMetal1 outside the plate
    inner = x0 + DCG_PLATE + 1.8 if x0 == 0 else x0 - 5.3
    stack(inner, CG_BIAS_Y[0], inner + 3.5, CG_BIAS_Y[1], M3, TM1)
    rect(METAL[TM1], min(inner, x0 + 40.0), CG_BIAS_Y[0], max(inner + 3.5, x0 + DCG_PLATE - 40.0), CG_BIAS_Y[1])
rect(METAL[M3], DCG_PLATE + 1.8, CG_BIAS_Y[0], WIDTH - DCG_PLATE - 1.8, CG_BIAS_Y[1])
label(M3, "cg_bias", DCG_PLATE + 3.55, sum(CG_BIAS_Y) / 2, 0.6)

# CS coupling capacitors under the row, bottom plates on cs_gate, top plates under the rf_in comb
rect(METAL[M3], CAP_X, CS_GATE_Y[0], CAP_X + 6 * CAP_PITCH - 1.8, CS_GATE_Y[1])
for k in range(6):
    x0 = CAP_X + k * CAP_PITCH
    place("cmim", {"w": "40u", "l": "42u"}, x0 + 0.6, 0.6)
    rect(METAL[M5], x0 + 12.0, 43.0, x0 + 29.2, CS_GATE_Y[1])
    stack(x0 + 12.0, CS_GATE_Y[0], x0 + 29.2, CS_GATE_Y[1], M3, M5)
    via_array(5, x0 + 10.0, 0.81, x0 + 31.2, 42.39)

# rf_in comb on TopMetal2, a bus over the CG sources and a tooth down each coupling capacitor to the pin,
# because TopMetal2 wider than 30 um needs slits
rect(METAL[TM2], DCG_PLATE + 1.0, CG_BIAS_Y[1], WIDTH - DCG_PLATE - 1.0, ROW_Y - 0.2)
rect(METAL[TM2], DCG_PLATE + 1.0, 10.0, DCG_PLATE + 9.0, CG_BIAS_Y[1])
for k in range(6):
    x0 = CAP_X + k * CAP_PITCH
    rect(METAL[TM2], x0 + 10.0, 0.0, x0 + 31.2, CG_BIAS_Y[1])
rect(METAL[TM2], CAP_X + 10.0, 0.0, CAP_X + 5 * CAP_PITCH + 31.2, 4.0)
label(TM2, "rf_in", CENTRE, 2.0)

# sink resistor beside the first coupling capacitor, vss end to the left gate capacitor plate
sink_x = DCG_PLATE + 3.4
place("rppd", {"w": "4u", "l": "3.9u", "b": "0"}, sink_x, 10.0)
stack(sink_x, 6.8, sink_x + 4.0, 9.87, M1, M5)
rect(METAL[M5], DCG_PLATE - 0.4, 6.8, sink_x + 4.0, 9.87)
stack(sink_x, 14.03, sink_x + 4.0, 17.0, M1, TM2)

# CS bias resistor along the bottom edge, from the cs_bias pin to a coupling capacitor plate
bias_end = CAP_X + CAP_PITCH + 25.0
place("rppd", {"w": "0.5u", "l": "60u", "b": "0"}, bias_end, -3.0, 90)
stack(bias_end + 0.13, -3.9, bias_end + 2.6, -1.6, M1, M4)
rect(METAL[M5], bias_end + 0.13, -3.9, bias_end + 2.6, 0.6)
via_array(3, bias_end + 0.13, -3.9, bias_end + 2.6, -1.6)
stack(bias_end - 62.6, -3.9, bias_end - 60.13, -1.6, M1, M2)
label(M2, "cs_bias", bias_end - 61.4, -2.75, 0.5)

# wake-up switch left of the cs_bias pin, its left strip rising to the first coupling capacitor's plate
switch_x, switch_y = bias_end - 68.0, -3.3
place("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}, switch_x, switch_y)
rect(POLY, switch_x + 0.25, switch_y - 0.58, switch_x + 0.56, switch_y - 0.15)
rect(CONT, switch_x + 0.325, switch_y - 0.45, switch_x + 0.485, switch_y - 0.29)
rect(METAL[M1], switch_x - 3.0, switch_y - 0.62, switch_x + 0.61, switch_y - 0.24)
label(M1, "fast", switch_x - 2.6, switch_y - 0.43, 0.19)
rect(METAL[M1], switch_x - 1.6, switch_y, switch_x + 0.23, switch_y + 2.0)
stack(switch_x - 1.6, switch_y, switch_x - 0.1, switch_y + 2.0, M1, M5)
rect(METAL[M5], switch_x - 1.6, switch_y, switch_x + 4.0, 1.5)
# its substrate tie, on the left gate capacitor's vss plate
place("ptap1", {"w": "2u", "l": "0.78u"}, switch_x - 6.0, switch_y + 0.1)
stack(switch_x - 6.1, switch_y, switch_x - 3.9, switch_y + 1.0, M1, M5)
rect(METAL[M5], DCG_PLATE - 1.2, switch_y, switch_x - 3.9, 0.5)
rect(METAL[M1], switch_x + 0.535, switch_y, switch_x + 0.785, switch_y + 2.0)
rect(METAL[M2], switch_x + 0.535, switch_y + 0.4, bias_end - 62.4, switch_y + 1.2)
via_array(0, switch_x + 0.535, switch_y + 0.4, switch_x + 0.785, switch_y + 1.2)

# output lines along the row, drawn alike, both reaching the balance capacitor's column
for line in (OUT_N_Y, OUT_P_Y):
    rect(METAL[M4], ROW_X[0], line[0], WIDTH - DCG_PLATE - 4.8, line[1])

# loads above the output lines, vdd rail over them
rcg_x, rcs_x = CENTRE - 12.0, CENTRE - 3.5
place("rppd", {"w": "4u", "l": "4.65u", "b": "0"}, rcg_x, RES_Y)
stack(rcg_x, OUT_P_Y[0], rcg_x + 4.0, RES_Y - 0.13, M1, M4)
place("rppd", {"w": "8u", "l": "3.06u", "b": "0"}, rcs_x, RES_Y)
stack(rcs_x, OUT_P_Y[1] + 0.8, rcs_x + 8.0, RES_Y - 0.13, M1, M3)
rect(METAL[M3], rcs_x, OUT_N_Y[0], rcs_x + 8.0, OUT_P_Y[1] + 0.8)
via_array(2, rcs_x, OUT_N_Y[0], rcs_x + 8.0, OUT_N_Y[1])
for x0, length, wide in ((rcg_x, 4.65, 4.0), (rcs_x, 3.06, 8.0)):
    rect(METAL[M1], x0, RES_Y + length + 0.13, x0 + wide, VDD_Y[1])
    via_array(0, x0, VDD_Y[0], x0 + wide, VDD_Y[1])
rect(METAL[M2], rcg_x - 2.0, VDD_Y[0], rcs_x + 10.0, VDD_Y[1])
label(M2, "vdd", CENTRE, sum(VDD_Y) / 2, 0.5)

# balance capacitor on out_n, above the right gate capacitor and sharing its vss plate
bal_x = WIDTH - DCG_PLATE + 10.0
place("cmim", {"w": "20u", "l": "33.5u"}, bal_x, 56.0)
tab = WIDTH - DCG_PLATE - 8.8
stack(tab, OUT_N_Y[0], tab + 4.0, OUT_N_Y[1], M4, TM1)
rect(METAL[TM1], tab, OUT_N_Y[0], bal_x + 8.0, OUT_N_Y[1])

# outputs rise to the top edge side by side, mirrored about the centre
for name, line, xc in (("out_p", OUT_P_Y, CENTRE - 20.0), ("out_n", OUT_N_Y, CENTRE + 20.0)):
    stack(xc - 1.0, line[0], xc + 1.0, line[1], M4, M5)
    rect(METAL[M5], xc - 1.0, line[0], xc + 1.0, TOP)
    label(M5, name, xc, TOP - 1.0, 0.8)

drawing.write(sys.argv[1])
