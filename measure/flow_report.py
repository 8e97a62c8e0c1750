import re


class FlowReportError(Exception):
    pass


NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def _section(text, title):
    """Lines between '== title' and the next '==' marker of the timing run."""
    lines = text.splitlines()
    marker = f"== {title}"
    if lines.count(marker) != 1:
        raise FlowReportError(f"section '{title}' found {lines.count(marker)} times")
    start = lines.index(marker) + 1
    end = start
    while end < len(lines) and not lines[end].startswith("== "):
        end += 1
    if end == len(lines):
        raise FlowReportError(f"section '{title}' has no end")
    return lines[start:end]


def worst_slacks(text):
    """Worst setup and hold slack in ns from the final timing run's 'worst slack' section."""
    if "== end" not in text.splitlines():
        raise FlowReportError("timing run did not finish")
    slacks = {}
    for line in _section(text, "worst slack"):
        if not line.strip():
            continue
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line.strip())
        if not match:
            raise FlowReportError(f"unparsed line in worst slack: {line!r}")
        kind = "setup" if match[1] == "max" else "hold"
        if kind in slacks:
            raise FlowReportError(f"{kind} slack reported twice")
        slacks[kind] = float(match[2])
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise FlowReportError(f"no {kind} slack")
    return slacks


def pulse_width_slack(text):
    """Worst minimum pulse width slack in ns from the final timing run's 'pulse width' section."""
    if "== end" not in text.splitlines():
        raise FlowReportError("timing run did not finish")
    header = [["Required", "Actual"], ["Pin", "Width", "Width", "Slack"]]
    slacks = []
    for line in _section(text, "pulse width"):
        if not line.strip() or line.split() in header or re.fullmatch(r"-+", line.strip()):
            continue
        match = re.fullmatch(rf"(\S+) \((?:high|low)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)",
                             line.strip())
        if not match:
            raise FlowReportError(f"unparsed line in pulse width: {line!r}")
        required, actual, slack = (float(match[index]) for index in (2, 3, 4))
        if abs(actual - required - slack) > 0.0002 or (slack < 0) != (match[5] == "VIOLATED"):
            raise FlowReportError(f"inconsistent pulse width check: {line!r}")
        slacks.append(slack)
    if not slacks:
        raise FlowReportError("no pulse width check")
    return min(slacks)


def route_violations(log):
    """Violations left after the detailed router's last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)", log)
    if not counts:
        raise FlowReportError("no violation count in the routing log")
    last = counts[-1].rstrip(".")
    if not last.isdigit():
        raise FlowReportError(f"garbled violation count {counts[-1]!r}")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowReportError("detailed routing did not complete")
    return int(last)


def cell_count(log):
    """Placed cells from report_cell_usage, fill and tap cells not counted."""
    lines = log.splitlines()
    try:
        start = lines.index("Cell type report:                       Count       Area")
    except ValueError:
        raise FlowReportError("no cell type report") from None
    counts = {}
    for line in lines[start + 1:]:
        match = re.fullmatch(rf"\s+([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+({NUMBER})", line)
        if not match:
            break
        counts[match[1]] = int(match[2])
    if "Total" not in counts:
        raise FlowReportError("cell type report has no total")
    physical = counts.get("Fill cell", 0) + counts.get("Tap cell", 0)
    listed = sum(value for name, value in counts.items() if name != "Total")
    if listed != counts["Total"]:
        raise FlowReportError(f"cell types add up to {listed}, total {counts['Total']}")
    return counts["Total"] - physical


def worst_of(reports):
    """Worst setup and hold slack over the timing runs of several corners."""
    if not reports:
        raise FlowReportError("no timing runs")
    slacks = [worst_slacks(text) for text in reports]
    return {kind: min(each[kind] for each in slacks) for kind in ("setup", "hold")}


def worst_pulse_width(reports):
    """Worst minimum pulse width slack over the timing runs of several corners."""
    if not reports:
        raise FlowReportError("no timing runs")
    return min(pulse_width_slack(text) for text in reports)
