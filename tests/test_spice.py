import pytest

from thocs import spice


def test_typical_resistor_corner_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    corner = spice.corner_from_env()
    assert (corner["res"], corner["cap"]) == ("nom", "nom")
    assert "res_typical__cap_typical.spice" in spice.header_text(corner)


def test_slow_corner_header(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_SEED", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    corner = spice.corner_from_env("ss")
    header = spice.header_text(corner)
    assert "parameters_fet_ss.spice" in header
    assert "res_high__cap_high.spice" in header
    assert ".temp 125" in header
    assert ".param vdd=1.71" in header
    assert ".param MC_MM_SWITCH=0" in header


def test_seed_switches_mismatch_on(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    corner = spice.corner_from_env("tt")
    header = spice.header_text(corner)
    assert ".param MC_MM_SWITCH=1" in header
    assert ".option seed=7" in header


def test_unknown_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.corner_from_env("nokit")


def test_figures_parsed():
    log = "Circuit: x\ncomparator_delay_ps = 215.7\ncount = 3\nnot a figure = here\n"
    assert spice.parse_log(log) == {"comparator_delay_ps": 215.7, "count": 3.0}


@pytest.mark.parametrize("line", [
    "Error: measure  tbad  trig(TRIG) : out of interval",
    " meas tran tbad trig v(a) val=0.9 rise=5 targ v(y) val=0.9 fall=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9, timestep = 1e-21: trouble with node x",
    "Could not find a valid modelname",
    "Note: Transient op started",
    "Warning: source stepping failed",
])
def test_simulation_errors_raise(line):
    with pytest.raises(spice.SimulationError):
        spice.parse_log(f"tdel_ps = 26.9\n{line}\n")


def test_exit_code_raises():
    with pytest.raises(spice.SimulationError):
        spice.parse_log("a = 1\n", returncode=1)


def test_operating_point_by_gmin_stepping_passes():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nlane_done = 1\n"
    assert spice.parse_log(log) == {"lane_done": 1.0}


class _Done:
    stdout = "x = 1\n"
    stderr = ""
    returncode = 0


def test_run_outside_signoff_reads_the_project_start_up_file(monkeypatch, tmp_path):
    seen = {}
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: seen.update(kwargs) or _Done())
    assert spice.run("t\n.end\n", tmp_path) == {"x": 1.0}
    assert seen["env"]["SPICE_USERINIT_DIR"] == str(spice.SPICEINIT)
    assert "set ngbehavior=hsa" in (spice.SPICEINIT / ".spiceinit").read_text().splitlines()


def test_run_under_signoff_keeps_its_start_up_file(monkeypatch, tmp_path):
    seen = {}
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "given"))
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: seen.update(kwargs) or _Done())
    spice.run("t\n.end\n", tmp_path)
    assert seen["env"]["SPICE_USERINIT_DIR"] == str(tmp_path / "given")
