"""Extracted netlists with their parallel MOSFETs joined."""

import re
import sys
from pathlib import Path

MOSFET = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.I)
JUNCTION = ("ad", "pd", "as", "ps")


class BadNetlist(Exception):
    """A netlist that can't be read as Magic writes it."""


def parameters(text):
    found = {}
    for word in text.split():
        name, equals, value = word.partition("=")
        if not equals:
            raise BadNetlist(f"'{word}' is not a name=value parameter")
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise BadNetlist(f"parameter {name} is '{value}', not a number") from None
    for name in ("w", "l"):
        if name not in found:
            raise BadNetlist(f"a MOSFET has no {name}")
    return found


def merge(lines):
    """The lines of a netlist with parallel MOSFETs joined, in the order in which each group first appears.

    Magic extracts every finger and every unit of an m-fold device as a device of its own, which costs simulation
    time at every timepoint. Parallel devices of one model and size become one device with m copies, whose
    junction areas and perimeters are the copies' mean, so the junction charge stays the same. A device with all
    four terminals on one net does nothing and is left out (the dummies). Every other line is kept.
    """
    out, groups = [], {}
    for line in lines:
        found = MOSFET.match(line.strip())
        if not found:
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, body, model, rest = found.groups()
        values = parameters(rest)
        if len({drain, gate, source, body}) == 1:
            continue
        count = values.pop("m", 1.0)
        if count != int(count) or count < 1:
            raise BadNetlist(f"{name} has m={count:g}")
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
            values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
        key = (drain, gate, source, body, model.lower(), round(values["w"], 6), round(values["l"], 6))
        if key not in groups:
            groups[key] = {"name": name, "model": model, "count": 0, "values": dict.fromkeys(values, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += int(count)
        for parameter, value in values.items():
            group["values"][parameter] = group["values"].get(parameter, 0.0) + value * count
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        drain, gate, source, body = item[:4]
        count = group["count"]
        words = [f"{parameter}={value / count:.6g}" for parameter, value in group["values"].items()
                 if parameter in JUNCTION or parameter in ("w", "l")]
        words += [f"{parameter}={value / count:.6g}" for parameter, value in group["values"].items()
                  if parameter not in JUNCTION and parameter not in ("w", "l")]
        if count > 1:
            words.append(f"m={count}")
        text.append(" ".join([group["name"], drain, gate, source, body, group["model"]] + words))
    return text


def main(source, target):
    lines = Path(source).read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise BadNetlist(f"{source}: no subcircuit")
    merged = merge(lines)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(merged) + "\n")
    devices = sum(1 for line in lines if MOSFET.match(line.strip()))
    kept = sum(1 for line in merged if MOSFET.match(line.strip()))
    print(f"{source}: {devices} MOSFETs joined into {kept}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (BadNetlist, OSError, TypeError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        sys.exit(1)
