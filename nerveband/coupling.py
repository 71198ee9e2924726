"""Capacitance between nets of an extracted netlist, against the tile's budgets.

Usage: python -m nerveband.coupling NETLIST prints the coupling table of the tile.
"""
import re
import sys
from pathlib import Path

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?$", re.IGNORECASE)

# zero-bias junction capacitance of the sg13_hv devices, from the kit's model cards
# (cjorbot per area, cjorsti per perimeter), which overstates a reverse-biased junction
JUNCTION = {
    "sg13_hv_nmos": (0.85856e-3, 2.4557e-11),
    "sg13_hv_pmos": (0.8095e-3, 4.2583e-11),
}

# channel names: pp, pn and np of the dda are inp, inn and tap in the tile
BUDGETS = [
    ("nn", "vdd", 15e-15), ("nn", "vss", 15e-15),
    ("nn", "inp", 1e-15), ("nn", "inn", 1e-15), ("nn", "tap", 1e-15),
    ("nn", "out", 1e-15), ("nn", "xdda_o1", 1e-15),
    ("out", "vss", 0.5e-12),
    ("xservo_psense", "vcm", 5e-15), ("xservo_psense", "vss", 5e-15),
    ("xservo_nsink", "vcm", 5e-15), ("xservo_nsink", "vdd", 5e-15),
]
ALL_BUT = [("tap", "out", 1e-12)]

# nn's total coupling to each rail, as (net, other, weight, everything but other)
# o1 follows vss one to one, because the second stage's driver holds its vgs, and the 1:14
# output devices pass a fourteenth of their gate node's charge to nn
OUTPUT_RATIO = 14
SUMS = [
    ("nn to vss", 10e-15, [("nn", "vss", 1.0, False), ("nn", "xdda_o1", 1.0, False),
                           ("xservo_nsink", "vss", 1 / OUTPUT_RATIO, True)]),
    ("nn to vdd", 7e-15, [("nn", "vdd", 1.0, False), ("xservo_psense", "vdd", 1 / OUTPUT_RATIO, True)]),
]


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    number, suffix = match.groups()
    return float(number) * SUFFIX.get((suffix or "").lower(), 1.0)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


class Extracted:
    """Capacitors, MOS junctions and MIM area of one flat extracted subcircuit."""

    def __init__(self, text):
        self.capacitors = {}
        self.junctions = {}
        self.mim_um2 = 0.0
        self.nets = set()
        for line in joined_lines(text):
            words = line.split()
            head = words[0].lower()
            if head.startswith("."):
                continue
            positional = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, text_value = word.partition("=")
                    parameters[key.lower()] = text_value
            if head.startswith("c"):
                if len(positional) != 3:
                    raise NetlistError(f"capacitor line '{line}' does not hold two nets and a value")
                self._add(self.capacitors, positional[0], positional[1], value(positional[2]))
            elif head.startswith("x"):
                self._device(line, positional, parameters)
            elif head[0] in "rvilemdq":
                self.nets.update(positional[:2])
            else:
                raise NetlistError(f"line '{line}' is no element that an extracted netlist holds")

    def _add(self, table, first, second, farads):
        self.nets.update((first, second))
        if first != second:
            key = frozenset((first, second))
            table[key] = table.get(key, 0.0) + farads

    def _device(self, line, positional, parameters):
        model = positional[-1] if positional else ""
        try:
            if model in JUNCTION:
                drain, _, source, body = positional[:4]
                per_area, per_edge = JUNCTION[model]
                for net, area, edge in ((drain, "ad", "pd"), (source, "as", "ps")):
                    farads = per_area * value(parameters[area]) + per_edge * value(parameters[edge])
                    self._add(self.junctions, net, body, farads)
            elif model == "cap_cmim":
                self.mim_um2 += value(parameters["w"]) * value(parameters["l"]) * 1e12
                self.nets.update(positional[:2])
            else:
                self.nets.update(positional[:-1])
        except KeyError as missing:
            raise NetlistError(f"device line '{line}' lacks {missing}") from None
        except ValueError as error:
            raise NetlistError(f"device line '{line}': {error}") from None

    def _known(self, net):
        if net not in self.nets:
            raise NetlistError(f"no net '{net}' in the netlist")

    def between(self, first, second):
        """Wiring and junction capacitance between two nets, in farads."""
        self._known(first)
        self._known(second)
        key = frozenset((first, second))
        return self.capacitors.get(key, 0.0), self.junctions.get(key, 0.0)

    def to_all_but(self, net, excluded):
        """Wiring and junction capacitance from net to every net but excluded."""
        self._known(net)
        self._known(excluded)
        sums = []
        for table in (self.capacitors, self.junctions):
            sums.append(sum(farads for key, farads in table.items() if net in key and excluded not in key))
        return tuple(sums)


def read_extracted(path):
    try:
        return Extracted(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from None


def table(extracted):
    rows = []
    for first, second, budget in BUDGETS:
        rows.append((f"{first} to {second}", *extracted.between(first, second), budget))
    for net, excluded, budget in ALL_BUT:
        rows.append((f"{net} to all but {excluded}", *extracted.to_all_but(net, excluded), budget))
    return rows


def sums(extracted):
    """Each sum as (name, wiring, junction, budget, parts), parts as (name, wiring, junction)."""
    result = []
    for name, budget, terms in SUMS:
        parts = []
        for net, other, weight, all_but in terms:
            if all_but:
                wiring, junction = extracted.to_all_but(net, other)
                label = f"{net} to all but {other}"
            else:
                wiring, junction = extracted.between(net, other)
                label = f"{net} to {other}"
            if weight != 1.0:
                label += f" / {round(1 / weight)}"
            parts.append((label, wiring * weight, junction * weight))
        wiring = sum(part[1] for part in parts)
        junction = sum(part[2] for part in parts)
        result.append((f"sum {name}", wiring, junction, budget, parts))
    return result


def line(name, wiring, junction, budget=None):
    text = f"{name:<38}{wiring * 1e15:>11.2f}{junction * 1e15:>13.2f}{(wiring + junction) * 1e15:>10.2f}"
    if budget is None:
        return text
    verdict = "within" if wiring + junction <= budget else "over"
    return text + f"{budget * 1e15:>11.0f}  {verdict}"


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        extracted = read_extracted(argv[1])
        rows = table(extracted)
        totals = sums(extracted)
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2
    print(f"{'nets':<38}{'wiring fF':>11}{'junction fF':>13}{'total fF':>10}{'budget fF':>11}")
    for name, wiring, junction, budget in rows:
        print(line(name, wiring, junction, budget))
    for name, wiring, junction, budget, parts in totals:
        print(line(name, wiring, junction, budget))
        for part, part_wiring, part_junction in parts:
            print(line(f"+ {part}", part_wiring, part_junction))
    print(f"mim_area_um2 = {extracted.mim_um2:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
