import pytest

from spice import kit_models, model_header, read_figure, run_ngspice


@pytest.fixture
def models(kit_root):
    return kit_models(kit_root)


def test_reader_reads_one_figure():
    assert read_figure("No. of Data Rows : 1\nratio_err_pct = 9.25e-05\n", "ratio_err_pct") == 9.25e-05


@pytest.mark.parametrize(
    "text",
    [
        "",
        "Circuit: * mirror1to4 bench\nNo. of Data Rows : 1\n",
        "ratio_err_pct = nan\n",
        "ratio_err_pct = 0.1 %\n",
        "ratio_err_pct = 0.1\nratio_err_pct = 0.2\n",
    ],
)
def test_reader_refuses_garbled_output(text):
    with pytest.raises(ValueError):
        read_figure(text, "ratio_err_pct")


def test_runner_prints_a_divider(models, tmp_path):
    deck = "* divider\nV1 A 0 1\nR1 A B 3k\nR2 B 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    assert read_figure(run_ngspice(deck, tmp_path, models), "half") == pytest.approx(0.25, rel=1e-9)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()


def test_runner_fails_on_an_unknown_model(models, tmp_path):
    deck = "* unknown model\nX1 D G 0 0 nokit_nmos w=1u l=1u\nV1 D 0 1\nV2 G 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        run_ngspice(deck, tmp_path, models)


def test_runner_fails_on_a_missing_vector(models, tmp_path):
    # ngspice exits 0 here and reports the error on a line of its own
    deck = "* missing vector\nV1 A 0 1\nR1 A 0 1k\n.control\nop\nlet x = v(nowhere)\nprint x\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        run_ngspice(deck, tmp_path, models)


def test_missing_ngspice_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_ngspice("* empty\n.end\n", tmp_path, tmp_path, program="ngspice-not-installed")


def test_kit_without_models_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_models(tmp_path / "nokit")


def test_header_names_the_corner_and_temperature(models):
    lines = model_header(models, "ss", 85, vdd=1.14, res="wcs", cap="wcs").splitlines()
    assert [line.split()[-1] for line in lines[:3]] == ["mos_ss", "res_wcs", "cap_wcs"]
    assert lines[3:] == [".temp 85", ".param vdd=1.14"]


@pytest.mark.parametrize("corner, res", [("nokit", "typ"), ("tt", "nokit")])
def test_header_refuses_an_unknown_corner(models, corner, res):
    with pytest.raises(ValueError):
        model_header(models, corner, 27, res=res)


def test_header_loads_in_ngspice_at_each_corner(models, tmp_path):
    for corner, passive in (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs")):
        deck = "* corner\n" + model_header(models, corner, 27, res=passive, cap=passive)
        deck += "V1 A 0 1\nR1 A 0 1k\n.control\nop\nlet current = -i(v1)\nprint current\n.endc\n.end\n"
        assert read_figure(run_ngspice(deck, tmp_path, models), "current") == pytest.approx(1e-3, rel=1e-9)
