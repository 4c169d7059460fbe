# ------------------------------------------------------------------------------
# test_droop.py -- droop record from a bench log and a model record
# ------------------------------------------------------------------------------

import json

import pytest

from cases import model_record
from lomar import droop

LOG = """Circuit: droop
gain_db_az = 2.3400000000e+01
gain_db_1ms = 2.3410000000e+01
gain_db_10ms = 2.3380000000e+01
gate_one_mv_1ms = 4.0000000000e-01
gate_one_mv_10ms = 4.0000000000e+00
gate_two_mv_1ms = 3.0000000000e-01
gate_two_mv_10ms = 3.0000000000e+00
offset_mv_az = -1.0000000000e-02
offset_mv_1ms = 2.0000000000e-02
offset_mv_10ms = -5.0000000000e-02
"""


def test_rows_by_hand(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    table = droop.rows(droop.printed(path), model_record.record())
    # model: 1 pA over 2.4 pF
    assert table[0] == ("1ms", 0.4, pytest.approx(1e-12 * 1e-3 / 2.4e-12 * 1e3), pytest.approx(0.03),
                        pytest.approx(0.01))
    assert table[1] == ("10ms", 4.0, pytest.approx(1e-12 * 10e-3 / 2.4e-12 * 1e3), pytest.approx(-0.04),
                        pytest.approx(-0.02))


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG.replace("gate_one_mv_10ms", "gate_one_10ms"))
    with pytest.raises(droop.RecordError, match="gate_one_mv_10ms"):
        droop.printed(path)


def test_figure_printed_twice_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG + "offset_mv_az = 1.0\n")
    with pytest.raises(droop.RecordError, match="twice"):
        droop.printed(path)


def test_main_writes_the_record(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "parameters.json").write_text(json.dumps(model_record.record()))
    (tmp_path / "version.txt").write_text("abc1234 of 2026-12-25 12:00\n")
    out = tmp_path / "droop.rst"
    assert droop.main([str(tmp_path / name) for name in ("run.log", "parameters.json", "version.txt")] + [str(out)]) == 0
    text = out.read_text()
    assert text.startswith(".. Written by python/lomar/droop.py")
    assert "abc1234 of 2026-12-25 12:00 at typical" in text
    assert "     - 0.417" in text and "     - +0.0300" in text


def test_main_fails_on_an_empty_version(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "parameters.json").write_text(json.dumps(model_record.record()))
    (tmp_path / "version.txt").write_text("\n")
    assert droop.main([str(tmp_path / name) for name in ("run.log", "parameters.json", "version.txt", "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()
