import pytest

from benches import model as bench
from benches import model_blocks as blocks
from benches import simulation as sim


def test_divider_limit_follows_the_process_not_the_corner_name():
    assert bench.divider_limit_hz({"SIGNOFF_PROCESS": "ss", "SIGNOFF_CORNER": "ss_cold"}) == 3.0e9
    assert bench.divider_limit_hz({"SIGNOFF_PROCESS": "ff", "SIGNOFF_CORNER": "ff_hot"}) == 5.0e9
    assert bench.divider_limit_hz({"SIGNOFF_PROCESS": "tt", "SIGNOFF_CORNER": "tt"}) == 4.0e9


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_CORNER": "ss"}, {"SIGNOFF_PROCESS": "nokit"},
                                     {"SIGNOFF_PROCESS": ""}])
def test_divider_limit_without_a_known_process_fails(environ):
    with pytest.raises(sim.SimulationError):
        bench.divider_limit_hz(environ)


def test_every_n_prints_lock_time_alone_for_the_settings_already_run(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setattr(bench.cycle_model, "blocks_from_chain", lambda chain, limit: (chain, limit))
    seen = {}

    def worst(blocks_by_divide, search_errors):
        (divide, (chain, limit)), = blocks_by_divide.items()
        seen[divide] = (limit, search_errors[divide])
        return divide * 1e-7

    monkeypatch.setattr(bench.lock_time, "worst_lock_time_s", worst)
    middles = [(1000e6, 0.0), (840e6, 0.0), (600e6, 0.0), (420e6, 0.0)]
    settings = {divide: blocks.Setting(divide, band, 0.9, 10, divide * 50e6, 2e9)
                for divide, band in zip(bench.EVERY_N, (3, 2, 2, 1, 1))}
    bench.every_n(None, None, middles, settings, {divide: divide for divide in settings},
                  {divide: {} for divide in settings}, 40e-12)

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(printed) == sorted(f"lock_time_n{divide}_us" for divide in bench.EVERY_N)
    assert float(printed["lock_time_n8_us"]) == pytest.approx(0.8)
    assert float(printed["lock_time_n16_us"]) == pytest.approx(1.6)
    assert seen[16] == (4.0e9, pytest.approx(840 / 800 - 1))
    assert seen[8] == (4.0e9, pytest.approx(420 / 400 - 1))
