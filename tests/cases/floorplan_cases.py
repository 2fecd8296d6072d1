# Floorplan test layouts

from pathlib import Path

# Magic units of 5 nm (magscale 1 2 in the ihp-sg13g2 tech)
UNIT_UM = 0.005

PAIR_UNITS = {
    "M1_1": (-300, 0), "M2_1": (-100, 0), "M2_2": (100, 0), "M1_2": (300, 0),
    "M2_3": (-300, -200), "M1_3": (-100, -200), "M1_4": (100, -200), "M2_4": (300, -200),
}

# Left-hand devices and their images, each at its distance from the axis
HALVES = [
    ("M3", "M4", 1000, -600), ("M5", "M6", 1400, -600), ("M7", "M8", 1000, -900),
    ("M9", "M10", 1400, -900), ("M11", "M13", 1000, -1200), ("M12", "M14", 1400, -1200),
    ("M15", "M16", 1000, -1500), ("M21", "M22", 1400, -1500), ("M19", "M20", 1800, -600),
    ("CC1", "CC2", 1000, -2000), ("RZ1", "RZ2", 1400, -2000), ("RDA1", "RDB1", 1800, -2000),
]

PINS = [
    ("INP", -2000), ("INN", 1984), ("OUTP", -1960), ("OUTN", 1944),
    ("SENSEP", -1920), ("SENSEN", 1904), ("VCM", -1880), ("IBIAS", -1860),
    ("VDD", -1840), ("VSS", -1820),
]

TOP = 400


def use(cell, name, x, y):
    return [f"use {cell}  {name}", "timestamp 1", f"transform 1 0 {x} 0 1 {y}",
            "box -100 -50 100 50"]


def base():
    """Text of ota1.mag and ota1_pair.mag, in which every rule holds."""
    pair = ["magic", "tech ihp-sg13g2", "magscale 1 2", "timestamp 1",
            "<< checkpaint >>", "rect -900 -700 900 500", "<< psubdiff >>",
            "rect -500 -300 500 100"]
    for name, (x, y) in PAIR_UNITS.items():
        pair += use("sg13_lv_nmos_A", name, x, y)
    pair.append("<< end >>")

    top = ["magic", "tech ihp-sg13g2", "magscale 1 2", "timestamp 1",
           "<< checkpaint >>", "rect -3000 -3000 3000 900",
           "<< metal3 >>", f"rect -2000 -2500 2000 {TOP}"]
    top += ["use ota1_pair  ota1_pair_0", "timestamp 1", "transform 1 0 0 0 1 0",
            "box -500 -300 500 100"]
    for left, right, distance, y in HALVES:
        top += use("unit_B", f"{left}_1", -distance, y)
        top += use("unit_B", f"{right}_1", distance, y)
    top.append("<< labels >>")
    for index, (name, x) in enumerate(PINS, 1):
        top += [f"rlabel metal3 {x} {TOP - 100} {x + 16} {TOP} 0 {name}", f"port {index} nsew"]
    top.append("<< end >>")
    return "\n".join(top) + "\n", "\n".join(pair) + "\n"


def write(folder, top, pair):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if top is not None:
        (folder / "ota1.mag").write_text(top)
    if pair is not None:
        (folder / "ota1_pair.mag").write_text(pair)
    return folder


def move_instance(text, name, dx, dy=0):
    """Shift one instance by whole units."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.split()[:1] == ["use"] and line.split()[2] == name:
            words = lines[index + 2].split()
            words[3] = str(int(words[3]) + dx)
            words[6] = str(int(words[6]) + dy)
            lines[index + 2] = " ".join(words)
            return "\n".join(lines) + "\n"
    raise KeyError(name)


def move_label(text, name, dx, dy=0):
    """Shift one port label by whole units."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["rlabel"] and words[-1] == name:
            for position, delta in ((2, dx), (3, dy), (4, dx), (5, dy)):
                words[position] = str(int(words[position]) + delta)
            lines[index] = " ".join(words)
            return "\n".join(lines) + "\n"
    raise KeyError(name)


def drop_instance(text, name):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.split()[:1] == ["use"] and line.split()[2] == name:
            del lines[index:index + 4]
            return "\n".join(lines) + "\n"
    raise KeyError(name)
