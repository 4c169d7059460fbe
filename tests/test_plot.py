# ------------------------------------------------------------------------------
# test_plot.py -- frame settling plot on a synthetic bench
# ------------------------------------------------------------------------------

import io

import numpy as np
import pytest

from cases import synth
from lomar import frame, plot_frame

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
CAPTION   = "synthetic bench"


def measured(frames):
    table = synth.bench(frames)
    return table, frame.measure(table, frame.load_limits())


def test_plot_writes_a_small_png(tmp_path):
    frames = synth.standard()
    frames[1].tail, frames[1].tail_tau = 0.1, 0.6e-6
    path = synth.write(tmp_path / "frame.txt", synth.bench(frames))
    out = tmp_path / "frame.png"

    assert plot_frame.main([str(path), str(out), "--caption", CAPTION]) == 0
    assert out.read_bytes()[:8] == PNG_MAGIC
    assert out.stat().st_size < 200_000


def test_plot_returns_the_gains_it_labels():
    gains = {6: 5.9, 12: 12.3, 18: 17.8, 24: 24.2}
    table, frames = measured([synth.Frame(setting=setting, gain_db=gain) for setting, gain in gains.items()])
    labelled = plot_frame.plot(table, frames, 3.0, CAPTION, io.BytesIO())
    assert labelled == pytest.approx(gains, abs=1e-4)
    assert [plot_frame.label(one).split(": ")[1].split(", ")[0] for one in frames] == [f"gain {gain:.2f} dB" for gain in gains.values()]


def test_frame_without_gain_is_not_labelled():
    frames = synth.standard()
    frames[0].polarity = -1
    table, measured_frames = measured(frames)
    labelled = plot_frame.plot(table, measured_frames, 3.0, CAPTION, io.BytesIO())
    assert sorted(labelled) == [12, 18, 24]
    assert "no gain" in plot_frame.label(measured_frames[0]) and "fails" in plot_frame.label(measured_frames[0])


def test_settling_error_is_the_band_at_the_settle_time():
    frames = synth.standard()
    frames[2].tau = 0.3e-6
    table, measured_frames = measured(frames)
    for one in measured_frames:
        times, errors = plot_frame.settling_error(table, one)
        assert times[0] >= 0 and times[-1] == pytest.approx((one.pd_rise - one.pd_fall) * 1e6)
        assert np.interp(one.settle_us, times, errors) == pytest.approx(100 * plot_frame.BAND, rel=0.02)
        assert errors.min() >= plot_frame.FLOOR


def test_wake_limit_from_the_limits_file(tmp_path):
    assert plot_frame.wake_limit() == 3.0
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "wakeup"\nfigure = "frame.wake_us"\nmin = 0\nunit = "us"\n')
    with pytest.raises(frame.BenchError, match="no single row with a max"):
        plot_frame.wake_limit(path)
    with pytest.raises(frame.BenchError, match="cannot read limits"):
        plot_frame.wake_limit(tmp_path / "absent.toml")


def test_plot_refuses_a_bench_error(tmp_path, capsys):
    path = synth.write(tmp_path / "frame.txt", synth.bench(synth.standard()[:3]))
    out = tmp_path / "frame.png"

    assert plot_frame.main([str(path), str(out), "--caption", CAPTION]) != 0
    assert not out.exists()
    assert "3 frames" in capsys.readouterr().err


def test_plot_refuses_a_missing_table(tmp_path, capsys):
    out = tmp_path / "frame.png"
    assert plot_frame.main([str(tmp_path / "absent.txt"), str(out), "--caption", CAPTION]) != 0
    assert not out.exists()
    assert "cannot read" in capsys.readouterr().err
