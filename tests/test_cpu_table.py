import importlib.util
import subprocess
import time
from pathlib import Path

import pytest

DOC = Path(__file__).resolve().parents[1] / "doc"


def load(name):
    spec = importlib.util.spec_from_file_location(name, DOC / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cpu_table = load("cpu_table")
cpu_sampler = load("cpu_sampler")


def deck_run(folder):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    (folder / "run.log").write_text("log\n")
    return folder


def test_sampled_runs_add_up_by_folder(tmp_path):
    bench = tmp_path / "spec" / "latch"
    first = deck_run(bench / "typ_sample_1")
    second = deck_run(bench / "typ_sample_10")
    processes = [(str(first.resolve()), 12.5), (str(second.resolve()), 40.0), (str(first.resolve() / "inner"), 2.5)]
    assert cpu_table.measure(bench, processes) == [(2, 15.0), (1, 40.0)]


def test_a_deck_run_without_a_sample_fails(tmp_path):
    bench = tmp_path / "spec" / "latch"
    deck_run(bench / "typ_sample_1")
    with pytest.raises(SystemExit, match="no ngspice process"):
        cpu_table.measure(bench, [])


def test_a_command_bench_keeps_its_own_cpu(tmp_path):
    run = tmp_path / "spec" / "trip" / "typ_sample_1"
    run.mkdir(parents=True)
    (run / "command.log").write_text("runs = 2\ncpu_s = 81.5\n")
    assert cpu_table.measure(run.parent, [(str(run.resolve() / "run01"), 70.0)]) == [(2, 81.5)]


def test_garbled_sampler_line_fails(tmp_path):
    path = tmp_path / "cpu.tsv"
    path.write_text("12.0\t/run/a\tngspice -b run.sp\nnot a line\n")
    with pytest.raises(SystemExit, match="line 2"):
        cpu_table.samples(path)


def test_sampler_file_round_trip(tmp_path):
    path = tmp_path / "cpu.tsv"
    seen = {("1", "10"): (250, "/run/b", "ngspice -b b.sp"), ("2", "11"): (1000, "/run/a", "ngspice -b a.sp")}
    cpu_sampler.write(seen, path)
    ticks = cpu_sampler.TICKS
    assert cpu_table.samples(path) == [("/run/a", round(1000 / ticks, 2)), ("/run/b", round(250 / ticks, 2))]


def test_table_in_units(tmp_path, capsys):
    bench = tmp_path / "spec" / "latch"
    run = deck_run(bench / "typ_sample_1")
    sampled = tmp_path / "cpu.tsv"
    sampled.write_text(f"234.2\t{run.resolve()}\tngspice -b run.sp\n")
    assert cpu_table.main([str(tmp_path), "117.1", "--cpu", str(sampled)]) == 0
    out = capsys.readouterr().out
    assert "| latch | 1 | 1 | 3.9 min | 234 s | 234 s | 2.0 |" in out


def started(process):
    """True once the process runs under the name ngspice."""
    for _ in range(200):
        if Path(f"/proc/{process.pid}/cmdline").read_bytes().startswith(b"ngspice\0"):
            return True
        time.sleep(0.01)
    return False


def test_sampler_keeps_its_own_session(tmp_path):
    own, other = tmp_path / "own", tmp_path / "other"
    own.mkdir()
    other.mkdir()
    command = ["bash", "-c", "exec -a ngspice sleep 60"]
    processes = [
        subprocess.Popen(command, cwd=own),
        subprocess.Popen(command, cwd=other, start_new_session=True),
    ]
    try:
        assert all(started(process) for process in processes)
        seen = {}
        cpu_sampler.sample(seen)
    finally:
        for process in processes:
            process.kill()
            process.wait()
    folders = [cwd for _, cwd, _ in seen.values()]
    assert str(own) in folders
    assert str(other) not in folders
