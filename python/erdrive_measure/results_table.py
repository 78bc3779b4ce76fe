import csv
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
VIEWS = {"schematic": "S", "layout": "E", "model": "M"}


def read_values(path):
    """Rows of a sign-off run's values.csv as {row: {corner: (value, unit, view)}}.

    A mismatch sample's corner reads like 'tt, 3sigma of 30 samples'; its corner name is
    kept. A missing file, a missing column or a value that is not a number fails.
    """
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    table = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise ValueError(f"{path}: the columns {sorted(needed)} are not all there")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            corner = line["where"].split(",")[0].strip()
            view = line["netlist"].strip()
            if view not in VIEWS:
                raise ValueError(f"{path}:{number}: unknown netlist {view!r}")
            table.setdefault(line["row"], {})[corner] = (value, line["unit"], view)
    if not table:
        raise ValueError(f"{path} holds no rows")
    return table


def markdown(table, rows=None):
    """A markdown table of rows against the four corners, each figure marked with its view."""
    names = list(rows) if rows is not None else list(table)
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError(f"no figures for {', '.join(missing)}")
    lines = ["| row | unit | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for name in names:
        cells, units = [], set()
        for corner in CORNERS:
            if corner in table[name]:
                value, unit, view = table[name][corner]
                units.add(unit)
                cells.append(f"{value:.4g} {VIEWS[view]}")
            else:
                cells.append("")
        lines.append(f"| {name} | {' '.join(sorted(u for u in units if u))} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
