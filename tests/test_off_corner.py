from pathlib import Path

import pytest

from benches import simulation as sim

LIMITS = """
[[corner]]
name = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_hot"
vdd = 1.71
temp = 105
"""


def corner(name, vdd, temp):
    return sim.Corner(name, vdd, temp, Path("header.spice"), Path("cells.spice"), Path("."), "")


def write_config(folder, limits=LIMITS, own=""):
    (folder / "signoff").mkdir()
    (folder / "signoff" / "pll.limits.toml").write_text(limits)
    config = folder / "signoff" / "pll.toml"
    config.write_text(f'include = "signoff/pll.limits.toml"\n{own}')
    return config


def test_corners_come_from_the_included_limits_and_the_configuration(tmp_path):
    own = '\n[[corner]]\nname = "ss_cold"\nvdd = 1.71\ntemp = -40\n'
    stated = sim.stated_corners(write_config(tmp_path, own=own))
    assert stated == {"tt": (1.8, 27.0), "ff_hot": (1.71, 105.0), "ss_cold": (1.71, -40.0)}


def test_the_project_configuration_states_every_corner():
    stated = sim.stated_corners()
    assert stated["ss"] == (1.71, 105.0) and stated["ff"] == (1.89, -40.0)


def test_a_row_at_another_supply_or_temperature_is_off_the_corner():
    stated = {"ff_hot": (1.71, 105.0), "ss": (1.71, 105.0)}
    assert sim.off_corner(corner("ff_hot", 1.89, 105), stated)
    assert sim.off_corner(corner("ss", 1.71, -40), stated)
    assert not sim.off_corner(corner("ff_hot", 1.71, 105), stated)


def test_an_unknown_corner_fails():
    with pytest.raises(sim.SimulationError):
        sim.off_corner(corner("sf", 1.8, 27), {"tt": (1.8, 27.0)})


@pytest.mark.parametrize("limits", ["[[corner]]\nname = \"tt\"\nvdd = \"high\"\ntemp = 27\n",
                                    "[[corner]]\nname = \"tt\"\ntemp = 27\n", "[[corner\n", ""])
def test_a_garbled_or_empty_corner_list_fails(tmp_path, limits):
    with pytest.raises(sim.SimulationError):
        sim.stated_corners(write_config(tmp_path, limits))


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.stated_corners(tmp_path / "signoff" / "pll.toml")
