"""Types out the wire budget of the drawn core from the plan's floorplan: for each wire that the drawing adds, its
resistance and capacitance at ss_cold and ff_hot, and the delay that they add on the read path.

    wire_budget.py              the table, in markdown, for doc/wire_budget.md
"""
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LIBERTY = PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib"
RESISTANCE = PDK / "libs.tech" / "combined" / "continuous"

# The kit's Liberty corners nearest to ours, and the input edge that the drivers see there
CORNERS = {"ss_cold": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "parameters_res_high.spice", 0.20),
           "ff_hot": ("sky130_fd_sc_hd__ff_100C_1v95.lib", "parameters_res_low.spice", 0.05)}

# FLOORPLAN (um)
PITCH = 4.60           # column pitch, drawn
ROW_PITCH = 3.22       # bitcell height, drawn
ROWS = COLUMNS = 16
PERIPHERY = 19.39      # drawn column 70.91 tall, less 16 rows
ROW_LENGTH = (COLUMNS + 1) * PITCH   # a row wire across the 16 columns and the replica
WIRE_FF_PER_UM = 0.15  # the estimate that the schematic levels use
STRIP_WIDTH = 0.34     # the drawn column's metal 3 strips
TRACK_WIDTH = 0.14     # a minimum metal 1 or metal 2 track


class BudgetError(RuntimeError):
    pass


# LIBERTY

def block(text, start):
    """The text between the brace that opens at or after start and the brace that closes it."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise BudgetError("a Liberty group never closes")


def cell_group(text, cell):
    found = re.search(rf'\bcell \("{re.escape(cell)}"\)', text)
    if not found:
        raise BudgetError(f"the Liberty holds no cell {cell}")
    return block(text, found.end())


def pin_group(cell_text, pin):
    found = re.search(rf'\bpin \("{re.escape(pin)}"\)', cell_text)
    if not found:
        raise BudgetError(f"the cell has no pin {pin}")
    return block(cell_text, found.end())


def numbers(text):
    return [float(word) for word in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", text)]


def table(pin_text, name):
    """index_1 (input edge, ns), index_2 (load, pF) and the rows of values (ns) of every table called name."""
    tables = []
    for found in re.finditer(rf"\b{name} \(", pin_text):
        body = block(pin_text, found.end())
        parts = {}
        for key in ("index_1", "index_2", "values"):
            match = re.search(rf'{key}\s*\((.*?)\);', body, re.S)
            if not match:
                raise BudgetError(f"a {name} table has no {key}")
            parts[key] = numbers(match[1])
        edges, loads, values = parts["index_1"], parts["index_2"], parts["values"]
        if len(values) != len(edges) * len(loads):
            raise BudgetError(f"a {name} table holds {len(values)} values for {len(edges)} by {len(loads)}")
        tables.append((edges, loads, [values[row * len(loads):(row + 1) * len(loads)] for row in range(len(edges))]))
    if not tables:
        raise BudgetError(f"the pin has no {name} table")
    return tables


def slope_ps_per_ff(liberty_text, cell, output, edge_ns, load_ff):
    """The larger of rise and fall: extra delay in ps for each fF at the output, between the two table loads around
    load_ff, in the row of the input edge nearest edge_ns."""
    pin = pin_group(cell_group(liberty_text, cell), output)
    worst = 0.0
    for name in ("cell_rise", "cell_fall"):
        for edges, loads, rows in table(pin, name):
            row = rows[min(range(len(edges)), key=lambda index: abs(edges[index] - edge_ns))]
            load = load_ff * 1e-3
            upper = next((index for index, value in enumerate(loads) if value >= load), len(loads) - 1)
            upper = max(upper, 1)
            slope = (row[upper] - row[upper - 1]) / (loads[upper] - loads[upper - 1])  # ns/pF, so ps/fF
            worst = max(worst, slope)
    return worst


def pin_capacitance_ff(liberty_text, cell, pin):
    match = re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)\s*;", pin_group(cell_group(liberty_text, cell), pin))
    if not match:
        raise BudgetError(f"{cell} pin {pin} has no capacitance")
    return float(match[1]) * 1e3


# SHEET RESISTANCE

def sheet_resistance(parameters_text, layer):
    """Ohm per square of res_generic_LAYER at corner_factor 1, from the kit's corner parameters."""
    match = re.search(rf"sw_sky130_fd_pr__res_generic_{layer}_rs = \{{([-0-9.]+)\+corner_factor\*([-0-9.e]+)\}}",
                      parameters_text)
    if not match:
        raise BudgetError(f"no sheet resistance for {layer}")
    return float(match[1]) + float(match[2])


# WIRES

# name, path, layer, width, length, driver cell and output, the far end's loads as (cell, pin, count) or fF,
# and the capacitance that the schematic levels already give the wire (fF).
# path: "data" delays the data bitline's crossing, so the guard loses it; "replica" and "sae" delay sae, so the guard
# and read access gain it; "precharge" uses the slack from the precharge's release to the wordline; "write" is off the
# read path.
WIRES = [
    ("predecoded line, read port", "data", "m2", TRACK_WIDTH, PERIPHERY + ROWS * ROW_PITCH + 10,
     ("sky130_fd_sc_hd__inv_4", "Y"), [("sky130_fd_sc_hd__nand2_2", "A", 4)], 7.0),
    ("replica's copy of a predecoded line", "replica", "m2", TRACK_WIDTH, PERIPHERY + ROWS * ROW_PITCH + 10,
     ("sky130_fd_sc_hd__inv_4", "Y"), [("sky130_fd_sc_hd__nand2_2", "A", 4)], 7.0),
    ("read wordline, across the replica and 16 columns", "data", "m3", STRIP_WIDTH, ROW_LENGTH,
     ("sky130_fd_sc_hd__inv_8", "Y"), 16 * 2.88, COLUMNS * PITCH * WIRE_FF_PER_UM),
    ("rwl_rep, the length of a read wordline", "replica", "m3", STRIP_WIDTH, ROW_LENGTH,
     ("sky130_fd_sc_hd__inv_8", "Y"), 16 * 2.88 - COLUMNS * PITCH * WIRE_FF_PER_UM, ROW_LENGTH * WIRE_FF_PER_UM),
    ("sae, driver to the far column", "sae", "m3", STRIP_WIDTH, ROW_LENGTH + 5,
     ("sky130_fd_sc_hd__inv_8", "Y"), 16 * 2.51, COLUMNS * PITCH * WIRE_FF_PER_UM),
    ("rpre_b, read timing to the far column", "precharge", "m3", STRIP_WIDTH, ROW_LENGTH + 20,
     ("sky130_fd_sc_hd__nand3_4", "Y"), 17 * 1.99, COLUMNS * PITCH * WIRE_FF_PER_UM),
    ("wpre_b, write timing to the far column", "write", "m3", STRIP_WIDTH, COLUMNS * PITCH + 20,
     ("sky130_fd_sc_hd__buf_8", "X"), 16 * 3.0, COLUMNS * PITCH * WIRE_FF_PER_UM),
    ("write wordline, across 16 columns", "write", "m3", STRIP_WIDTH, COLUMNS * PITCH + 5,
     ("sky130_fd_sc_hd__inv_8", "Y"), 16 * 2.0, COLUMNS * PITCH * WIRE_FF_PER_UM),
]


def far_load_ff(liberty_text, loads):
    if isinstance(loads, (int, float)):
        return float(loads)
    return sum(count * pin_capacitance_ff(liberty_text, cell, pin) for cell, pin, count in loads)


def budget(texts):
    """Per wire and corner: R (ohm), the drawn wire's C (fF), the C that it adds over the schematic's estimate, the
    driver's delay for it and the wire's own delay to its far end, R times half its C plus its far load (ps)."""
    rows = []
    for name, path, layer, width, length, (cell, output), loads, estimate in WIRES:
        wire_ff = length * WIRE_FF_PER_UM
        row = {"name": name, "path": path, "layer": layer, "length": length, "wire_ff": wire_ff,
               "added_ff": wire_ff - estimate, "driver": cell.removeprefix("sky130_fd_sc_hd__")}
        for corner, (liberty, parameters) in texts.items():
            load = far_load_ff(liberty, loads)
            resistance = sheet_resistance(parameters, layer) * length / width
            slope = slope_ps_per_ff(liberty, cell, output, CORNERS[corner][2], load + wire_ff)
            row[corner] = {"ohm": resistance, "driver_ps": slope * (wire_ff - estimate),
                           "wire_ps": resistance * (wire_ff / 2 + load) * 1e-3}
        rows.append(row)
    return rows


GUARD_SIGN = {"data": -1, "replica": 1, "sae": 1, "precharge": 0, "write": 0}
ACCESS_SIGN = {"data": 0, "replica": 1, "sae": 1, "precharge": 0, "write": 0}


def totals(rows, corner):
    """The guard's and read access's change at the corner, in ps, over every wire."""
    moved = {"guard": 0.0, "access": 0.0}
    for row in rows:
        delay = row[corner]["driver_ps"] + row[corner]["wire_ps"]
        moved["guard"] += GUARD_SIGN[row["path"]] * delay
        moved["access"] += ACCESS_SIGN[row["path"]] * delay
    return moved


def markdown(rows):
    lines = ["| wire | path | layer | length (um) | C drawn (fF) | C added (fF) | driver | R ss_cold, ff_hot (ohm) "
             "| driver delay ss_cold, ff_hot (ps) | wire R times C ss_cold, ff_hot (ps) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        ss, ff = row["ss_cold"], row["ff_hot"]
        lines.append(f"| {row['name']} | {row['path']} | {row['layer']} | {row['length']:.1f} | {row['wire_ff']:.1f} "
                     f"| {row['added_ff']:+.1f} | {row['driver']} | {ss['ohm']:.1f}, {ff['ohm']:.1f} "
                     f"| {ss['driver_ps']:+.1f}, {ff['driver_ps']:+.1f} | {ss['wire_ps']:.2f}, {ff['wire_ps']:.2f} |")
    for corner in CORNERS:
        moved = totals(rows, corner)
        lines.append(f"\n{corner}: guard {moved['guard']:+.1f} ps, read access {moved['access']:+.1f} ps")
    return "\n".join(lines) + "\n"


def main():
    try:
        texts = {corner: ((LIBERTY / liberty).read_text(), (RESISTANCE / parameters).read_text())
                 for corner, (liberty, parameters, _) in CORNERS.items()}
        print(markdown(budget(texts)), end="")
    except (BudgetError, OSError) as error:
        print(f"wire budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
