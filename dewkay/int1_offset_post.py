"""DC error of the first integrator from one int1_offset run, in % of full scale."""

import sys

import numpy as np

from dewkay.mod_dc_post import MIN_PERIODS, ReadError, run_post, whole_periods

NUL_TOLERANCE = 0.5e-3        # V of NUL change over one chopper period; 0.1 mV at S1 moves it by about 0.36 mV
AVERAGE_START = 0.4e-6        # 0.3 us after the bias has settled at the end of the supply ramp


def nul_steps(time, nul, edges):
    """Change of NUL over each whole chopper period."""
    return np.abs(np.diff(np.interp(edges, time, nul)))


def interval_mean(time, wave, start, end):
    """Time average of a piecewise-linear wave over [start, end]."""
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    v = np.concatenate([[np.interp(start, time, wave)], wave[inside], [np.interp(end, time, wave)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - start))


def offset_pct_fs(mean_difference, rin, rf, vdd, c1=0.0, change=0.0, span=1.0):
    """Rin times the mean feedback current out of S1, in % of FS = vdd/4.

    The current is <v(S1) - v(OUT1)>/Rf plus C1 times the change of v(S1) - v(OUT1) over the span.
    The second term removes the tail of the Rf C1 time constant (100 ns), which a start-up offset of a
    few mV at S1 leaves on OUT1 for about a microsecond; it is zero once OUT1 has settled.
    """
    if rin <= 0 or rf <= 0 or vdd <= 0 or c1 < 0 or span <= 0:
        raise ReadError("non-positive Rin, Rf, C1, vdd or span")
    current = mean_difference / rf + c1 * change / span
    return 100 * rin * current / (vdd / 4)


def analyse(table, values, start=AVERAGE_START):
    for key in ("vdd", "rin_ohm", "rf_ohm", "c1_farad"):
        if key not in values:
            raise ReadError(f"value {key} is missing")
    for name in ("time", "s1", "out1", "vcm", "ch", "nul"):
        if name not in table:
            raise ReadError(f"column {name} is missing")
    time, vdd = table["time"], values["vdd"]
    edges = whole_periods(time, table["ch"], vdd, start)
    steps = nul_steps(time, table["nul"], edges)
    if steps.max() > NUL_TOLERANCE:
        raise ReadError(f"NUL not settled: {steps.max() * 1e3:.3f} mV over one chopper period")
    difference = table["s1"] - table["out1"]
    mean = interval_mean(time, difference, edges[0], edges[-1])
    change = float(np.interp(edges[-1], time, difference) - np.interp(edges[0], time, difference))
    return dict(offset_pct_fs=offset_pct_fs(mean, values["rin_ohm"], values["rf_ohm"], vdd,
                                            values["c1_farad"], change, edges[-1] - edges[0]),
                nul_step_mv=1e3 * float(steps.max()),
                periods=len(edges) - 1,
                s1_offset_mv=1e3 * interval_mean(time, table["s1"] - table["vcm"], edges[0], edges[-1]))


def main(folder=None):
    return run_post("int1_offset", analyse, folder)


if __name__ == "__main__":
    sys.exit(main())
