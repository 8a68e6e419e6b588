"""Input third-order intercept of lna_analog at the code that the trim finds on transistors, from two equal tones
20 MHz apart at two levels below compression."""

import math

from measure import tones
from sweeps.compression import levels_pwl, settled_start, tone_run

F1, F2 = 5.19e9, 5.21e9
LOWER, UPPER = 2 * F1 - F2, 2 * F2 - F1
TONE_DBM = [-30, -24]
SETTLE = 40e-9
# every product of odd order lies on the 20 MHz grid offset by 10 MHz, so 50 ns separates them
WINDOW = 50e-9


def main():
    code, guess = settled_start()
    emfs = [tones.emf_volts(level) for level in TONE_DBM]
    dwell = SETTLE + WINDOW
    waveform = f"sin({2 * math.pi * F1:.10e} * time) + sin({2 * math.pi * F2:.10e} * time)"
    time, _, mixer, emf = tone_run("two_tone", code, guess, levels_pwl(emfs, dwell), waveform, len(emfs) * dwell)

    fundamental_db, product_db, intercepts = [], [], []
    for index, level in enumerate(TONE_DBM):
        window = ((index + 1) * dwell - WINDOW, (index + 1) * dwell)
        # transducer gain, the mixer over half the emf
        inputs = [0.5 * abs(tones.quadrature(time, emf, frequency, *window)) for frequency in (F1, F2)]
        outputs = [abs(tones.quadrature(time, mixer, frequency, *window)) for frequency in (F1, F2)]
        products = [abs(tones.quadrature(time, mixer, frequency, *window)) for frequency in (LOWER, UPPER)]
        gains = [tones.gain_db(half_emf, output) for half_emf, output in zip(inputs, outputs)]
        below = [tones.gain_db(product, output) for output, product in zip(outputs, products)]
        intercept = tones.intercept_dbm(level, outputs, products)
        fundamental_db.append(sum(20 * math.log10(output) for output in outputs) / 2)
        product_db.append(sum(20 * math.log10(product) for product in products) / 2)
        intercepts.append(intercept)
        print(f"two_tone: tone_dbm {level} transducer_gain_f1_db {gains[0]:.4f} transducer_gain_f2_db {gains[1]:.4f} "
              f"im3_lower_dbc {-below[0]:.3f} im3_upper_dbc {-below[1]:.3f} iip3_dbm {intercept:.3f}")

    slope = tones.product_slope(fundamental_db, product_db)
    print(f"im3_slope = {slope:.3f}")
    if abs(slope - 3) > 0.3:
        print(f"# the products rise {slope:.2f} dB per dB of fundamental, not 3, so the levels are not in the cubic region")
    print(f"iip3_dbm = {intercepts[0]:.3f}")


if __name__ == "__main__":
    main()
