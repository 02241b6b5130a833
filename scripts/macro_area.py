import argparse
import collections
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = "linebuf"
LAMBDA_UM = {"sky130A": 0.01}
CELL_LIBRARY = "sky130_fd_sc_hd__"

# Drawn cells take their layout's bounding box, wherever they are placed
DRAWN = ("column", "replica_column", "row_driver")
BITCELL = "bitcell"


class AreaError(ValueError):
    pass


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise AreaError(f"{path}: {error.strerror}") from None


# LEF
def lef_sizes(path):
    """Width and height in microns of every macro in a LEF file, by name."""
    sizes, macro = {}, None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if fields[:1] == ["MACRO"] and len(fields) == 2:
            macro = fields[1]
        elif fields[:1] == ["SIZE"] and macro is not None:
            match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
            try:
                width, height = float(match.group(1)), float(match.group(2))
            except (AttributeError, ValueError):
                raise AreaError(f"{path}: line {number} is not a SIZE line: {line.strip()!r}") from None
            if width <= 0 or height <= 0:
                raise AreaError(f"{path}: line {number} gives {macro} no area")
            sizes[macro] = (width, height)
        elif fields[:1] == ["END"] and fields[1:] == [macro]:
            if macro not in sizes:
                raise AreaError(f"{path}: macro {macro} has no SIZE")
            macro = None
    if not sizes:
        raise AreaError(f"{path}: no macro with a SIZE")
    return sizes


# SPICE
def subcircuits(paths):
    """Subcircuit instances of every .subckt in the files, as {name: [(instance, cell)]}."""
    found, current = {}, None
    for path in paths:
        lines = []
        for line in read_text(path).splitlines():
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        for line in lines:
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise AreaError(f"{path}: .subckt {fields[1]} inside {current}")
                current = fields[1]
                if current in found:
                    raise AreaError(f"{path}: subcircuit {current} is defined twice")
                found[current] = []
            elif keyword.startswith(".ends"):
                current = None
            elif current is None:
                continue
            elif keyword[0] == "x":
                names = [field for field in fields[1:] if "=" not in field]
                if not names:
                    raise AreaError(f"{path}: instance {fields[0]} names no cell")
                found[current].append((fields[0], names[-1]))
            elif keyword[0] == "m":
                raise AreaError(f"{path}: {current} holds transistor {fields[0]}, which has no area here")
        if current is not None:
            raise AreaError(f"{path}: subcircuit {current} has no .ends")
    return found


def leaf_counts(circuits, name, drawn=()):
    """Leaf cells under one subcircuit, counted through every level down to the drawn cells."""
    counts = collections.Counter()
    for _, cell in circuits[name]:
        if cell in circuits and cell not in drawn:
            counts.update(leaf_counts(circuits, cell, drawn))
        else:
            counts[cell] += 1
    return counts


# MAGIC
def mag_cell(path):
    """Bounding box in microns of a Magic cell, from its own paint and its subcells' boxes."""
    text = read_text(path)
    tech = re.search(r"^tech\s+(\S+)", text, re.M)
    if not tech or tech.group(1) not in LAMBDA_UM:
        raise AreaError(f"{path}: technology {tech.group(1) if tech else 'missing'} is not one this script knows")
    scale = re.search(r"^magscale\s+(\d+)\s+(\d+)", text, re.M)
    unit = LAMBDA_UM[tech.group(1)] * (int(scale.group(1)) / int(scale.group(2)) if scale else 1)

    boxes, uses, section, use = [], [], None, None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if line.startswith("<<"):
            section = line.strip("<> \t")
            use = None
        elif fields[:1] == ["use"]:
            use = {"cell": fields[1]}
            uses.append(use)
        elif fields[:1] == ["array"] and use is not None:
            raise AreaError(f"{path}: line {number}, arrayed subcells are not read")
        elif fields[:1] == ["transform"] and use is not None:
            use["transform"] = [int(value) for value in fields[1:7]]
        elif fields[:1] == ["box"] and use is not None:
            use["box"] = [int(value) for value in fields[1:5]]
        elif fields[:1] == ["rect"] and section not in (None, "checkpaint", "labels", "properties"):
            boxes.append([int(value) for value in fields[1:5]])

    placed = []
    for use in uses:
        if "transform" not in use or "box" not in use:
            raise AreaError(f"{path}: subcell {use['cell']} has no transform or box")
        a, b, c, d, e, f = use["transform"]
        left, bottom, right, top = use["box"]
        corners = [(a * x + b * y + c, d * x + e * y + f) for x in (left, right) for y in (bottom, top)]
        xs, ys = [x for x, _ in corners], [y for _, y in corners]
        box = [min(xs), min(ys), max(xs), max(ys)]
        boxes.append(box)
        placed.append((use["cell"], box))
    if not boxes:
        raise AreaError(f"{path}: the cell is empty")
    left = min(box[0] for box in boxes)
    bottom = min(box[1] for box in boxes)
    right = max(box[2] for box in boxes)
    top = max(box[3] for box in boxes)
    return {"width": (right - left) * unit, "height": (top - bottom) * unit, "unit": unit, "uses": placed}


def cell_pitch(column, cell):
    """Width and row pitch in microns of a cell placed in a column, from the span of its placements."""
    boxes = [box for name, box in column["uses"] if name == cell]
    if not boxes:
        raise AreaError(f"the column places no {cell}")
    span = max(box[3] for box in boxes) - min(box[1] for box in boxes)
    width = max(box[2] - box[0] for box in boxes)
    return width * column["unit"], span * column["unit"] / len(boxes), len(boxes)


# TABLE
def area_table(spice_paths, top, lef_path, layouts):
    """Rows of (block, copies, source, area each, area) for every block of the top, in um2."""
    circuits = subcircuits(spice_paths)
    if top not in circuits:
        raise AreaError(f"no subcircuit {top} in the SPICE files")
    sizes = lef_sizes(lef_path)
    drawn = {name: mag_cell(path) for name, path in layouts.items()}

    copies = collections.Counter(cell for _, cell in circuits[top])
    rows = []
    for block, count in copies.items():
        if block in drawn:
            box = drawn[block]
            rows.append((block, count, "drawn", box["width"] * box["height"]))
            continue
        if block not in circuits:
            raise AreaError(f"{top} places {block}, which is neither drawn nor defined in the SPICE files")
        area, leaves, cells, placed = 0.0, [], 0, []
        for cell, number in sorted(leaf_counts(circuits, block, drawn).items()):
            if cell in drawn:
                area += number * drawn[cell]["width"] * drawn[cell]["height"]
                placed.append(f"{number} drawn {cell}")
            elif cell.startswith(CELL_LIBRARY):
                if cell not in sizes:
                    raise AreaError(f"{cell} in {block} has no SIZE in {lef_path}")
                width, height = sizes[cell]
                area += number * width * height
                cells += number
            else:
                leaves.append(cell)
        if leaves:
            raise AreaError(f"{block} holds leaf cells {', '.join(leaves)}, which have no area here")
        source = " and ".join(placed + [f"{cells} standard cells"])
        rows.append((block, count, source, area))
    return [(block, count, source, each, count * each) for block, count, source, each in rows]


def main(argv):
    parser = argparse.ArgumentParser(description="Macro area from the drawn column and the standard cells' LEF sizes.")
    parser.add_argument("--layout", default=str(ROOT / "build" / "layout"), help="folder of the Magic cells (make layout)")
    parser.add_argument("--spice", default=str(ROOT / "spice"), help="folder of the SPICE levels")
    parser.add_argument("--lef", help="standard-cell LEF (default: the kit's sky130_fd_sc_hd.lef under $PDK_ROOT)")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--drawn", default=",".join(DRAWN), help="the drawn cells, with commas between them")
    options = parser.parse_args(argv[1:])

    lef = options.lef
    if lef is None:
        if not os.environ.get("PDK_ROOT"):
            print("macro_area: PDK_ROOT is not set and no --lef is given", file=sys.stderr)
            return 1
        lef = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
    layout = pathlib.Path(options.layout)
    spice = sorted(pathlib.Path(options.spice).glob("*.spice"))
    try:
        if not spice:
            raise AreaError(f"{options.spice}: no SPICE files")
        layouts = {name: layout / f"{name}.mag" for name in options.drawn.split(",")}
        if "column" not in layouts:
            raise AreaError("the column must be among the drawn cells")
        rows = area_table(spice, options.top, lef, layouts)
        column = mag_cell(layouts["column"])
        width, pitch, cells = cell_pitch(column, BITCELL)
    except AreaError as error:
        print(f"macro_area: {error}", file=sys.stderr)
        return 1

    print("| block | copies | from | area each (um2) | area (um2) |")
    print("|---|---|---|---|---|")
    for block, count, source, each, area in rows:
        print(f"| {block} | {count} | {source} | {each:.1f} | {area:.1f} |")
    print(f"| total | | | | {sum(row[4] for row in rows):.1f} |")
    print()
    print(f"column {column['width']:.2f} by {column['height']:.2f} um, "
          f"{BITCELL} {width:.2f} by {pitch:.2f} um at its pitch ({width * pitch:.2f} um2, {cells} in the column)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
