import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "layout", "hbt_parameters.py")

SCHEMATIC = """* two HBTs and a resistor
.subckt cell a b vss
Xq1 a a vss vss npn13G2 selft=0
Xq2 b b vss vss npn13G2 selft=0
Xr a b vss rppd w=1u l=10u b=0
.ends cell
"""

EXTRACTED = """* cell extracted by Magic
.subckt cell a b vss
X0 a a vss vss npn13G2 le=0.9u we=0.07u
X1 b b vss vss npn13G2 le=0.9u we=0.07u selft=1
X2 a b vss rppd w=1u l=10u
.ends
"""


def run(tmp_path, extracted):
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    (tmp_path / "extracted.spice").write_text(extracted)
    target = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, TOOL, str(tmp_path / "schematic.spice"),
                             str(tmp_path / "extracted.spice"), str(target)],
                            capture_output=True, text=True, timeout=30)
    return result, target


def test_every_hbt_gets_the_schematic_parameters_once(tmp_path):
    result, target = run(tmp_path, EXTRACTED)
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    hbts = [line for line in lines if "npn13G2" in line]
    assert len(hbts) == 2
    for line in hbts:
        assert line.split().count("selft=0") == 1
        assert "selft=1" not in line
        assert "le=0.9u" in line
    assert [line for line in lines if "rppd" in line] == ["X2 a b vss rppd w=1u l=10u"]


def test_a_netlist_not_from_magic_fails(tmp_path):
    result, target = run(tmp_path, EXTRACTED.replace("extracted by Magic", "written by hand"))
    assert result.returncode != 0
    assert "not signoff's extraction" in result.stderr
    assert not target.exists()
