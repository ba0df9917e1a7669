from dataclasses import dataclass, field, replace

import numpy as np

BOLTZMANN = 1.380649e-23
BITS = 10
CODES = 1 << BITS
LSB = 2.0 / CODES                      # V, differential
T_CLOCK = 1 / 6.5e6
T_TRACK = 3 * T_CLOCK                  # f9 to f12
T_TRACK_CAL = 2 * T_CLOCK              # f9 to f11, then the short
N_CAL = 4
OFFSET_LIMIT = 31

# ARRAY
# Per side: C8, C7 and C6 split into an A half (starts at vref) and a B half (starts at 0); C5..C0
# start at vref, and C3 is the gain-trim group (bottom shorted to the top during track).
GROUPS = ("8a", "8b", "7a", "7b", "6a", "6b", "5", "4", "3", "2", "1", "0")
UNITS = {"8a": 128, "8b": 128, "7a": 64, "7b": 64, "6a": 32, "6b": 32,
         "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1}
TRIM = "3"
START_HIGH = ("8a", "7a", "6a", "5", "4", "2", "1", "0")


class ModelError(ValueError):
    pass


@dataclass
class Side:
    groups: dict                       # F, each group's capacitance to the top plate
    dummy: float                       # F, the array's own top-plate capacitance to vss
    parasitic: float                   # F, sampler and comparator on the top plate

    @property
    def total(self):
        return sum(self.groups.values()) + self.dummy + self.parasitic

    @property
    def tracking(self):
        # C3's bottom follows the top plate during track, so it takes no charge
        return self.total - self.groups[TRIM]


@dataclass
class Reservoirs:
    v1: float                          # V after wake, r1 and r2
    v2: float
    c1: float                          # F
    c2: float


@dataclass
class Params:
    vref: float
    temp_c: float
    p: Side
    n: Side
    vos: float = 0.0                   # V, the comparator decides on vtop_p - vtop_n - vos
    vn: float = 0.0                    # V rms, comparator input-referred noise a decision
    ktc: bool = True                   # kT/C on each sampled top plate
    rs: float = 1e3                    # ohm, the source impedance of each input
    ron_v: tuple = (0.0, 1.2)          # V, input levels at which the switch's Ron is known
    ron_ohm: tuple = (0.0, 0.0)
    reservoirs: Reservoirs = None
    unit_sigma: float = 0.0            # relative sigma of one unit capacitor
    source: str = "ideal"
    notes: dict = field(default_factory=dict)

    def check(self):
        for side in (self.p, self.n):
            missing = [g for g in GROUPS if g not in side.groups]
            if missing:
                raise ModelError(f"no capacitance for group(s) {', '.join(missing)}")
            values = list(side.groups.values()) + [side.dummy, side.parasitic]
            if not all(np.isfinite(v) and v >= 0 for v in values):
                raise ModelError("a capacitance is negative or not a number")
            if side.groups["0"] <= 0:
                raise ModelError("C0 has no capacitance")
        if not (np.isfinite(self.vref) and self.vref > 0):
            raise ModelError(f"vref {self.vref} is not a positive voltage")
        if not (np.isfinite(self.vos) and np.isfinite(self.vn) and self.vn >= 0):
            raise ModelError("comparator offset or noise is not a number")
        if len(self.ron_v) != len(self.ron_ohm) or len(self.ron_v) < 2:
            raise ModelError("Ron needs a resistance at two or more input levels")
        if not all(np.isfinite(r) and r >= 0 for r in self.ron_ohm):
            raise ModelError("an Ron is negative or not a number")
        return self


def ideal_side(cu=14e-15, parasitic=0.0):
    groups = {g: UNITS[g] * cu for g in GROUPS}
    return Side(groups=groups, dummy=9 * cu - parasitic, parasitic=parasitic)


def ideal(vos=0.0, vn=0.0, ktc=False, vref=1.0):
    """The converter with exact weights, exact gain and no source of error but those given."""
    return Params(vref=vref, temp_c=27.0, p=ideal_side(), n=ideal_side(), vos=vos, vn=vn,
                  ktc=ktc, rs=0.0, source="ideal").check()


def with_mismatch(params, seed):
    """A draw of the arrays: each group of n units deviates by unit_sigma / sqrt(n), relative."""
    rng = np.random.default_rng(seed)
    sides = []
    for side in (params.p, params.n):
        groups = {g: c * (1 + rng.normal(0.0, params.unit_sigma / np.sqrt(UNITS[g])))
                  for g, c in side.groups.items()}
        sides.append(replace(side, groups=groups))
    return replace(params, p=sides[0], n=sides[1])


# SAMPLING
def track(params, side, vin, t_window, v_start):
    """Top plate at the end of track: C dv/dt = (vin(t) - v) / (rs + ron(v)).

    vin(t) gives an array over samples, t running from -t_window to 0 at the sampling instant."""
    if params.rs == 0 and not any(params.ron_ohm):
        return np.asarray(vin(0.0), dtype=float)
    steps = 256
    dt = t_window / steps
    v = np.array(v_start, dtype=float)
    c = side.tracking
    for k in range(steps):
        t_mid = -t_window + (k + 0.5) * dt
        r = params.rs + np.interp(v, params.ron_v, params.ron_ohm)
        # one RC step: v += (vin - v) (1 - exp(-dt / RC))
        v = v + (vin(t_mid) - v) * (1 - np.exp(-dt / (r * c)))
    return v


# sigma = sqrt(kT / C_top)
def ktc_noise(params, side, count, rng):
    if not params.ktc:
        return np.zeros(count)
    return rng.normal(0.0, np.sqrt(BOLTZMANN * (params.temp_c + 273.15) / side.total), count)


class Converter:
    """The analog part as the controller sees it: sample, then one decision per DAC state.

    Arrays over samples throughout, each element an independent conversion."""

    def __init__(self, params, seed=1):
        self.params = params.check()
        self.rng = np.random.default_rng(seed)
        self.held = None

    # the top plates after the sampling instant, before C3 leaves the top plate
    def sample(self, vinp, vinn, cal=False):
        p, n = self.params.p, self.params.n
        if callable(vinp) or callable(vinn):
            raise ModelError("sample takes levels; use sample_waveform for a moving input")
        vinp, vinn = np.atleast_1d(np.asarray(vinp, float)), np.atleast_1d(np.asarray(vinn, float))
        if cal:
            # shorted top plates: v = (Cp vinp + Cn vinn) / (Cp + Cn)
            shared = (p.tracking * vinp + n.tracking * vinn) / (p.tracking + n.tracking)
            vp, vn = shared, shared
        else:
            vp, vn = vinp, vinn
        return self._hold(vp, vn)

    def sample_waveform(self, vinp, vinn, count, v_start=0.6):
        """vinp(t), vinn(t): functions of time from the sampling instant, arrays of count."""
        p, n = self.params.p, self.params.n
        start = np.full(count, v_start)
        vp = track(self.params, p, vinp, T_TRACK, start)
        vn = track(self.params, n, vinn, T_TRACK, start)
        return self._hold(vp, vn)

    def _hold(self, vp, vn):
        p, n = self.params.p, self.params.n
        vp = vp + ktc_noise(self.params, p, vp.size, self.rng)
        vn = vn + ktc_noise(self.params, n, vn.size, self.rng)
        self.held = (vp, vn)
        return self.held

    # top plates for a DAC state: v_top = v_held + sum(C_k dv_bottom_k) / C_top
    def tops(self, dac_p, dac_n):
        if self.held is None:
            raise ModelError("no sample held")
        vref = self.params.vref
        vp, vn = self.held
        dac_p = np.asarray(dac_p, dtype=np.int64)
        dac_n = np.asarray(dac_n, dtype=np.int64)
        moves = {"p": np.zeros_like(vp), "n": np.zeros_like(vn)}
        for side_name, side, v_held in (("p", self.params.p, vp), ("n", self.params.n, vn)):
            # C3's bottom from the held top-plate voltage to vref
            moves[side_name] += side.groups[TRIM] * (vref - v_held)
        for k in range(9):
            bit_p = (dac_p >> k) & 1
            bit_n = (dac_n >> k) & 1
            if k >= 6:
                # P above N: P's A half down, N's B half up; the mirror for dac_n
                moves["p"] += vref * (-bit_p * self.params.p.groups[f"{k}a"]
                                      + bit_n * self.params.p.groups[f"{k}b"])
                moves["n"] += vref * (bit_p * self.params.n.groups[f"{k}b"]
                                      - bit_n * self.params.n.groups[f"{k}a"])
            else:
                moves["p"] -= vref * bit_p * self.params.p.groups[str(k)]
                moves["n"] -= vref * bit_n * self.params.n.groups[str(k)]
        return vp + moves["p"] / self.params.p.total, vn + moves["n"] / self.params.n.total

    def decide(self, dac_p, dac_n):
        """1 where v_top_p - v_top_n - vos + noise > 0."""
        top_p, top_n = self.tops(dac_p, dac_n)
        noise = self.rng.normal(0.0, self.params.vn, top_p.size) if self.params.vn > 0 else 0.0
        return (top_p - top_n - self.params.vos + noise > 0).astype(np.int64)

    def successive_approximation(self):
        """The ten decisions on the held sample, as the controller makes them: the raw codes."""
        vp, _ = self.held
        dac_p = np.zeros(vp.size, dtype=np.int64)
        dac_n = np.zeros(vp.size, dtype=np.int64)
        for k in range(8, -1, -1):
            d = self.decide(dac_p, dac_n)
            dac_p |= d << k
            dac_n |= (1 - d) << k
        return (dac_p << 1) | self.decide(dac_p, dac_n)

    def convert(self, vin, vcm=0.6):
        """Raw codes of DC differential inputs (settled track)."""
        vin = np.atleast_1d(np.asarray(vin, float))
        self.sample(vcm + vin / 2, vcm - vin / 2)
        return self.successive_approximation()

    def calibration_codes(self, vcm=0.6, vin=0.3):
        """The four calibration conversions: inputs held at vin, the top plates shorted."""
        codes = []
        for _ in range(N_CAL):
            self.sample(np.array([vcm + vin / 2]), np.array([vcm - vin / 2]), cal=True)
            codes.append(int(self.successive_approximation()[0]))
        return codes


# CALIBRATION ARITHMETIC
def offset_from(codes):
    """offset = (S + 2) >> 2 with S = sum - 2046 (a floor, so a tie goes up), saturated to +-31."""
    if len(codes) != N_CAL:
        raise ModelError(f"calibration takes {N_CAL} codes, not {len(codes)}")
    total = 0
    for c in codes:
        if int(c) != c or not 0 <= c < CODES:
            raise ModelError(f"{c} is not a raw code")
        total += int(c)
    offset = (total - 2046 + 2) >> 2
    return max(-OFFSET_LIMIT, min(OFFSET_LIMIT, offset))


# code = clamp(raw - offset, 0, 1023)
def calibrated(raw, offset):
    return np.clip(np.asarray(raw, dtype=np.int64) - offset, 0, CODES - 1)


def ideal_code(vin):
    """Code k covers (k - 512) LSB to (k - 511) LSB."""
    return np.clip(np.floor(np.asarray(vin, float) / LSB) + 512, 0, CODES - 1).astype(np.int64)


# FIGURES
def calibrated_converter(params, seed=1, vcm=0.6):
    converter = Converter(params, seed)
    offset = offset_from(converter.calibration_codes(vcm))
    return converter, offset


def dc_codes(params, vin, seed=1, vcm=0.6):
    """Calibrated codes of DC inputs after a wake: the adc bench's sequence."""
    converter, offset = calibrated_converter(params, seed, vcm)
    return calibrated(converter.convert(vin, vcm), offset), offset


def sine_codes(params, samples=4096, cycles=2039, amplitude_dbfs=-0.5, seed=1, vcm=0.6,
               fs=500e3):
    """Calibrated codes of a coherent sine, each sample tracked through the switches."""
    if np.gcd(samples, cycles) != 1:
        raise ModelError("the sine must be coherent: cycles and samples share no factor")
    converter, offset = calibrated_converter(params, seed, vcm)
    amplitude = 10 ** (amplitude_dbfs / 20) * CODES / 2 * LSB
    f_in = fs * cycles / samples
    instants = np.arange(samples) / fs

    def vin(t):
        return amplitude * np.sin(2 * np.pi * f_in * (instants + t))

    converter.sample_waveform(lambda t: vcm + vin(t) / 2, lambda t: vcm - vin(t) / 2, samples, vcm)
    return calibrated(converter.successive_approximation(), offset), f_in


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, float)
    if codes.ndim != 1 or codes.size < 16:
        raise ModelError("a record of 16 samples or more is needed")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if rest <= 0:
        raise ModelError("the record has no noise or distortion: SNDR is unbounded")
    return 10 * np.log10(signal / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02


def transitions(params, per_lsb=16, vcm=0.6):
    """Noise-free transition levels T[k] (raw code k-1 to k, k = 1..1023) from a fine ramp, in LSB.

    Raw codes: calibration only shifts them, and its clamp would hide the end codes."""
    quiet = replace(params, vn=0.0, ktc=False)
    converter = Converter(quiet)
    span = CODES // 2 + 8
    ramp = (np.arange(-span * per_lsb, span * per_lsb) + 0.5) / per_lsb
    codes = converter.convert(ramp * LSB, vcm)
    if np.any(np.diff(codes) < 0):
        raise ModelError("the transfer is not monotonic")
    levels = np.full(CODES, np.nan)
    for k in range(1, CODES):
        above = np.nonzero(codes >= k)[0]
        if above.size:
            levels[k] = ramp[above[0]] - 0.5 / per_lsb
    return levels


def dnl_inl(levels):
    """DNL and INL (LSB) of codes 1..1022 from their transition levels, end-point fit."""
    widths = np.diff(levels[1:])
    if not np.all(np.isfinite(widths)):
        raise ModelError("missing codes at the ends of the range")
    lsb = (levels[CODES - 1] - levels[1]) / (CODES - 2)
    dnl = widths / lsb - 1
    inl = (levels[1:] - levels[1]) / lsb - np.arange(CODES - 1)
    return dnl, inl


# RESERVOIRS AND MSB ENERGY
def msb_energy(params, raw_codes):
    """Energy that vref delivers to the MSB halves, step-wise and direct, over a run of conversions.

    Returns (step-wise J, direct J, reservoir voltages after each conversion)."""
    res = params.reservoirs
    if res is None:
        raise ModelError("no reservoir parameters")
    vref = params.vref
    v1, v2 = res.v1, res.v2
    stepwise = direct = 0.0
    history = []
    for raw in np.asarray(raw_codes, dtype=np.int64):
        for phase in ("move", "return"):
            halves_up, halves_down = [], []
            for k in (8, 7, 6):
                above = (raw >> (k + 1)) & 1
                # a move: the higher side's A half down, the other side's B half up
                down = params.p.groups[f"{k}a"] if above else params.n.groups[f"{k}a"]
                up = params.n.groups[f"{k}b"] if above else params.p.groups[f"{k}b"]
                if phase == "move":
                    halves_down.append(down)
                    halves_up.append(up)
                else:
                    halves_down.append(up)
                    halves_up.append(down)
            for c_down, c_up in zip(halves_down, halves_up):
                # each step settles: v = (C_r v_r + C_half v_half) / (C_r + C_half)
                # first step: falling half with r2, rising half with r1
                v_down = (res.c2 * v2 + c_down * vref) / (res.c2 + c_down)
                v2 = v_down
                v_up = (res.c1 * v1) / (res.c1 + c_up)
                v1 = v_up
                # second step: falling half to r1, rising half to r2
                v_down, v1 = [(res.c1 * v1 + c_down * v_down) / (res.c1 + c_down)] * 2
                v_up, v2 = [(res.c2 * v2 + c_up * v_up) / (res.c2 + c_up)] * 2
                # last step: E = C_up (vref - v_up) vref from vref, against C_up vref^2 direct
                stepwise += c_up * (vref - v_up) * vref
                direct += c_up * vref * vref
        history.append((v1, v2))
    return stepwise, direct, np.array(history)
