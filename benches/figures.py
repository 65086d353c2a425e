#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# figures.py   figures of the converter benches from their data
# ----------------------------------------------------------------------------
"""Reads the table a bench wrote with wrdata and prints its figures as
'name = value' lines.  Exits non-zero, printing no figure, when the data
cannot give one."""

import argparse
import math
import os
import sys

FULL_SCALE = 1.0          # V differential
BITS = 6
CODES = 1 << BITS
LSB = FULL_SCALE / CODES
OPENING_WINDOW = 10e-9    # the shared switch opens within this after an edge
READ_DELAY = 50e-9        # code register settles well before this
LATENCY_EDGES = 2         # a sample at edge k is read after edge k+2


class DataError(Exception):
    pass


# ---------------------------------------------------------------- reading
def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise DataError("no data file %s" % path)
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise DataError("%s has no vector names" % path)
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if len(words) != len(header):
                raise DataError("%s line %d has %d values, not %d" % (path, number, len(words), len(header)))
            try:
                values = [float(w) for w in words]
            except ValueError:
                raise DataError("%s line %d is not numeric" % (path, number))
            for name, value in zip(header, values):
                columns[name].append(value)
    if len(columns["time"]) < 2:
        raise DataError("%s holds no samples" % path)
    return columns


def value_at(times, values, t):
    """Linear interpolation; a time outside the record is an error."""
    if t < times[0] or t > times[-1]:
        raise DataError("time %.4g s is outside the record" % t)
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    share = (t - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def clock_edges(times, clock, threshold):
    """Times of every crossing of threshold, rising and falling."""
    edges = []
    for i in range(1, len(times)):
        a, b = clock[i - 1] - threshold, clock[i] - threshold
        if (a < 0 <= b) or (a >= 0 > b):
            share = a / (a - b)
            edges.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return edges


def crossings(times, values, threshold, rising):
    found = []
    for i in range(1, len(times)):
        a, b = values[i - 1] - threshold, values[i] - threshold
        if (rising and a < 0 <= b) or (not rising and a >= 0 > b):
            share = a / (a - b)
            found.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return found


def boosted_falls(columns, name):
    """Falls of a boosted gate line through half of its high level."""
    times, gate = columns["time"], columns[name]
    ordered = sorted(gate)
    high = ordered[int(0.9 * (len(ordered) - 1))]
    if high <= 0:
        raise DataError("%s never rises" % name)
    return crossings(times, gate, high / 2, rising=False)


def switch_openings(columns, edges):
    """Opening of the shared bottom-plate switch after each edge, or None.

    The gate is boosted above vdd, so it is taken as open where it falls
    through half of its high level."""
    falls = boosted_falls(columns, "ps_bst")
    openings = []
    for edge in edges:
        found = [t for t in falls if edge <= t < edge + OPENING_WINDOW]
        openings.append(found[0] if found else None)
    return openings


def opening(openings, edge):
    if openings[edge] is None:
        raise DataError("the shared switch does not open after edge %d" % edge)
    return openings[edge]


def ideal_code(vid):
    return min(max(int(math.floor(CODES * (vid + FULL_SCALE / 2) / FULL_SCALE)), 0), CODES - 1)


def read_code(columns, t, high):
    bits = ["code%d" % b for b in range(BITS - 1, -1, -1)]
    code = 0
    for name in bits:
        if name not in columns:
            raise DataError("no vector %s" % name)
        code = 2 * code + (1 if value_at(columns["time"], columns[name], t) > high / 2 else 0)
    return code


# ---------------------------------------------------------------- ramp
def ramp_samples(columns, first_edge, samples, vdd):
    """(input, ideal code, converter code) of each ramp sample."""
    for name in ("clk", "vid", "valid", "ps_bst"):
        if name not in columns:
            raise DataError("no vector %s" % name)
    times = columns["time"]
    edges = clock_edges(times, columns["clk"], vdd / 2)
    openings = switch_openings(columns, edges)
    rows = []
    for k in range(samples):
        sample_edge = first_edge + k
        read_edge = sample_edge + LATENCY_EDGES
        if read_edge >= len(edges):
            raise DataError("record ends before the code of sample %d" % k)
        read_time = edges[read_edge] + READ_DELAY
        if value_at(times, columns["valid"], read_time) < vdd / 2:
            raise DataError("valid is low for sample %d" % k)
        vid = value_at(times, columns["vid"], opening(openings, sample_edge))
        rows.append((vid, ideal_code(vid), read_code(columns, read_time, vdd)))
    return rows


def ramp_errors(columns, first_edge, samples, vdd):
    """Code error of each ramp sample against an ideal quantizer, in LSB."""
    return [code - ideal for _, ideal, code in ramp_samples(columns, first_edge, samples, vdd)]


def ramp_figures(columns, first_edge, samples, vdd):
    errors = ramp_errors(columns, first_edge, samples, vdd)
    worst = max(range(len(errors)), key=lambda i: abs(errors[i]))
    return {"max_error_lsb": abs(errors[worst]), "worst_sample": worst,
            "codes_off": sum(1 for e in errors if e != 0)}


# ---------------------------------------------------------------- wake-up
MIN_GOOD_CODES = 8


def valid_code_errors(columns, vdd, after):
    """Worst code error and count of the valid codes read after a time."""
    times = columns["time"]
    edges = clock_edges(times, columns["clk"], vdd / 2)
    openings = switch_openings(columns, edges)
    worst, good = 0, 0
    for k in range(LATENCY_EDGES, len(edges)):
        read_time = edges[k] + READ_DELAY
        if read_time > times[-1]:
            break
        if read_time < after or value_at(times, columns["valid"], read_time) < vdd / 2:
            continue
        vid = value_at(times, columns["vid"], opening(openings, k - LATENCY_EDGES))
        error = read_code(columns, read_time, vdd) - ideal_code(vid)
        worst = max(worst, abs(error))
        good += 1
    return worst, good


def wake_figures(columns, vdd):
    """Enable to the first valid code; every valid code must be within 1 LSB."""
    for name in ("clk", "en", "vid", "valid", "ps_bst"):
        if name not in columns:
            raise DataError("no vector %s" % name)
    times = columns["time"]
    enables = crossings(times, columns["en"], vdd / 2, rising=True)
    if len(enables) != 1:
        raise DataError("en rises %d times, not once" % len(enables))
    valid_rises = crossings(times, columns["valid"], vdd / 2, rising=True)
    valid_falls = crossings(times, columns["valid"], vdd / 2, rising=False)
    if not valid_rises:
        raise DataError("valid never rises")
    if len(valid_rises) > 1 or [t for t in valid_falls if t > valid_rises[0]]:
        raise DataError("valid falls again after it rose")
    if valid_rises[0] < enables[0]:
        raise DataError("valid rises before en")

    worst, good = valid_code_errors(columns, vdd, enables[0])
    if good < MIN_GOOD_CODES:
        raise DataError("only %d valid codes in the record" % good)

    # A code more than 1 LSB off leaves the wake time unmeasured, while its
    # error is still printed so that a miss reads as a number.
    result = {"valid_codes": good, "max_error_lsb": worst}
    if worst <= 1:
        result["wake_ns"] = round((valid_rises[0] - enables[0]) * 1e9, 2)
    return result


# ---------------------------------------------------------------- burst
MIN_BURST_CODES = 6
CHARGE_TAIL = 100e-9      # the burst's charge runs on past en falling
OFF_WINDOW = 500e-9       # power-down current, ending OFF_GUARD before the second enable
OFF_GUARD = 10e-9


def integral(times, values, start, stop):
    """Trapezoidal integral of a sampled record between two times."""
    if start < times[0] or stop > times[-1] or stop <= start:
        raise DataError("integral from %g to %g lies outside the record" % (start, stop))
    inside = [i for i in range(len(times)) if start < times[i] < stop]
    points = [(start, value_at(times, values, start))]
    points += [(times[i], values[i]) for i in inside]
    points.append((stop, value_at(times, values, stop)))
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))



def burst_figures(columns, vdd):
    """Second wake-up after a burst and a power-down: enable to the first valid
    code, every valid code after it within 1 LSB."""
    for name in ("clk", "en", "vid", "valid", "ps_bst"):
        if name not in columns:
            raise DataError("no vector %s" % name)
    times = columns["time"]
    rises = crossings(times, columns["en"], vdd / 2, rising=True)
    falls = crossings(times, columns["en"], vdd / 2, rising=False)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise DataError("en does not rise, fall and rise again")
    valid = columns["valid"]
    valid_falls = [t for t in crossings(times, valid, vdd / 2, rising=False)
                   if falls[0] <= t < rises[1]]
    if not valid_falls:
        raise DataError("valid stays high through power-down")
    valid_rises = [t for t in crossings(times, valid, vdd / 2, rising=True) if t > rises[1]]
    if not valid_rises:
        raise DataError("valid never rises after the second enable")

    worst, good = valid_code_errors(columns, vdd, rises[1])
    if good < MIN_BURST_CODES:
        raise DataError("only %d valid codes after the second enable" % good)
    result = {"valid_codes": good, "max_error_lsb": worst}
    if "supply" in columns:
        charge = integral(times, columns["supply"], rises[0], falls[0] + CHARGE_TAIL)
        off_end = rises[1] - OFF_GUARD
        rest = integral(times, columns["supply"], off_end - OFF_WINDOW, off_end) / OFF_WINDOW
        result["burst_nc"] = round(charge * 1e9, 4)
        result["off_ua"] = round(rest * 1e6, 4)
    if worst <= 1:
        result["wake2_ns"] = round((valid_rises[0] - rises[1]) * 1e9, 2)
    return result


# ---------------------------------------------------------------- flash thresholds
# Each outer comparator: its output, its input, its reference and the window
# around the reference in which its decisions are counted.
FLASH_COMPARATORS = (
    ("c1", "sh", 0.030),
    ("c14", "sh", 0.030),
    ("s1", "res", 0.060),
    ("s7", "res", 0.060),
)
TRACK_WINDOW = 10e-9      # the track switches open within this before the comparator clock
DECISION_DELAY = 8e-9     # the NOR latch holds the decision well before this


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def window_decisions(columns, name, signal, window, decisions):
    """(input minus reference, decision time) of each decision of one comparator
    whose input and reference, both taken when the track switches open, lie
    inside the window."""
    times = columns["time"]
    for opened, decided in decisions:
        offset = (value_at(times, columns[signal], opened)
                  - value_at(times, columns["ref_" + name], opened))
        if abs(offset) <= window:
            yield offset, decided


def flash_threshold(columns, name, signal, window, decisions, vdd):
    """In-situ threshold of one comparator against its own reference, in V:
    the middle between the largest input that gave a low output and the
    smallest that gave a high one."""
    times = columns["time"]
    lows, highs = [], []
    for offset, decided in window_decisions(columns, name, signal, window, decisions):
        if value_at(times, columns["out_" + name], decided + DECISION_DELAY) > vdd / 2:
            highs.append(offset)
        else:
            lows.append(offset)
    if not lows or not highs:
        raise DataError("comparator %s does not change its decision inside the window" % name)
    return (max(lows) + min(highs)) / 2


def flash_figures(columns, vdd):
    """Worst outer threshold error of both flashes, and the common mode of the
    signal gates minus that of the reference gates at those decisions."""
    names = ["cmp", "fl_bst", "sh", "res"]
    for name, _, _ in FLASH_COMPARATORS:
        names += ["ref_" + name, "out_" + name, "cm_" + name]
    for name in names:
        if name not in columns:
            raise DataError("no vector %s" % name)
    times = columns["time"]
    openings = boosted_falls(columns, "fl_bst")
    if not openings:
        raise DataError("the track switches never open")
    decisions = []
    for decided in crossings(times, columns["cmp"], vdd / 2, rising=True):
        if decided + DECISION_DELAY > times[-1]:
            break
        # The clocks start one edge ahead of the boosted lines after enable.
        if decided < openings[0]:
            continue
        opened = [t for t in openings if decided - TRACK_WINDOW <= t < decided]
        if not opened:
            raise DataError("the track switches do not open before the comparator clock at %.4g s" % decided)
        decisions.append((opened[-1], decided))

    errors, common = [], []
    for name, signal, window in FLASH_COMPARATORS:
        errors.append(flash_threshold(columns, name, signal, window, decisions, vdd))
        common += [value_at(times, columns["cm_" + name], decided)
                   for _, decided in window_decisions(columns, name, signal, window, decisions)]
    result = {"threshold_error_mv": round(worst_signed(errors) * 1e3, 3),
              "cm_at_decision_mv": round(worst_signed(common) * 1e3, 3)}
    for (name, _, _), error in zip(FLASH_COMPARATORS, errors):
        result["error_%s_mv" % name] = round(error * 1e3, 3)
    return result


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("figure", choices=["ramp", "wake", "burst", "flash"])
    parser.add_argument("--data", default=None)
    parser.add_argument("--first-edge", type=int, default=8)
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--list", action="store_true", help="print every ramp sample first")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.stderr.write("figures: SIGNOFF_VDD is not set\n")
        return 2
    try:
        if args.figure == "ramp":
            columns = read_table(args.data or os.path.join(folder, "ramp.dat"))
            if args.list:
                print("sample   vid (V)  ideal  code  error")
                rows = ramp_samples(columns, args.first_edge, args.samples, vdd)
                for k, (vid, ideal, code) in enumerate(rows):
                    print("%6d  %8.4f  %5d  %4d  %5d" % (k, vid, ideal, code, code - ideal))
            result = ramp_figures(columns, args.first_edge, args.samples, vdd)
        elif args.figure == "wake":
            columns = read_table(args.data or os.path.join(folder, "wake.dat"))
            result = wake_figures(columns, vdd)
        elif args.figure == "flash":
            columns = read_table(args.data or os.path.join(folder, "flash.dat"))
            result = flash_figures(columns, vdd)
        else:
            columns = read_table(args.data or os.path.join(folder, "burst.dat"))
            result = burst_figures(columns, vdd)
    except DataError as error:
        sys.stderr.write("figures: %s\n" % error)
        return 1
    for name, value in result.items():
        print("%s = %s" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
