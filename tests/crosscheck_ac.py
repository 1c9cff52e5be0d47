import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "tests" / "crosscheck_ac"
GAIN_TOLERANCE_DB = 0.5
BANDWIDTH_TOLERANCE = 0.3
STEP = 0.01


def bench_figures():
    """gain_db and bw_ghz of the ac bench on the schematic at tt, through signoff."""
    result = subprocess.run(
        ["signoff", "sim", "signoff/csc_driver.toml", "ac", "--schematic", "--corner", "tt",
         "--out", str(FOLDER / "bench")], cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"^ac tt: gain_db=(\S+), .*bw_ghz=(\S+)$", result.stdout, re.M)
    if result.returncode or not found:
        sys.exit(f"crosscheck_ac: the ac bench gave no figures:\n{result.stdout}{result.stderr}")
    return float(found[1]), float(found[2])


def second_deck():
    """The same circuit under a DC sweep and a small differential step."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f"""csc_driver gain and bandwidth by DC slope and step response
.lib {library} tt
.temp 27
.param vdd=3.3 vcore=1.8
.include {ROOT / 'benches' / 'input.spice'}
.include {ROOT / 'cells' / 'csc_driver.spice'}
Vvdd vdd 0 {{vdd}}
Vvcore vcore 0 {{vcore}}
Iref vdd ibias {{ibias_ref}}
Vcm cm 0 {{vin_cm}}
Vdiff d 0 0 pwl(0 0 1e-9 0 1.001e-9 {STEP})
Ep sp cm d 0 0.5
En sn cm d 0 -0.5
Rsp sp inp {{rsource_side}}
Rsn sn inn {{rsource_side}}
Xdut vdd vcore 0 inp inn outp outn ibias csc_driver
Rlp outp vdd {{rload}}
Rln outn vdd {{rload}}
Clp outp 0 {{cload}}
Cln outn 0 {{cload}}
.control
set num_threads=1
dc vdiff {-STEP} {STEP} {STEP / 4}
wrdata {FOLDER / 'dc.txt'} v(outp)-v(outn)
tran 0.2p 2.5n
wrdata {FOLDER / 'step.txt'} v(outp)-v(outn)
.endc
.end
"""


def second_figures():
    FOLDER.mkdir(parents=True, exist_ok=True)
    deck = FOLDER / "second.sp"
    deck.write_text(second_deck())
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    if result.returncode or re.search(r"^\s*(Error|error:)", result.stdout + result.stderr, re.M):
        sys.exit(f"crosscheck_ac: ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    sweep = np.loadtxt(FOLDER / "dc.txt")
    slope = np.polyfit(sweep[:, 0], sweep[:, 1], 1)[0]
    if slope <= 0:
        sys.exit(f"crosscheck_ac: the DC gain has the wrong sign ({slope:.3g})")
    step = np.loadtxt(FOLDER / "step.txt")
    time, output = step[:, 0], step[:, 1]
    before = output[time < 1e-9][-1]
    after = output[-1]
    swing = after - before
    low = time[np.argmax(output - before >= 0.1 * swing)]
    high = time[np.argmax(output - before >= 0.9 * swing)]
    return 20 * np.log10(slope), 0.35 / (high - low) / 1e9


def main():
    gain_db, bw_ghz = bench_figures()
    second_gain_db, second_bw_ghz = second_figures()
    print(f"ac bench: gain {gain_db:.3f} dB, bandwidth {bw_ghz:.3f} GHz")
    print(f"DC slope {second_gain_db:.3f} dB, step response 0.35/rise time {second_bw_ghz:.3f} GHz")
    failed = 0
    if abs(gain_db - second_gain_db) > GAIN_TOLERANCE_DB:
        print(f"FAIL gain: {gain_db:.3f} dB against {second_gain_db:.3f} dB")
        failed += 1
    if abs(bw_ghz / second_bw_ghz - 1) > BANDWIDTH_TOLERANCE:
        print(f"FAIL bandwidth: {bw_ghz:.3f} GHz against {second_bw_ghz:.3f} GHz")
        failed += 1
    print(f"{2 - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
