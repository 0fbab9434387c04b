"""Layout of elvrc_core: comparator, choppers and the timing capacitors C0A and C0B.

Run with the klayout Python module: python3 layout/elvrc_core.py build/layout/elvrc_core.gds
"""

import sys

from kit import PITCH, Drawing, grid, nfet, pfet, pfet_lvt

TRACK = 0.56
SPINE = 0.8

drawing = Drawing("elvrc_core")
box, square, text = drawing.box, drawing.square, drawing.text
via_stack_to_met3, draw_tap, draw_device, mim = drawing.via_stack_to_met3, drawing.tap, drawing.device, drawing.mim


# spines: one vertical met3 wire for each net that leaves its row pair

SPINE_NETS = ["phi", "ch", "trip", "cmp", "vdd", "vth_n", "vth_p", "ramp_a", "ramp_b", "inp", "inn",
              "tail", "first", "pbias", "vss"]
PORTS = ["vdd", "vss", "pbias", "vth_n", "vth_p", "ramp_a", "ramp_b", "phi", "ch", "trip"]
SPINE_X0 = 0.5
spine_x = {net: SPINE_X0 + SPINE * k for k, net in enumerate(SPINE_NETS)}
spine_reach = {net: [] for net in SPINE_NETS}
ROW_X0 = SPINE_X0 + SPINE * len(SPINE_NETS) + 2.0


def wire_to_spine(net, x_right, y):
    """A horizontal met1 wire from x_right back to the net's spine, joined there."""
    x = spine_x[net]
    box("met1", x - 0.2, y - 0.15, x_right, y + 0.15)
    via_stack_to_met3(x, y)
    spine_reach[net].append(y)


# row pairs: an n-row below a channel of met1 tracks and a p-row above it; the two rows lie side
# by side, or the second one under the first with its contact columns in the first one's gaps,
# so that their met2 drops to the tracks never share a column

def column(x):
    return round(x / PITCH)


def place_row(devices, x, taken):
    """Places devices left to right from x, each on the first grid place whose contact columns
    are free; returns the places, the gate columns and the row's end."""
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


def row_pair(y_base, prow, nrow, tracks, well_net="vdd", order="pn", pitch=TRACK):
    """Draws one row pair from y_base upwards, its tracks in the order given (a net named again
    is a shield track); order is "pn" (p-row left), "np" or "under" (n-row under the p-row).
    Returns the top, the tracks' heights, the p-tap rail's height and the right end."""
    # the row, not the device, sets the implants and lvtn, so each row holds one kind
    if any(device.kind != "n" for device in nrow) or len({device.kind for device in prow}) > 1 \
            or any(device.kind == "n" for device in prow):
        raise ValueError("a row mixes device kinds")
    lvt = any(device.kind == "plvt" for device in prow)
    first, second = (prow, nrow) if order in ("pn", "under") else (nrow, prow)
    places_1, gates_1, end_1 = place_row(first, ROW_X0, set())
    taken = set()
    for device, place, x_gate in zip(first, places_1, gates_1):
        taken |= {column(place), column(x_gate), column(device.columns(place)[2])}
    start_2 = ROW_X0 if order == "under" else grid(end_1 + 2 * PITCH + 0.5)
    places_2, gates_2, end_2 = place_row(second, start_2, taken)
    if first is prow:
        p_places, p_gates, n_places, n_gates = places_1, gates_1, places_2, gates_2
        p_span, n_span = (ROW_X0, end_1), (start_2, end_2)
    else:
        p_places, p_gates, n_places, n_gates = places_2, gates_2, places_1, gates_1
        p_span, n_span = (start_2, end_2), (ROW_X0, end_1)

    # heights
    w_n = max((d.w for d in nrow), default=0)
    w_p = max((d.w for d in prow), default=0)
    if nrow:
        y_ptap = y_base + 0.33
        n_edge = y_ptap + 0.205 + 0.6 + w_n
        y_track0 = n_edge + 0.9
    else:
        y_ptap = None
        y_track0 = y_base + 0.8
    track_y = {}
    shields = []
    for k, net in enumerate(tracks):
        if net in track_y:
            shields.append((net, y_track0 + pitch * k))
        else:
            track_y[net] = y_track0 + pitch * k
    p_edge = y_track0 + pitch * (len(tracks) - 1) + 0.9
    y_ntap = p_edge + w_p + 0.6 + 0.205

    terminals = []
    if nrow:
        draw_tap(n_span[0] - 0.3, n_span[1] + 0.3, y_ptap, "p")
        wire_to_spine("vss", n_span[1] + 0.3, y_ptap)
        box("nsdm", n_span[0] - 0.27, n_edge - w_n - 0.125, n_span[1] + 0.27, n_edge + 0.125)
        for device, place, x_gate in zip(nrow, n_places, n_gates):
            terminals += draw_device(device, place, x_gate, n_edge, +1)
    if prow:
        draw_tap(p_span[0] - 0.3, p_span[1] + 0.3, y_ntap, "n")
        wire_to_spine(well_net, p_span[1] + 0.3, y_ntap)
        box("psdm", p_span[0] - 0.27, p_edge - 0.125, p_span[1] + 0.27, p_edge + w_p + 0.125)
        box("nwell", p_span[0] - 0.6, p_edge - 0.18, p_span[1] + 0.6, y_ntap + 0.205 + 0.3)
        if lvt:
            box("lvtn", p_span[0] - 0.4, p_edge - 0.18, p_span[1] + 0.4, p_edge + w_p + 0.31)
        for device, place, x_gate in zip(prow, p_places, p_gates):
            terminals += draw_device(device, place, x_gate, p_edge, -1)

    # tracks and drops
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
    right = max(p_span[1] if prow else 0, n_span[1] if nrow else 0) + 0.3
    for net, y in shields:
        wire_to_spine(net, right, y)

    top = y_ntap + 0.205 + 0.3 if prow else p_edge
    return top, track_y, y_ptap, right


# the blocks, device by device as in the schematic

def inverter(a, y, w_p=0.84):
    return [pfet(y, a, "vdd", w_p, 0.15)], [nfet(y, a, "vss", 0.42, 0.15)]


def chopper_in():
    # switches first, next to the spines, so the analog tracks stay short
    nrow = [nfet("inp", "pos_a", "ramp_a", 0.42, 0.15), nfet("inp", "pos_b", "ramp_b", 0.42, 0.15),
            nfet("inp", "ch_late", "vth_p", 0.42, 0.15), nfet("inn", "neg_vth", "vth_n", 0.42, 0.15),
            nfet("inn", "ch_late", "ramp_b", 0.42, 0.15)]
    prow = []

    # switch enables, nor gates
    prow += [pfet("pos_a_1", "phi", "vdd", 0.84, 0.15), pfet("pos_a_2", "phi_late", "pos_a_1", 0.84, 0.15),
             pfet("pos_a_3", "ch", "pos_a_2", 0.84, 0.15), pfet("pos_a", "ch_late", "pos_a_3", 0.84, 0.15)]
    nrow += [nfet("pos_a", g, "vss", 0.42, 0.15) for g in ("phi", "phi_late", "ch", "ch_late")]
    prow += [pfet("pos_b_1", "phi_inv", "vdd", 0.84, 0.15), pfet("pos_b_2", "ch", "pos_b_1", 0.84, 0.15),
             pfet("pos_b", "ch_late", "pos_b_2", 0.84, 0.15)]
    nrow += [nfet("pos_b", g, "vss", 0.42, 0.15) for g in ("phi_inv", "ch", "ch_late")]
    prow += [pfet("neg_vth_1", "ch", "vdd", 0.84, 0.15), pfet("neg_vth", "ch_late", "neg_vth_1", 0.84, 0.15)]
    nrow += [nfet("neg_vth", g, "vss", 0.42, 0.15) for g in ("ch", "ch_late")]

    # phi and ch, inverted and delayed
    for a, y in (("phi", "phi_inv"), ("phi_inv", "phi_late"), ("ch", "ch_inv"), ("ch_inv", "ch_late")):
        p, n = inverter(a, y)
        prow += p
        nrow += n

    # analog tracks below a vss shield, logic above it
    tracks = ["vss", "ramp_a", "inp", "vth_p", "ramp_b", "inn", "vth_n", "vss",
              "pos_a", "pos_b", "neg_vth", "ch_late", "ch", "ch_inv", "phi", "phi_inv", "phi_late",
              "pos_a_1", "pos_a_2", "pos_a_3", "pos_b_1", "pos_b_2", "neg_vth_1", "vdd"]
    return prow, nrow, tracks


def input_pair():
    # A B B A A B B A A B B A between dummies: both halves share one centroid
    prow = [pfet_lvt("tail", "tail", "tail", 0.55, 2)]
    for half in "ABBAABBAABBA":
        if half == "A":
            prow.append(pfet_lvt("load", "inn", "tail", 0.55, 2))
        else:
            prow.append(pfet_lvt("first", "inp", "tail", 0.55, 2))
    prow.append(pfet_lvt("tail", "tail", "tail", 0.55, 2))

    # mirror load between dummies, under the pair
    nrow = [nfet("vss", "vss", "vss", 0.42, 1.5), nfet("load", "load", "vss", 0.42, 1.5),
            nfet("first", "load", "vss", 0.42, 1.5), nfet("vss", "vss", "vss", 0.42, 1.5)]
    tracks = ["vss", "first", "load", "vss", "inp", "inn", "tail"]
    return prow, nrow, tracks


def comparator_bias():
    # second stage and output first, so their tracks stay short; the tail's units after them
    prow = [pfet("cmp", "slow", "vdd", 0.84, 0.15), pfet("slow", "second", "vdd", 0.42, 1),
            pfet("second", "pbias", "vdd", 0.84, 7)]
    prow += [pfet("tail", "pbias", "vdd", 2.5, 20) for _ in range(4)]
    nrow = [nfet("cmp", "slow", "vss", 0.42, 0.15), nfet("slow", "second", "vss", 0.42, 0.3),
            nfet("second", "first", "vss", 0.42, 1.5)]
    tracks = ["vss", "first", "vss", "second", "vdd", "slow", "vss", "cmp", "vdd", "pbias", "tail"]
    return prow, nrow, tracks


def chopper_out():
    prow, nrow = [], []
    for a, y in (("cmp", "cmp_inv"), ("ch", "ch_inv"), ("phi", "phin")):
        p, n = inverter(a, y)
        prow += p
        nrow += n

    # exclusive-nor of cmp and ch
    prow += [pfet("xnor_top", "cmp", "vdd", 0.84, 0.15), pfet("xnor_top", "cmp_inv", "vdd", 0.84, 0.15),
             pfet("same", "ch", "xnor_top", 0.84, 0.15), pfet("same", "ch_inv", "xnor_top", 0.84, 0.15)]
    nrow += [nfet("same", "cmp", "xnor_1", 0.42, 0.15), nfet("xnor_1", "ch_inv", "vss", 0.42, 0.15),
             nfet("same", "cmp_inv", "xnor_2", 0.42, 0.15), nfet("xnor_2", "ch", "vss", 0.42, 0.15)]

    # blanking windows after each edge of phi
    for a, edge in (("phin", "r"), ("phi", "f")):
        ready, blank, starve, middle = "ready_" + edge, "blank_" + edge, "starve_" + edge, "blank_mid_" + edge
        prow += [pfet(starve, "pbias", "vdd", 0.42, 7), pfet(ready, a, starve, 0.42, 0.15),
                 pfet(middle, a, "vdd", 0.84, 0.15), pfet(blank, ready, middle, 0.84, 0.15)]
        nrow += [nfet(ready, a, "vss", 0.42, 0.15), nfet(blank, a, "vss", 0.42, 0.15),
                 nfet(blank, ready, "vss", 0.42, 0.15)]

    # trip, nor of same and both windows
    prow += [pfet("trip_1", "same", "vdd", 0.84, 0.15), pfet("trip_2", "blank_r", "trip_1", 0.84, 0.15),
             pfet("trip", "blank_f", "trip_2", 0.84, 0.15)]
    nrow += [nfet("trip", g, "vss", 0.42, 0.15) for g in ("same", "blank_r", "blank_f")]

    # pbias between vdd shields, away from the logic
    tracks = ["vss", "trip", "same", "xnor_1", "xnor_2", "xnor_top", "cmp", "cmp_inv", "ch", "ch_inv",
              "phi", "phin", "blank_r", "blank_f", "blank_mid_r", "blank_mid_f", "trip_1", "trip_2",
              "ready_r", "ready_f", "starve_r", "starve_f", "vdd", "pbias", "vdd"]
    return prow, nrow, tracks


# timing capacitors: 24.65 um plates on one met3 bottom plate (vss); the tops on met4

PLATE = 24.65
GAP = 4.0


def capacitors(y_top):
    """Draws the array below y_top."""
    x0 = SPINE_X0 + SPINE * len(SPINE_NETS) + 3.0
    bus_b = y_top - 1.0
    row1 = bus_b - 3.0 - PLATE
    row0 = row1 - GAP - PLATE
    bus_a = row0 - 3.0
    columns = [x0 + 2.0 + k * (PLATE + GAP) for k in range(4)]
    x_end = columns[-1] + PLATE + 2.0

    # bottom plate, joined to the vss spine
    box("met3", x0, bus_a + 1.5, x_end, bus_b - 1.5)
    box("met3", spine_x["vss"] - 0.2, row0, x0, row0 + 1.0)
    spine_reach["vss"].append(row0 + 0.5)

    # A B B A over B A A B; the plates' nets follow from the met4 joints below
    for bottom in (row0, row1):
        for column in columns:
            mim(column, bottom, PLATE)

    # buses; ramp_a below, ramp_b above
    box("met4", spine_x["ramp_a"] - 0.5, bus_a - 0.5, x_end, bus_a + 0.5)
    box("met4", spine_x["ramp_b"] - 0.5, bus_b - 0.5, x_end, bus_b + 0.5)
    for net, y in (("ramp_a", bus_a), ("ramp_b", bus_b)):
        square("via3", spine_x[net], y, 0.1)
        spine_reach[net].append(y)

    # corner plates straight to their buses
    for column in (0, 3):
        x = columns[column] + PLATE / 2
        box("met4", x - 0.5, bus_a, x + 0.5, row0 + 0.3)
        box("met4", x - 0.5, row1 + PLATE - 0.3, x + 0.5, bus_b)

    # middle plates along the gaps: B of row 0 up the outer gaps, A of row 1 down the middle
    gap = [columns[k] + PLATE for k in range(3)]
    for x_line, plate_edge in ((gap[0] + 1.0, columns[1]), (gap[2] + GAP - 1.0, columns[2] + PLATE)):
        box("met4", x_line - 0.5, row0 + 2.0, x_line + 0.5, bus_b)
        box("met4", x_line, row0 + 2.0, plate_edge + (0.3 if plate_edge == columns[1] else -0.3), row0 + 3.0)
    for x_line, plate_edge in ((gap[1] + 1.0, columns[1] + PLATE - 0.3), (gap[1] + GAP - 1.0, columns[2] + 0.3)):
        box("met4", x_line - 0.5, bus_a, x_line + 0.5, row1 + PLATE - 2.0)
        box("met4", x_line, row1 + PLATE - 3.0, plate_edge, row1 + PLATE - 2.0)


def window_capacitors(track_y, y_rail, x_right, y_bottom):
    """The blanking windows' 7 by 7 um MIM capacitors right of the chopper_out rows, bottom
    plates on vss, tops joined to the ready tracks through met3 islands."""
    x = x_right + 5.0
    low, high = y_bottom + 1.0, y_bottom + 10.0
    box("met3", x - 0.5, min(y_rail - 0.3, low - 0.5), x + 7.5, high + 7.5)
    box("met1", x_right - 0.5, y_rail - 0.15, x + 0.5, y_rail + 0.15)
    via_stack_to_met3(x - 0.2, y_rail)
    for net, y, x_island in (("ready_r", low, x - 3.5), ("ready_f", high, x - 2.0)):
        mim(x, y, 7.0)
        y_track = track_y[net]
        box("met1", ROW_X0, y_track - 0.15, x_island + 0.2, y_track + 0.15)
        via_stack_to_met3(x_island, y_track)
        box("met3", x_island - 0.25, y_track - 0.25, x_island + 0.25, y_track + 0.25)
        square("via3", x_island, y_track, 0.1)
        box("met4", x_island - 0.3, min(y_track, y + 3.0) - 0.3, x_island + 0.3, max(y_track, y + 3.5) + 0.3)
        box("met4", x_island - 0.3, y + 3.0, x + 0.5, y + 4.0)


def main(path):
    y_capacitors_top = 68.0
    capacitors(y_capacitors_top)

    y = y_capacitors_top + 2.0
    # the comparator's tracks wider apart, since their coupling slowed its decision
    for (prow, nrow, tracks), well, order, pitch in ((chopper_in(), "vdd", "np", TRACK),
                                                     (input_pair(), "tail", "under", 1.0),
                                                     (comparator_bias(), "vdd", "under", 1.0)):
        y = row_pair(y, prow, nrow, tracks, well, order, pitch)[0] + 1.5
    _, track_y, y_rail, right = row_pair(y, *chopper_out())
    window_capacitors(track_y, y_rail, right, y)

    for net, ys in spine_reach.items():
        x = spine_x[net]
        box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(max(ys) + 0.2, min(ys) + 0.8))
        if net in PORTS:
            text(net, x, max(ys))

    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
