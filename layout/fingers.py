"""Merges identical parallel fingers of an extracted netlist into one instance each."""

import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def joined(lines):
    """Continuation lines appended to the line they continue."""
    out = []
    for line in lines:
        if line.startswith("+"):
            if not out:
                raise NetlistError("a continuation line opens the netlist")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def device(words):
    """(name, nets, model, params) of a MOS line, or None for any other line."""
    if not words or words[0][0].lower() != "x" or len(words) < 6 or words[5] not in MOS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{words[0]}: unexpected word {word!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{words[0]} has no {key}")
    if number(params.get("m", "1")) != 1:
        raise NetlistError(f"{words[0]} has m={params['m']}; fingers are expected one a line")
    return words[0], words[1:5], words[5], params


def merge(lines):
    """The netlist's lines with identical parallel fingers in one instance each.

    Magic writes each finger as a device of its own, which gives the vco five
    times the schematic's PSP instances and a closed loop too slow to run.
    Fingers with the same nets, sizes and junctions become one instance with m
    set to their number, which the kit's wrapper hands to the model as an
    exact multiplier. Merging them into one device with ng fingers would not
    do: the model gives such a device about 15% less gate and 40% less drain
    capacitance than the same fingers apart.
    """
    groups = {}
    out = []
    for line in lines:
        found = device(line.split())
        if found is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = found
        if drain > source:
            drain, source = source, drain
            params = swapped(params)
        rest = tuple(sorted((key, value) for key, value in params.items()
                            if key not in ("ad", "as", "pd", "ps", "w", "l", "m")))
        sizes = tuple(round(number(params.get(key, "0")) * 1e15) for key in ("w", "l", "pd", "ps"))
        areas = tuple(round(number(params.get(key, "0")) * 1e18) for key in ("ad", "as"))
        key = (model, drain, gate, source, bulk, sizes, areas, rest)
        if key in groups:
            groups[key]["count"] += 1
            continue
        groups[key] = {"words": [name, drain, gate, source, bulk, model], "params": params, "count": 1}
        out.append(key)
    if not groups:
        raise NetlistError("no transistor in the netlist")

    written = []
    for item in out:
        if isinstance(item, str):
            written.append(item)
            continue
        group = groups[item]
        params = " ".join(f"{key}={value}" for key, value in group["params"].items() if key != "m")
        written.append(" ".join(group["words"]) + f" {params} m={group['count']}")
    return written


def swapped(params):
    """Parameters of a device written with drain and source exchanged."""
    out = dict(params)
    for first, second in (("ad", "as"), ("pd", "ps")):
        if first in params or second in params:
            out[first], out[second] = params.get(second, "0"), params.get(first, "0")
    return out


def main(argv):
    if len(argv) != 3:
        print("usage: fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    lines = joined(source.read_text().splitlines())
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"no subcircuit in {source}")
    merged = merge(lines)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("* fingers merged by layout/fingers.py from " + source.name + "\n"
                      + "\n".join(merged) + "\n")
    before = sum(1 for line in lines if device(line.split()))
    after = sum(1 for line in merged if line.split()[5:6] and line.split()[5] in MOS)
    print(f"{source}: {before} fingers into {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
