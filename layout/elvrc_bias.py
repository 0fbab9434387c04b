"""Layout of elvrc_bias.

Run with the klayout Python module: python3 layout/elvrc_bias.py build/layout/elvrc_bias.gds
"""

import sys

from kit import PITCH, Drawing, grid, nfet, pfet

TRACK = 0.56
SPINE = 0.8

drawing = Drawing("elvrc_bias")
box, square, text = drawing.box, drawing.square, drawing.text
via_stack_to_met3, draw_tap, draw_device, mim = drawing.via_stack_to_met3, drawing.tap, drawing.device, drawing.mim


# spines: a vertical met3 wire at the left edge for each net that leaves its row pair; the
# ports come first, mirror_gate beside pbias

SPINE_NETS = ["vdd", "vss", "en", "rdy", "pbias", "mirror_gate", "sense", "n1", "source", "detect"]
PORTS = ["vdd", "vss", "en", "rdy", "pbias", "mirror_gate"]
SPINE_X0 = 0.5
spine_x = {net: SPINE_X0 + SPINE * k for k, net in enumerate(SPINE_NETS)}
spine_reach = {net: [] for net in SPINE_NETS}
ROW_X0 = SPINE_X0 + SPINE * len(SPINE_NETS) + 2.0


def wire_to_spine(net, x_right, y):
    x = spine_x[net]
    box("met1", x - 0.2, y - 0.15, x_right, y + 0.15)
    via_stack_to_met3(x, y)
    spine_reach[net].append(y)


# row pairs: an n-row under a channel of met1 tracks and a p-row above it, the n-row's contact
# columns in the gaps of the p-row's, so that no two met2 drops share a column

def column(x):
    return round(x / PITCH)


def place_row(devices, x, taken):
    places, gates = [], []
    for device in devices:
        x = grid(x)
        while True:
            gate_left, x_gate, x_drain = device.columns(x)
            choices = [grid(gate_left + device.l / 2) + PITCH * k for k in (0, -1, 1, -2, 2, -3, 3)]
            choices = [c for c in choices if gate_left - 0.1 <= c <= gate_left + device.l + 0.1
                       and c - x >= PITCH - 1e-6 and x_drain - c >= PITCH - 1e-6]
            free = [c for c in choices if column(c) not in taken]
            if not free and column(x_gate) not in taken:
                free = [x_gate]
            if column(x) not in taken and column(x_drain) not in taken and free:
                x_gate = free[0]
                break
            x += PITCH
        places.append(x)
        gates.append(x_gate)
        x = x_drain + 2 * PITCH
    return places, gates, x - 2 * PITCH


def row_pair(y_base, prow, nrow, tracks):
    """Draws one row pair from y_base upwards; returns its top, the tracks' heights, the p-tap
    rail's height and the right end."""
    places_p, gates_p, end_p = place_row(prow, ROW_X0, set())
    taken = set()
    for device, place, x_gate in zip(prow, places_p, gates_p):
        taken |= {column(place), column(x_gate), column(device.columns(place)[2])}
    places_n, gates_n, end_n = place_row(nrow, ROW_X0, taken)

    w_n = max(d.w for d in nrow)
    w_p = max(d.w for d in prow)
    y_ptap = y_base + 0.33
    n_edge = y_ptap + 0.205 + 0.6 + w_n
    y_track0 = n_edge + 0.9
    track_y = {net: y_track0 + TRACK * k for k, net in enumerate(tracks)}
    p_edge = y_track0 + TRACK * (len(tracks) - 1) + 0.9
    y_ntap = p_edge + w_p + 0.6 + 0.205

    terminals = []
    draw_tap(ROW_X0 - 0.3, end_n + 0.3, y_ptap, "p")
    wire_to_spine("vss", end_n + 0.3, y_ptap)
    box("nsdm", ROW_X0 - 0.27, n_edge - w_n - 0.125, end_n + 0.27, n_edge + 0.125)
    for device, place, x_gate in zip(nrow, places_n, gates_n):
        terminals += draw_device(device, place, x_gate, n_edge, +1)

    draw_tap(ROW_X0 - 0.3, end_p + 0.3, y_ntap, "n")
    wire_to_spine("vdd", end_p + 0.3, y_ntap)
    box("psdm", ROW_X0 - 0.27, p_edge - 0.125, end_p + 0.27, p_edge + w_p + 0.125)
    box("nwell", ROW_X0 - 0.6, p_edge - 0.18, end_p + 0.6, y_ntap + 0.205 + 0.3)
    for device, place, x_gate in zip(prow, places_p, gates_p):
        terminals += draw_device(device, place, x_gate, p_edge, -1)

    # drops to the tracks
    reach = {}
    for net, x, y_start in terminals:
        y_track = track_y[net]
        box("met2", x - 0.13, y_start, x + 0.13, y_track + (0.16 if y_track > y_start else -0.16))
        box("via1", x - 0.075, y_track - 0.075, x + 0.075, y_track + 0.075)
        reach.setdefault(net, []).append(x)
    for net, xs in reach.items():
        if net in spine_x:
            wire_to_spine(net, max(xs) + 0.2, track_y[net])
        else:
            box("met1", min(xs) - 0.2, track_y[net] - 0.15, max(xs) + 0.2, track_y[net] + 0.15)

    return y_ntap + 0.205 + 0.3, track_y, y_ptap, max(end_p, end_n) + 0.6


def matched_rows():
    # M2 M2 M1 M2 M2 between dummies, XM6A and XM6B outside them; XM3 XM4 XM5 between dummies
    nrow = [nfet("sense", "n1", "detect", 2, 4), nfet("vss", "vss", "vss", 2, 4)]
    for unit in ("M2", "M2", "M1", "M2", "M2"):
        nrow.append(nfet("n1", "n1", "vss", 2, 4) if unit == "M1" else nfet("pbias", "n1", "source", 2, 4))
    nrow += [nfet("vss", "vss", "vss", 2, 4), nfet("sense", "n1", "detect", 2, 4)]
    prow = [pfet("vdd", "vdd", "vdd", 1.25, 20), pfet("pbias", "pbias", "vdd", 1.25, 20),
            pfet("n1", "mirror_gate", "vdd", 1.25, 20), pfet("sense", "pbias", "vdd", 1.25, 20),
            pfet("vdd", "vdd", "vdd", 1.25, 20)]
    tracks = ["vss", "source", "n1", "detect", "pbias", "mirror_gate", "vdd", "sense"]
    return prow, nrow, tracks


def logic_rows():
    prow = [pfet("timer_mid", "pbias", "vdd", 0.42, 16), pfet("timer", "pbias", "timer_mid", 0.42, 16),
            pfet("ready_n", "timer", "vdd", 0.42, 2), pfet("pbias", "en", "vdd", 0.42, 1)]
    nrow = [nfet("pbias", "kick", "vss", 0.5, 20), nfet("timer", "kick", "vss", 0.42, 1),
            nfet("timer", "enable_n", "vss", 0.42, 1), nfet("ready_n", "timer", "vss", 0.42, 2),
            nfet("vdd", "ready", "timer", 0.42, 1), nfet("n1", "enable_n", "vss", 0.42, 1),
            nfet("sense", "enable_n", "vss", 0.42, 0.15)]

    # the gates x1 to x4
    prow += [pfet("x1_mid", "sense", "vdd", 0.84, 0.15), pfet("kick", "enable_n", "x1_mid", 0.84, 0.15),
             pfet("enable_n", "en", "vdd", 0.84, 0.15),
             pfet("x3_mid1", "ready_n", "vdd", 0.84, 0.15), pfet("x3_mid2", "enable_n", "x3_mid1", 0.84, 0.15),
             pfet("rdy", "kick", "x3_mid2", 0.84, 0.15), pfet("ready", "ready_n", "vdd", 0.84, 0.15)]
    nrow += [nfet("kick", "sense", "vss", 0.42, 0.15), nfet("kick", "enable_n", "vss", 0.42, 0.15),
             nfet("enable_n", "en", "vss", 0.42, 0.15),
             nfet("rdy", "ready_n", "vss", 0.42, 0.15), nfet("rdy", "enable_n", "vss", 0.42, 0.15),
             nfet("rdy", "kick", "vss", 0.42, 0.15), nfet("ready", "ready_n", "vss", 0.42, 0.15)]
    tracks = ["vss", "n1", "timer_mid", "pbias", "kick", "enable_n", "en", "x1_mid", "sense", "ready",
              "ready_n", "rdy", "x3_mid1", "x3_mid2", "timer", "vdd"]
    return prow, nrow, tracks


# resistors: twelve strips of 0.35 by 160 um between contact heads, one dummy at each side

STRIP_W = 0.35
STRIP_L = 160.0
STRIP_PITCH = 0.83
HEAD = 2.08


def strip(x0, y):
    """One res_high_po segment whose body runs from x0 to x0 + STRIP_L at height y."""
    # the poly_res marker ends exactly at the contact cuts, because Magic takes its length as l
    box("poly", x0 - HEAD, y - STRIP_W / 2, x0 + STRIP_L + HEAD, y + STRIP_W / 2)
    box("poly_res", x0, y - STRIP_W / 2, x0 + STRIP_L, y + STRIP_W / 2)
    for edge, out in ((x0, -1), (x0 + STRIP_L, +1)):
        box("licon", edge, y - 0.095, edge + out * 2.0, y + 0.095)
        box("li", edge - out * 0.08, y - 0.175, edge + out * 2.08, y + 0.175)
        for k in range(6):
            offset = 0.01 + 0.36 * k
            box("mcon", edge + out * offset, y - 0.085, edge + out * (offset + 0.17), y + 0.085)
        box("met1", edge - out * 0.055, y - 0.125, edge + out * 2.05, y + 0.125)


def serpentine(x0, y0):
    """Draws the strips upwards from y0; returns the top of the resistor layers."""
    # the two resistors are grouped, R1 to R6 then R12 to R7, not interleaved: the detector only
    # tells half the current from the whole, so their ratio needs no centroid, and grouped strips
    # join their neighbours alone, with no metal crossing a head
    names = ["dummy"] + ["R%d" % k for k in range(1, 7)] + ["R%d" % k for k in range(12, 6, -1)] + ["dummy"]
    ys = [y0 + STRIP_PITCH * k for k in range(len(names))]
    for y in ys:
        strip(x0, y)
    box("psdm", x0 - HEAD - 0.11, ys[0] - 0.285, x0 + STRIP_L + HEAD + 0.11, ys[-1] + 0.285)
    box("npc", x0 - HEAD - 0.095, ys[0] - 0.27, x0 + STRIP_L + HEAD + 0.095, ys[-1] + 0.27)
    box("rpm", x0 - HEAD - 0.2, ys[0] - 0.635, x0 + STRIP_L + HEAD + 0.2, ys[-1] + 0.635)

    # joins at alternate ends: right for R1-R2, left for R2-R3 and so on
    x_left = x0 - 1.35
    x_right = x0 + STRIP_L + 1.35
    for k in range(1, 12):
        x = x_right if k % 2 else x_left
        box("met1", x - 0.25, ys[k], x + 0.25, ys[k + 1])

    # ends: source and detect at the left, vss at the middle join and both dummies
    wire_to_spine("source", x_left, ys[1])
    wire_to_spine("detect", x_left, ys[12])
    for k in (0, 6, 13):
        wire_to_spine("vss", x_left, ys[k])
    x_bar = x0 + STRIP_L + 2.8
    box("met1", x_bar - 0.2, ys[0] - 0.15, x_bar + 0.2, ys[-1] + 0.15)
    for k in (0, 13):
        box("met1", x_right, ys[k] - 0.15, x_bar, ys[k] + 0.15)
    return ys[-1] + 0.635


# capacitors: C1 (sense) and C2 (timer) on one met3 bottom plate (vss), tops on met4

def top_plate_feed(y_track, x_from, x_island, x_target, y_target):
    """A met1 track from x_from to a met3 island, then met4 to a point on a top plate."""
    box("met1", x_from, y_track - 0.15, x_island + 0.2, y_track + 0.15)
    via_stack_to_met3(x_island, y_track)
    box("met3", x_island - 0.25, y_track - 0.25, x_island + 0.25, y_track + 0.25)
    square("via3", x_island, y_track, 0.1)
    box("met4", x_island - 0.3, y_track - 0.3, x_target + 0.3, y_track + 0.3)
    box("met4", x_target - 0.3, min(y_track, y_target) - 0.3, x_target + 0.3, max(y_track, y_target) + 0.3)


def capacitors(x_rows, y_bottom, y_vss, y_sense, y_timer):
    x_plate = x_rows + 2.5
    x1 = x_plate + 0.5
    y1 = y_sense - 3.5
    x2 = x1 + 7.0 + 1.5
    y2 = y_bottom + 0.5
    box("met3", x_plate, y_bottom, x2 + 27.0 + 0.5, y2 + 27.0 + 0.5)
    mim(x1, y1, 7.0)
    mim(x2, y2, 27.0)

    # bottom plate to the n-row's tap rail
    box("met1", ROW_X0, y_vss - 0.15, x_plate + 1.0, y_vss + 0.15)
    via_stack_to_met3(x_plate + 0.8, y_vss)

    top_plate_feed(y_sense, ROW_X0, x_plate - 1.75, x1 + 3.5, y_sense)
    top_plate_feed(y_timer, ROW_X0, x_plate - 1.75, x2 + 13.5, y2 + 13.5)
    return y2 + 27.5


def main(path):
    y_resistors_top = serpentine(ROW_X0 + 2.5, 1.0)

    y_matched = y_resistors_top + 2.0
    y_logic, track_matched, y_ptap, right_matched = row_pair(y_matched, *matched_rows())
    y_logic += 1.5
    y_top, track_logic, _, right_logic = row_pair(y_logic, *logic_rows())

    y_capacitors_top = capacitors(max(right_matched, right_logic), y_matched, y_ptap,
                                  track_matched["sense"], track_logic["timer"])

    # the ports' spines run up to the top edge, where they are labelled side by side
    y_top = max(y_top, y_capacitors_top)
    for net, ys in spine_reach.items():
        x = spine_x[net]
        y_end = y_top if net in PORTS else max(max(ys) + 0.2, min(ys) + 0.8)
        box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, y_end)
        if net in PORTS:
            text(net, x, y_top - 0.3)

    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
