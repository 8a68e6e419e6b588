"""Input 1 dB compression of lna_analog at the code that the trim finds on transistors, from a 5.2 GHz tone
stepped in available power from a 100 ohm source. The gain is the transducer gain, the mixer voltage over half the
source emf; the gain over the port voltage is printed beside it, named as port-referred."""

import argparse
import math

from benches import lnasim
from measure import tones
from measure.figures import read_values

FREQUENCY = 5.2e9
LEVELS_DBM = [-40, -20, -14, -10, -8, -6, -4, -2, 0, 2]
# After a step the gain drifts as the rectified base current moves the input bias through RB on the base node's
# capacitance (about 20 ns at tt), so each level's settled gain is extrapolated from its last three windows.
DWELL = 30e-9
# 39 periods of 5.2 GHz
WINDOW = 7.5e-9
EDGE = 0.1e-9
# A 64th of the period holds gear's own loss at 5.2 GHz to about 0.04 dB of the .ac gain (0.25 dB at a 32nd).
# Near 0 dBm the steps fall to about 2.5 ps on their own, so the bound allows an even 1.5 ps.
STEP_MAX = 1 / FREQUENCY / 64
STEP_BOUND = 1 / FREQUENCY / 128


def levels_pwl(emfs, dwell):
    """pwl points of an emf held for dwell at each level, with short edges between levels."""
    points = [(0.0, emfs[0])]
    for index, emf in enumerate(emfs[1:], 1):
        points += [(index * dwell, emfs[index - 1]), (index * dwell + EDGE, emf)]
    points.append((len(emfs) * dwell, emfs[-1]))
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def tone_run(name, code, guess, emf_pwl, waveform, stop):
    """One transient of lna_analog held at code, from its settled state, driven through 50 ohm a side by the
    differential emf 'envelope(t) x waveform(t)'. Returns time, port voltage (inp - inn), mixer voltage (mixp - mixn)
    and the emf (srcp - srcn)."""
    def circuit(start):
        return "\n".join([
            lnasim.analog_fixture(code, guess=start),
            f"vemf emf 0 {emf_pwl}",
            f"bsrcp srcp 0 v='0.5 * v(emf) * ({waveform})'",
            f"bsrcn srcn 0 v='-0.5 * v(emf) * ({waveform})'",
            "rsp srcp inp 50",
            "rsn srcn inn 50",
        ])

    # the operating point is checked in a deck of its own, so that a failed transient is not retried from scratch
    starts = []

    def operating_point(start):
        starts.append(start)
        return circuit(start) + "\n.control\nop\nlet side_ma = i(l.xdut.lep) * 1e3\nprint side_ma\n.endc"

    side_ma = read_values(lnasim.operating_point_run(f"{name}_op", operating_point, guess), ["side_ma"])["side_ma"]
    print(f"side_current_ma = {side_ma:.4f}")
    if abs(side_ma / 2.5 - 1) > 0.1:
        raise SystemExit(f"the operating point carries {side_ma:.3f} mA a side, not the calibrated 2.5 mA")

    lnasim.simulate(name, "\n".join([
        circuit(starts[-1]),
        ".save v(inp) v(inn) v(mixp) v(mixn) v(srcp) v(srcn)",
        ".control",
        f"tran 1p {stop:.6e} 0 {STEP_MAX:.6e}",
        "let port = v(inp) - v(inn)",
        "let mixer = v(mixp) - v(mixn)",
        "let emf = v(srcp) - v(srcn)",
        "set wr_vecnames",
        "set numdgt = 12",
        f"wrdata {name}_waves.txt port mixer emf",
        ".endc",
    ]), max_points=int(stop / STEP_BOUND) + 1000)
    time, (port, mixer, emf) = tones.read_waveforms(lnasim.run_folder() / f"{name}_waves.txt", ("port", "mixer", "emf"))
    if time[-1] < stop * (1 - 1e-9):
        raise SystemExit(f"the transient {name} stopped at {time[-1]:.4g} s of {stop:.4g} s")
    return time, port, mixer, emf


def level_gains(time, port, mixer, emf, frequency, window):
    """Transducer gain (mixer over half the emf) and port-referred gain (mixer over port), dB, over one window."""
    output = tones.quadrature(time, mixer, frequency, *window)
    transducer = tones.gain_db(0.5 * tones.quadrature(time, emf, frequency, *window), output)
    return transducer, tones.gain_db(tones.quadrature(time, port, frequency, *window), output)


def level_table(time, port, mixer, emf, levels, dwell):
    """Each level's settled transducer gain, its last window's, and its port-referred gain, printed as found, and the
    levels whose drift was not one decaying exponential (their last window stands)."""
    gains, lasts, port_gains, unsettled = [], [], [], []
    for index, level in enumerate(levels):
        end = (index + 1) * dwell
        windows = [level_gains(time, port, mixer, emf, FREQUENCY, (end - (3 - step) * WINDOW, end - (2 - step) * WINDOW))
                   for step in range(3)]
        last, port_gain = windows[-1]
        try:
            gain, time_constant = tones.settled_gain_db([window[0] for window in windows], WINDOW)
        except ValueError as drift:
            print(f"# level {level:g} dBm: {drift}, so its last window stands")
            gain, time_constant = last, math.nan
            unsettled.append(level)
        gains.append(gain)
        lasts.append(last)
        port_gains.append(port_gain)
        print(f"compression_point: level_dbm {level:g} transducer_gain_db {gain:.4f} port_gain_db {port_gain:.4f}")
        print(f"level_windows: level_dbm {level:g} last_window_transducer_gain_db {last:.4f} "
              f"drift_time_constant_ns {time_constant * 1e9:.2f}")
    return gains, lasts, port_gains, unsettled


def settled_start():
    code = lnasim.calibrate()
    print(f"final_code = {code}")
    return code, lnasim.settled_state("wake", lnasim.analog_fixture(code, wake=True))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dwell-ns", type=float, default=DWELL * 1e9, help="time at each level")
    parser.add_argument("--levels", type=lambda text: [float(word) for word in text.split(",")], default=LEVELS_DBM,
                        help="available power levels, dBm, rising, comma-separated")
    arguments = parser.parse_args()
    dwell = arguments.dwell_ns * 1e-9
    levels = arguments.levels

    code, guess = settled_start()
    emfs = [tones.emf_volts(level) for level in levels]
    stop = len(emfs) * dwell
    time, port, mixer, emf = tone_run("compression", code, guess, levels_pwl(emfs, dwell),
                                      f"sin({2 * math.pi * FREQUENCY:.10e} * time)", stop)

    gains, lasts, port_gains, unsettled = level_table(time, port, mixer, emf, levels, dwell)
    curve = lnasim.run_folder() / "compression.txt"
    curve.write_text("# level_dbm transducer_gain_db port_gain_db, written by sweeps/compression.py\n"
                     + "".join(f"{level:g} {gain:.4f} {port_gain:.4f}\n"
                               for level, gain, port_gain in zip(levels, gains, port_gains)))
    print(f"port_gain_fall_db = {port_gains[0] - port_gains[-1]:.4f}")
    print(f"levels_not_extrapolated = {len(unsettled)}")

    try:
        small_signal, p1db = tones.compression_point(levels, gains)
    except tones.NoCompression as missed:
        print(f"small_signal_db = {missed.small_signal_db:.4f}")
        print(f"compression_max_db = {missed.greatest_db:.4f}")
        raise SystemExit(f"no 1 dB compression up to {max(levels)} dBm available: {missed}")
    print(f"small_signal_db = {small_signal:.4f}")
    try:
        print(f"p1db_last_window_dbm = {tones.compression_point(levels, lasts)[1]:.3f}")
    except tones.NoCompression:
        print("# the last windows alone do not fall 1 dB")
    print(f"p1db_dbm = {p1db:.3f}")


if __name__ == "__main__":
    main()
