import pytest

from benches import corners
from thocs import spice

EXTRACTED = """* rx_comparator, extracted by Magic
.subckt rx_comparator in_a in_b out outb vdd vss
X0 out in_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
Cw0 out vss 1e-15
.ends rx_comparator
"""
SCHEMATICS = {
    "rx_bias": ".subckt rx_bias ct in_a in_b vdd vss\n"
               "xmn ct ct vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3\n.ends rx_bias\n",
    "rx_comparator": ".subckt rx_comparator in_a in_b out outb vdd vss\n* input inverters\n"
                     "xmn out in_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3\n.ends rx_comparator\n",
}
LANE_PRINTED = "\n".join(f"{key} = 1" for key in corners.BENCHES["lane"]["needs"]) + "\n"


@pytest.fixture
def cells(tmp_path, monkeypatch):
    folder = tmp_path / "cells"
    folder.mkdir()
    for name, text in SCHEMATICS.items():
        (folder / f"{name}.spice").write_text(text)
    monkeypatch.setattr(spice, "CELLS", folder)
    extracted = tmp_path / "rx_comparator.spice"
    extracted.write_text(EXTRACTED)
    return extracted


def deck(folder, *includes, name="lane/lane.sp"):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("title\n" + "".join(f".include {include}\n" for include in includes) + ".end\n")
    return path


def test_joined_netlist_takes_the_extracted_cell(cells, tmp_path):
    joined = tmp_path / "run" / "cells.spice"
    assert corners.joined_netlist([cells], ["rx_bias", "rx_comparator"], joined) == ["rx_comparator"]
    text = joined.read_text()
    assert text.count(".subckt rx_comparator") == 1
    assert "Cw0 out vss" in text and "* input inverters" not in text
    assert text.index(".subckt rx_bias") < text.index(".subckt rx_comparator")


def test_extracted_netlist_must_name_itself(tmp_path):
    schematic = tmp_path / "rx_comparator.spice"
    schematic.write_text(SCHEMATICS["rx_comparator"])
    with pytest.raises(ValueError, match="extracted"):
        corners.extracted_cell(schematic)
    schematic.write_text("* rx_bias, extracted by Magic\n" + SCHEMATICS["rx_bias"] + SCHEMATICS["rx_comparator"])
    with pytest.raises(ValueError, match="2 subcircuits"):
        corners.extracted_cell(schematic)


def test_extracted_cell_outside_the_list(cells, tmp_path):
    with pytest.raises(ValueError, match="not among"):
        corners.joined_netlist([cells], ["dff", "rx_bias"], tmp_path / "cells.spice")


def test_deck_shows_which_comparator_was_simulated(cells, tmp_path):
    joined = tmp_path / "cells.spice"
    corners.joined_netlist([cells], ["rx_bias", "rx_comparator"], joined)
    (tmp_path / "lane").mkdir()
    (tmp_path / "lane" / "header.spice").write_text("* tt\n")
    assert corners.simulated_netlist(deck(tmp_path, "header.spice", joined), "rx_comparator") == "extracted"

    schematics = tmp_path / "lane" / "schematics.spice"
    schematics.write_text(SCHEMATICS["rx_bias"] + "\n" + SCHEMATICS["rx_comparator"])
    assert corners.simulated_netlist(deck(tmp_path, "header.spice", "schematics.spice"), "rx_comparator") == "schematic"


def test_deck_with_two_comparators_or_none(cells, tmp_path):
    joined = tmp_path / "cells.spice"
    corners.joined_netlist([cells], ["rx_bias", "rx_comparator"], joined)
    with pytest.raises(ValueError, match="2 times"):
        corners.simulated_netlist(deck(tmp_path, joined, joined), "rx_comparator")
    bias = tmp_path / "bias.spice"
    bias.write_text(SCHEMATICS["rx_bias"])
    with pytest.raises(ValueError, match="0 times"):
        corners.simulated_netlist(deck(tmp_path, bias), "rx_comparator")
    with pytest.raises(OSError):
        corners.simulated_netlist(deck(tmp_path, tmp_path / "gone.spice"), "rx_comparator")


def test_judge_passes_a_whole_run_on_the_extracted_comparator(cells, tmp_path):
    joined = tmp_path / "cells.spice"
    corners.joined_netlist([cells], ["rx_bias", "rx_comparator"], joined)
    deck(tmp_path, joined)
    figures, failures = corners.judge("lane", tmp_path, 0, LANE_PRINTED, "", extracted=["rx_comparator"])
    assert failures == []
    assert figures["rx_comparator netlist"] == "extracted" and figures["bit_errors"] == 1


def test_judge_refuses_the_schematic_when_extracted_was_asked(cells, tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATICS["rx_comparator"])
    deck(tmp_path, schematic)
    figures, failures = corners.judge("lane", tmp_path, 0, LANE_PRINTED, "", extracted=["rx_comparator"])
    assert figures["rx_comparator netlist"] == "schematic"
    assert len(failures) == 1 and "schematic" in failures[0]
    assert corners.judge("lane", tmp_path, 0, LANE_PRINTED, "")[1] == []


def test_judge_keeps_the_figures_of_a_failed_run(cells, tmp_path):
    joined = tmp_path / "cells.spice"
    corners.joined_netlist([cells], ["rx_bias", "rx_comparator"], joined)
    deck(tmp_path, joined)
    printed = "bit_errors = 3\nbits_compared = 128\n"
    stderr = "Traceback\nSystemExit: ring_peak_mv is not a number\n"
    figures, failures = corners.judge("lane", tmp_path, 1, printed, stderr, extracted=["rx_comparator"])
    assert figures["bit_errors"] == 3 and figures["bits_compared"] == 128
    assert failures[0] == "SystemExit: ring_peak_mv is not a number"
    assert "no figure" in failures[1] and "ring_peak_mv" in failures[1]


def test_judge_fails_garbled_output_and_a_missing_deck(tmp_path):
    garbled = LANE_PRINTED.replace(" = 1", " : 1")
    figures, failures = corners.judge("comparator", tmp_path, 0, garbled, "")
    assert "missed_pulses" not in figures
    assert any("no figure" in failure for failure in failures)
    assert any("comparator netlist not found" in failure for failure in failures)


def test_environment_drops_signoff_settings(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "/elsewhere/header.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("CORNER", "ss")
    settings = corners.environment("sf", tmp_path, tmp_path / "cells.spice")
    assert "SIGNOFF_HEADER" not in settings and "SIGNOFF_CORNER" not in settings
    assert settings["CORNER"] == "sf"
    assert settings["SIGNOFF_NETLIST"] == str(tmp_path / "cells.spice")
    assert "SIGNOFF_NETLIST" not in corners.environment("fs", tmp_path)


def test_table_and_exit_in_corner_order():
    good = ({"rx_comparator netlist": "extracted", "bit_errors": 0, "margin_ui": 0.412}, [])
    bad = ({"rx_comparator netlist": "schematic", "bit_errors": 2}, ["lane.sp: timestep too small"])
    for first, second in ((good, bad), (bad, good)):
        results = {"sf": {"lane": first}, "fs": {"lane": second}}
        lines = corners.table(results, ["sf", "fs"], ["lane"], ["rx_comparator"]).splitlines()
        errors = next(line for line in lines if "bit errors" in line)
        margin = next(line for line in lines if "sampling margin" in line)
        assert errors == f"| lane: bit errors | {first[0]['bit_errors']} | {second[0]['bit_errors']} |"
        assert margin.split(" | ")[1:] == (["0.412", "failed |"] if first is good else ["failed", "0.412 |"])
        netlists = next(line for line in lines if "rx_comparator netlist" in line)
        assert netlists == f"| lane: rx_comparator netlist | {first[0]['rx_comparator netlist']} | " \
                           f"{second[0]['rx_comparator netlist']} |"
        failing = "sf" if first is bad else "fs"
        assert lines[-1] == f"{failing}: the lane bench failed: lane.sp: timestep too small"
        assert corners.failed(results)
    assert not corners.failed({"sf": {"lane": good}, "fs": {"lane": good}})


def test_two_extracted_cells_are_both_checked(cells, tmp_path):
    bias = tmp_path / "rx_bias.spice"
    bias.write_text("* rx_bias, extracted by Magic\n" + SCHEMATICS["rx_bias"])
    joined = tmp_path / "cells.spice"
    assert corners.joined_netlist([cells, bias], ["rx_bias", "rx_comparator"], joined) == ["rx_comparator", "rx_bias"]
    deck(tmp_path, joined)
    figures, failures = corners.judge("lane", tmp_path, 0, LANE_PRINTED, "", extracted=["rx_comparator", "rx_bias"])
    assert failures == [] and figures["rx_bias netlist"] == "extracted"

    corners.joined_netlist([cells], ["rx_bias", "rx_comparator"], joined)
    figures, failures = corners.judge("lane", tmp_path, 0, LANE_PRINTED, "", extracted=["rx_comparator", "rx_bias"])
    assert figures["rx_bias netlist"] == "schematic"
    assert failures == ["rx_bias was simulated from its schematic, not its extracted netlist"]
    with pytest.raises(ValueError, match="twice"):
        corners.joined_netlist([cells, cells], ["rx_bias", "rx_comparator"], joined)
