#!/usr/bin/env python3
"""Write the datasheet's generated tables and its plots.

The tables in doc/datasheet.rst come from a sign-off run (spec/values.csv and
report.json), the configuration, the trim procedure and the drawn GDS; each sits
between two marker comments, and --check fails when one differs from what the run
gives. With --plots, the PNGs in doc/datasheet/ are drawn from the plot runs that
`make datasheet` leaves (signoff sim ... --out build/datasheet/runs).
"""

import argparse
import json
import math
import re
import struct
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from results_table import (  # noqa: E402
    CORNERS,
    ResultsError,
    extracted_leaves,
    limit_text,
    number,
    read_config,
    read_values,
    read_verdicts,
    status_text,
)
from model_records import PEAK_TO_PEAK  # noqa: E402

BEGIN = ".. generated {name}: written by scripts/datasheet.py; do not edit"
END = ".. end of generated {name}"
LEAVES = ("vref_core", "vref_amp")
NETLIST_WORDS = ("schematic", "extracted", "model")

# one seed of a mismatch run: "tt sample 12"
SEED = re.compile(r"\bsample\s+\d+\s*$")


class DatasheetError(ResultsError):
    pass


# ---------------------------------------------------------------- tables


def corner_of(where):
    corner = where.replace(",", " ").split()[0] if where.strip() else ""
    if corner not in CORNERS:
        raise DatasheetError(f"unknown corner in {where!r}")
    return corner


def spread(entries):
    """(least, typical, greatest, over) of one row's figures.

    Typical is the single nominal figure at tt (no seed); least and greatest span
    every corner and seed, and are left out when the row has one figure only.
    """
    by_corner = {corner: [] for corner in CORNERS}
    for where, value, _, _ in entries:
        if not math.isfinite(value):
            raise DatasheetError(f"figure at {where!r} is {value}")
        by_corner[corner_of(where)].append((where, value))

    nominal = [value for where, value in by_corner["tt"] if not SEED.search(where)]
    typical = nominal[0] if len(nominal) == 1 else None
    figures = [value for where, value, _, _ in entries]
    least, greatest = (min(figures), max(figures)) if len(figures) > 1 else (None, None)

    parts = []
    for corner in CORNERS:
        found = by_corner[corner]
        if not found:
            continue
        seeds = sum(bool(SEED.search(where)) for where, _ in found)
        if seeds:
            parts.append(f"{corner}, {seeds} seeds")
        elif len(found) == 1 and "," in found[0][0]:
            parts.append(f"{corner}, {found[0][0].split(',', 1)[1].strip()}")
        elif len(found) > 1:
            parts.append(f"{corner}, {len(found)} points")
        else:
            parts.append(corner)
    plain = all("," not in part for part in parts)
    return least, typical, greatest, (", " if plain else "; ").join(parts)


def source_text(run, bench, netlists):
    """Which netlists a row's figures come from, by the netlist column and the run's cells."""
    if len(netlists) != 1:
        raise DatasheetError(f"bench {bench}: mixed netlists {sorted(netlists)}")
    netlist = next(iter(netlists))
    if netlist not in NETLIST_WORDS:
        raise DatasheetError(f"bench {bench}: unknown netlist {netlist!r}")
    if netlist == "model":
        return "model"
    # signoff's column names the netlist that judged the row; the leaves that every
    # simulation took from their layout are in the headers of its cells.spice
    leaves = extracted_leaves(run, bench)
    transistors = f"extracted {' and '.join(leaves)}, other blocks schematic" if leaves else netlist
    # the model bench compares the model with the transistors
    return f"model against the transistors ({transistors})" if bench == "model" else transistors


def grouped_rows(config):
    """Rows in the configuration's order, each stretch row folded into the row of its figure."""
    groups = {}
    for name, row in config.items():
        base = None
        if row.get("stretch"):
            base = next(
                (other for other, first in config.items()
                 if not first.get("stretch") and first["figure"] == row["figure"]),
                None,
            )
        if base is None:
            groups.setdefault(name, [row])
        else:
            groups.setdefault(base, [config[base]]).append(row)
    return groups


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            mark = "   * -" if index == 0 else "     -"
            lines.append(f"{mark} {cell}" if cell else mark)
    return "\n".join(lines)


def escape(text):
    """Plain text for a reST cell: inline markup characters and a lone punctuation line escaped."""
    text = re.sub(r"([\\|*`_])", r"\\\1", text)
    if text and not any(character.isalnum() for character in text):
        text = "\\" + text
    return text


def figure_text(value):
    return "" if value is None else number(value)


def electrical_table(config_path, config, values, verdicts, verdict, run):
    unknown = sorted(set(values) - set(config))
    if unknown:
        raise DatasheetError(f"figures of rows that the configuration lacks: {', '.join(unknown)}")

    rows = []
    for name, group in grouped_rows(config).items():
        row = group[0]
        bench = row["figure"].split(".")[0]
        entries = values.get(name)
        unit = row.get("unit", entries[0][2] if entries else "")
        for member in group:
            if not values.get(member["name"]) and verdicts.get(member["name"]) != "open":
                raise DatasheetError(f"row {member['name']} has no figure in the run")
        if entries and any(entry[2] != unit for entry in entries):
            raise DatasheetError(f"row {name}: unit differs from {unit!r}")

        limit = limit_text(row)
        status = status_text(row, verdicts.get(name))
        for stretch in group[1:]:
            limit += f"; stretch {limit_text(stretch)}"
            status += f"; stretch {status_text(stretch, verdicts.get(stretch['name'])).split(',')[0]}"

        if entries:
            least, typical, greatest, over = spread(entries)
            source = source_text(run, bench, {entry[3] for entry in entries})
        else:
            least = typical = greatest = None
            over = ""
            source = "model" if bench == "model" else ""
        typical_text = figure_text(typical)
        if row.get("statistic") == "sigma" and typical is not None:
            # the row bounds 3 sigma through sigma, so both are shown
            typical_text = f"σ = {number(typical)}, 3σ = {number(3 * typical)}"
        rows.append([
            f"``{name}``",
            escape(row.get("about", name)),
            over,
            figure_text(least),
            typical_text,
            figure_text(greatest),
            escape(unit),
            limit,
            status,
            f"``signoff run {config_path}``, bench {bench}",
            source,
        ])

    header = ["Row", "Parameter", "At", "Min", "Typ", "Max", "Unit", "Limit", "Status", "Run", "Source"]
    intro = (
        f"From ``signoff run {config_path}`` (verdict {verdict}). Typ is the tt figure with "
        "nominal devices; Min and Max span every corner and seed that the row holds."
    )
    return intro + "\n\n" + list_table(header, rows, widths=[12, 28, 10, 7, 7, 7, 6, 10, 9, 14, 14])


def read_corners(config_path):
    """Every [[corner]] of a configuration and the files it includes."""
    corners = []
    seen = set()

    def read(file):
        file = Path(file)
        if file in seen:
            return
        seen.add(file)
        try:
            data = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{file}: {error}") from None
        if "include" in data:
            read(data["include"])
        corners.extend(data.get("corner", []))

    read(config_path)
    if not corners:
        raise DatasheetError(f"{config_path}: no corners")
    return corners


def corners_table(corners):
    rows = []
    for corner in corners:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
        rows.append([
            corner["name"],
            corner["process"],
            f"{corner['vdd']:g} V",
            f"{corner['temp']:g} °C",
            passives or "typical",
        ])
    return list_table(["Corner", "MOS process", "AVDD", "Temperature", "Resistors, capacitors, HBT"], rows)


def trim_steps():
    from tools.bench_deck import TESTER_SUPPLY, TESTER_TEMP
    from tools.trim_procedure import (CODES, OFFSET_CODES, OFFSET_STEP_MV, OFFSET_ZERO_CODE, READ_CODES,
                                      SHIFT_RANGE_MV, TARGET, TOLERANCE)

    low, high = READ_CODES
    shift_low, shift_high = SHIFT_RANGE_MV
    return "\n".join([
        f"#. Take the package shift s that packaging will add to VREF, in mV ({shift_low:g} to "
        f"{shift_high:+g} mV; 0 when none is known). A shift outside that range is refused.",
        f"#. Set OFFSET to {OFFSET_ZERO_CODE} − s / {OFFSET_STEP_MV:g} mV, rounded to the nearest integer and held "
        f"within 0 to {OFFSET_CODES - 1}. The target is V\\ :sub:`T` = {TARGET:.3f} V − s.",
        f"#. Hold the part at {TESTER_TEMP} °C with AVDD at {TESTER_SUPPLY:g} V.",
        f"#. Set TRIM to {low} and read VREF (V\\ :sub:`{low}`), then set {high} and read V\\ :sub:`{high}`.",
        f"#. The step is (V\\ :sub:`{high}` − V\\ :sub:`{low}`) / {high - low}. It must be positive.",
        f"#. The code is {low} + (V\\ :sub:`T` − V\\ :sub:`{low}`) / step, rounded to the nearest "
        f"integer and held within 0 to {CODES - 1}.",
        f"#. Set that code and read VREF again. The part passes when VREF lies within "
        f"±{TOLERANCE * 1e3:.1f} mV of V\\ :sub:`T`.",
        "#. The fuses outside the macro then hold the codes on TRIM[5:0] and OFFSET[3:0].",
    ])


def layout_size(gds):
    """(width, height) in µm of the single top cell's bounding box."""
    try:
        from tools.gds import GdsError, load_top
    except ImportError as error:
        raise DatasheetError(f"KLayout's Python module is missing ({error})") from None
    try:
        _, top = load_top(gds)
    except GdsError as error:
        raise DatasheetError(f"{gds}: {error} (make layout)") from None
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise DatasheetError(f"{gds}: empty top cell")
    return box.width(), box.height()


def layout_checks(report_path, leaf):
    """{check: (status, text)} of a drawn leaf's DRC and LVS, from its sign-off run.

    Every drawn leaf is listed in every configuration, so the run holds an item for each;
    the leaf's own is the one named after it.
    """
    try:
        checks = json.loads(Path(report_path).read_text())["checks"]
        found = {}
        for name in ("drc", "lvs"):
            items = [item for item in checks[name]["items"] if item["name"] == leaf]
            if len(items) != 1:
                raise DatasheetError(f"{report_path}: {len(items)} {name} items for {leaf}")
            found[name] = (items[0]["status"], items[0]["text"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report_path}: no DRC and LVS ({error})") from None
    return found


def check_text(status, text):
    return escape(text) if status == "pass" else f"{escape(status)}: {escape(text)}"


def layout_table(layout_folder, runs_folder):
    rows = []
    for leaf in LEAVES:
        gds = Path(layout_folder) / f"{leaf}.gds"
        width, height = layout_size(gds)
        checks = layout_checks(Path(runs_folder) / leaf / "report.json", leaf)
        rows.append([
            leaf,
            f"{width:.1f}",
            f"{height:.1f}",
            f"{width * height / 1e6:.4f}",
            check_text(*checks["drc"]),
            check_text(*checks["lvs"]),
            f"``signoff run signoff/{leaf}.toml``",
        ])
    header = ["Leaf", "Width (µm)", "Height (µm)", "Area (mm²)", "DRC, kit deck", "LVS", "Run"]
    return list_table(header, rows)


# the model card's parameters: meaning, unit and scale of the printed value
MODEL_PARAMETERS = (
    ("vbe_ref", "V_BE of Q1 at 27 °C", "mV", 1e3, "{:.2f}"),
    ("vg0", "V_BE extrapolated to 0 K", "mV", 1e3, "{:.1f}"),
    ("xti", "curvature of V_BE (times VT ln T/T0)", "", 1, "{:.3f}"),
    ("ratio_base", "PTAT gain 2 R_PTAT/R1 at code 0", "", 1, "{:.4f}"),
    ("ratio_step", "PTAT gain added by one code", "", 1, "{:.5f}"),
    ("ratio_tc_base", "PTAT gain's slope at code 0", "ppm/K of 1", 1e6, "{:.0f}"),
    ("ratio_tc_step", "PTAT gain's slope added by one code", "ppm/K of 1", 1e6, "{:.2f}"),
    ("gain", "divider gain (R_top + R_bot)/R_bot", "", 1, "{:.4f}"),
    ("base_ref", "base current in R_top at 27 °C", "mV", 1e3, "{:.3f}"),
    ("base_tc1", "its slope", "µV/K", 1e6, "{:.2f}"),
    ("line_ref", "AVDD to VREF at DC, 27 °C", "µV/V", 1e6, "{:.2f}"),
    ("line_tc1", "its slope", "µV/V/K", 1e6, "{:.3f}"),
    ("line_tc2", "its curvature", "µV/V/K²", 1e6, "{:.4f}"),
    ("second_hz", "loop's second pole", "kHz", 1e-3, "{:.1f}"),
    ("rise_hz", "supply gain's rise extended to 0 dB", "MHz", 1e-6, "{:.2f}"),
    ("loop_hz", "closed loop's poles", "kHz", 1e-3, "{:.1f}"),
    ("loop_q", "their quality factor", "", 1, "{:.3f}"),
    ("upper_hz", "upper poles", "MHz", 1e-6, "{:.3f}"),
    ("upper_q", "their quality factor", "", 1, "{:.3f}"),
    ("upper_zero_hz", "upper zeros", "MHz", 1e-6, "{:.3f}"),
    ("upper_zero_q", "their quality factor", "", 1, "{:.3f}"),
    ("noise_white", "white noise", "nV/√Hz", None, "{:.1f}"),
    ("noise_flicker", "1/f noise at 1 Hz", "nV/√Hz", None, "{:.0f}"),
    ("noise_exponent", "exponent of the 1/f part", "", 1, "{:.3f}"),
)

# the model bench's judged figures besides its codes: name, meaning, unit, format
MODEL_FIGURES = (
    ("agree_mv", "largest difference, −20 to 85 °C, 3.0 to 3.6 V", "mV", "{:.4f}"),
    ("psrr_1k_difference_db", "rejection at 1 kHz, model less transistors", "dB", "{:+.2f}"),
    ("psrr_10k_difference_db", "rejection at 10 kHz, model less transistors", "dB", "{:+.2f}"),
    ("psrr_1m_difference_db", "rejection at 1 MHz, model less transistors", "dB", "{:+.2f}"),
    ("noise_100_difference_pct", "noise at 100 Hz, model over transistors less one", "%", "{:+.1f}"),
    ("noise_1k_difference_pct", "noise at 1 kHz, model over transistors less one", "%", "{:+.1f}"),
)


def model_table(run):
    """The fitted parameters and the agreement of the model bench at each corner."""
    cards, logs = {}, {}
    for corner in CORNERS:
        folder = Path(run) / "spec" / "model" / corner
        cards[corner] = read_model_card(folder / "lizard_vref_fit.model")
        logs[corner] = read_model_log(folder / "command.log")
    rows = []
    for name, meaning, unit, scale, style in MODEL_PARAMETERS:
        cells = []
        for corner in CORNERS:
            if name not in cards[corner]:
                raise DatasheetError(f"{run}: the model card at {corner} has no {name}")
            value = cards[corner][name]
            # noise powers in V^2/Hz print as densities
            shown = 1e9 * math.sqrt(value) if scale is None else value * scale
            cells.append(style.format(shown))
        rows.append([f"``{name}``", meaning, unit, *cells])
    rows.append(["", "trimmed code of the transistors", "", *(f"{logs[corner][0]['code']:.0f}" for corner in CORNERS)])
    rows.append(["", "code of the model's own trim", "",
                 *(f"{logs[corner][0]['model_code']:.0f}" for corner in CORNERS)])
    for name, meaning, unit, style in MODEL_FIGURES:
        rows.append([f"``{name}``", meaning, unit, *(style.format(logs[corner][0][name]) for corner in CORNERS)])
    return list_table(["Parameter", "Meaning", "Unit", *CORNERS], rows)


def read_band_noise(folder):
    """{corner: the model's rms noise from 0.1 to 10 Hz, uV} from make model_records."""
    import csv

    try:
        with open(Path(folder) / "band_noise.csv", newline="") as handle:
            return {row["corner"]: float(row["noise_rms_uv"]) for row in csv.DictReader(handle)}
    except (OSError, KeyError, ValueError) as error:
        raise DatasheetError(f"{folder}: no band noise in the model records ({error})") from None


def records_table(folder):
    """The model's records (make model_records): trim yield and 0.1 to 10 Hz noise."""
    import csv

    tables = []
    try:
        with open(Path(folder) / "trim_yield.csv", newline="") as handle:
            yields = list(csv.DictReader(handle))
        header = (Path(folder) / "records.txt").read_text().splitlines()[0]
        noise = read_band_noise(folder)
        rows = [[row["corner"], f"{float(row['shift_mv']):+.0f} mV", row["offset_code"], row["parts"],
                 f"{float(row['yield_pct']):.2f} %", f"{row['code_min']} to {row['code_max']}", row["at_range_end"],
                 f"{float(row['worst_error_mv']):+.3f} mV", f"{float(row['packaged_4mv_pct']):.1f} %",
                 f"{float(row['packaged_8mv_pct']):.1f} %"]
                for row in yields]
    except (OSError, KeyError, ValueError, IndexError) as error:
        raise DatasheetError(f"{folder}: no model records ({error})") from None
    if not rows or set(noise) != set(CORNERS):
        raise DatasheetError(f"{folder}: the records lack a corner")
    tables.append(escape(header) + ".")
    tables.append(list_table(["Corner", "Package shift", "OFFSET", "Parts", "Die within ±1.0 mV", "Codes used",
                              "At code 0 or 63", "Worst die error", "Packaged within ±1.0 mV, random 4 mV 3σ",
                              "Packaged within ±1.0 mV, random 8 mV 3σ"], rows))
    tables.append(list_table(["Corner", "Noise 0.1 to 10 Hz, rms", "Peak to peak (6.6 σ)"],
                             [[corner, f"{noise[corner]:.2f} µV", f"{PEAK_TO_PEAK * noise[corner]:.1f} µV"] for corner in CORNERS]))
    return "\n\n".join(tables)


def report_text(path):
    """A plain-text report of the budget (paragraphs, Markdown tables, '- ' notes) as reST."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    blocks, paragraph, table, notes = [], [], [], []

    def flush():
        if paragraph:
            blocks.append(escape(" ".join(paragraph)))
            paragraph.clear()
        if table:
            rows = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in table]
            if len(rows) < 3 or any(len(row) != len(rows[0]) for row in rows):
                raise DatasheetError(f"{path}: a table with ragged rows")
            blocks.append(list_table([escape(cell) for cell in rows[0]], [[escape(cell) for cell in row] for row in rows[2:]]))
            table.clear()
        if notes:
            blocks.append("\n".join(f"- {escape(note)}" for note in notes))
            notes.clear()

    for line in lines:
        if line.startswith("|"):
            if paragraph or notes:
                flush()
            table.append(line)
        elif line.startswith("- "):
            if paragraph or table:
                flush()
            notes.append(line[2:])
        elif not line.strip():
            flush()
        elif notes and line.startswith("  "):
            notes[-1] += " " + line.strip()
        else:
            if table or notes:
                flush()
            paragraph.append(line.strip())
    flush()
    if not blocks:
        raise DatasheetError(f"{path}: empty report")
    return "\n\n".join(blocks)


def sections(config_path, run, layout_folder):
    config = read_config(config_path)
    values = read_values(Path(run) / "spec" / "values.csv")
    verdicts, verdict = read_verdicts(Path(run) / "report.json")
    return {
        "corners": corners_table(read_corners(config_path)),
        "electrical": electrical_table(config_path, config, values, verdicts, verdict, run),
        "trim": trim_steps(),
        "model": model_table(run),
        # each drawn leaf's own configuration runs beside the macro's
        "layout": layout_table(layout_folder, Path(run).parent),
    }


def replace(text, generated):
    for name, body in generated.items():
        begin, end = BEGIN.format(name=name), END.format(name=name)
        if text.count(begin) != 1 or text.count(end) != 1:
            raise DatasheetError(f"the datasheet needs one pair of markers for {name}")
        start, stop = text.index(begin), text.index(end)
        if stop < start:
            raise DatasheetError(f"the markers of {name} are out of order")
        text = text[:start] + begin + "\n\n" + body + "\n\n" + text[stop:]
    return text


# ---------------------------------------------------------------- plot data


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise DatasheetError(f"not a SPICE number: {text!r}")
    scale = SPICE_SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_drift_log(path):
    """(trimmed code, temperatures, VREF in V) from the drift bench's log."""
    from benches.drift import TEMPERATURES

    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    code = re.findall(r"^trimmed to code (\d+),", text, re.MULTILINE)
    if len(code) != 1:
        raise DatasheetError(f"{path}: no single trimmed code")
    if not re.search(r"^tc_ppm = \S+$", text, re.MULTILINE):
        raise DatasheetError(f"{path}: the bench printed no tc_ppm")

    temperatures, vref = [], []
    for line in text.splitlines():
        if re.match(r"^\s*-?\d+ C\b", line):
            match = re.match(r"^\s*(-?\d+) C\s+(\S+) V$", line)
            if not match:
                raise DatasheetError(f"{path}: unreadable line {line!r}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: unreadable line {line!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: VREF is {match.group(2)} at {match.group(1)} C")
            temperatures.append(int(match.group(1)))
            vref.append(value)
    if temperatures != TEMPERATURES:
        raise DatasheetError(f"{path}: temperatures {temperatures}, expected {TEMPERATURES[0]} to {TEMPERATURES[-1]} C")
    return int(code[0]), temperatures, vref


def read_binary_raw(path, vector):
    """One real vector from ngspice's binary raw file."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DatasheetError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    def field(name):
        found = [line.split(":", 1)[1].strip() for line in header if line.startswith(name + ":")]
        if len(found) != 1:
            raise DatasheetError(f"{path}: no {name}")
        return found[0]

    if "complex" in field("Flags"):
        raise DatasheetError(f"{path}: complex data")
    try:
        count = int(field("No. Variables"))
        points = int(field("No. Points"))
    except ValueError:
        raise DatasheetError(f"{path}: unreadable header") from None
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    if start is None:
        raise DatasheetError(f"{path}: no variable list")
    names = [line.split()[1] for line in header[start:start + count] if len(line.split()) >= 3]
    if len(names) != count or vector not in names:
        raise DatasheetError(f"{path}: no vector {vector} among {names}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise DatasheetError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    numbers = struct.unpack(f"<{count * points}d", body)
    column = names.index(vector)
    values = [numbers[point * count + column] for point in range(points)]
    if not all(math.isfinite(value) for value in values):
        raise DatasheetError(f"{path}: {vector} is not finite everywhere")
    return values


def read_ladder(folder):
    """VREF in V at every trim code, from the ladder bench's run folder."""
    from tools.trim_procedure import CODES

    log = Path(folder) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"{log}: {error}") from None
    if "operating point failed" in text:
        raise DatasheetError(f"{log}: an operating point failed")
    values = read_binary_raw(Path(folder) / "ladder_vref.raw", "vref_all")
    if len(values) != CODES:
        raise DatasheetError(f"{folder}: {len(values)} codes, expected {CODES}")
    return values


def read_wrdata(path, vectors):
    """(scale, [vector, ...]) from ngspice's wrdata: a scale and a value column per vector."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    scale, columns = [], [[] for _ in range(vectors)]
    for line in lines:
        if not line.strip():
            continue
        try:
            numbers = [float(word) for word in line.split()]
        except ValueError:
            raise DatasheetError(f"{path}: unreadable line {line!r}") from None
        if len(numbers) != 2 * vectors:
            raise DatasheetError(f"{path}: {len(numbers)} columns, expected {2 * vectors}")
        if not all(math.isfinite(number) for number in numbers):
            raise DatasheetError(f"{path}: not finite: {line!r}")
        if any(numbers[2 * index] != numbers[0] for index in range(vectors)):
            raise DatasheetError(f"{path}: scales differ in {line!r}")
        scale.append(numbers[0])
        for index in range(vectors):
            columns[index].append(numbers[2 * index + 1])
    if len(scale) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise DatasheetError(f"{path}: the scale does not rise")
    return scale, columns


def read_supply_ramp(deck):
    """AVDD's PWL points (time, V) as the run's deck gives them to vsupply."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise DatasheetError(f"{deck}: {error}") from None
    ramp = re.findall(r"^vsupply\s+supply\s+0\s+pwl\s*\(([^)]*)\)", text, re.MULTILINE | re.IGNORECASE)
    if len(ramp) != 1:
        raise DatasheetError(f"{deck}: no single vsupply pwl")
    # a ramp deck that the start-up bench rewrote has the supply written as a number
    if "{vdd}" in ramp[0]:
        supply = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        # signoff writes the corner's vdd more than once; every copy must agree
        if len({spice_number(value) for value in supply}) != 1:
            raise DatasheetError(f"{deck}: no single value of .param vdd")
        ramp[0] = ramp[0].replace("{vdd}", repr(spice_number(supply[0])))
    words = ramp[0].split()
    if len(words) < 4 or len(words) % 2:
        raise DatasheetError(f"{deck}: unreadable pwl {ramp[0]!r}")
    numbers = [spice_number(word) for word in words]
    return numbers[0::2], numbers[1::2]


def read_noise_shares(folder):
    """({block: V/rtHz}, total) at 1 kHz from the noise bench's raw file."""
    from benches.noise_shares import RAW_NAME, NoiseReadError, block_shares, read_raw

    path = Path(folder) / RAW_NAME
    try:
        return block_shares(read_raw(path.read_text()))
    except (OSError, ValueError, NoiseReadError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_model_log(path):
    """({figure: value}, {supply: (temperatures, transistors V, model V)}) from the model bench's log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    figures = {}
    for name in ("code", "model_code", *(figure[0] for figure in MODEL_FIGURES)):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise DatasheetError(f"{path}: no single {name}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise DatasheetError(f"{path}: {name} is {found[0]!r}") from None
        if not math.isfinite(figures[name]):
            raise DatasheetError(f"{path}: {name} is not finite")
    curves = {}
    for line in text.splitlines():
        if not line.startswith("curve"):
            continue
        match = re.match(r"^curve\s+(\S+) V\s+(-?\d+) C\s+(\S+) V\s+(\S+) V\s+\S+ mV$", line)
        if not match:
            raise DatasheetError(f"{path}: unreadable line {line!r}")
        try:
            supply, values = float(match.group(1)), (float(match.group(3)), float(match.group(4)))
        except ValueError:
            raise DatasheetError(f"{path}: unreadable line {line!r}") from None
        if not all(math.isfinite(value) for value in (supply, *values)):
            raise DatasheetError(f"{path}: not finite: {line!r}")
        temperatures, transistors, model = curves.setdefault(supply, ([], [], []))
        temperatures.append(int(match.group(2)))
        transistors.append(values[0])
        model.append(values[1])
    if not curves or any(len(curve[0]) < 2 for curve in curves.values()):
        raise DatasheetError(f"{path}: no curve")
    return figures, curves


def read_model_card(path):
    """{parameter: value} of the fitted .model card."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.startswith(".model ")]
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if len(lines) != 1:
        raise DatasheetError(f"{path}: no single .model card")
    parameters = {}
    for word in lines[0].split()[3:]:
        name, _, value = word.partition("=")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: unreadable parameter {word!r}") from None
    for name in ("noise_white", "noise_flicker", "noise_exponent"):
        if name not in parameters or not math.isfinite(parameters[name]) or parameters[name] < 0:
            raise DatasheetError(f"{path}: no usable {name}")
    return parameters


def read_budget(path):
    """[(term, three sigma mV)], the RSS total's and the Monte Carlo's three sigma (mV), from the budget's CSV."""
    from budget.table import read_csv
    from budget.values import BudgetInputError

    try:
        terms, total, monte_carlo = read_csv(path)
    except BudgetInputError as error:
        raise DatasheetError(str(error)) from None
    return [(term, three_sigma) for _, term, three_sigma in terms], total[1], monte_carlo[1]


# ---------------------------------------------------------------- plots


COLOURS = {"tt": "#1565C0", "slow": "#2E7D32", "fast": "#C62828"}
SIZE = (6.4, 4.0)
DPI = 100


def netlist_words(runs, bench):
    leaves = extracted_leaves(runs, bench)
    return f"extracted {' and '.join(leaves)}" if leaves else "schematic"


def title_of(runs, bench, what):
    return f"{what}\nbench {bench}, tt / slow / fast, {netlist_words(runs, bench)}"


def run_folder(runs, bench, corner):
    folder = Path(runs) / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no run (make datasheet)")
    return folder


def plot_drift(runs, axes, first_release=None):
    for corner in CORNERS:
        code, temperatures, vref = read_drift_log(run_folder(runs, "drift", corner) / "command.log")
        axes.plot(temperatures, [1e3 * value for value in vref], "o-", markersize=3,
                  color=COLOURS[corner], label=f"{corner}, code {code}")
    title = "VREF after the trim at 27 °C, 3.3 V"
    if first_release:
        # the first release, without the curvature correction, dashed
        for corner in CORNERS:
            code, temperatures, vref = read_drift_log(run_folder(first_release, "drift", corner) / "command.log")
            axes.plot(temperatures, [1e3 * value for value in vref], "--", linewidth=1,
                      color=COLOURS[corner], label=f"{corner}, first release, code {code}")
        title += "; dashed: the first release, without the correction"
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title(title_of(runs, "drift", title), fontsize=9)


def plot_ladder(runs, axes):
    for corner in CORNERS:
        vref = read_ladder(run_folder(runs, "ladder", corner))
        axes.plot(range(len(vref)), [1e3 * value for value in vref], ".-", markersize=3,
                  color=COLOURS[corner], label=corner)
    axes.axhline(1200, color="grey", linewidth=0.6)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("VREF (mV)")
    axes.set_title(title_of(runs, "ladder", "VREF against the trim code, each corner's temperature and supply"), fontsize=9)


def plot_noise(runs, axes, records=None):
    band = read_band_noise(records) if records else {}
    for corner in CORNERS:
        frequency, (density,) = read_wrdata(run_folder(runs, "noise_spectrum", corner) / "noise_spectrum.txt", 1)
        axes.loglog(frequency, [1e9 * value for value in density], color=COLOURS[corner], label=f"{corner}, transistors")
        card = read_model_card(run_folder(runs, "model", corner) / "lizard_vref_fit.model")
        model = [1e9 * math.sqrt(card["noise_white"] + card["noise_flicker"] / value ** card["noise_exponent"])
                 for value in frequency]
        label = f"{corner}, model"
        if corner in band:
            label += f": {PEAK_TO_PEAK * band[corner]:.0f} µV p-p from 0.1 to 10 Hz"
        axes.loglog(frequency, model, "--", linewidth=0.8, color=COLOURS[corner], label=label)
    axes.axvline(1e3, color="grey", linewidth=0.6)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/√Hz)")
    axes.set_title(title_of(runs, "noise_spectrum", "Output noise at mid-code; model dashed (bench model)"), fontsize=9)


def plot_model(runs, figure):
    vref_axes, difference_axes = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    styles = {3.0: ":", 3.3: "-", 3.6: "--"}
    for corner in CORNERS:
        figures, curves = read_model_log(run_folder(runs, "model", corner) / "command.log")
        code, model_code, agree = int(figures["code"]), int(figures["model_code"]), figures["agree_mv"]
        for supply, (temperatures, transistors, model) in sorted(curves.items()):
            style = styles.get(supply, "-.")
            if supply == 3.3:
                vref_axes.plot(temperatures, [1e3 * value for value in transistors], "o", markersize=3,
                               color=COLOURS[corner], label=f"{corner}, code {code}, transistors")
                vref_axes.plot(temperatures, [1e3 * value for value in model], "-", linewidth=0.8, color=COLOURS[corner],
                               label=f"{corner}, model (own trim: code {model_code})")
            label = f"{corner}, {supply:.1f} V" + (f", largest {1e3 * agree:.0f} µV" if supply == 3.3 else "")
            difference_axes.plot(temperatures, [1e6 * (modelled - measured) for measured, modelled in zip(transistors, model)],
                                 style, marker=".", markersize=3, linewidth=0.8, color=COLOURS[corner], label=label)
    vref_axes.set_ylabel("VREF (mV)")
    difference_axes.set_ylabel("Model − transistors (µV)")
    difference_axes.set_xlabel("Temperature (°C)")
    vref_axes.set_title(title_of(runs, "model", "Model against the trimmed transistors"), fontsize=9)
    vref_axes.legend(fontsize=6)
    difference_axes.legend(fontsize=6)
    for axes in (vref_axes, difference_axes):
        axes.grid(True, linewidth=0.3)


def plot_budget(path, axes):
    terms, total, monte_carlo = read_budget(path)
    labels = [term for term, _ in terms] + ["total (RSS)", "Monte Carlo"]
    values = [value for _, value in terms] + [total, monte_carlo]
    colours = ["#78909C"] * len(terms) + ["#1565C0", "#C62828"]
    axes.barh(range(len(labels)), values, color=colours)
    axes.set_yticks(range(len(labels)), labels, fontsize=7)
    axes.invert_yaxis()
    axes.set_xlabel("3σ of the untrimmed VREF (mV)")
    axes.set_title("Error budget against the 40-seed Monte Carlo of bench vref\n"
                   f"tt, 27 °C, mid-code ({Path(path).name})", fontsize=9)


def plot_noise_shares(runs, axes):
    shares = {corner: read_noise_shares(run_folder(runs, "noise", corner)) for corner in CORNERS}
    blocks = sorted({block for found, _ in shares.values() for block in found},
                    key=lambda block: -shares["tt"][0].get(block, 0.0))
    labels = ["total"] + blocks
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        found, total = shares[corner]
        heights = [1e9 * total] + [1e9 * found.get(block, 0.0) for block in blocks]
        axes.bar([position + (index - 1) * width for position in range(len(labels))], heights, width,
                 color=COLOURS[corner], label=corner)
    axes.set_xticks(range(len(labels)), labels, fontsize=8)
    axes.set_ylabel("Noise density at 1 kHz (nV/√Hz)")
    axes.set_title(title_of(runs, "noise", "Output noise at 1 kHz, total and by block"), fontsize=9)
    axes.legend(fontsize=8)


def plot_psrr(runs, axes):
    for corner in CORNERS:
        frequency, (gain,) = read_wrdata(run_folder(runs, "psrr", corner) / "psrr_curve.txt", 1)
        axes.semilogx(frequency, [-value for value in gain], color=COLOURS[corner], label=corner)
    axes.axvline(1e4, color="grey", linewidth=0.6)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection (dB)")
    axes.set_title(title_of(runs, "psrr", "AVDD to VREF rejection"), fontsize=9)


def plot_loop(runs, figure):
    gain_axes, phase_axes = figure.subplots(2, 1, sharex=True)
    for corner in CORNERS:
        frequency, (gain, phase) = read_wrdata(run_folder(runs, "loop", corner) / "loop_curve.txt", 2)
        gain_axes.semilogx(frequency, gain, color=COLOURS[corner], label=corner)
        phase_axes.semilogx(frequency, phase, color=COLOURS[corner], label=corner)
    gain_axes.axhline(0, color="grey", linewidth=0.6)
    gain_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Phase (°)")
    phase_axes.set_xlabel("Frequency (Hz)")
    gain_axes.set_title(title_of(runs, "loop", "Regulation loop, opened at EAO, 0.5 pF gate load"), fontsize=9)
    gain_axes.legend(fontsize=8)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, linewidth=0.3)


def ramp_deck_of(folder):
    """The one ramp deck that the start-up bench wrote at its trimmed code."""
    decks = sorted(Path(folder).glob("ramp_code*.spice"))
    if len(decks) != 1:
        raise DatasheetError(f"{folder}: {len(decks)} ramp decks, expected one")
    return decks[0]


def plot_startup(runs, figure):
    axes_list = figure.subplots(1, 2, sharey=True)
    ramps = ((axes_list[0], "startup", "10 µs", "µs", 1e6), (axes_list[1], "startup_slow", "1 ms", "ms", 1e3))
    for axes, bench, ramp, unit, scale in ramps:
        for corner in CORNERS:
            folder = run_folder(runs, bench, corner)
            time, (vref,) = read_wrdata(folder / "startup_curve.txt", 1)
            ramp_time, ramp_supply = read_supply_ramp(ramp_deck_of(folder))
            ramp_time = ramp_time + [time[-1]]
            ramp_supply = ramp_supply + [ramp_supply[-1]]
            axes.plot([scale * value for value in ramp_time], ramp_supply, "--", linewidth=0.8, color=COLOURS[corner])
            axes.plot([scale * value for value in time], vref, color=COLOURS[corner], label=corner)
        axes.set_xlabel(f"Time ({unit})")
        axes.set_title(f"bench {bench}, {ramp} ramp", fontsize=9)
        axes.grid(True, linewidth=0.3)
    axes_list[0].set_ylabel("AVDD (dashed) and VREF (V)")
    axes_list[0].legend(fontsize=8)
    netlists = {netlist_words(runs, bench) for _, bench, _, _, _ in ramps}
    figure.suptitle(f"Start-up at the trimmed code, tt / slow / fast, {'; '.join(sorted(netlists))}", fontsize=9)


PLOTS = {
    "drift": plot_drift,
    "ladder": plot_ladder,
    "noise": plot_noise,
    "noise_shares": plot_noise_shares,
    "psrr": plot_psrr,
    "loop": plot_loop,
    "startup": plot_startup,
    "model": plot_model,
}
# plots that draw their own axes
WHOLE_FIGURE = ("loop", "startup", "model")


def write_plots(runs, folder, budget=None, first_release=None, records=None, only=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, draw in PLOTS.items():
        if only and name not in only:
            continue
        figure = plt.figure(figsize=SIZE, dpi=DPI)
        if name in WHOLE_FIGURE:
            draw(runs, figure)
        elif name == "drift":
            axes = figure.add_subplot()
            draw(runs, axes, first_release)
            axes.grid(True, linewidth=0.3)
            axes.legend(fontsize=7, ncol=2)
        elif name == "noise":
            axes = figure.add_subplot()
            draw(runs, axes, records)
            axes.grid(True, linewidth=0.3)
            axes.legend(fontsize=7, ncol=2)
        else:
            axes = figure.add_subplot()
            draw(runs, axes)
            axes.grid(True, linewidth=0.3)
            axes.legend(fontsize=8)
        figure.tight_layout()
        path = folder / f"{name}.png"
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        written.append(path)
    if budget:
        figure = plt.figure(figsize=SIZE, dpi=DPI)
        axes = figure.add_subplot()
        plot_budget(budget, axes)
        axes.grid(True, axis="x", linewidth=0.3)
        figure.tight_layout()
        path = folder / "budget.png"
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        written.append(path)
    return written


# ---------------------------------------------------------------- main


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default="build/signoff/lizard_vref", help="the sign-off run's folder")
    parser.add_argument("--config", default="signoff/lizard_vref.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    parser.add_argument("--layout", default="build/layout", help="folder of the drawn leaves' GDS")
    parser.add_argument("--plots", metavar="RUNS", help="also draw the PNGs from these plot runs")
    parser.add_argument("--png", default="doc/datasheet", help="folder of the PNGs")
    parser.add_argument("--budget", metavar="CSV", help="also draw the error budget from this CSV")
    parser.add_argument("--records", metavar="FOLDER", help="also write the model's records from make model_records")
    parser.add_argument("--first-release", metavar="RUNS", help="the first release's drift runs, drawn beside the drift plot's")
    parser.add_argument("--only", metavar="NAMES", help="with --plots, draw only these plots, with commas between")
    parser.add_argument("--check", action="store_true", help="fail if the datasheet's tables are stale")
    arguments = parser.parse_args()
    only = arguments.only.split(",") if arguments.only else None
    if only and not set(only) <= set(PLOTS):
        print(f"datasheet: --only names no plot of {', '.join(PLOTS)}: {arguments.only}", file=sys.stderr)
        return 2

    # the plots need no sign-off run, so they come first
    if arguments.plots and not arguments.check:
        try:
            for path in write_plots(arguments.plots, arguments.png, arguments.budget, arguments.first_release,
                                    arguments.records, only):
                print(f"datasheet: {path} ({path.stat().st_size // 1024} kB)")
        except (ResultsError, OSError) as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 1

    try:
        generated = sections(arguments.config, arguments.run, arguments.layout)
        # records and plots come from runs of their own, not from the sign-off run
        if arguments.records and not arguments.check:
            generated["records"] = records_table(arguments.records)
        if arguments.budget and not arguments.check:
            folder = Path(arguments.budget).parent
            generated["budget"] = report_text(folder / "budget.txt")
            generated["ki_study"] = report_text(folder / "ki_study.txt")
        text = Path(arguments.datasheet).read_text()
        updated = replace(text, generated)
    except (ResultsError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    if arguments.check:
        if updated != text:
            print(f"datasheet: {arguments.datasheet} differs from {arguments.run}; run make datasheet_tables")
            return 1
        print(f"datasheet: {arguments.datasheet} matches {arguments.run}")
        return 0

    Path(arguments.datasheet).write_text(updated)
    print(f"datasheet: {arguments.datasheet} written from {arguments.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
