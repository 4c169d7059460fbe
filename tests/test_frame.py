# ------------------------------------------------------------------------------
# test_frame.py -- frame bench measurements on synthetic waveforms
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import synth
from lomar import frame as meas

ROOT = Path(__file__).resolve().parents[1]

SETTLE_US = 1e-3     # 1 ns
GAIN_DB   = 1e-3


def run(path, capsys):
    code = meas.main([str(path)])
    out, err = capsys.readouterr()
    values = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in values.items()}, err


def measure(frames, tmp_path, seed=7):
    path = synth.write(tmp_path / "frame.txt", synth.bench(frames, seed))
    frames = meas.measure(meas.read_table(path), meas.load_limits())
    return {frame.setting: frame for frame in frames}


# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

def test_window_mean_is_time_weighted():
    time = np.array([0.0, 1.0, 1.5, 4.0, 4.1, 10.0])
    ramp = 2.0 * time + 1.0
    assert meas.window_mean(time, ramp, 0.5, 9.0) == pytest.approx(2.0 * 4.75 + 1.0)


def test_edges_interpolate_both_directions():
    time = np.array([0.0, 1.0, 3.0, 4.0, 7.0])
    level = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    rising, falling = meas.edges(time, level, 0.9)
    assert rising == pytest.approx([2.0])
    assert falling == pytest.approx([5.5])


def test_last_excursion_interpolates_the_band_crossing():
    time = np.array([0.0, 1.0, 2.0, 5.0, 9.0])
    level = np.array([0.0, 0.5, 0.9, 1.0, 1.0])
    assert meas.last_excursion(time, level, 1.0, 0.0, 9.0) == pytest.approx(2.0 + 3.0 * 0.095 / 0.1)


# ------------------------------------------------------------------------------
# Settling and gain
# ------------------------------------------------------------------------------

def test_exponential_frames_give_known_settle_and_gain(tmp_path, capsys):
    frames = [
        synth.Frame(setting=18, tau=0.15e-6),
        synth.Frame(setting=6, tau=0.25e-6, vid_step=-4e-3, vod_base=-2e-3),
        synth.Frame(setting=24, tau=0.1e-6, led=1.3e-6, length=6e-6),
        synth.Frame(setting=12, tau=0.2e-6, vid_base=-0.3e-3),
    ]
    path = synth.write(tmp_path / "frame.txt", synth.bench(frames, seed=3))
    code, figures, err = run(path, capsys)

    assert code == 0 and err == f"lomar.frame: interpreter {sys.executable}\n"
    assert figures["frames_ok"] == 4
    for frame in frames:
        assert figures[f"settle_us_{frame.setting}"] == pytest.approx(synth.settle_us(frame), abs=SETTLE_US)
        assert figures[f"gain_db_{frame.setting}"] == pytest.approx(frame.setting, abs=GAIN_DB)
    assert figures["wake_us"] == pytest.approx(max(synth.settle_us(frame) for frame in frames), abs=SETTLE_US)
    for setting in (12, 18, 24):
        assert figures[f"step_db_{setting}"] == pytest.approx(6.0, abs=GAIN_DB)


def test_collapse_at_frame_end_is_not_found(tmp_path):
    frames = synth.standard()
    measured = measure(frames, tmp_path)
    for frame in frames:
        final = frame.vod_base + frame.output_step
        assert measured[frame.setting].vod_final == pytest.approx(final, rel=1e-6)
        assert measured[frame.setting].settle_us == pytest.approx(synth.settle_us(frame), abs=SETTLE_US)


@pytest.mark.parametrize("slow", range(4))
def test_wake_takes_the_slowest_frame(tmp_path, slow):
    frames = synth.standard()
    frames[slow].tau = 0.3e-6
    measured = measure(frames, tmp_path)
    figures = meas.figures(list(measured.values()))
    wake = figures["wake_us"]
    assert wake == pytest.approx(synth.settle_us(frames[slow]), abs=SETTLE_US)
    assert wake > max(synth.settle_us(frame) for index, frame in enumerate(frames) if index != slow) + 0.1

    slowest = measured[frames[slow].setting]
    assert figures["valid_margin_us"] == pytest.approx(slowest.valid_us - slowest.settle_us, abs=SETTLE_US)


# ------------------------------------------------------------------------------
# Frames that fail
# ------------------------------------------------------------------------------

def test_overshoot_past_valid_fails_the_frame(tmp_path):
    frames = synth.standard()
    frames[1] = synth.Frame(setting=12, tau=50e-9, tail=0.1, tail_tau=0.6e-6)
    measured = measure(frames, tmp_path)

    assert measured[12].settle_us == pytest.approx(synth.tail_settle_us(frames[1]), abs=2e-3)
    assert measured[12].settle_us > measured[12].valid_us
    assert not measured[12].ok
    assert meas.figures(list(measured.values()))["valid_margin_us"] < 0
    assert [frame.ok for setting, frame in measured.items() if setting != 12] == [True] * 3


def test_frame_that_never_settles_fails(tmp_path, capsys):
    frames = synth.standard()
    frames[2] = synth.Frame(setting=18, ramp=5e3)
    path = synth.write(tmp_path / "frame.txt", synth.bench(frames))
    code, figures, err = run(path, capsys)

    assert code == 0
    assert figures["frames_ok"] == 3
    assert figures["frame_ok_18"] == 0
    assert figures["settle_us_18"] == pytest.approx((frames[2].length - 250e-9) * 1e6, abs=1e-6)
    assert figures["wake_us"] == pytest.approx(figures["settle_us_18"])
    assert "18 dB frame" in err


def test_gain_outside_its_row_fails_the_frame(tmp_path, capsys):
    frames = synth.standard()
    frames[2].gain_db = 20.0
    path = synth.write(tmp_path / "frame.txt", synth.bench(frames))
    code, figures, err = run(path, capsys)

    assert code == 0
    assert figures["frames_ok"] == 3
    assert figures["frame_ok_18"] == 0
    assert figures["gain_db_18"] == pytest.approx(20.0, abs=GAIN_DB)
    assert figures["step_db_24"] == pytest.approx(4.0, abs=GAIN_DB)
    assert "outside" in err


def test_inverted_output_fails_the_gain_without_a_crash(tmp_path, capsys):
    frames = synth.standard()
    frames[0].polarity = -1
    path = synth.write(tmp_path / "frame.txt", synth.bench(frames))
    code, figures, err = run(path, capsys)

    assert code == 0
    assert figures["frames_ok"] == 3
    assert "gain_db_6" not in figures and "step_db_12" not in figures
    assert figures["gain_db_12"] == pytest.approx(12.0, abs=GAIN_DB)
    assert "no gain" in err


# ------------------------------------------------------------------------------
# Bench errors
# ------------------------------------------------------------------------------

def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")


def truncate(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 3] = " ".join(lines[len(lines) // 3].split()[:5])
    path.write_text("\n".join(lines) + "\n")


def three_frames():
    return synth.standard()[:3]


def short_frame():
    frames = synth.standard()
    frames[3].length = 4.9e-6
    return frames


def repeated_code():
    frames = synth.standard()
    frames[3].setting = 12
    return frames


def no_input_step():
    frames = synth.standard()
    frames[1].vid_step = 0.0
    return frames


ERRORS = {
    "garbled line":   (synth.standard, garble,   synth.COLUMNS,      "cannot parse"),
    "truncated line": (synth.standard, truncate, synth.COLUMNS,      "cannot parse"),
    "missing column": (synth.standard, None,     synth.COLUMNS[:-1], "missing column vid"),
    "three frames":   (three_frames,   None,     synth.COLUMNS,      "3 frames"),
    "short frame":    (short_frame,    None,     synth.COLUMNS,      "powered for only"),
    "repeated code":  (repeated_code,  None,     synth.COLUMNS,      "gain codes"),
    "no input step":  (no_input_step,  None,     synth.COLUMNS,      "no input step"),
}


@pytest.mark.parametrize("case", ERRORS)
def test_bench_error_prints_no_figures(tmp_path, capsys, case):
    frames, damage, columns, reason = ERRORS[case]
    path = synth.write(tmp_path / "frame.txt", synth.bench(frames()), columns)
    if damage:
        damage(path)

    assert meas.main([str(path)]) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("lomar.frame: ") and reason in err


def test_stuck_logic_pin_is_a_bench_error(tmp_path):
    table = synth.bench(synth.standard())
    table["valid"] = np.full_like(table["time"], 1e-3)
    path = synth.write(tmp_path / "frame.txt", table)
    with pytest.raises(meas.BenchError, match="never toggles"):
        meas.measure(meas.read_table(path), meas.load_limits())


def test_missing_file_is_a_bench_error(tmp_path, capsys):
    assert meas.main([str(tmp_path / "absent.txt")]) != 0
    out, err = capsys.readouterr()
    assert out == "" and "cannot read" in err


# ------------------------------------------------------------------------------
# Sign-off command line
# ------------------------------------------------------------------------------

def test_command_prints_name_number_lines(tmp_path):
    path = synth.write(tmp_path / "frame.txt", synth.bench(synth.standard()))
    environment = dict(os.environ, PYTHONPATH="python", PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([sys.executable, "-m", "lomar.frame", str(path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, check=False)

    assert result.returncode == 0, result.stderr
    assert result.stderr.splitlines() == [f"lomar.frame: interpreter {sys.executable}"]
    lines = result.stdout.splitlines()
    assert lines[0] == "frames_ok = 4"
    assert all(re.fullmatch(r"[A-Za-z0-9_]+ = -?\d+(\.\d+)?", line) for line in lines)
