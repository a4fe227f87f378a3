"""Build the logic for Icarus, run the cocotb tests and print the bench's figures."""

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tb"), str(ROOT)]

import results  # noqa: E402

BUILD = ROOT / "build" / "logic"
TOP = "pll_ctrl"
TESTS = [
    "test_slow_corner_locks",
    "test_fast_corner_locks",
    "test_search_keeps_nearer_band",
    "test_fastest_band_too_slow",
    "test_manual_band",
    "test_dead_ring",
    "test_held_off_never_locks",
    "test_loss_of_lock",
    "test_divide_write_restarts",
    "test_reset_with_unknown_inputs",
    "test_registers",
    "test_recalibrate_bit",
    "test_reference_loss",
    "test_reference_loss_slowing_ring",
    "test_bypass_then_power_down",
    "test_power_down_then_bypass",
] + [f"test_power_down_and_wake/divide={divide}" for divide in (16, 8, 10, 12, 14)] \
  + [f"test_{ring}_locks/divide={divide}" for ring in ("ss_cold", "ff_hot", "tt", "ss_27c", "ff_105c")
     for divide in (16, 8, 10, 12, 14)] \
  + [f"test_drift/process={process}/warming={warming}/divide={divide}" for process in ("tt", "ss")
     for warming in (True, False) for divide in (16, 8, 10, 12, 14)]

# Known failures still run and print their figures, but stay out of failed_tests.
LISTED_MISSES = {}


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic bench: {tool} is not installed")
            return 1
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        print("logic bench: cocotb is not installed")
        return 1

    BUILD.mkdir(parents=True, exist_ok=True)
    results_xml = BUILD / "results.xml"
    figures = BUILD / "figures.json"
    for stale in (results_xml, figures):
        stale.unlink(missing_ok=True)

    # a crash leaves the results file missing or short, which the report turns into a failure
    runner = get_runner("icarus")
    try:
        runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), includes=[ROOT / "rtl"],
                     hdl_toplevel=TOP, build_dir=BUILD, timescale=("1ps", "1ps"), always=True,
                     log_file=BUILD / "build.log")
        runner.test(hdl_toplevel=TOP, test_module="test_pll_ctrl", build_dir=BUILD, test_dir=BUILD,
                    results_xml=str(results_xml), extra_env={"LOGIC_FIGURES": str(figures)}, seed=1,
                    log_file=BUILD / "sim.log")
    except (RuntimeError, SystemExit) as error:
        print(f"logic bench: simulation stopped ({error}), see {BUILD}")

    return results.report(results_xml, figures, TESTS, LISTED_MISSES)


if __name__ == "__main__":
    sys.exit(main())
