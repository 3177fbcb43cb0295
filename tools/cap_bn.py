#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cap_bn.py: small-signal capacitance of the boost capacitor
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nb_second_sim  # noqa: E402
from nb_second_sim import KIT, number  # noqa: E402

ROOT        = Path(__file__).resolve().parents[1]
CDL         = ROOT / "cells/sap_bsa_x1/sap_bsa_x1.cdl"
PROCESS     = "tt"
TEMPERATURE = 25
FREQUENCY   = 1e3
GATE        = "NB"
BODY        = "NN"
BIASES      = {"vgb_m0p3": -0.3, "vgb_m1p2": -1.2, "vgb_p1p2": 1.2}
FLOAT       = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Failed(Exception):
    pass


# ---- boost capacitor in the CDL ----------------------------------------------
class Device:
    def __init__(self, name, model, parameters):
        self.name = name
        self.model = model
        self.parameters = parameters
        self.width = size(name, parameters, "w")
        self.length = size(name, parameters, "l")
        self.count = size(name, parameters, "m") if "m" in parameters else 1.0


def size(name, parameters, key):
    if key not in parameters:
        raise Failed(f"device {name} has no {key}=")
    try:
        value = number(parameters[key])
    except nb_second_sim.Failed as error:
        raise Failed(f"device {name}: {key}={parameters[key]} is garbled") from error
    if not value > 0:
        raise Failed(f"device {name}: {key}={parameters[key]} is not positive")
    return value


def device_lines(text):
    text = re.sub(r"\n\s*\+", " ", text)
    for line in text.split("\n"):
        line = line.split("$", 1)[0].strip()
        if line and line[0] in "Mm":
            yield line


def boost_capacitor(text):
    """The one MOS device with its gate on NB and drain, source and body on NN."""
    found = []
    for line in device_lines(text):
        words = line.split()
        if len(words) < 6:
            raise Failed(f"device line {line!r} is cut short")
        name, drain, gate, source, body, model = words[:6]
        if [net.upper() for net in (drain, gate, source, body)] != [BODY, GATE, BODY, BODY]:
            continue
        if "=" in model:
            raise Failed(f"device {name} has no model")
        parameters = {}
        for word in words[6:]:
            key, sign, value = word.partition("=")
            if not (sign and key and value):
                raise Failed(f"device {name}: {word!r} is no parameter")
            parameters[key.lower()] = value
        found.append(Device(name, model, parameters))
    if len(found) != 1:
        raise Failed(f"{len(found)} devices have the gate on {GATE} and drain, source and body on {BODY}, not one")
    return found[0]


def read_capacitor(path):
    path = Path(path)
    if not path.is_file():
        raise Failed(f"no CDL at {path}")
    return boost_capacitor(path.read_text())


# ---- ngspice deck ------------------------------------------------------------
# AC at 1 kHz rather than a ramp, because the imaginary current is the
# capacitance alone at an exact bias. Gate tunnelling current lands in the real
# part, where a ramp would add it to C dV/dt.
def deck(device, kit=KIT):
    models = kit / "libs.tech/ngspice/models"
    sizes = " ".join(f"{key}={value}" for key, value in device.parameters.items())
    lines = [f"* cap_bn: {device.name} at {PROCESS}, {TEMPERATURE} C",
             f".lib {models}/cornerMOSlv.lib mos_{PROCESS}",
             f".lib {models}/cornerMOShv.lib mos_{PROCESS}",
             f".temp {TEMPERATURE}"]
    for key, bias in BIASES.items():
        lines += [f"V{key} g_{key} 0 dc {bias} ac 1",
                  f"X{key} 0 g_{key} 0 0 {device.model} {sizes}"]
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for key in BIASES:
        lines += [f"let cap_{key} = -imag(i(v{key})) / (2 * pi * {FREQUENCY:g})", f"print cap_{key}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitances(log):
    """C_BN in F at every bias, from the ngspice log."""
    for line in log.split("\n"):
        if re.match(r"\s*(Error|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small", line, re.I):
            raise Failed(f"ngspice: {line.strip()}")
    values = {}
    for key in BIASES:
        found = re.findall(rf"(?m)^\s*cap_{key}\s*=\s*(.*?)\s*$", log)
        if len(found) != 1:
            raise Failed(f"cap_{key} was printed {len(found)} times")
        if not re.fullmatch(FLOAT, found[0]):
            raise Failed(f"cap_{key} = {found[0]!r} is no number")
        value = float(found[0])
        if not (math.isfinite(value) and value > 0):
            raise Failed(f"cap_{key} = {found[0]} is not a positive capacitance")
        values[key] = value
    return values


def measure(device, folder, kit=KIT):
    folder = Path(folder).resolve()
    models = kit / "libs.tech/ngspice/models"
    osdi = sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not (models / "cornerMOSlv.lib").is_file() or not osdi:
        raise Failed(f"no ngspice models or OSDI files in {kit}")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck",
                                                  *(f"osdi {path}" for path in osdi)]) + "\n")
    (folder / "cap_bn.sp").write_text(deck(device, kit))
    try:
        done = subprocess.run(["ngspice", "-b", "cap_bn.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    except OSError as error:
        raise Failed(f"ngspice could not be started: {error}") from error
    (folder / "cap_bn.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise Failed(f"ngspice exited with {done.returncode}; see {folder}/cap_bn.log")
    return capacitances(done.stdout + done.stderr)


# ---- report ------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="C_BN of the boost capacitor at three gate-to-body biases.")
    parser.add_argument("cdl", nargs="?", default=str(CDL))
    parser.add_argument("--out", default="build/cap_bn")
    args = parser.parse_args(argv)

    try:
        values = measure(read_capacitor(args.cdl), args.out)
    except (Failed, OSError) as error:
        print(f"cap_bn: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"cap_bn.{key}_ff = {value * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
