import numpy as np
import pytest

from benches.ref_loss_measure import MeasureError, detector_edges, edges_after, frequency, replay

# ten reference edges 20 ns apart, fdiv at 50 MHz 10 ns behind them and running on
REFERENCE = np.arange(10) * 20e-9 + 1e-9
FEEDBACK = np.arange(80) * 20e-9 + 11e-9


def test_park_and_loss_three_sync_edges_after_the_counts():
    park, loss = replay(REFERENCE, FEEDBACK, 16, 48)
    assert edges_after(FEEDBACK, REFERENCE[-1], park) == 19
    assert edges_after(FEEDBACK, REFERENCE[-1], loss) == 51


def test_counts_follow_the_parameters():
    park, loss = replay(REFERENCE, FEEDBACK, 8, 24)
    assert edges_after(FEEDBACK, REFERENCE[-1], park) == 11
    assert edges_after(FEEDBACK, REFERENCE[-1], loss) == 27


@pytest.mark.parametrize("fdiv_hz", [210e6, 25e6, 11.8e6])
def test_no_park_while_the_reference_runs(fdiv_hz):
    reference = np.arange(2000) * 20e-9
    feedback = np.arange(int(39e-6 * fdiv_hz)) / fdiv_hz + 0.3e-9
    assert replay(reference, feedback, 16, 48) == (None, None)


def test_edges_that_end_early_give_no_loss():
    park, loss = replay(REFERENCE, FEEDBACK[:40], 16, 48)
    assert park is not None and loss is None


@pytest.mark.parametrize("reference, feedback", [
    ([], FEEDBACK),
    (REFERENCE, FEEDBACK[:1]),
    (REFERENCE[::-1], FEEDBACK),
    (REFERENCE, np.where(np.arange(80) == 5, np.nan, FEEDBACK)),
    (REFERENCE.reshape(2, 5), FEEDBACK),
])
def test_garbled_edges_refused(reference, feedback):
    with pytest.raises(MeasureError):
        replay(reference, feedback, 16, 48)


@pytest.mark.parametrize("park, loss", [(48, 16), (0, 48), (16, 16)])
def test_counts_out_of_order_refused(park, loss):
    with pytest.raises(MeasureError):
        replay(REFERENCE, FEEDBACK, park, loss)


def test_detector_edges_from_the_rtl(tmp_path):
    assert detector_edges() == (16, 48)
    (tmp_path / "pll_ref_loss.sv").write_text(
        "module pll_ref_loss #(\n    parameter int PARK_EDGES = 12,\n    parameter int LOSS_EDGES = 40\n) (input logic a);\nendmodule\n")
    assert detector_edges(tmp_path) == (12, 40)


@pytest.mark.parametrize("text", [
    None,
    "module pll_ref_loss #(\n    parameter int LOSS_EDGES = 40\n) (input logic a);\nendmodule\n",
    "module pll_ref_loss #(\n    parameter int PARK_EDGES = 40,\n    parameter int LOSS_EDGES = 12\n) (input logic a);\nendmodule\n",
])
def test_detector_edges_refused(tmp_path, text):
    if text is not None:
        (tmp_path / "pll_ref_loss.sv").write_text(text)
    with pytest.raises(MeasureError):
        detector_edges(tmp_path)


def test_edges_after_a_time():
    assert edges_after(FEEDBACK, 100e-9, 5) == 1
    assert edges_after(FEEDBACK, 100e-9, 14) == 10
    with pytest.raises(MeasureError):
        edges_after(FEEDBACK, 100e-9, 3)
    with pytest.raises(MeasureError):
        edges_after(FEEDBACK, 100e-9, 80)


def test_frequency_of_edges():
    edges = np.arange(50) * 2.5e-9
    assert frequency(edges, 10e-9, 100e-9) == pytest.approx(400e6)
    with pytest.raises(MeasureError):
        frequency(edges, 10e-9, 11e-9)
    with pytest.raises(MeasureError):
        frequency([1e-9], 0, 1)


def test_stopped_reference_ends_low_after_its_last_cycle():
    from benches.loop import reference_source

    line = reference_source(1.8, 5e-9, 50e-9)
    values = [float(value) for value in line[line.index("(") + 1:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rises = times[1:][(levels[:-1] == 0) & (levels[1:] > 0)]
    assert rises == pytest.approx([5.1e-9, 25.1e-9, 45.1e-9])
    assert levels[-1] == 0 and times[-1] == pytest.approx(55.1e-9)
    assert "pulse(0 1.8 5e-09" in reference_source(1.8, 5e-9)
