import math
import re

ENTRY = re.compile(r"([a-z][a-z0-9_]*)=(\d+(?:\.\d*)?|\.\d+)")
LONGEST = 5e-9             # a clock-to-output beyond this is a slip of the unit, not a figure


class TimingError(Exception):
    pass


# CLOCK-TO-OUTPUT FROM THE CONFIGURATION

def output_table(text):
    """Clock-to-output in seconds by corner or process name, from "ff=0.30,tt=0.55,ss=1.00" in ns."""
    if not isinstance(text, str) or not text.strip():
        raise TimingError("no clock-to-output of the logic's codes is configured")
    table = {}
    for item in text.split(","):
        found = ENTRY.fullmatch(item.strip())
        if not found:
            raise TimingError(f"garbled clock-to-output entry {item.strip()!r} in {text!r}")
        name, value = found.group(1), float(found.group(2)) * 1e-9
        if name in table:
            raise TimingError(f"clock-to-output for {name} is given twice in {text!r}")
        if not 0 < value < LONGEST:
            raise TimingError(f"clock-to-output of {value * 1e9:g} ns for {name} is not a delay under "
                              f"{LONGEST * 1e9:g} ns")
        table[name] = value
    return table


def clock_to_output(text, corner, process=None):
    """The value for a corner: its own name first, then its process (ss_cold takes ss)."""
    table = output_table(text)
    for name in (corner, process):
        if name and name in table:
            return table[name]
    raise TimingError(f"no clock-to-output for corner {corner!r} (process {process!r}) in {text!r}")


def output_span(text):
    """Fastest and slowest clock-to-output over every entry."""
    table = output_table(text)
    return min(table.values()), max(table.values())


# MARGINS AT THE SELECT LATCHES

def code_margins(logic_clock, pin_to_cki, span, setup, hold, period):
    """Setup-side and hold-side margins of the codes at the select latches, in seconds.

    clk_logic rises logic_clock and cki rises pin_to_cki after a CKIN rise, and the codes reach the
    latches span[0] to span[1] after clk_logic. The latches close at every cki rise. The hold side
    counts from the last close at or before the earliest arrival, the setup side to the close after it."""
    for name, value in (("logic_clock", logic_clock), ("pin_to_cki", pin_to_cki), ("setup", setup),
                        ("hold", hold), ("period", period)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TimingError(f"{name} is not a finite number: {value!r}")
    if not period > 0 or not pin_to_cki > 0 or not logic_clock > 0:
        raise TimingError("period, logic clock and cki delays must be positive")
    if len(span) != 2 or not 0 < span[0] <= span[1]:
        raise TimingError(f"clock-to-output span {span!r} is not a rising pair of delays")
    earliest = logic_clock + span[0] - pin_to_cki
    latest = logic_clock + span[1] - pin_to_cki
    close = math.floor(earliest / period) * period
    return close + period - setup - latest, earliest - close - hold
