import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import group_fingers  # noqa: E402
from group_fingers import NetlistError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
MAGIC = os.path.join(CASES, "fingers_magic.spice")
SCHEMATIC = os.path.join(CASES, "fingers_schematic.spice")


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XC":
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words if "=" in word))
    return found


def test_fingers_become_schematic_instances():
    grouped = devices(group_fingers.group(MAGIC, SCHEMATIC, "pair"))
    nmos = [params for (nodes, params) in grouped.values() if params.get("ng") == "2"]
    assert len(nmos) == 2
    for params in nmos:
        assert params["w"] == "1u" and params["l"] == "0.5u"
        # out carries 10 + 10 + 10 + 10 fF over four fingers, vss 30 + 20 + 20 + 20 fF
        assert float(params["ad"]) == pytest.approx(20e-15)
        assert float(params["as"]) == pytest.approx(45e-15)
        assert float(params["pd"]) == pytest.approx(2e-6)
        assert float(params["ps"]) == pytest.approx(4.5e-6)
        assert params["pre_layout"] == "0"
    assert sum(1 for nodes, _ in grouped.values() if nodes == ["vss", "vss", "vss", "vss"]) == 0


def test_capacitors_and_other_devices_kept():
    grouped = group_fingers.group(MAGIC, SCHEMATIC, "pair")
    assert "Cw0 out vss 1.5e-15" in grouped and "Cw1 g out 2e-16" in grouped
    assert "X6 vdd out cap_cmim l=5u w=5u" in grouped
    assert grouped.splitlines()[1] == ".subckt pair vdd vss out"


def test_finger_count_must_match(tmp_path):
    short = tmp_path / "magic.spice"
    short.write_text(open(MAGIC).read().replace("X3 vss g out", "X3 vss g vdd"))
    with pytest.raises(NetlistError, match="3 drawn, 4 in the schematic"):
        group_fingers.group(str(short), SCHEMATIC, "pair")
    wide = tmp_path / "schematic.spice"
    wide.write_text(open(SCHEMATIC).read().replace("xb out g vss vss sg13_lv_nmos w=1u", "xb out g vss vss sg13_lv_nmos w=2u"))
    with pytest.raises(NetlistError):
        group_fingers.group(MAGIC, str(wide), "pair")


def test_missing_cell_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        group_fingers.group(MAGIC, SCHEMATIC, "other")
    garbled = tmp_path / "magic.spice"
    garbled.write_text(open(MAGIC).read().replace("w=0.5u l=0.5u", "w=wide l=0.5u", 1))
    with pytest.raises(NetlistError):
        group_fingers.group(str(garbled), SCHEMATIC, "pair")
    with pytest.raises(NetlistError):
        group_fingers.group(str(tmp_path / "none.spice"), SCHEMATIC, "pair")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "group_fingers.py"),
                             str(tmp_path / "none.spice"), SCHEMATIC, "pair"], capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""


def test_output_does_not_depend_on_hash_seed():
    outputs = set()
    for seed in ("1", "2", "3"):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "group_fingers.py"), MAGIC, SCHEMATIC, "pair"],
                                capture_output=True, text=True, env=dict(os.environ, PYTHONHASHSEED=seed))
        assert result.returncode == 0
        outputs.add(result.stdout)
    assert len(outputs) == 1


def test_merge_writes_equal_instances_once_with_a_multiplier():
    grouped = devices(group_fingers.group(MAGIC, SCHEMATIC, "pair", merge=True))
    nmos = [params for (nodes, params) in grouped.values() if nodes == ["out", "g", "vss", "vss"]]
    assert len(nmos) == 1
    params = nmos[0]
    # two instances of 1u in two fingers, each with half of the fingers' junctions
    assert params["m"] == "2" and params["ng"] == "2" and params["w"] == "1u" and params["l"] == "0.5u"
    assert float(params["ad"]) == pytest.approx(20e-15)
    assert float(params["as"]) == pytest.approx(45e-15)
    assert float(params["ps"]) == pytest.approx(4.5e-6)
    pmos = [params for (nodes, params) in grouped.values() if nodes == ["g", "g", "vdd", "vdd"]]
    assert len(pmos) == 1 and "m" not in pmos[0]


def test_merge_from_the_command_line():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "group_fingers.py"), "--merge", MAGIC,
                             SCHEMATIC, "pair"], capture_output=True, text=True)
    assert result.returncode == 0
    assert sum(1 for line in result.stdout.splitlines() if "sg13_lv_nmos" in line) == 1


def test_merge_keeps_short_instances(tmp_path):
    short = {name: tmp_path / name for name in ("magic.spice", "schematic.spice")}
    short["magic.spice"].write_text(open(MAGIC).read().replace("l=0.5u", "l=0.13u"))
    short["schematic.spice"].write_text(open(SCHEMATIC).read().replace("l=0.5u", "l=0.13u"))
    grouped = devices(group_fingers.group(str(short["magic.spice"]), str(short["schematic.spice"]), "pair", merge=True))
    nmos = [params for (nodes, params) in grouped.values() if nodes == ["out", "g", "vss", "vss"]]
    assert [params["ng"] for params in nmos] == ["2", "2"]
    assert all("m" not in params for params in nmos)
