import math
import os
import pathlib
import re
import subprocess
import sys

import gen_linebuf
import trim_search
import waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORDS = BITS = 16
PERIOD = 10e-9
ONES_ROW, ZEROS_ROW = 15, 0  # the far row reads all ones, the near row all zeros
FILLER = 1  # every other row stores 1, the most leakage against a read of zeros
EDGE = 100e-12
SAMPLE_BEFORE_EDGE = 0.3e-9
BLOCKS = ("column", "replica_column", "row_decoder", "read_timing")  # levels above the leaf cells
TRIM_SETTLE = 1e-9  # a new code is applied this long before the next clock edge


class BenchError(RuntimeError):
    pass


def schedule(codes):
    """Reads as (code, row, word): back-to-back pairs at each code, with one more read of ones at the first code."""
    reads = []
    for code in codes:
        reads += [(code, ONES_ROW, 0xFFFF), (code, ZEROS_ROW, 0x0000)]
    return reads[:2] + [reads[0]] + reads[2:]


# DECK

def buffer(name):
    return f"xbuffer_{name} in_{name} 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2"


def pwl(name, levels, moments):
    """A source that takes each level at its moment."""
    points = [(0.0, levels[0])]
    for moment, level in zip(moments[1:], levels[1:]):
        if level != points[-1][1]:
            points += [(moment, points[-1][1]), (moment + EDGE, level)]
    return f"v{name} in_{name} 0 pwl(" + " ".join(f"{moment * 1e9:.3f}n {level}" for moment, level in points) + ")"


def deck(header, reads):
    """One idle cycle, then the reads, one a cycle. The trim code moves just before the edge of a read at a new code."""
    names = gen_linebuf.names
    cycles = [None] + reads + [None]
    edges = [(index + 1) * PERIOD for index in range(len(cycles))]
    inputs = [0.0] + [edge - PERIOD / 2 for edge in edges[1:]]
    stop = edges[-1] + PERIOD / 2

    lines = ["trim bench: read timing, read decoder, 16 columns and the replica",
             f'.include "{header}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    lines += [f'.include "{ROOT / "spice" / name}.spice"' for name in BLOCKS]
    lines += ["", "vsupply vdd 0 {vdd}", "vbench vdd_bench 0 {vdd}", ""]

    lines += ["* CLOCK AND PORT INPUTS"]
    period = PERIOD * 1e9
    lines += [f"vclk in_clk 0 pulse(0 {{vdd}} {period:g}n 0.1n 0.1n {period / 2 - 0.1:g}n {period:g}n)", buffer("clk")]
    level = lambda on: "{vdd}" if on else "0"
    lines += [pwl("ren", [level(cycle is not None) for cycle in cycles], inputs), buffer("ren")]
    for bit in range(4):
        rows = [cycle[1] if cycle else 0 for cycle in cycles]
        lines += [pwl(f"raddr{bit}", [level(row >> bit & 1) for row in rows], inputs), buffer(f"raddr{bit}")]

    lines += ["", "* TRIM CODE"]
    codes, moments = [], []
    for edge, cycle in zip(edges, cycles):
        if cycle and (not codes or cycle[0] != codes[-1]):
            codes.append(cycle[0])
            moments.append(max(edge - TRIM_SETTLE, 0.0) if moments else 0.0)
    for bit in range(3):
        lines += [pwl(f"trim{bit}", [level(code >> bit & 1) for code in codes], moments), buffer(f"trim{bit}")]

    lines += ["", "* READ PORT",
              "xread clk ren " + names("raddr", 4) + " sae " + names("ra", 4) + " ren_en rpre_b rwl_rep_0 vdd 0 read_timing",
              "xdecoder " + names("ra", 4) + " ren_en " + names("rwl", WORDS, "_0") + " vdd 0 row_decoder"]

    lines += ["", "* COLUMNS, WRITE PORT IDLE"]
    idle_writes = " ".join(["0"] * WORDS)
    for bit in range(BITS):
        lines.append(f"xcolumn{bit} {idle_writes} " + names("rwl", WORDS, f"_{bit + 1}") + f" rpre_b sae 0 0 0 0 rdata{bit} vdd 0 column")
        lines.append(f"xload{bit} rdata{bit} 0 0 vdd_bench vdd_bench load{bit} sky130_fd_sc_hd__inv_1")
    lines += ["xreplica rwl_rep_17 rpre_b trim0 trim1 trim2 sae vdd 0 replica_column", ""]

    lines += ["* WORDLINE WIRES"]
    for row in range(WORDS):
        for bit in range(BITS):
            lines += gen_linebuf.wire(f"rwl{row}_{bit}", f"rwl{row}_{bit}", f"rwl{row}_{bit + 1}", gen_linebuf.CELL_WIDTH_UM, ground="0")
    for bit in range(BITS + 1):
        lines += gen_linebuf.wire(f"rwl_rep_{bit}", f"rwl_rep_{bit}", f"rwl_rep_{bit + 1}", gen_linebuf.CELL_WIDTH_UM, ground="0")
    lines += [f"Cwire_rpre_b rpre_b 0 {gen_linebuf.ROW_WIRE_UM * gen_linebuf.WIRE_FF_PER_UM:.3g}f", ""]

    # The trip point comes from a spare sense stage on a slow ramp, so its own delay moves the figure by a few mV.
    lines += ["* SENSE TRIP POINT", f"vtrip trip_in 0 pwl(0 {{vdd}} {stop * 1e9:g}n 0)",
              "xtrip trip_in 0 trip_out trip_q vdd 0 rbl_sense", ""]

    lines += ["* STORED DATA"]
    for row in range(WORDS):
        one = {ONES_ROW: 1, ZEROS_ROW: 0}.get(row, FILLER)
        for bit in range(BITS):
            lines.append(f".ic v(xcolumn{bit}.xcell{row}.q)={level(one)} v(xcolumn{bit}.xcell{row}.qb)={level(not one)}")

    saved = ["v(clk)", "v(sae)", "v(trip_in)", "v(trip_out)"] + [f"v(rdata{bit})" for bit in range(BITS)]
    saved += [f"v(xcolumn{bit}.rbl)" for bit in range(BITS)]
    lines += ["", ".save " + " ".join(saved), ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 100p {stop * 1e9:g}n", "wrdata trim.dat " + " ".join(saved), ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text()
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", output):
        raise BenchError(f"ngspice failed in {name}; see {folder / name}.log")


# MEASUREMENT

def measure(wave, reads, vdd):
    """Per code: whether every read came back right, the sense margin and the column that crosses last."""
    time = wave["time"]
    trips = waves.crossings(time, wave["v(trip_out)"], vdd / 2, rising=True)
    if len(trips) != 1:
        raise BenchError(f"the spare sense stage switched {len(trips)} times on its ramp")
    trip = waves.value_at(time, wave["v(trip_in)"], trips[0])

    results = {}
    for index, (code, row, word) in enumerate(reads):
        edge = (index + 2) * PERIOD
        found = results.setdefault(code, {"trip": trip, "margin": math.inf, "last_column": None, "correct": True})
        sample = edge + PERIOD - SAMPLE_BEFORE_EDGE
        for bit in range(BITS):
            if (waves.value_at(time, wave[f"v(rdata{bit})"], sample) > vdd / 2) != bool(word >> bit & 1):
                found["correct"] = False
        if word != 0xFFFF:
            continue
        sae = waves.crossings(time, wave["v(sae)"], vdd / 2, rising=True, start=edge, stop=edge + PERIOD)
        if not sae:
            raise BenchError(f"sae never rose in the read at {edge * 1e9:.0f} ns")
        for bit in range(BITS):
            falls = waves.crossings(time, wave[f"v(xcolumn{bit}.rbl)"], trip, rising=False, start=edge, stop=edge + PERIOD)
            margin = sae[0] - (falls[0] if falls else math.inf)
            if margin < found["margin"]:
                found["margin"], found["last_column"] = margin, bit
    return results


def search(folder, header, vdd):
    """Read at every code from the top down, then let the production search pick from the pass log."""
    reads = schedule(range(trim_search.TOP, -1, -1))
    simulate(folder, "search", deck(header, reads))
    results = measure(waves.read(folder / "trim.dat"), reads, vdd)
    log = []
    for code in range(trim_search.TOP, -1, -1):
        log.append(f"{code} {'pass' if results[code]['correct'] else 'fail'}")
        if not results[code]["correct"]:
            break
    (folder / "search_pass.log").write_text("\n".join(log) + "\n")
    return results, trim_search.choose(trim_search.read_log("\n".join(log)))


def report(results, code):
    print(f"trip_point_mv = {results[code]['trip'] * 1e3:.6g}")
    for each in sorted(results, reverse=True):
        print(f"margin_code{each}_ps = {results[each]['margin'] * 1e12:.6g}")
        print(f"pass_code{each} = {int(results[each]['correct'])}")
    finite = [each for each in sorted(results) if math.isfinite(results[each]["margin"])]
    steps = [(results[high]["margin"] - results[low]["margin"]) * 1e12 for low, high in zip(finite, finite[1:]) if high == low + 1]
    if steps:
        print(f"trim_step_ps = {min(steps):.6g}")
        print(f"trim_step_max_ps = {max(steps):.6g}")
    passing = [results[each]["margin"] for each in results if results[each]["correct"]]
    if passing:
        print(f"m_f_ps = {min(passing) * 1e12:.6g}")  # smallest margin that still read right, an upper bound on m_f
    failing = [each for each in sorted(results, reverse=True) if not results[each]["correct"]]
    print(f"first_fail_code = {failing[0] if failing else -1}")
    print(f"trim_code = {code}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    try:
        if not sample:
            results, code = search(folder, header, vdd)
            report(results, code)
            chosen = results[code]
        else:
            # The corner's code comes from a search with mismatch off, then this sample is measured at that code.
            text = header.read_text()
            nominal, count = re.subn(r"(?im)^(\.param\s+mc_mm_switch\s*=\s*)1\b", r"\g<1>0", text)
            if count != 1:
                raise BenchError("the sample's header has no MC_MM_SWITCH=1 line to switch off")
            (folder / "header_nominal.spice").write_text(nominal)
            results, code = search(folder, folder / "header_nominal.spice", vdd)
            print(f"trim_code = {code}")
            reads = schedule([code])
            simulate(folder, "sample", deck(header, reads))
            chosen = measure(waves.read(folder / "trim.dat"), reads, vdd)[code]
        if not chosen["correct"]:
            raise BenchError(f"the read at the chosen code {code} came back wrong")
        print(f"last_column = {chosen['last_column']}")
        print(f"sense_margin_ps = {chosen['margin'] * 1e12:.6g}")
    except (BenchError, trim_search.RejectedDie, waves.WaveError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
