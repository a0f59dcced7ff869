"""SNDR, SFDR and low harmonics of the modulator on a coherent -6 dBFS tone (make tone)."""

import argparse
import concurrent.futures
import pathlib

import numpy as np
from scipy.signal.windows import hann

from dewkay import demo, kit, mod_dc_post

OSR = 64
DECISIONS = 4096
TONE_BIN = 5                   # 488.28 kHz at 400 MHz over 4096 decisions
COUNT_START = mod_dc_post.COUNT_START
SLOT = mod_dc_post.SLOT


class ToneError(Exception):
    """A record that cannot be analysed."""


def merge(times, bits):
    """The paths' decisions in time order; times and bits are lists with one array a path."""
    if len(times) != len(bits) or not times:
        raise ToneError("no paths to merge")
    times, bits = np.concatenate(times), np.concatenate(bits)
    order = np.argsort(times, kind="stable")
    return bits[order]


def analyse(stream, tone_bin=TONE_BIN, osr=OSR):
    """Figures of a record of 0/1 decisions (or any real samples) holding a whole number of tone periods."""
    stream = np.asarray(stream, dtype=float)
    count = len(stream)
    if count < 2 * osr * 8 or not np.all(np.isfinite(stream)):
        raise ToneError(f"record of {count} samples is too short or not finite")
    if set(np.unique(stream)) <= {0.0, 1.0}:
        stream = 2 * stream - 1
    band = count // (2 * osr)
    if not 2 < tone_bin < band // 3:
        raise ToneError(f"tone bin {tone_bin} does not leave HD3 in the band of {band} bins")

    # POWER SPECTRUM, HANN
    # A coherent tone spreads over its bin and the two beside it, and DC over bins 0 and 1.
    power = np.abs(np.fft.rfft(stream * hann(count, sym=False))) ** 2

    def lobe(centre):
        return power[centre - 1:centre + 2].sum()

    signal = lobe(tone_bin)
    inband = power[2:band + 1].sum()
    if signal < 1e-6 * power.sum() or inband <= signal:
        raise ToneError("no tone, or no noise in the band")
    others = np.ones(band + 1, dtype=bool)
    others[:2] = False
    others[tone_bin - 1:tone_bin + 2] = False
    spur = power[:band + 1][others].max()
    return dict(sndr_db=10 * np.log10(signal / (inband - signal)),
                sfdr_db=10 * np.log10(power[tone_bin] / spur),
                hd2_dbc=10 * np.log10(lobe(2 * tone_bin) / signal),
                hd3_dbc=10 * np.log10(lobe(3 * tone_bin) / signal))


def decisions(table, vdd):
    """The latched bits of every path read in the middle of their windows after COUNT_START."""
    end = COUNT_START + DECISIONS * SLOT
    times, bits = [], []
    for k in range(4):
        middles = mod_dc_post.window_middles(table["time"], table[f"w{k}"], vdd, COUNT_START, end)
        if len(middles) != DECISIONS // 4:
            raise ToneError(f"path {k}: {len(middles)} windows, not {DECISIONS // 4}")
        times.append(middles)
        bits.append(mod_dc_post.read_bits(table["time"], table[f"bit{k}"], middles, vdd))
    return merge(times, bits)


def run(corner, work):
    vdd = kit.CORNERS[corner]["vdd"]
    params = dict(amplitude=0.5, ftone=TONE_BIN / (DECISIONS * SLOT),
                  tstop=COUNT_START + DECISIONS * SLOT + SLOT)
    folder = pathlib.Path(work) / corner
    kit.run(folder, demo.deck("mod_tone", corner, params), timeout=4 * 3600)
    return analyse(decisions(mod_dc_post.read_table(folder / "mod_tone.txt"), vdd))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])
    parser.add_argument("--work", default="build/tone")
    args = parser.parse_args()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        results = dict(zip(args.corners, pool.map(lambda c: run(c, args.work), args.corners)))
    print(f"schematic, -6 dBFS at {TONE_BIN / (DECISIONS * SLOT) / 1e3:.2f} kHz, {DECISIONS} decisions, "
          f"Hann, OSR {OSR}, no device noise")
    for corner, figures in results.items():
        print(corner, " ".join(f"{name} = {value:.1f}" for name, value in figures.items()))


if __name__ == "__main__":
    main()
