# OA1 floorplan check

import argparse
import re
import sys
from pathlib import Path

# Magic's lambda in the ihp-sg13g2 tech, in um
LAMBDA_UM = 0.01

# Largest difference of two distances from the axis, in um (two grid steps)
TOLERANCE_UM = 0.01

# Rounding allowance of the comparisons, far below one grid step
ROUNDING_UM = 1e-9

PIN_PAIRS = [("INP", "INN"), ("OUTP", "OUTN"), ("SENSEP", "SENSEN")]
PORTS = ["INP", "INN", "OUTP", "OUTN", "SENSEP", "SENSEN", "VCM", "IBIAS", "VDD", "VSS"]

# The input pair shares one centroid on the axis, the others mirror it
DEVICE_PAIRS = [
    ("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10"),
    ("M11", "M13"), ("M12", "M14"), ("M15", "M16"), ("M21", "M22"),
    ("M19", "M20"), ("CC1", "CC2"), ("RZ1", "RZ2"),
]

PAIR_CELL = "ota1_pair"


class Garbled(Exception):
    pass


def report(message):
    print(message, flush=True)


def read_mag(path):
    """Rectangles, instances and port labels of one .mag file, in um."""
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Garbled(f"cannot read {path}: {error}")
    if len(lines) < 3 or lines[0] != "magic":
        raise Garbled(f"{path} is not a Magic layout")
    scale = None
    section = None
    rects = []
    instances = []
    labels = []
    instance = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            if words[:1] == ["magscale"]:
                scale = LAMBDA_UM * int(words[1]) / int(words[2])
            elif line.startswith("<< "):
                section = line.strip("<> ")
                instance = None
            elif words[:1] == ["use"]:
                instance = {"cell": words[1], "name": words[2]}
                instances.append(instance)
            elif words[:1] == ["transform"] and instance is not None:
                instance["transform"] = [int(word) for word in words[1:7]]
            elif words[:1] == ["box"] and instance is not None:
                instance["box"] = [int(word) for word in words[1:5]]
            elif words[:1] == ["rect"] and section != "checkpaint":
                rects.append([int(word) for word in words[1:5]])
            elif words[:1] in (["rlabel"], ["flabel"]) and section == "labels":
                if words[0] == "rlabel":
                    box = [int(word) for word in words[2:6]]
                else:
                    box = [int(word) for word in words[3:7]]
                labels.append({"text": words[-1], "box": box, "port": False})
            elif words[:1] == ["port"] and labels:
                labels[-1]["port"] = True
        except (IndexError, ValueError):
            raise Garbled(f"{path}:{number}: unreadable line '{line}'")
    if scale is None:
        raise Garbled(f"{path} has no magscale line")
    for instance in instances:
        if "transform" not in instance or "box" not in instance:
            raise Garbled(f"{path}: instance {instance['name']} has no transform or box")
        if len(instance["transform"]) != 6 or len(instance["box"]) != 4:
            raise Garbled(f"{path}: instance {instance['name']} is garbled")
    for item in rects + [label["box"] for label in labels]:
        if len(item) != 4:
            raise Garbled(f"{path}: a rectangle is garbled")
    if lines[-1] != "<< end >>":
        raise Garbled(f"{path} is truncated")
    return scale, rects, instances, labels


def placed_box(instance):
    a, b, c, d, e, f = instance["transform"]
    x1, y1, x2, y2 = instance["box"]
    xs = [a * x + b * y + c for x in (x1, x2) for y in (y1, y2)]
    ys = [d * x + e * y + f for x in (x1, x2) for y in (y1, y2)]
    return [min(xs), min(ys), max(xs), max(ys)]


def centre(box):
    return ((box[0] + box[2]) / 2.0, (box[1] + box[3]) / 2.0)


def floorplan(folder):
    """Axis, top edge, pin boxes and device centroids of ota1, in um."""
    folder = Path(folder)
    top_path = folder / "ota1.mag"
    if not top_path.is_file():
        raise Garbled(f"{top_path} is missing")
    scale, rects, instances, labels = read_mag(top_path)

    # Find the input pair's cell and bring its units up
    pair = [instance for instance in instances if instance["cell"] == PAIR_CELL]
    if len(pair) != 1:
        raise Garbled(f"{top_path} places {len(pair)} instances of {PAIR_CELL}, not one")
    pair_box = placed_box(pair[0])
    axis = centre(pair_box)[0]
    pair_path = folder / f"{PAIR_CELL}.mag"
    if not pair_path.is_file():
        raise Garbled(f"{pair_path} is missing")
    pair_scale, _, pair_units, _ = read_mag(pair_path)
    if pair_scale != scale:
        raise Garbled(f"{pair_path} has another magscale than {top_path}")
    a, b, c, d, e, f = pair[0]["transform"]
    units = []
    for unit in pair_units:
        x1, y1, x2, y2 = placed_box(unit)
        corners = [(a * x + b * y + c, d * x + e * y + f) for x, y in ((x1, y1), (x2, y2))]
        box = [min(p[0] for p in corners), min(p[1] for p in corners),
               max(p[0] for p in corners), max(p[1] for p in corners)]
        units.append({"name": unit["name"], "box": box})
    units += [{"name": i["name"], "box": placed_box(i)} for i in instances if i is not pair[0]]

    # Take the top edge over every shape
    boxes = rects + [unit["box"] for unit in units] + [pair_box]
    if not boxes:
        raise Garbled(f"{top_path} holds no geometry")
    top = max(box[3] for box in boxes) * scale

    # Group the units by device
    centroids = {}
    for unit in units:
        match = re.fullmatch(r"(.+)_([0-9]+)", unit["name"])
        if not match:
            continue
        centroids.setdefault(match.group(1), []).append(centre(unit["box"]))
    centroids = {
        name: (sum(p[0] for p in points) / len(points) * scale,
               sum(p[1] for p in points) / len(points) * scale)
        for name, points in centroids.items()
    }

    pins = {}
    for label in labels:
        if label["port"]:
            pins.setdefault(label["text"], []).append([v * scale for v in label["box"]])
    return axis * scale, top, pins, centroids


def device_pairs(centroids):
    pairs = list(DEVICE_PAIRS)
    lines = sorted(int(name[3:]) for name in centroids if re.fullmatch(r"RDA[0-9]+", name))
    pairs += [(f"RDA{n}", f"RDB{n}") for n in lines]
    return pairs


def mirrored(left, right, axis, tolerance, on_axis=False):
    """Why two points are not mirror images about x = axis, or None."""
    tolerance += ROUNDING_UM
    distance_left = axis - left[0]
    distance_right = right[0] - axis
    if abs(left[1] - right[1]) > tolerance:
        return f"at y {left[1]:.3f} and {right[1]:.3f} um"
    if on_axis:
        if abs(distance_left) > tolerance or abs(distance_right) > tolerance:
            return f"off the axis by {-distance_left:+.3f} and {distance_right:+.3f} um"
        return None
    if distance_left <= tolerance or distance_right <= tolerance:
        return f"not on opposite sides ({-distance_left:+.3f} and {distance_right:+.3f} um from the axis)"
    if abs(distance_left - distance_right) > tolerance:
        return f"{distance_left:.3f} and {distance_right:.3f} um from the axis"
    return None


def check(folder, tolerance=TOLERANCE_UM):
    """Return a list of failures; an empty list passes."""
    axis, top, pins, centroids = floorplan(folder)
    report(f"floorplan: axis at x = {axis:.3f} um, top edge at y = {top:.3f} um")
    failures = []

    # Check every port on the top edge
    for port in PORTS:
        if port not in pins:
            failures.append(f"port {port} has no label")
            continue
        for box in pins[port]:
            if abs(box[3] - top) > tolerance + ROUNDING_UM:
                failures.append(f"port {port} ends at y = {box[3]:.3f} um, off the top edge")
    report(f"floorplan: {len(pins)} ports read")

    # Check the mirrored pin pairs
    for left, right in PIN_PAIRS:
        if len(pins.get(left, [])) != 1 or len(pins.get(right, [])) != 1:
            failures.append(f"pins {left} and {right} must have one label each")
            continue
        why = mirrored(centre(pins[left][0]), centre(pins[right][0]), axis, tolerance)
        if why:
            failures.append(f"pins {left} and {right} are {why}")
        else:
            report(f"floorplan: pins {left} and {right} at {axis - centre(pins[left][0])[0]:.3f} um from the axis")

    # Check the mirrored devices
    for left, right in device_pairs(centroids):
        if left not in centroids or right not in centroids:
            failures.append(f"devices {left} and {right} are not both drawn")
            continue
        why = mirrored(centroids[left], centroids[right], axis, tolerance, on_axis=(left == "M1"))
        if why:
            failures.append(f"devices {left} and {right} are {why}")
    report(f"floorplan: {len(device_pairs(centroids))} device pairs read")
    return failures


def main_with(argv):
    parser = argparse.ArgumentParser(description="Check the mirrored floorplan of a built ota1")
    parser.add_argument("build", help="build folder holding ota1.mag and ota1_pair.mag")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_UM)
    args = parser.parse_args(argv)
    try:
        failures = check(args.build, args.tolerance)
    except Garbled as error:
        report(f"FAIL floorplan: {error}")
        return 1
    for failure in failures:
        report(f"floorplan: {failure}")
    if failures:
        report(f"FAIL floorplan: {len(failures)} findings")
        return 1
    report(f"PASS floorplan within {args.tolerance} um")
    return 0


if __name__ == "__main__":
    sys.exit(main_with(sys.argv[1:]))
