"""DC error of the first integrator at the settled point of its nulling loop, from one int1_offset run, in % of full scale."""

import sys

import numpy as np

from dewkay.mod_dc_post import PERIOD_RANGE, ReadError, crossings, run_post

NUL_TOLERANCE = 0.1e-3        # V of NUL change over a used period, 20 nA into the NUL capacitor
DRIFT_TOLERANCE = 0.03        # % FS, a held current's change over half a period, through the measured slope
MIN_SPAN = 0.5e-3             # V between the two held NUL values


def interval_mean(time, wave, start, end):
    """Time average of a piecewise-linear wave over [start, end]."""
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    v = np.concatenate([[np.interp(start, time, wave)], wave[inside], [np.interp(end, time, wave)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - start))


def offset_pct_fs(mean_difference, rin, rf, vdd, c1=0.0, change=0.0, span=1.0):
    """Rin times the mean feedback current out of S1, in % of FS = vdd/4.

    The current is <v(S1) - v(OUT1)>/Rf plus C1 times the change of v(S1) - v(OUT1) over the span.
    The second term removes the tail of the Rf C1 time constant (100 ns), which every move of S1
    leaves on OUT1; it is zero once OUT1 has settled.
    """
    if rin <= 0 or rf <= 0 or vdd <= 0 or c1 < 0 or span <= 0:
        raise ReadError("non-positive Rin, Rf, C1, vdd or span")
    current = mean_difference / rf + c1 * change / span
    return 100 * rin * current / (vdd / 4)


def chopper_periods(time, chopper, vdd):
    """Start, middle and end of the whole chopper periods from each edge to the next edge of the same direction."""
    edges = np.sort(np.concatenate([crossings(time, chopper, vdd / 2, rising=r) for r in (True, False)]))
    if len(edges) < 3:
        raise ReadError("no whole chopper period")
    return np.column_stack([edges[:-2], edges[1:-1], edges[2:]])


def hold_periods(periods, start, end):
    """The last whole period inside [start, end] and the one half a period before it."""
    inside = periods[(periods[:, 0] >= start) & (periods[:, 2] <= end)]
    if len(inside) < 2:
        raise ReadError(f"{len(inside)} whole chopper periods between {start * 1e9:.1f} and {end * 1e9:.1f} ns, not 2")
    used = inside[-2:]
    halves = np.diff(used, axis=1)
    if halves.min() < PERIOD_RANGE[0] / 2 or halves.max() > PERIOD_RANGE[1] / 2:
        raise ReadError(f"chopper half period {halves.min() * 1e9:.1f} to {halves.max() * 1e9:.1f} ns")
    return used[0][::2], used[1][::2]


def held_point(time, table, values, span):
    """Net loop current into NUL, NUL, S1 offset and DC error over one whole period.

    The loop current is the probe's plus the current into the NUL capacitor, which the small moves of
    a hold that is still settling carry.
    """
    start, end = span
    nul_change = float(np.interp(end, time, table["nul"]) - np.interp(start, time, table["nul"]))
    difference = table["s1"] - table["out1"]
    change = float(np.interp(end, time, difference) - np.interp(start, time, difference))
    figure = offset_pct_fs(interval_mean(time, difference, start, end), values["rin_ohm"], values["rf_ohm"],
                           values["vdd"], values["c1_farad"], change, end - start)
    return dict(current=interval_mean(time, table["inul"], start, end) + values["cnul_farad"] * nul_change / (end - start),
                nul=interval_mean(time, table["nul"], start, end),
                nul_change=abs(nul_change),
                s1_offset=interval_mean(time, table["s1"] - table["vcm"], start, end),
                figure=figure)


def settled_point(first, second):
    """The held points' values where the loop current crosses zero, by linear interpolation between them."""
    if first["current"] * second["current"] > 0 or first["current"] == second["current"]:
        raise ReadError(f"the held values do not bracket the settled point: {first['current'] * 1e9:.2f} nA at "
                        f"{first['nul'] * 1e3:.3f} mV and {second['current'] * 1e9:.2f} nA at {second['nul'] * 1e3:.3f} mV")
    fraction = first["current"] / (first["current"] - second["current"])
    return {name: first[name] + fraction * (second[name] - first[name]) for name in ("figure", "nul", "s1_offset")}


def analyse(table, values):
    for key in ("vdd", "rin_ohm", "rf_ohm", "c1_farad", "cnul_farad", "move_s"):
        if key not in values:
            raise ReadError(f"value {key} is missing")
    for name in ("time", "s1", "out1", "vcm", "ch", "nul", "inul"):
        if name not in table:
            raise ReadError(f"column {name} is missing")
    time, move = table["time"], values["move_s"]
    if not time[0] < move < time[-1]:
        raise ReadError(f"the hold moves at {move * 1e9:.1f} ns, outside the record")
    periods = chopper_periods(time, table["ch"], values["vdd"])
    holds = [[held_point(time, table, values, span) for span in hold_periods(periods, *bounds)]
             for bounds in ((time[0], move), (move, time[-1]))]
    (first_before, first), (second_before, second) = holds

    nul_step = max(point["nul_change"] for hold in holds for point in hold)
    if nul_step > NUL_TOLERANCE:
        raise ReadError(f"held NUL not steady: {nul_step * 1e3:.4f} mV over one chopper period")
    span = abs(second["nul"] - first["nul"])
    if span < MIN_SPAN:
        raise ReadError(f"the held values are {span * 1e3:.3f} mV apart, not {MIN_SPAN * 1e3:.1f}")
    settled = settled_point(first, second)
    slope = abs((second["figure"] - first["figure"]) / (second["current"] - first["current"]))
    drift = slope * max(abs(first["current"] - first_before["current"]),
                        abs(second["current"] - second_before["current"]))
    if drift > DRIFT_TOLERANCE:
        raise ReadError(f"held current not steady: it moves by {drift:.4f}% FS over half a chopper period")

    return dict(offset_pct_fs=settled["figure"],
                nul_settled_mv=1e3 * settled["nul"],
                s1_offset_mv=1e3 * settled["s1_offset"],
                current_first_na=1e9 * first["current"],
                current_second_na=1e9 * second["current"],
                span_mv=1e3 * span,
                drift_pct_fs=drift,
                nul_step_mv=1e3 * nul_step)


def main(folder=None):
    return run_post("int1_offset", analyse, folder)


if __name__ == "__main__":
    sys.exit(main())
