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


def test_deck_copy_replaces_one_line_each(tmp_path):
    path = bench.deck_copy("settle", "/h", "/n", tmp_path, [], {}, bench.SETTLE_SCORING)
    lines = path.read_text().splitlines()
    for new in bench.SETTLE_SCORING.values():
        assert lines.count(new) == 1
    assert "tran 0.2n 2.64u" not in lines


def test_deck_copy_fails_when_a_replacement_matches_twice_or_never(tmp_path):
    with pytest.raises(bench.BenchError, match="no line matching"):
        bench.deck_copy("settle", "/h", "/n", tmp_path, [], {}, {r"^XM": "*"})
    with pytest.raises(bench.BenchError, match="no line matching"):
        bench.deck_copy("settle", "/h", "/n", tmp_path, [], {}, {r"^Vnosuch ": "*"})


# ---- parameters from the blocks' decks
CMP = {"cmp_vth_mv": [-0.169], "cmp_tread_ns": [186.5], "cmp_err_mv": [0.169]}
TRIM = {"trim_step_mv": [0.6456], "trim_settle_uv": [2.0], "span_mv": [20.0, 20.6]}
GATE = {"ron_kohm": [1.24], "chold_pf": [1.65]}


def test_block_params_known_values():
    values = bench.block_params(CMP, TRIM, GATE)
    assert values["lsb"] == pytest.approx(0.6456e-3)
    assert values["vth_cmp"] == pytest.approx(-0.169e-3)
    assert values["t_bit"] == pytest.approx(186.5e-9)
    assert values["ron"] == pytest.approx(1240.0)
    assert values["chold"] == pytest.approx(1.65e-12)


def test_block_params_keep_the_threshold_sign():
    values = bench.block_params(dict(CMP, cmp_vth_mv=[0.169]), TRIM, GATE)
    assert values["vth_cmp"] == pytest.approx(0.169e-3)


@pytest.mark.parametrize("deck, name, value", [
    ("cmp", "cmp_vth_mv", None),
    ("cmp", "cmp_vth_mv", [float("nan")]),
    ("cmp", "cmp_vth_mv", [1000.0]),
    ("cmp", "cmp_tread_ns", [186.5, 61.5]),
    ("trim", "trim_step_mv", None),
    ("trim", "trim_step_mv", [-0.6456]),
    ("trim", "trim_settle_uv", None),
    ("trim", "trim_settle_uv", [12.0]),
    ("gate", "ron_kohm", [float("inf")]),
    ("gate", "chold_pf", None),
    ("gate", "chold_pf", [0.0]),
])
def test_block_params_missing_garbled_or_unsettled_fail(deck, name, value):
    figures = {"cmp": dict(CMP), "trim": dict(TRIM), "gate": dict(GATE)}
    if value is None:
        del figures[deck][name]
    else:
        figures[deck][name] = value
    with pytest.raises(bench.BenchError):
        bench.block_params(figures["cmp"], figures["trim"], figures["gate"])


# ---- the model's run of the copy's four conversions
def test_model_runs_each_conversion_at_its_level(tmp_path):
    from model import fit, settle
    edges = [2062.6e-9, 2375.1e-9, 2687.6e-9, 3000.1e-9]
    values = fit.read_params(bench.ROOT / "tests" / "cases" / "model_linear.txt")
    engine = bench.Model(tmp_path, edges, 3.3)
    time_s, out = engine.run(values, "known levels", 4)
    finals = [settle.settle_time(time_s, out, edge)[1] for edge in edges]
    assert finals == pytest.approx([2.4, 1.4, 2.3, 1.5], abs=1e-4)
    time_s, out = engine.run(values, "first conversion", 1)
    assert time_s[-1] < edges[1]

def test_loop_bench_fails_without_the_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert bench.main_loop() == 1


def test_failure_reads_a_completed_homotopy_as_a_pass():
    text = ("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
            "Note: Source stepping completed\ncmp_vth_mv = -0.1\n")
    assert bench.failure(text) is None
    assert bench.failure(text + "Note: Transient op started\n") == "Transient op started"
    assert bench.failure("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n") == "Timestep too small"
    assert bench.failure("Error: no such vector v(x)\n") == "Error"


def test_wake_time_in_seconds_from_microseconds():
    assert bench.wake_time({"t_wake_us": [0.108]}) == pytest.approx(0.108e-6)
    assert bench.wake_time({"t_wake_us": [2.5]}) == pytest.approx(2.5e-6)


@pytest.mark.parametrize("figures", [{}, {"t_wake_us": [float("nan")]}, {"t_wake_us": [0.1, 0.2]},
                                     {"t_wake_us": [0.0]}, {"t_wake_us": [-0.1]}, {"t_wake_us": [1000.0]}])
def test_wake_time_missing_or_out_of_range_fails(figures):
    with pytest.raises(bench.BenchError):
        bench.wake_time(figures)
