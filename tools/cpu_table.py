#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_table.py: processor time by check, bench and corner
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
import time
import tomllib
from collections import defaultdict
from pathlib import Path

TICKS     = os.sysconf("SC_CLK_TCK")
NO_CORNER = "-"
FIELDS    = ("pid", "parent", "start", "seconds", "comm", "cwd", "command")


class Failed(Exception):
    pass


# ---- sampling ------------------------------------------------------------------
def read_process(pid):
    """(parent, start, seconds, comm, cwd, command) of one process from
    /proc, or None where it has gone or cannot be read."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
        cwd = os.readlink(f"/proc/{pid}/cwd")
        command = Path(f"/proc/{pid}/cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
    except OSError:
        return None
    # comm may hold spaces and brackets, so the fields are taken after its last ')'
    comm = plain(stat[stat.index("(") + 1:stat.rindex(")")])
    fields = stat[stat.rindex(")") + 2:].split()
    parent, utime, stime, start = int(fields[1]), int(fields[11]), int(fields[12]), int(fields[19])
    return parent, start, (utime + stime) / TICKS, comm, plain(cwd), plain(command)[:300]


def plain(text):
    """Text on one line of the recording: tabs and line breaks as spaces."""
    return re.sub(r"[\t\r\n]", " ", text).strip()


def sample(seen, own):
    """One pass over /proc; the largest processor time of each process so far."""
    for entry in os.listdir("/proc"):
        if not entry.isdigit() or int(entry) in own:
            continue
        found = read_process(int(entry))
        if found is None:
            continue
        parent, start, seconds, comm, cwd, command = found
        key = (int(entry), start)
        if key not in seen or seconds >= seen[key][1]:
            seen[key] = (parent, seconds, comm, cwd, command)


def descendants(seen, watched):
    """The sampled processes of which watched is an ancestor, itself included."""
    inside, grown = {watched}, True
    while grown:
        grown = False
        for (pid, _), (parent, *_) in seen.items():
            if parent in inside and pid not in inside:
                inside.add(pid)
                grown = True
    return {key: value for key, value in seen.items() if key[0] in inside}


def record(out, watched, period, limit):
    """Samples every period s until process watched exits or limit samples
    were taken, then writes one line for each process that descends from it."""
    seen, own, count = {}, {os.getpid()}, 0
    while count < limit and Path(f"/proc/{watched}").exists():
        sample(seen, own)
        count += 1
        time.sleep(period)
    if count >= limit:
        raise Failed(f"process {watched} still ran after {limit} samples")
    with open(out, "w") as handle:
        handle.write("# " + "\t".join(FIELDS) + f"\t(sampled every {period} s, {count} samples)\n")
        for (pid, start), (parent, seconds, comm, cwd, command) in sorted(descendants(seen, watched).items()):
            handle.write(f"{pid}\t{parent}\t{start}\t{seconds:.2f}\t{comm}\t{cwd}\t{command}\n")
    return count


def read_samples(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split("\t")
        if len(words) != len(FIELDS):
            raise Failed(f"{path}:{number}: {len(words)} fields, not {len(FIELDS)}")
        try:
            seconds = float(words[3])
            int(words[0]), int(words[1]), int(words[2])
        except ValueError:
            raise Failed(f"{path}:{number}: unparsed line {line!r}") from None
        if not seconds >= 0:
            raise Failed(f"{path}:{number}: processor time {words[3]} is negative")
        rows.append(dict(zip(FIELDS, words)) | {"seconds": seconds})
    if not rows:
        raise Failed(f"{path} holds no process")
    return rows


# ---- classification ------------------------------------------------------------
def kind(name):
    """The tool run that a deck or log belongs to: its name less digits and
    marks, and less a hash suffix."""
    stem = re.sub(r"-[0-9a-f]{6,}$", "", name.lower())
    return re.sub(r"[^a-z]+$", "", re.sub(r"[-_.]?\d.*$", "", stem)) or stem


def deck_kind(command, comm):
    """The deck or script that a process runs, by kind, or its program."""
    found = re.search(r"([\w.-]+)\.(?:sp|spice|cir)\b", command)
    return kind(found[1]) if found else comm


def copies(folder):
    """Fault copies of a run folder: the folder in which each fault's
    commands ran, from signoff's command files, to the fault's name (or the
    kind of a command run in a clean copy)."""
    found = {}
    for path in Path(folder, "faults").glob("**/*.log.cmd"):
        match = re.match(r"cd (\S+) &&", path.read_text())
        if not match:
            continue
        parts = path.relative_to(Path(folder, "faults")).parts
        found.setdefault(match[1], parts[0] if len(parts) > 1 else kind(path.name[:-len(".log.cmd")]))
    return found


def place(row, folder, root, corners, copied):
    """(check, what, corner) of one sampled process."""
    cwd = Path(row["cwd"])
    corner = next((part for part in cwd.parts if part in corners), NO_CORNER)
    for copy, fault in copied.items():
        if cwd == Path(copy) or Path(copy) in cwd.parents:
            return "faults", fault, corner
    if cwd == folder or folder in cwd.parents:
        parts = cwd.relative_to(folder).parts
        if not parts:
            return "signoff", row["comm"], corner
        if parts[0] in ("spec", "faults") and len(parts) > 1:
            return parts[0], parts[1], corner
        return parts[0], deck_kind(row["command"], row["comm"]), corner
    if cwd == root:
        return "project", row["comm"], corner
    if root in cwd.parents:
        return "project", "/".join(cwd.relative_to(root).parts[:2]), corner
    return "other", row["comm"], corner


def table(rows, folder, root, corners):
    folder, root = Path(folder).resolve(), Path(root).resolve()
    copied = copies(folder)
    sums = defaultdict(lambda: defaultdict(float))
    counts = defaultdict(int)
    for row in rows:
        check, what, corner = place(row, folder, root, corners, copied)
        sums[(check, what)][corner] += row["seconds"]
        counts[(check, what)] += 1
    return sums, counts


def corner_names(limits):
    data = tomllib.loads(Path(limits).read_text())
    names = [corner.get("name") for corner in data.get("corner", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise Failed(f"{limits} names no corners")
    return names


# ---- report --------------------------------------------------------------------
def render(sums, counts, corners, least):
    columns = corners + [NO_CORNER]
    lines = ["check  what  processes  " + "  ".join(columns) + "  total"]
    total = defaultdict(float)
    for (check, what), by_corner in sorted(sums.items()):
        if sum(by_corner.values()) < least:
            continue
        cells = [f"{by_corner[corner]:.0f}" if corner in by_corner else "-" for corner in columns]
        for corner in columns:
            total[corner] += by_corner.get(corner, 0.0)
        lines.append(f"{check}  {what}  {counts[(check, what)]}  " + "  ".join(cells)
                     + f"  {sum(by_corner.values()):.0f}")
    lines.append(f"listed  -  -  " + "  ".join(f"{total[corner]:.0f}" for corner in columns)
                 + f"  {sum(total.values()):.0f}")
    everything = sum(sum(by_corner.values()) for by_corner in sums.values())
    lines.append(f"# every sampled process: {everything:.0f} s; rows under {least} s are left out of the table")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Processor time of the processes of a run, sampled from /proc, "
                                                 "summed by check, bench and corner of a signoff run folder.")
    commands = parser.add_subparsers(dest="action", required=True)
    recording = commands.add_parser("record", help="sample until a process exits")
    recording.add_argument("--pid", type=int, required=True, help="process whose end stops the sampling")
    recording.add_argument("--out", required=True)
    recording.add_argument("--period", type=float, default=0.5, help="seconds between samples")
    recording.add_argument("--limit", type=int, default=20000, help="most samples")
    summing = commands.add_parser("table", help="sum a recording")
    summing.add_argument("samples")
    summing.add_argument("--folder", required=True, help="the signoff run folder, such as build/signoff/saptl")
    summing.add_argument("--root", required=True, help="the project's root of that run")
    summing.add_argument("--limits", default="signoff/saptl.limits.toml", help="file that names the corners")
    summing.add_argument("--least", type=float, default=1.0, help="rows under this many s are left out")
    args = parser.parse_args(argv)
    try:
        if args.action == "record":
            count = record(args.out, args.pid, args.period, args.limit)
            print(f"cpu_table: {count} samples in {args.out}")
            return 0
        corners = corner_names(args.limits)
        if not Path(args.folder).is_dir():
            raise Failed(f"no run folder {args.folder}")
        text = render(*table(read_samples(args.samples), args.folder, args.root, corners), corners, args.least)
    except (Failed, OSError, tomllib.TOMLDecodeError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
