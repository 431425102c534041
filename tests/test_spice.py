from pathlib import Path

import pytest

from etfuse.spice import (
    ERROR_MARKERS,
    ROOT,
    SpiceError,
    bench_includes,
    check_log,
    parse,
    render,
    run,
    spiceinit,
)

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_bytes()


# read.log with one fault each, as the runner must refuse it
BROKEN = {
    "missing": [(b"bit5 = 1\n", b"")],
    "nonnumeric": [(b"trim_code = 16\n", b"trim_code = \n")],
    "nan": [(b"margin3_mv = 5.4813\n", b"margin3_mv = nan\n")],
    "garbled": [(b"bit3 = 1\nbit4 = 0\n", b"bit3 = 1bit4 = 0\n")],
    "binary": [(b"bit1 = 1\n", b"bit1 = 1\n\0\0\xff\xfe")],
    "duplicate": [(b"valid = 1\n", b"valid = 1\nvalid = 0\n")],
    "error": [(b"valid = 1\n", b"valid = 1\nError: measure  t_valid  when(WHEN) : out of interval\n")],
    "timestep": [
        (
            b"No. of Data Rows : 5414\n",
            b"doAnalyses: TRAN:  Timestep too small; time = 1.84e-06, timestep = 1.25e-20\n\ntran simulation(s) aborted\n",
        )
    ],
    "no_analysis": [(b"No. of Data Rows : 1\n", b""), (b"No. of Data Rows : 5414\n", b"")],
    "aborted": [(b"No. of Data Rows : 5414\n", b"No. of Data Rows : 5414\n\ntran simulation(s) aborted\n")],
}


def broken(name):
    raw = log("read.log")
    for old, new in BROKEN[name]:
        assert raw.count(old) == 1, old
        raw = raw.replace(old, new)
    return raw


# rendering

def test_render_places_includes_and_overrides():
    deck = "title\n.include /kit/cells.spice\n.subckt a x\n.ends\n.param m0=0\n.end\n"
    lines = render(deck, ["/h.spice", "/n.spice"], {"m0": 0.002, "trim_in": 16}).splitlines()
    assert lines == [
        "title",
        ".include /h.spice",
        ".include /n.spice",
        ".include /kit/cells.spice",
        ".subckt a x",
        ".ends",
        ".param m0=0",
        ".param m0=0.002",
        ".param trim_in=16",
        ".end",
    ]


def test_render_inlines_project_includes(tmp_path):
    (tmp_path / "inner.spice").write_text('.model lib d_cosim simulation="$ROOT/build/lib.so"\n')
    (tmp_path / "outer.spice").write_text("* outer\n.include $ROOT/inner.spice\n")
    lines = render("title\n.include $ROOT/outer.spice\n.end\n", root=tmp_path).splitlines()
    assert lines == ["title", "* outer", f'.model lib d_cosim simulation="{tmp_path}/build/lib.so"', ".end"]


def test_render_fails_on_missing_project_include(tmp_path):
    with pytest.raises(SpiceError, match="not_there.spice is missing"):
        render((CASES / "missing_include.sp").read_text())


def test_render_without_end_appends():
    assert render("title\nr1 a 0 1k", overrides={"rbot": 1.5e3}).splitlines()[-1] == ".param rbot=1500"


def test_spiceinit_lists_kit_models(tmp_path, monkeypatch):
    folder = tmp_path / "ihp-sg13g2/libs.tech/ngspice/osdi"
    folder.mkdir(parents=True)
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        (folder / f"{name}.osdi").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    config = tmp_path / "etfuse.toml"
    config.write_text('[spice]\ninit = ["set xtrtol=50"]\n')
    lines = spiceinit(config=config).splitlines()
    assert lines[:4] == ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    assert lines[4:8] == [f"osdi {folder}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    assert lines[8:] == ["set xtrtol=50"]
    assert spiceinit(kit=False, config=config).splitlines() == lines[:4] + lines[8:]

    (folder / "psp103.osdi").unlink()
    with pytest.raises(SpiceError, match="psp103.osdi"):
        spiceinit()


def test_bench_includes_order(tmp_path, monkeypatch):
    cells = tmp_path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cells.parent.mkdir(parents=True)
    for path in (cells, tmp_path / "header.spice", tmp_path / "netlist.spice"):
        path.write_text("*\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    assert bench_includes() == [tmp_path / "header.spice", cells, tmp_path / "netlist.spice"]

    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SpiceError, match="SIGNOFF_NETLIST"):
        bench_includes()


# logs

def test_good_log():
    figures = check_log(log("read.log"), 0, ["bit0", "bit3", "trim_code", "valid", "t_valid_us"])
    assert figures["bit0"] == 1
    assert figures["bit2"] == 0
    assert figures["trim_code"] == 16
    assert figures["data"] == 0x2B
    assert figures["margin0_mv"] == 5.48199
    assert figures["t_valid_us"] == 5.10139


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing", "bit5 is missing"),
        ("nonnumeric", "trim_code is not a number"),
        ("nan", "margin3_mv is not finite"),
        ("garbled", "bit3 is not a number"),
        ("binary", "garbled"),
        ("duplicate", "valid is printed with different values"),
        ("error", "Error: measure"),
        ("timestep", "Timestep too small"),
        ("no_analysis", "no analysis"),
        ("aborted", "simulation\\(s\\) aborted"),
    ],
)
def test_bad_log_fails(name, message):
    required = [f"bit{i}" for i in range(8)] + [f"margin{i}_mv" for i in range(8)] + ["trim_code", "valid"]
    check_log(log("read.log"), 0, required)
    with pytest.raises(SpiceError, match=message):
        check_log(broken(name), 0, required)


@pytest.mark.parametrize("marker", ERROR_MARKERS)
def test_every_error_marker_fails(marker):
    raw = log("read.log").replace(b"cal_err = 0", f"{marker} in the run\ncal_err = 0".encode())
    with pytest.raises(SpiceError, match="ngspice error"):
        check_log(raw, 0, ["bit0"])


def test_exit_status_fails():
    with pytest.raises(SpiceError, match="status 1"):
        check_log(log("read.log"), 1, ["bit0"])


def test_parse_keeps_unrequired_junk_out():
    text = "a = 1\nb = x\nc = 2 targ= 3e-9 trig= 1e-9\nd = 1\nd = 2\nvavg =  5.9e-01 from=  0.0e+00 to=  1.0e-08\n"
    assert parse(text) == {"a": 1.0, "c": 2.0, "vavg": 0.59}


# real ngspice

def test_divider_runs_in_ngspice(tmp_path):
    deck = render((CASES / "divider.sp").read_text(), overrides={"rbot": 3000})
    figures = run(deck, tmp_path, ["vout", "iin_ua"], kit=False)
    assert figures["vout"] == pytest.approx(0.9, rel=1e-9)
    assert figures["iin_ua"] == pytest.approx(300, rel=1e-6)
    assert "$ROOT" not in (tmp_path / "deck.sp").read_text()
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1\n")


@pytest.mark.parametrize("name, message", [("no_analysis.sp", "no analysis")])
def test_broken_deck_fails_in_ngspice(tmp_path, name, message):
    deck = render((CASES / name).read_text())
    with pytest.raises(SpiceError, match=message):
        run(deck, tmp_path, ["vout"], kit=False)


def test_spiceinit_takes_the_configured_settings():
    import tomllib
    from etfuse.spice import CONFIG
    configured = tomllib.loads(CONFIG.read_text())["spice"]["init"]
    assert any(line.startswith("set xtrtol=") for line in configured)
    assert spiceinit(kit=False).splitlines()[4:] == configured


@pytest.mark.parametrize("text, message", [
    ("[spice]\ninit = 7\n", "not a list"),
    ("[spice]\ninit = [\"set xtrtol=50\"\n", "cannot read"),
])
def test_spiceinit_fails_on_garbled_settings(tmp_path, text, message):
    config = tmp_path / "etfuse.toml"
    config.write_text(text)
    with pytest.raises(SpiceError, match=message):
        spiceinit(kit=False, config=config)


def test_spiceinit_fails_without_configuration(tmp_path):
    with pytest.raises(SpiceError, match="cannot read"):
        spiceinit(kit=False, config=tmp_path / "none.toml")


def test_notes_on_standard_error_do_not_split_a_figure():
    out = b"reference_level = 0.177416\nNo. of Data Rows : 1\n"
    notes = b"Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert check_log(out, 0, ["reference_level"], notes)["reference_level"] == pytest.approx(0.177416)


def test_an_error_on_standard_error_fails():
    out = b"reference_level = 0.177416\nNo. of Data Rows : 1\n"
    with pytest.raises(SpiceError, match="ngspice error"):
        check_log(out, 0, ["reference_level"], b"Error: incomplete or empty netlist\n")


# gear rerun after a stop

GOOD = b"vout = 0.9\nNo. of Data Rows : 25\n"
STOP = b"doAnalyses: TRAN:  Timestep too small; time = 1.84e-06, timestep = 1.25e-20\n\ntran simulation(s) aborted\n"
SWITCHED = "title\n.param gear=0\nr1 a 0 1k\n.end\n"


@pytest.fixture
def reruns():
    from etfuse import spice
    spice.gear_reruns.clear()
    yield spice.gear_reruns
    spice.gear_reruns.clear()


def fake_ngspice(monkeypatch, *logs):
    """ngspice that writes the given (stdout, stderr, status) once a call, and keeps the decks."""
    from etfuse import spice
    decks = []
    queue = list(logs)

    def fake_run(command, cwd, env, stdin, stdout, stderr):
        decks.append((Path(cwd) / "deck.sp").read_text())
        fake_ngspice.envs.append(env)
        out, err, status = queue.pop(0)
        stdout.write(out)
        stderr.write(err)
        return spice.subprocess.CompletedProcess(command, status)

    fake_ngspice.envs = []
    monkeypatch.setattr(spice.subprocess, "run", fake_run)
    return decks


def test_ngspice_runs_with_malloc_perturb(tmp_path, monkeypatch, reruns):
    monkeypatch.setenv("MALLOC_PERTURB_", "0")
    fake_ngspice(monkeypatch, (GOOD, b"", 0))
    run(SWITCHED, tmp_path, ["vout"], kit=False)
    assert [env["MALLOC_PERTURB_"] for env in fake_ngspice.envs] == ["85"]


def test_make_and_ci_export_the_runner_malloc_perturb():
    from etfuse import spice
    assert f"export MALLOC_PERTURB_ := {spice.MALLOC_PERTURB}\n" in (ROOT / "Makefile").read_text()
    assert f"export MALLOC_PERTURB_={spice.MALLOC_PERTURB}\n" in (ROOT / ".ci" / "run").read_text()


def test_stop_is_rerun_once_with_gear(tmp_path, monkeypatch, capsys, reruns):
    decks = fake_ngspice(monkeypatch, (STOP, b"", 1), (GOOD, b"", 0))
    figures = run(SWITCHED, tmp_path, ["vout"], kit=False)
    assert figures["vout"] == pytest.approx(0.9)
    assert len(decks) == 2
    assert decks[0] == SWITCHED
    assert decks[1].splitlines()[-2:] == [".param gear=1", ".end"]
    assert (tmp_path / "stopped.log").read_bytes() == STOP
    assert (tmp_path / "stopped.sp").read_text() == SWITCHED
    assert (tmp_path / "ngspice.log").read_bytes() == GOOD
    assert reruns == [tmp_path]
    out = capsys.readouterr().out
    assert "gear rerun" in out and "=" not in out


def test_stop_on_standard_error_is_rerun(tmp_path, monkeypatch, reruns):
    decks = fake_ngspice(monkeypatch, (b"No. of Data Rows : 3\n", STOP, 0), (GOOD, b"", 0))
    assert run(SWITCHED, tmp_path, ["vout"], kit=False)["vout"] == pytest.approx(0.9)
    assert len(decks) == 2


def test_stop_under_gear_too_fails(tmp_path, monkeypatch, reruns):
    decks = fake_ngspice(monkeypatch, (STOP, b"", 0), (STOP, b"", 0))
    with pytest.raises(SpiceError, match="under gear too"):
        run(SWITCHED, tmp_path, ["vout"], kit=False)
    assert len(decks) == 2
    assert reruns == [tmp_path]


def test_rerun_with_a_garbled_log_fails(tmp_path, monkeypatch, reruns):
    fake_ngspice(monkeypatch, (STOP, b"", 0), (b"vout = 0.9\n\0\0\xff", b"", 0))
    with pytest.raises(SpiceError, match="garbled"):
        run(SWITCHED, tmp_path, ["vout"], kit=False)


def test_rerun_without_its_figure_fails(tmp_path, monkeypatch, reruns):
    fake_ngspice(monkeypatch, (STOP, b"", 0), (b"No. of Data Rows : 25\n", b"", 0))
    with pytest.raises(SpiceError, match="vout is missing"):
        run(SWITCHED, tmp_path, ["vout"], kit=False)


def test_stop_without_the_gear_parameter_is_not_rerun(tmp_path, monkeypatch, reruns):
    decks = fake_ngspice(monkeypatch, (STOP, b"", 0), (GOOD, b"", 0))
    with pytest.raises(SpiceError, match="Timestep too small"):
        run("title\nr1 a 0 1k\n.end\n", tmp_path, ["vout"], kit=False)
    assert len(decks) == 1
    assert reruns == []


def test_stop_of_a_deck_already_on_gear_is_not_rerun(tmp_path, monkeypatch, reruns):
    decks = fake_ngspice(monkeypatch, (STOP, b"", 0))
    with pytest.raises(SpiceError, match="Timestep too small"):
        run(SWITCHED.replace(".end", ".param gear=1\n.end"), tmp_path, ["vout"], kit=False)
    assert len(decks) == 1


def test_other_errors_are_not_rerun(tmp_path, monkeypatch, reruns):
    decks = fake_ngspice(monkeypatch, (GOOD + b"Error: measure  t_valid  when(WHEN) : out of interval\n", b"", 0))
    with pytest.raises(SpiceError, match="Error: measure"):
        run(SWITCHED, tmp_path, ["vout"], kit=False)
    assert len(decks) == 1


def test_missing_log_fails(tmp_path, monkeypatch, reruns):
    from etfuse import spice

    def fake_run(command, cwd, env, stdin, stdout, stderr):
        (Path(cwd) / "ngspice.log").unlink()
        return spice.subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(spice.subprocess, "run", fake_run)
    with pytest.raises(SpiceError, match="cannot read the log"):
        run(SWITCHED, tmp_path, ["vout"], kit=False)


def test_empty_log_fails(tmp_path, monkeypatch, reruns):
    fake_ngspice(monkeypatch, (b"", b"", 0))
    with pytest.raises(SpiceError, match="no analysis"):
        run(SWITCHED, tmp_path, ["vout"], kit=False)


@pytest.mark.parametrize("name", ["readpath.spi", "trippath.spi"])
def test_read_family_decks_carry_the_gear_switch(name):
    text = (ROOT / "benches" / name).read_text()
    assert ".param gear=0" in text
    assert "Vpar_gear par_gear 0 {gear}" in text
    assert "option method=gear" in text
    assert "supply_op" not in text


# end of the transient

def end_check(name):
    """The lines of a read-family deck that fail a transient ended short of its stop."""
    lines = (ROOT / "benches" / name).read_text().splitlines()
    start = lines.index("* the transient must reach its stop")
    return lines[start:lines.index("end", start) + 1]


@pytest.mark.parametrize("name", ["readpath.spi", "trippath.spi"])
def test_read_family_end_check(tmp_path, name):
    deck = (CASES / "transient_end.sp").read_text().replace("* end check", "\n".join(end_check(name)))
    assert run(deck, tmp_path / "whole", ["vout"], kit=False)["vout"] == pytest.approx(1, abs=1e-3)

    with pytest.raises(SpiceError, match="status 1"):
        run(deck.replace("* cut", "stop when time ge 40n"), tmp_path / "cut", ["vout"], kit=False)
    log = (tmp_path / "cut" / "ngspice.log").read_text()
    assert "short of its stop" in log
    assert "vout =" not in log
