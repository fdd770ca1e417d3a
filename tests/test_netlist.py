import pytest

from pipdir import netlist

EXTRACTED = """* cell, extracted by Magic
.subckt cell vdd vss a y
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.1 ps=1 w=1 l=4
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.6 ps=3 w=1 l=4
X2 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.2 ps=1 w=1 l=4
X3 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.1 ps=1 w=2 l=4
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=8
X5 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.1 ps=1 w=1 l=4
X6 a vss sky130_fd_pr__cap_mim_m3_1 l=6 w=6
C0 a y 1.5e-16
.ends cell
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_parallel_copies_become_one_device_with_their_mean_junctions():
    merged = netlist.merge(EXTRACTED.splitlines())
    first = devices(merged)[0]
    values = dict(word.split("=") for word in first[6:])
    assert first[1:6] == ["vss", "a", "y", "vss", "sky130_fd_pr__nfet_01v8"]
    assert values["m"] == "3"
    # X1 runs from vss to y, so its drain is X0's and X2's source
    assert float(values["ad"]) == pytest.approx((0.1 + 0.1 + 0.2) / 3, rel=1e-5)
    assert float(values["as"]) == pytest.approx((0.3 + 0.6 + 0.3) / 3, rel=1e-5)
    assert float(values["ps"]) == pytest.approx((2 + 3 + 2) / 3, rel=1e-5)
    assert float(values["w"]) == 1 and float(values["l"]) == 4


def test_other_sizes_models_and_lines_stay_and_dummies_go():
    merged = netlist.merge(EXTRACTED.splitlines())
    kept = devices(merged)
    assert [device[0] for device in kept] == ["X0", "X3", "X5", "X6"]
    assert "C0 a y 1.5e-16" in merged and merged[-1] == ".ends cell"
    assert not any("m=" in word for device in kept[1:] for word in device)


def test_a_copy_count_adds_up():
    lines = ["X0 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2", "X1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4"]
    assert devices(netlist.merge(lines))[0][-1] == "m=3"


@pytest.mark.parametrize("line", ["X0 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=four",
                                  "X0 y a vss vss sky130_fd_pr__nfet_01v8 w=1",
                                  "X0 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=0.5"])
def test_a_garbled_device_fails(line):
    with pytest.raises(netlist.BadNetlist):
        netlist.merge([line])


def test_a_file_without_a_subcircuit_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(netlist.BadNetlist):
        netlist.main(tmp_path / "empty.spice", tmp_path / "out.spice")
