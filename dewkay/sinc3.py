import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
from scipy.signal.windows import blackmanharris

LENGTH = 64                    # decimation of the 400 MHz stream
ORDER = 3
WIDTH = 19
PATHS = 4                      # bits in a 100 MHz frame
PHASE = LENGTH - 1             # output m ends on decision 64m + 63
FRAMES_PER_SAMPLE = LENGTH // PATHS
SKIP_OUTPUTS = 8               # filter fill and loop start left out of the SNDR records
SNDR_LOSS_LIMIT_DB = 1.0
TONE_HALF_WIDTH = 6            # bins either side of the tone, Blackman-Harris main lobe plus margin
LOW_BINS = 6                   # DC and its lobe

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "dec_bench.sv"
RESET = ROOT / "tb" / "dec_reset.sv"
RTL = ROOT / "rtl" / "dec_sinc3.sv"


class BenchError(Exception):
    """A bitstream, simulation or log that cannot be used."""


# REFERENCE FILTER

def coefficients():
    box = np.ones(LENGTH, dtype=np.int64)
    taps = box
    for _ in range(ORDER - 1):
        taps = np.convolve(taps, box)
    return taps


def filtered(stream):
    """Sinc3 over 64 of the 0/1 stream at the full 400 MHz rate, from rest, exact."""
    stream = np.asarray(stream, dtype=np.int64)
    return np.convolve(stream, coefficients())[:len(stream)]


def decimate(stream):
    """One output per 64 decisions, output m ending on decision 64m + 63."""
    return filtered(stream)[PHASE::LENGTH]


# BITSTREAM FILES

def read_frames(path):
    """Frames of a bitstream file as an (N, 4) array, BIT0 first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    frames = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not re.fullmatch(r"[01]{4}", text):
            raise BenchError(f"{path}:{number}: {line!r} is not four 0/1 characters")
        frames.append([int(c) for c in text])
    if not frames:
        raise BenchError(f"{path} holds no frames")
    return np.array(frames, dtype=np.int64)


def write_frames(path, stream):
    stream = np.asarray(stream, dtype=np.int64).reshape(-1, PATHS)
    text = "".join("".join(str(b) for b in frame) + "\n" for frame in stream)
    pathlib.Path(path).write_text(text)


# SPECTRUM

def sndr_db(samples, osr):
    """SNDR of a tone over the band of fs/(2*osr), Blackman-Harris, the tone found as the peak.

    The records here hold no whole number of tone periods, so the tone and DC lobes are
    taken TONE_HALF_WIDTH and LOW_BINS wide.
    """
    samples = np.asarray(samples, dtype=float)
    samples = samples - samples.mean()
    count = len(samples)
    power = np.abs(np.fft.rfft(samples * blackmanharris(count, sym=False))) ** 2
    band = count // (2 * osr)
    if band < 4 * (LOW_BINS + TONE_HALF_WIDTH):
        raise BenchError(f"record of {count} samples is too short for a band of OSR {osr}")
    peak = LOW_BINS + int(np.argmax(power[LOW_BINS:band + 1]))
    if peak - TONE_HALF_WIDTH < LOW_BINS or peak + TONE_HALF_WIDTH > band:
        raise BenchError(f"tone at bin {peak} is too close to DC or the band edge")
    signal = power[peak - TONE_HALF_WIDTH:peak + TONE_HALF_WIDTH + 1].sum()
    noise = power[LOW_BINS:band + 1].sum() - signal
    if noise <= 0:
        raise BenchError("no noise in the band")
    return 10 * np.log10(signal / noise)


# ICARUS

def simulator():
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, found in tools.items() if not found]
    if missing:
        raise BenchError(f"{' and '.join(missing)} not found on PATH")
    return tools["iverilog"], tools["vvp"]


def compile_bench(work, bench, top, rtl=RTL):
    iverilog, _ = simulator()
    binary = work / f"{top}.vvp"
    result = subprocess.run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(binary), str(rtl),
                             str(bench)], capture_output=True, text=True)
    version = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout.split("\n")[0]
    (work / f"{top}.compile.log").write_text(f"{iverilog}: {version}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {bench.name}:\n{result.stderr[-2000:]}")
    return binary


def simulate(work, binary, plusargs, name):
    _, vvp = simulator()
    result = subprocess.run([vvp, "-n", str(binary), *plusargs], cwd=work, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {name}:\n{log[-2000:]}")
    return log


def figure(log, name):
    found = re.findall(rf"^{name} = (-?\d+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"'{name} = N' found {len(found)} times in the simulation log")
    return int(found[0])


# SELF-CHECKING BENCH

def read_outputs(path):
    """Decimal samples written by the testbench, None for a record with an unknown sample."""
    words = pathlib.Path(path).read_text().split()
    if not all(word.isdigit() for word in words):
        return None
    return np.array([int(word) for word in words], dtype=np.int64)


def run_record(work, binary, name, frames):
    """Feed one bitstream through the RTL, which checks every output against the reference."""
    frames = frames[:len(frames) // FRAMES_PER_SAMPLE * FRAMES_PER_SAMPLE]
    expected = decimate(frames.reshape(-1))
    bits_path, expected_path, out_path = (work / f"{name}.{kind}" for kind in ("bits", "expected", "out"))
    write_frames(bits_path, frames)
    expected_path.write_text("".join(f"{value}\n" for value in expected))
    log = simulate(work, binary, [f"+bits={bits_path.name}", f"+expected={expected_path.name}",
                                  f"+out={out_path.name}", f"+count={len(expected)}"], name)
    checked = figure(log, "checked")
    return dict(checked=checked, mismatches=figure(log, "mismatches"), missing=max(0, len(expected) - checked),
                got=read_outputs(out_path))


def bench(tone_path, dc_path, work, rtl=RTL):
    tone_frames, dc_frames = read_frames(tone_path), read_frames(dc_path)
    binary = compile_bench(work, BENCH, "dec_bench", rtl)
    tone, dc = run_record(work, binary, "tone", tone_frames), run_record(work, binary, "dc", dc_frames)
    figures = {
        "tone_outputs": tone["checked"],
        "tone_mismatches": tone["mismatches"],
        "dc_outputs": dc["checked"],
        "dc_mismatches": dc["mismatches"],
        "missing_outputs": tone["missing"] + dc["missing"],
    }

    # SNDR BEFORE AND AFTER THE FILTER
    # Both records span the same decisions, and the decimated one is the RTL's own output. Only
    # the loss is judged, because the droop of the sinc3 removes part of the shaped noise near the
    # band edge and the decimated figure comes out higher than the bitstream's.
    got = tone["got"]
    sndr_fail = 1
    if got is not None and len(got) > 4 * SKIP_OUTPUTS:
        stream = tone_frames.reshape(-1)[SKIP_OUTPUTS * LENGTH:len(got) * LENGTH]
        sndr_bits = sndr_db(stream, LENGTH)
        sndr_dec = sndr_db(got[SKIP_OUTPUTS:], 1)
        sndr_fail = int(not sndr_bits - sndr_dec <= SNDR_LOSS_LIMIT_DB)
        figures.update(sndr_bits_db=sndr_bits, sndr_dec_db=sndr_dec, sndr_loss_db=sndr_bits - sndr_dec)

    if dc["got"] is not None and len(dc["got"]) > ORDER:
        figures.update(dc_bits_mean=float(dc_frames.mean()),
                       dc_dec_mean=float(dc["got"][ORDER:].mean()) / LENGTH ** ORDER)

    figures["failures"] = (tone["mismatches"] + dc["mismatches"] + tone["missing"] + dc["missing"]
                           + sndr_fail)
    return figures


def reset(work, rtl=RTL):
    binary = compile_bench(work, RESET, "dec_reset", rtl)
    log = simulate(work, binary, [], "reset")
    return {name: figure(log, name) for name in ("cycles_checked", "samples_seen", "unknown_outputs")}


# COMMAND LINE

def work_folder(given):
    folder = pathlib.Path(given or os.environ.get("SIGNOFF_DIR") or "build/dec_sim").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sinc3 decimator testbenches in Icarus against the reference")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="self-checking testbench on a tone and a DC bitstream")
    run.add_argument("tone", help="tone bitstream, one frame a line, BIT0 first")
    run.add_argument("dc", help="DC bitstream in the same format")
    run.add_argument("--work", help="run folder (default $SIGNOFF_DIR, else build/dec_sim)")
    run.add_argument("--rtl", default=str(RTL))
    test = commands.add_parser("reset", help="reset test, unknown output bits after reset")
    test.add_argument("--work")
    test.add_argument("--rtl", default=str(RTL))
    args = parser.parse_args(argv)

    try:
        work = work_folder(args.work)
        if args.command == "bench":
            show(bench(args.tone, args.dc, work, pathlib.Path(args.rtl).resolve()))
        else:
            show(reset(work, pathlib.Path(args.rtl).resolve()))
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
