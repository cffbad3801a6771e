# ==============================================================================
# merge_fingers.py    extracted netlist with parallel fingers merged
# ==============================================================================
# Magic keeps every finger and MIM unit of the drawn core apart, about 1700
# transistors where the schematic has 300, and a whole-filter transient then
# runs several times longer. Parallel fingers of one size become one instance
# with m = mult = N, so the kit still scales each mismatch draw by the total
# area. Dummies with every terminal on one supply carry no current and load no
# signal node, so they are dropped. Wiring capacitors and resistor segments are
# kept as extracted.
#
# Usage: python3 layout/merge_fingers.py build/extracted/bq_hpn.spice OUT
import collections
import sys

SUPPLIES = {"vdd", "vss"}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split(words, line):
    """Nets with the model last, then {parameter: value}."""
    nets = []
    while words and "=" not in words[0]:
        nets.append(words.pop(0))
    values = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"unexpected word {word!r} in: {line}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    return nets, values


def is_mos(model):
    return "fet_" in model


def is_mim(model):
    return model.startswith("sky130_fd_pr__cap_mim")


def merge(text):
    """The merged netlist text, and counts: fingers, instances, dummies dropped."""
    kept, groups, dropped = [], collections.OrderedDict(), 0
    subckts = 0
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckts += 1
        if not words or words[0][0] not in "xX":
            kept.append(line)
            continue
        nets, values = split(words[1:], line)
        model = nets.pop() if nets else ""
        if "m" in values or "mult" in values:
            raise NetlistError(f"already multiplied: {line}")

        if is_mos(model):
            if len(nets) != 4:
                raise NetlistError(f"a MOS needs four nets: {line}")
            drain, gate, source, body = nets
            if drain == source and {drain, gate, body} <= SUPPLIES:
                dropped += 1
                continue
            # a finger drawn source-first is the same device
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            key = (model, drain, gate, source, body, values["w"], values["l"])
        elif is_mim(model):
            if len(nets) != 2:
                raise NetlistError(f"a MIM needs two nets: {line}")
            key = (model, *nets, values["w"], values["l"])
        else:
            kept.append(line)
            continue
        groups.setdefault(key, []).append(values)

    if subckts != 1:
        raise NetlistError(f"expected one .subckt, found {subckts}")

    merged = []
    for number, (key, fingers) in enumerate(groups.items()):
        model, *nets = key[:-2]
        width, length = key[-2:]
        count = len(fingers)
        line = f"XF{number} {' '.join(nets)} {model} w={width} l={length}"
        if is_mos(model):
            # junctions of one finger: the mean over the fingers, since m scales them
            for name in ("ad", "as", "pd", "ps"):
                mean = sum(float(values[name]) for values in fingers) / count
                line += f" {name}={mean:.6g}"
        if count > 1:
            line += f" m={count} mult={count}"
        merged.append(line)

    start = next(index for index, line in enumerate(kept) if line.lower().startswith(".subckt"))
    out = kept[:start + 1] + merged + kept[start + 1:]
    fingers = sum(len(fingers) for fingers in groups.values())
    return "\n".join(out) + "\n", (fingers, len(groups), dropped)


def main(argv):
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED OUT", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            text, (fingers, instances, dropped) = merge(handle.read())
    except (OSError, NetlistError, KeyError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write(f"* merged from {argv[0]} by layout/merge_fingers.py\n" + text)
    print(f"merge_fingers: {fingers} fingers and units in {instances} instances, {dropped} supply dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
