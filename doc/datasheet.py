"""Writes doc/datasheet.md from a sign-off build folder, the sweeps' results and the design's sources."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.ring_measure import MeasurementError, band_figures  # noqa: E402

CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot")
PROCESSES = ("tt", "ss", "ff")
EVERY_N = (8, 10, 12, 14, 16)
GENERATOR = "doc/datasheet.py"
DRAWN_CONFIGS = ("signoff/pll_ring.toml", "signoff/pll_bias.toml", "signoff/pll_outbuf.toml")
PNG_LIMIT = 100_000

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
WHERE = re.compile(r"(\w+)(?: sample (\d+))?(?: temp=(-?[\d.]+) vdd=([\d.]+))?")


class DatasheetError(Exception):
    pass


def fail(message):
    raise DatasheetError(message)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: missing")
    return path.read_text()


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not a finite number")
    return value


def even_n(text):
    value = int(text)
    if value % 2 or not 8 <= value <= 16:
        raise ValueError(f"N = {value} is not even from 8 to 16")
    return value


def code(limit):
    def convert(text):
        value = int(text)
        if not 0 <= value <= limit:
            raise ValueError(f"{value} is outside 0 to {limit}")
        return value
    return convert


def one_of(*words):
    def convert(text):
        if text not in words:
            raise ValueError(f"{text!r} is not one of {', '.join(words)}")
        return text
    return convert


def text_field(text):
    if not text.strip():
        raise ValueError("empty")
    return text.strip()


def read_csv(path, columns, empty=False):
    """Rows of a CSV file as dicts, each field through its converter; one leading # line is allowed."""
    lines = read_text(path).splitlines()
    first = 1
    if lines and lines[0].startswith("#"):
        lines, first = lines[1:], 2
    if not lines or [name.strip() for name in lines[0].split(",")] != list(columns):
        fail(f"{path}: the header must be {','.join(columns)}")
    rows = []
    for number_, fields in enumerate(csv.reader(lines[1:]), start=first + 1):
        if len(fields) != len(columns):
            fail(f"{path}:{number_}: {len(fields)} fields where {len(columns)} are expected")
        row = {}
        for (name, convert), field in zip(columns.items(), fields):
            try:
                row[name] = convert(field.strip())
            except ValueError as error:
                fail(f"{path}:{number_}: {name}: {error}")
        rows.append(row)
    if not rows and not empty:
        fail(f"{path}: no data")
    return rows


def read_figures(path):
    """The `name = number` lines of a bench's command.log; other lines are free text."""
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", read_text(path), re.M):
        try:
            figures[name] = number(value)
        except ValueError:
            fail(f"{path}: {name} = {value} is not a number")
    return figures


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        fail(f"{path}: {error}")


def value_text(value):
    return f"{value:.5g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    fail(f"row {row['name']} has no limit")


def margin(row, value):
    bars = [(1, row.get("min")), (-1, row.get("max"))]
    return min(sign * (value - bar) for sign, bar in bars if bar is not None)


# configuration

def load_config(root, path):
    config = tomllib.loads(read_text(root / path))
    limits = tomllib.loads(read_text(root / config["include"])) if "include" in config else {}
    rows = limits.get("spec", []) + config.get("spec", [])
    corners = limits.get("corner", []) + config.get("corner", [])
    if not rows or not corners:
        fail(f"{path}: no [[spec]] rows or no [[corner]] entries")
    names = [corner["name"] for corner in corners]
    if sorted(names) != sorted(CORNERS):
        fail(f"{path}: corners {', '.join(names)}, where the datasheet tabulates {', '.join(CORNERS)}")
    corners = sorted(corners, key=lambda corner: CORNERS.index(corner["name"]))
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    library = config.get("library", {})
    layouts = {name: library.get("layout", "") for name in library.get("cells", [])}
    layouts |= {cell["name"]: cell.get("layout", layouts.get(cell["name"], library.get("layout", "")))
                for cell in config.get("cell", [])}
    drawn = {name: layout.format(cell=name) for name, layout in layouts.items() if layout}
    return {"name": config.get("name", Path(path).stem), "rows": rows, "corners": corners, "benches": benches,
            "drawn": drawn}


# sign-off results

def read_table(path):
    lines = read_text(path).splitlines()
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != TABLE_HEADER:
        fail(f"{path}: not a sign-off table")
    rows = []
    for number_, line in enumerate(lines[2:], start=3):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if len(cells) != len(TABLE_HEADER) or not STATUS.fullmatch(cells[-1]):
            fail(f"{path}:{number_}: unparsed line {line!r}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def status_of(text):
    word, _, stretch = STATUS.fullmatch(text).groups()
    return word + (" (stretch)" if stretch else "")


def where_of(text):
    """Corner, mismatch sample and, for a row run at conditions of its own, its temperature and supply."""
    match = WHERE.fullmatch(text)
    if not match:
        fail(f"values.csv: {text!r} is not a corner, a sample or a corner at stated conditions")
    corner, sample, temp, vdd = match.groups()
    conditions = (float(temp), float(vdd)) if temp else None
    return corner, int(sample) if sample else None, conditions


def spec_items(report, report_path):
    spec = report.get("checks", {}).get("spec")
    if not spec or not isinstance(spec.get("items"), list):
        fail(f"{report_path}: no spec check with items")
    items = {}
    for item in spec["items"]:
        if not {"name", "status", "text"} <= item.keys():
            fail(f"{report_path}: a spec item without its name, status or text")
        items[item["name"]] = item
    return items


def judgement(row, status, items, report_path):
    """signoff's own item for a binding row, checked against the table's status, and its pending reason.

    A row whose blocks are not all drawn gets two items in an analog configuration: ROW, open for the
    missing layout, and ROW/schematic, which holds the row's own verdict.
    """
    if row.get("stretch"):
        return None, None
    name = row["name"]
    if name not in items:
        fail(f"{report_path}: no spec item for row {name}")
    judged = items.get(f"{name}/schematic", items[name])
    if (judged["status"] == "pass") != status.startswith("met"):
        fail(f"{report_path}: row {name} is {judged['status']} where table.md reads {status}")
    reasons = [item["pending"] for item in (items[name], judged) if item.get("pending")]
    return judged, reasons[0] if reasons else None


def read_results(spec_folder, config, report, report_path):
    """Each row of the configuration with its table line, its values and signoff's item for it."""
    items = spec_items(report, report_path)
    table = read_table(spec_folder / "table.md")
    rows = config["rows"]
    if len(table) != len(rows):
        fail(f"{spec_folder / 'table.md'}: {len(table)} rows where the configuration has {len(rows)}")
    names = {row["name"] for row in rows}
    values = read_csv(spec_folder / "values.csv", {
        "row": one_of(*names), "where": text_field, "value": number, "unit": str,
        "netlist": one_of("schematic", "configured", "layout")}, empty=True)
    corners = {corner["name"] for corner in config["corners"]}
    results = []
    for row, line in zip(rows, table):
        about = row.get("about", row["name"])
        if line["Row"] != about:
            fail(f"table.md row {line['Row']!r} does not match the configuration's {row['name']}")
        found = [entry for entry in values if entry["row"] == row["name"]]
        for entry in found:
            corner = where_of(entry["where"])[0]
            if corner not in corners:
                fail(f"values.csv: {row['name']} at unknown corner {entry['where']!r}")
            if entry["unit"] != row.get("unit", ""):
                fail(f"values.csv: {row['name']} in {entry['unit']!r}, the row's unit is {row.get('unit', '')!r}")
        status = status_of(line["Status"])
        if (status == "not measured") != (not found):
            fail(f"{spec_folder}: row {row['name']} is {status} with {len(found)} values")
        if found and not any(entry["where"] == line["Where"] and value_text(entry["value"]) == line["Worst"]
                             for entry in found):
            fail(f"{spec_folder}: row {row['name']} is worst at {line['Where']} in table.md with "
                 f"{line['Worst']}, which values.csv does not hold")
        item, pending = judgement(row, status, items, report_path)
        results.append({"row": row, "values": found, "status": status, "line": line, "item": item,
                        "pending": pending})
    return results


def extracted_cells(netlists, drawn):
    """The drawn cells that the run simulated from their extraction, judged by the netlist it used."""
    found = []
    for cell in drawn:
        path = netlists / f"{cell}.spice"
        if path.is_file():
            if "extracted" not in path.read_text().split("\n", 1)[0]:
                fail(f"{path}: a drawn cell's netlist that does not say it was extracted")
            found.append(cell)
        elif not (netlists / f"{cell}.schematic.spice").is_file():
            fail(f"{netlists}: no netlist of {cell}")
    return found


def source_of(row, config, extracted):
    bench = row["figure"].split(".")[0]
    if bench == "logic":
        return "RTL in Icarus"
    if bench == "flow":
        return "OpenROAD flow"
    if bench not in config["benches"]:
        fail(f"row {row['name']} reads bench {bench}, which the configuration does not have")
    cells = config["benches"][bench].get("cell", [])
    drawn = [cell for cell in cells if cell in extracted]
    netlist = f"extracted {', '.join(drawn)}" if drawn else "schematics only"
    if bench in ("model", "model_loop"):
        return f"model fitted to block runs ({netlist})"
    if "model against" in row.get("about", ""):
        return f"model against the loop bench ({netlist})"
    return f"{bench} bench, transistors ({netlist})"


def short_about(row):
    about = re.sub(r"\s*\([^()]*\)$", "", row.get("about", row["name"]))
    condition = ROW_CONDITIONS.get(row["name"])
    return f"{about}, {condition}" if condition else about


def unit_text(unit):
    return "µs" if unit == "us" else unit


def judged_corners(row):
    if row.get("corners"):
        return row["corners"]
    return ["tt"] if row.get("samples") else list(CORNERS)


def cell_text(result, corner):
    row, found = result["row"], result["values"]
    here = [entry for entry in found if where_of(entry["where"])[0] == corner]
    if not found:
        return ""
    if corner not in judged_corners(row):
        return "–"
    if not here:
        fail(f"{row['name']} has no value at {corner}")
    if len(here) == 1:
        return value_text(here[0]["value"])
    worst = min(here, key=lambda entry: margin(row, entry["value"]))
    _, sample, conditions = where_of(worst["where"])
    if conditions:
        temp, vdd = conditions
        return f"{value_text(worst['value'])} (at {vdd:g} V, {temp:g} °C, worst of {len(here)})"
    return f"{value_text(worst['value'])} (sample {sample}, worst of {len(here)})"


# design sources

def bus(ports):
    """Numbered ports (band0 band1 band2) as buses (band[2:0]), in first-seen order."""
    grouped = {}
    for port in ports:
        match = re.fullmatch(r"([a-z_]+?)(\d+)", port)
        name, index = (match.group(1), int(match.group(2))) if match else (port, None)
        grouped.setdefault(name, []).append(index)
    names = []
    for name, indices in grouped.items():
        if indices == [None]:
            names.append(name)
        elif sorted(indices) == list(range(len(indices))):
            names.append(f"{name}[{len(indices) - 1}:0]")
        else:
            fail(f"ports of {name} are not numbered from 0: {indices}")
    return names


def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", read_text(path))
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not match:
        fail(f"{path}: no .subckt {name}")
    return bus(match.group(1).split())


def module_ports(path):
    text = read_text(path)
    header = re.search(r"module\s+\w+\s*(?:#\s*\(.*?\)\s*)?\((.*?)\);", text, re.S)
    if not header:
        fail(f"{path}: no module header")
    ports = re.findall(r"^\s*(input|output|inout)\s+logic\s*(\[[^\]]+\])?\s*(\w+)", header.group(1), re.M)
    if not ports:
        fail(f"{path}: no ports")
    return [(direction, name + (width or "")) for direction, width, name in ports]


def literal(text):
    text = text.strip()
    if re.fullmatch(r"'[01]", text):
        return int(text[1])
    match = re.fullmatch(r"\d*'([bdh])([0-9a-fA-F_]+)", text)
    if not match:
        return None
    return int(match.group(2).replace("_", ""), {"b": 2, "d": 10, "h": 16}[match.group(1)])


def register_map(path):
    """Registers, fields with their bits, and reset values, read from the register block's RTL."""
    text = read_text(path)
    widths = {}
    for dims, name in re.findall(r"^\s*(?:input|output)?\s*logic\s*((?:\[[^\]]+\]\s*)*)(\w+)", text, re.M):
        last = re.findall(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*$", dims.strip())
        widths[name] = int(last[0][0]) - int(last[0][1]) + 1 if last else 1
    words = {name: literal(value) for name, value in
             re.findall(r"localparam\s+logic\s*\[[^\]]+\]\s*(\w+)\s*=\s*([^;]+);", text)}
    entries = re.search(r"localparam\s+int\s+ENTRIES\s*=\s*(\d+);", text)
    resets = {}
    block = re.search(r"if \(!rst_n\) begin(.*?)end else", text, re.S)
    if not block or not entries:
        fail(f"{path}: no reset block or no ENTRIES")
    for name, value in re.findall(r"(\w+)\s*<=\s*([^;]+);", block.group(1)):
        resets[name] = literal(value)
    mux = re.search(r"case \(word\)(.*?)endcase", text, re.S)
    if not mux:
        fail(f"{path}: no read mux")
    registers = []
    for label, fields in re.findall(r"(\w+):\s*(?:if \(\w+\)\s*)?read_data\s*=\s*\{(.*?)\};", mux.group(1), re.S):
        name = "TABLE" if label == "default" else label
        if name not in words:
            fail(f"{path}: read mux entry {label} has no address")
        bit, parsed = 0, []
        for item in reversed([item.strip() for item in fields.split(",")]):
            width = re.fullmatch(r"(\d+)'b0", item)
            if width:
                bit += int(width.group(1))
                continue
            signal = item.split("[")[0]
            if signal not in widths:
                fail(f"{path}: no width for {item}")
            high = bit + widths[signal] - 1
            parsed.append({"signal": item, "bits": f"[{high}:{bit}]" if high > bit else f"[{bit}]",
                           "reset": resets.get(signal)})
            bit = high + 1
        if bit != 32:
            fail(f"{path}: register {name} reads {bit} bits, not 32")
        registers.append({"name": name, "address": words[name] * 4, "fields": parsed})
    return registers, int(entries.group(1))


def states(path):
    found = re.findall(r"^\s*(\w+)\s*=\s*3'd(\d)", read_text(path), re.M)
    if not found:
        fail(f"{path}: no state encoding")
    return [(int(value), name) for name, value in found]


# The ring bench reads supply pushing in one band per target; a manual band may lock where it is higher.
PUSHING_NEAR_FAST_END = ("Near the window's fast end at ss and ff_hot the ring's supply pushing exceeds the "
                         "specification's 0.2 %/%. The supply_pushing row holds at the lock points of the band "
                         "search, not for a manual band that locks near that end.")

# Words that a row's requirement needs beside the specification's own, where its bench reads it
ROW_CONDITIONS = {
    "supply_pushing": "in the band that reaches the target nearest the middle of the control window",
}

# descriptions of what the sources declare; a port or field missing here fails the generator
ANALOG_PORTS = {
    "ref_pfd": ("input", "Reference clock at the PFD, 50 MHz, from the reference buffer"),
    "rst": ("input", "Holds the PFD's UP and DN off (the logic's pfd_rst)"),
    "kick": ("input", "Start-up pulse that lifts the bias generator out of its zero-current state"),
    "hold": ("input", "Ties vctrl to the mid-window hold level during the band search"),
    "pd": ("input", "Power-down: every bias and tail off, vctrl at VDD, clk_div and the ring's side of clk_out low"),
    "bypass": ("input", "Puts the reference on clk_out through the glitch-free switch"),
    "ring_on": ("input", "Lets the switch put the ring's clock on clk_out (the logic raises it at lock)"),
    "ring_stop": ("input", "Clears the switch's ring-side flops while the ring is known to be stopped"),
    "band[2:0]": ("input", "Ring band, 0 is the fastest"),
    "trim[4:0]": ("input", "Integral-pump trim code"),
    "load[2:0]": ("input", "Divider counter load, N/2 - 1"),
    "clear": ("input", "Clears the lock detector's latch, once a reference cycle (the logic's lockdet_clear)"),
    "phase_error": ("output", "Set by an UP or DN pulse longer than about 1 ns"),
    "clk_out": ("output", "Output clock, 400 to 800 MHz, rated for 100 fF"),
    "fdiv": ("output", "Divided clock, clk_out / N, to the PFD and the logic"),
    "vctrl": ("analog", "Control voltage on C1, {sw_min:g} to {sw_max:g} V below VDD in lock. For probing only. "
                        + PUSHING_NEAR_FAST_END),
    "vdd": ("supply", "1.8 V supply"),
    "vss": ("supply", "Ground"),
}

LOGIC_PORTS = {
    "clk_ref": "Reference clock, 50 MHz",
    "rst_n": "Asynchronous reset, active low, released through a synchronizer",
    "fdiv": "Divided clock from the macro, counted in its own domain",
    "phase_error": "Lock detector output from the macro",
    "psel": "APB select",
    "penable": "APB enable",
    "pwrite": "APB write",
    "paddr": "APB byte address",
    "pwdata": "APB write data",
    "prdata": "APB read data",
    "pready": "APB ready, always high",
    "pslverr": "APB error, asserted for a write of an illegal N",
    "kick": "To the macro's kick",
    "hold": "To the macro's hold",
    "pfd_rst": "To the macro's rst",
    "band": "To the macro's band[2:0]",
    "trim": "To the macro's trim[4:0]",
    "load": "To the macro's load[2:0]",
    "lockdet_clear": "To the macro's clear",
    "pd": "To the macro's pd, high while the IP is powered down",
    "bypass": "To the macro's bypass, which changes only on the reference's falling edge",
    "ring_on": "To the macro's ring_on, high while the ring may go to clk_out",
    "ring_stop": "To the macro's ring_stop, high while the ring is known to be stopped",
    "lock": "Lock status",
    "irq": "Interrupt, the OR of loss of lock, calibration failure, reference loss and illegal N",
}

FIELDS = {
    "enable": ("RW", "Runs the sequence from the kick when set, and powers the IP down when clear."),
    "recal_on_loss": ("RW", "On a loss of lock, restart from the kick when set, or return to acquisition when clear"),
    "manual_band_en": ("RW", "Skip the band search and use manual_band. Setting or clearing it holds the ring "
                             "again and acquires with the slip cleared, after a search when cleared."),
    "manual_band": ("RW", "Band used when manual_band_en is set, never stepped. A change while enabled holds the "
                          "ring again in the new band and acquires with the slip cleared. " + PUSHING_NEAR_FAST_END),
    "manual_trim_en": ("RW", "Use manual_trim instead of the trim table"),
    "manual_trim": ("RW", "Trim used when manual_trim_en is set"),
    "bypass_request": ("RW", "Puts the reference on clk_out, in run mode and in power-down alike"),
    "divide": ("RW", "N, even from 8 to 16. Any other value is refused with pslverr and flagged, "
                     "and a write that changes N restarts the sequence from the kick."),
    "load": ("RO", "Counter load, N/2 - 1"),
    "lock": ("RO", "Locked"),
    "loss_sticky": ("W1C", "Lock was lost"),
    "cal_fail": ("RO", "Calibration failed: the search counted zero (dead ring), the fastest band railed slow or "
                       "the slowest railed fast, a band set by hand railed, or a band step reversed twice before lock"),
    "divide_error": ("W1C", "An illegal N was written"),
    "state_code": ("RO", "Sequencer state"),
    "ref_loss_sticky": ("W1C", "The reference stopped. Set once it returns, when the sequence restarts from the kick "
                               "in the band and with the trim it had."),
    "step_sticky": ("W1C", "The band was stepped after the search because the loop railed (not in irq)"),
    "ring_on": ("RO", "The ring may be on clk_out, because the loop has locked since the sequence started"),
    "bypass": ("RO", "The reference is selected for clk_out"),
    "pd": ("RO", "The IP is powered down"),
    "band": ("RO", "Band in use"),
    "trim": ("RO", "Trim in use"),
    "cal_count": ("RO", "fdiv count of the kept band over the search's last count, 16 reference cycles"),
    "table_q[entry]": ("RW", "Trim of entry 8 (N/2 - 4) + band, reset from rtl/pll_trim_defaults.svh"),
}

# bench figures that no row reads: (bench, figure, label)
EXTRA_FIGURES = [
    ("ring", "ripple_pushing_pct_per_pct", "Ripple pushing at 10 MHz, the ring's alone (%/%)"),
    ("ring", "kvctrl_mhz_per_v", "Ring gain from vctrl at 800 MHz (MHz/V)"),
    ("ring", "duty_cycle_pct_800", "clk_out duty cycle at 800 MHz (%)"),
    ("ring", "outbuf_power_mw_800", "Output buffer power at 800 MHz with 100 fF (mW)"),
    ("loop", "preset_band", "Loop band at N = 16"),
    ("loop", "trim_code", "Loop trim code at N = 16"),
    ("loop", "frequency_error_ppm", "Loop frequency error in lock (ppm)"),
    ("loop", "settling_ns", "Settling of the 2 ns phase step, transistors (ns)"),
    ("loop", "model_settling_ns", "Settling of the 2 ns phase step, model (ns)"),
    ("loop", "overshoot_pct", "Overshoot of the phase step, transistors (%)"),
    ("loop", "model_overshoot_pct", "Overshoot of the phase step, model (%)"),
    ("model", "damping_n16", "Damping at N = 16 (model)"),
    ("model", "natural_n16_mhz", "Natural frequency at N = 16 (model, MHz)"),
    ("model", "damping_n8", "Damping at N = 8 (model)"),
    ("model", "natural_n8_mhz", "Natural frequency at N = 8 (model, MHz)"),
    ("model", "reset_pulse_ps", "PFD reset pulse (ps)"),
    ("model", "ripple_ring_open_pp_ps", "Ring's edges under 10 mV pp of 10 MHz ripple at 800 MHz, open loop (ps pp)"),
    ("model", "ripple_clk_out_rise_open_pp_ps", "clk_out's rising edges under the same ripple, open loop (ps pp)"),
    ("model", "ripple_clk_out_fall_open_pp_ps", "clk_out's falling edges under the same ripple, open loop (ps pp)"),
    ("model", "ripple_fdiv_open_pp_ps", "fdiv's edges under the same ripple, open loop (ps pp)"),
    ("model", "ripple_jitter_ring_pp_ps", "Ripple jitter of the ring's own edges in lock (model, ps pp)"),
    ("model", "ripple_jitter_clk_out_rise_pp_ps", "Ripple jitter at clk_out in lock, rising edges (model, ps pp)"),
    ("model", "ripple_jitter_clk_out_fall_pp_ps", "Ripple jitter at clk_out in lock, falling edges (model, ps pp)"),
    ("model", "random_jitter_ring_ps", "Random jitter from the ring, an estimate (ps rms)"),
    ("model", "random_jitter_bias_ps", "Random jitter from the bias generator, an estimate (ps rms)"),
    ("model", "random_jitter_prop_pump_ps", "Random jitter from the proportional pump, an estimate (ps rms)"),
    ("model", "random_jitter_int_pump_ps", "Random jitter from the integral pump, an estimate (ps rms)"),
]

SWEEP_COLUMNS = {
    "model_n.csv": {"corner": one_of(*CORNERS), "n": even_n, "band": code(7), "trim": code(31),
                    "bandwidth_mhz": number, "peaking_db": number, "lock_time_us": number},
    "ring_tuning.csv": {"process": one_of(*PROCESSES), "temp_c": number, "vdd_v": number, "band": code(7),
                        "point": one_of("lo", "mid", "hi"), "swing_v": number, "frequency_mhz": number},
}

DRAWN_CELLS = ("pll_ring", "pll_bias", "pll_outbuf", "pll_clksel")

PLOTS = {
    "tuning": [f"ring_tuning_{corner}.png" for corner in CORNERS],
    "temperature": ["ring_tuning_temperature.png"],
    "lock": ["lock_transient_tt.png"],
    "noise": ["phase_noise_tt.png"],
    "bandwidth": ["bandwidth_n.png"],
    "layout": [f"{cell}_layout.png" for cell in DRAWN_CELLS],
}


def check_plots(folder):
    for names in PLOTS.values():
        for name in names:
            path = folder / name
            if not path.is_file():
                fail(f"{path}: missing plot")
            if path.stat().st_size > PNG_LIMIT:
                fail(f"{path}: {path.stat().st_size} bytes, over {PNG_LIMIT}")


# writing

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def image(name, caption):
    return f"![{caption}]({name})\n"


def run_line(build, report_path, report):
    stamp = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = subprocess.run(["git", "-C", str(build.resolve().parent), "describe", "--always", "--dirty"],
                            capture_output=True, text=True)
    at = f" in a clone at {commit.stdout.strip()}" if commit.returncode == 0 else ""
    return (f"its report.json dated {stamp}{at}, signoff {report.get('version', 'of unknown version')}, "
            f"verdict {report['verdict']}")


def open_items(report):
    """The items that signoff did not pass, as (pending, failing) lists of CHECK:ITEM."""
    pending, failing = [], []
    for check, body in report.get("checks", {}).items():
        for item in body.get("items", []):
            if item["status"] != "pass":
                (pending if item.get("pending") else failing).append(f"{check}:{item['name']}")
    return pending, failing


def verdict_text(report):
    pending, failing = open_items(report)
    text = f"Sign-off's verdict is {report['verdict']}."
    if pending:
        text += f" Open on the pending list: {', '.join(pending)}."
    if failing:
        text += f" Failing: {', '.join(failing)}."
    return text


def status_text(result):
    return result["status"] + (", pending" if result["pending"] else "")


def pending_text(result, subject="It is"):
    if result["pending"]:
        return f" {subject} on the pending list: {result['pending']}."
    if result["row"].get("stretch"):
        return f" {subject} a stretch row, which gates nothing."
    return f" {subject} not on the pending list, so sign-off fails."


def open_rows(results):
    """A sentence for each missed row and for each group of rows that were not measured, in signoff's words."""
    out = []
    for result in results:
        if result["status"].startswith("missed"):
            row, line = result["row"], result["line"]
            value = f"{line['Worst']} {unit_text(line['Unit'])}".strip()
            # every other place where the row is missed, by its margin, worst first
            others = sorted((entry for entry in result["values"]
                             if margin(row, entry["value"]) < 0 and entry["where"] != line["Where"]),
                            key=lambda entry: margin(row, entry["value"]))
            also = "".join(f"; also at {entry['where']}: {value_text(entry['value'])}" for entry in others)
            out.append(f"\n`{row['name']}` is missed at {line['Where']}: {value} against {limit_text(row)}{also}."
                       + pending_text(result) + "\n")
    groups = {}
    for result in results:
        if result["status"] == "not measured":
            why = result["item"]["text"] if result["item"] else "no value"
            groups.setdefault((why, result["pending"], bool(result["row"].get("stretch"))), []).append(result)
    for (why, _, _), group in groups.items():
        names = ", ".join(f"`{result['row']['name']}`" for result in group)
        verb, subject = ("was", "It is") if len(group) == 1 else ("were", "They are")
        out.append(f"\n{names} {verb} not measured ({why})." + pending_text(group[0], subject) + "\n")
    return out


def section_intro(config):
    vdds = [corner["vdd"] for corner in config["corners"]]
    temps = [corner["temp"] for corner in config["corners"]]
    out = ["# gatewayfabricpll\n",
           "gatewayfabricpll is a self-biased, adaptive-bandwidth charge-pump PLL after Maneatis, built for "
           "SKY130 at 1.8 V ±5 % and -40 to 105 °C. It multiplies a 50 MHz reference by an even N from 8 to 16 "
           "and gives a 400 to 800 MHz clock. There is no filter resistor. The proportional pump steers its current into the bias "
           "generator's sensing replica instead, and every current in the loop is a fixed ratio of the ring's "
           "tail current, so the natural frequency (near fref/43) and the damping follow the reference and, to "
           "first order, not the process. Over the five corners the model puts the damping at N = 16 between 0.8 "
           "and 1.25. The loop follows Chapter 2, \"Self Biased Adaptive Bandwidth PLL\" (a doctoral "
           "thesis chapter), sections 2.1 and 2.3.\n\n",
           "The IP has two parts. The analog macro `pll_top` holds the PFD, both charge pumps, C1, the "
           "replica bias generator, the four-stage ring with its eight bands, the output buffer, the divider "
           "and the lock detector. The control logic `pll_ctrl` runs on the reference clock. It starts the "
           "bias, picks the band by counting fdiv, loads the integral-pump trim for the chosen N and band, "
           "closes the loop and reports lock through an APB register block. A loop that cannot reach the "
           "target in the chosen band steps to the next band by itself, and the sequence restarts from the "
           "kick when a stopped reference returns.\n",
           "## Operating conditions\n",
           table(["Parameter", "Min", "Typ", "Max", "Unit"], [
               ["Reference frequency", "", "50", "", "MHz"],
               ["Output frequency", "400", "", "800", "MHz"],
               ["Divide ratio N (even)", "8", "", "16", ""],
               ["Supply", f"{min(vdds):g}", "1.8", f"{max(vdds):g}", "V"],
               ["Temperature", f"{min(temps):g}", "27", f"{max(temps):g}", "°C"],
               ["clk_out load", "", "100", "", "fF"],
           ]),
           "\nThe results below are judged at these corners:\n",
           table(["Corner", "Process", "Supply (V)", "Temperature (°C)", "Resistors and capacitors"],
                 [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                   corner.get("res", "typical")] for corner in config["corners"]])]
    return out


def control_window(path):
    if not path.is_file():
        fail(f"{path}: missing")
    params = dict(re.findall(r"\b(sw_min|sw_max)\s*=\s*([-+.\deE]+)", path.read_text()))
    window = {}
    for name in ("sw_min", "sw_max"):
        if name not in params:
            fail(f"{path}: no {name}")
        try:
            window[name] = float(params[name])
        except ValueError:
            fail(f"{path}: {name} is not a number")
    if not window["sw_min"] < window["sw_max"]:
        fail(f"{path}: sw_min is not below sw_max")
    return window


def section_pins(root):
    window = control_window(root / "circuits" / "pll_params.spice")
    out = ["\n## Pins\n", "The analog macro (`circuits/pll_top.spice`):\n"]
    rows = []
    for port in subckt_ports(root / "circuits" / "pll_top.spice", "pll_top"):
        if port not in ANALOG_PORTS:
            fail(f"pll_top port {port} has no description in {GENERATOR}")
        kind, function = ANALOG_PORTS[port]
        rows.append([f"`{port}`", kind, function.format(**window)])
    out.append(table(["Pin", "Type", "Function"], rows))
    out.append("\nThe control logic (`rtl/pll_ctrl.sv`), whose analog-side ports connect one to one "
               "to the macro's:\n")
    rows = []
    for direction, port in module_ports(root / "rtl" / "pll_ctrl.sv"):
        base = port.split("[")[0]
        if base not in LOGIC_PORTS:
            fail(f"pll_ctrl port {port} has no description in {GENERATOR}")
        rows.append([f"`{port}`", direction, LOGIC_PORTS[base]])
    out.append(table(["Port", "Direction", "Function"], rows))
    return out


def section_registers(root):
    registers, entries = register_map(root / "rtl" / "pll_regs.sv")
    out = ["\n## Registers\n",
           "The registers sit on the APB port in the reference domain. Reads are registered in the setup "
           "phase, so pready is always high. Unaligned addresses read zero and ignore writes. The first "
           "access must wait three reference cycles after reset release.\n"]
    rows = []
    for register in registers:
        for field in register["fields"]:
            signal = field["signal"]
            if signal not in FIELDS:
                fail(f"register field {signal} has no description in {GENERATOR}")
            access, what = FIELDS[signal]
            if register["name"] == "TABLE":
                address = f"0x{register['address']:02X} + 4 entry ({entries} entries)"
            else:
                address = f"0x{register['address']:02X}"
            reset = "" if field["reset"] is None else str(field["reset"])
            rows.append([address, register["name"], field["bits"], f"`{signal}`", access, reset, what])
    out.append(table(["Address", "Register", "Bits", "Field", "Access", "Reset", "Function"], rows))
    encoding = states(root / "rtl" / "pll_sequencer.sv")
    out.append("\nThe sequencer state in STATUS[6:4] reads " +
               ", ".join(f"{value} {name}" for value, name in encoding) + ". "
               "Fields without a reset value follow the logic's state, and the trim table is reset from "
               "`rtl/pll_trim_defaults.svh`. Writing 1 to CTRL[7] restarts the whole sequence from the kick, "
               "a full recalibration, and the bit reads 0.\n")
    return out


def section_results(build, config, results, report, report_path, extracted):
    spec = build / "signoff" / "pll" / "spec"
    out = ["\n## Results\n",
           f"Every row below comes from one `signoff run signoff/pll.toml` ({run_line(build, report_path, report)}). "
           "Each bench ran once at each corner, in its own folder `signoff/pll/spec/BENCH/CORNER` of the build "
           "folder, which holds its decks and its command.log.\n\n"]
    if extracted:
        subject = (f"The drawn {code_words(extracted)} is simulated from its extraction in every bench that holds it"
                   if len(extracted) == 1 else
                   f"The drawn {code_words(extracted)} are simulated from their extraction in every bench that holds them")
        out.append(subject + ", and the other blocks from their schematics, which carry junction areas and "
                   "estimated wire loads between the blocks. Sign-off's values table labels the transistor and "
                   "model rows `schematic`, because every bench also holds blocks or the kit's standard cells that "
                   "are simulated from their netlists, and the logic rows `configured`. Model rows come from the "
                   "phase-domain model, fitted at each corner to block runs of the same netlists. Logic rows "
                   "come from the cocotb bench under Icarus, which has no process corner.\n")
    else:
        out.append("Every block is simulated from its schematic, with junction areas and estimated wire loads. "
                   "Model rows come from the phase-domain model, fitted at each corner to block runs of the "
                   "same netlists.\n")
    rows = []
    for result in results:
        row = result["row"]
        name = row["name"] + (" (estimate)" if "estimate" in row.get("about", "") else "")
        unit = row.get("unit", "")
        rows.append([name, short_about(row), f"{limit_text(row)} {unit_text(unit)}".strip(),
                     *[cell_text(result, corner) for corner in CORNERS], status_text(result),
                     source_of(row, config, extracted)])
    out.append(table(["Row", "Requirement", "Limit", *CORNERS, "Status", "From"], rows))
    notes, reasons = [], {}
    for result in results:
        row = result["row"]
        if not result["values"]:
            continue
        if row.get("samples"):
            notes.append(f"`{row['name']}` is judged on {row['samples']} fixed-seed mismatch samples at tt.")
        elif row.get("reason"):
            reasons.setdefault(row["reason"], []).append(row["name"])
    notes += [f"{', '.join(f'`{name}`' for name in names)}: {reason}." for reason, names in reasons.items()]
    out.append("\nA dash marks a corner that the row does not judge. " + " ".join(notes) + "\n")
    estimates = [result["row"]["name"] for result in results if "estimate" in result["row"].get("about", "")]
    if estimates:
        out.append(f"\n{', '.join(f'`{name}`' for name in estimates)} is an estimate. ngspice has no periodic noise analysis and its "
                   "devices are silent in transient, so the model combines the ring's impulse sensitivity "
                   "function, from small charge kicks in one transient, with `.noise` at the cycle's bias "
                   "points.\n")
    out += open_rows(results)
    if not any(result["status"].startswith("missed") for result in results):
        out.append("\nEvery measured row is met.")
    out.append("\n" + verdict_text(report) + "\n")
    out.append("\n\n" + image("lock_transient_tt.png", "Lock transient at tt, transistors with the model's response"))
    out.append("\nThe lock transient at tt starts from a 2 ns phase step at N = 16. The transistor loop's "
               "phase error is drawn with the model's step response, computed by the loop bench from the "
               "same run, and the lower panel shows the control voltage.\n")
    out.append("\n" + image("phase_noise_tt.png", "Phase noise at 800 MHz by source at tt, an estimate"))
    out.append("\nThe phase noise at 800 MHz by source comes from the model bench at tt and is an estimate, as "
               "is the random jitter row it integrates to.\n")
    out += section_extra(spec)
    return out


def section_extra(spec):
    out = ["\n### Further bench figures\n",
           "The same run's benches print figures that no row reads:\n"]
    logs = {(bench, corner): read_figures(spec / bench / corner / "command.log")
            for bench in sorted({bench for bench, _, _ in EXTRA_FIGURES}) for corner in CORNERS}
    rows = []
    for bench, figure, label in EXTRA_FIGURES:
        cells = []
        for corner in CORNERS:
            if figure not in logs[bench, corner]:
                fail(f"{spec / bench / corner / 'command.log'}: no {figure}")
            cells.append(value_text(logs[bench, corner][figure]))
        rows.append([label, f"`{bench}.{figure}`", *cells])
    out.append(table(["Figure", "Printed as", *CORNERS], rows))
    return out


BLOCKS = {"pll_ring": "ring", "pll_bias": "bias generator", "pll_outbuf": "output buffer", "pll_clksel": "clock switch"}


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def code_words(names):
    return words([f"`{name}`" for name in names])


def kit_cell(name):
    return name.startswith("sky130_")


def read_drawn(root, build, config_path):
    """One drawn-block configuration's report, rows and drawn checks, each drawn cell with its area and wiring."""
    config = load_config(root, config_path)
    folder = build / "signoff" / config["name"]
    report_path = folder / "report.json"
    report = read_json(report_path)
    if "verdict" not in report:
        fail(f"{report_path}: no verdict")
    checks = report.get("checks", {})
    for check in ("drc", "lvs", "pex", "faults"):
        if not isinstance(checks.get(check), dict) or not isinstance(checks[check].get("items"), list):
            fail(f"{report_path}: no {check} check")
    figures = report.get("figures", {})
    cells = {}
    for cell in config["drawn"]:
        for check in ("drc", "lvs", "pex"):
            if not any(item.get("name") == cell for item in checks[check]["items"]):
                fail(f"{report_path}: no {check} item for {cell}")
        found = {}
        for key in ("area_um2", "wiring_fF"):
            try:
                found[key] = number(str(figures[f"{cell}.{key}"]))
            except (KeyError, ValueError):
                fail(f"{report_path}: no {cell}.{key}")
        cells[cell] = found
    results = read_results(folder / "spec", config, report, report_path)
    return {"path": config_path, "config": config, "build": build, "report": report, "report_path": report_path,
            "cells": cells, "results": results}


def drawn_figures(runs):
    """Each drawn cell's area and wiring, which every configuration that draws it must agree on."""
    cells = {}
    for run in runs:
        for cell, found in run["cells"].items():
            if cell in cells:
                first, path = cells[cell]
                for key, value in found.items():
                    if not math.isclose(value, first[key], rel_tol=1e-6):
                        fail(f"{run['report_path']}: {cell}.{key} = {value:g}, where {path} has {first[key]:g}")
            else:
                cells[cell] = (found, run["report_path"])
    missing = [cell for cell in DRAWN_CELLS if cell not in cells]
    if missing:
        fail(f"{', '.join(missing)} is drawn in none of {', '.join(DRAWN_CONFIGS)}")
    return {cell: found for cell, (found, _) in cells.items()}


def section_layout(root, build, folder, extracted):
    runs = [read_drawn(root, build, path) for path in DRAWN_CONFIGS]
    figures = drawn_figures(runs)
    notes = {name: root / "doc" / name for name in ("layout_bias.md", "layout_outbuf.md")}
    for path in notes.values():
        read_text(path)
    links = {name: os.path.relpath(path, folder) for name, path in notes.items()}

    out = ["\n## Layout\n",
           f"Four blocks are drawn: {words(f'the {BLOCKS[cell]}' for cell in DRAWN_CELLS)}. Each has its own "
           "Magic script, `layout/CELL.tcl`, which places the kit's device generators with the schematic's sizes, "
           "wires them by hand and writes `build/layout/CELL.gds` (`make layout`). ",
           extraction_text(extracted),
           " The analog configurations below "
           "check them against their schematics (DRC in Magic and in the kit's KLayout deck, LVS, extraction "
           "with capacitance only), and each runs the ring bench on the extraction for one row of its own.\n\n"]
    checked = {cell: [run["path"] for run in runs if cell in run["cells"]] for cell in DRAWN_CELLS}
    out.append(table(["Cell", "Block", "Area (µm²)", "Extracted wiring (fF)", "Checked by"],
                     [[f"`{cell}`", BLOCKS[cell], f"{figures[cell]['area_um2']:.1f}", f"{figures[cell]['wiring_fF']:.1f}",
                       ", ".join(f"`{path}`" for path in checked[cell])] for cell in DRAWN_CELLS]))
    out.append("\nThe area is that of the cell's bounding box, and the wiring is the extracted capacitance of the "
               "whole cell.\n")
    out += ["\n" + image("pll_ring_layout.png", "Ring layout"),
            "\nThe ring's four delay cells stand in a row in the order 1, 2, 4, 3. Each is mirrored about its own "
            "centre, apart from its switch pair, whose fingers stand in the order A B B A. Every ring node runs on "
            "its own channel track with the same length of wire.\n",
            "\n" + image("pll_bias_layout.png", "Bias generator layout"),
            "\nThe bias generator's two replicas are drawn as the left halves of ring stages, at the same offsets "
            "and in the same direction, so that they see a ring stage's wiring. Each input pair stands in the order "
            "A B B A with a dummy at both ends, and a p+ guard ring runs round the block "
            f"([layout_bias.md]({links['layout_bias.md']})).\n",
            "\n" + image("pll_outbuf_layout.png", "Output buffer layout"),
            "\n" + image("pll_clksel_layout.png", "Clock switch layout"),
            "\nThe output buffer's two converters are mirror images about the cell's centre line, so that the ring's "
            "outputs op and on are loaded alike, and the corrector's capacitors are mirrored about the trim "
            "capacitor. No clock net other than sense reaches the corrector's rows. The clock switch is drawn the "
            "same way, with its clk_out driver in the middle of its row "
            f"([layout_outbuf.md]({links['layout_outbuf.md']})).\n"]
    for run in runs:
        out += drawn_run(run)
    return out


def extraction_text(extracted):
    """Which drawn cells the benches of signoff/pll.toml simulated from their extraction."""
    schematic = [cell for cell in DRAWN_CELLS if cell not in extracted]
    if not schematic:
        return "Every bench of `signoff/pll.toml` that holds one of these cells simulates its extraction."
    if not extracted:
        return "The benches of `signoff/pll.toml` simulated every drawn cell from its schematic."
    return (f"The benches of `signoff/pll.toml` simulated {code_words(extracted)} from the extraction and "
            f"{code_words(schematic)} from the schematics.")


def drawn_run(run):
    config, report, checks = run["config"], run["report"], run["report"]["checks"]
    drawn = sorted(run["cells"])
    out = [f"\n### `{run['path']}`\n"]
    text = (f"`signoff run {run['path']}` ({run_line_of(run)}) checks {code_words(drawn)}")
    rows = [result["row"] for result in run["results"]]
    benches = dict.fromkeys(row["figure"].split(".")[0] for row in rows)
    parts = []
    for name in benches:
        bench = config["benches"].get(name)
        if bench is None:
            fail(f"{run['path']}: row reads bench {name}, which the configuration does not have")
        cells = [cell for cell in bench.get("cell", []) if not kit_cell(cell)]
        undrawn = [cell for cell in cells if cell not in config["drawn"]]
        part = (f"runs the {name} bench (`{bench.get('command', bench.get('deck', ''))}`) on the extraction of "
                f"{code_words([cell for cell in cells if cell in config['drawn']])}")
        if undrawn:
            part += f" with the schematic of {code_words(undrawn)}"
        parts.append(part)
    out.append(text + ", and " + "; it ".join(parts) + ".\n\n")
    lines = [[check, item["name"], item["status"], item["text"]]
             for check in ("drc", "lvs", "pex", "faults") for item in checks[check]["items"]]
    out.append(table(["Check", "Item", "Status", "Result"], lines))
    out.append("\n" + table(["Row", "Unit", *CORNERS, "Status"],
                            [[result["row"]["name"], unit_text(result["row"].get("unit", "")),
                              *[cell_text(result, corner) for corner in CORNERS], status_text(result)]
                             for result in run["results"]]))
    out += open_rows(run["results"])
    out.append(f"\nThe run's verdict is {report['verdict']}.")
    for check, body in checks.items():
        for item in body.get("items", []):
            if item["status"] != "pass":
                listed = (f"It is on the pending list: {item['pending']}." if item.get("pending")
                          else "It is not on the pending list.")
                out.append(f" `{check}:{item['name']}` did not pass ({item['text']}). {listed}")
    out.append("\n")
    return out


def run_line_of(run):
    return run_line(run["build"], run["report_path"], run["report"])


def section_sweeps(sweeps, folder, supplies):
    model = read_csv(sweeps / "model_n.csv", SWEEP_COLUMNS["model_n.csv"])
    tuning = read_csv(sweeps / "ring_tuning.csv", SWEEP_COLUMNS["ring_tuning.csv"])
    if not read_text(sweeps / "runs.md").strip():
        fail(f"{sweeps / 'runs.md'}: empty")

    out = ["\n## Sweeps\n",
           "The sweeps run outside sign-off. Their commands, date and times are in "
           f"[runs.md]({os.path.relpath(sweeps / 'runs.md', folder)}).\n",
           "\n### Model against N\n",
           "The model, fitted at each corner, at every even N with the band and trim of each run:\n\n"]
    found = {}
    for entry in model:
        key = (entry["corner"], entry["n"])
        if key in found:
            fail(f"model_n.csv: two rows for {key[0]} at N = {key[1]}")
        found[key] = entry
    rows = []
    for corner in CORNERS:
        for n in EVERY_N:
            if (corner, n) not in found:
                fail(f"model_n.csv: no row for {corner} at N = {n}")
            entry = found[corner, n]
            rows.append([corner, str(n), str(entry["band"]), str(entry["trim"]), f"{entry['bandwidth_mhz']:.3g}",
                         f"{entry['peaking_db']:.3g}", f"{entry['lock_time_us']:.3g}"])
    out.append(table(["Corner", "N", "Band", "Trim", "Bandwidth (MHz)", "Peaking (dB)", "Lock time (µs)"], rows))
    low = min(model, key=lambda entry: entry["bandwidth_mhz"])
    high = max(model, key=lambda entry: entry["bandwidth_mhz"])
    peak = max(model, key=lambda entry: entry["peaking_db"])
    slow = max(model, key=lambda entry: entry["lock_time_us"])
    out.append(f"\nThe bandwidth runs from {low['bandwidth_mhz']:.3g} MHz ({low['corner']}, N = {low['n']}) to "
               f"{high['bandwidth_mhz']:.3g} MHz ({high['corner']}, N = {high['n']}), against 2 to 5 MHz. "
               f"Peaking is at most {peak['peaking_db']:.3g} dB ({peak['corner']}, N = {peak['n']}) against 2 dB, "
               f"and lock takes at most {slow['lock_time_us']:.3g} µs ({slow['corner']}, N = {slow['n']}) "
               "against 8 µs.")
    outside = [entry for entry in model if not 2 <= entry["bandwidth_mhz"] <= 5 or entry["peaking_db"] > 2
               or entry["lock_time_us"] > 8]
    if outside:
        out.append(" Outside a limit: " + ", ".join(f"{entry['corner']} at N = {entry['n']}" for entry in outside)
                   + ".")
    out.append("\n\n" + image("bandwidth_n.png", "Closed-loop bandwidth against N (model)"))

    out += ["\n### Ring tuning against temperature\n",
            f"The sweep runs the ring bench across temperature at both ends of the supply range "
            f"({' and '.join(f'{vdd:g}' for vdd in supplies)} V) and reads every band at the slow end, the middle "
            "and the fast end of the control window. Band 0 is the fastest, and the overlap of adjacent bands "
            "is taken as a share of the faster band's lower edge.\n\n"]
    rows = []
    conditions = {(entry["process"], entry["vdd_v"], entry["temp_c"]) for entry in tuning}
    missing = [process for process in PROCESSES if process not in {key[0] for key in conditions}]
    if missing:
        fail(f"ring_tuning.csv: no tuning at {', '.join(missing)}")
    for process in PROCESSES:
        for vdd in supplies:
            if not any(key[:2] == (process, vdd) for key in conditions):
                fail(f"ring_tuning.csv: no tuning of {process} at {vdd:g} V")
    for process, vdd, temp in sorted(conditions, key=lambda key: (PROCESSES.index(key[0]), key[1], key[2])):
        points = {(entry["band"], entry["point"]): entry["frequency_mhz"] for entry in tuning
                  if (entry["process"], entry["vdd_v"], entry["temp_c"]) == (process, vdd, temp)}
        if sorted({band for band, _ in points}) != list(range(8)) or len(points) != 24:
            fail(f"ring_tuning.csv: {process}, {vdd:g} V, {temp:g} °C does not hold three points of eight bands")
        try:
            lowest, highest, overlap = band_figures([(points[band, "lo"], points[band, "hi"]) for band in range(8)])
        except MeasurementError as error:
            fail(f"ring_tuning.csv: {process}, {vdd:g} V, {temp:g} °C: {error}")
        covered = "yes" if lowest <= 400 and highest >= 800 and overlap >= 10 else "no"
        rows.append([process, f"{vdd:g}", f"{temp:g}", f"{lowest:.1f}", f"{highest:.1f}", f"{overlap:.1f}", covered])
    out.append(table(["Process", "Supply (V)", "Temperature (°C)", "Lowest (MHz)", "Highest (MHz)",
                      "Least overlap (%)", "400 to 800 MHz with 10 % overlap"], rows))
    gaps = [row for row in rows if row[-1] == "no"]
    if gaps:
        out.append("\nNot covered: " + ", ".join(f"{row[0]} at {row[1]} V and {row[2]} °C" for row in gaps) + ".\n")
    out.append("\n" + image("ring_tuning_temperature.png", "Ring tuning per band against temperature"))

    return out


def section_tuning(window):
    return ["\n## Ring tuning\n",
            "These curves give the ring's frequency per band against its swing (VDD - vctrl) over the control "
            f"window, {window['sw_min']:g} to {window['sw_max']:g} V. They come from the ring bench at each corner of the same sign-off run, and the shaded band "
            "is 400 to 800 MHz.\n\n",
            *[image(name, f"Ring tuning per band at {corner}") + "\n" for corner, name in zip(CORNERS, PLOTS["tuning"])]]


def build_datasheet(root, build, sweeps, plots, config_path="signoff/pll.toml"):
    """The datasheet's text. The plots must sit in the folder that the datasheet is written to."""
    config = load_config(root, config_path)
    report_path = build / "signoff" / "pll" / "report.json"
    report = read_json(report_path)
    if "verdict" not in report:
        fail(f"{report_path}: no verdict")
    results = read_results(build / "signoff" / "pll" / "spec", config, report, report_path)
    extracted = extracted_cells(build / "signoff" / "pll" / "netlists", config["drawn"])
    check_plots(plots)
    parts = [f"<!-- Generated by {GENERATOR} (make datasheet) from a sign-off build folder and doc/sweeps. "
             "Edit the generator, not this file. -->\n"]
    parts += section_intro(config)
    parts += section_pins(root)
    parts += section_registers(root)
    parts += section_results(build, config, results, report, report_path, extracted)
    parts += section_tuning(control_window(root / "circuits" / "pll_params.spice"))
    parts += section_layout(root, build, plots, extracted)
    vdds = [corner["vdd"] for corner in config["corners"]]
    parts += section_sweeps(sweeps, plots, (min(vdds), max(vdds)))
    return tidy("".join(parts))


def tidy(text):
    """One blank line around headings, tables and pictures, as Markdown needs."""
    lines = []
    for line in text.split("\n"):
        previous = lines[-1] if lines else ""
        starts_block = line.startswith(("#", "![")) or line.startswith("|") and not previous.startswith("|")
        ends_block = previous.startswith(("#", "![")) or previous.startswith("|") and not line.startswith("|")
        if line and previous and not previous.startswith("<!--") and (starts_block or ends_block):
            lines.append("")
        if line or previous:
            lines.append(line)
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="build folder of a sign-off run")
    parser.add_argument("--sweeps", type=Path, default=ROOT / "doc" / "sweeps")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md")
    arguments = parser.parse_args(argv)
    try:
        text = build_datasheet(ROOT, arguments.build, arguments.sweeps, arguments.output.parent)
    except (DatasheetError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
