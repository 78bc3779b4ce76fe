import pytest

from erdrive_layout.reduce import main, parse_number, reduce_lines


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_flipped_fingers_merge_with_their_areas():
    lines = reduce_lines([
        ".subckt pair d g s b",
        "X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=5 l=0.15",
        "X1 s g d b sky130_fd_pr__nfet_01v8 ad=5 pd=12 as=7 ps=16 w=5 l=0.15",
        ".ends pair",
    ])
    (device,) = devices(lines)
    assert device[1:5] == ["d", "g", "s", "b"]
    fields = dict(token.split("=") for token in device[6:])
    assert float(fields["m"]) == 2
    # drain d carries 1 from X0 and 7 from X1, source s carries 3 and 5
    assert float(fields["ad"]) == pytest.approx(4.0)
    assert float(fields["as"]) == pytest.approx(4.0)
    assert float(fields["pd"]) == pytest.approx((4 + 16) / 2)
    assert float(fields["ps"]) == pytest.approx((8 + 12) / 2)


def test_unequal_sides_keep_their_order():
    lines = reduce_lines([
        ".subckt pair d g s b",
        "X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 as=9 pd=2 ps=20 w=5 l=0.15",
        "X1 d g s b sky130_fd_pr__nfet_01v8 ad=3 as=11 pd=6 ps=22 w=5 l=0.15 m=3",
        ".ends pair",
    ])
    (device,) = devices(lines)
    fields = dict(token.split("=") for token in device[6:])
    assert float(fields["m"]) == 4
    assert float(fields["ad"]) == pytest.approx((1 + 9) / 4)
    assert float(fields["as"]) == pytest.approx((9 + 33) / 4)


def test_other_sizes_and_nodes_stay_apart():
    lines = reduce_lines([
        ".subckt pair d g s b",
        "X0 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.15",
        "X1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15",
        "X2 d s g b sky130_fd_pr__nfet_01v8 w=5 l=0.15",
        ".ends pair",
    ])
    assert len(devices(lines)) == 3


def test_resistors_and_capacitors_pass_unchanged():
    source = [
        ".subckt pair a b vss",
        "X0 a b vss sky130_fd_pr__res_high_po_5p73 l=0.51",
        "X1 a b vss sky130_fd_pr__res_high_po_5p73 l=0.51",
        "C0 a vss 1.5f",
        ".ends pair",
    ]
    assert reduce_lines(source) == source


def test_each_subcircuit_keeps_its_own_devices():
    finger = "X0 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.15"
    lines = reduce_lines([".subckt one d g s b", finger, ".ends one",
                          ".subckt two d g s b", finger, finger, ".ends two"])
    counts = [device[-1] for device in devices(lines)]
    assert counts == ["m=1", "m=2"]


def test_scale_suffixes():
    assert parse_number("1.11922k") == pytest.approx(1119.22)
    assert parse_number("3meg") == pytest.approx(3e6)
    assert parse_number("2.5f") == pytest.approx(2.5e-15)


@pytest.mark.parametrize("line", [
    "X0 d g s b sky130_fd_pr__nfet_01v8 w=five l=0.15",
    "X0 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.15 stray",
    "X0 d g sky130_fd_pr__nfet_01v8 w=5 l=0.15",
    "R0 a b 10",
])
def test_garbled_lines_fail(line):
    with pytest.raises(ValueError):
        reduce_lines([".subckt pair d g s b", line, ".ends pair"])


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError):
        reduce_lines([".subckt pair d g s b", "X0 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.15"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    assert stop.value.code == 1


def test_cli_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(".subckt cell d g s b\n"
                      "X0 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.5\n"
                      "X1 s g d b sky130_fd_pr__pfet_01v8 w=2 l=0.5\n"
                      ".ends cell\n")
    target = tmp_path / "cell.reduced.spice"
    main([str(source), str(target)])
    (device,) = devices(target.read_text().splitlines())
    assert device[-1] == "m=2"
