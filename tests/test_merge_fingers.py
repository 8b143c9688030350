# ----------------------------------------------------------------------------
# test_merge_fingers.py    parallel fingers of an extracted netlist
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "tools/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

CASE = (ROOT / "tests/cases/fingers.spice").read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_three_fingers_become_one_device_of_three_times_the_width():
    merged = devices(merge_fingers.merge(CASE))
    long = [words for words in merged if parameters(words)["l"] == "5u"]
    assert len(long) == 1
    assert parameters(long[0])["w"] == "12u"
    assert parameters(long[0])["ng"] == "3"


def test_a_swapped_finger_adds_its_drain_to_the_right_side():
    long = next(words for words in devices(merge_fingers.merge(CASE)) if parameters(words)["l"] == "5u")
    assert long[1:5] == ["A", "G", "B", "VSS"]
    # drain side A: 0.76 + 0.76 (X1's source) + 0.76, source side B: 1.36 + 0.76 + 0.76
    assert parameters(long)["ad"] == "2.28p"
    assert parameters(long)["as"] == "2.88p"


def test_another_length_stays_apart_and_passives_are_kept():
    text = merge_fingers.merge(CASE)
    assert len(devices(text)) == 2
    assert "X4 A VSS VSS rppd l=14.3u w=1u b=0" in text
    assert "Cw0 A B 1.5e-15" in text
    assert text.index("XM0") < text.index(".ends")


@pytest.mark.parametrize("garbled", [
    CASE.replace(" w=4u l=5u pre_layout=0\nX1", " l=5u pre_layout=0\nX1"),
    CASE.replace("w=2u", "w=two"),
    CASE.replace(".subckt cell A B G VSS", "* no subcircuit"),
    CASE.replace("X0 A G B VSS", "X0 A G VSS"),
])
def test_a_garbled_netlist_fails(garbled):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(garbled)
