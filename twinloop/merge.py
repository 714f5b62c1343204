"""Simulation netlist of the drawn core"""

import sys
from collections import defaultdict
from pathlib import Path

from twinloop.spice import SimError, value

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rsil", "rhigh")
# Capacitors below this are dropped; 261 of Magic's 1707 in the core, 2.6 fF in all
SMALLEST_F = 1e-17


def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Ports and body lines of each subcircuit in a SPICE file."""
    found, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name][1].append(words)
    return found


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def mos_key(words):
    """Terminals, model and length of a MOS line; source and drain are interchangeable."""
    drain, gate, source, bulk, model = words[1:6]
    length = parameters(words[6:]).get("l")
    return (tuple(sorted((drain, source))), gate, bulk, model, None if length is None else round(value(length) * 1e9))


def schematic_instances(sources):
    """Number of separate schematic MOS instances on each set of terminals, with the core's flat net names."""
    cells = {}
    for path in sources:
        cells.update(subcircuits(Path(path).read_text()))
    if "core" not in cells:
        raise SimError("no subcircuit core in the schematic files")
    counts = defaultdict(int)
    for words in cells["core"][1]:
        if not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        instance, nets, leaf = words[0], names[:-1], names[-1]
        if leaf not in cells:
            raise SimError(f"no subcircuit {leaf} for {instance}")
        ports, body = cells[leaf]
        if len(ports) != len(nets):
            raise SimError(f"{instance} joins {len(nets)} nets to the {len(ports)} ports of {leaf}")
        outer = dict(zip(ports, nets))
        for device in body:
            if len(device) > 5 and device[5] in MOS:
                mapped = [device[0]] + [outer.get(net, f"{instance}_{net}") for net in device[1:5]] + device[5:]
                counts[mos_key(mapped)] += 1
    return counts


def gathered(units):
    """One MOS line for parallel units, with their mean junction areas and perimeters and m for their count."""
    first = units[0]
    each = int(parameters(first[6:]).get("m", "1"))
    words = first[:6]
    for word in first[6:]:
        name, _, text = word.partition("=")
        if name.lower() == "m":
            continue
        if name.lower() in ("ad", "as", "pd", "ps"):
            mean = sum(value(parameters(unit[6:])[name]) for unit in units) / len(units)
            word = f"{name}={mean:.6g}"
        words.append(word)
    count = len(units) * each
    return " ".join(words) + (f" m={count}" if count > 1 else "")


def capacitor_network(lines, smallest=SMALLEST_F):
    """Capacitor lines with each floating net eliminated and the smallest capacitors dropped.

    Magic leaves the body of every resistor as a net of its own, joined to the rest by capacitance
    only and tied to ground through 1e15 ohm, and those nets slowed the transients nearly twofold.
    A net joined only by capacitors is removed exactly by the star-mesh transform: capacitors Ci and Cj
    from it to nets i and j become one of Ci·Cj/ΣC between i and j.
    """
    floating = {words[1] for words in lines if words[0].lower().startswith("rfloat")}
    pairs = defaultdict(float)
    for words in lines:
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise SimError(f"capacitor line unreadable: {' '.join(words)}")
            first, second = words[1:3]
            if first != second:
                pairs[tuple(sorted((first, second)))] += value(words[3])
    for net in sorted(floating):
        touching = {pair: farad for pair, farad in pairs.items() if net in pair}
        for pair in touching:
            del pairs[pair]
        ends = [(pair[0] if pair[1] == net else pair[1], farad) for pair, farad in touching.items()]
        total = sum(farad for _, farad in ends)
        for index, (first, near) in enumerate(ends):
            for second, far in ends[index + 1:]:
                pairs[tuple(sorted((first, second)))] += near * far / total
    kept = [(pair, farad) for pair, farad in sorted(pairs.items()) if farad >= smallest]
    return [f"Cx{index} {first} {second} {farad:.6g}" for index, ((first, second), farad) in enumerate(kept)]


def merge(extracted, counts):
    """The extracted core with shorted dummies dropped and parallel units gathered into the schematic's instances.

    Units on the same terminals become as many devices as the schematic has instances there, each with
    m units, so that every schematic instance keeps a mismatch draw of its own. Units that match no
    schematic instance stay as drawn.
    """
    cells = subcircuits(extracted)
    if "core" not in cells:
        raise SimError("no subcircuit core in the extracted netlist")
    ports, body = cells["core"]
    groups, order, others, capacitors, dropped = defaultdict(list), [], [], [], 0
    for words in body:
        if len(words) > 5 and words[5] in MOS:
            if len(set(words[1:4])) == 1:
                dropped += 1
                continue
            if "w" not in parameters(words[6:]) or "l" not in parameters(words[6:]):
                raise SimError(f"MOS line without w or l: {' '.join(words)}")
            key = mos_key(words) + (parameters(words[6:])["w"],)
            if key not in groups:
                order.append(key)
            groups[key].append(words)
        elif words[0][0] in "Cc" or words[0].lower().startswith("rfloat"):
            capacitors.append(words)
        elif words[0][0] in "XxRr":
            if len(words) > 4 and words[4] in RESISTORS and words[1] == words[2]:
                dropped += 1
                continue
            others.append(" ".join(words))
        else:
            raise SimError(f"unexpected line in the extracted core: {' '.join(words)}")

    lines, kept, unmatched = [], 0, 0
    for key in order:
        units = groups[key]
        instances = counts.get(key[:-1], 0)
        if instances == 0 or instances > len(units):
            unmatched += len(units)
            lines += [" ".join(words) for words in units]
            continue
        shares = [len(units) // instances + (1 if index < len(units) % instances else 0) for index in range(instances)]
        start = 0
        for share in shares:
            lines.append(gathered(units[start:start + share]))
            start += share
        kept += instances
    network = capacitor_network(capacitors)
    text = (f"* core, Magic's extraction with {dropped} shorted dummies dropped, parallel units gathered and "
            "floating nets eliminated\n"
            f".subckt core {' '.join(ports)}\n" + "\n".join(lines + others + network) + "\n.ends core\n")
    return text, {"dropped": dropped, "devices": kept, "unmatched": unmatched}


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: merge.py EXTRACTED.spice OUT.spice SCHEMATIC.spice ...")
    extracted, out, *sources = sys.argv[1:]
    try:
        text, figures = merge(Path(extracted).read_text(), schematic_instances(sources))
    except (OSError, SimError) as error:
        sys.exit(f"merge: {error}")
    Path(out).write_text(text)
    print(f"merge: {figures['dropped']} dummies dropped, {figures['devices']} devices from gathered units, "
          f"{figures['unmatched']} units kept as drawn; wrote {out}")


if __name__ == "__main__":
    main()
