"""The sized bias and pump mirrors in ngspice at tt 27 C, built as xschem/bias.sch and xschem/cp.sch draw them."""

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from mach_skew import size, spice
from mach_skew.converter import load_choices, load_size_choices
from mach_skew.loop import Filter
from mach_skew.loop_design import read_spec

ROOT = Path(__file__).resolve().parents[1]
CONVERTER = ROOT / "design" / "converter.toml"
DATA = ROOT / "data"
BIAS_SCHEMATIC = ROOT / "xschem" / "bias.sch"
PUMP_SCHEMATIC = ROOT / "xschem" / "cp.sch"
TYPICAL = spice.Corner("tt", "tt", 27.0, 1.8, "nom", "nom")
OUTPUT_V = 0.9

# the pump's drawn current (doc/cp.rst) and one near the first VCO's I_cp
CURRENTS_A = (60e-6, 150e-6)

# xschem's diffusion geometry for nf = 1
DIFFUSION_UM = 0.29

# I_ref rests on the resistor and the diode's V_GS alone. 2 % of it is 21 mV of V_GS across the 1.05 V
# on the resistor, several times what separates the table's 2 um rows at V_DS = 0.9 V from the drawn
# fingers at V_DS = V_GS. Copies of a finger at the diode's own V_DS add nothing of their own, so they
# get the same. f_c moves with I_cp, and the loop is centred with about 4 % to spare at either end of
# its 0.8 to 1.25 MHz window, so the pump's currents as drawn are held to 3 % of I_cp.
TOLERANCE = {"bias": 0.02, "tied": 0.02, "dn": 0.03, "up": 0.03}

# nets of the mirror paths as the schematics join them: drain, gate, source, bulk
BIAS_DEVICES = {"Mdiode": ("nbias", "nbias", "0", "0")}
PUMP_DEVICES = {
    "Mdn": ("dn_x", "nbias", "0", "0"),
    "Mdnc": ("dn_d", "vcasn", "dn_x", "0"),
    "Mup": ("up_x", "pbias", "vdd", "vdd"),
    "Mupc": ("up_d", "vcasp", "up_x", "vdd"),
    "Mrn": ("ref_x", "nbias", "0", "0"),
    "Mrnc": ("pbias", "vcasn", "ref_x", "0"),
    "Mrpc": ("pbias", "vcasp", "ref_p", "vdd"),
    "Mrp": ("ref_p", "pbias", "vdd", "vdd"),
    "Mcn": ("vcasp", "nbias", "0", "0"),
    "Mcp": ("vcasp", "vcasp", "vdd", "vdd"),
    "Mcm": ("vcasn", "vcasp", "vdd", "vdd"),
    "Mcd": ("vcasn", "vcasn", "0", "0"),
}

# source, sign that makes the expected current positive
READINGS = {"bias": ("vbias", 1), "dn": ("vdn", -1), "up": ("vup", 1), "tied": ("vtied", 1),
            "wide": ("vwide", -1)}


def parameters(path):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^set (\w+) ([-+0-9.eE]+)$", path.read_text(), re.MULTILINE)}


def drawn(schematic):
    """Each kit device's model and its properties as written, such as W="tcleval($::cp_dn_w)"."""
    devices = {}
    for match in re.finditer(r"^C \{sky130_fd_pr/(\w+)\.sym\} [^{]*\{name=(\S+)([^}]*)\}", schematic.read_text(),
                             re.MULTILINE):
        model, name, body = match.groups()
        properties = {key: text.strip('"') for key, text in re.findall(r'(\w+)=("[^"]*"|\S+)', body)}
        devices[name] = {"model": model, **properties}
    return devices


def property_value(properties, key, sizes, where):
    text = properties.get(key, "1")
    named = re.fullmatch(r"tcleval\(\$::(\w+)\)", text)
    if named is None:
        return float(text)
    assert named.group(1) in sizes, f"the parameter file sets no {named.group(1)} ({where} {key})"
    return sizes[named.group(1)]


def mos(name, nets, model, width, length, copies):
    drain, gate, source, bulk = nets
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} L={length:g} W={width:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} nrd={DIFFUSION_UM / width:g} "
            f"nrs={DIFFUSION_UM / width:g} mult={copies:g} m={copies:g}")


def drawn_device(devices, name, nets, sizes, where, rename=None):
    assert name in devices, f"{where} draws no {name}"
    properties = devices[name]
    return mos(rename or name, nets, properties["model"], property_value(properties, "W", sizes, name),
               property_value(properties, "L", sizes, name), property_value(properties, "mult", sizes, name))


def resistor_pieces(schematic):
    """Pieces of the schematic's one res_high_po_0p35, from a bus name such as Rref[3:0]."""
    names = [name for name, properties in drawn(schematic).items() if properties["model"] == "res_high_po_0p35"]
    assert len(names) == 1, f"{schematic}: expected one resistor, found {names}"
    bus = re.fullmatch(r"\w+\[(\d+):(\d+)\]", names[0])
    return abs(int(bus.group(1)) - int(bus.group(2))) + 1 if bus else 1


def mirror_deck(kit, sizes):
    """The bias cell into the pump's mirror paths, with sources at 0.9 V in place of the switches."""
    pieces = resistor_pieces(BIAS_SCHEMATIC)
    assert sizes.get("bias_res_pieces") == pieces, \
        f"the parameter file has bias_res_pieces {sizes.get('bias_res_pieces')}, {BIAS_SCHEMATIC.name} draws {pieces}"
    bias = drawn(BIAS_SCHEMATIC)
    pump = drawn(PUMP_SCHEMATIC)
    lines = ["sized bias and pump mirrors at tt 27 C", spice.corner_header(kit, TYPICAL), "Vdd vdd 0 1.8"]

    # bias cell on a supply of its own, so that Vbias carries I_ref alone
    lines += ["Vsupply supply 0 1.8", "Vbias supply r0 0"]
    for index in range(pieces):
        below = "nbias" if index == pieces - 1 else f"r{index + 1}"
        lines.append(f"xr{index} r{index} {below} 0 sky130_fd_pr__res_high_po_0p35 L={sizes['bias_res_l']:g} "
                     "mult=1 m=1")
    lines += [drawn_device(bias, name, nets, sizes, BIAS_SCHEMATIC.name) for name, nets in BIAS_DEVICES.items()]

    # pump mirrors, cascodes and cascode bias
    lines += [drawn_device(pump, name, nets, sizes, PUMP_SCHEMATIC.name) for name, nets in PUMP_DEVICES.items()]
    lines += [f"Vdn dn_d 0 {OUTPUT_V:g}", f"Vup up_d 0 {OUTPUT_V:g}"]

    # Two more DN sinks for comparison: the copies with their drains at the diode's own voltage, and
    # the same total width as one device under a cascode of its own.
    lines.append(drawn_device(pump, "Mdn", ("tied", "nbias", "0", "0"), sizes, PUMP_SCHEMATIC.name, "Mtied"))
    lines += ["Etied held 0 nbias 0 1", "Vtied held tied 0"]
    finger = pump["Mdn"]
    width = property_value(finger, "W", sizes, "Mdn") * property_value(finger, "mult", sizes, "Mdn")
    lines.append(mos("Mwide", ("wide_x", "nbias", "0", "0"), "nfet_01v8", width,
                     property_value(finger, "L", sizes, "Mdn"), 1))
    lines.append(drawn_device(pump, "Mdnc", ("wide", "vcasn", "wide_x", "0"), sizes, PUMP_SCHEMATIC.name,
                              "Mwidec"))
    lines.append(f"Vwide wide 0 {OUTPUT_V:g}")
    lines += [".op", ".end"]
    return "\n".join(lines) + "\n"


def rendered(folder, icp):
    """The parameter file that mach-skew size writes for a pump current, on the committed tables."""
    design = SimpleNamespace(choices=load_choices(CONVERTER), icp=icp, filter=Filter(7.7e3, 84e-12, 6e-12),
                             spec=read_spec(ROOT / "signoff" / "pll.limits.toml"))
    sizes = size.size(design, load_size_choices(CONVERTER), size.DeviceTable(DATA / "mos_nfet_01v8.csv", "nfet_01v8"),
                      size.DeviceTable(DATA / "mos_pfet_01v8.csv", "pfet_01v8"),
                      size.read_passives(DATA / "passives.csv"), size.read_pelgrom(DATA / "pelgrom_fit.csv"),
                      DATA / "pelgrom_fit.csv", ROOT / "signoff" / "pll.limits.toml")
    path = folder / "pll_params.tcl"
    path.write_text(size.render(sizes, [CONVERTER.relative_to(ROOT)]))
    return sizes, path


@pytest.fixture(scope="module", params=CURRENTS_A, ids=lambda icp: f"{icp * 1e6:g}uA")
def measured(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirrors")
    sizes, path = rendered(folder, request.param)
    run = folder / "run"
    (run / "decks").mkdir(parents=True)
    worker = spice.Worker(run, run / "decks")
    raw = worker.simulate("mirrors", mirror_deck(spice.kit_folder(), parameters(path)))
    plot = spice.read_raw(raw)[0]
    currents = {name: sign * float(spice.trace(plot, f"i({source})", raw, 1)[0])
                for name, (source, sign) in READINGS.items()}
    # the copies are counted at the sink's drain voltage, so at the diode's own they carry more
    targets = {"bias": sizes.reference_a, "tied": sizes.icp / sizes.drain_ratio, "dn": sizes.icp, "up": sizes.icp,
               "wide": sizes.icp}
    return sizes, currents, targets


@pytest.mark.parametrize("mirror, what", [
    ("bias", "bias resistor pieces into the diode fingers"),
    ("tied", "DN sink finger copies at the diode's V_DS"),
    ("dn", f"DN sink as drawn, cascoded, output at {OUTPUT_V:g} V"),
    ("up", f"UP source as drawn, from the replica of the DN sink, output at {OUTPUT_V:g} V"),
])
def test_sized_mirror_carries_its_current(measured, compare, mirror, what):
    sizes, currents, targets = measured
    current, target = currents[mirror], targets[mirror]
    error = current / target - 1
    compare(f"{what}, I_cp {sizes.icp * 1e6:g} uA", f"{target * 1e6:.2f} uA (sized)",
            f"{current * 1e6:.2f} ({error * 100:+.1f} %)", "uA", f"within {TOLERANCE[mirror] * 100:g} %")
    assert abs(error) <= TOLERANCE[mirror]


def test_one_wide_sink_carries_more_than_its_copies(measured, compare):
    """The kit's current density rises with width, so the sink is drawn as copies of the diode's finger."""
    sizes, currents, targets = measured
    wide, copies = (currents[name] / targets[name] - 1 for name in ("wide", "dn"))
    compare(f"DN sink as one device of the same total W, I_cp {sizes.icp * 1e6:g} uA",
            f"{copies * 100:+.1f} % (copies)", f"{wide * 100:+.1f}", "%", "at least 2 points more")
    assert wide - copies >= 0.02


# the deck

def synthetic_file(path, **changes):
    values = {"bias_res_l": 12.345, "bias_res_pieces": 4, "bias_diode_w": 1.5, "bias_diode_l": 2.0, "bias_diode_nf": 3,
              "cp_dn_w": 1.5, "cp_dn_l": 2.0, "cp_dn_fingers": 7, "cp_up_w": 9.875, "cp_up_l": 1.0,
              "cp_up_fingers": 11, "cp_ncas_w": 4.0, "cp_ncas_l": 0.5, "cp_ncas_fingers": 4, "cp_pcas_w": 6.0,
              "cp_pcas_l": 0.35, "cp_pcas_fingers": 4, "cp_bias_sink_w": 1.5, "cp_pcas_diode_w": 0.42,
              "cp_pcas_diode_l": 0.5, "cp_ncas_diode_w": 0.5, "cp_ncas_diode_l": 1.0, **changes}
    path.write_text("".join(f"set {name} {value}\n" for name, value in values.items() if value is not None))
    return path


def test_deck_draws_the_fingers_and_pieces_of_the_file(tmp_path):
    deck = mirror_deck(spice.kit_folder(), parameters(synthetic_file(tmp_path / "params.tcl"))).splitlines()
    assert sum(" sky130_fd_pr__res_high_po_0p35 L=12.345 " in line for line in deck) == 4
    devices = {line.split()[0]: line for line in deck if line.startswith("xM")}
    assert " W=1.5 " in devices["xMdiode"] and devices["xMdiode"].endswith("mult=3 m=3")
    for name in ("xMdn", "xMrn", "xMtied"):
        assert " L=2 W=1.5 " in devices[name] and devices[name].endswith("mult=7 m=7"), name
    assert " L=2 W=10.5 " in devices["xMwide"] and devices["xMwide"].endswith("mult=1 m=1")
    for name in ("xMup", "xMrp"):
        assert " L=1 W=9.875 " in devices[name] and devices[name].endswith("mult=11 m=11"), name
    assert " L=2 W=1.5 " in devices["xMcn"] and devices["xMcn"].endswith("mult=1 m=1")


@pytest.mark.parametrize("changes, message", [
    ({"cp_up_fingers": None}, "sets no cp_up_fingers"),
    ({"cp_dn_w": "wide"}, "sets no cp_dn_w"),
    ({"bias_res_pieces": 3}, "bias_res_pieces 3.0, bias.sch draws 4"),
])
def test_file_that_the_schematics_cannot_take_is_refused(tmp_path, changes, message):
    path = synthetic_file(tmp_path / "params.tcl", **changes)
    with pytest.raises(AssertionError, match=message):
        mirror_deck(spice.kit_folder(), parameters(path))
