import pytest

from layout import wiring

PATHS = ".param r_base_p=1.2 r_middle_p=2.0 r_output_p=3.5 r_base_n=1.1 r_middle_n=2.1 r_output_n=2.2\n"


def netlist(units=60, cascodes=15):
    lines = [".subckt lna_core VDD GND OUTP OUTN BP BN EMP EMN VCAS VBIAS REPC REPG"]
    lines += [f"X{k} midp BP EMP GND npn13g2 nx=1" for k in range(units)]
    lines += [f"Xn{k} midn BN EMN GND npn13g2 nx=1" for k in range(60)]
    lines += [f"Xc{k} OUTP VCAS midp GND npn13g2 nx=1" for k in range(cascodes)]
    lines += [f"Xd{k} OUTN VCAS midn GND npn13g2 nx=1" for k in range(15)]
    lines += ["X900 BP EMP cap_cmim l=15.8u w=15.8u", "C1 BP GND 54f", ".ends"]
    return "\n".join(lines)


def test_each_path_goes_between_the_port_and_its_devices():
    text = wiring.wire(netlist(), wiring.read_paths(PATHS))
    assert "Rw_base_p BP bp_base_p_w 1.2000" in text
    assert "Rw_output_p OUTP outp_output_p_w 3.5000" in text
    assert text.count("X0 midp_middle_p_w bp_base_p_w EMP GND") == 1
    assert text.count("Xc0 outp_output_p_w VCAS midp GND") == 1
    # CEX and the extracted capacitance stay on the port
    assert "X900 BP EMP cap_cmim" in text and "C1 BP GND 54f" in text
    assert text.rstrip().endswith(".ends")


def test_the_two_sides_keep_their_own_values():
    text = wiring.wire(netlist(), wiring.read_paths(PATHS))
    assert "Rw_base_n BN bn_base_n_w 1.1000" in text
    assert "Rw_middle_n midn midn_middle_n_w 2.1000" in text


@pytest.mark.parametrize("units, cascodes", [(59, 15), (60, 16)])
def test_a_wrong_count_of_devices_fails(units, cascodes):
    with pytest.raises(wiring.WiringError):
        wiring.wire(netlist(units, cascodes), wiring.read_paths(PATHS))


@pytest.mark.parametrize("text", ["", PATHS.replace("r_base_n=1.1 ", ""), PATHS.replace("1.1", "one"),
                                  PATHS.replace("1.1", "-1.1")])
def test_a_missing_or_garbled_path_fails(text):
    with pytest.raises(wiring.WiringError):
        wiring.read_paths(text)


def test_a_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["wiring", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert wiring.main() == 1
    assert not (tmp_path / "out.spice").exists()
