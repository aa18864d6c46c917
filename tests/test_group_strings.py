import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import group_strings  # noqa: E402
from group_fingers import NetlistError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
MAGIC = os.path.join(CASES, "strings_magic.spice")
SCHEMATIC = os.path.join(CASES, "strings_schematic.spice")
TOOL = os.path.join(ROOT, "tools", "group_strings.py")


def parsed(text):
    pieces, caps, others = [], {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0].startswith("Xs"):
            params = dict(word.split("=") for word in words if "=" in word)
            pieces.append((frozenset(words[1:3]), words[3], params))
        elif words[0].startswith("Cg"):
            caps[frozenset(words[1:3])] = float(words[3])
        else:
            others.append(line)
    return pieces, caps, others


def test_three_strips_become_one_piece_with_their_contacts():
    pieces, _, _ = parsed(group_strings.group(MAGIC, SCHEMATIC, "div"))
    lengths = {ends: float(params["l"].rstrip("u")) for ends, _, params in pieces}
    # 3 x 62 um plus two contacts of 0.32 kohm at 3.238 kohm/um
    assert lengths == {frozenset(("top", "out")): pytest.approx(186.1977, abs=1e-4),
                       frozenset(("out", "vss")): pytest.approx(62.0)}
    assert all(bulk == "vss" and params["w"] == "0.5u" for _, bulk, params in pieces)


def test_capacitance_goes_to_the_piece_ends_by_place():
    _, caps, _ = parsed(group_strings.group(MAGIC, SCHEMATIC, "div"))
    # a1 lies a third of the way from top: 3 fF to vss gives 2 fF at top and 1 fF at out; the body
    # b1 of the strip a1-a2 gives its 6 fF half to each; a1-a2's 4 fF is 20/9 fF from top to out,
    # b0-b1's 1 fF is 0.5 fF; d1, the open end of a dummy, takes its 1 fF to out over to vss
    assert caps[frozenset(("top", "vss"))] == pytest.approx(5e-15, rel=1e-9)
    assert caps[frozenset(("out", "vss"))] == pytest.approx(1e-15 + 1e-15 + 3e-15 + 2e-17, rel=1e-9)
    assert caps[frozenset(("top", "out"))] == pytest.approx(20 / 9 * 1e-15 + 0.5e-15 + 4.2222e-17, rel=1e-4)
    assert len(caps) == 3


def test_npn_takes_selft_from_the_schematic_and_the_rest_is_kept():
    _, _, others = parsed(group_strings.group(MAGIC, SCHEMATIC, "div"))
    assert "Xq vdd top e vss npn13g2 nx=1 selft=0" in others
    assert "X9 e vss vss vss sg13_lv_nmos w=1u l=1u" in others
    assert not [line for line in others if line.startswith("Rfloat")]


def test_bodies_found_in_either_order(tmp_path):
    lines = open(MAGIC).read().splitlines()
    body = [line for line in lines if line.startswith(("C", "X", "R"))]
    swapped = tmp_path / "magic.spice"
    swapped.write_text("\n".join([line for line in lines if line not in body][:-1] + body[::-1] + [".ends div"]) + "\n")
    assert parsed(group_strings.group(str(swapped), SCHEMATIC, "div"))[1] == \
        parsed(group_strings.group(MAGIC, SCHEMATIC, "div"))[1]


def test_a_strip_without_its_body_fails(tmp_path):
    lost = tmp_path / "magic.spice"
    lost.write_text(open(MAGIC).read().replace("C8 b1 a2 2e-17\n", ""))
    with pytest.raises(NetlistError, match="no floating net couples to both ends"):
        group_strings.group(str(lost), SCHEMATIC, "div")


def test_mixed_widths_in_a_string_fail(tmp_path):
    mixed = tmp_path / "magic.spice"
    mixed.write_text(open(MAGIC).read().replace("X1 a1 a2 vss rhigh l=62u w=0.5u", "X1 a1 a2 vss rhigh l=62u w=1u"))
    with pytest.raises(NetlistError, match="mixes widths"):
        group_strings.group(str(mixed), SCHEMATIC, "div")


def test_missing_cell_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        group_strings.group(MAGIC, SCHEMATIC, "other")
    garbled = tmp_path / "magic.spice"
    garbled.write_text(open(MAGIC).read().replace("C1 a1 vss 3e-15", "C1 a1 vss three"))
    with pytest.raises(NetlistError):
        group_strings.group(str(garbled), SCHEMATIC, "div")
    torn = tmp_path / "torn.spice"
    torn.write_text(open(MAGIC).read().replace("C2 a1 a2 4e-15", "C2 a1"))
    with pytest.raises(NetlistError):
        group_strings.group(str(torn), SCHEMATIC, "div")
    result = subprocess.run([sys.executable, TOOL, str(tmp_path / "none.spice"), SCHEMATIC, "div"],
                            capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""


def test_output_does_not_depend_on_hash_seed():
    outputs = set()
    for seed in ("1", "2", "3"):
        result = subprocess.run([sys.executable, TOOL, MAGIC, SCHEMATIC, "div"], capture_output=True, text=True,
                                env=dict(os.environ, PYTHONHASHSEED=seed))
        assert result.returncode == 0
        outputs.add(result.stdout)
    assert len(outputs) == 1
