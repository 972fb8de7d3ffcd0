import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import headroom_deck  # noqa: E402
import split_mismatch  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, *args], cwd=ROOT, capture_output=True, text=True)


# SIM CONFIG
def test_sim_config_writes_one_corner(tmp_path):
    out = tmp_path / "sim.toml"
    result = run("tools/sim_config.py", "--corner", "sim:ss:1.62:-20", "--bench", "demod", "--out", str(out))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert 'process = "ss"' in text and "vdd = 1.62" in text and "temp = -20.0" in text
    assert 'deck = "benches/demod.sp"' in text
    assert "res =" not in text


def test_sim_config_passes_passive_corner(tmp_path):
    out = tmp_path / "sim.toml"
    result = run("tools/sim_config.py", "--corner", "x:tt:1.8:27:low", "--bench", "core_ac", "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert 'res = "low"' in out.read_text() and 'cap = "low"' in out.read_text()


def test_sim_config_rejects_unknown_corner(tmp_path):
    out = tmp_path / "sim.toml"
    result = run("tools/sim_config.py", "--corner", "sim:nokit:1.8:27", "--bench", "demod", "--out", str(out))
    assert result.returncode == 2
    assert "unknown corner 'nokit'" in result.stderr
    assert not out.exists()


def test_sim_config_rejects_garbled_corner(tmp_path):
    result = run("tools/sim_config.py", "--corner", "sim:tt:1.8", "--bench", "demod",
                 "--out", str(tmp_path / "sim.toml"))
    assert result.returncode == 2 and "NAME:PROCESS:VDD:TEMP" in result.stderr


# MISMATCH SPLIT
NETLIST = """\
.subckt cell a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1 as=1 pd=9 ps=9
xr1 a b vss sky130_fd_pr__res_high_po w=1 l=10
XM2 b a vss vss sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1 as=1 pd=9 ps=9
.ends
"""


def test_split_marks_every_mos_and_nothing_else():
    text, count = split_mismatch.quiet(NETLIST)
    assert count == 2
    assert "sky130_fd_pr__nfet_01v8 mult=1e12 w=4" in text
    assert "sky130_fd_pr__pfet_01v8 mult=1e12 w=4" in text
    assert "res_high_po w=1 l=10\n" in text


def test_split_keeps_the_named_block(tmp_path):
    source = tmp_path / "src"
    source.mkdir()
    for cell in split_mismatch.CELLS:
        (source / f"{cell}.spice").write_text(NETLIST)
    result = run("tools/split_mismatch.py", "--keep", "filter", "--source", str(source), "--out", str(tmp_path / "out"))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out" / "filter.spice").read_text() == NETLIST
    assert "mult=1e12" in (tmp_path / "out" / "mult_core.spice").read_text()


def test_split_fails_on_missing_block(tmp_path):
    result = run("tools/split_mismatch.py", "--keep", "filter", "--source", str(tmp_path), "--out", str(tmp_path / "out"))
    assert result.returncode != 0 and "missing" in result.stderr


# HEADROOM DECK
def test_headroom_deck_matches_its_generator():
    assert (ROOT / "benches" / "headroom.sp").read_text() == headroom_deck.deck()
