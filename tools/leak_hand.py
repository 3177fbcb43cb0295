#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# leak_hand.py: carry4 standby leakage from device off currents
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

CELLS       = {"sap_drv_x1": "xdrv", "dly_se_x1": "xse", "sap_ptn4": "xptn", "sap_bsa_x1": "xbsa"}
MODELS      = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
HIGH_INPUTS = ("gb0", "gb1", "gb2", "gb3", "pb0", "pb1", "pb2", "pb3", "cib")
LOW_INPUTS  = ("go", "g0", "g1", "g2", "g3", "p0", "p1", "p2", "p3", "ci")
SUPPLY      = "vddb"
FIGURE      = "leak_standby_nw"
RATIO       = 1.5
OFF_BELOW   = 0.5    # gate drive, share of VDD
HOLD_ABOVE  = 0.01   # channel voltage, share of VDD
MATERIAL    = 0.1    # left-out power, share of the hand sum
LARGEST     = 3
CLASSES     = ("on", "off, holding", "off, idle", "gate on a high input")
TERMINALS   = ("d", "g", "s", "b")
KIT         = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

sys.path.insert(0, str(Path(__file__).resolve().parent))
from nb_second_sim import Failed, header_vdd, number, run_ngspice  # noqa: E402
from nb_second_sim import printed_value as printed  # noqa: E402


def subcircuit(text, name):
    """Port names and body lines of one .subckt, continuation lines joined."""
    text = re.sub(r"\n\s*\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b([^\n]*)\n(.*?)^\.ends\b", text)
    if not found:
        raise Failed(f"no .subckt {name}")
    return found[1].split(), found[2].split("\n")


# ---- devices -----------------------------------------------------------------
class Device:
    def __init__(self, cell, name, nets, model, parameters):
        self.cell = cell
        self.name = name
        self.nets = dict(zip(TERMINALS, nets))
        self.model = model
        self.kind = MODELS[model]
        self.parameters = parameters


def devices(text, cell):
    """The transistors of one extracted cell, with nets as written."""
    _, body = subcircuit(text, cell)
    found = []
    for line in body:
        words = line.split()
        if not words or words[0][0] in "*$" or words[0][0].lower() == "c":
            continue
        if words[0][0].lower() != "x":
            raise Failed(f"{cell}: line {line.strip()!r} is no device or capacitor")
        if len(words) < 6:
            raise Failed(f"{cell}: device line {line.strip()!r} is cut short")
        name, nets, model = words[0], words[1:5], words[5]
        if model not in MODELS:
            raise Failed(f"{cell} {name}: model {model} is neither {' nor '.join(MODELS)}")
        parameters = {}
        for word in words[6:]:
            key, sign, value = word.partition("=")
            if not (sign and key and value):
                raise Failed(f"{cell} {name}: {word!r} is no parameter")
            parameters[key.lower()] = value
        for key in ("w", "l"):
            if key not in parameters:
                raise Failed(f"{cell} {name} has no {key}=")
            if not number(parameters[key]) > 0:
                raise Failed(f"{cell} {name}: {key}={parameters[key]} is not positive")
        found.append(Device(cell, name, nets, model, parameters))
    if not found:
        raise Failed(f"{cell} holds no transistor")
    return found


def top_net(cell, ports, net):
    """The net name in the standby deck: ports by name, VDD on the block's own supply."""
    upper = net.upper()
    if upper == "VSS":
        return "0"
    if upper == "VDD":
        return SUPPLY
    if upper in (port.upper() for port in ports):
        return net.lower()
    return f"{CELLS[cell]}.{net.lower()}"


def same_devices(run_cells, texts):
    """Fails where the bench simulated other transistors than the extracted netlists hold."""
    for cell, text in texts.items():
        ours = sorted(" ".join(line.split()) for line in subcircuit(text, cell)[1] if line.lstrip()[:1] in ("X", "x"))
        theirs = sorted(" ".join(line.split()) for line in subcircuit(run_cells, cell)[1]
                        if line.lstrip()[:1] in ("X", "x"))
        if ours != theirs:
            raise Failed(f"the run's cells.spice holds another {cell} than the extracted netlist")


# ---- ngspice -----------------------------------------------------------------
def simulate(folder, name, text):
    return run_ngspice(folder, name, text)


# ---- standby operating point -------------------------------------------------
def standby_deck(header, paths, ports, nodes):
    pins = {port.lower() for names in ports.values() for port in names}
    if missing := [net for net in LOW_INPUTS + HIGH_INPUTS if net not in pins]:
        raise Failed(f"no cell has the input {', '.join(missing)}")
    lines = ["* carry4 standby operating point", header.strip(), ""]
    lines += [f'.include "{Path(path).resolve()}"' for path in paths]
    lines += [f"vsupply {SUPPLY} 0 {{vdd}}"]
    lines += [f"vin_{net} {net} 0 0" for net in LOW_INPUTS]
    lines += [f"vin_{net} {net} 0 {{vdd}}" for net in HIGH_INPUTS]
    for cell, instance in CELLS.items():
        lines.append(f"{instance} {' '.join(top_net(cell, ports[cell], port) for port in ports[cell])} {cell}")
    lines += ["", ".control", "set numdgt=12", "op", *(f"print v({node})" for node in nodes), ".endc", ".end", ""]
    return "\n".join(lines)


def standby_voltages(folder, header, paths, ports, nodes):
    log = simulate(folder, "standby", standby_deck(header, paths, ports, nodes))
    return {node: printed(log, f"v({node})") for node in nodes}


# ---- single-device points ----------------------------------------------------
def device_deck(header, biased):
    """One copy of every device on ideal sources at its standby terminal voltages."""
    lines = ["* single-device points at the standby voltages", header.strip(), ""]
    for index, (device, voltages) in enumerate(biased):
        nodes = " ".join(f"{terminal}{index}" for terminal in TERMINALS)
        parameters = " ".join(f"{key}={value}" for key, value in device.parameters.items())
        lines.append(f"xdev{index} {nodes} {device.model} {parameters}")
        lines += [f"v{terminal}{index} {terminal}{index} 0 {voltages[terminal]!r}" for terminal in TERMINALS]
    prints = [f"print i(v{terminal}{index})" for index in range(len(biased)) for terminal in TERMINALS]
    lines += ["", ".control", "set numdgt=12", "op", *prints, ".endc", ".end", ""]
    return "\n".join(lines)


def device_currents(folder, header, biased):
    """Current into each terminal of each device, in A."""
    log = simulate(folder, "devices", device_deck(header, biased))
    return [{terminal: -printed(log, f"i(v{terminal}{index})") for terminal in TERMINALS}
            for index in range(len(biased))]


# ---- hand sum ----------------------------------------------------------------
def drive(kind, voltages):
    """Gate drive in V: gate over the lower channel end for n, the upper end over the gate for p."""
    low, high = sorted((voltages["d"], voltages["s"]))
    return voltages["g"] - low if kind == "n" else high - voltages["g"]


def classify(kind, voltages, vdd):
    if drive(kind, voltages) >= OFF_BELOW * vdd:
        return "on"
    if abs(voltages["d"] - voltages["s"]) > HOLD_ABOVE * vdd:
        return "off, holding"
    return "off, idle"


def off_term(kind, voltages, currents):
    """Off current times the voltage held, in W. The drain is the upper channel end of
    an n device and the lower end of a p device, and its current is taken."""
    upper, lower = ("d", "s") if voltages["d"] >= voltages["s"] else ("s", "d")
    if kind == "n":
        current = currents[upper]
    else:
        current = -currents[lower]
    return current * (voltages[upper] - voltages[lower])


def power(voltages, currents):
    """Power a device dissipates, in W, from all four terminals."""
    return sum(voltages[terminal] * currents[terminal] for terminal in TERMINALS)


def largest(terms, count=LARGEST):
    """The count largest terms by watts, largest first; ties keep their order."""
    return sorted(terms, key=lambda term: -term["watts"])[:count]


def hand_sum(devices_found, nets, voltages, currents, vdd):
    """Class counts, the terms of the hand sum, and what each device dissipates beyond
    its own terms, all in W."""
    counts = dict.fromkeys(CLASSES, 0)
    terms, left_out = [], []
    for device, top, at, into in zip(devices_found, nets, voltages, currents):
        own = []
        kind = classify(device.kind, at, vdd)
        counts[kind] += 1
        if kind == "off, holding":
            own.append({"cell": device.cell, "device": device.name, "class": kind,
                        "watts": off_term(device.kind, at, into)})
        if top["g"] in HIGH_INPUTS:
            counts["gate on a high input"] += 1
            own.append({"cell": device.cell, "device": device.name, "class": "gate on a high input",
                        "watts": into["g"] * vdd})
        terms += own
        left_out.append({"cell": device.cell, "device": device.name, "class": kind,
                         "watts": power(at, into) - sum(term["watts"] for term in own)})
    return counts, terms, left_out


# ---- comparison --------------------------------------------------------------
def bench_value(path):
    """leak_standby_nw from the bench's command.log, in nW."""
    text = Path(path).read_text()
    found = re.findall(rf"(?m)^\s*{FIGURE}\s*=\s*(.*?)\s*$", text)
    if len(found) != 1:
        raise Failed(f"{path} holds {FIGURE} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise Failed(f"{path}: {FIGURE} = {found[0]!r} is no number") from None
    if not (math.isfinite(value) and value > 0):
        raise Failed(f"{path}: {FIGURE} = {found[0]} is not a positive number")
    return value


def ratio(hand, bench):
    if not (hand > 0 and bench > 0):
        raise Failed(f"hand sum {hand:.6g} nW and bench {bench:.6g} nW must both be positive")
    value = hand / bench
    if not 1 / RATIO <= value <= RATIO:
        raise Failed(f"hand sum {hand:.4g} nW against bench {bench:.4g} nW: ratio {value:.3f} "
                     f"is outside {1 / RATIO:.3f} to {RATIO}")
    return value


# ---- run ---------------------------------------------------------------------
def leak_hand(run, extracted, out):
    run, folder = Path(run), Path(out).resolve()
    bench = bench_value(run / "command.log")
    header = (run / "header.spice").read_text()
    vdd = header_vdd(header)
    paths = [Path(extracted) / f"{cell}.spice" for cell in CELLS]
    texts = {cell: path.read_text() for cell, path in zip(CELLS, paths)}
    same_devices((run / "cells.spice").read_text(), texts)

    ports = {cell: subcircuit(text, cell)[0] for cell, text in texts.items()}
    found = [device for cell, text in texts.items() for device in devices(text, cell)]
    nets = [{terminal: top_net(device.cell, ports[device.cell], net) for terminal, net in device.nets.items()}
            for device in found]
    nodes = sorted({net for top in nets for net in top.values()} - {"0"})
    at_node = standby_voltages(folder, header, paths, ports, nodes) | {"0": 0.0}

    voltages = [{terminal: at_node[net] for terminal, net in top.items()} for top in nets]
    currents = device_currents(folder, header, list(zip(found, voltages)))
    counts, terms, left_out = hand_sum(found, nets, voltages, currents, vdd)
    return {"bench": bench, "vdd": vdd, "devices": len(found), "counts": counts, "terms": terms,
            "left_out": left_out}


def report(corner, result):
    """Printed lines of one result; the hand sum in nW comes back for the comparison."""
    terms = result["terms"]
    hand = sum(term["watts"] for term in terms)
    if not hand > 0:
        raise Failed(f"the hand sum is {hand:.4g} W, not positive")
    print(f"{corner}: VDD {result['vdd']:g} V, {result['devices']} transistors in {len(CELLS)} cells")
    print(f"  {'class':22s} {'devices':>7s} {'pW':>10s}")
    for kind, count in result["counts"].items():
        watts = sum(term["watts"] for term in terms if term["class"] == kind)
        counted = f"{watts * 1e12:10.4g}" if kind in ("off, holding", "gate on a high input") else f"{'-':>10s}"
        print(f"  {kind:22s} {count:7d} {counted}")
    print(f"  {'cell':22s} {'':7s} {'pW':>10s}")
    for cell in CELLS:
        print(f"  {cell:22s} {'':7s} {sum(term['watts'] for term in terms if term['cell'] == cell) * 1e12:10.4g}")
    for place, term in enumerate(largest(terms), start=1):
        print(f"  largest {place}: {term['cell']} {term['device']} ({term['class']}) {term['watts'] * 1e12:.4g} pW, "
              f"{term['watts'] / hand:.1%} of the hand sum")
    left_out = sum(term["watts"] for term in result["left_out"])
    most = largest(result["left_out"], 1)[0]
    print(f"left out by the classification: {left_out * 1e12:.4g} pW ({left_out / hand:.1%} of the hand sum), "
          f"most by {most['cell']} {most['device']} ({most['class']}) {most['watts'] * 1e12:.4g} pW")
    if abs(left_out) > MATERIAL * abs(hand):
        print(f"note: the power left out exceeds {MATERIAL:.0%} of the hand sum")
    return hand * 1e9


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the carry4 standby leakage with a sum of device currents.")
    parser.add_argument("--run", required=True, help="the carry4 bench's corner folder")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/leak_hand")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        result = leak_hand(args.run, args.extracted, args.out)
        hand = report(Path(args.run).resolve().name, result)
        value = ratio(hand, result["bench"])
        print(f"{FIGURE}: hand {hand:.6g}, bench {result['bench']:.6g}, ratio {value:.3f}")
    except (Failed, OSError, UnicodeDecodeError) as error:
        print(f"leak_hand: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"run time {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
