import pytest

from rampf import generator_check
from rampf.generator_check import GeneratorError

# figures of the tt run of the clockgen bench
GOOD = {
    "phi1_to_phi1d_ns": 2.26, "phi2_to_phi2d_ns": 2.245, "phi1d_to_phi2_ns": 3.23, "phi2d_to_phi1_ns": 3.506,
    "dead_12_ns": 6.03, "dead_21_ns": 6.182, "overlap_sc_min_ns": 0.993, "overlap_sc_max_ns": 1.001,
    "overlap_cs_min_ns": 0.985, "overlap_cs_max_ns": 0.985, "overlap_b_min_ns": 0.953, "overlap_diff_ns": 0.016,
    "chop_after_phi2d_ns": 2.032, "chop_before_phi1_ns": 0.4, "order_ok": 1, "reset_ok": 1,
    "order_half_periods": 16, "order_mismatches": 0,
}
POST = ("order_half_periods", "order_mismatches")


def write_corner(folder, figures, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    run = [f"{name} = {value}" for name, value in figures.items() if name not in POST]
    post = [f"{name} = {value}" for name, value in figures.items() if name in POST]
    # meas lines and notes that the reader must pass over
    (folder / "run.log").write_text("p1f                 =  1.251500e-06\nNote: Simulation executed\n"
                                    + "\n".join(run) + "\n" + extra)
    (folder / "post.log").write_text("\n".join(post) + "\n")


def write_run(root, changes=None, corner="slow"):
    for name in generator_check.CORNERS:
        figures = dict(GOOD, **(changes or {})) if name == corner else GOOD
        write_corner(root / name, figures)
    return root


def test_good_run_passes(tmp_path, capsys):
    assert generator_check.main([str(write_run(tmp_path))]) == 0
    assert "generator check passed" in capsys.readouterr().out


def test_figures_are_read_from_both_logs(tmp_path):
    write_corner(tmp_path, GOOD)
    assert generator_check.read_figures(tmp_path) == pytest.approx(GOOD)


# each budget missed just past its bound, at the top and the bottom where it has both
@pytest.mark.parametrize("name, value", [
    ("phi1_to_phi1d_ns", 0.99), ("phi2_to_phi2d_ns", 0.99), ("phi1d_to_phi2_ns", 1.99),
    ("phi2d_to_phi1_ns", 1.99), ("dead_12_ns", 25.01), ("dead_21_ns", 25.01),
    ("overlap_sc_min_ns", 0.29), ("overlap_sc_max_ns", 5.01), ("overlap_cs_min_ns", 0.29),
    ("overlap_cs_max_ns", 5.01), ("overlap_b_min_ns", 0.29), ("overlap_diff_ns", 0.21),
    ("chop_after_phi2d_ns", -0.01), ("chop_before_phi1_ns", -0.01), ("order_ok", 0), ("reset_ok", 0),
    ("order_half_periods", 7), ("order_mismatches", 1),
])
def test_each_missed_budget_fails(tmp_path, capsys, name, value):
    assert generator_check.main([str(write_run(tmp_path, {name: value}))]) == 1
    assert any(line.split()[1] == name and line.endswith("MISSED")
               for line in capsys.readouterr().out.splitlines() if line.startswith("slow"))


def test_bounds_themselves_are_met():
    edges = dict(GOOD, phi1_to_phi1d_ns=1.0, dead_12_ns=25.0, overlap_sc_min_ns=0.3, overlap_sc_max_ns=5.0,
                 overlap_diff_ns=0.2)
    assert all(met for _, _, _, met in generator_check.judge(edges))


def test_a_miss_at_the_first_corner_fails_too(tmp_path):
    assert generator_check.main([str(write_run(tmp_path, {"dead_21_ns": 30.0}, corner="tt"))]) == 1


def test_missing_figure_fails(tmp_path):
    figures = dict(GOOD)
    del figures["overlap_diff_ns"]
    write_corner(tmp_path, figures)
    with pytest.raises(GeneratorError, match="no figure for overlap_diff_ns"):
        generator_check.read_figures(tmp_path)


@pytest.mark.parametrize("changes, extra, message", [
    ({"dead_12_ns": "6.0x3"}, "", "not a number"),
    ({}, "dead_12_ns = 7.0\n", "printed twice"),
    ({"overlap_diff_ns": "nan"}, "", "is nan"),
], ids=["garbled", "twice", "nan"])
def test_bad_figure_fails(tmp_path, changes, extra, message):
    write_corner(tmp_path, dict(GOOD, **changes), extra=extra)
    with pytest.raises(GeneratorError, match=message):
        generator_check.read_figures(tmp_path)


def test_missing_log_or_corner_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "fast" / "post.log").unlink()
    assert generator_check.main([str(tmp_path)]) == 1
    assert "no such log" in capsys.readouterr().out
    assert generator_check.main([str(tmp_path / "elsewhere")]) == 1
