import importlib.util
import subprocess
import sys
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


def mc_runs(etfuse, *seconds):
    """mc run folders as etfuse.deck leaves them, with their sampler lines."""
    lines = []
    for number, cpu in enumerate(seconds, 1):
        run = etfuse / "spec" / "mc" / f"typ_margin_0.006_sample_{number}"
        (run / "mc").mkdir(parents=True)
        (run / "command.log").write_text(f"misread = 0\ncpu_s = {cpu + 0.3}\nruns = 1\ngear_reruns = 0\n")
        lines.append(f"{cpu}\t{(run / 'mc').resolve()}\tngspice -b deck.sp\n")
    return lines


def test_table_in_mc_units(tmp_path, capsys):
    etfuse = tmp_path / "etfuse"
    lines = mc_runs(etfuse, 30.0, 32.0)
    run = deck_run(etfuse / "spec" / "latch" / "typ_sample_1")
    sampled = tmp_path / "cpu.tsv"
    sampled.write_text("".join(lines) + f"124.0\t{run.resolve()}\tngspice -b run.sp\n40.0\t/tmp/fault\tngspice -b run.sp\n")
    assert cpu_table.main(["--cpu", str(sampled), str(etfuse)]) == 0
    out = capsys.readouterr().out
    assert "CPU unit: 31.00 s, the mean of the 2 mc runs" in out
    assert "| latch | 1 | 1 | 2.1 min | 124 s | 124 s | 4.0 |" in out
    assert "| mc | 2 | 2 | 1.0 min | 31 s | 32 s | 2.0 |" in out
    assert "ngspice CPU of the run: 226 s (7.3 units), 40 s of it outside these folders" in out


def test_unit_comes_from_etfuse_beside_the_first_folder(tmp_path, capsys):
    lines = mc_runs(tmp_path / "etfuse", 60.3)
    run = deck_run(tmp_path / "etfuse64" / "spec" / "array" / "typ")
    sampled = tmp_path / "cpu.tsv"
    sampled.write_text("".join(lines) + f"1206.0\t{run.resolve()}\tngspice -b run.sp\n")
    assert cpu_table.main(["--cpu", str(sampled), str(tmp_path / "etfuse64")]) == 0
    out = capsys.readouterr().out
    assert "a scale of 2.000" in out
    assert "| array | 1 | 1 | 20.1 min | 1206 s | 1206 s | 20.0 |" in out


def test_budget_scales_with_the_unit(tmp_path, capsys, monkeypatch):
    lines = mc_runs(tmp_path / "etfuse", 60.3)
    sampled = tmp_path / "cpu.tsv"
    sampled.write_text("".join(lines))
    monkeypatch.setattr(cpu_table, "ci_totals", lambda pid: (40000.0, 5700.0))
    assert cpu_table.main(["--cpu", str(sampled), str(tmp_path / "etfuse")]) == 0
    out = capsys.readouterr().out
    assert "40,000 s of CPU (663.3 units) against at most 42,451 s (704 units, within)" in out
    assert "95.0 minutes (94.5 units) against at most 95.5 (95 units, within)" in out

    monkeypatch.setattr(cpu_table, "ci_totals", lambda pid: (43000.0, 5800.0))
    assert cpu_table.main(["--cpu", str(sampled), str(tmp_path / "etfuse")]) == 0
    out = capsys.readouterr().out
    assert "43,000 s of CPU (713.1 units) against at most 42,451 s (704 units, over)" in out
    assert "96.7 minutes (96.2 units) against at most 95.5 (95 units, over)" in out

    monkeypatch.setattr(cpu_table, "ci_totals", lambda pid: None)
    assert cpu_table.main(["--cpu", str(sampled), str(tmp_path / "etfuse")]) == 0
    assert "its budget is 42,451 s of CPU (704 units) and 95.5 minutes (95 units)" in capsys.readouterr().out


def test_missing_mc_record_fails(tmp_path):
    sampled = tmp_path / "cpu.tsv"
    sampled.write_text("")
    (tmp_path / "etfuse" / "spec" / "latch").mkdir(parents=True)
    with pytest.raises(SystemExit, match="holds no mc run"):
        cpu_table.main(["--cpu", str(sampled), str(tmp_path / "etfuse")])

    mc_runs(tmp_path / "etfuse", 30.0)
    with pytest.raises(SystemExit, match="no CPU of the mc run"):
        cpu_table.main(["--cpu", str(sampled), str(tmp_path / "etfuse")])


def test_mc_run_with_no_cpu_fails(tmp_path):
    sampled = tmp_path / "cpu.tsv"
    sampled.write_text("".join(mc_runs(tmp_path / "etfuse", 30.0, 0.0)))
    with pytest.raises(SystemExit, match="sample_2"):
        cpu_table.main(["--cpu", str(sampled), str(tmp_path / "etfuse")])


def test_without_a_sampler_file_fails(tmp_path, capsys):
    assert cpu_table.main([str(tmp_path / "etfuse")]) == 2
    with pytest.raises(SystemExit, match="cannot read the sampler file"):
        cpu_table.main(["--cpu", str(tmp_path / "none.tsv"), str(tmp_path / "etfuse")])


def fake_process(proc, pid, parent, command, utime, stime, cutime, cstime, start=0):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    fields = ["S", parent] + [0] * 9 + [utime, stime, cutime, cstime] + [0] * 4 + [start]
    (folder / "stat").write_text(f"{pid} (x) y) " + " ".join(str(field) for field in fields) + "\n")
    (folder / "cmdline").write_bytes(b"\0".join(command) + b"\0")


def test_ci_totals_add_up_to_ci_run(tmp_path):
    ticks = cpu_table.TICKS
    (tmp_path / "uptime").write_text("1000.00 7000.00\n")
    fake_process(tmp_path, 50, 1, [b"bash"], ticks, 0, 100 * ticks, 0)
    fake_process(tmp_path, 40, 50, [b"bash", b"./.ci/run"], 2 * ticks, ticks, 30 * ticks, 4 * ticks, 400 * ticks)
    fake_process(tmp_path, 30, 40, [b"make", b"-j4", b"check"], ticks, 0, 500 * ticks, 20 * ticks)
    fake_process(tmp_path, 20, 30, [b"/bin/sh", b"-c", b"status=0"], 0, 0, 9000 * ticks, 100 * ticks)
    cpu, wall = cpu_table.ci_totals(20, tmp_path)
    assert cpu == pytest.approx(3 + 34 + 521 + 9100)
    assert wall == pytest.approx(600)


def test_ci_totals_without_ci_run(tmp_path):
    fake_process(tmp_path, 30, 1, [b"make", b"check"], 1, 0, 0, 0)
    fake_process(tmp_path, 20, 30, [b"/bin/sh", b"-c", b"status=0"], 0, 0, 0, 0)
    assert cpu_table.ci_totals(20, tmp_path) is None


def test_ci_totals_from_a_real_ci_run(tmp_path):
    script = tmp_path / ".ci" / "run"
    script.parent.mkdir()
    script.write_text(
        "#!/usr/bin/env bash\n"
        "for ((i = 0; i < 100000; i++)); do :; done\n"
        f"'{sys.executable}' -c 'import os, sys; sys.path.insert(0, sys.argv[1]); "
        f"import cpu_table; print(*cpu_table.ci_totals(os.getpid()))' '{DOC}'\n"
    )
    script.chmod(0o755)
    out = subprocess.run([str(script)], capture_output=True, text=True, check=True).stdout.split()
    cpu, wall = (float(value) for value in out)
    assert cpu > 0
    assert wall >= 0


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
