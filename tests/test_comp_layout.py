from loupgen import cli
from mdac import comparator, layout


def test_design_cells_build_from_their_module(tmp_path):
    assert cli.main(["build", "--from", "mdac.layout", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "gds" / "mdac_comp.gds").stat().st_size > 0
    text = (tmp_path / "spice" / "mdac_comp.spice").read_text()
    assert f".subckt mdac_comp {' '.join(comparator.PORTS)}" in text


def test_unknown_module_is_refused(tmp_path, capsys):
    assert cli.main(["build", "--from", "mdac.nosuchmodule", "--out", str(tmp_path)]) == 2
    assert "cannot import mdac.nosuchmodule: ModuleNotFoundError" in capsys.readouterr().err


def test_unknown_design_cell_is_refused(tmp_path):
    assert cli.main(["build", "--from", "mdac.layout", "--out", str(tmp_path), "mdac_nothing"]) == 2


def test_every_block_is_a_part():
    primitive = layout.comparator()
    lines = primitive.netlist.splitlines()
    top = lines[lines.index(f".subckt mdac_comp {' '.join(comparator.PORTS)}"):]
    core = lines[lines.index(f".subckt mdac_comp_core {' '.join(layout.CORE_PORTS)}"):]
    chain = lines[lines.index(f".subckt mdac_comp_chain {' '.join(layout.CHAIN_PORTS)}"):]
    top_parts = [line.split()[0][1:] for line in top if line.startswith("X")]
    core_parts = [line.split()[0][1:] for line in core[:core.index(".ends mdac_comp_core")] if line.startswith("X")]
    chain_parts = [line.split()[0][1:] for line in chain[:chain.index(".ends mdac_comp_chain")] if line.startswith("X")]
    assert core_parts == comparator.CORE
    assert chain_parts == comparator.CHAIN
    sided = [block.name for block in comparator.BLOCKS if block.sides]
    assert sorted(top_parts) == sorted([f"{name}{side.lower()}" for name in sided for side in comparator.SWITCH_SIDES]
                                       + ["capsp", "capsn", "core", "chain"])


SWAP = {"P": "N", "N": "P"}


def mirrored(net):
    return net[:-1] + SWAP[net[-1]] if net[-1:] in SWAP and net not in ("VSS", "VDD", "VCM") else net


def neighbours(order, index):
    return {order[index - 1] if index else None, order[index + 1] if index + 1 < len(order) else None}


def test_top_plates_run_between_shields():
    tracks = layout.TRACKS
    for net in ("TP", "TN"):
        assert neighbours(tracks, tracks.index(net)) == {"VSS"}


def test_core_spines_give_both_halves_mirrored_neighbours():
    spines = layout.SPINES
    for positive, negative in [("LP", "LN"), ("XP", "XN"), ("TP", "TN")]:
        found = {mirrored(net) for net in neighbours(spines, spines.index(positive)) if net}
        assert found == {net for net in neighbours(spines, spines.index(negative)) if net}


def test_latch_rows_are_mirror_images():
    for block in comparator.BLOCKS:
        if block.name not in ("nlatch", "platch"):
            continue
        devices = block.devices
        for left, right in zip(devices, devices[::-1]):
            assert [mirrored(net) for net in left[1:4]] == list(right[1:4]) and left[4] == right[4]
        columns = block.order["columns"]
        assert [mirrored(net) for net in columns][::-1] == columns
        gates = [net for net in block.order["gates"] if net != "CLKL"]
        assert [mirrored(net) for net in gates][::-1] == gates
