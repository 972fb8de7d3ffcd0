import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


def project(tmp_path, drawn=True):
    """A project root with one configuration, its limits and a sign-off run of it."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "datasheet_limits.toml", tmp_path / "signoff/datasheet_limits.toml")
    config = (CASES / "datasheet_drawn.toml").read_text()
    if not drawn:
        config = config.split("[[cell]]")[0]
    (tmp_path / "signoff/case.toml").write_text(config)
    spec = tmp_path / "build/signoff/case/spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_values.csv", spec / "values.csv")
    shutil.copy(CASES / "datasheet_table.md", spec / "table.md")
    return tmp_path / "signoff/case.toml", spec


def rows(tmp_path, drawn=True):
    config, spec = project(tmp_path, drawn)
    return {row["name"]: row for row in datasheet.spec_rows(config, spec, tmp_path)}


# KNOWN ANSWERS

def test_margins(tmp_path):
    table = rows(tmp_path)
    k = table["k"]["corners"]
    assert k["tt"][1] == pytest.approx(0.7)  # nearer the minimum
    assert k["ss_cold"][1] == pytest.approx(0.2)  # nearer the maximum
    assert k["ff_cold"][1] == pytest.approx(-0.3)  # below the minimum
    assert table["power"]["corners"]["tt"][1] == pytest.approx(4.0)
    assert table["k"]["limit"] == "2.8 to 5.2"
    assert table["power"]["limit"] == "at most 60"


def test_margin_both_orders():
    spec = {"name": "k", "min": 2.8, "max": 5.2}
    assert datasheet.margin(spec, 3.0) == pytest.approx(0.2)
    assert datasheet.margin(spec, 5.0) == pytest.approx(0.2)
    assert datasheet.margin(spec, 5.4) == pytest.approx(-0.2)
    assert datasheet.margin({"name": "pm", "min": 45}, 80) == pytest.approx(35)


def test_netlist_label_drawn(tmp_path):
    table = rows(tmp_path)
    assert table["k"]["source"] == datasheet.EXTRACTED
    assert table["model"]["source"] == datasheet.MODEL


def test_netlist_label_every_block_drawn():
    spec = {"figure": "core_dc.k"}
    assert datasheet.source(spec, "configured", True) == datasheet.EXTRACTED
    assert datasheet.source(spec, "schematic", False) == datasheet.SCHEMATIC


def test_netlist_label_schematic(tmp_path):
    table = rows(tmp_path, drawn=False)
    assert table["k"]["source"] == datasheet.SCHEMATIC


def test_status_and_not_measured(tmp_path):
    table = rows(tmp_path)
    assert table["k"]["status"] == "missed"
    assert table["power"]["status"] == "met"
    assert table["model"]["corners"] == {}
    assert datasheet.row_cells(table["model"])[0] == "not measured"


def test_row_cells(tmp_path):
    cells = datasheet.row_cells(rows(tmp_path)["k"])
    assert cells == ["3.50 (+0.700)", "5.00 (+0.200)", "", "2.50 (-0.300)"]


def test_window_rows_say_what_they_watch():
    def row(name):
        return {"name": name, "about": f"about {name}", "unit": "us", "limit": "at most 300", "stretch": False,
                "corners": {}, "source": datasheet.EXTRACTED, "status": "met"}
    lines = datasheet.results_table([row("startup"), row("power"), row("wake_late")])
    assert lines[2].startswith("| about startup; the time for the bias lines")
    assert "differential output not watched |" in lines[4]
    assert lines[3].startswith("| about power | us |")


def test_noise_log():
    lines, records = datasheet.noise_table(CASES / "datasheet_noise.log")
    assert records["ss_hot"]["noise_uv_rms"] == pytest.approx(166)
    assert "| tt | 150 | 9.31 | 1085 | 3.20 | 8.2 | 85.3 | 41.6 | 12.8 | 96.8 | 0.1 | 31.5 |" in lines


def test_noise_log_missing_group(tmp_path):
    text = (CASES / "datasheet_noise.log").read_text()
    path = tmp_path / "noise.log"
    path.write_text(text.replace("core_uv_rms=66.6, ", ""))
    with pytest.raises(DatasheetError, match="noise ss_cold has no core_uv_rms"):
        datasheet.noise_table(path)


# BAD INPUT

@pytest.mark.parametrize("name", ["values.csv", "table.md"])
def test_missing_table(tmp_path, name):
    config, spec = project(tmp_path)
    (spec / name).unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.spec_rows(config, spec, tmp_path)


def test_missing_limits(tmp_path):
    config, spec = project(tmp_path)
    (tmp_path / "signoff/datasheet_limits.toml").unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.spec_rows(config, spec, tmp_path)


def test_row_missing_from_table(tmp_path):
    config, spec = project(tmp_path)
    text = (spec / "table.md").read_text()
    (spec / "table.md").write_text("\n".join(line for line in text.splitlines() if "Total power" not in line))
    with pytest.raises(DatasheetError, match="no row 'Total power'"):
        datasheet.spec_rows(config, spec, tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("3.5,", "3.5.1,", "not a number"),
    ("3.5,", "nan,", "not finite"),
    ("row,where", "name,where", "header"),
    ("power,tt,56.0,uW,schematic", "power,tt,56.0,uW,", "empty field"),
])
def test_garbled_values(tmp_path, old, new, message):
    config, spec = project(tmp_path)
    (spec / "values.csv").write_text((spec / "values.csv").read_text().replace(old, new, 1))
    with pytest.raises(DatasheetError, match=message):
        datasheet.spec_rows(config, spec, tmp_path)


def test_unknown_corner(tmp_path):
    config, spec = project(tmp_path)
    with (spec / "values.csv").open("a") as handle:
        handle.write("power,ss_weird,50,uW,schematic\n")
    row = {row["name"]: row for row in datasheet.spec_rows(config, spec, tmp_path)}["power"]
    with pytest.raises(DatasheetError, match="not a locked corner"):
        datasheet.row_cells(row)


def test_noise_log_missing_corner(tmp_path):
    text = (CASES / "datasheet_noise.log").read_text()
    path = tmp_path / "noise.log"
    path.write_text("\n".join(line for line in text.splitlines() if "ff_cold" not in line))
    with pytest.raises(DatasheetError, match="ff_cold"):
        datasheet.noise_table(path)


def test_readme_without_ports(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("# Onadem\n\n```\nblock diagram\n```\n\n## Use\n")
    with pytest.raises(DatasheetError, match="Ports"):
        datasheet.readme_parts(path)


def test_command_fails_loudly(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/datasheet.py"), "--root", str(tmp_path),
                             "--curves", str(tmp_path / "none"), "--noise", str(tmp_path / "none"),
                             "--out", str(tmp_path / "datasheet.md")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not (tmp_path / "datasheet.md").exists()


# BIAS CURRENT AND POWER-DOWN

K_IBIAS_LOG = """\
core_dc ibias_0u9: k=4.4, lin_err_pct=1.6, k_pin=4.9
core_dc ibias_1u0: k=4.0, lin_err_pct=0.8, k_pin=4.4
core_dc ibias_1u1: k=3.6, lin_err_pct=0.4, k_pin=4.0
Not a sign-off. Schematic of sumnet, filter, bias; runs in build/signoff/k_ibias.sim.core_dc/spec
"""


def test_k_ibias_exponent(tmp_path):
    path = tmp_path / "k_ibias.log"
    path.write_text(K_IBIAS_LOG)
    points, exponent = datasheet.k_ibias(path)
    assert points["ibias_1u0"]["k"] == pytest.approx(4.0)
    assert exponent == pytest.approx(-1.0, abs=1e-9)  # 3.6/4.4 = 0.9/1.1
    path.write_text(K_IBIAS_LOG.replace("k=4.4,", "k=3.6,").replace("k=3.6, lin_err_pct=0.4", "k=4.4, lin_err_pct=0.4"))
    assert datasheet.k_ibias(path)[1] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("core_dc ibias_1u1: k=3.6, lin_err_pct=0.4, k_pin=4.0\n", "", "no core_dc k at ibias_1u1"),
    ("k=4.0, lin_err_pct=0.8", "k=4.0", "no core_dc k at ibias_1u0"),
    ("k=3.6,", "k=3.6x,", "not a number"),
    ("k=4.4,", "k=-4.4,", "not positive"),
])
def test_k_ibias_refuses_bad_logs(tmp_path, old, new, message):
    path = tmp_path / "k_ibias.log"
    path.write_text(K_IBIAS_LOG.replace(old, new))
    with pytest.raises(DatasheetError, match=message):
        datasheet.k_ibias(path)
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.k_ibias(tmp_path / "missing.log")


def powerdown_run(tmp_path, skip=None):
    spec = tmp_path / "spec"
    for number, corner in enumerate(datasheet.CORNERS):
        folder = spec / "powerdown" / corner
        folder.mkdir(parents=True)
        lines = [f"ivdd_na = {8 + 10 * number}", "ibias_pin_na = 0.002", "ibias_pin_v = 1.8",
                 "outp_mv = 0.01", "outn_mv = 0.02"]
        if corner == skip:
            lines = lines[1:]
        (folder / "post.log").write_text("\n".join(lines) + "\n")
    return spec


def test_powerdown_table(tmp_path):
    lines = datasheet.powerdown_table(powerdown_run(tmp_path))
    assert lines[2] == "| tt | 8 | 0.002 | 1.80 | 0.01 | 0.02 |"
    assert lines[5].startswith("| ff_cold | 38 |")


def test_powerdown_table_refuses_a_missing_figure(tmp_path):
    with pytest.raises(DatasheetError, match="powerdown ss_hot: no ivdd_na"):
        datasheet.powerdown_table(powerdown_run(tmp_path, skip="ss_hot"))
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.powerdown_table(tmp_path / "nothing")


# MISMATCH SAMPLES

@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2)])
def test_sample_rows_show_the_worst(tmp_path, first, second):
    config, spec = project(tmp_path)
    with (spec / "values.csv").open("a") as handle:
        handle.write(f"k,ss_hot sample 1,{first},1/V,schematic\nk,ss_hot sample 2,{second},1/V,schematic\n")
    table = {row["name"]: row for row in datasheet.spec_rows(config, spec, tmp_path)}
    value, slack, full = table["k"]["corners"]["ss_hot"]
    assert value == pytest.approx(0.2)  # furthest below the 2.8 minimum
    assert slack == pytest.approx(-2.6)
    assert full == "ss_hot, worst of 2 samples"


DRAWING_LOG = """\
$ signoff sim signoff/onadem.toml offset powerdown
offset tt mismatch: vos_mv=-10.5..11.8(sigma 5.89)
powerdown tt: ivdd_na=0.18, ibias_pin_na=0.0015
powerdown ss_hot: ivdd_na=0.39, ibias_pin_na=0.0053
cmfb_loop tt: pm1=73.35, pm2=76.73
cmfb_loop ff_cold: pm1=73.2, pm2=77.37
startup tt: t_settle_us=150.8
startup ff_cold: t_settle_us=159.3
wake_held tt: t_settle_us=120.7
wake_late tt: t_settle_us=151.3
Not a sign-off. Schematic of filter; runs in build/signoff/x/spec
noise tt: noise_uv_rms=140.0, density_10hz_uv_rthz=9.31, core_uv_rms=85.3 and 9 more
noise ss_hot: noise_uv_rms=160.5, density_10hz_uv_rthz=10.35
"""


def drawing_logs(tmp_path, after_text):
    before, after = tmp_path / "before.log", tmp_path / "after.log"
    before.write_text(DRAWING_LOG)
    after.write_text(after_text)
    return before, after


def test_drawing_table_ranges(tmp_path):
    after = DRAWING_LOG.replace("sigma 5.89", "sigma 6.42").replace("pm1=73.2,", "pm1=71.0,")
    lines = datasheet.drawing_table(*drawing_logs(tmp_path, after))
    assert "| offset sigma at tt, 30 samples (mV) | 5.89 | 6.42 |" in lines
    assert "| first CMFB loop phase margin (deg) | 73.2 to 73.3 | 71.0 to 73.3 |" in lines
    assert "| power-down current (nA) | 0.180 to 0.390 | 0.180 to 0.390 |" in lines
    assert "| noise density at 10 Hz, schematic (uV/rtHz) | 9.31 to 10.35 | 9.31 to 10.35 |" in lines


def test_drawing_table_takes_corners_in_either_order(tmp_path):
    swapped = DRAWING_LOG.replace("startup tt: t_settle_us=150.8", "startup tt: t_settle_us=159.3", 1)
    swapped = swapped.replace("startup ff_cold: t_settle_us=159.3", "startup ff_cold: t_settle_us=150.8")
    lines = datasheet.drawing_table(*drawing_logs(tmp_path, swapped))
    assert "| start-up (us) | 151 to 159 | 151 to 159 |" in lines


def test_drawing_table_refuses_a_missing_bench(tmp_path):
    after = DRAWING_LOG.replace("wake_late tt: t_settle_us=151.3\n", "")
    with pytest.raises(DatasheetError, match="no wake_late t_settle_us"):
        datasheet.drawing_table(*drawing_logs(tmp_path, after))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.drawing_table(*drawing_logs(tmp_path, DRAWING_LOG.replace("pm2=76.73", "pm2=7x")))


EXTRACT_LOG = """\
wiring capacitance of build/extracted/mult_core.spice (fF)
op_ff = 13.00
wiring capacitance of build/extracted/filter.spice (fF)
midp_ff = 703.00
midn_ff = 694.72
midp_midn_difference_ff = 8.28
core_dc tt: k=3.79, lin_err_pct=0.84
core_ac tt: bw_mhz=5.40
Not a sign-off. Configured netlists; runs in build/signoff/core_extracted.sim.core_dc+core_ac/spec
core_dc tt: k=3.80, lin_err_pct=0.85
core_ac tt: bw_mhz=6.65
Not a sign-off. Schematic of sumnet, mult_core, filter, bias; runs in build/signoff/core_schematic.sim/spec
filter alone, extracted and then schematic, at the corners of signoff/filter.toml
filter_ac tt: dc_db=-0.02, f3db_khz=4.71, f0_khz=4.82, q=0.692
Not a sign-off. Configured netlists; runs in build/signoff/filter.sim.filter_ac/spec
filter_ac tt: dc_db=-0.02, f3db_khz=4.86, f0_khz=4.96, q=0.694
Not a sign-off. Schematic of filter; runs in build/signoff/filter_schematic.sim.filter_ac/spec
"""


def test_extract_tables_sides_by_order(tmp_path):
    path = tmp_path / "extract.log"
    path.write_text(EXTRACT_LOG)
    cap_line, pair_line, core, filter_lines = datasheet.extract_tables(path)
    assert cap_line == "op 13 fF, midp 703 fF, midn 695 fF"
    assert pair_line == "midp less midn 8.3 fF"
    assert core[2] == "| tt | 3.79 | 3.80 | 5.40 | 6.65 |"
    assert filter_lines[2] == "| tt | 4.82 | 4.96 | 0.692 | 0.694 | 4.71 | 4.86 |"


def test_extract_tables_needs_both_sides(tmp_path):
    path = tmp_path / "extract.log"
    path.write_text(EXTRACT_LOG.split("filter alone")[0])
    with pytest.raises(DatasheetError, match="schematic section of filter_ac"):
        datasheet.extract_tables(path)
    path.write_text(EXTRACT_LOG.replace("bw_mhz=6.65", "bw_mhz=6.6x"))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.extract_tables(path)


def test_drawing_table_refuses_an_abbreviation_mid_line(tmp_path):
    garbled = DRAWING_LOG.replace("startup tt: t_settle_us=150.8", "startup tt: t_settle_us=150.8 and 2 more, x=1")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.drawing_table(*drawing_logs(tmp_path, garbled))
