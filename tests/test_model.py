"""Stage model measurements: digital correction, SNDR, loop fit, capacitors, slew and settling."""

import numpy as np
import pytest

from nectar import backend, loopfit, model, phases
from nectar.function import MeasureError

CASES = "tests/cases/model"
COUNT = 1024
BIN = 943
AMPLITUDE = 10 ** (-1 / 20)
INDEX = np.arange(COUNT)


def ideal_stage(held, vref=1.0, threshold_p=0.25, threshold_n=-0.25):
    decision = np.where(held > threshold_p, 1, np.where(held < threshold_n, -1, 0))
    return decision, 2 * held - decision * vref


def tone(amplitude=AMPLITUDE, phase=0.3):
    return amplitude * np.sin(2 * np.pi * BIN * INDEX / COUNT + phase)


def quantisation_sndr(amplitude=AMPLITUDE, noise=0.0):
    """SNDR of a 10-bit converter over -1 to 1 V with white input noise, dB."""
    step = 2.0 / 1024
    return 10 * np.log10(amplitude**2 / 2 / (step**2 / 12 + noise**2))


# Digital correction and SNDR

def test_corrected_codes_known():
    print("codes of single held values, D 256 + 9-bit code of the residue")
    decision, residue = ideal_stage(np.array([0.6, 0.0, -0.6, 0.999, -0.999]))
    codes = backend.corrected(decision, residue, 1.0)
    assert codes.tolist() == [256 + 307, 256, -256 + 204, 256 + 511, -256 + 0]


def test_ideal_stage_is_ten_bits():
    print(f"ideal stage and backend, -1 dBFS in bin {BIN} of {COUNT}")
    decision, residue = ideal_stage(tone())
    sndr = backend.sndr_db(backend.corrected(decision, residue, 1.0))
    print(f"SNDR {sndr:.2f} dB, quantisation alone {quantisation_sndr():.2f} dB")
    assert sndr == pytest.approx(quantisation_sndr(), abs=0.5)
    assert 60.5 < sndr < 62.0


@pytest.mark.parametrize("noise", [0.6e-3, 1.2e-3])
def test_noise_sets_sndr(noise):
    print(f"white noise of {noise * 1e3:.1f} mV rms on the held value")
    generator = np.random.default_rng(7)
    held = tone() + noise * generator.standard_normal(COUNT)
    decision, residue = ideal_stage(held)
    sndr = backend.sndr_db(backend.corrected(decision, residue, 1.0))
    expected = quantisation_sndr(noise=noise)
    print(f"SNDR {sndr:.2f} dB, expected {expected:.2f} dB")
    assert sndr == pytest.approx(expected, abs=0.6)


def test_comparator_offsets_are_corrected():
    print("comparator thresholds 60 mV off either way: the redundancy absorbs them")
    for threshold_p, threshold_n in ((0.31, -0.19), (0.19, -0.31)):
        decision, residue = ideal_stage(tone(), threshold_p=threshold_p, threshold_n=threshold_n)
        sndr = backend.sndr_db(backend.corrected(decision, residue, 1.0))
        assert sndr == pytest.approx(quantisation_sndr(), abs=0.5)


def test_swapped_decision_sign_fails():
    print("decision taken with the wrong sign in the correction")
    decision, residue = ideal_stage(tone())
    sndr = backend.sndr_db(backend.corrected(-decision, residue, 1.0))
    print(f"SNDR {sndr:.2f} dB")
    assert sndr < 20


def test_flip_capacitor_error_fails():
    print("residue gain 2.5 and DAC step 1.5 Vref, as with a third Cfs unit")
    held = 0.8 * tone()
    decision, _ = ideal_stage(held)
    residue = 2.5 * held - 1.5 * decision
    sndr = backend.sndr_db(backend.corrected(decision, residue, 1.0))
    print(f"SNDR {sndr:.2f} dB")
    assert sndr < 40


def test_bad_decisions_and_short_records():
    print("decisions outside -1, 0, 1 and a record too short")
    with pytest.raises(ValueError):
        backend.corrected(np.array([2, 0]), np.zeros(2), 1.0)
    with pytest.raises(ValueError):
        backend.sndr_db(np.arange(32))


@pytest.mark.parametrize("name", ["record_garbled.dat", "record_truncated.dat", "record_gap.dat",
                                  "record_empty.dat", "no_such_record.dat"])
def test_bad_records_fail(name):
    print(f"model record {name}")
    with pytest.raises(backend.RecordError):
        backend.read(f"{CASES}/{name}")


# Loop fit

def test_two_pole_fit_known():
    print("two-pole loop: 60 dB, poles at 50 kHz and 120 MHz")
    truth = loopfit.TwoPole(1000.0, 0, 0, 50e3, 120e6)
    frequency = np.logspace(3, 9.5, 131)
    fitted = loopfit.fit(frequency, truth.response(frequency))
    expected_margin = 180 - np.degrees(np.arctan(fitted.crossover_hz / 50e3) + np.arctan(fitted.crossover_hz / 120e6))
    print(f"crossover {fitted.crossover_hz / 1e6:.2f} MHz, margin {fitted.phase_margin_deg:.2f} deg, "
          f"poles {fitted.first_pole_hz:.0f} Hz and {fitted.second_pole_hz / 1e6:.2f} MHz")
    assert fitted.dc_gain == pytest.approx(1000, rel=1e-3)
    assert fitted.phase_margin_deg == pytest.approx(expected_margin, abs=0.2)
    assert fitted.second_pole_hz == pytest.approx(120e6, rel=0.02)
    assert fitted.first_pole_hz == pytest.approx(50e3, rel=0.02)
    assert abs(truth.response([fitted.crossover_hz])[0]) == pytest.approx(1, rel=0.01)


@pytest.mark.parametrize("second", [60e6, 240e6])
def test_second_pole_either_side(second):
    print(f"second pole at {second / 1e6:.0f} MHz")
    truth = loopfit.TwoPole(2000.0, 0, 0, 20e3, second)
    frequency = np.logspace(3, 9.5, 131)
    assert loopfit.fit(frequency, truth.response(frequency)).second_pole_hz == pytest.approx(second, rel=0.02)


def test_positive_loop_fails():
    print("loop of the wrong sign")
    truth = loopfit.TwoPole(1000.0, 0, 0, 50e3, 120e6)
    frequency = np.logspace(3, 9.5, 131)
    with pytest.raises(loopfit.FitError):
        loopfit.fit(frequency, -truth.response(frequency))


def test_bad_loop_files_fail():
    print("garbled loop file and a missing column")
    with pytest.raises(loopfit.FitError):
        loopfit.read(f"{CASES}/loop_garbled.dat", ("hold_re", "hold_im"))
    with pytest.raises(loopfit.FitError):
        loopfit.read(f"{CASES}/loop_no_residue.dat", ("hold_re", "hold_im", "residue_re", "residue_im"))


# Capacitors from the netlist

def test_array_capacitors_known():
    print("units of Cs, Cff and Cfs on each side of the core")
    found = model.array_capacitors(open(f"{CASES}/core.spice").read())
    counts = {role: [sum(count for _, _, count in side) for side in sides] for role, sides in found.items()}
    assert counts == {"cs": [4, 4], "cff": [2, 2], "cfs": [2, 2]}
    units = {(15.66, 15.66): 0.5e-12, (12.0, 12.0): 0.3e-12}
    values = model.array_values(found, units)
    assert values["cfs_p"] == pytest.approx(1.0e-12)
    assert values["cfs_n"] == pytest.approx(0.8e-12)
    assert values["cfs"] == pytest.approx(0.9e-12)
    assert values["cs"] == pytest.approx(2.0e-12)


def test_third_flip_unit_is_seen():
    print("a third unit in each Cfs")
    found = model.array_capacitors(open(f"{CASES}/core_cfs3.spice").read())
    assert [sum(count for _, _, count in side) for side in found["cfs"]] == [3, 3]


def test_missing_capacitor_fails():
    print("a core without Cff, and a netlist without the core")
    with pytest.raises(model.CommandError):
        model.array_capacitors(open(f"{CASES}/core_no_cff.spice").read())
    with pytest.raises(model.CommandError):
        model.array_capacitors(".subckt other a b\n.ends\n")


# Slew

def test_slew_after_the_kick(tmp_path):
    print("output kicked +0.2 V, then slewing to -1 V at 100 V/us, then settling")
    time = np.arange(0, 15e-9, 10e-12)
    out = np.where(time < 2e-9, 0.0, 0.2 - (time - 2e-9) * 1e8)
    out = np.where(time < 2.2e-9, np.where(time < 2e-9, 0, (time - 2e-9) / 0.2e-9 * 0.2), out)
    out = np.maximum(out, -1 + 0.05 * np.exp(-(time - 14e-9) / 1e-9).clip(max=1))
    path = tmp_path / "slew.dat"
    path.write_text(" time out\n" + "".join(f" {t:.6e} {v:.6e}\n" for t, v in zip(time, out)))
    rate = model.slew_rate(path)
    print(f"slew {rate * 1e-6:.1f} V/us")
    assert rate == pytest.approx(1e8, rel=0.02)


def test_slew_without_a_step_fails():
    print("output that never moves")
    with pytest.raises(MeasureError):
        model.slew_rate(f"{CASES}/slew_flat.dat")


# Phases of the transistor run

def test_phase_schedule_known():
    print("three periods, the second stretched by 300 ns")
    periods = phases.schedule([1, -1, 1], [False, True, False], [0, 1, -1], 10e-9)
    tick = phases.TICK
    assert [period.start for period in periods] == pytest.approx([10e-9, 110e-9, 510e-9])
    ph = phases.intervals(periods, "ph")
    assert ph[1] == pytest.approx((110e-9 + 9 * tick, 110e-9 + 15 * tick + 300e-9))
    ph_s = phases.intervals(periods, "ph_s")
    assert ph_s[0] == pytest.approx((10e-9 + 8.5 * tick, 10e-9 + 14.5 * tick))
    assert len(phases.intervals(periods, "dac_p")) == 1
    assert phases.intervals(periods, "dac_p")[0] == pytest.approx((110e-9, 110e-9 + 6.5 * tick))
    assert phases.intervals(periods, "dac_n")[0] == pytest.approx((510e-9, 510e-9 + 6.5 * tick))
    with pytest.raises(ValueError):
        phases.schedule([1], [False], [2], 0)


# Settling agreement

def record(nominal, final, held, stretched):
    count = len(nominal)
    zeros = np.zeros(count)
    return backend.Record(np.arange(count), zeros, zeros, np.array(nominal), np.array(final), np.array(held),
                          zeros, zeros, np.array(stretched))


def test_model_settling_by_direction():
    print("a fall and a rise hold, stretched")
    errors = model.model_settling(record([1.0, -0.9995, 0.9998], [1.0, -1.0, 1.0], [1.0, -1.0, 1.0], [0, 1, 1]))
    assert errors["fall"] == pytest.approx(0.5e-3)
    assert errors["rise"] == pytest.approx(0.2e-3)
    with pytest.raises(MeasureError):
        model.model_settling(record([1.0], [1.0], [1.0], [0]))


@pytest.mark.parametrize("rise, fall", [(0.10e-3, 0.30e-3), (0.30e-3, 0.10e-3)])
def test_agreement_takes_the_worse_direction(rise, fall):
    print(f"transistors {rise * 1e3:.2f} mV rising, {fall * 1e3:.2f} mV falling, model 0.05 mV")
    transistors = {"rise": rise, "fall": fall}
    assert model.agreement({"rise": 0.05e-3, "fall": 0.05e-3}, transistors) == pytest.approx(0.25e-3)
    with pytest.raises(MeasureError):
        model.agreement({"rise": 0.05e-3}, {"fall": fall})


def test_echoed_values():
    print("values printed by a deck, and a missing one")
    text = "kelvin = 300.15\ncvg_f               =  3.39962e-12\nnoise = nan\n"
    assert model.echoed(text, ["kelvin", "cvg_f"]) == {"kelvin": 300.15, "cvg_f": 3.39962e-12}
    with pytest.raises(model.CommandError):
        model.echoed(text, ["kelvin", "noise"])


def test_deck_expansion_drops_supplied_cells():
    print("a subcircuit that the netlist supplies is left out of an included file")
    text = "* a\n.subckt keep a\nr1 a 0 1\n.ends\n.subckt smdac_core a b\nc1 a b 1p\n.ends smdac_core\nx1 a keep\n"
    kept = model.drop_subckts(text, {"smdac_core"})
    assert ".subckt keep" in kept and "smdac_core" not in kept and "x1 a keep" in kept
