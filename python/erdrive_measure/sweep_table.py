import csv
import math
from pathlib import Path

CODE_FIELDS = ["code", "ss_estimate_db", "settle_ns", "ss_db", "ss_repeat_db", "dev6_db",
               "dev8_db", "flat6_db", "top_dbm", "reason"]
NUMBER_FIELDS = CODE_FIELDS[1:-1]
MAIN_FIELDS = ["ss_db", "dev6_db", "dev8_db", "flat6_db"]


def write_code_rows(path, rows):
    """Write one corner's rows, one a code, with empty cells for figures not measured."""
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CODE_FIELDS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            unknown = set(row) - set(CODE_FIELDS)
            if unknown:
                raise ValueError(f"unknown fields {sorted(unknown)}")
            cells = {"code": int(row["code"]), "reason": row.get("reason") or ""}
            for name in NUMBER_FIELDS:
                value = row.get(name)
                cells[name] = "" if value is None else f"{value:.4f}"
            writer.writerow(cells)


def read_code_rows(path):
    """Rows written by write_code_rows, with None for an empty figure.

    A missing file, a wrong header, a code given twice, a cell that is not a number, or a
    main figure left empty without a reason fails.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != CODE_FIELDS:
        raise ValueError(f"{path}: header {reader.fieldnames} is not {CODE_FIELDS}")
    rows, codes = [], set()
    for number, cells in enumerate(reader, 2):
        if None in cells or None in cells.values():
            raise ValueError(f"{path}:{number}: wrong number of cells")
        try:
            row = {"code": int(cells["code"]), "reason": cells["reason"]}
            for name in NUMBER_FIELDS:
                row[name] = float(cells[name]) if cells[name] != "" else None
        except ValueError:
            raise ValueError(f"{path}:{number}: a cell is not a number") from None
        if any(value is not None and not math.isfinite(value)
               for value in (row[name] for name in NUMBER_FIELDS)):
            raise ValueError(f"{path}:{number}: a figure is not finite")
        if not row["reason"] and any(row[name] is None for name in MAIN_FIELDS):
            raise ValueError(f"{path}:{number}: a figure is empty and no reason is given")
        if not 0 <= row["code"] <= 31 or row["code"] in codes:
            raise ValueError(f"{path}:{number}: code {row['code']} is out of range or repeated")
        codes.add(row["code"])
        rows.append(row)
    return rows
