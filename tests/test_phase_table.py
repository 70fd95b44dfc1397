import re
from pathlib import Path

import pytest

from model.ring import TableError
from santilo.phase_table import OUTPUT, SOURCE, generate, main

ROOT = Path(__file__).absolute().parent.parent


def entries(text):
    return {int(code): int(sign + value)
            for code, sign, value in re.findall(r"6'd(\d+):\s+phase_o = (-?)11'sd(\d+);", text)}


@pytest.fixture(scope="module")
def generated():
    return generate(ROOT / SOURCE, SOURCE)


def test_committed_file_is_what_the_generator_writes(generated):
    assert (ROOT / OUTPUT).read_text() == generated


def test_first_line_names_the_generator_and_the_table(generated):
    first = generated.splitlines()[0]
    assert first.startswith("// ") and "santilo/phase_table.py" in first and SOURCE in first


def test_known_entries(generated):
    table = entries(generated)
    assert sorted(table) == list(range(64))
    assert table[32] == 0
    assert table[40] == -50  # -0.1963 UI
    assert table[3] == 317  # 1.2364 UI


def test_unlocked_codes_continue_the_slope(generated):
    table = entries(generated)
    # codes 3 and 4 at 1.2364 and 1.1737 UI, codes 54 and 55 at -0.6254 and -0.7037 UI
    assert table[0] == round((1.2364 + 3 * 0.0627) * 256)
    assert table[63] == round((-0.7037 - 8 * 0.0783) * 256)


def test_falls_with_code(generated):
    table = entries(generated)
    assert all(table[code + 1] < table[code] for code in range(63))


def test_missing_table_fails(tmp_path):
    assert main([str(tmp_path / "none.csv"), str(tmp_path / "out.sv")]) == 1
    assert not (tmp_path / "out.sv").exists()


def test_garbled_table_fails(tmp_path):
    text = (ROOT / SOURCE).read_text().replace("\n40,1,-0.1963,", "\n40,1,-0.19x3,")
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        generate(path)
    assert main([str(path), str(tmp_path / "out.sv")]) == 1


def test_rising_phase_fails(tmp_path):
    text = (ROOT / SOURCE).read_text().replace("\n40,1,-0.1963,", "\n40,1,-0.1700,")
    path = tmp_path / "rising.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        generate(path)
