# ------------------------------------------------------------------------------
# test_mismatch.py   seeded threshold offsets
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from benches import mismatch

NETLIST = """* two cells
.subckt other a b vdd vss
Nx1 a b vss vss nmos_lvt l=20n nfin=2
.ends other

.subckt pair in out vdd vss
Na out in vss vss nmos_lvt l=20n nfin=1    $ one fin
Nb out in vdd vdd pmos_lvt l=20n nfin=4
+ $ continued
Cw out vss {wire_cap}
Nc mid in vss vss nmos_lvt l=20n
+ nfin=16
.ends pair

Ntop a b vss vss nmos_lvt l=20n nfin=1
"""


def offsets(text):
    found = {}
    name = None
    for line in text.splitlines():
        if line and not line.startswith("+"):
            name = line.split()[0]
        match = re.search(r"delvtrand=(\S+)", line)
        if match:
            found[name] = float(match.group(1))
    return found


def wide_netlist(count, nfin):
    lines = [".subckt wide a vss"]
    lines += [f"N{index} a a vss vss nmos_lvt l=20n nfin={nfin}" for index in range(count)]
    lines.append(".ends wide")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Repeatability
# ------------------------------------------------------------------------------

def test_same_seed_same_values():
    first = mismatch.apply(NETLIST, "pair", 7)
    second = mismatch.apply(NETLIST, "pair", 7)
    assert first == second
    assert offsets(first) == pytest.approx(mismatch.draws(NETLIST, "pair", 7), abs=1e-9)


def test_other_seed_other_values():
    assert offsets(mismatch.apply(NETLIST, "pair", 7)) != offsets(mismatch.apply(NETLIST, "pair", 8))


def test_draws_follow_file_order():
    values = mismatch.draws(NETLIST, "pair", 3)
    assert list(values) == ["Na", "Nb", "Nc"]
    normals = np.random.default_rng(3).standard_normal(3)
    expected = 15e-3 * normals / np.sqrt([1, 4, 16])
    assert list(values.values()) == pytest.approx(list(expected), rel=1e-12)


# ------------------------------------------------------------------------------
# Scaling
# ------------------------------------------------------------------------------

def test_sigma_scales_with_inverse_root_fins():
    # 4000 draws give the standard deviation to about 1.1%, so 5% is over 4 sigma.
    one = np.array(list(mismatch.draws(wide_netlist(4000, 1), "wide", 11).values()))
    four = np.array(list(mismatch.draws(wide_netlist(4000, 4), "wide", 12).values()))
    sixteen = np.array(list(mismatch.draws(wide_netlist(4000, 16), "wide", 13).values()))
    assert one.std() == pytest.approx(15e-3, rel=0.05)
    assert four.std() == pytest.approx(7.5e-3, rel=0.05)
    assert sixteen.std() == pytest.approx(3.75e-3, rel=0.05)
    assert abs(one.mean()) < 4 * 15e-3 / np.sqrt(4000)


def test_sigma_argument_is_used():
    base = mismatch.draws(NETLIST, "pair", 5)
    double = mismatch.draws(NETLIST, "pair", 5, sigma_one_fin=30e-3)
    assert [2 * value for value in base.values()] == pytest.approx(list(double.values()))


# ------------------------------------------------------------------------------
# Scope
# ------------------------------------------------------------------------------

def test_devices_outside_are_untouched():
    result = mismatch.apply(NETLIST, "pair", 1)
    before = NETLIST.splitlines()
    after = result.splitlines()
    assert len(before) == len(after)
    for old, new in zip(before, after):
        if old.split()[:1] in (["Nx1"], ["Ntop"], ["Cw"]):
            assert old == new
    assert set(offsets(result)) == {"Na", "Nb", "Nc"}


def test_offset_goes_before_comment_and_on_last_continuation():
    result = mismatch.apply(NETLIST, "pair", 1).splitlines()
    line_a = next(line for line in result if line.startswith("Na "))
    assert line_a.index("delvtrand") < line_a.index("$")
    continuation = [line for line in result if line.startswith("+ nfin=16")]
    assert continuation and "delvtrand=" in continuation[0]


def test_missing_subcircuit_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST, "cp", 1)


def test_device_without_fins_fails():
    broken = NETLIST.replace("+ nfin=16", "+ w=16n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(broken, "pair", 1)


def test_unterminated_subcircuit_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(".subckt pair a\nNa a a 0 0 nmos_lvt nfin=1\n", "pair", 1)
