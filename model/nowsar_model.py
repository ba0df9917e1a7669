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
    c1: float                          # F, the whole of each
    c2: float
    driven: tuple = ()                 # (F, ohm) of each, its segments on vref through the wake drivers
    # step-wise charging of the MSB halves
    bottoms: dict = field(default_factory=dict)   # F, {half: {"rest": C, other half: C}}
    grid: list = field(default_factory=list)      # V, levels of the path tables
    paths: dict = field(default_factory=dict)     # A, {"8a1": table[bottom][reservoir]}, 8a to r1
    phases: tuple = ()                            # s, on-time of the first and second phase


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
# A move takes the falling half vref -> r2 -> r1 -> 0 and the rising half 0 -> r1 -> r2 -> vref.
# Phase 1 puts falling halves on r2 and rising halves on r1, phase 2 the other way, and the last
# step puts them on their rails. The return at f9 brings every moved half back the same way.
MSB = (8, 7, 6)
STEPS_A_PHASE = 128                    # integration steps in each phase's on-time
TOPS = {"p": "topp", "n": "topn"}


def path_tables(res, halves, reservoirs):
    """The measured path tables of these halves, each to its reservoir (1 or 2)."""
    return np.array([res.paths[f"{h}{r}"] for h, r in zip(halves, reservoirs)], float)


def path_currents(grid, tables, v_bottom, v_reservoir):
    """Current (A) from each half's bottom plate into its reservoir: its table, read bilinearly."""
    step = grid[1] - grid[0]
    x = np.clip((v_bottom - grid[0]) / step, 0, grid.size - 1.000001)
    y = np.clip((v_reservoir - grid[0]) / step, 0, grid.size - 1.000001)
    i, j = x.astype(int), y.astype(int)
    fx, fy = x - i, y - j
    k = np.arange(len(tables))
    return (tables[k, i, j] * (1 - fx) * (1 - fy) + tables[k, i + 1, j] * fx * (1 - fy)
            + tables[k, i, j + 1] * (1 - fx) * fy + tables[k, i + 1, j + 1] * fx * fy)


def capacitances(params, nodes):
    """Capacitance matrix of the free nodes, C[a, b] with the charge on node a sum_b C[a, b] v_b.

    The free nodes are r1 and r2, the bottoms of their segments on vref (r1w, r2w), the top plates
    and the moving bottoms; every other plate is held by its driver."""
    res = params.reservoirs
    sides = {"p": params.p, "n": params.n}
    index = {node: a for a, node in enumerate(nodes)}
    c = np.zeros((len(nodes), len(nodes)))
    for r, whole, (driven, _) in ((1, res.c1, res.driven[0]), (2, res.c2, res.driven[1])):
        a, w = index[f"r{r}"], index[f"r{r}w"]
        c[a, a], c[w, w] = whole, driven
        c[a, w] = c[w, a] = -driven
    for s, top in TOPS.items():
        c[index[top], index[top]] = sides[s].total
    for node in nodes:
        if not isinstance(node, tuple):
            continue
        s, half = node
        a, top = index[node], index[TOPS[s]]
        c[a, a] = sides[s].groups[half] + res.bottoms[half]["rest"]
        c[a, top] = c[top, a] = -sides[s].groups[half]
        for other in nodes:
            if isinstance(other, tuple) and other[0] == s and other != node:
                c[a, index[other]] = -res.bottoms[half][other[1]]
    return c


def step_sequence(params, levels, moves, track_to=None):
    """One step sequence of the MSB halves through the reservoirs, levels updated in place.

    levels holds r1, r2, topp, topn and each half's bottom, keyed (side, half); moves lists
    (side, half, +1 rising or -1 falling); track_to gives (vinp, vinn) while the input switches
    track (the return at f9), None while the top plates float. Returns the charge (C) that vref
    gives the rising halves in the last step, and what it gives them switched there directly."""
    res = params.reservoirs
    vref = params.vref
    if track_to is not None and params.rs + min(params.ron_ohm) <= 0:
        raise ModelError("tracking through the reservoirs' steps needs a source or switch resistance")
    nodes = ["r1", "r2", "r1w", "r2w", "topp", "topn"] + [(s, h) for s, h, _ in moves]
    c = capacitances(params, nodes)
    inverse = np.linalg.inv(c)
    # the segments on vref have settled since the last sequence
    v = np.array([levels[n] for n in nodes[:2]] + [vref, vref]
                 + [levels[n] for n in nodes[4:]], float)
    start = v.copy()
    reservoirs, wake, tops = np.arange(2), np.arange(2, 4), np.arange(4, 6)
    bottoms = np.arange(6, len(nodes))
    halves = [h for _, h, _ in moves]
    rising = np.array([d > 0 for _, _, d in moves])
    wake_ohm = np.array([r for _, r in res.driven])
    grid = np.asarray(res.grid, float)

    # C dv/dt = i: the paths, the wake drivers and, while tracking, the input switches
    def currents(v, on, tables):
        i = np.zeros(len(nodes))
        flow = path_currents(grid, tables, v[bottoms], v[on - 1])
        i[bottoms] -= flow
        np.add.at(i, on - 1, flow)
        i[wake] += (vref - v[wake]) / wake_ohm
        if track_to is not None:
            ron = np.interp(v[tops], params.ron_v, params.ron_ohm)
            i[tops] += (np.asarray(track_to) - v[tops]) / (params.rs + ron)
        return i

    for phase, t_on in enumerate(res.phases, start=1):
        # phase 1: falling halves on r2 and rising halves on r1; phase 2 the other way
        on = np.where(rising == (phase == 1), 1, 2)
        tables = path_tables(res, halves, on)
        dt = t_on / STEPS_A_PHASE
        for _ in range(STEPS_A_PHASE):
            k1 = inverse @ currents(v, on, tables)
            k2 = inverse @ currents(v + dt * k1, on, tables)
            v = v + dt / 2 * (k1 + k2)
        if not np.all(np.isfinite(v)):
            raise ModelError(f"phase {phase}: {STEPS_A_PHASE} steps are too few for its paths")

    # last step: the bottoms to their rails, the floating tops by their charge
    def to_rails(v):
        jump = np.zeros(len(nodes))
        jump[bottoms] = np.where(rising, vref, 0.0) - v[bottoms]
        for top in tops:
            jump[top] = -(c[top, bottoms] @ jump[bottoms]) / c[top, top]
        return jump, (c @ jump)[bottoms][rising].sum()

    jump, stepwise = to_rails(v)
    _, direct = to_rails(start)
    v = v + jump
    # then the segments on vref settle, and each reservoir keeps its charge
    for r, w in zip(reservoirs, wake):
        v[r] += -c[r, w] * (vref - v[w]) / c[r, r]
    for node, level in zip(nodes, v):
        if node not in ("r1w", "r2w"):
            levels[node] = level
    if track_to is not None:
        levels["topp"], levels["topn"] = track_to
    return stepwise, direct


def msb_energy(params, raw_codes, inputs=(0.6, 0.6)):
    """Energy that vref gives the MSB halves, step-wise and switched directly, over a run of
    conversions, and the reservoirs after each.

    inputs: (vinp, vinn) sampled by each conversion, one pair or one a conversion; the return at
    f9 tracks the next conversion's. Returns (step-wise J, direct J, [(r1, r2)] a conversion)."""
    res = params.reservoirs
    if (res is None or not res.paths or not res.bottoms or len(res.phases) != 2
            or len(res.driven) != 2):
        raise ModelError("no reservoir or step parameters")
    codes = np.atleast_1d(np.asarray(raw_codes, dtype=np.int64))
    vinp, vinn = (np.broadcast_to(np.asarray(x, float), codes.shape) for x in inputs)
    levels = {"r1": res.v1, "r2": res.v2}
    for s in "pn":
        for k in MSB:
            levels[(s, f"{k}a")], levels[(s, f"{k}b")] = params.vref, 0.0
    stepwise = direct = 0.0
    history = []
    for n, raw in enumerate(codes):
        levels["topp"], levels["topn"] = vinp[n], vinn[n]
        moved = []
        for k in MSB:
            # P above N: P's A half falls and N's B half rises; the mirror otherwise
            above = (raw >> (k + 1)) & 1
            falling = ("p", f"{k}a") if above else ("n", f"{k}a")
            rising = ("n", f"{k}b") if above else ("p", f"{k}b")
            q, q_direct = step_sequence(params, levels, [(*falling, -1), (*rising, 1)])
            stepwise, direct = stepwise + q * params.vref, direct + q_direct * params.vref
            moved += [(*falling, 1), (*rising, -1)]
        following = min(n + 1, codes.size - 1)
        q, q_direct = step_sequence(params, levels, moved, (vinp[following], vinn[following]))
        stepwise, direct = stepwise + q * params.vref, direct + q_direct * params.vref
        history.append((levels["r1"], levels["r2"]))
    return stepwise, direct, np.array(history)
