#!/usr/bin/env python3
"""Extract npn13G2 unit tables (fT, gm/IC, beta, NFmin, Ropt) from the kit models with ngspice."""

import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
RUN = ROOT / "build" / "sizing" / "npn"
OUT_CSV = ROOT / "sizing" / "npn13g2_unit.csv"
OUT_PNG = ROOT / "sizing" / "npn13g2_unit.png"

BOLTZMANN = 1.380649e-23
T0 = 290.0
EMITTER_AREA_UM2 = 0.07 * 0.90
VCE = 0.7
FREQUENCY = 5.2e9
SOURCE_RESISTANCE = 3000.0
SOURCE_INDUCTANCE = 150e-9
CURRENTS_UA = np.geomspace(5.0, 1500.0, 25)
CASES = [("typ", "hbt_typ", 27.0), ("typ", "hbt_typ", -40.0), ("typ", "hbt_typ", 85.0),
         ("bcs", "hbt_bcs", 27.0), ("wcs", "hbt_wcs", 27.0)]


def run_ngspice(name, text):
    RUN.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=12"]
    init += [f"osdi {path}" for path in sorted((PDK / "osdi").glob("*.osdi"))]
    (RUN / ".spiceinit").write_text("\n".join(init) + "\n")
    (RUN / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=RUN, capture_output=True, text=True)
    (RUN / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("errors: 0", ""):
        raise RuntimeError(f"ngspice failed on {name}, see {RUN / name}.log")
    return result.stdout


def values(log, key):
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and parts[0].startswith(key):
            found[parts[0]] = float(parts[2])
    return found


def divider_check():
    # .noise sanity: a 1k/1k divider must give sqrt(4kT 500) at the output
    log = run_ngspice("divider", "\n".join([
        "noise check on a resistor divider",
        "vin a 0 dc 0 ac 1",
        "r1 a out 1k",
        "r2 out 0 1k",
        ".control",
        "noise v(out) vin lin 1 1e9 1e9",
        "print onoise_spectrum",
        ".endc",
        ".end", ""]))
    measured = values(log, "onoise_spectrum")["onoise_spectrum"]
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 500.0)
    if abs(measured / expected - 1) > 0.01:
        raise RuntimeError(f"divider noise {measured:.4g} against {expected:.4g} V/rtHz")


def header(section, temp):
    return [f".lib {PDK}/models/cornerHBT.lib {section}", f".temp {temp}", ".option reltol=1e-4"]


def base_voltages(section, temp):
    lines = ["npn13G2 unit dc sweep"] + header(section, temp) + [
        "vc c 0 dc {:.3f}".format(VCE),
        "vb b 0 dc 0.8",
        "xq c b 0 0 npn13G2 Nx=1",
        ".control",
        "dc vb 0.60 1.05 0.002",
        "let ic = -i(vc)",
        "let ib = -i(vb)",
        "wrdata dc.txt v(b) ic ib",
        ".endc", ".end", ""]
    run_ngspice("dc", "\n".join(lines))
    data = np.loadtxt(RUN / "dc.txt")
    vb, ic, ib = data[:, 1], data[:, 3], data[:, 5]
    keep = ic > 1e-9
    vbe = np.interp(np.log(CURRENTS_UA * 1e-6), np.log(ic[keep]), vb[keep])
    return vbe


def small_signal(section, temp, vbe):
    # Noise parameters come from four copies of the unit on one dc bias, each driven through a
    # different noiseless source impedance: a short, R, 2R and j omega L. The equivalent input
    # noise |vn + in Zs|^2 then gives vn^2, in^2 and the complex correlation. The VBIC noise in
    # ngspice is not an exact two-port (the in^2 seen through R and through jX differ by a few
    # percent), so R and L sit near the optimum at 50 uA and Ropt is good to about 5%.
    # A fifth copy on an ac current source gives h21 for fT. Outputs are the short-circuit
    # collector current through a noiseless ccvs.
    sources = {
        "s": "vin{k} a{k} 0 dc 0 ac 1\ncx{k} a{k} b{k} 1",
        "o": "iin{k} 0 b{k} dc 0 ac 1",
        "r": "vin{k} a{k} 0 dc 0 ac 1\nrx{k} a{k} m{k} {rs} noisy=0\ncx{k} m{k} b{k} 1",
        "q": "vin{k} a{k} 0 dc 0 ac 1\nrx{k} a{k} m{k} {rq} noisy=0\ncx{k} m{k} b{k} 1",
        "x": "vin{k} a{k} 0 dc 0 ac 1\nlx{k} a{k} m{k} {ls}\ncx{k} m{k} b{k} 1",
    }
    lines = ["npn13G2 unit small signal and noise"] + header(section, temp) + ["vb vb 0 dc 0.8"]
    for k, template in sources.items():
        lines += [
            template.format(k=k, rs=SOURCE_RESISTANCE, rq=2 * SOURCE_RESISTANCE, ls=SOURCE_INDUCTANCE),
            f"lf{k} vb b{k} 1",
            f"vc{k} cc{k} 0 dc {VCE}",
            f"xq{k} cc{k} b{k} 0 0 npn13G2 Nx=1",
            f"h{k} out{k} 0 vc{k} 1",
        ]
    lines += [".control"]
    for index, voltage in enumerate(vbe):
        lines += [
            f"alter vb dc = {voltage:.6f}",
            "op",
            f"let ib_{index} = -i(vb)/5", f"let ic_{index} = -i(vcs)", f"print ib_{index} ic_{index}",
            "ac dec 20 1e8 1e12",
            f"wrdata h21_{index}.txt v(outo)",
            "ac lin 1 1e7 1e7",
            f"let gm_{index} = -real(v(outs))", f"print gm_{index}",
        ]
        for k, source in (("s", "vins"), ("r", "vinr"), ("q", "vinq"), ("x", "vinx")):
            lines += [f"noise v(out{k}) {source} lin 1 {FREQUENCY} {FREQUENCY}",
                      f"let n{k}_{index} = inoise_spectrum", f"print n{k}_{index}"]
    lines += [".endc", ".end", ""]
    return run_ngspice("ac", "\n".join(lines))


def unity_gain_frequency(path):
    data = np.loadtxt(path)
    frequency = data[:, 0]
    gain = np.hypot(data[:, 1], data[:, 2])
    # f |h21| taken where |h21| first falls below 5, on the -20 dB/decade slope
    index = int(np.argmax(gain < 5.0))
    return frequency[index] * gain[index]


def noise_parameters(vn2, nr2, nq2, nx2):
    reactance = 2 * math.pi * FREQUENCY * SOURCE_INDUCTANCE
    in2 = (nq2 - 2 * nr2 + vn2) / (2 * SOURCE_RESISTANCE ** 2)
    correlation = complex((nr2 - vn2 - SOURCE_RESISTANCE ** 2 * in2) / (2 * SOURCE_RESISTANCE),
                          -(nx2 - vn2 - reactance ** 2 * in2) / (2 * reactance))
    four_kt = 4 * BOLTZMANN * T0
    rn = vn2 / four_kt
    ycor = correlation / vn2
    gu = max(in2 - abs(correlation) ** 2 / vn2, 0.0) / four_kt
    gopt = math.sqrt(gu / rn + ycor.real ** 2)
    yopt = complex(gopt, -ycor.imag)
    fmin = 1 + 2 * rn * (ycor.real + gopt)
    zopt = 1 / yopt
    return 10 * math.log10(fmin), zopt.real, zopt.imag, rn


def table(corner, section, temp):
    vbe = base_voltages(section, temp)
    log = small_signal(section, temp, vbe)
    found = {}
    for key in ("ib_", "ic_", "gm_", "ns_", "nr_", "nq_", "nx_"):
        found.update(values(log, key))
    rows = []
    for index, voltage in enumerate(vbe):
        ic = found[f"ic_{index}"]
        ib = found[f"ib_{index}"]
        gm = found[f"gm_{index}"]
        nfmin, ropt, xopt, rn = noise_parameters(*(found[f"{k}_{index}"] ** 2 for k in ("ns", "nr", "nq", "nx")))
        rows.append({
            "hbt": corner, "temp_c": temp, "ic_ua": ic * 1e6,
            "jc_ma_um2": ic * 1e3 / EMITTER_AREA_UM2, "vbe_v": voltage, "beta": ic / ib,
            "gm_over_ic_per_v": gm / ic, "ft_ghz": unity_gain_frequency(RUN / f"h21_{index}.txt") / 1e9,
            "nfmin_db": nfmin, "ropt_ohm": ropt, "xopt_ohm": xopt, "rn_ohm": rn,
            "units_for_50_ohm": ropt / 50.0,
        })
    return rows


def plot(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, left = plt.subplots(figsize=(6, 4), dpi=100)
    right = left.twinx()
    for temp, style in ((-40.0, ":"), (27.0, "-"), (85.0, "--")):
        chosen = [row for row in rows if row["hbt"] == "typ" and row["temp_c"] == temp]
        density = [row["jc_ma_um2"] for row in chosen]
        left.semilogx(density, [row["nfmin_db"] for row in chosen], "b" + style, label=f"NFmin {temp:g} C")
        right.semilogx(density, [row["ft_ghz"] for row in chosen], "r" + style, label=f"fT {temp:g} C")
    left.set_xlabel("collector current density (mA/um2)")
    left.set_ylabel("NFmin at 5.2 GHz (dB)", color="b")
    right.set_ylabel("fT (GHz)", color="r")
    left.set_ylim(0, 2)
    left.grid(True, which="both", alpha=0.3)
    figure.legend(loc="upper center", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(OUT_PNG)


def main():
    divider_check()
    rows = []
    for corner, section, temp in CASES:
        rows += table(corner, section, temp)
    with open(OUT_CSV, "w", newline="") as handle:
        handle.write("# generated by sizing/npn_tables.py, npn13G2 Nx=1 at VCE 0.7 V, noise at 5.2 GHz\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    plot(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
