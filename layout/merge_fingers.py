# Merge parallel transistor fingers

import re
import sys
from collections import OrderedDict

SOURCE = "build/extracted/core.spice"
TARGET = "build/extracted/core_merged.spice"
AREAS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class MergeError(Exception):
    pass


def logical_lines(text, path):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def value(text, where):
    if not NUMBER.match(text):
        raise MergeError(f"{where}: '{text}' is not a plain number")
    return float(text)


def number(value):
    return f"{round(value, 9):.9g}"


def transistor(fields, where):
    """Name, drain, gate, source, bulk, model and parameters of a MOSFET line, or None for another device."""
    positional = [field for field in fields if "=" not in field]
    if len(positional) < 2 or "fet" not in positional[-1]:
        return None
    if len(positional) != 6:
        raise MergeError(f"{where}: a transistor needs drain, gate, source, bulk and model")
    params = OrderedDict()
    for field in fields[len(positional):]:
        if "=" not in field:
            raise MergeError(f"{where}: '{field}' follows the parameters")
        key, text = field.split("=", 1)
        params[key.lower()] = value(text, where)
    missing = [key for key in ("w", "l") + AREAS if key not in params]
    if missing:
        raise MergeError(f"{where}: the transistor lacks {', '.join(missing)}")
    name, drain, gate, source, bulk, model = positional
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            "params": params}


def merge(text, path=SOURCE):
    """The netlist with every device's parallel fingers as one instance, and counts for the log."""
    lines = logical_lines(text, path)
    kept, groups = [], OrderedDict()
    subckt = ends = capacitors = fingers = 0
    for number_, line in lines:
        where = f"{path}:{number_}"
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            subckt += 1
        elif head == ".ends":
            ends += 1
        elif head.startswith("c"):
            capacitors += 1
        if head.startswith("x"):
            device = transistor(fields, where)
            if device is not None:
                fingers += 1
                # Fingers are parallel when they share model, gate, bulk, the two diffusion nets,
                # the finger's own width and length and every other parameter.
                others = tuple((key, item) for key, item in device["params"].items() if key not in AREAS)
                key = (device["model"], device["gate"], device["bulk"],
                       frozenset((device["drain"], device["source"])), others)
                if key not in groups:
                    groups[key] = []
                    kept.append(key)
                groups[key].append(device)
                continue
        kept.append(line)
    if subckt != 1 or ends != 1:
        raise MergeError(f"{path}: expected one .subckt and one .ends, found {subckt} and {ends}")
    if not groups:
        raise MergeError(f"{path}: holds no transistor")

    out = []
    for item in kept:
        out.append(combined(groups[item]) if isinstance(item, tuple) else item)
    return "\n".join(out) + "\n", {"fingers": fingers, "transistors": len(groups), "capacitors": capacitors}


def combined(fingers):
    """One instance for parallel fingers, each junction summed on the net that it belongs to."""
    first = fingers[0]
    drain, source = first["drain"], first["source"]
    if drain == source:
        totals = {key: sum(finger["params"][key] for finger in fingers) for key in AREAS}
    else:
        junction = {net: {"a": 0.0, "p": 0.0} for net in (drain, source)}
        for finger in fingers:
            for side, net in (("d", finger["drain"]), ("s", finger["source"])):
                junction[net]["a"] += finger["params"]["a" + side]
                junction[net]["p"] += finger["params"]["p" + side]
        totals = {"ad": junction[drain]["a"], "as": junction[source]["a"],
                  "pd": junction[drain]["p"], "ps": junction[source]["p"]}

    params = OrderedDict()
    params["w"] = sum(finger["params"]["w"] for finger in fingers)
    params["l"] = first["params"]["l"]
    params["nf"] = sum(finger["params"].get("nf", 1.0) for finger in fingers)
    for key, item in first["params"].items():
        if key not in params and key not in AREAS:
            params[key] = item
    params.update(totals)
    text = " ".join(f"{key}={number(item)}" for key, item in params.items())
    return f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']} {text}"


def main(argv):
    source = argv[1] if len(argv) > 1 else SOURCE
    target = argv[2] if len(argv) > 2 else TARGET
    try:
        try:
            with open(source) as handle:
                text = handle.read()
        except OSError as error:
            raise MergeError(f"cannot read {source}: {error.strerror}")
        merged, counts = merge(text, source)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    lines = merged.splitlines()
    title = lines.pop(0).rstrip(".") if lines[0].startswith("*") else "* extracted netlist"
    header = [f"{title}, parallel fingers merged",
              f"* Generated from {source} by layout/merge_fingers.py (make extracted). Do not edit."]
    with open(target, "w") as handle:
        handle.write("\n".join(header + lines) + "\n")
    print(f"merge_fingers: {counts['fingers']} fingers into {counts['transistors']} transistors, "
          f"{counts['capacitors']} wiring capacitors kept, wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
