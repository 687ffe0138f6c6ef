from __future__ import annotations

import errno
import os
import shutil
import tempfile
from contextlib import suppress
from pathlib import Path
from typing import Callable

STAGING = ".tidegen-"


class WriteError(OSError):
    """Views that could not be written. None of them was left behind."""


def reason(error: BaseException) -> str:
    return getattr(error, "strerror", None) or str(error) or type(error).__name__


def nearest_existing(path: Path) -> Path:
    for candidate in (path, *path.parents):
        if os.path.lexists(candidate):
            return candidate
    return Path(".")


# CHECKS
def check_target(target: Path) -> None:
    found = nearest_existing(target.parent)
    if not found.is_dir():
        raise WriteError(f"can't write {target}: {found} is not a folder")
    if not os.access(found, os.W_OK | os.X_OK):
        raise WriteError(f"can't write {target}: {found} is not writable")
    if os.path.lexists(target) and not target.is_file():
        raise WriteError(f"can't write {target}: it exists and is not a file")


def make_folder(folder: Path, made: list[Path]) -> None:
    missing = [parent for parent in (folder, *folder.parents) if not os.path.lexists(parent)]
    for parent in reversed(missing):
        try:
            parent.mkdir()
        except OSError as error:
            raise WriteError(f"can't make folder {parent}: {reason(error)}") from None
        made.append(parent)


def probe(folder: Path) -> None:
    """Make and remove a file in the folder, which also finds a folder that root cannot write (read-only or immutable)."""
    try:
        handle, name = tempfile.mkstemp(prefix=STAGING, dir=folder)
        os.close(handle)
        os.unlink(name)
    except OSError as error:
        raise WriteError(f"can't write in {folder}: {reason(error)}") from None


# MOVES
def move(source: Path, target: Path) -> None:
    try:
        os.replace(source, target)
    except OSError as error:
        if error.errno != errno.EXDEV:
            raise

        # A target folder on another file system takes a copy, renamed into place
        handle, name = tempfile.mkstemp(prefix=STAGING, dir=target.parent)
        os.close(handle)
        try:
            shutil.copyfile(source, name)
            os.replace(name, target)
        except OSError:
            with suppress(OSError):
                os.unlink(name)
            raise


def undo(moved: list[tuple[Path, bytes | None]], made: list[Path]) -> None:
    for target, previous in reversed(moved):
        with suppress(OSError):
            if previous is None:
                target.unlink()
            else:
                target.write_bytes(previous)
    for folder in reversed(made):
        with suppress(OSError):
            folder.rmdir()


def write_together(build: Path, views: dict[Path, Callable[[Path], None]]) -> list[Path]:
    """Write every view into a staging folder beside build, then move them under build; on a failure none is left behind.

    views maps each path under build to a function that writes the view to the path it is given.
    """
    targets = [build / relative for relative in views]
    for target in targets:
        check_target(target)

    # The staging folder lies inside build, or the nearest folder above it, so that the moves stay on one file system
    base = nearest_existing(build)
    try:
        staging = Path(tempfile.mkdtemp(prefix=STAGING, dir=base))
    except OSError as error:
        raise WriteError(f"can't write in {base}: {reason(error)}") from None

    made: list[Path] = []
    moved: list[tuple[Path, bytes | None]] = []
    try:
        # STAGE
        for relative, writer in views.items():
            staged = staging / relative
            try:
                staged.parent.mkdir(parents=True, exist_ok=True)
                writer(staged)
            except (OSError, RuntimeError) as error:
                raise WriteError(f"can't write {build / relative} (staged in {staging}): {reason(error)}") from None

        # FOLDERS
        for target in targets:
            make_folder(target.parent, made)
            probe(target.parent)

        # MOVE
        for relative, target in zip(views, targets):
            try:
                previous = target.read_bytes() if target.is_file() else None
                move(staging / relative, target)
            except OSError as error:
                raise WriteError(f"can't write {target}: {reason(error)}") from None
            moved.append((target, previous))
    except BaseException:
        undo(moved, made)
        raise
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return targets
