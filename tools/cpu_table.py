#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_table.py: processor time by check, bench and corner
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

PARENTS = ("command.log", "run.log")   # a command bench's log, and a fault's run in its copy
NO_CORNER = "-"


class Failed(Exception):
    pass


# ---- processes -----------------------------------------------------------------
def processes(folder):
    """One (path of the log, start, end) a tool process of a signoff run
    folder. signoff writes NAME.log.cmd as it starts a process; a command
    bench of ours writes NAME.sp just before it starts ngspice on it. The
    process ends at the last write of NAME.log."""
    found, untimed = [], []
    for root, _, files in os.walk(folder):
        names = set(files)
        for name in sorted(names):
            path = Path(root) / name
            if name.endswith(".log.cmd"):
                log = name[:-len(".cmd")]
                if log not in names:
                    raise Failed(f"{path} has no {log}: the process did not finish")
                found.append((path.with_name(log), path.stat().st_mtime, (path.with_name(log)).stat().st_mtime))
            elif name.endswith(".log") and name + ".cmd" not in names:
                deck = name[:-len(".log")] + ".sp"
                if deck in names:
                    found.append((path, (Path(root) / deck).stat().st_mtime, path.stat().st_mtime))
                else:
                    untimed.append(path)
    for log, start, end in found:
        if end < start:
            raise Failed(f"{log} was last written before its process started")
    return found, untimed


def leaves(found):
    """The processes less those that only wait for others timed in their own
    folder or below it: a command bench's own log, whose ngspice runs are
    timed apart, and the signoff run in a fault's copy."""
    parents = set()
    for k, (log, start, end) in enumerate(found):
        if log.name not in PARENTS:
            continue
        for other, (inner, first, last) in enumerate(found):
            if other != k and log.parent in inner.parents and start <= first <= end:
                parents.add(k)
                break
    return [item for k, item in enumerate(found) if k not in parents]


def shares(intervals, cores):
    """Processor time of each interval, where n intervals running at once
    share the cores evenly and none takes more than one."""
    if cores < 1:
        raise Failed(f"{cores} cores")
    changes = defaultdict(int)
    for _, start, end in intervals:
        changes[start] += 1
        changes[end] -= 1
    times = sorted(changes)

    # share of one process integrated from the first event on
    integral, running, peak, total = [0.0], 0, 0, 0.0
    for low, high in zip(times, times[1:]):
        running += changes[low]
        peak = max(peak, running)
        if running:
            total += (high - low) * min(1.0, cores / running)
        integral.append(total)
    at = {time: integral[k] for k, time in enumerate(times)}
    return [at[end] - at[start] for _, start, end in intervals], peak


# ---- classification ------------------------------------------------------------
def kind(log):
    """The tool run that a log belongs to: its name less digits and marks."""
    stem = re.sub(r"-[0-9a-f]{6,}$", "", log.name[:-len(".log")].lower())
    return re.sub(r"[^a-z]+$", "", re.sub(r"[-_.]?\d.*$", "", stem)) or stem


def place(log, folder, corners):
    """(check, what, corner) of one log of the run folder."""
    parts = log.relative_to(folder).parts[:-1]
    if not parts:
        return "run", kind(log), NO_CORNER
    corner = next((part for part in parts if part in corners), NO_CORNER)
    check = parts[0]
    if check == "spec" and len(parts) > 1:
        return check, parts[1], corner
    if check == "faults" and len(parts) > 1:
        return check, parts[1], corner
    return check, kind(log), corner


def table(folder, cores, corners):
    found, untimed = processes(folder)
    timed = leaves(found)
    if not timed:
        raise Failed(f"{folder} holds no timed process")
    taken, peak = shares(timed, cores)
    rows = defaultdict(lambda: defaultdict(float))
    counts = defaultdict(int)
    for (log, _, _), seconds in zip(timed, taken):
        check, what, corner = place(log, folder, corners)
        rows[(check, what)][corner] += seconds
        counts[(check, what)] += 1
    span = max(end for _, _, end in timed) - min(start for _, start, _ in timed)
    return rows, counts, peak, span, untimed


def corner_names(limits):
    data = tomllib.loads(Path(limits).read_text())
    names = [corner.get("name") for corner in data.get("corner", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise Failed(f"{limits} names no corners")
    return names


# ---- report --------------------------------------------------------------------
def render(rows, counts, peak, span, untimed, corners, cores):
    columns = corners + [NO_CORNER]
    lines = [f"# processor time in s, {cores} cores shared evenly; {sum(counts.values())} processes, "
             f"at most {peak} at once, {span:.0f} s from the first start to the last end",
             "check  what  processes  " + "  ".join(columns) + "  total"]
    total = defaultdict(float)
    for (check, what), by_corner in sorted(rows.items()):
        cells = []
        for corner in columns:
            cells.append(f"{by_corner[corner]:.0f}" if corner in by_corner else "-")
            total[corner] += by_corner.get(corner, 0.0)
        lines.append(f"{check}  {what}  {counts[(check, what)]}  " + "  ".join(cells)
                     + f"  {sum(by_corner.values()):.0f}")
    lines.append("all  -  " + str(sum(counts.values())) + "  "
                 + "  ".join(f"{total[corner]:.0f}" for corner in columns) + f"  {sum(total.values()):.0f}")
    for log in untimed:
        lines.append(f"# untimed: {log} has neither a .log.cmd nor a .sp beside it")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Processor time of each tool process of a signoff run folder, "
                                                 "summed by check, bench and corner.")
    parser.add_argument("folder", help="a run folder, such as build/signoff/saptl")
    parser.add_argument("--cores", type=int, required=True, help="cores of the run")
    parser.add_argument("--limits", default="signoff/saptl.limits.toml", help="file that names the corners")
    args = parser.parse_args(argv)
    try:
        corners = corner_names(args.limits)
        folder = Path(args.folder)
        if not folder.is_dir():
            raise Failed(f"no run folder {folder}")
        text = render(*table(folder, args.cores, corners), corners, args.cores)
    except (Failed, OSError, tomllib.TOMLDecodeError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
