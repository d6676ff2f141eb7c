import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from signshare import model_bench as mb, model_stimulus as ms

R = 0.9
A_F = 0.95
MISMATCH = {"cell_gain_sigma": 1e-3, "cell_offset_sigma": 2e-4, "model_offset_correlation": 0.5,
            "follower_sigma": 3e-4, "comparator_sigma": 1.6e-3}


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))


def share_table(ratio=R, follower=A_F, offset=1e-4, k_supply=2e-3, settle_error=0.0):
    """A share run that holds ratio x amplitude on the bus at each pass's read."""
    reads, step = ms.share_instants()
    points = {0.0: (0.0, 0.0)}
    for read in reads:
        bus = ratio * read["amplitude"]
        out = follower * bus + offset
        points[read["settled"]] = (bus, out + settle_error)
        points[read["settled"] + 0.5e-9] = (bus, out)
        points[read["held"]] = (bus, out)
    points[step["before"]] = (0.0, offset)
    points[step["before"] + 0.5e-9] = (0.0, offset + k_supply * ms.VDRV_STEP)
    points[step["after"]] = (0.0, offset + k_supply * ms.VDRV_STEP)
    times = sorted(points)
    table = {"scale": np.array(times)}
    table["v(folp)"] = np.array([0.25 + points[t][0] / 2 for t in times])
    table["v(foln)"] = np.array([0.25 - points[t][0] / 2 for t in times])
    table["v(outp)"] = np.array([0.7 + points[t][1] / 2 for t in times])
    table["v(outn)"] = np.array([0.7 - points[t][1] / 2 for t in times])
    return table


def follower_table(gain=A_F, offset=0.0, cubic=0.0):
    bus = np.linspace(-0.2, 0.2, 81)
    out = gain * bus + cubic * bus ** 3 + offset
    return {"scale": bus, "v(outp)": 0.7 + out / 2, "v(outn)": 0.7 - out / 2}


# block figures

def test_share_ratio_offset_and_supply_gain():
    share = mb.share_figures(share_table())
    assert share["ratio"][0.2] == pytest.approx(R, rel=1e-6)
    assert share["ratio"][0.05] == pytest.approx(R, rel=1e-6)
    assert share["gain"][0.2] == pytest.approx(R * A_F, rel=1e-6)
    assert share["offset"] == pytest.approx(1e-4, rel=1e-6)
    assert share["k_supply"] == pytest.approx(2e-3, rel=1e-6)


def test_inverted_bus_gives_a_negative_ratio():
    assert mb.share_figures(share_table(ratio=-R))["ratio"][0.2] == pytest.approx(-R, rel=1e-6)


def test_unsettled_share_fails():
    with pytest.raises(mb.BenchError):
        mb.share_figures(share_table(settle_error=1e-3))


def test_follower_gain_and_offset():
    table = follower_table(offset=2e-4)
    assert mb.follower_gain(table, 0.18) == pytest.approx(A_F, rel=1e-9)
    assert mb.follower_offset(table) == pytest.approx(2e-4, rel=1e-6)


def test_follower_gain_outside_the_sweep_fails():
    with pytest.raises(mb.BenchError):
        mb.follower_gain(follower_table(), 0.3)


@pytest.mark.parametrize("order", [(0.2, 0.1, 0.05, 0.01), (0.01, 0.05, 0.1, 0.2)])
def test_small_loss_recovers_its_coefficient(order):
    loss = 0.004
    gains = {a: 0.88 - loss * (1 - (a / 0.2) ** 2) for a in order}
    assert mb.small_loss(gains) == pytest.approx(loss, rel=1e-9)
    assert mb.small_loss({a: 0.88 + loss * (1 - (a / 0.2) ** 2) for a in order}) == pytest.approx(-loss, rel=1e-9)


def test_small_loss_needs_full_scale_and_a_smaller_point():
    with pytest.raises(mb.BenchError):
        mb.small_loss({0.1: 0.88})
    with pytest.raises(mb.BenchError):
        mb.small_loss({0.2: 0.88})


def test_parameters_take_the_follower_at_the_bus_level():
    share = mb.share_figures(share_table())
    params = mb.parameters(share, follower_table(cubic=-0.5), 250e-6)
    bus = R * 0.2
    assert params["r"] == pytest.approx(R, rel=1e-6)
    assert params["a_f"] == pytest.approx(A_F - 0.5 * bus ** 2, rel=1e-6)
    assert params["gain"] == pytest.approx(params["r"] * params["a_f"], rel=1e-12)
    # a compressive follower loses gain at full scale, so the small correlations gain
    assert params["small_loss"] < 0
    with pytest.raises(mb.BenchError):
        mb.params_text(params, "tt")
    params.update(MISMATCH)
    text = mb.params_text(params, "tt")
    assert "`define MODEL_PARAMS .SHARE_RATIO(0.900000)" in text and ".NOISE(2.500000e-04)" in text
    assert ".STATIC_OFFSET(1.000000e-04)" in text and ".CELL_OFFSET_SIGMA(2.000000e-04)" in text
    assert ".CELL_OFFSET_CORRELATION(0.5000)" in text and ".FOLLOWER_SIGMA(3.000000e-04)" in text
    assert ".SEED" not in text and ".OFFSET(" not in text


def test_gain_error_is_the_absolute_percentage():
    assert mb.gain_error_pct(0.9, 0.88) == pytest.approx(2.2727, rel=1e-4)
    assert mb.gain_error_pct(0.88, 0.9) == pytest.approx(2.2222, rel=1e-4)
    assert mb.gain_error_pct(-0.88, 0.88) == pytest.approx(200.0)
    with pytest.raises(mb.BenchError):
        mb.gain_error_pct(0.9, 0.0)


# comparison run

def gain_table(sel=1.2, rst=0.0, drift=0.0):
    instants = ms.gain_instants()
    times = np.array([0.0, instants["settled"] - 1e-9, instants["settled"], instants["held"], instants["held"] + 1e-9])
    out = np.array([0.0, -0.0885, -0.0885, -0.0885 - drift, -0.0885 - drift])
    return {"scale": times, "v(outp)": 0.7 + out / 2, "v(outn)": 0.7 - out / 2,
            "v(xdut.sel_a)": np.array([0, sel, sel, sel, sel]) if sel else np.array([0, 1.2, 0, 0, 0]),
            "v(xdut.rst_a)": np.full(5, rst)}


def test_comparison_output_is_read_with_bank_a_selected():
    assert mb.transistor_output(gain_table()) == pytest.approx(-0.0885, rel=1e-9)
    with pytest.raises(mb.BenchError):
        mb.transistor_output(gain_table(sel=0))
    with pytest.raises(mb.BenchError):
        mb.transistor_output(gain_table(rst=1.2))
    with pytest.raises(mb.BenchError):
        mb.transistor_output(gain_table(drift=1e-3))


# inputs

def test_read_table_refuses_missing_garbled_and_short_files(tmp_path):
    with pytest.raises(mb.BenchError):
        mb.read_table(tmp_path / "none.dat", [])
    write_table(tmp_path / "a.dat", ["time", "v(outp)"], [[0, 1], [1, 2]])
    with pytest.raises(mb.BenchError):
        mb.read_table(tmp_path / "a.dat", ["v(outn)"])
    (tmp_path / "b.dat").write_text("time v(outp)\n0 1\n1 x\n2 3\n")
    with pytest.raises(mb.BenchError):
        mb.read_table(tmp_path / "b.dat", [])
    (tmp_path / "c.dat").write_text("time v(outp)\n0 1\n")
    with pytest.raises(mb.BenchError):
        mb.read_table(tmp_path / "c.dat", [])


def test_environment_needs_signoff_and_the_listed_cells(tmp_path):
    with pytest.raises(mb.BenchError):
        mb.environment({})
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text(".subckt bank A\n.ends\n.subckt follower A\n.ends\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
           "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}
    with pytest.raises(mb.BenchError):
        mb.environment(env)
    netlist.write_text("".join(f".subckt {cell} A\n.ends\n" for cell in
                               ("bank", "driver_slice", "phase_gen", "line_buffer", "follower")))
    assert mb.environment(env)["SIGNOFF_CORNER"] == "tt"


def test_noise_deck_takes_signoffs_bank():
    text = mb.noise_deck(open("benches/noise.sp").read())
    lines = text.splitlines()
    assert lines[1:3] == [".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST"]
    assert "spice/bank.spice" not in text
    with pytest.raises(mb.BenchError):
        mb.noise_deck("title\n.end\n")


def test_failed_or_silent_ngspice_run_fails(tmp_path):
    (tmp_path / "follower.sp").write_text("broken\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(mb.BenchError):
        mb.run_deck(tmp_path, "follower")
    (tmp_path / "follower.dat").write_text("stale\n")
    (tmp_path / "follower.sp").write_text("error\nr1 a 0 1k\nv1 a 0 1\nx1 a b nosuchcell\n.end\n")
    with pytest.raises(mb.BenchError):
        mb.run_deck(tmp_path, "follower")
    assert not (tmp_path / "follower.dat").exists()


def test_ngspice_run_that_writes_its_output_passes(tmp_path):
    (tmp_path / "follower.sp").write_text(
        "fine\nr1 a 0 1k\nv1 a 0 1\n.control\nset wr_singlescale\nset wr_vecnames\n"
        "dc v1 0 1 0.5\nwrdata follower.dat v(a)\n.endc\n.end\n")
    assert mb.run_deck(tmp_path, "follower") >= 0
    assert mb.read_table(tmp_path / "follower.dat", ["v(a)"])["v(a)"][-1] == pytest.approx(1.0)


def test_process_cpu_is_its_own_beside_another(tmp_path):
    burn = [sys.executable, "-c", "import time\nend = time.process_time() + 0.6\n"
            "while time.process_time() < end: pass"]
    idle = [sys.executable, "-c", "import time; time.sleep(0.3)"]
    with open(tmp_path / "burn.log", "w") as first, open(tmp_path / "idle.log", "w") as second:
        with ThreadPoolExecutor(max_workers=1) as pool:
            busy = pool.submit(mb.run_process, burn, tmp_path, first)
            code, quiet = mb.run_process(idle, tmp_path, second)
            busy_code, busy_cpu = busy.result()
    assert (code, busy_code) == (0, 0)
    assert busy_cpu >= 0.5
    assert quiet < 0.25


def test_process_exit_code_is_kept(tmp_path):
    with open(tmp_path / "exit.log", "w") as log:
        code, cpu = mb.run_process([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, log)
    assert code == 3 and cpu >= 0


# mismatch runs

def fake_kit(tmp_path, sections=("mos_tt", "mos_tt_mismatch")):
    mos = tmp_path / "cornerMOSlv.lib"
    mos.write_text("".join(f".LIB {name}\n.ENDL {name}\n" for name in sections))
    cap = tmp_path / "cornerCAP.lib"
    cap.write_text(".LIB cap_typ\n.ENDL cap_typ\n.LIB cap_typ_mismatch\n.ENDL cap_typ_mismatch\n")
    dio = tmp_path / "cornerDIO.lib"
    dio.write_text(".LIB dio_tt\n.ENDL dio_tt\n")
    return (f"* tt\n.lib {mos} mos_tt\n.lib {cap} cap_typ\n.lib {dio} dio_tt\n"
            ".option seed=1 method=gear\n.temp 27\n")


def test_mismatch_header_takes_the_kits_mismatch_sections_and_the_seed(tmp_path):
    text = mb.mismatch_header(fake_kit(tmp_path), 17)
    lines = text.splitlines()
    assert lines[1].endswith("cornerMOSlv.lib mos_tt_mismatch")
    assert lines[2].endswith("cornerCAP.lib cap_typ_mismatch")
    assert lines[3].endswith("cornerDIO.lib dio_tt")
    assert ".option seed=17 method=gear" in lines and ".temp 27" in lines
    assert mb.mismatch_header(text, 3).count("mos_tt_mismatch") == 1


def test_mismatch_header_without_a_seed_or_a_mismatch_section_fails(tmp_path):
    with pytest.raises(mb.BenchError):
        mb.mismatch_header(fake_kit(tmp_path).replace("seed=1 ", ""), 2)
    with pytest.raises(mb.BenchError):
        mb.mismatch_header(fake_kit(tmp_path, sections=("mos_tt",)), 2)
    with pytest.raises(mb.BenchError):
        mb.mismatch_header(f".lib {tmp_path}/none.lib mos_tt\n.option seed=1\n", 2)


def test_blocks_take_the_slice_and_follower_from_signoff(tmp_path):
    netlist = ".subckt driver_slice A\nm1 a\n.ends\n.subckt follower B\nm2 b\n.ends\n.subckt bank C\n.ends\n"
    (tmp_path / "build" / "xschem").mkdir(parents=True)
    for cell in ("sample_cell", "strongarm"):
        (tmp_path / "build" / "xschem" / f"{cell}.spice").write_text(f"** {cell}\n.subckt {cell} X\nr1 x 0 1\n.ends\n")
    text = mb.blocks_text(netlist, tmp_path)
    assert ".subckt driver_slice A\nm1 a\n.ends\n" in text and ".subckt follower B" in text
    assert ".subckt sample_cell X" in text and ".subckt strongarm X" in text and "bank" not in text
    (tmp_path / "build" / "xschem" / "strongarm.spice").unlink()
    with pytest.raises(mb.BenchError):
        mb.blocks_text(netlist, tmp_path)
    with pytest.raises(mb.BenchError):
        mb.blocks_text(".subckt follower B\n.ends\n", tmp_path)


def test_cell_stimulus_closes_the_crossbar_of_each_passs_sign():
    text = mb.cell_stimulus_text()
    period = mb.CELL_PASS
    assert f".param pass={period:.4e} passes=6" in text
    xp = next(line for line in text.splitlines() if line.startswith("vxp "))
    xn = next(line for line in text.splitlines() if line.startswith("vxn "))
    # XP closes in passes 1 to 3 at 7 ns into the pass, XN in passes 4 to 6
    closing = [f"{index * period + 7.1e-9:.4e} 0" for index in range(6)]
    assert all(edge in xp for edge in closing[:3]) and not any(edge in xp for edge in closing[3:])
    assert all(edge in xn for edge in closing[3:]) and not any(edge in xn for edge in closing[:3])
    vinp = next(line for line in text.splitlines() if line.startswith("vinp "))
    assert vinp.startswith(f"vinp inp_src 0 pwl(0.0000e+00 0.350000 {period:.4e} 0.350000 "
                           f"{period + 0.2e-9:.4e} 0.150000")


def cell_table(gain_plus, gain_minus, offset_plus, offset_minus, drift=0.0):
    """The load's differential in each pass: sign x gain x (input + offset)."""
    points = {0.0: 0.0}
    for index, (sign, amplitude) in enumerate(mb.CELL_PASSES):
        gain, offset = (gain_plus, offset_plus) if sign > 0 else (gain_minus, offset_minus)
        value = sign * gain * amplitude + sign * offset
        base = index * mb.CELL_PASS
        points[base + mb.CELL_SETTLED - 1e-9] = value + drift
        points[base + mb.CELL_SETTLED] = value + drift
        points[base + mb.CELL_READ] = value
        points[base + mb.CELL_READ + 0.5e-9] = value
    times = sorted(points)
    return {"scale": np.array(times), "v(busp)": np.array([0.25 + points[t] / 2 for t in times]),
            "v(busn)": np.array([0.25 - points[t] / 2 for t in times])}


def test_cell_figures_read_gain_and_offset_of_each_sign():
    figures = mb.cell_figures(cell_table(0.0154, 0.0153, 2e-6, -1e-6))
    assert figures["gain"] == pytest.approx({1: 0.0154, -1: 0.0153}, rel=1e-9)
    assert figures["offset"] == pytest.approx({1: 2e-6, -1: -1e-6}, rel=1e-6)


def test_cell_figures_refuse_an_inverting_crossbar_and_an_unsettled_pass():
    with pytest.raises(mb.BenchError):
        mb.cell_figures(cell_table(-0.0154, 0.0153, 0.0, 0.0))
    with pytest.raises(mb.BenchError):
        mb.cell_figures(cell_table(0.0154, 0.0153, 0.0, 0.0, drift=1e-6))


def seeds_with(errors, offsets_plus, offsets_minus, gain=0.0154):
    return {seed: {"gain": {1: gain * (1 + error), -1: gain * (1 + error)},
                   "offset": {1: gain * plus, -1: gain * minus}}
            for seed, (error, plus, minus) in enumerate(zip(errors, offsets_plus, offsets_minus), start=1)}


@pytest.mark.parametrize("order", [1, -1])
def test_cell_statistics_give_the_sigmas_about_each_sides_mean(order):
    errors = [2e-3, -2e-3, 0.0, 1e-3, -1e-3][::order]
    plus = [300e-6, -100e-6, 100e-6, 200e-6, 0.0][::order]
    minus = [-100e-6, 100e-6, 100e-6, 0.0, 400e-6][::order]
    terms = mb.cell_statistics(seeds_with(errors, plus, minus))
    sigma_e = np.std(np.array(errors) + 1, ddof=1) / np.mean(np.array(errors) + 1)
    assert terms["cell_gain_sigma"] == pytest.approx(sigma_e, rel=1e-9)
    sigma_o = np.sqrt((np.var(plus, ddof=1) + np.var(minus, ddof=1)) / 2) / np.mean(np.array(errors) + 1)
    assert terms["cell_offset_sigma"] == pytest.approx(sigma_o, rel=1e-9)
    assert terms["cell_offset_mean"][1] == pytest.approx(100e-6 / np.mean(np.array(errors) + 1), rel=1e-9)
    assert terms["cell_gain_correlation"] == pytest.approx(1.0)
    assert terms["cell_offset_correlation"] == pytest.approx(np.corrcoef(plus, minus)[0, 1], rel=1e-9)


def test_cell_statistics_need_seeds():
    with pytest.raises(mb.BenchError):
        mb.cell_statistics(seeds_with([0.0, 1e-3], [0.0, 1e-4], [0.0, 1e-4]))


def write_steps(path, steps):
    path.write_text("\n" + "".join(f"{level} {output} {q} 1.2\n" for level, output, q in steps))
    return path


def sar_steps(trip, follower, count=8):
    low, high, steps = -12.8e-3, 12.8e-3, []
    for _ in range(count):
        middle = (low + high) / 2
        output = 0.994 * middle + follower
        decided = output > trip
        steps.append((0 if middle == 0 else middle, output, 1.2 if decided else 1e-6))
        low, high = (low, middle) if decided else (middle, high)
    return steps


@pytest.mark.parametrize("trip, follower", [(2.5e-3, 0.3e-3), (-2.5e-3, -0.3e-3)])
def test_comparator_reading_finds_trip_and_follower_offset(tmp_path, trip, follower):
    reading = mb.comparator_reading(write_steps(tmp_path / "c.txt", sar_steps(trip, follower)))
    assert reading["follower"] == pytest.approx(follower, rel=1e-9)
    assert reading["trip"] == pytest.approx(trip, abs=0.994 * 25.6e-3 / 2 ** 8)


def test_comparator_reading_refuses_bad_runs(tmp_path):
    path = tmp_path / "c.txt"
    with pytest.raises(mb.BenchError):
        mb.comparator_reading(path)
    steps = sar_steps(1e-3, 0.0)
    for broken in (steps[:7], [(s[0], s[1], 0.6) if i == 3 else s for i, s in enumerate(steps)],
                   [(s[0], s[1], 1.2) for s in steps],
                   [(s[0], -s[1], s[2]) for s in steps],
                   [(1e-4, s[1], s[2]) if i == 0 else s for i, s in enumerate(steps)]):
        with pytest.raises(mb.BenchError):
            mb.comparator_reading(write_steps(path, broken))
    path.write_text("0 x 1.2 1.2\n")
    with pytest.raises(mb.BenchError):
        mb.comparator_reading(path)


def test_failed_seeds_are_counted_and_named(tmp_path):
    header = fake_kit(tmp_path)
    (tmp_path / "cell.sp").write_text(
        "seed\n.include $MISMATCH_HEADER\nr1 a 0 1k\nv1 a 0 1\n.control\nset wr_singlescale\n"
        "set wr_vecnames\ndc v1 0 1 0.5\nwrdata cell.dat v(a)\n.endc\n.end\n")
    calls = []

    def read(folder):
        calls.append(folder)
        if len(calls) in (2, 4):
            raise mb.BenchError("timestep too small")
        return len(calls)

    with pytest.raises(mb.BenchError, match=r"2 of 5 seeds failed: seed 12: timestep too small; seed 14"):
        mb.run_seeds(tmp_path, "cell", header, (11, 12, 13, 14, 15), read)
    assert len(calls) == 5
    assert "seed=14" in (tmp_path / "header_seed14.spice").read_text()
    results, cpu = mb.run_seeds(tmp_path, "cell", header, (11, 12), lambda folder: 1.0)
    assert results == {11: 1.0, 12: 1.0} and cpu >= 0


def test_mismatch_terms_take_sample_sigmas():
    cells = seeds_with([1e-3, -1e-3, 0.0], [1e-4, -1e-4, 0.0], [0.0, 1e-4, -1e-4])
    comparators = {1: {"trip": 1e-3, "follower": 2e-4}, 2: {"trip": -1e-3, "follower": -2e-4},
                   3: {"trip": 3e-3, "follower": 0.0}}
    terms = mb.mismatch_terms(cells, comparators)
    assert terms["comparator_sigma"] == pytest.approx(2e-3, rel=1e-9)
    assert terms["comparator_mean"] == pytest.approx(1e-3, rel=1e-9)
    assert terms["follower_sigma"] == pytest.approx(2e-4, rel=1e-9)
    with pytest.raises(mb.BenchError):
        mb.mismatch_terms(cells, {1: comparators[1], 2: comparators[2]})


def test_seed_record_lists_every_seed():
    cells = seeds_with([1e-3, -1e-3], [1e-4, -1e-4], [0.0, 1e-4])
    comparators = {2: {"trip": -1e-3, "follower": 2e-4}, 1: {"trip": 1.5e-3, "follower": -3e-4}}
    lines = mb.seeds_text(cells, comparators).splitlines()
    assert lines[1].startswith("cell 1 1.5415400") and lines[2].startswith("cell 2 1.5384600")
    assert lines[4] == "comparator 1 1.500000e-03 -3.000000e-04"
    assert lines[5] == "comparator 2 -1.000000e-03 2.000000e-04"


def offset_table(offset, drift=0.0):
    reads, _ = ms.share_instants(amplitudes=(0.0,))
    times = [0.0, reads[0]["settled"], reads[0]["held"], reads[0]["held"] + 1e-9]
    out = [0.0, offset + drift, offset, offset]
    return {"scale": np.array(times), "v(outp)": np.array([0.7 + v / 2 for v in out]),
            "v(outn)": np.array([0.7 - v / 2 for v in out])}


def test_static_offset_is_the_settled_zero_input_output():
    assert mb.static_offset(offset_table(-73e-6)) == pytest.approx(-73e-6, rel=1e-9)
    assert mb.static_offset(offset_table(40e-6)) == pytest.approx(40e-6, rel=1e-9)
    with pytest.raises(mb.BenchError):
        mb.static_offset(offset_table(-73e-6, drift=30e-6))
