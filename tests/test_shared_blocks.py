import pytest

from benches import lane

CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0, "res": "nom", "cap": "nom", "seed": None}


def signoff_env(monkeypatch, tmp_path, bench, netlist_text, header_text="* tt\n.include models\n"):
    run = tmp_path / "build" / "signoff" / "lane" / "spec" / bench / "tt"
    run.mkdir(parents=True)
    header = run / "header.spice"
    header.write_text(header_text)
    netlist = run / "cells.spice"
    netlist.write_text(netlist_text)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return run


def test_no_shared_folder_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert lane.shared_folder(CORNER) is None
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "skew" / "sf" / "lane"))
    assert lane.shared_folder(CORNER) is None


def test_benches_of_one_run_share_a_folder(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, "lane", "* The cells of bench lane\n.subckt dff d ck q\n.ends\n")
    first = lane.shared_folder(CORNER)
    signoff_env(monkeypatch, tmp_path, "blocks", "* The cells of bench blocks\n.subckt dff d ck q\n.ends\n")
    assert lane.shared_folder(CORNER) == first
    assert first.parent == tmp_path / "build" / "signoff" / "lane" / "fitted_blocks"


def test_other_cells_or_corner_do_not_share(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, "lane", ".subckt dff d ck q\n.ends\n")
    first = lane.shared_folder(CORNER)
    signoff_env(monkeypatch, tmp_path, "blocks", ".subckt dff d ck qb\n.ends\n")
    assert lane.shared_folder(CORNER) != first
    signoff_env(monkeypatch, tmp_path, "aggressor", ".subckt dff d ck q\n.ends\n")
    assert lane.shared_folder(dict(CORNER, vdd=1.62)) != first


def test_run_once_computes_once(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return {"pi_data_inl_deg": 5.25, "pi_data_reversals": 0}

    assert lane.run_once(tmp_path, "pi_data", compute) == {"pi_data_inl_deg": 5.25, "pi_data_reversals": 0.0}
    assert lane.run_once(tmp_path, "pi_data", compute) == {"pi_data_inl_deg": 5.25, "pi_data_reversals": 0.0}
    assert len(calls) == 1


def test_run_once_after_a_failed_run_computes_again(tmp_path):
    def broken():
        raise RuntimeError("ngspice stopped")

    with pytest.raises(RuntimeError):
        lane.run_once(tmp_path, "tx", broken)
    assert not (tmp_path / "tx.figures.json").exists()
    assert lane.run_once(tmp_path, "tx", lambda: {"tx_delay_rise_ps": 80.0}) == {"tx_delay_rise_ps": 80.0}


def test_run_once_rejects_a_garbled_saved_file(tmp_path):
    (tmp_path / "rx.figures.json").write_text("{not json")
    with pytest.raises(ValueError):
        lane.run_once(tmp_path, "rx", lambda: {"comparator_threshold_pos_mv": 20.0})


def test_run_once_leaves_what_compute_wrote_under_the_same_name(tmp_path):
    def fit():
        (tmp_path / "params.json").write_text('{"tx_delay_rise_ps": 80.0}')
        return {}

    lane.run_once(tmp_path, "params", fit)
    assert (tmp_path / "params.json").read_text() == '{"tx_delay_rise_ps": 80.0}'


def test_other_bench_code_does_not_share(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, "lane", ".subckt dff d ck q\n.ends\n")
    first = lane.shared_folder(CORNER)
    root = tmp_path / "copy"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "pi.sp").write_text("* a planted fault in a deck\n")
    monkeypatch.setattr(lane, "ROOT", root)
    assert lane.shared_folder(CORNER) != first
