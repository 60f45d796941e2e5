import re
from pathlib import Path

import klayout.db as kdb

DATASHEET = Path(__file__).parent.parent / "doc" / "loupgen.md"


def example():
    text = DATASHEET.read_text()
    section = text[text.index("## Using the library"):]
    section = section[:section.index("\n## ", 1)]
    blocks = re.findall(r"```python\n(.*?)```", section, re.DOTALL)
    assert len(blocks) == 1
    return blocks[0]


def test_the_datasheet_example_runs(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    exec(compile(example(), str(DATASHEET), "exec"), {})
    layout = kdb.Layout()
    layout.read(str(tmp_path / "example" / "ex_amp.gds"))
    assert layout.top_cell().name == "ex_amp"
    netlist = (tmp_path / "example" / "ex_amp.spice").read_text()
    assert ".subckt ex_amp INP INN OUTP OUTN BIAS VSS" in netlist
    assert "XPAIR INP INN OUTN OUTP TAIL VSS ex_pair" in netlist
