"""Parallel MOS fingers of an extracted netlist merged into one device with a multiplier.

Magic writes every finger of a drawn transistor as a device of its own. The capacitor bank's fifteen
switches come out as 330 devices, more than the rest of the transmitter, and doubled the time of every
whole-circuit run. Fingers that share all four nets, model, length and width are written as one finger
with m set to their count and the mean junction areas and perimeters, which keeps every junction's
total. We use m rather than ng because the kit's model takes given junction sizes as they are for ng
and so treats the fingers' edges differently, which moved the bandwidth by 4 %. The kit's mismatch
model scales its spread with m, as it does for separate fingers.

    python3 -m hogpulse.netlist IN OUT
"""
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read number '{text}'")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def _device(tokens, where):
    """Name, nets, model and parameters of a MOS instance line, or None for any other line."""
    if len(tokens) < 6 or tokens[0][0] not in "xX" or tokens[5] not in MOS_MODELS:
        return None
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"{where}: parameter without a value '{token}'")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    if "m" in params or "ng" in params or "nf" in params:
        raise NetlistError(f"{where}: a device that already has m, ng or nf is not merged")
    for key in ("w", "l") + SUMMED:
        if key not in params:
            raise NetlistError(f"{where}: MOS device without {key}")
    return tokens[0], tokens[1:5], tokens[5], params


def merge_fingers(text):
    """Returns the merged netlist and the device counts before and after."""
    lines = text.splitlines()
    groups = {}
    order = []
    before = 0
    for index, line in enumerate(lines, 1):
        where = f"line {index}"
        if line.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read")
        device = _device(line.split(), where)
        if device is None:
            order.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, params = device
        width = number(params["w"], where)
        length = number(params["l"], where)
        others = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("w", "l")))
        key = (tuple(sorted((drain, source))), gate, bulk, model, round(width, 15), round(length, 15), others)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model, "w": width,
                           "l": length, "others": others, "count": 0, **{k: 0.0 for k in SUMMED}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        sizes = {k: number(params[k], where) for k in SUMMED}
        if group["nets"][0] != drain:
            sizes = {"ad": sizes["as"], "as": sizes["ad"], "pd": sizes["ps"], "ps": sizes["pd"]}
        for k in SUMMED:
            group[k] += sizes[k]

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        count = group["count"]
        fields = [group["name"], *group["nets"], group["model"], f"w={group['w']:.6g}", f"l={group['l']:.6g}"]
        fields += [f"{k}={group[k] / count:.6g}" for k in SUMMED] + [f"m={count}"]
        fields += [f"{k}={v}" for k, v in group["others"]]
        out.append(" ".join(fields))
    return "\n".join(out) + "\n", before, len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m hogpulse.netlist IN OUT")
    try:
        with open(argv[0]) as source:
            merged, before, after = merge_fingers(source.read())
    except (OSError, NetlistError) as error:
        raise SystemExit(f"{argv[0]}: {error}") from None
    if before == 0:
        raise SystemExit(f"{argv[0]}: no MOS devices found")
    with open(argv[1], "w") as target:
        target.write(merged)
    print(f"{argv[0]}: {before} MOS fingers merged into {after} devices")


if __name__ == "__main__":
    main()
