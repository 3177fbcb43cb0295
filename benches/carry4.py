#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# carry4.py: carry4 and kit ripple-carry benches
# ----------------------------------------------------------------------------
import argparse
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT             = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from nb_second_sim import Failed, number  # noqa: E402
from nb_second_sim import printed_value as printed  # noqa: E402

BSA_CDL          = ROOT / "cells/sap_bsa_x1/sap_bsa_x1.cdl"
BSA_DECK         = ROOT / "benches/bsa.sp"
MISMATCH         = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
SEED             = 20261220
RANDOM           = 32
BITS             = 4
SIGMAS           = 3
RAIL             = 0.10   # an output within this share of VDD of its rail
OFFSET_TOLERANCE = 0.05e-3
WINDOWS          = 3      # evaluation window in GO-to-setup times, plus EN to DONE
PATH_SET         = 2 + 2 * BITS
LONG             = 12     # path-set slot: GO-to-setup time taken as this many EN-to-DONE times
SLOT_TOLERANCE   = 1e-9   # share of the window by which it may pass a slot's end (rounding)
PARTS            = 2      # ngspice processes that share each run's vectors, run at once
STANDBY          = {"a": 0, "b": 0, "ci": 0}
NB               = "xbsa.nb"
# Simulator settings by supply: (threshold, options, steps per GO-to-setup
# time). Below threshold every current is under the default abstol of
# 1e-12 A and every node charge under the default chgtol of 1e-14 C, so
# neither the Newton test nor the truncation-error control reacts. With
# chgtol at its default the run at ss_0p27V_m40C stopped at a GO edge
# (time step too small at the output of the kit's and2 for G0) with the
# detector of dly_se_x1 at L = 0.5 um and in the se_early copy. In the
# se_early copy it stopped with trapezoidal or second-order Gear
# integration, reltol 1e-3, abstol 1e-12 or 1e-14, vntol 1e-7 or 1e-9,
# gmin 1e-15 and 100 Newton iterations a step alike. With chgtol at
# 1e-16 C, below the charge of 1 fF at 0.27 V, both decks and the cell's
# own completed; 1e-20 C made the run at tt_0p30V_25C about twice as
# long. Gear and abstol halved the error against a reference run with a
# still smaller step at both 0.3 V corners; at the 1.2 V corners they
# changed no figure by more than 1% and took about three times as long, so
# they apply below 0.6 V. trtol stays at its default of 7: trtol 1 cost
# 38% more time at tt_0p30V_25C and 56% more at ss_0p27V_m40C, and moved
# d_carry_ns by at most 1.1% and se_margin_pct by at most 0.6%; the
# largest change was 5.6% in d_bsa_ns at ss_0p27V_m40C, a term that is
# negative there because EN's slow edge crosses half VDD late.
SETTINGS         = [(0.6, ".option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16", 80),
                    (math.inf, ".option reltol=1e-4", 20)]


# ---- vectors -----------------------------------------------------------------
def carry_out(a, b, ci):
    return (a + b + ci) >> BITS


def vectors():
    """The fixed set: all-propagate with CI high and low, each single
    generate and kill with every other bit propagating, then RANDOM drawn
    from SEED."""
    every = (1 << BITS) - 1
    found = [("propagate, CI high", every, 0, 1), ("propagate, CI low", every, 0, 0)]
    for bit in range(BITS):
        others = every & ~(1 << bit)
        found.append((f"generate at bit {bit}", every, 1 << bit, 0))
        found.append((f"kill at bit {bit}", others, 0, 1))
    draw = random.Random(SEED)
    for index in range(RANDOM):
        a, b, ci = draw.getrandbits(BITS), draw.getrandbits(BITS), draw.getrandbits(1)
        found.append((f"random {index}", a, b, ci))
    return [{"name": name, "a": a, "b": b, "ci": ci, "carry": carry_out(a, b, ci)} for name, a, b, ci in found]


RUNS = [("path", 0, PATH_SET), ("random", PATH_SET, PATH_SET + RANDOM)]


# ---- input offset --------------------------------------------------------------
def input_pair(cdl):
    """W and L in m of the devices gated by S and by SB, which must match."""
    sizes = {}
    for line in cdl.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("M"):
            continue
        gate = words[2].upper()
        if gate not in ("S", "SB"):
            continue
        if words[5] != "sg13_lv_nmos":
            raise Failed(f"the input device {words[0]} is {words[5]}, not sg13_lv_nmos")
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in params or "l" not in params:
            raise Failed(f"the input device {words[0]} has no w or l")
        if gate in sizes:
            raise Failed(f"two devices are gated by {gate}")
        sizes[gate] = (number(params["w"]), number(params["l"]))
    if set(sizes) != {"S", "SB"}:
        raise Failed("the schematic has no input pair gated by S and SB")
    if sizes["S"] != sizes["SB"]:
        raise Failed(f"the input pair is unequal: {sizes['S']} against {sizes['SB']}")
    return sizes["S"]


def offset_v(cdl, mismatch):
    """SIGMAS standard deviations of the pair's threshold difference: the
    kit's per-device sigma over the root of W*L in um^2, times root 2."""
    found = re.search(r"(?m)^\.param\s+sg13g2_lv_nmos_delvto_mm\s*=\s*(\S+)", mismatch)
    if not found:
        raise Failed("the mismatch library has no sg13g2_lv_nmos_delvto_mm")
    width, length = input_pair(cdl)
    device = number(found[1]) / math.sqrt(width * length * 1e12)
    return SIGMAS * math.sqrt(2) * device


# ---- waveforms -----------------------------------------------------------------
def read_waves(text):
    """Columns of an ngspice wrdata file with one time scale and names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise Failed("the waveform file holds no data")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    if names[0] != "time":
        raise Failed("the waveform file has no time column first")
    columns = {name: [] for name in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise Failed(f"waveform row of {len(row)} values under {len(names)} names")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise Failed(f"waveform row {' '.join(row)!r} is no numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise Failed(f"waveform row {' '.join(row)!r} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def crossing(times, values, level, rising, start, end):
    """First time in [start, end] at which values cross level in the given
    sense, by linear interpolation; None where they do not."""
    for k in range(1, len(times)):
        t0, t1 = times[k - 1], times[k]
        if t1 < start:
            continue
        if t0 > end:
            break
        v0, v1 = values[k - 1], values[k]
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if start <= at <= end:
                return at
    return None


def value_at(times, values, when):
    for k in range(1, len(times)):
        if times[k] >= when:
            t0, t1 = times[k - 1], times[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (when - t0) / (t1 - t0) if t1 > t0 else values[k]
    raise Failed(f"the waveform ends at {times[-1]:.4g} s, before {when:.4g} s")


# ---- per-vector measurement ----------------------------------------------------
def measure(waves, vector, start, go_at, end, vdd, setup):
    """Edge times, the lowest NB from GO to the window's end and the verdict
    of one vector. Every time is None where its edge did not come within the
    window."""
    t = waves["time"]
    winner, loser = ("y", "yb") if vector["carry"] else ("yb", "y")
    high, low = ("s", "sb") if vector["carry"] else ("sb", "s")
    half = vdd / 2
    found = {"go": crossing(t, waves["go"], half, True, start, end)}
    after = found["go"] if found["go"] is not None else go_at
    found["root"] = crossing(t, waves["root"], half, True, after, end)
    differential = [h - l for h, l in zip(waves[high], waves[low])]
    found["setup"] = crossing(t, differential, setup * vdd, True, after, end)
    found["en"] = crossing(t, waves["en"], half, True, after, end)
    found["out"] = crossing(t, waves[winner], half, True, after, end)
    found["done"] = crossing(t, waves["done"], half, True, after, end)
    evaluation = [value for when, value in zip(t, waves[NB]) if after <= when <= end]
    if not evaluation:
        raise Failed(f"no time point of NB between GO at {after:.6g} s and {end:.6g} s")
    found["nb_min"] = min(evaluation)
    levels = {name: value_at(t, waves[name], end) for name in ("y", "yb", "done")}
    faults = []
    if levels[winner] < (1 - RAIL) * vdd:
        faults.append(f"{winner.upper()} at {levels[winner]:.3g} V")
    if levels[loser] > RAIL * vdd:
        faults.append(f"{loser.upper()} at {levels[loser]:.3g} V")
    if levels["done"] < (1 - RAIL) * vdd:
        faults.append(f"DONE at {levels['done']:.3g} V")
    if found["done"] is None:
        faults.append("DONE not risen in the window")
    found["faults"] = faults
    return found


def terms(found):
    """The five consecutive terms of D_carry in s, or None where an edge is missing."""
    order = ["go", "root", "setup", "en", "out", "done"]
    if any(found[name] is None for name in order):
        return None
    names = ["d_driver", "d_ptn", "d_wait", "d_bsa", "d_nor"]
    parts = {name: found[order[k + 1]] - found[order[k]] for k, name in enumerate(names)}
    parts["d_carry"] = found["done"] - found["go"]
    parts["se_margin_pct"] = 100 * parts["d_wait"] / (parts["d_driver"] + parts["d_ptn"])
    return parts


def worst(measured):
    """Index of the vector whose differential reached the setup differential
    latest after GO; one that never reached it is worst. Ties keep the first."""
    chosen, latest = None, None
    for index, found in enumerate(measured):
        if found["go"] is None:
            raise Failed(f"vector {index}: GO did not rise in its window")
        late = math.inf if found["setup"] is None else found["setup"] - found["go"]
        if latest is None or late > latest:
            chosen, latest = index, late
    if chosen is None:
        raise Failed("no vector was measured")
    return chosen


# ---- decks ---------------------------------------------------------------------
def pwl(points):
    """A PWL source's points from (time, value) pairs, times strictly rising."""
    out, last = [], -1.0
    for when, value in points:
        if when <= last:
            raise Failed(f"PWL time {when:.6g} s does not follow {last:.6g} s")
        out.append(f"{when:.9g} {value:.6g}")
        last = when
    return "pwl(" + " ".join(out) + ")"


def settings(vdd):
    for below, options, points in SETTINGS:
        if vdd < below:
            return options, points
    raise Failed(f"no simulator settings for VDD = {vdd} V")


def window_of(go_to_setup, en_to_done):
    """Evaluation window after GO, in s; infinite where the setup
    differential was never reached."""
    return WINDOWS * go_to_setup + en_to_done


class Timing:
    """Standby, precharge and window lengths of one corner, in s."""

    def __init__(self, go_to_setup, en_to_done, vdd):
        if not (go_to_setup > 0 and en_to_done > 0):
            raise Failed(f"GO to setup {go_to_setup} s and EN to DONE {en_to_done} s must be positive")
        self.window = window_of(go_to_setup, en_to_done)
        self.precharge = self.window / 4
        self.standby = self.precharge / 4
        self.edge = go_to_setup / 200
        self.options, points = settings(vdd)
        self.step = go_to_setup / points

    def start(self, index):
        return self.standby + index * (self.precharge + self.window)

    def go_at(self, index):
        return self.start(index) + self.precharge

    def end(self, index):
        return self.start(index + 1)


def stimulus(vector_list, timing, vdd, offset):
    """Operand, CI, GO and offset sources: operands and offset change a
    quarter into each precharge, GO rises at its end."""
    def held(values):
        points, level = [(0.0, values[0])], values[0]
        for index, value in enumerate(values[1:], start=0):
            if value != level:
                change = timing.start(index) + timing.precharge / 4
                points += [(change, level), (change + timing.edge, value)]
                level = value
        return points

    states = [STANDBY] + vector_list
    lines = []
    for bit in range(BITS):
        for operand in ("a", "b"):
            values = [vdd * ((state[operand] >> bit) & 1) for state in states]
            lines.append(f"v{operand}{bit} {operand}{bit}_in 0 {pwl(held(values))}")
    lines.append(f"vci ci_in 0 {pwl(held([vdd * state['ci'] for state in states]))}")
    go = [(0.0, 0.0)]
    for index in range(len(vector_list)):
        rise = timing.go_at(index)
        go += [(rise, 0.0), (rise + timing.edge, vdd)]
        if index + 1 < len(vector_list):
            fall = timing.end(index)
            go += [(fall, vdd), (fall + timing.edge, 0.0)]
    lines.append(f"vgo go_in 0 {pwl(go)}")
    if offset is not None:
        for side, wins in (("s", 1), ("sb", 0)):
            values = [0.0] + [-offset if vector["carry"] == wins else 0.0 for vector in vector_list]
            lines.append(f"voff_{side} {side}_in {side} {pwl(held(values))}")
    return lines


def drivers(meters):
    """Kit gates form G, GB, P and PB from the operands, and buffer CI and
    GO. Each driven input passes a 0 V meter, so the current it draws can
    be counted."""
    lines = []
    for bit in range(BITS):
        a, b = f"a{bit}_in", f"b{bit}_in"
        lines += [f"xg{bit} g{bit}_d {a} {b} vdd 0 sg13g2_and2_1",
                  f"xgb{bit} gb{bit}_d {a} {b} vdd 0 sg13g2_nand2_1",
                  f"xp{bit} p{bit}_d {a} {b} vdd 0 sg13g2_xor2_1",
                  f"xpb{bit} pb{bit}_d {a} {b} vdd 0 sg13g2_xnor2_1"]
    lines += ["xci ci_d ci_in vdd 0 sg13g2_buf_1", "xcib cib_d ci_in vdd 0 sg13g2_inv_1",
              "xgo go_d go_in vdd 0 sg13g2_buf_1"]
    lines += [f"vm_{net} {net}_d {net} 0" for net in meters]
    return lines


def carry4_deck(header, netlist, vector_list, timing, vdd, offset, waves):
    inputs = [f"{kind}{bit}" for kind in ("g", "gb", "p", "pb") for bit in range(BITS)] + ["ci", "cib", "go"]
    bits = " ".join(f"g{b}" for b in range(BITS)) + " " + " ".join(f"gb{b}" for b in range(BITS)) + " " \
        + " ".join(f"p{b}" for b in range(BITS)) + " " + " ".join(f"pb{b}" for b in range(BITS))
    lines = ["* carry4 on the extracted cells", header, f'.include "{netlist}"', "",
             timing.options, "vdd vdd 0 {vdd}", "vblock vddb 0 {vdd}", f".param c_island = {island_fixture()}"]
    lines += stimulus(vector_list, timing, vdd, offset)
    lines += drivers(inputs)
    lines += ["xdrv go root pre vddb 0 sap_drv_x1",
              "xse go pre en vddb 0 dly_se_x1",
              f"xptn root pre {bits} ci cib s sb vddb 0 sap_ptn4",
              "xbsa s_in sb_in en y yb done vddb 0 sap_bsa_x1",
              "cisland xbsa.nn 0 {c_island}",
              "xly ly y vdd 0 sg13g2_inv_1", "xlyb lyb yb vdd 0 sg13g2_inv_1", "xldone ldone done vdd 0 sg13g2_inv_1"]
    if offset is None:
        lines += ["vs_in s_in s 0", "vsb_in sb_in sb 0"]
    stop = timing.end(len(vector_list) - 1) + timing.edge
    lines += ["", ".control", *standby_power("vblock", "vddb", inputs), "set wr_singlescale", "set wr_vecnames",
              f"tran {timing.step:.6g} {stop:.9g} 0 {timing.step:.6g}",
              f"wrdata {waves} v(go) v(pre) v(root) v(s) v(sb) v(en) v(y) v(yb) v(done) v({NB})",
              ".endc", ".end", ""]
    return "\n".join(lines)


def standby_power(source, node, inputs):
    """Control lines that print the power drawn from the block's supply and
    through its inputs at the operating point, which is the standby state.
    A behavioural source summing the same products stopped the transient at
    ss_0p27V_m40C (time step too small), so the sum is taken here instead."""
    pins = " + ".join(f"v({net})*i(vm_{net})" for net in inputs)
    return ["op", f"let block_power = -v({node})*i({source})", f"let pin_power = {pins}", "print block_power pin_power"]


def standby_leak(text):
    """Block and input power printed at the operating point, in W."""
    return printed(text, "block_power") + printed(text, "pin_power")


def island_fixture():
    found = re.search(r"(?m)^\.param\s+c_island\s*=\s*(\S+)", BSA_DECK.read_text())
    if not found:
        raise Failed(f"{BSA_DECK} sets no c_island")
    return found[1]


def setup_share(text):
    """The setup differential as a share of VDD, printed by the bsa bench."""
    share = printed(text, "setup_pct") / 100
    if not 0 < share < 1:
        raise Failed(f"setup differential {share} is no share of VDD")
    return share


def same_offset(text, offset):
    """The bsa bench's offset must be the one computed from the schematic."""
    stated = printed(text, "offset_mv") * 1e-3
    if abs(stated - offset) > OFFSET_TOLERANCE:
        raise Failed(f"the bsa bench applies {stated * 1e3:.4g} mV of offset, the schematic's pair gives "
                     f"{offset * 1e3:.4g} mV")
    return stated


# ---- runs ----------------------------------------------------------------------
def start_ngspice(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, text=True)


def finish_ngspice(folder, name, process):
    """The log of a started run; an exit code or error line fails."""
    code = process.wait()
    text = (folder / f"{name}.log").read_text()
    if code != 0:
        raise Failed(f"ngspice exited with {code}; see {folder}/{name}.log")
    for line in text.splitlines():
        if re.match(r"(?i)\s*error\b", line) or "failed" in line.lower():
            raise Failed(f"ngspice: {line.strip()} (see {folder}/{name}.log)")
    return text


def ngspice(folder, name, deck):
    return finish_ngspice(folder, name, start_ngspice(folder, name, deck))


def bsa_run(folder, header, netlist):
    """The bsa bench's printed figures at this corner."""
    return ngspice(folder, "bsa", "* bsa for the carry4 window\n" + header + f'.include "{netlist}"\n'
                   + f'.include "{BSA_DECK}"\n.end\n')


def en_to_done(text):
    return printed(text, "en_done_ns") * 1e-9


def part_size(count):
    """Vectors in each part of a run of count vectors; the last may hold fewer."""
    return math.ceil(count / PARTS)


def part_of(index, count):
    """The part of a run of count vectors that holds vector index, and the
    vector's index within that part."""
    size = part_size(count)
    return index // size, index % size


def part_name(name, part):
    """Files NAME.* hold a run's first part, NAME_1.* its second."""
    return name if part == 0 else f"{name}_{part}"


def run_vectors(folder, name, header, netlist, vector_list, timing, vdd, offset, setup, first=0):
    """Waveforms of each part of the run, and the standby leakage at the
    operating point of the first. Every part starts from standby and each
    vector has a full precharge, so the parts run at once, one thread each.
    A part that stops fails the run, with what its vectors showed before."""
    size = part_size(len(vector_list))
    started = []
    for part, low in enumerate(range(0, len(vector_list), size)):
        stem, chunk = part_name(name, part), vector_list[low:low + size]
        (folder / f"{stem}.txt").unlink(missing_ok=True)
        deck = carry4_deck(header, netlist, chunk, timing, vdd, offset, f"{stem}.txt")
        started.append((stem, low, chunk, start_ngspice(folder, stem, deck)))
    logs, failures = [], []
    for stem, low, chunk, process in started:
        try:
            logs.append(finish_ngspice(folder, stem, process))
        except Failed as error:
            failures.append(f"{error}; {stopped_report(folder / f'{stem}.txt', chunk, timing, vdd, setup, first + low)}")
    if failures:
        raise Failed("; ".join(failures))
    return [read_waves((folder / f"{stem}.txt").read_text()) for stem, _, _, _ in started], standby_leak(logs[0])


def measure_run(waves, vector_list, timing, vdd, setup, window=None):
    """measure() of every vector of a run, in its own part, judged at the end
    of window after its GO edge (default: the run's own window). A vector
    whose window ends past its simulated slot is judged at the slot's end and
    counts as wrong, with both times."""
    window = timing.window if window is None else window
    found = []
    for index, vector in enumerate(vector_list):
        part, local = part_of(index, len(vector_list))
        go_at, slot_end = timing.go_at(local), timing.end(local)
        past = go_at + window > slot_end + SLOT_TOLERANCE * timing.window
        item = measure(waves[part], vector, timing.start(local), go_at, slot_end if past else go_at + window, vdd,
                       setup)
        if past and math.isinf(window):
            item["faults"].append("the window has no end, because a vector did not reach the setup differential in "
                                  "its simulated slot")
        elif past:
            item["faults"].append(f"the window ends {window:.6g} s after GO, past its simulated slot, which ends "
                                  f"{slot_end - go_at:.6g} s after GO")
        found.append(item)
    return found


def reach(found):
    """GO to the setup differential of one measured vector, inf where it was
    not reached."""
    if found["go"] is None:
        raise Failed("GO did not rise in its window")
    return math.inf if found["setup"] is None else found["setup"] - found["go"]


def window_setter(path_found, other_found):
    """Index, over the path set followed by the other vectors, of the vector
    whose differential reached the setup differential latest. A vector of the
    others sets it only where it is strictly later than the path set's worst."""
    chosen = worst(path_found)
    latest = reach(path_found[chosen])
    for index, found in enumerate(other_found):
        if reach(found) > latest:
            chosen, latest = len(path_found) + index, reach(found)
    return chosen


def vector_file(index):
    """Waveform file stem that holds vector index, and its place there."""
    for name, low, high in RUNS:
        if low <= index < high:
            part, local = part_of(index - low, high - low)
            return part_name(name, part), local
    raise Failed(f"vector {index} is in no run of the bench")


def stopped_report(path, vector_list, timing, vdd, setup, first=0):
    """The worst of the vectors that ran to the end of their window before
    a run stopped, as text; first is the number of the part's first vector."""
    try:
        waves = read_waves(path.read_text())
    except (Failed, OSError):
        return "it wrote no waveforms"
    last = waves["time"][-1]
    finished = [index for index in range(len(vector_list)) if timing.end(index) <= last]
    if not finished:
        return f"it stopped at {last:.4g} s, before the first vector ended"
    measured = [measure(waves, vector_list[index], timing.start(index), timing.go_at(index), timing.end(index),
                        vdd, setup) for index in finished]
    chosen = worst(measured)
    vector = vector_list[chosen]
    text = f"it stopped at {last:.4g} s, after {len(finished)} of {len(vector_list)} vectors; the worst of them is " \
           f"vector {first + chosen} ({vector['name']})"
    if measured[chosen]["setup"] is None:
        return text + f", whose differential peaked at {peak(waves, vector, timing, chosen) * 1e3:.4g} mV, short " \
                      f"of the setup differential of {setup * vdd * 1e3:.4g} mV"
    return text + f", GO to setup {measured[chosen]['setup'] - measured[chosen]['go']:.4g} s"


def peak(waves, vector, timing, index):
    """Largest lead of the expected winner over the loser in a vector's window."""
    high, low = ("s", "sb") if vector["carry"] else ("sb", "s")
    start, end = timing.go_at(index), timing.end(index)
    return max(h - l for when, h, l in zip(waves["time"], waves[high], waves[low]) if start <= when <= end)


def carry4(folder, header, netlist, vdd):
    offset = offset_v(BSA_CDL.read_text(), MISMATCH.read_text())
    bsa = bsa_run(folder, header, netlist)
    same_offset(bsa, offset)
    setup, en_done = setup_share(bsa), en_to_done(bsa)

    # The path set runs first in a long slot; its worst GO-to-setup time
    # sizes the window and the slots of the other vectors.
    every = vectors()
    path, others = every[:PATH_SET], every[PATH_SET:]
    long = Timing(LONG * en_done, en_done, vdd)
    path_waves, leak = run_vectors(folder, "path", header, netlist, path, long, vdd, offset, setup)
    path_found = measure_run(path_waves, path, long, vdd, setup)
    chosen = worst(path_found)
    if path_found[chosen]["setup"] is None:
        part, local = part_of(chosen, len(path))
        raise Failed(f"vector {chosen} ({every[chosen]['name']}): the differential peaked at "
                     f"{peak(path_waves[part], every[chosen], long, local) * 1e3:.4g} mV, short of the setup "
                     f"differential of {setup * vdd * 1e3:.4g} mV, within {long.window:.4g} s")
    timing = Timing(reach(path_found[chosen]), en_done, vdd)
    other_waves, _ = run_vectors(folder, "random", header, netlist, others, timing, vdd, offset, setup, PATH_SET)
    other_found = measure_run(other_waves, others, timing, vdd, setup)

    # A later vector among the others widens the window past their slots,
    # so each of them counts as wrong with both times.
    chosen = window_setter(path_found, other_found)
    measured = path_found + other_found
    latest = reach(measured[chosen])
    window = window_of(latest, en_done)
    if chosen >= PATH_SET:
        print(f"vector {chosen} ({every[chosen]['name']}) reached the setup differential {latest:.6g} s after GO, "
              f"later than the path set's worst at {reach(path_found[worst(path_found)]):.6g} s, and sets the window")
    judged = measure_run(path_waves, path, long, vdd, setup, window) \
        + measure_run(other_waves, others, timing, vdd, setup, window)
    errors = sum(1 for found in judged if found["faults"])
    parts = terms(judged[chosen])
    # The boost must serve every decision, so the vector whose NB stays
    # highest gives the figure.
    weakest = max(range(len(judged)), key=lambda index: judged[index]["nb_min"])

    with open(folder / "carry4_vectors.txt", "w") as table:
        table.write(f"# offset {offset * 1e3:.2f} mV, setup {setup:.2f} of VDD, window {window:.6g} s, "
                    f"path-set slot {long.window:.6g} s, GO to setup {reach(measured[chosen]):.6g} s, "
                    f"EN to DONE {en_done:.6g} s\n")
        table.write("# vector a b ci carry go_to_setup_s go_to_en_s go_to_done_s nb_min_mv verdict\n")
        for index, vector in enumerate(every):
            found = judged[index]

            def since(edge):
                return "-" if found[edge] is None or found["go"] is None else f"{found[edge] - found['go']:.6g}"
            table.write(f"{index} '{vector['name']}' {vector['a']:04b} {vector['b']:04b} {vector['ci']} "
                        f"{vector['carry']} {since('setup')} {since('en')} {since('done')} "
                        f"{found['nb_min'] * 1e3:.4g} '{'; '.join(found['faults']) or 'right'}'\n")

    vector = every[chosen]
    print(f"worst vector {chosen}: {vector['name']}, operands {vector['a']:04b} and {vector['b']:04b}, "
          f"carry in {vector['ci']}")
    print(f"input offset {offset * 1e3:.2f} mV, window {window:.6g} s, path-set slot {long.window:.6g} s")
    print(f"setup_pct = {setup * 100:.6g}")
    print(f"errors = {errors}")
    print(f"leak_standby_nw = {leak * 1e9:.6g}")
    print(f"weakest boost in vector {weakest} ({every[weakest]['name']})")
    print(f"nb_min_mv = {judged[weakest]['nb_min'] * 1e3:.6g}")
    for index, found in enumerate(judged):
        if found["faults"]:
            print(f"vector {index} ({every[index]['name']}) is wrong: {'; '.join(found['faults'])}")

    # A worst vector that resolved wrong has no timing figures, and its
    # error already fails the function rows.
    if parts is None:
        missing = [edge for edge in ("go", "root", "setup", "en", "out", "done") if judged[chosen][edge] is None]
        text = f"worst vector {chosen} ({vector['name']}): no {', '.join(missing)} edge in its window"
        if not judged[chosen]["faults"]:
            raise Failed(text)
        print(f"no timing figures: {text}")
        return
    for name in ("d_driver", "d_ptn", "d_wait", "d_bsa", "d_nor", "d_carry"):
        print(f"{name}_ns = {parts[name] * 1e9:.6g}")
    print(f"se_margin_pct = {parts['se_margin_pct']:.6g}")


def ripple(folder, header, netlist, vdd):
    """CI to C4 of a ripple carry of kit gates, all-propagate, both edges."""
    en_done = en_to_done(bsa_run(folder, header, netlist))
    timing = Timing(LONG * en_done, en_done, vdd)
    every = vectors()
    tests = [dict(every[1]), dict(every[0]), dict(every[1])]
    inputs = [f"{kind}{bit}" for kind in ("g", "gb", "p", "pb") for bit in range(BITS)] + ["ci"]
    lines = ["* ripple carry of kit gates", header, f'.include "{netlist}"', "",
             timing.options, "vdd vdd 0 {vdd}", "vchain vddr 0 {vdd}"]
    lines += [line for line in stimulus(tests, timing, vdd, None) if not line.startswith("vgo")]
    lines += [line for line in drivers(inputs) if not line.startswith(("xgo", "xcib"))]
    lines += ["xc1 nc1 p0 ci g0 vddr 0 sg13g2_a21oi_1",
              "xc2 c2 pb1 nc1 gb1 vddr 0 sg13g2_o21ai_1",
              "xc3 nc3 p2 c2 g2 vddr 0 sg13g2_a21oi_1",
              "xc4 c4 pb3 nc3 gb3 vddr 0 sg13g2_o21ai_1",
              "xlc4 lc4 c4 vdd 0 sg13g2_inv_1",
              "", ".control", *standby_power("vchain", "vddr", inputs), "set wr_singlescale", "set wr_vecnames",
              f"tran {timing.step:.6g} {timing.end(len(tests) - 1) + timing.edge:.9g} 0 {timing.step:.6g}",
              "wrdata ripple.txt v(ci) v(c4)", ".endc", ".end", ""]
    (folder / "ripple.txt").unlink(missing_ok=True)
    leak = standby_leak(ngspice(folder, "ripple", "\n".join(lines)))
    waves = read_waves((folder / "ripple.txt").read_text())
    t, half = waves["time"], vdd / 2
    delays = []
    for index, rising in ((1, True), (2, False)):
        start, end = timing.start(index), timing.end(index)
        ci = crossing(t, waves["ci"], half, rising, start, end)
        c4 = crossing(t, waves["c4"], half, rising, start, end)
        if ci is None or c4 is None:
            raise Failed(f"ripple: no {'rising' if rising else 'falling'} CI or C4 edge in {start:.4g} to {end:.4g} s")
        delays.append(c4 - ci)
    print(f"d_ci_c4_rise_ns = {delays[0] * 1e9:.6g}")
    print(f"d_ci_c4_fall_ns = {delays[1] * 1e9:.6g}")
    print(f"d_ci_c4_ns = {max(delays) * 1e9:.6g}")
    print(f"leak_standby_nw = {leak * 1e9:.6g}")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ripple", action="store_true")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    (ripple if args.ripple else carry4)(folder, header, netlist, vdd)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (Failed, KeyError, OSError, ValueError) as error:
        print(f"carry4: {error}", file=sys.stderr)
        sys.exit(1)
