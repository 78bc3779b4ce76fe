from pathlib import Path

SIDE_PARAMETERS = (("ad", "as"), ("pd", "ps"))
SCALES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
          ("p", 1e-12), ("f", 1e-15))


def parse_number(text):
    """A SPICE number with its scale suffix, such as 1.2k or 3meg."""
    lower = text.lower()
    for suffix, scale in SCALES:
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * scale
    return float(lower)


def parse_instance(line, number):
    """Name, nodes, model and parameters of one subcircuit instance line."""
    tokens = line.split()
    nodes, parameters = [], {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise ValueError(f"line {number}: parameter {token!r} is not key=value")
            try:
                parameters[key.lower()] = parse_number(value)
            except ValueError:
                raise ValueError(f"line {number}: parameter {token!r} is not a number") from None
        elif parameters:
            raise ValueError(f"line {number}: node {token!r} after the parameters")
        else:
            nodes.append(token)
    if len(nodes) < 3:
        raise ValueError(f"line {number}: an instance needs two nodes and a model")
    return tokens[0], nodes[:-1], nodes[-1], parameters


def is_transistor(model):
    return "fet" in model


def canonical(nodes, model, parameters):
    """Drain and source in name order, with their areas and perimeters following them.

    The kit's transistors are symmetric, so a finger drawn source side left is the same device
    as one drawn drain side left, and both must fall under one key.
    """
    nodes, parameters = list(nodes), dict(parameters)
    if is_transistor(model):
        if len(nodes) != 4:
            raise ValueError(f"a {model} needs four nodes, not {len(nodes)}")
        if nodes[0] > nodes[2]:
            nodes[0], nodes[2] = nodes[2], nodes[0]
            for drain, source in SIDE_PARAMETERS:
                if drain in parameters or source in parameters:
                    parameters[drain], parameters[source] = parameters.get(source, 0.0), parameters.get(drain, 0.0)
    return nodes, parameters


def reduce_lines(lines):
    """Merge parallel transistors of equal model and size into one instance with m.

    Areas and perimeters of the merged fingers are averaged, so that m times each equals the
    fingers' sum. Other devices, parasitic capacitors and the subcircuit lines pass unchanged.
    """
    output, groups, order = [], {}, []
    in_subcircuit = False
    for number, raw in enumerate(lines, start=1):
        line = raw.strip()
        lower = line.lower()
        if not line or line.startswith("*"):
            output.append(("text", raw.rstrip("\n")))
        elif lower.startswith(".subckt"):
            in_subcircuit = True
            groups, order = {}, []
            output.append(("text", line))
        elif lower.startswith(".ends"):
            for key in order:
                output.append(("device", (key, groups[key])))
            order = []
            in_subcircuit = False
            output.append(("text", line))
        elif not in_subcircuit:
            raise ValueError(f"line {number}: {line!r} lies outside a subcircuit")
        elif lower.startswith("c"):
            output.append(("text", line))
        elif lower.startswith("x"):
            name, nodes, model, parameters = parse_instance(line, number)
            # ngspice ignores m on the kit's fixed-width resistors (res_high_po_5p73 and the like)
            # inside a subcircuit, so everything but the transistors stays one line a device.
            if not is_transistor(model):
                output.append(("text", line))
                continue
            nodes, parameters = canonical(nodes, model, parameters)
            count = parameters.pop("m", 1.0)
            sides = {key: parameters.pop(key) * count for pair in SIDE_PARAMETERS for key in pair if key in parameters}
            key = (model, tuple(nodes), tuple(sorted(parameters.items())))
            if key not in groups:
                groups[key] = {"name": name, "count": 0.0, "sides": {}}
                order.append(key)
            group = groups[key]
            group["count"] += count
            for side, value in sides.items():
                group["sides"][side] = group["sides"].get(side, 0.0) + value
        else:
            raise ValueError(f"line {number}: {line!r} is neither an instance nor a capacitor")
    if in_subcircuit:
        raise ValueError("the netlist ends inside a subcircuit")
    text = []
    for kind, item in output:
        if kind == "text":
            text.append(item)
            continue
        (model, nodes, parameters), group = item
        count = group["count"]
        fields = [group["name"], *nodes, model]
        fields += [f"{key}={value:.6g}" for key, value in parameters]
        fields += [f"{side}={value / count:.6g}" for side, value in sorted(group["sides"].items())]
        fields.append(f"m={count:.6g}")
        text.append(" ".join(fields))
    return text


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("reduced", help="netlist to write")
    options = parser.parse_args(argv)
    source = Path(options.extracted)
    if not source.exists():
        parser.exit(1, f"reduce: {source} is missing\n")
    try:
        lines = reduce_lines(source.read_text().splitlines())
    except ValueError as error:
        parser.exit(1, f"reduce: {source}: {error}\n")
    if not any(line.lower().startswith(".subckt") for line in lines):
        parser.exit(1, f"reduce: {source} holds no subcircuit\n")
    Path(options.reduced).write_text(
        f"* {source.name} with parallel fingers merged, written by python/erdrive_layout/reduce.py\n"
        + "\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
