"""Merges the parallel fingers of an extracted netlist into one device each."""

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
    """The netlist's lines with the fingers of every device merged.

    Magic writes each finger as a device of its own, which gives the vco five
    times the schematic's PSP instances and a closed loop too slow to run.
    Fingers that share gate, bulk, length, finger width and their two channel
    nets become one instance, with the junctions summed on the side they belong
    to. The kit's wrapper takes given junctions as they are.
    """
    groups = {}
    order = []
    out = []
    for line in lines:
        found = device(line.split())
        if found is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = found
        fingers = int(round(number(params.get("ng", "1"))))
        width = number(params["w"])
        length = number(params["l"])
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, round(length * 1e12), round(width / fingers * 1e12))
        if key not in groups:
            groups[key] = {"name": name, "drain": ends[0], "source": ends[1], "w": 0.0, "ng": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "l": length,
                           "model": model, "gate": gate, "bulk": bulk}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["w"] += width
        group["ng"] += fingers
        flipped = drain != group["drain"]
        for side, other in (("d", "s"), ("s", "d")):
            area = number(params.get(f"a{side}", "0"))
            perimeter = number(params.get(f"p{side}", "0"))
            target = other if flipped else side
            group[f"a{target}"] += area
            group[f"p{target}"] += perimeter
    if not order:
        raise NetlistError("no transistor in the netlist")

    written = []
    for item in out:
        if isinstance(item, str):
            written.append(item)
            continue
        group = groups[item]
        written.append(
            f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
            f"{group['model']} w={group['w'] * 1e6:.6g}u l={group['l'] * 1e6:.6g}u ng={group['ng']} "
            f"ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
            f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u pre_layout=0")
    return written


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
    after = sum(1 for line in merged if device(line.split()))
    print(f"{source}: {before} fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
