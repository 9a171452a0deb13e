# ----------------------------------------------------------------------------
# merge_parallel.py: an extracted cell with its parallel fingers as one device
# ----------------------------------------------------------------------------
# Magic writes every finger of a device as its own instance. Fingers that share
# their nets, model and size are one device with a multiplier: the same matrix
# at nominal, with fewer internal nodes for ngspice to solve. Junction areas and
# perimeters go to the net that they sit on, so a finger drawn the other way
# round adds its drain area to the same net. Only nominal runs use the merged
# cells: the column's mismatch runs keep the netlists as written.
import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
TOKEN = re.compile(r"\S+?='[^']*'|\S+")
JUNCTION = ("ad", "as", "pd", "ps")
MULTIPLIERS = ("m", "mult", "mf")


class MergeError(ValueError):
    pass


def _joined(lines):
    """Netlist lines with their '+' continuations joined."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def _instance(line):
    """(name, nets, model, {parameter: text}) of an X line."""
    tokens = TOKEN.findall(line)
    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if split < 3:
        raise MergeError(f"instance without nets or model: {line}")
    params = {}
    for token in tokens[split:]:
        key, _, value = token.partition("=")
        params[key.lower()] = value
    for key in MULTIPLIERS:
        if key in params and _number(params[key]) != 1:
            raise MergeError(f"instance already multiplied: {line}")
        params.pop(key, None)
    return tokens[0], tokens[1:split - 1], tokens[split - 1], params


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def _number(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def merge(lines):
    """The body lines of one subcircuit with parallel instances and capacitors merged.

    X lines of one model, nets and size become one instance with m (and the kit's mult or mf, which
    scale its mismatch) set to their count. A MOS's drain and source may be swapped between fingers.
    A schematic's MOS, whose junctions are expressions of its size, merges only with instances of the
    same nets in the same order and the same text.
    Two-terminal C lines between the same nets are summed. Other lines are kept as they are."""
    groups, order, caps, kept = {}, [], {}, []
    for line in _joined(lines):
        head = line[:1].upper()
        if head == "X":
            name, nets, model, params = _instance(line)
            literal = any(params.get(name, "0").startswith(("'", "{")) for name in JUNCTION)
            if MOS.match(model) and not literal:
                if len(nets) != 4:
                    raise MergeError(f"a MOS needs four nets: {line}")
                drain, gate, source, bulk = nets
                pair = tuple(sorted((drain, source)))
                size = tuple(sorted((key, value) for key, value in params.items() if key not in JUNCTION))
                key = ("mos", model, gate, bulk, pair, size)
                area = {net: {"a": 0.0, "p": 0.0} for net in pair}
                if drain == source:
                    area[drain]["a"] += _number(params.get("ad", "0")) + _number(params.get("as", "0"))
                    area[drain]["p"] += _number(params.get("pd", "0")) + _number(params.get("ps", "0"))
                else:
                    area[drain]["a"] += _number(params.get("ad", "0"))
                    area[drain]["p"] += _number(params.get("pd", "0"))
                    area[source]["a"] += _number(params.get("as", "0"))
                    area[source]["p"] += _number(params.get("ps", "0"))
            else:
                key = ("other", model, tuple(nets), tuple(sorted(params.items())))
                area = None
            if key not in groups:
                groups[key] = {"name": name, "count": 0, "area": None}
                order.append(key)
            group = groups[key]
            group["count"] += 1
            if area is not None:
                if group["area"] is None:
                    group["area"] = area
                else:
                    for net, values in area.items():
                        group["area"][net]["a"] += values["a"]
                        group["area"][net]["p"] += values["p"]
        elif head == "C" and len(line.split()) == 4:
            name, first, second, value = line.split()
            try:
                farads = _number(value)
            except MergeError:
                kept.append(line)
                continue
            pair = tuple(sorted((first, second)))
            if pair not in caps:
                caps[pair] = [name, 0.0]
            caps[pair][1] += farads
        else:
            kept.append(line)

    merged = []
    for key in order:
        group = groups[key]
        count = group["count"]
        if key[0] == "mos":
            _, model, gate, bulk, pair, size = key
            drain, source = pair
            if drain == source:
                junction = {"ad": group["area"][drain]["a"] / count / 2, "as": group["area"][drain]["a"] / count / 2,
                            "pd": group["area"][drain]["p"] / count / 2, "ps": group["area"][drain]["p"] / count / 2}
            else:
                junction = {"ad": group["area"][drain]["a"] / count, "pd": group["area"][drain]["p"] / count,
                            "as": group["area"][source]["a"] / count, "ps": group["area"][source]["p"] / count}
            params = " ".join(f"{name}={value:.6g}" for name, value in junction.items())
            params += "".join(f" {name}={value}" for name, value in size)
            scale = f" mult={count} m={count}" if count > 1 else ""
            merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {params}{scale}")
        else:
            _, model, nets, params = key
            text = "".join(f" {name}={value}" for name, value in params)
            scale = f" mf={count} m={count}" if "cap_mim" in model else f" mult={count} m={count}"
            merged.append(f"{group['name']} {' '.join(nets)} {model}{text}{scale if count > 1 else ''}")
    merged += [f"{name} {first} {second} {farads:.6g}" for (first, second), (name, farads) in caps.items()]
    return merged + kept


def merge_cell(text, cell):
    """A netlist's text with the named subcircuit's body merged; the rest is left as it is."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\b", line)), None)
    if start is None:
        raise MergeError(f"no subcircuit {cell} in the netlist")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"(?i)^\.ends\b", lines[index])), None)
    if end is None:
        raise MergeError(f"subcircuit {cell} has no .ends")
    head = start + 1
    while head < end and lines[head].startswith("+"):
        head += 1
    body = merge(lines[head:end])
    return "\n".join(lines[:head] + body + lines[end:]) + "\n"


def merge_cells(text, cells):
    """merge_cell for each named subcircuit in turn."""
    for cell in cells:
        text = merge_cell(text, cell)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibara_column.merge_parallel")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--cell", default="column_core")
    args = parser.parse_args(argv)
    try:
        text = merge_cell(Path(args.netlist).read_text(), args.cell)
    except (OSError, MergeError) as error:
        print(f"merge failed: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
