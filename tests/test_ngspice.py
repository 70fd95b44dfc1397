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


def statistics_log(simulated, accepted):
    return (f"Accepted timepoints = {accepted}\n\nCircuit Equations = 1259\n\nTotal analysis time (seconds) = 2.5\n"
            f"simulated_s = {simulated:.10e}\n")


def test_transients_sum_each_deck_and_leave_out_ac(tmp_path):
    (tmp_path / "first.sp").write_text("* a\n.control\ntran 20p 40n\n.endc\n")
    (tmp_path / "first.log").write_text(statistics_log(40e-9, 2000))
    (tmp_path / "second.sp").write_text("* b\n.control\n.endc\n")
    (tmp_path / "second.log").write_text(statistics_log(125e-9, 7000))
    (tmp_path / "load.sp").write_text("* c\nv1 a 0 dc 0.9 ac 1\n.control\nac lin 1 400meg 400meg\n.endc\n")
    found = ngspice.transients(tmp_path)
    assert sorted(found) == ["first", "second"]
    assert sum(value["simulated_s"] for value in found.values()) == pytest.approx(165e-9)
    assert found["second"]["accepted"] == 7000


def test_transients_fail_without_a_log_or_statistics(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.transients(tmp_path)
    (tmp_path / "first.sp").write_text("* a\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.transients(tmp_path)
    (tmp_path / "first.log").write_text("Accepted timepoints = 2000\n")
    with pytest.raises(ngspice.SimulationError, match="first.sp"):
        ngspice.transients(tmp_path)
