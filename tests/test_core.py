import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mdll import core  # noqa: E402

CODES = (0x00, 0x0F, 0x10, 0x7F, 0x80, 0xFF, 0x5A, 0xA5)


def spice_lines(path):
    """Lines of a SPICE file with continuations joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def words_of(path, *first_words):
    count = len(first_words)
    found = [line.split() for line in spice_lines(path) if line.split()[:count] == list(first_words)]
    assert len(found) == 1, f"{' '.join(first_words)} in {path}"
    return found[0]


# known codes

def test_known_codes():
    assert core.dac_levels(0x00) == [0] * 19
    assert core.dac_levels(0x0F) == [1, 1, 1, 1] + [0] * 15
    assert core.dac_levels(0x10) == [0, 0, 0, 0, 1] + [0] * 14
    assert core.dac_levels(0x7F) == [1, 1, 1, 1] + [1] * 7 + [0] * 8
    assert core.dac_levels(0x80) == [0, 0, 0, 0] + [1] * 8 + [0] * 7
    assert core.dac_levels(0xFF) == [1] * 19
    assert core.dac_levels(0x21) == [1, 0, 0, 0, 1, 1] + [0] * 13
    assert core.dac_levels(0x12) == [0, 1, 0, 0, 1] + [0] * 14


def test_lines_are_named_in_port_order():
    assert core.DAC_LINES[:5] == ("b0", "b1", "b2", "b3", "t1")
    assert core.DAC_LINES[-1] == "t15"
    assert len(core.DAC_LINES) == 19


def test_every_code_turns_on_exactly_its_units():
    for code in range(256):
        levels = core.dac_levels(code)
        units = sum(level << bit for bit, level in enumerate(levels[:4])) + 16 * sum(levels[4:])
        assert units == code
        segments = levels[4:]
        assert segments == sorted(segments, reverse=True)


@pytest.mark.parametrize("code", [-1, 256, 1.0, "16", None, True])
def test_garbled_code_fails(code):
    with pytest.raises(ValueError):
        core.dac_levels(code)


def test_code_sources_step():
    text = core.code_sources(0x0F, 0x10, 2e-9).splitlines()
    assert len(text) == 19
    assert text[0] == "Vb0 b0 vss pwl(0 {1*vdd} 2000p {1*vdd} 2050p {0*vdd})"
    assert text[4] == "Vt1 t1 vss pwl(0 {0*vdd} 2000p {0*vdd} 2050p {1*vdd})"
    assert text[5] == "Vt2 t2 vss pwl(0 {0*vdd} 2000p {0*vdd} 2050p {0*vdd})"
    assert core.code_sources(0x20).splitlines()[5] == "Vt2 t2 vss {1*vdd}"


# the netlists wire the lines in the same order

def test_top_level_and_logic_use_the_lines_in_order():
    lines = list(core.DAC_LINES)
    assert words_of(ROOT / "spice/mdll.spice", "Xdac")[1:20] == lines
    assert words_of(ROOT / "spice/mdll.spice", "Xctrl")[6:25] == lines
    assert words_of(ROOT / "spice/ctrl.spice", ".subckt", "ctrl")[7:26] == lines
    logic = " ".join(spice_lines(ROOT / "spice/ctrl.spice"))
    outputs = re.search(r"Alogic \[[^]]*\] \[([^]]*)\]", logic).group(1).split()
    assert outputs[:19] == ["d" + line for line in lines]
    for line in lines:
        assert f"X{line} vss vdd n{line} {line} INVx1_ASAP7_75t_R" in spice_lines(ROOT / "spice/ctrl.spice")
        assert f"Cw_{line} {line} vss {{0.5f*wscale*cscale}}" in spice_lines(ROOT / "spice/mdll.spice")


def test_core_ports_match_the_top_level():
    assert words_of(ROOT / "spice/mdll.spice", ".subckt", "mdll_core")[2:] == core.PORTS.split()


# the logic's own rule through the co-simulation wrapper

@pytest.fixture(scope="module")
def cosim(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    folder = tmp_path_factory.mktemp("cosim")
    subprocess.run(["iverilog", "-g2012", "-s", "cosim_lines_tb", "-o", str(folder / "lines.vvp"),
                    str(ROOT / "rtl/mdll_ctrl.sv"), str(ROOT / "benches/cosim/mdll_ctrl_cosim.sv"),
                    str(ROOT / "tests/cases/cosim_lines_tb.sv")], check=True)
    return folder


def logic_rows(folder, code):
    run = subprocess.run(["vvp", "-N", str(folder / "lines.vvp"), "+preset_load=1", f"+preset_code={code}"],
                         capture_output=True, text=True, check=True)
    rows = re.findall(r"^code ([0-9a-f]{2}) out ([01]{25})$", run.stdout, re.MULTILINE)
    assert len(rows) == 24, run.stdout
    return [(int(value, 16), [1 - int(bit) for bit in bits]) for value, bits in rows]


@pytest.mark.parametrize("code", CODES)
def test_python_rule_matches_the_logic(cosim, code):
    rows = logic_rows(cosim, code)
    assert code in [value for value, _ in rows]
    for value, levels in rows:
        assert levels[:19] == core.dac_levels(value)
