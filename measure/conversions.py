import bisect
import statistics
from dataclasses import dataclass, field

from measure.waves import WaveError

BITS = 10
CODE_SIGNALS = [f"code{bit}" for bit in range(BITS - 1, -1, -1)]


@dataclass
class Conversion:
    track_start: float
    sample: float
    end: float                       # next START rising, or the end of the run
    decisions: list = field(default_factory=list)
    decision_times: list = field(default_factory=list)
    clkc_rises: list = field(default_factory=list)
    losing_peaks: list = field(default_factory=list)
    ready_highs: list = field(default_factory=list)
    done: float = None
    code: int = None
    test_out: int = None
    result_moved: float = None       # last result bit crossing VDD/2 in the period

    @property
    def complete(self):
        return self.done is not None and len(self.decisions) == BITS

    @property
    def decided_code(self):
        if len(self.decisions) != BITS:
            return None
        return sum(bit << (BITS - 1 - index) for index, bit in enumerate(self.decisions))

    @property
    def last_decision(self):
        if len(self.decision_times) < BITS:
            return None
        return self.decision_times[BITS - 1] - self.sample


def deciding_index(code):
    """Position, from the first, of the comparison that decides code against code - 1.

    That is the comparison of the lowest set bit; code 0 has none and compares like 512.
    """
    if not 0 <= code < 1 << BITS:
        raise ValueError(f"code {code} is out of range")
    lowest = (code & -code).bit_length() - 1 if code else BITS - 1
    return BITS - 1 - lowest


def split(waves, vdd, read_code=True):
    """One record for every START falling edge with a track phase before it.

    START high at the first time point counts as the start of a track phase.
    """
    half = vdd / 2
    rises = waves.crossings("start", half, "rise")
    if waves["start"][0] > half:
        rises.insert(0, waves.time[0])
    falls = waves.crossings("start", half, "fall")

    # Result bits, each scanned once over the whole run
    result_signals = (CODE_SIGNALS if read_code else []) + (["test_out"] if "test_out" in waves.signals else [])
    result_edges = sorted(when for name in result_signals for edge in ("rise", "fall")
                          for when in waves.crossings(name, half, edge))

    records = []
    for sample in falls:
        earlier = [rise for rise in rises if rise < sample]
        if not earlier:
            continue
        later = [rise for rise in rises if rise > sample]
        end = later[0] if later else waves.time[-1]
        record = Conversion(track_start=earlier[-1], sample=sample, end=end)
        moved = [when for when in result_edges if sample <= when <= end]
        if moved:
            record.result_moved = moved[-1]
        ready_falls = waves.crossings("ready", half, "fall", sample, end)
        previous_fall = sample
        for when in waves.crossings("ready", half, "rise", sample, end):
            record.decision_times.append(when)
            outp_won = waves.value_at("outp", when) > waves.value_at("outn", when)
            record.decisions.append(int(outp_won))

            # The loser's peak over the whole decision, from the last READY
            # falling to this one's, shows whether both outputs fired.
            fall = next((edge for edge in ready_falls if edge > when), None)
            if fall is not None:
                record.ready_highs.append(fall - when)
            else:
                fall = min(end, waves.time[-1])
            loser = "outn" if outp_won else "outp"
            record.losing_peaks.append(waves.peak(loser, previous_fall, fall))
            previous_fall = fall
        if "clkc" in waves.signals:
            record.clkc_rises = waves.crossings("clkc", half, "rise", sample, end)
        done = waves.crossings("done", half, "rise", sample, end)
        if done:
            # The results are read as DONE crosses VDD/2, since a user may latch
            # them on that edge.
            record.done = done[0]
            if read_code:
                bits = [int(waves.value_at(name, record.done) > half) for name in CODE_SIGNALS]
                record.code = sum(bit << (BITS - 1 - index) for index, bit in enumerate(bits))
            if "test_out" in waves.signals:
                record.test_out = int(waves.value_at("test_out", record.done) > half)
        records.append(record)
    return records


def done_after_result(records):
    """Least time from the last result bit crossing VDD/2 to DONE crossing it, or None.

    Only conversions that raised DONE and moved a result bit count. A bit that
    moves after DONE, before the next track phase, gives a negative time.
    """
    times = [record.done - record.result_moved for record in records
             if record.done is not None and record.result_moved is not None]
    return min(times) if times else None


def both_fired(records, vdd):
    """Decisions in which the losing output also crossed VDD/2."""
    return sum(1 for record in records for peak in record.losing_peaks if peak > vdd / 2)


def ready_timing(records):
    """Shortest READY high time and shortest time between READY rising edges of one conversion.

    These bound the comparator outputs that clock the decision flip-flops.
    """
    highs = [high for record in records for high in record.ready_highs]
    periods = [later - earlier for record in records
               for earlier, later in zip(record.decision_times, record.decision_times[1:])]
    if not highs or not periods:
        raise ValueError("no complete READY pulse to time")
    return min(highs), min(periods)


def largest_difference(codes, other_codes):
    """Largest distance between two code lists of one sequence, None where either lacks a code."""
    if len(codes) != len(other_codes) or not codes:
        raise ValueError("the code lists differ in length or are empty")
    if any(code is None for code in codes) or any(code is None for code in other_codes):
        return None
    return max(abs(code - other) for code, other in zip(codes, other_codes))


def spread_and_gain(codes_high, codes_low, level_high, level_low, lsb):
    """Largest distance from each level's median, and gain error from the medians, in percent."""
    if not codes_high or not codes_low:
        raise ValueError("both levels need codes")
    median_high = statistics.median(codes_high)
    median_low = statistics.median(codes_low)
    spread = max(
        max(abs(code - median_high) for code in codes_high),
        max(abs(code - median_low) for code in codes_low),
    )
    ideal = (level_high - level_low) / lsb
    gain_error = 100.0 * ((median_high - median_low) / ideal - 1.0)
    return spread, gain_error


def bit_periods(records):
    """Worst CLKC period of each bit, from one rising edge to the next, over complete conversions."""
    worst = [0.0] * (BITS - 1)
    for record in records:
        if len(record.clkc_rises) < BITS:
            continue
        for index in range(BITS - 1):
            period = record.clkc_rises[index + 1] - record.clkc_rises[index]
            worst[index] = max(worst[index], period)
    return worst


def dac_margin(waves, record, band):
    """Least time the top-plate difference stood within band of its value at a CLKC rising edge.

    Each window starts at the decision before the edge, where the DAC begins to move.
    """
    margins = []
    for index, edge in enumerate(record.clkc_rises[1:], start=1):
        previous = [when for when in record.decision_times if when < edge]
        if not previous:
            continue
        start = previous[-1]
        final = waves.value_at("topp", edge) - waves.value_at("topn", edge)
        last_out = start
        time = waves.time
        first = bisect.bisect_right(time, start)
        last = bisect.bisect_left(time, edge)
        for position in range(first, last):
            difference = waves["topp"][position] - waves["topn"][position]
            if abs(difference - final) > band:
                last_out = time[position]
        margins.append(edge - last_out)
    return min(margins) if margins else None


def power(waves, vdd, vref, start, stop):
    supply = -vdd * waves.average("i:vdd", start, stop)
    reference = -vref * waves.average("i:vrefp_source", start, stop)
    return supply + reference
