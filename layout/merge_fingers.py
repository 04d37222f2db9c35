# Finger merge of an extracted netlist

import argparse
import re
import sys

SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", re.IGNORECASE)
MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def value(text, where):
    match = NUMBER.fullmatch(text.strip("'\"{}"))
    if not match:
        raise MergeError(f"{where}: cannot read the number '{text}'")
    return float(match[1]) * SCALES[match[2].lower()]


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def parse_mos(number, line):
    words = line.split()
    models = [index for index, word in enumerate(words) if MOS_MODEL.fullmatch(word)]
    if len(models) != 1 or models[0] != 5:
        raise MergeError(f"line {number}: a transistor needs four nodes and one model: '{line[:80]}'")
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"line {number}: '{word}' is no key=value")
        key, text = word.split("=", 1)
        parameters[key.lower()] = value(text, f"line {number}")
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"line {number}: no {key}")
    if parameters.get("m", 1.0) != 1.0 or parameters.get("mult", 1.0) != 1.0:
        raise MergeError(f"line {number}: m or mult other than 1 cannot be merged")
    drain, gate, source, body = words[1:5]
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "body": body,
            "model": words[5], "parameters": parameters}


def group_key(model, length, gate, body, drain, source):
    return (model.lower(), round(length, 12), gate, body, tuple(sorted((drain, source))))


def schematic_fingers(text):
    """Finger counts of the schematic's transistors, keyed like the groups of merge()."""
    counts = {}
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0][:1].lower() not in ("x", "m") or not MOS_MODEL.search(line):
            continue
        if len(words) < 6 or not MOS_MODEL.fullmatch(words[5]):
            raise MergeError(f"schematic line {number}: a transistor needs four nodes and one model")
        sizes = {}
        for word in words[6:]:
            key, _, text_value = word.partition("=")
            if key.lower() in ("l", "nf"):
                sizes[key.lower()] = value(text_value, f"schematic line {number}")
        if "l" not in sizes:
            raise MergeError(f"schematic line {number}: no L")
        drain, gate, source, body = words[1:5]
        key = group_key(words[5], sizes["l"], gate, body, drain, source)
        counts.setdefault(key, []).append(int(round(sizes.get("nf", 1.0))))
    return counts


def split(fingers, counts):
    """Share single fingers out like the schematic's instances. Fingers with no schematic
    instance (dummies) stay one device, and any other mismatch splits them evenly."""
    if not counts:
        return [fingers]
    single = all(finger["parameters"].get("nf", 1.0) == 1.0 for finger in fingers)
    if not single or sum(counts) != len(fingers):
        size = -(-len(fingers) // len(counts))
        return [fingers[start:start + size] for start in range(0, len(fingers), size)]
    parts, start = [], 0
    for count in counts:
        parts.append(fingers[start:start + count])
        start += count
    return parts


def merge(text, schematic=None):
    """Merge parallel fingers into one device a schematic instance, of its total width and finger count."""
    kept, groups = [], {}
    in_top = False
    for number, line in logical_lines(text):
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            in_top = True
        if in_top and head[:1] in ("x", "m") and MOS_MODEL.search(line):
            device = parse_mos(number, line)
            key = group_key(device["model"], device["parameters"]["l"], device["gate"], device["body"],
                            device["drain"], device["source"])
            if key not in groups:
                groups[key] = []
                kept.append(("group", key))
            groups[key].append(device)
            continue
        if head == ".ends":
            in_top = False
        kept.append(("line", line))

    share_out_shorted(groups)

    # write each group as the schematic's instances
    wanted = schematic_fingers(schematic) if schematic is not None else {}
    output, written = [], 0
    for kind, item in kept:
        if kind == "line":
            output.append(item)
            continue
        for part, fingers in enumerate(split(groups[item], wanted.get(item, []))):
            output.append(device_line(fingers, part))
            written += 1
    return "\n".join(output) + "\n", sum(len(fingers) for fingers in groups.values()), written


def diffusion(model):
    """Diffusion type of a transistor model: polarity and whether it is a thick-oxide device."""
    name = model.lower()
    return ("p" if "pfet" in name else "n", "g5v0" in name)


def share_out_shorted(groups):
    """Magic gives one finger of a device whose drain and source are one net (a
    shorted dummy) the whole diffusion of that net, on top of the shares that
    every other finger on the net already holds. Cut that figure down to the
    diffusion left over, so that no junction is counted twice."""
    neighbours, shorted = {}, {}
    for fingers in groups.values():
        for finger in fingers:
            kind = diffusion(finger["model"])
            if finger["drain"] == finger["source"]:
                shorted.setdefault((finger["drain"], kind), []).append(finger)
                continue
            for net, area, perimeter in ((finger["drain"], "ad", "pd"), (finger["source"], "as", "ps")):
                total = neighbours.setdefault((net, kind), [0.0, 0.0])
                total[0] += finger["parameters"].get(area, 0.0)
                total[1] += finger["parameters"].get(perimeter, 0.0)

    # Magic's whole is the diffusion of the dummy's own type only, so an
    # nfet drain on a pfet dummy's net (a follower on vdd) is no share of it.
    for (net, kind), fingers in shorted.items():
        terminals = [(finger, area, perimeter) for finger in fingers for area, perimeter in (("ad", "pd"), ("as", "ps"))]
        whole = max(terminals, key=lambda terminal: terminal[0]["parameters"].get(terminal[1], 0.0))
        for key_index, key in enumerate(whole[1:]):
            given = neighbours.get((net, kind), [0.0, 0.0])[key_index]
            own = sum(terminal[0]["parameters"].get(terminal[1 + key_index], 0.0)
                      for terminal in terminals if terminal is not whole)
            full = whole[0]["parameters"].get(key, 0.0)
            left = full - given - own
            if left < -0.01 * full - 1e-9:
                raise MergeError(f"net {net}: the fingers' shares ({given + own:.6g}) exceed the whole diffusion "
                                 f"({full:.6g}) that Magic gave the shorted device {whole[0]['name']}")
            whole[0]["parameters"][key] = max(left, 0.0)


def device_line(fingers, part):
    first = fingers[0]
    drain, source = first["drain"], first["source"]
    width = sum(finger["parameters"]["w"] * finger["parameters"].get("nf", 1.0) for finger in fingers)
    count = sum(int(round(finger["parameters"].get("nf", 1.0))) for finger in fingers)

    # sum the junctions, seen from the first finger's drain
    totals = dict.fromkeys(SUMMED, 0.0)
    for finger in fingers:
        swapped = finger["drain"] != drain
        for key in SUMMED:
            other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
            totals[key] += finger["parameters"].get(other, 0.0)

    name = first["name"] if part == 0 else f"{first['name']}_{part}"
    words = [name, drain, first["gate"], source, first["body"], first["model"],
             f"w={width:.6g}", f"l={first['parameters']['l']:.6g}", f"nf={count}"]
    words += [f"{key}={totals[key]:.6g}" for key in SUMMED]
    return " ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--schematic", help="netlist whose instances set the finger counts")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.source) as handle:
            text = handle.read()
        schematic = None
        if arguments.schematic:
            with open(arguments.schematic) as handle:
                schematic = handle.read()
        merged, before, after = merge(text, schematic)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if after == 0:
        print(f"merge_fingers: {arguments.source} holds no transistor", file=sys.stderr)
        return 1
    with open(arguments.target, "w") as handle:
        handle.write(f"* merged from {arguments.source} by layout/merge_fingers.py\n" + merged)
    print(f"merge_fingers: {before} fingers into {after} devices, {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
