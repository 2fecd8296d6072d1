#!/usr/bin/env python3
# Pole frequency against the prediction

import argparse
import math
import os
import re
import sys
from pathlib import Path

MEASURED = "f0_hz"
FIGURE = "f0_error_pct"


class CheckFailed(Exception):
    pass


def report(message):
    print(f"pole_check: {message}", flush=True)


def tcl_words(text, what):
    """Split a Tcl list of bare words and braced groups; anything else is refused."""
    if any(mark in text for mark in '"\\[]$;'):
        raise CheckFailed(f"{what} is not a plain Tcl list")
    words, current, depth = [], [], 0
    for character in text:
        if character == "{":
            if depth:
                current.append(character)
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise CheckFailed(f"{what} has an unbalanced closing brace")
            if depth:
                current.append(character)
            else:
                words.append("".join(current))
                current = []
        elif character.isspace() and not depth:
            if current:
                words.append("".join(current))
                current = []
        else:
            current.append(character)
    if depth:
        raise CheckFailed(f"{what} has an unbalanced opening brace")
    if current:
        words.append("".join(current))
    return words


def tcl_dict(text, what):
    words = tcl_words(text, what)
    if len(words) % 2:
        raise CheckFailed(f"{what} is not a list of names and values")
    names = words[0::2]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CheckFailed(f"{what} gives {' '.join(repeated)} twice")
    return dict(zip(names, words[1::2]))


def frequency(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CheckFailed(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise CheckFailed(f"{what} is not a frequency above 0: {text!r}")
    return value


def predicted(path, corner):
    """Pole frequency of one corner in predict.tcl."""
    path = Path(path)
    if not path.is_file():
        raise CheckFailed(f"{path} is missing; build the chip first")

    # Read the corners line alone, since other keys may hold free text
    found = []
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        if line.split(None, 1)[:1] != ["corners"]:
            continue
        words = tcl_words(line, f"{path}:{number}")
        if len(words) != 2:
            raise CheckFailed(f"{path}:{number} is not a key and one value")
        found.append(words[1])
    if not found:
        raise CheckFailed(f"{path} has no corners")
    if len(found) > 1:
        raise CheckFailed(f"{path} gives corners {len(found)} times")
    corners = tcl_dict(found[0], f"{path} corners")
    if corner not in corners:
        raise CheckFailed(f"{path} has no corner {corner}")
    figures = tcl_dict(corners[corner], f"{path} corner {corner}")
    if "pole_frequency" not in figures:
        raise CheckFailed(f"{path} has no pole_frequency at {corner}")
    return frequency(figures["pole_frequency"], f"{path} pole_frequency at {corner}")


def measured(path):
    """The bench's one f0_hz line; a second one, or a garbled one, is refused."""
    path = Path(path)
    if not path.is_file():
        raise CheckFailed(f"{path} is missing")
    values = []
    for number, line in enumerate(path.read_text(encoding="utf-8", errors="replace").splitlines(), 1):
        if not re.match(rf"\s*{MEASURED}\b", line):
            continue
        match = re.fullmatch(rf"\s*{MEASURED}\s*=\s*(\S+)\s*", line)
        if not match:
            raise CheckFailed(f"{path}:{number} is garbled: {line.strip()!r}")
        values.append(frequency(match.group(1), f"{path}:{number} {MEASURED}"))
    if not values:
        raise CheckFailed(f"{path} has no {MEASURED} line; the bench's measure failed")
    if len(values) > 1:
        raise CheckFailed(f"{path} gives {MEASURED} {len(values)} times")
    return values[0]


def error_pct(measured_hz, predicted_hz):
    return 100.0 * (measured_hz / predicted_hz - 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pole frequency of the pole bench against predict.tcl")
    parser.add_argument("predict", help="predict.tcl of the build, for example build/mems_mic_20k/predict.tcl")
    parser.add_argument("--log", help="the bench's log (default: $SIGNOFF_DIR/run.log)")
    arguments = parser.parse_args(argv)

    try:
        # Read the corner and the log
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not corner:
            raise CheckFailed("SIGNOFF_CORNER is not set")
        log = arguments.log
        if log is None:
            folder = os.environ.get("SIGNOFF_DIR", "")
            if not folder:
                raise CheckFailed("SIGNOFF_DIR is not set and no --log is given")
            log = Path(folder) / "run.log"

        # Compare
        prediction = predicted(arguments.predict, corner)
        measurement = measured(log)
        report(f"{corner}: measured {measurement:.2f} Hz, predicted {prediction:.2f} Hz")
        print(f"{FIGURE} = {error_pct(measurement, prediction):.4f}", flush=True)
    except CheckFailed as error:
        print(f"pole_check: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
