"""Parallel MOS fingers of an extracted netlist merged into multi-finger devices"""
import re

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+?)([fpnum]?)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
KNOWN = set(SUMMED) | {"l", "ng", "pre_layout"}


class FingerError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise FingerError(f"cannot read the number {text!r}")
    try:
        return float(match.group(1)) * SCALE[match.group(2)]
    except ValueError:
        raise FingerError(f"cannot read the number {text!r}") from None


def joined_lines(text):
    """Logical lines with continuations joined, comments kept."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def device(line):
    """Name, nodes, model and parameters of a MOS line, or None for any other line."""
    tokens = line.split()
    if not tokens or not tokens[0][0] in "xX" or len(tokens) < 6 or tokens[5] not in MOS_MODELS:
        return None
    parameters = {}
    for token in tokens[6:]:
        key, sign, text = token.partition("=")
        if not sign:
            raise FingerError(f"parameter without a value in {line!r}")
        parameters[key.lower()] = text
    return tokens[0], tokens[1:5], tokens[5], parameters


def merge(text):
    """The netlist with each group of parallel fingers written as one device of ng fingers.

    Fingers are parallel when they share model, length, gate, bulk and the pair of
    diffusion nets in either order. Widths, areas and perimeters add up, taken from
    each finger's side that faces the group's drain net.
    """
    out = []
    groups = {}
    for line in joined_lines(text):
        parsed = device(line)
        if parsed is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = parsed
        for key in ("w", "l"):
            if key not in parameters:
                raise FingerError(f"{name} has no {key}=")
        unknown = set(parameters) - KNOWN
        if unknown:
            raise FingerError(f"{name} has parameters that a merge would drop: {', '.join(sorted(unknown))}")
        key = (model, value(parameters["l"]), gate, bulk, frozenset((drain, source)),
               parameters.get("pre_layout", ""))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "l": parameters["l"], "ng": 0,
                           "pre_layout": parameters.get("pre_layout"), **dict.fromkeys(SUMMED, 0.0)}
            out.append(key)
        group = groups[key]
        same = drain == group["drain"]
        group["ng"] += int(value(parameters.get("ng", "1")))
        group["w"] += value(parameters["w"])
        for near, far in (("ad", "as"), ("pd", "ps")):
            group[near] += value(parameters.get(near if same else far, "0"))
            group[far] += value(parameters.get(far if same else near, "0"))

    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        words = [group["name"], group["drain"], group["gate"], group["source"], group["bulk"], group["model"],
                 f"w={group['w'] * 1e6:.6g}u", f"l={group['l']}", f"ng={group['ng']}"]
        if group["ad"] > 0 and group["as"] > 0:
            words += [f"ad={group['ad'] * 1e12:.6g}p", f"as={group['as'] * 1e12:.6g}p",
                      f"pd={group['pd'] * 1e6:.6g}u", f"ps={group['ps'] * 1e6:.6g}u"]
        if group["pre_layout"] is not None:
            words.append(f"pre_layout={group['pre_layout']}")
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python -m halsh.fingers EXTRACTED.spice MERGED.spice")
    import pathlib

    source, target = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    extracted = source.read_text()
    text = merge(extracted)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.stem}: parallel fingers merged by halsh.fingers from {source}\n" + text)
    before, after = (sum(1 for line in joined_lines(netlist) if device(line)) for netlist in (extracted, text))
    print(f"wrote {target}: {before} MOS fingers as {after} devices")


if __name__ == "__main__":
    import sys

    main(sys.argv)
