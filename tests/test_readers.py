import json
import math
import os
import re
import shutil
import signal
import subprocess
import warnings
from pathlib import Path

import pytest

from whetleak import config, standby

STA_SCRIPT = Path("sta") / "read_libs.tcl"
YOSYS_SCRIPT = Path("yosys") / "map.ys"
CASES = Path("tests") / "cases"
HD_LIBERTY = Path("libs.ref") / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
LEAKAGE_BOUND = 0.01  # OpenSTA's leakage against the macro step's figure, relative
AREA_BOUND = 0.01  # um2, the mapped macro's area against the LEF's
STA_TIMEOUT = 60  # s
YOSYS_TIMEOUT = 120  # s
STATES = standby.leakage_states({"csb0": "i", "csb1": "i"})


class ReaderError(RuntimeError):
    pass


# TOOLS
def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH: the Liberty reader tests need it and never skip")
    return path


def run(command, folder, timeout, environment=None):
    """The exit code and the output of a tool. It runs in a session of its own, so that a
    time-out also ends the OpenSTA sessions that sta/read_libs.tcl starts."""
    with subprocess.Popen([str(part) for part in command], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                          start_new_session=True) as process:
        try:
            stdout, stderr = process.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
            pytest.fail(f"{Path(command[0]).name} ran longer than {timeout} s in {folder}")
    return process.returncode, stdout + stderr


def run_sta(pattern=None):
    """sta/read_libs.tcl from the project root, on liberty/*.lib or on another glob."""
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("WHETLEAK_LIBERTY", "WHETLEAK_STA_LIBRARY")}
    if pattern is not None:
        environment["WHETLEAK_LIBERTY"] = str(pattern)
    return run([tool("sta"), "-no_init", "-no_splash", "-exit", STA_SCRIPT], config.ROOT,
               STA_TIMEOUT, environment)


def run_yosys(library, folder):
    """yosys/map.ys on a written Liberty, in a folder of build/ where the files it reads are
    linked under the names that the script gives them."""
    hd = config.kit_dir() / HD_LIBERTY
    if not hd.is_file():
        pytest.fail(f"{hd} is missing")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name, target in (("hd.lib", hd), ("macro.lib", library),
                         ("glue.v", config.ROOT / CASES / "yosys_macro_glue.v")):
        (folder / name).symlink_to(Path(target).resolve())
    return run([tool("yosys"), "-q", "-l", "map.log", "-s", config.ROOT / YOSYS_SCRIPT], folder,
               YOSYS_TIMEOUT)


def written():
    paths = sorted((config.ROOT / "liberty").glob("*.lib"))
    if not paths:
        pytest.fail("liberty/ holds no Liberty: run `whetleak liberty`")
    return paths


# READING
def library_point(name):
    """The macro, corner and temperature of a Liberty, named as the kit names its macro
    libraries, such as sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib."""
    for macro in config.MACROS:
        for corner in config.CORNERS.values():
            volts = f"{corner.vdd:g}".replace(".", "p")
            for temp in corner.temps:
                degrees = f"{temp:g}".replace("-", "n")
                if name == f"{macro}_{corner.process.upper()}_{volts}V_{degrees}C.lib":
                    return macro, corner, temp
    raise ReaderError(f"{name} names no macro, corner and temperature that whetleak builds")


def report_figures(text, source):
    """{(state, temp): W} from the lines under mismatch of a macro leakage report's LARGEST
    PATTERN section."""
    parts = re.split(r"^LARGEST PATTERN$", text, flags=re.MULTILINE)
    if len(parts) != 2:
        raise ReaderError(f"{source} has no LARGEST PATTERN section")
    figures = {}
    for line in parts[1].strip("\n").split("\n\n")[0].splitlines():
        if not line.startswith("Under mismatch"):
            continue
        found = re.fullmatch(r"Under mismatch, (.+?), (-?[\d.]+) C: .+?, mean ([\d.]+) uW over "
                             r"\d+ sampled patterns \(least mean [\d.]+ uW\)", line)
        if found is None:
            raise ReaderError(f"{source}: cannot read {line!r}")
        figures[(found[1], float(found[2]))] = float(found[3]) * 1e-6
    if not figures:
        raise ReaderError(f"{source}: its LARGEST PATTERN section gives no figure under mismatch")
    return figures


def when_levels(when, source):
    levels = {}
    for term in when.split("&"):
        found = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", term)
        if found is None:
            raise ReaderError(f"{source}: cannot read when {when!r}")
        levels[found[2]] = 0 if found[1] else 1
    return levels


def carried_states(text, source):
    """The leakage states that a Liberty carries, from the `when` of its leakage_power
    groups."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    carried = []
    for body in re.findall(r"\bleakage_power\s*\(\s*\)\s*\{(.*?)\}", text, re.DOTALL):
        whens = re.findall(r'\bwhen\s*:\s*"([^"]*)"', body)
        if len(whens) != 1:
            raise ReaderError(f"{source}: a leakage_power group with {len(whens)} when")
        levels = when_levels(whens[0], source)
        states = [state for state, state_levels in STATES.items() if state_levels == levels]
        if not states:
            raise ReaderError(f"{source}: when {whens[0]!r} is no leakage state")
        carried += states
    if len(set(carried)) != len(carried):
        raise ReaderError(f"{source}: a leakage state carried twice")
    return carried


def sta_lines(output):
    """The script's leakage as {(library file, csb0, csb1): W}, its linked cells as
    {library file: library/cell} and every line that is neither, warnings and errors
    included."""
    leakage, linked, others = {}, {}, []
    for line in output.splitlines():
        found = re.fullmatch(r"leakage (\S+) csb0=([01]) csb1=([01]) (\S+)", line)
        if found:
            try:
                watts = float(found[4])
            except ValueError:
                watts = math.nan
            if math.isfinite(watts):
                leakage[(Path(found[1]).name, int(found[2]), int(found[3]))] = watts
                continue
        found = re.fullmatch(r"linked (\S+) (\S+/\S+)", line)
        if found:
            linked[Path(found[1]).name] = found[2]
            continue
        if not re.fullmatch(r"read \S+", line):
            others.append(line)
    return leakage, linked, others


def sta_error(output, case):
    """OpenSTA's line number of a syntax error in a Liberty, or None."""
    found = re.search(rf"^Error: \d+ {re.escape(str(case))} line (\d+), syntax error$", output,
                      re.MULTILINE)
    return int(found[1]) if found else None


def lef_area(text, macro, source):
    block = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    size = block and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block[1],
                               re.MULTILINE)
    if not size:
        raise ReaderError(f"{source}: no SIZE of macro {macro}")
    return float(size[1]) * float(size[2])


def mapped_macro(design, alone, macro):
    """The macro's count in Yosys's stat -json of the mapped design, and its area from the
    stat of the macro alone."""
    try:
        (design_module,) = design["modules"].values()
        (macro_module,) = alone["modules"].values()
        count = design_module["num_cells_by_type"].get(macro, 0)
        if macro_module["num_cells_by_type"] != {macro: 1}:
            raise ReaderError(f"the stat of the macro alone counts "
                              f"{macro_module['num_cells_by_type']}")
        area = float(macro_module["area"])
    except (KeyError, TypeError, ValueError) as error:
        raise ReaderError(f"cannot read Yosys's stat: {error!r}") from None
    return count, area


# LIMITS
def leakage_miss(opensta, figure):
    """How OpenSTA's leakage misses the macro step's figure, both in W, or None."""
    if abs(opensta - figure) <= LEAKAGE_BOUND * figure:
        return None
    return (f"OpenSTA {opensta * 1e6:.4f} uW against the macro step's {figure * 1e6:.4f} uW "
            f"({100 * (opensta / figure - 1):+.2f}%)")


def area_miss(area, lef):
    if abs(area - lef) <= AREA_BOUND:
        return None
    return f"area {area:.6f} um2 against the LEF's {lef:.6f} um2"


def test_leakage_just_inside_and_outside():
    figure = 492.9835e-6
    assert leakage_miss(figure * 1.009, figure) is None
    assert leakage_miss(figure * 0.991, figure) is None
    assert leakage_miss(figure * 1.011, figure).endswith("(+1.10%)")
    assert leakage_miss(figure * 0.989, figure).endswith("(-1.10%)")


def test_area_just_inside_and_outside():
    lef = 479.78 * 397.5
    assert area_miss(lef + 0.009, lef) is None
    assert area_miss(lef - 0.009, lef) is None
    assert area_miss(lef + 0.02, lef) == ("area 190712.570000 um2 against the LEF's "
                                         "190712.550000 um2")
    assert area_miss(lef - 0.02, lef) is not None


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    for name in ("sta", "yosys"):
        with pytest.raises(pytest.fail.Exception, match=f"{name} is not on PATH"):
            tool(name)


# READERS BY HAND
def test_report_lines_under_mismatch():
    text = ("LEAKAGE\nUnder mismatch, deselected, 25 C: all 1, mean 1.0 uW over 2 sampled "
            "patterns (least mean 0.5 uW)\n\n"
            "LARGEST PATTERN\n"
            "deselected, 25 C: all 1, 192.2962 uW (least 77.7474 uW)\n"
            "Under mismatch, deselected, 25 C: all 1, mean 492.9835 uW over 2 sampled patterns "
            "(least mean 97.2333 uW)\n"
            "Under mismatch, port 0 selected, 100 C: all 0, mean 398.1463 uW over 3 sampled "
            "patterns (least mean 152.9046 uW)\n\n"
            "UNDER MISMATCH\nUnder mismatch, port 1 selected, 25 C: garbled\n")
    assert report_figures(text, "r") == {("deselected", 25.0): pytest.approx(492.9835e-6),
                                         ("port 0 selected", 100.0): pytest.approx(398.1463e-6)}
    with pytest.raises(ReaderError, match="cannot read"):
        report_figures(text.replace("over 3 sampled", "over three sampled"), "r")
    with pytest.raises(ReaderError, match="no LARGEST PATTERN"):
        report_figures(text.replace("LARGEST PATTERN", "LARGEST"), "r")


def test_states_from_when():
    text = ('cell (m) {\n  leakage_power () {\n    /* when : "csb0 & !csb1" */\n'
            '    when : "csb0&csb1";\n    value : 1;\n  }\n'
            '  leakage_power () {\n    when : " !csb0 & csb1 ";\n    value : 1;\n  }\n}\n')
    assert carried_states(text, "l") == ["deselected", "port 0 selected"]
    with pytest.raises(ReaderError, match="no leakage state"):
        carried_states(text.replace("csb0&csb1", "!csb0 & !csb1"), "l")
    with pytest.raises(ReaderError, match="cannot read when"):
        carried_states(text.replace("csb0&csb1", "csb0 | csb1"), "l")
    with pytest.raises(ReaderError, match="carried twice"):
        carried_states(text.replace("csb0&csb1", "!csb0 & csb1"), "l")


def test_sta_lines_keep_warnings_and_unread_lines():
    output = ("read liberty/a.lib\nlinked liberty/a.lib a_lib/m\n"
              "leakage liberty/a.lib csb0=1 csb1=0 4.875000e-04\n"
              "leakage liberty/a.lib csb0=0 csb1=1 nan\n"
              "Warning 1130: liberty/a.lib line 60, when references unknown port csbx.\n"
              "  \"leakage\": 4.8e-04,\n")
    leakage, linked, others = sta_lines(output)
    assert leakage == {("a.lib", 1, 0): 4.875e-4}
    assert linked == {"a.lib": "a_lib/m"}
    assert others == ["leakage liberty/a.lib csb0=0 csb1=1 nan", output.splitlines()[4],
                      output.splitlines()[5]]


def test_library_names():
    macro, corner, temp = library_point("sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_100C.lib")
    assert (macro, corner.name, temp) == ("sky130_sram_1kbyte_1rw1r_32x256_8", "tt", 100)
    with pytest.raises(ReaderError):
        library_point("sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_27C.lib")


# OPENSTA
# Each OpenSTA session takes about 0.1 s; the script runs one for all libraries and one more
# for each library.
@pytest.fixture(scope="module")
def sta_run():
    paths = written()
    return paths, *run_sta()


def test_opensta_reads_every_library_clean(sta_run):
    paths, code, output = sta_run
    leakage, linked, others = sta_lines(output)
    assert code == 0 and not others, output
    for path in paths:
        macro, _, _ = library_point(path.name)
        assert linked.get(path.name) == f"{path.stem}_lib/{macro}", output
        assert {key[1:] for key in leakage if key[0] == path.name} == {
            (levels["csb0"], levels["csb1"]) for levels in STATES.values()}, output


def test_opensta_leakage_is_the_macro_steps_figure(sta_run):
    paths, code, output = sta_run
    leakage, _, _ = sta_lines(output)
    assert code == 0, output
    misses = []
    for path in paths:
        macro, corner, temp = library_point(path.name)
        report = config.REPORTS / f"macro_leakage_{macro}_{corner.name}.txt"
        if not report.exists():
            pytest.fail(f"{report} is missing")
        figures = report_figures(report.read_text(), report.name)
        carried = carried_states(path.read_text(), path.name)
        for state, levels in STATES.items():
            opensta = leakage[(path.name, levels["csb0"], levels["csb1"])]
            figure = figures.get((state, float(temp)))
            if figure is None:
                if state in carried:
                    misses.append(f"{path.name}: carries {state}, which the report leaves out")
                else:
                    # Where no `when` holds, OpenSTA weighs each group by its duty from the
                    # inputs' activity, 0.5 a pin unless set and blind to the case analysis,
                    # and gives cell_leakage_power the duty left over.
                    warnings.warn(f"{path.name}: {state} is left out; OpenSTA gives it "
                                  f"{opensta * 1e6:.4f} uW, a blend of the carried states")
                continue
            if state not in carried:
                misses.append(f"{path.name}: leaves out {state}, whose figure the report gives")
                continue
            miss = leakage_miss(opensta, figure)
            if miss:
                misses.append(f"{path.name} {state}: {miss}")
    assert not misses, "\n".join(misses)


# Each broken case fails in the first session, before OpenSTA reads any netlist.
@pytest.mark.parametrize("name", ["garbled.lib", "truncated.lib"])
def test_opensta_refuses_a_broken_liberty(name):
    case = CASES / name
    code, output = run_sta(case)
    line = sta_error(output, case)
    assert code != 0 and line is not None, output
    assert not sta_lines(output)[0], output
    if name == "truncated.lib":
        assert line == len((config.ROOT / case).read_text().splitlines()), output


def test_opensta_fails_on_a_warning(tmp_path):
    source = written()[0]
    text = source.read_text()
    assert 'when : "' in text, source
    case = tmp_path / source.name
    case.write_text(text.replace('when : "', 'when : "csb9 & ', 1))
    code, output = run_sta(case)
    assert code != 0, output
    assert re.search(r"^Warning \d+: .*unknown port csb9", output, re.MULTILINE), output
    assert not sta_lines(output)[0], output


def test_opensta_fails_without_a_library(tmp_path):
    code, output = run_sta(tmp_path / "*.lib")
    assert code != 0 and output.startswith("Error: no Liberty matches"), output


# YOSYS
# About 2 s a library, most of it reading the hd Liberty; the failing runs stop sooner.
def test_yosys_maps_the_glue_with_every_library():
    misses = []
    for path in written():
        macro, _, _ = library_point(path.name)
        folder = config.BUILD / "readers" / path.stem
        code, output = run_yosys(path, folder)
        if code != 0:
            misses.append(f"{path.name}: Yosys exited with {code}: {output[-2000:]}")
            continue
        try:
            count, area = mapped_macro(json.loads((folder / "stat.json").read_text()),
                                       json.loads((folder / "macro.json").read_text()), macro)
        except (OSError, ValueError, ReaderError) as error:
            misses.append(f"{path.name}: cannot read Yosys's stat in {folder}: {error}")
            continue
        lef = config.kit_dir() / "libs.ref" / "sky130_sram_macros" / "lef" / f"{macro}.lef"
        if not lef.is_file():
            pytest.fail(f"{lef} is missing")
        if count != 1:
            misses.append(f"{path.name}: {count} instances of {macro} in the mapped design")
        miss = area_miss(area, lef_area(lef.read_text(), macro, lef.name))
        if miss:
            misses.append(f"{path.name}: {miss}")
    assert not misses, "\n".join(misses)


def test_yosys_fails_on_a_truncated_liberty():
    code, output = run_yosys(config.ROOT / CASES / "truncated.lib",
                             config.BUILD / "readers" / "truncated")
    assert code != 0 and "Syntax error in liberty file" in output, output


def test_yosys_fails_without_the_macro_cell(tmp_path):
    source = written()[0]
    macro, _, _ = library_point(source.name)
    text = source.read_text()
    assert f"cell ({macro})" in text, source
    case = tmp_path / source.name
    case.write_text(text.replace(f"cell ({macro})", "cell (other_macro)"))
    code, output = run_yosys(case, config.BUILD / "readers" / "without_cell")
    assert code != 0 and "is not part of the design" in output, output


def test_stat_of_the_macro():
    macro = "sky130_sram_1kbyte_1rw1r_32x256_8"
    design = {"modules": {"\\glue": {"num_cells_by_type": {macro: 1, "sky130_fd_sc_hd__inv_1": 3}}}}
    alone = {"modules": {"\\glue": {"num_cells_by_type": {macro: 1}, "area": 190712.55}}}
    assert mapped_macro(design, alone, macro) == (1, 190712.55)
    del alone["modules"]["\\glue"]["area"]
    with pytest.raises(ReaderError, match="'area'"):
        mapped_macro(design, alone, macro)
    alone["modules"]["\\glue"]["num_cells_by_type"][macro] = 2
    with pytest.raises(ReaderError, match="macro alone counts"):
        mapped_macro(design, alone, macro)


def test_lef_area_of_the_macro():
    text = ("MACRO other\n   SIZE 1 BY 1 ;\nEND other\n"
            "MACRO sky130_sram_1kbyte_1rw1r_32x256_8\n   CLASS BLOCK ;\n"
            "   SIZE 479.78 BY 397.5 ;\nEND sky130_sram_1kbyte_1rw1r_32x256_8\n")
    assert lef_area(text, "sky130_sram_1kbyte_1rw1r_32x256_8", "l") == pytest.approx(
        190712.55, rel=0, abs=1e-6)
    with pytest.raises(ReaderError, match="no SIZE"):
        lef_area(text, "nomacro", "l")
