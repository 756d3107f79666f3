"""Tests of the mismatch sample statistics script."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "sample_stats.py"
spec = importlib.util.spec_from_file_location("sample_stats", SCRIPT)
sample_stats = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sample_stats)


def samples(folder, values, name="gain_db", bench="frontend", corner="tt"):
    for index, value in enumerate(values, start=1):
        run = folder / "spec" / bench / f"{corner}_sample_{50000 + index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("some ngspice lines\n")
        (run / "post.log").write_text(f"gain 1 dB\n{name} = {value}\n")


def test_mean_and_three_sigma(tmp_path, capsys):
    samples(tmp_path, [1.0, 2.0, 3.0])
    sample_stats.main([str(tmp_path), "frontend", "tt", "3", "gain_db"])
    out = capsys.readouterr().out
    assert "3 samples, mean 2, sigma 1, mean - 3 sigma -1, mean + 3 sigma 5, least 1, most 3" in out


def test_missing_figure_fails(tmp_path):
    samples(tmp_path, [1.0, 2.0])
    (tmp_path / "spec" / "frontend" / "tt_sample_50002" / "post.log").write_text("gain_db = nan\n")
    with pytest.raises(SystemExit, match="has no figure gain_db"):
        sample_stats.main([str(tmp_path), "frontend", "tt", "2", "gain_db"])


def test_wrong_sample_count_fails(tmp_path):
    samples(tmp_path, [1.0, 2.0])
    with pytest.raises(SystemExit, match="2 sample runs of frontend at tt"):
        sample_stats.main([str(tmp_path), "frontend", "tt", "30", "gain_db"])
