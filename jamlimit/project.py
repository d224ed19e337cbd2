import os
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

MARK = "checkout"    # file in the build folder that names the checkout it belongs to


class ProjectError(Exception):
    pass


def _is_jamlimit(path):
    try:
        return tomllib.loads(path.read_text()).get("project", {}).get("name") == "jamlimit"
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError):
        return False


def checkout(start=None):
    """The jamlimit checkout at or above start, by default the working folder; None outside one."""
    start = Path(start or Path.cwd()).resolve()
    for folder in (start, *start.parents):
        if _is_jamlimit(folder / "pyproject.toml"):
            return folder
    return None


def writable(folder):
    """Write and remove a probe file in folder, or in its nearest existing parent, because a root user passes
    os.access on a read-only folder."""
    folder = Path(folder)
    existing = next(parent for parent in (folder, *folder.parents) if parent.exists())
    try:
        handle, probe = tempfile.mkstemp(dir=existing, prefix=".probe")
        os.close(handle)
        os.unlink(probe)
    except OSError as error:
        raise ProjectError(f"cannot write to {existing}: {error.strerror or error}") from None


@dataclass
class Build:
    root: Path          # set folders and the cache
    set_name: str
    given: bool         # --build was given, so commands named to the user carry it

    @property
    def folder(self):
        return self.root / self.set_name

    @property
    def cache(self):
        return self.root / "cache"

    def command(self, name):
        return f"jamlimit {name} --set {self.set_name}" + (f" --build {self.root}" if self.given else "")


def claim(root, owner):
    """Refuse a build folder that another checkout made; mark an unmarked one as this checkout's."""
    mark = root / MARK
    try:
        made_by = mark.read_text().strip()
    except FileNotFoundError:
        made_by = None
    except OSError as error:
        raise ProjectError(f"cannot read {mark}: {error.strerror}") from None
    if made_by is not None and made_by != str(owner):
        raise ProjectError(f"the build folder {root} belongs to the checkout {made_by}, not to {owner}; give "
                           f"--build a folder of this checkout, or delete {mark} to take this one over")
    writable(root)
    if made_by is None:
        root.mkdir(parents=True, exist_ok=True)
        mark.write_text(f"{owner}\n")


def build(given, set_name, folders=(), cache=False, start=None):
    """The build of a command: --build, or the build folder of the checkout that the command runs in.
    Every folder the command writes is checked first, so that a read-only one stops it before any work."""
    owner = checkout(start)
    if given is None:
        if owner is None:
            raise ProjectError(f"{Path(start or Path.cwd()).resolve()} is not inside a jamlimit checkout; run "
                               "the command in one or give --build")
        root = owner / "build"
    else:
        root = Path(given).resolve()
    # Outside a checkout there is no owner to record or compare
    if owner is not None:
        claim(root, owner)
    found = Build(root, set_name, given is not None)
    for folder in (found.folder, *(found.folder / name for name in folders), *((found.cache,) if cache else ())):
        writable(folder)
    return found
