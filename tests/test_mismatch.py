import os
import re
import subprocess
from pathlib import Path

import pytest

from mdll import mismatch, spice
from mdll.spice import SimulationError

CELL = """.subckt one d g vss
Nm1 d g vss vss nmos_rvt l=20n nfin=4
Nm2 d g vdd vdd pmos_rvt l=20n nfin=1 nf=2
Cw d vss {0.15f*wscale*cscale}
.ends
"""

HEADER = """* tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1 
.temp 25
"""


def test_every_device_gets_a_shift_scaled_by_its_fins():
    text = mismatch.netlist(CELL, sigma=0.03)
    shifts = re.findall(r"delvtrand=\{agauss\(0,0.03/sqrt\((\d+)\),1\)\}", text)
    assert shifts == ["4", "2"]
    assert "Cw d vss {0.15f*wscale*cscale}" in text


def test_a_device_without_fins_fails():
    with pytest.raises(SimulationError, match="without nfin"):
        mismatch.netlist("Nm1 d g s b nmos_rvt l=20n\n")


def test_a_netlist_without_devices_fails():
    with pytest.raises(SimulationError, match="no devices"):
        mismatch.netlist("R1 a b 1k\n")


def test_a_shifted_netlist_is_not_shifted_twice():
    with pytest.raises(SimulationError, match="already"):
        mismatch.netlist(mismatch.netlist(CELL))


def test_header_takes_the_seed():
    text = mismatch.header(HEADER, 7)
    assert ".option seed=7" in text and "seed=1" not in text


@pytest.mark.parametrize("bad", [HEADER.replace(".option seed=1 \n", ""), HEADER + ".option seed=2\n"])
def test_header_without_one_seed_fails(bad):
    with pytest.raises(SimulationError, match="one seed"):
        mismatch.header(bad, 3)


@pytest.mark.parametrize("seed", [0, -1, True, 1.5])
def test_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        mismatch.header(HEADER, seed)


# run against ngspice

DECK = """seeded pair
.include {header}
.include {netlist}
Vg g 0 0.4
Vd1 d1 0 0.7
Vd2 d2 0 0.7
X1 d1 g 0 one
X2 d2 g 0 one
.control
op
print i(vd1) i(vd2)
.endc
.end
"""

PAIR = ".subckt one d g vss\nNm1 d g vss vss nmos_rvt l=20n nfin=2\n.ends\n"


def currents(folder, seed, sigma=0.03):
    folder.mkdir()
    (folder / "header.spice").write_text(HEADER.replace("/opt/pdk", os.environ.get("PDK_ROOT", "/opt/pdk")))
    (folder / "cells.spice").write_text(PAIR)
    env = mismatch.write({"header": folder / "header.spice", "netlist": folder / "cells.spice"}, folder, seed, sigma)
    spice.write_spiceinit(folder)
    (folder / "pair.sp").write_text(DECK.format(header=env["header"], netlist=env["netlist"]))
    text = spice.run(folder / "pair.sp", folder)
    return [float(value) for value in re.findall(r"i\(vd\d\) = (\S+)", text)]


def test_instances_differ_and_a_seed_repeats(tmp_path):
    first = currents(tmp_path / "a", 3)
    again = currents(tmp_path / "b", 3)
    other = currents(tmp_path / "c", 4)
    assert len(first) == 2 and first[0] != pytest.approx(first[1], rel=1e-3)
    assert first == again
    assert other != first


def test_spread_follows_sigma(tmp_path):
    # 30 mV on two fins near threshold moves the current by tens of percent, 0.3 mV by well under one
    wide = currents(tmp_path / "wide", 5, sigma=0.03)
    narrow = currents(tmp_path / "narrow", 5, sigma=0.0003)
    assert abs(wide[0] / wide[1] - 1) > 0.05
    assert abs(narrow[0] / narrow[1] - 1) < 0.01
