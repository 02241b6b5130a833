import math
import os
import pathlib
import sys

import numpy as np

import macro_pattern
import waves

SAMPLE_BEFORE_EDGE = 0.3e-9  # rdata is judged just before the next clock edge
TRIP_OUTPUT_TOLERANCE = 5e-3
TRIP_INPUT_TOLERANCE = 1e-3
LEAD_FILE = "sae_lead.txt"


def rdata_errors(wave, steps, vdd):
    """Count wrong rdata bits at the end of every cycle that has an expected word."""
    errors = 0
    for step in steps:
        if step.expected is None:
            continue
        moment = step.edge + macro_pattern.PERIOD - SAMPLE_BEFORE_EDGE
        for bit in range(macro_pattern.BITS):
            level = waves.value_at(wave["time"], wave[f"v(rdata{bit})"], moment) > vdd / 2
            errors += level != bool(step.expected >> bit & 1)
    return errors


def clock_edges(wave, steps, vdd):
    """The clock's rising crossings at the macro pin, one per cycle, nearest each nominal edge."""
    found = waves.crossings(wave["time"], wave["v(clk)"], vdd / 2, rising=True)
    edges = []
    for step in steps:
        near = [moment for moment in found if abs(moment - step.edge) < macro_pattern.PERIOD / 4]
        if len(near) != 1:
            raise waves.WaveError(f"cycle {step.index}: {len(near)} clock edges near {step.edge * 1e9:.1f} ns")
        edges.append(near[0])
    return edges


def first_read_start(wave, steps, edges, vdd):
    """The stimulus starts each sense latch at the inverse of the first word read, so that every bit of the first read
    changes. Fails when an rdata bit did not start there, as when the latch nodes were not found."""
    for step, edge in zip(steps, edges):
        if step.expected is None:
            continue
        same = [bit for bit in range(macro_pattern.BITS)
                if (waves.value_at(wave["time"], wave[f"v(rdata{bit})"], edge) > vdd / 2) == bool(step.expected >> bit & 1)]
        if same:
            raise waves.WaveError(f"rdata{same[0]} already held the first read's value at its edge, so the sense "
                                  "latches did not start at the inverse of the first word read")
        return


def read_access(wave, steps, edges, vdd):
    """Worst time from the clock edge to the last crossing of a bit that a read changes into its correct value."""
    worst, previous = None, None
    for step, edge in zip(steps, edges):
        if step.read_row is None:
            continue
        for bit in range(macro_pattern.BITS):
            value = bool(step.expected >> bit & 1)
            if previous is not None and bool(previous >> bit & 1) == value:
                continue
            moments = waves.crossings(wave["time"], wave[f"v(rdata{bit})"], vdd / 2, rising=value,
                                      start=edge, stop=edge + macro_pattern.PERIOD)
            if moments:
                access = moments[-1] - edge
                worst = access if worst is None else max(worst, access)
        previous = step.expected
    return worst


def read_path(wave, steps, edges, vdd):
    """Latest time from the clock edge to the enable, the read wordline and sae rising, over every read."""
    latest = {"read_enable_ns": None, "read_wordline_ns": None, "read_sae_ns": None}
    for step, edge in zip(steps, edges):
        if step.read_row is None:
            continue
        nets = {"read_enable_ns": "v(xdut.ren_en)", "read_wordline_ns": f"v(xdut.rwl{step.read_row})",
                "read_sae_ns": "v(xdut.sae)"}
        for name, net in nets.items():
            moments = waves.crossings(wave["time"], wave[net], vdd / 2, rising=True, start=edge, stop=edge + macro_pattern.PERIOD)
            if not moments:
                raise waves.WaveError(f"cycle {step.index}: {net} never rose")
            delay = (moments[0] - edge) * 1e9
            latest[name] = delay if latest[name] is None else max(latest[name], delay)
    return latest


def unselected_wordline_peak(wave, steps, edges):
    """Highest voltage on any wordline during a cycle that does not select it, from the second cycle on.

    The port state latches power up in either state, so the first cycle can fire one read before
    the replica clears it. That is no address race, and it is left out here."""
    peak = -math.inf
    for step, edge in list(zip(steps, edges))[1:]:
        for stem, selected in (("wwl", step.write_row), ("rwl", step.read_row)):
            for row in range(macro_pattern.WORDS):
                if row == selected:
                    continue
                stop = min(edge + macro_pattern.PERIOD, wave["time"][-1])
                values = waves.window(wave["time"], wave[f"v(xdut.{stem}{row})"], edge, stop)
                peak = max(peak, float(values.max()))
    return peak


def falling_gap(wave, steps, edges, vdd, first, second, select):
    """Smallest time from `first` falling to `second` falling, within each cycle that `select` picks."""
    gaps = []
    for step, edge in zip(steps, edges):
        if not select(step):
            continue
        start, stop = edge, edge + macro_pattern.PERIOD
        one = waves.crossings(wave["time"], wave[first(step)], vdd / 2, rising=False, start=start, stop=stop)
        two = waves.crossings(wave["time"], wave[second(step)], vdd / 2, rising=False, start=start, stop=stop)
        if not one or not two:
            raise waves.WaveError(f"cycle {step.index}: no falling edge of {first(step) if not one else second(step)}")
        gaps.append(two[0] - one[0])
    return min(gaps) if gaps else None


def rising_to_falling(wave, steps, edges, vdd, first, second, select):
    """Smallest time from `first` rising to `second` falling, within each cycle that `select` picks."""
    gaps = []
    for step, edge in zip(steps, edges):
        if not select(step):
            continue
        start, stop = edge, edge + macro_pattern.PERIOD
        one = waves.crossings(wave["time"], wave[first], vdd / 2, rising=True, start=start, stop=stop)
        two = waves.crossings(wave["time"], wave[second(step)], vdd / 2, rising=False, start=start, stop=stop)
        if not one or not two:
            raise waves.WaveError(f"cycle {step.index}: no edge of {first if not one else second(step)}")
        gaps.append(two[0] - one[0])
    return min(gaps) if gaps else None


def lowest_high_write_bitline(wave, steps, vdd):
    """Lowest voltage on the write bitline that must stay high, while the selected wordline is up."""
    lowest = math.inf
    for step in steps:
        if step.write_row is None:
            continue
        wordline = wave[f"v(xdut.wwl{step.write_row})"]
        start, stop = step.edge, step.edge + macro_pattern.PERIOD
        rises = waves.crossings(wave["time"], wordline, vdd / 2, rising=True, start=start, stop=stop)
        falls = waves.crossings(wave["time"], wordline, vdd / 2, rising=False, start=start, stop=stop)
        if not rises or not falls or falls[0] < rises[0]:
            raise waves.WaveError(f"cycle {step.index}: no write wordline pulse on row {step.write_row}")
        for bit in range(macro_pattern.BITS):
            high = "wbl" if step.write_data >> bit & 1 else "wblb"  # d = 1 pulls WBLB low
            values = waves.window(wave["time"], wave[f"v(xdut.xcolumn{bit}.{high})"], rises[0], falls[0])
            lowest = min(lowest, float(values.min()))
    return lowest if math.isfinite(lowest) else None


def sense_trip(wave, vdd):
    """The spare sense stage's input, held by the bench where its output sits at half the supply.

    The loop must have held from the first clock edge on, or the value is no trip point."""
    after = wave["time"] >= macro_pattern.FIRST_EDGE
    if not after.any():
        raise waves.WaveError("the run ends before the first clock edge")
    held_in, held_out = wave["v(trip_in)"][after], wave["v(trip_out)"][after]
    if np.abs(held_out - vdd / 2).max() > TRIP_OUTPUT_TOLERANCE:
        raise waves.WaveError(f"the trip stage's output strayed {np.abs(held_out - vdd / 2).max() * 1e3:.1f} mV from half the supply")
    if np.ptp(held_in) > TRIP_INPUT_TOLERANCE:
        raise waves.WaveError(f"the trip point moved by {np.ptp(held_in) * 1e3:.1f} mV during the run")
    trip = float(np.mean(held_in))
    if not 0 < trip < vdd:
        raise waves.WaveError(f"the sense trip point {trip:.4g} V lies outside the supply")
    return trip


def read_window(wave, step, edge, vdd):
    """The read wordline's rise and fall at half the supply within the read's cycle."""
    wordline = wave[f"v(xdut.rwl{step.read_row})"]
    stop = edge + macro_pattern.PERIOD
    rises = waves.crossings(wave["time"], wordline, vdd / 2, rising=True, start=edge, stop=stop)
    falls = waves.crossings(wave["time"], wordline, vdd / 2, rising=False, start=edge, stop=stop)
    if not rises or not falls or falls[-1] < rises[0]:
        raise waves.WaveError(f"cycle {step.index}: no read wordline pulse on row {step.read_row}")
    return rises[0], falls[-1]


def sae_leads(wave, steps, edges, vdd, trip):
    """For every read: sae's rise less the latest fall through the trip point of a bitline that reads a one.

    A stored one turns the read stack on, so only those bitlines fall. Each read gives
    (cycle, row, beside a write, lead in seconds, the column that crossed last)."""
    time, found = wave["time"], []
    for step, edge in zip(steps, edges):
        if step.read_row is None or step.expected is None:
            continue
        ones = [bit for bit in range(macro_pattern.BITS) if step.expected >> bit & 1]
        if not ones:
            continue
        stop = edge + macro_pattern.PERIOD
        sae = waves.crossings(time, wave["v(xdut.sae)"], vdd / 2, rising=True, start=edge, stop=stop)
        if not sae:
            raise waves.WaveError(f"cycle {step.index}: sae never rose")
        latest, last_column = -math.inf, None
        for bit in ones:
            falls = waves.crossings(time, wave[f"v(xdut.xcolumn{bit}.rbl)"], trip, rising=False, start=edge, stop=stop)
            if not falls:
                raise waves.WaveError(f"cycle {step.index}: the read bitline of column {bit} never fell through the trip point")
            if falls[0] > latest:
                latest, last_column = falls[0], bit
        found.append((step.index, step.read_row, step.write_row is not None, sae[0] - latest, last_column))
    return found


def smallest_lead(leads, beside_write):
    chosen = [lead for _, _, beside, lead, _ in leads if beside == beside_write]
    return min(chosen) if chosen else None


def lead_table(leads):
    lines = ["cycle row read lead_ps last_column"]
    for cycle, row, beside, lead, column in leads:
        lines.append(f"{cycle} {row} {'beside_write' if beside else 'alone'} {lead * 1e12:.1f} {column}")
    return "\n".join(lines) + "\n"


def high_read_bitline_headroom(wave, steps, edges, vdd, trip):
    """Lowest voltage on a read bitline that reads a zero, while the wordline is up, less the trip point.

    Only reads that share their cycle with a write count: a falling write bitline couples into the
    read bitline beside it."""
    lowest = math.inf
    for step, edge in zip(steps, edges):
        if step.read_row is None or step.write_row is None or step.expected is None:
            continue
        rise, fall = read_window(wave, step, edge, vdd)
        for bit in range(macro_pattern.BITS):
            if step.expected >> bit & 1:
                continue
            values = waves.window(wave["time"], wave[f"v(xdut.xcolumn{bit}.rbl)"], rise, fall)
            lowest = min(lowest, float(values.min()))
    return lowest - trip if math.isfinite(lowest) else None


def address_to_enable_guard(wave, steps, edges, vdd):
    """Smallest time from the read address complements settling to the read enable's start.

    The levels are the timing bench's: a complement that swings by more than half the supply has
    settled at its last crossing of 10 % or 90 % of the supply, and the enable starts at 10 %. The
    true address bits reach the predecoder one inverter earlier, so they are not saved. A read whose
    address does not change has no race and is left out."""
    time, guards = wave["time"], []
    for step, edge in zip(steps, edges):
        if step.read_row is None:
            continue
        stop = edge + macro_pattern.PERIOD
        starts = waves.crossings(time, wave["v(xdut.ren_en)"], 0.1 * vdd, rising=True, start=edge, stop=stop)
        if not starts:
            raise waves.WaveError(f"cycle {step.index}: ren_en never rose")
        window_stop = edge + macro_pattern.PERIOD / 2
        settled = []
        for bit in range(4):
            net = wave[f"v(xdut.xread_decoder.xpredecode.a{bit}_b)"]
            if np.ptp(waves.window(time, net, edge, window_stop)) <= vdd / 2:
                continue
            moments = [moment for level in (0.1 * vdd, 0.9 * vdd)
                       for moment in waves.crossings(time, net, level, start=edge, stop=window_stop)]
            if not moments:
                raise waves.WaveError(f"cycle {step.index}: a{bit}_b swings without reaching 10 % or 90 % of the supply")
            settled.append(max(moments))
        if settled:
            guards.append(starts[0] - max(settled))
    return min(guards) if guards else None


def average_power(wave, steps, vdd):
    """Supply power over the cycles that both read and write, from the macro's supply current."""
    both = [step for step in steps if step.write_row is not None and step.read_row is not None]
    if not both:
        return None
    start, stop = both[0].edge, both[-1].edge + macro_pattern.PERIOD
    time, current = wave["time"], wave["i(vmacro)"]
    inside = (time > start) & (time < stop)
    moments = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[waves.value_at(time, current, start)], current[inside], [waves.value_at(time, current, stop)]])
    charge = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(moments)))
    return -charge / (stop - start) * vdd  # the source's current flows out of its positive node


def figures(wave, steps, vdd):
    edges = clock_edges(wave, steps, vdd)
    first_read_start(wave, steps, edges, vdd)
    access = read_access(wave, steps, edges, vdd)
    found = {"errors": rdata_errors(wave, steps, vdd),
             "read_access_ns": access * 1e9 if access is not None else None,
             "unselected_wordline_peak_mv": unselected_wordline_peak(wave, steps, edges) * 1e3}
    found.update(read_path(wave, steps, edges, vdd))
    writes = lambda step: step.write_row is not None
    reads = lambda step: step.read_row is not None
    far_write = lambda step: f"v(xdut.wwl{step.write_row})"
    far_read = lambda step: f"v(xdut.rwl{step.read_row})"
    low = lowest_high_write_bitline(wave, steps, vdd)
    found["high_write_bitline_min_mv"] = low * 1e3 if low is not None else None
    power = average_power(wave, steps, vdd)
    found["power_mw"] = power * 1e3 if power is not None else None
    gap = falling_gap(wave, steps, edges, vdd, far_write, lambda step: "v(xdut.wpre_b)", writes)
    found["wordline_to_write_precharge_ps"] = gap * 1e12 if gap is not None else None
    gap = rising_to_falling(wave, steps, edges, vdd, "v(xdut.sae)", lambda step: "v(xdut.rpre_b)", reads)
    found["sae_to_read_precharge_ps"] = gap * 1e12 if gap is not None else None
    gap = rising_to_falling(wave, steps, edges, vdd, "v(xdut.sae)", far_read, reads)
    found["sae_to_read_wordline_fall_ps"] = gap * 1e12 if gap is not None else None

    # SENSE TIMING
    trip = sense_trip(wave, vdd)
    found["sense_trip_mv"] = trip * 1e3
    leads = sae_leads(wave, steps, edges, vdd, trip)
    for name, beside in (("sae_lead_alone_min_ps", False), ("sae_lead_beside_write_min_ps", True)):
        lead = smallest_lead(leads, beside)
        found[name] = lead * 1e12 if lead is not None else None
    headroom = high_read_bitline_headroom(wave, steps, edges, vdd, trip)
    found["rbl_high_headroom_min_mv"] = headroom * 1e3 if headroom is not None else None
    guard = address_to_enable_guard(wave, steps, edges, vdd)
    found["address_to_enable_guard_ps"] = guard * 1e12 if guard is not None else None
    return found, leads


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        found, leads = figures(waves.read(folder / "macro.dat"), macro_pattern.cycles(), vdd)
    except (KeyError, ValueError) as error:
        print(f"macro_post: {error}", file=sys.stderr)
        return 1
    missing = [name for name, value in found.items() if value is None]
    if missing:
        print(f"macro_post: no value for {', '.join(missing)}", file=sys.stderr)
        return 1
    (folder / LEAD_FILE).write_text(lead_table(leads))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
