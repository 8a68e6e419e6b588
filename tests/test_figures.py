import pathlib

import pytest

from measure.figures import (collector_emitter, error_pct, read_device_table, read_node_state, read_values, startup_margin,
                             worst_error_pct)

CASES = pathlib.Path(__file__).parent / "cases"

LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
side_p              =  2.425000e-03 from=  1.100000e-06 to=  1.200000e-06
side_n              =  2.575000e-03 from=  1.100000e-06 to=  1.200000e-06
bit4                =  1.200000e+00 at=  1.150000e-06
"""


def test_reads_last_values():
    values = read_values(LOG + "bit4 = 0.0\n", ["side_p", "side_n", "bit4"])
    assert values == {"side_p": pytest.approx(2.425e-3), "side_n": pytest.approx(2.575e-3), "bit4": 0.0}


def test_missing_failed_and_garbled_values_raise():
    with pytest.raises(ValueError):
        read_values(LOG, ["side_p", "t_done"])
    with pytest.raises(ValueError):
        read_values("t_done = failed\n", ["t_done"])
    with pytest.raises(ValueError):
        read_values("t_done = nan\n", ["t_done"])
    with pytest.raises(ValueError):
        read_values("", ["t_done"])


def test_errors_are_magnitudes():
    assert error_pct(2.425e-3, 2.5e-3) == pytest.approx(3.0)
    assert error_pct(2.575e-3, 2.5e-3) == pytest.approx(3.0)
    assert error_pct(5e-3, 2.5e-3) == pytest.approx(100.0)


def test_worst_side_in_either_order():
    assert worst_error_pct([2.45e-3, 2.6e-3], 2.5e-3) == pytest.approx(4.0)
    assert worst_error_pct([2.6e-3, 2.45e-3], 2.5e-3) == pytest.approx(4.0)
    assert worst_error_pct([2.4e-3, 2.55e-3], 2.5e-3) == pytest.approx(4.0)


def test_bad_targets_and_empty_input_raise():
    with pytest.raises(ValueError):
        error_pct(2.5e-3, 0)
    with pytest.raises(ValueError):
        error_pct(float("nan"), 2.5e-3)
    with pytest.raises(ValueError):
        worst_error_pct([], 2.5e-3)


SHOW = """
 VBIC: Vertical Bipolar Inter-Company Model
     device        q.xq2.qnpn13g2        q.xq1.qnpn13g2
      model   xq2:npn13g2_nx_vbic   xq1:npn13g2_nx_vbic
        vbe              0.813417              0.832558
        vbc             -0.620488             -0.585813
         ic           0.000284549           0.000617358

     device        q.xq3.qnpn13g2
      model   xq3:npn13g2_nx_vbic
        vbe              0.80
        vbc              0.10
"""


def test_device_table_gives_vce_of_every_device():
    vce = collector_emitter(read_device_table(SHOW, ["vbe", "vbc"]))
    assert vce == {"q.xq2.qnpn13g2": pytest.approx(1.433905), "q.xq1.qnpn13g2": pytest.approx(1.418371),
                   "q.xq3.qnpn13g2": pytest.approx(0.70)}


def test_device_table_missing_or_garbled_raises():
    with pytest.raises(ValueError):
        read_device_table("", ["vbe", "vbc"])
    with pytest.raises(ValueError):
        read_device_table(SHOW.replace("0.10", "x"), ["vbe", "vbc"])
    with pytest.raises(ValueError):
        read_device_table(SHOW, ["vbe", "vbc", "vce"])
    with pytest.raises(ValueError):
        read_device_table(SHOW.replace("        vbc              0.10\n", "        vbc\n"), ["vbe", "vbc"])



def test_node_state_keeps_full_names():
    state = read_node_state(CASES / "wake_state.txt")
    assert state["v(xdut.xbias.active)"] == 1.79998
    assert state["v(xdut.xcore.xinp1.xg1.xq1.c)"] == 0.72
    assert state["v(vdd)"] == 1.8
    assert len(state) == 4


def test_garbled_or_missing_node_state_raises():
    with pytest.raises(ValueError):
        read_node_state(CASES / "wake_state_garbled.txt")
    with pytest.raises(ValueError):
        read_node_state(CASES / "no_such.txt")
    with pytest.raises(ValueError):
        read_node_state(CASES / "noise_wrdata.txt")


def test_startup_margin_is_threshold_less_source_gate():
    assert startup_margin(1.98, 1.95, 0.61) == pytest.approx(0.58)
    assert startup_margin(1.98, 0.918, 0.626) == pytest.approx(-0.436)
    assert startup_margin(1.62, 1.60, 0.60) > startup_margin(1.98, 1.60, 0.60)


@pytest.mark.parametrize("vdd, run, threshold", [(1.8, 1.7, -0.6), (0.0, 0.0, 0.6), (1.8, float("nan"), 0.6), (1.8, 1.7, float("inf"))])
def test_startup_margin_rejects_garbled_input(vdd, run, threshold):
    with pytest.raises(ValueError):
        startup_margin(vdd, run, threshold)
