import pytest

from benches import model as bench
from benches import model_blocks as blocks
from benches import simulation as sim
from model.trim_table import trim_code


def test_divider_limit_follows_the_process_not_the_corner_name():
    assert bench.divider_limit_hz({"SIGNOFF_PROCESS": "ss", "SIGNOFF_CORNER": "ss_cold"}) == 3.0e9
    assert bench.divider_limit_hz({"SIGNOFF_PROCESS": "ff", "SIGNOFF_CORNER": "ff_hot"}) == 5.0e9
    assert bench.divider_limit_hz({"SIGNOFF_PROCESS": "tt", "SIGNOFF_CORNER": "tt"}) == 4.0e9


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_CORNER": "ss"}, {"SIGNOFF_PROCESS": "nokit"},
                                     {"SIGNOFF_PROCESS": ""}])
def test_divider_limit_without_a_known_process_fails(environ):
    with pytest.raises(sim.SimulationError):
        bench.divider_limit_hz(environ)


ROWS = tuple((100.0 * (8 - band), 100.0 * (8 - band) + 50, 100.0 * (8 - band) + 100) for band in range(8))


class Corner:
    def __init__(self, name="tt", vdd=1.8):
        self.name, self.vdd = name, vdd


def test_every_n_prints_lock_time_alone_for_the_settings_already_run(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setattr(bench.cycle_model, "blocks_from_chain", lambda chain, limit: (chain, limit))
    seen = {}

    def worst(blocks_by_divide, thresholds, search_errors):
        (divide, (chain, limit)), = blocks_by_divide.items()
        seen[divide] = (limit, thresholds, search_errors[divide])
        return divide * 1e-7

    monkeypatch.setattr(bench.lock_time, "worst_lock_time_s", worst)
    monkeypatch.setattr(bench, "TABLES", {"tt": ROWS})
    settings = {divide: blocks.Setting(divide, band, 0.9, 10, divide * 50e6, 2e9)
                for divide, band in zip(bench.EVERY_N, (5, 4, 3, 2, 1))}
    bench.every_n(Corner(), None, None, settings, {divide: divide for divide in settings},
                  {divide: {} for divide in settings}, 40e-12, (1.1e-9, 0.9e-9))

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(printed) == sorted(f"lock_time_n{divide}_us" for divide in bench.EVERY_N)
    assert float(printed["lock_time_n8_us"]) == pytest.approx(0.8)
    assert float(printed["lock_time_n16_us"]) == pytest.approx(1.6)
    # held at 1.8 V on the table's middle points: band 1 at 750 MHz, band 5 at 350 MHz
    assert seen[16] == (4.0e9, (1.1e-9, 0.9e-9), pytest.approx(750 / 800 - 1))
    assert seen[8] == (4.0e9, (1.1e-9, 0.9e-9), pytest.approx(350 / 400 - 1))


def test_settings_take_the_kept_band_not_the_nearest_middle(monkeypatch, capsys):
    # at ss_cold, 1.71 V, band 2's middle (392.9 MHz) is nearest 400 MHz, but at the hold level
    # band 1 is (404.0 against 325.6 MHz), and the logic keeps band 1
    seen = {}

    def operating_point(corner, window, band, target, middle_hz, trim, divide):
        seen[divide] = (band, trim, middle_hz)
        return blocks.Setting(divide, band, 0.95, trim, target, 2e9)

    middles = [(middle * 1e6, 1e-3) for _, middle, _ in bench.TABLES["ss_cold"]]
    monkeypatch.setattr(bench.blocks, "band_middle", lambda corner, band, swing: middles[band])
    monkeypatch.setattr(bench.blocks, "operating_point", operating_point)
    bench.choose_settings(Corner("ss_cold", 1.71), (0.8, 0.95, 1.1))
    assert seen[8] == (1, trim_code(8, 1), middles[1][0])
    assert seen[16] == (0, trim_code(16, 0), middles[0][0])


def test_settings_start_in_the_likeliest_band_and_list_every_band(monkeypatch, capsys):
    # at ff, N = 16 the search keeps band 3 (17.71 counts of 16) in 64 % of calibrations and band 4 (14.33) in 36 %
    seen = {}

    def operating_point(corner, window, band, target, middle_hz, trim, divide):
        seen[divide] = band
        return blocks.Setting(divide, band, 0.95, trim, target, 2e9)

    middles = [(middle * 1e6, 1e-3) for _, middle, _ in bench.TABLES["ff"]]
    monkeypatch.setattr(bench.blocks, "band_middle", lambda corner, band, swing: middles[band])
    monkeypatch.setattr(bench.blocks, "operating_point", operating_point)
    _, settings, odds = bench.choose_settings(Corner("ff", 1.89), (0.8, 0.95, 1.1))
    assert seen == {16: 3, 8: 7} and settings[16].trim == trim_code(16, 3)
    assert list(odds[16]) == [3, 4] and list(odds[8]) == [7]
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["kept_odds_n16_b3_pct"]) == pytest.approx(63.5, abs=1)
    assert float(printed["kept_odds_n16_b4_pct"]) == pytest.approx(36.5, abs=1)
    assert float(printed["kept_odds_n8_b7_pct"]) == 100


def test_search_error_is_the_held_frequency_against_the_target():
    setting = blocks.Setting(16, 0, 1.047, 16, 800e6, 2e9)
    error = bench.search_error(Corner("ss_cold", 1.71), setting)
    assert error == pytest.approx(-0.376, abs=0.001)
    fast = blocks.Setting(8, 7, 0.87, 11, 400e6, 2e9)
    assert bench.search_error(Corner("ff", 1.89), fast) == pytest.approx(0.361, abs=0.001)


def test_a_corner_without_a_tuning_table_fails(monkeypatch):
    monkeypatch.setattr(bench.blocks, "band_middle", lambda corner, band, swing: pytest.fail("ran the ring"))
    with pytest.raises(sim.SimulationError):
        bench.choose_settings(Corner("nokit"), (0.8, 0.95, 1.1))


def test_lock_row_starts_each_n_from_its_kept_band(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    monkeypatch.setattr(bench.cycle_model, "blocks_from_chain", lambda chain, limit: (chain, limit))
    seen = {}

    def worst(blocks_by_divide, thresholds, search_errors):
        (divide, blocks_one), = blocks_by_divide.items()
        seen[divide] = (blocks_one, thresholds, search_errors[divide])
        return 5e-6 if divide == 16 else 6e-6

    monkeypatch.setattr(bench.lock_time, "worst_lock_time_s", worst)
    settings = {16: blocks.Setting(16, 4, 0.9, 7, 800e6, 2e9), 8: blocks.Setting(8, 7, 0.87, 11, 400e6, 2e9)}
    assert bench.lock_row(Corner("ff", 1.89), settings, {16: "n16", 8: "n8"}, (0.83e-9, 0.82e-9)) == {16: 5e-6,
                                                                                                     8: 6e-6}
    assert seen[16][:2] == (("n16", 5.0e9), (0.83e-9, 0.82e-9))
    assert seen[8][:2] == (("n8", 5.0e9), (0.83e-9, 0.82e-9))
    assert seen[8][2] == pytest.approx(0.361, abs=0.001)
    assert seen[16][2] == pytest.approx(-0.104, abs=0.001)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["lockdet_threshold_up_ns"] == "0.830"


def test_settings_run_only_the_middles_of_the_bands_the_logic_can_keep(monkeypatch, capsys):
    # at ff the logic keeps band 3 or 4 at N = 16 and band 7 at N = 8
    runs = []

    def middle(corner, band, swing):
        runs.append(band)
        return 500e6, 1e-3 * (band + 1)

    monkeypatch.setattr(bench.blocks, "band_middle", middle)
    monkeypatch.setattr(bench.blocks, "operating_point",
                        lambda corner, window, band, target, middle_hz, trim, divide:
                        blocks.Setting(divide, band, 0.95, trim, target, 2e9))
    middles, _, _ = bench.choose_settings(Corner("ff", 1.89), (0.8, 0.95, 1.1))
    assert runs == [3, 4, 7]
    assert sorted(middles) == [3, 4, 7]
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(name for name in printed if name.startswith("ceff")) == ["ceff_b3_ff", "ceff_b4_ff", "ceff_b7_ff"]
    # Ceff = I / 4 / (f swing): band 3 at 4 mA, 500 MHz and 0.95 V
    assert float(printed["ceff_b3_ff"]) == pytest.approx(4e-3 / 4 / (500e6 * 0.95) * 1e15, abs=0.1)


def test_middles_add_each_new_band_once(monkeypatch, capsys):
    runs = []
    monkeypatch.setattr(bench.blocks, "band_middle", lambda corner, band, swing: runs.append(band) or (5e8, 1e-3))
    middles = {4: (6e8, 2e-3)}
    bench.measure_middles(Corner(), 0.95, middles, [6, 4, 2, 6])
    bench.measure_middles(Corner(), 0.95, middles, [2])
    assert runs == [2, 6]
    assert middles[4] == (6e8, 2e-3)
    assert capsys.readouterr().out.count("ceff_") == 2
