"""Layout of elvrc_threshold, with the IR and IC mirrors, RT and the filter capacitor on vth.

Run with the klayout Python module: python3 layout/elvrc_threshold.py build/layout/elvrc_threshold.gds
"""

import sys

from kit import Drawing

drawing = Drawing("elvrc_threshold")
box, square, text = drawing.box, drawing.square, drawing.text
via_stack_to_met3, draw_tap, mim = drawing.via_stack_to_met3, drawing.tap, drawing.mim


# RT in 32 vertical strips, the outer two dummies

STRIP_W = 2.5
STRIP_L = 572.2
STRIP_PITCH = 3.0
HEAD = 2.08
STRIPS = 32
X_STRIP0 = 2.5


def strip_x(k):
    return X_STRIP0 + STRIP_PITCH * k


def head(x, y_inner, toward):
    """The contact head of a strip from its body's end at y_inner outwards (toward is +1 at the
    top end); returns the met1 span in y."""
    def y(d):
        return y_inner + toward * d

    centre = x + STRIP_W / 2
    for dx in (-0.71, 0, 0.71):
        box("licon", centre + dx - 0.095, y(0), centre + dx + 0.095, y(2.0))
    box("li", x, y(-0.08), x + STRIP_W, y(HEAD))
    for i in range(6):
        for j in range(6):
            square("mcon", centre - 0.9 + 0.36 * i, y(0.095 + 0.36 * j), 0.085)
    box("met1", x + 0.02, y(-0.025), x + STRIP_W - 0.02, y(HEAD - 0.06))
    return sorted((y(-0.025), y(HEAD - 0.06)))


def resistor():
    y_low, y_high = -HEAD, STRIP_L + HEAD
    x_end = strip_x(STRIPS - 1) + STRIP_W
    box("rpm", X_STRIP0 - 0.2, y_low - 0.2, x_end + 0.2, y_high + 0.2)
    box("psdm", X_STRIP0 - 0.11, y_low - 0.11, x_end + 0.11, y_high + 0.11)
    box("npc", X_STRIP0 - 0.095, y_low - 0.095, x_end + 0.095, y_high + 0.095)
    bottom, top_span = {}, {}
    for k in range(STRIPS):
        x = strip_x(k)
        box("poly", x, y_low, x + STRIP_W, y_high)
        box("poly_res", x, 0, x + STRIP_W, STRIP_L)
        bottom[k] = head(x, 0, -1)
        top_span[k] = head(x, STRIP_L, +1)

    # series joins, segment 1 to 2 at the bottom, 2 to 3 at the top and so on
    for k in range(1, STRIPS - 2):
        y1, y2 = bottom[k] if k % 2 else top_span[k]
        box("met1", strip_x(k) + 0.02, y1, strip_x(k + 1) + STRIP_W - 0.02, y2)
    return bottom, top_span


# mirror row, ten units with vertical channels and their drains towards RT

UNIT_W = 1.25
UNIT_L = 20.0
UNIT_PITCH = 3.0
# a is an IR unit, b an IC unit and d a dummy
ROW = "dabbabaabd"
SD = 0.45


def unit_contacts(x, y_centre, mcon=True):
    """Source or drain contacts of the unit whose diffusion starts at x."""
    centre = x + UNIT_W / 2
    for dx in (-0.34, 0, 0.34):
        square("licon", centre + dx, y_centre, 0.085)
    box("li", centre - 0.505, y_centre - 0.085, centre + 0.505, y_centre + 0.085)
    if mcon:
        square("mcon", centre, y_centre, 0.085)


def mirrors(x0, y_gate):
    """Draws the row with its gates from y_gate to y_gate + UNIT_L. Returns the drains' via
    points by net, the row's right end, the height of the gate contacts and that of the upper tap."""
    xs = [x0 + UNIT_PITCH * j for j in range(len(ROW))]
    x_end = xs[-1] + UNIT_W
    y_drain, y_source = y_gate - 0.25, y_gate + UNIT_L + 0.25
    drains = {"vth": [], "ich": []}

    # the drains' end of the row is more than 15 um from the source side's tap, so it has one of
    # its own, joined to vdd through the dummies' li
    y_tap_low = y_gate - SD - 0.805
    draw_tap(x0 - 0.75, x_end + 0.75, y_tap_low, "n", rail=False)

    for j, (kind, x) in enumerate(zip(ROW, xs)):
        box("diff", x, y_gate - SD, x + UNIT_W, y_gate + UNIT_L + SD)
        unit_contacts(x, y_source)
        unit_contacts(x, y_drain, mcon=kind != "d")
        if kind == "d":
            # dummy, with gate, drain and source joined by li on the row's outer side
            outer = -1 if j == 0 else 1
            x_li = x - 0.6 if outer < 0 else x + UNIT_W + 0.6
            box("poly", x - 0.13 if outer > 0 else x - 0.9, y_gate,
                x + UNIT_W + 0.9 if outer > 0 else x + UNIT_W + 0.13, y_gate + UNIT_L)
            square("licon", x_li, y_gate + UNIT_L / 2, 0.085)
            square("npc", x_li, y_gate + UNIT_L / 2, 0.185)
            box("li", x_li - 0.15, y_tap_low, x_li + 0.15, y_source + 0.085)
            for y in (y_drain, y_source):
                box("li", min(x_li, x + 0.1), y - 0.085, max(x_li, x + UNIT_W - 0.1), y + 0.085)
        else:
            # drain pad reaching below the diffusion, where via1 takes it to met2
            centre = x + UNIT_W / 2
            box("met1", centre - 0.145, y_gate - 0.95, centre + 0.145, y_drain + 0.115)
            square("via1", centre, y_gate - 0.75, 0.075)
            drains["vth" if kind == "a" else "ich"].append(centre)

    # one gate for the eight units, contacted in every gap between them
    box("poly", xs[1] - 0.13, y_gate, xs[-2] + UNIT_W + 0.13, y_gate + UNIT_L)
    y_contact = y_gate + UNIT_L / 2
    for x in xs[1:-2]:
        x_contact = x + UNIT_W + (UNIT_PITCH - UNIT_W) / 2
        square("licon", x_contact, y_contact, 0.085)
        square("npc", x_contact, y_contact, 0.185)
        square("li", x_contact, y_contact, 0.165)
        square("mcon", x_contact, y_contact, 0.085)

    # sources, n-tap and vdd rail
    box("psdm", x0 - 0.125, y_gate - SD - 0.125, x_end + 0.125, y_gate + UNIT_L + SD + 0.125)
    box("li", x0 - 0.75, y_source - 0.085, x_end + 0.75, y_source + 0.085)
    y_tap = y_gate + UNIT_L + SD + 0.805
    draw_tap(x0 - 0.75, x_end + 0.75, y_tap, "n")
    box("met1", x0 - 0.75, y_source - 0.2, x_end + 0.75, y_tap + 0.15)
    box("nwell", x0 - 1.2, y_tap_low - 0.205 - 0.3, x_end + 1.2, y_tap + 0.205 + 0.3)
    return drains, x_end, y_contact, y_tap


# filter capacitor

PLATE = 22.0


def main(path):
    bottom, top_span = resistor()
    x_ring_left, x_ring_right = 1.0, strip_x(STRIPS - 1) + STRIP_W + 2.0
    y_ring = -4.5

    # the mirrors above RT, their drain tracks between the two
    y_gate = STRIP_L + 8.0
    x_row = 40.0
    drains, x_row_end, y_pbias, y_tap = mirrors(x_row, y_gate)
    y_ich, y_vth = y_gate - 2.0, y_gate - 3.0
    x_vth, x_pbias, x_ich = 29.0, x_row - 3.5, x_row_end + 3.0
    y_top = y_tap + 3.0

    # drains on met2 down to their tracks; the ich track is the nearer one
    for net, y_track in (("ich", y_ich), ("vth", y_vth)):
        for x in drains[net]:
            box("met2", x - 0.16, y_track - 0.16, x + 0.16, y_gate - 0.59)
            square("via1", x, y_track, 0.075)
    box("met1", min(drains["ich"]) - 0.2, y_ich - 0.2, x_ich + 0.2, y_ich + 0.2)
    via_stack_to_met3(x_ich, y_ich)

    # vth from its track to segment 1's top head, and up past the capacitor to its pin
    x_head = strip_x(1) + STRIP_W / 2
    box("met1", x_head - 0.75, y_vth - 0.2, max(drains["vth"]) + 0.2, y_vth + 0.2)
    box("met1", x_head - 0.75, top_span[1][0], x_head + 0.75, y_vth + 0.2)
    via_stack_to_met3(x_vth, y_vth)

    # pbias through the gate contacts to its pin
    box("met1", x_pbias - 0.2, y_pbias - 0.15, x_row_end - UNIT_PITCH, y_pbias + 0.15)
    via_stack_to_met3(x_pbias, y_pbias)

    # vdd straight up from the rail
    x_vdd = x_row + (x_row_end - x_row) / 2
    via_stack_to_met3(x_vdd, y_tap - 0.5)

    # vss ring, joining both dummy strips at both ends, segment 30's free end and the substrate tap
    box("met1", x_ring_left - 0.5, y_ring - 0.5, x_ring_right + 0.5, y_ring + 0.5)
    draw_tap(X_STRIP0 - 0.5, x_ring_right - 1.5, y_ring, "p")
    box("met1", x_ring_left - 0.5, y_ring, x_ring_left + 0.5, y_gate + 12.0)
    box("met1", x_ring_right - 0.5, y_ring, x_ring_right + 0.5, y_top - 0.5)
    for y1, y2 in (bottom[0], top_span[0]):
        box("met1", x_ring_left, y1, strip_x(0) + 0.1, y2)
    for y1, y2 in (bottom[STRIPS - 1], top_span[STRIPS - 1]):
        box("met1", strip_x(STRIPS - 1) + STRIP_W - 0.1, y1, x_ring_right, y2)
    y1, y2 = top_span[STRIPS - 2]
    box("met1", strip_x(STRIPS - 2) + 0.02, y1, strip_x(STRIPS - 1) + 0.1, y2)
    via_stack_to_met3(x_ring_right, y_top - 1.0)
    box("met3", x_ring_right - 0.3, y_top - 1.3, x_ring_right + 0.3, y_top)

    # capacitor on a vss bottom plate beside the vth pin, its top joined to the vth column
    y_plate = y_gate
    mim(4.0, y_plate, PLATE)
    box("met3", x_ring_left - 0.5, y_plate - 1.0, 4.0 + PLATE + 1.0, y_plate + PLATE + 1.0)
    via_stack_to_met3(x_ring_left, y_gate + 11.5)
    y_strap = y_plate + PLATE / 2
    box("met4", 4.0 + PLATE - 0.3, y_strap - 0.5, x_vth + 0.3, y_strap + 0.5)
    square("via3", x_vth, y_strap, 0.1)

    # pin columns up to the top edge
    for net, x, y in (("vth", x_vth, y_vth), ("pbias", x_pbias, y_pbias), ("ich", x_ich, y_ich),
                      ("vdd", x_vdd, y_tap - 0.5)):
        box("met3", x - 0.3, y - 0.3, x + 0.3, y_top)
        text(net, x, y_top - 0.2)
    text("vss", x_ring_right, y_top - 0.2)

    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
