#!/usr/bin/env python3
"""Fails a bench run whose log shows a starting guess on a net that the simulated netlist lacks, or an
operating point that ngspice found only by its transient fallback."""

import os
import sys

IGNORED = "Nodeset on non-existent node"
FALLBACK = "Transient op started"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("guesses: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = os.path.join(folder, "run.log")
    try:
        with open(log, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        print(f"guesses: cannot read {log}: {error}", file=sys.stderr)
        return 1

    # ngspice names the circuit before it reads the guesses, so a log without it never got that far
    if "Circuit:" not in text:
        print(f"guesses: {log} holds no ngspice run", file=sys.stderr)
        return 1

    # ngspice drops such a guess with a warning and goes on, slowly, so the run must fail here
    missing = [line.split(IGNORED, 1)[1].strip(" -,") for line in text.splitlines() if IGNORED in line]
    if missing:
        print(f"guesses: {len(missing)} starting guesses name nets that the netlist lacks, first {missing[0]}; run make nodeset", file=sys.stderr)
        return 1

    # On the rc netlist this fallback settled on a false dgm, and the run still exits 0
    if FALLBACK in text:
        print(f"guesses: {log} shows an operating point from ngspice's transient fallback ('{FALLBACK}'), which is not trusted", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
