import subprocess
from pathlib import Path

import pytest

LIBRARY = Path(__file__).resolve().parent.parent / "benches" / "flow_figures.sh"


def bash(script, tmp_path, log=None):
    if log is not None:
        (tmp_path / "tool.log").write_text(log)
    return subprocess.run(["bash", "-c", f"set -euo pipefail; source {LIBRARY}; {script}"], cwd=tmp_path,
                          capture_output=True, text=True)


def test_result_reads_each_key(tmp_path):
    log = "Warning: something\nresult setup 1780.25 hold 16.5\n"
    setup = bash("result setup tool.log", tmp_path, log)
    hold = bash("result hold tool.log", tmp_path, log)
    assert setup.returncode == 0 and setup.stdout.strip() == "1780.25"
    assert hold.returncode == 0 and hold.stdout.strip() == "16.5"


@pytest.mark.parametrize("log", ["", "result setup 1.0\n", "result hold 2.0 setup 1.0\nresult setup 3.0 hold 4.0\n",
                                 "slack setup 1.0 hold 2.0\n"])
def test_result_fails_without_one_line(tmp_path, log):
    run = bash("x=$(result hold tool.log); echo reached", tmp_path, log)
    assert run.returncode != 0 and "reached" not in run.stdout


def test_result_fails_on_missing_log(tmp_path):
    assert bash("x=$(result setup absent.log); echo reached", tmp_path).returncode != 0


@pytest.mark.parametrize("value", ["16.5", "-12.75", "1.78e3", "0"])
def test_figure_accepts_numbers(tmp_path, value):
    assert bash(f"figure slack '{value}' 1e6 tool.log", tmp_path, "").returncode == 0


@pytest.mark.parametrize("value", ["1e+30", "-1e+30", "1000000", "inf", "-inf", "nan", "", "12.5ps", "INF"])
def test_figure_rejects_infinite_and_garbled(tmp_path, value):
    run = bash(f"figure slack '{value}' 1e6 tool.log; echo reached", tmp_path, "")
    assert run.returncode != 0 and "reached" not in run.stdout


@pytest.mark.parametrize("a, b, expected", [("16.5", "1780", "16.5"), ("1780", "16.5", "16.5"),
                                            ("-3", "2", "-3"), ("2", "-3", "-3")])
def test_worst_in_both_orders(tmp_path, a, b, expected):
    assert bash(f"worst {a} {b}", tmp_path).stdout.strip() == expected
