"""Device area of the schematic blocks, an estimate of their layout before it is drawn.

Usage: python -m nerveband.area NETLIST... prints the area of every subcircuit in um2.
"""
import re
import sys
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$", re.IGNORECASE)
MOS = {"sg13_hv_pmos", "sg13_hv_nmos"}
PLATES = {"rppd", "cap_cmim"}
WIRE_LOADS = {"cparasitic"}


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    number, suffix = match.groups()
    return float(number) * SUFFIX.get((suffix or "").lower(), 1.0)


def read_subcircuits(paths):
    """Instance lines of every subcircuit, as (model, parameters) by subcircuit name."""
    subcircuits = {}
    current = None
    for path in paths:
        for number, line in enumerate(Path(path).read_text().splitlines(), 1):
            line = line.split(";")[0].strip()
            words = line.split()
            if not words or line.startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = subcircuits.setdefault(words[1], [])
            elif words[0].lower() == ".ends":
                current = None
            elif words[0][0].lower() == "x":
                if current is None:
                    raise NetlistError(f"{path}:{number}: instance outside a subcircuit")
                positional = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current.append((positional[-1], parameters, f"{path}:{number}"))
    return subcircuits


def area_um2(subcircuits, name):
    """Gate and diffusion of each MOS, body of each resistor and plate of each capacitor."""
    total = 0.0
    for model, parameters, where in subcircuits[name]:
        try:
            if model in MOS:
                total += (value(parameters["w"]) * value(parameters["l"])
                          + value(parameters["as"]) + value(parameters["ad"]))
            elif model in PLATES:
                total += value(parameters["w"]) * value(parameters["l"])
            elif model in WIRE_LOADS:
                continue
            elif model in subcircuits:
                total += area_um2(subcircuits, model) * 1e-12
            else:
                raise NetlistError(f"{where}: unknown device or subcircuit '{model}'")
        except KeyError as missing:
            raise NetlistError(f"{where}: {model} lacks {missing}") from None
    return total * 1e12


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        subcircuits = read_subcircuits(argv[1:])
        areas = {name: area_um2(subcircuits, name) for name in subcircuits}
    except (NetlistError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    for name, area in areas.items():
        print(f"{name}_area_um2 = {area:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
