import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_servo  # noqa: E402
from plot_servo import StepError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DECK = (CASES / "servo_step_deck.sp").read_text()
STEP = 300e-9
END = 1.6e-6
BEFORE = 1.0594


def grid(spacing=0.1e-9):
    return np.arange(0.0, END + spacing / 2, spacing)


def first_order(change, tau):
    time = grid()
    since = np.clip(time - STEP, 0.0, None)
    return time, BEFORE + change * (1 - np.exp(-since / tau))


def second_order(change, zeta, omega, time=None):
    time = grid() if time is None else time
    since = np.clip(time - STEP, 0.0, None)
    damped = omega * math.sqrt(1 - zeta**2)
    response = 1 - np.exp(-zeta * omega * since) * (np.cos(damped * since)
                                                     + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * since))
    return time, BEFORE + change * response


def write_waveform(path, time, vgb, probe=plot_servo.PROBE):
    np.savetxt(path, np.column_stack([time, vgb]), header=f"time {probe}", comments="", fmt="%.10e")
    return path


def log_text(figures, **changed):
    printed = dict(step_peak_mv=figures["step_peak_mv"], step_final_mv=figures["step_final_mv"],
                   step_settle_ns=figures["settle_ns"])
    printed.update(changed)
    return "\n".join(f"{name} = {value:.10e}" for name, value in printed.items()) + "\n"


# known answers

@pytest.mark.parametrize("change", [2e-3, -2e-3])
def test_first_order_step(change):
    tau = 20e-9
    figures = plot_servo.step_figures(*first_order(change, tau), STEP)
    assert figures["before_v"] == pytest.approx(BEFORE, abs=1e-7)
    assert figures["step_final_mv"] == pytest.approx(change * 1e3, abs=1e-4)
    assert figures["step_peak_mv"] == pytest.approx(abs(change) * 1e3, abs=1e-4)
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=1e-4)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["band_mv"] == pytest.approx(0.2, abs=1e-4)
    assert figures["settle_ns"] == pytest.approx(tau * math.log(10) * 1e9, abs=0.05)


@pytest.mark.parametrize("change", [2e-3, -2e-3])
def test_underdamped_second_order_step(change):
    zeta, omega = 0.4, 2 * math.pi * 10e6
    fraction = math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    figures = plot_servo.step_figures(*second_order(change, zeta, omega), STEP)

    # last time outside the band, from the closed form on a grid a hundred times finer
    fine, exact = second_order(change, zeta, omega, grid(1e-12))
    band = 0.1 * abs(change) * (1 + fraction)
    outside = fine[np.abs(exact - (BEFORE + change)) > band]

    assert fraction == pytest.approx(0.2538, abs=1e-4)
    assert figures["step_final_mv"] == pytest.approx(change * 1e3, abs=1e-4)
    assert figures["step_peak_mv"] == pytest.approx(abs(change) * (1 + fraction) * 1e3, abs=1e-3)
    assert figures["overshoot_mv"] == pytest.approx(abs(change) * fraction * 1e3, abs=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(100 * fraction, abs=0.05)
    assert figures["settle_ns"] == pytest.approx((outside[-1] - STEP) * 1e9, abs=0.05)


@pytest.mark.parametrize("first, second", [(1.0e-3, 0.4e-3), (0.4e-3, 1.0e-3)])
def test_largest_excursion_and_last_exit_in_either_order(first, second):
    change, width = 2e-3, 10e-9
    time, vgb = first_order(change, 5e-9)
    for height, centre in ((first, STEP + 300e-9), (second, STEP + 600e-9)):
        vgb = vgb + height * np.exp(-((time - centre) ** 2) / (2 * width**2))
    figures = plot_servo.step_figures(time, vgb, STEP)

    band = 0.1 * (change + max(first, second))
    last_exit = 600e-9 + width * math.sqrt(2 * math.log(second / band))
    assert figures["step_peak_mv"] == pytest.approx(3.0, abs=1e-4)
    assert figures["overshoot_mv"] == pytest.approx(1.0, abs=1e-4)
    assert figures["overshoot_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(last_exit * 1e9, abs=0.05)


# waveforms that do not settle

def test_lasting_oscillation_never_settles():
    time, vgb = first_order(2e-3, 5e-9)
    vgb = vgb + 1e-3 * np.sin(2 * math.pi * 20e6 * np.clip(time - STEP, 0.0, None))
    with pytest.raises(StepError, match="settle"):
        plot_servo.step_figures(time, vgb, STEP)


def test_slow_drift_never_settles():
    with pytest.raises(StepError, match="drifts"):
        plot_servo.step_figures(*first_order(2e-3, 1e-6), STEP)


def test_no_step_fails():
    time = grid()
    with pytest.raises(StepError, match="too little"):
        plot_servo.step_figures(time, np.full_like(time, BEFORE), STEP)


# waveform files

def test_waveform_file_round_trip(tmp_path):
    path = write_waveform(tmp_path / "wave.txt", *first_order(2e-3, 20e-9))
    time, vgb = plot_servo.read_waveform(path)
    assert time[-1] == pytest.approx(END)
    assert vgb[-1] == pytest.approx(BEFORE + 2e-3, abs=1e-9)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(StepError, match="cannot read"):
        plot_servo.read_waveform(tmp_path / "absent.txt")


def test_garbled_waveform_fails():
    with pytest.raises(StepError, match="garbled"):
        plot_servo.read_waveform(CASES / "servo_step_garbled.txt")


def test_waveform_of_another_probe_fails(tmp_path):
    path = write_waveform(tmp_path / "wave.txt", *first_order(2e-3, 20e-9), probe="v(xcore_d.vgb)")
    with pytest.raises(StepError, match="header"):
        plot_servo.read_waveform(path)


def test_time_going_back_fails(tmp_path):
    time, vgb = first_order(2e-3, 20e-9)
    time[500] = time[498]
    with pytest.raises(StepError, match="increasing"):
        plot_servo.read_waveform(write_waveform(tmp_path / "wave.txt", time, vgb))


# the deck

def test_deck_step_time_is_case_c():
    assert plot_servo.step_time(DECK) == pytest.approx(300e-9)


def test_waveform_written_right_after_the_transient():
    lines = plot_servo.waveform_deck(DECK).splitlines()
    tran = lines.index("tran 0.1n 1.6u 0 0.2n")
    assert lines[tran + 1:tran + 4] == ["set wr_vecnames", "set wr_singlescale",
                                        "wrdata servo_step.txt v(xcore_c.vgb)"]
    assert len(lines) == len(DECK.splitlines()) + 3


def test_deck_without_one_transient_fails():
    with pytest.raises(StepError, match="2 tran lines"):
        plot_servo.waveform_deck(DECK.replace("tran 0.1n 1.6u 0 0.2n", "tran 0.1n 1.6u 0 0.2n\ntran 0.1n 1u"))


def test_deck_without_the_step_source_fails():
    with pytest.raises(StepError, match="0 lines for vstep_c"):
        plot_servo.step_time(DECK.replace("vstep_c ", "vother_c "))


# a corner's run

def test_corner_agrees_with_the_deck(tmp_path):
    time, vgb = second_order(2e-3, 0.4, 2 * math.pi * 10e6)
    figures = plot_servo.step_figures(time, vgb, STEP)
    path = write_waveform(tmp_path / "wave.txt", time, vgb)
    result = plot_servo.corner_result("tt", log_text(figures), path, STEP)
    assert result["overshoot_pct"] == pytest.approx(25.38, abs=0.05)


def test_corner_against_another_deck_figure_fails(tmp_path):
    time, vgb = second_order(2e-3, 0.4, 2 * math.pi * 10e6)
    figures = plot_servo.step_figures(time, vgb, STEP)
    path = write_waveform(tmp_path / "wave.txt", time, vgb)
    with pytest.raises(StepError, match="ff_cold: the waveform gives settle_ns"):
        plot_servo.corner_result("ff_cold", log_text(figures, step_settle_ns=2 * figures["settle_ns"]), path, STEP)


def test_stopped_run_names_the_corner(tmp_path):
    path = write_waveform(tmp_path / "wave.txt", *first_order(2e-3, 20e-9))
    with pytest.raises(StepError, match="^ss_hot: ngspice stopped: doAnalyses: TRAN:  Timestep too small"):
        plot_servo.corner_result("ss_hot", (CASES / "servo_step_stopped.log").read_text(), path, STEP)


def test_stopped_corner_fails_the_script(tmp_path, monkeypatch, capsys):
    good = first_order(2e-3, 20e-9)
    figures = plot_servo.step_figures(*good, STEP)

    def corner_deck(config, bench, corner, out):
        folder = Path(out) / corner / "spec" / bench / corner
        folder.mkdir(parents=True)
        return folder, DECK

    def ngspice(command, cwd, **options):
        if cwd.name == "ss_hot":
            return subprocess.CompletedProcess(command, 0, (CASES / "servo_step_stopped.log").read_text(), "")
        write_waveform(cwd / plot_servo.WAVEFORM, *good)
        return subprocess.CompletedProcess(command, 0, log_text(figures), "")

    monkeypatch.setattr(plot_servo, "signoff_corner_deck", corner_deck)
    monkeypatch.setattr(plot_servo.spice_log.subprocess, "run", ngspice)
    plot = tmp_path / "servo_step.png"
    assert plot_servo.main(["--out", str(tmp_path / "runs"), "--plot", str(plot), "--jobs", "1"]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert errors == ["plot_servo.py: ss_hot: ngspice stopped: doAnalyses: TRAN:  Timestep too small; time = 3.41208e-07, "
                      'timestep = 1.25e-19: trouble with node "xcore_c.vgb"']
    assert not plot.exists()


def test_three_corners_plot_and_print(tmp_path, monkeypatch, capsys):
    changes = {"tt": 2e-3, "ss_hot": 1.7e-3, "ff_cold": 1.5e-3}
    waves = {corner: second_order(change, 0.4, 2 * math.pi * 10e6) for corner, change in changes.items()}

    def corner_deck(config, bench, corner, out):
        folder = Path(out) / corner / "spec" / bench / corner
        folder.mkdir(parents=True)
        return folder, DECK

    def ngspice(command, cwd, **options):
        wave = waves[cwd.name]
        write_waveform(cwd / plot_servo.WAVEFORM, *wave)
        return subprocess.CompletedProcess(command, 0, log_text(plot_servo.step_figures(*wave, STEP)), "")

    monkeypatch.setattr(plot_servo, "signoff_corner_deck", corner_deck)
    monkeypatch.setattr(plot_servo.spice_log.subprocess, "run", ngspice)
    plot = tmp_path / "servo_step.png"
    assert plot_servo.main(["--out", str(tmp_path / "runs"), "--plot", str(plot), "--jobs", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ss_hot.step_final_mv"]) == pytest.approx(1.7, abs=1e-3)
    assert float(printed["ff_cold.overshoot_pct"]) == pytest.approx(25.38, abs=0.05)
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert plot.stat().st_size < 80_000
