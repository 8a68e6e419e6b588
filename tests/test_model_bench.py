import pytest

from benches import model as bench

NETLIST = """.subckt other a b
xq1 a b a a npn13G2 Nx=1
.ends
.subckt lna_core VDD GND BP
* units of npn13G2, one group
.subckt five c b e s
xq1 c b e s npn13G2 Nx=1
xq2 c b e s npn13G2 Nx=1 selft=0
.ends
xin1 VDD BP GND GND five
X7 VDD BP GND GND npn13g2 nx=1
.ends
"""


def test_cold_core_turns_self_heating_off_in_lna_core_alone():
    cold = bench.cold_core(NETLIST).splitlines()
    assert cold[0] == ".subckt lna_core_cold VDD GND BP" and cold[-1] == ".ends lna_core_cold"
    assert "xq1 c b e s npn13G2 Nx=1 selft=0" in cold
    assert "X7 VDD BP GND GND npn13g2 nx=1 selft=0" in cold
    assert "xq2 c b e s npn13G2 Nx=1 selft=0" in cold
    assert "* units of npn13G2, one group" in cold
    assert not any("a b a a" in line for line in cold)


def test_cold_core_fails_without_lna_core_or_its_hbts():
    with pytest.raises(SystemExit):
        bench.cold_core(".subckt other a b\n.ends\n")
    with pytest.raises(SystemExit):
        bench.cold_core(".subckt lna_core a b\nr1 a b 1\n.ends\n")
