from pathlib import Path

import klayout.db as kdb

from . import names, rows, spice
from .errors import WriteError


class Primitive:
    """A drawn cell with its own netlist, written from the same parameters."""

    def __init__(self, name, ports, drawing, netlist):
        names.check_cell(name)
        for port in ports:
            names.check(port, "ports", "port")
        names.check_distinct(list(ports), "ports", "port")
        self.name = name
        self.ports = ports
        self.drawing = drawing
        self.netlist = netlist

    @classmethod
    def from_block(cls, block):
        return cls(block.name, block.ports, rows.build(block), spice.subcircuit(block))

    def write(self, gds_path, spice_path):
        """Writes both views, or neither: after a failure both files are as they were, no staged file remains,
        and the failure is raised as a WriteError."""
        gds_path, spice_path = Path(gds_path), Path(spice_path)
        if gds_path.absolute() == spice_path.absolute():
            raise WriteError(gds_path, "the GDS and the netlist would be one file")
        gds_staged = gds_path.with_name(gds_path.stem + ".partial.gds")
        spice_staged = spice_path.with_name(spice_path.stem + ".partial.spice")
        kept = gds_path.with_name(gds_path.stem + ".previous.gds")
        data = self.drawing.layout.write_bytes(kdb.SaveLayoutOptions())

        # STAGE AND SWAP
        # The old GDS stays under a temporary name until the new netlist is in place, so that a failed rename
        # of the netlist can put it back and the two views of the cell still match.
        target = gds_path
        moved = placed = False
        try:
            gds_path.parent.mkdir(parents=True, exist_ok=True)
            gds_staged.write_bytes(data)
            target = spice_path
            spice_path.parent.mkdir(parents=True, exist_ok=True)
            spice_staged.write_text(self.netlist)
            target = gds_path
            if gds_path.is_file():
                gds_path.replace(kept)
                moved = True
            gds_staged.replace(gds_path)
            placed = True
            target = spice_path
            spice_staged.replace(spice_path)
        except BaseException as error:
            note = restore(gds_path, kept, moved, placed)
            for staged in (gds_staged, spice_staged):
                try:
                    staged.unlink(missing_ok=True)
                except OSError as cause:
                    note += f", and {staged} is left over ({cause.strerror or cause})"
            if isinstance(error, OSError):
                raise WriteError(target, (error.strerror or str(error)) + note) from error
            raise

        if moved:
            try:
                kept.unlink()
            except OSError as error:
                raise WriteError(kept, f"{error.strerror or error}; the new GDS and netlist are in place, and "
                                       "this old GDS is left over", "remove") from error


def restore(gds_path, kept, moved, placed):
    """Puts the old GDS back after a failed swap; returns a note for the error if it cannot."""
    try:
        if moved:
            kept.replace(gds_path)
        elif placed:
            gds_path.unlink()
    except OSError as error:
        if moved:
            return f", and the old GDS cannot be put back, so it stays under {kept} ({error.strerror or error})"
        return f", and the new GDS cannot be removed from {gds_path} ({error.strerror or error})"
    return ""
