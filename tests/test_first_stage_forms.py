import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("first_stage_forms", ROOT / "tools" / "first_stage_forms.py")
forms = importlib.util.module_from_spec(spec)
spec.loader.exec_module(forms)


def test_a_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(forms, "NETLISTS", {"rows": str(tmp_path / "none.spice"), "fingers": "none"})
    monkeypatch.setattr(forms, "FOLDER", tmp_path / "forms")
    assert forms.main(["noise", "--form", "rows"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "none.spice is missing" in captured.err


def test_a_failing_bench_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt lna_first_stage RFIN OUT VB VDD VSS\nX1 RFIN VSS nosuchcell\n.ends\n")
    monkeypatch.setattr(forms, "NETLISTS", {"rows": str(netlist), "fingers": "none"})
    monkeypatch.setattr(forms, "FOLDER", tmp_path / "forms")
    assert forms.main(["sp", "--form", "rows", "--corner", "tt"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "failed on the rows at tt" in captured.err and "ngspice failed" in captured.err
