import argparse
import dataclasses
import math
import pathlib
import sys

import numpy as np
from scipy import linalg

from dewkay import tone

SLOT = 2.5e-9
PATHS = 4
OSR = 64
NOISE_BAND = (1e4, 3.125e6)    # Hz, the span of the .noise estimates
DECISION_OVERDRIVE = 5e-3      # V, the overdrive of the measured decision time
TONE_DECISIONS = 65536
TONE_SETTLE = 1024
TONE_BIN = 83                  # 506.5 kHz over 65536 decisions, a prime number of periods
TONE_DBFS = -6.0
TONE_PHASES = 4
DC_DECISIONS = 768             # 192 frames, as the transistor record counts them
DC_SETTLE = 4096


# PARAMETERS

@dataclasses.dataclass
class Parameters:
    """Block figures of one corner and draw. The defaults, which the bitstream files use, are the model bench's
    at tt without mismatch (extracted int1, schematic of the rest; `signoff sim ... model --corner tt --samples 0`
    of 2026-12-25), and the nulling residual is model_offset's at tt from the landing of the capture flip-flops."""

    vdd: float = 1.2

    # op-amps with their integrator loads
    gain1_db: float = 77.39
    ugb1_mhz: float = 819.1
    pm1_deg: float = 51.86
    gain2_db: float = 38.97
    ugb2_mhz: float = 891.4
    pm2_deg: float = 65.26

    # passives; int2's follow the Rin and C1 scales of the corner
    rin: float = 9998.0
    c1: float = 1.0026e-12
    rfb1: tuple = (20745.8, 20745.8, 20745.8, 20745.8)
    rin2: float = 19996.0
    c2: float = 0.5013e-12
    rfb2: float = 110.08e3
    rz: float = 3699.0
    cz: float = 0.09023e-12

    # windows: charge width of a one and of a zero, and the lead of the comparator clock on each path
    one_ps: tuple = (2593.0, 2590.2, 2589.8, 2590.6)
    zero_ps: tuple = (2577.7, 2575.1, 2576.3, 2575.8)
    lead_ps: tuple = (1433.6, 1433.7, 1433.7, 1433.4)

    # comparators: offset, decision time at 5 mV and regeneration time constant
    offset_mv: tuple = (-0.063, -0.063, -0.063, -0.063)
    delay_ps: tuple = (328.4, 328.4, 328.4, 328.4)
    tau_ps: tuple = (38.7, 38.7, 38.7, 38.7)

    # first integrator DC error after nulling, % FS referred to VIN
    residual_pct_fs: float = -0.0653

    # input noise over 10 kHz to 3.125 MHz, .noise estimates
    noise1_uv: float = 84.80
    noise2_uv: float = 110.6

    sign: float = 1.0              # comparator polarity, +1 for INP = OUT2
    seed: int = 1

    @property
    def vr(self):
        return self.vdd / 2

    @property
    def full_scale(self):
        return self.vdd / 4


def scaled(parameters, rin_ohm, c1_farad, design_rin=10e3, design_c1=1e-12):
    """int2's passives moved by the resistor and capacitor scales that Rin and C1 show at this corner."""
    r_scale, c_scale = rin_ohm / design_rin, c1_farad / design_c1
    return dataclasses.replace(parameters, rin=rin_ohm, c1=c1_farad, rin2=parameters.rin2 * r_scale,
                               rfb2=parameters.rfb2 * r_scale, rz=parameters.rz * r_scale,
                               c2=parameters.c2 * c_scale, cz=parameters.cz * c_scale)


# OP-AMPS

def opamp_poles(gain_db, ugb_mhz, pm_deg):
    """DC gain, first and second pole (rad/s) of A0/((1 + s/p1)(1 + s/p2)) with this unity gain and margin."""
    if not 0 < pm_deg < 90:
        raise ValueError(f"phase margin {pm_deg} deg has no two-pole fit")
    gain = 10 ** (gain_db / 20)
    unity = 2 * math.pi * ugb_mhz * 1e6
    first = unity / gain
    for _ in range(50):
        lag = math.radians(180 - pm_deg) - math.atan(unity / first)
        if lag <= 0:
            raise ValueError(f"phase margin {pm_deg} deg needs more than the first pole at {gain_db} dB")
        second = unity / math.tan(lag)
        magnitude = gain ** 2 / (1 + (unity / second) ** 2) - 1
        if magnitude <= 0:
            raise ValueError(f"{gain_db} dB cannot reach unity gain with this margin")
        first = unity / math.sqrt(magnitude)
    return gain, first, second


# LOOP EQUATIONS

STATES = ("vc1", "u1", "v1", "vc2", "vz", "u2", "v2")
INPUTS = ("vin", "drive1", "drive2", "noise2")


def state_space(p):
    """dx/dt = N x + U u in slot time, voltages about VCM.

    First integrator: C1 d(vc1)/dt = g1 vs1 - vin/Rin + drive1, with vs1 = v1 - vc1 and drive1 the
    feedback current of the open window. Second integrator: C2 in series with Rz parallel to Cz from S2
    to OUT2, vs2 = v2 - vz - vc2. Each op-amp is A0 p1 p2/((s + p1)(s + p2)) from -vs to its output.
    """
    gain1, p11, p12 = opamp_poles(p.gain1_db, p.ugb1_mhz, p.pm1_deg)
    gain2, p21, p22 = opamp_poles(p.gain2_db, p.ugb2_mhz, p.pm2_deg)
    p11, p12, p21, p22 = (pole * SLOT for pole in (p11, p12, p21, p22))
    c1, c2, cz = p.c1 / SLOT, p.c2 / SLOT, p.cz / SLOT
    g1 = 1 / p.rin + sum(1 / r for r in p.rfb1)
    g2 = 1 / p.rin2 + PATHS / p.rfb2
    n = np.zeros((7, 7))
    u = np.zeros((7, 4))
    vc1, u1, v1, vc2, vz, u2, v2 = range(7)

    # first integrator
    vs1 = np.zeros(7)
    vs1[v1], vs1[vc1] = 1, -1
    n[vc1] = g1 * vs1 / c1
    u[vc1, 0], u[vc1, 1] = -1 / p.rin / c1, 1 / c1
    n[u1] = -p11 * gain1 * vs1
    n[u1, u1] -= p11
    n[v1, u1], n[v1, v1] = p12, -p12

    # second integrator, branch current ib into S2
    vs2 = np.zeros(7)
    vs2[v2], vs2[vz], vs2[vc2] = 1, -1, -1
    ib = g2 * vs2
    ib[v1] -= 1 / p.rin2
    ib_input = np.array([0, 0, -1, -1 / p.rin2])
    n[vc2] = ib / c2
    u[vc2] = ib_input / c2
    n[vz] = ib / cz
    n[vz, vz] -= 1 / (p.rz * cz)
    u[vz] = ib_input / cz
    n[u2] = -p21 * gain2 * vs2
    n[u2, u2] -= p21
    n[v2, u2], n[v2, v2] = p22, -p22
    return n, u


def discrete(n, u, span):
    """Exact step over span slots with the inputs held."""
    size = len(n)
    big = np.zeros((size + u.shape[1], size + u.shape[1]))
    big[:size, :size], big[:size, size:] = n * span, u * span
    e = linalg.expm(big)
    return e[:size, :size], e[:size, size:]


# MODULATOR

@dataclasses.dataclass
class Record:
    bits: np.ndarray               # 0/1, one a slot, path k in slots k, k+4, ...
    v1: np.ndarray                 # OUT1 - VCM at each sampling instant
    v2: np.ndarray
    late: int


def simulate(p, x, noise=True):
    """Bits of the four-path loop for input samples x (fractions of FS, one a slot).

    Slot n is the window of path n mod 4. Comparator k samples OUT2 lead_k before its window opens,
    and its bit drives the window with the charge width of a one or a zero over Rfb1_k into S1, and
    over Rfb2 into S2. A decision that comes after its window opens leaves the path's previous bit on
    its resistors for that part of the window. Noise enters as white samples held over each slot whose
    in-band power equals the .noise estimate.
    """
    x = np.asarray(x, dtype=float)
    n, u = state_space(p)
    leads = np.array(p.lead_ps) * 1e-12 / SLOT
    if np.any(leads <= 0) or np.any(leads >= 1):
        raise ValueError("every comparator clock must lead its window by less than a slot")
    before = [discrete(n, u, 1 - lead) for lead in leads]
    after = [discrete(n, u, lead) for lead in leads]
    one = np.array(p.one_ps) * 1e-12 / SLOT
    zero = np.array(p.zero_ps) * 1e-12 / SLOT
    rfb1 = np.array(p.rfb1)
    offsets = np.array(p.offset_mv) * 1e-3
    delays = np.array(p.delay_ps) * 1e-12 / SLOT
    taus = np.array(p.tau_ps) * 1e-12 / SLOT

    rng = np.random.default_rng(p.seed)
    spread = math.sqrt(1 / (2 * SLOT) / (NOISE_BAND[1] - NOISE_BAND[0]))
    noise1 = p.noise1_uv * 1e-6 * spread * rng.standard_normal(len(x)) if noise else np.zeros(len(x))
    noise2 = p.noise2_uv * 1e-6 * spread * rng.standard_normal(len(x)) if noise else np.zeros(len(x))
    vin = (x + p.residual_pct_fs / 100) * p.full_scale + noise1

    def drives(k, y):
        width = one[k] if y > 0 else zero[k]
        return p.vr * y * width / rfb1[k], p.vr * y * width / p.rfb2

    state = np.zeros(len(n))
    held = np.full(PATHS, -1.0)      # last bit on each path's resistors
    y = -1.0
    late_by = 0.0                    # slots from the window opening to the decision for it
    bits = np.empty(len(x), dtype=np.int8)
    v1 = np.empty(len(x))
    v2 = np.empty(len(x))
    late = 0
    for i in range(len(x)):
        k = i % PATHS
        following = (i + 1) % PATHS
        sample_at = 1 - leads[following]
        inputs = np.array([vin[i], *drives(k, y), noise2[i]])

        # window of path k up to the next sampling instant
        stale_until = late_by
        if late_by > 0:
            stale = min(late_by, sample_at)
            phi, gam = discrete(n, u, stale)
            state = phi @ state + gam @ np.array([vin[i], *drives(k, held[k]), noise2[i]])
            if stale < sample_at:
                phi, gam = discrete(n, u, sample_at - stale)
                state = phi @ state + gam @ inputs
        else:
            phi, gam = before[following]
            state = phi @ state + gam @ inputs
        held_before, held[k] = held[k], y

        # comparator of the following path
        v1[i], v2[i] = state[2], state[6]
        overdrive = p.sign * state[6] - offsets[following]
        y = 1.0 if overdrive > 0 else -1.0
        bits[i] = y > 0
        decided = delays[following] + taus[following] * math.log(DECISION_OVERDRIVE / max(abs(overdrive), 1e-12))
        late_by = max(decided - leads[following], 0.0)
        late += late_by > 0

        # rest of the window
        if stale_until > sample_at:
            stale = min(stale_until, 1.0) - sample_at
            phi, gam = discrete(n, u, stale)
            state = phi @ state + gam @ np.array([vin[i], *drives(k, held_before), noise2[i]])
            if stale_until < 1:
                phi, gam = discrete(n, u, 1 - stale_until)
                state = phi @ state + gam @ inputs
        else:
            phi, gam = after[following]
            state = phi @ state + gam @ inputs
        if not np.all(np.isfinite(state)) or np.max(np.abs(state)) > 10 * p.vdd:
            raise RuntimeError(f"loop diverged after {i} slots")

    # bit i decides slot i + 1, so the stream is shifted by one
    return Record(np.concatenate([[0], bits[:-1]]).astype(np.int8), v1, v2, late)


# FIGURES

def tone_input(count, settle=TONE_SETTLE, tone_bin=TONE_BIN, dbfs=TONE_DBFS, phase=0.0):
    index = np.arange(-settle, count)
    return 10 ** (dbfs / 20) * np.sin(2 * np.pi * tone_bin * index / count + phase)


def tone_phases(p, count, tone_bin, phases, dbfs=TONE_DBFS, noise=True):
    """Record and figures of one run a tone phase, each with its own noise draw."""
    for index in range(phases):
        trial = dataclasses.replace(p, seed=p.seed * phases + index)
        x = tone_input(count, tone_bin=tone_bin, dbfs=dbfs, phase=2 * np.pi * index / phases)
        record = simulate(trial, x, noise=noise)
        yield record, tone.analyse(record.bits[TONE_SETTLE:], tone_bin=tone_bin, osr=OSR)


def tone_figures(p, count=TONE_DECISIONS, tone_bin=TONE_BIN, phases=TONE_PHASES):
    """SNDR and SFDR by the analysis of dewkay.tone (Hann window, coherent tone, OSR 64).

    One record of a one-bit loop scatters by about half a decibel, so the noise and distortion power is
    averaged over records at several tone phases, each with its own noise draw, and the SFDR is the worst.
    """
    ratios, sfdr, hd2, hd3, late, swing1, swing2 = [], [], [], [], 0, 0.0, 0.0
    for record, figures in tone_phases(p, count, tone_bin, phases):
        ratios.append(10 ** (-figures["sndr_db"] / 10))
        sfdr.append(figures["sfdr_db"])
        hd2.append(10 ** (figures["hd2_dbc"] / 10))
        hd3.append(10 ** (figures["hd3_dbc"] / 10))
        late += record.late
        swing1 = max(swing1, float(np.max(np.abs(record.v1[TONE_SETTLE:]))))
        swing2 = max(swing2, float(np.max(np.abs(record.v2[TONE_SETTLE:]))))
    return dict(sndr_db=-10 * np.log10(np.mean(ratios)), sfdr_db=min(sfdr),
                hd2_dbc=10 * np.log10(np.mean(hd2)), hd3_dbc=10 * np.log10(np.mean(hd3)),
                late_per_decision=late / (phases * (count + TONE_SETTLE)),
                out1_swing_mv=1e3 * swing1, out2_swing_mv=1e3 * swing2)


def dc_mean(p, level, decisions=DC_DECISIONS, settle=DC_SETTLE):
    """Bitstream mean at a DC input over whole frames after settling."""
    record = simulate(p, np.full(settle + decisions, float(level)))
    return float(np.mean(record.bits[settle:]))


# BITSTREAM FILE

def frames(bits):
    """Lines of four characters, BIT0 first, one 10 ns frame a line."""
    bits = np.asarray(bits)
    if len(bits) % PATHS:
        raise ValueError("the stream does not hold whole frames")
    return "".join("".join("1" if b else "0" for b in frame) + "\n" for frame in bits.reshape(-1, PATHS))


def bitstream(kind, count, level=0.0, p=None):
    p = p or TYPICAL
    decisions = PATHS * count
    if kind == "tone":
        cycles = max(1, round(500e3 * decisions * SLOT))
        cycles += cycles % 2 == 0
        x = tone_input(decisions, tone_bin=cycles)
    else:
        x = np.full(TONE_SETTLE + decisions, float(level))
    return simulate(p, x).bits[TONE_SETTLE:]


TYPICAL = Parameters()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dewkay.model")
    commands = parser.add_subparsers(dest="command", required=True)
    bits = commands.add_parser("bits", help="bitstream of the model at typical, one 10 ns frame a line")
    bits.add_argument("--kind", choices=("tone", "dc"), required=True)
    bits.add_argument("--frames", type=int, required=True)
    bits.add_argument("--out", required=True)
    bits.add_argument("--level", type=float, default=0.0, help="DC input in fractions of FS")
    tone_command = commands.add_parser("tone", help="SNDR and SFDR at typical")
    sweep = commands.add_parser("sweep", help="DC transfer at typical")
    sweep.add_argument("--levels", type=float, nargs="+", default=list(np.round(np.arange(-0.8, 0.81, 0.05), 3)))
    sweep.add_argument("--decisions", type=int, default=65536, help="counted decisions at each level")
    args = parser.parse_args(argv)

    if args.command == "bits":
        if args.frames <= 0 or not -1 < args.level < 1:
            parser.error("frames must be positive and the level inside full scale")
        pathlib.Path(args.out).write_text(frames(bitstream(args.kind, args.frames, args.level)))
    elif args.command == "tone":
        for name, value in tone_figures(TYPICAL).items():
            print(f"{name} = {value:.6g}")
    else:
        print(f"model at typical, {args.decisions} decisions a level after {DC_SETTLE} settling decisions")
        print()
        print("| input (FS) | bitstream mean | error (% FS) |")
        print("|---|---|---|")
        for level in args.levels:
            mean = dc_mean(TYPICAL, level, decisions=args.decisions)
            print(f"| {level:+.3f} | {mean:.5f} | {100 * (2 * mean - 1 - level):+.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
