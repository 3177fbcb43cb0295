#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ptn_second_sim.py: carry4 D_PTN against a second simulation
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
import time
from pathlib import Path

STACK       = "sap_ptn4"
AMPLIFIER   = "sap_bsa_x1"
BITS        = 4
GROUND      = "VSS"
RATIO_LOW   = 0.7
RATIO_HIGH  = 1.4
STEPS       = 2000
KIT         = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS    = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PROBES      = ("root", "pre", "en", "s", "sb", "y", "yb", "done")

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from nb_second_sim import Failed, header_vdd, number, printed_value, run_ngspice  # noqa: E402
from carry4 import MISMATCH, crossing, offset_v, read_waves, vector_file  # noqa: E402
from carry4 import value_at as interpolated  # noqa: E402


def subcircuit(text, name):
    """Pins and body lines of one .subckt, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b([^\n]*)\n(.*?)^\.ends\b", text)
    if not found:
        raise Failed(f"no .subckt {name}")
    lines = [line.strip() for line in found[2].split("\n")]
    return found[1].split(), [line for line in lines if line and line[0] not in "*$"]


# ---- capacitance lumping -----------------------------------------------------
def schematic_nets(text, cell):
    """Every net of a hand-written schematic, in upper case: pins first, then
    the drain, gate, source and bulk of every device."""
    pins, body = subcircuit(text, cell)
    nets = [pin.upper() for pin in pins]
    for line in body:
        words = line.split()
        if words[0][0].upper() != "M":
            raise Failed(f"{cell} schematic line {line!r} is no device")
        if len(words) < 6:
            raise Failed(f"{cell} schematic device {words[0]} is cut short")
        nets += [net.upper() for net in words[1:5] if net.upper() not in nets]
    return nets


def extracted_capacitors(text, cell, nets):
    """Every extracted capacitor as (net, net, F), its nets checked against
    the schematic's."""
    pins, body = subcircuit(text, cell)
    extracted = {pin.upper() for pin in pins}
    for line in body:
        words = line.split()
        if words[0][0].upper() == "X":
            extracted.update(word.upper() for word in words[1:5])
        elif words[0][0].upper() == "C":
            extracted.update(word.upper() for word in words[1:3])
    if missing := [net for net in nets if net not in extracted]:
        raise Failed(f"the extracted {cell} has no net {', '.join(missing)}")
    if extra := sorted(extracted - set(nets)):
        raise Failed(f"the extracted {cell} net {', '.join(extra)} is not in the schematic")

    capacitors = []
    for line in body:
        words = line.split()
        if words[0][0].upper() != "C":
            continue
        if len(words) != 4:
            raise Failed(f"capacitor line {line!r} is garbled")
        ends = (words[1].upper(), words[2].upper())
        try:
            value = number(words[3])
        except Failed:
            raise Failed(f"capacitor line {line!r} has no value") from None
        if value < 0 or ends[0] == ends[1]:
            raise Failed(f"capacitor line {line!r} is garbled")
        capacitors.append((*ends, value))
    return capacitors


def extracted_capacitance(text, cell, nets):
    """Wiring capacitance of every schematic net in F, for the table: a
    capacitor between two nets counts on both."""
    lumped = {net: 0.0 for net in nets if net != GROUND}
    for first, second, value in extracted_capacitors(text, cell, nets):
        for net in {first, second} - {GROUND}:
            lumped[net] += value
    return lumped


def schematic_with(text, cell, capacitors):
    """The schematic with each extracted capacitor lumped between its own two
    nets. Taken to ground instead, the stack's coupling from the losing side
    to the winning side is lost, and D_PTN of the worst vector at
    tt_0p30V_25C came out at 0.12 times the bench's."""
    added = [f"CX{index} {first} {second} {value:.6g}" for index, (first, second, value) in enumerate(capacitors)]
    text, count = re.subn(r"(?im)^(\.ends\b.*)$", "\n".join(added) + r"\n\1", text, count=1)
    if count != 1 or not re.search(rf"(?im)^\.subckt\s+{cell}\b", text):
        raise Failed(f"the schematic has no .subckt {cell}")
    # The kit's devices are subcircuits, so every M card is called as an X card.
    return re.sub(r"(?m)^M", "XM", text)


# ---- bench run folder --------------------------------------------------------
def bench_log(text):
    """The worst vector and its d_ptn_ns from the bench's printed lines."""
    found = re.findall(r"(?m)^worst vector (\d+): (.+), operands ([01]{%d}) and ([01]{%d}), carry in ([01])\s*$"
                       % (BITS, BITS), text)
    if len(found) != 1:
        raise Failed(f"the bench log names {len(found)} worst vectors, not one")
    index, name, a, b, ci = found[0]
    values = re.findall(r"(?m)^d_ptn_ns\s*=\s*(\S*)\s*$", text)
    if len(values) != 1:
        raise Failed(f"the bench log prints d_ptn_ns {len(values)} times, not once")
    try:
        d_ptn = float(values[0]) * 1e-9
    except ValueError:
        raise Failed(f"d_ptn_ns = {values[0]!r} is no number") from None
    if not d_ptn > 0:
        raise Failed(f"d_ptn_ns = {values[0]} is not positive")
    return {"index": int(index), "name": name, "a": int(a, 2), "b": int(b, 2), "ci": int(ci), "d_ptn": d_ptn}


def deck_parameter(text, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise Failed(f"the bsa deck sets {name} {len(found)} times, not once")
    return number(found[0])


def go_edges(deck, vdd):
    """Start times of the GO source's rising and falling edges, from the PWL
    of vgo in the bench's deck."""
    found = re.search(r"(?im)^vgo\s+\S+\s+0\s+pwl\(([^)]*)\)", deck)
    if not found:
        raise Failed("the bench deck has no vgo PWL source")
    words = found[1].split()
    if len(words) < 4 or len(words) % 2:
        raise Failed("the vgo PWL is garbled")
    points = [(number(words[k]), number(words[k + 1])) for k in range(0, len(words), 2)]
    rises, falls = [], []
    for (t0, v0), (_, v1) in zip(points, points[1:]):
        if v0 < vdd / 2 <= v1:
            rises.append(t0)
        elif v0 > vdd / 2 >= v1:
            falls.append(t0)
    return rises, falls


def bench_window(waves, rises, falls, index, vdd):
    """Begin and end of the second simulation in bench time, and the GO
    crossing that opens the search for ROOT and the setup differential.
    The simulation begins halfway into the vector's precharge, after the
    operands have changed."""
    if index >= len(rises):
        raise Failed(f"the bench deck has {len(rises)} GO edges, none for vector {index}")
    rise = rises[index]
    start = max([fall for fall in falls if fall < rise], default=0.0)
    end = min([fall for fall in falls if fall > rise], default=waves["time"][-1])
    go = crossing(waves["time"], waves["go"], vdd / 2, True, start, end)
    if go is None:
        raise Failed(f"GO of vector {index} did not rise in the bench's waveforms")
    return start + (rise - start) / 2, end, go


def pwl_copy(times, values, begin, end):
    """PWL points of a bench waveform between begin and end, shifted to begin."""
    points = [(0.0, interpolated(times, values, begin))]
    points += [(when - begin, value) for when, value in zip(times, values) if begin < when < end]
    points.append((end - begin, interpolated(times, values, end)))
    return "pwl(" + " ".join(f"{when:.9g} {value:.6g}" for when, value in points) + ")"


# ---- second simulation -------------------------------------------------------
def operand_levels(vector, vdd):
    a, b, ci = vector["a"], vector["b"], vector["ci"]
    levels = {}
    for bit in range(BITS):
        x, y = (a >> bit) & 1, (b >> bit) & 1
        levels |= {f"g{bit}": x & y, f"gb{bit}": 1 - (x & y), f"p{bit}": x ^ y, f"pb{bit}": 1 - (x ^ y)}
    levels |= {"ci": ci, "cib": 1 - ci}
    return {net: vdd * level for net, level in levels.items()}


def carry_out(vector):
    return (vector["a"] + vector["b"] + vector["ci"]) >> BITS


def second_deck(header, cells, vector, waves, begin, end, vdd, island, offset):
    order = [f"{kind}{bit}" for kind in ("g", "gb", "p", "pb") for bit in range(BITS)] + ["ci", "cib"]
    levels = operand_levels(vector, vdd)
    t = waves["time"]
    step = (end - begin) / STEPS
    lines = [f"* ptn_second_sim: vector {vector['index']} ({vector['name']})", header.strip(),
             # Gear integration, so the copies of the bench's edges do not ring.
             ".option method=gear reltol=1e-4",
             f'.include "{STDCELLS}"', f'.include "{cells}"', "",
             "vdd vdd 0 {vdd}",
             f"vroot root 0 {pwl_copy(t, waves['root'], begin, end)}",
             f"vpre pre 0 {pwl_copy(t, waves['pre'], begin, end)}",
             f"ven en 0 {pwl_copy(t, waves['en'], begin, end)}"]
    lines += [f"v{net} {net} 0 {levels[net]:.6g}" for net in order]
    winner = "s" if carry_out(vector) else "sb"
    lines += [f"voff_{side} {side}_in {side} {-offset if side == winner else 0.0:.6g}" for side in ("s", "sb")]
    lines += [f"xptn root pre {' '.join(order)} s sb vdd 0 {STACK}",
              f"xbsa s_in sb_in en y yb done vdd 0 {AMPLIFIER}",
              f"cisland xbsa.nn 0 {island:.6g}",
              "xly ly y vdd 0 sg13g2_inv_1", "xlyb lyb yb vdd 0 sg13g2_inv_1", "xldone ldone done vdd 0 sg13g2_inv_1",
              "", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.6g} {end - begin:.9g} 0 {step:.6g}",
              "wrdata second.txt " + " ".join(f"v({probe})" for probe in PROBES),
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, deck):
    (folder / "second.txt").unlink(missing_ok=True)
    run_ngspice(folder, "second", deck)
    if not (folder / "second.txt").exists():
        raise Failed(f"ngspice wrote no waveforms; see {folder}/second.log")
    return read_waves((folder / "second.txt").read_text())


def d_ptn(waves, carry, go, end, vdd, setup):
    """ROOT at VDD/2 rising to the winner above the loser by setup*VDD, both
    searched from the GO crossing, in s."""
    t = waves["time"]
    high, low = ("s", "sb") if carry else ("sb", "s")
    root = crossing(t, waves["root"], vdd / 2, True, go, end)
    if root is None:
        raise Failed("ROOT did not rise through VDD/2 in the window")
    differential = [h - l for h, l in zip(waves[high], waves[low])]
    reached = crossing(t, differential, setup * vdd, True, go, end)
    if reached is None:
        raise Failed(f"{high.upper()} - {low.upper()} did not reach {setup * vdd * 1e3:.4g} mV in the window")
    return reached - root


def ratio(second, bench):
    if not (second > 0 and bench > 0):
        raise Failed(f"D_PTN must be positive: second {second:.4g} s, bench {bench:.4g} s")
    value = second / bench
    if not RATIO_LOW <= value <= RATIO_HIGH:
        raise Failed(f"second simulation {second * 1e9:.6g} ns against bench {bench * 1e9:.6g} ns: ratio {value:.3f} "
                     f"is outside {RATIO_LOW} to {RATIO_HIGH}")
    return value


def lumped_cells(schematics, extracted, folder):
    """Both schematics with their lumped capacitance, written into folder."""
    text, table = [], {}
    for cell in (STACK, AMPLIFIER):
        schematic = Path(schematics[cell]).read_text()
        nets = schematic_nets(schematic, cell)
        extraction = Path(extracted[cell]).read_text()
        lumped = extracted_capacitance(extraction, cell, nets)
        text.append(schematic_with(schematic, cell, extracted_capacitors(extraction, cell, nets)))
        table[cell] = lumped
    path = folder / "cells.spice"
    path.write_text("\n".join(text))
    with open(folder / "lumped.txt", "w") as handle:
        for cell, lumped in table.items():
            for net, value in lumped.items():
                handle.write(f"{cell:<12} {net:<6} {value * 1e15:9.4f} fF\n")
    return path, table


def second_simulation(run, out, schematics, extracted, bsa_deck, mismatch=MISMATCH):
    run, folder = Path(run), Path(out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = (run / "command.log").read_text()
    vector = bench_log(log)
    header = (run / "header.spice").read_text()
    vdd = header_vdd(header)
    bsa = Path(bsa_deck).read_text()
    setup, island = printed_value(log, "setup_pct") / 100, deck_parameter(bsa, "c_island")
    if not 0 < setup < 1:
        raise Failed(f"setup differential {setup} is no share of VDD")
    cells, table = lumped_cells(schematics, extracted, folder)
    offset = offset_v(Path(schematics[AMPLIFIER]).read_text(), Path(mismatch).read_text())

    stem, local = vector_file(vector["index"])
    bench = read_waves((run / f"{stem}.txt").read_text())
    for name in ("go", "root", "pre", "en", "s", "sb"):
        if name not in bench:
            raise Failed(f"the bench's {stem}.txt has no v({name})")
    rises, falls = go_edges((run / f"{stem}.sp").read_text(), vdd)
    begin, end, go = bench_window(bench, rises, falls, local, vdd)
    carry = carry_out(vector)
    replay = d_ptn(bench, carry, go, end, vdd, setup)
    # The bench's own waveforms, measured here, must give its printed value
    # back, so the two measurements are known to agree.
    if abs(replay - vector["d_ptn"]) > 1e-3 * vector["d_ptn"]:
        raise Failed(f"the bench's waveforms give d_ptn {replay * 1e9:.6g} ns here, "
                     f"not the printed {vector['d_ptn'] * 1e9:.6g} ns")

    waves = simulate(folder, second_deck(header, cells, vector, bench, begin, end, vdd, island, offset))
    second = d_ptn(waves, carry, go - begin, end - begin, vdd, setup)
    return {"vector": vector, "table": table, "replay": replay, "second": second, "vdd": vdd, "setup": setup}


# ---- report --------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare carry4's d_ptn_ns with the sap_ptn4 schematic plus lumped "
                                                 "extracted capacitance, in the bench's surroundings.")
    parser.add_argument("--run", required=True, help="the carry4 bench's corner folder")
    parser.add_argument("--out", default="build/ptn_second_sim")
    parser.add_argument("--schematic", default=f"cells/{STACK}/{STACK}.cdl")
    parser.add_argument("--extracted", default=f"build/extracted/{STACK}.spice")
    parser.add_argument("--bsa-schematic", default=f"cells/{AMPLIFIER}/{AMPLIFIER}.cdl")
    parser.add_argument("--bsa-extracted", default=f"build/extracted/{AMPLIFIER}.spice")
    parser.add_argument("--bsa-deck", default="benches/bsa.sp")
    args = parser.parse_args(argv)

    began = time.monotonic()
    try:
        found = second_simulation(args.run, args.out,
                                  {STACK: args.schematic, AMPLIFIER: args.bsa_schematic},
                                  {STACK: args.extracted, AMPLIFIER: args.bsa_extracted}, args.bsa_deck)
        vector, bench, second = found["vector"], found["vector"]["d_ptn"], found["second"]
        for cell, lumped in found["table"].items():
            print(f"lumped on {cell}: " + ", ".join(f"{net} {value * 1e15:.3f} fF" for net, value in lumped.items()))
        print(f"worst vector {vector['index']}: {vector['name']}, carry out {carry_out(vector)}")
        print(f"d_ptn_ns: bench {bench * 1e9:.6g} (its waveforms measured here {found['replay'] * 1e9:.6g}), "
              f"second simulation {second * 1e9:.6g}, ratio {second / bench:.3f}")
        print(f"ptn_second_sim took {time.monotonic() - began:.1f} s")
        ratio(second, bench)
    except (Failed, OSError) as error:
        print(f"ptn_second_sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
