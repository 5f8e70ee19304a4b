import numpy as np

from riceye.measure import prbs7
from model import pulse as pulses
from model.tables import CODES, STEP, TRIM_MID, UI

CLOCK_CROSSING = 12.5e-12 # the lane bench's clock crosses mid-rail 12.5 ps after the first bit edge starts
CYCLES = 4                # 6 GHz cycles a clk1p5 cycle
CODE_NAMES = ("pi_code", "hcode", "vcode", "icode", "trim_de", "trim_do", "trim_ee", "trim_eo", "trim_m", "msel",
              "cal_short")


class LaneModel:
    """Slicer decisions of the lane, one clk1p5 cycle (8 UI) a call, for the codes in force.

    The CTLE output is sum (b_k - 1/2) p(t - t_k) with t_k = k UI (1 - ppm 1e-6) plus sinusoidal jitter,
    sampled at the measured interpolator instants with rj_ps rms jitter, and every decision adds
    Gaussian noise of noise_mv rms. offsets_mv replaces a slicer's threshold at trim code 32 (keys de,
    do, ee, eo, m) or the CTLE2 offset under cal_short (key ctle2), keeping the tables' trim steps.
    rscale scales the RDAC unit as resistor spread does before calibration. planted_errors holds indices
    of sent bits whose data decisions are inverted.
    """

    def __init__(self, tables, seed=1, ppm=0.0, sj_ui_pp=0.0, sj_hz=0.0, rj_ps=1.0, noise_mv=None, offsets_mv=None,
                 vref_mv=63.5, rscale=None, bits=None, pulse=None):
        self.tables = tables
        self.rng = np.random.default_rng(seed)
        self.period = UI * (1 - ppm * 1e-6)
        self.sj_amplitude = sj_ui_pp / 2 * UI
        self.sj_hz = sj_hz
        self.rj = rj_ps * 1e-12
        self.noise_mv = tables.noise_mv if noise_mv is None else noise_mv
        self.offsets_mv = dict(offsets_mv or {})
        self.vref_mv = vref_mv
        self.rscale_ratio = 1.0 if rscale is None else rscale / tables.rscale
        self.pattern = prbs7(127) if bits is None else np.asarray(bits, dtype=np.int8)
        if not len(self.pattern) or not np.isin(self.pattern, (0, 1)).all():
            raise ValueError("bits must be a non-empty sequence of 0 and 1")
        self.step, self.volts = pulses.pulse_response(tables) if pulse is None else pulse
        self.centre = pulses.best_instant((self.step, self.volts))
        # Code 0's decision instant in the lane bench's time, so a trained code means the same there
        self.origin = CLOCK_CROSSING + tables.i_delay_code0_s + tables.decision_offset_s
        self.reach = int(np.ceil(len(self.volts) * self.step / self.period)) + 2
        self.planted_errors = set()
        self.cycle = 0
        self.code = 0             # unwrapped pi_code
        self.latest = 0.0

    # SIGNAL
    def launch(self, k):
        time = k * self.period
        return time + self.sj_amplitude * np.sin(2 * np.pi * self.sj_hz * time)

    def bit(self, k):
        return self.pattern[np.asarray(k) % len(self.pattern)]

    @property
    def sent(self):
        return self.bit(np.arange(int(np.floor(self.latest / self.period)) + 1))

    def ctle_output(self, times):
        """CTLE output differential (V) at each receiver time."""
        times = np.asarray(times, dtype=float)
        last = np.floor(times / self.period).astype(int) + 1
        k = last[:, None] - np.arange(self.reach)[None, :]
        position = (times[:, None] - self.launch(k)) / self.step
        response = np.interp(position, np.arange(len(self.volts)), self.volts, left=0.0, right=0.0)
        return np.sum((self.bit(k) - 0.5) * response, axis=1)

    def nearest_bit(self, times):
        delay = times - self.centre
        return np.rint((delay - self.sj_amplitude * np.sin(2 * np.pi * self.sj_hz * delay)) / self.period).astype(int)

    # THRESHOLDS
    def slicer_threshold_mv(self, name, trim):
        threshold = self.tables.slicer_threshold_mv(name, trim)
        if name in self.offsets_mv:
            threshold += self.offsets_mv[name] - self.tables.slicer_threshold_mv(name, TRIM_MID)
        return threshold

    def ctle2_offset_mv(self):
        return self.offsets_mv.get("ctle2", self.tables.ctle2_offset_mv)

    def monitor_threshold_mv(self, vcode, icode, trim):
        rdac = self.tables.rdac_threshold_mv(vcode, icode, self.rscale_ratio)
        return self.tables.aux_gain * rdac + self.slicer_threshold_mv("m", trim)

    def noise(self, count):
        return self.rng.normal(0.0, self.noise_mv, count)

    # CLOCKS
    def follow(self, pi_code):
        """Unwrap pi_code: the interpolator turns by the short way, so 63 to 0 is one step later."""
        self.code += (pi_code - self.code + CODES // 2) % CODES - CODES // 2

    def instants(self, hcode, pi_code):
        cycles = self.origin + (self.cycle * CYCLES + np.arange(CYCLES)) * 2 * UI
        i_time = cycles + self.tables.i_instant(self.code)
        q_time = cycles + self.tables.i_instant(self.code + 16)
        m_time = i_time + self.tables.m_offset(pi_code, hcode)
        return {"de": i_time, "do": i_time + UI, "ee": q_time, "eo": q_time + UI, "m": m_time}

    # ONE CLK1P5 CYCLE
    def word(self, codes):
        missing = [name for name in CODE_NAMES if name not in codes]
        if missing:
            raise ValueError(f"codes lack {', '.join(missing)}")
        codes = {name: int(codes[name]) for name in CODE_NAMES}
        self.follow(codes["pi_code"] % CODES)
        instants = self.instants(codes["hcode"], codes["pi_code"] % CODES)
        self.latest = max(self.latest, max(times.max() for times in instants.values()))
        shorted = bool(codes["cal_short"])

        names = ("de", "do", "ee", "eo", "m")
        times = np.concatenate([instants[name] for name in names])
        signal = 1e3 * self.ctle_output(times + self.rng.normal(0.0, self.rj, len(times)))
        if shorted:
            signal[:] = self.ctle2_offset_mv()
        signal = dict(zip(names, signal.reshape(len(names), CYCLES)))

        decisions = {}
        for name in names[:4]:
            ones = signal[name] - self.slicer_threshold_mv(name, codes[f"trim_{name}"]) + self.noise(CYCLES) > 0
            if name in ("de", "do") and self.planted_errors:
                ones ^= np.isin(self.nearest_bit(instants[name]), list(self.planted_errors))
            decisions[name] = ones

        select = codes["msel"]
        if select not in (0, 1, 2, 3):
            raise ValueError(f"msel {select} is not a mux select")
        main = signal["m"] if select == 0 else np.full(CYCLES, (0.0, self.vref_mv, -self.vref_mv, 0.0)[select])
        threshold = self.monitor_threshold_mv(codes["vcode"], codes["icode"], codes["trim_m"])
        decisions["m"] = main - threshold + self.noise(CYCLES) > 0

        self.cycle += 1
        return {"de": decisions["de"].astype(int).tolist(), "do_": decisions["do"].astype(int).tolist(),
                "ee": decisions["ee"].astype(int).tolist(), "eo": decisions["eo"].astype(int).tolist(),
                "mon": decisions["m"].astype(int).tolist()}
