# Block characterisation runs for the behavioural model

import re
from pathlib import Path

from vesh.ngspice import SimulationError
from vesh.ngspice import run_deck as run_ngspice

# A leaf cell's own netlist, which the run replaces with the netlist that signoff gives.
LEAF_INCLUDE = re.compile(r"^\s*\.include\s+\.\./netlist/(\w+)\.spice\s*$", re.IGNORECASE)
OTHER_INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)
STOPPED_LINE = re.compile(r"timestep too small|singular matrix", re.IGNORECASE)
DONE_LINE = re.compile(r"^Note: Simulation executed from \.control section|^ngspice-\d+ done", re.IGNORECASE)


class CharacterisationError(RuntimeError):
    pass


def rewrite_deck(template, header, netlist, cells):
    """Return a deck's text with its leaf cells and models taken from signoff's files."""
    template = Path(template)
    if not template.is_file():
        raise CharacterisationError(f"deck {template} not found")
    lines = template.read_text().splitlines()
    if not lines or lines[0].lstrip().startswith("."):
        raise CharacterisationError(f"deck {template} has no title line")

    # title, then the corner's models and the cells under test
    out = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    found = set()
    for line in lines[1:]:
        leaf = LEAF_INCLUDE.match(line)
        if leaf and leaf.group(1) in cells:
            found.add(leaf.group(1))
            continue
        other = OTHER_INCLUDE.match(line)
        if other:
            path = (template.parent / other.group(2)).resolve()
            if not path.is_file():
                raise CharacterisationError(f"deck {template} includes {other.group(2)}, which is not found")
            out.append(f"{other.group(1)}{path}")
            continue
        out.append(line)
    return "\n".join(out) + "\n", sorted(found)


def run_deck(text, folder, name):
    """Run one deck in batch mode and return its log, failing on any simulator error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)

    # The transistor runs take minutes under load, so they run to their end with no time limit.
    try:
        output = run_ngspice(deck, folder, timeout=None)
    except SimulationError as error:
        raise CharacterisationError(f"{name}: {error}") from None

    # stricter than a sweep: a stopped transient or an unfinished control section fails too
    log = deck.with_suffix(".log")
    stopped = [line.strip() for line in output.splitlines() if STOPPED_LINE.search(line)]
    if stopped:
        raise CharacterisationError(f"{name}: {stopped[0]}; see {log}")
    if not any(DONE_LINE.search(line) for line in output.splitlines()):
        raise CharacterisationError(f"{name}: the control section did not run to its end; see {log}")
    return output


def records(log, tag, fields, count=None, source="log"):
    """Return the numeric rows that a deck echoed as 'TAG v1 v2 ...' lines."""
    rows = []
    for number, line in enumerate(log.splitlines(), start=1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise CharacterisationError(f"{source} line {number}: expected {fields} values after {tag}: {line.strip()!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise CharacterisationError(f"{source} line {number}: not numeric: {line.strip()!r}") from None
        if any(value != value or abs(value) == float("inf") for value in values):
            raise CharacterisationError(f"{source} line {number}: not finite: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise CharacterisationError(f"{source} holds no {tag} lines")
    if count is not None and len(rows) != count:
        raise CharacterisationError(f"{source} holds {len(rows)} {tag} lines, expected {count}")
    return rows


def figure(log, name, source="log"):
    """Return the value that a deck echoed as 'NAME = value', once."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = [match.group(1) for match in map(pattern.match, log.splitlines()) if match]
    if len(values) != 1:
        raise CharacterisationError(f"{source} holds {len(values)} values of {name}, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise CharacterisationError(f"{source}: {name} is not numeric: {values[0]!r}") from None
    if value != value or abs(value) == float("inf"):
        raise CharacterisationError(f"{source}: {name} is not finite")
    return value
