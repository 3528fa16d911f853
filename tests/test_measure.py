"""Known-answer tests of the project's own measurements and generators."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import gen_array  # noqa: E402
import gen_stimulus  # noqa: E402
import loopgain  # noqa: E402
import readcheck  # noqa: E402


# ---- loop gain ----------------------------------------------------------------------------

def analytic_margin(source, load):
    frequency = np.logspace(5, 11, 600001)
    loop = load(2j * np.pi * frequency) / source(2j * np.pi * frequency)
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[k]))


def write_probe(path, frequency, forward, back):
    columns = [frequency, forward.real, forward.imag, frequency, back.real, back.imag]
    np.savetxt(path, np.column_stack(columns))


def test_minor_loop_from_ngspice(tmp_path):
    out = tmp_path / "probe.txt"
    subprocess.run(["ngspice", "-b", "-D", f"outfile={out}", str(ROOT / "tests/cases/minor_loop.sp")],
                   check=True, capture_output=True, cwd=tmp_path)
    margin, crossing = loopgain.phase_margin(*loopgain.read_probe(out))
    expected = analytic_margin(lambda s: 200 + s * 100e-9, lambda s: 1 / (1 / 10e3 + s * 100e-15))
    assert abs(margin - expected) < 0.5
    assert 1.4e9 < crossing < 1.7e9


def synthetic_probe(path, inductance):
    frequency = np.logspace(5, 11, 400)
    s = 2j * np.pi * frequency
    source, load = 200 + s * inductance, 1 / (1 / 10e3 + s * 100e-15)
    forward = source / (source + load)
    write_probe(path, frequency, forward, forward - 1)
    return analytic_margin(lambda s: 200 + s * inductance, lambda s: 1 / (1 / 10e3 + s * 100e-15))


def test_worst_of_two_loops_in_both_orders(tmp_path, capsys):
    low = synthetic_probe(tmp_path / "low.txt", 100e-9)
    high = synthetic_probe(tmp_path / "high.txt", 10e-9)
    assert low < high - 10
    for order in (["low.txt", "high.txt"], ["high.txt", "low.txt"]):
        loopgain.main([str(tmp_path / name) for name in order])
        printed = capsys.readouterr().out.strip().splitlines()[-1]
        assert printed.startswith("phase_margin_deg = ")
        assert abs(float(printed.split("=")[1]) - low) < 1.0


def levelled_loop(s):
    """Three poles over a floor of 5: |T| never falls to 1, as at the conveyor's X node."""
    poles = (1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 1e7)) * (1 + s / (2 * np.pi * 1e8))
    return 5 + 300 / poles


def test_loop_that_never_crosses_is_judged_over_the_sweep(tmp_path, capsys):
    frequency = np.logspace(5, 11, 400)
    loop = levelled_loop(2j * np.pi * frequency)
    forward = 1 / (1 + loop)
    write_probe(tmp_path / "level.txt", frequency, forward, -loop * forward)
    fine = levelled_loop(2j * np.pi * np.logspace(5, 11, 600001))
    expected = 180 - np.max(np.abs(np.degrees(np.angle(fine))))
    assert 40 < expected < 60 and np.min(np.abs(fine)) > 1
    margin, at = loopgain.phase_margin(*loopgain.read_probe(tmp_path / "level.txt"))
    assert abs(margin - expected) < 1.0
    assert 1e6 < at < 1e9
    loopgain.main([str(tmp_path / "level.txt")])
    printed = capsys.readouterr().out.strip().splitlines()
    assert abs(float(printed[-1].split("=")[1]) - expected) < 1.0
    assert abs(float(printed[-2].split("=")[1]) - np.min(np.abs(1 + fine))) < 0.05
    # the same loop with its sign swapped is positive feedback: no margin at all
    write_probe(tmp_path / "swapped.txt", frequency, 1 / (1 - loop), loop / (1 - loop))
    margin, _ = loopgain.phase_margin(*loopgain.read_probe(tmp_path / "swapped.txt"))
    assert margin < 1.0


def test_loop_without_gain_cannot_reach_minus_one(tmp_path):
    frequency = np.logspace(5, 11, 100)
    loop = 0.5 / (1 + 2j * np.pi * frequency / 1e7)
    forward = 1 / (1 + loop)
    write_probe(tmp_path / "weak.txt", frequency, forward, -loop * forward)
    margin, at = loopgain.phase_margin(*loopgain.read_probe(tmp_path / "weak.txt"))
    assert margin == 180.0 and np.isnan(at)


def test_loop_probe_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        loopgain.read_probe(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(ValueError):
        loopgain.read_probe(bad)
    text = tmp_path / "text.txt"
    text.write_text("frequency re im\n")
    with pytest.raises(ValueError):
        loopgain.read_probe(text)


def test_inner_loop_from_ngspice(tmp_path):
    vfile, ifile = tmp_path / "v.txt", tmp_path / "i.txt"
    subprocess.run(["ngspice", "-b", "-D", f"vfile={vfile}", "-D", f"ifile={ifile}",
                    str(ROOT / "tests/cases/inner_loop.sp")], check=True, capture_output=True, cwd=tmp_path)
    frequency, gain = loopgain.inner_gain(vfile, ifile)
    load = 1 / (1 / 40e3 + 2j * np.pi * frequency * 1e-12)
    expected = 0.8 * load / (load + 10e3)
    assert abs(gain[0].real - 0.64) < 0.002
    assert np.max(np.abs(gain - expected)) < 0.002


def synthetic_inner(tmp_path, name, gain_h, drive, load):
    """A loop of gain h with impedances drive and load at every frequency: its two injection files."""
    frequency = np.logspace(5, 10, 50)
    ones = np.ones_like(frequency)
    z = drive / load
    v_load = ones + 0j
    v_drive = (gain_h - z) * v_load
    write_probe(tmp_path / f"{name}_v.txt", frequency, v_load, v_drive)
    into_load = 1 / (1 + (1 - gain_h) / z)
    np.savetxt(tmp_path / f"{name}_i.txt", np.column_stack([frequency, -into_load * ones, 0 * ones]))
    return [str(tmp_path / f"{name}_v.txt"), str(tmp_path / f"{name}_i.txt")], gain_h / (1 + z)


def test_inner_loop_worst_in_both_orders(tmp_path, capsys):
    low, low_gain = synthetic_inner(tmp_path, "low", 0.5, 10e3, 40e3)
    high, high_gain = synthetic_inner(tmp_path, "high", 0.95, 5e3, 45e3)
    assert abs(low_gain - 0.4) < 1e-9 and abs(high_gain - 0.855) < 1e-9
    for order in ((low, high), (high, low)):
        loopgain.main([str(tmp_path / "low_v.txt"), "--inner", *order[0], "--inner", *order[1]])
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        assert abs(float(printed["inner_gain_max"]) - 0.855) < 1e-3
        assert abs(float(printed["inner_gain_margin"]) - 0.145) < 1e-3


def test_inner_loop_inputs_missing_or_garbled(tmp_path):
    files, _ = synthetic_inner(tmp_path, "good", 0.5, 10e3, 40e3)
    with pytest.raises(ValueError):
        loopgain.inner_gain(files[0], tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    short.write_text("1e5 1 0\n1e6 1 0\n")
    with pytest.raises(ValueError):
        loopgain.inner_gain(files[0], short)
    frequency = np.logspace(5, 10, 50)
    np.savetxt(tmp_path / "zero.txt", np.column_stack([frequency, 0 * frequency, 0 * frequency]))
    with pytest.raises(ValueError):
        loopgain.inner_gain(files[0], tmp_path / "zero.txt")


# ---- read checks --------------------------------------------------------------------------

VDD = 1.2


def ramp(time, start, rise, low, high):
    return low + (high - low) * np.clip((time - start) / rise, 0, 1)


def read_waves(path, reads, dip_mv=30.0):
    """Reads as (clock rise, wordline delay, access time, value); DOUT starts at 0."""
    time = np.arange(0, 60e-9, 5e-12)
    dout = np.zeros_like(time)
    wordline = np.zeros_like(time)
    bl = np.full_like(time, 0.92)
    level = 0.0
    for rise, wl_delay, access, value in reads:
        wl_on = rise + wl_delay
        wordline += ramp(time, wl_on - 25e-12, 50e-12, 0, VDD) - ramp(time, rise + 5e-9, 50e-12, 0, VDD)
        target = value * VDD
        dout = np.where(time >= wl_on + access - 25e-12, ramp(time, wl_on + access - 25e-12, 50e-12, level, target), dout)
        level = target
        window = (time > wl_on + 0.3e-9) & (time < wl_on + 0.5e-9)
        bl[window] = 0.92 - dip_mv * 1e-3
    columns = []
    for wave in (dout, wordline, bl, np.full_like(time, 0.92), np.full_like(time, 0.92)):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def stimulus(path, reads):
    lines = [f"* expect {k} {rise * 1e9:.3f} 3 0 {value}" for k, (rise, _, _, value) in enumerate(reads)]
    path.write_text("\n".join(lines) + "\n")


def run_check(tmp_path, reads, expected=None, dip_mv=30.0):
    read_waves(tmp_path / "w.txt", reads, dip_mv)
    stimulus(tmp_path / "s.sp", expected or reads)
    data = readcheck.read_waves(tmp_path / "w.txt")
    return readcheck.check(*data, readcheck.read_expectations(tmp_path / "s.sp"), VDD)


def test_access_time_and_excursion_known(tmp_path):
    result = run_check(tmp_path, [(10e-9, 0.2e-9, 1.5e-9, 1)], dip_mv=30.0)
    assert result["errors"] == 0 and result["untimed"] == []
    assert abs(result["access"] - 1.5e-9) < 20e-12
    # clock rise at 10 ns (50 % at 10.025 ns), wordline 0.2 ns later, data 1.5 ns after it
    assert abs(result["clock_to_data"] - 1.675e-9) < 20e-12
    assert abs(result["excursion"] - 0.030) < 1e-4


def test_slowest_read_in_both_orders(tmp_path):
    for accesses in ((1.0e-9, 2.0e-9), (2.0e-9, 1.0e-9)):
        reads = [(10e-9, 0.2e-9, accesses[0], 1), (30e-9, 0.2e-9, accesses[1], 0)]
        result = run_check(tmp_path, reads)
        assert result["errors"] == 0 and abs(result["access"] - 2.0e-9) < 20e-12


def test_wrong_value_counts_as_an_error(tmp_path):
    reads = [(10e-9, 0.2e-9, 1.5e-9, 1), (30e-9, 0.2e-9, 1.5e-9, 0)]
    expected = [(10e-9, 0.2e-9, 1.5e-9, 1), (30e-9, 0.2e-9, 1.5e-9, 1)]
    assert run_check(tmp_path, reads, expected)["errors"] == 1


def test_slowest_clock_to_data_in_both_orders(tmp_path):
    for delays in ((0.2e-9, 0.9e-9), (0.9e-9, 0.2e-9)):
        reads = [(10e-9, delays[0], 1.0e-9, 1), (30e-9, delays[1], 1.0e-9, 0)]
        result = run_check(tmp_path, reads)
        assert abs(result["clock_to_data"] - 1.875e-9) < 20e-12
        assert abs(result["access"] - 1.0e-9) < 20e-12


def test_read_bench_needs_every_read_to_change_dout(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    # DOUT starts at 0 in these waves, so a first read of 0 leaves it where it was
    reads = [(10e-9, 0.2e-9, 1.5e-9, 0), (30e-9, 0.2e-9, 1.5e-9, 1)]
    read_waves(tmp_path / "w.txt", reads)
    stimulus(tmp_path / "s.sp", reads)
    assert run_check(tmp_path, reads)["untimed"] == [0]
    with pytest.raises(ValueError, match="not timed"):
        readcheck.main([str(tmp_path / "w.txt"), str(tmp_path / "s.sp"), "--bench", "read"])
    assert "t_access_ns" not in capsys.readouterr().out


def test_read_bench_prints_no_time_after_a_wrong_bit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    reads = [(10e-9, 0.2e-9, 1.5e-9, 1), (30e-9, 0.2e-9, 1.5e-9, 0)]
    read_waves(tmp_path / "w.txt", reads)
    stimulus(tmp_path / "s.sp", reads)
    assert readcheck.main([str(tmp_path / "w.txt"), str(tmp_path / "s.sp"), "--bench", "read"]) == 0
    printed = capsys.readouterr().out
    assert "t_access_ns = 1.5" in printed and "t_clk_dout_ns = 1.675" in printed
    stimulus(tmp_path / "s.sp", [(10e-9, 0.2e-9, 1.5e-9, 1), (30e-9, 0.2e-9, 1.5e-9, 1)])
    with pytest.raises(ValueError, match="wrong value"):
        readcheck.main([str(tmp_path / "w.txt"), str(tmp_path / "s.sp"), "--bench", "read"])
    assert "t_access_ns" not in capsys.readouterr().out


def budget_waves(path, rise, wl_delay, sae_delay, decide_delay):
    """CLK, SAE and latch nodes A and B of one read: SAE rises sae_delay after WL's 50 %,
    and A - B reaches VDD/2 decide_delay after SAE's 50 %."""
    time = np.arange(0, 60e-9, 5e-12)
    wl_on = rise + 0.025e-9 + wl_delay
    clk = ramp(time, rise, 50e-12, 0, VDD)
    sae = ramp(time, wl_on + sae_delay - 25e-12, 50e-12, 0, VDD)
    # A stays at VDD, B falls linearly from VDD to 0 over 2 x decide_delay from SAE's 50 %
    a = np.full_like(time, VDD)
    b = ramp(time, wl_on + sae_delay, 2 * decide_delay, VDD, 0)
    columns = []
    for wave in (clk, sae, a, b):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def test_read_time_budget_known(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    # clock 50 % at 10.025 ns; WL 0.3 ns later; access 1.5 ns: SAE +0.8 ns, decision +0.3 ns, DOUT +0.4 ns
    reads = [(10e-9, 0.325e-9, 1.5e-9, 1)]
    read_waves(tmp_path / "w.txt", reads)
    stimulus(tmp_path / "s.sp", reads)
    budget_waves(tmp_path / "b.txt", 10e-9, 0.3e-9, 0.8e-9, 0.3e-9)
    assert readcheck.main([str(tmp_path / "w.txt"), str(tmp_path / "s.sp"), "--bench", "read",
                           "--budget", str(tmp_path / "b.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert abs(float(figures["t_clk_wl_ns"]) - 0.3) < 0.02
    assert abs(float(figures["t_wl_sae_ns"]) - 0.8) < 0.02
    assert abs(float(figures["t_sae_decide_ns"]) - 0.3) < 0.02
    assert abs(float(figures["t_decide_dout_ns"]) - 0.4) < 0.02
    parts = sum(float(figures[name]) for name in ("t_clk_wl_ns", "t_wl_sae_ns", "t_sae_decide_ns", "t_decide_dout_ns"))
    assert abs(parts - float(figures["t_clk_dout_ns"])) < 0.02


def test_read_time_budget_missing_or_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    reads = [(10e-9, 0.325e-9, 1.5e-9, 1)]
    read_waves(tmp_path / "w.txt", reads)
    stimulus(tmp_path / "s.sp", reads)
    arguments = [str(tmp_path / "w.txt"), str(tmp_path / "s.sp"), "--bench", "read", "--budget"]
    with pytest.raises(ValueError):
        readcheck.main(arguments + [str(tmp_path / "absent.txt")])
    (tmp_path / "bad.txt").write_text("0 1 0 1\n1 2 1 2\n")
    with pytest.raises(ValueError):
        readcheck.main(arguments + [str(tmp_path / "bad.txt")])
    # SAE never rises: no budget
    budget_waves(tmp_path / "b.txt", 10e-9, 0.3e-9, 20e-9, 0.3e-9)
    with pytest.raises(ValueError, match="no clock rise, SAE rise or decision"):
        readcheck.main(arguments + [str(tmp_path / "b.txt")])


def test_read_inputs_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        readcheck.read_waves(tmp_path / "absent.txt")
    (tmp_path / "bad.txt").write_text("0 1\n1 2\n")
    with pytest.raises(ValueError):
        readcheck.read_waves(tmp_path / "bad.txt")
    (tmp_path / "s.sp").write_text("* expect 1 2\n")
    with pytest.raises(ValueError):
        readcheck.read_expectations(tmp_path / "s.sp")
    (tmp_path / "none.sp").write_text("* nothing\n")
    with pytest.raises(ValueError):
        readcheck.read_expectations(tmp_path / "none.sp")


def test_read_check_needs_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    read_waves(tmp_path / "w.txt", [(10e-9, 0.2e-9, 1.5e-9, 1)])
    stimulus(tmp_path / "s.sp", [(10e-9, 0.2e-9, 1.5e-9, 1)])
    with pytest.raises(ValueError):
        readcheck.main([str(tmp_path / "w.txt"), str(tmp_path / "s.sp"), "--bench", "read"])


# ---- generators ---------------------------------------------------------------------------

def test_stimulus_levels_and_expectations():
    text = gen_stimulus.stimulus(gen_stimulus.parse_accesses("w 5 2 1\nr 5 2 1\n"), first_cycle=1)
    assert "* expect 2 22.000 5 2 1" in text
    row0 = next(line for line in text.splitlines() if line.startswith("VROW0_src"))
    assert "8.050n {1*vdd}" in row0
    row1 = next(line for line in text.splitlines() if line.startswith("VROW1_src"))
    assert "{1*vdd}" not in row1


@pytest.mark.parametrize("line", ["x 1 2 3", "r 16 0 1", "w 1 4 0", "r 1 0 2", "r 1 0", "~x 1 0 1", "~r 16 0 1"])
def test_stimulus_rejects_garbled_lines(line):
    with pytest.raises(ValueError):
        gen_stimulus.parse_accesses(line)


def test_power_up_state_is_the_complement_of_the_first_write():
    accesses = gen_stimulus.parse_accesses("w 5 2 1\nw 5 2 0\nw 3 0 0\nr 5 2 0\n")
    state = gen_stimulus.power_up_state(accesses)
    assert state[(2, 5)] == 0 and state[(0, 3)] == 1 and state[(1, 0)] == 0
    assert len(state) == 64
    text = gen_stimulus.stimulus(accesses, first_cycle=1)
    assert ".ic v(xdut.xarr.xc2r5.q)=0 v(xdut.xarr.xc2r5.qb)={vdd}" in text
    assert ".ic v(xdut.xarr.xc0r3.q)={vdd} v(xdut.xarr.xc0r3.qb)=0" in text
    assert text.count(".ic ") == 64


def test_power_up_state_line_takes_no_cycle_and_wins_over_a_write():
    accesses = gen_stimulus.parse_accesses("s 4 1 1\nw 4 1 1\nw 2 0 1\nr 4 1 1\n")
    state = gen_stimulus.power_up_state(accesses)
    assert state[(1, 4)] == 1 and state[(0, 2)] == 0
    text = gen_stimulus.stimulus(accesses, first_cycle=3)
    # three idle cycles, then the write of cycle 3, the write of cycle 4 and the read of cycle 5
    assert "* expect 5 52.000 4 1 1" in text and "* end 62.000" in text
    with pytest.raises(ValueError, match="second power-up state"):
        gen_stimulus.power_up_state(gen_stimulus.parse_accesses("s 4 1 1\ns 4 1 0\n"))


def test_committed_netlists_are_generated():
    assert (ROOT / "spice/array.sp").read_text() == gen_array.array_netlist()
    # first cycle of each stimulus, as the Makefile's generated target writes it
    for name, first_cycle in (("read", 1), ("column", 10), ("power", 10)):
        accesses = gen_stimulus.parse_accesses((ROOT / f"benches/stimulus/{name}.txt").read_text())
        assert (ROOT / f"benches/stimulus/{name}.sp").read_text() == gen_stimulus.stimulus(accesses, first_cycle)
    accesses = gen_stimulus.parse_accesses((ROOT / "benches/stimulus/excursion_states.txt").read_text())
    assert (ROOT / "benches/stimulus/excursion_states.inc").read_text() == gen_stimulus.states(accesses, "xarr")


def test_held_off_requests_drive_the_pins_and_expect_nothing():
    accesses = gen_stimulus.parse_accesses("~r 5 2 1\n~w 3 0 0\nw 5 2 0\nr 5 2 0\n")
    text = gen_stimulus.stimulus(accesses, first_cycle=1)
    assert "* held 1 12.000 5 2" in text and "* held 2 22.000 3 0" in text
    assert "* expect 4 42.000 5 2 0" in text and text.count("* expect") == 1
    enable = next(line for line in text.splitlines() if line.startswith("VEN_src"))
    assert "8.050n {1*vdd}" in enable
    write = next(line for line in text.splitlines() if line.startswith("VWE_src"))
    assert "18.050n {1*vdd}" in write
    # a held-off write is no first write: the cell still powers up as the complement of 'w 5 2 0'
    state = gen_stimulus.power_up_state(accesses)
    assert state[(2, 5)] == 1 and state[(0, 3)] == 0


# ---- offset search --------------------------------------------------------------------------

def run_offset_toy(tmp_path, plant):
    text = (ROOT / "tests/cases/offset_toy.sp").read_text()
    text = text.replace("iplant=2u", f"iplant={plant}")
    text = text.replace("../../benches/offset_search.inc", str(ROOT / "benches/offset_search.inc"))
    deck = tmp_path / "toy.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in ("ioffset_ua", "icell_ua", "ioffset_per_icell", "offset_transients"):
            figures[words[0].strip()] = float(words[1])
    return figures, result.stdout


@pytest.mark.parametrize("plant, expected", [("2u", -2.0), ("-5u", 5.0), ("-19u", 19.0), ("0.3u", -0.3)])
def test_offset_search_finds_a_planted_offset(tmp_path, plant, expected):
    figures, _ = run_offset_toy(tmp_path, plant)
    assert abs(figures["ioffset_ua"] - expected) < 0.01
    assert 1 <= figures["offset_transients"] <= 16
    assert abs(figures["icell_ua"] - 20.0) < 1e-6
    assert abs(figures["ioffset_per_icell"] - expected / 20.0) < 0.002


@pytest.mark.parametrize("plant", ["30u", "-21u"])
def test_offset_search_fails_out_of_range(tmp_path, plant):
    figures, printed = run_offset_toy(tmp_path, plant)
    assert "ioffset_ua" not in figures
    assert "error: offset outside" in printed


def test_offset_search_fails_without_a_latch_decision(tmp_path):
    # the transients end before SAE rises, so there is no decision to search on
    text = (ROOT / "tests/cases/offset_toy.sp").read_text().replace("t_stop=4n", "t_stop=1.5n")
    text = text.replace("../../benches/offset_search.inc", str(ROOT / "benches/offset_search.inc"))
    (tmp_path / "toy.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", str(tmp_path / "toy.sp")], capture_output=True, text=True, cwd=tmp_path)
    assert "ioffset_ua =" not in result.stdout


def test_held_off_request_with_a_wordline_is_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    reads = [(30e-9, 0.2e-9, 1.5e-9, 1)]
    read_waves(tmp_path / "w.txt", reads)
    stimulus(tmp_path / "s.sp", reads)
    with open(tmp_path / "s.sp", "a") as handle:
        handle.write("* held 1 10.000 3 0\n")
    assert readcheck.main([str(tmp_path / "w.txt"), str(tmp_path / "s.sp"), "--bench", "read"]) == 0
    assert "held_off_errors = 0" in capsys.readouterr().out
    # the read's own wordline, at 30 ns, lies in a cycle whose request was held off
    with open(tmp_path / "s.sp", "a") as handle:
        handle.write("* held 3 30.000 3 0\n")
    with pytest.raises(ValueError, match="before ready"):
        readcheck.main([str(tmp_path / "w.txt"), str(tmp_path / "s.sp"), "--bench", "read"])
    out = capsys.readouterr().out
    assert "held_off_errors = 1" in out and "t_access_ns" not in out


def test_read_ending_after_the_clock_falls(tmp_path):
    result = run_check(tmp_path, [(10e-9, 2.0e-9, 4.0e-9, 1)])
    assert result["errors"] == 0 and abs(result["access"] - 4.0e-9) < 20e-12


# ---- the column's returns to the sequencer (readcheck --returns) ------------------------------------------

def pulse(time, on, off, high=VDD):
    return ramp(time, on - 25e-12, 50e-12, 0, high) - ramp(time, off - 25e-12, 50e-12, 0, high)


def returns_waves(path, accesses, clock_rises=(10e-9, 20e-9, 30e-9, 40e-9)):
    """accesses: dicts of event times (s) in one cycle each: rise (clock), request (on, off), far (on, off),
    go (sae_go on) and done (on, off) for a read or None for a write, pre_off (pre_n rise), pre_on (pre_n fall), and
    restored (when the bitline comes back within 10 mV; it sits 50 mV away before)."""
    time = np.arange(0, 50e-9, 5e-12)
    clk = sum(pulse(time, rise, rise + 5e-9) for rise in clock_rises)
    far, done, request, go = (np.zeros_like(time) for _ in range(4))
    pre_n = np.zeros_like(time)
    bl = np.full_like(time, 0.92)
    for access in accesses:
        request += pulse(time, *access["request"])
        far += pulse(time, *access["far"])
        pre_n += pulse(time, access["pre_off"], access["pre_on"])
        if access["done"]:
            go += pulse(time, access["go"], access["far"][1])
            done += pulse(time, *access["done"])
        bl[(time > access["far"][0]) & (time < access["restored"])] = 0.87
    columns = []
    for wave in (np.full_like(time, VDD), clk, far, done, request, go, pre_n, bl, np.full_like(time, 0.92),
                 np.full_like(time, 0.92)):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def access(rise, request, far, done, go, pre_on, restored):
    ns = 1e-9
    return {"request": (rise + request[0] * ns, rise + request[1] * ns), "far": (rise + far[0] * ns, rise + far[1] * ns),
            "done": (rise + done[0] * ns, rise + done[1] * ns) if done else None, "go": rise + go * ns,
            "pre_off": rise + 0.5 * ns, "pre_on": rise + pre_on * ns, "restored": rise + restored * ns}


SLOW_READ = dict(request=(2.0, 6.0), far=(2.5, 6.5), done=(5.5, 6.8), go=2.9, pre_on=7.0, restored=8.0)
FAST_READ = dict(request=(1.5, 5.2), far=(1.8, 5.5), done=(3.0, 5.6), go=2.0, pre_on=5.8, restored=6.2)
WRITE = dict(request=(1.0, 5.3), far=(1.2, 5.7), done=None, go=0.0, pre_on=6.0, restored=9.5)


def make_access(rise, shape):
    return access(rise, shape["request"], shape["far"], shape["done"], shape["go"], shape["pre_on"], shape["restored"])


@pytest.mark.parametrize("order", [(SLOW_READ, FAST_READ, WRITE), (WRITE, FAST_READ, SLOW_READ)])
def test_returns_known_in_both_orders(tmp_path, order):
    accesses = [make_access(rise, shape) for rise, shape in zip((10e-9, 20e-9, 30e-9), order)]
    returns_waves(tmp_path / "r.txt", accesses)
    figures = readcheck.return_figures(readcheck.returns(readcheck.read_returns_waves(tmp_path / "r.txt")))
    expected = {"wl_far_rise_max_ns": 2.5, "wl_far_rise_min_ns": 1.2, "wl_far_fall_max_ns": 6.5,
                "wl_far_fall_min_ns": 5.5, "done_rise_max_ns": 5.5, "done_rise_min_ns": 3.0,
                "done_fall_max_ns": 6.8, "done_fall_min_ns": 5.6,
                "wl_to_done_ns": 3.5, "sae_go_to_done_ns": 2.6, "wl_fall_to_far_ns": 0.5, "restore_ns": 3.5}
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_returns_need_a_read_and_a_restore(tmp_path):
    returns_waves(tmp_path / "w.txt", [make_access(10e-9, WRITE)])
    with pytest.raises(ValueError, match="no read"):
        readcheck.returns(readcheck.read_returns_waves(tmp_path / "w.txt"))
    late = dict(SLOW_READ, restored=10.5)
    returns_waves(tmp_path / "l.txt", [make_access(10e-9, late)])
    with pytest.raises(ValueError, match="not restored"):
        readcheck.returns(readcheck.read_returns_waves(tmp_path / "l.txt"))


def test_precharge_level_above_the_clamp_counts_as_restored(tmp_path):
    # precharge holds both bitlines 15 mV above VCLAMP: restored, though not at VCLAMP
    returns_waves(tmp_path / "r.txt", [make_access(10e-9, SLOW_READ)])
    data = np.loadtxt(tmp_path / "r.txt")
    data[:, 15] += 0.015
    data[:, 17] = np.where(data[:, 17] > 0.9, data[:, 17] + 0.015, data[:, 17])
    np.savetxt(tmp_path / "r.txt", data)
    figures = readcheck.return_figures(readcheck.returns(readcheck.read_returns_waves(tmp_path / "r.txt")))
    assert figures["restore_ns"] == pytest.approx(1.0, abs=0.01)


def test_returns_waves_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        readcheck.read_returns_waves(tmp_path / "absent.txt")
    (tmp_path / "g.txt").write_text("0 1 2\n1 x 3\n")
    with pytest.raises(ValueError):
        readcheck.read_returns_waves(tmp_path / "g.txt")


SDC_RETURNS = """set_input_delay -clock clk -max -rise 3.16 [get_ports wl_far]
set_input_delay -clock clk -min -rise 1.43 [get_ports wl_far]
set_input_delay -clock clk -max -fall 7.63 [get_ports wl_far]
set_input_delay -clock clk -min -fall 5.72 [get_ports wl_far]
set_input_delay -clock clk -max -rise 5.89 [get_ports sense_done]
set_input_delay -clock clk -min -rise 2.84 [get_ports sense_done]
set_input_delay -clock clk -max -fall 7.95 [get_ports sense_done]
set_input_delay -clock clk -min -fall 5.82 [get_ports sense_done]
set_input_delay -clock clk -max 7.0 $requests
"""


def covered_returns():
    return {"wl_far_rise_max_ns": 3.10, "wl_far_rise_min_ns": 1.50, "wl_far_fall_max_ns": 7.60, "wl_far_fall_min_ns": 5.80,
            "done_rise_max_ns": 5.80, "done_rise_min_ns": 2.90, "done_fall_max_ns": 7.90, "done_fall_min_ns": 5.90}


def test_sdc_returns_parsed():
    delays = readcheck.sdc_returns(SDC_RETURNS)
    assert len(delays) == 8
    assert delays[("wl_far", "max", "fall")] == 7.63
    assert delays[("sense_done", "min", "rise")] == 2.84


def test_sdc_margin_is_the_least_and_keeps_its_sign():
    delays = readcheck.sdc_returns(SDC_RETURNS)
    assert readcheck.sdc_margin(covered_returns(), delays) == pytest.approx(0.03)   # wl_far fall: 7.63 - 7.60
    late_done = dict(covered_returns(), done_rise_max_ns=6.09)
    assert readcheck.sdc_margin(late_done, delays) == pytest.approx(-0.20)
    early_far = dict(covered_returns(), wl_far_rise_min_ns=1.23)
    assert readcheck.sdc_margin(early_far, delays) == pytest.approx(-0.20)


def test_sdc_without_a_return_or_with_a_garbled_one_fails():
    with pytest.raises(ValueError, match="sense_done min fall"):
        readcheck.sdc_returns(SDC_RETURNS.replace("-min -fall 5.82 [get_ports sense_done]", "-min -fall 5.82 [get_ports done]"))
    with pytest.raises(ValueError, match="not a number"):
        readcheck.sdc_returns(SDC_RETURNS.replace("3.16", "3.1x"))
    with pytest.raises(ValueError, match="twice"):
        readcheck.sdc_returns(SDC_RETURNS + "set_input_delay -clock clk -max -rise 3.20 [get_ports wl_far]\n")
