import subprocess
import sys

import pytest

import benchkit
import crossed

ROWS = [
    {"row": "step", "bench": "delay", "figure": "step_max_ps", "min": None, "max": 4},
    {"row": "range", "bench": "delay", "figure": "range_ps", "min": 110, "max": None},
    {"row": "window", "bench": "demux", "figure": "window_min_ps", "min": 20, "max": None},
]


def test_figures_are_read_and_comments_skipped():
    text = "# corner ss_cold\nstep_max_ps = 3.5\nrange_ps = 1.2e2\n\n"
    assert crossed.parse_figures(text) == {"step_max_ps": 3.5, "range_ps": 120.0}


@pytest.mark.parametrize("text", ["step_max_ps 3.5\n", "step_max_ps = fast\n", "warning: slow\n"])
def test_garbled_bench_output_fails(text):
    with pytest.raises(benchkit.BenchError):
        crossed.parse_figures(text)


def test_rows_are_judged_on_both_bounds():
    verdicts = crossed.judge(ROWS, "delay", {"step_max_ps": 4.5, "range_ps": 120})
    assert verdicts == [("step", 4.5, "missed"), ("range", 120, "met")]
    verdicts = crossed.judge(ROWS, "delay", {"step_max_ps": 3.9, "range_ps": 100})
    assert verdicts == [("step", 3.9, "met"), ("range", 100, "missed")]


def test_missing_figure_is_no_pass():
    assert crossed.judge(ROWS, "demux", {}) == [("window", None, "no figure")]


def test_locked_rows_are_loaded_with_their_bench(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "a"\nfigure = "delay.step_max_ps"\nmax = 4\n'
                    '[[spec]]\nname = "b"\nfigure = "delay.x"\nstretch = true\nmin = 1\n')
    assert crossed.load_rows([path]) == [
        {"row": "a", "bench": "delay", "figure": "step_max_ps", "min": None, "max": 4}]


@pytest.mark.parametrize("bench", sorted(crossed.BENCHES))
def test_every_bench_takes_the_run_folder(bench):
    result = subprocess.run([sys.executable, str(crossed.ROOT / crossed.BENCHES[bench]), "--help"],
                            capture_output=True, text=True, check=True)
    assert "--workdir" in result.stdout
    assert "--corner" in result.stdout
