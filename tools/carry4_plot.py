#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# carry4_plot.py: waveform plot of the carry4 worst vector
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

TRACES = ("go", "pre", "root", "s", "sb", "en", "y", "yb", "done")
WIDTH  = 900
LANE   = 48
LEFT   = 70
TOP    = 40


sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from carry4 import Failed, vector_file  # noqa: E402
from nb_second_sim import header_vdd  # noqa: E402
from carry4 import read_waves as read_columns  # noqa: E402


def read_waves(text):
    columns = read_columns(text)
    if missing := [name for name in ("time",) + TRACES if name not in columns]:
        raise Failed(f"the waveform file has no {', '.join(missing)}")
    return columns


def worst_index(log):
    found = re.findall(r"(?m)^worst vector (\d+): (.*)$", log)
    if len(found) != 1:
        raise Failed(f"the log names {len(found)} worst vectors, not one")
    return int(found[0][0]), found[0][1]


def window(waves, index, vdd):
    """From the index-th rise of GO to the fall that follows it."""
    t, go, half = waves["time"], waves["go"], vdd / 2
    rises = [t[k] for k in range(1, len(t)) if go[k - 1] < half <= go[k]]
    falls = [t[k] for k in range(1, len(t)) if go[k - 1] > half >= go[k]]
    if index >= len(rises):
        raise Failed(f"GO rises {len(rises)} times, so vector {index} has no window")
    start = rises[index]
    end = next((when for when in falls if when > start), t[-1])
    return start, end


def svg(waves, start, end, vdd, title):
    t = waves["time"]
    span = end - start
    scale, unit = (1e9, "ns") if span < 1e-6 else (1e6, "us") if span < 1e-3 else (1e3, "ms")
    height = TOP + LANE * len(TRACES) + 40
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH + LEFT + 20}" height="{height}" '
           'font-family="sans-serif" font-size="12">',
           f'<text x="{LEFT}" y="20">{title}</text>']
    for lane, name in enumerate(TRACES):
        base = TOP + LANE * (lane + 1) - 6
        out.append(f'<text x="8" y="{base - LANE / 3:.1f}">{name.upper()}</text>')
        out.append(f'<line x1="{LEFT}" y1="{base}" x2="{LEFT + WIDTH}" y2="{base}" stroke="#ccc"/>')
        points = [f"{LEFT + WIDTH * (when - start) / span:.1f},{base - (LANE - 12) * value / vdd:.1f}"
                  for when, value in zip(t, waves[name]) if start <= when <= end]
        out.append(f'<polyline fill="none" stroke="#1f4e99" points="{" ".join(points)}"/>')
    axis = TOP + LANE * len(TRACES) + 20
    for tick in range(6):
        x = LEFT + WIDTH * tick / 5
        out.append(f'<text x="{x:.1f}" y="{axis}" text-anchor="middle">{span * tick / 5 * scale:.3g} {unit}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the carry4 bench's folder of one corner")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        run = Path(args.run)
        vdd = header_vdd((run / "header.spice").read_text())
        index, name = worst_index((run / "command.log").read_text())
        stem, local = vector_file(index)
        waves = read_waves((run / f"{stem}.txt").read_text())
        start, end = window(waves, local, vdd)
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(svg(waves, start, end, vdd, f"carry4 {run.name}, worst vector {index}: {name}"))
    except (Failed, OSError, ValueError) as error:
        print(f"carry4_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
