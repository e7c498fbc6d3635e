GRID = 0.005
# least spacing between nets, by layer
SPACING = {"m2": 0.14, "m3": 0.3, "m4": 0.3}


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return f"{snap(value):.3f}um"


def token(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


# magic script

class Script:
    def __init__(self):
        self.lines = []
        self.net = None
        self.shapes = []

    def box(self, x0, y0, x1, y1):
        self.lines.append(f"box values {um(min(x0, x1))} {um(min(y0, y1))} {um(max(x0, x1))} {um(max(y0, y1))}")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"paint {layer}")
        if self.net is not None and layer in SPACING:
            self.shapes.append((layer, self.net, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def centred(self, layer, x, y, width, height):
        self.paint(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via1(self, x, y):
        self.centred("via1", x, y, 0.26, 0.26)
        self.centred("m1", x, y, 0.36, 0.26)
        self.centred("m2", x, y, 0.26, 0.36)

    def via2(self, x, y):
        self.centred("via2", x, y, 0.28, 0.28)
        self.centred("m2", x, y, 0.28, 0.38)
        self.centred("m3", x, y, 0.38, 0.33)

    def via3(self, x, y):
        self.centred("via3", x, y, 0.32, 0.32)
        self.centred("m4", x, y, 0.33, 0.33)
        self.centred("m3", x, y, 0.42, 0.32)

    def place(self, cell, x, y):
        self.box(x, y, x, y)
        self.lines.append(f"getcell {cell} child 0 0")

    def label(self, text, x0, y0, x1, y1, layer, port=None, direction=None, use=None):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"label {text} c {layer}")
        if port is not None:
            self.lines.append(f"port make {port}")
        if direction is not None:
            self.lines.append(f"port class {direction}")
        if use is not None:
            self.lines.append(f"port use {use}")


class Pin:
    def __init__(self, net, x, y, side, layer="m1"):
        self.net = net
        self.x = snap(x)
        self.y = snap(y)
        self.side = side
        self.layer = layer

    def moved(self, x, y):
        return Pin(self.net, x + self.x, y + self.y, self.side, self.layer)


class Block:
    def __init__(self, cell, half_width, half_height, pins):
        self.cell = cell
        self.half_width = half_width
        self.half_height = half_height
        self.pins = pins
        self.x = 0.0
        self.y = 0.0
