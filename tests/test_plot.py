# ------------------------------------------------------------------------------
# test_plot.py -- frame plot on a synthetic bench
# ------------------------------------------------------------------------------

from cases import synth
from lomar import plot_frame

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def test_plot_writes_a_small_png(tmp_path):
    frames = synth.standard()
    frames[1].tail, frames[1].tail_tau = 0.1, 0.6e-6
    path = synth.write(tmp_path / "frame.txt", synth.bench(frames))
    out = tmp_path / "frame.png"

    assert plot_frame.main([str(path), str(out)]) == 0
    assert out.read_bytes()[:8] == PNG_MAGIC
    assert out.stat().st_size < 200_000


def test_plot_refuses_a_bench_error(tmp_path, capsys):
    path = synth.write(tmp_path / "frame.txt", synth.bench(synth.standard()[:3]))
    out = tmp_path / "frame.png"

    assert plot_frame.main([str(path), str(out)]) != 0
    assert not out.exists()
    assert "3 frames" in capsys.readouterr().err
