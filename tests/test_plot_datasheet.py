import importlib.util
from pathlib import Path

import matplotlib  # noqa: F401  (a missing plot library fails the tests)
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "tools" / "plot_datasheet.py")
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)

LOADS = (0.004, 0.015)
# figures of a model bench run at tt, 3 mA band
MODEL = {"ron_p_ohm": 3.56, "ron_n_ohm": 3.05, "hysteresis_mv": 67.2, "r_m_ohm": 993.6,
         "replica_ratio_x1000": 49.9, "igamma_model_ma": 2.06, "cmp_delay_rise_ns": 16.3,
         "cmp_delay_fall_ns": 15.7, "drv_delay_on_ns": 5.8, "drv_delay_off_ns": 2.4}


def write(path, **columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<18}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def regulation_runs(out):
    t = np.linspace(0, 32e-6, 300)
    iload = np.interp(t, [0, 8e-6, 28e-6, 32e-6], [0, 0, 15e-3, 15e-3])
    for vdd in (1.6, 1.8):
        vout = 1.1 - 0.5 * iload + 2e-3 * np.sin(2e6 * np.pi * t) + 0.01 * (vdd - 1.7)
        write(out / "spec" / "regulation" / f"tt_vdd_{vdd}" / "regulation.dat",
              time=t, vout=vout, iload=iload)


def step_run(out):
    t = np.linspace(0, 23e-6, 400)
    iload = np.interp(t, [0, 10e-6, 10.1e-6, 18e-6, 18.1e-6, 23e-6], [0, 0, 15e-3, 15e-3, 0, 0])
    il = np.interp(t, [0, 10e-6, 13e-6, 18e-6, 19e-6, 23e-6], [0, 0, 13e-3, 13e-3, 0, 0])
    vout = 1.1 - 0.4 * (iload - il) * np.exp(-((t % 8e-6) / 2e-6))
    write(out / "spec" / "step" / "tt" / "step.dat", time=t, vout=vout, il=il, iload=iload)


def loop_runs(out):
    frequency = np.logspace(3, 9, 241)
    for iload in ("0.0", "0.015"):
        db = 60 - 20 * np.log10(frequency / 1e3) - 10 * np.log10(1 + (frequency / 5e6) ** 2)
        phase = -90 - np.degrees(np.arctan(frequency / 5e6))
        write(out / "spec" / "loop" / f"tt_iload_{iload}" / "loop.dat",
              frequency=frequency, outer_db=db, outer_ph=phase, x_db=db, x_ph=phase)


def comparator_runs(out):
    t = np.linspace(0, 12.4e-6, 400)
    inp = np.interp(t, [0, 0.2e-6, 5.2e-6, 10.2e-6, 10.4e-6, 11e-6, 12.4e-6],
                    [0, 0, 0.25, 0, 0, 0.21, 0])
    inn = np.full_like(t, 0.1)
    for band, hysteresis in (("0.0", 0.067), ("1.0", 0.018)):
        cmp, state = [], 0.0
        for difference in inp - inn:
            if difference > hysteresis:
                state = 1.7
            elif difference < -hysteresis:
                state = 0.0
            cmp.append(state)
        write(out / "spec" / "comparator" / f"tt_range_{band}" / "comparator.dat",
              time=t, inp=inp, inn=inn, cmp=np.array(cmp), vin=np.full_like(t, 1.7))


def steady_file(path, iload, switching=True):
    t = np.linspace(0, 10e-6, 400)
    phase = (t * 1e6) % 1
    if switching:
        lx = np.where(phase < 0.7, 1.7, 0.0)
        il = iload - 2e-3 + 1e-3 * np.where(phase < 0.7, phase / 0.7, (1 - phase) / 0.3)
    else:
        lx = np.full_like(t, 1.1)
        il = np.zeros_like(t)
    vout = 1.1 + 5e-3 * np.sin(2e6 * np.pi * t)
    write(path, time=t, vout=vout, lx=lx, il=il, vin=np.full_like(t, 1.7),
          ivin=np.full_like(t, 1e-3 + 2e-3), pvin=np.full_like(t, 1.7),
          ipvin=np.where(lx > 1, il, 0.0))


def steady_runs(out, supplies, bands, idle=()):
    for vdd in supplies:
        for band in bands:
            for iload in LOADS:
                folder = out / "spec" / "steady" / f"tt_iload_{iload}_range_{band}.0_vdd_{vdd}"
                steady_file(folder / "steady.dat", iload, switching=(iload, band) not in idle)


def model_runs(out):
    for band, hysteresis in ((0, 67.2), (1, 18.4)):
        folder = out / "spec" / "model" / f"tt_range_{band}"
        folder.mkdir(parents=True)
        values = MODEL | {"hysteresis_mv": hysteresis}
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def run(*argv):
    return plot_datasheet.main([str(word) for word in argv])


def loads():
    return ",".join(str(load) for load in LOADS)


def test_regulation_writes_png(tmp_path):
    regulation_runs(tmp_path)
    png = tmp_path / "regulation.png"
    assert run("regulation", tmp_path, png) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("figure, make, extra", [
    ("step", step_run, ()),
    ("loop", loop_runs, ("--loads", "0,0.015")),
    ("comparator", comparator_runs, ()),
])
def test_figure_writes_png(tmp_path, figure, make, extra):
    make(tmp_path)
    png = tmp_path / f"{figure}.png"
    assert run(figure, tmp_path, png, *extra) == 0
    assert png.stat().st_size > 0


def test_efficiency_writes_png(tmp_path):
    steady_runs(tmp_path, (1.6, 1.8), (0,))
    png = tmp_path / "efficiency.png"
    assert run("efficiency", tmp_path, png, "--loads", loads(), "--vdd", "1.6,1.8") == 0
    assert png.stat().st_size > 0


def test_fsw_leaves_out_a_load_that_does_not_switch(tmp_path, capsys):
    steady_runs(tmp_path / "fsw", (1.7,), (0, 1), idle=[(0.004, 0)])
    model_runs(tmp_path / "model")
    png = tmp_path / "fsw.png"
    assert run("fsw", tmp_path / "fsw", tmp_path / "model", png, "--loads", loads()) == 0
    assert png.stat().st_size > 0
    assert "4 mA, 3 mA band left out" in capsys.readouterr().err


def test_model_frequency_starts_above_the_band():
    kept, frequency = plot_datasheet.model_frequency(MODEL, 1.7, np.arange(1e-3, 15.1e-3, 0.5e-3))
    assert kept[0] > MODEL["igamma_model_ma"] * 1e-3
    assert np.all(frequency > 0)


def test_missing_file_fails(tmp_path, capsys):
    regulation_runs(tmp_path)
    (tmp_path / "spec" / "regulation" / "tt_vdd_1.8" / "regulation.dat").unlink()
    png = tmp_path / "regulation.png"
    assert run("regulation", tmp_path, png) == 1
    assert "no such file" in capsys.readouterr().err
    assert not png.exists()


def test_missing_run_fails(tmp_path, capsys):
    steady_runs(tmp_path, (1.6,), (0,))
    assert run("efficiency", tmp_path, tmp_path / "efficiency.png", "--loads", loads()) == 1
    assert "no steady run at tt with iload=0.004 vdd=1.8 range=0" in capsys.readouterr().err


def test_truncated_file_fails(tmp_path, capsys):
    step_run(tmp_path)
    path = tmp_path / "spec" / "step" / "tt" / "step.dat"
    path.write_text(path.read_text()[:-30])
    assert run("step", tmp_path, tmp_path / "step.png") == 1
    assert "truncated row" in capsys.readouterr().err


def test_failed_run_fails(tmp_path, capsys):
    comparator_runs(tmp_path)
    log = tmp_path / "spec" / "comparator" / "tt_range_1.0" / "run.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 5e-06\ntran simulation(s) aborted\n")
    assert run("comparator", tmp_path, tmp_path / "comparator.png") == 1
    assert "the run failed" in capsys.readouterr().err


def test_failed_model_bench_fails(tmp_path, capsys):
    steady_runs(tmp_path / "fsw", (1.7,), (0, 1))
    model_runs(tmp_path / "model")
    (tmp_path / "model" / "spec" / "model" / "tt_range_1" / "command.log").write_text(
        "model bench: ngspice failed\n")
    assert run("fsw", tmp_path / "fsw", tmp_path / "model", tmp_path / "fsw.png", "--loads", loads()) == 1
    assert "missing ron_p_ohm" in capsys.readouterr().err


def test_conditions_of_a_folder_name():
    assert plot_datasheet.conditions("tt") == {}
    assert plot_datasheet.conditions("tt_iload_0.004_range_0.0_vdd_1.6") == {
        "iload": 0.004, "range": 0.0, "vdd": 1.6}
    assert plot_datasheet.conditions("tt_ramp_us_2") == {"ramp_us": 2.0}
    assert plot_datasheet.conditions("slow_cold_vdd_1.6") is None
