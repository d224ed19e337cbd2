import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from jamlimit.sets import CELLS, REGISTERS, full_name, split_name

SYNTH = Path(__file__).resolve().parents[2] / "synth"
DESIGN_SOURCE = SYNTH / "mapping_design.v"
TIMEOUT = 120  # seconds for one Yosys run, a hang guard only

# design parts and the cells each one needs
# Register parts come first, so that their proofs over clock cycles run before the others stop the script
PARTS = {
    "part_dff_rise": {"DFFHQNx1", "INVx8"},
    "part_dff_fall": {"DFFLQNx1", "INVx8"},
    "part_inv": {"INVx8"},
    "part_buf": {"BUFx4f"},
    "part_invbuf": {"INVx8", "BUFx4f"},
    "part_xor": {"XOR2xp5"},
    "part_aoi22": {"AOI22xp5"},
    "part_maji": {"MAJIxp5"},
    "part_fa": {"FAx1"},
}
REGISTER_PARTS = {"part_dff_rise", "part_dff_fall"}

CELL_PATTERN = re.compile(r'\bcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)')
COMMENT_PATTERN = re.compile(r"/\*.*?\*/", re.S)
PROOF_PASSED = "SAT proof finished - no model found: SUCCESS!"
INDUCTION_PASSED = "Induction step proven: SUCCESS!"


def library_cells(path):
    text = COMMENT_PATTERN.sub("", Path(path).read_text())
    return CELL_PATTERN.findall(text)


def design_parts(bases):
    return [part for part, needs in PARTS.items() if needs <= bases]


def write_design(parts, path):
    source = DESIGN_SOURCE.read_text()
    blocks = re.findall(r"((?:^//[^\n]*\n)*^module\s+(\w+).*?^endmodule\n)", source, re.M | re.S)
    found = {name: text for text, name in blocks}
    missing = [part for part in parts if part not in found]
    if missing:
        raise ValueError(f"{DESIGN_SOURCE} has no module {', '.join(missing)}")
    header = source.splitlines()[0]
    Path(path).write_text(header + "\n\n" + "\n".join(found[part] for part in parts))


def quote(path):
    return f'"{path}"'


def build_script(bases, flavour, libs, design, parts, mapped_verilog, mapped_json):
    # ABC cannot map this cell set (fewer than three classes, or an assertion
    # in &nf for want of NAND2/NOR2), so every function has its own step.
    # The order matters, as FAx1 must be matched before MAJIxp5 takes its carry.
    #  cell        method     reason                                    Yosys commands
    steps = [
        ("FAx1",     "extract", "matched on its pattern",                  ["extract -map {pattern}", "chtype -map FAx1 {cell}"]),
        ("AOI22xp5", "extract", "matched on its pattern",                  ["extract -map {pattern}", "chtype -map AOI22xp5 {cell}"]),
        ("MAJIxp5",  "extract", "matched on its pattern",                  ["extract -map {pattern}", "chtype -map MAJIxp5 {cell}"]),
        (None,       "techmap", "the rest lowered to generic gates",       ["techmap", "opt"]),
        ("DFF",      "dfflibmap", "registers onto the flip-flops",         ["dfflibmap {registers}", "opt"]),
        ("XOR2xp5",  "chtype",  "$_XOR_ retyped, its pins match the cell", ["chtype -map $_XOR_ {cell}"]),
        ("INVx8",    "chtype",  "$_NOT_ retyped, its pins match the cell", ["chtype -map $_NOT_ {cell}"]),
        ("BUFx4f",   "insbuf",  "placed on every port-to-port connection", ["insbuf -buf {cell} A Y"]),
    ]

    lib_list = " ".join(quote(lib) for lib in libs)
    registers = [lib for lib in libs if any(split_name(name)[0] in REGISTERS for name in library_cells(lib))]
    present = bases | ({"DFF"} if registers else set())
    lines = [
        "# MAP",
        f"read_liberty -lib {lib_list}",
        f"read_verilog {quote(design)}",
        "hierarchy -check",
        "proc",
        "opt",
    ]
    methods = []
    for base, method, reason, commands in steps:
        if base is not None and base not in present:
            continue
        lines += ["", f"# {base or 'generic'} by {method}, {reason}"]
        for command in commands:
            lines.append(command.format(
                pattern=quote(SYNTH / f"pattern_{base}.v"),
                cell=full_name(base, flavour) if base else "",
                registers=" ".join(f"-liberty {quote(lib)}" for lib in registers),
            ))
        if base:
            methods.append(f"{base}: {method}")

    lines += [
        "",
        "hierarchy -check",
        "opt_clean",
        "stat",
        f"write_verilog -noattr {quote(mapped_verilog)}",
        f"write_json {quote(mapped_json)}",
        "",
        "# PROOF",
        "# Cells are read with their functions so that flatten puts the Liberty logic into the miter.",
        "design -reset",
        f"read_liberty {lib_list}",
        f"read_verilog {quote(mapped_verilog)}",
    ]
    lines += [f"rename {part} mapped_{part}" for part in parts]
    lines += [f"read_verilog {quote(design)}", "proc"]
    for part in parts:
        # A register part is proved by induction over clock cycles from any state, after one cycle that loads
        # both registers from the same input
        sat = ("sat -verify -prove-asserts -tempinduct -seq 1 -set-init-undef -set-def-inputs -show-ports"
               if part in REGISTER_PARTS else "sat -verify -prove-asserts -show-ports")
        lines += [
            f"miter -equiv -flatten -make_assert {part} mapped_{part} miter_{part}",
            f"select -assert-none miter_{part}/t:*_ASAP7_75t_*",
            f"{sat} miter_{part}",
        ]
    return "\n".join(lines) + "\n", "; ".join(methods)


def last_error(*texts):
    for text in texts:
        errors = [line.strip() for line in text.splitlines() if line.startswith("ERROR")]
        if errors:
            return errors[-1]
    return ""


def check_mapping(lib_paths, workdir, yosys="yosys", timeout=TIMEOUT):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    design = workdir / "mapping_design.v"
    script = workdir / "mapping.ys"
    log = workdir / "mapping.log"
    mapped_verilog = workdir / "mapping_mapped.v"
    mapped_json = workdir / "mapping_mapped.json"
    for stale in (design, script, log, mapped_verilog, mapped_json):
        stale.unlink(missing_ok=True)

    result = {
        "passed": False,
        "method": "",
        "design": str(design),
        "cells_used": {},
        "generic_left": [],
        "equivalent": False,
        "log": str(log),
        "message": "",
        "ran": True,
    }

    def fail(message):
        result["message"] = message
        return result

    def not_run(message):
        result["ran"] = False
        return fail(message)

    # LIBRARIES
    libs = [Path(path).resolve() for path in lib_paths]
    if not libs:
        return fail("no library given")
    for lib in libs:
        if not lib.is_file():
            return fail(f"library not found: {lib}")

    names = []
    for lib in libs:
        try:
            found = library_cells(lib)
        except (OSError, UnicodeDecodeError) as error:
            return fail(f"cannot read {lib}: {error}")
        if not found:
            return fail(f"no cell in {lib}")
        names += found

    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        return fail(f"cell defined more than once: {', '.join(duplicates)}")
    try:
        split = [split_name(name) for name in names]
    except ValueError as error:
        return fail(str(error))
    flavours = {flavour for _, flavour in split}
    if len(flavours) > 1:
        return fail(f"libraries mix flavours {', '.join(sorted(flavours))}")
    flavour = flavours.pop()
    bases = {base for base, _ in split}
    unknown = sorted(bases - set(CELLS))
    if unknown:
        return fail(f"no mapping method for {', '.join(unknown)}")

    # DESIGN AND SCRIPT
    parts = design_parts(bases)
    try:
        write_design(parts, design)
    except (OSError, ValueError) as error:
        return fail(f"cannot write the design: {error}")
    text, method = build_script(bases, flavour, libs, design, parts, mapped_verilog, mapped_json)
    script.write_text(text)
    result["method"] = method

    # RUN
    if shutil.which(yosys) is None:
        return not_run(f"yosys not found: {yosys}")
    env = dict(os.environ, TMPDIR="/tmp")
    env.setdefault("TERM", "dumb")
    # Yosys gives no count to bound a script by, so a guard far above its run time stays
    try:
        run = subprocess.run(
            [yosys, "-q", "-l", str(log), "-s", str(script)],
            cwd=workdir, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        return not_run(f"yosys gave no result within {timeout} s, so it is taken as hung; log {log}")
    except OSError as error:
        return not_run(f"cannot run yosys: {error}")
    log_text = log.read_text(errors="replace") if log.is_file() else ""
    error = last_error(run.stderr, log_text)

    # MAPPED NETLIST
    if not mapped_json.is_file():
        return fail(f"mapping failed (exit {run.returncode}): {error or 'no netlist written'}")
    try:
        netlist = json.loads(mapped_json.read_text())
        modules = [netlist["modules"][part] for part in parts]
        types = [cell["type"] for module in modules for cell in module["cells"].values()]
    except (ValueError, KeyError, TypeError) as error:
        return fail(f"cannot parse {mapped_json}: {error}")
    library_names = set(names)
    for cell_type in types:
        result["cells_used"][cell_type] = result["cells_used"].get(cell_type, 0) + 1
    result["generic_left"] = sorted({t for t in types if t.startswith("$")})
    foreign = sorted({t for t in types if not t.startswith("$") and t not in library_names})
    unused = sorted(library_names - set(types))

    # EQUIVALENCE
    proofs = log_text.count(PROOF_PASSED) + log_text.count(INDUCTION_PASSED)
    result["equivalent"] = run.returncode == 0 and proofs == len(parts)

    problems = []
    if result["generic_left"]:
        problems.append(f"generic cells left: {', '.join(result['generic_left'])}")
    if foreign:
        problems.append(f"cells not in the libraries: {', '.join(foreign)}")
    if unused:
        problems.append(f"cells not used: {', '.join(unused)}")
    if not result["equivalent"]:
        if "proof did fail" in log_text:
            part = parts[min(proofs, len(parts) - 1)]
            problems.append(f"mapped netlist is not equivalent to the design ({part})")
        elif run.returncode != 0:
            problems.append(f"proof failed (exit {run.returncode}): {error}")
        else:
            problems.append(f"{proofs} of {len(parts)} proofs found in the log")
    if problems:
        return fail("; ".join(problems))

    result["passed"] = True
    used = ", ".join(f"{name} x{count}" for name, count in sorted(result["cells_used"].items()))
    result["message"] = f"{len(parts)} parts mapped and equivalent, cells used: {used}"
    return result
