import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "sweeps"))

from standin import StandinError, expand, main  # noqa: E402


def test_fingers_become_devices():
    lines = expand(["XM1 d g s b sg13_lv_nmos w=6u l=0.13u ng=3", "R1 a b 1k"], "case.sp")
    assert lines[-1] == "R1 a b 1k"
    assert len(lines) == 4
    for finger, line in enumerate(lines[:3]):
        assert line.startswith(f"XM1_{finger} d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ")
        # half of the 0.38 um shared diffusion on either side of a 2 um finger
        assert "as=0.38p ad=0.38p ps=2.38u pd=2.38u pre_layout=0" in line


def test_pmos_and_single_finger():
    lines = expand(["XMs a g b w sg13_lv_pmos w=1u l=0.13u ng=1"], "case.sp")
    assert lines == ["XMs_0 a g b w sg13_lv_pmos w=1u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u pre_layout=0"]


@pytest.mark.parametrize("line, message", [
    ("XM1 d g s b sg13_lv_nmos w=6u l=0.13u", "case.sp:1: the MOS has no ng="),
    ("XM1 d g s b sg13_lv_nmos w=6 l=0.13u ng=3", "case.sp:1: size 6 is not in um"),
    ("XM1 d g s b sg13_lv_nmos w=6u l=0.13u ng=0", "case.sp:1: ng=0 w=6u gives no finger"),
    ("XM1 d g s b sg13_lv_nmos w=6u l=0.13u ng=2.5", "case.sp:1: ng=2.5 is not a whole number"),
])
def test_unreadable_device(line, message):
    with pytest.raises(StandinError, match=message):
        expand([line], "case.sp")


def test_unknown_cell_writes_nothing(tmp_path, capsys):
    assert main(["nosuchcell"]) == 1
    assert "nosuchcell.sp: no such cell" in capsys.readouterr().err
