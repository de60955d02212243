#!/usr/bin/env python3
import argparse
import math
import re
import sys
from dataclasses import dataclass
from fractions import Fraction

from columns import text_lines

SECTIONS = ("transistors", "array", "units", "resistors", "rows")
DUMMY = "-"
EMPTY = "."  # a place left open
DEVICES = ("rppd", "rhigh", "rsil")
PARTS = ("R1", "RE")
STEP_LIMIT = 1.0  # resistor centroid offsets allowed, in grid steps
SITE = 2  # a transistor site is SITE x SITE units
TOKEN = re.compile(r"[A-Za-z0-9_.]+")
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)")
HEADER = re.compile(r"\[(\w+)\]")


class MapError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    string: str
    collector: str
    base: str
    emitter: str


@dataclass(frozen=True)
class Resistor:
    string: str
    device: str
    w_um: float
    l_um: float
    first: str
    last: str
    part: str


@dataclass
class PlacementMap:
    transistors: dict
    array: list
    resistors: dict
    rows: list


# READING
def section_lines(path):
    lines = text_lines(path, MapError)

    sections = {}
    current = None
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        where = f"{path}:{number}"
        header = HEADER.fullmatch(text)
        if header:
            current = header.group(1)
            if current not in SECTIONS:
                raise MapError(f"{where}: unknown section [{current}]")
            if current in sections:
                raise MapError(f"{where}: section [{current}] appears twice")
            sections[current] = []
            continue
        if current is None:
            raise MapError(f"{where}: {text!r} stands before the first section")
        fields = text.split()
        for field in fields:
            if not TOKEN.fullmatch(field) and field not in (DUMMY, EMPTY):
                raise MapError(f"{where}: {field!r} is not a name, key or number")
        sections[current].append((where, fields))

    for name in SECTIONS:
        if not sections.get(name):
            raise MapError(f"{path}: section [{name}] is missing or empty")
    return sections


def length(where, label, field):
    if not NUMBER.fullmatch(field) or float(field) <= 0:
        raise MapError(f"{where}: {label} {field!r} is not a positive length in um")
    return float(field)


def read_table(lines, columns, build):
    table = {}
    strings = set()
    for where, fields in lines:
        if len(fields) != columns:
            raise MapError(f"{where}: expected {columns} columns, found {len(fields)}")
        key = fields[0]
        if key in table:
            raise MapError(f"{where}: key {key!r} appears twice")
        entry = build(where, fields[1:])
        string = getattr(entry, "string", key)
        if string in strings:
            raise MapError(f"{where}: string {string} appears twice")
        strings.add(string)
        table[key] = entry
    return table


def transistor_entry(where, fields):
    return Transistor(*fields)


def unit_entry(where, fields):
    device, w_field, l_field = fields
    if device not in DEVICES:
        raise MapError(f"{where}: device {device!r} is not one of {', '.join(DEVICES)}")
    return (device, length(where, "w", w_field), length(where, "l", l_field))


def resistor_entry(units):
    def build(where, fields):
        string, unit, first, last, part = fields
        if unit not in units:
            raise MapError(f"{where}: unit {unit!r} is not in [units]")
        if part not in PARTS:
            raise MapError(f"{where}: part {part!r} is not one of {', '.join(PARTS)}")
        return Resistor(string, *units[unit], first, last, part)

    return build


def read_grid(lines, keys, section):
    grid = []
    for where, fields in lines:
        for field in fields:
            if field not in (DUMMY, EMPTY) and field not in keys:
                raise MapError(f"{where}: key {field!r} is not in [{section}]")
        grid.append((where, fields))
    return grid


def read_map(path):
    sections = section_lines(path)
    transistors = read_table(sections["transistors"], 5, transistor_entry)
    units = read_table(sections["units"], 4, unit_entry)
    resistors = read_table(sections["resistors"], 6, resistor_entry(units))
    if DUMMY not in transistors:
        raise MapError(f"{path}: [transistors] has no dummy entry ({DUMMY})")
    if EMPTY in transistors or EMPTY in resistors:
        raise MapError(f"{path}: {EMPTY} marks an open place and cannot be a key")
    if DUMMY in resistors:
        raise MapError(f"{path}: a resistor dummy ({DUMMY}) takes its neighbour's size and has no entry")

    array = read_grid(sections["array"], transistors, "transistors")
    width = len(array[0][1])
    for where, fields in array:
        if len(fields) != width:
            raise MapError(f"{where}: {len(fields)} units, the first array row has {width}")
    if width < 3 or len(array) < 3:
        raise MapError(f"{path}: the array is {len(array)} x {width}, at least 3 x 3 needed")

    rows = read_grid(sections["rows"], resistors, "resistors")
    for where, fields in rows:
        units = [resistors[key] for key in fields if key not in (DUMMY, EMPTY)]
        if not units:
            raise MapError(f"{where}: a row of dummies only")
        kinds = {(unit.device, unit.w_um) for unit in units}
        if len(kinds) > 1:
            raise MapError(f"{where}: one row holds one device at one width, found {sorted(kinds)}")

    return PlacementMap(
        transistors, [fields for _, fields in array], resistors, [fields for _, fields in rows]
    )


# CHECKS
def centroid(points):
    points = list(points)
    return (
        Fraction(sum(x for x, _ in points), len(points)),
        Fraction(sum(y for _, y in points), len(points)),
    )


def distance(first, second):
    return math.hypot(first[0] - second[0], first[1] - second[1])


def transistor_positions(placement):
    positions = {}
    for row, keys in enumerate(placement.array):
        for column, key in enumerate(keys):
            if key not in (DUMMY, EMPTY):
                positions.setdefault(placement.transistors[key].string, []).append((column, row))
    return positions


def transistor_offsets(placement):
    positions = transistor_positions(placement)
    strings = sorted(positions)
    return {
        (first, second): distance(centroid(positions[first]), centroid(positions[second]))
        for index, first in enumerate(strings)
        for second in strings[index + 1 :]
    }


# The active array inside the dummy ring is cut into sites. The smallest string must fill the
# centre site alone, and every other site must hold one string only.
def site_problems(placement):
    rows = [keys[1:-1] for keys in placement.array[1:-1]]
    height, width = len(rows), len(rows[0]) if rows else 0
    across, down = width // SITE, height // SITE
    if height % SITE or width % SITE or across % 2 == 0 or down % 2 == 0:
        return [f"the active array is {height} x {width} units, not an odd number of {SITE} x {SITE} sites each way"]

    found = []
    owner = {}
    for site_row in range(down):
        for site_column in range(across):
            top, left = 1 + site_row * SITE, 1 + site_column * SITE
            keys = {rows[top - 1 + i][left - 1 + j] for i in range(SITE) for j in range(SITE)}
            where = f"site at rows {top}-{top + SITE - 1}, columns {left}-{left + SITE - 1}"
            if keys & {DUMMY, EMPTY}:
                found.append(f"{where} holds a dummy or an open place")
                continue
            names = sorted({placement.transistors[key].string for key in keys})
            if len(names) > 1:
                found.append(f"{where} mixes {' and '.join(names)}")
            else:
                owner[(site_row, site_column)] = names[0]

    sizes = {string: len(points) for string, points in transistor_positions(placement).items()}
    if not sizes:
        return found
    smallest = min(sizes, key=sizes.get)
    centre = (down // 2, across // 2)
    if owner.get(centre) != smallest or sizes[smallest] != SITE * SITE:
        top, left = 1 + centre[0] * SITE, 1 + centre[1] * SITE
        found.append(
            f"{smallest} is not exactly the centre site (rows {top}-{top + SITE - 1}, columns {left}-{left + SITE - 1})"
        )
    return found


def resistor_groups(placement):
    groups = {}
    for row, keys in enumerate(placement.rows):
        for slot, key in enumerate(keys):
            if key in (DUMMY, EMPTY):
                continue
            unit = placement.resistors[key]
            size = (unit.device, unit.w_um, unit.l_um)
            groups.setdefault((row, size), {}).setdefault(unit.part, []).append((slot, 0))
    return groups


def resistor_offsets(placement):
    return {
        place: distance(*(centroid(parts[part]) for part in PARTS))
        for place, parts in resistor_groups(placement).items()
        if len(parts) == len(PARTS)
    }


# A size that both parts use must have both in every row that holds it, or R1 and RE would not track.
def lone_parts(placement):
    groups = resistor_groups(placement)
    parts_of_size = {}
    for (_, size), parts in groups.items():
        parts_of_size.setdefault(size, set()).update(parts)
    shared = {size for size, parts in parts_of_size.items() if len(parts) == len(PARTS)}
    return [(row, size) for (row, size), parts in groups.items() if size in shared and len(parts) < len(PARTS)]


# A share of RE in a device that R1 does not use has no R1 unit to match. It must stand directly
# above or below the interleaved row of the RE string that it continues, so that both share one temperature.
def loose_shares(placement):
    r1_devices = {unit.device for unit in placement.resistors.values() if unit.part == "R1"}
    interleaved = {row for (row, _), parts in resistor_groups(placement).items() if len(parts) == len(PARTS)}

    found = []
    for row, keys in enumerate(placement.rows):
        shares = {placement.resistors[key] for key in keys if key not in (DUMMY, EMPTY)}
        for share in sorted(shares, key=lambda unit: unit.string):
            if share.part != "RE" or share.device in r1_devices:
                continue
            beside = [
                placement.resistors[key]
                for other in (row - 1, row + 1)
                if other in interleaved
                for key in placement.rows[other]
                if key not in (DUMMY, EMPTY)
            ]
            nets = {share.first, share.last}
            if not any(unit.part == "RE" and nets & {unit.first, unit.last} for unit in beside):
                found.append((row, (share.device, share.w_um, share.l_um)))
    return found


def open_sides(placement):
    array = placement.array
    sides = {
        "array top": array[0],
        "array bottom": array[-1],
        "array left": [keys[0] for keys in array],
        "array right": [keys[-1] for keys in array],
    }
    found = [side for side, keys in sides.items() if any(key != DUMMY for key in keys)]
    for row, keys in enumerate(placement.rows):
        for side, key in (("left", keys[0]), ("right", keys[-1])):
            if key != DUMMY:
                found.append(f"resistor row {row} {side}")
    return found


def problems(placement):
    found = site_problems(placement)
    positions = transistor_positions(placement)
    for (first, second), offset in transistor_offsets(placement).items():
        if centroid(positions[first]) != centroid(positions[second]):
            found.append(f"{first} and {second} centroids are {offset:.2f} grid steps apart")
    for (row, size), offset in resistor_offsets(placement).items():
        if offset > STEP_LIMIT:
            device, w_um, l_um = size
            found.append(
                f"resistor row {row}: R1 and RE centroids of {device} {w_um:g} x {l_um:g} um are {offset:.2f} grid steps apart"
            )
    for row, (device, w_um, l_um) in lone_parts(placement):
        found.append(f"resistor row {row}: {device} {w_um:g} x {l_um:g} um units of one part only, not interleaved")
    for row, (device, w_um, l_um) in loose_shares(placement):
        found.append(
            f"resistor row {row}: {device} {w_um:g} x {l_um:g} um units of RE are not beside the interleaved row they continue"
        )
    found += [f"{side} is not closed by dummies" for side in open_sides(placement)]
    return found


# TCL DATA
def tcl_list(items):
    return "{" + " ".join(items) + "}"


def tcl_text(placement):
    transistors = " ".join(
        f"{key} {tcl_list([entry.string, entry.collector, entry.base, entry.emitter])}"
        for key, entry in placement.transistors.items()
    )
    resistors = " ".join(
        f"{key} {tcl_list([entry.string, entry.device, f'{entry.w_um:g}', f'{entry.l_um:g}', entry.first, entry.last, entry.part])}"
        for key, entry in placement.resistors.items()
    )
    lines = [
        f"set transistor_keys [dict create {transistors}]",
        "set array_rows " + tcl_list(tcl_list(keys) for keys in placement.array),
        f"set resistor_keys [dict create {resistors}]",
        "set resistor_rows " + tcl_list(tcl_list(keys) for keys in placement.rows),
    ]
    return "".join(line + "\n" for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the core placement map and write it out for Magic.")
    parser.add_argument("map")
    parser.add_argument("--tcl", help="write the map as Tcl variables to this file")
    arguments = parser.parse_args(argv)

    try:
        placement = read_map(arguments.map)
    except MapError as failure:
        print(f"placement: {failure}", file=sys.stderr)
        return 2
    found = problems(placement)
    for problem in found:
        print(f"placement: {problem}", file=sys.stderr)
    if found:
        return 1

    if arguments.tcl:
        with open(arguments.tcl, "w", encoding="utf-8") as handle:
            handle.write(tcl_text(placement))
    return 0


if __name__ == "__main__":
    sys.exit(main())
