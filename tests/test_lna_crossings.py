import importlib.util
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lna_crossings"

spec = importlib.util.spec_from_file_location("lna_crossings", ROOT / "tools" / "lna_crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

ROWS = crossings.locked_rows()
BENCHES = crossings.bench_names()
BY_NAME = {crossing.name: crossing for crossing in crossings.CROSSINGS}
NOMINAL = ("startup", "noise", "p1db", "iip3")
SAMPLED = ("op", "sp")

# captured from the crossing run on the committed design
GOOD = "ss_cold"
IDD_NOMINAL = 2.9467
IDD_WORST_SAMPLE = 3.448889
MISSED = "ff_hot_low"
MISSED_ROWS = ["idd", "idd_mismatch"]


def printed(crossing, group):
    return (CASES / f"{crossing}_{group}.txt").read_text()


def read(text, crossing=GOOD, group="sampled"):
    benches, samples = (SAMPLED, SAMPLED) if group == "sampled" else (NOMINAL, ())
    return crossings.read_output(text, crossing, benches, samples)


def result_of(crossing):
    runs = crossings.runs(BY_NAME[crossing], ROWS, BENCHES)
    for run in runs:
        run.figures, run.readings = read(printed(crossing, run.group), crossing, run.group)
    return crossings.gather(BY_NAME[crossing], runs, ROWS)


def reading(value, met=True, where=GOOD, minimum=None, maximum=None):
    return crossings.Reading(value, str(value), met, where, minimum, maximum)


# configuration

def test_runs_split_by_the_mismatch_rows():
    nominal, sampled = crossings.runs(BY_NAME[GOOD], ROWS, BENCHES)
    assert (nominal.benches, nominal.samples) == (NOMINAL, False)
    assert (sampled.benches, sampled.samples) == (SAMPLED, True)


def test_configuration_holds_the_six_crossings():
    config = tomllib.loads(crossings.configuration())
    assert config["include"] == "signoff/lna.toml"
    corners = {corner.pop("name"): corner for corner in config["corner"]}
    assert corners == {
        "ss_cold": {"process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs"},
        "ff_hot_low": {"process": "ff", "vdd": 1.14, "temp": 85, "res": "bcs", "cap": "bcs"},
        "sf": {"process": "sf", "vdd": 1.2, "temp": 27},
        "fs": {"process": "fs", "vdd": 1.2, "temp": 27},
        "ss_hot_bcs": {"process": "ss", "vdd": 1.14, "temp": 85, "res": "bcs", "cap": "bcs"},
        "ff_cold_wcs": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs"},
    }
    assert not set(corners) & set(crossings.signoff_corners())


def test_signoff_reads_the_configuration(tmp_path):
    path = tmp_path / "lna_crossings.toml"
    path.write_text(crossings.configuration())
    done = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_locked_rows_leave_out_stretch_rows():
    names = [row.name for row in ROWS]
    assert "s22_band" not in names and "mirror_mismatch" not in names
    assert {"nf", "idd", "im3_slope", "idd_mismatch", "s21_mismatch", "startup"} <= set(names)


# reading signoff sim's printout

def test_good_output_reads_every_figure_and_row():
    figures, readings = read(printed(GOOD, "sampled"))
    assert set(figures) == set(SAMPLED)
    assert figures["op"]["idd_ma"] == pytest.approx(IDD_NOMINAL)
    assert readings["idd_mismatch"].value == pytest.approx(IDD_WORST_SAMPLE)
    assert readings["idd_mismatch"].where.startswith(f"{GOOD} sample ")
    figures, readings = read(printed(GOOD, "nominal"), group="nominal")
    assert set(figures) == set(NOMINAL)
    assert (readings["im3_slope"].minimum, readings["im3_slope"].maximum) == (2.7, 3.3)

    result = result_of(GOOD)
    assert result.errors == []
    assert list(result.readings) == [row.name for row in ROWS]
    assert crossings.exit_status([result], ROWS) == 0


def test_missed_row_is_read_as_missed():
    result = result_of(MISSED)
    assert result.errors == []
    assert [row.name for row in result.missed(ROWS)] == MISSED_ROWS
    assert crossings.exit_status([result_of(GOOD), result], ROWS) == 1


def test_a_missed_stretch_row_is_not_reported():
    _, readings = read(printed(GOOD, "sampled"))
    assert not readings["mirror_mismatch"].met
    assert crossings.exit_status([result_of(GOOD)], ROWS) == 0


def test_truncated_output_fails():
    lines = printed(GOOD, "sampled").splitlines()
    with pytest.raises(crossings.CrossingError, match="closing line"):
        read("\n".join(lines[:-1]))
    with pytest.raises(crossings.CrossingError, match="closing line"):
        read("\n".join(lines[:3]) + "\n" + lines[3][:30])
    with pytest.raises(crossings.CrossingError, match="closing line"):
        read("")


def test_garbled_line_fails():
    text = printed(GOOD, "sampled").replace("row idd,", "row idd;", 1)
    with pytest.raises(crossings.CrossingError, match="unread line"):
        read(text)
    text = printed(GOOD, "sampled").replace("s21_db=", "s21_db=x", 1)
    with pytest.raises(crossings.CrossingError, match="sp failed"):
        read(text)


def test_a_bench_without_figures_fails():
    text = "\n".join(line for line in printed(GOOD, "sampled").splitlines() if not line.startswith(f"sp {GOOD}:"))
    with pytest.raises(crossings.CrossingError, match="no figures of sp"):
        read(text)
    text = "\n".join(line for line in printed(GOOD, "sampled").splitlines()
                     if not line.startswith(f"op {GOOD} mismatch:"))
    with pytest.raises(crossings.CrossingError, match="no mismatch samples of op"):
        read(text)


def test_another_corner_fails():
    with pytest.raises(crossings.CrossingError, match="unread line"):
        read(printed(GOOD, "sampled"), crossing="fs_nominal")


def test_a_failed_bench_fails():
    # signoff sim on a netlist that does not exist
    text = (CASES / "bench_failed.txt").read_text()
    with pytest.raises(crossings.CrossingError, match="op failed at sf_nominal"):
        crossings.read_output(text, "sf_nominal", ("op",), ())
    lines = [line for line in text.splitlines() if not line.startswith("op ")]
    with pytest.raises(crossings.CrossingError, match="not measured"):
        crossings.read_output("\n".join(lines), "sf_nominal", ("op",), ())


def test_a_row_that_no_run_printed_fails_the_crossing():
    runs = crossings.runs(BY_NAME[GOOD], ROWS, BENCHES)
    runs[0].figures, runs[0].readings = read(printed(GOOD, "nominal"), group="nominal")
    runs[1].figures, runs[1].readings = read(printed(GOOD, "sampled"))
    del runs[0].readings["nf"]
    result = crossings.gather(BY_NAME[GOOD], runs, ROWS)
    assert result.errors == [f"signoff sim printed no row nf at {GOOD}"]
    assert crossings.exit_status([result], ROWS) == 1


def test_a_run_that_exits_with_an_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    failed = subprocess.CompletedProcess([], 2, stdout="", stderr="SIGNOFF ERROR: corner sf_nominal: unknown")
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: failed)
    run = crossings.simulate(crossings.runs(BY_NAME[GOOD], ROWS, BENCHES)[1], tmp_path / "config.toml")
    assert run.errors == ["signoff sim sampled exited with 2: SIGNOFF ERROR: corner sf_nominal: unknown"]
    assert run.readings == {}


# margins and the smallest one

def row(name):
    return next(row for row in ROWS if row.name == name)


def test_margins_just_past_each_limit():
    assert row("idd").margin(5.01) == pytest.approx(-0.01)
    assert row("idd").margin(4.99) == pytest.approx(0.01)
    assert row("s21").margin(11.99) == pytest.approx(-0.01)
    assert row("s21").margin(12.01) == pytest.approx(0.01)
    assert row("im3_slope").margin(3.31) == pytest.approx(-0.01)
    assert row("im3_slope").margin(2.69) == pytest.approx(-0.01)
    assert row("im3_slope").margin(2.8) == pytest.approx(0.1)
    assert row("im3_slope").margin(3.25) == pytest.approx(0.05)


def results_with(values, name):
    return [crossings.Result(BY_NAME[crossing], {name: reading(value)}, [], 0.0)
            for crossing, value in values]


@pytest.mark.parametrize("name, worse, better", [("idd", 4.8, 4.6), ("s21", 13.0, 15.0), ("im3_slope", 3.25, 2.8)])
def test_smallest_margin_in_both_orders(name, worse, better):
    for values in ([("ss_cold", worse), ("sf", better)], [("sf", better), ("ss_cold", worse)]):
        smallest = crossings.smallest_margins(results_with(values, name), [row(name)])
        assert smallest[name] == ("ss_cold", pytest.approx(row(name).margin(worse)))


# the document

def test_document_names_its_command_every_row_and_each_miss():
    results = [result_of(GOOD), result_of(MISSED),
               crossings.Result(BY_NAME["ss_cold"], {}, ["signoff sim printed no figures of iip3 at ss_cold"], 60.0)]
    text = crossings.document(results, ROWS, 1800, 2, ("The LNA.", "abc1234 LNA sized", False))
    assert text.splitlines()[0] == ".. Generated by python tools/lna_crossings.py, do not edit."
    for each in ROWS:
        for crossing in (GOOD, MISSED, "ss_cold"):
            assert any(line.split()[:2] == [each.name, crossing] for line in text.splitlines())
    for name in MISSED_ROWS:
        assert f"Row {name} is missed at {MISSED}" in text
    assert "Crossing ss_cold failed: signoff sim printed no figures of iip3 at ss_cold." in text
    assert "in 30 minutes" in text
