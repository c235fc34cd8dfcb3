# ==============================================================================
# clock_check.py: the closed loop on the event clock against the analog clock
# ==============================================================================
"""Reads the trim runs of `make clock-check` (signoff/clock/clock.toml), one
folder a corner under each bench's spec folder, and compares the loop's
figures of the event-domain clock with those of the analog PULSE clock: the
code equal, both ramp counts and both logic counts within one count, t_done
later by the difference of the logic's output delays (and by a whole clock
period for each ramp whose end the logic then caught one edge later) and the
amplify-mode supply within 0.1%. Prints one table, with IREF's peak and each
run's transient cost from its ngspice statistics, and exits non-zero when a
figure differs by more than that or a run is missing.

    python3 scripts/clock_check.py ANALOG_DIR EVENT_DIR [--corners tt,ss_cold,...]
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NUMBER = trim.NUMBER
SCALE = {"p": 1e-12, "n": 1e-9}
# DONE reaches the analog later by the difference of the logic's output
# delays, which moves both ramps as much: a ramp's end that fell that little
# before a clock edge is caught one clock later, and so is all that follows.
# Both clocks put their edges within 0.1 ns of each other (the analog one's
# mid-level crossing, passed on at the next time point); 0.5 ns is above the
# 0.1 ns that t_done_us prints to.
T_DONE_NS = 0.5
PERIOD_NS = 1e9 / trim.CLOCK_HZ
RAMPS = 2
COUNTS = 1.0
SUPPLY_PCT = 0.1
STATISTICS = {"points": "Transient timepoints", "seconds": "Transient analysis time"}


class CheckError(Exception):
    pass


def figures(text):
    """The bench's "name = value" lines."""
    found = {}
    for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", text):
        found[name] = float(value)
    return found


def statistics(text):
    """Time points and analysis time of an ngspice log's `rusage all`."""
    found = {}
    for key, label in STATISTICS.items():
        values = re.findall(rf"(?m)^{label}(?: \(seconds\))?\s*=\s*({NUMBER})", text)
        if not values:
            raise CheckError(f"no '{label}' in the log")
        found[key] = float(values[-1])
    return found


def read_run(folder):
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise CheckError(f"{log} is missing")
    found = figures(log.read_text(errors="replace"))
    for name in ("code", "n_mim", "n_mos", "n_mim_logic", "n_mos_logic", "t_done_us", "idd_amp_ma", "iref_max_v"):
        if name not in found:
            raise CheckError(f"{log}: no figure {name}")
    loop = Path(folder) / "loop.log"
    if not loop.is_file():
        raise CheckError(f"{loop} is missing")
    try:
        found |= {f"loop_{key}": value for key, value in statistics(loop.read_text(errors="replace")).items()}
    except CheckError as error:
        raise CheckError(f"{loop}: {error}") from None
    return found


def seconds(value):
    """A delay as the bench writes it, 10p or 10.01n."""
    found = re.fullmatch(rf"({NUMBER})([pn])", value)
    if not found:
        raise CheckError(f"unreadable delay {value!r}")
    return float(found[1]) * SCALE[found[2]]


def delay_shift_ns(delays=None):
    """How much later the logic's outputs reach the analog on the event clock."""
    delays = delays or trim.OUTPUT_DELAY
    return (seconds(delays["event"]) - seconds(delays["analog"])) * 1e9


def compare(analog, event, shift_ns):
    """Differences, event less analog, and whether each is inside its bound."""
    rows = {"code": (event["code"] - analog["code"], event["code"] == analog["code"])}
    for name in ("n_mim", "n_mos", "n_mim_logic", "n_mos_logic"):
        difference = event[name] - analog[name]
        rows[name] = (difference, abs(difference) <= COUNTS)
    late = (event["t_done_us"] - analog["t_done_us"]) * 1e3
    clocks = round((late - shift_ns) / PERIOD_NS)
    rows["t_done_ns"] = (late, abs(late - shift_ns - clocks * PERIOD_NS) <= T_DONE_NS and 0 <= clocks <= RAMPS)
    rows["clocks"] = (clocks, True)
    rows["iref_max_mv"] = ((event["iref_max_v"] - analog["iref_max_v"]) * 1e3, True)
    supply = (event["idd_amp_ma"] / analog["idd_amp_ma"] - 1) * 100
    rows["idd_amp_pct"] = (supply, abs(supply) <= SUPPLY_PCT)
    return rows


def table(runs):
    """Markdown table: each corner's figures on both clocks and the verdict."""
    lines = ["| corner | clock | code | n_mim | n_mos | n_mim_logic | n_mos_logic | t_done (us) | idd_amp (mA) "
             "| iref_max (V) | loop points | loop time (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, (analog, event, rows) in runs.items():
        for clock, run in (("analog", analog), ("event", event)):
            lines.append(f"| {corner} | {clock} | {run['code']:.0f} | {run['n_mim']:.2f} | {run['n_mos']:.2f} "
                         f"| {run['n_mim_logic']:.0f} | {run['n_mos_logic']:.0f} | {run['t_done_us']:.4f} "
                         f"| {run['idd_amp_ma']:.4f} | {run['iref_max_v']:.5f} | {run['loop_points']:.0f} "
                         f"| {run['loop_seconds']:.0f} |")
        clocks = f" ({rows['clocks'][0]} clock)" if rows["clocks"][0] else ""
        lines.append(f"| {corner} | event less analog | {rows['code'][0]:+.0f} | {rows['n_mim'][0]:+.2f} "
                     f"| {rows['n_mos'][0]:+.2f} | {rows['n_mim_logic'][0]:+.0f} | {rows['n_mos_logic'][0]:+.0f} "
                     f"| {rows['t_done_ns'][0]:+.1f} ns{clocks} | {rows['idd_amp_pct'][0]:+.4f}% "
                     f"| {rows['iref_max_mv'][0]:+.2f} mV "
                     f"| {event['loop_points'] / analog['loop_points']:.3f} x "
                     f"| {event['loop_seconds'] / analog['loop_seconds']:.3f} x |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("analog", type=Path, help="spec folder of the trim_analog runs")
    parser.add_argument("event", type=Path, help="spec folder of the trim_event runs")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    runs, failures = {}, []
    shift = delay_shift_ns()
    for corner in args.corners.split(","):
        analog, event = read_run(args.analog / corner), read_run(args.event / corner)
        rows = compare(analog, event, shift)
        runs[corner] = (analog, event, rows)
        failures += [f"{corner}: {name} differs by {difference:+.4g}"
                     for name, (difference, inside) in rows.items() if not inside]
    print(table(runs))
    print(f"\nbounds: code equal; counts within {COUNTS:g}; t_done {shift:g} ns later (the output delays' "
          f"difference), and {PERIOD_NS:g} ns more for each ramp end caught one clock later, within "
          f"{T_DONE_NS:g} ns; idd_amp within {SUPPLY_PCT:g}%")
    for failure in failures:
        print(f"clock check failed: {failure}", file=sys.stderr)
    print("CLOCK CHECK " + ("FAIL" if failures else "PASS"))
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CheckError as error:
        print(f"clock check failed: {error}", file=sys.stderr)
        sys.exit(1)
