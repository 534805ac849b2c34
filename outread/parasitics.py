import collections
import re
import sys
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
FEMTO = 1e-15
HEADER = ("* written by python3 -m outread.parasitics from Magic's extraction: every wire capacitor is scaled by "
          "cap_cpara, the cap corner factor of the kit's cparasitic\n")

# signoff takes a wire of the project's own extraction only from an element named C, and ngspice
# runs cparasitic only as a subcircuit (X), so each capacitor is a plain C with the factor that
# cparasitic itself applies
CORNER_FACTOR = "m={cap_cpara}"


class ParasiticsError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnum])?f?", text.strip().lower())
    if not match:
        raise ParasiticsError(f"{text!r} is not a capacitance")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix == "meg":
        return value * 1e6
    return value * SCALE.get(suffix, 1.0)


def capacitor(fields):
    """(node, node, farads) of a plain C line or of a cparasitic instance, else None."""
    name = fields[0].lower()
    if name.startswith("c") and len(fields) >= 4:
        if any("=" in field and not field.lower().startswith("m=") for field in fields[3:]):
            raise ParasiticsError(f"{fields[0]}: unread capacitor parameters")
        return fields[1], fields[2], farads(fields[3])
    if name.startswith("x") and len(fields) >= 5 and fields[3].lower() == "cparasitic":
        values = [field[2:] for field in fields[4:] if field.lower().startswith("c=")]
        if len(values) != 1:
            raise ParasiticsError(f"{fields[0]}: a cparasitic without one c=")
        return fields[1], fields[2], farads(values[0])
    return None


def lines_of(path):
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path} does not exist: run make pex")
    return path.read_text().splitlines()


def convert(text):
    """Magic's flat netlist with the cap corner factor on every C line."""
    out, count, ends = [HEADER.rstrip("\n")], 0, 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "cC":
            found = capacitor(fields)
            if found is None:
                raise ParasiticsError(f"unread capacitor line: {line}")
            first, second, value = found
            out.append(f"{fields[0]} {first} {second} {value / FEMTO:.6g}f {CORNER_FACTOR}")
            count += 1
            continue
        if fields and fields[0].lower() == ".ends":
            ends += 1
        out.append(line)
    if not count:
        raise ParasiticsError("no capacitor in the extraction")
    if ends != 1:
        raise ParasiticsError(f"expected one subcircuit, found {ends}")
    return "\n".join(out) + "\n"


class Capacitance:
    """Capacitors of one extracted netlist, summed by pair of nets, in fF."""

    def __init__(self, path):
        self.path = Path(path)
        self.pairs = collections.Counter()
        for line in lines_of(path):
            fields = line.split()
            if not fields:
                continue
            found = capacitor(fields)
            if found is not None:
                first, second, value = found
                self.pairs[frozenset((first.lower(), second.lower()))] += value / FEMTO
        if not self.pairs:
            raise ParasiticsError(f"{self.path} holds no capacitor")

    def total(self, net):
        """Every capacitor on the net, whatever the other terminal."""
        net = net.lower()
        found = [value for pair, value in self.pairs.items() if net in pair]
        if not found:
            raise ParasiticsError(f"{self.path} has no capacitor on {net}")
        return sum(found)

    def between(self, first, second):
        return self.pairs.get(frozenset((first.lower(), second.lower())), 0.0)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m outread.parasitics MAGIC_NETLIST OUTPUT", file=sys.stderr)
        return 2
    source, target = (Path(argument) for argument in arguments)
    try:
        text = convert("\n".join(lines_of(source)))
    except ParasiticsError as error:
        print(f"parasitics: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
