# ------------------------------------------------------------------
# slack.py    worst setup and hold slack of the routed block
# ------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

# The kit's Liberty of the same voltage and temperature as each corner of the project
KIT_LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
}
PLATFORM_LIB = "platforms/ihp-sg13g2/lib"

WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


class SlackError(Exception):
    pass


# ------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------

def script(corner, flow_home, results, build, top):
    if corner not in KIT_LIBERTY:
        raise SlackError(f"no kit Liberty is set for corner {corner}")
    results = Path(results).resolve()
    return "\n".join([
        f"read_liberty {Path(flow_home) / PLATFORM_LIB / KIT_LIBERTY[corner]}",
        f"read_liberty {(Path(build) / 'lib' / corner / f'identicalvoter_{corner}.lib').resolve()}",
        f"read_verilog {results / '6_final.v'}",
        f"link_design {top}",
        f"read_sdc {results / '6_final.sdc'}",
        f"read_spef {results / '6_final.spef'}",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
    ]) + "\n"


# Setup and hold slack in ns, from OpenSTA's report. An error line, or a slack that is
# missing, printed twice or no number, fails.
def worst_slack(text):
    errors = [line.strip() for line in text.splitlines() if line.strip().startswith("Error")]
    if errors:
        raise SlackError(f"OpenSTA: {errors[0]}")
    found = {}
    for kind, value in WORST.findall(text):
        if kind in found:
            raise SlackError(f"OpenSTA printed the worst {kind} slack twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise SlackError(f"OpenSTA printed the worst {kind} slack as {value!r}") from None
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise SlackError(f"OpenSTA printed no worst {' or '.join(missing)} slack")
    return found["max"], found["min"]


def run(corner, flow_home, results, build, top, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"slack_{corner}.tcl"
    path.write_text(script(corner, flow_home, results, build, top))
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", str(path)], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SlackError("OpenSTA (sta) is not installed") from None
    (folder / f"slack_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SlackError(f"sta exit {done.returncode}; see {folder / f'slack_{corner}.log'}")
    return worst_slack(done.stdout + done.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="identicalvoter.block.slack")
    parser.add_argument("results")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--flow-home", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--top", required=True)
    arguments = parser.parse_args(argv)

    try:
        for corner in arguments.corners:
            setup, hold = run(corner, arguments.flow_home, arguments.results, arguments.build, arguments.top,
                              Path(arguments.build) / "block")
            print(f"slack {corner:<3} setup {setup:8.3f} ns   hold {hold:8.3f} ns")
    except SlackError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
