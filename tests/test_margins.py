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


def values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},x,schematic\n" for r, w, v in rows))
    return path


def test_margin_known_answers():
    assert margins.margin(4.5, 4.0, None) == pytest.approx(0.5)
    assert margins.margin(-6.0, -5, 5) == pytest.approx(-1.0)
    assert margins.margin(3.0, -5, 5) == pytest.approx(2.0)
    assert margins.margin(-3.0, -5, 5) == pytest.approx(2.0)


def test_table_moves_the_margin_by_the_nearer_limit(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    base = values(tmp_path / "base.csv", [("range_high", "tt", 4.5), ("static_phase_error", "tt", -4.0)])
    doubled = values(tmp_path / "doubled.csv", [("range_high", "tt wscale=2.0", 4.1),
                                                ("static_phase_error", "tt wscale=2.0", -6.0)])
    out = tmp_path / "margins.md"
    assert margins.main(["--config", str(tmp_path / "limits.toml"), "--base", str(base), "--doubled", str(doubled),
                         "--base-run", "run one", "--doubled-run", "run two", "--out", str(out)]) == 0
    text = out.read_text()
    assert "| `range_high` | ≥ 4 GHz | tt | 4.5 | 4.1 | -0.4 |" in text
    assert "| `static_phase_error` | -5 to 5 ps | tt | -4 | -6 | -2 |" in text
    assert "run one" in text and "run two" in text


def test_a_corner_that_one_run_lacks_is_marked(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    base = margins.read_values(values(tmp_path / "base.csv", [("range_high", "ss", 4.4)]))
    lines = margins.table(margins.read_limits([tmp_path / "limits.toml"]), base, {})
    assert "| `range_high` | ≥ 4 GHz | ss | 4.4 | no figure |  |" in lines


@pytest.mark.parametrize("text", ["", "row,where,value\nrange_high,tt,4.5\n",
                                  "row,where,value,unit,netlist\nrange_high,tt,fast,GHz,schematic\n",
                                  "row,where,value,unit,netlist\nrange_high,tt,nan,GHz,schematic\n",
                                  "row,where,value,unit,netlist\nrange_high,,4.5,GHz,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(margins.MarginError):
        margins.read_values(tmp_path / "values.csv")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.read_values(tmp_path / "absent.csv")
    with pytest.raises(margins.MarginError):
        margins.read_limits([tmp_path / "absent.toml"])
    (tmp_path / "empty.toml").write_text("name = 'x'\n")
    with pytest.raises(margins.MarginError):
        margins.read_limits([tmp_path / "empty.toml"])


def test_crossings_table_known_answer(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    base = values(tmp_path / "base.csv", [("range_high", "tt", 4.5)])
    cold = values(tmp_path / "cold.csv", [("static_phase_error", "ss temp=-40.0", 5.5)])
    out = tmp_path / "margins.md"
    assert margins.main(["--config", str(tmp_path / "limits.toml"), "--base", str(base), "--doubled", str(base),
                         "--base-run", "a", "--doubled-run", "b", "--crossing", "slow and cold", str(cold),
                         "--crossing-run", "run three", "--out", str(out)]) == 0
    text = out.read_text()
    assert "| `static_phase_error` | -5 to 5 ps | slow and cold (ss) | 5.5 | -0.5 |" in text
    assert "run three" in text


def test_crossings_need_their_run_named(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    base = values(tmp_path / "base.csv", [("range_high", "tt", 4.5)])
    with pytest.raises(SystemExit):
        margins.main(["--config", str(tmp_path / "limits.toml"), "--base", str(base), "--doubled", str(base),
                      "--base-run", "a", "--doubled-run", "b", "--crossing", "cold", str(base),
                      "--out", str(tmp_path / "m.md")])
