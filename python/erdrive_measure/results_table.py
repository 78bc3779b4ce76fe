import csv
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
VIEWS = {"schematic": "S", "layout": "E", "configured": "E", "model": "M"}


def read_values(path):
    """Rows of a sign-off run's values.csv as {row: {corner: (values, unit, view)}}.

    A mismatch row's corner reads like 'tt, 3sigma of 30 samples' and has two lines, the
    bounds below and above the mean, so every corner keeps its values in the file's order.
    A missing file, a missing column or a value that is not a number fails.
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
            corners = table.setdefault(line["row"], {})
            values = corners[corner][0] if corner in corners else ()
            corners[corner] = (values + (value,), line["unit"], view)
    if not table:
        raise ValueError(f"{path} holds no rows")
    return table


def spec_entries(paths):
    """(path, entry) for each [[spec]] entry of configuration files, in order.

    A file that is missing or not TOML fails.
    """
    for path in paths:
        path = Path(path)
        if not path.exists():
            raise ValueError(f"{path} is missing")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
        for spec in data.get("spec", []):
            yield path, spec


def read_limits(paths):
    """{row: 'at least A, at most B'} from the [[spec]] entries of configuration files.

    A file that is missing or not TOML fails, and so does a row named twice with other bounds.
    """
    limits = {}
    for path, spec in spec_entries(paths):
        words = []
        if "min" in spec:
            words.append(f"at least {spec['min']:g}")
        if "max" in spec:
            words.append(f"at most {spec['max']:g}")
        text = ", ".join(words)
        if spec["name"] in limits and limits[spec["name"]] != text:
            raise ValueError(f"{path}: row {spec['name']} has two sets of bounds")
        limits[spec["name"]] = text
    return limits


def markdown(table, rows=None, limits=None, marks=None):
    """A markdown table of rows against the four corners, each figure marked with its view,
    or with the mark that marks gives its row."""
    names = list(rows) if rows is not None else list(table)
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError(f"no figures for {', '.join(missing)}")
    head = "| row | unit | " + " | ".join(CORNERS) + " |"
    rule = "|---|---|" + "---|" * len(CORNERS)
    if limits is not None:
        head += " limit |"
        rule += "---|"
    lines = [head, rule]
    for name in names:
        cells, units = [], set()
        for corner in CORNERS:
            if corner in table[name]:
                values, unit, view = table[name][corner]
                units.add(unit)
                mark = (marks or {}).get(name) or VIEWS[view]
                cells.append(", ".join(f"{value:.4g}" for value in values) + f" {mark}")
            else:
                cells.append("")
        line = f"| {name} | {' '.join(sorted(u for u in units if u))} | " + " | ".join(cells) + " |"
        if limits is not None:
            line += f" {limits.get(name, '')} |"
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_benches(paths):
    """{row: bench} from the figures of the [[spec]] entries of configuration files."""
    benches = {}
    for path, spec in spec_entries(paths):
        bench = spec["figure"].split(".")[0]
        if benches.get(spec["name"], bench) != bench:
            raise ValueError(f"{path}: row {spec['name']} reads two benches")
        benches[spec["name"]] = bench
    return benches


def rst(table, rows, limits=None, marks=None, corners=CORNERS):
    """A reStructuredText list-table of rows against corners.

    Each figure is marked with its view, or with the mark that marks gives its row.
    """
    missing = [name for name in rows if name not in table]
    if missing:
        raise ValueError(f"no figures for {', '.join(missing)}")
    head = ["row", "unit", *corners] + (["limit"] if limits is not None else [])
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(head))
    for name in rows:
        cells, units = [], set()
        for corner in corners:
            if corner in table[name]:
                values, unit, view = table[name][corner]
                units.add(unit)
                mark = (marks or {}).get(name) or VIEWS[view]
                cells.append(", ".join(f"{value:.4g}" for value in values) + f" {mark}")
            else:
                cells.append("")
        line = [name.replace("_", r"\_"), " ".join(sorted(u for u in units if u)), *cells]
        if limits is not None:
            line.append(limits.get(name, ""))
        lines.append("   * - " + "\n     - ".join(line))
    return "\n".join(line.rstrip() for line in "\n".join(lines).splitlines()) + "\n"
