import re
import shutil

import pytest

from whetleak import cards, config, standby, steps, sweep

VTH0 = re.compile(r"vth0\s*=\s*([0-9.]+)", re.IGNORECASE)
COMBINED = config.kit_dir() / "libs.tech" / "combined"


@pytest.fixture
def copied_kit(tmp_path, monkeypatch):
    """A copy of the kit's combined models under its own PDK_ROOT, with the device files that
    they include from libs.ref linked."""
    target = tmp_path / "pdk" / config.KIT / "libs.tech" / "combined"
    shutil.copytree(COMBINED, target)
    (tmp_path / "pdk" / config.KIT / "libs.ref").symlink_to(config.kit_dir() / "libs.ref")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return target


def test_a_changed_model_parameter_gives_a_new_key(copied_kit, tmp_path):
    text = f"* deck\n{sweep.library_models('tt')}\n.end\n"
    first = cards.keyed(text)
    assert cards.keyed(text) == first
    netlist_path = tmp_path / "periphery.sp"
    netlist_path.write_text("* periphery\n")
    standby_key = standby.key_of(text, netlist_path)
    files = cards.library_files("tt")
    changed = next(path for path in files if "libs.ref" not in str(path)
                   and re.search(VTH0, path.read_text(errors="replace")))
    body = changed.read_text(errors="replace")
    match = re.search(VTH0, body)
    # One threshold parameter of one card, moved in its last digit.
    changed.write_text(body[:match.start(1)] + match[1][:-1] + str((int(match[1][-1]) + 1) % 10)
                       + body[match.end(1):])
    assert cards.keyed(text) != first
    assert standby.key_of(text, netlist_path) != standby_key


def test_a_missing_model_file_fails_the_key(copied_kit):
    text = f"* deck\n{sweep.library_models('tt')}\n.end\n"
    cards.library_files("tt")[0].unlink()
    with pytest.raises(cards.CardError, match="cannot read model file"):
        cards.keyed(text)


def test_two_checkouts_in_one_environment_keep_their_own_build(extraction, tmp_path,
                                                               monkeypatch):
    made = []
    for name in ("first", "second"):
        checkout = tmp_path / name
        (checkout / "signoff").mkdir(parents=True)
        shutil.copy(config.LIMITS, checkout / "signoff")
        monkeypatch.chdir(checkout)
        assert config.BUILD == checkout / "build" and config.REPORTS == checkout / "reports"
        extraction.save(steps.extract_path(extraction.macro))
        config.publish("note.txt", f"{name}\n")
        made += [checkout / "build" / "extract" / f"{extraction.macro}.json",
                 checkout / "reports" / "note.txt"]
    assert all(path.is_file() for path in made)
    assert (tmp_path / "second" / "reports" / "note.txt").read_text() == "second\n"


def test_outside_a_checkout_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(config.CheckoutError, match="not a whetleak checkout"):
        config.BUILD


def test_netlist_keyed_by_its_content_not_its_place(tmp_path):
    keys = {}
    for name, body in (("first", "* periphery\n"), ("second", "* periphery\n"),
                       ("changed", "* periphery\nr1 a 0 1\n")):
        netlist_path = tmp_path / name / "periphery.sp"
        netlist_path.parent.mkdir()
        netlist_path.write_text(body)
        text = f'* deck\n.include "{netlist_path}"\n.end\n'
        keys[name] = standby.key_of(text, netlist_path)
    assert keys["first"] == keys["second"]
    assert keys["changed"] != keys["first"]
    other = tmp_path / "second" / "other.sp"
    other.write_text("* periphery\n")
    text = f'* deck\n.include "{other}"\n.end\n'
    assert standby.key_of(text, tmp_path / "first" / "periphery.sp") != keys["first"]
