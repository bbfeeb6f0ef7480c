# ==============================================================================
# merge_fingers.py  One device for each set of parallel MOS fingers
# ==============================================================================
"""Magic extracts every gate finger of a MOS array as a device of its own, so
the 86-finger header alone put 86 PSP instances into each transient. Fingers
with the same model, gate, bulk, length and pair of source and drain nets are
written as one device with w summed, ng counting the fingers, and the junction
areas and perimeters summed in the first finger's orientation. A device that
already has ng or m, and every other line, the wiring capacitors included, is
copied as it is.

usage: merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import re
import sys

MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\s+(.*)$", re.IGNORECASE)
SIZES = ("ad", "pd", "as", "ps", "w")
SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(text):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise NetlistError(f"'{item}' is not a parameter")
        key, value = item.split("=", 1)
        values[key.lower()] = value
    return values


def merge(lines):
    """The lines of a netlist with each group of parallel fingers as one device."""
    out, groups, order = [], {}, []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "ng" in values or "m" in values:
            out.append(line.rstrip("\n"))
            continue
        for key in SIZES + ("l",):
            if key not in values:
                raise NetlistError(f"{name}: no {key}")
        key = (model.lower(), gate, bulk, frozenset((drain, source)), number(values["l"]))
        sizes = {size: number(values[size]) for size in SIZES}
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "values": values,
                           "sizes": dict(sizes), "fingers": 1, "model": model}
            order.append(key)
            out.append(key)
            continue
        group = groups[key]
        if drain != group["drain"]:
            sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
            sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
        for size in SIZES:
            group["sizes"][size] += sizes[size]
        group["fingers"] += 1

    written = []
    for item in out:
        if isinstance(item, str):
            written.append(item)
            continue
        group = groups[item]
        _, gate, bulk, _, _ = item
        sizes = group["sizes"]
        extra = " ".join(f"{key}={value}" for key, value in group["values"].items()
                         if key not in SIZES + ("l",))
        written.append(
            f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {group['model']} "
            f"ad={sizes['ad']:.6g} pd={sizes['pd']:.6g} as={sizes['as']:.6g} ps={sizes['ps']:.6g} "
            f"w={sizes['w']:.6g} l={group['values']['l']} ng={group['fingers']}"
            + (f" {extra}" if extra else ""))
    return written


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    try:
        with open(argv[1]) as file:
            lines = file.readlines()
    except OSError as error:
        sys.exit(f"merge_fingers.py: {argv[1]}: {error.strerror}")
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers.py: {argv[1]}: no .subckt")
    try:
        merged = merge(lines)
    except NetlistError as error:
        sys.exit(f"merge_fingers.py: {argv[1]}: {error}")
    with open(argv[2], "w") as file:
        file.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main(sys.argv)
