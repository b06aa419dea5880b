"""Tests of the model bench's plumbing: its deck copies and its failure on missing inputs."""

import pytest

from model import bench


def test_deck_copy_puts_the_netlist_ahead_of_the_parents(tmp_path):
    path = bench.deck_copy("settle", "/h/header.spice", "/n/cells.spice", tmp_path, [],
                           {r"^tran\b": ["wrdata settle_out.txt v(out)"]})
    lines = path.read_text().splitlines()
    assert lines[0].startswith("settle:")
    netlist = lines.index(".include /n/cells.spice")
    parents = next(k for k, line in enumerate(lines) if line.endswith("/ip/rh_top.sp"))
    assert lines.index(".include /h/header.spice") < netlist < parents
    assert lines[lines.index("wrdata settle_out.txt v(out)") - 1].startswith("tran ")
    assert not any(line.startswith(".param vdd") for line in lines)


def test_deck_copy_fails_when_a_pattern_is_missing(tmp_path):
    with pytest.raises(bench.BenchError, match="no line matching"):
        bench.deck_copy("loop", "/h", "/n", tmp_path, ["vcm=1.9"], {r"^let nosuch\b": ["x"]})


def test_figure_needs_the_count_and_finite_values():
    assert bench.figure({"th": [1.0, 2.0]}, "th", 2) == [1.0, 2.0]
    with pytest.raises(bench.BenchError):
        bench.figure({"th": [1.0]}, "th", 2)
    with pytest.raises(bench.BenchError):
        bench.figure({"th": [1.0, float("nan")]}, "th", 2)


def test_bench_fails_without_the_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert bench.main() == 1
