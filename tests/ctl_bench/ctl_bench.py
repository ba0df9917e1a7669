import json
import os
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import nowsar_model as model  # noqa: E402

# TIMING (ps)
HALF = 76_900                  # T = 153.8 ns
PERIOD = 2 * HALF
GATE_DELAY = 1_000             # clkgen's clock gate follows pd
DECISION = (10_000, 20_000)    # the comparator stand-in sets cmp this long after its strobe
PD_LOOK = 500
SPLIT = (300, HALF - 1_300)    # pd changes here within a half period, so the gate misses the edges

# SCHEDULE
# F(m) is the m-th falling edge of clk after the release of pd. F3 acts as f9, conversion n is
# sampled at F(6 + 13 (n - 1)) and takes its code at F(16 + 13 (n - 1)).
CONVERSION = 13
FIRST_SAMPLE = 6
FIRST_CODE = 16
STROBES = 10
VALID_EDGE = FIRST_CODE + CONVERSION * model.N_CAL     # 68

VCM = 0.6
TOP_GAIN = 512 / 520           # top-plate swing for a unit of input
NOISE_LSB = 0.7                # comparator noise of the rounding cases, input-referred
SEARCH_STEP = 0.05             # LSB, the rounding cases' search: comparator offsets about -S/4
SEARCH_STEPS = 61
SEARCH_DRAWS = 40


def phase(m):
    """k of the falling edge f(k) that F(m) is, for m >= 3."""
    return (m - 3 + 9) % CONVERSION


def finished(m):
    """Conversions that have taken their code by F(m)."""
    return (m - FIRST_CODE) // CONVERSION + 1 if m >= FIRST_CODE else 0


def comparator_volts(lsb):
    """Comparator offset or noise (V) for a figure in LSB at the input."""
    return lsb * model.LSB * TOP_GAIN


def signed6(v):
    return None if v is None else (v - 64 if v >= 32 else v)


def value(signal):
    v = signal.value
    return int(v) if v.is_resolvable else None


class PlanError(RuntimeError):
    pass


# CASES
@dataclass
class Wake:
    """One release of pd: calibration, then conversions, then the way pd returns."""
    name: str
    params: model.Params
    index: int
    seed: int
    cal_input: float           # V, differential, held through calibration
    inputs: list               # V, differential, conversions 5 on
    conversions: int           # calibrated codes before the end
    end: str                   # "pd", "capture" or "cut"
    pd_halves: int             # half periods of power-down before the release
    release_split: int
    end_edge: int = 0          # cut: F(end_edge); capture: edges after the last planned code
    end_halves: int = 0
    end_split: int = 0
    draw: int = 0              # noise draw, for the rounding cases
    raws: list = field(default_factory=list)

    def input(self, n):
        return self.cal_input if n <= model.N_CAL else self.inputs[n - model.N_CAL - 1]

    def noise_seed(self, n):
        # Each conversion draws its comparator noise from its own stream, so a conversion that
        # pd cuts short leaves the following ones in step with the reference.
        return (self.seed, self.index, self.draw, n)

    def raw(self, n):
        """The model's own raw code of conversion n: its decisions on its own DAC states."""
        while len(self.raws) < n:
            k = len(self.raws) + 1
            converter = model.Converter(self.params, self.noise_seed(k))
            v = self.input(k)
            converter.sample(VCM + v / 2, VCM - v / 2, cal=k <= model.N_CAL)
            self.raws.append(int(converter.successive_approximation()[0]))
        return self.raws[n - 1]

    def calibration(self):
        return [self.raw(n) for n in range(1, model.N_CAL + 1)]

    @property
    def offset(self):
        return model.offset_from(self.calibration())

    def code(self, n):
        return int(model.calibrated(self.raw(n), self.offset))


def split(rng):
    return int(rng.integers(SPLIT[0], SPLIT[1] + 1))


def random_inputs(rng, count, ends=0.3):
    """Differential inputs over the whole range, a share near the ends and some past full scale."""
    inputs = []
    for _ in range(count):
        if rng.random() < ends:
            inputs.append(float(rng.choice([-1, 1]) * rng.uniform(0.9, 1.03)))
        else:
            inputs.append(float(rng.uniform(-1.0, 1.0)))
    return inputs


def plan(seed):
    rng = np.random.default_rng([seed, 0])
    wakes = []

    def add(name, params, conversions, end, inputs=None):
        wake = Wake(name=name, params=params, index=len(wakes), seed=seed,
                    cal_input=float(rng.choice([-1, 1]) * rng.uniform(0.2, 0.9)),
                    inputs=list(inputs or []), conversions=conversions, end=end,
                    pd_halves=int(rng.integers(2, 13)), release_split=split(rng),
                    end_split=split(rng))
        wake.inputs += random_inputs(rng, conversions + 2 - len(wake.inputs))
        if end == "pd":
            wake.end_halves = int(rng.integers(1, 26))
        elif end == "capture":
            wake.end_edge = int(rng.integers(0, CONVERSION))
            wake.end_split = int(rng.integers(1_000, SPLIT[1] + 1))
        else:
            wake.end_edge = int(rng.integers(4, VALID_EDGE))
            wake.end_halves = int(rng.integers(0, 2))
        wakes.append(wake)
        return wake

    # full range, no offset: the centres of the end codes and of mid-scale, then past full scale
    centres = [(k - 511.5) * model.LSB for k in (0, 1, 2, 510, 511, 512, 513, 1021, 1022, 1023)]
    add("full range", model.ideal(), 60, "capture", centres + [-1.05, 1.05])

    # capacitor mismatch and kT/C, random offsets
    for draw in (1, 2, 3):
        params = replace(model.ideal(vos=comparator_volts(rng.uniform(-25, 25)), ktc=True),
                         unit_sigma=0.003)
        params = model.with_mismatch(params, draw)
        add(f"mismatch draw {draw}", params, 25, "pd" if draw % 2 else "capture")

    # offsets up to the limit and past it, a release cut short before every third
    offsets = (4.6, -9.3, 17.8, -23.2, 30.4, -30.6, 31.0, -31.0, 33.3, -35.0, 35.0, -45.0, 45.0, -60.0)
    for i, x in enumerate(offsets):
        if i % 3 == 1:
            cut = None
            for _ in range(50):
                trial = model.ideal(vos=comparator_volts(rng.uniform(-40, 40)))
                if quiet_offset(trial) not in (wakes[-1].offset, quiet_offset(model.ideal(
                        vos=comparator_volts(x)))):
                    cut = trial
                    break
            if cut is None:
                raise PlanError("no offset for the cut release differs from both neighbours")
            add("calibration cut short", cut, 0, "cut")
        add(f"offset {x:+.1f} LSB", model.ideal(vos=comparator_volts(x)), 14,
            "pd" if i % 2 else "capture")

    # rounding: ties (S = 2 mod 4) from differing calibration codes, then the other residues
    targets = (2, -2, 6, -6, 10, -10, 122, -122, 126, -126, 3, -130, 0, 5, -1, 123, -3, -125, 1, -4)
    for i, target in enumerate(targets):
        wake = add(f"S {target:+d}", None, 8, "pd" if i % 2 else "capture")
        wake.params = rounding_params(wake, target)

    for before, after in zip(wakes, wakes[1:]):
        if before.offset == after.offset:
            raise PlanError(f"{before.name} and {after.name} calibrate to the same offset")
    return wakes


def quiet_offset(params):
    """The offset that a converter without noise calibrates to."""
    converter = model.Converter(params)
    return model.offset_from(converter.calibration_codes(VCM))


def rounding_params(wake, target):
    """A comparator offset near -S/4 LSB and a noise draw at which this wake's four calibration codes
    differ and sum to 2046 + S (design note 48)."""
    for draw in range(SEARCH_DRAWS):
        wake.draw = draw
        for step in range(SEARCH_STEPS):
            x = -target / 4 + (step + 1) // 2 * (1 if step % 2 else -1) * SEARCH_STEP
            wake.params = model.ideal(vos=comparator_volts(x), vn=comparator_volts(NOISE_LSB))
            wake.raws = []
            codes = wake.calibration()
            if sum(codes) - 2046 == target and len(set(codes)) > 1:
                return wake.params
    raise PlanError(f"no comparator offset gives S = {target} with differing calibration codes")


# BENCH
KINDS = ("codes", "raw codes", "offsets", "no code while calibrating", "controls",
         "sampling instants", "strobe counts", "before the first code", "valid rises", "power-down",
         "captures")
COMPARED = ("codes", "raw codes", "captures")


class Bench:
    def __init__(self, dut, seed):
        self.dut = dut
        self.seed = seed
        self.delays = np.random.default_rng([seed, 1])
        self.tally = {kind: [0, 0] for kind in KINDS}
        self.messages = []
        self.valid_cycles = []
        self.pd = 1
        self.clk_free = 0
        self.clk_on = 0
        self.serial = 0
        self.wake = None
        self.converter = None       # the analog part's held sample
        self.vin = 0.0
        self.m = 0
        self.fall_ps = 0
        self.release_ps = 0
        self.sampled = 0
        self.strobes = 0
        self.cal_seen = 0
        self.window = None

    def check(self, kind, ok, message, timed=True):
        self.tally[kind][0] += 1
        if not ok:
            self.tally[kind][1] += 1
            if len(self.messages) < 20:
                wake = f"wake {self.wake.index} ({self.wake.name})" if self.wake else "power-down"
                if timed:
                    message = f"{get_sim_time('ns'):.1f} ns, F{self.m}: {message}"
                self.messages.append(f"{wake}, {message}")

    # CLOCK
    def drive_clock(self):
        self.dut.clk.value = self.clk_free & self.clk_on

    async def clock(self):
        while True:
            await Timer(HALF, "ps")
            self.clk_free ^= 1
            self.drive_clock()

    async def gate(self, pd):
        await Timer(GATE_DELAY, "ps")
        self.clk_on = 1 - pd
        self.drive_clock()

    # EXPECTED OUTPUTS
    # A window holds what a rising edge must see from one code-taking f9 to the next. Window 0 runs
    # from the release to the first code.
    def open_window(self, n):
        wake = self.wake
        expected = {"raw": 0, "off": 0, "code": 0, "valid": 0}
        if n >= 1:
            expected["raw"] = wake.raw(n)
        if n >= model.N_CAL:
            expected["off"] = wake.offset
        if n > model.N_CAL:
            expected["code"], expected["valid"] = wake.code(n), 1
        self.window = {"n": n, "expected": expected, "looks": 0, "bad": {}}

    def close_window(self):
        window, self.window = self.window, None
        if window is None or window["looks"] == 0:
            return
        bad = window["bad"]
        n = window["n"]
        if n == 0:
            self.report("before the first code", bad, ("raw", "off", "code", "valid"))
        else:
            self.report("raw codes", bad, ("raw",))
            self.report("offsets", bad, ("off",))
            self.report("codes" if n > model.N_CAL else "no code while calibrating", bad,
                        ("code", "valid"))
        self.report("controls", bad, ("trk", "cal", "cmp_en", "wake"))

    def report(self, kind, bad, names):
        faults = [bad[name] for name in names if name in bad]
        self.check(kind, not faults, "; ".join(faults), timed=False)

    def controls(self):
        if self.m < 3:
            return {"trk": 0, "cal": 0, "cmp_en": 0, "wake": 0}
        k = phase(self.m)
        track = 9 <= k <= 11
        calibrating = (self.m + 1 - FIRST_SAMPLE) // CONVERSION + 1 <= model.N_CAL
        return {"trk": int(track), "cal": int(k == 11 and calibrating), "cmp_en": int(not track),
                "wake": 1}

    def look(self):
        window = self.window
        if window is None:
            return
        window["looks"] += 1
        expected = dict(window["expected"], **self.controls())
        seen = {name: value(getattr(self.dut, name)) for name in expected}
        seen["off"] = signed6(seen["off"])
        for name, want in expected.items():
            if seen[name] != want and name not in window["bad"]:
                reference = "model" if name in ("raw", "off", "code") and window["n"] else "expected"
                window["bad"][name] = (f"{name} {seen[name]} at {get_sim_time('ns'):.1f} ns, "
                                       f"{reference} {want} (conversion {window['n']})")

    # EDGES
    async def falling(self):
        while True:
            await FallingEdge(self.dut.clk)
            if self.pd:
                continue
            self.m += 1
            self.fall_ps = round(get_sim_time("ps"))
            if self.m < 3 or phase(self.m) != 9:
                continue
            n = finished(self.m)
            self.check("strobe counts", self.strobes == (STROBES if n else 0),
                       f"{self.strobes} strobes before this f9")
            self.strobes = 0
            if n:
                self.close_window()
                self.open_window(n)
            self.vin = self.wake.input(n + 1)

    async def rising(self):
        while True:
            await RisingEdge(self.dut.clk)
            if self.pd:
                continue
            self.cal_seen = value(self.dut.cal)
            self.look()
            if value(self.dut.cmp_en) == 1:
                self.strobes += 1
                cocotb.start_soon(self.decide(value(self.dut.dac_p), value(self.dut.dac_n)))

    async def decide(self, dac_p, dac_n):
        serial = self.serial
        await Timer(int(self.delays.integers(DECISION[0], DECISION[1] + 1)), "ps")
        if self.pd or serial != self.serial:
            return
        if self.converter is None or dac_p is None or dac_n is None:
            bit = int(self.delays.integers(0, 2))     # no sample held: the checks show it
        else:
            bit = int(self.converter.decide(dac_p, dac_n)[0])
        self.dut.cmp.value = bit

    async def sampler(self):
        while True:
            await FallingEdge(self.dut.trk)
            if self.pd:
                continue
            cal = self.cal_seen == 1
            await ReadOnly()
            self.sampled += 1
            n = self.sampled
            m_expected = FIRST_SAMPLE + CONVERSION * (n - 1)
            at_edge = self.fall_ps == round(get_sim_time("ps"))
            self.check("sampling instants",
                       at_edge and self.m == m_expected and cal == (n <= model.N_CAL),
                       f"sampling instant {n} at F{self.m} (on a falling edge: {at_edge}), cal {cal}; "
                       f"expected F{m_expected}, cal {n <= model.N_CAL}")
            self.converter = model.Converter(self.wake.params, self.wake.noise_seed(n))
            self.converter.sample(VCM + self.vin / 2, VCM - self.vin / 2, cal=cal)

    async def valid_rise(self):
        while True:
            await RisingEdge(self.dut.valid)
            await ReadOnly()
            cycles = (get_sim_time("ps") - self.release_ps) / PERIOD
            self.valid_cycles.append(cycles)
            in_time = 67 < cycles <= 68 + GATE_DELAY / PERIOD
            self.check("valid rises", not self.pd and self.m == VALID_EDGE and in_time,
                       f"valid rose at F{self.m}, {cycles:.2f} cycles after the release; "
                       f"expected F{VALID_EDGE}")

    # PD
    async def release(self, wake):
        now = round(get_sim_time("ps"))
        start = (now // HALF + 1) * HALF
        await Timer(start + wake.pd_halves * HALF + wake.release_split - now, "ps")
        self.serial += 1
        self.wake = wake
        self.m = 0
        self.sampled = 0
        self.strobes = 0
        self.converter = None
        self.release_ps = round(get_sim_time("ps"))
        self.vin = wake.input(1)
        self.open_window(0)
        self.pd = 0
        self.dut.pd.value = 0
        cocotb.start_soon(self.gate(0))

    async def power_down(self):
        self.pd = 1
        self.dut.pd.value = 1
        self.close_window()
        self.converter = None
        self.dut.cmp.value = int(self.delays.integers(0, 2))   # the comparator rests at either rail
        cocotb.start_soon(self.gate(1))
        await Timer(PD_LOOK, "ps")
        names = ("trk", "cal", "cmp_en", "wake", "step", "dac_p", "dac_n", "mv_p", "mv_n", "code",
                 "valid", "raw", "off")
        seen = {name: value(getattr(self.dut, name)) for name in names}
        self.check("power-down", all(v == 0 for v in seen.values()),
                   "not cleared 0.5 ns after pd: "
                   + ", ".join(f"{name} {v}" for name, v in seen.items() if v != 0))
        self.wake = None

    async def until_edge(self, m):
        while self.m < m:
            await FallingEdge(self.dut.clk)
            await ReadOnly()

    async def run(self, wake):
        await self.release(wake)
        if wake.end == "cut":
            await self.until_edge(wake.end_edge)
            await Timer(wake.end_halves * HALF + wake.end_split, "ps")
            await self.power_down()
            return
        last = FIRST_CODE + CONVERSION * (model.N_CAL + wake.conversions - 1)
        if wake.end == "pd":
            await self.until_edge(last)
            await Timer(wake.end_halves * HALF + wake.end_split, "ps")
            await self.power_down()
            return

        # the user's sequence: code read on a rising edge while valid is high, then pd
        await self.until_edge(last + wake.end_edge)
        await RisingEdge(self.dut.clk)
        code, valid = value(self.dut.code), value(self.dut.valid)
        n = finished(self.m)
        self.check("captures", valid == 1 and code == wake.code(n),
                   f"captured code {code} (valid {valid}); model {wake.code(n)} (conversion {n})")
        await Timer(wake.end_split, "ps")
        await self.power_down()

    def results(self, wakes, seconds):
        calibrated = [w for w in wakes if w.end != "cut"]
        sums = [sum(w.calibration()) - 2046 for w in calibrated]
        ties = [s for s in sums if s % 4 == 2]
        differing = [s for s, w in zip(sums, calibrated)
                     if s % 4 == 2 and len(set(w.calibration())) > 1]
        saturated = [s for s in sums if abs((s + 2) >> 2) > model.OFFSET_LIMIT]
        return {
            # checks: codes compared with the model
            # failures: checks of every kind that failed
            "checks": sum(self.tally[kind][0] for kind in COMPARED),
            "failures": sum(f for _, f in self.tally.values()),
            "kinds": self.tally,
            "messages": self.messages,
            "wakes": len(wakes),
            "calibrations": len(calibrated),
            "ties": len(ties),
            "ties_differing": len(differing),
            "saturated": len(saturated),
            "s_range": [min(sums), max(sums)],
            "valid_cycles": self.valid_cycles,
            "simulated_us": get_sim_time("us"),
            "seconds": seconds,
        }


@cocotb.test()
async def conversions(dut):
    start = time.process_time()
    seed = int(os.environ.get("CTL_BENCH_SEED", "1"))
    wakes = plan(seed)
    bench = Bench(dut, seed)
    dut.pd.value = 1
    dut.cmp.value = 0
    dut.clk.value = 0
    for task in (bench.clock, bench.falling, bench.rising, bench.sampler, bench.valid_rise):
        cocotb.start_soon(task())

    for wake in wakes:
        await bench.run(wake)
    await Timer(4 * HALF, "ps")

    results = bench.results(wakes, time.process_time() - start)
    path = Path(os.environ.get("CTL_BENCH_RESULTS", "ctl_bench.json"))
    path.write_text(json.dumps(results, indent=1))
    assert results["failures"] == 0, f"{results['failures']} of {results['checks']} checks failed"
