import importlib
import importlib.util
import re
import sys

import pytest

from helpers import ROOT

sys.path.insert(0, str(ROOT / "layout"))
kit = importlib.import_module("kit")

BLOCKS = ["lna_core", "ptat_bias", "ef_buffer", "bolsplit"]
# the schematic files each drawn block is built from
SCHEMATICS = {"lna_core": ["bcd_core", "cascode_mirror"], "ptat_bias": ["ptat_bias"], "ef_buffer": ["ef_buffer"],
              "bolsplit": ["bolsplit"]}
RESISTOR = re.compile(r"^(x\S+)\s+\S+\s+\S+\s+\S+\s+rppd\b.*?\bw=([\d.]+)u", re.IGNORECASE | re.MULTILINE)


def table(block):
    # by path, since the top cell's script shares its name with the measurement package
    spec = importlib.util.spec_from_file_location(f"layout_{block}", ROOT / "layout" / f"{block}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.ROUTES


def resistors(block):
    found = {}
    for name in SCHEMATICS[block]:
        for instance, width in RESISTOR.findall((ROOT / "circuit" / f"{name}.spice").read_text()):
            found[instance.lower()] = float(width)
    return found


def entry(routes, instance):
    # an instance, or the group of repeated units it belongs to (xre1_07 under xre1)
    for key in (instance, re.sub(r"_?\d+$", "", instance)):
        if key in routes:
            return routes[key]
    return None


@pytest.mark.parametrize("block", BLOCKS)
def test_within_current_density(block):
    assert kit.overloaded(table(block)) == {}


@pytest.mark.parametrize("block", BLOCKS)
def test_every_resistor_in_the_table_at_its_width(block):
    routes = table(block)
    missing = [name for name in resistors(block) if entry(routes, name) is None]
    assert missing == []
    wrong = {name: (width, entry(routes, name).width) for name, width in resistors(block).items()
             if abs(entry(routes, name).width - width) > 1e-9 or entry(routes, name).layer != "rppd"}
    assert wrong == {}


@pytest.mark.parametrize("route, fits", [
    (kit.Route("a", 0.99, "m1", 1.0), True),
    (kit.Route("a", 1.01, "m1", 1.0), False),
    (kit.Route("a", 0.37, "m1", 0.3), False),
    (kit.Route("a", 3.9, "m2", 2.0, 10), True),
    (kit.Route("a", 4.1, "m2", 2.0, 12), False),
    (kit.Route("a", 4.1, "m3", 4.0, 10), False),
    (kit.Route("a", 0.61, "m4", 0.3), False),
    (kit.Route("a", 4.7, "rppd", 4.0), False),
    (kit.Route("a", 3.3, "rppd", 4.0), True),
    (kit.Route("a", 5.07, "rppd", 6.5), True),
    (kit.Route("a", 10.15, "rppd", 8.0), False),
])
def test_capacity_known_answers(route, fits):
    # metal by width, cuts at 0.4 mA, rppd by width and by its 0.34 um contact pitch
    assert (route.ma <= kit.capacity(route)) is fits


def test_contact_bar_count():
    assert kit.head_contacts(4.0) == 11
    assert kit.head_contacts(6.5) == 19
    assert kit.head_contacts(0.5) == 1


def test_unknown_layer_fails():
    with pytest.raises(KeyError):
        kit.capacity(kit.Route("a", 1.0, "m7", 1.0))
