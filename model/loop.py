"""Time-domain loop around the logic"""

import ctypes
import math
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "build" / "harness" / "libfuslo_harness.so"

F_REF = 125e6
T_REF = 1 / F_REF
RATIO = 32
DIV8_RATIO = 8
# The divider cell's first div rise after div_rst falls
RELEASE_CYCLES = 31
RESET_EDGES = 4
SYNCHRONISER_EDGES = 2
PRESET_EDGES = 8
LIMIT_US = 120.0
CONFIRM_US = 20.0
SLIP_CYCLES = 2.0

# Register map
CONTROL = 0
PRESET_COARSE = 1
PRESET_INTER = 2
PRESET_FINE = 3
STATUS = 10
COARSE = 11
INTER = 12
FINE = 13
MONITOR_LOW = 14
MONITOR_HIGH = 15
ENABLE = 0x01
PRESET_MODE = 0x02
HOLD = 0x04
GEAR_SHIFT = 3
GEAR_OVERRIDE = {"automatic": 0, "acquisition": 1, "middle": 2, "tracking": 3}
LOSS_BIT = 0x10
CAL_FAIL_BIT = 0x20
MONITOR_FLAG_BIT = 0x40
MONITOR_VALID_BIT = 0x80

Outputs = namedtuple("Outputs", "coarse inter fine fine_integer div_rst lock cal_fail rdata fine_th")


class HarnessMissing(RuntimeError):
    """The Verilated logic library has not been built."""


class LogicError(RuntimeError):
    """The logic did not do what the loop needs from it."""


def load_harness(path=None):
    """Open the harness library, which make harness builds."""
    path = Path(path or HARNESS)
    if not path.is_file():
        raise HarnessMissing(f"logic harness {path} is missing: build it with 'make harness'")
    library = ctypes.CDLL(str(path))
    library.harness_create.restype = ctypes.c_void_p
    library.harness_create.argtypes = []
    library.harness_destroy.argtypes = [ctypes.c_void_p]
    library.harness_reset.argtypes = [ctypes.c_void_p, ctypes.c_int]
    library.harness_bus.argtypes = [ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_int]
    library.harness_ref_clk.argtypes = [ctypes.c_void_p, ctypes.c_int, ctypes.c_int]
    library.harness_div8.argtypes = [ctypes.c_void_p, ctypes.c_int]
    library.harness_read.argtypes = [ctypes.c_void_p, ctypes.POINTER(ctypes.c_int32)]
    return library


class Logic:
    """One Verilated fuslo_logic, stepped one event a call."""

    def __init__(self, path=None):
        self.library = load_harness(path)
        self.handle = self.library.harness_create()
        self.values = (ctypes.c_int32 * len(Outputs._fields))()

    def __del__(self):
        handle = getattr(self, "handle", None)
        if handle:
            self.library.harness_destroy(handle)
            self.handle = None

    def reset(self, rst_n):
        self.library.harness_reset(self.handle, int(rst_n))

    def bus(self, wr, addr, wdata):
        self.library.harness_bus(self.handle, int(wr), int(addr), int(wdata))

    def ref_clk(self, level, bb_up=0):
        self.library.harness_ref_clk(self.handle, int(level), int(bb_up))

    def div8(self, level):
        self.library.harness_div8(self.handle, int(level))

    def read(self):
        self.library.harness_read(self.handle, self.values)
        return Outputs(*self.values)


def walk_coefficient(dbc_per_hz, offset_hz, centre_hz=RATIO * F_REF):
    """Diffusion c (s) of the DCO edge time from L(offset) = centre^2 c / offset^2."""
    if not (math.isfinite(dbc_per_hz) and offset_hz > 0 and centre_hz > 0):
        raise ValueError("phase noise needs a finite level and positive offset and centre")
    return 10 ** (dbc_per_hz / 10) * offset_hz ** 2 / centre_hz ** 2


def constant(value_hz):
    return lambda time: value_hz


class Loop:
    """DCO, divider, detector and logic stepped event by event in continuous time.

    The DCO phase is counted in cycles. The divider phase psi is counted in DCO
    cycles too: div8 rises where psi is a multiple of 8 and falls 4 cycles
    later, and div rises where psi is a multiple of 32. While div_rst is high
    psi is held at -release_cycles, with div and div8 high. After release the
    first DCO rising edge counts as one, so div first rises on the
    release_cycles-th DCO rising edge.
    """

    def __init__(self, dco, detector, *, dco_phase=0.0, divider_phase=0.0,
                 release_cycles=RELEASE_CYCLES, ref_jitter_rms_s=0.0, walk_s=0.0,
                 offset_hz=None, pull=None, seed=1, harness=None, ref_shift_s=None,
                 frequency_noise_hz=None):
        if not 0 <= dco_phase < 1:
            raise ValueError(f"dco_phase is a fraction of a cycle, got {dco_phase!r}")
        if release_cycles < 1:
            raise ValueError(f"release_cycles must be at least 1, got {release_cycles!r}")
        if ref_jitter_rms_s < 0 or walk_s < 0:
            raise ValueError("reference jitter and DCO walk must not be negative")
        self.dco = dco
        self.detector = detector.seeded(seed)
        self.rng = np.random.default_rng([seed, 2])
        self.release_cycles = release_cycles
        self.ref_jitter_rms_s = ref_jitter_rms_s
        self.walk_s = walk_s
        self.offset_hz = offset_hz if offset_hz is not None else constant(0.0)
        self.ref_shift_s = ref_shift_s
        self.frequency_noise_hz = None
        if frequency_noise_hz is not None:
            self.frequency_noise_hz = np.asarray(frequency_noise_hz, dtype=float)
            if self.frequency_noise_hz.ndim != 1 or not np.isfinite(self.frequency_noise_hz).all():
                raise ValueError("frequency noise must be a 1-D sequence of finite values, one a reference cycle")
        self.pull = pull
        self.logic = Logic(harness)
        self.frequencies = {}

        self.edge = 0
        self.time = 0.0
        self.event_time = 0.0
        self.phase = float(dco_phase)
        self.divider_anchor = float(divider_phase)
        self.phase_anchor = self.phase
        self.held = False
        self.bb_up = 0
        self.write_queue = []
        self.outputs = self.logic.read()
        self.rate = self.frequency_at(self.time)
        self.div8_level = 0
        self.set_div8(self.div8_at(self.divider()))
        self.lock_losses = 0
        self.cal_fail_seen = False
        self.outcome = "not run"
        self.slip_cycles = None

    # DCO and divider
    def frequency_at(self, time):
        key = (self.outputs.coarse, self.outputs.inter, self.outputs.fine)
        if key not in self.frequencies:
            self.frequencies[key] = self.dco.frequency(*key)
        return self.frequencies[key] + self.offset_hz(time)

    def frequency_noise_at(self, edge):
        """DCO frequency noise held over the reference cycle that ends at edge + 1."""
        if self.frequency_noise_hz is None:
            return 0.0
        if edge >= len(self.frequency_noise_hz):
            raise ValueError(f"the frequency noise holds {len(self.frequency_noise_hz)} cycles, "
                             f"the run reached cycle {edge}")
        return float(self.frequency_noise_hz[edge])

    def divider(self, phase=None):
        """Divider phase psi at a DCO phase, in DCO cycles."""
        if self.held:
            return self.divider_anchor
        phase = self.phase if phase is None else phase
        return self.divider_anchor + max(0.0, phase - self.phase_anchor)

    @staticmethod
    def div8_at(psi):
        return int(psi % DIV8_RATIO < DIV8_RATIO / 2)

    def error_at(self, psi, rate):
        """Divider edge minus reference edge, with the divider's nearest rising edge."""
        wrapped = (psi + RATIO / 2) % RATIO - RATIO / 2
        return -wrapped / rate

    def set_div8(self, level):
        if level != self.div8_level:
            self.div8_level = level
            self.logic.div8(level)

    def seen(self, error_s):
        """The error that the detector sees, with the divider edge pulled where a pull is given."""
        return self.pull.pulled(error_s) if self.pull else error_s

    def align(self, error_s):
        """Place the divider so that the detector sees its edge error_s after the reference edge now."""
        self.held = False
        if self.pull:
            error_s = self.pull.unpulled(error_s)
        self.divider_anchor = -error_s * self.rate
        self.phase_anchor = self.phase
        self.set_div8(self.div8_at(self.divider()))

    # Reset and bus
    def reset_pulse(self, edges=RESET_EDGES):
        """Pulse rst_n low and return the release time.

        The pulse starts after time zero, since a reset that starts low gives
        no edge. The logic ignores writes until its synchroniser has passed the
        release, so the pulse ends after those edges too.
        """
        self.logic.reset(0)
        self.run(edges)
        self.logic.reset(1)
        release = self.time
        self.run(SYNCHRONISER_EDGES)
        return release

    def write(self, addr, data):
        """Write a register on the next reference edge."""
        self.write_queue.append((addr, data))
        self.step()

    def read(self, addr):
        self.logic.bus(0, addr, 0)
        return self.logic.read().rdata

    def monitor(self):
        """Frequency monitor's valid bit, flag and last 1024-cycle count, read over the bus."""
        status = self.read(STATUS)
        count = self.read(MONITOR_LOW) | self.read(MONITOR_HIGH) << 8
        return bool(status & MONITOR_VALID_BIT), bool(status & MONITOR_FLAG_BIT), count

    # Stepping
    def run(self, edges):
        for _ in range(edges):
            self.step()

    def step(self, align_error_s=None):
        """Advance to the next reference rising edge and return the detector's error there."""
        start = self.time
        stop = (self.edge + 1) * T_REF
        if self.ref_shift_s is not None:
            stop += self.ref_shift_s(self.edge + 1)
        if self.ref_jitter_rms_s:
            stop += self.rng.normal(0.0, self.ref_jitter_rms_s)
        duration = stop - start
        frequency = self.frequency_at(start) + self.frequency_noise_at(self.edge)
        phase_stop = self.phase + frequency * duration
        if self.walk_s:
            phase_stop += frequency * self.rng.normal(0.0, math.sqrt(self.walk_s * duration))
        self.rate = (phase_stop - self.phase) / duration

        # Order div8 edges and the reference fall
        events = [((self.edge + 0.5) * T_REF, None)]
        if not self.held:
            psi_start = self.divider()
            psi_stop = self.divider(phase_stop)
            for n in range(math.floor(psi_start / 4) + 1, math.floor(psi_stop / 4) + 1):
                crossing = self.phase_anchor + max(0.0, 4 * n - self.divider_anchor)
                events.append((start + (crossing - self.phase) / self.rate, n % 2 == 0))
        events.sort(key=lambda event: event[0])
        for time, level in events:
            self.event_time = time
            if level is None:
                self.logic.ref_clk(0, self.bb_up)
            else:
                self.set_div8(int(level))

        self.phase = phase_stop
        self.time = stop
        self.event_time = stop
        self.edge += 1

        # Decide at the reference edge
        if align_error_s is not None:
            self.align(align_error_s)
        error = self.seen(self.error_at(self.divider(), self.rate))
        decision = self.detector.decide(error)

        # Clock the logic with the last decision
        write = self.write_queue.pop(0) if self.write_queue else None
        if write:
            self.logic.bus(1, *write)
        self.logic.ref_clk(1, self.bb_up)
        if write:
            self.logic.bus(0, 0, 0)
        self.bb_up = decision
        self.update(self.logic.read())
        return error

    def update(self, outputs):
        """Follow div_rst and count lock changes."""
        if outputs.div_rst and not self.held:
            self.held = True
            self.divider_anchor = -float(self.release_cycles)
            self.set_div8(self.div8_at(self.divider_anchor))
        elif not outputs.div_rst and self.held:
            self.held = False
            self.divider_anchor += 1
            self.phase_anchor = math.ceil(self.phase)
        if self.outputs.lock and not outputs.lock:
            self.lock_losses += 1
        if outputs.cal_fail:
            self.cal_fail_seen = True
        self.outputs = outputs

    def lock_from_reset(self, limit_us=LIMIT_US, confirm_us=CONFIRM_US):
        """Return the time from reset release to a lock that stays for confirm_us.

        A run that ends in cal_fail or never confirms a lock returns limit_us.
        """
        release = self.reset_pulse()
        locked_since = None
        while (self.time - release) * 1e6 < limit_us + confirm_us:
            # End a run with no lock by the bound, whose figure is then the bound
            if locked_since is None and (self.time - release) * 1e6 >= limit_us:
                break
            self.step()
            if self.outputs.cal_fail:
                self.outcome = "cal_fail"
                return limit_us
            if not self.outputs.lock:
                locked_since = None
            elif locked_since is None:
                locked_since = self.time
                locked_phase = self.phase
                locked_edge = self.edge
            if locked_since is not None and (self.time - locked_since) * 1e6 >= confirm_us:
                if not self.frequency_held(locked_phase, locked_edge):
                    self.outcome = "false lock"
                    return limit_us
                self.outcome = "locked"
                return min((locked_since - release) * 1e6, limit_us)
        self.outcome = "no lock"
        return limit_us

    def frequency_held(self, phase, edge):
        """Check that the DCO kept 32 cycles a reference cycle since a phase and edge.

        A loop that slips cycles keeps bb_up balanced, so the lock output alone
        can't tell it from a locked one.
        """
        slip = (self.phase - phase) - RATIO * (self.edge - edge)
        self.slip_cycles = slip
        return abs(slip) < SLIP_CYCLES


def lock_time(dco, detector, phases=8, seed=1, **options):
    """Worst and per-phase lock time from reset (us) over divider starting phases.

    Phase p starts the DCO p/phases of a cycle and the divider 32 p/phases
    cycles into their periods against the first reference edge.
    """
    if phases < 1:
        raise ValueError(f"phases must be at least 1, got {phases!r}")
    limit_us = options.pop("limit_us", LIMIT_US)
    confirm_us = options.pop("confirm_us", CONFIRM_US)
    times = []
    for phase in range(phases):
        loop = Loop(dco, detector, dco_phase=phase / phases,
                    divider_phase=RATIO * phase / phases, seed=seed + phase, **options)
        times.append(loop.lock_from_reset(limit_us, confirm_us))

        # Stop at the first phase that misses, since the worst is then the bound
        if times[-1] >= limit_us:
            break
    return max(times), times


def control_word(gear, hold):
    if gear not in GEAR_OVERRIDE or gear == "automatic":
        raise ValueError(f"gear must be acquisition, middle or tracking, got {gear!r}")
    return ENABLE | PRESET_MODE | (HOLD if hold else 0) | (GEAR_OVERRIDE[gear] << GEAR_SHIFT)


def preset_loop(dco, detector, presets, gear="acquisition", freq_error_hz=0.0, seed=1, **options):
    """Return a loop held at presets (coarse, inter, fine in 5.3) in preset mode."""
    coarse, inter, fine = presets
    if not (0 <= coarse < 32 and 0 <= inter < 8 and 0 <= fine < 256):
        raise ValueError(f"presets {presets!r} lie outside coarse 0-31, inter 0-7, fine 0-255 (5.3)")
    if freq_error_hz and "offset_hz" in options:
        raise ValueError("give freq_error_hz or offset_hz, not both")
    options.setdefault("offset_hz", constant(freq_error_hz))
    loop = Loop(dco, detector, seed=seed, **options)
    loop.reset_pulse()
    loop.write(PRESET_COARSE, coarse)
    loop.write(PRESET_INTER, inter)
    loop.write(PRESET_FINE, fine)
    loop.write(CONTROL, control_word(gear, hold=True))
    loop.run(PRESET_EDGES)
    if (loop.outputs.coarse, loop.outputs.inter) != (coarse, inter):
        raise LogicError(f"codes {loop.outputs.coarse}, {loop.outputs.inter} did not follow "
                         f"the presets {coarse}, {inter}")
    return loop


def phase_step_response(dco, detector, presets, start_error_s, cycles, gear="acquisition",
                        freq_error_hz=0.0, seed=1, **options):
    """Divider-to-reference error (s, positive late) at each reference edge after release.

    Element 0 is the error at the release edge, where hold is cleared and the
    divider is placed start_error_s late. Its decision is the first that the
    filter takes, at the next edge.
    """
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, got {cycles!r}")
    loop = preset_loop(dco, detector, presets, gear, freq_error_hz, seed, **options)
    loop.write_queue.append((CONTROL, control_word(gear, hold=False)))
    errors = [loop.step(align_error_s=start_error_s)]
    errors += [loop.step() for _ in range(cycles - 1)]
    return np.array(errors)


def supply_frequency_noise(cycles, noise_rms_v, transfer_hz_per_v, band_hz, seed=1, reference_hz=F_REF):
    """DCO frequency offset a reference cycle (Hz) from a white supply noise over band_hz through |K(f)|.

    transfer_hz_per_v maps frequencies (Hz) to the supply-to-frequency transfer in Hz/V. A seeded
    white sequence is shaped in the frequency domain to the one-sided density
    |K|^2 v^2 / (f_high - f_low) inside the band and nothing outside it.
    """
    if cycles < 2:
        raise ValueError(f"cycles must be at least 2, got {cycles!r}")
    if not (math.isfinite(noise_rms_v) and noise_rms_v >= 0):
        raise ValueError(f"noise_rms_v must be zero or positive, got {noise_rms_v!r}")
    low, high = band_hz
    if not 0 < low < high:
        raise ValueError(f"band {low!r} to {high!r} Hz is not a band")
    white = np.random.default_rng([seed, 3]).normal(0.0, 1.0, cycles)
    frequency = np.fft.rfftfreq(cycles, 1 / reference_hz)
    inside = (frequency >= low) & (frequency <= high)
    density = np.zeros_like(frequency)
    transfer = np.abs(np.asarray(transfer_hz_per_v(frequency[inside]), dtype=float))
    if transfer.shape != (int(inside.sum()),) or not np.isfinite(transfer).all():
        raise ValueError("the supply transfer must give one finite value at every frequency")
    density[inside] = transfer ** 2 * noise_rms_v ** 2 / (high - low)

    # A unit white sequence has the one-sided density 2 / fref
    return np.fft.irfft(np.fft.rfft(white) * np.sqrt(density * reference_hz / 2), cycles)


def tone_bins(frequencies_hz, cycles, reference_hz=F_REF):
    """Odd DFT bins of a window of cycles nearest each frequency.

    Every tone then fills whole periods of the window, and no sum or difference of two tones
    lands on a third.
    """
    wanted = np.asarray(frequencies_hz, dtype=float) * cycles / reference_hz
    bins = (2 * np.round((wanted - 1) / 2) + 1).astype(int)
    if len(bins) == 0 or bins[0] < 1 or bins[-1] >= cycles // 2 or (np.diff(bins) <= 0).any():
        raise ValueError(f"tones at {list(frequencies_hz)} Hz give no rising set of bins below "
                         f"half of {cycles} cycles")
    return bins


def transfer_run_edges(settle, cycles):
    """Reference cycles of a transfer run: reset, presets, the release edge, settling and the window."""
    return RESET_EDGES + SYNCHRONISER_EDGES + 4 + PRESET_EDGES + 1 + settle + cycles


def jitter_transfer(dco, detector, presets, bins, cycles, amplitude_s, settle, seed=1, sign=1, **options):
    """Reference-to-output jitter transfer of the loop in its tracking gear, every tone on the reference at once.

    Reference edge n moves by amplitude_s sin(2 pi k n / cycles) for each bin k, so every tone
    fills whole periods of the last `cycles` edges. The output edge is the reference edge plus
    the error at the detector, and H(k) = Y(k) / M(k) from the DFT of both over that window.
    Returns the tone frequencies, H, Y and M at the tones, the slicer error (rms about its mean)
    and the modulation's rms in the window. sign = -1 flips every tone, so that two runs on the
    same seeds give H from their difference. A loop that slips a cycle in the window fails.
    """
    bins = np.asarray(bins)
    if bins.ndim != 1 or len(bins) == 0 or bins.min() < 1 or bins.max() >= cycles // 2:
        raise ValueError(f"bins must lie between 1 and half of {cycles} cycles")
    if not (math.isfinite(amplitude_s) and amplitude_s > 0):
        raise ValueError(f"amplitude_s must be positive, got {amplitude_s!r}")
    if settle < 0:
        raise ValueError(f"settle must not be negative, got {settle!r}")
    index = np.arange(cycles)
    modulation = sign * amplitude_s * np.sin(2 * math.pi * np.outer(index, bins) / cycles).sum(axis=1)

    # run the locked loop with the tones on its reference
    loop = preset_loop(dco, detector, presets, "tracking", seed=seed,
                       ref_shift_s=lambda edge: modulation[edge % cycles], **options)
    loop.write_queue.append((CONTROL, control_word("tracking", hold=False)))
    loop.step(align_error_s=detector.threshold_s)
    loop.run(settle)
    phase, edge = loop.phase, loop.edge
    errors = np.array([loop.step() for _ in range(cycles)])
    if not loop.frequency_held(phase, edge):
        raise LogicError(f"the loop slipped {loop.slip_cycles:.1f} DCO cycles in the transfer window")

    # correlate over whole periods
    edges = edge + 1 + index
    applied = modulation[edges % cycles]
    output = np.fft.rfft(applied + errors)[bins]
    reference = np.fft.rfft(applied)[bins]
    return {"frequency_hz": bins * F_REF / cycles, "transfer": output / reference, "output": output,
            "input": reference, "sigma_s": float(np.std(errors)), "modulation_rms_s": float(np.std(applied))}
