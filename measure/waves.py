import bisect
import math


class WaveError(Exception):
    pass


def _signal_name(label):
    label = label.strip().lower()
    if label.startswith("v(") and label.endswith(")"):
        return label[2:-1]
    if label.startswith("i(") and label.endswith(")"):
        return "i:" + label[2:-1]
    if label.endswith("#branch"):
        return "i:" + label[: -len("#branch")]
    return label


class Waves:
    """Time and signals of one ngspice run, as written by wrdata with one scale."""

    def __init__(self, time, signals):
        if len(time) < 2:
            raise WaveError("fewer than two time points")
        for earlier, later in zip(time, time[1:]):
            if later < earlier:
                raise WaveError("time is not monotonic")
        for name, values in signals.items():
            if len(values) != len(time):
                raise WaveError(f"signal {name} has {len(values)} points, time has {len(time)}")
        self.time = time
        self.signals = signals

    @classmethod
    def read(cls, path):
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise WaveError(f"cannot read {path}: {error}") from error
        lines = [line for line in lines if line.strip()]
        if not lines:
            raise WaveError(f"{path} is empty")
        header = lines[0].split()
        if not header or _signal_name(header[0]) != "time":
            raise WaveError(f"{path} has no header starting with time")
        names = [_signal_name(label) for label in header]
        columns = [[] for _ in names]
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise WaveError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
            for column, field in zip(columns, fields):
                try:
                    value = float(field)
                except ValueError as error:
                    raise WaveError(f"{path} line {number}: not a number: {field}") from error
                if not math.isfinite(value):
                    raise WaveError(f"{path} line {number}: {field}")
                column.append(value)
        return cls(columns[0], dict(zip(names[1:], columns[1:])))

    def __getitem__(self, name):
        try:
            return self.signals[name]
        except KeyError:
            raise WaveError(f"no signal {name}; have {', '.join(sorted(self.signals))}") from None

    def value_at(self, name, when):
        values = self[name]
        time = self.time
        if when < time[0] or when > time[-1]:
            raise WaveError(f"{when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
        index = bisect.bisect_right(time, when)
        if index >= len(time):
            return values[-1]
        before = index - 1
        span = time[index] - time[before]
        if span == 0:
            return values[index]
        share = (when - time[before]) / span
        return values[before] + share * (values[index] - values[before])

    def crossings(self, name, level, edge, start=None, stop=None):
        """Times at which a signal passes level, rising or falling, by linear interpolation."""
        if edge not in ("rise", "fall"):
            raise ValueError(f"edge must be rise or fall, not {edge}")
        values = self[name]
        time = self.time
        found = []
        for index in range(1, len(time)):
            before, after = values[index - 1], values[index]
            if edge == "rise" and not (before < level <= after):
                continue
            if edge == "fall" and not (before > level >= after):
                continue
            share = (level - before) / (after - before)
            when = time[index - 1] + share * (time[index] - time[index - 1])
            if start is not None and when < start:
                continue
            if stop is not None and when > stop:
                continue
            found.append(when)
        return found

    def peak(self, name, start, stop):
        """Largest value of a signal over [start, stop], its ends interpolated."""
        if not stop > start:
            raise WaveError("peak needs stop after start")
        values = self[name]
        time = self.time
        first = bisect.bisect_right(time, start)
        last = bisect.bisect_left(time, stop)
        inner = values[first:last]
        return max([self.value_at(name, start), self.value_at(name, stop)] + list(inner))

    def average(self, name, start, stop):
        """Mean of a signal over [start, stop], trapezoidal."""
        if not stop > start:
            raise WaveError("average needs stop after start")
        if start < self.time[0] or stop > self.time[-1]:
            raise WaveError("average window lies outside the run")
        values = self[name]
        time = self.time
        points = [(start, self.value_at(name, start))]
        first = bisect.bisect_right(time, start)
        last = bisect.bisect_left(time, stop)
        points += [(time[index], values[index]) for index in range(first, last)]
        points.append((stop, self.value_at(name, stop)))
        area = 0.0
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            area += 0.5 * (v0 + v1) * (t1 - t0)
        return area / (stop - start)
