import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "fingers_extracted.spice"
SCHEMATIC = ROOT / "tests" / "cases" / "fingers_schematic.spice"


def run(source, output, schematic=SCHEMATIC):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(schematic), str(output)],
                          capture_output=True, text=True)


def instances(path):
    return {line.split()[0]: line.split() for line in path.read_text().splitlines() if line.startswith("X")}


def parameters(fields):
    return dict(field.split("=", 1) for field in fields[6:] if "=" in field)


def test_fingers_become_the_schematic_devices(tmp_path):
    output = tmp_path / "pair.spice"
    assert run(CASE, output).returncode == 0
    merged = instances(output)
    assert set(merged) == {"X0", "X3", "X5", "X6", "X4"}
    assert merged["X0"][1:6] == ["OUT", "IN", "VDD", "VDD", "sg13_lv_pmos"]
    values = parameters(merged["X0"])
    assert values["ng"] == "3" and float(values["w"]) == pytest.approx(6e-6) and values["l"] == "4u"
    assert "m" not in values


def test_schematic_units_stay_apart(tmp_path):
    # two units in the schematic, two fingers drawn: one device each
    output = tmp_path / "pair.spice"
    run(CASE, output)
    merged = instances(output)
    for name in ("X3", "X5"):
        values = parameters(merged[name])
        assert values["ng"] == "1" and float(values["w"]) == pytest.approx(2e-6)


def test_group_without_schematic_device_is_one(tmp_path):
    output = tmp_path / "pair.spice"
    run(CASE, output)
    values = parameters(instances(output)["X6"])
    assert values["ng"] == "2" and float(values["w"]) == pytest.approx(4e-6)


def test_areas_follow_their_own_terminal(tmp_path):
    # X1 has its wide end on VDD, which is the source once the fingers are put in name order
    output = tmp_path / "pair.spice"
    run(CASE, output)
    values = parameters(instances(output)["X0"])
    assert float(values["ad"]) == pytest.approx(3 * 0.38e-12)
    assert float(values["as"]) == pytest.approx((0.38 + 0.68 + 0.38) * 1e-12)
    assert float(values["ps"]) == pytest.approx((2.38 + 4.68 + 2.38) * 1e-6)


def test_other_elements_pass_unchanged(tmp_path):
    output = tmp_path / "pair.spice"
    run(CASE, output)
    text = output.read_text()
    assert "X4 OUT VSS VSS rppd l=4.4u w=2u" in text
    assert "C0 OUT VSS 1.5f" in text
    assert text.splitlines()[0].endswith("8 instances in, 5 out")


@pytest.mark.parametrize("text", [
    "X0 A B C D sg13_lv_nmos w=2q l=1u\n",
    ".subckt bad A B C D\nX0 A B C D sg13_lv_nmos w=2q l=1u\n.ends\n",
])
def test_unreadable_netlist_fails(tmp_path, text):
    source = tmp_path / "bad.spice"
    source.write_text(text)
    result = run(source, tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path):
    assert run(tmp_path / "none.spice", tmp_path / "out.spice").returncode != 0
    assert run(CASE, tmp_path / "out.spice", schematic=tmp_path / "none.spice").returncode != 0
