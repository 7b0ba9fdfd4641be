"""Model bench helper tests"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench as bench  # noqa: E402


def test_logged_values_read_in_index_order():
    print("noise densities from a log")
    values = bench.logged_values((CASES / "model_tank_noise.log").read_text(), "tank_noise")
    assert list(values) == [2e-11, 3e-11, 5e-11]


def test_garbled_log_fails():
    print("log with a missing index")
    with pytest.raises(bench.BenchError):
        bench.logged_values((CASES / "model_tank_noise_garbled.log").read_text(), "tank_noise")
    with pytest.raises(bench.BenchError):
        bench.logged_values("", "tank_noise")


def test_threshold_sits_between_the_calls():
    print("detector threshold from calls in both orders")
    errors = np.array([30e-12, 5e-12, 14e-12, 10e-12, -4e-12])
    decisions = errors > 12e-12
    threshold, resolution = bench.threshold_from(errors, decisions)
    assert threshold == pytest.approx(12e-12)
    assert resolution == pytest.approx(4e-12)
    threshold, _ = bench.threshold_from(errors[::-1], decisions[::-1])
    assert threshold == pytest.approx(12e-12)


def test_narrow_offsets_alternate_inward_around_the_centre():
    print("narrow pass offsets around -9 ps")
    offsets = np.array(bench.alternating_offsets(-9e-12, bench.NARROW_SPAN, bench.NARROW_CYCLES))
    spacing = bench.NARROW_SPAN / (bench.NARROW_CYCLES - 1)
    assert len(offsets) == bench.NARROW_CYCLES
    assert spacing == pytest.approx(0.4e-12)
    assert np.allclose(np.diff(np.sort(offsets)), spacing, rtol=0, atol=1e-18)
    assert np.mean(offsets) == pytest.approx(-9e-12, abs=1e-18)

    # check the ends first, then alternate sides, moving inward
    distances = offsets + 9e-12
    assert distances[0] == pytest.approx(-bench.NARROW_SPAN / 2)
    assert distances[1] == pytest.approx(bench.NARROW_SPAN / 2)
    assert (np.sign(distances[::2]) < 0).all() and (np.sign(distances[1::2]) > 0).all()
    assert (np.diff(np.abs(distances[::2])) < 0).all() and (np.diff(np.abs(distances[1::2])) < 0).all()


def settling_refine(threshold=10e-12):
    """Refine calls of a detector at threshold, with ref_clk settling by 3 ps over the deck."""
    offsets = np.array(bench.alternating_offsets(-130e-12, bench.FINE_SPAN, bench.FINE_CYCLES))
    delays = 121e-12 + 3e-12 * np.exp(-np.arange(bench.FINE_CYCLES) / 6)
    errors = offsets - delays + 260e-12
    return offsets, errors, errors > threshold, delays


def test_narrow_pass_cancels_the_reference_settling():
    print("narrow pass through a settling reference buffer")
    offsets, errors, decisions, delays = settling_refine()
    aimed = np.array(bench.narrow_offsets(offsets, errors, decisions, delays))
    assert len(aimed) == bench.NARROW_CYCLES

    # check the errors it gives for order, spacing and centre
    narrow = aimed - delays[:bench.NARROW_CYCLES] + 260e-12
    early = errors[~decisions].max()
    late = errors[decisions].min()
    assert late - early > 1.5e-12
    assert np.allclose(narrow, bench.alternating_offsets(0.5 * (early + late), bench.NARROW_SPAN,
                                                         bench.NARROW_CYCLES), rtol=0, atol=1e-18)
    assert narrow.min() < early - 1e-12 and narrow.max() > late + 1e-12

    # check that the pass splits the refine's bracket
    threshold, resolution = bench.threshold_from(narrow, narrow > 10e-12)
    assert resolution == pytest.approx(0.4e-12)
    assert threshold == pytest.approx(10e-12, abs=0.2e-12)


def test_narrow_pass_needs_a_delay_a_cycle():
    print("narrow pass with too few ref_clk delays")
    offsets, errors, decisions, delays = settling_refine()
    with pytest.raises(bench.BenchError):
        bench.narrow_offsets(offsets, errors, decisions, delays[:-1])
    with pytest.raises(bench.BenchError):
        bench.narrow_offsets(offsets[:8], errors[:8], decisions[:8], delays[:8])


def test_overlapping_or_one_sided_calls_fail():
    print("overlapping and one-sided calls")
    errors = np.array([0.0, 10e-12, 20e-12])
    with pytest.raises(bench.BenchError):
        bench.threshold_from(errors, np.array([False, True, False]))
    with pytest.raises(bench.BenchError):
        bench.threshold_from(errors, np.array([True, True, True]))


def test_fill_interpolates_and_refuses_a_falling_bank():
    print("tables filled between measured codes")
    table = bench.fill({0: -8e6, 16: 0.0, 31: 7.5e6}, 32, "fine")
    assert table[8] == pytest.approx(-4e6)
    assert table[31] == pytest.approx(7.5e6)
    with pytest.raises(bench.BenchError):
        bench.fill({0: 0.0, 16: -1e6, 31: 7.5e6}, 32, "fine")
    with pytest.raises(bench.BenchError):
        bench.fill({2: 0.0, 31: 7.5e6}, 32, "fine")


def test_code_bits_follow_the_word_and_the_thermometer():
    print("code bits of coarse 5, inter 6, fine 3")
    bits = bench.code_bits((5, 6, 3))
    assert bits[:5] == [1, 0, 1, 0, 0]
    assert bits[5:8] == [0, 1, 1]
    assert bits[8:] == [1, 1, 1] + [0] * 28


def test_code_sources_step_only_the_bits_that_change():
    print("code sources")
    sources = bench.code_sources(1.2, [(16, 1, 16), (17, 1, 16)], [0.0, 6e-9])
    assert sources[0].startswith("pwl(0 0.0000 6.0000e-09 0.0000 6.0500e-09 1.2000")
    assert sources[4] == "dc 1.2000"


def tank_waves(amplitudes, frequency=4e9, stop=4e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    envelope = np.interp(time, np.linspace(0.0, stop, len(amplitudes)), amplitudes)
    tank = envelope * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "v(tank_p)": 0.6 + tank / 2, "v(tank_n)": 0.6 - tank / 2}


def test_settled_tank_gives_its_frequency():
    print("settled tank window")
    frequency, amplitude = bench.window_frequency(tank_waves([1.0, 1.0]), 0.0, 4e-9, "settled")
    assert frequency == pytest.approx(4e9, rel=1e-5)
    assert amplitude == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("amplitudes", [[1e-5, 1e-5], [0.5, 1.0], [1.0, 0.5]])
def test_dying_or_growing_tank_fails(amplitudes):
    # A decaying tank still crosses zero at its own frequency, so amplitude decides.
    print(f"tank amplitude from {amplitudes[0]} to {amplitudes[1]} V")
    with pytest.raises(bench.DeadOscillator):
        bench.window_frequency(tank_waves(amplitudes), 0.0, 4e-9, "moving")


def test_trap_correction_matches_the_warping():
    # Trap at 5 ps lowers a 4 GHz tank by about (wh)^2 / 12, 5.3 MHz.
    print("trap warping correction")
    assert bench.trap_corrected(4e9 - 5.26e6, 5e-12) == pytest.approx(4e9, abs=0.2e6)


def test_binary_table_adds_bit_capacitances():
    # A tank of 1 nH with 1.5 pF fixed and bits of 14, 29, 55, 112 and 230 fF that raise f when set.
    print("binary bank from its single-bit codes")
    weights = np.array([14e-15, 29e-15, 55e-15, 112e-15, 230e-15])

    def frequency(code):
        capacitance = 1.5e-12 + weights.sum() - sum(weights[bit] for bit in range(5) if code >> bit & 1)
        return 1 / (2 * np.pi * np.sqrt(1e-9 * capacitance))

    points = {code: frequency(code) for code in [0, 1, 2, 4, 8, 16, 31]}
    table, error = bench.binary_table(points, 5, "coarse")
    assert np.allclose(table, [frequency(code) for code in range(32)], rtol=1e-12)
    assert abs(error) < 1e-3


def test_binary_table_refuses_missing_or_falling_bits():
    print("binary bank with a missing or falling bit")
    points = {0: 3.9e9, 1: 3.91e9, 2: 3.92e9, 4: 3.94e9, 7: 3.97e9}
    table, _ = bench.binary_table(points, 3, "inter")
    assert table[3] > table[2]
    with pytest.raises(bench.BenchError):
        bench.binary_table({0: 3.9e9, 1: 3.91e9, 4: 3.94e9, 7: 3.97e9}, 3, "inter")
    with pytest.raises(bench.BenchError):
        bench.binary_table({**points, 2: 3.89e9}, 3, "inter")


def clock_rises(points):
    times = np.array([time for time, _ in points])
    levels = np.array([level for _, level in points])
    return times[1:][(levels[1:] > 0) & (levels[:-1] == 0)] - bench.CLOCK_EDGE / 2


def test_clock_moves_each_divider_rise_by_its_offset():
    print("divider clock with offsets of 0, 40 and -20 ps")
    offsets = [0.0, 40e-12, -20e-12]
    rises = clock_rises(bench.clock_points(1.2, offsets))
    times = [time for time, _ in bench.clock_points(1.2, offsets)]
    assert (np.diff(times) > 0).all()
    for cycle, offset in enumerate(offsets):
        rise = bench.response.RATIO * (cycle + 1)
        expected = rise * bench.T_CLOCK - bench.DIVIDER_LEAD + offset
        assert np.min(np.abs(rises - expected)) == pytest.approx(0.0, abs=1e-15)


def test_clock_period_moves_gently():
    print("divider clock period through a 280 ps offset change")
    rises = clock_rises(bench.clock_points(1.2, [-280e-12, 280e-12]))
    periods = np.diff(rises)
    assert periods.max() - bench.T_CLOCK == pytest.approx(560e-12 / bench.RAMP_RISES)
    assert periods.min() == pytest.approx(bench.T_CLOCK)


def test_reference_deck_runs_past_the_last_call():
    print("reference deck stop against its last read")
    env = {"SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    offsets = [0.0] * 5
    deck = bench.reference_deck(env, "sweep", offsets, with_noise=False)
    stop = float(re.search(r"^tran \S+ (\S+) ", deck, re.M).group(1))
    last_edge = (len(offsets) + 2) * bench.T_REF
    assert stop >= last_edge + 0.7 * bench.T_REF


# Monitor rows
def monitor_blocks():
    from model.dco import Dco
    return {"dco": Dco.linear(4.0e9, 17.86e6, 3.6e6, 0.52e6), "detector_threshold_s": 11e-12,
            "detector_noise_rms_s": 1e-12}


@pytest.mark.parametrize("early, held, flag_us, flags", [
    (0, True, "9.920", "0"),
    (0, False, "9.920", "1000"),
    (3, True, "1000.000", "0"),
])
def test_monitor_rows_fail_where_their_run_cannot_give_them(monkeypatch, capsys, early, held, flag_us, flags):
    import logic
    monkeypatch.setattr(logic, "monitor_flag_time", lambda *args, **options: (9.92, {}, early))
    monkeypatch.setattr(logic, "monitor_false_flags", lambda *args, **options: {
        "flags": 0, "count_low": 4096, "count_high": 4096, "lock_us": 34.6 if held else 120.0, "held": held})
    bench.monitor_runs(monitor_blocks(), {"pn": {1e6: -112.0}})
    printed = capsys.readouterr().out
    assert re.search(rf"^monitor_flag_us = {re.escape(flag_us)}$", printed, re.M)
    assert re.search(rf"^monitor_false_flags = {flags}$", printed, re.M)



# Supply pushing and tones
def swept_waves(frequency, amplitude, step=bench.SUPPLY_TIME_STEP):
    """Tank of the given frequency and amplitude at every sample, its phase the running sum of the frequency."""
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1]) * step))
    tank = amplitude * np.sin(phase)
    return {"v(tank_p)": 0.6 + tank / 2, "v(tank_n)": 0.6 - tank / 2}


def pushed_waves(pushing_hz_per_v, dead_offset=None, drift=None):
    """Tank stepped through the supply schedule; one level may die, or one window may drift by drift_hz."""
    offsets, starts, windows = bench.supply_schedule()
    time = np.arange(0.0, windows[-1][1] + 1e-10, bench.SUPPLY_TIME_STEP)
    level = np.asarray(offsets)[np.searchsorted(starts, time, side="right") - 1]
    frequency = 4e9 + pushing_hz_per_v * level
    amplitude = np.where(level == dead_offset, 1e-5, 1.0)
    if drift:
        index, drift_hz = drift
        start, stop = windows[index]
        frequency = frequency + drift_hz * np.clip((time - start) / (stop - start), 0.0, 1.0) * (time < stop)
    return {"time": time, **swept_waves(frequency, amplitude)}, offsets, windows


def test_pushing_comes_from_the_settled_windows():
    print("pushing of a tank stepped at -900 MHz/V")
    waves, offsets, windows = pushed_waves(-900e6)
    found = bench.pushing_from_waves(waves, offsets, windows)
    assert found["up_hz_per_v"] == pytest.approx(-900e6, rel=0.01)
    assert found["down_hz_per_v"] == pytest.approx(-900e6, rel=0.01)
    assert found["unsettled"] == []


def test_dead_supply_window_fails():
    print("tank dying in the -30 mV window")
    waves, offsets, windows = pushed_waves(-900e6, dead_offset=-bench.SUPPLY_OFFSET)
    with pytest.raises(bench.DeadOscillator):
        bench.pushing_from_waves(waves, offsets, windows)


def test_drifting_supply_window_is_not_settled():
    print("frequency still moving by 4 MHz in the +30 mV window")
    waves, offsets, windows = pushed_waves(-900e6, drift=(1, 4e6))
    found = bench.pushing_from_waves(waves, offsets, windows)
    assert [entry.split()[0] for entry in found["unsettled"]] == ["+30"]


def toned_waves(transfer_hz_per_v, amplitude=1.0):
    """Tank modulated by the bench's supply tones through a complex transfer a tone, after a 10 ns start."""
    begin = bench.START_WINDOW + bench.TONE_SETTLE
    end = begin + 1 / bench.TONE_BASE_HZ
    time = np.arange(0.0, end + 1e-10, bench.SUPPLY_TIME_STEP)
    since = np.clip(time - bench.START_WINDOW, 0.0, None)
    frequency = np.full_like(time, 4e9)
    for harmonic, transfer in zip(bench.TONE_HARMONICS, transfer_hz_per_v):
        angle = 2 * np.pi * harmonic * bench.TONE_BASE_HZ * since
        frequency += bench.TONE_AMPLITUDE * np.abs(transfer) * np.sin(angle + np.angle(transfer))
    return {"time": time, **swept_waves(frequency, amplitude)}, begin, end


def test_tone_fit_recovers_a_known_transfer():
    print("tones through -900, -850 and -700 MHz/V with growing lag")
    transfer = [-900e6, -850e6 * np.exp(-0.1j), -700e6 * np.exp(-0.5j)]
    waves, begin, end = toned_waves(transfer)
    found = bench.tones_from_waves(waves, begin, end)
    assert np.allclose(found["transfer_hz_per_v"], transfer, rtol=0.01, atol=0)
    assert found["residual_hz"] < 0.01 * bench.TONE_AMPLITUDE * 700e6


def test_dead_tank_under_the_tones_fails():
    print("tones on a dying tank")
    waves, begin, end = toned_waves([-900e6] * 3, amplitude=1e-5)
    with pytest.raises(bench.DeadOscillator):
        bench.tones_from_waves(waves, begin, end)


def supply_figures(unsettled=(), residual_hz=0.05e6):
    pushing = {"frequencies_hz": [4.02e9, 3.993e9, 4.047e9, 4.02e9], "up_hz_per_v": -900e6, "down_hz_per_v": -910e6,
               "unsettled": list(unsettled)}
    tones = {"tones_hz": [harmonic * bench.TONE_BASE_HZ for harmonic in bench.TONE_HARMONICS],
             "transfer_hz_per_v": np.array([-905e6, -904e6, -903e6]), "residual_hz": residual_hz}
    return pushing, tones


@pytest.mark.parametrize("unsettled, residual_hz, failure", [
    ((), 0.05e6, None),
    (["+30 mV (+0.2 MHz)"], 0.05e6, "still moving"),
    ((), 2e6, "tone fit"),
])
def test_supply_transfer_refuses_an_unsettled_or_poor_run(monkeypatch, unsettled, residual_hz, failure):
    print(f"supply transfer with {len(unsettled)} unsettled windows and a {residual_hz / 1e6:g} MHz residual")
    pushing, tones = supply_figures(unsettled, residual_hz)
    monkeypatch.setattr(bench, "measure_pushing", lambda env, codes: pushing)
    monkeypatch.setattr(bench, "measure_tones", lambda env, codes: tones)
    supply = bench.measure_supply({}, (14, 6, 13))
    assert supply["settled_hz_per_v"] == -910e6
    assert supply["points_hz"] == [10e3] + tones["tones_hz"]
    assert supply["transfer_hz_per_v"] == [910e6, 905e6, 904e6, 903e6]
    if failure is None:
        assert supply["failure"] is None
        assert bench.supply_source(supply) is not None
    else:
        assert failure in supply["failure"]
        assert bench.supply_source(supply) is None


def test_untrusted_supply_prints_failing_supply_and_total_figures(monkeypatch, capsys):
    print("jitter rows when the supply run can't be trusted")
    pushing, tones = supply_figures(["+30 mV (+0.2 MHz)"])
    monkeypatch.setattr(bench, "measure_pushing", lambda env, codes: pushing)
    monkeypatch.setattr(bench, "measure_tones", lambda env, codes: tones)
    supply = bench.measure_supply({}, (14, 6, 13))
    budget = bench.response.noise_budget(1.129e-12, 1 / 32, 1 / 2048, 37.9e-15, 56.5e-15)
    bench.jitter_rows(supply, budget)
    printed = capsys.readouterr().out
    assert re.search(r"^supply_jitter_ps = 1000$", printed, re.M)
    assert re.search(r"^jitter_ps = 1000$", printed, re.M)


def test_dead_oscillator_fails_the_supply_row(monkeypatch, capsys):
    print("model bench with a dead oscillator")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.setenv(name, "1.2" if name == "SIGNOFF_VDD" else "tt")
    monkeypatch.setattr(bench.spice, "core_source", lambda netlist: "schematic")

    def dead(env):
        raise bench.DeadOscillator("supply -30 mV: tank amplitude 0.000 then 0.000 V")

    monkeypatch.setattr(bench, "measure_blocks", dead)
    monkeypatch.setattr(sys, "argv", ["model_bench.py", "model"])
    with pytest.raises(SystemExit):
        bench.main()
    printed = capsys.readouterr().out
    assert re.search(r"^supply_jitter_ps = 1000$", printed, re.M)
    assert re.search(r"^jitter_ps = 1000$", printed, re.M)


def test_supply_runs_at_the_whole_codes_nearest_4_ghz():
    print("supply codes of a linear DCO 18 MHz above 4 GHz at its centre")
    from model.dco import Dco
    dco = Dco.linear(4.018e9, 17.86e6, 3.6e6, 0.52e6)
    coarse, inter, fine = bench.supply_codes(dco)
    assert abs(dco.frequency(coarse, inter, fine) - 4e9) < 0.52e6


def test_held_tank_run_writes_one_single_threaded_deck(monkeypatch, tmp_path):
    print("deck of a run with the codes held and the supply stepped")
    decks = {}
    monkeypatch.setattr(bench, "oscillator", lambda env, sources, supply=None: "\n".join(sources + (supply or [])))
    monkeypatch.setattr(bench, "simulate", lambda env, name, text, outputs: decks.update({name: (text, outputs)}))
    monkeypatch.setattr(bench.measure, "read_wrdata", lambda path: {"path": path})
    env = {"SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path)}
    sources = bench.held_sources(env, (14, 6, 13))
    waves = bench.tank_run(env, "pushing", "supply pushing", sources, 2e-12, 40e-9, ["Vdd vdd 0 dc 1.23"])
    text, outputs = decks["pushing"]
    assert text.startswith("* Fuslo model supply pushing\n")
    assert "set num_threads=1" in text.splitlines()
    assert "tran 2.000e-12 4.0000e-08 0 2.000e-12" in text.splitlines()
    assert "wrdata pushing.dat v(tank_p) v(tank_n)" in text.splitlines()
    assert "Vdd vdd 0 dc 1.23" in text.splitlines()
    assert all(source in ("dc 0.0000", "dc 1.2000") for source in sources)
    assert outputs == ["pushing.dat"]
    assert waves["path"] == tmp_path / "pushing.dat"


def test_divider_delay_takes_the_clock_rise_of_each_swept_cycle():
    print("divider edges 164 ps after their clock rises, with offsets of -20 to 20 ps")
    offsets = np.array([-20e-12, 20e-12, 0.0])
    rises = (np.arange(3) + 3) * bench.T_REF - bench.DIVIDER_LEAD + offsets
    divider = rises + np.array([164.0, 165.5, 164.2]) * 1e-12
    reference = (np.arange(3) + 3) * bench.T_REF + 140e-12
    delays = bench.divider_delays(reference, divider - reference, offsets)
    assert np.allclose(delays, np.array([164.0, 165.5, 164.2]) * 1e-12, rtol=0, atol=1e-16)
    with pytest.raises(bench.BenchError):
        bench.divider_delays(reference[:2], (divider - reference)[:2], offsets)


# Loop transfer rows
def test_transfer_mean_and_its_bandwidth_over_the_eighths():
    print("mean transfer of two eighths on each side of a known -3 dB point")
    tones = np.array([0.3, 0.6, 0.9, 1.3, 2.0, 3.5]) * 1e6
    narrow = 1 / (1 + 1j * tones / 1.0e6)
    wide = 1 / (1 + 1j * tones / 1.6e6)
    for order in ((narrow, wide), (wide, narrow)):
        mean, bandwidth, own = bench.transfer_tones(dict(enumerate(order)), tones)
        assert np.allclose(mean, (narrow + wide) / 2)
        assert 1.0e6 < bandwidth < 1.6e6
        assert sorted(own.values()) == [pytest.approx(1.0e6, rel=0.04), pytest.approx(1.6e6, rel=0.04)]

    # an eighth with no crossing gives none, and no eighth at all fails
    _, _, own = bench.transfer_tones({0: narrow, 1: wide, 2: np.full(6, 0.5)}, tones)
    assert own[2] is None and own[0] == pytest.approx(1.0e6, rel=0.04)
    with pytest.raises(ValueError):
        bench.transfer_tones({}, tones)


def test_no_transfer_fails_the_bandwidth_and_jitter_rows(capsys):
    print("rows when the loop's transfer gave no bandwidth or gain")
    supply = {"failure": None}
    bench.report_transfer({"bandwidth_hz": None, "kbb": None, "failure": "|H| is -9 dB at 0.3 MHz"})
    bench.jitter_rows(supply, bench.loop_budget({}, {}, {"kbb": None}))
    printed = capsys.readouterr().out
    assert re.search(r"^bandwidth_mhz = 0$", printed, re.M)
    assert re.search(r"^supply_jitter_ps = 1000$", printed, re.M)
    assert re.search(r"^jitter_ps = 1000$", printed, re.M)


def test_untrusted_supply_gives_no_transfer():
    print("loop transfer without a trusted supply transfer")
    transfer = bench.loop_transfer({"supply": {"failure": "the tone fit leaves 1 MHz"}}, {})
    assert transfer["bandwidth_hz"] is None and transfer["kbb"] is None
    assert "tone fit" in transfer["failure"]


# Tank noise by device
CORE = """* DCO core
.subckt dco_core tank_p tank_n vdd vss
X19 vss tail vss rppd l=2.4u w=8u
X20 inter_n2 inter_b2 vss rhigh l=10u w=0.5u
X4 tank_n fine_cap7 cap_cmim l=1.15u w=1.14u
XMN1 tail tank_n tank_p vss sg13_lv_nmos ad=19.75p w=100u l=0.13u ng=40
XMP2 tank_n tank_p vdd vdd sg13_lv_pmos w=100u l=0.13u ng=40 $ pair
XMI0P inter_p0 inter0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Rfloat0 net_1 0 1e15
C1 tank_p vss 2f
.ends dco_core
.subckt coil tank_p tank_n vss
Rseries_p tank_p center 3.456
.ends coil
"""


def test_core_groups_follow_the_model_and_the_nodes():
    print("dco_core instances grouped by model and nodes")
    groups = bench.core_groups(CORE)
    assert groups["x19"] == "tail"
    assert groups["x20"] == "bank_bias"
    assert groups["xmn1"] == "nmos_pair"
    assert groups["xmp2"] == "pmos_pair"
    assert groups["xmi0p"] == "switches"
    assert groups["x4"] == "switches"
    assert groups["rfloat0"] == "switches"
    assert "rseries_p" not in groups
    with pytest.raises(bench.BenchError):
        bench.core_groups(CORE.replace(".subckt dco_core", ".subckt dco_other"))
    with pytest.raises(bench.BenchError):
        bench.core_groups(CORE.replace("rppd", "rsil"))


@pytest.mark.parametrize("device, group", [
    ("n.xcore.xmn1.nsg13_lv_nmos", "nmos_pair"),
    ("n.xcore.xmp2.nsg13_lv_pmos", "pmos_pair"),
    ("n.xcore.x19.nr1", "tail"),
    ("r.xcore.x4.r1", "switches"),
    ("r.xcoil.rseries_p", "coil"),
    ("n.xcoarse.xv4n.nsg13_lv_nmos", "varactors"),
    ("n.xcoarse.xr4n.nr1", "varactors"),
    ("n.xbias.xmpv.nsg13_lv_pmos", "varactor_bias"),
    ("n.xbias.xrv.nr1", "varactor_bias"),
    ("n.xbuffer.xman_n.nsg13_lv_nmos", "buffer"),
    ("n.xdrivers.xc3.xn1.nsg13_lv_nmos", "drivers"),
    ("rsource_code_f10", "drivers"),
])
def test_noise_vectors_find_their_group(device, group):
    print(f"group of {device}")
    assert bench.noise_group(device, bench.core_groups(CORE)) == group


def test_unknown_noise_source_fails():
    print("a noise source outside every group")
    with pytest.raises(bench.BenchError):
        bench.noise_group("n.xdivider.xm1.nsg13_lv_nmos", bench.core_groups(CORE))
    with pytest.raises(bench.BenchError):
        bench.noise_group("n.xcore.xmn9.nsg13_lv_nmos", bench.core_groups(CORE))


def noise_raw(columns, frequencies=(1e5, 1e6)):
    """ASCII raw file of a noise plot, one column of values a vector."""
    names = ["frequency"] + list(columns)
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{values[point]:.15e}" for values in columns.values()]
    return "\n".join(lines) + "\n"


# The pair device's total holds 3 and 4 (white and flicker), the code resistor f1 must not take f10's.
NOISE_COLUMNS = {
    "inoise_spectrum": [1.0, 1.0],
    "onoise_n.xcore.xmp2.nsg13_lv_pmos": [5.0, 5.0],
    "onoise_n.xcore.xmp2.nsg13_lv_pmos_flicker": [0.0, 0.0],
    "onoise_n.xcore.xmp2.nsg13_lv_pmos_flicker ": [4.0, 4.0],
    "onoise_n.xcore.xmp2.nsg13_lv_pmos_idid": [3.0, 3.0],
    "onoise_n.xcore.x19.nr1": [2.0, 1.0],
    "onoise_n.xcore.x19.nr1_body 1/f noise": [2.0, 0.0],
    "onoise_n.xcore.x19.nr1_body thermal noise": [0.0, 1.0],
    "onoise_rsource_code_f1": [1.0, 1.0],
    "onoise_rsource_code_f1_thermal": [1.0, 1.0],
    "onoise_rsource_code_f10": [2.0, 2.0],
    "onoise_rsource_code_f10_1overf": [0.0, 0.0],
    "onoise_spectrum": [34 ** 0.5, 31 ** 0.5],
}


def test_device_noise_keeps_each_device_and_its_flicker(tmp_path):
    print("device densities from a raw noise plot")
    path = tmp_path / "tank_noise_0.raw"
    path.write_text(noise_raw(NOISE_COLUMNS).replace("flicker \t", "flicker\t"))
    frequencies, devices = bench.device_noise(*bench.read_noise_raw(path))
    assert list(frequencies) == [1e5, 1e6]
    assert sorted(devices) == ["n.xcore.x19.nr1", "n.xcore.xmp2.nsg13_lv_pmos", "rsource_code_f1", "rsource_code_f10"]
    assert list(devices["n.xcore.xmp2.nsg13_lv_pmos"]["total"]) == pytest.approx([25.0, 25.0])
    assert list(devices["n.xcore.xmp2.nsg13_lv_pmos"]["flicker"]) == pytest.approx([16.0, 16.0])
    assert list(devices["n.xcore.x19.nr1"]["flicker"]) == pytest.approx([4.0, 0.0])
    assert list(devices["rsource_code_f1"]["flicker"]) == pytest.approx([0.0, 0.0])
    assert list(devices["rsource_code_f10"]["total"]) == pytest.approx([4.0, 4.0])


@pytest.mark.parametrize("change", [
    lambda text: text.replace("No. Variables: 14", "No. Variables: 15"),
    lambda text: text.replace("Values:", "Points:"),
    lambda text: text.rsplit("\n", 2)[0] + "\n",
    lambda text: text.replace("5.000000000000000e+00", "5.0e+OO", 1),
    lambda text: text.replace("2.000000000000000e+00", "9.000000000000000e+00", 1),
    lambda text: text.replace("\tonoise_spectrum", "\tonoise_total"),
])
def test_garbled_or_incomplete_noise_plot_fails(tmp_path, change):
    print("raw noise plot garbled, cut short or not adding up")
    path = tmp_path / "tank_noise_0.raw"
    path.write_text(change(noise_raw(NOISE_COLUMNS)))
    with pytest.raises(bench.BenchError):
        bench.device_noise(*bench.read_noise_raw(path))
    with pytest.raises(bench.BenchError):
        bench.read_noise_raw(tmp_path / "missing.raw")


def test_tail_flicker_follows_the_conducting_side():
    # Against h0 sin x, a pair device's one-signed flicker cancels while the tail's, signed by
    # the tank voltage, gives c = h0 a <|sin x|> = 2 h0 a / pi, less the rounding of its sign
    # change between 16 bias points.
    print("flicker sign of the tail and of a pair device")
    phases = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    bias_phases = 2 * np.pi * np.arange(16) / 16
    swing = np.sin(bias_phases)
    isf = {"phases": phases, "sensitivity": 1e12 * np.sin(phases), "bias_phases": bias_phases,
           "bias": np.column_stack([0.6 + swing / 2, 0.6 - swing / 2])}
    steady = np.full((1, 16, 3), 4e-22)
    flicker = {group: np.zeros((0, 16, 3)) for group in bench.NOISE_GROUPS}
    flicker.update({"tail": steady, "pmos_pair": steady})
    white = {group: np.full(16, 1e-24) for group in bench.NOISE_GROUPS}
    sources = bench.noise_sources(isf, {"groups": white, "flicker": flicker})
    tail = sources["tail"]["flicker"][1][0]
    assert bench.noise.cycle_mean(phases, 1e12 * np.sin(phases) * tail) == pytest.approx(
        2 / np.pi * 1e12 * 2e-11, rel=0.05)
    assert abs(bench.noise.cycle_mean(phases, 1e12 * np.sin(phases) * sources["pmos_pair"]["flicker"][1][0])) < 1e-3
    assert sources["coil"]["diffusion"] == pytest.approx(1e24 * 0.5 * 1e-24 / 2, rel=1e-6)
    assert len(sources["coil"]["flicker"][0]) == 0


def test_report_prints_each_source_and_the_total_with_its_flicker(capsys):
    # white -113 and flicker -113 dBc/Hz at 1 MHz give -109.99 in all, a corner at 1 MHz
    print("phase-noise lines of the report")
    offsets = bench.OFFSETS
    white = {offset: -113.0 - 20 * np.log10(offset / 1e6) for offset in offsets}
    flicker = {offset: -113.0 - 30 * np.log10(offset / 1e6) for offset in offsets}
    total = {offset: bench.noise.power_sum_dbc([white[offset], flicker[offset]]) for offset in offsets}
    sources = {"coil": {"white": [white[offset] for offset in offsets], "flicker": [None] * 3},
               "pmos_pair": {"white": [white[offset] - 3 for offset in offsets],
                             "flicker": [flicker[offset] for offset in offsets]}}
    bench.report_phase_noise({"pn": white, "pn_total": total, "pn_flicker": flicker, "pn_sources": sources,
                              "pn_supply": {offset: -105.0 for offset in offsets}})
    printed = capsys.readouterr().out
    assert re.search(r"^pn_1mhz_dbc = -109\.99$", printed, re.M)
    assert re.search(r"^pn_white_1mhz_dbc = -113\.00$", printed, re.M)
    assert re.search(r"^pn_100khz_dbc = -82\.59$", printed, re.M)
    assert re.search(r"^flicker_corner_khz = 1000\.0$", printed, re.M)
    assert re.search(r"^pn_coil_10mhz_dbc = -133\.00$", printed, re.M)
    assert re.search(r"^pn_pmos_pair_1mhz_dbc = -111\.24$", printed, re.M)
    assert re.search(r"^pn_pmos_pair_flicker_1mhz_dbc = -113\.00$", printed, re.M)
    assert "pn_coil_flicker" not in printed
    assert re.search(r"^pn_supply_1mhz_dbc = -105\.00$", printed, re.M)
