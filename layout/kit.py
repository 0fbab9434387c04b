"""The kit's drawing layers and the shapes that every block script draws on them: boxes, labels,
via stacks, taps, single-finger MOS devices and MIM plates. Placement and wiring stay with each
block's own script."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "poly_res": (66, 13), "rpm": (86, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "met3_label": (70, 5),
}

# contact columns of a device lie on this grid, so two columns never come closer than one
# met2 wire and its spacing
PITCH = 0.46


def grid(x):
    return PITCH * round(x / PITCH + 0.4999)


class Device:
    def __init__(self, kind, drain, gate, source, w, l):
        self.kind, self.drain, self.gate, self.source, self.w, self.l = kind, drain, gate, source, w, l

    def columns(self, x_source):
        # source contact, gate contact and drain contact; a long gate's contact sits over its middle
        gate_left = x_source + max(0.15, PITCH - self.l / 2)
        gate_right = gate_left + self.l
        x_gate = grid(max(x_source + PITCH, min(gate_left + self.l / 2, gate_right - 0.01)))
        x_drain = grid(max(gate_right + 0.15, x_gate + PITCH))
        return gate_left, x_gate, x_drain


def nfet(d, g, s, w, l):
    return Device("n", d, g, s, w, l)


def pfet(d, g, s, w, l):
    return Device("p", d, g, s, w, l)


def pfet_lvt(d, g, s, w, l):
    return Device("plvt", d, g, s, w, l)


class Drawing:
    """One top cell in its own layout, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, name, x, y):
        self.top.shapes(self.index["met3_label"]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def via_stack_to_met3(self, x, y):
        """met1 to met3 at one point."""
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def tap(self, x1, x2, y_centre, kind, rail=True):
        """A tap strip, with its met1 rail unless rail is False; kind n is an n-tap in the n-well."""
        box = self.box
        box("tap", x1, y_centre - 0.205, x2, y_centre + 0.205)
        box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y_centre - 0.33, x2 + 0.125, y_centre + 0.33)
        x = x1 + 0.2
        while x + 0.2 + 0.17 <= x2:
            box("licon", x, y_centre - 0.085, x + 0.17, y_centre + 0.085)
            if rail:
                box("mcon", x, y_centre - 0.085, x + 0.17, y_centre + 0.085)
            x += 0.51
        box("li", x1 + 0.12, y_centre - 0.085, x - 0.34 + 0.08 + 0.17, y_centre + 0.085)
        if rail:
            box("met1", x1 + 0.12, y_centre - 0.15, x2 - 0.12, y_centre + 0.15)

    def device(self, device, x_source, x_gate, edge, toward):
        """Draws a device whose diffusion ends at y = edge on the channel's side; toward is +1 when
        the channel lies above. Returns its terminals as (net, x, y of the met2 start)."""
        box = self.box

        def y(d):
            return edge + toward * d

        w, l = device.w, device.l
        gate_left, _, x_drain = device.columns(x_source)

        box("diff", x_source - 0.145, y(-w), x_drain + 0.145, y(0))

        # gate with its contact beyond the diffusion, towards the channel
        box("poly", gate_left, y(-w - 0.13), gate_left + l, y(0.53))
        box("poly", min(gate_left, x_gate - 0.135), y(0.2), max(gate_left + l, x_gate + 0.135), y(0.53))
        box("licon", x_gate - 0.085, y(0.28), x_gate + 0.085, y(0.45))
        box("npc", x_gate - 0.185, y(0.18), x_gate + 0.185, y(0.55))
        box("li", x_gate - 0.085, y(0.2), x_gate + 0.085, y(0.53))
        box("mcon", x_gate - 0.085, y(0.28), x_gate + 0.085, y(0.45))
        box("met1", x_gate - 0.145, y(0.205), x_gate + 0.145, y(0.525))
        box("via1", x_gate - 0.075, y(0.29), x_gate + 0.075, y(0.44))
        terminals = [(device.gate, x_gate, y(0.205))]

        # source and drain contacts, stacked up to met2 at the channel's end of the diffusion
        count = max(1, int((w - 0.12 + 0.17) / 0.34 + 1e-6))
        for net, x in ((device.source, x_source), (device.drain, x_drain)):
            for k in range(count):
                centre = -0.145 - 0.34 * k
                box("licon", x - 0.085, y(centre - 0.085), x + 0.085, y(centre + 0.085))
            box("li", x - 0.085, y(-0.145 - 0.34 * (count - 1) - 0.175), x + 0.085, y(0.02))
            box("mcon", x - 0.085, y(-0.23), x + 0.085, y(-0.06))
            box("met1", x - 0.145, y(-0.305), x + 0.145, y(0.015))
            box("via1", x - 0.075, y(-0.22), x + 0.075, y(-0.07))
            terminals.append((net, x, y(-0.305)))
        return terminals

    def mim(self, x, y, size):
        """One MIM plate with its lower left corner at x, y; the met4 over it joins the top."""
        self.box("capm", x, y, x + size, y + size)
        self.box("met4", x + 0.3, y + 0.3, x + size - 0.3, y + size - 0.3)
        step = 2.0 if size > 10 else 1.0
        count = int((size - 1.0) / step) + 1
        offset = (size - (count - 1) * step) / 2
        for i in range(count):
            for j in range(count):
                self.square("via3", x + offset + i * step, y + offset + j * step, 0.1)

    def write(self, path):
        self.layout.write(path)
