import dataclasses
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lanemeasure import read_wrdata
from model.channel import (ChannelParameters, ideal_per_length, ideal_s21, insertion_loss_db,
                           ladder_per_length, named_channel, s21, write_subcircuit)

PARAMS = ChannelParameters()
BAND = np.geomspace(PARAMS.fit_low, PARAMS.fit_high, 61)
ROOT = Path(__file__).resolve().parent.parent


def test_loss_at_1ghz():
    assert insertion_loss_db(PARAMS, 1e9) == pytest.approx(14.0, abs=0.3)


def test_skin_ladder_follows_sqrt_f():
    resistance = ladder_per_length(PARAMS, BAND)[0] - PARAMS.dc_resistance
    ideal = ideal_per_length(PARAMS, BAND)[0] - PARAMS.dc_resistance
    assert np.max(np.abs(resistance / ideal - 1)) < 0.03


def test_dielectric_branches_follow_f():
    conductance = ladder_per_length(PARAMS, BAND)[2]
    ideal = ideal_per_length(PARAMS, BAND)[2]
    assert np.max(np.abs(conductance / ideal - 1)) < 0.03


def test_series_inductance_follows_line():
    # The lowest skin cell is still inductive near fit_low, where the delay hardly matters,
    # so we check from 100 MHz up.
    band = BAND[BAND >= 100e6]
    inductance = ladder_per_length(PARAMS, band)[1]
    ideal = ideal_per_length(PARAMS, band)[1]
    assert np.max(np.abs(inductance / ideal - 1)) < 0.01


def test_ladder_follows_line_to_2ghz():
    frequency = np.linspace(10e6, 2e9, 200)
    line = -20 * np.log10(np.abs(ideal_s21(PARAMS, frequency)))
    assert np.max(np.abs(insertion_loss_db(PARAMS, frequency) - line)) < 0.5


def test_netlist_is_plain_rlc(tmp_path):
    path = tmp_path / "channel.spice"
    subprocess.run([sys.executable, str(ROOT / "lane" / "make_channel.py"), str(path)], check=True)
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt channel inp inn outp outn gnd"
    assert lines[-1] == ".ends channel"
    assert {line[0] for line in lines[1:-1]} == {"r", "l", "c"}


# pulse response, ngspice against numpy

DELAY, EDGE, WIDTH = 100e-12, 40e-12, 460e-12
STOP, STEP = 20e-9, 5e-12

DECK = f"""channel pulse response
.include channel.spice
vp sp 0 pulse(0 1 {DELAY} {EDGE} {EDGE} {WIDTH})
vn sn 0 pulse(0 -1 {DELAY} {EDGE} {EDGE} {WIDTH})
rsp sp inp 50
rsn sn inn 50
xchannel inp inn outp outn 0 channel
rlp outp 0 50
rln outn 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran {STEP} {STOP} 0 {STEP}
wrdata pulse.txt v(outp) v(outn)
.endc
.end
"""


def fft_pulse(params, time):
    """Differential output for the deck's source, from an inverse FFT of S21.

    The trapezoid is a rectangle of WIDTH + EDGE convolved with one of EDGE, and a source
    behind 50 ohm into the matched system launches half its voltage, so v_out = S21 Vs / 2.
    """
    step, count = 1e-12, 2**16
    frequency = np.fft.rfftfreq(count, step)
    source = (2.0 * (WIDTH + EDGE) * np.sinc(frequency * (WIDTH + EDGE)) * np.sinc(frequency * EDGE)
              * np.exp(-2j * math.pi * frequency * (DELAY + EDGE + WIDTH / 2)))
    wave = np.fft.irfft(s21(params, frequency) * source / 2, count) / step
    return np.interp(time, np.arange(count) * step, wave)


def test_pulse_matches_s21(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    write_subcircuit(PARAMS, tmp_path / "channel.spice")
    (tmp_path / "pulse.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    data = read_wrdata(tmp_path / "pulse.txt", ["time", "v(outp)", "v(outn)"])
    time = data["time"]
    assert time[-1] == pytest.approx(STOP, rel=1e-6)
    spice = data["v(outp)"] - data["v(outn)"]
    peak = spice.max()

    # Trapezoidal integration at a 5 ps step leaves about 0.4% of the peak, so 2% leaves room
    # without hiding a wrong element, and a factor of 2 in R moves the pulse by half its peak.
    assert np.max(np.abs(spice - fft_pulse(PARAMS, time))) / peak < 0.02
    wrong = dataclasses.replace(PARAMS, dc_resistance=2 * PARAMS.dc_resistance,
                                skin_resistance=2 * PARAMS.skin_resistance)
    assert np.max(np.abs(spice - fft_pulse(wrong, time))) / peak > 0.2


def test_named_channels_differ_only_in_length():
    spec, long = named_channel("spec"), named_channel("long")
    assert spec == ChannelParameters()
    assert long.length > spec.length
    assert dataclasses.replace(long, length=spec.length) == spec
    with pytest.raises(ValueError):
        named_channel("nokit")
