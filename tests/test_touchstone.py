import re
import sys

import numpy as np
import pytest
import skrf

from conftest import ROOT
from model.channel import CHANNEL_LENGTHS_M, SeriesStage, ShuntStage, named_channel, s21
from model import channel

sys.path.insert(0, str(ROOT / "lane"))
import make_touchstone  # noqa: E402


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channels")
    return {name: make_touchstone.write(name, folder / f"{name}.s4p") for name in CHANNEL_LENGTHS_M}


@pytest.mark.parametrize("name", sorted(CHANNEL_LENGTHS_M))
def test_differential_s21_matches_the_model(written, name):
    expected = complex(s21(named_channel(name), 1e9))
    found = make_touchstone.differential_s21(written[name], 1e9)
    assert abs(found - expected) < 1e-4 * abs(expected)


def test_long_channel_loses_more(written):
    spec = make_touchstone.differential_s21(written["spec"], 1e9)
    long = make_touchstone.differential_s21(written["long"], 1e9)
    assert abs(long) < 0.5 * abs(spec)


def test_port_order_in_the_file(written):
    network = skrf.Network(str(written["spec"]))
    expected = complex(s21(named_channel("spec"), 1e9))
    index = int(np.argmin(abs(network.f - 1e9)))
    # legs 1-3 and 2-4, nothing from one leg into the other
    assert network.s[index, 2, 0] == pytest.approx(expected, rel=1e-4)
    assert network.s[index, 3, 1] == pytest.approx(expected, rel=1e-4)
    assert abs(network.s[index, 1, 0]) == 0 and abs(network.s[index, 3, 0]) == 0
    assert np.allclose(network.s[index], network.s[index].T)


def test_swapped_ports_are_seen(written, tmp_path):
    network = skrf.Network(str(written["spec"]))
    network.renumber([1, 2], [2, 1])
    network.write_touchstone(filename="swapped", dir=str(tmp_path))
    found = make_touchstone.differential_s21(tmp_path / "swapped.s4p", 1e9)
    assert abs(found) < 0.1 * abs(s21(named_channel("spec"), 1e9))


def test_leg_known_answer(monkeypatch):
    # 50 ohm in series, then 50 ohm to ground through a capacitor that is a short at 1 GHz:
    # 75 ohm looking in, 33 ohm looking back
    stages = [SeriesStage(50.0, 0.0), ShuntStage(0.0, ((50.0, 1.0),))]
    monkeypatch.setattr(channel, "ladder", lambda params: stages)
    reflection_in, transmission, reflection_out = make_touchstone.leg_parameters(None, np.array([1e9]))
    assert reflection_in[0] == pytest.approx(0.2, abs=1e-6)
    assert reflection_out[0] == pytest.approx(-0.2, abs=1e-6)
    assert transmission[0] == pytest.approx(0.4, abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(make_touchstone.ChannelFileError, match="no Touchstone"):
        make_touchstone.differential_s21(tmp_path / "spec.s4p", 1e9)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("# Hz S RI R 50.0", "# Hz S XX R 50.0"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("1000000000 ")
                           and not line.startswith("1000000000.0")),
    lambda text: text[: len(text) // 3 + 7],
    lambda text: "not a touchstone file\n",
    lambda text: text + "10010000000.0 0.5 0.0\n",
    lambda text: re.sub(r"^(1000000000\.0) \S+", r"\1 nan", text, flags=re.M),
])
def test_garbled_file_fails(written, tmp_path, damage):
    path = tmp_path / "spec.s4p"
    path.write_text(damage(written["spec"].read_text(encoding="ISO-8859-1")), encoding="ISO-8859-1")
    with pytest.raises(make_touchstone.ChannelFileError):
        make_touchstone.differential_s21(path, 1e9)


def test_two_port_file_fails(tmp_path):
    line = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 2e9], unit="Hz"), s=np.zeros((2, 2, 2)), z0=50)
    line.write_touchstone(filename="line", dir=str(tmp_path))
    path = tmp_path / "line.s4p"
    (tmp_path / "line.s2p").rename(path)
    with pytest.raises(make_touchstone.ChannelFileError):
        make_touchstone.differential_s21(path, 1e9)


def test_output_must_be_a_four_port_name(tmp_path):
    with pytest.raises(make_touchstone.ChannelFileError):
        make_touchstone.write("spec", tmp_path / "spec.s2p")
