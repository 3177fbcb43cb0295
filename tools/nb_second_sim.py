#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# nb_second_sim.py: bsa.nb_min_mv against a second simulation
# ----------------------------------------------------------------------------
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CELL        = "sap_bsa_x1"
ROW         = "bsa_boost_present"
CORNER      = "tt_0p30V_25C"
PROCESS     = "tt"
VDD         = 0.3
TEMPERATURE = 25
RATIO_LOW   = 0.8
RATIO_HIGH  = 1.25
BOOSTED     = ("NB", "NN")
SCALES      = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
KIT         = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


class Failed(Exception):
    pass


def number(word):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.strip().lower())
    if not found:
        raise Failed(f"{word!r} is no number")
    return float(found[1]) * SCALES.get(found[2], 1)


def subcircuit(text, name):
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends\b", text)
    if not found:
        raise Failed(f"no .subckt {name}")
    return found[1]


# ---- extracted capacitance ---------------------------------------------------
def boost_capacitance(text):
    """Capacitance in F from NB and from NN to every other net, and between the two."""
    body = subcircuit(text, CELL)
    nets = {net.lower() for line in body.split("\n") for net in line.split()[1:]}
    if missing := [net for net in BOOSTED if net.lower() not in nets]:
        raise Failed(f"the extracted {CELL} has no net {', '.join(missing)}")
    ground = dict.fromkeys(BOOSTED, 0.0)
    between = 0.0
    for line in body.split("\n"):
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise Failed(f"capacitor line {line.strip()!r} is cut short")
        ends = {words[1].upper(), words[2].upper()}
        value = number(words[3])
        if value < 0:
            raise Failed(f"capacitor line {line.strip()!r} is negative")
        if ends == set(BOOSTED):
            between += value
        elif len(ends) == 2:
            for net in BOOSTED:
                ground[net] += value * (net in ends)
    return ground, between


# ---- second simulation -------------------------------------------------------
def schematic_with(schematic, ground, between):
    """The hand-written schematic with the extracted capacitance on NB and NN."""
    added = [f"CX{net} {net} VSS {value:.6g}" for net, value in ground.items()] + [f"CXNBNN NB NN {between:.6g}"]
    text, count = re.subn(rf"(?im)^(\.ends\b.*)$", "\n".join(added) + r"\n\1", schematic, count=1)
    if count != 1 or not re.search(rf"(?im)^\.subckt\s+{CELL}\b", schematic):
        raise Failed(f"the schematic has no .subckt {CELL}")
    # The kit's devices are subcircuits, so every M card is called as an X card.
    return re.sub(r"(?m)^M", "XM", text)


def header(config):
    models = KIT / "libs.tech/ngspice/models"
    # With trapezoidal integration the schematic plus the extracted NB and
    # NN capacitance stopped at the EN edge (timestep too small at the
    # limiter's inner node NL3), so the second simulation integrates by Gear.
    lines = [f".lib {models}/cornerMOSlv.lib mos_{PROCESS}", f".lib {models}/cornerMOShv.lib mos_{PROCESS}",
             f".temp {TEMPERATURE}", f".param vdd={VDD}", ".option method=gear"]
    spice = tomllib.loads(Path(config).read_text()).get("spice", {}) if config else {}
    if spice.get("options"):
        lines.append(f".option {spice['options']}")
    lines += [f'.include "{Path(path).resolve()}"' for path in spice.get("include", [])]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    """One single-thread ngspice run of text as folder/name.sp with the kit's
    OSDI models; its log, and a failure on any error line."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise Failed(f"no osdi models in {KIT}/libs.tech/ngspice/osdi")
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]) + "\n")
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise Failed(f"ngspice exited with {done.returncode}; see {folder}/{name}.log")
    for line in log.split("\n"):
        if re.match(r"\s*(Error|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small|.*no such vector|"
                    r".*singular matrix|.*\bfailed\b", line, re.I):
            raise Failed(f"ngspice: {line.strip()} (see {folder}/{name}.log)")
    return log


def simulate(folder, text):
    return nb_min(run_ngspice(folder, "second", text))


def printed(log, figure):
    """The one value printed as figure in an ngspice log, as text; an error line fails."""
    for line in log.split("\n"):
        if re.match(r"\s*(Error|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small", line, re.I):
            raise Failed(f"ngspice: {line.strip()}")
    found = re.findall(rf"(?m)^\s*{figure}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise Failed(f"{figure} was printed {len(found)} times")
    return found[0]


def printed_value(log, figure):
    """The one finite number printed as figure in an ngspice log."""
    found = re.findall(rf"(?m)^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise Failed(f"{figure} was printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise Failed(f"{figure} = {found[0]} is no number") from None
    if not math.isfinite(value):
        raise Failed(f"{figure} = {found[0]} is not finite")
    return value


def header_vdd(header):
    """VDD of a corner's header, set exactly once."""
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header)
    if len(found) != 1:
        raise Failed(f"the header sets vdd {len(found)} times, not once")
    vdd = number(found[0])
    if not vdd > 0:
        raise Failed(f"vdd = {found[0]} is not positive")
    return vdd


def nb_min(log):
    return number(printed(log, "nb_min_mv"))


def second_simulation(extracted, schematic, deck, config, out):
    ground, between = boost_capacitance(Path(extracted).read_text())
    folder = Path(out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(schematic_with(Path(schematic).read_text(), ground, between))
    buffer = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = (f"* nb_second_sim at {CORNER}\n{header(config)}.include \"{buffer}\"\n"
            f".include \"{cells}\"\n.include \"{Path(deck).resolve()}\"\n.end\n")
    return simulate(folder, text), ground, between


# ---- comparison --------------------------------------------------------------
def bench_value(path):
    """bsa.nb_min_mv at tt_0p30V_25C from signoff's spec/values.csv."""
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == ROW and row.get("where") == CORNER]
    if len(rows) != 1:
        raise Failed(f"{path} holds {len(rows)} values of {ROW} at {CORNER}, not one")
    if rows[0].get("unit") != "mV":
        raise Failed(f"{path}: {ROW} is in {rows[0].get('unit')!r}, not mV")
    if rows[0].get("value") is None:
        raise Failed(f"{path}: {ROW} at {CORNER} has no value")
    return number(rows[0]["value"])


def ratio(second, bench):
    if not (second < 0 and bench < 0):
        raise Failed(f"NB does not fall below ground: second {second:g} mV, bench {bench:g} mV")
    value = second / bench
    if not RATIO_LOW <= value <= RATIO_HIGH:
        raise Failed(f"second simulation {second:.4g} mV against bench {bench:.4g} mV: ratio {value:.3f} "
                     f"is outside {RATIO_LOW} to {RATIO_HIGH}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare bsa.nb_min_mv with the schematic plus extracted NB and NN capacitance.")
    parser.add_argument("--extracted", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--schematic", default=f"cells/{CELL}/{CELL}.cdl")
    parser.add_argument("--deck", default="benches/bsa.sp")
    parser.add_argument("--config", default="signoff/saptl.toml")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--values", help="signoff's spec/values.csv")
    source.add_argument("--bench-mv", type=float, help="bsa.nb_min_mv at tt_0p30V_25C")
    parser.add_argument("--out", default="build/nb_second_sim")
    args = parser.parse_args(argv)

    try:
        bench = args.bench_mv if args.values is None else bench_value(args.values)
        second, ground, between = second_simulation(args.extracted, args.schematic, args.deck, args.config, args.out)
        print(f"extracted capacitance: NB {ground['NB'] * 1e15:.3f} fF, NN {ground['NN'] * 1e15:.3f} fF, "
              f"NB to NN {between * 1e15:.3f} fF")
        print(f"nb_min_mv: second simulation {second:.4g}, bench {bench:.4g}, ratio {ratio(second, bench):.3f}")
    except (Failed, OSError, csv.Error, tomllib.TOMLDecodeError) as error:
        print(f"nb_second_sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
