import math
import os
import pathlib
import re
import subprocess

import gen_linebuf

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORDS = BITS = 16
PERIOD = 10e-9
FIRST_EDGE = 2e-9  # the idle cycle's edge; the operating point already holds the stored data
ONES_ROW, ZEROS_ROW = 15, 0  # the far row reads all ones, the near row all zeros
FILLER = 1  # every other row stores 1, the most leakage against a read of zeros
EDGE = 100e-12
BLOCKS = ("replica_timing", "predecoder", "row_decoder", "read_timing")  # levels above the leaf cells
DEFAULT_CODE = 2  # on the pins of an untrimmed part, and in test mode until the search has run
TRIM_SETTLE = 1e-9  # a new code is applied this long before the next clock edge
# Time step. With ngspice's default truncation tolerance (trtol 7), a 50 ps largest step read the margins 20 to
# 55 ps above a 10 ps run, and 100 ps put sae 100 to 240 ps late. A tolerance of 1 keeps the 50 ps cap in the
# quiet stretches but shortens the steps at every edge: at fs_hot its margins lie within 6 ps of the 10 ps run's,
# at 60 % of that run's time. make step-check holds each figure against a run at a quarter of both steps.
STEP = 50e-12
LATCH_STEP = 5e-12  # the m_f bisection resolves 5 ps
TRUNCATION_TOLERANCE = 1
# Device bypass, off by default in ngspice, skips a device's evaluation while its voltages stay put. It cut the
# model's port deck by 28 % and a trim deck by 18 % of their time, and moved every edge of the port deck by 2 ps
# or less.
BYPASS = 1
DECKS = ("reduced", "full")
CAPACITANCE_HZ = 1e9  # far above the keeper's corner, far below the bitline wire's


class BenchError(RuntimeError):
    pass


def bench_run():
    """A command bench's run folder, header, netlist and supply, as signoff gives them in the environment."""
    return (pathlib.Path(os.environ["SIGNOFF_DIR"]), pathlib.Path(os.environ["SIGNOFF_HEADER"]),
            pathlib.Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))


def read_edge(index):
    """The clock edge of read number index, after the idle cycle."""
    return FIRST_EDGE + (index + 1) * PERIOD


# REDUCED COLUMN

# Column ports that every deck here holds at a rail: the supplies and the idle write port.
STATIC = {"vdd", "vss", "wpre_b", "wdrv", "d", "db"} | {f"wwl{row}" for row in range(WORDS)}
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_value(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)f?", word.lower())
    if not match:
        raise BenchError(f"{word!r} is not a SPICE value")
    return float(match[1]) * UNITS[match[2]]


def netlist_text(netlist):
    try:
        return pathlib.Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"no netlist: {error}") from None


def column_subcircuit(text):
    """The port list and the lines of the netlist's column, the extracted one once the column is drawn."""
    match = re.search(r"(?ims)^\.subckt\s+column\s(.*?)^\.ends\b", text)
    if not match:
        raise BenchError("the netlist holds no column; list it in the trim bench's cells")
    lines = []
    for line in match[1].splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines[0].split(), lines[1:]


def cell_nodes(lines, row):
    """The storage nodes of a row in the netlist's column: x.q and x.qb in the schematic, x_q and x_qb once extracted."""
    words = {word.lower() for line in lines for word in line.split()[1:]}
    if f"xcell{row}_q" in words and f"xcell{row}_qb" in words:
        return f"xcell{row}_q", f"xcell{row}_qb"
    if any(line.lower().startswith(f"xcell{row} ") for line in lines):
        return f"xcell{row}.q", f"xcell{row}.qb"
    raise BenchError(f"the column in the netlist has no storage nodes for row {row}")


def stored(row):
    return {ONES_ROW: 1, ZEROS_ROW: 0}.get(row, FILLER)


def reduced_column(text):
    """The netlist's column with every row but 15 and 0 cut down to its read stack, on its stored value.

    In the schematic a cut row becomes a replica_cell. In the extracted column its latch and write access
    devices go, and its storage nodes join the rail that they would hold, with their wire capacitance.
    Capacitors to nets that never move are summed into one to vss for each node."""
    ports, lines = column_subcircuit(text)
    cut = [row for row in range(WORDS) if row not in (ZEROS_ROW, ONES_ROW)]
    kept, removed, lumped = [], {row: 0 for row in cut}, {}
    rails = {}
    for row in cut:
        q, qb = cell_nodes(lines, row)
        if "." not in q:
            rails[q], rails[qb] = ("vdd", "vss") if stored(row) else ("vss", "vdd")
    for line in lines:
        words = line.split()
        cell = re.fullmatch(r"(?i)xcell(\d+)", words[0])
        if cell and int(cell[1]) in removed and words[-1] == "bitcell":
            row = int(cell[1])
            kept.append(f"xstack{row} {words[2]} {words[5]} {'vdd' if stored(row) else 'vss'} {words[7]} replica_cell")
            removed[row] = 6
            continue
        if words[0][0] in "xX" and any(words[index].lower() in rails for index in (1, 3)):
            row = int(re.search(r"xcell(\d+)_", (words[1] + " " + words[3]).lower())[1])
            removed[row] += 1
            continue
        words = [rails.get(word.lower(), word) for word in words]
        if words[0][0] in "cC" and len(words) == 4:
            ends = [word for word in words[1:3] if word.lower() not in STATIC]
            if len(ends) == 1:
                lumped[ends[0]] = lumped.get(ends[0], 0.0) + spice_value(words[3])
            if len(ends) < 2:
                continue
        kept.append(" ".join(words))
    wrong = {row: count for row, count in removed.items() if count != 6}
    if wrong:
        raise BenchError(f"cutting the column left rows with other than six devices removed: {wrong}")
    kept += [f"clump_{index} {node} vss {value * 1e15:.6g}f" for index, (node, value) in enumerate(sorted(lumped.items()))]
    return "\n".join([".subckt reduced_column " + " ".join(ports), *kept, ".ends reduced_column", ""])


def stored_nodes(netlist):
    """The storage nodes of the two rows that are read."""
    lines = column_subcircuit(netlist_text(netlist))[1]
    return {row: cell_nodes(lines, row) for row in (ONES_ROW, ZEROS_ROW)}


def reduced_from(netlist):
    return reduced_column(netlist_text(netlist))


# DECK

def buffer(name):
    return f"xbuffer_{name} in_{name} 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2"


def pwl(name, levels, moments):
    """A source that takes each level at its moment."""
    points = [(0.0, levels[0])]
    for moment, level in zip(moments[1:], levels[1:]):
        if level != points[-1][1]:
            points += [(moment, points[-1][1]), (moment + EDGE, level)]
    return f"v{name} in_{name} 0 pwl(" + " ".join(f"{moment * 1e9:.4f}n {level}" for moment, level in points) + ")"


def level(on):
    return "{vdd}" if on else "0"


def includes(header, netlist, kind):
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "spice" / name}.spice"' for name in BLOCKS]
    if kind == "full":
        column_subcircuit(netlist_text(netlist))  # the whole columns come from the netlist, so it must hold one
    else:
        lines += ["", reduced_from(netlist)]
    return lines


def port_cycles(reads):
    """One idle cycle, the reads, one a cycle, and one idle cycle: the cycles, their clock edges and the moments at
    which the port's inputs move, half a period before each edge."""
    cycles = [None] + list(reads) + [None]
    edges = [FIRST_EDGE + index * PERIOD for index in range(len(cycles))]
    inputs = [0.0] + [edge - PERIOD / 2 for edge in edges[1:]]
    return cycles, edges, inputs


def port_inputs(cycles, edges, inputs):
    """Clock, ren, raddr and the trim code from bench sources through buffers. A cycle is (code, row, ...); the code
    moves TRIM_SETTLE before the edge of the first read at a new code."""
    period = PERIOD * 1e9
    lines = [f"vclk in_clk 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e9:g}n 0.1n 0.1n {period / 2 - 0.1:g}n {period:g}n)", buffer("clk")]
    lines += [pwl("ren", [level(cycle is not None) for cycle in cycles], inputs), buffer("ren")]
    rows = [cycle[1] if cycle else 0 for cycle in cycles]
    for bit in range(4):
        lines += [pwl(f"raddr{bit}", [level(row >> bit & 1) for row in rows], inputs), buffer(f"raddr{bit}")]
    codes, moments = [], []
    for edge, cycle in zip(edges, cycles):
        if cycle and (not codes or cycle[0] != codes[-1]):
            codes.append(cycle[0])
            moments.append(max(edge - TRIM_SETTLE, 0.0) if moments else 0.0)
    for bit in range(3):
        lines += [pwl(f"trim{bit}", [level(code >> bit & 1) for code in codes], moments), buffer(f"trim{bit}")]
    return lines


# The read state latch has no reset, and the operating point can leave it halfway (0.68 V at ss_cold in the model's
# port deck), from where it fired a read late in the idle cycle that held sae up into the first read. Every read
# deck starts with the port idle.
PORT_IDLE = ".ic v(ren_en)=0"

# The dummy register toggles at every edge, and the read enable, the bitline crossing and sae come 20 to 85 ps later
# at one of its phases, while the margin moves by 1 ps or less. The operating point leaves the register in either
# state on the smallest numerical difference (device bypass alone flipped it), so a mismatch sample could cross at
# the other phase from its reference. Every read deck starts it low, which puts each read of ones at the later phase.
TOGGLE_NODES = ("a_891_413", "a_1059_315")  # the slave latch of the kit's dfxtp_2 layout, in phase with Q and inverted


def toggle_start(text):
    cell = re.search(r"(?ims)^\.subckt\s+sky130_fd_sc_hd__dfxtp_2\s(.*?)^\.ends", text)
    if not cell or not all(re.search(rf"\s{node}\s", cell[1]) for node in TOGGLE_NODES):
        raise BenchError("the netlist's dfxtp_2 has no slave latch nodes " + " and ".join(TOGGLE_NODES))
    same, inverted = TOGGLE_NODES
    return f".ic v(xread.toggle)=0 v(xread.xreg_toggle.{same})=0 v(xread.xreg_toggle.{inverted})={{vdd}}"


def transient(saved, stop, data, step=STEP, after=(), kept=()):
    """The time-step options, the saved nodes and the control block of a read deck, with the control lines of after
    once the transient is written out. kept are saved for after's analyses but not written with the transient."""
    return ["", f".option trtol={TRUNCATION_TOLERANCE:g} bypass={BYPASS}", ".save " + " ".join([*saved, *kept]), ".control",
            "set wr_singlescale", "set wr_vecnames", f"tran {step * 1e12:g}p {stop * 1e9:g}n",
            f"wrdata {data} " + " ".join(saved), *after, ".endc", ".end", ""]


def read_port(netlist):
    """Read timing, read decoder and the replica column with its wordline driver, as in the linebuf top, with the port
    idle and the dummy register in its state at the start."""
    names = gen_linebuf.names
    return [PORT_IDLE, toggle_start(netlist_text(netlist)), "xread clk ren " + names("raddr", 4) + " " + names("trim", 3) + " sae " + names("ra", 4)
            + " ren_en rpre_b rwl_rep_0 " + names("trim_q", 3) + " vdd 0 read_timing",
            "xdecoder " + names("ra", 4) + " ren_en " + names("rwl", WORDS) + " vdd 0 row_decoder",
            *gen_linebuf.replica("0"), *gen_linebuf.replica_wordline(ground="0")]


def deck(header, netlist, reads, kind="reduced", extra_saved=(), own_trips=None):
    """One idle cycle, then the reads, one a cycle, up to the edge after the last read.

    The trim code moves just before the edge of a read at a new code. With own_trips, (supply, centre) in volts, the
    deck then finds each column's own sense trip point near centre (own_trip_lines), which own_trips_from reads."""
    if kind not in DECKS:
        raise BenchError(f"unknown deck {kind!r}, not one of {', '.join(DECKS)}")
    names = gen_linebuf.names
    cycles, edges, inputs = port_cycles(reads)
    stop = edges[-1]

    lines = [f"trim bench: read timing, read decoder, 16 {kind} columns and the replica"]
    lines += includes(header, netlist, kind)
    lines += ["", "vsupply vdd 0 {vdd}", "vbench vdd_bench 0 {vdd}", ""]
    lines += ["* CLOCK, PORT INPUTS AND TRIM CODE"] + port_inputs(cycles, edges, inputs)
    # The drawn columns hold the wordlines, sae and rpre_b, as in the linebuf top.
    lines += ["", "* READ PORT AND REPLICA"] + read_port(netlist)

    lines += ["", "* COLUMNS, WRITE PORT IDLE"]
    idle_writes = " ".join(["0"] * WORDS)
    for bit in range(BITS):
        wordlines = names("rwl", WORDS)
        name = "column" if kind == "full" else "reduced_column"
        lines.append(f"xcolumn{bit} {idle_writes} {wordlines} rpre_b sae 0 0 0 0 rdata{bit} vdd 0 {name}")
        lines.append(f"xload{bit} rdata{bit} 0 0 vdd_bench vdd_bench load{bit} sky130_fd_sc_hd__inv_1")
    lines += ["", "* STORED DATA"]
    column = column_subcircuit(netlist_text(netlist))[1]
    for row in range(WORDS) if kind == "full" else (ZEROS_ROW, ONES_ROW):
        q, qb = cell_nodes(column, row)
        for bit in range(BITS):
            lines.append(f".ic v(xcolumn{bit}.{q})={level(stored(row))} v(xcolumn{bit}.{qb})={level(not stored(row))}")

    saved = ["v(sae)", *extra_saved]
    saved += [f"v(rdata{bit})" for bit in range(BITS)] + [f"v(xcolumn{bit}.rbl)" for bit in range(BITS)]
    after, kept = [], []
    if own_trips is not None:
        probe, after = own_trip_lines(*own_trips)
        lines += ["", "* OWN SENSE TRIP POINTS, OPEN DURING THE READS"] + probe
        kept = [f"v(xcolumn{bit}.sense_out)" for bit in range(BITS)]
    lines += transient(saved, stop, "trim.dat", after=after, kept=kept)
    return "\n".join(lines)


# OWN SENSE TRIP POINTS

# Under mismatch each column's skewed inverter trips at its own level, and a spare sense stage in a deck of its own
# carries a draw of its own, so it cannot stand for the columns that read. The read deck itself finds each column's
# trip point after the reads, on the same draws: every column's bitline hangs from one source through TRIP_OPEN
# during the reads (2 pA at most, against the keeper's microamps), which then closes to TRIP_CLOSED, and the source
# sweeps TRIP_WINDOW either side of the spare stage's trip point. A column's trip point is its bitline's level where
# its sense_out crosses mid-supply, as the spare stage's is. Each point of the sweep solves the whole deck (0.7 s at
# ss_cold), so the step is coarse: on a 10 mV grid the interpolated trip points of one ss_cold sample lay within
# 0.02 mV of a 1 mV grid's. In the 20 ss_cold samples of the clean-clone CI run of a0a0ea0 a sample's 16 columns lay
# 18.8 to 47.1 mV apart, within 29 mV of the trip point without mismatch and 44 mV of the sweep's centre.
TRIP_OPEN, TRIP_CLOSED = 1e12, 1.0
TRIP_SWEEP_STEP = 10e-3
TRIP_WINDOW = 120e-3


def own_trip_lines(vdd, centre):
    """The probe's netlist lines, and the control lines that sweep it and print own_tripN for every column."""
    low, high = max(centre - TRIP_WINDOW, 0.0), min(centre + TRIP_WINDOW, vdd)
    probe = ["vtrip trip_in 0 0"] + [f"rtrip{bit} xcolumn{bit}.rbl trip_in {TRIP_OPEN:g}" for bit in range(BITS)]
    control = [f"alter rtrip{bit} = {TRIP_CLOSED:g}" for bit in range(BITS)]
    control += [f"dc vtrip {low:.4f} {high:.4f} {TRIP_SWEEP_STEP * 1e3:g}m"]
    control += [f"meas dc own_trip{bit} find v(xcolumn{bit}.rbl) when v(xcolumn{bit}.sense_out)={vdd / 2:.6g}"
                for bit in range(BITS)]
    return probe, control


def own_trips_from(output, vdd):
    """Each column's own trip point, in volts, as the deck of own_trip_lines printed it."""
    return [trip_from(output, vdd, f"own_trip{bit}", f"the own trip point of column {bit}") for bit in range(BITS)]


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text()
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", output):
        raise BenchError(f"ngspice failed in {name}; see {folder / name}.log")
    return output


# TRIP POINT

def trip_deck(header, netlist, vdd):
    """A spare sense stage with its bitline input swept, so the trip point is static and no run's length moves it."""
    return "\n".join(["sense trip point: a spare sense stage, bitline input swept",
                      f'.include "{header}"', f'.include "{netlist}"', "",
                      "vsupply vdd 0 {vdd}", "vtrip trip_in 0 0", "xtrip trip_in 0 trip_out trip_q vdd 0 rbl_sense", "",
                      ".control", f"dc vtrip 0 {vdd:.6g} 0.5m",
                      f"meas dc trip_point find v(trip_in) when v(trip_out)={vdd / 2:.6g}", ".endc", ".end", ""])


def trip_from(output, vdd, name="trip_point", what="the sense trip point"):
    """The trip point that a sweep printed as name, which must lie inside the supply."""
    value = printed(output, name)
    if not 0 < value < vdd:
        raise BenchError(f"{what} lies outside the supply ({value:.4g} V)")
    return value


def trip_point(folder, header, netlist, vdd):
    return trip_from(simulate(folder, "trip", trip_deck(header, netlist, vdd)), vdd)


# COLUMN LOADS

LOADED = ("rwl15", "sae", "rpre_b")


def load_deck(header, netlist, bias):
    """One whole column with the read port's inputs biased at one rail through 1 Gohm, each fed 1 A AC."""
    ports = {port: port if port in LOADED else "0" for port in column_subcircuit(netlist_text(netlist))[0]
             if port not in ("vdd", "vss")}
    ports["q"] = "q"
    lines = [f"column loads on the read port, inputs at {bias}",
             f'.include "{header}"', f'.include "{netlist}"', "", "vsupply vdd 0 {vdd}", "",
             "xcolumn " + " ".join(ports.values()) + " vdd 0 column"]
    for node in LOADED:
        lines += [f"rbias_{node} {node} bias 1e9", f"i{node} 0 {node} dc 0 ac 1"]
    lines += [f"vbias bias 0 {level(bias == 'vdd')}", "", ".control", "op",
              f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
              "print " + " ".join(f"real(v({node})) imag(v({node}))" for node in LOADED), ".endc", ".end", ""]
    return "\n".join(lines)


def column_loads(folder, header, netlist):
    """Each read-port input's capacitance in one column, the mean of its values at the two rails, in farads.

    A gate's charge over a full swing lies between its small-signal capacitance off and on."""
    found = {node: 0.0 for node in LOADED}
    for bias in ("0", "vdd"):
        output = simulate(folder, f"loads_{bias}", load_deck(header, netlist, bias))
        for node in LOADED:
            found[node] += 0.5 * capacitance(printed(output, f"real(v({node}))"),
                                             printed(output, f"imag(v({node}))"), CAPACITANCE_HZ)
    return found


# LATCH COLUMN

def latch_column_deck(title, header, netlist, sources, wordlines, saved, stop, loads=None):
    """One reduced column and its rdata load (q), read through the wordlines named in wordlines (row: net), with sae
    driven from sae_b through an inv_8 like the replica's sae driver. The other 15 columns load sae and rpre_b, so
    that sae's edge at the latch is as slow as in the macro: as their capacitances from column_loads when loads is
    given, or else as 15 whole reduced columns, which cost ten times the run time. sources are the bench's pwl lines
    for rpre_b, sae_b and the wordlines, each driven through a buffer."""
    if loads is None:
        idle = [f"xidle{bit} " + " ".join(["0"] * 2 * WORDS) + f" rpre_b sae 0 0 0 0 idle_q{bit} vdd 0 reduced_column"
                for bit in range(1, BITS)]
    else:
        idle = [f"cidle_{node} {node} 0 {(BITS - 1) * loads[node] * 1e15:.6g}f" for node in ("sae", "rpre_b")]
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', "", reduced_from(netlist),
             "vsupply vdd 0 {vdd}", "vbench vdd_bench 0 {vdd}", "", "* BENCH EDGES THROUGH BUFFERS"]
    for text in sources:
        lines += [text, buffer(text.split()[1][len("in_"):])]
    lines += ["xsae_driver sae_b 0 0 vdd vdd sae sky130_fd_sc_hd__inv_8", "",
              "* COLUMN, ITS LOAD AND THE IDLE COLUMNS",
              "xcolumn " + " ".join(["0"] * WORDS + [wordlines.get(row, "0") for row in range(WORDS)])
              + " rpre_b sae 0 0 0 0 q vdd 0 reduced_column",
              *idle,
              "xload q 0 0 vdd_bench vdd_bench load sky130_fd_sc_hd__inv_1", "",
              *[f".ic v(xcolumn.{q})={level(stored(row))} v(xcolumn.{qb})={level(not stored(row))}"
                for row, (q, qb) in stored_nodes(netlist).items()],
              ".save " + " ".join(saved), ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {LATCH_STEP * 1e12:g}p {stop * 1e9:.4f}n", "wrdata latch.dat " + " ".join(saved), ".endc", ".end", ""]
    return "\n".join(lines)


# BITLINE CAPACITANCE

def capacitance(real, imaginary, frequency):
    """The capacitance of a node from its impedance to ground, C = Im(1/Z) / (2 pi f), which drops a parallel conductance."""
    magnitude = real * real + imaginary * imaginary
    if not magnitude or not math.isfinite(magnitude) or frequency <= 0:
        raise BenchError(f"no capacitance from Z = {real} + j{imaginary} at {frequency} Hz")
    value = -imaginary / magnitude / (2 * math.pi * frequency)
    if value <= 0:
        raise BenchError(f"the node is not capacitive at {frequency:g} Hz (Z = {real:.4g} + j{imaginary:.4g})")
    return value


BITLINES = {"data": "xwhole.rbl", "reduced": "xreduced.rbl", "replica": "xreplica.rbl"}


def capacitance_deck(header, netlist):
    """The whole column, a reduced column and the replica, precharged with the precharge off, each bitline fed 1 A AC."""
    column_subcircuit(netlist_text(netlist))
    lines = ["bitline capacitance: whole column, reduced column and replica, precharged",
             f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "spice" / "replica_timing"}.spice"', "",
             reduced_from(netlist),
             "vsupply vdd 0 {vdd}", "",
             "* READ PRECHARGE OFF, WORDLINES LOW, WRITE PORT IDLE",
             "xwhole " + " ".join(["0"] * 2 * WORDS) + " vdd 0 0 0 0 0 q_whole vdd 0 column",
             "xreduced " + " ".join(["0"] * 2 * WORDS) + " vdd 0 0 0 0 0 q_reduced vdd 0 reduced_column",
             "xreplica 0 vdd replica_sense " + " ".join(["0"] * WORDS) + " vdd 0 replica_column",
             "xreplica_timing 0 replica_sense 0 0 0 sae vdd 0 replica_timing", ""]
    lines += [f"i{name} 0 {node} dc 0 ac 1" for name, node in BITLINES.items()]
    lines += [".nodeset " + " ".join(f"v({node})={{vdd}}" for node in BITLINES.values()), "",
              ".control", "op", "print " + " ".join(f"v({node})" for node in BITLINES.values()),
              f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
              "print " + " ".join(f"real(v({node})) imag(v({node}))" for node in BITLINES.values()),
              ".endc", ".end", ""]
    return "\n".join(lines)


def printed(output, name):
    """The last value that ngspice printed as 'name = value'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
    if not found:
        raise BenchError(f"ngspice printed no {name}")
    try:
        return float(found[-1].rstrip(","))
    except ValueError:
        raise BenchError(f"ngspice printed {name} = {found[-1]!r}, not a number") from None


def bitline_capacitances(folder, header, netlist, vdd):
    output = simulate(folder, "capacitance", capacitance_deck(header, netlist))
    found = {}
    for name, node in BITLINES.items():
        if printed(output, f"v({node})") < 0.9 * vdd:
            raise BenchError(f"the {name} bitline is not precharged at the operating point")
        found[name] = capacitance(printed(output, f"real(v({node}))"), printed(output, f"imag(v({node}))"), CAPACITANCE_HZ)
    return found
