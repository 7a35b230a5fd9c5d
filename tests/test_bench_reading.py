import pytest

from bench_reading import bare_nmos, one_figure, read_figures


def test_reader_takes_numbers():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nerror_n2 = 2.0743e+00\nvref_n2 = .88\nerror_n2 = -1e-3\n"
    assert read_figures(text) == {"error_n2": [2.0743, -0.001], "vref_n2": [0.88]}


@pytest.mark.parametrize("line", ["error_n2 = ", "error_n2 = 2.07x", "error_n2 = nan", "error_n2 = 1.0, 2.0",
                                  "error_n2 = failed", "error_n2 = 1.2.3", "error_n2 = inf"])
def test_reader_rejects_garbled(line):
    with pytest.raises(ValueError):
        read_figures(f"No. of Data Rows : 1\n{line}\n")


def test_reader_wants_one_value():
    with pytest.raises(KeyError):
        one_figure(read_figures("vref_n2 = 0.88\n"), "error_n2")
    with pytest.raises(ValueError):
        one_figure(read_figures("error_n2 = 1\nerror_n2 = 2\n"), "error_n2")


def test_bare_nmos_wants_a_known_kit():
    with pytest.raises(KeyError):
        bare_nmos("nokit")


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_bare_nmos_wants_the_kit_files(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AssertionError, match="no kit file"):
        bare_nmos(kit)
