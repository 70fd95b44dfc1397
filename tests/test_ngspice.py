import pytest

from santilo import ngspice


def header(tmp_path, monkeypatch, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


def test_supply_from_the_header(tmp_path, monkeypatch):
    header(tmp_path, monkeypatch, "* ss\n.temp 105\n.param vdd=1.71\n.param corner_factor=1\n")
    assert ngspice.supply_vdd() == pytest.approx(1.71)


def test_supply_from_signoff_wins(tmp_path, monkeypatch):
    header(tmp_path, monkeypatch, ".param vdd=1.71\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    assert ngspice.supply_vdd() == pytest.approx(1.89)


def test_header_without_supply_fails(tmp_path, monkeypatch):
    header(tmp_path, monkeypatch, ".temp 25\n.param vddio=3.3\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.supply_vdd()


def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.supply_vdd()
