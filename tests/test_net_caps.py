import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "extracted_caps.spice"


def run(*args):
    return subprocess.run([sys.executable, "tools/net_caps.py", *args], cwd=ROOT, capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


# KNOWN ANSWERS
def test_sums_ground_and_coupling():
    result = run(str(CASE), "op", "on", "sp")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["op_ff"] == 13.0
    assert values["on_ff"] == 3.5
    assert values["sp_ff"] == 20.0


def test_reads_pico_and_order_does_not_matter():
    first = figures(run(str(CASE), "vdd", "op").stdout)
    second = figures(run(str(CASE), "op", "vdd").stdout)
    assert first == second
    assert first["vdd_ff"] == 100.0


# BAD INPUT
def test_missing_netlist_fails(tmp_path):
    result = run(str(tmp_path / "none.spice"), "op")
    assert result.returncode != 0 and "no such netlist" in result.stderr


def test_unknown_net_fails():
    result = run(str(CASE), "op", "gpa")
    assert result.returncode != 0 and "gpa" in result.stderr


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("C0 op vss twelve\n")
    result = run(str(bad), "op")
    assert result.returncode != 0 and "not a capacitance" in result.stderr


def test_netlist_without_capacitors_fails(tmp_path):
    bad = tmp_path / "bare.spice"
    bad.write_text("X0 op sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    result = run(str(bad), "op")
    assert result.returncode != 0 and "no capacitor" in result.stderr


# PAIRS
def test_pair_difference_in_both_orders():
    values = figures(run(str(CASE), "op", "on", "--pair", "op", "on").stdout)
    assert values["op_on_difference_ff"] == 9.5
    values = figures(run(str(CASE), "op", "on", "--pair", "on", "op").stdout)
    assert values["on_op_difference_ff"] == -9.5


def test_pair_of_unlisted_net_fails():
    result = run(str(CASE), "op", "--pair", "op", "on")
    assert result.returncode != 0 and "not among the nets" in result.stderr
