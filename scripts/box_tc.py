#!/usr/bin/env python3
"""Box-method TC in ppm/C, the VREF span over the temperature span, normalised by VREF at 27 C, and the bow
of VREF from the chord through its ends."""
import argparse
import bisect
import math
import sys

from columns import NUMBER, data_lines

REFERENCE_TEMP_C = 27.0
MIN_TEMPS = 3


class TcError(ValueError):
    pass


def read_points(path):
    points = {}
    for where, fields in data_lines(path, TcError, "temperature in C and VREF in volts"):
        for label, field in zip(("temperature", "VREF"), fields):
            if not NUMBER.fullmatch(field):
                raise TcError(f"{where}: {label} {field!r} is not a number")
        temp, vref = float(fields[0]), float(fields[1])
        if temp in points:
            raise TcError(f"{where}: temperature {temp:g} C appears twice")
        points[temp] = vref

    temps = sorted(points)
    return temps, [points[temp] for temp in temps]


def interpolate(temps, vrefs, temp):
    pairs = sorted(zip(temps, vrefs))
    ordered = [point_temp for point_temp, _ in pairs]
    if not ordered[0] <= temp <= ordered[-1]:
        raise TcError(f"{temp:g} C is outside the data, {ordered[0]:g} to {ordered[-1]:g} C")
    index = bisect.bisect_left(ordered, temp)
    if ordered[index] == temp:
        return pairs[index][1]
    (low_temp, low_vref), (high_temp, high_vref) = pairs[index - 1], pairs[index]
    return low_vref + (temp - low_temp) / (high_temp - low_temp) * (high_vref - low_vref)


def box_tc_from_lists(temps, vrefs):
    temps = [float(temp) for temp in temps]
    vrefs = [float(vref) for vref in vrefs]
    if len(temps) != len(vrefs):
        raise TcError(f"{len(temps)} temperatures but {len(vrefs)} VREF values")
    if not all(math.isfinite(value) for value in temps + vrefs):
        raise TcError("temperatures and VREF values must be finite numbers")
    if len(set(temps)) != len(temps):
        raise TcError("a temperature appears twice")
    if len(temps) < MIN_TEMPS:
        raise TcError(f"{len(temps)} temperatures, at least {MIN_TEMPS} needed")

    # Between two readings the reference is interpolated on a straight line.
    vref_27 = interpolate(temps, vrefs, REFERENCE_TEMP_C)
    if vref_27 <= 0:
        raise TcError(f"VREF at {REFERENCE_TEMP_C:g} C is {vref_27:g} V, not positive")
    span_v = max(vrefs) - min(vrefs)
    span_c = max(temps) - min(temps)
    return span_v / (vref_27 * span_c) * 1e6


def bow_from_lists(temps, vrefs):
    """Largest distance of VREF from the straight line through its values at the ends of the range, in volts."""
    temps = [float(temp) for temp in temps]
    vrefs = [float(vref) for vref in vrefs]
    if len(temps) != len(vrefs):
        raise TcError(f"{len(temps)} temperatures but {len(vrefs)} VREF values")
    if not all(math.isfinite(value) for value in temps + vrefs):
        raise TcError("temperatures and VREF values must be finite numbers")
    if len(set(temps)) != len(temps):
        raise TcError("a temperature appears twice")
    if len(temps) < MIN_TEMPS:
        raise TcError(f"{len(temps)} temperatures, at least {MIN_TEMPS} needed")

    pairs = sorted(zip(temps, vrefs))
    (low_temp, low_vref), (high_temp, high_vref) = pairs[0], pairs[-1]
    slope = (high_vref - low_vref) / (high_temp - low_temp)
    return max(abs(vref - (low_vref + slope * (temp - low_temp))) for temp, vref in pairs)


def box_tc(path):
    temps, vrefs = read_points(path)
    try:
        return box_tc_from_lists(temps, vrefs)
    except TcError as error:
        raise TcError(f"{path}: {error}") from None


def bow(path):
    temps, vrefs = read_points(path)
    try:
        return bow_from_lists(temps, vrefs)
    except TcError as error:
        raise TcError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the box-method temperature coefficient of VREF in ppm/C.")
    parser.add_argument("points", help="file of lines 'temp_c vref_volts'")
    options = parser.parse_args(argv)

    try:
        tc_ppm = box_tc(options.points)
        bow_uv = bow(options.points) * 1e6
    except TcError as error:
        print(f"box_tc: {error}", file=sys.stderr)
        return 1

    print(f"tc_ppm = {tc_ppm:.4f}")
    print(f"bow_uv = {bow_uv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
