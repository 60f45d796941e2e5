import errno
import os
from pathlib import Path

import klayout.db as kdb
import pytest

from loupgen.errors import LoupgenError, WriteError
from loupgen.primitives import mirror


def new_cell():
    return mirror("t", "nmos", w=2000, l=1000, fingers=2, ratios=(2,))


def old_cell():
    return mirror("t", "nmos", w=2000, l=1000, fingers=4, ratios=(1,))


def targets(folder):
    return folder / "gds" / "t.gds", folder / "spice" / "t.spice"


def old_views(folder):
    """Writes the old cell's views and returns their paths and bytes."""
    gds, spice = targets(folder)
    old_cell().write(gds, spice)
    return gds, spice, gds.read_bytes(), spice.read_bytes()


def leftovers(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*")
                  if ".partial." in path.name or ".previous." in path.name)


def fail(monkeypatch, method, when, error=None):
    """Makes a Path method raise when its call matches; every other call runs as usual."""
    original = getattr(Path, method)

    def patched(self, *arguments, **options):
        if when(self, *arguments):
            raise error or OSError(errno.EIO, "Input/output error", str(self))
        return original(self, *arguments, **options)

    monkeypatch.setattr(Path, method, patched)


def assert_one_line(error, path, cause):
    assert isinstance(error, LoupgenError)
    assert error.path == path
    assert str(error).startswith(f"cannot write {path}: {cause}")
    assert "\n" not in str(error)


# WRITES THAT SUCCEED
def test_str_paths_are_taken(tmp_path):
    gds, spice = targets(tmp_path)
    new_cell().write(str(gds), str(spice))
    layout = kdb.Layout()
    layout.read(str(gds))
    assert layout.top_cell().name == "t"
    assert spice.read_text() == new_cell().netlist


def test_rewrite_replaces_both_views(tmp_path):
    gds, spice, old_gds, old_spice = old_views(tmp_path)
    new_cell().write(gds, spice)
    assert gds.read_bytes() != old_gds
    assert spice.read_text() == new_cell().netlist != old_spice.decode()
    assert leftovers(tmp_path) == []


# TARGETS THAT CANNOT BE WRITTEN
def test_gds_target_is_a_directory(tmp_path):
    gds, spice, _, old_spice = old_views(tmp_path)
    gds.unlink()
    gds.mkdir()
    with pytest.raises(WriteError) as error:
        new_cell().write(gds, spice)
    assert_one_line(error.value, gds, "Is a directory")
    assert gds.is_dir() and not any(gds.iterdir())
    assert spice.read_bytes() == old_spice
    assert leftovers(tmp_path) == []


def test_netlist_target_is_a_directory(tmp_path):
    gds, spice, old_gds, _ = old_views(tmp_path)
    spice.unlink()
    spice.mkdir()
    with pytest.raises(WriteError) as error:
        new_cell().write(gds, spice)
    assert_one_line(error.value, spice, "Is a directory")
    assert gds.read_bytes() == old_gds
    assert spice.is_dir() and not any(spice.iterdir())
    assert leftovers(tmp_path) == []


def test_netlist_folder_is_a_file(tmp_path):
    gds, spice = targets(tmp_path)
    spice.parent.write_text("a file where the folder should be\n")
    with pytest.raises(WriteError) as error:
        new_cell().write(gds, spice)
    assert_one_line(error.value, spice, "File exists")
    assert not gds.exists()
    assert leftovers(tmp_path) == []


def test_read_only_folder(tmp_path, monkeypatch):
    folder = tmp_path / "views"
    gds, spice = folder / "t.gds", folder / "t.spice"
    old_cell().write(gds, spice)
    old_gds, old_spice = gds.read_bytes(), spice.read_bytes()
    folder.chmod(0o555)
    try:
        # Root writes through the mode bits, so there the folder's refusals are raised in its place.
        if os.access(folder, os.W_OK):
            denied = PermissionError(errno.EACCES, "Permission denied")
            for method in ("write_bytes", "write_text", "replace", "unlink"):
                fail(monkeypatch, method, lambda path, *_: path.parent == folder, denied)
        with pytest.raises(WriteError) as error:
            new_cell().write(gds, spice)
    finally:
        folder.chmod(0o755)
    assert_one_line(error.value, gds, "Permission denied")
    assert gds.read_bytes() == old_gds
    assert spice.read_bytes() == old_spice
    assert leftovers(tmp_path) == []


def test_disk_full_on_the_netlist(tmp_path, monkeypatch):
    gds, spice, old_gds, old_spice = old_views(tmp_path)
    full = OSError(errno.ENOSPC, "No space left on device")
    fail(monkeypatch, "write_text", lambda path, *_: path.name == "t.partial.spice", full)
    with pytest.raises(WriteError) as error:
        new_cell().write(gds, spice)
    assert_one_line(error.value, spice, "No space left on device")
    assert gds.read_bytes() == old_gds
    assert spice.read_bytes() == old_spice
    assert leftovers(tmp_path) == []


# SWAP
def test_second_rename_fails_after_the_first(tmp_path, monkeypatch):
    gds, spice, old_gds, old_spice = old_views(tmp_path)
    fail(monkeypatch, "replace", lambda path, target: Path(target) == spice)
    with pytest.raises(WriteError) as error:
        new_cell().write(gds, spice)
    assert_one_line(error.value, spice, "Input/output error")
    assert gds.read_bytes() == old_gds
    assert spice.read_bytes() == old_spice
    assert leftovers(tmp_path) == []


def test_second_rename_fails_with_no_old_views(tmp_path, monkeypatch):
    gds, spice = targets(tmp_path)
    fail(monkeypatch, "replace", lambda path, target: Path(target) == spice)
    with pytest.raises(WriteError):
        new_cell().write(gds, spice)
    assert not gds.exists() and not spice.exists()
    assert leftovers(tmp_path) == []


def test_old_gds_that_cannot_be_put_back_is_named(tmp_path, monkeypatch):
    gds, spice, old_gds, old_spice = old_views(tmp_path)
    kept = gds.with_name("t.previous.gds")
    fail(monkeypatch, "replace", lambda path, target: Path(target) == spice or path == kept)
    with pytest.raises(WriteError) as error:
        new_cell().write(gds, spice)
    assert_one_line(error.value, spice, "Input/output error")
    assert f"stays under {kept}" in str(error.value)
    assert kept.read_bytes() == old_gds
    assert spice.read_bytes() == old_spice


def test_old_gds_that_cannot_be_removed_is_named(tmp_path, monkeypatch):
    gds, spice, _, _ = old_views(tmp_path)
    kept = gds.with_name("t.previous.gds")
    fail(monkeypatch, "unlink", lambda path, *_: path == kept)
    with pytest.raises(WriteError) as error:
        new_cell().write(gds, spice)
    assert str(error.value).startswith(f"cannot remove {kept}: Input/output error; the new GDS and netlist are "
                                       "in place")
    assert spice.read_text() == new_cell().netlist
    layout = kdb.Layout()
    layout.read(str(gds))
    assert layout.top_cell().name == "t"


def test_one_file_for_both_views_is_refused(tmp_path):
    path = tmp_path / "t.gds"
    with pytest.raises(WriteError, match="would be one file"):
        new_cell().write(path, str(path))
    assert not any(tmp_path.iterdir())


def test_interrupt_cleans_up_and_is_raised_as_is(tmp_path, monkeypatch):
    gds, spice, old_gds, old_spice = old_views(tmp_path)
    fail(monkeypatch, "write_text", lambda path, *_: True, KeyboardInterrupt())
    with pytest.raises(KeyboardInterrupt):
        new_cell().write(gds, spice)
    assert gds.read_bytes() == old_gds
    assert spice.read_bytes() == old_spice
    assert leftovers(tmp_path) == []
