import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "compare_netlists.py"
spec = importlib.util.spec_from_file_location("compare_netlists", SCRIPT)
compare_netlists = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_netlists)


def run(cases, new, *keep):
    reference = str(cases / "netlist_reference.spice")
    args = [reference, str(cases / new)] + (["--keep", *keep] if keep else [])
    return compare_netlists.main(args)


def test_same_devices_in_another_order_pass(cases, capsys):
    assert run(cases, "netlist_reordered.spice") == 0
    assert "same circuit" in capsys.readouterr().out


def test_reference_against_itself_passes(cases):
    assert run(cases, "netlist_reference.spice") == 0


@pytest.mark.parametrize(
    "new, message",
    [
        ("netlist_width.spice", "XM9 parameters differ: W=1, W=2"),
        ("netlist_swapped.spice", "XM5 pin 1 moved from pb to m5s"),
        ("netlist_missing.spice", "XM10 is missing"),
    ],
)
def test_changed_circuit_fails(cases, capsys, new, message):
    assert run(cases, new) == 1
    assert message in capsys.readouterr().out


def test_internal_net_may_take_a_new_name(cases, capsys):
    assert run(cases, "netlist_renamed.spice") == 0
    assert "net xo_bias.m5s is now net1" in capsys.readouterr().out


def test_kept_net_may_not_take_a_new_name(cases):
    assert run(cases, "netlist_renamed.spice", "m5s") == 1


def test_two_nets_joined_fail(cases, tmp_path):
    text = (cases / "netlist_reference.spice").read_text()
    joined = tmp_path / "joined.spice"
    joined.write_text(text.replace("XM6 m5s IREF VSS VSS", "XM6 IREF IREF VSS VSS"))
    assert run(cases, joined) == 1


def test_empty_file_fails(cases, capsys):
    assert run(cases, "netlist_empty.spice") == 1
    assert "empty netlist" in capsys.readouterr().err


def test_missing_file_fails(cases, tmp_path, capsys):
    assert run(cases, tmp_path / "absent.spice") == 1
    assert "no such file" in capsys.readouterr().err


def test_folder_without_netlists_fails(tmp_path, capsys):
    assert compare_netlists.main([str(tmp_path), str(tmp_path)]) == 1
    assert "no *.spice files" in capsys.readouterr().err


def test_unreadable_line_fails(cases, tmp_path, capsys):
    text = (cases / "netlist_reference.spice").read_text()
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace(".ends", "XM99 VDD\n.ends"))
    assert run(cases, garbled) == 1
    assert "can't read device line" in capsys.readouterr().err
