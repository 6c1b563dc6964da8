"""Matching check of a block's layout: common-centroid pairs, end dummies, guard rings and mirror rows."""

import argparse
import itertools
import os
import sys
import tomllib
import xml.etree.ElementTree as ElementTree

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# The placement grid of layout/lib/geometry.tcl, which snaps every placed cell
GRID = 0.005

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
DRAWN = ["Activ", "GatPoly", "pSD", "NWell", "ThickGateOx", "Cont", "PolyRes"] + METALS + VIAS
MODELS = {
    ("n", True): "sg13_hv_nmos",
    ("n", False): "sg13_lv_nmos",
    ("p", True): "sg13_hv_pmos",
    ("p", False): "sg13_lv_pmos",
}
RING_KINDS = {"p": "substrate ties of pSD Activ outside NWell", "n": "n-well ties of Activ without pSD in NWell"}
DESCRIPTION_KEYS = {"cell", "layout", "schematic", "devices", "pair", "array", "mirror"}
GROUP_KEYS = {"devices", "ring", "units"}
DEVICE_KEYS = {"model", "d", "g", "s", "w", "l"}


class CannotCheck(Exception):
    pass


def kit_layers(path):
    """Layer and datatype of every name in a KLayout layer properties file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CannotCheck(f"cannot read the layer properties {path}: {error}")
    layers = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    return layers


def spice_number(text):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    lowered = text.lower()
    for suffix in sorted(scales, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[: -len(suffix)]) * scales[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise CannotCheck(f"'{text}' is not a number")


def schematic_devices(path, cell):
    """MOS devices of subcircuit CELL in a SPICE netlist: model, d, g, s, total w and l in um."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CannotCheck(f"cannot read the schematic netlist {path}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside or keyword[0] not in "xm":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1] if positional else ""
        if not model.startswith("sg13_") or not model.endswith(("nmos", "pmos")):
            continue
        if len(positional) < 4:
            raise CannotCheck(f"{path}: {words[0]} has too few nodes")
        name = words[0][1:] if keyword[0] == "x" else words[0]
        multiplier = spice_number(parameters.get("m", "1"))
        device = {"model": model, "d": positional[0], "g": positional[1], "s": positional[2]}
        if "w" in parameters:
            device["w"] = spice_number(parameters["w"]) * 1e6 * multiplier
        if "l" in parameters:
            device["l"] = spice_number(parameters["l"]) * 1e6
        devices[name] = device
    if not inside:
        raise CannotCheck(f"{path} has no subcircuit {cell}")
    return devices


def read_description(path):
    try:
        with open(path, "rb") as handle:
            description = tomllib.load(handle)
    except OSError as error:
        raise CannotCheck(f"cannot read the description {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise CannotCheck(f"{path}: {error}")
    unknown = set(description) - DESCRIPTION_KEYS
    if unknown:
        raise CannotCheck(f"{path}: unknown key {', '.join(sorted(unknown))}")
    for kind in ("pair", "array", "mirror"):
        for index, group in enumerate(description.get(kind, []), 1):
            where = f"{path}: {kind} {index}"
            unknown = set(group) - GROUP_KEYS
            if unknown:
                raise CannotCheck(f"{where}: unknown key {', '.join(sorted(unknown))}")
            names = group.get("devices")
            if not isinstance(names, list) or len(names) != 2 or not all(isinstance(n, str) for n in names):
                raise CannotCheck(f"{where}: devices must name two devices")
            ring = group.get("ring")
            if ring is None and kind == "pair":
                raise CannotCheck(f"{where}: a pair needs its ring kind")
            if ring is not None and ring not in RING_KINDS:
                raise CannotCheck(f"{where}: unknown ring kind '{ring}', known are {', '.join(RING_KINDS)}")
            units = group.get("units")
            if units is not None and (not isinstance(units, list) or len(units) != 2):
                raise CannotCheck(f"{where}: units must give a count for each of the two devices")
    if not any(description.get(kind) for kind in ("pair", "array", "mirror")):
        raise CannotCheck(f"{path} lists no pair, array or mirror")
    return description


def description_devices(description, path, cell):
    if "schematic" in description and "devices" in description:
        raise CannotCheck(f"{path}: give the schematic or the devices, not both")
    if "schematic" in description:
        if cell is None:
            raise CannotCheck(f"{path}: a schematic needs the cell whose subcircuit it holds")
        return schematic_devices(os.path.join(ROOT, description["schematic"]), cell)
    if "devices" not in description:
        raise CannotCheck(f"{path}: no schematic and no devices")
    devices = {}
    for name, device in description["devices"].items():
        unknown = set(device) - DEVICE_KEYS
        missing = {"model", "d", "g", "s"} - set(device)
        if unknown or missing:
            problem = f"unknown key {', '.join(sorted(unknown))}" if unknown else f"lacks {', '.join(sorted(missing))}"
            raise CannotCheck(f"{path}: device {name} {problem}")
        devices[name] = dict(device)
    return devices


class Extraction:
    """MOS fingers, their nets and the tie regions of a flattened layout."""

    def __init__(self, path, cell, layers):
        if not os.path.isfile(path):
            raise CannotCheck(f"no layout {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CannotCheck(f"cannot read {path}: {error}")
        if cell is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise CannotCheck(f"{path} has {len(tops)} top cells; name one with cell")
            top = tops[0]
        else:
            top = self.layout.cell(cell)
            if top is None:
                raise CannotCheck(f"{path} has no cell {cell}")
        top.flatten(-1, True)
        self.top = top
        self.dbu = self.layout.dbu
        self.numbers = {}
        for name in DRAWN:
            self.numbers[name] = self.kit_layer(layers, f"{name}.drawing")
        for name in METALS:
            self.numbers[name + " text"] = self.kit_layer(layers, f"{name}.text")
        self.extract()

    def kit_layer(self, layers, name):
        if name not in layers:
            raise CannotCheck(f"unknown layer {name}: not in the kit's layer properties")
        return layers[name]

    def extract(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.l2n = l2n
        region = {}
        for name, (layer, datatype) in self.numbers.items():
            index = self.layout.layer(layer, datatype)
            if name.endswith(" text"):
                region[name] = l2n.make_text_layer(index, name.replace(" ", "_"))
            else:
                region[name] = l2n.make_polygon_layer(index, name)

        # derivations after the kit's LVS deck
        activ = region["Activ"]
        nwell = region["NWell"]
        thick = region["ThickGateOx"]
        poly = region["GatPoly"] - region["PolyRes"]
        nactiv = activ - region["pSD"]
        pactiv = activ & region["pSD"]
        gate = poly & activ
        pwell = db.Region(self.top.bbox()) - nwell
        derived = {
            "poly": poly,
            "pwell": pwell,
            "ngate hv": nactiv & gate & thick,
            "ngate lv": (nactiv & gate) - thick,
            "pgate hv": pactiv & gate & thick,
            "pgate lv": (pactiv & gate) - thick,
            "nsd": (nactiv - nwell).interacting(nactiv & gate) - gate,
            "psd": (pactiv & nwell).interacting(pactiv & gate) - gate,
            "ptap": pactiv - nwell - region["GatPoly"],
            "ntap": (nactiv & nwell) - region["GatPoly"],
        }
        for name, shapes in derived.items():
            l2n.register(shapes, name.replace(" ", "_"))
        self.ties = {"p": derived["ptap"].merged(), "n": derived["ntap"].merged()}
        self.activ = activ.merged()

        for (polarity, thick_oxide), model in MODELS.items():
            diffusion = derived[f"{polarity}sd"]
            well = pwell if polarity == "n" else nwell
            l2n.extract_devices(db.DeviceExtractorMOS4Transistor(model), {
                "SD": diffusion, "G": derived[f"{polarity}gate {'hv' if thick_oxide else 'lv'}"],
                "tS": diffusion, "tD": diffusion, "tG": poly, "W": well})

        # connectivity
        chain = [derived["nsd"], derived["psd"], poly, derived["ptap"], derived["ntap"]]
        for shapes in chain:
            l2n.connect(shapes, region["Cont"])
        l2n.connect(region["Cont"], region["Metal1"])
        for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
            l2n.connect(region[lower], region[via])
            l2n.connect(region[via], region[upper])
        for metal in METALS:
            l2n.connect(region[metal], region[metal + " text"])
        l2n.connect(pwell, derived["ptap"])
        l2n.connect(nwell, derived["ntap"])
        for shapes in chain + [region["Cont"], pwell, nwell] + [region[m] for m in METALS + VIAS]:
            l2n.connect(shapes)
        l2n.extract_netlist()

        circuit = l2n.netlist().circuit_by_name(self.top.name)
        self.net_names = {}
        for net in circuit.each_net():
            if net.name:
                self.net_names[net.cluster_id] = net.name
        self.fingers = []
        for device in circuit.each_device():
            terminals = {}
            for terminal in device.device_class().terminal_definitions():
                net = device.net_for_terminal(terminal.id())
                terminals[terminal.name] = None if net is None else net.cluster_id
            centre = device.trans.disp
            self.fingers.append({
                "index": len(self.fingers), "model": device.device_class().name,
                "d": terminals["D"], "g": terminals["G"], "s": terminals["S"],
                "x": round(centre.x / self.dbu), "y": round(centre.y / self.dbu),
                "w": device.parameter("W"), "l": device.parameter("L"),
            })
        if not self.fingers:
            raise CannotCheck(f"no MOS gates in cell {self.top.name}")


def group_units(extraction):
    """Fingers grouped by the Activ island they stand on."""
    islands = [polygon for polygon in extraction.activ.each()]
    units = {}
    for finger in extraction.fingers:
        point = db.Point(finger["x"], finger["y"])
        for index, polygon in enumerate(islands):
            if polygon.bbox().contains(point) and polygon.inside(point):
                units.setdefault(index, {"island": polygon, "fingers": []})["fingers"].append(finger)
                break
        else:
            raise CannotCheck(f"the gate at ({finger['x'] * extraction.dbu:.3f}, "
                              f"{finger['y'] * extraction.dbu:.3f}) um stands on no Activ")
    result = []
    for unit in units.values():
        fingers = unit["fingers"]
        area = sum(f["w"] * f["l"] for f in fingers)
        box = unit["island"].bbox()
        result.append({
            "fingers": fingers, "area": area, "box": box,
            "x": sum(f["x"] * f["w"] * f["l"] for f in fingers) / area,
            "y": sum(f["y"] * f["w"] * f["l"] for f in fingers) / area,
            "nets": {f[t] for f in fingers for t in "dgs"},
            "tied": all(f["d"] is not None and f["d"] == f["g"] == f["s"] for f in fingers),
        })
    result.sort(key=lambda unit: (unit["box"].bottom, unit["box"].left))
    return result


class Mapping:
    """Schematic device of every finger and schematic net of every layout net, grown from the labels."""

    def __init__(self, devices, fingers, net_names):
        self.devices = devices
        self.bound = {}
        self.reverse = {}
        self.problems = []
        schematic_nets = {device[t] for device in devices.values() for t in "dgs"}
        for cluster, name in sorted(net_names.items()):
            if name not in schematic_nets:
                continue
            if name in self.bound:
                self.problems.append(f"label {name} stands on two unconnected nets")
                continue
            self.bound[name] = cluster
            self.reverse[cluster] = name
        self.device_of = {}
        pending = [index for index, f in enumerate(fingers)
                   if not (f["d"] is not None and f["d"] == f["g"] == f["s"])]
        self.grow(fingers, pending)
        self.by_width(fingers, pending)

    def grow(self, fingers, pending):
        changed = True
        while changed:
            changed = False
            for index in pending:
                if index in self.device_of:
                    continue
                options = self.options(fingers[index])
                names = {name for name, _ in options}
                if len(names) != 1:
                    continue
                self.device_of[index] = names.pop()
                common = set.intersection(*[set(pairs) for _, pairs in options])
                for schematic, layout in common:
                    if schematic not in self.bound:
                        self.bound[schematic] = layout
                        self.reverse[layout] = schematic
                changed = True

    def by_width(self, fingers, pending):
        """Nets left open by a symmetry of the labels (two pairs that differ only in their widths)
        are bound in the one way that gives every device its schematic width."""
        open_nets = sorted({device[t] for device in self.devices.values() for t in "dgs"} - set(self.bound))
        clusters = sorted({f[t] for i in pending if i not in self.device_of for f in [fingers[i]] for t in "dgs"
                           if f[t] is not None and f[t] not in self.reverse})
        if not open_nets or len(open_nets) != len(clusters) or len(clusters) > 6:
            return
        fitting = []
        for order in itertools.permutations(clusters):
            trial = Mapping.__new__(Mapping)
            trial.devices = self.devices
            trial.bound = {**self.bound, **dict(zip(open_nets, order))}
            trial.reverse = {**self.reverse, **{c: n for n, c in zip(open_nets, order)}}
            trial.device_of = dict(self.device_of)
            trial.problems = []
            trial.grow(fingers, pending)
            widths = {}
            for index, name in trial.device_of.items():
                widths[name] = widths.get(name, 0.0) + fingers[index]["w"]
            if all(abs(widths.get(name, 0.0) - device["w"]) <= 1e-3 * device["w"]
                   for name, device in self.devices.items() if device.get("w")):
                fitting.append(trial)
        if len(fitting) == 1:
            self.bound, self.reverse, self.device_of = fitting[0].bound, fitting[0].reverse, fitting[0].device_of

    def options(self, finger):
        found = []
        for name, device in self.devices.items():
            if device["model"] != finger["model"]:
                continue
            for first, second in (("d", "s"), ("s", "d")):
                pairs = [(device[first], finger["d"]), (device["g"], finger["g"]), (device[second], finger["s"])]
                if self.consistent(pairs):
                    found.append((name, pairs))
        return found

    def consistent(self, pairs):
        forward = {}
        backward = {}
        anchored = False
        for schematic, layout in pairs:
            if layout is None:
                return False
            if schematic in self.bound or layout in self.reverse:
                if self.bound.get(schematic) != layout:
                    return False
                anchored = True
            if forward.setdefault(schematic, layout) != layout or backward.setdefault(layout, schematic) != schematic:
                return False
        return anchored


class Check:
    def __init__(self, name, extraction, devices, mapping, units):
        self.name = name
        self.extraction = extraction
        self.devices = devices
        self.mapping = mapping
        self.units = units
        self.faults = []
        self.lines = []
        self.bands = self.row_bands()
        for unit in units:
            names = {mapping.device_of.get(f["index"]) for f in unit["fingers"]}
            names.discard(None)
            unit["device"] = next(iter(names)) if len(names) == 1 else None
            if len(names) > 1:
                self.faults.append(f"the unit at {self.where(unit)} mixes fingers of several devices")

    def um(self, value):
        return value * self.extraction.dbu

    def where(self, unit):
        return f"({self.um(unit['x']):.3f}, {self.um(unit['y']):.3f}) um"

    def row_bands(self):
        bands = []
        for unit in sorted(self.units, key=lambda u: u["box"].bottom):
            if bands and unit["box"].bottom < bands[-1]["top"]:
                bands[-1]["units"].append(unit)
                bands[-1]["top"] = max(bands[-1]["top"], unit["box"].top)
            else:
                bands.append({"units": [unit], "top": unit["box"].top})
        return [sorted(band["units"], key=lambda u: u["box"].left) for band in bands]

    def layout_nets(self, names):
        nets = set()
        for name in names:
            device = self.devices[name]
            for terminal in "dgs":
                if device[terminal] in self.mapping.bound:
                    nets.add(self.mapping.bound[device[terminal]])
        return nets

    def is_dummy(self, unit, pair_nets):
        if unit["tied"]:
            return True
        return unit["device"] is None and not (unit["nets"] & pair_nets)

    def device_units(self, label, names, counts):
        found = []
        for index, name in enumerate(names):
            if name not in self.devices:
                raise CannotCheck(f"{label} names {name}, which is not a device of {self.name}")
            mine = [u for u in self.units if u["device"] == name]
            found.append(mine)
            device = self.devices[name]
            if not mine:
                self.faults.append(f"{label}: no units of {name} in the layout "
                                   f"({device['model']} on {device['d']} {device['g']} {device['s']})")
                continue
            if counts is not None and len(mine) != counts[index]:
                self.faults.append(f"{label}: {name} has {len(mine)} units, the description {counts[index]}")
            width = sum(f["w"] for u in mine for f in u["fingers"])
            if "w" in device and abs(width - device["w"]) > 2 * GRID:
                self.faults.append(f"{label}: the units of {name} give w {width:.3f} um, "
                                   f"the schematic {device['w']:.3f} um")
            lengths = {round(f["l"], 4) for u in mine for f in u["fingers"]}
            if "l" in device and any(abs(length - device["l"]) > GRID for length in lengths):
                self.faults.append(f"{label}: {name} is drawn with l {sorted(lengths)} um, "
                                   f"the schematic {device['l']:.3f} um")
        return found

    def centroid(self, units):
        area = sum(u["area"] for u in units)
        return (sum(u["x"] * u["area"] for u in units) / area, sum(u["y"] * u["area"] for u in units) / area)

    def ring(self, label, kind, members):
        """The smallest closed ring of KIND around MEMBERS, as its hole, or None."""
        boxes = db.Region()
        for unit in members:
            boxes.insert(unit["box"])
        around = boxes.bbox()
        best = None
        for polygon in self.extraction.ties[kind].each():
            for hole in range(polygon.holes()):
                inside = db.Polygon(list(polygon.each_point_hole(hole)))
                if not (boxes - db.Region(inside)).is_empty():
                    continue
                if best is None or inside.area() < best.area():
                    best = inside
        if best is not None:
            return best
        open_ties = [p for p in self.extraction.ties[kind].each() if around.inside(p.bbox()) and p.holes() == 0]
        if open_ties:
            self.faults.append(f"{label}: the {kind} ring around it is not closed, its ties have a gap")
        else:
            self.faults.append(f"{label}: no closed {kind} guard ring ({RING_KINDS[kind]}) around it")
        return None

    def ring_contents(self, label, hole, names):
        strangers = []
        for unit in self.units:
            if unit["device"] is None or unit["device"] in names:
                continue
            centre = db.Point(round(unit["x"]), round(unit["y"]))
            if hole.inside(centre):
                strangers.append(unit["device"])
        if strangers:
            others = sorted(set(strangers))
            listed = [f"{g['kind']} {'/'.join(g['devices'])}" for g in self.groups if set(g["devices"]) & set(others)]
            self.faults.append(f"{label}: its ring also holds {', '.join(others)}"
                               + (f" (of {', '.join(listed)})" if listed else ""))

    def rows(self, label, names, hole, pair_nets):
        """Each row holding units of NAMES as a string: A and B for the two devices, d a dummy, x any other."""
        readings = []
        members = {id(u) for u in self.units if u["device"] in names}
        for band in self.bands:
            if hole is not None:
                band = [u for u in band if hole.inside(db.Point(round(u["x"]), round(u["y"])))]
            positions = [i for i, u in enumerate(band) if id(u) in members]
            if not positions:
                continue
            first = max(positions[0] - 1, 0)
            last = min(positions[-1] + 1, len(band) - 1)
            letters = ""
            for unit in band[first:last + 1]:
                if unit["device"] == names[0]:
                    letters += "A"
                elif unit["device"] == names[1]:
                    letters += "B"
                elif self.is_dummy(unit, pair_nets):
                    letters += "d"
                else:
                    letters += "x"
            if positions[0] == 0:
                letters = "-" + letters
            if positions[-1] == len(band) - 1:
                letters += "-"
            y = self.um(sum(u["y"] for u in band) / len(band))
            readings.append((y, letters))
            if not letters.startswith("d"):
                self.faults.append(f"{label}: the row at y {y:.3f} um reads {letters}, "
                                   f"no dummy at its left end")
            if not letters.endswith("d"):
                self.faults.append(f"{label}: the row at y {y:.3f} um reads {letters}, "
                                   f"no dummy at its right end")
            inner = letters.strip("-")[1:-1]
            if "x" in inner or "d" in inner:
                self.faults.append(f"{label}: the row at y {y:.3f} um reads {letters}, "
                                   f"other units stand between its own")
        return readings

    def run(self, groups):
        self.groups = groups
        for group in groups:
            names = group["devices"]
            label = f"{group['kind']} {'/'.join(names)}"
            before = len(self.faults)
            found = self.device_units(label, names, group.get("units"))
            if not all(found):
                self.lines.append(f"{label}: FAIL")
                continue
            pair_nets = self.layout_nets(names)
            hole = None
            if group.get("ring"):
                hole = self.ring(label, group["ring"], found[0] + found[1])
                if hole is not None:
                    self.ring_contents(label, hole, names)
            readings = self.rows(label, names, hole, pair_nets)
            summary = [f"{len(found[0])} + {len(found[1])} units"]
            if group["kind"] in ("pair", "array"):
                (ax, ay), (bx, by) = self.centroid(found[0]), self.centroid(found[1])
                dx, dy = self.um(ax - bx), self.um(ay - by)
                summary.append(f"centroids {dx:+.3f}, {dy:+.3f} um apart")
                for axis, offset in (("x", dx), ("y", dy)):
                    if abs(offset) > GRID + 1e-9:
                        self.faults.append(f"{label}: not common-centroid, the centroids of {names[0]} "
                                           f"and {names[1]} are {abs(offset):.3f} um apart in {axis}, "
                                           f"over the {GRID:.3f} um grid step")
            else:
                for y, letters in readings:
                    inner = letters.strip("-d")
                    for index in range(len(inner) - 1):
                        if inner[index] == inner[index + 1] and inner[index] in "AB":
                            twice = names["AB".index(inner[index])]
                            self.faults.append(f"{label}: the row at y {y:.3f} um reads {letters}, not "
                                               f"alternating: {twice} twice side by side at units "
                                               f"{index + 1} and {index + 2}")
                            break
            rows = ", ".join(letters for _, letters in readings)
            summary.append(f"row {rows}" if len(readings) == 1 else f"rows {rows}")
            if group.get("ring"):
                summary.append(f"{group['ring']} ring " + ("closed" if hole is not None else "missing or open"))
            state = "PASS" if len(self.faults) == before else "FAIL"
            self.lines.append(f"{label}: {'; '.join(summary)}: {state}")


def main(argv):
    parser = argparse.ArgumentParser(description="Matching check of a block's layout")
    parser.add_argument("description", help="TOML description of what must match")
    parser.add_argument("--layout", help="GDS to check instead of the description's")
    parser.add_argument("--layers", help="KLayout layer properties of the kit",
                        default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                             "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    options = parser.parse_args(argv[1:])

    name = os.path.splitext(os.path.basename(options.description))[0]
    try:
        description = read_description(options.description)
        cell = description.get("cell")
        name = cell or name
        layout = options.layout or (os.path.join(ROOT, description["layout"]) if "layout" in description else None)
        if layout is None:
            raise CannotCheck(f"{options.description} names no layout and none was given")
        devices = description_devices(description, options.description, cell)
        extraction = Extraction(layout, cell, kit_layers(options.layers))
        units = group_units(extraction)
        mapping = Mapping(devices, extraction.fingers, extraction.net_names)
        check = Check(name, extraction, devices, mapping, units)
        check.faults.extend(mapping.problems)
        groups = [dict(group, kind=kind) for kind in ("pair", "array", "mirror") for group in description.get(kind, [])]
        check.run(groups)
    except CannotCheck as error:
        print(f"matching of {name}: cannot check: {error}")
        print(f"matching of {name}: FAIL")
        return 2

    mapped = sum(1 for unit in units if unit["device"])
    tied = sum(1 for unit in units if unit["tied"])
    shown = os.path.relpath(layout)
    if shown.startswith(".."):
        shown = layout
    print(f"matching of {name}: {shown}, {len(extraction.fingers)} MOS fingers in "
          f"{len(units)} units ({mapped} of schematic devices, {tied} tied dummies), grid step {GRID:.3f} um")
    for line in check.lines:
        print(line)
    for fault in check.faults:
        print(f"fault: {fault}")
    if check.faults:
        print(f"matching of {name}: FAIL, {len(check.faults)} faults")
        return 1
    print(f"matching of {name}: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
