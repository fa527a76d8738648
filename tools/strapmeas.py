import re


class StrapError(ValueError):
    pass


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b", text, flags=re.S | re.M | re.I)
    if match is None:
        raise StrapError(f"the netlist holds no subcircuit {name}")
    return match.group(0)


def wiring(body, net):
    """Sum of the extracted wiring capacitors with one end on net, in F."""
    total = 0.0
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C") or net not in fields[1:3]:
            continue
        if len(fields) < 4:
            raise StrapError(f"capacitor line '{line.strip()}' has no value")
        try:
            total += float(fields[3])
        except ValueError:
            raise StrapError(f"capacitor line '{line.strip()}' has no number for its value") from None
    return total


def strap_capacitance(text, top, net, parts):
    """Wiring capacitance of net in the flat extraction of top less that of the blocks' own
    nets that it joins, given as (subcircuit, net) pairs: the straps' share, in F."""
    strap = wiring(subcircuit(text, top), net) - sum(wiring(subcircuit(text, cell), pin) for cell, pin in parts)
    if strap < 0:
        raise StrapError(f"{net} holds {strap * 1e15:.2f} fF less in {top} than in its blocks")
    return strap
