import math

import numpy as np
import pytest
import skrf

from measure import touchstone

FREQUENCY = np.linspace(1e9, 20e9, 96)


def write_sp(path, s, rows=96, vectors=32):
    # the bench's wrdata layout, typed out here: S_1_1 re, S_1_1 im, S_1_2 re, ... each after its own frequency column
    s = np.broadcast_to(np.asarray(s, dtype=complex), (rows, 4, 4))
    lines = []
    for row in range(rows):
        values = []
        for index in range(16):
            element = s[row, index // 4, index % 4]
            values += [element.real, element.imag]
        lines.append(" ".join(f" {FREQUENCY[row]:.10e} {value:.10e}" for value in values[:vectors]))
    path.write_text("\n".join(lines) + "\n")


def make_run(folder, corner, s, gain_db, code=14, log=None, header=None):
    spec = folder / "spec" / "rf" / corner
    spec.mkdir(parents=True)
    write_sp(spec / "sp.txt", s)
    (spec / "header.spice").write_text(header if header is not None else f"* {corner}\n.temp 85\n.param vdd=1.62\n.param vddd=1.08\n")
    (spec / "command.log").write_text(log if log is not None else f"final_code = {code}\ngain_5g2_db = {gain_db:.4f}\n")
    return spec


def single(s):
    return touchstone.single_ended(FREQUENCY, np.broadcast_to(np.asarray(s, dtype=complex), (96, 4, 4)).copy())


def from_file(tmp_path, s):
    write_sp(tmp_path / "sp.txt", s)
    return touchstone.single_ended(*touchstone.read_sp(tmp_path / "sp.txt"))


def thrus(pairs):
    s = np.zeros((4, 4))
    for first, second in pairs:
        s[first, second] = s[second, first] = 1
    return s


def test_two_thrus_give_a_unit_differential_thru(tmp_path):
    mixed = touchstone.mixed_mode(from_file(tmp_path, thrus([(0, 2), (1, 3)]))).s[0]
    assert mixed[1, 0] == pytest.approx(1)
    assert mixed[0, 1] == pytest.approx(1)
    assert mixed[3, 2] == pytest.approx(1)
    assert abs(mixed[3, 0]) < 1e-12
    assert abs(mixed[1, 2]) < 1e-12
    assert abs(mixed[0, 0]) < 1e-12


def test_crossed_thrus_invert_sdd21_and_keep_scc21(tmp_path):
    mixed = touchstone.mixed_mode(from_file(tmp_path, thrus([(0, 3), (1, 2)]))).s[0]
    assert mixed[1, 0] == pytest.approx(-1)
    assert mixed[3, 2] == pytest.approx(1)


def unilateral(gain, input_reflection=0.0, output_reflection=0.0):
    s = np.diag([input_reflection, input_reflection, output_reflection, output_reflection]).astype(complex)
    s[2, 0] = s[3, 1] = gain
    return s


def test_forward_gain_lands_in_sdd21_not_sdd12(tmp_path):
    mixed = touchstone.mixed_mode(from_file(tmp_path, unilateral(3.0))).s[0]
    assert mixed[1, 0] == pytest.approx(3.0)
    assert abs(mixed[0, 1]) < 1e-12
    assert mixed[3, 2] == pytest.approx(3.0)


def test_differential_two_port_is_sdd_at_100_ohm(tmp_path):
    two_port = touchstone.differential(touchstone.mixed_mode(from_file(tmp_path, unilateral(3.0, 0.2))))
    assert two_port.nports == 2
    assert two_port.s[0, 1, 0] == pytest.approx(3.0)
    assert two_port.s[0, 0, 0] == pytest.approx(0.2)
    assert np.all(two_port.z0 == 100)


@pytest.mark.parametrize("input_block, sdd11, scc11, scd11", [
    # 50 ohm from each pin to ground: matched in both modes (100 and 25 ohm)
    ([[0, 0], [0, 0]], 0, 0, 0),
    # 25 ohm from each pin to ground
    ([[-1 / 3, 0], [0, -1 / 3]], -1 / 3, -1 / 3, 0),
    # 100 ohm from INP to INN: matched to the differential mode, open to the common mode
    ([[0.5, 0.5], [0.5, 0.5]], 0, 1, 0),
    # 200 ohm from INP to INN
    ([[2 / 3, 1 / 3], [1 / 3, 2 / 3]], 1 / 3, 1, 0),
    # 50 ohm from INP to ground, INN open
    ([[0, 0], [0, 1]], 0.5, 0.5, -0.5),
])
def test_loads_at_the_input_pins(tmp_path, input_block, sdd11, scc11, scd11):
    s = np.zeros((4, 4))
    s[:2, :2] = input_block
    mixed = touchstone.mixed_mode(from_file(tmp_path, s)).s[0]
    assert mixed[0, 0] == pytest.approx(sdd11, abs=1e-9)
    assert mixed[2, 2] == pytest.approx(scc11, abs=1e-9)
    assert mixed[2, 0] == pytest.approx(scd11, abs=1e-9)


def test_open_output_gain_of_a_matched_amplifier_is_twice_sdd21():
    assert touchstone.open_output_gain(unilateral(3.0)) == pytest.approx(6.0)


def test_open_output_gain_with_reflections():
    # 2 S21 / ((1 - S22)(1 + S11)) a side, and the two sides alike
    assert touchstone.open_output_gain(unilateral(3.0, 0.2, 0.3)) == pytest.approx(6.0 / (0.7 * 1.2))


def test_open_output_gain_follows_the_output_pair():
    s = unilateral(3.0, 0.2, 0.3)[:, [0, 1, 3, 2]][[0, 1, 3, 2], :]
    assert touchstone.open_output_gain(s) == pytest.approx(-6.0 / (0.7 * 1.2))


AMPLIFIER = unilateral(3.0, 0.2, 0.3)
AMPLIFIER_GAIN_DB = 20 * math.log10(6.0 / (0.7 * 1.2))


def test_files_read_back_equal(tmp_path):
    # every element its own value, so that a transposed or shifted write shows
    s = AMPLIFIER + 0.001j * np.arange(1, 17).reshape(4, 4)
    make_run(tmp_path / "run", "ss_hot", s, 20 * math.log10(abs(touchstone.open_output_gain(s))))
    touchstone.convert(tmp_path / "run", "a test run", tmp_path / "out", ["ss_hot"])
    network = touchstone.single_ended(*touchstone.read_sp(tmp_path / "run" / "spec" / "rf" / "ss_hot" / "sp.txt"))
    mixed = touchstone.mixed_mode(network)
    expected = {"lna_ss_hot.s4p": (network.s, 50), "lna_ss_hot_diff.s2p": (mixed.s[:, :2, :2], 100),
                "lna_ss_hot_mixed.ts": (mixed.s, [100, 100, 25, 25])}
    for name, (s, z0) in expected.items():
        read = skrf.Network(tmp_path / "out" / name)
        assert np.array_equal(read.s, s), name
        assert np.allclose(read.f, FREQUENCY, rtol=1e-12, atol=0), name
        assert np.all(read.z0 == np.broadcast_to(z0, read.z0.shape)), name


def test_files_name_the_code_corner_and_ports(tmp_path):
    make_run(tmp_path / "run", "ss_hot", AMPLIFIER, AMPLIFIER_GAIN_DB, code=28)
    touchstone.convert(tmp_path / "run", "a test run", tmp_path / "out", ["ss_hot"])
    text = (tmp_path / "out" / "lna_ss_hot.s4p").read_text()
    assert "corner ss_hot (85 C, VDD 1.62 V)" in text
    assert "trim code 28" in text
    assert "port 1 INP, port 2 INN" in text
    assert "# GHz S RI R 50" in text
    assert "[Reference] 100.0 100.0 25.0 25.0" in (tmp_path / "out" / "lna_ss_hot_mixed.ts").read_text()


def test_sign_off_run_folder_holding_lna(tmp_path):
    make_run(tmp_path / "signoff" / "lna", "tt", AMPLIFIER, AMPLIFIER_GAIN_DB)
    touchstone.convert(tmp_path / "signoff", "a test run", tmp_path / "out", ["tt"])
    assert (tmp_path / "out" / "lna_tt_diff.s2p").is_file()


def test_one_folder_a_corner(tmp_path):
    for corner in ("tt", "ff_cold"):
        make_run(tmp_path / f"run_{corner}", corner, AMPLIFIER, AMPLIFIER_GAIN_DB)
    touchstone.convert(str(tmp_path / "run_{corner}"), "a test run", tmp_path / "out", ["tt", "ff_cold"])
    assert (tmp_path / "out" / "lna_ff_cold.s4p").is_file()


def short(spec):
    lines = (spec / "sp.txt").read_text().splitlines()
    (spec / "sp.txt").write_text("\n".join(lines[:-1]) + "\n")


def cut(spec):
    text = (spec / "sp.txt").read_text()
    (spec / "sp.txt").write_text(text[:len(text) // 2])


def vectors(spec):
    write_sp(spec / "sp.txt", AMPLIFIER, vectors=30)


def other_grid(spec):
    text = (spec / "sp.txt").read_text().replace(f"{FREQUENCY[0]:.10e}", "5.0000000000e+08")
    (spec / "sp.txt").write_text(text)


def garbled(spec):
    (spec / "sp.txt").write_text((spec / "sp.txt").read_text().replace("e+00", "e+0x", 1))


@pytest.mark.parametrize("damage", [
    lambda spec: (spec / "sp.txt").unlink(),
    lambda spec: (spec / "sp.txt").write_text(""),
    short, cut, vectors, other_grid, garbled,
    lambda spec: (spec / "command.log").unlink(),
    lambda spec: (spec / "command.log").write_text("gain_5g2_db = 11.0\n"),
    lambda spec: (spec / "command.log").write_text("final_code = 14\n"),
    lambda spec: (spec / "header.spice").write_text("* tt\n.param vdd=1.8\n"),
    lambda spec: (spec / "command.log").write_text(f"final_code = 14\ngain_5g2_db = {AMPLIFIER_GAIN_DB + 1:.4f}\n"),
])
def test_damaged_run_fails(tmp_path, damage):
    damage(make_run(tmp_path / "run", "tt", AMPLIFIER, AMPLIFIER_GAIN_DB))
    with pytest.raises(touchstone.TouchstoneError):
        touchstone.convert(tmp_path / "run", "a test run", tmp_path / "out", ["tt"])
    assert not (tmp_path / "out" / "lna_tt.s4p").exists()


def test_missing_corner_fails_after_writing_the_others(tmp_path, capsys):
    make_run(tmp_path / "run", "tt", AMPLIFIER, AMPLIFIER_GAIN_DB)
    assert touchstone.main(["--run", str(tmp_path / "run"), "--run-name", "a test run", "--out", str(tmp_path / "out"),
                            "--corners", "tt,ss_cold"]) == 1
    assert (tmp_path / "out" / "lna_tt.s4p").is_file()
    assert "ss_cold: failed" in capsys.readouterr().out
