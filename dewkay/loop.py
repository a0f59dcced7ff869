"""Loop filter of the second-order K-delta-1-sigma loop with half a slot of delay.

Time runs in slots (Ts = 2.5 ns). The loop filter seen by the comparator is

    L(s) = A/s^2 + B/s + C,   A = k1*g,  B = A*tz + k2,  C = k2*tz

with k1 = Vr*Ts/(Rfb1*C1), g = Ts/(Rin2*C2), k2 = Vr*Ts/(Rfb2*C2), tz = Rz*C2/Ts.
The decision taken at t = n - 1/2 drives the feedback over [n, n+1).
"""

import argparse
import dataclasses

import numpy as np
from scipy import linalg, optimize, signal

TS = 2.5e-9


# NTF AND IDEAL COEFFICIENTS

def ntf_denominator(peak_gain, points=4096):
    """Monic denominator 1 + a1 z^-1 + a2 z^-2 of a Butterworth-pole NTF (1 - z^-1)^2 / D
    whose largest gain over frequency is peak_gain."""
    w = np.linspace(0, np.pi, points)

    def peak(cutoff):
        _, den = signal.butter(2, cutoff, "high")
        _, h = signal.freqz([1, -2, 1], den, worN=w)
        return np.max(np.abs(h))

    cutoff = optimize.brentq(lambda f: peak(f) - peak_gain, 1e-3, 0.99)
    _, den = signal.butter(2, cutoff, "high")
    return den / den[0]


def ideal_coefficients(den):
    """A, B, C of L(s) whose sampled response with half a slot of delay gives NTF = (1 - z^-1)^2 / D.

    The sampled pulse response is l[1] = A/8 + B/2 + C and l[n] = A*(n - 1) + B for n >= 2,
    while 1/NTF - 1 has l[1] = a1 + 2 and l[n] = (1 + a1 + a2)*(n - 1) + a1 + 2.
    """
    _, a1, a2 = den
    a = 1 + a1 + a2
    b = a1 + 2
    c = b - a / 8 - b / 2
    return a, b, c


def realisation(a, b, c, k1, g):
    """k2 and tz for the ratios B/A and C/A, with A = k1*g fixed by the first integrator."""
    ratio_b, ratio_c = b / a, c / a
    disc = ratio_b ** 2 - 4 * ratio_c
    if disc < 0:
        raise ValueError("B/A and C/A have no real Rz realisation")
    tz = (ratio_b - np.sqrt(disc)) / 2
    return k1 * g * (ratio_b - tz), tz


# CIRCUIT

@dataclasses.dataclass
class Circuit:
    vr: float = 0.6           # (VREFP - VREFN)/2, V
    rin: float = 10e3
    rfb1: float = 20e3
    c1: float = 1e-12
    rin2: float = 20e3
    c2: float = 0.5e-12
    rfb2: float = 118e3
    rz: float = 6.5e3
    cz: float = 0.0           # across Rz, 0 for none
    gain1: float = 1000.0     # op-amp DC gains
    gain2: float = 1000.0
    gbw1: float = 500e6       # op-amp unity-gain frequencies, Hz
    gbw2: float = 1e9
    rc_scale: float = 1.0     # every R*C product, against nominal
    sign: float = 1.0         # comparator polarity, +1 for INP = OUT2

    def coefficients(self):
        r = self.rc_scale
        k1 = self.vr * TS / (self.rfb1 * self.c1 * r)
        g = TS / (self.rin2 * self.c2 * r)
        k2 = self.vr * TS / (self.rfb2 * self.c2 * r)
        tz = self.rz * self.c2 * r / TS
        return k1 * g, k1 * g * tz + k2, k2 * tz

    def state_space(self):
        """States vc1, v1, vc2, v2 (volts about VCM) and vcz with Cz, inputs x and y, time in slots.

        Each op-amp is a single pole, dv/dt = -wp*v - gain*wp*vs, with its summing node
        solved from KCL. Resistors scale by rc_scale, capacitors stay.
        """
        r = self.rc_scale
        rin, rfb1, rin2, rfb2, rz = (v * r for v in (self.rin, self.rfb1, self.rin2, self.rfb2, self.rz))
        c1, c2 = self.c1 / TS, self.c2 / TS
        wp1 = 2 * np.pi * self.gbw1 * TS / self.gain1
        wp2 = 2 * np.pi * self.gbw2 * TS / self.gain2
        g1 = 1 / rin + 4 / rfb1
        g2 = 1 / rin2 + 4 / rfb2
        n = np.zeros((4, 4))
        u = np.zeros((4, 2))

        # first integrator: vs1 = v1 - vc1, c1*dvc1 = g1*vs1 - iin1, iin1 = vr*(x - y)/rfb1
        n[0, 1], n[0, 0] = g1 / c1, -g1 / c1
        u[0, 0], u[0, 1] = -self.vr / rfb1 / c1, self.vr / rfb1 / c1
        n[1, 1] = -wp1 - self.gain1 * wp1
        n[1, 0] = self.gain1 * wp1

        if self.cz == 0:
            # second integrator: vs2 = (iin2 + (v2 - vc2)/rz)/(g2 + 1/rz), iin2 = v1/rin2 + vr*y/rfb2
            den = g2 + 1 / rz
            vs_state = np.array([0, 1 / rin2, -1 / rz, 1 / rz]) / den
            vs_input = np.array([0, self.vr / rfb2]) / den
            if_state = (np.array([0, 0, -1, 1]) - vs_state) / rz
            if_input = -vs_input / rz
            n[2] = if_state / c2
            u[2] = if_input / c2
            n[3] = -self.gain2 * wp2 * vs_state
            n[3, 3] -= wp2
            u[3] = -self.gain2 * wp2 * vs_input
            return n, u

        # second integrator with Cz: a fifth state vcz across Rz, vs2 = v2 - vcz - vc2,
        # and the branch current into S2 is ib = g2*vs2 - iin2
        cz = self.cz / TS
        n = np.pad(n, ((0, 1), (0, 1)))
        u = np.pad(u, ((0, 1), (0, 0)))
        vs_state = np.array([0, 0, -1, 1, -1])
        ib_state = g2 * vs_state - np.array([0, 1 / rin2, 0, 0, 0])
        ib_input = np.array([0, -self.vr / rfb2])
        n[2] = ib_state / c2
        u[2] = ib_input / c2
        n[4] = (ib_state - np.array([0, 0, 0, 0, 1 / rz])) / cz
        u[4] = ib_input / cz
        n[3] = -self.gain2 * wp2 * vs_state
        n[3, 3] -= wp2
        return n, u

    def half_slot(self):
        """Exact discretisation over half a slot with a constant input."""
        n, u = self.state_space()
        size = len(n)
        big = np.zeros((size + 2, size + 2))
        big[:size, :size], big[:size, size:] = n * 0.5, u * 0.5
        e = linalg.expm(big)
        return e[:size, :size], e[:size, size:]


def pulse_response(circuit, length=12):
    """-v2 at t = 1..length for a unit feedback pulse over [0.5, 1.5), sampled at integers."""
    phi, gam = circuit.half_slot()
    state = np.zeros(len(phi))
    out = []
    for half in range(2 * length):
        drive = 1.0 if half in (1, 2) else 0.0
        state = phi @ state + gam @ np.array([0.0, drive])
        if half % 2 == 1:
            out.append(-state[3])
    return np.array(out)


def ideal_pulse_response(a, b, c, length=12):
    n = np.arange(1, length + 1)
    out = a * (n - 1) + b
    out[0] = a / 8 + b / 2 + c
    return out


def fit_inner_path(circuit, a, b, c, length=8):
    """Rfb2 and Rz whose sampled loop response, op-amps included, best matches the ideal
    one up to a scale (the comparator's gain is free)."""
    target = ideal_pulse_response(a, b, c, length)

    def error(params):
        trial = dataclasses.replace(circuit, rfb2=np.exp(params[0]), rz=np.exp(params[1]))
        got = pulse_response(trial, length)
        scale = np.dot(got, target) / np.dot(got, got)
        return (scale * got - target) / target

    start = np.log([circuit.rfb2, circuit.rz])
    result = optimize.least_squares(error, start, x_scale=0.1)
    return float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(np.max(np.abs(result.fun)))


# MODULATOR

def simulate(circuit, x):
    """Bitstream (+1/-1) and integrator voltages at the sampling instants for input samples x."""
    phi, gam = circuit.half_slot()
    state = np.zeros(len(phi))
    y_old = -1.0
    bits = np.empty(len(x))
    v1 = np.empty(len(x))
    v2 = np.empty(len(x))
    for i, xi in enumerate(x):
        y = 1.0 if circuit.sign * state[3] > 0 else -1.0
        bits[i], v1[i], v2[i] = y, state[1], state[3]
        state = phi @ state + gam @ np.array([xi, y_old])
        state = phi @ state + gam @ np.array([xi, y])
        y_old = y
        if not np.all(np.isfinite(state)) or np.max(np.abs(state)) > 100:
            raise RuntimeError("loop diverged")
    return bits, v1, v2


def inband_noise_db(bits, osr=64, tone_bins=3):
    """SNDR-style in-band noise of a bitstream relative to full scale, tone removed (dBFS)."""
    n = len(bits)
    window = np.hanning(n)
    spectrum = np.abs(np.fft.rfft(bits * window)) ** 2
    band = n // (2 * osr)
    peak = np.argmax(spectrum[3:band]) + 3
    noise = spectrum[3:band].sum() - spectrum[max(peak - tone_bins, 3):peak + tone_bins + 1].sum()
    full_scale = n * np.sum(window ** 2) / 4   # all bins of a sine of amplitude 1
    return 10 * np.log10(noise / full_scale)


def tone(n=16384, skip=0, amplitude_dbfs=-6.0, freq=500e3, phase=0.0):
    """Sine with an odd whole number of cycles in n samples, preceded by skip samples."""
    cycles = max(1, round(freq * n * TS))
    if cycles % 2 == 0:
        cycles += 1
    index = np.arange(-skip, n)
    return 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * cycles * index / n + phase)


TONE_PHASES = 4


def check(circuit, n=16384):
    """In-band noise with a -6 dBFS tone and the integrator swings (tone and DC at +/-0.75 FS).

    One record of a one-bit loop scatters by a decibel or two with the smallest change of a value,
    so the noise power is averaged over records at TONE_PHASES start phases of the tone.
    """
    skip = 256
    noise = []
    swing1 = swing2 = 0.0
    for k in range(TONE_PHASES):
        bits, v1, v2 = simulate(circuit, tone(n, skip, phase=np.pi * k / TONE_PHASES))
        noise.append(10 ** (inband_noise_db(bits[skip:]) / 10))
        swing1, swing2 = max(swing1, np.max(np.abs(v1[skip:]))), max(swing2, np.max(np.abs(v2[skip:])))
    for level in (-0.75, 0.75):
        _, d1, d2 = simulate(circuit, np.full(4096, level))
        swing1, swing2 = max(swing1, np.max(np.abs(d1[200:]))), max(swing2, np.max(np.abs(d2[200:])))
    return dict(noise_dbfs=10 * np.log10(np.mean(noise)), swing1_v=swing1, swing2_v=swing2)


def design(peak_gain=2.5, circuit=None):
    """Coefficients of the NTF with this peak gain, realised with Rfb2 and Rz, op-amps included."""
    circuit = circuit or Circuit()
    den = ntf_denominator(peak_gain) if peak_gain else np.array([1.0, 0.0, 0.0])
    a, b, c = ideal_coefficients(den)
    k1 = circuit.vr * TS / (circuit.rfb1 * circuit.c1)
    g = TS / (circuit.rin2 * circuit.c2)
    k2, tz = realisation(a, b, c, k1, g)
    ideal = dataclasses.replace(circuit, rfb2=circuit.vr * TS / (k2 * circuit.c2), rz=tz * TS / circuit.c2)
    rfb2, rz, residual = fit_inner_path(ideal, a, b, c)
    return dict(den=den, a=a, b=b, c=c, ideal=ideal, chosen=dataclasses.replace(ideal, rfb2=rfb2, rz=rz),
                residual=residual)


RC_SCALES = (0.82, 1.00, 1.20)
SWING_LIMIT = 0.3   # V about VCM at 1.08 V

# Each corner is checked at its own RC extreme (rppd and cap_cmim corners with rppd's temperature coefficient).
CORNER_RC = {"tt": 1.00, "ss_cold": 1.20, "ff_hot": 0.82}


# OP-AMP FIGURES PER CORNER

@dataclasses.dataclass(frozen=True)
class OpAmps:
    gain1_db: float
    ugb1_mhz: float
    gain2_db: float
    ugb2_mhz: float

    def circuit(self, circuit):
        return dataclasses.replace(circuit, gain1=10 ** (self.gain1_db / 20), gain2=10 ** (self.gain2_db / 20),
                                   gbw1=self.ugb1_mhz * 1e6, gbw2=self.ugb2_mhz * 1e6)


IDEAL_OPAMPS = OpAmps(140.0, 1e8, 140.0, 1e8)


def parse_opamps(entries):
    """Corner table from entries of [corner, gain1_db, ugb1_mhz, gain2_db, ugb2_mhz]."""
    table = {}
    for entry in entries:
        if len(entry) != 5:
            raise ValueError(f"op-amp entry {entry} needs a corner and four figures")
        corner, *text = entry
        if corner not in CORNER_RC:
            raise ValueError(f"unknown corner {corner!r}, expected one of {', '.join(CORNER_RC)}")
        if corner in table:
            raise ValueError(f"corner {corner} is given twice")
        try:
            figures = [float(value) for value in text]
        except ValueError:
            raise ValueError(f"op-amp figures of {corner} are not numbers: {' '.join(text)}") from None
        if not all(np.isfinite(figures)) or min(figures) <= 0:
            raise ValueError(f"op-amp figures of {corner} must be positive: {' '.join(text)}")
        table[corner] = OpAmps(*figures)
    missing = [corner for corner in CORNER_RC if corner not in table]
    if missing:
        raise ValueError(f"no op-amp figures for {', '.join(missing)}")
    return table


# CORNER CHECKS

def corners(circuit, opamps, vr=0.54):
    """Noise and swings for every corner's op-amps at every RC scale, keyed by (corner, rc_scale)."""
    return {(corner, scale): check(dataclasses.replace(figures.circuit(circuit), rc_scale=scale, vr=vr))
            for corner, figures in opamps.items() for scale in RC_SCALES}


def worst(checks):
    """Largest swing over every check, and largest in-band noise over each corner at its own RC."""
    swing = max(max(c["swing1_v"], c["swing2_v"]) for c in checks.values())
    noise = max(c["noise_dbfs"] for (corner, scale), c in checks.items() if CORNER_RC[corner] == scale)
    return swing, noise


NOISE_TIE_DB = 1.0


def pick(results):
    """The lowest peak gain whose worst noise is within NOISE_TIE_DB of the best, swings in range.

    The averaged noise still moves by about half a decibel with a small change of a value, so a
    nearer winner is not trusted. The lower peak gain is preferred because it puts less shaped
    noise at fs/2, where path mismatch folds from.
    """
    usable = [r for r in results if r["swing"] <= SWING_LIMIT]
    if not usable:
        raise RuntimeError("no NTF in range keeps the integrator swings within VCM +/- 0.3 V")
    best = min(r["worst"] for r in usable)
    return min((r for r in usable if r["worst"] <= best + NOISE_TIE_DB), key=lambda r: r["peak"])


def choose(opamps, circuit=None, peaks=(2.5, 2.625, 2.75, 2.875, 3.0), vr=0.54):
    """The NTF and its Rfb2 and Rz, checked at every corner with that corner's op-amps.

    Rfb2 and Rz are fitted with the typical op-amps, since one set of resistors serves every corner.
    """
    circuit = opamps["tt"].circuit(circuit or Circuit())
    results = []
    for peak in peaks:
        result = design(peak, circuit)
        checks = corners(result["chosen"], opamps, vr)
        swing, noise = worst(checks)
        result.update(peak=peak, checks=checks, swing=swing, worst=noise)
        results.append(result)
    return pick(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--vr", type=float, default=0.54, help="Vr for the swing check (1.08 V supply)")
    parser.add_argument("--c2", type=float, default=0.5, help="C2 (pF)")
    parser.add_argument("--cz", type=float, default=0.09, help="capacitor across Rz (pF), 0 for none")
    parser.add_argument("--opamps", nargs=5, action="append", default=[], required=True,
                        metavar=("CORNER", "GAIN1_DB", "UGB1_MHZ", "GAIN2_DB", "UGB2_MHZ"),
                        help="op-amp DC gains and unity-gain frequencies of one corner, ota1 then ota2")
    args = parser.parse_args(argv)
    try:
        opamps = parse_opamps(args.opamps)
    except ValueError as error:
        parser.error(str(error))

    circuit = Circuit(c2=args.c2 * 1e-12, cz=args.cz * 1e-12)
    result = choose(opamps, circuit, vr=args.vr)
    chosen = result["chosen"]
    a, b, c = result["a"], result["b"], result["c"]
    print("| corner | RC scale | ota1 dB | ota1 MHz | ota2 dB | ota2 MHz |")
    print("|---|---|---|---|---|---|")
    for corner, figures in opamps.items():
        print(f"| {corner} | {CORNER_RC[corner]:.2f} | {figures.gain1_db:.1f} | {figures.ugb1_mhz:.0f} | "
              f"{figures.gain2_db:.1f} | {figures.ugb2_mhz:.0f} |")
    print()
    print(f"NTF peak gain {result['peak']}: D = 1 {result['den'][1]:+.4f} z^-1 {result['den'][2]:+.4f} z^-2")
    print(f"B/A = {b / a:.4f}, C/A = {c / a:.4f}")
    print(f"C2 = {chosen.c2 * 1e12:.2f} pF, Cz = {chosen.cz * 1e12:.2f} pF, Rin2 = {chosen.rin2 / 1e3:.1f} kohm")
    print(f"ideal integrators: Rfb2 = {result['ideal'].rfb2 / 1e3:.1f} kohm, Rz = {result['ideal'].rz / 1e3:.2f} kohm")
    print(f"with the tt op-amps: Rfb2 = {chosen.rfb2 / 1e3:.1f} kohm, Rz = {chosen.rz / 1e3:.2f} kohm "
          f"(worst pulse-response error {100 * result['residual']:.2f}%)")
    print()

    ideal_opamps = {corner: IDEAL_OPAMPS for corner in opamps}
    reference = corners(dataclasses.replace(result["ideal"], cz=0.0), ideal_opamps, args.vr)
    print("| corner | RC scale | noise dBFS | OUT1 swing mV | OUT2 swing mV | ideal integrators, noise dBFS |")
    print("|---|---|---|---|---|---|")
    for (corner, scale), got in result["checks"].items():
        mark = " (own)" if CORNER_RC[corner] == scale else ""
        print(f"| {corner} | {scale:.2f}{mark} | {got['noise_dbfs']:.1f} | {1e3 * got['swing1_v']:.0f} | "
              f"{1e3 * got['swing2_v']:.0f} | {reference[(corner, scale)]['noise_dbfs']:.1f} |")
    print()
    print(f"worst noise at the corners' own RC {result['worst']:.1f} dBFS, largest swing {1e3 * result['swing']:.0f} mV "
          f"(limit {1e3 * SWING_LIMIT:.0f} mV)")


if __name__ == "__main__":
    main()
