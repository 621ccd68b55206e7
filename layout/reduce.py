# ---------------------------------------------------------------------------
# reduce.py   merges the extracted core's parallel MIM cells
# ---------------------------------------------------------------------------
"""Write the extracted core with one MIM device per node pair.

Magic gives every fine cell of the divider its own cap_cmim, about 1,250 of
them in one core, and each carries an inner node and a series resistor in
the kit's model. A chain of 18 such cores ran segment decks three to five
times slower. The cells of one node pair are merged here into one device of
the same total area and perimeter: the kit's cap_cmim is CJ * area plus
CJSW * perimeter, and its mismatch scales with one over the square root of
the area, so both the capacitance and its mismatch are kept, and the LVS
setup compares exactly these two sums. Dummy cells with both plates on one
net are dropped, as LVS drops them.

Magic also gives every finger of a transistor its own instance. The fingers
of one device (same model, length, gate, bulk and pair of diffusion nets)
are joined again into one instance with ng fingers, their widths and
junctions summed, which is how the schematic draws the unit and how the
kit's mismatch model treats one device. Every other line passes unchanged.

    python3 layout/reduce.py build/extracted/core.spice build/extracted/core_reduced.spice
"""

import argparse
import math
import re
import sys

NUMBER = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")


class ReduceError(ValueError):
    pass


def length(text):
    """A SPICE length or area in SI units, such as 1.15u or 0.1p."""
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ReduceError(f"cannot read the length {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def rectangle(area, perimeter):
    """Width and length of the rectangle with this area and perimeter."""
    half = perimeter / 2
    discriminant = half * half - 4 * area
    if area <= 0 or discriminant < -1e-12 * half * half:
        raise ReduceError(f"no rectangle has area {area:.4g} and perimeter {perimeter:.4g}")
    root = math.sqrt(max(discriminant, 0.0))
    return (half + root) / 2, (half - root) / 2


def mim(words):
    """(plus, minus, w, l) of a cap_cmim instance line, or None."""
    if not words or words[0][0] not in "xX":
        return None
    params = {}
    nodes = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nodes.append(word)
    if not nodes or nodes[-1].lower() != "cap_cmim":
        return None
    if len(nodes) != 3 or "w" not in params or "l" not in params:
        raise ReduceError(f"cannot read the MIM {' '.join(words)!r}")
    if set(params) - {"w", "l", "m"}:
        raise ReduceError(f"unexpected MIM parameters in {' '.join(words)!r}")
    count = int(params.get("m", "1"))
    return nodes[0], nodes[1], length(params["w"]), length(params["l"]), count


def mos(words):
    """(key, drain, source, params) of a transistor line, or None."""
    if len(words) < 6 or words[0][0] not in "xX" or words[5] not in TRANSISTORS:
        return None
    params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    if any("=" not in word for word in words[6:]) or not {"w", "l"} <= set(params):
        raise ReduceError(f"cannot read the transistor {' '.join(words)!r}")
    drain, gate, source, bulk, model = words[1:6]
    key = (model, params["l"], gate, bulk, frozenset((drain, source)))
    return key, drain, source, params


def join_fingers(found):
    """One instance line for the fingers of one device."""
    _, first_drain, first_source, _ = found[0]
    model, side, gate, bulk, _ = found[0][0]
    total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "ng": 0}
    for _, drain, _, params in found:
        flipped = drain != first_drain
        total["w"] += length(params["w"])
        total["ng"] += int(params.get("ng", "1"))
        for name, other in (("ad", "as"), ("pd", "ps")):
            mine, theirs = (other, name) if flipped else (name, other)
            total[name] += length(params.get(mine, "0"))
            total[other] += length(params.get(theirs, "0"))
    summed = {"w", "l", "ng", "ad", "as", "pd", "ps"}
    others = [{k: v for k, v in params.items() if k not in summed} for *_, params in found]
    if any(other != others[0] for other in others):
        raise ReduceError(f"fingers of one {model} on {gate} differ in {others}")
    rest = "".join(f" {k}={v}" for k, v in others[0].items())
    return (f"{{name}} {first_drain} {gate} {first_source} {bulk} {model} "
            f"ad={total['ad'] * 1e12:.6g}p pd={total['pd'] * 1e6:.6g}u as={total['as'] * 1e12:.6g}p "
            f"ps={total['ps'] * 1e6:.6g}u w={total['w'] * 1e6:.6g}u l={side} ng={total['ng']}{rest}")


def reduce(text):
    lines = text.replace("\n+", " ").splitlines()
    groups = {}
    devices = {}
    kept = []
    insert_at = None
    for line in lines:
        words = line.split()
        transistor = mos(words)
        if transistor is not None:
            key = transistor[0]
            if key not in devices:
                devices[key] = []
                kept.append(("device", key, words[0]))
            devices[key].append(transistor)
            continue
        found = mim(words)
        if found is None:
            if words and words[0].lower() == ".ends" and insert_at is None:
                insert_at = len(kept)
            kept.append(line)
            continue
        plus, minus, width, side, count = found
        if plus == minus:
            continue
        area, perimeter = groups.get((plus, minus), (0.0, 0.0))
        groups[(plus, minus)] = (area + count * width * side, perimeter + count * 2 * (width + side))
    if not groups:
        raise ReduceError("the netlist holds no MIM device")
    if insert_at is None:
        raise ReduceError("the netlist has no .ends")

    merged = []
    for index, ((plus, minus), (area, perimeter)) in enumerate(sorted(groups.items())):
        width, side = rectangle(area, perimeter)
        merged.append(f"XMIM{index} {plus} {minus} cap_cmim w={width * 1e6:.6g}u l={side * 1e6:.6g}u")
    for index, entry in enumerate(kept):
        if isinstance(entry, tuple):
            _, key, name = entry
            found = devices[key]
            kept[index] = join_fingers(found).format(name=name)
    header = ["* parallel MIM cells and transistor fingers merged by layout/reduce.py; generated, do not edit"]
    return "\n".join(header + kept[:insert_at] + merged + kept[insert_at:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args()
    try:
        with open(arguments.source) as handle:
            text = handle.read()
        result = reduce(text)
    except (OSError, ReduceError) as error:
        sys.exit(f"reduce: {error}")
    with open(arguments.target, "w") as handle:
        handle.write(result)


if __name__ == "__main__":
    main()
