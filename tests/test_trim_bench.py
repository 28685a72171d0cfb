# ----------------------------------------------------------------------------
# test_trim_bench.py: reading the trim bench's operating points
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


FINE = bench.temperatures(5)


def second_output(line):
    """A case line with vref09, vflt09 and vbg09 added: the tap at nine tenths of vbg, and VREF09
    with 10 ppm/C a code about code 6 rather than 8."""
    words = line.split()
    code, temp, vbg = float(words[1]), float(words[2]), float(words[5])
    vref09 = 0.9 * (1 + 1e-6 * (code - 6) * 10 * (temp - 22.5))
    return f"{line.rstrip()}  {vref09:.8e}  {0.9 * vbg:.8e}  {0.9 * vbg:.8e} "


def case_text():
    lines = (CASES / "trim_points.dat").read_text().splitlines()
    return "\n".join(second_output(line) for line in lines if line.strip()) + "\n"


def read(text):
    return bench.read_points(text, FINE)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_reads_every_point():
    rows = read(case_text())
    assert len(rows) == 16 * 26
    code, temp, vref, vflt, vbg, vref09, vflt09, vbg09 = rows[0]
    assert (code, temp) == (0, -40.0)
    assert vref == pytest.approx(1.0 + 1e-6 * (0 - 8) * 10 * (-40 - 22.5), abs=1e-9)
    assert vref09 == pytest.approx(0.9 * (1.0 + 1e-6 * (0 - 6) * 10 * (-40 - 22.5)), abs=1e-9)
    assert vbg09 == pytest.approx(0.9 * vbg, abs=1e-8)


def test_points_give_known_slopes():
    # The case has 10 ppm/C a code about code 8, so the span is -80 to +70.
    records = [(code, temp, vref) for code, temp, vref, *_ in read(case_text())]
    result = bench.trim.figures(bench.trim.curves_from_rows(records))
    assert result["code"] == 8
    assert result["span_low_ppm"] == pytest.approx(-80.0, rel=1e-4)
    assert result["span_high_ppm"] == pytest.approx(70.0, rel=1e-4)
    assert result["step_max_ppm"] == pytest.approx(10.0, rel=1e-4)


def test_order_of_lines_does_not_matter():
    text = "\n".join(reversed(case_text().splitlines()))
    assert sorted(read(text)) == sorted(read(case_text()))


def test_ci_grid():
    temps = bench.temperatures(bench.CI_STEP)
    assert temps[0] == -40 and temps[-1] == 85
    assert len(temps) == 11
    assert temps[1] - temps[0] == pytest.approx(12.5)


def test_fine_grid():
    assert len(FINE) == 26
    assert FINE[1] == -35


@pytest.mark.parametrize("step", [7, 0, -5, 200])
def test_step_that_misses_an_end(step):
    with pytest.raises(ValueError):
        bench.temperatures(step)


def test_points_on_the_other_grid():
    with pytest.raises(ValueError):
        bench.read_points(case_text(), bench.temperatures(bench.CI_STEP))


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_point():
    lines = case_text().splitlines()
    with pytest.raises(ValueError):
        read("\n".join(lines[:100] + lines[101:]))


def test_repeated_point():
    lines = case_text().splitlines()
    with pytest.raises(ValueError):
        read("\n".join(lines[:-1] + [lines[0]]))


@pytest.mark.parametrize("column", range(9))
def test_garbled_number(column):
    lines = case_text().splitlines()
    words = lines[5].split()
    words[column] = words[column].replace("e", "x")
    lines[5] = " ".join(words)
    with pytest.raises(ValueError):
        read("\n".join(lines))


def test_short_line():
    lines = case_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:8])
    with pytest.raises(ValueError):
        read("\n".join(lines))


def test_not_a_code():
    lines = case_text().splitlines()
    words = lines[3].split()
    words[1] = "8.5"
    lines[3] = " ".join(words)
    with pytest.raises(ValueError):
        read("\n".join(lines))


def test_empty():
    with pytest.raises(ValueError):
        read("")


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read((tmp_path / "points.dat").read_text())


# ----------------------------------------------------------------------------
# Production trim points
# ----------------------------------------------------------------------------

def centre_line(code, temp, volts=1.0):
    tap = 0.9 * volts
    return (f" {volts:.8e}  {code:.8e}  {temp:.8e}  {volts:.8e}  {volts:.8e}  {volts:.8e}"
            f"  {tap:.8e}  {tap:.8e}  {tap:.8e} ")


def test_ci_grid_adds_room_at_the_centre_code():
    temps = bench.temperatures(bench.CI_STEP)
    assert bench.extra_temps(temps) == [25.0]
    text = bench.deck("header.spice", "netlist.spice", 1.8, temps, tester=[25.0])
    assert text.count("foreach temp_c") == 17
    assert text.count("wrdata points.dat") == 16
    assert text.count("wrdata tester.dat") == 1
    last = text[text.rindex("alter vt0"):]
    assert "alter vt0 dc = 0\nalter vt1 dc = 0\nalter vt2 dc = 0\nalter vt3 dc = 1.8\nforeach temp_c 25\n" in last
    assert "echo tester_retry 8 $temp_c" in last


def test_fine_grid_holds_both_test_temperatures():
    assert bench.extra_temps(FINE) == []
    text = bench.deck("header.spice", "netlist.spice", 1.8, FINE)
    assert text.count("foreach temp_c") == 16
    assert "tester" not in text


def test_reads_tester_points():
    rows = bench.read_points(centre_line(8, 25.0, 0.9991), [25.0], (8,))
    assert rows == [(8, 25.0, 0.9991, 0.9991, 0.9991, 0.9 * 0.9991, 0.9 * 0.9991, 0.9 * 0.9991)]


def test_tester_point_at_another_code():
    with pytest.raises(ValueError, match="not a trim code"):
        bench.read_points(centre_line(7, 25.0), [25.0], (8,))


def test_tester_point_missing():
    with pytest.raises(ValueError, match="0 points"):
        bench.read_points("", [25.0], (8,))


# ----------------------------------------------------------------------------
# Second output
# ----------------------------------------------------------------------------

def curves_of(rows, column):
    return bench.trim.curves_from_rows([(row[0], row[1], row[column]) for row in rows])


def test_second_output_drift_at_the_first_output_code():
    # The search picks code 8 for VREF, where VREF09 runs at 20 ppm/C. Its own best code, 6,
    # would read zero.
    rows = read(case_text())
    result = bench.trim.second_output_figures(curves_of(rows, 2), curves_of(rows, 5))
    assert result["drift09_ppm"] == pytest.approx(20.0, rel=1e-4)
    assert result["vref09_trimmed_v"] == pytest.approx(0.9 * (1 + 20e-6 * (27 - 22.5)), abs=1e-9)


def test_tap_check():
    assert not bench.off_tap(0.9, 0.9, 1.0)
    assert not bench.off_tap(0.9, 0.9005, 1.0)
    assert bench.off_tap(0.9, 0.903, 1.0)
    assert bench.off_tap(1.0, 1.0, 1.0)
    assert bench.off_tap(0.8, 0.8, 1.0)


def test_deck_checks_both_filters():
    text = bench.deck("header.spice", "netlist.spice", 1.8, FINE)
    assert "abs(v(xdut.vflt09) - v(xdut.xbody.vbg09)) gt 0.002" in text
    assert "xdut   vdda 0 vccd en en byp byp t0 t1 t2 t3 core_ok vref vref09 sitreftrim_analog" in text


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

def seed_voltages(vbg=1.0, vflt=1.0, tap=0.9):
    return {"v(vref)": vbg, "v(xdut.vflt)": vflt, "v(xdut.xbody.vbg)": vbg,
            "v(xdut.vflt09)": tap, "v(xdut.xbody.vbg09)": tap, "v(xdut.va)": 0.65,
            "v(t3)": 1.8, "v(t3_s)": 1.8, "v(xdut.xbody.t3_a)": 1.8, "v(xdut.xbody.xrx_t3.node_a)": 0.0,
            "v(xdut.xbody.xtrim.steer3)": 0.998, "v(xdut.xbody.xfilt.xr1.t1)": vbg,
            "i(vdda)": -1e-4}


def test_seed_sets_leave_out_the_trim_nodes():
    text = bench.seed_sets(seed_voltages())
    assert ".nodeset v(xdut.va)=0.65" in text
    assert ".nodeset v(xdut.xbody.xfilt.xr1.t1)=1" in text
    for name in ("v(t3)", "v(t3_s)", "t3_a", "xrx_t3", "xtrim", "i(vdda)"):
        assert name not in text


@pytest.mark.parametrize("voltages", [seed_voltages(vflt=0.99), seed_voltages(vbg=0.3, vflt=0.3),
                                      seed_voltages(tap=0.5)])
def test_seed_off_its_point(voltages):
    with pytest.raises(ValueError, match="off its operating point"):
        bench.seed_sets(voltages)


def test_seed_without_its_nodes():
    voltages = seed_voltages()
    del voltages["v(xdut.vflt09)"]
    with pytest.raises(ValueError, match="no"):
        bench.seed_sets(voltages)


def test_nearest_seed():
    assert [bench.nearest_seed(t, (-40.0, 22.5)) for t in (-40, -27.5, -15, -2.5, 10, 25, 85)] == [0, 0, 0, 1, 1, 1, 1]
    # a tie goes to the lower seed, in either order of the seeds
    assert bench.nearest_seed(-8.75, (-40.0, 22.5)) == 0
    assert bench.nearest_seed(-8.75, (22.5, -40.0)) == 1


def test_seed_deck_writes_one_raw_a_seed():
    text = bench.seed_deck("header.spice", "netlist.spice", 1.8)
    assert text.count("\nop\n") == 2
    assert "option temp = -40\nop\nwrite seed_0.raw" in text
    assert "option temp = 22.5\nop\nwrite seed_1.raw" in text
    assert "alter vt3 dc = 1.8" in text and "alter vt0 dc = 0" in text


def test_deck_takes_the_seed_sets():
    text = bench.deck("header.spice", "netlist.spice", 1.8, [10.0], sets=".nodeset v(xdut.va)=0.6")
    assert ".nodeset v(xdut.va)=0.6" in text
    assert "v(xdut.xbody.vbpc)=0.5" not in text
