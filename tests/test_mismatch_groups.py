# ==========================================================
# test_mismatch_groups.py  Marking devices for the mismatch study
# ==========================================================
import pytest

from mismatch_groups import StudyError, mark, read_groups

DECK = """.subckt pair a b
xm1 a b s vss sg13_hv_nmos w=6u l=2u ng=2
xm2 b a s vss sg13_hv_nmos w=6u l=2u ng=2
xr1 a b vss rppd w=1u l=48.4u b=0
.ends pair
.subckt amp a
xm1 a a vss vss sg13_hv_nmos w=2u l=1u
cload a 0 1p
.ends amp
""".splitlines(keepends=True)


def off(lines):
    return [line.split()[0] for line in lines if "mm_ok=0" in line]


def test_group_keeps_only_its_devices():
    used = set()
    lines = mark(DECK, [("pair", "xm1"), ("pair", "xm2")], used)
    # pair's resistor and amp's transistor lose their mismatch, in their own scope
    assert off(lines) == ["xr1", "xm1"]
    assert "rppd mm_ok=0 w=1u" in lines[3]
    assert used == {("pair", "xm1"), ("pair", "xm2")}


def test_prefix_and_all_and_none():
    assert off(mark(DECK, [("pair", "xm*")], set())) == ["xr1", "xm1"]
    assert off(mark(DECK, None, set())) == []
    assert off(mark(DECK, [], set())) == ["xm1", "xm2", "xr1", "xm1"]


def test_non_kit_lines_untouched():
    lines = mark(DECK, [], set())
    assert lines[7] == DECK[7]


def test_garbled_groups_fail(tmp_path):
    path = tmp_path / "groups.txt"
    path.write_text("pairs ffgm_stage:xm1\n")
    with pytest.raises(StudyError):
        read_groups(str(path))
    path.write_text("pairs: xm1\n")
    with pytest.raises(StudyError):
        read_groups(str(path))
