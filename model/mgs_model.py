"""mgs_model: the converter as equations (architecture sections 2, 5 and 6).

Everything is referred to the input, differential, in volts; one LSB is VFS/256 = 6.25 mV.
A quantity at the top plates is referred to the input by Ctot/Cdac (the top plates move by
Cdac/Ctot of an input step).

The loop (architecture section 2). Conversion n quantises u(n) = x(n) + f(n) with the SAR and
leaves the residue r(n) = u(n) - D(code); the slots feed back

    f(n) = (2 k - kp) w(n-1) - (k - kp) w(n-2),   w = r + e_w   (what the amplifier wrote: the
                                                   residue plus its noise and the slot's kT/C)

with k the in-band EF coefficient and kp the part of it that acts on w(n-1) alone (the previous
conversion's amplifier reset, seen on the top plates at the sampling instant: model/bench.py),
so the output y = D_ideal(code) = x - NTF*r with NTF(z) = 1 - (2 k - kp) z^-1 + (k - kp) z^-2:
(1 - z^-1)^2 when k = 1 and kp = 0; NTF(1) = 1 - k. An overloaded conversion (code 0 or 255)
writes zero (clr).

The search (architecture section 5) runs on k per trim code: one vote compares
q + 2 (k - 1) S with the comparator's threshold (q the zero-find's baseline, within 1/8 LSB),
four votes make a decision (a tie reads "gain high"), four decisions binary-search the largest
code whose gain is not high, and a fifth at c + 1 with the level lowered by f2 (1/4 LSB, about
half a step) rounds to the nearer code: 2 + 5 x 4 x 3 = 62 conversions. The vote here reads the
in-band k itself; the controller's votes read the calibration path with the step S, which
differs from it by what efcoef (cal_agree_pct) and calib (k_swing_pct) print on transistors,
and which this model does not carry.

Noise (architecture section 6), each as an rms at the input:
  sampling kT/C        sqrt(2 kT Csamp) / Cdac                white, in band by 1/OSR
                       (Csamp: all of the top plate's node when rst_top opens, i.e. Ctot less
                        the shared Cef nodes; the charge kT Csamp stays on the plate and reads
                        at the input through Cdac. Csamp = Cdac gives the textbook 2kT/Cdac.)
  amplifier            vn (its .noise, at the top plates) * Ctot/Cdac, written into each slot
  amplifier reset      sqrt(kT (Cin + Cx + Cf)) / Cin * Ctot/Cdac  [B-5], written likewise
  slot kT/C            sqrt(kT / Cef) per unit, * Cef/Cdac at the input
  comparator           its noise at the top plates * Ctot/Cdac, on every decision (shaped)
CDAC mismatch comes in through the weights of D(code); the sampling switch's distortion as
x + a2 x^2 + a3 x^3.
The common mode: c(n) = a (2 c(n-1) + c(n-2)), a = (Gcm/G) k; its largest root must stay
inside the unit circle (a < 1/3) [O-1].
"""
import cmath
import math
import random

KB = 1.380649e-23
FS = 10e6                  # conversion rate
OSR = 8
BAND = FS / (2 * OSR)      # 625 kHz
VFS = 1.6                  # differential full scale, Vpp
NBITS = 8
LSB = VFS / 2 ** NBITS
S_LSB = 20                 # the search's step S: a half of Cs from one reference to the other
F2_LSB = 0.25              # the fine unit f2


class Params:
    """One die at one corner. Capacitances in F, voltages in V."""

    def __init__(self, k_codes, wp, wn, c_dac, c_tot, c_in, c_x, c_f, c_ef, vn_amp, cmp_sigma,
                 cmp_offset, gcm_ratio, temp_c, a2=0.0, a3=0.0, c_samp=None, kp_codes=None):
        self.k_codes = list(k_codes)   # the in-band k at trim codes 0..15
        self.kp_codes = list(kp_codes) if kp_codes else [0.0] * len(self.k_codes)  # its r(n-1) part
        self.wp, self.wn = list(wp), list(wn)   # bit capacitances b0..b7 then the dummy, a side
        self.c_dac, self.c_tot = c_dac, c_tot
        self.c_samp = c_dac if c_samp is None else c_samp   # the top plate's node at sampling
        self.c_in, self.c_x, self.c_f, self.c_ef = c_in, c_x, c_f, c_ef
        self.vn_amp = vn_amp           # amplifier noise at the top plates, V rms
        self.cmp_sigma = cmp_sigma     # comparator noise at the top plates, V rms
        self.cmp_offset = cmp_offset   # comparator offset at the top plates, V
        self.gcm_ratio = gcm_ratio
        self.kt = KB * (temp_c + 273.15)
        self.a2, self.a3 = a2, a3

    # ---- noise sources, rms at the input ----
    def to_input(self):
        return self.c_tot / self.c_dac

    def sampling_noise(self):
        return math.sqrt(2 * self.kt * self.c_samp) / self.c_dac

    def amp_noise(self):
        return self.vn_amp * self.to_input()

    def reset_noise(self):
        # differential: two half circuits
        return math.sqrt(2 * self.kt * (self.c_in + self.c_x + self.c_f)) / self.c_in * self.to_input()

    def slot_noise(self):
        # kT/C of one Cef unit a side (differential, two units), seen at the input through
        # the share: Cef/Ctot at the top plates
        return math.sqrt(2 * self.kt / self.c_ef) * self.c_ef / self.c_tot * self.to_input()

    def cmp_noise(self):
        return self.cmp_sigma * self.to_input()

    # ---- the DAC ----
    def dac(self, code, ideal=False):
        """Differential DAC level for `code`: bit i, b = 1, puts P's bottom plate at vrefp and
        N's at vrefn; the dummies (f1 = f2 = 0) hold P at vrefn and N at vrefp, so that
        D = VFS (code - 128)/256 when every unit is equal."""
        wp = [2.0 ** i for i in range(NBITS)] + [1.0] if ideal else self.wp
        wn = [2.0 ** i for i in range(NBITS)] + [1.0] if ideal else self.wn
        s = -(wp[NBITS] + wn[NBITS])
        for i in range(NBITS):
            s += (wp[i] + wn[i]) * (1 if (code >> i) & 1 else -1)
        return VFS / 2 * s / (sum(wp) + sum(wn))


def ntf(z1, k, kp=0.0):
    """NTF at z^-1 = z1 for the in-band coefficient k and its r(n-1)-only part kp."""
    return 1 - (2 * k - kp) * z1 + (k - kp) * z1 * z1


def cm_root(a):
    """Largest |root| of z^2 - 2a z - a = 0 (the top plates' common-mode recursion)."""
    d = cmath.sqrt(a * a + a)
    return max(abs(a + d), abs(a - d))


def search(p, rng, n_fire=4):
    """The foreground search on k per code. Returns (code, conversions, cal_err).

    A vote: the comparator fires n_fire times on the idle bit cycles of conversion B and reads
    the majority; it sees q + 2 (k - 1) S, plus what the two written steps (A+, A-) carry into
    B (each: the amplifier's noise and input reset, the slot's kT/C, and its conversion's
    sampling kT/C, amplified with the step), B's own sampling kT/C, and the comparator's own
    noise on each firing; offsets cancel in the paired steps."""
    q = rng.uniform(-LSB / 8, LSB / 8)     # the zero-find's baseline
    s = S_LSB * LSB
    written = p.amp_noise() ** 2 + p.reset_noise() ** 2 + p.slot_noise() ** 2 \
        + p.sampling_noise() ** 2
    vote_noise = math.sqrt(2 * written + p.sampling_noise() ** 2)

    def high(code, level=0.0):
        votes = 0
        for _ in range(4):
            v = q + 2 * (p.k_codes[code] - 1) * s + rng.gauss(0, vote_noise) - level
            fires = sum(1 for _ in range(n_fire) if v + rng.gauss(0, p.cmp_noise()) > 0)
            votes += 1 if 2 * fires >= n_fire else 0
        return 2 * votes >= 4                 # a tie reads "gain high"

    lo, hi = 0, 15                            # the largest code whose gain is not high
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code + bit
        if trial <= 15 and not high(trial):
            code = trial
    if code == 0 and high(0):
        return 0, 62, True                    # every code high: the trim cannot reach k = 1
    cal_err = code == 15
    if code < 15 and not high(code + 1, level=F2_LSB * LSB):
        code += 1                             # k(c+1) is within half a step above 1: nearer
    return code, 62, cal_err


def convert(x, p, k, rng, noise=True, kp=0.0):
    """Codes of the EF loop for input samples x (V, differential), in-band coefficient k of
    which kp acts on w(n-1) alone."""
    codes = []
    w1 = w2 = 0.0
    sn = p.sampling_noise() if noise else 0.0
    en = math.sqrt(p.amp_noise() ** 2 + p.reset_noise() ** 2) if noise else 0.0
    sl = p.slot_noise() if noise else 0.0
    cn = p.cmp_noise() if noise else 0.0
    levels = [p.dac(c) for c in range(2 ** NBITS)]
    for xn in x:
        xs = xn + p.a2 * xn * xn + p.a3 * xn ** 3 + (rng.gauss(0, sn) if sn else 0.0)
        u = xs + (2 * k - kp) * w1 - (k - kp) * w2
        code = 0
        for i in range(NBITS - 1, -1, -1):
            trial = code | (1 << i)
            # the comparator reads the top plates: u above the trial level keeps the bit
            if u - levels[trial] + p.cmp_offset * p.to_input() + (rng.gauss(0, cn) if cn else 0.0) >= 0:
                code = trial
        r = u - levels[code]
        w = 0.0 if code in (0, 2 ** NBITS - 1) else r + (rng.gauss(0, en) if en else 0.0) \
            + (rng.gauss(0, sl) if sl else 0.0)
        w2, w1 = w1, w
        codes.append(code)
    return codes


def fft(a):
    """Radix-2 FFT of a list of complex numbers (length a power of 2)."""
    n = len(a)
    if n == 1:
        return list(a)
    ev, od = fft(a[0::2]), fft(a[1::2])
    out = [0j] * n
    for i in range(n // 2):
        t = cmath.exp(-2j * math.pi * i / n) * od[i]
        out[i], out[i + n // 2] = ev[i] + t, ev[i] - t
    return out


def spectrum(y):
    """One-sided power spectrum (Hann window) of y."""
    n = len(y)
    m = sum(y) / n
    win = [0.5 - 0.5 * math.cos(2 * math.pi * i / n) for i in range(n)]
    spec = fft([(v - m) * w for v, w in zip(y, win)])
    return [abs(c) ** 2 for c in spec[: n // 2]]


def sndr_sfdr(y, tone_bin):
    """SNDR and SFDR in the band (0 < f <= 625 kHz) around a coherent tone at tone_bin."""
    pw = spectrum(y)
    n = 2 * len(pw)
    top = int(BAND / FS * n)
    sig_bins = range(tone_bin - 2, tone_bin + 3)       # the Hann window's main lobe
    sig = sum(pw[b] for b in sig_bins)
    noise = sum(pw[b] for b in range(3, top + 1) if b not in sig_bins)
    spur = max(sum(pw[b - 1:b + 2]) for b in range(4, top) if abs(b - tone_bin) > 3)
    return 10 * math.log10(sig / noise), 10 * math.log10(sig / spur)


def tone(n, tone_bin, dbfs):
    amp = VFS / 2 * 10 ** (dbfs / 20)
    return [amp * math.sin(2 * math.pi * tone_bin * i / n) for i in range(n)]


def inband_rms(white_rms, shaped=False):
    """In-band rms of a white source (shaped: through (1 - z^-1)^2, the comparator's)."""
    if not shaped:
        return white_rms / math.sqrt(OSR)
    # the mean of |1 - e^-jw|^4 = (2 sin(w/2))^4 over the band 0 < w < pi/OSR
    m = 2000
    acc = 0.0
    for i in range(m):
        w = math.pi * (i + 0.5) / m / OSR
        acc += (2 * math.sin(w / 2)) ** 4
    return white_rms * math.sqrt(acc / m / OSR)


def budget(p, k, kp=0.0):
    """In-band rms of each source at the input (V), the architecture's section 6 by line."""
    b = {
        "sampling_ktc": inband_rms(p.sampling_noise()),
        "amplifier": inband_rms(p.amp_noise()),
        "amp_reset": inband_rms(p.reset_noise()),
        "slot_ktc": inband_rms(p.slot_noise()),
        "comparator": inband_rms(p.cmp_noise(), shaped=True),
    }
    # quantisation through the NTF with this k (uniform error of one LSB, white)
    m = 2000
    acc = 0.0
    for i in range(m):
        w = math.pi * (i + 0.5) / m / OSR
        z1 = cmath.exp(-1j * w)
        acc += abs(ntf(z1, k, kp)) ** 2
    b["quantisation"] = LSB / math.sqrt(12) * math.sqrt(acc / m / OSR)
    b["total"] = math.sqrt(sum(v * v for v in b.values()))
    return b
