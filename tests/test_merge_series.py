import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def chain(lengths=(10, 10, 10, 10, 10), gate="g", width_last="1", ports="a b g vss"):
    return f"""\
* filter, extracted by Magic
.subckt filter {ports}
X0 a n1 vss sky130_fd_pr__res_xhigh_po w=1 l={lengths[0]}
X1 n2 n1 vss sky130_fd_pr__res_xhigh_po w=1 l={lengths[1]}
X2 n2 n3 vss sky130_fd_pr__res_xhigh_po w=1 l={lengths[2]}
X3 n3 n4 vss sky130_fd_pr__res_xhigh_po w=1 l={lengths[3]}
X4 n4 b vss sky130_fd_pr__res_xhigh_po w={width_last} l={lengths[4]}
X5 d {gate} s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
C0 n2 vss 2e-15
C1 n3 g 3e-15
C2 n2 n3 1e-15
C3 n1 n2 4e-15
C4 a n1 5e-15
.ends filter
"""


def run(tmp_path, text, *extra):
    source, out = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, "tools/merge_series.py", str(source), "--out", str(out), *extra],
                            cwd=ROOT, capture_output=True, text=True)
    return result, out.read_text() if out.exists() else ""


def body(text):
    return [line for line in text.splitlines() if line[:1] in "XC"]


# KNOWN ANSWERS
def test_middle_of_a_chain_becomes_one_resistor(tmp_path):
    result, text = run(tmp_path, chain())
    assert result.returncode == 0, result.stderr
    lines = body(text)
    assert "X1 n1 n4 vss sky130_fd_pr__res_xhigh_po w=1 l=30" in lines
    assert "X0 a n1 vss sky130_fd_pr__res_xhigh_po w=1 l=10" in lines
    assert "X4 n4 b vss sky130_fd_pr__res_xhigh_po w=1 l=10" in lines
    assert "X5 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1" in lines
    assert not any(line.startswith(("X2", "X3")) for line in lines)
    assert "C0 n1 vss 2e-15" in lines and "C1 n4 g 3e-15" in lines and "C2 n1 n4 1e-15" in lines
    assert "C4 a n1 5e-15" in lines and not any(line.startswith("C3") for line in lines)  # n1 to n1
    assert "3 inner segments merged into 1 resistors" in text


def test_joint_goes_to_the_nearer_end_either_way(tmp_path):
    lines = body(run(tmp_path, chain((10, 4, 20, 10, 10)))[1])
    assert "C0 n1 vss 2e-15" in lines and "C1 n4 g 3e-15" in lines  # 4 and 24 of 34
    lines = body(run(tmp_path, chain((10, 20, 4, 10, 10)))[1])
    assert "C0 n4 vss 2e-15" in lines and "C1 n4 g 3e-15" in lines  # 20 and 24 of 34
    lines = body(run(tmp_path, chain((10, 4, 4, 20, 10)))[1])
    assert "C0 n1 vss 2e-15" in lines and "C1 n1 g 3e-15" in lines  # 4 and 8 of 28


def test_joints_that_touch_more_are_kept(tmp_path):
    # a gate on n3, another width beyond it or n3 as a port leaves no chain with two inner segments
    other_width = chain().replace("X3 n3 n4 vss sky130_fd_pr__res_xhigh_po w=1", "X3 n3 n4 vss sky130_fd_pr__res_xhigh_po w=2")
    for text in (chain(gate="n3"), other_width, chain(ports="a b g n3 vss")):
        result, _ = run(tmp_path, text)
        assert result.returncode != 0 and "no resistor of four segments or more" in result.stderr


def test_kept_net_leaves_its_resistor_as_drawn(tmp_path):
    result, _ = run(tmp_path, chain(), "--keep", "b")
    assert result.returncode != 0 and "no resistor of four segments or more" in result.stderr
    result, _ = run(tmp_path, chain(), "--keep", "zz")
    assert result.returncode != 0 and "no element on zz" in result.stderr


# BAD INPUT
def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "tools/merge_series.py", str(tmp_path / "none.spice"), "--out",
                             str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "no such netlist" in result.stderr


def test_garbled_line_fails(tmp_path):
    result, text = run(tmp_path, chain().replace("C0 n2 vss 2e-15", "C0 n2 vss"))
    assert result.returncode != 0 and "is not 'name node node value'" in result.stderr and not text
    result, _ = run(tmp_path, chain().replace("X5 d g s vss sky130_fd_pr__nfet_01v8", "X5 d g s vss nfet"))
    assert result.returncode != 0 and "names no kit device" in result.stderr
    result, _ = run(tmp_path, chain().replace("l=10\nX2", "\nX2"))
    assert result.returncode != 0 and "without l" in result.stderr


def test_closed_loop_fails(tmp_path):
    result, _ = run(tmp_path, chain().replace("X0 a n1", "X0 n5 n1").replace("X4 n4 b", "X4 n4 n5"))
    assert result.returncode != 0 and "closed loop" in result.stderr
