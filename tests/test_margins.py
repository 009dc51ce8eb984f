import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import margins  # noqa: E402

LIMITS = """
[[spec]]
name = "range_high"
figure = "ring.fmax_ghz"
min = 4.0
unit = "GHz"

[[spec]]
name = "static_phase_error"
figure = "loop.spe_ps"
min = -5
max = 5
unit = "ps"
"""


def run(folder, logs, judged=()):
    """A made-up run: {bench/corner folder: log text}, and the (row, where) pairs its sign-off judged."""
    for where, text in logs.items():
        path = folder / where / "command.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                       + "".join(f"{row},{where},1,x,schematic\n" for row, where in judged))
    return folder


def limits(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    return tmp_path / "limits.toml"


def test_margin_known_answers():
    assert margins.margin(4.5, 4.0, None) == pytest.approx(0.5)
    assert margins.margin(-6.0, -5, 5) == pytest.approx(-1.0)
    assert margins.margin(3.0, -5, 5) == pytest.approx(2.0)
    assert margins.margin(-3.0, -5, 5) == pytest.approx(2.0)


def test_run_takes_the_last_printed_figure_of_each_corner(tmp_path):
    folder = run(tmp_path / "a", {"ring/tt": "fmax_ghz = 4.1\nfmax_ghz = 4.5\n",
                                  "ring/ss_wscale_2.0": "sweep done\nfmax_ghz = 4.2\nring bench failed: later\n",
                                  "loop/ff": "no figure here\n"}, judged=[("range_high", "tt")])
    values = margins.read_run(folder, margins.read_limits([limits(tmp_path)]))
    assert values == {("range_high", "tt"): (4.5, True), ("range_high", "ss"): (4.2, False)}
    assert margins.cell(values[("range_high", "ss")]) == "4.2 †"


def test_table_moves_the_margin_by_the_nearer_limit(tmp_path):
    base = run(tmp_path / "base", {"ring/tt": "fmax_ghz = 4.5\n", "loop/tt": "spe_ps = -4.0\n"},
               judged=[("range_high", "tt"), ("static_phase_error", "tt")])
    doubled = run(tmp_path / "doubled", {"ring/tt_wscale_2.0": "fmax_ghz = 4.1\n",
                                         "loop/tt_wscale_2.0": "spe_ps = -6.0\n"},
                  judged=[("range_high", "tt wscale=2.0"), ("static_phase_error", "tt wscale=2.0")])
    out = tmp_path / "margins.md"
    assert margins.main(["--config", str(limits(tmp_path)), "--base", str(base), "--doubled", str(doubled),
                         "--base-run", "run one", "--doubled-run", "run two", "--out", str(out)]) == 0
    text = out.read_text()
    assert "| `range_high` | ≥ 4 GHz | tt | 4.5 | 4.1 | -0.4 |" in text
    assert "| `static_phase_error` | -5 to 5 ps | tt | -4 | -6 | -2 |" in text
    assert "run one" in text and "run two" in text


def test_a_corner_that_one_run_lacks_is_marked(tmp_path):
    table = margins.read_limits([limits(tmp_path)])
    lines = margins.table(table, {("range_high", "ss"): (4.4, True)}, {})
    assert "| `range_high` | ≥ 4 GHz | ss | 4.4 | no figure |  |" in lines


def test_crossings_table_known_answer(tmp_path):
    base = run(tmp_path / "base", {"ring/tt": "fmax_ghz = 4.5\n"})
    cold = run(tmp_path / "cold", {"loop/ss_temp_-40.0": "spe_ps = 5.5\n"}, judged=[("static_phase_error", "ss temp=-40.0")])
    out = tmp_path / "margins.md"
    assert margins.main(["--config", str(limits(tmp_path)), "--base", str(base), "--doubled", str(base),
                         "--base-run", "a", "--doubled-run", "b", "--crossing", "slow and cold", str(cold),
                         "--crossing-run", "run three", "--out", str(out)]) == 0
    text = out.read_text()
    assert "| `static_phase_error` | -5 to 5 ps | slow and cold (ss) | 5.5 | -0.5 |" in text
    assert "run three" in text


def test_crossings_need_their_run_named(tmp_path):
    base = run(tmp_path / "base", {"ring/tt": "fmax_ghz = 4.5\n"})
    with pytest.raises(SystemExit):
        margins.main(["--config", str(limits(tmp_path)), "--base", str(base), "--doubled", str(base),
                      "--base-run", "a", "--doubled-run", "b", "--crossing", "cold", str(base),
                      "--out", str(tmp_path / "m.md")])


@pytest.mark.parametrize("text", ["fmax_ghz = fast\n", "fmax_ghz = nan\n"])
def test_garbled_figures_fail(tmp_path, text):
    folder = run(tmp_path / "a", {"ring/tt": text})
    with pytest.raises(margins.MarginError):
        margins.read_run(folder, margins.read_limits([limits(tmp_path)]))


def test_a_run_without_its_values_table_fails(tmp_path):
    folder = run(tmp_path / "a", {"ring/tt": "fmax_ghz = 4.5\n"})
    (folder / "values.csv").unlink()
    with pytest.raises(margins.MarginError):
        margins.read_run(folder, margins.read_limits([limits(tmp_path)]))
    (folder / "values.csv").write_text("row,where,value,unit,netlist\nrange_high,,4.5\n")
    with pytest.raises(margins.MarginError):
        margins.read_run(folder, margins.read_limits([limits(tmp_path)]))


def test_missing_inputs_fail(tmp_path):
    table = margins.read_limits([limits(tmp_path)])
    with pytest.raises(margins.MarginError):
        margins.read_run(tmp_path / "absent", table)
    with pytest.raises(margins.MarginError):
        margins.read_run(run(tmp_path / "empty", {"ring/tt": "nothing\n"}), table)
    with pytest.raises(margins.MarginError):
        margins.read_limits([tmp_path / "absent.toml"])
    (tmp_path / "empty.toml").write_text("name = 'x'\n")
    with pytest.raises(margins.MarginError):
        margins.read_limits([tmp_path / "empty.toml"])


def test_doubled_runs_share_the_benches_out(tmp_path):
    base = run(tmp_path / "base", {"ring/tt": "fmax_ghz = 4.5\n", "loop/tt": "spe_ps = -4.0\n"},
               judged=[("range_high", "tt"), ("static_phase_error", "tt")])
    first = run(tmp_path / "first", {"ring/tt_wscale_2.0": "fmax_ghz = 4.1\n"}, judged=[("range_high", "tt wscale=2.0")])
    second = run(tmp_path / "second", {"loop/tt_wscale_2.0": "spe_ps = -6.0\n"},
                 judged=[("static_phase_error", "tt wscale=2.0")])
    out = tmp_path / "margins.md"
    assert margins.main(["--config", str(limits(tmp_path)), "--base", str(base), "--doubled", str(first),
                         "--doubled-run", "run two", "--doubled", str(second), "--doubled-run", "run three",
                         "--base-run", "run one", "--out", str(out)]) == 0
    text = out.read_text()
    assert "| `range_high` | ≥ 4 GHz | tt | 4.5 | 4.1 | -0.4 |" in text
    assert "| `static_phase_error` | -5 to 5 ps | tt | -4 | -6 | -2 |" in text
    assert "run two and run three" in text


def test_a_figure_in_two_doubled_runs_fails(tmp_path):
    first = run(tmp_path / "first", {"ring/tt_wscale_2.0": "fmax_ghz = 4.1\n"})
    with pytest.raises(margins.MarginError):
        margins.main(["--config", str(limits(tmp_path)), "--base", str(first), "--doubled", str(first),
                      "--doubled-run", "a", "--doubled", str(first), "--doubled-run", "b",
                      "--base-run", "c", "--out", str(tmp_path / "m.md")])
