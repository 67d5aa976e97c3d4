import json
import math
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

PVT_BITS = 5
ACQ_BITS = 5
TRK_UNITS = 16
TDC_STAGES = 32
TDC_ZERO_STAGE = 16  # q16 rises where the word goes from 16 to 17 ones
DITHER_CODES = 8
DITHER_IDLE = 4  # the code the TDC runs are made at


class PlantError(ValueError):
    """A parameter file or a plant input that cannot be used."""


@dataclass
class Parameters:
    corner: str
    source: str                 # generated_by or written_by of the file
    f_ref_hz: float
    divide: int
    inductance_h: float
    c_max_f: float              # tank capacitance with every bank code at zero
    c_pvt_f: list               # capacitance each PVT bit removes, LSB first
    c_acq_f: list               # capacitance each ACQ bit removes, LSB first
    c_trk_f: list               # capacitance removed by 0..16 tracking units, 17 entries
    bank_tau_s: float           # settling time constant of the banks after a code change
    startup_s: float
    tdc_thresholds_s: list      # input at which q[k] rises, k = 0..31
    realign_centre_s: float     # None for both where the div30 run gave no realigned edge
    realign_grid_s: float       # the residual spans one grid, centred on realign_centre_s
    dco_walk_s: float           # rms FDIV edge wander a reference cycle from DCO noise
    ref_jitter_s: float         # rms FREF edge jitter
    tdc_noise_s: float          # rms input-referred TDC noise
    bank_ratio: float = 1.0     # deviation just after a code change over the step, 1 for a plain lag
    trk_tau_s: float = 0.0      # the same for the tracking bank; 0 takes bank_tau_s and bank_ratio
    trk_ratio: float = 1.0
    bias_startup_s: float = 0.0     # bias block from pd low to its tail current, before the DCO starts
    c_slope_f_per_hz: float = 0.0   # change of the tank capacitance with frequency about TANK_REFERENCE_HZ
    details: dict = field(default_factory=dict)

    @property
    def realigned(self):
        return self.realign_grid_s is not None

    @property
    def tdc_step_s(self):
        thresholds = self.tdc_thresholds_s
        return (thresholds[-1] - thresholds[0]) / (len(thresholds) - 1)

    @property
    def tdc_offset_s(self):
        return self.tdc_thresholds_s[TDC_ZERO_STAGE]

    @property
    def f_target_hz(self):
        return self.f_ref_hz * self.divide

    @classmethod
    def from_dict(cls, data, origin="parameters"):
        if not isinstance(data, dict):
            raise PlantError(f"{origin}: not a JSON object")
        data = dict(data)
        generated, written = data.pop("generated_by", None), data.pop("written_by", None)
        source = generated or written
        if not source:
            raise PlantError(f"{origin}: neither generated_by nor written_by is given")
        names = {item.name for item in fields(cls)} - {"source"}
        optional = {"bank_ratio", "trk_tau_s", "trk_ratio", "bias_startup_s", "c_slope_f_per_hz", "details"}
        missing = sorted(names - set(data) - optional)
        unknown = sorted(set(data) - names)
        if missing:
            raise PlantError(f"{origin}: missing {', '.join(missing)}")
        if unknown:
            raise PlantError(f"{origin}: unknown keys {', '.join(unknown)}")
        params = cls(source=source, **data)
        params.check(origin)
        return params

    def check(self, origin="parameters"):
        def positive(name):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise PlantError(f"{origin}: {name} must be a positive number, not {value!r}")

        def numbers(name, length):
            value = getattr(self, name)
            if not isinstance(value, list) or len(value) != length:
                raise PlantError(f"{origin}: {name} must be a list of {length} numbers")
            if not all(isinstance(item, (int, float)) and math.isfinite(item) for item in value):
                raise PlantError(f"{origin}: {name} holds a value that is not a finite number")

        if not isinstance(self.corner, str) or not self.corner:
            raise PlantError(f"{origin}: corner must be a name")
        for name in ("f_ref_hz", "inductance_h", "c_max_f", "bank_tau_s", "startup_s"):
            positive(name)
        if (self.realign_centre_s is None) != (self.realign_grid_s is None):
            raise PlantError(f"{origin}: realign_centre_s and realign_grid_s are given together or not at all")
        if self.realigned:
            positive("realign_grid_s")
        if not isinstance(self.divide, int) or self.divide <= 0:
            raise PlantError(f"{origin}: divide must be a positive integer")
        for name in ("dco_walk_s", "ref_jitter_s", "tdc_noise_s", "realign_centre_s", "bank_ratio", "trk_tau_s",
                     "trk_ratio", "bias_startup_s", "c_slope_f_per_hz"):
            value = getattr(self, name)
            if name == "realign_centre_s" and value is None:
                continue
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PlantError(f"{origin}: {name} must be a finite number")
            if name in ("dco_walk_s", "ref_jitter_s", "tdc_noise_s", "trk_tau_s", "bias_startup_s") and value < 0:
                raise PlantError(f"{origin}: {name} must not be negative")
        numbers("c_pvt_f", PVT_BITS)
        numbers("c_acq_f", ACQ_BITS)
        numbers("c_trk_f", TRK_UNITS + 1)
        numbers("tdc_thresholds_s", TDC_STAGES)
        if self.c_trk_f[0] != 0 or np.any(np.diff(self.c_trk_f) <= 0):
            raise PlantError(f"{origin}: c_trk_f must start at 0 and rise with every unit")
        if min(self.c_pvt_f + self.c_acq_f) <= 0:
            raise PlantError(f"{origin}: every bank bit must remove capacitance")
        if self.c_max_f - sum(self.c_pvt_f) - sum(self.c_acq_f) - self.c_trk_f[-1] <= 0:
            raise PlantError(f"{origin}: the banks remove more than the whole tank capacitance")
        if np.any(np.diff(self.tdc_thresholds_s) < 0) or self.tdc_thresholds_s[-1] <= self.tdc_thresholds_s[0]:
            raise PlantError(f"{origin}: TDC thresholds must rise with the stage")
        if not isinstance(self.details, dict):
            raise PlantError(f"{origin}: details must be an object")

    def to_dict(self):
        data = {item.name: getattr(self, item.name) for item in fields(self) if item.name != "source"}
        key = "written_by" if self.source.startswith("hand") else "generated_by"
        return {key: self.source, **data}

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=2) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise PlantError(f"{path}: no such parameter file")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise PlantError(f"{path}: {error}") from None
        return cls.from_dict(data, str(path))

    @classmethod
    def for_corner(cls, corner):
        return cls.load(CASES / f"model_{corner}.json")


def code_bits(code, width):
    if not isinstance(code, (int, np.integer)) or not 0 <= code < (1 << width):
        raise PlantError(f"bank code {code!r} is not a {width}-bit code")
    return [(int(code) >> index) & 1 for index in range(width)]


TANK_REFERENCE_HZ = 7.5e9
RESONANCE_STEPS = 4


def resonance(capacitance, slope, inductance):
    """f with L (2 pi f)^2 (capacitance + slope (f - TANK_REFERENCE_HZ)) = 1, by Newton's method."""
    frequency = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    if slope == 0:
        return frequency
    scale = inductance * (2 * math.pi) ** 2
    for _ in range(RESONANCE_STEPS):
        total = capacitance + slope * (frequency - TANK_REFERENCE_HZ)
        residual = scale * frequency ** 2 * total - 1
        frequency -= residual / (scale * (2 * frequency * total + frequency ** 2 * slope))
    return frequency


class Dco:
    """Tank frequency from the fitted inductance and bank capacitances.

    The bank bits' capacitances add, and the whole tank's capacitance moves with its own frequency
    by c_slope_f_per_hz. Without that term the fit missed the banks' MSB transitions by up to 18 MHz.
    """

    def __init__(self, params):
        self.params = params

    def capacitance_f(self, pvt, acq, trk):
        params = self.params
        if not 0 <= trk <= TRK_UNITS:
            raise PlantError(f"tracking units {trk!r} outside 0..{TRK_UNITS}")
        removed = sum(bit * value for bit, value in zip(code_bits(pvt, PVT_BITS), params.c_pvt_f))
        removed += sum(bit * value for bit, value in zip(code_bits(acq, ACQ_BITS), params.c_acq_f))
        removed += float(np.interp(trk, np.arange(TRK_UNITS + 1), params.c_trk_f))
        return params.c_max_f - removed

    def frequency_hz(self, pvt, acq, trk):
        params = self.params
        return resonance(self.capacitance_f(pvt, acq, trk), params.c_slope_f_per_hz, params.inductance_h)


def dither_delays(params):
    """FREF delay of each dither code against the idle code, from the TDC run's figures, or None.

    The thresholds are measured at the idle code, and a code that delays FREF by d moves every
    threshold d later.
    """
    transfer = params.details.get("tdc_transfer", {}) if isinstance(params.details, dict) else {}
    names = [f"dither_{code}_s" for code in range(DITHER_CODES)]
    found = [name for name in names if name in transfer]
    if not found:
        return None
    if len(found) != len(names):
        raise PlantError(f"the TDC run gives {len(found)} of the {len(names)} dither delays")
    delays = np.array([transfer[name] for name in names], dtype=float)
    if not np.all(np.isfinite(delays)) or delays[DITHER_IDLE] != 0:
        raise PlantError("the dither delays must be finite and zero at the idle code")
    return delays


class Tdc:
    """Thermometer word of the vernier TDC, q[k] = 1 when the error exceeds threshold k."""

    def __init__(self, params, seed=None):
        self.thresholds = np.asarray(params.tdc_thresholds_s, dtype=float)
        self.noise_s = params.tdc_noise_s
        self.dither_s = dither_delays(params)
        self.random = np.random.default_rng(seed) if seed is not None else None

    def word(self, error_s, dither=DITHER_IDLE):
        if math.isnan(error_s):
            raise PlantError("the TDC input is not a number")
        if not 0 <= dither < DITHER_CODES:
            raise PlantError(f"no dither code {dither!r}")
        if self.random is not None and math.isfinite(error_s):
            error_s += self.noise_s * self.random.standard_normal()
        thresholds = self.thresholds
        if self.dither_s is not None:
            thresholds = thresholds + self.dither_s[dither]
        above = error_s > thresholds
        return int(sum(1 << index for index in np.nonzero(above)[0]))

    def ones(self, error_s, dither=DITHER_IDLE):
        return bin(self.word(error_s, dither)).count("1")


class Pll:
    """FDIV edge against FREF, stepped once a reference cycle.

    error_s is the FDIV edge minus the FREF edge at the TDC pins, wrapped to the nearest FREF edge.
    """

    NEWTON_STEPS = 4

    def __init__(self, params, seed=1, pvt=16, acq=16, trk=8):
        self.params = params
        self.dco = Dco(params)
        self.random = np.random.default_rng(seed)
        self.period_s = 1 / params.f_ref_hz
        self.codes = (pvt, acq, trk)
        self.code_hz = self.dco.frequency_hz(pvt, acq, trk)
        self.deviation_hz = [0.0, 0.0]   # settling still to come from the PVT and ACQ banks, and from TRK
        self.frequency_offset_hz = 0.0   # drift of supply or temperature, added to every code
        self.error_s = 0.0
        self.running = True
        self.waking = 0                  # reference cycles until the bias lets the DCO start
        self.cycles = 0

    @property
    def settling(self):
        """Time constant and step ratio of the PVT and ACQ banks, then of the tracking bank."""
        params = self.params
        if params.trk_tau_s > 0:
            return (params.bank_tau_s, params.bank_ratio), (params.trk_tau_s, params.trk_ratio)
        return (params.bank_tau_s, params.bank_ratio), (params.bank_tau_s, params.bank_ratio)

    @property
    def frequency_now_hz(self):
        return self.code_hz + sum(self.deviation_hz)

    def frequency_at(self, time, f_code, deviation):
        return f_code + sum(value * math.exp(-time / tau) for value, (tau, _) in zip(deviation, self.settling))

    def cycles_between(self, start_s, stop_s, f_before, f_code, deviation):
        """DCO cycles from start_s to stop_s; the codes change at 0, where the frequency becomes
        f_code plus each bank's deviation decaying with its own time constant."""
        def phase(time):
            if time <= 0:
                return f_before * time
            return f_code * time + sum(value * tau * (1 - math.exp(-time / tau))
                                       for value, (tau, _) in zip(deviation, self.settling))

        return phase(stop_s) - phase(start_s)

    def cycle(self, pvt, acq, trk):
        """One FREF period with these codes from its start; returns error_s at the next FREF edge."""
        self.cycles += 1
        if not self.running:
            if self.waking:
                self.waking -= 1
                if not self.waking:
                    self.start()
            return self.error_s
        params = self.params
        f_before = self.frequency_now_hz
        f_banks = self.dco.frequency_hz(pvt, acq, self.codes[2]) + self.frequency_offset_hz
        f_code = self.dco.frequency_hz(pvt, acq, trk) + self.frequency_offset_hz
        (_, bank_ratio), (_, trk_ratio) = self.settling
        deviation = [self.deviation_hz[0] + (self.code_hz - f_banks) * bank_ratio,
                     self.deviation_hz[1] + (f_banks - f_code) * trk_ratio]

        # Solve for the next FDIV edge: params.divide DCO cycles after the present one.
        start = self.error_s
        edge = self.period_s + start
        for _ in range(self.NEWTON_STEPS):
            short = params.divide - self.cycles_between(start, edge, f_before, f_code, deviation)
            edge += short / self.frequency_at(max(edge, 0.0), f_code, deviation)
        error = edge - self.period_s
        error += params.dco_walk_s * self.random.standard_normal()

        self.codes = (pvt, acq, trk)
        self.code_hz = f_code
        self.deviation_hz = [value * math.exp(-self.period_s / tau)
                             for value, (tau, _) in zip(deviation, self.settling)]
        self.error_s = self.wrap(error)
        return self.error_s + params.ref_jitter_s * self.random.standard_normal()

    def wrap(self, error):
        half = self.period_s / 2
        return (error + half) % self.period_s - half

    def realign_residual(self, fref_phase_s):
        """First FDIV edge after realignment against FREF, a sawtooth over FREF's phase to the clock."""
        if not self.params.realigned:
            raise PlantError(f"{self.params.corner}: no realignment residual was measured")
        grid = self.params.realign_grid_s
        return self.params.realign_centre_s + grid * (0.5 - (fref_phase_s / grid) % 1.0)

    def realign(self, fref_phase_s):
        if self.running:
            self.error_s = self.realign_residual(fref_phase_s)
        return self.error_s

    def power_down(self):
        """FDIV stops, so the TDC sees it late and reads all ones."""
        self.running = False
        self.waking = 0
        self.error_s = math.inf

    def power_up(self):
        """The bias starts within bias_startup_s, then the DCO within startup_s, and div30 resumes
        from an arbitrary state."""
        if self.params.startup_s >= self.period_s:
            raise PlantError("a DCO start-up longer than a reference cycle is not modelled")
        self.waking = math.ceil(self.params.bias_startup_s / self.period_s)
        if not self.waking:
            self.start()

    def start(self):
        self.running = True
        self.error_s = self.wrap(self.random.uniform(-0.5, 0.5) * self.period_s)
