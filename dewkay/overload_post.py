"""Recovery of the bitstream mean after a +/-1.5 FS overload, and the integrator swings during it."""

import sys

import numpy as np

from dewkay import mod_dc_post

FRAME = 4 * mod_dc_post.SLOT
OVERLOAD_START = 0.72e-6
RETURN = 2.72e-6
MEAN_FRAMES = 32
TOLERANCE_PCT_FS = 2.0


def frame_sums(table, vdd, start, end):
    """Ones per frame of the four paths, read mid-window, for frames from start to end."""
    count = int(round((end - start) / FRAME))
    sums = np.zeros(count, dtype=int)
    for k in range(4):
        middles = mod_dc_post.window_middles(table["time"], table[f"w{k}"], vdd, start, start + count * FRAME)
        if len(middles) != count:
            raise mod_dc_post.ReadError(f"path {k}: {len(middles)} windows, not {count}")
        sums += mod_dc_post.read_bits(table["time"], table[f"bit{k}"], middles, vdd)
    return sums


def recovery_frames(sums, ideal_mean=0.5):
    """Frames after the return until every later 32-frame mean lies within 2% FS of ideal."""
    if len(sums) < MEAN_FRAMES + 1:
        raise mod_dc_post.ReadError("record too short after the return")
    means = np.convolve(sums, np.ones(MEAN_FRAMES), mode="valid") / (4 * MEAN_FRAMES)
    bad = np.nonzero(100 * np.abs(2 * (means - ideal_mean)) > TOLERANCE_PCT_FS)[0]
    if len(bad) == 0:
        return 0
    if bad[-1] == len(means) - 1:
        raise mod_dc_post.ReadError(f"not recovered within {len(sums)} frames")
    return int(bad[-1] + 1)


def analyse(table, values):
    for name in ["time", "vcm", "out1", "out2"] + [f"{n}{k}" for n in ("w", "bit") for k in range(4)]:
        if name not in table:
            raise mod_dc_post.ReadError(f"column {name} is missing")
    if "vdd" not in values:
        raise mod_dc_post.ReadError("value vdd is missing")
    time, vdd = table["time"], values["vdd"]
    if time[0] > OVERLOAD_START or time[-1] < RETURN + (MEAN_FRAMES + 1) * FRAME:
        raise mod_dc_post.ReadError("record does not cover the overload and the return")
    sums = frame_sums(table, vdd, RETURN, time[-1] - FRAME)
    overload = (time >= OVERLOAD_START) & (time < RETURN)
    return dict(recovery_frames=recovery_frames(sums),
                out1_overload_mv=1e3 * np.max(np.abs(table["out1"] - table["vcm"])[overload]),
                out2_overload_mv=1e3 * np.max(np.abs(table["out2"] - table["vcm"])[overload]),
                out1_after_mv=1e3 * np.max(np.abs(table["out1"] - table["vcm"])[time >= RETURN + 64 * FRAME]),
                out2_after_mv=1e3 * np.max(np.abs(table["out2"] - table["vcm"])[time >= RETURN + 64 * FRAME]))


def main(folder=None):
    return mod_dc_post.run_post("mod_overload", analyse, folder)


if __name__ == "__main__":
    sys.exit(main())
