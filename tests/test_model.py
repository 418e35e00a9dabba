"""The behavioural model: its equations against hand-worked operating points,
its extractors on synthetic files, and the helpers that run its decks."""

import math

import numpy as np
import pytest

from model import equations
from model.equations import Buck, ModelError, OuterLoop, Sense
from model.extract import (TabulatedImpedance, fit_error, noise_density, output_admittance,
                           output_capacitance)
from model.spice import SimulationError, figures, mismatch_header, prepare


def buck(**changes):
    # the architecture's operating point, section "Operation": 1.7 V in,
    # 1.1 V out, 15 mA, 130 uH with 13.6 ohm; 4 ohm switches; +-75 mV of
    # hysteresis on 1 kohm at 1:20 is a 3 mA band; I_gamma 2 mA, no delay
    values = dict(vin=1.7, vout=1.1, iload=15e-3, inductance=130e-6, r_inductor=13.6,
                  ron_p=4.0, ron_n=4.0, hysteresis=0.075, r_m=1000.0, replica=0.05,
                  igamma=2e-3, delay_up=0.0, delay_down=0.0)
    values.update(changes)
    return Buck(**values)


def test_switching_of_a_hand_worked_point():
    # I_L = 13 mA; I_L (R_L + R_on) = 0.013 * 17.6 = 0.2288 V
    # T_on = 130u * 3m / (1.7 - 1.1 - 0.2288) = 0.39 u / 0.3712 = 1.05065 us
    # T_off = 0.39 u / (1.1 + 0.2288) = 0.293498 us; f = 1 / 1.344148 us = 0.743969 MHz
    point = equations.switching(buck())
    assert point.inductor_mean == pytest.approx(13e-3)
    assert point.band == pytest.approx(3e-3)
    assert point.t_on == pytest.approx(1.05065e-6, rel=1e-4)
    assert point.t_off == pytest.approx(0.293498e-6, rel=1e-4)
    assert point.fsw == pytest.approx(0.743969e6, rel=1e-4)


def test_one_milliampere_band_is_three_times_faster():
    # +-25 mV gives the 1 mA band, a third of the period
    wide = equations.switching(buck())
    narrow = equations.switching(buck(hysteresis=0.025))
    assert narrow.fsw == pytest.approx(3 * wide.fsw, rel=1e-9)


def test_delays_widen_the_band_as_the_architecture_states():
    # 20 ns each way widens the band by 20n * (S_off + S_on), about 0.26 mA,
    # so +-68 mV switches about the 3 mA band (section "Operation")
    point = equations.switching(buck(hysteresis=0.068, delay_up=20e-9, delay_down=20e-9))
    assert point.band == pytest.approx(2.72e-3 + 20e-9 * (point.slope_on + point.slope_off))
    assert point.band == pytest.approx(3e-3, rel=0.02)


@pytest.mark.parametrize("up, down", [(40e-9, 0.0), (0.0, 40e-9)])
def test_each_delay_takes_the_slope_that_follows_its_edge(up, down):
    # after the upper trip the inductor keeps falling (S_off, about 10 mA/us),
    # after the lower trip it keeps rising (S_on, about 3 mA/us); a swapped
    # edge would give the other slope
    point = equations.switching(buck(delay_up=up, delay_down=down))
    slope = point.slope_off if up else point.slope_on
    assert point.band == pytest.approx(3e-3 + 40e-9 * slope, rel=1e-9)
    assert point.slope_off > 3 * point.slope_on


def test_unequal_delays_in_both_orders_differ():
    one = equations.switching(buck(delay_up=30e-9, delay_down=10e-9))
    other = equations.switching(buck(delay_up=10e-9, delay_down=30e-9))
    assert one.band - other.band == pytest.approx(20e-9 * (one.slope_off - one.slope_on),
                                                  rel=1e-2)
    assert one.fsw < other.fsw


def test_on_resistance_of_each_switch_acts_on_its_own_slope():
    base = equations.switching(buck())
    high_p = equations.switching(buck(ron_p=8.0))
    high_n = equations.switching(buck(ron_n=8.0))
    assert high_p.slope_on < base.slope_on and high_p.slope_off == base.slope_off
    assert high_n.slope_off > base.slope_off and high_n.slope_on == base.slope_on


@pytest.mark.parametrize("changes, message", [
    (dict(vin=1.1), "not above vout"),
    (dict(iload=1e-3), "does not switch"),
    (dict(ron_p=40.0), "cannot charge"),
    (dict(hysteresis=0.0), "must be positive"),
    (dict(delay_up=-1e-9), "zero or positive"),
    (dict(igamma=math.nan), "not finite"),
])
def test_switching_refuses_impossible_points(changes, message):
    with pytest.raises(ModelError, match=message):
        equations.switching(buck(**changes))


def test_ripple_of_a_fast_damped_loop_is_the_slope_step():
    # w_n = sqrt(K/C) far above the switching frequency and zeta = 2: the
    # output settles within each half-period to (S_on + S_off)/K
    point = equations.switching(buck())
    k = 1e7
    capacitance = 100e-12
    g0 = 2 * 2 * math.sqrt(k * capacitance)
    loop = OuterLoop(g0=g0, k=k, capacitance=capacitance)
    peak, t, v = equations.ripple(point, loop.impedance)
    first_order = equations.ripple_slow_loop(point, loop)
    assert first_order == pytest.approx((point.slope_on + point.slope_off) / k)
    assert peak == pytest.approx(first_order, rel=0.05)
    assert len(t) == len(v)


def test_ripple_doubles_when_k_halves():
    point = equations.switching(buck())
    capacitance = 100e-12

    def loop(k):
        return OuterLoop(g0=4 * math.sqrt(k * capacitance), k=k, capacitance=capacitance)

    assert (equations.ripple(point, loop(5e6).impedance)[0]
            == pytest.approx(2 * equations.ripple(point, loop(1e7).impedance)[0], rel=0.05))


def test_ripple_of_an_underdamped_loop_overshoots():
    point = equations.switching(buck())
    capacitance = 100e-12
    k = 1e6
    damped = OuterLoop(g0=2 * math.sqrt(k * capacitance), k=k, capacitance=capacitance)
    ringing = OuterLoop(g0=0.2 * math.sqrt(k * capacitance), k=k, capacitance=capacitance)
    assert equations.ripple(point, ringing.impedance)[0] > 1.3 * equations.ripple(
        point, damped.impedance)[0]


def test_ripple_refuses_a_non_finite_impedance():
    point = equations.switching(buck())
    with pytest.raises(ModelError, match="not finite"):
        equations.ripple(point, lambda omega: np.full(len(omega), np.nan))


def test_outer_loop_damping_and_natural_frequency():
    # the architecture's K = 3.5e6 S/s and G_0 = 19 mS on 100 pF: zeta 0.51
    loop = OuterLoop(g0=19e-3, k=3.5e6, capacitance=100e-12)
    assert loop.damping == pytest.approx(0.5078, rel=1e-3)
    assert loop.natural_frequency == pytest.approx(math.sqrt(3.5e16))


def sense(**changes):
    values = dict(r_m=1000.0, replica=0.05, subtraction=5e-6, idle=65e-6, vrefc=0.1, offset=0.0)
    values.update(changes)
    return Sense(**values)


def test_igamma_of_a_hand_worked_sense_path():
    # ((0.1 V / 1 kohm) + 5 uA) / 0.05 - 65 uA = 2.1 mA - 65 uA = 2.035 mA
    assert equations.igamma(sense()) == pytest.approx(2.035e-3)
    # 1 mV of offset is 1 uA of sense current, 20 uA of linear current
    assert equations.igamma(sense(offset=1e-3)) - equations.igamma(sense()) == pytest.approx(20e-6)


def test_igamma_sigma_terms():
    # offset: 1 mV / (1 kohm * 0.05) = 20 uA; replica: (2.035 + 0.065) mA * 1 % = 21 uA
    total, offset, replica = equations.igamma_sigma(sense(), 1e-3, 0.01)
    assert offset == pytest.approx(20e-6)
    assert replica == pytest.approx(21e-6)
    assert total == pytest.approx(math.hypot(20e-6, 21e-6))


def test_noise_of_a_white_density():
    frequency = np.logspace(1, 7, 121)
    density = np.full(frequency.shape, 100e-9)
    rms = equations.noise_rms(frequency, density, 10.0, 1e6)
    assert rms == pytest.approx(100e-9 * math.sqrt(1e6 - 10), rel=1e-3)


def test_noise_band_outside_the_sweep_fails():
    frequency = np.logspace(1, 7, 121)
    with pytest.raises(ModelError, match="outside the sweep"):
        equations.noise_rms(frequency, np.ones(121) * 1e-7, 1.0, 1e6)


def write_ac(path, loop, frequency, rows=None):
    z = loop.impedance(2 * math.pi * frequency)
    lines = ["frequency zr zi"] + [f"{f:.9e} {v.real:.9e} {v.imag:.9e}"
                                   for f, v in zip(frequency, z)]
    if rows is not None:
        lines = lines[:rows]
    path.write_text("\n".join(lines) + "\n")


def test_admittance_fit_recovers_g0_k_and_c(tmp_path):
    loop = OuterLoop(g0=15e-3, k=8e5, capacitance=101e-12)
    path = tmp_path / "linear_ac.dat"
    write_ac(path, loop, np.logspace(4, 9, 101))
    capacitance = output_capacitance(path, 300e6, 1e9)
    assert capacitance == pytest.approx(101e-12, rel=0.01)
    fitted = output_admittance(path, 1e6, 5e6, capacitance)
    assert fitted.k == pytest.approx(8e5, rel=0.01)
    assert fitted.g0 == pytest.approx(15e-3, rel=0.01)
    assert fit_error(path, fitted, 1e6, 5e6) < 0.01


def test_admittance_fit_needs_points_in_its_band(tmp_path):
    path = tmp_path / "linear_ac.dat"
    write_ac(path, OuterLoop(g0=0.0, k=8e5, capacitance=1e-10), np.logspace(4, 6, 21))
    with pytest.raises(ModelError, match="at least 5 needed"):
        output_capacitance(path, 300e6, 1e9)


def test_truncated_ac_file_fails(tmp_path):
    path = tmp_path / "linear_ac.dat"
    write_ac(path, OuterLoop(g0=0.0, k=8e5, capacitance=1e-10), np.logspace(4, 9, 101))
    text = path.read_text().splitlines()
    text[-1] = text[-1].split()[0]
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(ModelError, match="truncated"):
        TabulatedImpedance(path)


def test_tabulated_impedance_interpolates_and_falls_above_the_sweep(tmp_path):
    loop = OuterLoop(g0=15e-3, k=8e5, capacitance=1e-10)
    path = tmp_path / "linear_ac.dat"
    frequency = np.logspace(4, 9, 101)
    write_ac(path, loop, frequency)
    table = TabulatedImpedance(path)
    omega = 2 * math.pi * frequency[[10, 50, 90]]
    assert np.allclose(table(omega), loop.impedance(omega), rtol=1e-6)
    top = table(np.array([2 * math.pi * 1e9]))[0]
    assert table(np.array([2 * math.pi * 2e9]))[0] == pytest.approx(top / 2)
    with pytest.raises(ModelError, match="under the sweep"):
        table(np.array([2 * math.pi * 1e3]))


def test_ripple_through_a_table_matches_the_loop_it_came_from(tmp_path):
    loop = OuterLoop(g0=10e-3, k=8e5, capacitance=1e-10)
    path = tmp_path / "linear_ac.dat"
    write_ac(path, loop, np.logspace(4, 9, 201))
    point = equations.switching(buck())
    assert (equations.ripple(point, TabulatedImpedance(path))[0]
            == pytest.approx(equations.ripple(point, loop.impedance)[0], rel=0.02))


def test_noise_file_without_its_vector_fails(tmp_path):
    path = tmp_path / "linear_noise.dat"
    path.write_text("frequency other\n" + "".join(f"{f} 1e-7\n" for f in range(10, 30)))
    with pytest.raises(ModelError, match="onoise_spectrum"):
        noise_density(path)


def test_figures_reads_names_and_refuses_missing_or_conflicting():
    text = "noise\ndelay_on_ns = 5.8\nron_p_ohm = 3.5e+00\nron_p_ohm = 3.5\nother = x\n"
    assert figures(text, ["delay_on_ns", "ron_p_ohm"], "driver") == {
        "delay_on_ns": 5.8, "ron_p_ohm": 3.5}
    with pytest.raises(SimulationError, match="not printed"):
        figures(text, ["delay_off_ns"], "driver")
    with pytest.raises(SimulationError, match="printed twice"):
        figures(text + "ron_p_ohm = 4\n", ["ron_p_ohm"], "driver")


def test_prepare_swaps_models_and_leaf_cells_and_sets_parameters(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.param vdd=1.7 range=0 iload=15m\n"
                    ".lib cornerMOShv.lib mos_tt\n.include circuits/jeslar_amp.sp\n"
                    ".include circuits/jeslar.sp\n.include benches/board.sp\nx1 a b c\n.end\n")
    path = prepare(deck, tmp_path, "run", {"vdd": 1.6, "range": 1}, tmp_path / "h.sp",
                   tmp_path / "n.sp", "/root")
    lines = path.read_text().splitlines()
    assert lines[0] == "title line"
    assert lines[1] == f'.include "{tmp_path / "h.sp"}"'
    assert lines[2] == f'.include "{tmp_path / "n.sp"}"'
    assert ".param vdd=1.6 range=1 iload=15m" in lines
    assert '.include "/root/circuits/jeslar.sp"' in lines
    assert '.include "/root/benches/board.sp"' in lines
    assert not any("jeslar_amp" in line or line.startswith(".lib") for line in lines)


def test_prepare_refuses_a_parameter_the_deck_lacks(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vdd=1.7\n.end\n")
    with pytest.raises(SimulationError, match="slope_up"):
        prepare(deck, tmp_path, "run", {"vdd": 1.6, "slope_up": 1e6}, "h", "n", "/root")


HEADER = """* tt range=0
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1
.temp -40
"""


def test_mismatch_header_swaps_each_corner_section_and_seeds():
    text = mismatch_header(HEADER, 13)
    assert ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch" in text
    assert ".lib /kit/models/cornerRES.lib res_wcs_mismatch" in text
    assert ".lib /kit/models/cornerCAP.lib cap_wcs_mismatch" in text
    assert ".lib /kit/models/cornerDIO.lib dio_ss" in text.splitlines()
    assert ".option seed=13" in text and ".option seed=1\n" not in text
    assert ".temp -40" in text


def test_mismatch_header_without_kit_sections_fails():
    with pytest.raises(SimulationError, match="mismatch section"):
        mismatch_header(".temp 27\n", 3)


# the bench, with each simulation replaced by files of known figures

from pathlib import Path  # noqa: E402

import model.bench as bench  # noqa: E402

CASES = Path(__file__).parent / "cases"
DRIVER = "delay_on_ns = 6\ndelay_off_ns = 2\nron_p_ohm = 4\nron_n_ohm = 3\n"
# 2 mA in mp, 1:20 in its replica, 0.1 V on 1 kohm, 5 uA subtracted, sinks
# of 30 and 20 uA and the 10 uA string: 60 uA of idle
OPERATING_POINT = {"i_mp": 2e-3, "i_mr": 1e-4, "i_ma": 3e-5, "i_mar": 1.5e-6, "i_sub": 5e-6,
                   "i_sense": 1e-4, "i_mn": 30e-6, "i_mb": 20e-6, "v_out": 1.1,
                   "v_sense": 0.1, "v_refc": 0.1}
LOOP = OuterLoop(g0=10e-3, k=8e5, capacitance=100e-12)


def fake_deck(self, deck, name, params, timeout):
    folder = Path(self.folder)
    self.calls.append((deck, dict(params)))
    if deck.endswith("driver.sp"):
        return DRIVER
    if deck.endswith("linear.sp"):
        (folder / "linear_op.txt").write_text(
            "".join(f"{key} = {value:.6e}\n" for key, value in OPERATING_POINT.items()))
        write_ac(folder / "linear_ac.dat", LOOP, np.logspace(4, 9, 101))
        (folder / "linear_noise.dat").write_text(
            "frequency onoise_spectrum\n"
            + "".join(f"{f:.6e} 1e-7\n" for f in np.logspace(1, 8, 71)))
        return ""
    if deck.endswith("comparator.sp"):
        (folder / "comparator.dat").write_text((CASES / "comparator.dat").read_text())
        return ""
    if deck.endswith("steady.sp"):
        (folder / "steady.dat").write_text((CASES / "steady.dat").read_text())
        return ""
    raise AssertionError(deck)


@pytest.fixture
def fake(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(bench.Runner, "deck", fake_deck)
    monkeypatch.setattr(bench.Runner, "calls", calls, raising=False)
    # the comparator case's triangle ends at 25 us
    monkeypatch.setattr(bench, "COMPARATOR_SPLIT", 25e-6)
    header = tmp_path / "header.sp"
    header.write_text(HEADER)
    return bench.Runner(tmp_path, header, tmp_path / "cells.spice", "/root"), calls


def test_bench_wires_each_block_figure_into_the_model(fake):
    runner, calls = fake
    out = bench.evaluate(runner, 1.7, 1, "fast_hot")
    # the comparator case: hysteresis 66 mV, offset 4 mV, delays 15 ns
    # rising and 9 ns falling; the driver 6 ns on and 2 ns off
    sense = Sense(r_m=1000.0, replica=0.05, subtraction=5e-6, idle=60e-6, vrefc=0.1,
                  offset=4e-3)
    igamma = equations.igamma(sense)
    assert igamma == pytest.approx(2.12e-3)
    expected = equations.switching(Buck(
        vin=1.7 - 0.3 * (15e-3 - igamma), vout=1.1, iload=15e-3, inductance=130e-6,
        r_inductor=13.6, ron_p=4.0, ron_n=3.0, hysteresis=0.066, r_m=1000.0, replica=0.05,
        igamma=igamma, delay_up=21e-9, delay_down=11e-9))
    assert out["igamma_model_ma"] == pytest.approx(2.12, rel=1e-6)
    assert out["fsw_model_mhz"] == pytest.approx(expected.fsw / 1e6, rel=1e-6)
    # the steady case switches at 1 MHz
    assert out["fsw_transistor_mhz"] == pytest.approx(1.0, rel=1e-5)
    assert out["fsw_error_pct"] == pytest.approx(100 * abs(expected.fsw / 1e6 - 1.0), rel=1e-5)
    assert out["k_ms_per_us"] == pytest.approx(800, rel=0.01)
    assert out["noise_uv_rms"] == pytest.approx(0.1 * math.sqrt(10e6 - 10), rel=1e-3)
    # no spread outside tt and the 3 mA band; the comparator ran at the
    # operating slopes, the faster one up
    assert "igamma_sigma_ua" not in out
    comparator = [params for deck, params in calls if deck.endswith("comparator.sp")]
    assert len(comparator) == 1
    assert float(comparator[0]["slope_up"]) > 3 * float(comparator[0]["slope_down"])
    assert comparator[0]["range"] == 1
    steady = [params for deck, params in calls if deck.endswith("steady.sp")]
    assert steady == [{"vdd": 1.7, "range": 1, "iload": "15m"}]


def test_bench_spread_at_tt_in_the_3_ma_band(fake):
    runner, calls = fake
    out = bench.evaluate(runner, 1.7, 0, "tt")
    assert out["igamma_sigma_ua"] == pytest.approx(0.0, abs=1e-9)
    samples = [params for deck, params in calls if deck.endswith("linear.sp")]
    assert len(samples) == 1 + len(bench.SPREAD_SEEDS)
    assert all(params["full"] == 0 for params in samples[1:])
    seeds = sorted(int(path.read_text().split(".option seed=")[1].split()[0])
                   for path in Path(runner.folder).glob("spread_*/header.sp"))
    assert seeds == sorted(bench.SPREAD_SEEDS.values())


def test_bench_fails_on_a_truncated_transistor_run(fake, monkeypatch):
    runner, _ = fake

    def truncated(self, deck, name, params, timeout):
        text = fake_deck(self, deck, name, params, timeout)
        if deck.endswith("steady.sp"):
            (Path(self.folder) / "steady.dat").write_text(
                (CASES / "steady_truncated.dat").read_text())
        return text

    monkeypatch.setattr(bench.Runner, "deck", truncated)
    with pytest.raises(bench.MeasureError, match="truncated"):
        bench.evaluate(runner, 1.7, 1, "fast_hot")


def test_bench_exits_non_zero_when_a_simulation_fails(monkeypatch, tmp_path, capsys):
    def failing(self, deck, name, params, timeout):
        raise SimulationError(f"{name}.sp: ngspice exited with 1")

    monkeypatch.setattr(bench.Runner, "deck", failing)
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h",
                        "SIGNOFF_NETLIST": "n", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.7",
                        "SIGNOFF_RANGE": "0"}.items():
        monkeypatch.setenv(name, value)
    assert bench.main([]) == 1
    assert "driver.sp: ngspice exited with 1" in capsys.readouterr().err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_fails_when_the_transistors_never_switch(fake, monkeypatch):
    runner, _ = fake

    def idle(self, deck, name, params, timeout):
        text = fake_deck(self, deck, name, params, timeout)
        if deck.endswith("steady.sp"):
            # lx held at vout: no switching edge, so no period to measure
            path = Path(self.folder) / "steady.dat"
            lines = path.read_text().splitlines()
            names = lines[0].split()
            column = names.index("lx")
            rows = []
            for line in lines[1:]:
                fields = line.split()
                fields[column] = "1.1"
                rows.append(" ".join(fields))
            path.write_text("\n".join([lines[0]] + rows) + "\n")
        return text

    monkeypatch.setattr(bench.Runner, "deck", idle)
    with pytest.raises(bench.MeasureError):
        bench.evaluate(runner, 1.7, 1, "fast_hot")
