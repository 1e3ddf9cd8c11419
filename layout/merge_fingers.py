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


def group_key(device):
    # fingers of one device share gate, bulk, model and size; drain and source may swap
    ends = tuple(sorted((device["drain"], device["source"])))
    return (device["model"], device["gate"], device["bulk"], ends, device["l"], device["w"])


def merged_line(name, fingers):
    """One device with nf fingers, its diffusion shared out evenly between drain and source."""
    first = fingers[0]
    count = len(fingers)
    area = sum(finger["ad"] + finger["as"] for finger in fingers) / 2
    perimeter = sum(finger["pd"] + finger["ps"] for finger in fingers) / 2
    return (f"{name} {first['drain']} {first['gate']} {first['source']} {first['bulk']} "
            f"{first['model']} l={first['l']:.6g} w={first['w'] * count:.6g} nf={count} "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


def merge(text):
    """The netlist with parallel fingers of each transistor joined into one device.

    A device that ngspice evaluates once per finger costs as much as that many devices, and a
    drawn pair of 22 fingers would otherwise double the run time of every bench.
    """
    lines = text.splitlines()
    groups = OrderedDict()
    kept = []
    for line in lines:
        device = parse_device(line) if line[:1] in "Xx" else None
        if device is None:
            kept.append(line)
            continue
        key = group_key(device)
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
