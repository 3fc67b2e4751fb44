# Layout check of guard rings, matched groups and dummies

import argparse
import os
import re
import sys

import klayout.db as db

# SKY130 GDS layers, as layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# Label layers of the metals
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# Property that Magic writes with each instance name
NAME_PROPERTY = 61

# Magic's grid, in um
GRID = 0.005


class CheckError(Exception):
    pass


def fail(message):
    print(f"check_layout: FAIL {message}")
    sys.exit(1)


def read_layout(path, name=None):
    if not os.path.isfile(path):
        raise CheckError(f"no GDS at {path}")
    if os.path.getsize(path) == 0:
        raise CheckError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"{path} cannot be read as GDS: {str(error).splitlines()[0]}")
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"{path} holds no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(value, layout):
    return value * layout.dbu


class Layers:
    """Flat regions of the top cell and their derived device layers."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        shapes = {name: region(layout, top, name) for name in LAYERS}
        self.shapes = shapes
        gates = shapes["poly"] & shapes["diff"]
        self.nmos_gates = (gates & shapes["nsdm"]) - shapes["nwell"]
        self.pmos_gates = (gates & shapes["psdm"]) & shapes["nwell"]
        self.p_tap = ((shapes["tap"] & shapes["psdm"]) - shapes["nwell"]).merged()
        self.n_tap = ((shapes["tap"] & shapes["nsdm"]) & shapes["nwell"]).merged()


def closed_ring(tap, gates, contacts):
    """Return the tap polygon whose hole holds every gate, or None."""
    for polygon in tap.each():
        for hole_index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(hole_index))))
            if (gates - hole).is_empty():
                return polygon, contacts & db.Region(polygon)
    return None


def check_ring(layers, kind, tap, gates, devices):
    if gates.is_empty():
        raise CheckError(f"no {devices} devices found")
    found = closed_ring(tap, gates, layers.shapes["licon"])
    if found is None:
        raise CheckError(f"no closed {kind} guard ring around the {devices} devices")
    polygon, contacts = found
    if contacts.is_empty():
        raise CheckError(f"the {kind} guard ring around the {devices} devices has no contacts")
    return polygon, contacts


class Connectivity:
    """Nets of the top cell, from poly and diffusion up to metal 3."""

    def __init__(self, layout, top):
        network = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.network = network

        # Take every drawn layer, and an empty one where the cell has none
        names = {}
        for name in ("poly", "diff", "tap", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"):
            index = layout.find_layer(*LAYERS[name])
            if index is None:
                index = layout.layer(*LAYERS[name])
            names[name] = network.make_layer(index, name)

        # Split diffusion at the gates, so that source and drain stay apart
        names["sd"] = names["diff"] - names["poly"]
        network.register(names["sd"], "sd")

        for name in ("poly", "sd", "tap", "li", "met1", "met2", "met3"):
            network.connect(names[name])
        for lower, cut, upper in (
                ("poly", "licon", "li"), ("sd", "licon", "li"), ("tap", "licon", "li"),
                ("li", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3")):
            network.connect(names[lower], names[cut])
            network.connect(names[cut], names[upper])

        # Name the nets from the labels on each metal
        for name, pair in LABELS.items():
            index = layout.find_layer(*pair)
            if index is not None:
                network.connect(names[name], network.make_text_layer(index, f"{name}_label"))
        self.names = names
        network.extract_netlist()

    def net_at(self, layer, point):
        net = self.network.probe_net(self.names[layer], point)
        if net is None:
            return None
        return net.cluster_id, net.expanded_name()


def instance_name(layout, instance):
    if instance.prop_id == 0:
        return None
    for key, value in layout.properties(instance.prop_id):
        if key == NAME_PROPERTY:
            return str(value)
    return None


def devices(layout, top, layers):
    """Every transistor instance of the top cell with its name and gate."""
    found = []
    for instance in top.each_inst():
        cell = instance.cell
        gate = (region(layout, cell, "poly") & region(layout, cell, "diff")).transformed(instance.cplx_trans)
        if gate.is_empty():
            continue
        box = gate.bbox()
        found.append({
            "name": instance_name(layout, instance),
            "gate": gate,
            "box": box,
            "centre": (um(box.center().x, layout), um(box.center().y, layout)),
            "nmos": not (gate & layers.nmos_gates).is_empty(),
        })
    return found


def unit_device(name):
    """Device of a unit named ROW_DEVICE_UNIT, or None for a dummy."""
    match = re.fullmatch(r"[A-Za-z0-9]+_([A-Za-z][A-Za-z0-9]*)_([0-9]+)", name or "")
    if match is None or match.group(1) == "dummy":
        return None
    return match.group(1)


def centroid(units):
    xs = [unit["centre"][0] for unit in units]
    ys = [unit["centre"][1] for unit in units]
    return round(sum(xs) / len(xs), 6) + 0.0, round(sum(ys) / len(ys), 6) + 0.0


def member_centres(label, members, placed):
    """Each member of a group with its count of units and their centroid."""
    centres = []
    for member in members:
        units = [unit for unit in placed if unit_device(unit["name"]) == member]
        if not units:
            raise CheckError(f"{label}: no unit of {member} found")
        centres.append((member, len(units), centroid(units)))
    return centres


def check_group(label, members, placed):
    """Centroid of each member of a matched group, against the first."""
    centres = member_centres(label, members, placed)
    counts = {count for _, count, _ in centres}
    parts = [f"{member} {count} units at ({x:.3f}, {y:.3f}) um" for member, count, (x, y) in centres]
    print(f"centroid {label}: " + ", ".join(parts))
    if len(counts) != 1:
        raise CheckError(f"{label} have unequal unit counts: " + ", ".join(parts))
    worst = 0.0
    first = centres[0]
    for member, _, (x, y) in centres[1:]:
        dx = x - first[2][0]
        dy = y - first[2][1]
        print(f"centroid {label}: {member} against {first[0]} offset ({dx:.3f}, {dy:.3f}) um")
        worst = max(worst, abs(dx), abs(dy))
        if abs(dx) > GRID + 1e-6 or abs(dy) > GRID + 1e-6:
            raise CheckError(f"{label} are not common-centroid: {member} lies ({dx:.3f}, {dy:.3f}) um from {first[0]}")
    return worst


def check_centred(label, members, tolerance, placed):
    """Centroid of each member of a group of any unit counts, against the first."""
    centres = member_centres(label, members, placed)
    parts = [f"{member} {count} units at ({x:.3f}, {y:.3f}) um" for member, count, (x, y) in centres]
    print(f"centred {label}: " + ", ".join(parts))
    first = centres[0]
    for member, _, (x, y) in centres[1:]:
        dx = x - first[2][0]
        dy = y - first[2][1]
        print(f"centred {label}: {member} against {first[0]} offset ({dx:.3f}, {dy:.3f}) um, within {tolerance:.3f} um")
        if abs(dx) > tolerance + 1e-6 or abs(dy) > tolerance + 1e-6:
            raise CheckError(f"{label} do not share a centroid: {member} lies ({dx:.3f}, {dy:.3f}) um from {first[0]}")


def rows_of(placed):
    """Group devices whose gates overlap in y into rows, bottom first."""
    rows = []
    for unit in sorted(placed, key=lambda unit: unit["box"].bottom):
        for row in rows:
            if unit["box"].bottom < row["top"] and unit["box"].top > row["bottom"]:
                row["units"].append(unit)
                row["top"] = max(row["top"], unit["box"].top)
                break
        else:
            rows.append({"bottom": unit["box"].bottom, "top": unit["box"].top, "units": [unit]})
    for row in rows:
        row["units"].sort(key=lambda unit: unit["box"].left)
    return rows


def check_dummies(rows, connectivity, ring_nets, layout):
    """Each row must end in a device whose gate sits on its guard ring's net."""
    for number, row in enumerate(rows, 1):
        units = row["units"]
        ends = []
        for side, unit in (("left", units[0]), ("right", units[-1])):
            ring = ring_nets["nmos" if unit["nmos"] else "pmos"]
            centre = unit["box"].center()
            gate = connectivity.net_at("poly", db.Point(centre.x, centre.y))
            tied = gate is not None and gate[0] == ring[0]
            ends.append(f"{side} {unit['name'] or 'unnamed'} {'tied to ' + ring[1] if tied else 'not tied to its ring'}")
            if len(units) < 3 or not tied:
                print(f"dummies: row {number} ({len(units)} devices): " + ", ".join(ends))
                raise CheckError(f"row {number} has no dummy at its {side} end")
        y = um((row["bottom"] + row["top"]) / 2, layout)
        print(f"dummies: row {number} at y {y:.2f} um ({len(units)} devices): " + ", ".join(ends))


def parse_centred(text):
    body, colon, tolerance = text.partition(":")
    label, names = parse_group(body)
    if not colon:
        return label, names, GRID
    try:
        value = float(tolerance)
    except ValueError:
        value = -1.0
    if not value >= 0.0 or value != value:
        raise argparse.ArgumentTypeError(f"a tolerance is a distance in um of at least 0, got \"{tolerance}\"")
    return label, names, value


def parse_only(text):
    try:
        return re.compile(text)
    except re.error as error:
        raise argparse.ArgumentTypeError(f"\"{text}\" is no regular expression: {error}")


def parse_group(text):
    label, _, members = text.partition("=")
    names = [name for name in members.split(",") if name]
    if not label or len(names) < 2:
        raise argparse.ArgumentTypeError(f"a group is NAME=DEVICE,DEVICE[,...], got \"{text}\"")
    return label, names


def main():
    parser = argparse.ArgumentParser(description="Check the guard rings, matched groups and dummies of a cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="check this cell of the GDS in place of its top cell")
    parser.add_argument("--group", action="append", type=parse_group, default=[],
                        help="a matched group, NAME=DEVICE,DEVICE")
    parser.add_argument("--centred", action="append", type=parse_centred, default=[],
                        help="a group of any unit counts on one centroid, NAME=DEVICE,DEVICE[:TOLERANCE_UM]")
    parser.add_argument("--only", type=parse_only,
                        help="check only the device instances whose whole name matches this regular expression")
    options = parser.parse_args()

    try:
        layout, top = read_layout(options.gds, options.cell)
        print(f"check_layout: reading {options.gds}, {'cell' if options.cell else 'top cell'} {top.name}")
        layers = Layers(layout, top)

        # The devices to check: every instance with a gate, or those that --only names
        placed = devices(layout, top, layers)
        if options.only is not None:
            placed = [unit for unit in placed if options.only.fullmatch(unit["name"] or "")]
            if not placed:
                raise CheckError(f"no device instance matches --only {options.only.pattern}")
            print(f"check_layout: {len(placed)} device instances match --only {options.only.pattern}")
            nmos_gates = db.Region()
            pmos_gates = db.Region()
            for unit in placed:
                if unit["nmos"]:
                    nmos_gates += unit["gate"]
                else:
                    pmos_gates += unit["gate"]
            kinds = [kind for kind, gates in (("nmos", nmos_gates), ("pmos", pmos_gates)) if not gates.is_empty()]
        else:
            nmos_gates = layers.nmos_gates
            pmos_gates = layers.pmos_gates
            kinds = ["nmos", "pmos"]

        # Guard rings
        connectivity = Connectivity(layout, top)
        ring_nets = {}
        for kind in kinds:
            label, tap, gates, name = {
                "nmos": ("p+", layers.p_tap, nmos_gates, "NMOS"),
                "pmos": ("n+", layers.n_tap, pmos_gates, "PMOS")}[kind]
            ring, contacts = check_ring(layers, label, tap, gates, name)
            net = connectivity.net_at("tap", next(contacts.each()).bbox().center())
            if net is None:
                raise CheckError(f"the {label} guard ring is on no net")
            ring_nets[kind] = net
            print(f"guard ring {label}: closed around {gates.count()} gates, {contacts.count()} contacts, net {net[1]}")

        # Every gate must belong to a device instance that the rows can see
        in_devices = sum(unit["gate"].count() for unit in placed)
        if options.only is not None:
            hull = db.Region()
            for unit in placed:
                hull += db.Region(unit["box"])
            hull = db.Region(hull.bbox())
            flat = ((layers.nmos_gates + layers.pmos_gates) & hull).count()
        else:
            flat = layers.nmos_gates.count() + layers.pmos_gates.count()
        if in_devices != flat:
            raise CheckError(f"{flat - in_devices} of {flat} gates lie outside the device instances")

        # Matched groups
        if not options.group and not options.centred:
            raise CheckError("no matched group given, so no centroid was checked")
        for label, members in options.group:
            check_group(label, members, placed)
        for label, members, tolerance in options.centred:
            check_centred(label, members, tolerance, placed)

        # Dummies at the row ends
        check_dummies(rows_of(placed), connectivity, ring_nets, layout)
    except CheckError as error:
        fail(str(error))
    print("check_layout: PASS")


if __name__ == "__main__":
    main()
