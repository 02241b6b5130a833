import math
import os
import pathlib
import sys

import numpy as np

import macro_pattern
import waves

SAMPLE_BEFORE_EDGE = 0.3e-9  # rdata is judged just before the next clock edge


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
    return found


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        found = figures(waves.read(folder / "macro.dat"), macro_pattern.cycles(), vdd)
    except (KeyError, ValueError) as error:
        print(f"macro_post: {error}", file=sys.stderr)
        return 1
    missing = [name for name, value in found.items() if value is None]
    if missing:
        print(f"macro_post: no value for {', '.join(missing)}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
