import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settle  # noqa: E402

STEP = 5e-12


def burst_wave(settle_at_ns, final_amplitude, start_ns=10.0, stop_ns=310.0, gap_ns=100.0, early=0.5):
    """Two bursts whose carrier is early * final until settle_at_ns after en, final after."""
    time = np.arange(0, (2 * stop_ns + gap_ns + 20) * 1e-9, STEP)
    enable = np.zeros_like(time)
    rfout = np.zeros_like(time)
    for offset in (0.0, stop_ns + gap_ns - start_ns):
        begin = (start_ns + offset) * 1e-9
        end = (stop_ns + offset) * 1e-9
        on = (time >= begin) & (time < end)
        enable[on] = 1.2
        amplitude = np.where(time < begin + settle_at_ns * 1e-9, early * final_amplitude, final_amplitude)
        rfout[on] = (amplitude * np.sin(2 * math.pi * settle.CARRIER_HZ * time))[on]
    return time, rfout, enable


def test_known_settle_and_power():
    time, rfout, enable = burst_wave(120.0, 0.632)
    bursts = settle.enable_figures(time, rfout, enable, 0.6)
    for settle_ns, pout_dbm in bursts:
        assert settle_ns == pytest.approx(120.0, abs=0.5)
        assert pout_dbm == pytest.approx(10 * math.log10(0.632**2 / 100 / 1e-3), abs=0.02)


def test_amplitude_above_final_also_counts():
    time, rfout, enable = burst_wave(80.0, 0.5, early=1.5)
    bursts = settle.enable_figures(time, rfout, enable, 0.6)
    assert bursts[0][0] == pytest.approx(80.0, abs=0.5)


def test_within_one_db_counts_as_settled():
    time, rfout, enable = burst_wave(150.0, 0.5, early=0.95)
    bursts = settle.enable_figures(time, rfout, enable, 0.6)
    assert bursts[0][0] == pytest.approx(0.0, abs=0.01)


def test_worse_burst_is_reported_in_either_order(tmp_path, capsys):
    for first, second in ((60.0, 140.0), (140.0, 60.0)):
        time, rfout, enable = burst_wave(first, 0.5)
        _, late, _ = burst_wave(second, 0.5)
        half = time > 320e-9
        rfout[half] = late[half]
        path = tmp_path / "wave.txt"
        np.savetxt(path, np.column_stack([time, rfout, time, enable]))
        assert settle.main([str(path), "--vdd", "1.2"]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["settle_ns"]) == pytest.approx(140.0, abs=0.5)


def test_missing_file_fails(tmp_path):
    assert settle.main([str(tmp_path / "absent.txt"), "--vdd", "1.2"]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0 0\n1e-12 nonsense 1e-12 0\n")
    assert settle.main([str(path), "--vdd", "1.2"]) == 1


def test_one_burst_only_fails(tmp_path):
    time, rfout, enable = burst_wave(50.0, 0.5)
    enable[time > 320e-9] = 0
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, rfout, time, enable]))
    assert settle.main([str(path), "--vdd", "1.2"]) == 1
