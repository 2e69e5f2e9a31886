import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SUMMED = ("w", "as", "ad", "ps", "pd")
SWAP = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MergeError(f"unreadable value '{text}'")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("continuation line before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def transistor(line):
    """(name, [d, g, s, b], model, {param: text}) of a MOS line, or None for any other line."""
    words = line.split()
    if not any(w in MOS for w in words):
        return None
    if len(words) < 6 or words[5] not in MOS or words[0][0] not in "xXmM":
        raise MergeError(f"unreadable transistor: {line}")
    plain = words[:6]
    params = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not value:
            raise MergeError(f"unreadable parameter '{word}' in: {line}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"no {key} in: {line}")
    if number(params.get("m", "1")) != 1:
        raise MergeError(f"m other than 1 in: {line}")
    return plain[0], plain[1:5], plain[5], params


def merged_line(group):
    name, nets, model, first = group[0]
    drain = nets[0]
    totals = {key: 0.0 for key in SUMMED}
    fingers = 0
    for _, (d, _, s, _), _, params in group:
        flipped = d != drain
        for key in SUMMED:
            target = SWAP[key] if flipped and key in SWAP else key
            totals[target] += number(params.get(key, "0"))
        fingers += int(number(params.get("ng", "1")))
    words = [name, *nets, model]
    for key, value in first.items():
        if key in SUMMED:
            words.append(f"{key}={totals[key]:.6g}")
        elif key == "ng":
            continue
        else:
            words.append(f"{key}={value}")
    words.append(f"ng={fingers}")
    return " ".join(words)


# Magic writes every finger as a transistor of its own, and each costs a PSP evaluation at every time
# point. Fingers of one model, length and finger width between the same nets become one device with ng
# fingers and the sums of their widths, junction areas and perimeters; a finger drawn the other way round
# gives its source to the drain. A transistor with all four terminals on one net loads nothing and is dropped.
def merge(text):
    """The merged netlist text and (transistors read, transistors written)."""
    out, groups, order = [], {}, []
    count = 0
    for line in logical_lines(text):
        device = transistor(line)
        if device is None:
            if line.strip().lower().startswith(".ends"):
                out.extend(merged_line(groups[key]) for key in order)
                groups, order = {}, []
            out.append(line)
            continue
        count += 1
        _, (d, g, s, b), model, params = device
        if d == g == s == b:
            continue
        key = (model, g, b, frozenset((d, s)), number(params["l"]), number(params["w"]) / number(params.get("ng", "1")))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    if groups:
        raise MergeError("transistors after the last .ends")
    written = sum(1 for line in out if transistor(line))
    return "\n".join(out) + "\n", (count, written)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED.spice MERGED.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        text, (count, written) = merge(source.read_text())
    except (OSError, MergeError) as e:
        sys.exit(f"merge: {source}: {e}")
    if count == 0:
        sys.exit(f"merge: {source}: no transistor found")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* merged from {source} by layout/merge.py\n" + text)
    print(f"merge: {source.name}: {count} transistors as extracted, {written} after merging fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
