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
    parameter int SETTLE_CYCLES = 4,
    parameter int COUNT_CYCLES  = 32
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
    # 4 to the kick, 8 + 52, four steps of 4 + 32, 2 to hand over
    assert logic_sequence.hold_release_cycles(write(tmp_path)) == 4 + 60 + 144 + 2
    longer = SEQUENCER.replace("= 52", "= 62")
    assert logic_sequence.hold_release_cycles(write(tmp_path, sequencer=longer)) == 220


@pytest.mark.parametrize("sequencer", [SEQUENCER.replace("= 52", "= SETTLE"), SEQUENCER.replace("SETTLE_CYCLES", "WAIT"),
                                       SEQUENCER.replace("#(", "("), ""])
def test_missing_or_garbled_parameters_fail(tmp_path, sequencer):
    with pytest.raises(SequenceError):
        logic_sequence.hold_release_cycles(write(tmp_path, sequencer=sequencer))


def test_missing_source_fails(tmp_path):
    with pytest.raises(SequenceError):
        logic_sequence.parameters("pll_sequencer", tmp_path)
