import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


# CPU TABLE

def bench_cpu():
    spec = importlib.util.spec_from_file_location("bench_cpu", ROOT / "scripts" / "bench_cpu.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_a_printed_total_is_not_added_to_its_parts(tmp_path):
    script = bench_cpu()
    (tmp_path / "command.log").write_text("cpu_tuning_s = 300\ncpu_pump_s = 50\ncpu_model_s = 150\n"
                                          "cpu_s = 520\n")
    assert script.run_seconds(tmp_path) == pytest.approx(520)


def test_parts_are_added_where_no_total_is_printed(tmp_path):
    script = bench_cpu()
    (tmp_path / "command.log").write_text("cpu_settle_s = 300\nother = 4\ncpu_charge_s = 50.5\n")
    assert script.run_seconds(tmp_path) == pytest.approx(350.5)
    (tmp_path / "command.log").write_text("cpu_s = 12.5\n")
    assert script.run_seconds(tmp_path) == pytest.approx(12.5)


def test_a_run_without_a_readable_cpu_line_counts_as_none(tmp_path):
    script = bench_cpu()
    assert script.run_seconds(tmp_path) is None
    (tmp_path / "command.log").write_text("cpu_s = twelve\nmodel bench failed\n")
    assert script.run_seconds(tmp_path) is None


def test_the_table_counts_the_model_bench_once(tmp_path, capsys, monkeypatch):
    script = bench_cpu()
    for corner, total in (("typical", 1800.0), ("slow", 1700.0)):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"cpu_tuning_s = 1200\ncpu_model_s = 350\ncpu_s = {total}\n")
    monkeypatch.setattr("sys.argv", ["bench_cpu.py", str(tmp_path)])
    script.main()
    lines = capsys.readouterr().out.splitlines()
    assert any(line.split()[:2] == ["model", "typical"] and line.split()[3] == "1800" for line in lines)
    assert lines[-1].split()[2:4] == ["2", "3500"]
