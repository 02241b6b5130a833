import math
import os
import pathlib
import re
import subprocess
import sys

import gen_linebuf
import read_decks
import trim_bench
import waves
from read_decks import DEFAULT_CODE, BenchError, buffer, level, pwl, simulate

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORDS = BITS = 16
PERIOD = read_decks.PERIOD
FIRST_EDGE = read_decks.FIRST_EDGE
ROW = read_decks.ONES_ROW
# sae lies on a line from code 1 to 6 within 1 ps (CI run of c9f6146), so the line is fitted where the search
# decides. Code 0 fires sae from the replica wordline and is timed on its own.
LINE_CODES = (6, 4, 3, 1)
CODES = LINE_CODES + (0,)
PARAMETERS = ("t_enable_ns", "t_wordline_ns", "c_bitline_ff", "v_swing_v", "i_read_ua",
              "t_sae_base_ns", "t_step_ns", "t_sae_code0_ns", "m_f_ns", "t_latch_ns")


# BITLINE CURRENT

def probed_column(text):
    """The netlist's column with its read bitline brought out as a last port."""
    ports, lines = read_decks.column_subcircuit(text)
    if not any(re.search(r"(?i)(^|\s)rbl(\s|$)", line) for line in lines):
        raise BenchError("the netlist's column has no node rbl")
    return "\n".join([".subckt probed_column " + " ".join(ports) + " rbl", *lines, ".ends probed_column", ""])


RAMP_START, RAMP_STOP = 10e-9, 410e-9  # slow enough that the bitline's own capacitance draws under 0.1 uA


def current_deck(header, netlist, vdd, trip, swept):
    """Row 15 reading a one with the precharge off, either the bitline ramped from vdd to the trip point with the
    wordline high, or the wordline ramped up with the bitline halfway down the swing.

    Ramps in a transient, from an operating point that holds the stored data: a DC sweep flipped a cell at one
    point of the sweep. The other rows hold ones behind low wordlines, as in the trim bench, so their leakage is in."""
    text = read_decks.netlist_text(netlist)
    ramp = f"pwl(0 {{0}} {RAMP_START * 1e9:g}n {{0}} {RAMP_STOP * 1e9:g}n {{1}})"
    if swept == "bitline":
        sources = [f"vforce rbl 0 {ramp.format(vdd, trip)}", f"vwordline wordline 0 {vdd:.6g}"]
    else:
        sources = [f"vforce rbl 0 {(vdd + trip) / 2:.6g}", f"vwordline wordline 0 {ramp.format(0, vdd)}"]
    lines = [f"read bitline current: one column, row 15 reading a one, {swept} ramped",
             f'.include "{header}"', f'.include "{netlist}"', "", probed_column(text),
             "vsupply vdd 0 {vdd}", *sources, "",
             "xcolumn " + " ".join(["0"] * WORDS + ["wordline" if row == ROW else "0" for row in range(WORDS)])
             + " vdd 0 0 0 0 0 q vdd 0 rbl probed_column"]
    column = read_decks.column_subcircuit(text)[1]
    sets = []
    for row in range(WORDS):
        q, qb = read_decks.cell_nodes(column, row)
        sets += [f"v(xcolumn.{q})={level(read_decks.stored(row))}", f"v(xcolumn.{qb})={level(not read_decks.stored(row))}"]
    node = "rbl" if swept == "bitline" else "wordline"
    lines += [".nodeset " + " ".join(sets), "", ".save v(rbl) v(wordline) i(vforce)", ".control",
              "set wr_singlescale", "set wr_vecnames", f"tran 1n {RAMP_STOP * 1e9:g}n",
              f"wrdata {swept}.dat v({node}) i(vforce)", ".endc", ".end", ""]
    return "\n".join(lines)


def ramp(folder, name):
    """(swept voltage, current) over the ramp, in the order of the ramp."""
    wave = waves.read(folder / f"{name}.dat")
    node = "v(rbl)" if name == "bitline" else "v(wordline)"
    points = [(volts, amps) for moment, volts, amps in zip(wave["time"], wave[node], wave["i(vforce)"]) if moment >= RAMP_START]
    if len(points) < 10:
        raise BenchError(f"the {name} ramp has {len(points)} points")
    return [each[0] for each in points], [each[1] for each in points]


def half_current_voltage(voltage, current):
    """The wordline voltage at which the bitline's net current reaches half its value with the wordline at the top.

    A current that ramps up linearly removes the same charge as one switched fully on when it reaches half, so the
    bitline's fall is timed from the wordline's crossing of this voltage."""
    sunk = [-value for value in current]
    half = sunk[-1] / 2
    if not half > 0:
        raise BenchError("the read stack does not pull the bitline down with its wordline at the top")
    for index in range(1, len(sunk)):
        if sunk[index - 1] < half <= sunk[index]:
            share = (half - sunk[index - 1]) / (sunk[index] - sunk[index - 1])
            return voltage[index - 1] + share * (voltage[index] - voltage[index - 1])
    raise BenchError("the bitline current never reaches half its full value in the wordline sweep")


def bitline_time_per_farad(voltage, current):
    """The integral of dV / I over the swing, so that the fall takes C times it. The source sinks the stack's current."""
    total = 0.0
    for index in range(1, len(voltage)):
        low, high = -current[index - 1], -current[index]
        if low <= 0 or high <= 0:
            raise BenchError(f"the read stack does not pull the bitline down at {voltage[index]:.3f} V")
        total += abs(voltage[index] - voltage[index - 1]) * 0.5 * (1 / low + 1 / high)
    if not total > 0:
        raise BenchError("no swing to integrate over")
    return total


def read_current(folder, header, netlist, vdd, trip):
    """The current that the equation C dV / I needs (the swing over the integral of dV / I), and the wordline's
    half-current voltage."""
    for swept in ("bitline", "wordline"):
        simulate(folder, swept, current_deck(header, netlist, vdd, trip, swept))
    voltage, current = ramp(folder, "bitline")
    wordline, at_wordline = ramp(folder, "wordline")
    return (vdd - trip) / bitline_time_per_farad(voltage, current), half_current_voltage(wordline, at_wordline)


# PORT TIMING AND REPLICA

def port_deck(header, netlist, loads):
    """Read timing, read decoder and the replica, reading rows 15 and 0 at each code of CODES, so at both phases of the
    dummy register.

    The 16 columns are their read-port capacitances, from column_loads. A read of zeros at the first code goes
    before the timed ones, so that none of them is the first after the idle cycle."""
    timed = [(code, row) for code in CODES for row in (ROW, read_decks.ZEROS_ROW)]
    reads = [(CODES[0], read_decks.ZEROS_ROW)] + timed
    cycles, edges, inputs = read_decks.port_cycles(reads)
    lines = ["model port bench: read timing, read decoder and replica, the columns as their loads",
             f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "spice" / name}.spice"' for name in read_decks.BLOCKS]
    lines += ["", "vsupply vdd 0 {vdd}", "vbench vdd_bench 0 {vdd}", "", "* CLOCK, PORT INPUTS AND TRIM CODE"]
    lines += read_decks.port_inputs(cycles, edges, inputs)
    lines += ["", "* READ PORT AND REPLICA"] + read_decks.read_port(netlist)
    lines += ["", "* THE 16 COLUMNS' LOADS"]
    lines += [f"cload_rwl{row} rwl{row} 0 {BITS * loads['rwl15'] * 1e15:.6g}f" for row in range(WORDS)]
    lines += [f"cload_sae sae 0 {BITS * loads['sae'] * 1e15:.6g}f", f"cload_rpre_b rpre_b 0 {BITS * loads['rpre_b'] * 1e15:.6g}f"]
    saved = ["v(clk)", "v(ren_en)", f"v(rwl{ROW})", f"v(rwl{read_decks.ZEROS_ROW})", "v(sae)"]
    lines += read_decks.transient(saved, edges[-1], "port.dat")
    return "\n".join(lines), list(zip(timed, edges[2:-1]))


def first_rise(wave, net, threshold, start):
    found = waves.crossings(wave["time"], wave[net], threshold, rising=True, start=start, stop=start + PERIOD)
    if not found:
        raise BenchError(f"{net} never rose through {threshold:.3g} V in the read at {start * 1e9:.0f} ns")
    return found[0]


def fit_line(points):
    """Least-squares (intercept, slope, largest residual) of (x, y) points."""
    count = len(points)
    if count < 2:
        raise BenchError("a line needs two points")
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if not spread:
        raise BenchError("the points share one x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    intercept = mean_y - slope * mean_x
    return intercept, slope, max(abs(y - intercept - slope * x) for x, y in points)


def port_timing(folder, header, netlist, vdd, loads, wordline_on):
    """Clock to enable, enable to the wordline's half-current voltage, and enable to sae at each code, the latest
    over the reads of both rows."""
    text, reads = port_deck(header, netlist, loads)
    simulate(folder, "port", text)
    wave = waves.read(folder / "port.dat")
    enable, wordline, sae = [], [], {}
    for (code, row), nominal in reads:
        clock = first_rise(wave, "v(clk)", vdd / 2, nominal - PERIOD / 4)
        ren_en = first_rise(wave, "v(ren_en)", vdd / 2, clock)
        enable.append(ren_en - clock)
        wordline.append(first_rise(wave, f"v(rwl{row})", wordline_on, clock) - ren_en)
        sae[code] = max(sae.get(code, -math.inf), first_rise(wave, "v(sae)", vdd / 2, clock) - ren_en)
    base, step, residual = fit_line([(code, sae[code]) for code in LINE_CODES])
    if step <= 0:
        raise BenchError(f"sae comes earlier at a higher code (step {step * 1e12:.1f} ps)")
    return {"t_enable": max(enable), "t_wordline": max(wordline), "t_sae_base": base, "t_step": step,
            "sae_residual": residual, "sae": sae}


# LATCH

# A read of ones, then of zeros: (wordline up, sae up) in ns, each behind its own precharge
LATCH_READS = {read_decks.ONES_ROW: (1.2, 2.8), read_decks.ZEROS_ROW: (4.7, 6.3)}
LATCH_PRECHARGE = [(0.0, "0"), (1.0, "{vdd}"), (3.5, "0"), (4.5, "{vdd}")]
LATCH_STOP = 8.0


def latch_deck(header, netlist, loads):
    """One reduced column reading a one, then a zero, each long after its bitline has settled."""
    # A first sae pulse on the precharged bitline latches a zero, so the read of ones moves rdata up.
    sae_b = [(0.0, "{vdd}"), (0.1, "0"), (0.6, "{vdd}")]
    wordlines = []
    for row, (rise, clock) in LATCH_READS.items():
        sae_b += [(clock, "0"), (clock + 0.5, "{vdd}")]
        wordlines.append(pwl(f"rwl{row}", ["0", "{vdd}", "0"], [0.0, rise * 1e-9, (clock + 0.2) * 1e-9]))
    sources = [pwl("rpre_b", [each[1] for each in LATCH_PRECHARGE], [each[0] * 1e-9 for each in LATCH_PRECHARGE]),
               pwl("sae_b", [each[1] for each in sae_b], [each[0] * 1e-9 for each in sae_b]), *wordlines]
    return read_decks.latch_column_deck("model latch bench: one reduced column reading a one and a zero, sae from the sae driver",
                                        header, netlist, sources, {row: f"rwl{row}" for row in LATCH_READS},
                                        ["v(sae)", "v(q)"], LATCH_STOP * 1e-9, loads)


def latch_delay(folder, header, netlist, vdd, loads):
    """sae at the latch to rdata, the slower of a rising and a falling output."""
    simulate(folder, "latch", latch_deck(header, netlist, loads))
    wave = waves.read(folder / "latch.dat")
    delays = []
    for row, (_, clock) in LATCH_READS.items():
        sae = first_rise(wave, "v(sae)", vdd / 2, clock * 1e-9 - 0.5e-9)
        rising = read_decks.stored(row) == 1
        moves = waves.crossings(wave["time"], wave["v(q)"], vdd / 2, rising=rising, start=sae, stop=sae + 1.5e-9)
        if not moves:
            raise BenchError(f"rdata did not {'rise' if rising else 'fall'} after sae in the read of row {row}")
        delays.append(moves[0] - sae)
    return max(delays), delays


# TRANSISTOR READ PATH

def transistor_read(folder, header, netlist, vdd, trip, code):
    """The trim bench's deck, reading zeros, ones and zeros at one code: read access as the macro bench times it."""
    reads = [(code, read_decks.ZEROS_ROW, 0x0000), (code, ROW, 0xFFFF), (code, read_decks.ZEROS_ROW, 0x0000)]
    simulate(folder, "read", read_decks.deck(header, netlist, reads, extra_saved=["v(clk)"]))
    wave = waves.read(folder / "trim.dat")
    found = trim_bench.measure(wave, reads, vdd, trip)[code]
    clocks = {index: first_rise(wave, "v(clk)", vdd / 2, read_decks.read_edge(index) - PERIOD / 4) for index in (1, 2)}
    # measure times the crossing from the bench's nominal edge; the model times it from the clock at the macro
    crossing = found["latest"] - (clocks[1] - read_decks.read_edge(1))
    if found["errors"]:
        return {"correct": False, "sense_margin": found["margin"], "crossing": crossing}
    worst = 0.0
    for index, clock in clocks.items():
        rising = reads[index][2] == 0xFFFF
        for bit in range(BITS):
            moments = waves.crossings(wave["time"], wave[f"v(rdata{bit})"], vdd / 2, rising=rising,
                                      start=clock, stop=clock + PERIOD)
            if not moments:
                raise BenchError(f"rdata{bit} never changed in read {index}")
            worst = max(worst, moments[-1] - clock)
    return {"correct": True, "read_access": worst, "sense_margin": found["margin"], "crossing": crossing}


# MODEL IN ICARUS

def model_arguments(parameters):
    return [f"+{name}={parameters[name]:.6g}" for name in PARAMETERS]


COMMITTED = ROOT / "model" / "corners"
ARGUMENT = re.compile(r"\+([a-z_][a-z0-9_]*)=-?[0-9.eE+-]+")


def committed_arguments(path):
    """The plusargs of a model parameter file such as model/corners/CORNER.args, one for each parameter."""
    if not path.is_file():
        raise BenchError(f"missing {path}")
    arguments = [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    names = [match[1] if (match := ARGUMENT.fullmatch(each)) else None for each in arguments]
    if sorted(filter(None, names)) != sorted(PARAMETERS) or None in names:
        raise BenchError(f"{path} does not hold the model's {len(PARAMETERS)} +name=value arguments")
    return arguments


def run_model(folder, arguments, code, name="model"):
    """The model's read of zeros, ones and zeros at the code, in Icarus, from its plusargs: its printed figures."""
    program = folder / "read_access.vvp"
    sources = [ROOT / "benches" / "model" / "read_access.sv", ROOT / "model" / "linebuf.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(program), f"+code={code}", *arguments],
                         capture_output=True, text=True, timeout=60)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode or not re.search(r"(?m)^done$", ran.stdout):
        raise BenchError(f"the model run did not finish; see {folder / f'{name}.log'}")
    found = {name: read_decks.printed(ran.stdout, name) for name in ("errors", "read_access_ns", "crossing_ns", "sense_margin_ns")}
    found["correct"] = found["errors"] == 0
    return found


# AGREEMENT

def agreement(model, transistors):
    """The figures that compare the model's read at the default code with the transistors', and the reason when
    read access has no value to compare.

    Read access is the time to the right word, so when either side reads wrong the error is not printed, and
    signoff fails the row for its missing figure."""
    figures = [("transistor_read_correct", int(transistors["correct"])), ("model_read_correct", int(model["correct"])),
               ("transistor_sense_margin_ps", transistors["sense_margin"] * 1e12),
               ("model_sense_margin_ps", model["sense_margin_ns"] * 1e3),
               ("transistor_crossing_ns", transistors["crossing"] * 1e9), ("model_crossing_ns", model["crossing_ns"])]
    wrong = [name for name, found in (("transistors", transistors), ("model", model)) if not found["correct"]]
    if wrong:
        return figures, (f"the {' and the '.join(wrong)} read wrong at the default code {DEFAULT_CODE}, "
                         "so read access has no value to compare")
    access = transistors["read_access"] * 1e9
    error = (model["read_access_ns"] - access) / access * 100
    figures += [("transistor_read_access_ns", access), ("model_read_access_ns", model["read_access_ns"]),
                ("read_access_signed_error_pct", error), ("read_access_error_pct", abs(error))]
    return figures, None


def committed_agreement(model, transistors):
    """The committed model's read access at the default code against the transistors', as agreement gives it for
    the model fitted at this corner."""
    figures = [("committed_model_read_correct", int(model["correct"]))]
    if not (model["correct"] and transistors["correct"]):
        return figures, "the committed model or the transistors read wrong at the default code"
    access = transistors["read_access"] * 1e9
    error = (model["read_access_ns"] - access) / access * 100
    figures += [("committed_model_read_access_ns", model["read_access_ns"]),
                ("committed_model_signed_error_pct", error), ("committed_model_error_pct", abs(error))]
    return figures, None


# MAIN

def main():
    folder, header, netlist, vdd = read_decks.bench_run()
    try:
        trip = read_decks.trip_point(folder, header, netlist, vdd)
        loads = read_decks.column_loads(folder, header, netlist)
        bitline = read_decks.bitline_capacitances(folder, header, netlist, vdd)["data"]
        current, wordline_on = read_current(folder, header, netlist, vdd, trip)
        port = port_timing(folder, header, netlist, vdd, loads, wordline_on)
        latch, latch_both = latch_delay(folder, header, netlist, vdd, loads)
        m_f = trim_bench.smallest_margin(folder, header, netlist, vdd, trip, loads=loads)
        parameters = {"t_enable_ns": port["t_enable"] * 1e9, "t_wordline_ns": port["t_wordline"] * 1e9,
                      "c_bitline_ff": bitline * 1e15, "v_swing_v": vdd - trip, "i_read_ua": current * 1e6,
                      "t_sae_base_ns": port["t_sae_base"] * 1e9, "t_step_ns": port["t_step"] * 1e9,
                      "t_sae_code0_ns": port["sae"][0] * 1e9, "m_f_ns": m_f * 1e9, "t_latch_ns": latch * 1e9}
        (folder / "model.args").write_text("\n".join(model_arguments(parameters)) + "\n")
        for name in PARAMETERS:
            print(f"{name} = {parameters[name]:.6g}")
        for code, moment in sorted(port["sae"].items()):
            print(f"sae_code{code}_ns = {moment * 1e9:.6g}")
        print(f"latch_rise_ns = {latch_both[0] * 1e9:.6g}")
        print(f"latch_fall_ns = {latch_both[1] * 1e9:.6g}")
        print(f"wordline_half_current_v = {wordline_on:.6g}")
        print(f"sae_fit_residual_ps = {port['sae_residual'] * 1e12:.6g}")
        for node, value in loads.items():
            print(f"column_{node}_ff = {value * 1e15:.6g}")

        model = run_model(folder, model_arguments(parameters), DEFAULT_CODE)
        transistors = transistor_read(folder, header, netlist, vdd, trip, DEFAULT_CODE)
        committed = run_model(folder, committed_arguments(COMMITTED / f'{os.environ["SIGNOFF_CORNER"]}.args'), DEFAULT_CODE, "committed_model")
        for compared in (agreement(model, transistors), committed_agreement(committed, transistors)):
            figures, reason = compared
            for name, value in figures:
                print(f"{name} = {value:.6g}")
            if reason:
                print(f"model bench: {reason}", file=sys.stderr)
    except (BenchError, waves.WaveError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
