#!/usr/bin/env python3
"""Write one of the lane's channels as a 4-port Touchstone file, from the same ladder as the lane deck.

Ports, each 50 ohm single-ended:

    port 1  inp (near end, leg p)      port 3  outp (far end, leg p)
    port 2  inn (near end, leg n)      port 4  outn (far end, leg n)

so the legs run 1 to 3 and 2 to 4, and ports 1 and 2 form the differential input. This is the order
scikit-rf's se2gmm(p=2) takes. Each leg is the model's odd-mode line, and the legs are uncoupled.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.channel import CHANNEL_LENGTHS_M, cascade, named_channel  # noqa: E402

PORT_OHM = 50.0
FREQUENCY_STEP = 10e6
FREQUENCY_POINTS = 1000     # 10 MHz to 10 GHz, the front response's span


class ChannelFileError(ValueError):
    pass


def leg_parameters(params, frequency, port_ohm=PORT_OHM):
    """(S11, S21, S22) of one leg between port_ohm ports, from the ladder's ABCD cascade.

    The ladder holds R, L and C alone, so it is reciprocal and S12 equals S21.
    """
    (a, b, c, d), log_scale = cascade(params, frequency, port_ohm, port_ohm)
    denominator = a + b / port_ohm + c * port_ohm + d
    reflection_in = (a + b / port_ohm - c * port_ohm - d) / denominator
    reflection_out = (-a + b / port_ohm - c * port_ohm + d) / denominator
    transmission = 2 / denominator * np.exp(-log_scale)
    return reflection_in, transmission, reflection_out


def four_port(params, frequency):
    """S matrices (frequency, 4, 4) of the uncoupled pair in the port order above."""
    reflection_in, transmission, reflection_out = leg_parameters(params, frequency)
    matrix = np.zeros((len(frequency), 4, 4), dtype=complex)
    for near, far in ((0, 2), (1, 3)):
        matrix[:, near, near] = reflection_in
        matrix[:, far, far] = reflection_out
        matrix[:, far, near] = matrix[:, near, far] = transmission
    return matrix


def write(name, output):
    output = Path(output)
    if output.suffix != ".s4p":
        raise ChannelFileError(f"a 4-port Touchstone file must end in .s4p, not {output.name}")
    params = named_channel(name)
    frequency = FREQUENCY_STEP * np.arange(1, FREQUENCY_POINTS + 1)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                           s=four_port(params, frequency), z0=PORT_OHM, name=name)
    network.comments = (f"channel {name}, {params.length:g} m, written by lane/make_touchstone.py\n"
                        "ports: 1 inp, 2 inn, 3 outp, 4 outn (legs 1-3 and 2-4, uncoupled)")
    output.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(filename=output.stem, dir=str(output.parent))
    return output


def differential_s21(path, frequency):
    """Differential S21 of a 4-port file in the port order above, at a frequency on its grid."""
    path = Path(path)
    if not path.is_file():
        raise ChannelFileError(f"no Touchstone file {path}")
    try:
        network = skrf.Network(str(path))
    except Exception as failure:  # scikit-rf raises many kinds on a damaged file
        raise ChannelFileError(f"{path.name} is not a readable Touchstone file: {failure}") from None
    if network.nports != 4:
        raise ChannelFileError(f"{path.name} has {network.nports} ports, not 4")
    if not np.all(np.isfinite(network.s)):
        raise ChannelFileError(f"{path.name} holds non-finite S-parameters")
    points = network.frequency.f
    index = int(np.argmin(np.abs(points - frequency)))
    if not math.isclose(points[index], frequency, rel_tol=1e-9):
        raise ChannelFileError(f"{path.name} has no point at {frequency:g} Hz")
    mixed = network.copy()
    mixed.se2gmm(p=2)
    return complex(mixed.s[index, 1, 0])


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("output", help="file to write, ending in .s4p")
    parser.add_argument("--channel", choices=sorted(CHANNEL_LENGTHS_M), default="spec",
                        help="the specification's channel (default) or the long-reach one")
    arguments = parser.parse_args()
    try:
        output = write(arguments.channel, arguments.output)
    except ChannelFileError as failure:
        print(f"make_touchstone: {failure}", file=sys.stderr)
        return 1
    print(f"wrote {output} ({arguments.channel}, {CHANNEL_LENGTHS_M[arguments.channel]:g} m)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
