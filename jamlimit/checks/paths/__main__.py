import argparse
import sys
from pathlib import Path

from ... import project, sets
from .judge import run_set


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jamlimit.checks.paths")
    parser.add_argument("--set", default="sample", choices=sorted(sets.SETS))
    parser.add_argument("--build", type=Path, help="folder of the set folders and the simulation cache (default: "
                        "build/ of the checkout the command runs in)")
    parser.add_argument("--lib-dir", action="append", help="folder of <cell>.lib files, searched in order")
    args = parser.parse_args(argv)
    try:
        found = project.build(args.build, args.set, ("paths", "reports"), cache=True)
    except project.ProjectError as error:
        raise SystemExit(f"jamlimit.checks.paths: {error}") from None
    return run_set(found.folder, found.cache, args.lib_dir)


if __name__ == "__main__":
    sys.exit(main())
