"""Finger merging tests."""

import pytest

from layout.merge_fingers import MergeError, main, merge

NETLIST = """* cell, extracted by Magic
.subckt cell a g b vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=1.16 ps=8.58 w=4 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.56 ps=4.28 w=4 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.28 ps=2.28 w=4 l=0.15
X3 a h b vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.5
X5 a b vss sky130_fd_pr__res_high_po w=0.5 l=15
X6 g a sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=2.2 ps=8.2 w=5 l=0.15
X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.3 ps=2.2 w=5 l=0.15
Cw0 a vss 1.5e-15
Cw1 a g 2.5e-16
.ends cell
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            params = dict(field.split("=") for field in fields if "=" in field)
            nodes = [field for field in fields[1:] if "=" not in field]
            found[fields[0]] = (nodes, {key: float(value) for key, value in params.items()})
    return found


def test_fingers_in_both_orders_become_one_device():
    print("merging three fingers drawn in both source-drain orders")
    merged, counts = merge(NETLIST, "cell.spice")
    nodes, params = devices(merged)["X0"]
    assert nodes == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert params["w"] == pytest.approx(12)
    assert params["l"] == pytest.approx(0.15)
    assert params["nf"] == 3
    # each junction stays on its own net: 0.56 + 0.56 + 0.56 on a, 1.16 + 1.16 + 0.28 on b
    assert params["ad"] == pytest.approx(1.68)
    assert params["as"] == pytest.approx(2.60)
    assert params["pd"] == pytest.approx(12.84)
    assert params["ps"] == pytest.approx(19.44)
    assert "X1" not in merged and "X2" not in merged
    assert counts == {"fingers": 7, "transistors": 4, "capacitors": 2}


def test_other_gate_or_length_stays_apart():
    print("keeping fingers with another gate or length apart")
    found = devices(merge(NETLIST, "cell.spice")[0])
    assert found["X3"][0][1] == "h"
    assert found["X3"][1]["w"] == pytest.approx(4)
    assert found["X4"][1]["l"] == pytest.approx(0.5)
    assert found["X4"][1]["nf"] == 1


def test_shorted_dummies_keep_their_areas():
    print("merging shorted dummies")
    params = devices(merge(NETLIST, "cell.spice")[0])["X7"][1]
    assert params["w"] == pytest.approx(10)
    assert params["ad"] == pytest.approx(1.4)
    assert params["as"] == pytest.approx(2.5)


def test_other_devices_and_capacitors_are_kept():
    print("keeping resistors, MIMs and wiring capacitors as drawn")
    merged = merge(NETLIST, "cell.spice")[0]
    for line in ("X5 a b vss sky130_fd_pr__res_high_po w=0.5 l=15", "X6 g a sky130_fd_pr__cap_mim_m3_1 l=5 w=5",
                 "Cw0 a vss 1.5e-15", "Cw1 a g 2.5e-16", ".subckt cell a g b vss", ".ends cell"):
        assert line in merged.splitlines()


def test_continued_lines_are_joined():
    print("joining continuation lines")
    text = NETLIST.replace("ad=0.56 pd=4.28 as=1.16 ps=8.58 w=4 l=0.15", "ad=0.56 pd=4.28\n+ as=1.16 ps=8.58 w=4 l=0.15")
    assert merge(text, "cell.spice")[0] == merge(NETLIST, "cell.spice")[0]


FINGER = "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15\n"


@pytest.mark.parametrize(
    "case, text, reason",
    [
        ("a finger without w", NETLIST.replace("w=4 l=0.5", "l=0.5"), "lacks w"),
        ("a finger without bulk", NETLIST.replace("X3 a h b vss", "X3 a h b"), "needs drain, gate, source, bulk"),
        ("a size with a unit", NETLIST.replace("as=0.56 ps=4.28 w=4 l=0.5", "as=0.56u ps=4.28 w=4 l=0.5"),
         "not a plain number"),
        ("a cut-off file", NETLIST.replace(".ends cell\n", ""), "one .subckt and one .ends"),
        ("no subcircuit", FINGER, "one .subckt and one .ends"),
        ("a stray continuation", "+ w=4\n" + NETLIST, "continuation"),
        ("no transistor", ".subckt cell a b\nX5 a b vss sky130_fd_pr__res_high_po w=0.5 l=15\n.ends cell\n",
         "holds no transistor"),
        ("an empty file", "", "one .subckt and one .ends"),
    ],
)
def test_garbled_netlist_fails(case, text, reason):
    print(f"refusing {case}")
    with pytest.raises(MergeError, match=reason):
        merge(text, "cell.spice")


def test_command_writes_a_generated_file(tmp_path, capsys):
    print("running the command on a file")
    source, target = tmp_path / "cell.spice", tmp_path / "cell_merged.spice"
    source.write_text(NETLIST)
    assert main(["merge_fingers.py", str(source), str(target)]) == 0
    lines = target.read_text().splitlines()
    assert lines[0] == "* cell, extracted by Magic, parallel fingers merged"
    assert "Generated" in lines[1] and "layout/merge_fingers.py" in lines[1]
    assert "4 transistors" in capsys.readouterr().out


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    print("running the command on a missing file")
    target = tmp_path / "cell_merged.spice"
    assert main(["merge_fingers.py", str(tmp_path / "cell.spice"), str(target)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not target.exists()


def test_command_fails_on_a_garbled_file(tmp_path, capsys):
    print("running the command on a garbled file")
    source, target = tmp_path / "cell.spice", tmp_path / "cell_merged.spice"
    source.write_text(NETLIST.replace(".subckt cell a g b vss\n", ""))
    assert main(["merge_fingers.py", str(source), str(target)]) == 1
    assert "one .subckt" in capsys.readouterr().err
    assert not target.exists()
