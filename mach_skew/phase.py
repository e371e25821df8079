"""Delay mismatch of one phase's rising edge through phasegen's retiming flop and buffers, and the widths for it."""

import bisect
import math
from dataclasses import dataclass

from .characterise import DIFFUSION_UM
from .converter import NARROWEST_FET_UM, InputError, read_toml
from .loop_design import pick, text_table

LENGTH_UM = 0.15

# widths at scale 1; the tool writes these times one common scale
BASE_UM = {
    "pg_rt_clk_p_w": 1.0, "pg_rt_clk_n_w": 0.5,
    "pg_rt_mst_p_w": 1.0, "pg_rt_mst_n_w": 0.5,
    "pg_rt_tg_p_w": 1.0, "pg_rt_tg_n_w": 0.5,
    "pg_rt_slv_p_w": 1.0, "pg_rt_slv_n_w": 0.5,
    "pg_buf1_p_w": 2.0, "pg_buf1_n_w": 1.0,
    "pg_buf2_p_w": 6.0, "pg_buf2_n_w": 3.0,
}

# hand sizes of the template that load or drive the path
FIXED_UM = {
    "pg_in_p_w": 1.0, "pg_in_n_w": 0.5,
    "pg_star_p_w": 8.0, "pg_star_n_w": 4.0,
    "pg_j_p_w": 1.0, "pg_j_n_w": 0.5,
    "pg_tgm_p_w": 0.6, "pg_tgm_n_w": 0.42,
    "pg_fb_w": 0.42, "pg_fb_l": 0.3,
    "pg_fbtg_w": 0.42,
}

# Scales in hundredths keep the 0.5 um base widths on the 0.005 um grid.
SCALE_STEP = 0.01
LARGEST_SCALE = 10.0

# phasegen's clock input, as the skew bench drives it
CLOCK_EDGE_S = 100e-12
PHASES = 4

THRESHOLD_STEP_V = 0.005
TIME_STEP_S = 1e-12
MOST_STEPS = 20000

EPSILON_OX = 3.9 * 8.8541878128e-12


@dataclass(frozen=True)
class Junction:
    """Zero-bias capacitance (F per um2 or per um) with its grading and built-in voltage."""
    zero_bias: float
    grading: float
    built_in_v: float

    def average(self, swing_v):
        """Charge over a reverse bias from 0 V to the swing, divided by the swing."""
        m, phi = self.grading, self.built_in_v
        return self.zero_bias * phi ** m * ((phi + swing_v) ** (1 - m) - phi ** (1 - m)) / ((1 - m) * swing_v)


@dataclass(frozen=True)
class Capacitance:
    oxide_f_per_um2: float
    length_trim_um: float
    overlap_f_per_um: float
    area: Junction
    gate_edge: Junction
    field_edge: Junction

    def gate(self, width_um, length_um=LENGTH_UM):
        """Two thirds of the channel's oxide capacitance, as in saturation, and both overlaps."""
        return width_um * (2 / 3 * self.oxide_f_per_um2 * (length_um - self.length_trim_um)
                           + 2 * self.overlap_f_per_um)

    def drain(self, width_um, swing_v, diffusion_um=DIFFUSION_UM):
        """Junctions averaged over the swing, and the gate overlap twice because gate and drain swing apart.

        BSIM4 takes the gate-edge junction on the width, so it is there whatever the diffusion.
        """
        capacitance = (2 * self.overlap_f_per_um + self.gate_edge.average(swing_v)) * width_um
        if diffusion_um > 0:
            capacitance += (self.area.average(swing_v) * width_um * diffusion_um
                            + self.field_edge.average(swing_v) * (width_um + 2 * diffusion_um))
        return capacitance


# The L = 0.15 um bins of nshort_model and pshort_model in models_fet.spice (toxe, dlc, cgso with cgsl,
# cjs, cjswgs and cjsws with their mj and pb), junctions at tt from parameters_fet_tt.spice.
CAPACITANCE = {
    "nfet": Capacitance(EPSILON_OX / 4.148e-9 * 1e-12, 2 * 9.87908e-3, 2.449068e-16,
                        Junction(1.35e-15, 0.44, 0.729), Junction(2.38232788e-16, 0.8, 0.95578),
                        Junction(3.67354204e-17, 9e-4, 0.2)),
    "pfet": Capacitance(EPSILON_OX / 4.23e-9 * 1e-12, -2 * 3e-3, 5.248925e-17 + 9.54827175e-18,
                        Junction(7.408e-16, 0.34629, 0.6587), Junction(2.39155046e-16, 0.9274, 1.4338),
                        Junction(9.888892e-17, 0.29781, 0.7418)),
}


# loads

def read_loads(path):
    """cload_phase of every corner of a limits file, in F."""
    data = read_toml(path, "limits file")
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise InputError(f"{path}: no [[corner]] tables")
    loads = {}
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        params = entry.get("params") if isinstance(entry, dict) else None
        value = params.get("cload_phase") if isinstance(params, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise InputError(f"{path}: corner {name} has no positive params.cload_phase ({value!r})")
        loads[name] = float(value)
    return loads


# drive currents

class Drive:
    """Current per um of width against gate and drain voltage, one device at one process and temperature."""

    def __init__(self, table, process, temp_c, vdd):
        length = table.length(LENGTH_UM)
        where = f"{table.path}: {process} {temp_c:g} C, L = {length:g} um"
        self.drains = []
        self.logs = []
        self.gates = None
        for drain in table.drains:
            rows = table.sweeps.get((process, float(temp_c), length, drain))
            if rows is None:
                raise InputError(f"{where}, Vds = {drain:g} V: no sweep")
            gates = [row["vgs_v"] for row in rows]
            if self.gates is None:
                self.gates = gates
            elif gates != self.gates:
                raise InputError(f"{where}: the sweep at Vds = {drain:g} V has other gate voltages")
            self.drains.append(drain)
            self.logs.append([math.log(row["id_a"] / row["w_um"]) for row in rows])
        if len(self.drains) < 2 or len(self.gates) < 2:
            raise InputError(f"{where}: fewer than two drain voltages or gate points")
        if self.gates[-1] < vdd - 1e-9 or self.drains[-1] < vdd - 1e-9:
            raise InputError(f"{where}: the sweeps stop under vdd ({vdd:g} V)")

    def current(self, gate, drain):
        """Below the lowest drain voltage of the table the current falls linearly to zero.

        Above the last gate voltage the log of the current goes on along the last step, so that a
        threshold lowered by the sensitivity's difference is not cut off at vdd.
        """
        if drain <= 0:
            return 0.0
        gates = self.gates
        if gate < gates[0]:
            gate = gates[0]
        index = bisect.bisect_right(gates, gate, 1, len(gates) - 1)
        fraction = (gate - gates[index - 1]) / (gates[index] - gates[index - 1])
        drains = self.drains
        if drain <= drains[0]:
            row = self.logs[0]
            return math.exp(row[index - 1] + fraction * (row[index] - row[index - 1])) * drain / drains[0]
        if drain > drains[-1]:
            drain = drains[-1]
        upper = bisect.bisect_left(drains, drain, 1, len(drains) - 1)
        below, above = self.logs[upper - 1], self.logs[upper]
        low = below[index - 1] + fraction * (below[index] - below[index - 1])
        high = above[index - 1] + fraction * (above[index] - above[index - 1])
        return math.exp(low + (drain - drains[upper - 1]) / (drains[upper] - drains[upper - 1]) * (high - low))


# the path

@dataclass(frozen=True)
class Device:
    """A device driving a stage's output: an nfet to ground, a pfet from the supply, or a passing pfet to ground."""
    name: str
    model: str
    width_um: float
    gate: str
    to_ground: bool
    switching: bool


@dataclass(frozen=True)
class Stage:
    name: str
    output: str
    rising: bool
    devices: tuple
    load_f: float
    counted: bool = True
    sink: Device = None
    inner_load_f: float = 0.0


def inverter(name, output, rising, source, p_name, n_name, widths, load_f, counted=True):
    pull_up = Device(p_name, "pfet", widths[p_name], source, False, rising)
    pull_down = Device(n_name, "nfet", widths[n_name], source, True, not rising)
    return Stage(name, output, rising, (pull_up, pull_down) if rising else (pull_down, pull_up), load_f, counted)


def stages(widths, load_f, vdd, diffusion_um=DIFFUSION_UM):
    """One phase's rising edge from phasegen's clock input to its ph output, as the cell draws it."""
    sizes = {**FIXED_UM, **widths}
    n, p = CAPACITANCE["nfet"], CAPACITANCE["pfet"]

    def gates(p_name, n_name, length=LENGTH_UM):
        return p.gate(sizes[p_name], length) + n.gate(sizes[n_name], length)

    def drains(p_name, n_name):
        return p.drain(sizes[p_name], vdd, diffusion_um) + n.drain(sizes[n_name], vdd, diffusion_um)

    fbtg = sizes["pg_fbtg_w"]
    return (
        inverter("input buffer", "clkn", False, "clk", "pg_in_p_w", "pg_in_n_w", sizes,
                 gates("pg_star_p_w", "pg_star_n_w") + drains("pg_in_p_w", "pg_in_n_w"), counted=False),
        inverter("star driver", "vco_clk", True, "clkn", "pg_star_p_w", "pg_star_n_w", sizes,
                 PHASES * gates("pg_rt_clk_p_w", "pg_rt_clk_n_w") + 2 * gates("pg_j_p_w", "pg_j_n_w")
                 + drains("pg_star_p_w", "pg_star_n_w"), counted=False),
        inverter("clock inverter 1", "cb", False, "vco_clk", "pg_rt_clk_p_w", "pg_rt_clk_n_w", sizes,
                 gates("pg_rt_clk_p_w", "pg_rt_clk_n_w") + n.gate(sizes["pg_tgm_n_w"]) + p.gate(sizes["pg_rt_tg_p_w"])
                 + p.gate(fbtg) + n.gate(fbtg) + drains("pg_rt_clk_p_w", "pg_rt_clk_n_w")),
        inverter("clock inverter 2", "c", True, "cb", "pg_rt_clk_p_w", "pg_rt_clk_n_w", sizes,
                 p.gate(sizes["pg_tgm_p_w"]) + n.gate(sizes["pg_rt_tg_n_w"]) + p.gate(fbtg) + n.gate(fbtg)
                 + drains("pg_rt_clk_p_w", "pg_rt_clk_n_w")),
        # Both halves of the slave gate pull s down into mb, which the master's nfet holds low.
        Stage("slave gate", "s", False,
              (Device("pg_rt_tg_n_w", "nfet", sizes["pg_rt_tg_n_w"], "c", True, True),
               Device("pg_rt_tg_p_w", "pfet", sizes["pg_rt_tg_p_w"], "cb", True, True)),
              gates("pg_rt_slv_p_w", "pg_rt_slv_n_w") + drains("pg_rt_tg_p_w", "pg_rt_tg_n_w")
              + p.drain(fbtg, vdd, diffusion_um) + n.drain(fbtg, vdd, diffusion_um),
              sink=Device("pg_rt_mst_n_w", "nfet", sizes["pg_rt_mst_n_w"], "vdd", True, False),
              inner_load_f=drains("pg_rt_mst_p_w", "pg_rt_mst_n_w") + drains("pg_rt_tg_p_w", "pg_rt_tg_n_w")
              + gates("pg_fb_w", "pg_fb_w", sizes["pg_fb_l"])),
        inverter("slave inverter", "q", True, "s", "pg_rt_slv_p_w", "pg_rt_slv_n_w", sizes,
                 gates("pg_buf1_p_w", "pg_buf1_n_w") + gates("pg_fb_w", "pg_fb_w", sizes["pg_fb_l"])
                 + drains("pg_rt_slv_p_w", "pg_rt_slv_n_w")),
        inverter("buffer 1", "o", False, "q", "pg_buf1_p_w", "pg_buf1_n_w", sizes,
                 gates("pg_buf2_p_w", "pg_buf2_n_w") + drains("pg_buf1_p_w", "pg_buf1_n_w")),
        inverter("buffer 2", "ph", True, "o", "pg_buf2_p_w", "pg_buf2_n_w", sizes,
                 load_f + drains("pg_buf2_p_w", "pg_buf2_n_w")),
    )


class Wave:
    """A node's voltage every TIME_STEP_S from time zero; past its end it holds the last value."""

    def __init__(self, volts, rising, span=None):
        self.volts = volts
        self.rising = rising
        self.span = span

    def moves(self, vdd):
        """The first step at which the node has left its starting rail by 1 %."""
        first = self.volts[0]
        return next((index for index, volts in enumerate(self.volts) if abs(volts - first) > 0.01 * vdd),
                    len(self.volts))

    def crossing_s(self, vdd, fraction):
        """When the node has gone the fraction of its swing."""
        level = vdd * (fraction if self.rising else 1 - fraction)
        for index in range(1, len(self.volts)):
            before, after = self.volts[index - 1], self.volts[index]
            if (before < level <= after) if self.rising else (before > level >= after):
                return (index - 1 + (level - before) / (after - before)) * TIME_STEP_S
        raise InputError(f"a node of the phase path never crosses {fraction * 100:g} % of its swing "
                         "on the device tables")

    def middle_s(self, vdd):
        return self.crossing_s(vdd, 0.5)

    def transition_s(self, vdd):
        """20 to 80 % of the swing, stretched to all of it."""
        return (self.crossing_s(vdd, 0.8) - self.crossing_s(vdd, 0.2)) / 0.6


def ramp(transition_s, vdd, rising=True):
    steps = round(transition_s / TIME_STEP_S)
    fractions = [min(index / steps, 1.0) for index in range(steps + 2)]
    return Wave([vdd * (fraction if rising else 1 - fraction) for fraction in fractions], rising)


def integrate(stage, waves, drives, vdd, shifted=None, shift_v=0.0, span=None, until_middle=False):
    """The stage's output on the table currents (Heun steps), with the named device's threshold raised by shift_v.

    On its own the stage starts where an input leaves its rail and stops where the output has settled.
    A shifted run takes the span (first and last step) of the plain one, because a start or stop
    that moved by a step would move the edge by more than the shift does. The devices to ground of a
    stage with a sink pull into its internal node (mb of the slave gate), which the sink holds low
    with its gate at vdd.
    """
    inputs = [waves[device.gate].volts for device in stage.devices]
    if span is None:
        start = max(min(waves[device.gate].moves(vdd) for device in stage.devices) - 1, 0)
        stop = start + MOST_STEPS
    else:
        start, stop = span
    # the device's kind, its width, its current per um and its threshold shift
    pulls = [("nfet" if device.model == "nfet" else "passing" if device.to_ground else "pfet", device.width_um,
              drives[device.model].current, shift_v if device.name == shifted else 0.0) for device in stage.devices]
    sink = drives["nfet"].current if stage.sink else None
    output = vdd if not stage.rising else 0.0
    volts = [output] * (start + 1)
    inner = 0.0
    settled = 0.005 * vdd

    def gates_at(index):
        return [wave[index] if index < len(wave) else wave[-1] for wave in inputs]

    def slopes(gates, output, inner):
        charge = 0.0
        through = 0.0
        for gate, (kind, width, current_at, shift) in zip(gates, pulls):
            if kind == "pfet":
                charge += width * current_at(vdd - gate - shift, vdd - output)
                continue
            if kind == "nfet":
                current = width * current_at(gate - inner - shift, output - inner)
            else:
                current = width * current_at(output - gate - shift, output - inner)
            charge -= current
            through += current
        if sink is None:
            return charge / stage.load_f, 0.0
        return charge / stage.load_f, (through - stage.sink.width_um * sink(vdd, inner)) / stage.inner_load_f

    after = gates_at(start)
    for index in range(start, start + MOST_STEPS):
        before, after = after, gates_at(index + 1)
        first = slopes(before, output, inner)
        second = slopes(after, output + TIME_STEP_S * first[0], inner + TIME_STEP_S * first[1])
        output += TIME_STEP_S * (first[0] + second[0]) / 2
        inner += TIME_STEP_S * (first[1] + second[1]) / 2
        volts.append(output)
        past_middle = output >= vdd / 2 if stage.rising else output <= vdd / 2
        ended = index + 1 >= stop if span else (vdd - output if stage.rising else output) < settled
        if past_middle and (until_middle or ended):
            return Wave(volts, stage.rising, (start, index + 1))
    raise InputError(f"the {stage.name} of the phase path does not settle within "
                     f"{MOST_STEPS * TIME_STEP_S * 1e9:g} ns on the device tables")


# one corner

@dataclass(frozen=True)
class StageEdge:
    stage: str
    delay_s: float
    transition_s: float
    load_f: float
    # (parameter name, delay per volt of threshold, sigma of delay) of each switching device
    devices: tuple

    @property
    def sigma_s(self):
        return math.sqrt(sum(sigma ** 2 for _, _, sigma in self.devices))


@dataclass(frozen=True)
class CornerEdge:
    corner: str
    delay_s: float
    stages: tuple

    @property
    def sigma_s(self):
        return math.sqrt(sum(stage.sigma_s ** 2 for stage in self.stages))


def corner_edge(name, widths, load_f, drives, a_vt, vdd, diffusion_um=DIFFUSION_UM):
    """Delay from vco_clk to ph and its sigma, the switching devices of every stage after the star mismatched.

    A device's threshold moves its own stage's edge and, through that edge's slope, every stage after
    it, so each shifted edge is carried on to ph.
    """
    path = stages(widths, load_f, vdd, diffusion_um)
    waves = {"clk": ramp(CLOCK_EDGE_S, vdd)}
    for stage in path:
        waves[stage.output] = integrate(stage, waves, drives, vdd)
    launch = waves["vco_clk"].middle_s(vdd)

    def arrival(position, device, shift_v):
        shifted = dict(waves)
        for stage in path[position:]:
            shifted[stage.output] = integrate(stage, shifted, drives, vdd, device.name if stage is path[position]
                                              else None, shift_v, waves[stage.output].span,
                                              until_middle=stage is path[-1])
        return shifted["ph"].middle_s(vdd)

    rows = []
    for position, stage in enumerate(path):
        if not stage.counted:
            continue
        devices = []
        for device in (device for device in stage.devices if device.switching):
            sensitivity = ((arrival(position, device, THRESHOLD_STEP_V) - arrival(position, device, -THRESHOLD_STEP_V))
                           / (2 * THRESHOLD_STEP_V))
            devices.append((device.name, sensitivity,
                            sensitivity * a_vt[device.model] / math.sqrt(device.width_um * LENGTH_UM)))
        wave = waves[stage.output]
        rows.append(StageEdge(stage.name, wave.middle_s(vdd) - waves[stage.devices[0].gate].middle_s(vdd),
                              wave.transition_s(vdd), stage.load_f, tuple(devices)))
    return CornerEdge(name, waves["ph"].middle_s(vdd) - launch, tuple(rows))


# the widths

def widths_at(steps):
    """Base widths times a scale of steps hundredths, on the grid."""
    return {name: round(base * steps * SCALE_STEP, 3) for name, base in BASE_UM.items()}


def narrowest_steps():
    return math.ceil(NARROWEST_FET_UM / min(BASE_UM.values()) / SCALE_STEP - 1e-9)


@dataclass
class PhaseSizes:
    limit_s: float
    route_f: float
    loads: dict
    scale: float
    widths: dict
    corners: list
    worst: CornerEdge
    # the next smaller scale and its worst corner, or None at the narrowest scale
    smaller: tuple
    # A_vt in V um by model
    a_vt: dict


def size_phase(limit_s, route_f, nfet, pfet, a_vt, corners, loads):
    """The smallest common scale at which no corner's sigma is over the limit.

    The search runs on the corners found worst so far and then checks every corner at its result. A
    corner that fails there joins the search, which goes on from that scale.
    """
    missing = [corner.name for corner in corners if corner.name not in loads]
    if missing:
        raise InputError(f"the limits file gives no cload_phase for corner {missing[0]}")
    drives = {corner.name: {"nfet": Drive(nfet, corner.process, corner.temp_c, corner.vdd),
                            "pfet": Drive(pfet, corner.process, corner.temp_c, corner.vdd)} for corner in corners}

    def edges(steps, names):
        """Edges of the named corners in turn, up to the first over the limit."""
        found = []
        for corner in corners:
            if corner.name in names:
                found.append(corner_edge(corner.name, widths_at(steps), loads[corner.name] + route_f,
                                         drives[corner.name], a_vt, corner.vdd))
                if found[-1].sigma_s > limit_s:
                    break
        return found

    names = {corner.name for corner in corners}
    low, high = narrowest_steps() - 1, round(LARGEST_SCALE / SCALE_STEP)
    largest = pick(edges(high, names), lambda edge: edge.sigma_s)
    if largest.sigma_s > limit_s:
        raise InputError(f"[size] phase_skew_sigma_ps = {limit_s * 1e12:g} cannot be met: the phase path keeps "
                         f"{largest.sigma_s * 1e12:.2f} ps at {largest.corner} even at {LARGEST_SCALE:g} times its "
                         "base widths; raise [size] phase_skew_sigma_ps")
    searched = {largest.corner}
    while True:
        while high - low > 1:
            middle = (low + high) // 2
            if any(edge.sigma_s > limit_s for edge in edges(middle, searched)):
                low = middle
            else:
                high = middle
        chosen = edges(high, names)
        worst = pick(chosen, lambda edge: edge.sigma_s)
        if worst.sigma_s <= limit_s:
            break
        searched.add(worst.corner)
        low, high = high, round(LARGEST_SCALE / SCALE_STEP)
    smaller = None
    if low >= narrowest_steps():
        smaller = (round(low * SCALE_STEP, 2), pick(edges(low, searched), lambda edge: edge.sigma_s))
    return PhaseSizes(limit_s, route_f, dict(loads), round(high * SCALE_STEP, 2), widths_at(high), chosen, worst,
                      smaller, dict(a_vt))


# report

def verdict(sizes):
    worst = sizes.worst
    return ("phase skew sigma at the worst corner", f"{worst.sigma_s * 1e12:.3f} ps ({worst.corner})",
            f"<= {sizes.limit_s * 1e12:g} ([size] phase_skew_sigma_ps)", worst.sigma_s <= sizes.limit_s)


def report_lines(sizes):
    stage_names = [stage.stage for stage in sizes.corners[0].stages]
    lines = [f"Phase path, one rising edge from vco_clk to ph at {sizes.scale:g} times the base widths, "
             f"L = {LENGTH_UM:g} um"]
    lines += text_table(("corner", "load fF", "delay ps", "sigma ps", *(f"{name} ps" for name in stage_names)),
                        [(edge.corner, f"{(sizes.loads[edge.corner] + sizes.route_f) * 1e15:.1f}",
                          f"{edge.delay_s * 1e12:.1f}", f"{edge.sigma_s * 1e12:.3f}",
                          *(f"{stage.sigma_s * 1e12:.3f}" for stage in edge.stages)) for edge in sizes.corners])
    lines.append(f"  worst corner: {sizes.worst.corner}")
    if sizes.smaller is None:
        lines.append("  the narrowest scale, set by the kit's least width")
    else:
        scale, edge = sizes.smaller
        lines.append(f"  at {scale:g} times the base widths: {edge.sigma_s * 1e12:.3f} ps at {edge.corner}")
    lines.append(f"  stages at {sizes.worst.corner}, each switching device at A_vt / sqrt(W L), A_vt "
                 f"{sizes.a_vt['nfet'] * 1e3:.2f} mV um (nfet) and {sizes.a_vt['pfet'] * 1e3:.2f} mV um (pfet):")
    lines += ["  " + line for line in text_table(
        ("stage", "switching", "delay ps", "transition ps", "load fF", "ps/mV", "sigma ps"),
        [(stage.stage, name, f"{stage.delay_s * 1e12:.1f}", f"{stage.transition_s * 1e12:.1f}",
          f"{stage.load_f * 1e15:.2f}", f"{sensitivity * 1e9:.4f}", f"{sigma * 1e12:.3f}")
         for stage in sizes.worst.stages for name, sensitivity, sigma in stage.devices])]
    return lines


def as_dict(sizes):
    return {
        "limit_s": sizes.limit_s,
        "route_f": sizes.route_f,
        "scale": sizes.scale,
        "a_vt_v_um": sizes.a_vt,
        "widths_um": sizes.widths,
        "corners": {edge.corner: {
            "load_f": sizes.loads[edge.corner] + sizes.route_f,
            "delay_s": edge.delay_s,
            "sigma_s": edge.sigma_s,
            "stages": {stage.stage: {"delay_s": stage.delay_s, "transition_s": stage.transition_s,
                                     "load_f": stage.load_f, "sigma_s": stage.sigma_s,
                                     "devices": {name: {"s_per_v": sensitivity, "sigma_s": sigma}
                                                 for name, sensitivity, sigma in stage.devices}}
                       for stage in edge.stages},
        } for edge in sizes.corners},
        "worst_corner": sizes.worst.corner,
        "smaller": None if sizes.smaller is None else {"scale": sizes.smaller[0], "corner": sizes.smaller[1].corner,
                                                       "sigma_s": sizes.smaller[1].sigma_s},
    }
