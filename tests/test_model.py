import json
import math

import numpy as np
import pytest

from model import sika


def test_single_pole_settles_in_ln_1000_time_constants():
    tau = 50e-9
    assert sika.single_pole_settle(tau, 1e-3) == pytest.approx(tau * math.log(1000.0))
    # the loop model with a far second pole and no slew limit is one pole at 1 / k
    t = np.arange(0.0, 1e-6, 0.2e-9)
    y = sika.respond(t, 0.0, np.ones_like(t), (1 / tau, 1e9, 1e9, 1e12), 1e12, 0.0)
    assert sika.settle_after(t, y, 1.0, 1e-3, 0.0) == pytest.approx(tau * math.log(1000.0), rel=0.02)


def test_slew_limit_sets_a_large_step():
    t = np.arange(0.0, 2e-6, 0.5e-9)
    sr = sika.slew_rate(16e-6, 1.2e-12)
    assert sr == pytest.approx(16e-6 / 2.4e-12)
    y = sika.respond(t, 0.9, np.full_like(t, 0.2), (2 * math.pi * 10e6, 1e9, 1e9, 1e12), sr, 0.1e-6)
    # halfway at 0.35 V / SR after the start; the linear tail is far shorter
    half = t[np.argmax(y < 0.55)] - 0.1e-6
    assert half == pytest.approx(0.35 / sr, rel=0.05)


def test_opposite_codes_give_opposite_steps():
    s = 280e-6
    for c in (1, 5, 15):
        up = sika.vos(c, 1e-3, s) - 1e-3
        down = sika.vos(-c, 1e-3, s) - 1e-3
        assert up == pytest.approx(c * s)
        assert down == pytest.approx(-c * s)


def test_bit_errors_move_only_their_bits():
    e = (0.0, 0.0, 0.1, 0.0)
    assert sika.vos(4, 0.0, 1.0, e) == pytest.approx(4.4)
    assert sika.vos(3, 0.0, 1.0, e) == pytest.approx(3.0)
    assert sika.vos(-7, 0.0, 1.0, e) == pytest.approx(-7.4)
    with pytest.raises(sika.ModelError):
        sika.vos(16, 0.0, 1.0)


def test_bit_sigma_falls_with_the_square_root_of_the_units():
    assert sika.bit_sigma(0.02) == pytest.approx([0.02, 0.02 / math.sqrt(2), 0.01, 0.02 / math.sqrt(8)])


def test_loop_fit_recovers_a_known_loop():
    f = np.logspace(3, 9, 241)
    k, wz, wp, p2 = 2 * math.pi * 10e6, 2 * math.pi * 5e6, 2 * math.pi * 15e6, 2 * math.pi * 20e6
    t_loop = sika.loop_gain(2j * math.pi * f, k, wz, wp, p2)
    f_c = f[np.argmin(np.abs(np.abs(t_loop) - 1))]
    got = sika.fit_loop(f, t_loop, f_c)
    assert got[0] == pytest.approx(k, rel=0.03)
    assert got[1] == pytest.approx(wz, rel=0.05)
    # two poles 15 and 20 MHz apart trade a little against each other
    assert got[2] == pytest.approx(wp, rel=0.15)
    assert got[3] == pytest.approx(p2, rel=0.15)
    # a plain integrator with one far pole: the doublet collapses, wz equal to wp
    t2 = sika.loop_gain(2j * math.pi * f, k, 1.0, 1.0, 2 * math.pi * 40e6)
    got = sika.fit_loop(f, t2, 9.6e6)
    assert got[1] == pytest.approx(got[2], rel=0.15)
    assert got[3] == pytest.approx(2 * math.pi * 40e6, rel=0.15)
    with pytest.raises(sika.ModelError, match="does not cover"):
        sika.fit_loop(f[:60], t_loop[:60], f_c)


def test_doublet_leaves_a_slow_tail():
    # a zero below the pole: the step's last part settles with about 1/wz
    t = np.arange(0.0, 2e-6, 0.2e-9)
    plain = sika.respond(t, 0.0, np.ones_like(t), (2 * math.pi * 10e6, 1e9, 1e9, 2 * math.pi * 40e6), 1e12, 0.0)
    slow = sika.respond(t, 0.0, np.ones_like(t), (2 * math.pi * 10e6, 2 * math.pi * 2e6, 2 * math.pi * 3e6, 2 * math.pi * 40e6), 1e12, 0.0)
    assert sika.settle_after(t, slow, 1.0, 1e-3, 0.0) > 2 * sika.settle_after(t, plain, 1.0, 1e-3, 0.0)


def test_follower_error_sign_and_size():
    # below VDD/2 the load pulls OUT up, above it pulls OUT down
    assert sika.follower_error(0.2, 0.9, 999.0) == pytest.approx(0.7e-3)
    assert sika.follower_error(1.6, 0.9, 999.0) == pytest.approx(-0.7e-3)
    assert sika.gain_error(999.0) == pytest.approx(1e-3)


def test_line_ready_and_turn_on_of_an_exponential():
    tau, t0 = 100e-9, 0.5e-6
    t = np.arange(0.0, 3e-6, 0.5e-9)
    v = np.where(t < t0, 1.8, 0.6 + 1.2 * np.exp(-(t - t0) / tau))
    assert sika.line_ready(t, v, t0) == pytest.approx(tau * math.log(50.0), abs=1e-9)
    i = np.where(t < t0, 0.0, 20e-6 * (1 - np.exp(-(t - t0) / tau)))
    assert sika.turn_on(t, i, t0) == pytest.approx(tau * math.log(2.0), abs=1e-9)
    with pytest.raises(sika.ModelError, match="never turns on"):
        sika.turn_on(t, np.zeros_like(t), t0)


def test_noise_over_the_loop_band():
    f = np.linspace(1.0, 100e6, 200001)
    assert sika.noise_rms(f, np.full_like(f, 20e-9), 1e6) == pytest.approx(20e-9 * math.sqrt(math.pi / 2 * 1e6), rel=1e-3)
    with pytest.raises(sika.ModelError):
        sika.noise_rms(f[:1], np.full(1, 1e-9), 1e6)


def test_yield_of_known_populations():
    s = 280e-6
    assert sika.trim_yield(50, 0.0, s, 0.0) == 1.0
    assert sika.trim_yield(50, 0.0, s, 0.0, vos_mean=20 * s) == 0.0
    assert sika.trim_yield(50, 0.0, s, 0.0, vos_mean=-20 * s) == 0.0
    # 3 mV of offset, a good step: trimmed within a step's half
    assert sika.trim_yield(50, 0.0, s, 0.0, vos_mean=3e-3) == 1.0
    with pytest.raises(sika.ModelError):
        sika.trim_yield(0, 0.0, s, 0.0)


def _params():
    q = {"vin": 0.9, "vos": {"-15": -4e-3, "0": 0.0, "15": 4e-3}, "dac_t": [0.0, 1e-6], "dac_f": [0.0, 1.0],
         "floor": 0.4, "t_p": 0.9e-6, "tail_n": [16e-6, 16e-6], "tail_p": [0.0, 20e-6], "f_c": 9e6, "pm": 63.0, "a0": 2000.0,
         "loop": {"k": 2 * math.pi * 9e6, "wz": 1e9, "wp": 1e9, "p2": 2 * math.pi * 20e6}}
    return {"tt": {"vmid": 0.9, "t_bias": 0.7e-6, "c_comp": 1.2e-12, "step": 278e-6, "mid": q, "low": dict(q, vin=0.2),
                   "noise_f": [10.0, 1e3, 1e8], "noise_out": [300e-9, 40e-9, 1e-9]}}


def test_parameter_file_missing_or_garbled_fails(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(_params()))
    assert sika.load_params(good)["tt"]["step"] == 278e-6
    assert sika.main(["yield", str(good), "--sigma-uv", "900", "--unit-sigma", "0.01", "--parts", "30"]) == 0
    with pytest.raises(sika.ModelError, match="cannot read"):
        sika.load_params(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(_params())[:-20])
    with pytest.raises(sika.ModelError, match="not a parameter file"):
        sika.load_params(bad)
    p = _params()
    del p["tt"]["low"]["t_p"]
    bad.write_text(json.dumps(p))
    with pytest.raises(sika.ModelError, match="lacks t_p"):
        sika.load_params(bad)
    p = _params()
    p["tt"]["mid"]["pm"] = "63"
    bad.write_text(json.dumps(p))
    with pytest.raises(sika.ModelError, match="finite number"):
        sika.load_params(bad)
    p = _params()
    del p["tt"]["noise_out"]
    bad.write_text(json.dumps(p))
    with pytest.raises(sika.ModelError, match="lacks noise_out"):
        sika.load_params(bad)
    p = _params()
    p["tt"]["noise_f"] = [10.0, 1e8, 1e3]
    bad.write_text(json.dumps(p))
    with pytest.raises(sika.ModelError, match="rising"):
        sika.load_params(bad)
    assert sika.main(["wake", str(bad)]) == 1


def test_wake_of_a_settled_start_is_the_bias_time():
    p = _params()
    p["tt"]["mid"]["vos"] = {"-15": 0.0, "0": 0.0, "15": 0.0}
    assert sika.wake(p, "tt", "mid", 0) == pytest.approx(0.7e-6)
    p["tt"]["mid"]["vos"] = {"-15": -4e-3, "0": 0.0, "15": 4e-3}
    # 4 mV to cover from the bias time: a few tens of ns of linear settling after it
    w = sika.wake(p, "tt", "mid", 15)
    assert 0.7e-6 < w < 0.8e-6
    assert sika.wake(p, "tt", "mid", -15) == pytest.approx(w, rel=1e-6)


# ---- reading noise -------------------------------------------------------------------------

WHITE_F = np.logspace(0, 9, 91)  # 1 Hz to 1 GHz


def _white(e=50e-9):
    return WHITE_F, np.full_like(WHITE_F, e)


def test_white_noise_window_variance_is_density_squared_over_two_windows():
    f, d = _white()
    for t_win in (1e-6, 10e-6):
        assert sika.window_covariance(f, d, t_win, 0.0) == pytest.approx(d[0] ** 2 / (2 * t_win), rel=2e-3)


@pytest.mark.parametrize("frac,share", [(0.25, 0.75), (0.5, 0.5), (1.0, 0.0), (3.0, 0.0)])
def test_white_noise_windows_correlate_by_their_overlap(frac, share):
    f, d = _white()
    t_win = 2e-6
    var = sika.window_covariance(f, d, t_win, 0.0)
    assert sika.window_covariance(f, d, t_win, frac * t_win) == pytest.approx(share * var, abs=3e-3 * var)


def test_flicker_noise_readings_agree_better_than_white_ones():
    # 1/f noise of the same one-window rms: close windows share its slow part
    f = WHITE_F
    flicker = 1e-6 / np.sqrt(f)
    t_win = 1e-6
    rng = np.random.default_rng(0)
    white = sika.ReadingNoise(f, np.full_like(f, 1.0), t_win, rng)
    slow = sika.ReadingNoise(f, flicker, t_win, rng)
    scale = slow.rms() / white.rms()
    white = sika.ReadingNoise(f, np.full_like(f, scale), t_win, rng)
    assert white.rms() == pytest.approx(slow.rms(), rel=1e-6)
    assert white.difference_rms(20e-6) == pytest.approx(math.sqrt(2) * white.rms(), rel=5e-3)
    assert slow.difference_rms(20e-6) < 0.8 * white.difference_rms(20e-6)
    assert slow.difference_rms(5e-6) < slow.difference_rms(50e-6)


def test_drawn_readings_have_the_covariance_they_were_drawn_from():
    f = WHITE_F
    d = 1e-6 / np.sqrt(f) + 30e-9
    t_win = 1e-6
    times = [0.0, 0.25e-6, 7e-6, 30e-6]
    noise = sika.ReadingNoise(f, d, t_win, np.random.default_rng(5))
    x = []
    for _ in range(6000):
        noise.start_part()
        x.append([noise.read(t) for t in times])
    got = np.cov(np.array(x).T)
    want = np.array([[noise.covariance(a - b) for b in times] for a in times])
    assert np.allclose(got, want, rtol=0.08, atol=0.03 * want[0, 0])
    assert np.mean(np.array(x)) == pytest.approx(0.0, abs=0.05 * noise.rms())


@pytest.mark.parametrize("f,d", [
    ([10.0], [1e-9]),                          # one point
    ([10.0, 1e3], [1e-9]),                     # a density missing
    ([10.0, 1e3, 1e2], [1e-9, 1e-9, 1e-9]),     # frequencies not rising
    ([0.0, 1e3], [1e-9, 1e-9]),                # zero frequency
    ([10.0, 1e3], [1e-9, float("nan")]),       # NaN
    ([10.0, 1e3], [1e-9, 0.0]),                # no noise at a frequency
    ([10.0, 1e3], [1e-9, -1e-9]),
])
def test_garbled_noise_record_fails(f, d):
    with pytest.raises(sika.ModelError):
        sika.ReadingNoise(f, d, 1e-6, np.random.default_rng(0))
    with pytest.raises(sika.ModelError):
        sika.window_covariance(f, d, 1e-6, 0.0)


def test_bad_window_or_lag_fails():
    f, d = _white()
    with pytest.raises(sika.ModelError):
        sika.window_covariance(f, d, 0.0, 0.0)
    with pytest.raises(sika.ModelError):
        sika.window_covariance(f, d, 1e-6, -1e-6)
    with pytest.raises(sika.ModelError):
        sika.ReadingNoise(f, d, -1e-6, np.random.default_rng(0))


def test_quiet_readings_trim_as_without_noise():
    f, d = _white(1e-12)
    s = 280e-6
    quiet = sika.trim_population(300, 900e-6, s, 0.014)
    noisy = sika.trim_population(300, 900e-6, s, 0.014, noise=sika.ReadingNoise(f, d, 10e-6, np.random.default_rng(2)))
    assert np.allclose(quiet, noisy, atol=1e-9)
    assert np.all(quiet <= sika.TRIM_LIMIT)


def test_loud_readings_stop_the_procedure_without_a_decision():
    # Vos(0) readings of a part differ by about 140 uV rms: most parts stop at the 100 uV band
    f, d = _white(450e-9)
    noise = lambda: sika.ReadingNoise(f, d, 10e-6, np.random.default_rng(2))  # noqa: E731
    assert noise().difference_rms(16e-6) == pytest.approx(math.sqrt(2) * 450e-9 / math.sqrt(20e-6), rel=0.01)
    assert noise().repeat_rms() == noise().difference_rms(16e-6)
    x = sika.trim_population(400, 900e-6, 280e-6, 0.0, noise=noise())
    assert 0.3 < np.mean(np.isnan(x)) < 0.9
    assert sika.trim_yield(400, 900e-6, 280e-6, 0.0, noise=noise()) == np.mean(x <= sika.TRIM_LIMIT)
    # a wider agreement band decides more of the same parts
    wide = sika.trim_population(400, 900e-6, 280e-6, 0.0, noise=noise(), vos0_repeat_max=1e-3)
    assert np.mean(np.isnan(wide)) < 0.01


def test_the_noise_window_sets_the_pass_timing():
    # the readings' instants follow the procedure's passes for the window given
    seen = []

    class Spy(sika.ReadingNoise):
        def read(self, t_start):
            seen.append(t_start)
            return 0.0

    f, d = _white()
    sika.trim_population(1, 0.0, 280e-6, 0.0, vos_mean=-1.2e-3, noise=Spy(f, d, 3e-6, np.random.default_rng(0)))
    m0, sh = sika.pass_timing(0, t_win=3e-6), sika.pass_timing(4, t_win=3e-6)
    assert seen == pytest.approx([m0.win0[0], m0.end + sh.win0[0], m0.end + sh.win1[0]])
    assert m0.win0 == pytest.approx((6e-6, 9e-6)) and sh.win1[1] - sh.win1[0] == pytest.approx(3e-6)


# ---- population (make yield) --------------------------------------------------------------

from model import population  # noqa: E402


def test_unit_sigma_of_known_bits():
    rng = np.random.default_rng(3)
    sigma = 0.02
    samples = []
    for _ in range(4000):
        units = 1.0 + sigma * rng.normal(size=15)
        scale = 1.0 + 0.05 * rng.normal()  # the reference moves every bit alike
        bits = [units[0:1].sum(), units[1:3].sum(), units[3:7].sum(), units[7:15].sum()]
        samples.append([-57.0 * scale * b for b in bits])
    assert population.unit_sigma(samples) == pytest.approx(sigma, rel=0.06)
    assert population.unit_sigma(samples[::-1]) == pytest.approx(population.unit_sigma(samples))
    exact = [[-57.0, -114.0, -228.0, -456.0]] * 3
    assert population.unit_sigma(exact) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(sika.ModelError):
        population.unit_sigma(exact[:2])


def test_bit_currents_read_and_garbled():
    text = "bit0_na = -57\nbit1_na = -114.5\nbit2_na = -228\nbit3_na = -455.76\n"
    assert population.bit_currents(text) == [-57.0, -114.5, -228.0, -455.76]
    with pytest.raises(sika.ModelError, match="not 0 to 3"):
        population.bit_currents(text.replace("bit2", "bitx"))
    with pytest.raises(sika.ModelError, match="reads"):
        population.bit_currents(text.replace("-228", "-2x8"))


def test_untrimmed_sigma_from_values(tmp_path):
    v = tmp_path / "values.csv"
    v.write_text('row,where,value,unit,netlist\nuntrimmed_offset,"tt, sigma of 40 samples",800.35,uV,schematic\n')
    assert population.untrimmed_sigma(v) == pytest.approx(800.35e-6)
    v.write_text('row,where,value,unit,netlist\ntrim_step,tt,278,uV,schematic\n')
    with pytest.raises(sika.ModelError, match="found 0"):
        population.untrimmed_sigma(v)
    v.write_text('row,where,value,unit,netlist\nuntrimmed_offset,"tt, sigma of 40 samples",,uV,schematic\n')
    with pytest.raises(sika.ModelError, match="reads"):
        population.untrimmed_sigma(v)
    with pytest.raises(sika.ModelError, match="cannot read"):
        population.untrimmed_sigma(tmp_path / "none.csv")


def test_datasheet_section_replaced_only_between_its_markers(tmp_path):
    d = tmp_path / "ds.md"
    d.write_text(f"head\n{population.BEGIN}\nold\n{population.END}\ntail\n")
    population.write_section(d, "new table")
    assert d.read_text() == f"head\n{population.BEGIN}\nnew table\n{population.END}\ntail\n"
    d.write_text("no markers\n")
    with pytest.raises(sika.ModelError, match="markers"):
        population.write_section(d, "x")


# ---- the model bench's own reading -----------------------------------------------------------

import importlib.util  # noqa: E402
from pathlib import Path  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).parent.parent / "benches/model_bench.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)


def test_bench_figures_and_garbled_lines():
    f = model_bench.figures("ngbehavior = hsa\nugb_mhz = 9.05\npm_deg = 6.3e1\nbad = 1.2.3\n")
    assert f == {"ugb_mhz": 9.05, "pm_deg": 63.0}
    with pytest.raises(model_bench.ModelBenchError, match="printed no bad"):
        model_bench.need(f, "bad", "loop")
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.need({"x": float("nan")}, "x", "loop")


def test_bench_reads_the_compensation_capacitors():
    net = (".subckt output_stage VDD VSS GP GN OUT CCP CCN VFP VFN PB NB EN_I ENB\n"
           "XCR RC VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mf=1 m=1\n"
           "XCMP CZP OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=20 mf=2 m=1\n"
           "XCMN CZN OUT sky130_fd_pr__cap_mim_m3_1\n+ w=24 l=20 mf=2 m=1\n.ends\n")
    assert model_bench.output_stage_cc(net) == (24.0, 20.0, 2.0)
    with pytest.raises(model_bench.ModelBenchError, match="two equal"):
        model_bench.output_stage_cc(net.replace("l=20 mf=2 m=1\n.ends", "l=21 mf=2 m=1\n.ends"))
    with pytest.raises(model_bench.ModelBenchError, match="no output_stage"):
        model_bench.output_stage_cc(net.replace("output_stage", "other"))


def test_dac_line_time_of_an_exponential_charge():
    p = _params()
    tau = 100e-9
    t = np.arange(0.0, 2e-6, 1e-9)
    p["tt"]["mid"]["dac_t"] = t.tolist()
    p["tt"]["mid"]["dac_f"] = (1 - np.exp(-t / tau)).tolist()
    # 4 mV of the code's share falls to 1 mV after tau ln 4; code 0 carries none
    assert sika.dac_line_time(p, "tt", "mid", 15) == pytest.approx(tau * math.log(4.0), abs=2e-9)
    assert sika.dac_line_time(p, "tt", "mid", -15) == pytest.approx(tau * math.log(4.0), abs=2e-9)
    assert sika.dac_line_time(p, "tt", "mid", 0) == 0.0
