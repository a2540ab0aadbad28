# Finger merge of the extracted core

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "w": "w"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


class MergeError(ValueError):
    """A netlist line that the merge cannot read."""


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    scale = UNITS[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def joined_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def mos_fields(line):
    """Name, nets, model and parameters of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "Xx" or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"a MOS parameter without a value: {line!r}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    if "w" not in parameters or "l" not in parameters:
        raise MergeError(f"a MOS line without w or l: {line!r}")
    if value(parameters.get("m", "1")) != 1:
        raise MergeError(f"a MOS line with m: {line!r}")
    for key in SUMMED:
        if key in parameters:
            value(parameters[key])
    return words[0], words[1:5], words[5], parameters


def group_key(nets, model, parameters):
    drain, gate, source, bulk = nets
    fingers = int(round(value(parameters.get("ng", "1"))))
    finger_width = round(value(parameters["w"]) / fingers, 12)
    others = tuple(sorted((key, text) for key, text in parameters.items() if key not in SUMMED + ("ng",)))
    return (model, gate, bulk, frozenset((drain, source)), finger_width, others)


def merge(text):
    """The merged netlist text, and the count of MOS lines before and after."""
    groups = {}
    order = []
    before = 0
    for line in joined_lines(text):
        fields = mos_fields(line)
        if fields is None:
            order.append(line)
            continue
        before += 1
        name, nets, model, parameters = fields
        key = group_key(nets, model, parameters)
        if key not in groups:
            groups[key] = {"name": name, "nets": nets, "model": model, "parameters": parameters,
                           "fingers": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
        group = groups[key]
        fingers = int(round(value(parameters.get("ng", "1"))))
        group["fingers"] += fingers
        swapped = nets[0] != group["nets"][0]
        for key_name in SUMMED:
            # A finger with drain and source swapped brings its drain junction to the source.
            own_key = SWAPPED[key_name] if swapped else key_name
            if own_key in parameters:
                group["sums"][key_name] += value(parameters[own_key])

    lines = []
    for entry in order:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        group = groups[entry]
        words = [group["name"], *group["nets"], group["model"]]
        for key_name, text in group["parameters"].items():
            if key_name in SUMMED or key_name == "ng":
                continue
            words.append(f"{key_name}={text}")
        for key_name in SUMMED:
            if key_name in group["parameters"]:
                words.append(f"{key_name}={group['sums'][key_name]:.6g}")
        words.append(f"ng={group['fingers']}")
        lines.append(" ".join(words))
    after = sum(1 for entry in order if not isinstance(entry, str))
    return "\n".join(lines) + "\n", before, after


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of Magic's netlists into the kit's multi-finger form")
    parser.add_argument("netlists", nargs="+", type=Path, help="Magic's extracted netlists")
    parser.add_argument("--out", type=Path, required=True, help="folder of the merged netlists")
    arguments = parser.parse_args(argv)

    arguments.out.mkdir(parents=True, exist_ok=True)
    for path in arguments.netlists:
        try:
            merged, before, after = merge(path.read_text())
        except MergeError as error:
            sys.exit(f"{path}: {error}")
        if before == 0:
            sys.exit(f"{path}: no MOS device to merge")
        header = f"* {path.stem}, Magic's extraction with parallel fingers merged by layout/merge.py\n"
        (arguments.out / path.name).write_text(header + merged)
        print(f"{path.name}: {before} fingers into {after} devices", flush=True)


if __name__ == "__main__":
    main()
