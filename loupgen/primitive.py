from . import rows, spice


class Primitive:
    """A drawn cell with its own netlist, written from the same parameters."""

    def __init__(self, name, ports, drawing, netlist):
        self.name = name
        self.ports = ports
        self.drawing = drawing
        self.netlist = netlist

    @classmethod
    def from_block(cls, block):
        return cls(block.name, block.ports, rows.build(block), spice.subcircuit(block))

    def write(self, gds_path, spice_path):
        """Writes both views, or neither: a failed write leaves no partial file."""
        gds_path.parent.mkdir(parents=True, exist_ok=True)
        spice_path.parent.mkdir(parents=True, exist_ok=True)
        staged = []
        try:
            gds_temporary = gds_path.with_name(gds_path.stem + ".partial.gds")
            self.drawing.layout.write(str(gds_temporary))
            staged.append((gds_temporary, gds_path))
            spice_temporary = spice_path.with_name(spice_path.stem + ".partial.spice")
            spice_temporary.write_text(self.netlist)
            staged.append((spice_temporary, spice_path))
        except BaseException:
            for temporary, _ in staged:
                temporary.unlink(missing_ok=True)
            raise
        for temporary, final in staged:
            temporary.replace(final)
