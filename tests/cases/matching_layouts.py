"""Planted layouts for tests/matching.test, written as GDS into the folder given."""

import os
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "thick": (44, 0), "cont": (6, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "metal1 text": (8, 25), "metal2 text": (10, 25),
}

# unit geometry in um
FINGER_WIDTH = 1.0
LENGTH = 1.0
COLUMN_TO_GATE = 0.35
PITCH = LENGTH + 2 * COLUMN_TO_GATE
EDGE = 0.3
UNIT_GAP = 0.6
TRACK_PITCH = 0.6
RING_WIDTH = 0.4
RING_SPACE = 0.6
BLOCK_SPACE = 2.0

# nets of each device, as in tests/cases/matching_planted.toml
NETS = {
    "A1": {"d": "da", "g": "inn", "s": "tail"},
    "B1": {"d": "db", "g": "inp", "s": "tail"},
    "A2": {"d": "dc", "g": "ina", "s": "tail2"},
    "B2": {"d": "dd", "g": "inb", "s": "tail2"},
    "A3": {"d": "bias", "g": "bias", "s": "vss"},
    "B3": {"d": "mout", "g": "bias", "s": "vss"},
    "d": {"d": "vss", "g": "vss", "s": "vss"},
}
UNLABELLED = {"tail", "tail2", "bias"}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layers[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def unit(self, x0, y0, fingers, nets, upper, lower):
        """A unit of FINGERS gates with its left Activ edge at X0; columns go up to UPPER tracks, the gate down to LOWER."""
        columns = [x0 + EDGE + k * PITCH for k in range(fingers + 1)]
        x1 = columns[-1] + EDGE
        self.box("activ", x0, y0, x1, y0 + FINGER_WIDTH)
        self.box("thick", x0 - 0.3, y0 - 1.0, x1 + 0.3, y0 + FINGER_WIDTH + 0.3)
        gates = [(columns[k] + COLUMN_TO_GATE, columns[k + 1] - COLUMN_TO_GATE) for k in range(fingers)]
        for g0, g1 in gates:
            self.box("poly", g0, y0 - 0.5, g1, y0 + FINGER_WIDTH + 0.2)
        self.box("poly", gates[0][0], y0 - 0.9, gates[-1][1], y0 - 0.5)
        for k, x in enumerate(columns):
            net = nets["d" if k % 2 == 0 else "s"]
            self.box("cont", x - 0.08, y0 + 0.1, x + 0.08, y0 + FINGER_WIDTH - 0.1)
            self.box("metal1", x - 0.13, y0, x + 0.13, upper[net] + 0.15)
            self.square("via1", x, upper[net], 0.19)
        middle = gates[len(gates) // 2]
        gate_x = (middle[0] + middle[1]) / 2
        self.square("cont", gate_x, y0 - 0.7, 0.16)
        self.box("metal1", gate_x - 0.15, lower[nets["g"]] - 0.15, gate_x + 0.15, y0 - 0.55)
        self.square("via1", gate_x, lower[nets["g"]], 0.19)
        return x1

    def row(self, x0, y0, pattern, fingers, shifts):
        """Units of PATTERN (keys of NETS) from X0, with the Activ bottom at Y0. Returns the row's box."""
        keys = [key for key in pattern]
        upper_nets = []
        lower_nets = []
        for key in keys:
            for terminal, net in NETS[key].items():
                targets = lower_nets if terminal == "g" else upper_nets
                if net not in targets:
                    targets.append(net)
        upper = {net: y0 + FINGER_WIDTH + 0.8 + i * TRACK_PITCH for i, net in enumerate(upper_nets)}
        lower = {net: y0 - 1.4 - i * TRACK_PITCH for i, net in enumerate(lower_nets)}
        x = x0
        for index, key in enumerate(keys):
            count = 1 if key == "d" else fingers
            x = self.unit(x + shifts.get(index, 0.0), y0, count, NETS[key], upper, lower) + UNIT_GAP
        x1 = x - UNIT_GAP

        # nets above and below the row meet on a Metal1 jumper right of it; vss meets at the ring
        right = {net: x1 + 0.3 for net in list(upper) + list(lower)}
        jumper_x = x1 + 0.6
        for net in upper:
            if net in lower and net != "vss":
                self.box("metal1", jumper_x - 0.13, lower[net] - 0.15, jumper_x + 0.13, upper[net] + 0.15)
                self.square("via1", jumper_x, lower[net], 0.19)
                self.square("via1", jumper_x, upper[net], 0.19)
                right[net] = jumper_x + 0.15
                jumper_x += 0.4
        x1 = max(x1, jumper_x - 0.4)
        for net, y in list(upper.items()) + list(lower.items()):
            left = x0 - 0.3 - RING_SPACE - RING_WIDTH / 2 if net == "vss" else x0 - 0.3
            self.box("metal2", left, y - 0.1, right[net], y + 0.1)
            if net == "vss":
                self.square("via1", left, y, 0.19)
            if net not in UNLABELLED:
                self.label("metal2 text", net, x0 - 0.2, y)
        return db.DBox(x0 - 0.3, min(lower.values()) - 0.3, x1 + 0.3, max(upper.values()) + 0.3)

    def ring(self, inner, gap):
        """A pSD Activ ring around INNER, tied to vss; GAP cuts 1 um out of its right side."""
        w = RING_WIDTH
        x0, y0, x1, y1 = inner.left, inner.bottom, inner.right, inner.top
        sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
                 (x0 - w, y0 - w, x0, y1 + w), (x1, y0 - w, x1 + w, y1 + w)]
        middle = (y0 + y1) / 2
        if gap:
            sides[3:] = [(x1, y0 - w, x1 + w, middle - 0.5), (x1, middle + 0.5, x1 + w, y1 + w)]
        for sx0, sy0, sx1, sy1 in sides:
            for layer in ("activ", "psd", "metal1"):
                self.box(layer, sx0, sy0, sx1, sy1)
            inset = 0.1
            if sx1 - sx0 > sy1 - sy0:
                self.box("cont", sx0 + inset, (sy0 + sy1) / 2 - 0.08, sx1 - inset, (sy0 + sy1) / 2 + 0.08)
            else:
                self.box("cont", (sx0 + sx1) / 2 - 0.08, sy0 + inset, (sx0 + sx1) / 2 + 0.08, sy1 - inset)
        self.label("metal1 text", "vss", x0 - w / 2, y0 - w / 2)

    def block(self, y0, rows, gap=False):
        """Rows stacked from Y0 inside one ring; each row is (pattern, fingers, shifts). Returns the next free y."""
        boxes = []
        y = y0
        for pattern, fingers, shifts in rows:
            lower_count = len({NETS[key]["g"] for key in pattern})
            base = y + 1.4 + (lower_count - 1) * TRACK_PITCH + 0.3 + RING_SPACE
            box = self.row(0.0, base, pattern, fingers, shifts)
            boxes.append(box)
            y = box.top + 1.0
        inner = boxes[0]
        for box in boxes[1:]:
            inner += box
        inner = inner.enlarged(RING_SPACE, RING_SPACE)
        self.ring(inner, gap)
        return inner.top + RING_WIDTH + BLOCK_SPACE

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.gds2_libname = "generated by tests/cases/matching_layouts.py"
        self.layout.write(path, options)


PAIR_ONE = "dA1B1B1A1d"
PAIR_TWO = "dA2B2B2A2d"
MIRROR = "dA3B3A3B3A3B3d"


def split(pattern):
    keys = []
    index = 0
    while index < len(pattern):
        if pattern[index] == "d":
            keys.append("d")
            index += 1
        else:
            keys.append(pattern[index:index + 2])
            index += 2
    return keys


def planted(name, first=PAIR_ONE, mirror=MIRROR, shifts=None, gap=False, shared=False):
    drawing = Drawing("planted")
    first_row = (split(first), 2, shifts or {})
    second_row = (split(PAIR_TWO), 2, {})
    mirror_row = (split(mirror), 2, {})
    if shared:
        y = drawing.block(0.0, [first_row, second_row], gap)
    else:
        y = drawing.block(0.0, [first_row], gap)
        y = drawing.block(y, [second_row])
    drawing.block(y, [mirror_row])
    return name, drawing


def cases():
    # one unit of M1 moved by 4 grid steps moves M1's centroid by 2
    return [
        planted("clean"),
        planted("centroid", shifts={4: 0.02}),
        planted("dummy", first=PAIR_ONE[:-1]),
        planted("gap", gap=True),
        planted("shared", shared=True),
        planted("mirror", mirror="dA3A3B3B3A3B3d"),
    ]


def main(argv):
    if len(argv) != 2:
        print("usage: matching_layouts.py FOLDER", file=sys.stderr)
        return 2
    os.makedirs(argv[1], exist_ok=True)
    for name, drawing in cases():
        drawing.write(os.path.join(argv[1], f"{name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
