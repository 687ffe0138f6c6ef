import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tidegen.blocks.ota import FIXED_SHARE
from tidegen.design import kept
from tidegen.measure.figures import MeasureError, read_figures
from tidegen.measure.ota import (CELLS, CM_CODES, GAIN_CODES, HEADROOM_CODES, STEP_CODES, STEP_FILE, TAIL_NODES,
                                 UGF_CODE, floating_load, further_from_one, operating_figures, noise_estimates, noise_figures,
                                 step_figures, step_responses, ugf_figures, ugf_ratio)
from tidegen.measure.step import MIN_SAMPLES, measure_step, read_waveforms

ROOT = Path(__file__).resolve().parents[1]
DECKS = {name: ROOT / "benches" / f"{name}.sp" for name in ("ota", "ota_cmstep", "ota_noise")}
WIRES = ("v(outp)", "v(outn)", "v(hpp)", "v(hpn)")

STEP = 50e-9
LATE = (800e-9, 1000e-9)
INITIAL = 0.9
CHANGE = 0.02
PRINT = 0.5e-9


def params(deck: Path) -> dict[str, str]:
    return dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", deck.read_text()))


def loops(deck: Path, variable: str) -> list[list[str]]:
    return [line.split()[2:] for line in deck.read_text().splitlines() if line.split()[:2] == ["foreach", variable]]


# DECKS AGAINST THE KEPT SIZING
@pytest.mark.parametrize("name", DECKS)
def test_deck_bias_is_the_kept_sizing(name):
    sizing = kept.read()
    values = params(DECKS[name])
    assert float(values["tail_step_na"]) == pytest.approx(sizing.tail_step * 1e9, rel=1e-9)
    assert int(values["base"]) == sizing.base
    assert float(values["c1_pf"]) == pytest.approx(sizing.c1 * 1e12, rel=1e-9)
    if name in ("ota", "ota_cmstep"):
        assert float(values["tail_w"]) == sizing.parts["tail"].width
        assert float(values["tail_l"]) == sizing.parts["tail"].length


@pytest.mark.parametrize("name", ["ota", "ota_cmstep"])
def test_the_fix_sink_draws_the_fixed_share(name):
    # The sink is tail units on NB, so it carries FIXED_SHARE of I_T when its units number 16 times that
    sinks = re.findall(r"(?m)^Xfix\d+ fix\d+ nb\d+ 0 0 sky130_fd_pr__nfet_01v8 w=\{(\d+)\*tail_w\} l=\{tail_l\}$", DECKS[name].read_text())
    assert sinks and all(int(units) == round(16 * FIXED_SHARE) for units in sinks)
    assert "Ifix" not in DECKS[name].read_text()


def test_decks_cover_the_codes_and_nodes_that_the_post_reads():
    assert loops(DECKS["ota"], "code") == [[str(code) for code in sorted({UGF_CODE, *GAIN_CODES, *CM_CODES, *HEADROOM_CODES})]]
    assert loops(DECKS["ota"], "node") == [list(TAIL_NODES[cell]) for cell in CELLS]
    assert loops(DECKS["ota_cmstep"], "code") == [[str(code) for code in STEP_CODES]]
    text = DECKS["ota_cmstep"].read_text()
    assert f"wrdata {STEP_FILE.format(code='{$code}')} {' '.join(WIRES)}" in text
    assert params(DECKS["ota_noise"])["code"] == str(UGF_CODE)


# STEP MEASUREMENT
def write_waveforms(path: Path, time, wires: dict[str, np.ndarray]) -> Path:
    lines = [" time " + " ".join(wires)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(time, *wires.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def timeline(stop=LATE[1], step=PRINT):
    return np.linspace(0, stop, int(round(stop / step)) + 1)


def bump(time, peak_pct, rise=20e-9, fall=40e-9):
    """A step to the final value that crosses it once, up to peak_pct of the change, and then returns to it."""
    final = INITIAL + CHANGE
    peak = final + CHANGE * peak_pct / 100
    return np.interp(time, [0, STEP, STEP + rise, STEP + rise + fall, LATE[1]], [INITIAL, INITIAL, peak, final, final])


def second_order(time, zeta, frequency=20e6):
    omega = 2 * math.pi * frequency
    damped = omega * math.sqrt(1 - zeta ** 2)
    after = np.clip(time - STEP, 0, None)
    response = 1 - np.exp(-zeta * omega * after) / math.sqrt(1 - zeta ** 2) * np.sin(damped * after + math.acos(zeta))
    return INITIAL + CHANGE * np.where(time >= STEP, response, 0.0)


@pytest.mark.parametrize("peak_pct", [20.05, 19.95], ids=["past_20", "under_20"])
def test_overshoot_at_the_limit(peak_pct):
    time = timeline()
    step = measure_step(time, bump(time, peak_pct), STEP, LATE)
    assert step.overshoot_pct == pytest.approx(peak_pct, abs=1e-6)
    assert (step.overshoot_pct > 20) == (peak_pct > 20)
    assert step.ringing_pct == pytest.approx(0, abs=1e-9)


def test_falling_step_reads_its_overshoot_below_the_final_value():
    time = timeline()
    falling = 2 * INITIAL - bump(time, 12.0)
    step = measure_step(time, falling, STEP, LATE)
    assert step.final < step.initial
    assert step.overshoot_pct == pytest.approx(12.0, abs=1e-6)


@pytest.mark.parametrize("zeta", [0.2, 0.456, 0.7])
def test_second_order_overshoot_is_the_hand_figure(zeta):
    time = timeline(step=0.1e-9)
    hand = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    step = measure_step(time, second_order(time, zeta), STEP, LATE)
    assert step.overshoot_pct == pytest.approx(hand, rel=0.005)


def test_sustained_ringing_fails_the_late_window():
    # Whole periods fill the late window, and the last sample sits on the final value
    time = timeline()
    frequency = 20e6
    ringing = np.where(time >= STEP, INITIAL + CHANGE + 0.05 * CHANGE * np.sin(2 * math.pi * frequency * (time - STEP)), INITIAL)
    assert ringing[-1] == pytest.approx(INITIAL + CHANGE, abs=1e-12)
    step = measure_step(time, ringing, STEP, LATE)
    assert step.final == pytest.approx(INITIAL + CHANGE, abs=1e-6)
    assert step.ringing_pct > 2
    assert step.ringing_pct == pytest.approx(5, rel=0.01)


@pytest.mark.parametrize("step_time, late", [
    (0.0, LATE), (LATE[1], LATE), (-1e-9, LATE), (STEP, (40e-9, 1000e-9)), (STEP, (800e-9, 1001e-9)), (STEP, (900e-9, 800e-9)),
], ids=["step_at_start", "step_at_end", "step_before_run", "late_before_step", "late_past_run", "late_reversed"])
def test_window_outside_the_run_fails(step_time, late):
    time = timeline()
    with pytest.raises(MeasureError, match="outside the run"):
        measure_step(time, bump(time, 10), step_time, late)


def test_too_few_samples_fail():
    time = timeline()
    sparse = np.concatenate([np.linspace(0, STEP, MIN_SAMPLES, endpoint=False)[1:], time[time >= STEP]])
    with pytest.raises(MeasureError, match=f"{MIN_SAMPLES - 1} samples before the step"):
        measure_step(sparse, bump(sparse, 10), STEP, LATE)
    with pytest.raises(MeasureError, match=f"{MIN_SAMPLES - 1} samples in the late window"):
        measure_step(time, bump(time, 10), STEP, (LATE[1] - (MIN_SAMPLES - 2) * PRINT, LATE[1]))


@pytest.mark.parametrize("change", [0.0, 0.5e-9])
def test_flat_wire_fails(change):
    time = timeline()
    with pytest.raises(MeasureError, match="not seen"):
        measure_step(time, np.where(time >= STEP, INITIAL + change, INITIAL), STEP, LATE)


# WAVEFORM FILES
def test_read_waveforms(tmp_path):
    time = timeline()
    path = write_waveforms(tmp_path / "wave.data", time, {wire: bump(time, 5) for wire in WIRES})
    waveforms = read_waveforms(path)
    assert list(waveforms.wires) == list(WIRES)
    assert np.allclose(waveforms.time, time, rtol=1e-8, atol=0)
    with pytest.raises(MeasureError, match="no column v\\(bp\\)"):
        waveforms.wire("v(bp)")


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        read_waveforms(tmp_path / "absent.data")


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:5] + ["1.0e-09 0.9 0.9 abc 0.9"] + lines[5:],
    lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:],
    lambda lines: lines[:5] + [re.sub(r"\S+$", "nan", lines[5])] + lines[6:],
    lambda lines: lines[:5] + [lines[3]] + lines[6:],
    lambda lines: lines[1:],
    lambda lines: [],
    lambda lines: lines[:1],
], ids=["text", "short_line", "nan", "time_falls", "no_header", "empty", "header_only"])
def test_garbled_waveform_fails(tmp_path, edit):
    time = timeline()
    path = write_waveforms(tmp_path / "wave.data", time, {wire: bump(time, 5) for wire in WIRES})
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError):
        read_waveforms(path)


# WORST OVER WIRES, CASES AND CODES
def step_log(step_ns=50, late_ns=800, stop_ns=1000):
    return f"step_ns = {step_ns}\nlate_ns = {late_ns}\nstop_ns = {stop_ns}\n"


def write_run(folder: Path, peaks: dict[tuple[int, str], float]) -> Path:
    """A run folder whose waveform files give each (code, wire) its overshoot, 1 % where none is given."""
    time = timeline()
    (folder / "run.log").write_text(step_log())
    for code in STEP_CODES:
        write_waveforms(folder / STEP_FILE.format(code=code), time, {wire: bump(time, peaks.get((code, wire), 1.0)) for wire in WIRES})
    return folder


@pytest.mark.parametrize("first, second", [(12.0, 15.0), (15.0, 12.0)], ids=["outn_worse", "outp_worse"])
def test_worst_of_the_wires(tmp_path, first, second):
    folder = write_run(tmp_path, {(0, "v(outp)"): first, (0, "v(outn)"): second})
    figures = step_figures(step_responses(folder, step_log()))
    assert figures["overshoot_pct"] == pytest.approx(15.0, abs=1e-6)
    assert figures["overshoot_pct_single"] == pytest.approx(15.0, abs=1e-6)
    assert figures["overshoot_pct_hp"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("single, hp", [(5.0, 8.0), (8.0, 5.0)])
@pytest.mark.parametrize("code", STEP_CODES)
def test_worst_of_the_cases_and_codes(tmp_path, single, hp, code):
    folder = write_run(tmp_path, {(code, "v(outn)"): single, (code, "v(hpn)"): hp})
    figures = step_figures(step_responses(folder, step_log()))
    assert figures["overshoot_pct"] == pytest.approx(max(single, hp), abs=1e-6)
    assert figures["overshoot_pct_single"] == pytest.approx(single, abs=1e-6)
    assert figures["overshoot_pct_hp"] == pytest.approx(hp, abs=1e-6)


@pytest.mark.parametrize("order", [WIRES, WIRES[::-1]], ids=["forward", "reversed"])
def test_worst_ringing_in_both_orders(tmp_path, order):
    time = timeline()
    waves = {}
    for wire, amplitude in zip(order, (0.01, 0.03, 0.0, 0.0)):
        waves[wire] = bump(time, 1.0) + np.where(time >= STEP, amplitude * CHANGE * np.sin(2 * math.pi * 20e6 * (time - STEP)), 0)
    (tmp_path / "run.log").write_text(step_log())
    for code in STEP_CODES:
        write_waveforms(tmp_path / STEP_FILE.format(code=code), time, {wire: waves[wire] for wire in WIRES})
    figures = step_figures(step_responses(tmp_path, step_log()))
    assert figures["ringing_pct"] == pytest.approx(3.0, rel=0.01)


def test_missing_code_file_fails(tmp_path):
    write_run(tmp_path, {})
    (tmp_path / STEP_FILE.format(code=STEP_CODES[-1])).unlink()
    with pytest.raises(MeasureError, match="No such file"):
        step_responses(tmp_path, step_log())


# OTA FIGURES
OUTPUT = {"ota1": 173e-15, "ota2": 150e-15}     # F per wire from the OTA itself


def sizing(g=107.3e-6, corner="tt"):
    return dataclasses.replace(kept.read(), c1=0.866e-12, g={corner: g}, output={f"{cell}_{corner}": OUTPUT[cell] for cell in CELLS})


def ota_log(ugf_ratios=(1.0, 1.0), gains=None, errors=None, margins=None, g=107.3e-6, c1=0.866e-12, output=OUTPUT):
    expected = {cell: g / (2 * math.pi * (c1 + output[cell] / 2)) for cell in CELLS}
    lines = [f"ugf_hz_{cell}_code{UGF_CODE} = {ratio * expected[cell]:.12e}" for cell, ratio in zip(CELLS, ugf_ratios)]
    lines += [f"dc_gain_db_{cell}_code{code} = {(gains or {}).get((cell, code), 40.0)}" for cell in CELLS for code in GAIN_CODES]
    lines += [f"cm_error_mv_{cell}_code{code} = {(errors or {}).get((cell, code), 5.0)}" for cell in CELLS for code in CM_CODES]
    lines += [f"headroom_mv_{cell}_{node}_code{code} = {(margins or {}).get((cell, node, code), 150.0)}"
              for cell in CELLS for node in TAIL_NODES[cell] for code in HEADROOM_CODES]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("ratio", [0.899, 1.101], ids=["past_0.9", "past_1.1"])
@pytest.mark.parametrize("cell", CELLS)
def test_ugf_ratio_just_past_the_limits(ratio, cell):
    ratios = tuple(ratio if name == cell else 1.0 for name in CELLS)
    figures = ugf_figures(ota_log(ratios), "tt", sizing())
    assert figures[f"ugf_ratio_{cell}"] == pytest.approx(ratio, rel=1e-9)
    assert figures["ugf_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert not 0.9 <= figures["ugf_ratio"] <= 1.1


@pytest.mark.parametrize("ratios", [(0.95, 1.07), (1.07, 0.95)])
def test_ugf_ratio_further_from_one_in_both_orders(ratios):
    assert ugf_figures(ota_log(ratios), "tt", sizing())["ugf_ratio"] == pytest.approx(1.07, rel=1e-9)
    assert further_from_one({"a": 0.92, "b": 1.05}) == "a" and further_from_one({"a": 1.05, "b": 0.92}) == "b"


def test_ugf_ratio_is_gm_over_two_pi_c1():
    assert ugf_ratio(107.3e-6 / (2 * math.pi * 0.866e-12), 107.3e-6, 0.866e-12) == pytest.approx(1.0, rel=1e-12)
    assert floating_load(sizing(), "ota1", "tt") == pytest.approx(0.866e-12 + 86.5e-15, rel=1e-12)
    assert floating_load(sizing(), "ota2", "tt") == pytest.approx(0.866e-12 + 75e-15, rel=1e-12)
    with pytest.raises(MeasureError, match="ota1_ss_hot"):
        floating_load(sizing(), "ota1", "ss_hot")
    for g, c1 in ((0.0, 0.866e-12), (-1e-4, 0.866e-12), (math.nan, 0.866e-12), (1e-4, 0.0)):
        with pytest.raises(MeasureError):
            ugf_ratio(1e7, g, c1)


@pytest.mark.parametrize("g", [0.0, None], ids=["zero", "absent"])
def test_ugf_fails_without_g_at_the_corner(g):
    kept_sizing = sizing(0.0) if g == 0.0 else sizing(corner="ss_hot")
    with pytest.raises(MeasureError, match="G"):
        ugf_figures(ota_log(), "tt", kept_sizing)


@pytest.mark.parametrize("worse", [0, 1])
def test_gain_error_and_headroom_worst_in_both_orders(worse):
    pairs = [(("ota1", 0), ("ota2", 31)), (("ota2", 31), ("ota1", 0))][worse]
    gains = {pairs[0]: 29.9, pairs[1]: 30.1}
    errors = {(pairs[0][0], 16): 25.1, (pairs[1][0], 0): 24.9}
    margins = {(pairs[0][0], TAIL_NODES[pairs[0][0]][-1], pairs[0][1]): 49.9, (pairs[1][0], TAIL_NODES[pairs[1][0]][0], pairs[1][1]): 50.1}
    figures = operating_figures(ota_log(gains=gains, errors=errors, margins=margins))
    assert figures == {"dc_gain_db": 29.9, "cm_error_mv": 25.1, "headroom_mv": 49.9}


# NOISE FIGURES
def test_noise_ratio(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[noise_uvrms]\nota1_tt = 200.0\nota2_tt = 250.0\n")
    assert noise_figures("noise_uvrms = 230\n", "tt", noise_estimates(path)) == {"noise_ratio": pytest.approx(1.15)}
    with pytest.raises(MeasureError, match="ota1_ss_hot"):
        noise_figures("noise_uvrms = 230\n", "ss_hot", noise_estimates(path))


@pytest.mark.parametrize("table", ["[noise_uvrms]\nota1_tt = 0.0\n", "[noise_uvrms]\nota1_tt = \"200\"\n", "noise_uvrms = 3\n",
                                   "[noise_uvrms\n"], ids=["zero", "text", "not_a_table", "garbled"])
def test_noise_estimate_garbled_fails(tmp_path, table):
    path = tmp_path / "sizing.toml"
    path.write_text(table)
    with pytest.raises(MeasureError):
        noise_figures("noise_uvrms = 230\n", "tt", noise_estimates(path))


def test_noise_estimate_absent_is_none(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("base = 15\n")
    assert noise_estimates(path) is None


# RUN LOG AND COMMAND
@pytest.mark.parametrize("log", ["", "dc_gain_db = 1\n", "noise_uvrms = failed\n", "noise_uvrms = 1\nnoise_uvrms = 2\n",
                                 "noise_uvrms = 1.0e+0.5\n"], ids=["empty", "other", "failed", "repeated", "garbled"])
def test_read_figures_refuses_missing_or_garbled(log):
    with pytest.raises(MeasureError):
        read_figures(log, ["noise_uvrms"])


def command(bench, folder, *args, corner="tt"):
    environment = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT / "src"), "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner}
    return subprocess.run([sys.executable, "-m", "tidegen.measure.ota", bench, *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=environment)


def printed(stdout: str) -> dict[str, float]:
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout)}


def test_command_ota(tmp_path):
    base = kept.read()
    output = {cell: base.output[f"{cell}_tt"] for cell in CELLS}
    (tmp_path / "run.log").write_text("Circuit: bench\n" + ota_log((0.95, 1.02), g=base.g["tt"], c1=base.c1, output=output))
    done = command("ota", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["ugf_ratio"] == pytest.approx(0.95, rel=1e-5)
    assert set(figures) == {"dc_gain_db", "cm_error_mv", "headroom_mv", "ugf_ratio_ota1", "ugf_ratio_ota2", "ugf_ratio",
                            "ugf_ratio_c1_ota1", "ugf_ratio_c1_ota2"}


def test_command_cmstep(tmp_path):
    write_run(tmp_path, {(31, "v(hpp)"): 7.5})
    done = command("cmstep", tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["overshoot_pct"] == pytest.approx(7.5, rel=1e-5)


def test_command_noise(tmp_path):
    (tmp_path / "run.log").write_text("noise_uvrms = 240\n")
    (tmp_path / "sizing.toml").write_text("[noise_uvrms]\nota1_tt = 200.0\n")
    done = command("noise", tmp_path, "--sizing", tmp_path / "sizing.toml")
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == {"noise_ratio": pytest.approx(1.2)}

    # Without the sizing's table the ratio is left out, and said so
    (tmp_path / "sizing.toml").write_text("base = 15\n")
    done = command("noise", tmp_path, "--sizing", tmp_path / "sizing.toml")
    assert done.returncode == 0 and done.stdout == "" and "noise_ratio is not printed" in done.stderr


@pytest.mark.parametrize("bench, log, missing", [
    ("ota", lambda: re.sub(r"(?m)^ugf_hz_ota2.*\n", "", ota_log()), "ugf_hz_ota2_code16"),
    ("ota", lambda: re.sub(r"(?m)^headroom_mv_ota2_ct2_code31.*\n", "", ota_log()), "headroom_mv_ota2_ct2_code31"),
    ("ota", lambda: ota_log().replace("dc_gain_db_ota1_code0 = 40.0", "dc_gain_db_ota1_code0 = nan"), "dc_gain_db_ota1_code0"),
    ("cmstep", lambda: step_log().replace("late_ns = 800\n", ""), "late_ns"),
    ("noise", lambda: "", "noise_uvrms"),
], ids=["ugf", "headroom", "gain_nan", "late", "noise"])
def test_command_fails_on_a_run_log_without_the_figure(tmp_path, bench, log, missing):
    if bench == "cmstep":
        write_run(tmp_path, {})
    (tmp_path / "run.log").write_text(log())
    done = command(bench, tmp_path)
    assert done.returncode != 0
    assert missing in done.stderr


def test_command_fails_without_its_run_folder(tmp_path):
    done = command("ota", tmp_path / "absent")
    assert done.returncode != 0 and "run.log" in done.stderr
    done = command("ota", "")
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr
