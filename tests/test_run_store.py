import pytest

from benches import run_store
from benches import simulation as sim

CELLS = """* cells
.subckt inverter a y vdd vss
r1 a y 1k
.ends
.subckt buffer a y vdd vss
xone a mid vdd vss inverter
xtwo mid y vdd vss inverter
.ends
"""

EXTRA = """.subckt counter clk q vdd vss
r1 clk q 2k
.ends
"""


def deck(folder, name, resistance="1k", title="one"):
    return f"""* {title}
.include "{folder / 'header.spice'}"
.include "{folder / 'cells.spice'}"
vin a 0 dc 1
xbuf a y 0 0 buffer
rload y 0 {resistance}
.control
op
wrdata {name}.txt v(y)
.endc
.end
"""


def bench_folder(tmp_path, label, cells=CELLS, temperature=27):
    folder = tmp_path / label
    folder.mkdir()
    (folder / "header.spice").write_text(f".temp {temperature}\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text(cells)
    return folder


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(run_store, "STORE", tmp_path / "runs")
    calls = []

    def simulate(folder, name, minutes):
        calls.append(name)
        (folder / f"{name}.txt").write_text(f"output of {name}\n")
        (folder / f"{name}.log").write_text(f"run {name}\n")
        return f"run {name}\n"

    monkeypatch.setattr(sim, "_simulate", simulate)
    return calls


def test_another_bench_with_more_cells_reuses_the_run(tmp_path, store):
    first = bench_folder(tmp_path, "ring")
    second = bench_folder(tmp_path, "model", cells=CELLS + EXTRA)
    sim.run(deck(first, "tune_mid"), first, "tune_mid")
    log = sim.run(deck(second, "middle", title="another title"), second, "middle")
    assert store == ["tune_mid"]
    assert log == "run middle\n"
    assert (second / "middle.txt").read_text() == "output of tune_mid\n"
    assert (second / "middle.log").read_text() == "run middle\n"
    assert (second / "cpu_runs.csv").read_text() == "middle,0.00\n"
    assert (second / "reused_runs.csv").read_text() == f"middle,{first / 'tune_mid'}\n"


@pytest.mark.parametrize("change", ["value", "reached cell", "header"])
def test_a_changed_input_runs_again(tmp_path, store, change):
    first = bench_folder(tmp_path, "first")
    cells = CELLS.replace("r1 a y 1k", "r1 a y 2k") if change == "reached cell" else CELLS
    second = bench_folder(tmp_path, "second", cells=cells, temperature=105 if change == "header" else 27)
    sim.run(deck(first, "run"), first, "run")
    sim.run(deck(second, "run", resistance="2k" if change == "value" else "1k"), second, "run")
    assert store == ["run", "run"]


def test_a_cell_the_deck_does_not_reach_leaves_the_key(tmp_path):
    first = bench_folder(tmp_path, "first", cells=CELLS + EXTRA)
    second = bench_folder(tmp_path, "second", cells=CELLS + EXTRA.replace("2k", "3k"))
    assert run_store.key(deck(first, "run"), "run", first) == run_store.key(deck(second, "run"), "run", second)
    assert run_store.key(deck(first, "run"), "run", first) != run_store.key(deck(first, "run", "3k"), "run", first)


def test_a_deck_reading_other_files_always_runs(tmp_path, store):
    folder = bench_folder(tmp_path, "bench")
    text = deck(folder, "run").replace("vin a 0 dc 1", "avin %v(a) filesource\n.model filesource filesource (file=\"in.txt\")")
    assert run_store.key(text, "run", folder) is None
    sim.run(text, folder, "run")
    sim.run(text, folder, "run")
    assert store == ["run", "run"]


def test_a_failed_run_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(run_store, "STORE", tmp_path / "runs")
    folder = bench_folder(tmp_path, "bench")
    calls = []

    def failing(folder, name, minutes):
        calls.append(name)
        raise sim.SimulationError(f"{name}: timestep too small")

    monkeypatch.setattr(sim, "_simulate", failing)
    for _ in range(2):
        with pytest.raises(sim.SimulationError):
            sim.run(deck(folder, "run"), folder, "run")
    assert calls == ["run", "run"]


def test_a_kept_run_with_a_missing_output_runs_again(tmp_path, store):
    folder = bench_folder(tmp_path, "bench")
    sim.run(deck(folder, "run"), folder, "run")
    for kept in (run_store.STORE).glob("*/files/*"):
        kept.unlink()
    sim.run(deck(folder, "again"), folder, "again")
    assert store == ["run", "again"]


def test_written_files_leave_out_the_deck_log_and_records():
    before = {"old.txt": (1, 10), "run.sp": (1, 5), "cpu_runs.csv": (1, 3)}
    after = {"old.txt": (1, 10), "changed.txt": (2, 4), "run.sp": (2, 6), "run.log": (2, 1), "cpu_runs.csv": (2, 9),
             "run_bias.txt": (2, 7)}
    after["old.txt"] = (1, 10)
    before["changed.txt"] = (1, 4)
    assert run_store.written(before, after, "run") == ["changed.txt", "run_bias.txt"]


def test_ngspice_run_read_back_matches(tmp_path, monkeypatch):
    monkeypatch.setattr(run_store, "STORE", tmp_path / "runs")
    folder = bench_folder(tmp_path, "bench")
    sim.run(deck(folder, "first"), folder, "first")
    sim.run(deck(folder, "second"), folder, "second")
    assert (folder / "second.txt").read_text() == (folder / "first.txt").read_text()
    assert float((folder / "first.txt").read_text().split()[1]) == pytest.approx(0.5 / 1.5 * 1.0, rel=1e-6)
    assert [line.split(",")[1] for line in (folder / "cpu_runs.csv").read_text().split()][1] == "0.00"


def test_ngspice_is_stopped_at_its_cpu_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(run_store, "STORE", tmp_path / "runs")
    text = """* long transient
vin a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 1p
.tran 1e-15 1e-5 0 1e-15
.control
run
.endc
.end
"""
    with pytest.raises(sim.SimulationError, match="CPU minutes"):
        sim.run(text, tmp_path / "bench", "long", minutes=1 / 60)
    assert not list((tmp_path / "runs").glob("*/log"))
