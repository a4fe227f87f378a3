import pytest

from model import logic_sequence
from model.logic_sequence import SequenceError

SEQUENCER = """module pll_sequencer #(
    parameter int KICK_CYCLES   = 8,
    // a comment, with a comma
    parameter int SETTLE_CYCLES = 52
) (
    input logic clk
);
endmodule
"""

SEARCH = """module pll_band_search #(
    parameter int SETTLE_CYCLES      = 4,
    parameter int FIRST_COUNT_CYCLES = 16,
    parameter int COUNT_CYCLES       = 32
) (
    input logic clk
);
endmodule
"""


def write(folder, sequencer=SEQUENCER, search=SEARCH):
    (folder / "pll_sequencer.sv").write_text(sequencer)
    (folder / "pll_band_search.sv").write_text(search)
    return folder


def test_parameters_read_past_comments(tmp_path):
    assert logic_sequence.parameters("pll_sequencer", write(tmp_path)) == {"KICK_CYCLES": 8, "SETTLE_CYCLES": 52}


def test_hold_release_adds_every_step(tmp_path):
    # 3 to the kick, 8 + 52, the search's done flag, two steps of 4 + 16 and two of 4 + 32, 2 to hand over
    assert logic_sequence.hold_release_cycles(write(tmp_path)) == 3 + 60 + 1 + 40 + 72 + 2
    longer = SEQUENCER.replace("= 52", "= 62")
    assert logic_sequence.hold_release_cycles(write(tmp_path, sequencer=longer)) == 188


@pytest.mark.parametrize("search, cycles", [
    (SEARCH, 112),
    (SEARCH.replace("= 16", "= 24"), 128),
    (SEARCH.replace("= 32", "= 48"), 144),
    (SEARCH.replace("= 4,", "= 8,"), 128),
])
def test_search_counts_short_and_full_steps_apart(tmp_path, search, cycles):
    assert logic_sequence.search_cycles(write(tmp_path, search=search)) == cycles


def test_the_rtl_on_disk_gives_the_bench_figure():
    # the logic bench measures 131 from reset release to hold low
    assert logic_sequence.hold_release_cycles() == 131


@pytest.mark.parametrize("sequencer", [SEQUENCER.replace("= 52", "= SETTLE"), SEQUENCER.replace("SETTLE_CYCLES", "WAIT"),
                                       SEQUENCER.replace("#(", "("), ""])
def test_missing_or_garbled_parameters_fail(tmp_path, sequencer):
    with pytest.raises(SequenceError):
        logic_sequence.hold_release_cycles(write(tmp_path, sequencer=sequencer))


@pytest.mark.parametrize("search", [SEARCH.replace("FIRST_COUNT_CYCLES", "FIRST"), SEARCH.replace("= 16", "= 2 * 8")])
def test_missing_or_garbled_search_parameters_fail(tmp_path, search):
    with pytest.raises(SequenceError):
        logic_sequence.hold_release_cycles(write(tmp_path, search=search))


def test_missing_source_fails(tmp_path):
    with pytest.raises(SequenceError):
        logic_sequence.parameters("pll_sequencer", tmp_path)


# the parameter reader, shared with the start-up bench

def test_parameters_in_either_order_past_block_comments():
    text = """module pll_sequencer #(/* KICK_CYCLES = 99, ( */ parameter int SETTLE_CYCLES = 5, parameter int KICK_CYCLES = 40) (input clk);"""
    assert logic_sequence.parameters_in(text, "pll_sequencer") == {"SETTLE_CYCLES": 5, "KICK_CYCLES": 40}


def test_commented_parameter_ignored():
    commented = SEQUENCER.replace("    parameter int KICK_CYCLES   = 8,\n",
                                  "    // parameter int KICK_CYCLES = 99,\n    parameter int KICK_CYCLES   = 8,\n")
    assert logic_sequence.parameters_in(commented, "pll_sequencer")["KICK_CYCLES"] == 8


@pytest.mark.parametrize("text", [SEQUENCER.replace("pll_sequencer", "pll_band_search"),
                                  SEQUENCER.replace("= 8,", "= 8, parameter int KICK_CYCLES = 9,")])
def test_other_module_or_doubled_parameter_fails(text):
    with pytest.raises(SequenceError):
        logic_sequence.parameters_in(text, "pll_sequencer")


def test_start_up_bench_reads_the_project_sequencer():
    from benches import startup
    kick, settle = startup.logic_cycles()
    assert kick == logic_sequence.parameter("pll_sequencer", "KICK_CYCLES") and settle > 0


def test_start_up_bench_refuses_a_zero_settling(tmp_path, monkeypatch):
    from benches import simulation as sim
    from benches import startup
    write(tmp_path, sequencer=SEQUENCER.replace("= 52", "= 0"))
    monkeypatch.setattr(startup, "SEQUENCER", tmp_path / "pll_sequencer.sv")
    with pytest.raises(sim.SimulationError):
        startup.logic_cycles()


# manual band written

def test_band_write_holds_for_the_settling_alone(tmp_path):
    # 1 to the sequencer, 52 of settling, 2 to hand over
    assert logic_sequence.band_write_hold_release_cycles(False, write(tmp_path)) == 1 + 52 + 2
    longer = SEQUENCER.replace("= 52", "= 62")
    assert logic_sequence.band_write_hold_release_cycles(False, write(tmp_path, sequencer=longer)) == 65


def test_manual_enable_cleared_runs_the_search_as_well(tmp_path):
    assert logic_sequence.band_write_hold_release_cycles(True, write(tmp_path)) == 1 + 52 + 1 + 112 + 2
    shorter = SEARCH.replace("= 32", "= 16")
    assert logic_sequence.band_write_hold_release_cycles(True, write(tmp_path, search=shorter)) == 136


def test_the_rtl_on_disk_gives_the_bench_band_write_figures():
    # the logic bench measures 52 and 121 from the write to hold low
    assert logic_sequence.band_write_hold_release_cycles(False) == 52
    assert logic_sequence.band_write_hold_release_cycles(True) == 121


@pytest.mark.parametrize("sequencer", [SEQUENCER.replace("= 52", "= 50 + 2"), SEQUENCER.replace("SETTLE_CYCLES", "HOLD"),
                                       ""])
def test_missing_or_garbled_settling_fails_a_band_write(tmp_path, sequencer):
    with pytest.raises(SequenceError):
        logic_sequence.band_write_hold_release_cycles(False, write(tmp_path, sequencer=sequencer))


def test_missing_search_fails_a_cleared_enable(tmp_path):
    write(tmp_path)
    (tmp_path / "pll_band_search.sv").unlink()
    assert logic_sequence.band_write_hold_release_cycles(False, tmp_path) == 55
    with pytest.raises(SequenceError):
        logic_sequence.band_write_hold_release_cycles(True, tmp_path)


# power-down

POWER = """module pll_power #(
    // two ring cycles
    parameter int RING_OFF_CYCLES = 2
) (
    input logic clk
);
endmodule
"""


def test_wake_starts_one_cycle_sooner_than_reset(tmp_path):
    # 2 to the kick from the write of enable, then as after reset
    assert logic_sequence.wake_hold_release_cycles(write(tmp_path)) == 2 + 60 + 1 + 40 + 72 + 2
    longer = SEQUENCER.replace("= 8,", "= 18,")
    assert logic_sequence.wake_hold_release_cycles(write(tmp_path, sequencer=longer)) == 187


def test_the_rtl_on_disk_gives_the_bench_wake_figure():
    # the logic bench measures 130 from the write of enable to hold low
    assert logic_sequence.wake_hold_release_cycles() == 130


def test_ring_off_cycles_read_from_the_power_control(tmp_path):
    (tmp_path / "pll_power.sv").write_text(POWER)
    assert logic_sequence.ring_off_cycles(tmp_path) == 2
    (tmp_path / "pll_power.sv").write_text(POWER.replace("= 2", "= 5"))
    assert logic_sequence.ring_off_cycles(tmp_path) == 5


@pytest.mark.parametrize("text", [POWER.replace("RING_OFF_CYCLES", "RING_OFF"), POWER.replace("= 2", "= 1 + 1"), ""])
def test_missing_or_garbled_ring_off_fails(tmp_path, text):
    (tmp_path / "pll_power.sv").write_text(text)
    with pytest.raises(SequenceError):
        logic_sequence.ring_off_cycles(tmp_path)


def test_missing_power_control_fails(tmp_path):
    with pytest.raises(SequenceError):
        logic_sequence.ring_off_cycles(tmp_path)


def test_required_names_every_missing_parameter(tmp_path):
    (tmp_path / "pll_ref_loss.sv").write_text("module pll_ref_loss #(\n    parameter int PARK_EDGES = 16\n) ();\nendmodule\n")
    assert logic_sequence.required("pll_ref_loss", ("PARK_EDGES",), tmp_path)["PARK_EDGES"] == 16
    with pytest.raises(logic_sequence.SequenceError, match="LOSS_EDGES"):
        logic_sequence.required("pll_ref_loss", ("PARK_EDGES", "LOSS_EDGES"), tmp_path)
