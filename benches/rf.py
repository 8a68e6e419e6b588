"""Gain, noise figure, match and mixed-mode stability of lna_analog at the code that the trim finds on transistors."""

import re

import numpy as np

from benches import lnasim
from measure import rf
from measure.figures import read_values

PORTS = ("inp", "inn", "mixp", "mixn")


def grid_index(frequency, wanted):
    """Index of a point of a sweep rounded to the hertz; the band edges and 5.2 GHz must be points."""
    found = np.flatnonzero(frequency == wanted)
    if found.size != 1:
        raise SystemExit(f"the sweep has no point at {wanted / 1e9:g} GHz")
    return int(found[0])


def gain_match_noise(code, guess):
    """.ac and .noise from a 100 ohm source whose resistors are noiseless, so that its noise counts at 290 K."""
    def body(start):
        return "\n".join([
            lnasim.analog_fixture(code, guess=start),
            "vin sp sn dc 0 ac 1",
            "rsp sp inp 50 noisy=0",
            "rsn sn inn 50 noisy=0",
            "rdcp sp 0 1g noisy=0",
            "rdcn sn 0 1g noisy=0",
            ".control",
            "op",
            "let side_ma = i(l.xdut.lep) * 1e3",
            f"let side_vce = {lnasim.side_vce()['p']}",
            "print side_ma side_vce",
            "ac lin 251 4.0e9 6.5e9",
            "let gain_db = db(v(mixp, mixn) / v(inp, inn))",
            "let s11_db = db(2 * v(inp, inn) - 1)",
            "wrdata ac.txt gain_db s11_db",
            "noise v(mixp, mixn) vin lin 26 4.0e9 6.5e9",
            "setplot noise1",
            "wrdata noise.txt inoise_spectrum",
            ".endc",
        ])

    side = read_values(lnasim.operating_point_run("ac_noise", body, guess), ["side_ma", "side_vce"])
    side_ma = side["side_ma"]
    print(f"side_current_ma = {side_ma:.4f}")
    print(f"side_vce_v = {side['side_vce']:.4f}")
    # the operating point must be the calibrated one, not a state that the reference's start-up never leaves
    if abs(side_ma / 2.5 - 1) > 0.1:
        raise SystemExit(f"the operating point carries {side_ma:.3f} mA a side, not the calibrated 2.5 mA")
    folder = lnasim.run_folder()
    frequency, (gain_db, s11_db) = rf.read_wrdata(folder / "ac.txt")
    noise_frequency, (input_noise,) = rf.read_wrdata(folder / "noise.txt")
    frequency, noise_frequency = np.round(frequency), np.round(noise_frequency)
    center = grid_index(frequency, 5.2e9)
    noise_center = grid_index(noise_frequency, 5.2e9)
    for edge in (5.15e9, 5.35e9):
        grid_index(frequency, edge)
    return (rf.gain_min_db(frequency, gain_db), rf.s11_max_db(frequency, s11_db), rf.noise_figure_db(input_noise[noise_center]),
            float(gain_db[center]), side_ma, side["side_vce"])


def noise_match(side_ma, side_vce):
    """Noise parameters of one side's input units at their bias, bare and with CEX if there is one, from one .sp run at 5.2 GHz.
    Each copy is a common-emitter two-port whose emitter current is the side's, with its VCE held by a source that
    follows the emitter, so that the noise optimum is the units' own and not that of the cascode or RB."""
    core = (lnasim.ROOT / "netlist" / "lna_core.sp").read_text()
    cex = re.search(r"(?m)^xcexp BP EMP cap_cmim (w=\S+ l=\S+)", core)
    units = len(re.findall(r"(?m)^xinp\d+ MIDP BP EMP GND twenty", core)) * 20
    if not units or (not cex and re.search(r"(?mi)^xcex", core)):
        raise SystemExit("lna_core.sp no longer has the input groups xinp of twenty units, or has a CEX of another form")
    # without CEX both copies are bare
    lines = []
    for copy, extra in ((1, ""), (2, f"xcex b2 e2 cap_cmim {cex[1]}" if cex else "")):
        base, collector = 2 * copy - 1, 2 * copy
        lines += [f"xq{copy}_{unit} c{copy} b{copy} e{copy} 0 npn13G2 Nx=1" for unit in range(units)]
        lines += [
            extra,
            f"lb{copy} b{copy} 0 1",
            f"ie{copy} e{copy} 0 dc {side_ma * 1e-3:.6e}",
            f"ce{copy} e{copy} 0 1",
            f"ec{copy} cc{copy} vce{copy} e{copy} 0 1",
            f"vc{copy} vce{copy} 0 dc {side_vce:.6f}",
            f"lc{copy} cc{copy} c{copy} 1",
            f"vport{base} p{base} 0 dc 0 ac 1 portnum {base} z0 50",
            f"cp{base} p{base} b{copy} 1",
            f"vport{collector} p{collector} 0 dc 0 ac 0 portnum {collector} z0 50",
            f"cp{collector} p{collector} c{copy} 1",
        ]
    names = [f"{kind}_{row}_{column}" for kind in ("Y", "Cy") for row in range(1, 5) for column in range(1, 5)]
    parts = [f"let {name.lower()}_re = real({name})\nlet {name.lower()}_im = imag({name})" for name in names]
    columns = " ".join(f"{name.lower()}_re {name.lower()}_im" for name in names)
    lnasim.simulate("noise_match", "\n".join([*lines, ".control", "sp lin 1 5.2e9 5.2e9 1", *parts, f"wrdata match.txt {columns}", ".endc"]))
    _, values = rf.read_wrdata(lnasim.run_folder() / "match.txt")
    matrix = np.array([values[2 * index][0] + 1j * values[2 * index + 1][0] for index in range(32)]).reshape(2, 4, 4)
    y, cy = matrix
    bare = rf.noise_parameters(y[:2, :2], cy[:2, :2])
    loaded = rf.noise_parameters(y[2:, 2:], cy[2:, 2:])
    input_ff = y[2, 2].imag / (2 * np.pi * 5.2e9) * 1e15
    return bare, loaded, input_ff


def stability(code, guess):
    """Least K, greatest |Delta| and the least real part of the differential input impedance, from single-ended
    S-parameters at the input pins and the mixer inputs, 1 to 20 GHz."""
    sources = [f"vport{index} {node} 0 dc 0 ac 1 portnum {index} z0 50" for index, node in enumerate(PORTS, 1)]
    names = [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
    parts = [f"let {name.lower()}_re = real({name})\nlet {name.lower()}_im = imag({name})" for name in names]
    columns = " ".join(f"{name.lower()}_re {name.lower()}_im" for name in names)

    def body(start):
        return "\n".join([lnasim.analog_fixture(code, guess=start), *sources, ".control", "op", "sp lin 96 1e9 20e9", *parts, f"wrdata sp.txt {columns}", ".endc"])

    lnasim.operating_point_run("sp", body, guess)
    frequency, values = rf.read_wrdata(lnasim.run_folder() / "sp.txt")
    s = np.array([values[2 * index] + 1j * values[2 * index + 1] for index in range(16)]).T.reshape(-1, 4, 4)
    k_min, delta_max = rf.mixed_mode_stability(s, frequency)
    input_re_min = float(np.min(rf.differential_input_ohm(s, frequency).real))
    return k_min, delta_max, input_re_min


def main(noise_parameters=True, with_stability=True):
    """The bench; the records leave out the noise-parameter deck, or the .sp run too, and print the rest alike."""
    code = lnasim.calibrate()
    print(f"final_code = {code}")
    guess = lnasim.calibrated_state()
    gain_min, s11_max, nf, gain_center, side_ma, side_vce = gain_match_noise(code, guess)
    print(f"gain_min_db = {gain_min:.4f}")
    print(f"gain_5g2_db = {gain_center:.4f}")
    print(f"s11_max_db = {s11_max:.4f}")
    print(f"nf_db = {nf:.4f}")
    if noise_parameters:
        bare, loaded, input_ff = noise_match(side_ma, side_vce)
        print(f"ropt_bare_ohm = {bare[1].real:.3f}")
        print(f"xopt_bare_ohm = {bare[1].imag:.3f}")
        print(f"zopt_re_ohm = {loaded[1].real:.3f}")
        print(f"zopt_im_ohm = {loaded[1].imag:.3f}")
        print(f"nfmin_db = {loaded[0]:.4f}")
        print(f"rn_ohm = {loaded[2]:.3f}")
        print(f"input_cap_ff = {input_ff:.1f}")
    if with_stability:
        k_min, delta_max, input_re_min = stability(code, guess)
        print(f"k_min = {k_min:.4f}")
        print(f"delta_max = {delta_max:.4f}")
        print(f"input_re_min_ohm = {input_re_min:.3f}")


if __name__ == "__main__":
    main()
