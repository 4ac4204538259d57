"""Device counts of a SPICE netlist, flattened through its subcircuits."""

import collections
import re

KINDS = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "rppd": "resistor", "cap_cmim": "capacitor",
         "diodevdd_2kv": "diode", "diodevss_2kv": "diode", "npn13g2": "bipolar"}


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$\s", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: [instance lines]} for every .subckt in text."""
    table, current = {}, None
    for line in _logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1].lower()
            table[current] = []
        elif word == ".ends":
            current = None
        elif current is not None:
            table[current].append(line)
    return table


def count(text, top):
    """Counter of kit device instances (and 'other' primitives) inside subcircuit top, flattened.

    An instance with m=N counts once, as the simulator evaluates it once."""
    table = subcircuits(text)
    if top.lower() not in table:
        raise KeyError(f"no subcircuit {top}")
    memo = {}

    def walk(name):
        if name in memo:
            return memo[name]
        total = collections.Counter()
        for line in table[name]:
            words = [w for w in line.split() if "=" not in w]
            if words[0][0] in "xX":
                model = words[-1].lower()
                if model in KINDS:
                    total[KINDS[model]] += 1
                elif model in table:
                    total.update(walk(model))
                else:
                    raise KeyError(f"{name}: instance of unknown subcircuit {model}")
            elif not words[0].startswith("."):
                total["other"] += 1
        memo[name] = total
        return total

    return walk(top.lower())
