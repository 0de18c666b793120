import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_levels  # noqa: E402

POWERS = {3: 9.3, 2: 4.5, 1: -0.9, 0: -6.8}


def write_run(root, corner="tt", drop=None, garble=None):
    for level, bench in plot_levels.BENCHES.items():
        folder = root / bench / corner
        folder.mkdir(parents=True)
        lines = {"rf_pout_dbm": POWERS[level], "pout_dbm": POWERS[level] + 0.2, "rf_de_pct": 40.0 - level,
                 "rf_pdc_mw": 6.0 + 6 * level, "pout_error_db": 0.2, "current_limited": int(level < 3)}
        if level == drop:
            del lines["rf_pdc_mw"]
        text = "".join(f"{name} = {value}\n" for name, value in lines.items())
        if level == garble:
            text = text.replace("rf_de_pct = ", "rf_de_pct = x")
        (folder / "command.log").write_text(text)


def test_table_lists_every_level_in_order(tmp_path):
    write_run(tmp_path)
    levels = plot_levels.read_levels(tmp_path, ["tt"])
    rows = [line for line in plot_levels.table(levels).splitlines() if line.startswith("| tt")]
    assert [row.split("|")[2].strip() for row in rows] == ["3", "2", "1", "0"]
    assert rows[0].split("|")[3].strip() == "9.30" and rows[3].split("|")[3].strip() == "-6.80"


def test_plot_is_written(tmp_path):
    write_run(tmp_path)
    out = tmp_path / "levels.png"
    assert plot_levels.main(["--run", str(tmp_path), "--corners", "tt", "--out", str(out)]) == 0
    assert out.stat().st_size > 1000


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, drop=1)
    assert plot_levels.main(["--run", str(tmp_path), "--corners", "tt", "--out", str(tmp_path / "x.png")]) == 1


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, garble=2)
    assert plot_levels.main(["--run", str(tmp_path), "--corners", "tt", "--out", str(tmp_path / "x.png")]) == 1


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path)
    assert plot_levels.main(["--run", str(tmp_path), "--corners", "tt,ss_hot", "--out", str(tmp_path / "x.png")]) == 1
