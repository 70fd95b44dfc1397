import types

import pytest

from benches import ring as bench
from santilo import ring


@pytest.mark.parametrize("value, expected", [(None, False), ("0", False), ("1", True), ("1.0", True),
                                             ("0.0", False)])
def test_switch_reads_a_0_or_1_parameter(monkeypatch, value, expected):
    if value is None:
        monkeypatch.delenv("SIGNOFF_WHOLE_TABLE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_WHOLE_TABLE", value)
    assert bench.switch("whole_table") is expected


@pytest.mark.parametrize("value", ["2", "0.5", "yes", ""])
def test_switch_rejects_other_values(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_INJECTION_RATIO", value)
    with pytest.raises(ValueError):
        bench.switch("injection_ratio")


def test_sweep_columns_probe_ports_unless_currents_are_asked_for():
    columns = bench.sweep_columns("ring_sweep_low")
    assert columns == {"inject": "v(inject_p_ring_sweep_low)-v(inject_n_ring_sweep_low)",
                       "ck0": "v(ck0_ring_sweep_low)"}
    with_currents = bench.sweep_columns("ring_sweep_low", currents=True)
    assert set(with_currents) == {"inject", "ck0", "tail", "tail_inject"}
    assert with_currents["tail"].startswith("@m.xring_ring_sweep_low.xstage0.xmtail.")
    assert with_currents["tail_inject"].startswith("@m.xring_ring_sweep_low.xstage0.xmtail_inject.")


def stepper(records, beyond=None, offset=None):
    return types.SimpleNamespace(records=records, beyond=beyond, beyond_offset=offset)


def test_side_note_says_where_and_why_a_sweep_stopped():
    low = list(range(32, -1, -1))
    high = list(range(32, 64))
    reached = stepper([(32, 0, 1, "settled"), (14, 0, 1, "settled"), (13, 0, 1, "settled")], 14, 0.512 * ring.UI_S)
    assert bench.side_note("ring_sweep_low", reached, low) == (
        "note: the downward sweep (ring_sweep_low) stopped at code 13, one code past code 14, the first to settle "
        "0.5 UI or more from code 32 (+0.512 UI as the run read it)")
    slipped = stepper([(32, 0, 1, "settled"), (56, 0, 1, "slipped")])
    assert bench.side_note("ring_sweep_high", slipped, high) == (
        "note: the upward sweep (ring_sweep_high) stopped at code 56, where the ring slipped")
    unsettled = stepper([(32, 0, 1, "settled"), (2, 0, 1, "unsettled")])
    assert "code 2, which had not settled within 48 clock periods" in bench.side_note("ring_sweep_low", unsettled,
                                                                                       low)
    ended = stepper([(32, 0, 1, "settled"), (63, 0, 1, "settled")])
    assert bench.side_note("ring_sweep_high", ended, high).endswith("stopped at code 63, the end of the code range")
