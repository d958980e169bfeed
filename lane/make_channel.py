#!/usr/bin/env python3
"""Write one of the lane's channel ladders for the lane deck."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.channel import CHANNEL_LENGTHS_M, named_channel, write_subcircuit  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default=str(ROOT / "build" / "lane" / "channel.spice"),
                        help="netlist to write (default build/lane/channel.spice)")
    parser.add_argument("--channel", choices=sorted(CHANNEL_LENGTHS_M), default="spec",
                        help="the specification's channel (default) or the long-reach one")
    arguments = parser.parse_args()

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    write_subcircuit(named_channel(arguments.channel), output)
    print(f"wrote {output} ({arguments.channel}, {CHANNEL_LENGTHS_M[arguments.channel]:g} m)")


if __name__ == "__main__":
    main()
