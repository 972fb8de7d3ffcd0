import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import figures  # noqa: E402
import headroom_deck  # noqa: E402
import loop_route  # noqa: E402
import pytest  # noqa: E402
import resistor_loads  # noqa: E402
import sim_config  # noqa: E402
import split_mismatch  # noqa: E402
import tomllib  # noqa: E402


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


PROJECT = """\
include = "signoff/onadem.limits.toml"
[library]
cells = ["sumnet", "mult_core", "filter"]
schematic = "circuits/{cell}.spice"
bench = "demod"
reason = "analog"
[[cell]]
name = "mult_core"
layout = "build/gds/mult_core.gds"
parasitics = "c"
[[bench]]
name = "demod"
deck = "benches/demod.sp"
post = "python3 tools/figures.py demod"
[[bench]]
name = "startup"
deck = "benches/startup.sp"
post = "python3 tools/figures.py startup --windows benches/startup.windows"
"""


def project(tmp_path, text=PROJECT):
    path = tmp_path / "project.toml"
    path.write_text(text)
    return str(path)


def test_sim_config_takes_blocks_and_layout_from_the_project(tmp_path):
    out = tmp_path / "sim.toml"
    result = run("tools/sim_config.py", "--config", project(tmp_path), "--corner", "c:tt:1.8:27",
                 "--bench", "startup", "--name", "mine", "--out", str(out))
    assert result.returncode == 0, result.stderr
    config = tomllib.loads(out.read_text())
    assert config["name"] == "mine"
    assert config["library"]["cells"] == ["sumnet", "mult_core", "filter"]
    assert config["cell"] == [{"name": "mult_core", "layout": "build/gds/mult_core.gds", "parasitics": "c"}]
    assert config["bench"] == [{"name": "startup", "deck": "benches/startup.sp",
                                "post": "python3 tools/figures.py startup --windows benches/startup.windows"}]
    assert "include" not in config
    assert "mult_core from the extraction of build/gds/mult_core.gds" in result.stdout
    assert "sumnet, filter from the schematic" in result.stdout


def test_sim_config_says_when_nothing_is_drawn(tmp_path):
    out = tmp_path / "sim.toml"
    result = run("tools/sim_config.py", "--config", "signoff/schematic.toml", "--corner", "c:tt:1.8:27",
                 "--bench", "headroom", "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert "no block comes from an extraction" in result.stdout
    assert tomllib.loads(out.read_text())["name"] == "sim"


def test_sim_config_takes_the_drawn_core_by_default(tmp_path):
    out = tmp_path / "sim.toml"
    result = run("tools/sim_config.py", "--corner", "c:tt:1.8:27", "--bench", "demod", "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert "mult_core from the extraction of build/gds/mult_core.gds" in result.stdout


def test_sim_config_schematic_override_drops_layout(tmp_path):
    out = tmp_path / "sim.toml"
    result = run("tools/sim_config.py", "--config", project(tmp_path), "--schematic", "build/x/{cell}.spice",
                 "--corner", "c:tt:1.8:27", "--bench", "demod", "--out", str(out))
    assert result.returncode == 0, result.stderr
    config = tomllib.loads(out.read_text())
    assert config["library"]["schematic"] == "build/x/{cell}.spice"
    assert "cell" not in config and "layout" not in out.read_text()
    assert "no block comes from an extraction" in result.stdout


@pytest.mark.parametrize("temp, scale", [(-20, 1.0691), (85, 0.9147), (27, 1.0)])
def test_filter_scale_follows_the_resistor_tc(temp, scale):
    assert sim_config.filter_scale(temp) == pytest.approx(scale, abs=1e-4)
    corner = sim_config.parse_corner(f"c:ss:1.62:{temp}:high", filter_tc=True)
    assert corner["params"] == {"filter_res_scale": pytest.approx(scale, abs=1e-4)}
    assert corner["res"] == "high"


def test_corner_parameters_and_explicit_scale():
    corner = sim_config.parse_corner("c:tt:1.8:-20:triode_load_length=60.5:filter_res_scale=1.2", filter_tc=True)
    assert "res" not in corner
    assert corner["params"] == {"triode_load_length": 60.5, "filter_res_scale": 1.2}
    assert "params" not in sim_config.parse_corner("c:tt:1.8:-20")


@pytest.mark.parametrize("text, message", [
    ("c:tt:1.8:27:low:length", "not KEY=NUMBER"),
    ("c:tt:1.8:27:length=long", "not KEY=NUMBER"),
    ("c:tt:hot:27", "not a number"),
    ("c-1:tt:1.8:27", "plain word"),
])
def test_corner_garbled(text, message):
    with pytest.raises(ValueError, match=message):
        sim_config.parse_corner(text)


def test_sim_config_rejects_unknown_bench(tmp_path):
    out = tmp_path / "sim.toml"
    result = run("tools/sim_config.py", "--config", project(tmp_path), "--corner", "c:tt:1.8:27",
                 "--bench", "core_dc", "--out", str(out))
    assert result.returncode == 2 and "bench core_dc is not in the configuration" in result.stderr
    assert not out.exists()


def test_sim_config_rejects_missing_or_broken_config(tmp_path):
    for text in (None, "[library\n", "[[bench]]\nname = 'demod'\n"):
        path = tmp_path / "broken.toml"
        if text is not None:
            path.write_text(text)
        result = run("tools/sim_config.py", "--config", str(path), "--corner", "c:tt:1.8:27",
                     "--bench", "demod", "--out", str(tmp_path / "sim.toml"))
        assert result.returncode == 2 and "broken.toml" in result.stderr


def test_sim_config_reads_the_project_configurations():
    for name, benches in (("onadem", ("demod", "startup")), ("schematic", ("headroom", "mirror_loop"))):
        config = sim_config.read_config(ROOT / "signoff" / f"{name}.toml")
        assert set(benches) <= {bench["name"] for bench in config["bench"]}
    assert sim_config.read_config(ROOT / "signoff" / "schematic.toml")["library"]["schematic"] == \
        "build/schematic/{cell}.spice"


# LOOP ROUTE
JOINED = """\
.subckt core_half inp inn s x xf g gp gn out rep vbp vbn vdd vss
xccomp ncomp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends core_half
.subckt mult_core sp sn dp dn op on ibc vdd vss
xbias ibc nbias vctl gcm s vfs vdd vss core_bias
xhalfa sp sn s xa xa ga gpa gna op rep ibc nbias vdd vss core_half ; half A
xhalfb dp dn s xb xb gb gpb gnb on rep ibc nbias vdd vss core_half
xvcra s vctl vfs vss core_vcr
xvcrb s vctl vfs vss core_vcr
xload op on rep vgt ibc vss vdd core_load
.ends mult_core
"""


WIRE = {net: (30 + number) * 1e-15 for number, net in enumerate(loop_route.WIRE_NETS)}
HALF_WIRE = {"ncomp": 10e-15}


def routed(text=JOINED):
    return loop_route.route(text, WIRE, HALF_WIRE)


def extraction(half_a=6.0, half_b=4.0):
    """An extracted core whose wiring on each net is known: 30 fF + 1 fF per place in WIRE_NETS."""
    lines = [".subckt mult_core sp sn dp dn op on ibc vdd vss"]
    for number, net in enumerate(loop_route.WIRE_NETS):
        lines.append(f"C{number}a {net} vss {20 + number}f")
        lines.append(f"C{number}b op {net} 10f")
    lines += [f"C20 xhalfa_ncomp vss {half_a}f", "C21 xhalfa_ncomp xhalfa_ncomp 3f",
              f"C22 xhalfb_ncomp vss {half_b}f", "C23 op on 5f", ".ends mult_core"]
    return "\n".join(lines) + "\n"


def test_loop_route_reads_the_extracted_wiring():
    loads, half_loads = loop_route.extracted_loads(extraction())
    assert loads == pytest.approx(WIRE, abs=1e-20)
    assert list(loads) == list(loop_route.WIRE_NETS)
    assert half_loads == pytest.approx({"ncomp": 6e-15})


def test_loop_route_takes_the_larger_half_in_either_order():
    assert loop_route.extracted_loads(extraction(6.0, 4.0))[1]["ncomp"] == pytest.approx(6e-15)
    assert loop_route.extracted_loads(extraction(4.0, 6.0))[1]["ncomp"] == pytest.approx(6e-15)


@pytest.mark.parametrize("change, message", [
    (("C3a gnb vss 23f", "C3a gnb vss 23q"), "unknown unit"),
    (("gnb", "gnd"), "no capacitor on gnb"),
    (("C22 xhalfb_ncomp vss", "C22 xhalfb_plate vss"), "no capacitor on xhalfb_ncomp"),
])
def test_loop_route_refuses_a_broken_extraction(change, message):
    text = extraction()
    assert change[0] in text
    with pytest.raises(loop_route.RouteError, match=message):
        loop_route.extracted_loads(text.replace(*change))


def test_loop_route_refuses_an_empty_extraction():
    with pytest.raises(loop_route.RouteError, match="no capacitor in the netlist"):
        loop_route.extracted_loads(".subckt mult_core op on\n.ends\n")


def test_loop_route_splits_joined_halves():
    lines = routed().splitlines()
    half_a = "xhalfa sp sn s xa xfa ga gpa gna op rep ibc nbias vdd vss core_half ; half A"
    assert half_a in lines
    assert "xhalfb dp dn s xb xfb gb gpb gnb on rep ibc nbias vdd vss core_half" in lines
    assert lines.index("rw_xa xa xfa 50") == lines.index(half_a) + 1
    assert lines.index("rw_xb xb xfb 50") < lines.index(".ends mult_core")


def test_loop_route_opens_the_servo_at_the_vcr_gates():
    lines = routed().splitlines()
    assert "xvcra s vctl_gate vfs vss core_vcr" in lines
    assert "xvcrb s vctl_gate vfs vss core_vcr" in lines
    assert "rw_vctl vctl vctl_gate 50" in lines
    assert "xbias ibc nbias vctl gcm s vfs vdd vss core_bias" in lines


def test_loop_route_adds_every_wire_load_once():
    lines = routed().splitlines()
    loads = [line.partition(";")[0].split() for line in lines if line.startswith("cw_") and "ncomp" not in line]
    assert len(loads) == len(loop_route.WIRE_NETS) == 12
    assert ["cw_gpa", "gpa", "vss", "30.0f"] in loads and ["cw_s", "s", "vss", "36.0f"] in loads
    assert ["cw_vctl", "vctl", "vss", "39.0f"] in loads
    assert all(lines.index(line) < lines.index(".ends mult_core") for line in lines if line.startswith("cw_"))
    assert lines.index(".ends core_half") < min(lines.index(line) for line in lines if line.startswith("cw_")
                                                 and not line.startswith("cw_ncomp"))


def test_loop_route_loads_the_mim_plate_inside_each_half():
    lines = routed().splitlines()
    plate = [line for line in lines if line.startswith("cw_ncomp")]
    assert len(plate) == len(loop_route.HALF_NETS) == 1
    assert plate[0].partition(";")[0].split() == ["cw_ncomp", "ncomp", "vss", "10.0f"]
    assert lines.index("xccomp ncomp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10") < lines.index(plate[0])
    assert lines.index(plate[0]) + 1 == lines.index(".ends core_half")


def test_loop_route_on_the_present_core():
    text = (ROOT / "circuits" / "mult_core.spice").read_text()
    assert not any(line.split()[0][0] in "rcl" for line in text.splitlines()
                   if line.strip() and not line.startswith(("*", ".")))
    lines = routed(text).splitlines()
    for half in ("a", "b"):
        assert f"rw_x{half} x{half} xf{half} 50" in lines
    assert "rw_vctl vctl vctl_gate 50" in lines
    assert sum(line.startswith("cw_") for line in lines) == len(loop_route.WIRE_NETS) + len(loop_route.HALF_NETS)


@pytest.mark.parametrize("change, message", [
    (("xhalfb dp dn s xb xb", "xhalfb dp dn s xb xq"), "xhalfb does not connect"),
    (("xhalfa ", "xhalf_a "), "one instance xhalfa"),
    (("xload op on rep vgt", "xload op on xfa vgt"), "xfa is already used"),
    ((".subckt mult_core", ".subckt other_core"), "one .subckt mult_core"),
    (("xload op", "rw_xa xa xfa 50\nxload op"), "already holds an ideal element"),
    (("xload op", "cw_s s vss 30f\nxload op"), "already holds an ideal element"),
    (("xvcrb s vctl vfs", "xvcrb s vfs vfs"), "xvcrb does not connect vctl once"),
    (("xvcra s vctl vfs vss", "xvcra s vctl vfs vss vctl_gate"), "vctl_gate is already used"),
    (("xload op on rep vgt", "xload op on rep vbt"), "no net vgt in mult_core"),
    (("xccomp ncomp vss", "xccomp nplate vss"), "no net ncomp in core_half"),
    ((".subckt core_half", ".subckt other_half"), "one .subckt core_half"),
])
def test_loop_route_fails_loudly(change, message):
    with pytest.raises(loop_route.RouteError, match=message):
        routed(JOINED.replace(*change))


def test_loop_route_writes_every_cell(tmp_path):
    source = tmp_path / "circuits"
    source.mkdir()
    (source / "mult_core.spice").write_text(JOINED)
    (source / "filter.spice").write_text(NETLIST)
    extracted = tmp_path / "mult_core_extracted.spice"
    extracted.write_text(extraction())
    command = ("tools/loop_route.py", "--source", str(source), "--out", str(tmp_path / "out"),
               "--extracted", str(extracted))
    result = run(*command)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out" / "mult_core.spice").read_text()
    assert "rw_xa xa xfa 50" in text and "rw_vctl vctl vctl_gate 50" in text and "cw_gpa gpa vss 30.0f" in text
    assert "cw_ncomp ncomp vss 6.0f" in text
    assert (tmp_path / "out" / "filter.spice").read_text().endswith(NETLIST)

    (source / "mult_core.spice").write_text(JOINED.replace("xhalfb", "xother"))
    result = run(*command)
    assert result.returncode != 0 and "one instance xhalfb" in result.stderr

    (source / "mult_core.spice").unlink()
    result = run(*command)
    assert result.returncode != 0 and "no such file" in result.stderr

    (source / "mult_core.spice").write_text(JOINED)
    extracted.unlink()
    result = run(*command)
    assert result.returncode != 0 and "no such extraction" in result.stderr


# RESISTOR LOADS
LOADS = """\
.subckt core_load op on rep ibc vss vdd
xmtp op vgt vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=9 ad=0.32 as=0.32 pd=2.78 ps=2.78 ; load
xmtn on vgt vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=9 ad=0.32 as=0.32 pd=2.78 ps=2.78
xmtrep_a rep vgt rep_mid vss sky130_fd_pr__nfet_01v8 w=1.1 l=12 ad=0.32 as=0.32 pd=2.78 ps=2.78
.ends core_load
"""


def test_resistor_loads_replace_the_pair():
    lines = resistor_loads.replace_loads(LOADS, 77.5).splitlines()
    assert lines[0] == ".param triode_load_length=77.5"
    assert lines[2].startswith("xrtp op vss vss sky130_fd_pr__res_high_po w=0.35 l={triode_load_length}")
    assert lines[3].startswith("xrtn on vss vss sky130_fd_pr__res_high_po w=0.35 l={triode_load_length}")
    assert lines[4].startswith("xmtrep_a rep vgt rep_mid vss sky130_fd_pr__nfet_01v8")


def test_resistor_loads_on_the_present_core():
    text = resistor_loads.replace_loads((ROOT / "circuits" / "mult_core.spice").read_text(), 77.5)
    assert text.count("sky130_fd_pr__res_high_po w=0.35 l={triode_load_length}") == 2


@pytest.mark.parametrize("change, message", [
    (("xmtn on", "xmtq on"), "no triode load xmtn"),
    (("xmtp op vgt", "xmtp on vgt"), "not an nfet_01v8 from op"),
    (("xmtn on vgt vss vss sky130_fd_pr__nfet", "xmtn on vgt vss vss sky130_fd_pr__pfet"), "not an nfet_01v8"),
])
def test_resistor_loads_fail_loudly(change, message):
    with pytest.raises(resistor_loads.LoadError, match=message):
        resistor_loads.replace_loads(LOADS.replace(*change), 77.5)


def test_resistor_loads_need_a_length():
    with pytest.raises(resistor_loads.LoadError, match="positive"):
        resistor_loads.replace_loads(LOADS, 0)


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


def test_headroom_deck_watches_the_saturation_at_x_and_the_filter_pairs():
    names = [name for name, _, _ in headroom_deck.DEVICES]
    for name in ("squarer_p_a", "squarer_n_b", "mirror_in_a", "mirror_in_b", "gm1_input_p", "gm3_input_n",
                 "cmfb1_sense_a", "cmfb2_ref_b", "servo_replica", "vcr_follower_src"):
        assert name in names
    assert len(set(names)) == len(names)


# NOISE GROUPS OF THE FILTER
FILTER_GROUPS = {
    "tails": [f"xgm{stage}.xtail_{side}" for stage in "123" for side in "pn"],
    "input_pairs": [f"xgm{stage}.xinput_{side}" for stage in "123" for side in "pn"],
    "filter_sinks": [f"x{name}{side}" for name in ("sink1", "casc1", "trim1", "casctrim1", "sink2", "trim2")
                     for side in "pn"],
    "cmfb": [f"xcmfb{number}.x{name}" for number in "12" for name in
             ("tail_a", "tail_b", "sense_a", "ref_a", "sense_b", "ref_b", "diode_control", "diode_spill")],
    "filter_rest": ["xdiode", "xcopy_cm", "xcopy_sink", "xcasc_ref", "xsink_ref", "xpark", "xclamp_p", "xclamp_n"],
}


def filter_transistors(cells, cell="filter", prefix=""):
    """Instance paths and kinds of every MOS within the filter."""
    found = {}
    for name, child in cells[cell].items():
        if child in cells:
            found.update(filter_transistors(cells, child, f"{prefix}{name}."))
        elif child.startswith("sky130_fd_pr__") and child.endswith("fet_01v8"):
            found[prefix + name] = child
    return found


def test_noise_groups_hold_every_filter_transistor():
    transistors = filter_transistors(headroom_deck.instances(ROOT / "circuits"))
    assert sorted(transistors) == sorted(path for paths in FILTER_GROUPS.values() for path in paths)
    for group, paths in FILTER_GROUPS.items():
        for path in paths:
            device = f"m.xch.xfilt.{path}.m{transistors[path]}"
            assert figures.group_of(device) == group, device
            assert figures.group_of(device + ".1overf") == group


def test_noise_groups_of_other_devices():
    assert figures.group_of("r.xch.xfilt.xres_cm_high.rbody") == "filter_rest"
    assert figures.group_of("rnoise_sense2n") == "xhigh_resistors"
    assert figures.group_of("m.xch.xcore.xhalfa.xmsqp_1.msky130_fd_pr__nfet_01v8") == "core"
    assert figures.group_of("m.xch.xbias.xmref.msky130_fd_pr__pfet_01v8") == "bias"
    assert figures.group_of("m.xmirror_in.msky130_fd_pr__pfet_01v8") == "bench"


CIRCUIT = """\
.subckt channel a b
xcore a b core
.ends
.subckt core a b
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ; note
xr1 a b vss sky130_fd_pr__res_high_po w=1 l={10*scale}
.ends
"""


def test_headroom_paths_resolve(tmp_path):
    (tmp_path / "c.spice").write_text(CIRCUIT)
    cells = headroom_deck.instances(tmp_path)
    headroom_deck.resolve(cells, "xcore.xm1", "nfet")
    with pytest.raises(ValueError, match="not a pfet_01v8"):
        headroom_deck.resolve(cells, "xcore.xm1", "pfet")
    with pytest.raises(ValueError, match="no instance xm2 in core"):
        headroom_deck.resolve(cells, "xcore.xm2", "nfet")
    with pytest.raises(ValueError, match="res_high_po, not a nfet"):
        headroom_deck.resolve(cells, "xcore.xr1", "nfet")


# NETS READ INSIDE THE FILTER
FILTER_LABELS = {"inp", "inn", "outp", "outn", "ibf", "en", "enb", "vdd", "vss", "midp", "midn", "sense1p", "sense1n",
                 "sense2p", "sense2n", "vcmf", "vcmf_mid", "control1", "control2"}


def deck_text(path, home=ROOT / "benches"):
    """A deck with the files that it includes from its own folder written out in place."""
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            included = (path.parent / fields[1]).resolve()
            if included.parent == home.resolve():
                lines += deck_text(included, home).splitlines()
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def onadem_decks():
    config = tomllib.loads((ROOT / "signoff" / "onadem.toml").read_text())
    return [bench["deck"] for bench in config["bench"] if "deck" in bench]


@pytest.mark.parametrize("deck", onadem_decks())
def test_onadem_benches_read_only_labelled_filter_nets(deck):
    text = deck_text(ROOT / deck)
    rows = [line.partition(";")[0].split() for line in text.splitlines()]
    instances = ["xch.xfilt"] + [fields[0] for fields in rows
                                 if len(fields) > 2 and fields[0].lower().startswith("x") and fields[-1] == "filter"]
    for instance in instances:
        for path in re.findall(rf"(?<!\w){re.escape(instance)}\.([\w.]+)", text):
            assert path in FILTER_LABELS, f"{deck} reads {instance}.{path}"


def test_filter_nets_found_through_an_include(tmp_path):
    (tmp_path / "part.spice").write_text(".include ../circuits/filter.spice\nsave x1.xgm1.source_p\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include part.spice\nx1 a b c d e f g h i filter\nsave x1.vcmf @m.x1.xpark[id]\n")
    text = deck_text(deck, tmp_path)
    assert ".include ../circuits/filter.spice" in text
    assert re.findall(r"(?<!\w)x1\.([\w.]+)", text) == ["xgm1.source_p", "vcmf", "xpark"]


@pytest.mark.parametrize("bench", ["startup", "wake_held", "wake_late"])
def test_startup_windows_cover_the_bench(bench):
    deck = deck_text(ROOT / "benches" / f"{bench}.sp")
    columns = next(line.split()[2:] for line in deck.splitlines() if line.startswith("wrdata startup.dat"))
    windows = [line.split()[0] for line in (ROOT / "benches" / "startup.windows").read_text().splitlines()
               if line.split("#")[0].strip()]
    assert columns == windows
    assert not any("@m." in line for line in deck.splitlines())


@pytest.mark.parametrize("bench", ["powerdown", "wake_held", "wake_late"])
def test_power_down_decks_feed_ibias_from_a_mirror(bench):
    lines = [line.split() for line in deck_text(ROOT / "benches" / f"{bench}.sp").splitlines()[1:]]
    sources = [fields for fields in lines if fields and fields[0].lower().startswith("i")]
    assert sources and not any("ibias" in fields[1:3] for fields in sources)
    assert any(fields[0] == "xmirror_out" for fields in lines if fields)


DRAWN_FILTER = PROJECT.replace('[[bench]]\nname = "demod"',
                               '[[cell]]\nname = "filter"\nlayout = "build/gds/filter.gds"\n[[bench]]\nname = "demod"', 1)


def test_sim_config_takes_the_drawn_filter_without_the_scale(tmp_path):
    out = tmp_path / "sim.toml"
    result = run("tools/sim_config.py", "--config", project(tmp_path, DRAWN_FILTER), "--corner", "c:tt:1.8:27",
                 "--bench", "demod", "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert "filter from the extraction of build/gds/filter.gds" in result.stdout


def test_sim_config_scaled_filter_comes_from_its_schematic(tmp_path):
    out = tmp_path / "sim.toml"
    result = run("tools/sim_config.py", "--config", project(tmp_path, DRAWN_FILTER), "--filter-tc",
                 "--corner", "c:ss:1.62:85:high", "--bench", "demod", "--out", str(out))
    assert result.returncode == 0, result.stderr
    config = tomllib.loads(out.read_text())
    assert {"name": "filter", "layout": ""} in config["cell"]
    assert {"name": "mult_core", "layout": "build/gds/mult_core.gds", "parasitics": "c"} in config["cell"]
    assert "sumnet, filter from the schematic" in result.stdout
    assert "mult_core from the extraction" in result.stdout
