import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

SCHEMATIC = """* test
.param scale=1
.subckt pair a b vss
xr a b vss sky130_fd_pr__res_xhigh_po w=1 l={60*scale} ; in three segments when drawn
.ends pair
.subckt top p n q vss
x1 p n vss pair
xhigh q vss vss sky130_fd_pr__res_high_po w=0.35 l=12
xm q p vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends top
"""

EXTRACTED = """* top, extracted
.subckt top p n q vss
X0 p net_1 vss sky130_fd_pr__res_xhigh_po w=1 l=10
X1 net_1 net_2 vss sky130_fd_pr__res_xhigh_po w=1 l=20
X2 net_2 n vss sky130_fd_pr__res_xhigh_po w=1 l=30
X3 q vss vss sky130_fd_pr__res_high_po_0p35 l=12
X4 q p vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 net_1 vss 1f
C1 net_2 p 2f
.ends top
"""


def run(tmp_path, extracted=EXTRACTED, schematic=SCHEMATIC, cell="top"):
    (tmp_path / "extracted.spice").write_text(extracted)
    (tmp_path / "schematic.spice").write_text(schematic)
    return subprocess.run([sys.executable, "tools/resistor_lengths.py", str(tmp_path / "extracted.spice"),
                           str(tmp_path / "schematic.spice"), cell], cwd=ROOT, capture_output=True, text=True)


def rows(text):
    result = {}
    for line in text.splitlines():
        ends, model, *fields = line.split()
        result[ends] = {key: value for key, value in (field.split("=") for field in fields)} | {"model": model}
    return result


# KNOWN ANSWERS
def test_joins_segments_and_reads_the_subcircuit(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = rows(result.stdout)
    assert found["n-p"] == {"model": "res_xhigh_po", "w": "1", "segments": "3", "l": "60.000",
                            "schematic": "60.000", "error_pct": "0.000"}
    assert found["q-vss"]["w"] == "0.35" and found["q-vss"]["l"] == "12.000"


def test_a_length_off_by_half_shows(tmp_path):
    result = run(tmp_path, schematic=SCHEMATIC.replace("{60*scale}", "{120*scale}"))
    assert rows(result.stdout)["n-p"]["error_pct"] == "-50.000"
    result = run(tmp_path, schematic=SCHEMATIC.replace("scale=1", "scale=0.5"))
    assert rows(result.stdout)["n-p"]["error_pct"] == "100.000"


def test_segment_order_and_direction_do_not_matter(tmp_path):
    lines = EXTRACTED.splitlines()
    swapped = [lines[0], lines[1], "X2 n net_2 vss sky130_fd_pr__res_xhigh_po w=1 l=30",
               "X0 net_1 p vss sky130_fd_pr__res_xhigh_po w=1 l=10", lines[3]] + lines[5:]
    assert rows(run(tmp_path, extracted="\n".join(swapped)).stdout) == rows(run(tmp_path).stdout)


# BAD INPUT
def test_a_joint_that_a_device_touches_is_an_end(tmp_path):
    extracted = EXTRACTED.replace("X4 q p vss", "X4 q net_1 vss")
    result = run(tmp_path, extracted=extracted)
    assert result.returncode != 0 and "res_xhigh_po between n and p: 0 in the extraction" in result.stderr


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "tools/resistor_lengths.py", str(tmp_path / "none.spice"),
                             str(tmp_path / "none.spice"), "top"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "no such file" in result.stderr


def test_garbled_length_fails(tmp_path):
    result = run(tmp_path, schematic=SCHEMATIC.replace("{60*scale}", "{60*size}"))
    assert result.returncode != 0 and "no .param" in result.stderr
    result = run(tmp_path, extracted=EXTRACTED.replace("w=1 l=20", "w=1"))
    assert result.returncode != 0 and "has no l" in result.stderr


def test_unknown_cell_and_no_resistor_fail(tmp_path):
    result = run(tmp_path, cell="other")
    assert result.returncode != 0 and "no subcircuit other" in result.stderr
    result = run(tmp_path, schematic=".subckt top p n q vss\n.ends top\n")
    assert result.returncode != 0 and "no resistor in top" in result.stderr
