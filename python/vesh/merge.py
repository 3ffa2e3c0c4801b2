# Parallel finger merge of an extracted netlist

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from vesh.spice import number_pattern, scaled

# kit MOS subcircuits, d g s b
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)

# any unit letters may follow the scale suffix
NUMBER = number_pattern("[a-z]*")

JUNCTION = ("as", "ad", "ps", "pd")

# The kit's subcircuit computes its own junction geometry when as is zero, and then ignores
# ad, ps and pd as well, so such a device is never merged (a sum would change its geometry).
KIT_DEFAULT_AS = 1e-50


class MergeError(ValueError):
    pass


def number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"{where}: {text!r} is not a number")
    return scaled(match)


def spice_number(value, unit):
    scale = {"u": 1e-6, "p": 1e-12}[unit]
    return f"{value / scale:.9g}{unit}"


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    values: dict
    others: dict = field(default_factory=dict)
    text: str = ""

    @property
    def fingers(self):
        return self.values.get("ng", 1.0)

    @property
    def multiplier(self):
        return self.values.get("m", 1.0)

    def key(self, fingers=False):
        finger_um = round(self.values["w"] / self.fingers * 1e6, 6)
        length_um = round(self.values["l"] * 1e6, 6)
        terminals = (self.gate, self.bulk, tuple(sorted((self.drain, self.source))))
        shape = (length_um, finger_um) if fingers else (length_um, finger_um, self.fingers)
        return (self.model.lower(), terminals, shape, tuple(sorted(self.others.items())))

    def mergeable(self):
        if self.values.get("as", 0.0) <= KIT_DEFAULT_AS:
            return False

        # The model clips each finger's STI edge (perimeter less width) at zero, which a sum would not.
        width = self.values["w"]
        return all(self.values.get(name, width) >= width for name in ("ps", "pd"))

    def oriented(self, drain, source):
        """Junction values with the drain on net drain, swapping sides for a reversed finger."""
        junction = {name: self.values.get(name, 0.0) for name in JUNCTION}
        if (self.drain, self.source) == (drain, source) or self.drain == self.source:
            return junction
        return {"as": junction["ad"], "ad": junction["as"], "ps": junction["pd"], "pd": junction["ps"]}

    def line(self):
        words = [self.name, self.drain, self.gate, self.source, self.bulk, self.model]
        for name in ("ad", "pd", "as", "ps"):
            if name in self.values:
                words.append(f"{name}={spice_number(self.values[name], 'p' if name in ('as', 'ad') else 'u')}")
        words.append(f"w={spice_number(self.values['w'], 'u')}")
        words.append(f"l={spice_number(self.values['l'], 'u')}")
        for name in ("ng", "m"):
            if self.values.get(name, 1.0) != 1.0:
                words.append(f"{name}={self.values[name]:g}")
        words += [f"{name}={value}" for name, value in self.others.items()]
        return " ".join(words)


def logical_lines(text):
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise MergeError(f"line {line_number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((line_number, raw.rstrip()))
    return lines


def parse_transistor(words, where):
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise MergeError(f"{where}: a transistor needs four nets and a model before its parameters")
    values, others = {}, {}
    for word in words[6:]:
        name, sign, value = word.partition("=")
        if not sign or not name or not value:
            raise MergeError(f"{where}: {word!r} is not a parameter")
        name = name.lower()
        if name in ("w", "l", "ng", "m") + JUNCTION:
            values[name] = number(value, where)
        else:
            others[name] = value
    for name in ("w", "l"):
        if values.get(name, 0.0) <= 0.0:
            raise MergeError(f"{where}: {words[0]} has no positive {name}")
    for name in ("ng", "m"):
        count = values.get(name, 1.0)
        if count < 1.0 or count != int(count):
            raise MergeError(f"{where}: {words[0]} has {name}={count:g}, not a whole number")
    return Transistor(words[0], *words[1:5], words[5], values, others, " ".join(words))


def merge_group(members, fingers=False):
    """Return one transistor for parallel members, with m = their count, or with ng when fingers is set.

    The kit's model card divides the outer fringe capacitance (cfrw) by ng, so ng fingers carry
    1/ng of the gate fringe of as many single-finger devices. Only m copies simulate exactly as
    the extracted fingers do.
    """
    first = members[0]
    copies = sum(member.multiplier for member in members)
    totals = {name: 0.0 for name in JUNCTION}
    for member in members:
        for name, value in member.oriented(first.drain, first.source).items():
            totals[name] += member.multiplier * value

    # Junction values are per instance, so m copies share the total evenly.
    if fingers:
        values = {"w": sum(member.multiplier * member.values["w"] for member in members),
                  "ng": sum(member.multiplier * member.fingers for member in members),
                  **totals}
    else:
        values = {"w": first.values["w"], "ng": first.fingers, "m": copies,
                  **{name: total / copies for name, total in totals.items()}}
    values["l"] = first.values["l"]
    return Transistor(first.name, first.drain, first.gate, first.source, first.bulk, first.model, values, dict(first.others))


def merge_text(text, fingers=False):
    """Return the merged netlist and the transistor counts before and after."""
    lines = logical_lines(text)
    subckts = sum(1 for _, line in lines if line.lower().startswith(".subckt"))
    ends = sum(1 for _, line in lines if line.lower().startswith(".ends"))
    if subckts == 0 or subckts != ends:
        raise MergeError(f"expected matching .subckt and .ends lines, found {subckts} and {ends}")

    # read the transistors, keeping every other line in place
    entries = []
    groups = {}
    for line_number, line in lines:
        words = line.split()
        if words and words[0][0] in "xX" and len(words) >= 6 and MOS_MODEL.match(words[5]):
            device = parse_transistor(words, f"line {line_number}")
            key = device.key(fingers) if device.mergeable() else ("alone", line_number)
            if key not in groups:
                groups[key] = []
                entries.append(("group", key))
            groups[key].append(device)
        elif words and words[0][0] in "xXmM" and any(MOS_MODEL.match(word) for word in words[1:6]):
            raise MergeError(f"line {line_number}: transistor {words[0]} is not written as NAME D G S B MODEL")
        else:
            entries.append(("line", line))

    # write each group as one transistor where its first finger stood
    out = [entries.pop(0)[1]] if entries and entries[0][0] == "line" and entries[0][1].startswith("*") else []
    out.append(f"* parallel devices merged into {'multi-finger devices' if fingers else 'm copies'} by vesh.merge")
    for kind, item in entries:
        if kind == "line":
            out.append(item)
        elif len(groups[item]) == 1:
            out.append(groups[item][0].text)
        else:
            out.append(merge_group(groups[item], fingers).line())
    before = sum(len(members) for members in groups.values())
    return "\n".join(out) + "\n", before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist into multi-finger transistors")
    parser.add_argument("netlist", type=Path, help="flat extracted netlist")
    parser.add_argument("out", type=Path, help="merged netlist to write")
    parser.add_argument("--fingers", action="store_true",
                        help="write ng = count and w = total in place of m = count (moves the kit's outer fringe capacitance)")
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise MergeError(f"{args.netlist}: no such file")
        text, before, after = merge_text(args.netlist.read_text(), args.fingers)
    except (MergeError, UnicodeDecodeError) as error:
        sys.exit(f"error: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"merged {before} transistors into {after}, wrote {args.out}")


if __name__ == "__main__":
    main()
