#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bsa_ff.py: bsa gate stress at ff, 1.32 V, -40 C
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

PROCESS     = "ff"
TEMPERATURE = -40
# The bsa deck raises its stress instance to 1.1 * vdd, so 1.2 gives 1.32 V.
VDD         = 1.2
DECK        = "benches/bsa.sp"
FIGURE      = "vgs_peak_v"


sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from nb_second_sim import Failed, printed  # noqa: E402


def ff_header(text):
    """The corner's header with the ff device sections, -40 C and VDD = 1.2 V."""
    if not re.search(r"(?m)^\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w+", text):
        raise Failed("the header loads no cornerMOSlv.lib section")
    text = re.sub(r"(?m)^(\.lib\s+\S*cornerMOS[lh]v\.lib\s+)mos_[a-z]+", rf"\1mos_{PROCESS}", text)
    text = re.sub(r"(?m)^(\.lib\s+\S*cornerDIO\.lib\s+)dio_[a-z]+", rf"\1dio_{PROCESS}", text)
    text = re.sub(r"(?m)^\.temp\s+\S+", f".temp {TEMPERATURE}", text)
    text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={VDD}", text)
    if count != 1:
        raise Failed("the header sets vdd %d times, not once" % count)
    return text


def peak(log):
    """The one value of vgs_peak_v in an ngspice log. Anything else fails."""
    text = printed(log, FIGURE)
    try:
        value = float(text)
    except ValueError:
        raise Failed(f"{FIGURE} = {text} is no number") from None
    if not 0 < value < 10:
        raise Failed(f"{FIGURE} = {value} is no gate voltage")
    return value


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = ff_header(Path(os.environ["SIGNOFF_HEADER"]).read_text())
    deck = folder / "bsa_ff.sp"
    deck.write_text("* bsa_ff at ff, 1.32 V, -40 C\n" + header + f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
                    + f'.include "{Path(DECK).resolve()}"\n.end\n')
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "bsa_ff.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise Failed(f"ngspice exited with {done.returncode}; see {folder}/bsa_ff.log")
    print(f"{FIGURE} = {peak(done.stdout):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, KeyError, OSError) as error:
        print(f"bsa_ff: {error}", file=sys.stderr)
        sys.exit(1)
