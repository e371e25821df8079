"""Bias, pump mirror, loop filter and phase path sizes from the loop's design and the characterisation tables."""

import csv
import math
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import phase
from .converter import NARROWEST_FET_UM, SHORTEST_RESISTOR_UM, InputError, read_text
from .loop_design import pick, text_table
from .tables import GENERATOR_MARK, MOS_COLUMNS, NEAREST_TOLERANCE, check_device, interpolate, nearest, read_rows

GRID_UM = 0.005
RESISTOR_WIDTH_UM = 0.35

# The pump's cascodes and switches were drawn for this current (doc/cp.rst) and scale with I_cp.
PUMP_DRAWN_A = 60e-6
PUMP_SCALED_UM = {"cp_ncas_w": 4.0, "cp_pcas_w": 6.0, "cp_nswitch_w": 4.0, "cp_pswitch_w": 8.0}
# the buffer's pfet tail is whole fingers of the UP source, near this current
BUFFER_PTAIL_A = 12e-6

# the corner at which every size is set
TYPICAL = ("tt", 27.0)

PASSIVE_COLUMNS = ("corner", "res_high_po_0p35_ohm_per_sq", "res_high_po_0p35_end_ohm",
                   "mim_m3_1_ff_per_um2", "mim_m3_1_ff_per_um")
PELGROM_COLUMNS = ("device", "a_vt_mv_um", "a_beta_pct_um", "sizes")

TEMPLATE = "pll_params.tcl.j2"
LIMITS = "signoff/pll.limits.toml"


class GainNotReached(InputError):
    """A sweep whose gm/Id never falls through the value asked for."""


def on_grid(length_um):
    """A length rounded to the manufacturing grid, half a step up."""
    # the quotient is rounded first so that a tie such as 1.0025 um is not lost to binary fractions
    return round(math.floor(round(length_um / GRID_UM, 6) + 0.5) * GRID_UM, 3)


def whole(value):
    """The nearest whole number, half up."""
    return math.floor(value + 0.5)


# tables

@dataclass(frozen=True)
class OperatingPoint:
    vgs: float
    density: float
    gm_over_id: float
    gds_over_id: float

    @property
    def output_ratio(self):
        """g_out / I of a cascoded pair of such devices, gds1 gds2 / (gm2 I)."""
        return self.gds_over_id ** 2 / self.gm_over_id


class DeviceTable:
    """Vgs sweeps of one device by process, temperature, length and Vds."""

    def __init__(self, path, device):
        self.path = path
        self.device = device
        check_device(path, device)
        self.sweeps = {}
        for row in read_rows(path, MOS_COLUMNS):
            if row["id_a"] > 0 and row["w_um"] > 0:
                key = (row["process"], row["temp_c"], row["l_um"], row["vds_v"])
                self.sweeps.setdefault(key, []).append(row)
        for rows in self.sweeps.values():
            rows.sort(key=lambda row: row["vgs_v"])
        if not self.sweeps:
            raise InputError(f"{path}: no conducting rows")
        self.lengths = tuple(sorted({key[2] for key in self.sweeps}))
        self.drains = tuple(sorted({key[3] for key in self.sweeps}))

    def length(self, wanted):
        return nearest(self.lengths, wanted, "length", self.path)

    def point(self, process, temp_c, length, vds, gm_over_id):
        """The device where gm/Id falls through the value asked for, above the peak of gm/Id."""
        drain = nearest(self.drains, vds, "Vds", self.path)
        rows = self.sweeps.get((process, float(temp_c), length, drain))
        where = f"{self.path}: {process} {temp_c:g} C, L = {length:g} um, Vds = {drain:g} V"
        if rows is None or len(rows) < 2:
            raise InputError(f"{where}: no sweep")
        vgs = [row["vgs_v"] for row in rows]
        ratios = [row["gm_s"] / row["id_a"] for row in rows]
        index = next((i for i in range(len(ratios) - 1, 0, -1) if ratios[i] <= gm_over_id <= ratios[i - 1]), None)
        if index is None:
            raise GainNotReached(f"{where}: gm/Id never falls through {gm_over_id:g}")
        fraction = (gm_over_id - ratios[index]) / (ratios[index - 1] - ratios[index])
        gate = vgs[index] + fraction * (vgs[index - 1] - vgs[index])
        log_density = [math.log(row["id_a"] / row["w_um"]) for row in rows]
        conductance = [row["gds_s"] / row["id_a"] for row in rows]
        gds_over_id = interpolate(vgs, conductance, gate, where)
        if gds_over_id <= 0:
            raise InputError(f"{where}: output conductance not positive at gm/Id = {gm_over_id:g}")
        return OperatingPoint(gate, math.exp(interpolate(vgs, log_density, gate, where)), gm_over_id, gds_over_id)

    def density(self, process, temp_c, length, vgs, vds):
        """Current per um at a gate and drain voltage, between the two sweeps around that drain."""
        if not self.drains[0] <= vds <= self.drains[-1]:
            raise InputError(f"{self.path}: Vds = {vds:g} V is outside the sweeps' {self.drains[0]:g} to "
                             f"{self.drains[-1]:g} V")
        upper = next(index for index, drain in enumerate(self.drains) if drain >= vds)
        lower = max(upper - 1, 0)
        values = []
        for drain in (self.drains[lower], self.drains[upper]):
            rows = self.sweeps.get((process, float(temp_c), length, drain))
            where = f"{self.path}: {process} {temp_c:g} C, L = {length:g} um, Vds = {drain:g} V"
            if rows is None or len(rows) < 2:
                raise InputError(f"{where}: no sweep")
            values.append(interpolate([row["vgs_v"] for row in rows],
                                      [math.log(row["id_a"] / row["w_um"]) for row in rows], vgs, where))
        if upper == lower:
            return math.exp(values[0])
        fraction = (vds - self.drains[lower]) / (self.drains[upper] - self.drains[lower])
        return math.exp(values[0] + fraction * (values[1] - values[0]))


@dataclass(frozen=True)
class Passives:
    sheet_ohm: float
    end_ohm: float
    mim_f_per_um2: float
    mim_f_per_um: float

    def resistance(self, length_um, pieces):
        return self.sheet_ohm * length_um / RESISTOR_WIDTH_UM + pieces * self.end_ohm

    def unit(self, side_um):
        return self.mim_f_per_um2 * side_um ** 2 + self.mim_f_per_um * 4 * side_um


def read_passives(path, corner="tt"):
    """Sheet and end resistance of res_high_po_0p35 and the MIM's area and perimeter densities at one corner."""
    rows = [row for row in read_rows(path, PASSIVE_COLUMNS) if row["corner"] == corner]
    if not rows:
        raise InputError(f"{path}: no {corner} corner")
    if len(rows) > 1:
        raise InputError(f"{path}: corner {corner} is listed twice")
    row = rows[0]
    if min(row["res_high_po_0p35_ohm_per_sq"], row["mim_m3_1_ff_per_um2"]) <= 0:
        raise InputError(f"{path}: corner {corner} has a resistance or density that is not positive")
    if min(row["res_high_po_0p35_end_ohm"], row["mim_m3_1_ff_per_um"]) < 0:
        raise InputError(f"{path}: corner {corner} has a negative end resistance or perimeter density")
    return Passives(row["res_high_po_0p35_ohm_per_sq"], row["res_high_po_0p35_end_ohm"],
                    row["mim_m3_1_ff_per_um2"] * 1e-15, row["mim_m3_1_ff_per_um"] * 1e-15)


@dataclass(frozen=True)
class Pelgrom:
    a_vt: float
    a_beta: float
    # the shortest and longest devices that the fit was made on
    shortest_um: float
    longest_um: float

    def distance(self, length_um):
        """How far a length lies outside the fitted lengths, as a log ratio, and 0 inside them."""
        return max(math.log(self.shortest_um / length_um), math.log(length_um / self.longest_um), 0.0)


def fit_lengths(text, where):
    """Lengths of a sizes cell such as '1/0.5 2/1'."""
    wrong = InputError(f"{where}: 'sizes' is not a list of W/L in um: '{text.strip()}'")
    lengths = []
    for size in text.split():
        try:
            width, length = (float(part) for part in size.split("/"))
        except ValueError:
            raise wrong from None
        if not (math.isfinite(width) and math.isfinite(length) and width > 0 and length > 0):
            raise wrong
        lengths.append(length)
    if not lengths:
        raise wrong
    return lengths


def read_pelgrom(path):
    """Pelgrom fits by device, shortest lengths first: A_vt in V um, A_beta as a fraction um, the lengths fitted."""
    lines = read_text(path, "table").splitlines()
    if not lines or not lines[0].startswith(GENERATOR_MARK):
        raise InputError(f"{path}: the first line does not name the table's generator")
    reader = csv.DictReader(lines[1:])
    missing = [column for column in PELGROM_COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise InputError(f"{path}: no column '{missing[0]}'")
    coefficients = {}
    for number, row in enumerate(reader, start=3):
        if None in row or any(value is None for value in row.values()):
            raise InputError(f"{path}:{number}: expected {len(reader.fieldnames)} fields")
        device = row["device"].strip()
        values = []
        for column in PELGROM_COLUMNS[1:3]:
            try:
                value = float(row[column])
            except ValueError:
                raise InputError(f"{path}:{number}: '{column}' is not a number: '{row[column].strip()}'") from None
            if not math.isfinite(value) or value < 0:
                raise InputError(f"{path}:{number}: '{column}' must be a finite number of at least 0")
            values.append(value)
        lengths = fit_lengths(row["sizes"], f"{path}:{number}")
        fit = Pelgrom(values[0] * 1e-3, values[1] / 100, min(lengths), max(lengths))
        for other in coefficients.get(device, ()):
            if fit.shortest_um <= other.longest_um and other.shortest_um <= fit.longest_um:
                raise InputError(f"{path}: device {device} is listed twice for L = {fit.shortest_um:g} to "
                                 f"{fit.longest_um:g} um")
        coefficients[device] = tuple(sorted((*coefficients.get(device, ()), fit), key=lambda entry: entry.shortest_um))
    return coefficients


def pelgrom(coefficients, device, path, length_um):
    """The fit whose lengths hold the length, or else the nearest, the shorter on a tie."""
    if device not in coefficients:
        raise InputError(f"{path}: no row for {device}")
    return min(coefficients[device], key=lambda fit: (fit.distance(length_um), fit.shortest_um))


def pair_mismatch(coefficient, gm_over_id, width_um, length_um):
    """Relative sigma of the current ratio of two equal devices."""
    return (math.sqrt(2) * math.hypot(gm_over_id * coefficient.a_vt, coefficient.a_beta)
            / math.sqrt(width_um * length_um))


# sizes

@dataclass(frozen=True)
class Device:
    role: str
    model: str
    width_um: float
    length_um: float
    gm_over_id: float
    current_a: float
    mismatch: float
    mismatch_kind: str

    @property
    def area_um2(self):
        return self.width_um * self.length_um


@dataclass(frozen=True)
class Resistor:
    target_ohm: float
    pieces: int
    piece_um: float
    drawn_ohm: float

    @property
    def length_um(self):
        return self.piece_um * self.pieces


@dataclass(frozen=True)
class Capacitor:
    target_f: float
    units: int
    drawn_f: float


@dataclass(frozen=True)
class CornerMismatch:
    corner: str
    dn_ratio: float
    up_ratio: float
    mismatch: float


@dataclass
class Sizes:
    choices: object
    icp: float
    reference_a: float
    drain_ratio: float
    units: int
    vgs: float
    devices: dict
    bias_resistor: Resistor
    filter_resistor: Resistor
    unit_f: float
    c1: Capacitor
    c2: Capacitor
    swing_v: float
    corners: list
    worst_corner: str
    tried: list
    skipped: list
    random_updn: float
    mim_area_um2: float
    phase: object
    verdicts: list
    parameters: dict


def resistor(target_ohm, passives, pieces, what):
    """Equal res_high_po_0p35 pieces in series, as many as the schematic draws."""
    body = target_ohm - pieces * passives.end_ohm
    if body <= 0:
        raise InputError(f"the {what} of {target_ohm:.0f} ohm is less than the end resistance of "
                         f"{pieces} res_high_po_0p35 piece{'s' if pieces > 1 else ''} "
                         f"({pieces * passives.end_ohm:.0f} ohm)")
    piece = on_grid(body / passives.sheet_ohm * RESISTOR_WIDTH_UM / pieces)
    return Resistor(target_ohm, pieces, piece, passives.resistance(piece * pieces, pieces))


def capacitor(target_f, unit_f, what):
    units = whole(target_f / unit_f)
    if units < 1:
        raise InputError(f"{what} of {target_f * 1e12:.3g} pF is under half a MIM unit of {unit_f * 1e12:.3g} pF; "
                         "choose a smaller [size] lpf_unit_um")
    return Capacitor(target_f, units, units * unit_f)


def check_choices(choices, loop_choices):
    """Sizing choices that clash with the loop's."""
    if choices.pump_mirror_gm_over_id != loop_choices.bias_gm_over_id:
        raise InputError(f"[size] pump_mirror_gm_over_id is {choices.pump_mirror_gm_over_id:g} and [loop] "
                         f"bias_gm_over_id {loop_choices.bias_gm_over_id:g}; the DN sink copies the bias diode, "
                         "so they must be equal")
    largest = max(choices.pump_mirror_gm_over_id, choices.pump_up_gm_over_id)
    if loop_choices.pump_gm_over_id < largest:
        raise InputError(f"[noise] pump_gm_over_id is {loop_choices.pump_gm_over_id:g}, under the pump mirrors' "
                         f"{largest:g} in [size]; the pump's noise share must be taken at the larger")
    if choices.pump_sink_vds_v >= loop_choices.control_low_v:
        raise InputError(f"[size] pump_sink_vds_v of {choices.pump_sink_vds_v:g} V is not below the lowest "
                         f"control voltage ({loop_choices.control_low_v:g} V), under which the sink must work")
    if choices.mirror_vds_v >= loop_choices.vdd:
        raise InputError(f"[size] mirror_vds_v of {choices.mirror_vds_v:g} V is not below vdd "
                         f"({loop_choices.vdd:g} V)")


def size(design, choices, nfet, pfet, passives, coefficients, pelgrom_path, limits=LIMITS):
    """Every size of the bias, pump mirrors, loop filter and phase path."""
    loop_choices = design.choices
    check_choices(choices, loop_choices)
    vdd = loop_choices.vdd
    ratio = choices.pump_mirror_gm_over_id
    up_ratio = choices.pump_up_gm_over_id
    limit = choices.pump_random_mismatch
    icp = design.icp
    # The kit's current density grows with width (about 7 % from 3.4 to 33 um at L = 1 um), so the DN
    # sink and the UP feed are whole copies of one bias diode finger and I_ref follows from their count.
    fingers = choices.bias_diode_fingers

    # Each part reads the Pelgrom fit nearest its own length. The phase path's are looked up first, so
    # that a device without a fit stops the tool before any sizing.
    short = {model: pelgrom(coefficients, table.device, pelgrom_path, phase.LENGTH_UM)
             for model, table in (("nfet", nfet), ("pfet", pfet))}

    # bias diode and resistor, on the nfet sweep that the loop's bias spread reads
    length_n = nfet.length(loop_choices.bias_diode_l_um)
    nfet_pelgrom = pelgrom(coefficients, nfet.device, pelgrom_path, length_n)
    diode = nfet.point(*TYPICAL, length_n, vdd / 2, loop_choices.bias_gm_over_id)
    if diode.vgs >= vdd:
        raise InputError(f"the bias diode needs {diode.vgs:.3f} V, not below vdd")
    # Behind its cascode the DN sink sits far below the diode's own V_DS, so each copy of a finger
    # carries less than the finger; the copies are counted at the sink's drain voltage.
    drain_ratio = (nfet.density(*TYPICAL, length_n, diode.vgs, choices.pump_sink_vds_v)
                   / nfet.density(*TYPICAL, length_n, diode.vgs, diode.vgs))
    units = max(whole(icp * fingers / (choices.bias_reference_a * drain_ratio)), 1)
    finger_a = icp / (units * drain_ratio)
    reference = finger_a * fingers
    finger_width = on_grid(finger_a / diode.density)
    bias_width = round(fingers * finger_width, 3)
    bias_resistor = resistor((vdd - diode.vgs) / reference, passives, choices.bias_res_pieces, "bias resistor")

    # DN sink: copies of the bias diode
    sink_width = round(units * finger_width, 3)
    sink_mismatch = pair_mismatch(nfet_pelgrom, ratio, sink_width, length_n)
    if sink_mismatch > limit:
        needed = next((length for length in nfet.lengths if length > length_n
                       and pair_mismatch(pelgrom(coefficients, nfet.device, pelgrom_path, length), ratio,
                                         icp / nfet.point(*TYPICAL, length, vdd / 2, ratio).density,
                                         length) <= limit),
                      None)
        raise InputError(
            f"the DN sink at {icp * 1e6:.1f} uA needs L = {needed:g} um for {limit * 100:g} % random mismatch "
            f"({sink_mismatch * 100:.2f} % at {length_n:g} um), but it mirrors the bias diode of [loop] "
            f"bias_diode_l_um = {loop_choices.bias_diode_l_um:g} um; the choices are inconsistent"
            if needed is not None else
            f"no nfet length in {nfet.path} keeps the DN sink at {icp * 1e6:.1f} uA under "
            f"{limit * 100:g} % random mismatch")

    # UP source: the shortest pfet length that meets both rules with the DN sink as it is
    swing = (loop_choices.control_high_v - loop_choices.control_low_v) / 2
    corners = design.spec.corners
    drain = choices.mirror_vds_v
    sink_ratios = output_ratios(nfet, corners, length_n, drain, ratio)
    tried = []
    chosen = None
    skipped = []
    for length_p in pfet.lengths:
        # a length at which some corner never reaches the gm/Id asked for cannot hold the pump's bias
        try:
            width_p = icp / pfet.point(*TYPICAL, length_p, vdd / 2, up_ratio).density
            up_rows = output_ratios(pfet, corners, length_p, drain, up_ratio)
        except GainNotReached as error:
            skipped.append((length_p, str(error)))
            continue
        random = pair_mismatch(pelgrom(coefficients, pfet.device, pelgrom_path, length_p), up_ratio, width_p,
                               length_p)
        rows = updn_rows(sink_ratios, up_rows, swing)
        worst = pick(rows, lambda row: row.mismatch)
        tried.append((length_p, width_p, random, worst))
        if random <= limit and worst.mismatch <= loop_choices.updn_mismatch:
            chosen = (length_p, width_p, random, rows, worst)
            break
    if chosen is None and not tried:
        raise InputError(f"no pfet length reaches gm/Id = {up_ratio:g} at every corner: {skipped[-1][1]}")
    if chosen is None:
        raise InputError(pump_failure(tried, nfet, pfet, corners, length_n, drain, ratio, up_ratio, swing, limit,
                                      loop_choices))
    length_p, width_p, source_mismatch, rows, worst = chosen
    up_fingers = math.ceil(width_p / choices.pump_up_finger_um - 1e-9)
    up_finger_width = on_grid(width_p / up_fingers)

    devices = {
        "bias_diode": Device("bias diode", nfet.device, bias_width, length_n,
                             loop_choices.bias_gm_over_id, reference,
                             math.hypot(loop_choices.bias_gm_over_id * nfet_pelgrom.a_vt, nfet_pelgrom.a_beta)
                             / math.sqrt(bias_width * length_n), "single"),
        "dn_sink": Device("DN sink", nfet.device, sink_width, length_n, ratio, icp, sink_mismatch,
                          "with the UP feed"),
        "up_feed": Device("UP feed", nfet.device, sink_width, length_n, ratio, icp, sink_mismatch,
                          "with the DN sink"),
        "up_diode": Device("UP reference", pfet.device, round(up_fingers * up_finger_width, 3), length_p,
                           up_ratio, icp, source_mismatch, "with the UP source"),
        "up_source": Device("UP source", pfet.device, round(up_fingers * up_finger_width, 3), length_p,
                            up_ratio, icp, source_mismatch, "with the UP reference"),
    }

    # loop filter at tt
    flt = design.filter
    filter_resistor = resistor(flt.r, passives, choices.lpf_res_pieces, "filter resistor")
    unit_f = passives.unit(choices.lpf_unit_um)
    c1 = capacitor(flt.c1, unit_f, "C1")
    c2 = capacitor(flt.c2, unit_f, "C2")
    mim_area = (c1.units + c2.units) * choices.lpf_unit_um ** 2

    # phase path, from the threshold mismatch alone
    phase_sizes = phase.size_phase(choices.phase_skew_sigma_s, choices.phase_route_f, nfet, pfet,
                                   {model: fit.a_vt for model, fit in short.items()}, design.spec.corners,
                                   phase.read_loads(limits))
    fitted = max(fit.shortest_um for fit in short.values())

    verdicts = [
        ("bias resistor piece", f"{bias_resistor.piece_um:.3f} um", f">= {SHORTEST_RESISTOR_UM:g} (the kit's least)",
         bias_resistor.piece_um >= SHORTEST_RESISTOR_UM),
        ("filter resistor piece", f"{filter_resistor.piece_um:.3f} um",
         f">= {SHORTEST_RESISTOR_UM:g} (the kit's least)", filter_resistor.piece_um >= SHORTEST_RESISTOR_UM),
        ("longest resistor piece", f"{max(bias_resistor.piece_um, filter_resistor.piece_um):.3f} um",
         f"<= {choices.lpf_res_piece_um:g} ([size] lpf_res_piece_um)",
         max(bias_resistor.piece_um, filter_resistor.piece_um) <= choices.lpf_res_piece_um),
        ("pump lengths at least the noise estimate's", f"UP {length_p:g}, DN {length_n:g} um",
         f"[noise] pump_mirror_l_um = {loop_choices.pump_mirror_l_um:g} (gamma falls with length)",
         all(length >= loop_choices.pump_mirror_l_um * (1 - NEAREST_TOLERANCE) for length in (length_p, length_n))),
        ("C1 + C2 units in the MIM area", f"{mim_area:.0f} um2 ({c1.units + c2.units} units)",
         f"<= {loop_choices.mim_area_um2:g} um2", mim_area <= loop_choices.mim_area_um2),
        phase.verdict(phase_sizes),
        # The kit's threshold mismatch grows faster than 1 / sqrt(W L) in short nfets, so a fit on
        # longer devices understates the phase path's.
        ("Pelgrom fit down to the phase path's length", f"{fitted:g} um (the longer of the two shortest)",
         f"<= {phase.LENGTH_UM:g} um", fitted <= phase.LENGTH_UM * (1 + NEAREST_TOLERANCE)),
    ]

    scale = icp / PUMP_DRAWN_A
    parameters = {
        "bias_res_l": bias_resistor.piece_um,
        "bias_res_pieces": bias_resistor.pieces,
        "bias_diode_w": finger_width,
        "bias_diode_l": on_grid(length_n),
        "bias_diode_nf": fingers,
        "cp_dn_w": finger_width,
        "cp_dn_l": on_grid(length_n),
        "cp_dn_fingers": units,
        "cp_up_w": up_finger_width,
        "cp_up_l": on_grid(length_p),
        "cp_up_fingers": up_fingers,
        "cp_bias_sink_w": finger_width,
        "cp_buf_ntail_w": on_grid(2 * finger_width),
        "cp_buf_ptail_fingers": max(whole(BUFFER_PTAIL_A * up_fingers / icp), 1),
        **{name: on_grid(width * scale) for name, width in PUMP_SCALED_UM.items()},
        "lpf_res_l": filter_resistor.piece_um,
        "lpf_res_pieces": filter_resistor.pieces,
        "lpf_unit_um": on_grid(choices.lpf_unit_um),
        "lpf_c1_units": c1.units,
        "lpf_c2_units": c2.units,
        **phase_sizes.widths,
    }

    widths = {name: value for name, value in parameters.items() if name.endswith("_w")}
    narrowest = min(widths, key=lambda name: widths[name])
    verdicts.insert(3, ("narrowest drawn width", f"{widths[narrowest]:.3f} um ({narrowest})",
                        f">= {NARROWEST_FET_UM:g} (the kit's least)", widths[narrowest] >= NARROWEST_FET_UM))

    return Sizes(
        choices=choices,
        icp=icp,
        reference_a=reference,
        drain_ratio=drain_ratio,
        units=units,
        vgs=diode.vgs,
        devices=devices,
        bias_resistor=bias_resistor,
        filter_resistor=filter_resistor,
        unit_f=unit_f,
        c1=c1,
        c2=c2,
        swing_v=swing,
        corners=rows,
        worst_corner=worst.corner,
        tried=tried,
        skipped=skipped,
        random_updn=math.hypot(sink_mismatch, source_mismatch),
        mim_area_um2=mim_area,
        phase=phase_sizes,
        verdicts=verdicts,
        parameters=parameters,
    )


def output_ratios(table, corners, length, drain, gm_over_id):
    return {corner.name: table.point(corner.process, corner.temp_c, length, drain, gm_over_id).output_ratio
            for corner in corners}


def updn_rows(sink_ratios, source_ratios, swing):
    return [CornerMismatch(name, sink_ratios[name], source_ratios[name],
                           (sink_ratios[name] + source_ratios[name]) * swing) for name in sink_ratios]


def pump_failure(tried, nfet, pfet, corners, length_n, drain, ratio, up_ratio, swing, limit, loop_choices):
    """Why no pfet length fits: the UP source alone, or a DN sink that would have to be longer."""
    fitting = [length for length, _, random, _ in tried if random <= limit]
    if not fitting:
        length, _, random, _ = tried[-1]
        return (f"no length in {pfet.path} keeps the UP source at {up_ratio:g} gm/Id under "
                f"{limit * 100:g} % random mismatch ({random * 100:.2f} % at {length:g} um)")
    ceiling = loop_choices.updn_mismatch
    for length in (length for length in nfet.lengths if length > length_n):
        sink_ratios = output_ratios(nfet, corners, length, drain, ratio)
        for length_p in fitting:
            rows = updn_rows(sink_ratios, output_ratios(pfet, corners, length_p, drain, up_ratio), swing)
            if max(row.mismatch for row in rows) <= ceiling:
                return (f"UP/DN mismatch from output conductance needs the DN sink at L = {length:g} um to stay "
                        f"under {ceiling * 100:g} %, but it mirrors the bias diode of [loop] bias_diode_l_um = "
                        f"{loop_choices.bias_diode_l_um:g} um; the choices are inconsistent")
    least = min(worst.mismatch for length, _, random, worst in tried if random <= limit)
    return (f"no lengths in the device tables keep UP/DN mismatch from output conductance under "
            f"{ceiling * 100:g} % ({least * 100:.2f} % at best with the DN sink at {length_n:g} um)")


# report

def report_lines(sizes, sources):
    choices = sizes.choices
    lines = [f"mach-skew size {' '.join(str(source) for source in sources)}", ""]

    lines.append(f"Devices at tt 27 C, I_cp {sizes.icp * 1e6:.1f} uA, I_ref {sizes.reference_a * 1e6:.3f} uA")
    lines += text_table(("device", "model", "W um", "L um", "gm/Id", "I uA", "area um2", "sigma %", "sigma of"),
                    [(device.role, device.model, f"{device.width_um:.3f}", f"{device.length_um:.3f}",
                      f"{device.gm_over_id:g}", f"{device.current_a * 1e6:.1f}", f"{device.area_um2:.1f}",
                      f"{device.mismatch * 100:.3f}", device.mismatch_kind) for device in sizes.devices.values()])
    lines.append(f"  bias diode: V_GS {sizes.vgs:.3f} V in {choices.bias_diode_fingers} fingers; the DN sink and the UP "
                 f"feed are {sizes.units} copies of one finger, each carrying {sizes.drain_ratio:.4f} of the "
                 f"finger's current at Vds {choices.pump_sink_vds_v:g} V, so I_ref is the nearest to "
                 f"{choices.bias_reference_a * 1e6:g} uA")
    lines.append(f"  random UP/DN mismatch: {sizes.random_updn * 100:.3f} % (both pairs, each under "
                 f"{choices.pump_random_mismatch * 100:g} %)")
    lines.append("")

    lines.append(f"UP/DN mismatch from output conductance, cascoded, Vds {choices.mirror_vds_v:g} V, "
                 f"{sizes.swing_v:g} V either side of the middle")
    lines += text_table(("corner", "DN g_out/I 1/V", "UP g_out/I 1/V", "mismatch %"),
                    [(row.corner, f"{row.dn_ratio:.5f}", f"{row.up_ratio:.5f}", f"{row.mismatch * 100:.3f}")
                     for row in sizes.corners])
    lines.append(f"  worst corner: {sizes.worst_corner}")
    lines.append("  UP lengths tried: " + "; ".join(
        f"{length:g} um (W {width:.1f} um, {random * 100:.2f} % random, {worst.mismatch * 100:.2f} % at "
        f"{worst.corner})" for length, width, random, worst in sizes.tried))
    for length, reason in sizes.skipped:
        lines.append(f"  UP length {length:g} um skipped: {reason}")
    lines.append("")

    lines.append(f"Resistors in res_high_po_0p35 at tt, W {RESISTOR_WIDTH_UM:g} um, in as many pieces as "
                 "their schematics draw")
    lines += text_table(("resistor", "target kOhm", "pieces", "each um", "total um", "drawn kOhm", "error %"),
                    [(name, f"{part.target_ohm / 1e3:.3f}", f"{part.pieces}", f"{part.piece_um:.3f}",
                      f"{part.length_um:.3f}", f"{part.drawn_ohm / 1e3:.3f}",
                      f"{(part.drawn_ohm / part.target_ohm - 1) * 100:+.3f}")
                     for name, part in (("bias", sizes.bias_resistor), ("filter", sizes.filter_resistor))])
    lines.append("")

    lines.append(f"Capacitors in cap_mim_m3_1 at tt, units of {choices.lpf_unit_um:g} x {choices.lpf_unit_um:g} um, "
                 f"{sizes.unit_f * 1e12:.4f} pF each")
    lines += text_table(("capacitor", "target pF", "units", "drawn pF", "error %"),
                    [(name, f"{part.target_f * 1e12:.3f}", f"{part.units}", f"{part.drawn_f * 1e12:.3f}",
                      f"{(part.drawn_f / part.target_f - 1) * 100:+.3f}")
                     for name, part in (("C1", sizes.c1), ("C2", sizes.c2))])
    lines.append("")

    lines += phase.report_lines(sizes.phase)
    lines.append("")

    missed = [verdict for verdict in sizes.verdicts if not verdict[3]]
    lines.append(f"Verdicts: {len(sizes.verdicts) - len(missed)} met, {len(missed)} missed")
    lines += text_table(("", "item", "value", "limit"),
                    [("met" if met else "MISSED", item, value, limit) for item, value, limit, met in sizes.verdicts])
    return lines


def as_dict(sizes):
    return {
        "icp_a": sizes.icp,
        "bias_reference_a": sizes.reference_a,
        "mirror_units": sizes.units,
        "sink_drain_ratio": sizes.drain_ratio,
        "bias_vgs_v": sizes.vgs,
        "devices": {key: {"model": device.model, "w_um": device.width_um, "l_um": device.length_um,
                          "gm_over_id": device.gm_over_id, "current_a": device.current_a,
                          "area_um2": device.area_um2, "mismatch_sigma": device.mismatch,
                          "mismatch_of": device.mismatch_kind}
                    for key, device in sizes.devices.items()},
        "random_updn_sigma": sizes.random_updn,
        "updn_mismatch": {row.corner: {"dn_gout_per_a": row.dn_ratio, "up_gout_per_a": row.up_ratio,
                                       "mismatch": row.mismatch} for row in sizes.corners},
        "updn_worst_corner": sizes.worst_corner,
        "resistors": {name: {"target_ohm": part.target_ohm, "pieces": part.pieces, "piece_um": part.piece_um,
                             "drawn_ohm": part.drawn_ohm}
                      for name, part in (("bias", sizes.bias_resistor), ("filter", sizes.filter_resistor))},
        "mim_unit_f": sizes.unit_f,
        "capacitors": {name: {"target_f": part.target_f, "units": part.units, "drawn_f": part.drawn_f}
                       for name, part in (("c1", sizes.c1), ("c2", sizes.c2))},
        "mim_area_um2": sizes.mim_area_um2,
        "phase": phase.as_dict(sizes.phase),
        "parameters": sizes.parameters,
        "verdicts": [{"item": item, "value": value, "limit": limit, "met": met}
                     for item, value, limit, met in sizes.verdicts],
    }


# the parameter file

def render(sizes, sources):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("mach_skew", "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     autoescape=False)
    environment.filters["um"] = lambda value: f"{on_grid(value):.3f}"
    try:
        template = environment.get_template(TEMPLATE)
        return template.render(sources=" and ".join(str(source) for source in sources), **sizes.parameters)
    except jinja2.TemplateError as error:
        raise InputError(f"{TEMPLATE}: {error}") from None


def write_atomically(path, text):
    """Write through a temporary file in the same folder; an unchanged file is left alone."""
    path = Path(path)
    if path.is_symlink():
        raise InputError(f"{path}: is a link; give the file itself")
    if path.is_dir():
        raise InputError(f"{path}: is a folder, not a parameter file")
    if path.exists() and not path.is_file():
        raise InputError(f"{path}: is not a regular file")
    if not path.parent.is_dir():
        raise InputError(f"{path}: no folder {path.parent}")
    try:
        if path.read_text(encoding="utf-8") == text:
            return False
    except (OSError, UnicodeDecodeError):
        pass
    temporary = None
    try:
        with tempfile.NamedTemporaryFile("w", encoding="utf-8", dir=path.parent, prefix=f".{path.name}.",
                                         suffix=".tmp", delete=False) as handle:
            temporary = Path(handle.name)
            handle.write(text)
        mode = path.stat().st_mode & 0o777 if path.exists() else 0o644
        os.chmod(temporary, mode)
        os.replace(temporary, path)
    except OSError as error:
        if temporary is not None:
            temporary.unlink(missing_ok=True)
        raise InputError(f"{path}: cannot write ({error.strerror or error})") from None
    return True
