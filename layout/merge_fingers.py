import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise ValueError(f"'{text}' is not a number")
    return float(found[1]) * UNITS.get(found[2], 1.0)


SCALES = {"w": (1e-6, "u"), "pd": (1e-6, "u"), "ps": (1e-6, "u"), "ad": (1e-12, "p"), "as": (1e-12, "p")}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def spice_number(part, value):
    scale, unit = SCALES[part]
    return f"{value / scale:.6g}{unit}"


def parse_mos(line):
    """Name, drain, gate, source, bulk, model and parameters of a MOS card, or
    None for any other element."""
    words = line.split()
    if words[0][0] not in "Xx":
        return None
    if len(words) < 6 or words[5].lower() not in MOS_MODELS:
        if any(word.lower() in MOS_MODELS for word in words[1:6]):
            raise ValueError(f"{words[0]}: a MOS needs four nets before its model")
        return None
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"{name}: '{word}' is no parameter")
        if key.lower() in parameters:
            raise ValueError(f"{name} gives {key} twice")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"{name} has no {key}")
    if number(parameters.get("m", "1")) != 1:
        raise ValueError(f"{name} has m = {parameters['m']}, which a finger never has")
    for key in (*SUMMED, "l", "ng"):
        if key in parameters:
            number(parameters[key])
    return name, drain, gate, source, bulk, model.lower(), parameters


def group_key(drain, gate, source, bulk, model, parameters):
    # Magic writes alternate fingers with drain and source swapped, so the
    # pair of nets is taken unordered.
    fixed = tuple(sorted((key, value) for key, value in parameters.items() if key not in (*SUMMED, "ng", "l")))
    return gate, bulk, model, number(parameters["l"]), frozenset((drain, source)), fixed


def merge(lines):
    """The netlist with the parallel fingers of each MOS written as one
    multi-finger device, every other line as it was."""
    inside = False
    groups, order, out = {}, [], []
    for number_of_line, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        text = line.strip()
        if text.startswith("+"):
            raise ValueError(f"line {number_of_line}: continuation lines are not read")
        lower = text.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise ValueError(f"line {number_of_line}: a subcircuit inside another is not read")
            inside = True
        elif lower.startswith(".ends"):
            for key in order:
                out.append(written(groups[key]))
            groups, order, inside = {}, [], False
            out.append(line)
            continue
        try:
            card = parse_mos(text) if inside and text and not text.startswith("*") else None
        except ValueError as error:
            raise ValueError(f"line {number_of_line}: {error}") from None
        if card is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = card
        key = group_key(drain, gate, source, bulk, model, parameters)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "parameters": dict(parameters), "ng": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
        group = groups[key]
        if {part for part in SUMMED if part in parameters} != {part for part in SUMMED if part in group["parameters"]}:
            raise ValueError(f"line {number_of_line}: {name} gives other junction parameters than {group['name']}")
        group["ng"] += int(number(parameters.get("ng", "1")))
        # a finger written the other way round has its drain areas under as and ps
        reversed_finger = (drain, source) != group["nets"][::2] and drain != source
        for part in SUMMED:
            own = SWAPPED.get(part, part) if reversed_finger else part
            group["sums"][part] += number(parameters.get(own, "0"))
    if inside:
        raise ValueError("the netlist ends inside a subcircuit")
    return out


def written(group):
    parameters = dict(group["parameters"])
    for part in SUMMED:
        if part in parameters or part == "w":
            parameters[part] = spice_number(part, group["sums"][part])
    parameters["ng"] = str(group["ng"])
    parameters["pre_layout"] = "0"
    text = " ".join(f"{key}={value}" for key, value in parameters.items())
    return f"{group['name']} {' '.join(group['nets'])} {group['model']} {text}"


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py MAGIC_NETLIST MERGED_NETLIST", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        lines = merge(source.read_text().splitlines())
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    devices = sum(1 for line in lines if line.strip() and parse_mos(line.strip()) is not None)
    target.parent.mkdir(parents=True, exist_ok=True)
    body = [line for line in lines if not line.startswith("* ") or not line.endswith("extracted by Magic")]
    target.write_text("\n".join([f"* {source.stem}, Magic's extraction with parallel fingers merged by layout/merge_fingers.py", *body, ""]))
    print(f"merge_fingers: {devices} MOS devices written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
