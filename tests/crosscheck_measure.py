import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "prbs_tt"
POWERUP_FIXTURE = ROOT / "tests" / "fixtures" / "powerup_tt"
POWERUP_CASE = "powerdown_vdd_first"
RAW_DECK = ROOT / "tests" / "cases" / "raw_rc.sp"
TOLERANCE = 0.01

PORTS = {"vdd": "vdd", "vcore": "vcore", "vss": "0", "inp": "inp", "inn": "inn",
         "outp": "outp", "outn": "outn", "ibias": "ibias"}
GLOBALS = set()
MOS = re.compile(r"sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$")
TRAPEZOID = getattr(np, "trapezoid", None) or np.trapz
POLY = re.compile(r"sky130_fd_pr__res_high_po(?:_(\d+)p(\d+))?$")


def prbs7(count):
    """Fibonacci form of x^7 + x^6 + 1, register at all ones."""
    register = [1] * 7
    bits = []
    for _ in range(count):
        bit = register[6] ^ register[5]
        register = [bit] + register[:6]
        bits.append(bit)
    return np.array(bits)


# NETLIST

def subcircuits(path):
    raw = [re.sub(r"(\s\$\s.*|;.*)$", "", line).strip() for line in path.read_text().lower().split("\n")]
    text = re.sub(r"\n\+", " ", "\n".join(line for line in raw if line and not line.startswith("*")))
    cells, current, skipping = {}, None, False
    for line in text.split("\n"):
        words = line.split()
        if words[0] == ".subckt":
            current, skipping = words[1], words[1] in cells
            cells.setdefault(current, {"ports": [word for word in words[2:] if "=" not in word], "lines": []})
        elif words[0] == ".ends":
            current = None
        elif words[0] == ".global":
            GLOBALS.update(words[1:])
        elif current and not skipping:
            cells[current]["lines"].append(re.sub(r"\s*=\s*", "=", line))
    return cells


def flatten(cells, name, prefix, nodes, found):
    def node(word):
        if word in nodes:
            return nodes[word]
        if word in ("0", "gnd"):
            return "0"
        return word if word in GLOBALS else f"{prefix}.{word}"

    for line in cells[name]["lines"]:
        words = [word for word in line.split() if "=" not in word]
        params = dict(word.split("=", 1) for word in line.split() if "=" in word)
        model, terminals = words[-1], [node(word) for word in words[1:-1]]
        if words[0][0] == "x" and model in cells:
            flatten(cells, model, f"{prefix}.{words[0]}", dict(zip(cells[model]["ports"], terminals)), found)
        elif MOS.match(model):
            base = words[4].split("__")[0]
            body_net = nodes[base] if words[4] not in nodes and "__" in words[4] and base in nodes else terminals[3]
            found["mos"].append((f"{prefix}.{words[0]}", MOS.match(model)[1], *terminals, body_net))
        elif POLY.match(model):
            match = POLY.match(model)
            width = float(f"{match[1]}.{match[2]}") if match[1] else float(params["w"])
            key = " ".join([model] + [f"{k}={v}" for k, v in sorted(params.items()) if k != "m"])
            found["poly"].append((f"{prefix}.{words[0]}", terminals[0], terminals[1], width, key))


def devices(path):
    found = {"mos": [], "poly": []}
    flatten(subcircuits(path), "csc_driver", "xdut", PORTS, found)
    if not found["mos"]:
        raise SystemExit(f"{path} holds no MOS device")
    return found


# WAVEFORMS

def raw_waves(path):
    """An ngspice binary rawfile of real data: names, then rows of little-endian doubles."""
    blob = path.read_bytes()
    marker = blob.find(b"\nBinary:\n")
    if marker < 0:
        raise SystemExit(f"{path}: no Binary: line")
    header = blob[:marker].decode().split("\n")
    fields = dict(line.split(":", 1) for line in header if not line.startswith("\t") and ":" in line)
    if fields["Flags"].split() != ["real"]:
        raise SystemExit(f"{path}: flags {fields['Flags'].strip()}")
    names = [line.split("\t")[2].lower() for line in header if line.startswith("\t")]
    points = int(fields["No. Points"])
    data = np.frombuffer(blob[marker + 9:], dtype="<f8")
    if len(names) != int(fields["No. Variables"]) or data.size != points * len(names):
        raise SystemExit(f"{path}: {data.size} values for {points} points of {len(names)} variables")
    return names, data.reshape(points, len(names))


def waves(path):
    if path.suffix == ".raw":
        names, data = raw_waves(path)
    else:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SystemExit(f"{path}: {data.shape} does not match {len(names)} columns")
    table = {name: data[:, k] for k, name in enumerate(names)}
    table["v(0)"] = np.zeros(data.shape[0])
    return table


def volts(table, node):
    return table[f"v({node})"]


def window_average(time, values, start, stop):
    grid = np.linspace(start, stop, 200001)
    return TRAPEZOID(np.interp(grid, time, values), grid) / (stop - start)


def stimulus(folder):
    """The run's record of its pattern and timing; the pattern must be PRBS7 as generated here."""
    record = {}
    for line in (folder / "stimulus.txt").read_text().strip().split("\n"):
        key, *values = line.split()
        record[key] = values
    bits = np.array([int(bit) for bit in record["bits"]])
    if not np.array_equal(bits, prbs7(len(bits))):
        raise SystemExit(f"{folder}/stimulus.txt holds another pattern than PRBS7")
    return bits, float(record["period"][0]), float(record["first_edge"][0]), int(record["lead"][0]), int(record["length"][0])


def swing(table, bits, period, first_edge, lead, length):
    time = table["time"]
    diff = table["v(outp)"] - table["v(outn)"]
    edges = first_edge + np.arange(len(bits)) * period
    start, stop = edges[lead], edges[lead] + length * period
    level = window_average(time, diff, start, stop)
    grid = np.arange(start, stop + period, 0.05e-12)
    above = np.interp(grid, time, diff) > level
    crossings = grid[1:][above[1:] != above[:-1]]
    window = np.arange(lead, lead + length)
    changed = window[bits[window] != bits[window - 1]]
    delays = []
    for edge in edges[changed]:
        after = crossings[(crossings > edge) & (crossings <= edge + period)]
        if after.size:
            delays.append(after[0] - edge)
    delay = np.mean(delays)
    samples = np.interp(edges[window] + period / 2 + delay, time, diff)
    ones = bits[window] == 1
    return samples[ones].mean() - samples[~ones].mean(), delay


def stress_and_body(found, table):
    stress, body = [], []
    for name, kind, d, g, s, b, body_net in found["mos"]:
        v = {"d": volts(table, d), "g": volts(table, g), "s": volts(table, s), "b": volts(table, b)}
        for pair in ("gs", "gd", "ds", "gb", "db", "sb"):
            stress.append((np.abs(v[pair[0]] - v[pair[1]]).max(), name, pair))
        if kind == "n":
            junctions = [("bs", v["b"] - v["s"]), ("bd", v["b"] - v["d"])]
            junctions += [("bw", v["b"] - volts(table, "vdd"))] if body_net != "0" else []
        else:
            junctions = [("sb", v["s"] - v["b"]), ("db", v["d"] - v["b"])]
        body += [(junction.max(), name, label) for label, junction in junctions]
    worst_stress, worst_body = max(stress), max(body)
    print(f"numpy: vpair_max from {worst_stress[1]} {worst_stress[2]}, vbody_fwd_max from {worst_body[1]} {worst_body[2]}")
    return worst_stress[0], worst_body[0]


def wave_file(folder):
    """A run folder holds waves.raw, the fixture waves.txt."""
    raw = folder / "waves.raw"
    return raw if raw.exists() else folder / "waves.txt"


def figures(folder):
    found = devices(folder / "cells.spice")
    table = waves(wave_file(folder))
    resistance = {}
    for line in (folder / "segments.txt").read_text().strip().split("\n"):
        ohms, key = line.split(" ", 1)
        resistance[key] = float(ohms)
    vpair, vbody = stress_and_body(found, table)
    density = [np.abs(volts(table, a) - volts(table, b)).max() / resistance[key] / width * 1e6
               for name, a, b, width, key in found["poly"]]
    bits, period, first_edge, lead, length = stimulus(folder)
    start = first_edge + lead * period
    stop = start + length * period
    idd = -sum(window_average(table["time"], table[name], start, stop) for name in ("i(vvdd)", "i(vvcore)"))
    swing_vppd, delay = swing(table, bits, period, first_edge, lead, length)
    print(f"numpy: output delay {delay * 1e12:.4g} ps")
    return {"swing_vppd": swing_vppd, "vpair_max": vpair, "idd_ma": idd * 1e3,
            "jpoly_max_ua_um": max(density), "vbody_fwd_max": vbody,
            "input_vppd": input_peak_to_peak(table, start, stop)}


def input_peak_to_peak(table, start, stop):
    time = table["time"]
    diff = table["v(inp)"] - table["v(inn)"]
    inside = diff[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, diff)
    values = np.concatenate([inside, ends])
    return values.max() - values.min()


def powerup_figures(folder):
    vpair, vbody = stress_and_body(devices(folder / "cells.spice"), waves(folder / f"{POWERUP_CASE}.txt"))
    return {f"vpair_max_{POWERUP_CASE}": vpair, f"vbody_fwd_max_{POWERUP_CASE}": vbody}


def printed(text):
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    # The input level is an info line, not a figure.
    level = re.search(r"(?m)^info: input: v\(inp\) - v\(inn\) swings (\S+) Vppd", text)
    if level:
        found["input_vppd"] = float(level[1])
    return found


def tcl_figures(bench, folder, *cases):
    done = subprocess.run(["tclsh", str(ROOT / "benches" / f"{bench}.tcl"), "--measure", str(folder), *cases],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"the Tcl measures of {bench} failed on {folder}: {done.stderr.strip()}")
    return printed(done.stdout)


def raw_against_text():
    """A small rawfile read here against the wrdata text of the same run."""
    with tempfile.TemporaryDirectory() as folder:
        done = subprocess.run(["ngspice", "-b", str(RAW_DECK)], cwd=folder, capture_output=True, text=True)
        run = Path(folder)
        if done.returncode != 0 or not (run / "rc.raw").exists() or not (run / "rc.txt").exists():
            raise SystemExit(f"the rawfile deck {RAW_DECK} did not run: {done.stdout[-400:]}")
        names, data = raw_waves(run / "rc.raw")
        text = waves(run / "rc.txt")
    agree = sorted(names) == sorted(name for name in text if name != "v(0)") and all(
        text[name].shape == data[:, k].shape and np.allclose(data[:, k], text[name], rtol=1e-8, atol=1e-30)
        for k, name in enumerate(names))
    print(f"{'ok  ' if agree else 'FAIL'} raw reader: {data.shape[0]} points of {len(names)} variables against wrdata text")
    return not agree


def compare(label, ours, tcl):
    failures = 0
    for name, value in ours.items():
        if name not in tcl:
            print(f"FAIL {label} {name}: the Tcl measures printed no value")
            failures += 1
            continue
        agree = abs(tcl[name] - value) <= TOLERANCE * max(abs(value), abs(tcl[name])) + 1e-9
        print(f"{'ok  ' if agree else 'FAIL'} {label} {name}: Tcl {tcl[name]:.6g}, numpy {value:.6g}")
        failures += not agree
    return failures


# FIXTURE

def saved_order(deck):
    """time and the vectors of the deck's save lines, the column order of wrdata."""
    return ["time"] + [line.split()[1].lower() for line in deck.read_text().split("\n") if line.startswith("save ")]


def shortened(source, target, keep_every):
    """Every keep_every-th row and the last, at 7 digits, as wrdata text."""
    if source.suffix == ".raw":
        names, data = raw_waves(source)
        # The rawfile holds the plot in ngspice's own order.
        order = saved_order(source.parent / "prbs.sp")
        if sorted(order) != sorted(names):
            raise SystemExit(f"{source}: the variables are not the saved vectors of prbs.sp")
        # Values are first rounded to the eleven digits that wrdata prints under
        # signoff, which makes the fixture equal to one made from a text run.
        head = " ".join(order)
        rows = [[float(f"{value:.10e}") for value in row] for row in data[:, [names.index(name) for name in order]]]
    else:
        lines = source.read_text().strip().split("\n")
        head, rows = " ".join(lines[0].split()), [[float(word) for word in line.split()] for line in lines[1:]]
    kept = rows[::keep_every] + ([rows[-1]] if (len(rows) - 1) % keep_every else [])
    short = [" ".join(f"{value:.7g}" for value in row) for row in kept]
    target.write_text("\n".join([head] + short) + "\n")


def make_fixture(run, keep_every):
    """From a schematic prbs run folder: its netlist and segment table, and part of its waveform rows."""
    FIXTURE.mkdir(parents=True, exist_ok=True)
    for name in ("cells.spice", "segments.txt", "stimulus.txt"):
        shutil.copy(run / name, FIXTURE / name)
    shortened(wave_file(run), FIXTURE / "waves.txt", keep_every)


def make_powerup_fixture(run):
    POWERUP_FIXTURE.mkdir(parents=True, exist_ok=True)
    shutil.copy(run / "cells.spice", POWERUP_FIXTURE / "cells.spice")
    shortened(run / f"{POWERUP_CASE}.txt", POWERUP_FIXTURE / f"{POWERUP_CASE}.txt", 1)


def live_run():
    """A real prbs run on the schematic at tt through signoff, and its folder."""
    out = ROOT / "build" / "benches" / "crosscheck"
    command = ["signoff", "sim", "signoff/csc_driver.toml", "prbs", "--schematic", "--corner", "tt", "--out", str(out)]
    folder = out / "spec" / "prbs" / "tt"
    log = folder / "command.log"
    log.unlink(missing_ok=True)
    # signoff sim exits non-zero when a row is missed, so the run is judged by its log.
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = printed(log.read_text()) if log.exists() else {}
    if "swing_vppd" not in found:
        raise SystemExit(f"{' '.join(command)} gave no figures: {done.stdout[-500:]}{done.stderr[-500:]}")
    return folder, found


def main():
    parser = argparse.ArgumentParser(description="numpy cross-check of the prbs and powerup figures")
    parser.add_argument("--live", action="store_true", help="also run prbs on the schematic at tt and check that run")
    parser.add_argument("--make-fixture", metavar="RUN", type=Path, help="write the prbs fixture from a prbs run folder")
    parser.add_argument("--make-powerup-fixture", metavar="RUN", type=Path, help="write the powerup fixture from a powerup run folder")
    parser.add_argument("--keep-every", type=int, default=2)
    arguments = parser.parse_args()
    if arguments.make_fixture or arguments.make_powerup_fixture:
        if arguments.make_fixture:
            make_fixture(arguments.make_fixture, arguments.keep_every)
        if arguments.make_powerup_fixture:
            make_powerup_fixture(arguments.make_powerup_fixture)
        return 0
    failures = raw_against_text()
    failures += compare("prbs fixture", figures(FIXTURE), tcl_figures("prbs", FIXTURE))
    failures += compare("powerup fixture", powerup_figures(POWERUP_FIXTURE), tcl_figures("powerup", POWERUP_FIXTURE, POWERUP_CASE))
    if arguments.live:
        folder, tcl = live_run()
        failures += compare("prbs live", figures(folder), tcl)
    print(f"crosscheck: {'FAILED' if failures else 'all figures agree'} within {TOLERANCE:.0%}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
