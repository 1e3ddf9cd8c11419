import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")


class MergeError(Exception):
    pass


def parse_device(line):
    """Nets, model and parameters of one transistor line of Magic's flat netlist."""
    words = line.split()
    names = [word for word in words[1:] if "=" not in word]
    if len(names) != 5 or not MOS.match(names[4]):
        return None
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            match = PARAMETER.match(word)
            if not match:
                raise MergeError(f"cannot read {word!r} in: {line}")
            try:
                parameters[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MergeError(f"{word!r} is not a number in: {line}") from None
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in parameters:
            raise MergeError(f"no {key} in: {line}")
    drain, gate, source, bulk, model = names
    return {"drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            **parameters}


def group_key(subcircuit, device):
    # fingers of one device share subcircuit, gate, bulk, model and size; drain and source may swap
    ends = tuple(sorted((device["drain"], device["source"])))
    return (subcircuit, device["model"], device["gate"], device["bulk"], ends, device["l"], device["w"])


def merged_line(name, fingers):
    """One device with nf fingers, each finger's diffusion counted on the net it sits on."""
    first = fingers[0]
    count = len(fingers)
    drain = {"a": 0.0, "p": 0.0}
    source = {"a": 0.0, "p": 0.0}
    for finger in fingers:
        straight = finger["drain"] == first["drain"]
        near, far = (drain, source) if straight else (source, drain)
        near["a"] += finger["ad"]
        near["p"] += finger["pd"]
        far["a"] += finger["as"]
        far["p"] += finger["ps"]
    return (f"{name} {first['drain']} {first['gate']} {first['source']} {first['bulk']} "
            f"{first['model']} l={first['l']:.6g} w={first['w'] * count:.6g} nf={count} "
            f"ad={drain['a']:.6g} as={source['a']:.6g} pd={drain['p']:.6g} ps={source['p']:.6g}")


def merge(text):
    """The netlist with parallel fingers of each transistor joined into one device.

    A device that ngspice evaluates once per finger costs as much as that many devices, and a
    drawn pair of 22 fingers would otherwise double the run time of every bench.
    """
    lines = text.splitlines()
    groups = OrderedDict()
    kept = []
    subcircuit = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise MergeError(f"a .subckt without a name: {line}")
            subcircuit = words[1]
        elif words and words[0].lower() == ".ends":
            subcircuit = None
        device = parse_device(line) if line[:1] in "Xx" else None
        if device is None:
            kept.append(line)
            continue
        # a count already on the line would be lost or multiplied again by the joined nf
        for count in ("nf", "m", "mult"):
            if count in device:
                raise MergeError(f"{count} is already set, cannot join its fingers: {line}")
        key = group_key(subcircuit, device)
        if key not in groups:
            groups[key] = []
            kept.append(key)
        groups[key].append(device)
    if not groups:
        raise MergeError("no transistor in the netlist")

    output = []
    for index, entry in enumerate(kept):
        if isinstance(entry, tuple):
            output.append(merged_line(f"Xmerged{index}", groups[entry]))
        else:
            output.append(entry)
    if not any(line.lower().startswith(".ends") for line in output):
        raise MergeError("the netlist has no .ends")
    return "\n".join(output) + "\n"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 layout/merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        with open(source) as handle:
            text = handle.read()
        merged = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
