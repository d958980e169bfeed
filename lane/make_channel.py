#!/usr/bin/env python3
"""Write the channel ladder for the lane deck from the default parameters."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.channel import ChannelParameters, write_subcircuit  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default=str(ROOT / "build" / "lane" / "channel.spice"),
                        help="netlist to write (default build/lane/channel.spice)")
    arguments = parser.parse_args()

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    write_subcircuit(ChannelParameters(), output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
