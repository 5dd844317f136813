from pathlib import Path

import numpy as np
import pytest

from heacal import deviations, linearity, model, spectrum

ROOT = Path(__file__).resolve().parents[1]

INPUTS_LSB = np.array([0.3, -0.3, 100.2, -100.7, 255.5, -256.5, 511.5, -511.5])


def pins(lsb, vcm=0.5):
    volts = np.asarray(lsb) * model.LSB_V
    return vcm + volts / 2, vcm - volts / 2


def zero_sum_msb_set(lsb):
    """Capacitor 8 up and 7 and 6 down by the same charge, so the array total stays."""
    devs = {half: {name: 0.0 for name in deviations.unit_names()} for half in deviations.HALVES}
    for half in devs:
        for k in range(16):
            devs[half][f"8_{k}"] = lsb / 256.0
        for k in range(8):
            devs[half][f"7_{k}"] = -lsb / 256.0
        for k in range(4):
            devs[half][f"6_{k}"] = -2 * lsb / 256.0
    return devs


def test_ideal_converter_gives_exact_codes():
    print("converting eight DC inputs on an ideal converter")
    front = model.Converter(model.Parameters.ideal())
    controller = model.Controller()
    codes = controller.convert(front, *pins(INPUTS_LSB))
    assert list(codes) == list(np.floor(INPUTS_LSB).astype(int) + 512)


def test_one_conversion_agrees_with_a_batch():
    print("converting with the nominal parameters, one by one and as a batch")
    devs = deviations.read(ROOT / "netlist" / "deviations.spice")
    front = model.Converter(model.Parameters.nominal(), devs)
    controller = model.Controller().calibrate(front)
    batch = controller.convert(front, *pins(INPUTS_LSB))
    single = [controller.convert(front, *pins(x)) for x in INPUTS_LSB]
    assert list(batch) == single


def test_same_seed_gives_same_noisy_codes():
    print("calibrating and converting twice with noise and one seed")
    runs = []
    for _ in range(2):
        front = model.Converter(model.Parameters.nominal(), None, noise=True, seed=7)
        controller = model.Controller(cal_avg=1).calibrate(front)
        runs.append([controller.convert(front, *pins(x)) for x in INPUTS_LSB] + controller.difference)
    assert runs[0] == runs[1]


def test_calibration_restores_ideal_codes():
    print("calibrating a 6 LSB MSB residual that leaves the array total unchanged")
    devs = zero_sum_msb_set(3.0)
    centres = np.arange(-512, 512, 7) + 0.5
    want = np.floor(centres).astype(int) + 512
    front = model.Converter(model.Parameters.ideal(), devs)
    raw = model.Controller().convert(front, *pins(centres))
    assert np.count_nonzero(raw != want) > 10
    controller = model.Controller().calibrate(front)
    assert not controller.cal_sat
    assert list(controller.convert(front, *pins(centres))) == list(want)


def test_residual_reads_back_with_sign():
    print("reading back the MSB residual of a known set")
    controller = model.Controller().calibrate(model.Converter(model.Parameters.ideal(), zero_sum_msb_set(2.0)))
    # Capacitor 8 is 2/16 Cu above the sum of its lower group, which is 2/16 Cu below: 4 LSB, 64 half-steps
    assert controller.difference[0] == pytest.approx(64, abs=1)
    assert controller.cal_word(0) == controller.difference[0]
    negative = model.Controller().calibrate(model.Converter(model.Parameters.ideal(), zero_sum_msb_set(-2.0)))
    assert negative.difference[0] == pytest.approx(-64, abs=1)
    assert negative.cal_word(0) == 1024 + negative.difference[0]


def test_calibration_dac_step_is_an_eighth_of_an_lsb():
    front = model.Converter(model.Parameters.ideal())
    assert front.step_lsb("p") == pytest.approx(0.125, rel=1e-9)
    assert model.Converter(model.Parameters.nominal()).step_lsb("n") == pytest.approx(0.125, rel=0.05)


def test_correction_rounds_half_up_and_clamps():
    assert model.correction(0) == 64
    assert model.correction(4) == 64
    assert model.correction(5) == 63
    assert model.correction(-4) == 65
    assert model.correction(-2000) == 127
    assert model.correction(2000) == 0


def sine_codes(front, controller, cycles, level_dbfs, samples=4096):
    vin_p, vin_n, slope_p, slope_n = model.sine(samples, cycles, level_dbfs, 0.5)
    return controller.convert(front, vin_p, vin_n, slope_p, slope_n)


def test_ideal_sndr_is_the_quantization_limit():
    print("converting a near full-scale sine on an ideal converter")
    cycles = spectrum.coherent_cycles(4096, 0.49 * 4096)
    codes = sine_codes(model.Converter(model.Parameters.ideal()), model.Controller(), cycles, -0.01)
    sndr, sfdr, _ = spectrum.measure(codes, cycles, model.CODES)
    assert sndr == pytest.approx(6.02 * model.BITS + 1.76, abs=0.2)
    assert sfdr > 72


def test_sfdr_catches_a_swapped_bit_weight():
    print("swapping the weights of capacitors 5 and 4 of both halves")
    cycles = spectrum.coherent_cycles(4096, 0.49 * 4096)
    front = model.Converter(model.Parameters.ideal())
    for half in front.halves.values():
        half.main[[5, 4]] = half.main[[4, 5]]
    swapped = model.Converter(model.Parameters.ideal(), halves=front.halves)
    codes = sine_codes(swapped, model.Controller(), cycles, -0.5)
    _, sfdr, _ = spectrum.measure(codes, cycles, model.CODES)
    assert sfdr < 60


def test_planted_residual_leaves_a_sixteenth_at_the_major_carry():
    print("calibrating exact units with 0 and 4 LSB of MSB residual planted")
    x = np.array([0.5, -0.5, 100.5, -100.5, 300.5, -300.5, 400.5, -400.5])
    shortfall = {}
    for planted in (0.0, 4.0):
        front = model.Converter(model.Parameters.ideal(),
                                deviations.with_msb_residual(zero_sum_msb_set(0.0), planted))
        controller = model.Controller().calibrate(front)
        codes = controller.convert(front, *pins(x))
        fine = linearity.fine_codes(codes, codes % 2, controller.residue / (front.attenuation() * model.LSB_V))
        shortfall[planted] = 1.0 - (fine[0] - fine[1])
    # The excess raises the array total that the lower group is scaled to, so about 4/16 LSB a half
    # stays at the mid-scale carry after calibration
    assert abs(shortfall[0.0]) < 0.07
    assert shortfall[4.0] == pytest.approx(2 * 4.0 / 16, abs=0.1)


def test_missing_or_garbled_deviations_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.Converter(model.Parameters.nominal(), deviations.read(tmp_path / "absent.spice"))
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".param dev_p_8_0 = 1e-3\n.param dev_p_8_1 = banana\n")
    with pytest.raises(ValueError):
        model.Converter(model.Parameters.nominal(), deviations.read(garbled))
    partial = deviations.generate(1)
    del partial["n"]["3_5"]
    with pytest.raises(ValueError):
        model.Converter(model.Parameters.nominal(), partial)


def test_spectrum_of_a_known_record():
    print("measuring a sine with a known harmonic and known noise")
    samples, cycles = 4096, 1001
    n = np.arange(samples)
    sine = 400.0 * np.sin(2 * np.pi * cycles * n / samples)
    harmonic = 4.0 * np.sin(2 * np.pi * 3 * cycles * n / samples)
    sndr, sfdr, dbfs = spectrum.measure(512 + sine + harmonic, cycles, 1024)
    assert sfdr == pytest.approx(40.0, abs=1e-6)
    assert sndr == pytest.approx(40.0, abs=1e-6)
    assert dbfs[cycles] == pytest.approx(20 * np.log10(400 / 512), abs=1e-6)
    noise = np.random.default_rng(3).normal(0.0, 2.0, samples)
    sndr, _, _ = spectrum.measure(512 + sine + noise, cycles, 1024)
    assert sndr == pytest.approx(10 * np.log10(400.0 ** 2 / 2 / 4.0), abs=0.2)


def test_spectrum_refuses_bad_records():
    with pytest.raises(ValueError):
        spectrum.measure([1.0, 2.0, 3.0], 1, 1024)
    with pytest.raises(ValueError):
        spectrum.measure(np.full(64, np.nan), 3, 1024)
    with pytest.raises(ValueError):
        spectrum.measure(np.ones(64), 3, 1024)


def test_coherent_cycles_are_odd_and_coprime():
    assert spectrum.coherent_cycles(4096, 0.49 * 4096) == 2007
    # 495 shares the factor 5 with 1000, and of 493 and 497 the higher is taken
    assert spectrum.coherent_cycles(1000, 495) == 497


def test_records_read_values_and_refuse_garbled_tables(tmp_path):
    from heacal import records

    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\nsndr,tt vdd=1.3,58.1,dB,schematic\n"
                    "sfdr,tt vdd=1.3,75,dB,schematic\nsndr,slow,57.5,dB,schematic\n")
    assert records.read_values(good, "sndr") == [("tt", "1.3", 58.1), ("slow", None, 57.5)]
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value\nsndr,tt vdd=1.3,\n")
    with pytest.raises(ValueError):
        records.read_values(garbled, "sndr")
    with pytest.raises(ValueError):
        records.read_values(good, "thd")
    with pytest.raises(FileNotFoundError):
        records.read_values(tmp_path / "absent.csv", "sndr")


def load_bench():
    import importlib.util

    path = ROOT / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_top_parasitic_fit_recovers_a_known_value():
    print("fitting the top-plate parasitic to the attenuation it gives")
    parameters = model.Parameters.nominal().replace(top_parasitic_f=31e-15)
    k = model.Converter(parameters).attenuation()
    halves = model.halves_from_deviations(parameters.replace(top_parasitic_f=0.0), None)
    assert model.fit_top_parasitic(parameters, halves, k) == pytest.approx(31e-15, rel=1e-6)
    with pytest.raises(ValueError):
        model.fit_top_parasitic(parameters, halves, 1.2)


def test_bench_refuses_a_garbled_noise_table(tmp_path):
    bench = load_bench()
    table = tmp_path / "onoise.txt"
    table.write_text("1e3 2e-8\n1e4 2e-8 7\n")
    with pytest.raises(RuntimeError):
        bench.read_two_columns(table)


def test_supply_record_keeps_failed_runs(tmp_path):
    from heacal import records

    runs = tmp_path / "spec" / "model"
    (runs / "tt_vdd_1.3").mkdir(parents=True)
    (runs / "tt_vdd_1.3" / "command.log").write_text("simulating array\nsndr_db = 58.250\n")
    (runs / "fast_vdd_1.5").mkdir()
    (runs / "fast_vdd_1.5" / "command.log").write_text("model: ramp: the operating point needed stepping\n")
    output = tmp_path / "supply.csv"
    with pytest.raises(ValueError):
        records.supply(output, tmp_path)
    assert output.read_text().splitlines() == ["corner,vdd_v,sndr_db,status", "fast,1.5,,failed",
                                               "tt,1.3,58.250,ran"]
    with pytest.raises(ValueError):
        records.supply(output, tmp_path / "absent")


def test_a_deviation_set_replaces_the_deviation_capacitors():
    parameters = model.Parameters.nominal()
    table = {f"c.xdut.xdev{half}.c{group}": 1.0 for half in "pn" for group, _ in deviations.GROUPS}
    table.update({f"c.xdut.xdev{half}.cgt": 1.0 for half in "pn"})
    table["c.xdut.xcdacp.x1.c1"] = 9e-15
    devs = {half: dict.fromkeys(deviations.unit_names(), 0.0) for half in "pn"}
    for k in range(16):
        devs["n"][f"8_{k}"] = 0.01
    devs["p"]["gt"] = -0.02
    seeded = model.with_deviations(parameters, table, devs)
    assert seeded["c.xdut.xdevn.c8"] == pytest.approx(16 * 0.01 * parameters.unit_f)
    assert seeded["c.xdut.xdevp.c8"] == 0.0
    assert seeded["c.xdut.xdevp.cgt"] == pytest.approx(-0.02 * parameters.trim_f)
    assert seeded["c.xdut.xcdacp.x1.c1"] == 9e-15 and table["c.xdut.xdevn.c8"] == 1.0
    del table["c.xdut.xdevn.c3"]
    with pytest.raises(ValueError):
        model.with_deviations(parameters, table, devs)
