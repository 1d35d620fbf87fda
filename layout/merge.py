import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("ad", "as", "pd", "ps")


def number(text, where):
    body = text.rstrip("fpnum")
    try:
        return float(body) * SCALE[text[len(body):]]
    except (ValueError, KeyError):
        raise SystemExit(f"merge.py: {where}: {text} is not a number")


def lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SystemExit(f"merge.py: cannot read {path}: {error}")
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def transistor(line):
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or not words[5].startswith(("sg13_lv_", "sg13_hv_")):
        return None
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise SystemExit(f"merge.py: {line}: {word} is not a parameter")
        params[key.lower()] = value
    for key in ("w", "l", *SUMMED):
        if key not in params:
            raise SystemExit(f"merge.py: {line}: no {key}")
    if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
        raise SystemExit(f"merge.py: {line}: a finger count or multiplier, which magic never writes")
    return {"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4], "model": words[5],
            "finger": number(params["w"], line), "l": params["l"],
            **{key: number(params[key], line) for key in SUMMED},
            "rest": tuple(sorted((key, value) for key, value in params.items() if key not in ("w", "l", "ng", *SUMMED)))}


def written(group):
    # m copies of one finger of the average junctions, which is what the fingers add up to
    count = group["count"]
    rest = "".join(f" {name}={value}" for name, value in group["rest"])
    return (f"{group['name']} {group['d']} {group['g']} {group['s']} {group['b']} {group['model']} "
            f"w={group['finger'] * 1e6:.6g}u l={group['l']} m={count} "
            f"ad={group['ad'] / count * 1e12:.9g}p as={group['as'] / count * 1e12:.9g}p "
            f"pd={group['pd'] / count * 1e6:.9g}u ps={group['ps'] / count * 1e6:.9g}u{rest}")


def merge(path):
    # fingers on the same four nets (drain and source either way round), of one model, length and
    # width, become one device with a multiplier. A multiplier and not ng, because the kit's model
    # with ng fingers gives about 1% more gain at 10 MHz than the same fingers apart.
    text, groups, count = [], None, 0
    for line in lines(path):
        head = line.split()[0].lower() if line.split() else ""
        device = transistor(line) if groups is not None else None
        if device is None:
            if head == ".ends" and groups is not None:
                text.extend(written(group) for group in groups.values())
                count += len(groups)
                groups = None
            elif head == ".subckt":
                groups = {}
            text.append(line)
            continue
        key = (device["model"], device["l"], round(device["finger"] * 1e9), device["g"], device["b"],
               frozenset((device["d"], device["s"])), device["rest"])
        group = groups.setdefault(key, {**device, "count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        same = device["d"] == group["d"]
        for drain, source in (("ad", "as"), ("pd", "ps")):
            group[drain] += device[drain if same else source]
            group[source] += device[source if same else drain]
        group["count"] += 1
    if count == 0:
        raise SystemExit(f"merge.py: {path} has no transistors in a subcircuit")
    return "\n".join(text) + "\n", count


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge.py EXTRACTED.spice OUT.spice")
    text, count = merge(argv[1])
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text(text)
    print(f"{argv[2]}: {count} devices")


if __name__ == "__main__":
    main(sys.argv)
