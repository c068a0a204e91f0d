import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
SUMMED = ("w", "ad", "as", "pd", "ps")
SMALLEST_CAP = 0.1e-15


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"unparsed value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def drop_small_caps(lines):
    # Floating nets are the poly bodies of resistors, which Magic gives a node of their own.
    floating = {line.split()[1] for line in lines if line.startswith("Rfloat")}
    kept, dropped = [], 0.0
    for line in lines:
        fields = line.split()
        if line.startswith("Rfloat"):
            continue
        if line.startswith("C"):
            farads = value(fields[3])
            if fields[1] in floating or fields[2] in floating or farads < SMALLEST_CAP:
                dropped += farads
                continue
        kept.append(line)
    return kept, dropped


def merge(lines):
    groups = {}
    kept = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            kept.append(line)
            continue
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        nodes = [field for field in fields[1:] if "=" not in field]
        model = nodes.pop()

        # shorted dummies carry no signal
        if model in MOS and len(set(nodes[:3])) == 1:
            continue
        if model in RESISTORS and nodes[0] == nodes[1]:
            continue

        if model not in MOS:
            kept.append(line)
            continue
        drain, gate, source, bulk = nodes
        key = (tuple(sorted((drain, source))), gate, bulk, model, params["l"], params["w"])
        if key not in groups:
            groups[key] = {"nodes": nodes, "params": params, "fingers": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            kept.append(key)
        group = groups[key]
        group["fingers"] += 1
        for name in SUMMED:
            group["sums"][name] += value(params.get(name, "0"))

    # parallel fingers of one device become one instance with ng fingers
    out = []
    for index, item in enumerate(kept):
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        sums = " ".join(f"{name}={group['sums'][name]:.6g}" for name in SUMMED)
        rest = " ".join(f"{name}={text}" for name, text in group["params"].items()
                        if name not in SUMMED)
        out.append(f"XM{index} {' '.join(group['nodes'])} {item[3]} ng={group['fingers']} {sums} {rest}")
    return out


if __name__ == "__main__":
    source, target = sys.argv[1:]
    with open(source) as handle:
        lines = handle.read().splitlines()
    total = sum(value(line.split()[3]) for line in lines if line.startswith("C"))
    merged, dropped = drop_small_caps(merge(lines))
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"{target}: {sum(1 for line in lines if line.startswith('X'))} devices merged "
          f"into {sum(1 for line in merged if line.startswith('X'))}, "
          f"{dropped * 1e15:.1f} of {total * 1e15:.1f} fF of wiring dropped")
