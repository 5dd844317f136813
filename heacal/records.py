"""Records gathered from signoff runs."""

import argparse
import csv
import re
import sys
from pathlib import Path

WHERE = re.compile(r"^(?P<corner>\w+)(?: vdd=(?P<vdd>[\d.]+))?$")


def read_values(path, row):
    """(corner, vdd or None, value) of each run of one row in a signoff values.csv."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a table of row, where and value")
        found = []
        for line in reader:
            if line["row"] != row:
                continue
            match = WHERE.match(line["where"])
            if not match:
                raise ValueError(f"{path}: cannot read where {line['where']!r}")
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: {row} at {line['where']} has no value ({line['value']!r})") from None
            found.append((match.group("corner"), match.group("vdd"), value))
    if not found:
        raise ValueError(f"{path}: no value of {row}")
    return found


RUN = re.compile(r"^(?P<corner>[a-z]+)_vdd_(?P<vdd>[\d.]+)$")
SNDR = re.compile(r"^sndr_db = (\S+)$", re.MULTILINE)


def supply(output, folder):
    """SNDR of each model run of a supply sweep, from its own log; a run that gave none is kept as failed."""
    runs = sorted((Path(folder) / "spec" / "model").glob("*_vdd_*"))
    if not runs:
        raise ValueError(f"{folder}: no model run of a supply sweep")
    rows, failed = [], 0
    for run in runs:
        match = RUN.match(run.name)
        if not match:
            raise ValueError(f"{run}: cannot read the corner and supply from the folder name")
        log = run / "command.log"
        found = SNDR.findall(log.read_text()) if log.is_file() else []
        if found:
            rows.append((match.group("corner"), match.group("vdd"), f"{float(found[-1]):.3f}", "ran"))
        else:
            rows.append((match.group("corner"), match.group("vdd"), "", "failed"))
            failed += 1
            print(f"{run.name}: no SNDR, see {log}")
    write(output, ("corner", "vdd_v", "sndr_db", "status"), rows)
    if failed:
        raise ValueError(f"{failed} of {len(runs)} runs gave no SNDR")


def merge(output, inputs):
    """Concatenate CSV files that share one header."""
    header, rows = None, []
    for path in inputs:
        with open(path, newline="") as handle:
            table = list(csv.reader(handle))
        if not table:
            raise ValueError(f"{path}: empty")
        if header is not None and table[0] != header:
            raise ValueError(f"{path}: header {table[0]} differs from {header}")
        header = table[0]
        rows += table[1:]
    write(output, header, rows)


def write(output, header, rows):
    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {output}: {len(rows)} rows")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("supply", "merge"))
    parser.add_argument("output")
    parser.add_argument("inputs", nargs="+")
    args = parser.parse_args(argv)
    if args.record == "supply":
        if len(args.inputs) != 1:
            raise ValueError("a supply record reads one sweep folder")
        supply(args.output, args.inputs[0])
    else:
        merge(args.output, args.inputs)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
