"""Block decks at the crossed corners, a development check outside signoff and CI."""

import argparse
import os
import pathlib
import sys

from yelma.run_deck import arguments, cell_list, run
from yelma.spice import ROOT, Environment, header_text

# The specification's supply and temperature ranges allow these besides the locked corners.
# The passives swapped against the MOS keep the MOS corner's supply and temperature.
CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 1.14, "temp": 0,
                  "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "fast_hot": {"process": "ff", "vdd": 1.14, "temp": 100,
                 "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "slow_mos_fast_passives": {"process": "ss", "vdd": 1.14, "temp": 100,
                               "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "fast_mos_slow_passives": {"process": "ff", "vdd": 1.26, "temp": 0,
                               "res": "wcs", "cap": "wcs", "hbt": "wcs"},
}


def crossing(name):
    if name not in CROSSINGS:
        raise KeyError(f"unknown crossing {name!r}; known: {', '.join(CROSSINGS)}")
    return dict(CROSSINGS[name], name=name)


def header(name):
    return header_text(name, crossing(name))


def main(argv=None):
    parser = argparse.ArgumentParser()
    arguments(parser)
    parser.add_argument("--crossing", required=True, choices=sorted(CROSSINGS))
    args = parser.parse_args(argv)

    # signoff's environment would hand the deck a locked corner's header instead
    if "SIGNOFF_HEADER" in os.environ:
        print("crossed corners run outside signoff only", file=sys.stderr)
        return 1

    deck = pathlib.Path(args.deck).resolve()
    rundir = args.rundir or ROOT / "build" / "runs" / "crossed" / f"{deck.stem}-{args.crossing}"
    env = Environment(args.crossing, rundir, cell_list(args.cells), entry=crossing(args.crossing),
                      drawn=args.extracted)
    return run(deck, env)


if __name__ == "__main__":
    sys.exit(main())
