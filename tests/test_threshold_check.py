import re
from pathlib import Path

import pytest

from mdac import threshold_check

CASES = Path(__file__).parent / "cases" / "threshold"
UNIT = 1.5e-3 * 6.4e-6 ** 2 + 4e-11 * 4 * 6.4e-6
HAND_MV = 1000 * 0.25 * 2 * (2 * UNIT) / (8 * UNIT + 1.2e-15)  # the case netlist's CREF and CIN with its wiring


def write_log(folder, trip_mv):
    path = folder / "run.log"
    text = (CASES / "tt_run_log.txt").read_text().replace("trip_upper_mv = 127.3", f"trip_upper_mv = {trip_mv}")
    path.write_text(text)
    return path


def run(folder, trip_mv=None, netlist=None):
    log = write_log(folder, trip_mv) if trip_mv is not None else CASES / "tt_run_log.txt"
    return threshold_check.main(["--netlist", str(netlist or CASES / "extracted.spice"), "--run-log", str(log)])


def edited_netlist(folder, old, new):
    text = (CASES / "extracted.spice").read_text()
    assert old in text
    path = folder / "extracted.spice"
    path.write_text(text.replace(old, new))
    return path


# HAND CALCULATION
def test_hand_threshold_of_the_case():
    between = threshold_check.capacitances(CASES / "extracted.spice")
    assert threshold_check.hand_threshold(between) == pytest.approx(HAND_MV, abs=1e-6)
    assert HAND_MV == pytest.approx(124.70, abs=0.01)


def exact(cin_p, cin_n, cref, top_p, top_n):
    """The charge balance of hand_threshold written out, with the case's 0.6 V step and 0.25 V reference steps."""
    positive = (cin_p * 0.6 + cref * 0.25) / top_p
    negative = (cin_n * 0.6 - cref * 0.25) / top_n
    return 1000 * (positive - negative) / (cin_p / (2 * top_p) + cin_n / (2 * top_n))


def test_unequal_inputs_move_the_threshold(tmp_path):
    # One more CIN unit on the positive side: the first-order sum in hand_threshold must see it.
    path = edited_netlist(tmp_path, "cap_cmim l=6.4u w=6.4u m=7", "cap_cmim l=6.4u w=6.4u m=8")
    cin_p, cin_n = 9 * UNIT + 1.2e-15, 8 * UNIT + 1.2e-15
    expected = exact(cin_p, cin_n, 2 * UNIT, cin_p + 2 * UNIT + 8.5e-15, cin_n + 2 * UNIT + 8.5e-15)
    assert threshold_check.hand_threshold(threshold_check.capacitances(path)) == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(131.86, abs=0.01)


@pytest.mark.parametrize("plate, sign", [("TP", -1), ("TN", 1)])
def test_unequal_top_plates_move_the_threshold(tmp_path, plate, sign):
    # 3 fF more on one top plate lets that plate rise less with the common step to VDD, which the latch reads
    # as input that pulls the plate down: a heavier TP lowers the trip point, a heavier TN raises it.
    text = (CASES / "extracted.spice").read_text().replace(".ends", f"Cw9 {plate}__label0xt9 VSS 3f\n.ends")
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    cin, cref = 8 * UNIT + 1.2e-15, 2 * UNIT
    plain = cin + cref + 8.5e-15
    heavy = plain + 3e-15
    top_p, top_n = (heavy, plain) if plate == "TP" else (plain, heavy)
    expected = exact(cin, cin, cref, top_p, top_n)
    found = threshold_check.hand_threshold(threshold_check.capacitances(path))
    assert found == pytest.approx(expected, abs=1e-6)
    assert sign * (found - HAND_MV) == pytest.approx(2.83, abs=0.01)


# AGREEMENT
def test_simulated_threshold_agrees(tmp_path, capsys):
    assert run(tmp_path) == 0
    assert "agrees" in capsys.readouterr().out


@pytest.mark.parametrize("offset, verdict", [(14.5, 0), (15.5, 1), (-14.5, 0), (-15.5, 1)])
def test_tolerance_edges(tmp_path, offset, verdict):
    assert run(tmp_path, trip_mv=round(HAND_MV + offset, 3)) == verdict


def test_swapped_reference_disagrees(tmp_path):
    assert run(tmp_path, trip_mv=-125.0) == 1


def test_ratio_of_two_disagrees(tmp_path):
    netlist = edited_netlist(tmp_path, "BRP__label4xt0 cap_cmim l=6.4u w=6.4u m=2", "BRP__label4xt0 cap_cmim l=6.4u w=6.4u m=4")
    netlist_text = netlist.read_text().replace("BRN__label6xt1 cap_cmim l=6.4u w=6.4u",
                                               "BRN__label6xt1 cap_cmim l=6.4u w=6.4u m=3")
    netlist.write_text(netlist_text)
    assert threshold_check.hand_threshold(threshold_check.capacitances(netlist)) == pytest.approx(2 * HAND_MV, rel=1e-9)
    assert run(tmp_path, netlist=netlist) == 1


# MAGIC'S RC NAMES
def test_inner_nets_in_pieces(tmp_path):
    # Magic names the pieces of an inner net in lower case after a corner of the net (tp__a_35464_2886t22),
    # and a dummy unit can have both plates on one top plate. Neither may change the hand value.
    text = (CASES / "extracted.spice").read_text()
    for net, corner in [("TP", "35464_2886"), ("TN", "35842_5569"), ("BIP", "1085_613"), ("BRP", "1817_613"),
                        ("BIN", "22822_409"), ("BRN", "26261_655")]:
        text = re.sub(rf"\b{net}__label\d+x", f"{net.lower()}__a_{corner}", text)
    text = text.replace(".ends", "X7 tp__a_35464_2886t4 tp__a_35464_2886t5 cap_cmim l=6.4u w=6.4u\n"
                                 "Cw8 tn__a_35842_5569t1 tn__a_35842_5569n2 4.1f\n"
                                 "Rw1 tn__a_35842_5569t1 tn__a_35842_5569n2 31.7\n.ends")
    assert "TP__" not in text and "tp__a_35464_2886t3" in text
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    assert threshold_check.hand_threshold(threshold_check.capacitances(path)) == pytest.approx(HAND_MV, abs=1e-6)
    assert run(tmp_path, netlist=path) == 0


# INPUTS THAT CANNOT BE JUDGED
def test_missing_netlist(tmp_path):
    assert run(tmp_path, netlist=tmp_path / "absent.spice") == 2


def test_missing_run_log(tmp_path):
    assert threshold_check.main(["--netlist", str(CASES / "extracted.spice"), "--run-log", str(tmp_path / "run.log")]) == 2


def test_garbled_capacitor_value(tmp_path):
    netlist = edited_netlist(tmp_path, "Cw0 TP__label0xt1 BIP__label3xt0 1.2f", "Cw0 TP__label0xt1 BIP__label3xt0 1.2ff")
    assert run(tmp_path, netlist=netlist) == 2


def test_capacitor_without_value(tmp_path):
    netlist = edited_netlist(tmp_path, "Cw1 TN__label1xt1 BIN__label5xt0 1.2f", "Cw1 TN__label1xt1 BIN__label5xt0")
    assert run(tmp_path, netlist=netlist) == 2


def test_missing_reference_group(tmp_path):
    netlist = edited_netlist(tmp_path, "X2 TP__label0xt3 BRP__label4xt0 cap_cmim l=6.4u w=6.4u m=2\n", "")
    assert run(tmp_path, netlist=netlist) == 2


def test_log_without_the_common_mode(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "tt_run_log.txt").read_text().replace("cm 0.6 ", "cm 0.61 "))
    assert threshold_check.main(["--netlist", str(CASES / "extracted.spice"), "--run-log", str(log)]) == 2


def test_garbled_trip_value(tmp_path):
    assert run(tmp_path, trip_mv="12x") == 2
