# ---------------------------------------------------------------------------
# test_reduce.py   merging of the extracted core's MIM cells
# ---------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

SPEC = importlib.util.spec_from_file_location("reduce", pathlib.Path(__file__).parents[1] / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reduce)

NETLIST = """* core, extracted
.subckt core a b vss
X0 a vss cap_cmim l=1.15u w=1.15u
X1 a vss cap_cmim l=1.15u w=1.15u
X2 b vss cap_cmim l=2u w=3u
X3 a vss cap_cmim l=4u w=4u
X4 vss vss cap_cmim l=1.15u w=1.15u
X5 a b vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X6 vss b a vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.4p ps=3u w=1u l=0.13u pre_layout=0
X7 a b vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.1p ps=1u w=1u l=0.18u pre_layout=0
Cw0 a b 1e-15
.ends
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[-1].startswith("l=") and "cap_cmim" in words:
            width = reduce.length(words[4].split("=")[1])
            side = reduce.length(words[5].split("=")[1])
            found[(words[1], words[2])] = (width * side, 2 * (width + side))
    return found


def test_area_and_perimeter_kept():
    merged = devices(reduce.reduce(NETLIST))
    area, perimeter = merged[("a", "vss")]
    assert area == pytest.approx((2 * 1.15**2 + 16) * 1e-12, rel=1e-5)
    assert perimeter == pytest.approx((2 * 4.6 + 16) * 1e-6, rel=1e-5)
    assert merged[("b", "vss")] == pytest.approx((6e-12, 10e-6), rel=1e-5)


def test_one_device_per_node_pair_and_shorted_dummy_dropped():
    text = reduce.reduce(NETLIST)
    assert text.count("cap_cmim") == 2
    assert "vss vss cap_cmim" not in text


def test_fingers_joined_with_their_junctions_and_orientation():
    lines = reduce.reduce(NETLIST).splitlines()
    joined = [line for line in lines if line.startswith("X5 ")]
    assert joined == ["X5 a b vss vss sg13_lv_nmos ad=0.7p pd=5u as=0.3p ps=2.5u w=2u l=0.13u ng=2 pre_layout=0"]
    assert not any(line.startswith("X6 ") for line in lines)
    assert "X7 a b vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.1p ps=1u w=1u l=0.18u ng=1 pre_layout=0" in lines


def test_fingers_that_differ_fail():
    text = NETLIST.replace("l=0.13u pre_layout=0\nX6", "l=0.13u pre_layout=1\nX6")
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(text)


def test_other_lines_kept_inside_the_subcircuit():
    lines = reduce.reduce(NETLIST).splitlines()
    assert "Cw0 a b 1e-15" in lines
    assert lines[-1] == ".ends"
    assert all(index < lines.index(".ends") for index, line in enumerate(lines) if "cap_cmim" in line)


def test_rectangle_orders_and_solves():
    width, side = reduce.rectangle(6.0, 10.0)
    assert (width, side) == pytest.approx((3.0, 2.0))
    assert reduce.rectangle(4.0, 8.0) == pytest.approx((2.0, 2.0))


@pytest.mark.parametrize("bad", ["X0 a vss cap_cmim l=1.15q w=1.15u", "X0 a vss cap_cmim w=1u", "X0 a cap_cmim l=1u w=1u"])
def test_garbled_mim_fails(bad):
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(f".subckt core a vss\n{bad}\n.ends\n")


def test_no_mim_or_no_end_fails():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(".subckt core a vss\nR1 a vss 1k\n.ends\n")
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(".subckt core a vss\nX0 a vss cap_cmim l=1u w=1u\n")


def test_impossible_rectangle_fails():
    with pytest.raises(reduce.ReduceError):
        reduce.rectangle(10.0, 4.0)
