import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
SUMMED = ("w", "ad", "as", "pd", "ps")


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"unparsed value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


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
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"{target}: {sum(1 for line in lines if line.startswith('X'))} devices merged "
          f"into {sum(1 for line in merged if line.startswith('X'))}")
