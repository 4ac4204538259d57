"""Run one plain ngspice deck at a corner, outside signoff.

The deck includes header.spice and cells.spice from its run folder; other files
(parents, channel) are found on the project root through sourcepath."""

import argparse
import pathlib
import sys

from yelma.spice import CELLS, ROOT, Environment, SimulationError, extracted_probes


def with_includes(text):
    """A deck written for signoff, with no includes of its own, gets the run folder's header and cells."""
    lines = text.splitlines()
    if any(line.strip().lower() == ".include header.spice" for line in lines):
        return text
    return "\n".join(lines[:1] + [".include header.spice", ".include cells.spice"] + lines[1:]) + "\n"


def arguments(parser):
    """Options shared with the crossed-corner runs."""
    parser.add_argument("deck")
    parser.add_argument("--rundir")
    parser.add_argument("--cells", default=",".join(CELLS),
                        help="leaf blocks to put in cells.spice, comma-separated")
    parser.add_argument("--extracted", action="store_true",
                        help="th_quad from its extraction, build/extracted/th_quad.spice (outside signoff)")


def cell_list(text):
    return [cell for cell in text.split(",") if cell]


def run(deck, env):
    """Run the deck in env's folder and print its figures; the exit status of the command."""
    if not deck.is_file():
        print(f"missing deck {deck}", file=sys.stderr)
        return 1
    try:
        text = with_includes(deck.read_text())
        log = env.run(deck.name, extracted_probes(text) if env.drawn else text)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for line in log.splitlines():
        if " = " in line and not line.startswith(("Note", "Warning")):
            print(line.strip())
    print(f"log: {env.rundir / (deck.stem + '.log')}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    arguments(parser)
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args(argv)
    deck = pathlib.Path(args.deck).resolve()
    rundir = args.rundir or ROOT / "build" / "runs" / f"{deck.stem}-{args.corner}"
    return run(deck, Environment(args.corner, rundir, cell_list(args.cells), drawn=args.extracted))


if __name__ == "__main__":
    sys.exit(main())
