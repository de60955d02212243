#!/usr/bin/env python3
import argparse
import math
import re
import sys

from columns import NUMBER, data_lines

CODE_COUNT = 32
TARGET_V = 1.2
CODE = re.compile(r"\d+")


class TrimError(ValueError):
    pass


def read_sweep(path):
    sweep = {}
    for where, fields in data_lines(path, TrimError, "code and VREF in volts"):
        if not CODE.fullmatch(fields[0]):
            raise TrimError(f"{where}: code {fields[0]!r} is not a whole number")
        if not NUMBER.fullmatch(fields[1]):
            raise TrimError(f"{where}: VREF {fields[1]!r} is not a number")
        code, vref = int(fields[0]), float(fields[1])
        if code >= CODE_COUNT:
            raise TrimError(f"{where}: code {code} is outside 0 to {CODE_COUNT - 1}")
        if code in sweep:
            raise TrimError(f"{where}: code {code} appears twice")
        sweep[code] = vref

    missing = [str(code) for code in range(CODE_COUNT) if code not in sweep]
    if missing:
        raise TrimError(f"{path}: codes {', '.join(missing)} missing")
    return sweep


def nearest_code(sweep, target=TARGET_V):
    if not math.isfinite(target):
        raise TrimError(f"target {target!r} is not a number")

    # An exact tie goes to the lower code, whatever the order of the file.
    code = min(sweep, key=lambda candidate: (abs(sweep[candidate] - target), candidate))
    return code, sweep[code]


def pick_code(path, target=TARGET_V):
    return nearest_code(read_sweep(path), target)


def farthest(vrefs, target=TARGET_V):
    if not vrefs:
        raise TrimError("no VREF values to compare")

    # A tie goes to the lower VREF, so the result does not depend on the order.
    return max(vrefs, key=lambda vref: (abs(vref - target), -vref))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the trim code whose VREF is nearest the target.")
    parser.add_argument("sweep", help="file of lines 'code vref_volts', one for each code 0 to 31")
    parser.add_argument("--target", type=float, default=TARGET_V, help="target VREF in volts (default 1.2)")
    options = parser.parse_args(argv)

    try:
        code, vref = pick_code(options.sweep, options.target)
    except TrimError as error:
        print(f"pick_trim: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"vref = {vref:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
