"""Readers for the project's plain text inputs: the two-column sweep files and the placement map."""
import re

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def text_lines(path, error):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.readlines()
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except OSError as failure:
        raise error(f"{path}: cannot read it ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not a text file") from None


def data_lines(path, error, columns):
    lines = text_lines(path, error)
    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        where = f"{path}:{number}"
        fields = text.split()
        if len(fields) != 2:
            raise error(f"{where}: expected two columns, {columns}, found {len(fields)} in {text!r}")
        rows.append((where, fields))

    if not rows:
        raise error(f"{path}: no data lines")
    return rows
