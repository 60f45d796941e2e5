from loupgen import cli
from mdac import comparator, layout


def test_design_cells_build_from_their_module(tmp_path):
    assert cli.main(["build", "--from", "mdac.layout", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "gds" / "mdac_comp.gds").stat().st_size > 0
    text = (tmp_path / "spice" / "mdac_comp.spice").read_text()
    assert f".subckt mdac_comp {' '.join(comparator.PORTS)}" in text


def test_unknown_module_is_refused(tmp_path, capsys):
    assert cli.main(["build", "--from", "mdac.nosuchmodule", "--out", str(tmp_path)]) == 2
    assert "no cells in mdac.nosuchmodule" in capsys.readouterr().err


def test_unknown_design_cell_is_refused(tmp_path):
    assert cli.main(["build", "--from", "mdac.layout", "--out", str(tmp_path), "mdac_nothing"]) == 2


def test_every_block_is_a_part():
    primitive = layout.comparator()
    parts = [line.split()[0][1:] for line in primitive.netlist.splitlines()
             if line.startswith("X") and line.split()[-1].startswith("mdac_comp_")]
    assert sorted(parts) == sorted([block.name for block in comparator.BLOCKS] + ["caps"])


def test_channel_gives_each_half_the_same_neighbours():
    tracks = layout.TRACKS
    for positive, negative in layout.PAIRS:
        above_p, below_p = tracks[tracks.index(positive) - 1], tracks[tracks.index(positive) + 1]
        above_n, below_n = tracks[tracks.index(negative) - 1], tracks[tracks.index(negative) + 1]
        assert {above_p, below_p} - {negative} == {"VSS"}
        assert {above_n, below_n} - {positive} == {"VSS"}
