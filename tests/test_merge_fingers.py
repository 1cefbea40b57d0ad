import sys
from pathlib import Path

import pytest

from conftest import CASES

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402


def devices(path):
    lines = path.read_text().splitlines()
    return [line.split() for line in lines if line.startswith("XF")], lines


def test_fingers_merge_with_their_mean_areas(tmp_path):
    target = tmp_path / "merged.spice"
    merge_fingers.main(CASES / "fingers.spice", target)
    merged, lines = devices(target)
    assert len(merged) == 2

    # the swapped finger adds its source area to the drain side
    first = dict(word.split("=") for word in merged[0][6:])
    assert merged[0][1:5] == ["d", "g", "s", "vss"]
    assert first["m"] == "3" and first["w"] == "2"
    assert float(first["ad"]) == pytest.approx(0.4)
    assert float(first["as"]) == pytest.approx((0.8 + 0.8 + 1.1) / 3)
    assert float(first["ps"]) == pytest.approx((6 + 6 + 7.5) / 3)

    second = dict(word.split("=") for word in merged[1][6:])
    assert second["m"] == "1" and second["w"] == "1"

    # resistors and capacitors pass through unchanged
    assert "X4 d s vss sky130_fd_pr__res_high_po_5p73 l=2" in lines
    assert "C0 d vss 1.5f" in lines
    assert lines[-1] == ".ends"


def test_a_finger_with_m_is_refused(tmp_path):
    source = tmp_path / "counted.spice"
    source.write_text(".subckt one d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15 m=2\n.ends\n")
    with pytest.raises(ValueError):
        merge_fingers.main(source, tmp_path / "merged.spice")
