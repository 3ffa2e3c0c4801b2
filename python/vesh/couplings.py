# Coupling capacitances of an extracted netlist

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from vesh.spice import number_pattern, scaled

# Bias nets named for the device type that they bias, not for a side of the core
NOT_SIDES = ("VB", "VREF")

# a capacitance may end in the unit F
VALUE = number_pattern("f?")


class CouplingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mirror:
    """One coupling of side P against its mirror image on side N."""

    stem: str
    other: str
    p_ff: float
    n_ff: float

    @property
    def ratio(self):
        return self.p_ff / self.n_ff if self.n_ff else float("inf")

    @property
    def mismatch(self):
        """Difference over the larger value, 0 when both are zero."""
        larger = max(self.p_ff, self.n_ff)
        return abs(self.p_ff - self.n_ff) / larger if larger else 0.0


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    return scaled(match)


def logical_lines(text):
    """Yield (line number, fields) with continuation lines joined and comments dropped."""
    current, start = None, 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if current is None:
                raise CouplingError(f"line {number}: continuation with no line before it")
            current += line.lstrip()[1:].split()
            continue
        if current is not None:
            yield start, current
        current, start = line.split(), number
    if current is not None:
        yield start, current


def read_couplings(path):
    """Return {(net, net): fF} summed over every capacitor, names in upper case and sorted."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path} does not exist or is not a file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CouplingError(f"{path} is not a text netlist") from None

    couplings = {}
    for number, fields in logical_lines(text):
        if fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise CouplingError(f"{path}:{number}: capacitor {fields[0]} needs two nets and a value")
        a, b = sorted((fields[1].upper(), fields[2].upper()))
        try:
            value = farads(fields[3])
        except ValueError:
            value = -1.0
        if not 0 <= value < float("inf"):
            raise CouplingError(f"{path}:{number}: {fields[3]!r} is not a capacitance")
        if a == b:
            continue
        couplings[a, b] = couplings.get((a, b), 0.0) + value * 1e15
    if not couplings:
        raise CouplingError(f"{path} holds no coupling capacitor")
    return couplings


def sides(nets):
    """Return the stems that have both a P and an N net, such as YP and YN."""
    stems = set()
    for net in nets:
        stem = net[:-1]
        if net.endswith("P") and stem and f"{stem}N" in nets and stem not in NOT_SIDES:
            stems.add(stem)
    return sorted(stems)


def mirrors(couplings):
    """Return every coupling of a P net with its mirror image on the N side.

    The image of a coupling to a common net is the N net's coupling to that net. A
    coupling between two sided nets maps to the pair on the other sides: YP to XP
    against YN to XN, and the cross coupling YP to XN against YN to XP.
    """
    nets = {net for pair in couplings for net in pair}
    stems = sides(nets)
    sided = {f"{stem}{side}": (stem, side) for stem in stems for side in "PN"}

    def value(a, b):
        return couplings.get(tuple(sorted((a, b))), 0.0)

    result = []
    for stem in stems:
        p, n = f"{stem}P", f"{stem}N"
        for other in sorted(nets - {p, n}):
            if other in sided:
                other_stem, other_side = sided[other]
                # take each pair of sided nets once, from the first stem
                if other_stem < stem or other_side == "N":
                    continue
                image = f"{other_stem}N"
                result.append(Mirror(stem, f"{other_stem}P/{other_stem}N", value(p, other), value(n, image)))
                result.append(Mirror(stem, f"{other_stem}N/{other_stem}P", value(p, image), value(n, other)))
            else:
                result.append(Mirror(stem, other, value(p, other), value(n, other)))
    return [mirror for mirror in result if mirror.p_ff or mirror.n_ff]


def report(couplings, floor_ff=0.0, tolerance=0.1):
    lines = ["couplings (fF)"]
    for (a, b), value in sorted(couplings.items(), key=lambda item: (-item[1], item[0])):
        if value >= floor_ff:
            lines.append(f"  {a:<24} {b:<24} {value:9.3f}")

    stems = sides({net for pair in couplings for net in pair})
    for stem in stems:
        p, n = f"{stem}P", f"{stem}N"
        between = couplings.get(tuple(sorted((p, n))), 0.0)
        lines.append(f"  between sides {p}/{n}: {between:.3f}")

    lines.append("")
    lines.append(f"mirror couplings (fF), P side against N side; * marks a mismatch over {tolerance:.0%}")
    lines.append(f"  {'pair':<12} {'other':<16} {'P':>9} {'N':>9} {'P/N':>7}")
    for mirror in mirrors(couplings):
        if max(mirror.p_ff, mirror.n_ff) < floor_ff:
            continue
        ratio = f"{mirror.ratio:7.3f}" if mirror.n_ff else "    inf"
        mark = " *" if mirror.mismatch > tolerance else ""
        lines.append(f"  {mirror.stem + 'P/' + mirror.stem + 'N':<12} {mirror.other:<16} "
                     f"{mirror.p_ff:9.3f} {mirror.n_ff:9.3f} {ratio}{mark}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vesh.couplings",
                                     description="List the coupling capacitances of an extracted netlist "
                                                 "and compare those of the P and N sides.")
    parser.add_argument("netlist", help="extracted SPICE netlist")
    parser.add_argument("--floor", type=float, default=0.0, help="leave out couplings under this many fF")
    parser.add_argument("--tolerance", type=float, default=0.1, help="mismatch to mark, as a fraction")
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.netlist}", flush=True)
        couplings = read_couplings(args.netlist)
    except CouplingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(report(couplings, args.floor, args.tolerance))
    return 0


if __name__ == "__main__":
    sys.exit(main())
