#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# char_hand.py: characterised Liberty figures against hand values
# ----------------------------------------------------------------------------
# The area comparison imports the klayout module, so the tool runs with
# $PYTHON_EXE.
import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT           = Path(__file__).resolve().parents[1]
DRIVER         = "sap_drv_x1"
DRIVER_INPUT   = "GO"
DRIVER_OUTPUT  = "ROOT"
LEAK_CORNERS   = ("tt_1p20V_25C", "tt_0p30V_25C")
LEAK_STATES    = ("!GO", "GO")
LEAK_RATIO     = 1.25
DELAY_CORNER   = "tt_1p20V_25C"
DELAY_LOW      = 0.7
DELAY_HIGH     = 1.4
KIT_CELL       = "sg13g2_inv_1"
KIT_CORNER     = "tt_1p20V_25C"
KIT_LOW        = 0.8
KIT_HIGH       = 1.25
AREA_CORNER    = "tt_1p20V_25C"
AREA_TOLERANCE = 0.001
ROW_HEIGHT     = 3.78   # um
BOUNDARY       = (189, 4)
SLEW_CELL      = "dly_se_x1"
SLEW_PIN       = "EN"
SLEW_ARCS      = ("PRE", "GO")
SLEW_CORNER    = "ss_0p27V_m40C"
SLEW_TOLERANCE = 0.05
SLEW_STEPS     = 10     # the second run's step is this share of the characteriser's first step
SLEW_OPTIONS   = ".option noinit method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16"
ONLY           = ("leakage", "delay", "kit", "area", "slew")

sys.path.insert(0, str(Path(__file__).resolve().parent))
import leak_hand  # noqa: E402
from nb_second_sim import Failed, printed_value, run_ngspice  # noqa: E402

KIT      = leak_hand.KIT
KIT_LIB  = KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
NUMBER   = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


# ---- Liberty -----------------------------------------------------------------
TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))')


class Group:
    """One Liberty group: its kind, arguments, simple and complex attributes
    and groups, each in file order."""

    def __init__(self, kind, args, where):
        self.kind = kind
        self.args = args
        self.where = where
        self.simple = []
        self.complex = []
        self.groups = []

    def name(self):
        return self.args[0] if self.args else ""

    def attribute(self, name):
        """The value of a simple attribute set exactly once."""
        found = [value for key, value in self.simple if key == name]
        if len(found) != 1:
            raise Failed(f"{self.where}: {self.kind} ({self.name()}) sets {name} {len(found)} times, not once")
        return found[0]

    def optional(self, name):
        found = [value for key, value in self.simple if key == name]
        if len(found) > 1:
            raise Failed(f"{self.where}: {self.kind} ({self.name()}) sets {name} {len(found)} times")
        return found[0] if found else None

    def arguments(self, name):
        """The arguments of a complex attribute set exactly once."""
        found = [args for key, args in self.complex if key == name]
        if len(found) != 1:
            raise Failed(f"{self.where}: {self.kind} ({self.name()}) has {name} {len(found)} times, not once")
        return found[0]

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        """The one group of a kind and first argument."""
        found = [group for group in self.children(kind) if group.name() == name]
        if len(found) != 1:
            raise Failed(f"{self.where}: {self.kind} ({self.name()}) has {len(found)} {kind} ({name}), not one")
        return found[0]


def tokens(text, path):
    """(kind, text, line) of every token; comments and line continuations dropped."""
    text = re.sub(r"(?s)/\*.*?\*/", lambda found: "\n" * found[0].count("\n"), text)
    if "/*" in text:
        raise Failed(f"{path}: a comment is never closed")
    text = re.sub(r"\\[ \t]*(?=\r?\n)", " ", text)
    position, line, end = 0, 1, len(text.rstrip())
    found = []
    while position < end:
        match = TOKEN.match(text, position)
        if not match:
            line += text.count("\n", position, end - len(text[position:end].lstrip()))
            raise Failed(f"{path}:{line}: garbled text {text[position:].lstrip()[:20]!r}")
        line += text.count("\n", position, match.start(match.lastindex))
        kind = ("string", "mark", "word")[match.lastindex - 1]
        value = match[match.lastindex]
        found.append((kind, value[1:-1] if kind == "string" else value, line))
        line += value.count("\n")
        position = match.end()
    return found


def parse_liberty(text, path):
    """The library group of a Liberty text; any unexpected token fails."""
    stream = tokens(text, path)
    at = 0

    def take(*expected):
        nonlocal at
        if at >= len(stream):
            raise Failed(f"{path}: the text ends inside a group")
        kind, value, line = stream[at]
        if expected and not (kind == "mark" and value in expected):
            raise Failed(f"{path}:{line}: {value!r} where {' or '.join(expected)} belongs")
        at += 1
        return kind, value, line

    def body(group):
        while True:
            kind, name, line = take()
            if kind == "mark" and name == "}":
                return
            if kind != "word":
                raise Failed(f"{path}:{line}: {name!r} where a name belongs")
            _, mark, _ = take(":", "(")
            if mark == ":":
                kind, value, line = take()
                if kind == "mark":
                    raise Failed(f"{path}:{line}: {name} has no value")
                take(";")
                group.simple.append((name, value))
                continue
            args = []
            while True:
                kind, value, line = take()
                if kind == "mark" and value == ")":
                    break
                if kind == "mark" and value == "," and args:
                    continue
                if kind == "mark":
                    raise Failed(f"{path}:{line}: {value!r} inside the arguments of {name}")
                args.append(value)
            _, mark, line = take(";", "{")
            if mark == ";":
                group.complex.append((name, args))
            else:
                inner = Group(name, args, f"{path}:{line}")
                body(inner)
                group.groups.append(inner)

    top = Group("", [], path)
    while at < len(stream):
        kind, name, line = take()
        if kind != "word":
            raise Failed(f"{path}:{line}: {name!r} where a group belongs")
        take("(")
        args = []
        while (token := take())[:2] != ("mark", ")"):
            if token[0] != "mark":
                args.append(token[1])
        take("{")
        inner = Group(name, args, f"{path}:{line}")
        body(inner)
        top.groups.append(inner)
    libraries = top.children("library")
    if len(libraries) != 1 or len(top.groups) != 1:
        raise Failed(f"{path} holds {len(top.groups)} top groups, not one library")
    return libraries[0]


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path}: no Liberty file")
    library = parse_liberty(path.read_text(), path)
    units = {"time_unit": "1ns", "leakage_power_unit": "1pW"}
    for name, unit in units.items():
        if library.attribute(name) != unit:
            raise Failed(f"{path}: {name} is {library.attribute(name)!r}, not {unit}")
    if [word.lower() for word in library.arguments("capacitive_load_unit")] != ["1", "pf"]:
        raise Failed(f"{path}: capacitive_load_unit is not (1,pf)")
    return library


def liberty_number(word, where):
    if not NUMBER.fullmatch(word.strip()):
        raise Failed(f"{where}: {word!r} is no number")
    return float(word)


def number_list(args, where):
    """The numbers of a quoted, comma-separated list."""
    words = [word for arg in args for word in arg.split(",")]
    if not words:
        raise Failed(f"{where}: empty list")
    return [liberty_number(word, where) for word in words]


def cell(library, name):
    return library.child("cell", name)


def cell_names(library):
    names = [group.name() for group in library.children("cell")]
    if not names:
        raise Failed(f"{library.where}: the library holds no cell")
    if len(set(names)) != len(names):
        raise Failed(f"{library.where}: a cell is there twice")
    return names


def area(group):
    value = liberty_number(group.attribute("area"), f"{group.where}: area")
    if not value > 0:
        raise Failed(f"{group.where}: area {value} is not positive")
    return value


def input_pins(group):
    found = [pin.name() for pin in group.children("pin") if pin.optional("direction") == "input"]
    if not found:
        raise Failed(f"{group.where}: cell {group.name()} has no input pin")
    return found


def leakage(group, when):
    """The leakage_power value, in pW, whose when is exactly the state given."""
    found = [power for power in group.children("leakage_power") if power.optional("when") == when]
    if len(found) != 1:
        raise Failed(f"{group.where}: cell {group.name()} has {len(found)} leakage_power groups "
                     f"when \"{when}\", not one")
    value = liberty_number(found[0].attribute("value"), f"{found[0].where}: value")
    if not value > 0:
        raise Failed(f"{found[0].where}: leakage {value} pW is not positive")
    return value


def table(group, pin, related, kind):
    """index_1 (slews, ns), index_2 (loads, pF) and values (ns) of one timing table."""
    timings = [timing for timing in group.child("pin", pin).children("timing")
               if timing.optional("related_pin") == related]
    if len(timings) != 1:
        raise Failed(f"{group.where}: pin {pin} of {group.name()} has {len(timings)} timing groups "
                     f"related to {related}, not one")
    found = timings[0].children(kind)
    if len(found) != 1:
        raise Failed(f"{timings[0].where}: {len(found)} {kind} tables of {pin} from {related}, not one")
    where = f"{found[0].where}: {kind}"
    slews = number_list(found[0].arguments("index_1"), where + " index_1")
    loads = number_list(found[0].arguments("index_2"), where + " index_2")
    for name, index in (("index_1", slews), ("index_2", loads)):
        if any(b <= a for a, b in zip(index, index[1:])):
            raise Failed(f"{where} {name} does not rise")
    rows = found[0].arguments("values")
    if len(rows) != len(slews):
        raise Failed(f"{where} has {len(rows)} rows of values, not {len(slews)}")
    values = [number_list([row], where + " values") for row in rows]
    if any(len(row) != len(loads) for row in values):
        raise Failed(f"{where}: a row of values has not {len(loads)} entries")
    return slews, loads, values


def when_levels(when, inputs, where):
    """Input levels of a when state such as "!GO" or "GO&!PRE"; every input once."""
    levels = {}
    for literal in when.split("&"):
        name = literal.strip().lstrip("!")
        if name not in inputs or name in levels:
            raise Failed(f"{where}: state \"{when}\" does not set each input of {', '.join(inputs)} once")
        levels[name] = 0 if literal.strip().startswith("!") else 1
    if set(levels) != set(inputs):
        raise Failed(f"{where}: state \"{when}\" does not set each input of {', '.join(inputs)} once")
    return levels


# ---- corners -----------------------------------------------------------------
def corner(name, library=None):
    """Process, VDD in V and temperature in C of a corner name such as tt_1p20V_25C,
    checked against the Liberty's nominal conditions."""
    found = re.fullmatch(r"(tt|ss|ff)_(\d+)p(\d+)V_(m?)(\d+)C", name)
    if not found:
        raise Failed(f"{name} is no corner name")
    vdd = float(f"{found[2]}.{found[3]}")
    temp = -float(found[5]) if found[4] else float(found[5])
    if library is not None:
        for key, value in (("nom_voltage", vdd), ("nom_temperature", temp)):
            given = liberty_number(library.attribute(key), f"{library.where}: {key}")
            if abs(given - value) > 1e-9:
                raise Failed(f"{library.where}: {key} {given:g} is not {value:g} of {name}")
    return found[1], vdd, temp


def corner_header(process, vdd, temp, kit=None):
    """The model lines of apsis char's decks."""
    models = (kit or KIT) / "libs.tech/ngspice/models"
    return "\n".join([f".lib {models}/cornerMOSlv.lib mos_{process}", f".lib {models}/cornerMOShv.lib mos_{process}",
                      f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ",
                      f".lib {models}/cornerHBT.lib hbt_typ", f".lib {models}/cornerDIO.lib dio_{process}",
                      f".temp {temp:g}", f".param vdd={vdd:g}"]) + "\n"


def corner_lib(folder, name):
    return Path(folder) / name / f"apsis_{name}.lib"


# ---- comparison ----------------------------------------------------------------
def compare(hand, characterised, low, high):
    """hand / characterised, failing outside low to high."""
    if not (math.isfinite(hand) and math.isfinite(characterised) and hand > 0 and characterised > 0):
        raise Failed(f"hand {hand:.6g} and characterised {characterised:.6g} must both be positive")
    value = hand / characterised
    if not low <= value <= high:
        raise Failed(f"ratio {value:.4f} is outside {low:.4g} to {high:.4g}")
    return value


def judged(label, hand, characterised, low, high, line, ratio="hand/Liberty"):
    """Prints one comparison's line; the failure text, or None."""
    try:
        value = compare(hand, characterised, low, high)
        print(f"{line}, ratio {ratio} {value:.4f}, limit {low:.4g} to {high:.4g}: pass")
        return None
    except Failed as error:
        value = hand / characterised if characterised else math.inf
        print(f"{line}, ratio {ratio} {value:.4f}, limit {low:.4g} to {high:.4g}: FAIL")
        return f"{label}: {error}"


def verdict(name, failures):
    if failures:
        raise Failed(f"{name}: " + "; ".join(failures))


def extracted(args, name):
    """The extracted netlist of a cell, which must exist."""
    netlist = Path(args.extracted) / f"{name}.spice"
    if not netlist.is_file():
        raise Failed(f"{netlist}: no extracted netlist")
    return netlist


# ---- 1: leakage against off currents -------------------------------------------
def deck_node(net, ports):
    """The deck's name of a cell net: ports by name, VSS as ground, others inside xdut."""
    if net.upper() == "VSS":
        return "0"
    if net.upper() in (port.upper() for port in ports):
        return net.lower()
    return f"xdut.{net.lower()}"


def point_deck(header, netlist, cell, ports, levels, nodes):
    """The cell on its supplies with each input held at its level, one operating point."""
    missing = [name for name in ("VDD", "VSS", *levels) if name not in ports]
    if missing:
        raise Failed(f"{netlist}: {cell} has no port {', '.join(missing)}")
    lines = [f"* {cell} operating point, written by char_hand", header.strip(), f'.include "{Path(netlist).resolve()}"',
             f"xdut {' '.join(deck_node(port, ports) for port in ports)} {cell}", "vvdd vdd 0 {vdd}"]
    lines += [f"v{name.lower()} {name.lower()} 0 {{{level}*vdd}}" for name, level in levels.items()]
    lines += [".control", "set numdgt=12", "op", *(f"print v({node})" for node in nodes), ".endc", ".end", ""]
    return "\n".join(lines)


def source(kind, voltages):
    """Source voltage: the lower channel end of an n device, the upper end of a p device."""
    low, high = sorted((voltages["d"], voltages["s"]))
    return low if kind == "n" else high


def off_sum(found, voltages, currents, vdd):
    """Terms of the hand sum in W: off current times the voltage held for every off
    device, and gate current times the gate voltage over the source for every device.
    A p device's gate current flows from its source at VDD into a low gate, so the
    gate voltage counts from the source, not from ground."""
    terms = []
    for device, at, into in zip(found, voltages, currents):
        if leak_hand.classify(device.kind, at, vdd) != "on":
            terms.append((device.name, "off", leak_hand.off_term(device.kind, at, into)))
        terms.append((device.name, "gate", into["g"] * (at["g"] - source(device.kind, at))))
    return terms


def standby(folder, header, netlist, cell, levels, vdd):
    """Hand sum terms of the cell at one input state, and the power in W that all
    its devices draw together."""
    text = Path(netlist).read_text()
    ports, _ = leak_hand.subcircuit(text, cell)
    found = leak_hand.devices(text, cell)
    nets = [{terminal: deck_node(net, ports) for terminal, net in device.nets.items()} for device in found]
    nodes = sorted({net for top in nets for net in top.values()} - {"0"})
    log = run_ngspice(folder, "point", point_deck(header, netlist, cell, ports, levels, nodes))
    at_node = {node: printed_value(log, f"v({node})") for node in nodes} | {"0": 0.0}
    voltages = [{terminal: at_node[net] for terminal, net in top.items()} for top in nets]
    currents = leak_hand.device_currents(folder, header, list(zip(found, voltages)))
    total = sum(leak_hand.power(at, into) for at, into in zip(voltages, currents))
    return off_sum(found, voltages, currents, vdd), total


def check_leakage(args):
    netlist = extracted(args, DRIVER)
    failures = []
    for name in LEAK_CORNERS:
        library = read_liberty(corner_lib(args.lib, name))
        process, vdd, temp = corner(name, library)
        group = cell(library, DRIVER)
        inputs = input_pins(group)
        for state in LEAK_STATES:
            characterised = leakage(group, state)
            levels = when_levels(state, inputs, group.where)
            folder = Path(args.out).resolve() / "leakage" / name / "_".join(f"{k}{v}" for k, v in levels.items())
            terms, total = standby(folder, corner_header(process, vdd, temp), netlist, DRIVER, levels, vdd)
            hand = sum(watts for _, _, watts in terms) * 1e12
            parts = ", ".join(f"{device} {watts * 1e12:.4g}" for device, kind, watts in terms if kind == "off")
            gates = ", ".join(f"{device} {watts * 1e12 + 0.0:.3g}" for device, kind, watts in terms if kind == "gate")
            print(f"leakage {DRIVER} {name} {state}: off {parts or 'none'}; gates {gates} pW; "
                  f"all device power {total * 1e12:.4g} pW")
            failures.append(judged(f"leakage {name} {state}", hand, characterised, 1 / LEAK_RATIO, LEAK_RATIO,
                                   f"  hand {hand:.4g} pW, Liberty {characterised:.4g} pW"))
    verdict("leakage", [failure for failure in failures if failure])


# ---- 2: delay step against C*V/I ------------------------------------------------
def drivers(found, output, kind):
    """The devices of a kind whose channel runs from output to their rail."""
    rail = "VDD" if kind == "p" else "VSS"
    chosen = [device for device in found if device.kind == kind
              and sorted((device.nets["d"].upper(), device.nets["s"].upper())) == sorted((output.upper(), rail))]
    if not chosen:
        raise Failed(f"{found[0].cell}: no {kind} device between {output} and {rail}")
    for device in chosen:
        if device.nets["b"].upper() != rail:
            raise Failed(f"{device.cell} {device.name}: bulk on {device.nets['b']}, not {rail}")
        if missing := [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in device.parameters]:
            raise Failed(f"{device.cell} {device.name} has no {', '.join(missing)}")
    return chosen


def drive_bias(device, output, vdd, vds):
    """Terminal voltages at full gate drive with |Vds| = vds, the output end as drain."""
    end = "d" if device.nets["d"].upper() == output.upper() else "s"
    other = "s" if end == "d" else "d"
    if device.kind == "n":
        return {end: vds, other: 0.0, "g": vdd, "b": 0.0}
    return {end: vdd - vds, other: vdd, "g": 0.0, "b": vdd}


def drive_current(folder, header, chosen, output, vdd):
    """Drain current in A of the chosen devices together at |Vds| = VDD and VDD/2,
    and its average."""
    copies = [leak_hand.Device(device.cell, device.name, [device.nets[t] for t in leak_hand.TERMINALS], device.model,
                               {key: device.parameters[key] for key in ("w", "l", "ad", "as", "pd", "ps")})
              for device in chosen]
    biased = [(device, drive_bias(device, output, vdd, vds)) for vds in (vdd, vdd / 2) for device in copies]
    currents = leak_hand.device_currents(folder, header, biased)
    sums = []
    for half in (0, 1):
        total = 0.0
        for (device, _), into in list(zip(biased, currents))[half * len(copies):(half + 1) * len(copies)]:
            end = "d" if device.nets["d"].upper() == output.upper() else "s"
            current = into[end] if device.kind == "n" else -into[end]
            if not current > 0:
                raise Failed(f"{device.cell} {device.name} does not drive {output}: {current:.3g} A")
            total += current
        sums.append(total)
    return sums[0], sums[1], sum(sums) / 2


def delay_step(slews, loads, values):
    """Delay difference in ns between the two largest loads at the least slew, and
    those two loads in pF."""
    if len(loads) < 2:
        raise Failed("a delay table needs two loads")
    row = values[slews.index(min(slews))]
    second, largest = sorted(range(len(loads)), key=lambda index: loads[index])[-2:]
    return row[largest] - row[second], loads[second], loads[largest]


def check_delay(args):
    netlist = extracted(args, DRIVER)
    library = read_liberty(corner_lib(args.lib, DELAY_CORNER))
    process, vdd, temp = corner(DELAY_CORNER, library)
    group = cell(library, DRIVER)
    found = leak_hand.devices(netlist.read_text(), DRIVER)
    failures = []
    for kind, edge, table_kind in (("p", "rise", "cell_rise"), ("n", "fall", "cell_fall")):
        slews, loads, values = table(group, DRIVER_OUTPUT, DRIVER_INPUT, table_kind)
        step, small, large = delay_step(slews, loads, values)
        if not large > small:
            raise Failed(f"{group.where}: {table_kind} of {DRIVER_OUTPUT} has two equal loads")
        if not step > 0:
            raise Failed(f"{group.where}: {table_kind} of {DRIVER_OUTPUT} does not grow with the load")
        chosen = drivers(found, DRIVER_OUTPUT, kind)
        folder = Path(args.out).resolve() / "delay" / DELAY_CORNER / edge
        full, half, mean = drive_current(folder, corner_header(process, vdd, temp), chosen, DRIVER_OUTPUT, vdd)
        hand = (large - small) * 1e-12 * (vdd / 2) / mean * 1e9
        names = "+".join(device.name for device in chosen)
        print(f"delay {DRIVER} {DRIVER_INPUT} to {DRIVER_OUTPUT} {edge} {DELAY_CORNER}: slew {min(slews):g} ns, "
              f"loads {small:g} to {large:g} pF; {names} ({kind}) {full * 1e6:.4g} uA at |Vds| {vdd:g} V, "
              f"{half * 1e6:.4g} uA at {vdd / 2:g} V, average {mean * 1e6:.4g} uA")
        failures.append(judged(f"delay {edge}", hand, step, DELAY_LOW, DELAY_HIGH,
                               f"  hand {hand:.4g} ns, Liberty {step:.4g} ns"))
    verdict("delay", [failure for failure in failures if failure])


# ---- 3: the leakage deck on the kit's inverter ---------------------------------
def deck_leakage(path):
    """State and leakage in W of apsis char's leakage.txt."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path}: no leakage report")
    found = {}
    for line in path.read_text().split("\n"):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 3 or words[2] != "W" or not NUMBER.fullmatch(words[1]):
            raise Failed(f"{path}: line {line.strip()!r} is not STATE VALUE W")
        if words[0] in found:
            raise Failed(f"{path}: state {words[0]} is there twice")
        found[words[0]] = float(words[1])
        if not found[words[0]] > 0:
            raise Failed(f"{path}: state {words[0]} leaks {words[1]} W, not a positive value")
    if not found:
        raise Failed(f"{path} holds no state")
    return found


def literals(when, inputs):
    """The input literals of a when state, as a set: "A&!Y" gives {"A"} for input A."""
    return frozenset(literal.strip() for literal in when.split("&") if literal.strip().lstrip("!") in inputs)


def matched(ours, group):
    """Pairs (state, our W, kit when, kit pW), each of our states matched with the kit
    state of the same input literals."""
    inputs = input_pins(group)
    kit = {}
    for power in group.children("leakage_power"):
        when = power.optional("when")
        if when is None:
            continue
        key = literals(when, inputs)
        if key in kit:
            raise Failed(f"{power.where}: two kit states have the inputs {'&'.join(sorted(key))}")
        kit[key] = (when, liberty_number(power.attribute("value"), f"{power.where}: value"))
    pairs = []
    for state, watts in ours.items():
        key = literals(state, inputs)
        if len(key) != len(state.split("&")) or key not in kit:
            raise Failed(f"{group.where}: {group.name()} has no leakage_power for the state {state}")
        pairs.append((state, watts, *kit.pop(key)))
    if kit:
        left = ", ".join(when for when, _ in kit.values())
        raise Failed(f"{group.where}: the deck has no state for the kit's {left}")
    return pairs


def run_apsis(apsis, setup, corners, out):
    """apsis char --leakage-only into out; its leakage.txt path."""
    apsis, out = Path(apsis), Path(out).resolve()
    if not os.access(apsis, os.X_OK):
        raise Failed(f"{apsis}: no apsis binary")
    for path in (setup, corners):
        if not Path(path).is_file():
            raise Failed(f"{path}: missing")
    report = out / "char" / KIT_CORNER / KIT_CELL / "leakage.txt"
    report.unlink(missing_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    command = [str(apsis), "char", str(setup), "--corners", str(corners), "--leakage-only", "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True, env=os.environ | {"PDK_ROOT": str(KIT.parent)})
    (out / "apsis.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise Failed(f"apsis char exited with {done.returncode}; see {out}/apsis.log")
    return report


def check_kit(args):
    report = run_apsis(args.apsis, args.kit_setup, args.kit_corners, Path(args.out) / "inv")
    ours = deck_leakage(report)
    library = read_liberty(args.kit_lib)
    corner(KIT_CORNER, library)
    failures = []
    for state, watts, when, kit in matched(ours, cell(library, KIT_CELL)):
        line = f"kit {KIT_CELL} {KIT_CORNER} {state}: deck {watts * 1e12:.4g} pW, kit \"{when}\" {kit:.4g} pW"
        failures.append(judged(f"kit {state}", watts * 1e12, kit, KIT_LOW, KIT_HIGH, line, "deck/kit"))
    verdict("kit", [failure for failure in failures if failure])


# ---- 4: area against the prBoundary ----------------------------------------------
def boundary(path, name):
    """Width and height in um of the one prBoundary box of a GDS cell."""
    try:
        import klayout.db as db
    except ImportError as error:
        raise Failed(f"the klayout Python module is missing ({error}); run this tool with $PYTHON_EXE") from None
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path}: no GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Failed(f"{path}: {error}") from None
    top = layout.cell(name)
    if top is None:
        raise Failed(f"{path}: no cell {name}")
    index = layout.find_layer(*BOUNDARY)
    boxes = []
    if index is not None:
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            boxes.append(shapes.shape().bbox().transformed(shapes.trans()))
            shapes.next()
    if len(boxes) != 1:
        raise Failed(f"{path}: {name} has {len(boxes)} prBoundary shapes on {BOUNDARY[0]}/{BOUNDARY[1]}, not one")
    return boxes[0].width() * layout.dbu, boxes[0].height() * layout.dbu


def check_area(args):
    library = read_liberty(corner_lib(args.lib, AREA_CORNER))
    failures = []
    for name in cell_names(library):
        characterised = area(cell(library, name))
        width, height = boundary(Path(args.gds) / f"{name}.gds", name)
        hand = width * ROW_HEIGHT
        line = (f"area {name}: prBoundary {width:g} x {height:g} um, {width:g} x {ROW_HEIGHT} = {hand:.6g} um2, "
                f"Liberty {characterised:.6g} um2")
        failures.append(judged(f"area {name}", hand, characterised, 1 - AREA_TOLERANCE, 1 + AREA_TOLERANCE, line,
                               "boundary/Liberty"))
    verdict("area", [failure for failure in failures if failure])


# ---- 5: output slew against a finer second simulation ---------------------------
def corner_point(slews, loads, values):
    """Slew in ns, load in pF and table value at the largest slew and the least load."""
    row = max(range(len(slews)), key=lambda index: slews[index])
    column = min(range(len(loads)), key=lambda index: loads[index])
    return slews[row], loads[column], values[row][column]


def char_grid(path, name):
    """gate_delay_ns, longest_delay_ns, self_load_ff and settle of one corner of a .char file."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path}: no .char file")
    try:
        data = tomllib.loads(path.read_text())
        grid, at = data["grid"], data["corner"][name]
        found = {key: float(at[key]) for key in ("gate_delay_ns", "longest_delay_ns")}
        found |= {key: float(grid[key]) for key in ("self_load_ff", "settle")}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise Failed(f"{path}: no grid for {name} ({error})") from None
    if not all(value > 0 for value in found.values()):
        raise Failed(f"{path}: the grid of {name} holds a value that is not positive")
    return found


def first_step(grid, slew, load):
    """Ramp, window and the characteriser's first largest step in s at one grid
    point, by the step rule of doc/char.rst, section 1."""
    ramp = slew * 1e-9 / 0.6
    scale = 1 + load * 1e3 / grid["self_load_ff"]
    window = 6 * ramp + grid["settle"] * grid["longest_delay_ns"] * 1e-9 * scale
    return ramp, window, min(window / 100, ramp / 4, grid["gate_delay_ns"] * 1e-9 * scale / 4)


def slew_deck(header, netlist, related, ramp, window, step, load, vdd):
    """EN falling as apsis char drives it: PRE and GO switch together from GO=1
    PRE=0, the related input's rising edge first. EN falls on PRE's first edge
    or GO's second."""
    first = ramp
    fall = first if related == "PRE" else first + window
    rising = f"pwl(0 0 {first:.9g} 0 {first + ramp:.9g} {vdd:g} {first + window:.9g} {vdd:g} " \
             f"{first + window + ramp:.9g} 0)"
    falling = f"pwl(0 {vdd:g} {first:.9g} {vdd:g} {first + ramp:.9g} 0 {first + window:.9g} 0 " \
              f"{first + window + ramp:.9g} {vdd:g})"
    sources = {"PRE": rising, "GO": falling} if related == "PRE" else {"GO": rising, "PRE": falling}
    lines = [f"* {SLEW_CELL} EN falling from {related}, written by char_hand", header.strip(),
             f'.include "{Path(netlist).resolve()}"', f"xdut go pre en vdd 0 {SLEW_CELL}", "vvdd vdd 0 {vdd}",
             f"vgo go 0 {sources['GO']}", f"vpre pre 0 {sources['PRE']}", f"cload en 0 {load * 1e-12:.6g}",
             SLEW_OPTIONS, ".control",
             f"tran {step:.6g} {fall + window:.9g} 0 {step:.6g}",
             f"meas tran high when v(en)={0.8 * vdd:.6g} fall=1 from={fall:.9g}",
             f"meas tran low when v(en)={0.2 * vdd:.6g} fall=1 from={fall:.9g}",
             "let en_fall_s = low - high", "print en_fall_s", ".endc", ".end", ""]
    return "\n".join(lines)


def check_slew(args):
    netlist = extracted(args, SLEW_CELL)
    library = read_liberty(corner_lib(args.lib, SLEW_CORNER))
    process, vdd, temp = corner(SLEW_CORNER, library)
    grid = char_grid(args.slew_setup, SLEW_CORNER)
    group = cell(library, SLEW_CELL)
    failures = []
    for related in SLEW_ARCS:
        slew, load, characterised = corner_point(*table(group, SLEW_PIN, related, "fall_transition"))
        ramp, window, step = first_step(grid, slew, load)
        folder = Path(args.out).resolve() / "slew" / SLEW_CORNER / related
        deck = slew_deck(corner_header(process, vdd, temp), netlist, related, ramp, window, step / SLEW_STEPS,
                         load, vdd)
        second = printed_value(run_ngspice(folder, "slew", deck), "en_fall_s") * 1e9
        print(f"slew {SLEW_CELL} {related} to {SLEW_PIN} falling {SLEW_CORNER}: input slew {slew:g} ns, "
              f"load {load * 1e3:g} fF, first step {step * 1e9:.6g} ns, second run {step * 1e9 / SLEW_STEPS:.6g} ns")
        failures.append(judged(f"slew {related}", characterised, second, 1 - SLEW_TOLERANCE, 1 + SLEW_TOLERANCE,
                               f"  Liberty {characterised:.6g} ns, second simulation {second:.6g} ns",
                               "Liberty/second"))
    verdict("slew", [failure for failure in failures if failure])


# ---- run ---------------------------------------------------------------------------
CHECKS = {"leakage": check_leakage, "delay": check_delay, "kit": check_kit, "area": check_area, "slew": check_slew}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare characterised Liberty figures with hand values.")
    parser.add_argument("--lib", default="build/lib", help="folder of CORNER/apsis_CORNER.lib")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/char_hand")
    parser.add_argument("--only", choices=ONLY)
    parser.add_argument("--apsis", default=str(ROOT / "build/cmake/apsis"))
    parser.add_argument("--kit-setup", default=str(ROOT / "tests/cases/sg13g2_inv_1.char"))
    parser.add_argument("--kit-corners", default=str(ROOT / "tests/cases/corner_tt_1p20V_25C.toml"))
    parser.add_argument("--kit-lib", default=str(KIT_LIB))
    parser.add_argument("--slew-setup", default=str(ROOT / f"cells/{SLEW_CELL}/{SLEW_CELL}.char"))
    args = parser.parse_args(argv)

    start = time.monotonic()
    failed = []
    for name in ([args.only] if args.only else ONLY):
        try:
            CHECKS[name](args)
        except (Failed, OSError, UnicodeDecodeError) as error:
            failed.append(name)
            print(f"char_hand: {error}", file=sys.stderr)
    print(f"run time {time.monotonic() - start:.1f} s")
    if failed:
        print(f"char_hand: {', '.join(failed)} failed", file=sys.stderr)
        return 1
    print(f"char_hand: {', '.join([args.only] if args.only else ONLY)} passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
