"""Bitstream mean, decision margin, window gate resistance and captured word of one mod_dc run."""

import math
import os
import pathlib
import sys

import numpy as np

SLOT = 2.5e-9
PATHS = 4
SETTLE_START = 0.4e-6
COUNT_START = 0.72e-6          # 32 settling cycles of 10 ns after 0.4 us
COUNT_END = 2.64e-6            # 192 counted cycles; the record runs one cycle longer so that the last windows close
CYCLES = 192
BIAS_TOLERANCE = 5e-3          # V on the op-amp bias net between 0.4 us and the end
LOGIC_BAND = (0.2, 0.8)        # a read between these fractions of vdd is garbled
MIN_PERIODS = 3
PERIOD_RANGE = (35e-9, 45e-9) # the 25 MHz chopper clock
DRIFT_PERIODS = 8
S1_DRIFT_TOLERANCE = 0.2e-3    # V of S1 - VCM between the halves of the counted record, about 0.2% FS


class ReadError(Exception):
    """A record that is missing, short or unreadable."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReadError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ReadError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(v) for v in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ReadError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ReadError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise ReadError(f"{path}: non-finite values")
    return {name: data[:, i] for i, name in enumerate(names)}


def read_values(path):
    """name = number lines."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReadError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise ReadError(f"{path}: cannot read '{line}'") from None
        if not sep or not math.isfinite(values[name.strip()]):
            raise ReadError(f"{path}: cannot read '{line}'")
    return values


def crossings(time, wave, level, rising=True):
    """Interpolated times where wave crosses level in one direction."""
    above = wave > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window_middles(time, window, vdd, start, end):
    """Middles of the high pulses of a window line that open within [start, end)."""
    opens = crossings(time, window, vdd / 2, rising=True)
    closes = crossings(time, window, vdd / 2, rising=False)
    middles = []
    for t in opens:
        later = closes[closes > t]
        if start <= t < end and len(later):
            middles.append((t + later[0]) / 2)
    return np.array(middles)


def whole_periods(time, chopper, vdd, start):
    """Rising chopper edges from start on; consecutive pairs bound whole periods."""
    edges = crossings(time, chopper, vdd / 2, rising=True)
    edges = edges[edges >= start]
    if len(edges) < MIN_PERIODS + 1:
        raise ReadError(f"{max(len(edges) - 1, 0)} whole chopper periods after {start * 1e6:.2f} us, "
                        f"not {MIN_PERIODS}")
    periods = np.diff(edges)
    if periods.min() < PERIOD_RANGE[0] or periods.max() > PERIOD_RANGE[1]:
        raise ReadError(f"chopper period {periods.min() * 1e9:.1f} to {periods.max() * 1e9:.1f} ns")
    return edges


def s1_drift(time, offset, edges):
    """Mean of v(S1) - VCM over the second half of the whole chopper periods less that over the first half.

    A nulling loop that is still settling moves the average of S1. NUL itself is no guide in the
    modulator, because its random walk at ss_cold reaches 2 mV in a few hundred ns.
    """
    if len(edges) < 2 * DRIFT_PERIODS + 1:
        raise ReadError(f"{len(edges) - 1} whole chopper periods, not {2 * DRIFT_PERIODS}")
    middle = edges[(len(edges) - 1) // 2]
    first = (time >= edges[0]) & (time < middle)
    last = (time >= middle) & (time < edges[-1])
    return float(np.mean(offset[last]) - np.mean(offset[first]))


def read_bits(time, bit, at, vdd):
    """Logic values of a latched bit at the given instants; a mid-level read is an error."""
    level = np.interp(at, time, bit) / vdd
    garbled = (level > LOGIC_BAND[0]) & (level < LOGIC_BAND[1])
    if np.any(garbled):
        raise ReadError(f"{int(garbled.sum())} reads between logic levels")
    return (level >= 0.5).astype(int)


def error_pct_fs(bits, dcin):
    """100*|2(m - (1 + x)/2)|, the bitstream mean error in % of full scale."""
    if len(bits) == 0:
        raise ReadError("no bits")
    mean = float(np.mean(bits))
    return 100 * abs(2 * (mean - (1 + dcin) / 2))


def decision_margin(window_opens, decisions):
    """Least time from the latest decision to its window opening (negative when late).

    decisions is a list, one per opening, of the decision instants that belong to it;
    an opening with none was never decided and counts as a full slot late.
    """
    margins = []
    for opens, times in zip(window_opens, decisions):
        margins.append(opens - max(times) if len(times) else -SLOT)
    if not margins:
        raise ReadError("no window openings")
    return min(margins)


def gate_resistance(far, sink, node, resistor):
    """Gate plus driver resistance from the far end of a feedback resistor: R*(Vfar - Vsink)/(Vnode - Vfar).

    Each argument except resistor is an array over windows; the largest value is returned.
    """
    far, sink, node = (np.asarray(v, dtype=float) for v in (far, sink, node))
    current = node - far
    usable = np.abs(current) > 1e-3
    if not np.any(usable):
        raise ReadError("no window with feedback current")
    return float(np.max(resistor * (far[usable] - sink[usable]) / current[usable]))


def captured_word(time, words, dclk, middles, bits, vdd):
    """Frames whose captured word differs from their counted bits, and the word's margins at DCLK.

    The word sampled on a rising DCLK edge must equal the four bits read in the middles of the
    windows of the frame before it. The margins are the least times from the last change of any
    word line to an edge and from an edge to the next change.
    """
    edges = crossings(time, dclk, vdd / 2, rising=True)
    changes = np.sort(np.concatenate([crossings(time, word, vdd / 2, rising=r) for word in words for r in (True, False)]))
    frame = PATHS * SLOT
    errors, compared, setup, hold = 0, 0, [], []
    for edge in edges:
        inside = [np.nonzero((m >= edge - frame) & (m < edge))[0] for m in middles]
        if any(len(index) != 1 for index in inside):
            continue
        word = [read_bits(time, line, np.array([edge]), vdd)[0] for line in words]
        expected = [bits[k][index[0]] for k, index in enumerate(inside)]
        errors += int(word != expected)
        compared += 1
        before, after = changes[changes < edge], changes[changes > edge]
        if len(before):
            setup.append(edge - before[-1])
        if len(after):
            hold.append(after[0] - edge)
    if compared < CYCLES - 1:
        raise ReadError(f"captured word compared in {compared} frames, not {CYCLES - 1}")
    if not setup or not hold:
        raise ReadError("the captured word never changes")
    return errors, min(setup), min(hold)


def analyse(table, values):
    for key in ("vdd", "dcin", "rfb1_ohm", "ib_start", "ib_end", "vrefn", "vrefp"):
        if key not in values:
            raise ReadError(f"value {key} is missing")
    needed = ["time", "s1", "vcm", "ch"] + [f"{name}{k}" for k in range(PATHS)
                                      for name in ("w", "bit", "d", "far", "sap", "san", "word")] + ["dclk"]
    for name in needed:
        if name not in table:
            raise ReadError(f"column {name} is missing")
    if abs(values["ib_start"] - values["ib_end"]) > BIAS_TOLERANCE:
        raise ReadError(f"bias not settled by 0.4 us: {values['ib_start']:.4f} V against {values['ib_end']:.4f} V")
    time, vdd = table["time"], values["vdd"]
    if time[0] > SETTLE_START or time[-1] < COUNT_END - SLOT:
        raise ReadError("record does not cover the counted cycles")
    edges = whole_periods(time, table["ch"], vdd, COUNT_START)
    drift = s1_drift(time, table["s1"] - table["vcm"], edges)
    if abs(drift) > S1_DRIFT_TOLERANCE:
        raise ReadError(f"offset-nulling loop not settled: S1 moves {drift * 1e3:.3f} mV over the counted cycles")

    bits, middles_of, margins_at, decisions, gate = [], [], [], [], []
    for k in range(PATHS):
        middles = window_middles(time, table[f"w{k}"], vdd, COUNT_START, COUNT_END)
        if len(middles) != CYCLES:
            raise ReadError(f"path {k}: {len(middles)} windows counted, not {CYCLES}")
        path_bits = read_bits(time, table[f"bit{k}"], middles, vdd)
        bits.append(path_bits)
        middles_of.append(middles)

        opens = crossings(time, table[f"w{k}"], vdd / 2, rising=True)
        opens = opens[(opens >= COUNT_START) & (opens < COUNT_END)]
        strongarm = crossings(time, np.abs(table[f"sap{k}"] - table[f"san{k}"]), vdd / 2, rising=True)
        driver = [crossings(time, table[f"d{k}"], vdd / 2, rising=r) for r in (True, False)]
        events = np.concatenate([strongarm, *driver])
        # Comparator k evaluates from its clock edge, about half a slot before the window, for 5 ns,
        # so a decision for this window lies within two slots before and one after the opening.
        for t in opens:
            near = events[(events >= t - 2 * SLOT) & (events < t + SLOT)]
            margins_at.append(t)
            decisions.append(near)

        far = np.interp(middles, time, table[f"far{k}"])
        node = np.interp(middles, time, table["s1"])
        sink = np.where(path_bits == 1, values["vrefn"], values["vrefp"])
        gate.append(gate_resistance(far, sink, node, values["rfb1_ohm"]))

    capture_errors, capture_setup, capture_hold = captured_word(
        time, [table[f"word{k}"] for k in range(PATHS)], table["dclk"], middles_of, bits, vdd)
    all_bits = np.concatenate(bits)
    s1_offset = np.mean(table["s1"][time >= COUNT_START] - table["vcm"][time >= COUNT_START])
    return dict(err_pct_fs=error_pct_fs(all_bits, values["dcin"]),
                bit_mean=float(np.mean(all_bits)),
                decision_margin_ns=1e9 * decision_margin(margins_at, decisions),
                gate_ohm=max(gate),
                s1_offset_mv=1e3 * s1_offset,
                s1_drift_mv=1e3 * drift,
                capture_errors=capture_errors,
                capture_setup_ns=1e9 * capture_setup,
                capture_hold_ns=1e9 * capture_hold)


def run_post(bench, analyse_record, folder=None):
    """Analyse BENCH.txt and BENCH.values of one run folder and print its figures; 1 when unreadable."""
    folder = pathlib.Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = analyse_record(read_table(folder / f"{bench}.txt"), read_values(folder / f"{bench}.values"))
    except ReadError as error:
        print(f"{bench} post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(folder=None):
    return run_post("mod_dc", analyse, folder)


if __name__ == "__main__":
    sys.exit(main())
