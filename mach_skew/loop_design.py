"""From the budget, the tuning curves and the device tables to one loop over every corner."""

import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

from . import loop as phase
from .converter import InputError, read_toml
from .spice import read_corners
from .tables import interpolate

# lock-time rows of the specification that the tool predicts
SPEC_ROWS = {
    "vco_low": "max",
    "vco_high": "min",
    "lock_time": "max",
    "static_phase_error": "max",
    "reference_spur": "min",
}

# the lock bench stops a run that never settles after the limit and 8 more reference periods
LOCK_EXTRA_PERIODS = 8


# how far the noise table's lock point and supply may sit from the tuning table's
STALE_CONTROL_V = 0.005
STALE_SUPPLY = 0.02


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    vdd: float = 1.8

    @property
    def temp_k(self):
        return self.temp_c + phase.KELVIN


@dataclass(frozen=True)
class Spec:
    corners: tuple
    limits: dict


def read_spec(path):
    """Corners and the limits of the rows that the loop predicts, from the locked limits file."""
    where = str(path)
    data = read_toml(path, "limits file")
    corners = [Corner(corner.name, corner.process, float(corner.temp_c), float(corner.vdd))
               for corner in read_corners(path)]
    entries = data.get("spec")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise InputError(f"{where}: no [[spec]] rows")
    limits = {}
    for entry in entries:
        name = entry.get("name")
        if name in limits:
            raise InputError(f"{where}: row {name} is listed twice")
        if name in SPEC_ROWS:
            bound = SPEC_ROWS[name]
            value = entry.get(bound)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise InputError(f"{where}: row {name} has no '{bound}' limit")
            limits[name] = float(value)
    missing = [name for name in SPEC_ROWS if name not in limits]
    if missing:
        raise InputError(f"{where}: no row '{missing[0]}'")
    return Spec(tuple(corners), limits)


# the VCO at each corner

@dataclass(frozen=True)
class VcoPoint:
    v_lock: float
    kvco: float
    f_low: float
    f_high: float
    supply_a: float


def lock_point(tuning, target):
    """Control voltage and slope where the tuning curve first rises through the target.

    A parabola through three neighbouring points gives both. The window holds
    the crossing's interval and one more point, which at either end of the
    grid is the one inside the grid.
    """
    controls, frequencies = tuning.controls, tuning.frequencies
    crossing = next((index for index in range(1, len(controls))
                     if frequencies[index - 1] < target <= frequencies[index]), None)
    if crossing is None:
        raise InputError(f"corner {tuning.corner}: the tuning curve never rises through "
                         f"{target / 1e6:g} MHz ({frequencies[0] / 1e6:.4g} to {frequencies[-1] / 1e6:.4g} MHz)")
    start = min(max(crossing - 1, 0), len(controls) - 3)
    xs = controls[start:start + 3]
    ys = frequencies[start:start + 3]
    # Newton form of the parabola
    slope01 = (ys[1] - ys[0]) / (xs[1] - xs[0])
    slope12 = (ys[2] - ys[1]) / (xs[2] - xs[1])
    curve = (slope12 - slope01) / (xs[2] - xs[0])

    def frequency(x):
        return ys[0] + slope01 * (x - xs[0]) + curve * (x - xs[0]) * (x - xs[1])

    low, high = controls[crossing - 1], controls[crossing]
    if frequency(low) >= target or frequency(high) < target:
        control = low + (target - frequencies[crossing - 1]) * (high - low) / (frequencies[crossing] - frequencies[crossing - 1])
    else:
        control = brentq(lambda x: frequency(x) - target, low, high, xtol=1e-12)
    kvco = slope01 + curve * (2 * control - xs[0] - xs[1])
    if kvco <= 0:
        raise InputError(f"corner {tuning.corner}: the tuning slope at {target / 1e6:g} MHz is not positive")
    return control, kvco


def vco_point(tuning, target, control_low, control_high):
    control, kvco = lock_point(tuning, target)
    return VcoPoint(
        v_lock=control,
        kvco=kvco,
        f_low=tuning.frequency_at(control_low),
        f_high=tuning.frequency_at(control_high),
        supply_a=tuning.supply_at(control),
    )


# pump current over the corners

def bias_spread(corners, sweeps, factors_r, vdd, gm_over_id):
    """I_cp at each corner over I_cp at tt 27 C, for a resistor reference into an nfet diode.

    I = (VDD - V_GS) / R_bias. The diode is sized at tt for the gm/Id asked
    for; at another corner its V_GS follows the same current density.
    """
    typical = sweeps.get(("tt", 27.0))
    if typical is None:
        raise InputError("the nfet table has no tt 27 C sweep for the bias")
    ratios = typical.gm_over_id
    index = next((i for i in range(len(ratios) - 1, 0, -1)
                  if ratios[i] <= gm_over_id <= ratios[i - 1]), None)
    if index is None:
        raise InputError(f"the nfet table never reaches gm/Id = {gm_over_id:g} at tt 27 C")
    fraction = (gm_over_id - ratios[index]) / (ratios[index - 1] - ratios[index])
    vgs_typical = typical.vgs[index] + fraction * (typical.vgs[index - 1] - typical.vgs[index])
    log_typical = interpolate(typical.vgs, typical.log_density, vgs_typical, "device table")
    spread = {}
    for corner in corners:
        sweep = sweeps.get((corner.process, corner.temp_c))
        if sweep is None:
            raise InputError(f"the nfet table has no {corner.process} {corner.temp_c:g} C sweep")
        r_factor = factors_r[corner.name]

        def excess(vgs, sweep=sweep, r_factor=r_factor):
            wanted = log_typical + math.log((vdd - vgs) / (vdd - vgs_typical) / r_factor)
            return interpolate(sweep.vgs, sweep.log_density, vgs, "device table") - wanted
        low, high = sweep.vgs[0], min(sweep.vgs[-1], vdd * (1 - 1e-6))
        if excess(low) > 0 or excess(high) < 0:
            raise InputError(f"no bias point for the nfet diode at corner {corner.name}")
        vgs = brentq(excess, low, high, xtol=1e-9)
        spread[corner.name] = (vdd - vgs) / (vdd - vgs_typical) / r_factor
    return spread


def gamma_at(gammas, corner, gm_over_id, device):
    table = gammas.get((corner.process, corner.temp_c))
    if table is None:
        raise InputError(f"the {device} noise table has no {corner.process} {corner.temp_c:g} C rows")
    ratios, values = table
    if not ratios[0] <= gm_over_id <= ratios[-1]:
        raise InputError(f"the {device} noise table does not reach gm/Id = {gm_over_id:g} "
                         f"at {corner.process} {corner.temp_c:g} C")
    return interpolate(ratios, values, gm_over_id, f"{device} noise table")


# the design

@dataclass
class CornerResult:
    corner: Corner
    vco: VcoPoint
    r_factor: float
    c_factor: float
    bias: float
    loop: phase.Loop = None
    crossover: float = 0.0
    margin_deg: float = 0.0
    sampled: phase.Sampled = None
    resistor_s: float = 0.0
    control_ohm: float = 0.0
    control_ceiling_ohm: float = 0.0
    ring_excess_db: float = 0.0
    ring_white_fm_max: float = 0.0
    ring_s: float = 0.0
    pump_s: float = 0.0
    static_s: float = 0.0
    ripple: phase.Ripple = None
    lock: dict = field(default_factory=dict)

    @property
    def loop_gain(self):
        """I_cp K_vco R in units of the tt pump current and resistance."""
        return self.bias * self.vco.kvco * self.r_factor

    @property
    def noise_ratio(self):
        """K_vco T / I_cp in the pump's own spread, the resistor's share grows with its root."""
        return self.vco.kvco * self.corner.temp_k / self.bias


@dataclass
class Verdict:
    item: str
    corner: str
    value: str
    limit: str
    met: bool


@dataclass
class Design:
    choices: object
    budget: object
    spec: Spec
    f_vco: float
    results: list
    icp: float
    filter: phase.Filter
    rule_corner: str
    centre_gain: float
    verdicts: list
    picks: dict
    ring_period_ceiling_s: float
    ring_power_w: float
    spur_target_dbc: float
    stretch_spur_periodic_s: float
    crossover_target: float


def pick(results, key, greatest=True):
    """The corner with the greatest (or least) key; the first of equal ones."""
    if not all(math.isfinite(key(result)) for result in results):
        raise InputError("a corner's figure is not a finite number")
    best = results[0]
    for result in results[1:]:
        value, held = key(result), key(best)
        if (value > held) if greatest else (value < held):
            best = result
    return best


def check_choices(converter, choices, spec):
    """Choices that are each valid alone but not together with the converter and the corners."""
    period = 1 / converter.f_ref
    if choices.lock_start_span_s > period * (1 + 1e-9):
        raise InputError(f"the lock sweep's {choices.lock_start_span_s * 1e9:g} ns is longer than the "
                         f"{period * 1e9:g} ns reference period")
    if choices.reset_pulse_s >= period / 4:
        raise InputError(f"a reset pulse of {choices.reset_pulse_s * 1e12:g} ps takes a quarter of the reference period or more")
    for corner in spec.corners:
        if abs(corner.vdd - choices.vdd) > 1e-9 * choices.vdd:
            raise InputError(f"[loop] vdd is {choices.vdd:g} V, corner {corner.name} has {corner.vdd:g} V")


def design_loop(converter, budget, choices, spec, tuning, passives, nfet_sweeps, gammas_n, gammas_p, vco_noise):
    check_choices(converter, choices, spec)
    f_vco = converter.f_ref * converter.divide
    typical = passives.get("tt")
    if typical is None:
        raise InputError("the passives table has no tt corner")

    results = []
    for corner in spec.corners:
        if corner.name not in tuning:
            raise InputError(f"the tuning table has no corner {corner.name}")
        if corner.name not in passives:
            raise InputError(f"the passives table has no corner {corner.name}")
        if corner.name not in vco_noise:
            raise InputError(f"the VCO noise table has no corner {corner.name}")
        curve = tuning[corner.name]
        noise = vco_noise[corner.name]
        for what, table in (("tuning", curve), ("VCO noise", noise)):
            if table.process != corner.process or table.temp_c != corner.temp_c:
                raise InputError(f"the {what} table's corner {corner.name} is {table.process} "
                                 f"{table.temp_c:g} C, the specification's {corner.process} {corner.temp_c:g} C")
        results.append(CornerResult(
            corner=corner,
            vco=vco_point(curve, f_vco, choices.control_low_v, choices.control_high_v),
            r_factor=passives[corner.name].sheet_ohm / typical.sheet_ohm,
            c_factor=passives[corner.name].mim_f_per_um2 / typical.mim_f_per_um2,
            bias=0.0,
            control_ohm=noise.control_ohm,
            ring_excess_db=noise.ring_excess_db,
        ))
    for result in results:
        # a noise table made at another lock point or supply belongs to another VCO or another tuning table
        noise = vco_noise[result.corner.name]
        if (abs(noise.control_v - result.vco.v_lock) > STALE_CONTROL_V
                or abs(noise.supply_a / result.vco.supply_a - 1) > STALE_SUPPLY):
            raise InputError(f"the VCO noise table's corner {result.corner.name} was made at "
                             f"{noise.control_v:.3f} V and {noise.supply_a * 1e6:.1f} uA, but the tuning table locks "
                             f"at {result.vco.v_lock:.3f} V and {result.vco.supply_a * 1e6:.1f} uA; run mach-skew "
                             "characterise --only vco,vconoise")
    for result in results:
        low, high = result.vco.v_lock - choices.lock_preset_v, result.vco.v_lock + choices.lock_preset_v
        if low < 0 or high > choices.vdd:
            raise InputError(f"the lock preset of {choices.lock_preset_v * 1e3:g} mV leaves the rails at "
                             f"{result.corner.name} (lock at {result.vco.v_lock:.3f} V)")
    spread = bias_spread(spec.corners, nfet_sweeps, {r.corner.name: r.r_factor for r in results},
                         choices.vdd, choices.bias_gm_over_id)
    for result in results:
        result.bias = spread[result.corner.name]

    # filter centred on the extreme loop gains, I_cp from the resistor's share at the worst corner
    gains = [r.loop_gain for r in results]
    centre = math.sqrt(min(gains) * max(gains))
    crossover_target = converter.f_ref / choices.crossover_divisor
    rule = pick(results, lambda r: r.noise_ratio)

    def build(icp):
        flt = phase.synthesise(icp * centre / converter.divide, crossover_target, choices.phase_margin_deg)
        loops = {r.corner.name: phase.Loop(icp * r.bias, r.vco.kvco, flt.scaled(r.r_factor, r.c_factor),
                                           converter.divide, converter.f_ref) for r in results}
        return flt, loops

    trial = 1e-6
    _, loops = build(trial)
    share = phase.resistor_jitter(loops[rule.corner.name], rule.corner.temp_k, f_vco)
    icp = trial * (share / choices.resistor_s) ** 2
    flt, loops = build(icp)

    # every corner
    for result in results:
        name = result.corner.name
        temp = result.corner.temp_k
        lp = loops[name]
        result.loop = lp
        result.crossover = phase.crossover(lp)
        result.margin_deg = phase.phase_margin(lp, result.crossover)
        result.sampled = phase.sampled_margin(lp)
        result.resistor_s = phase.resistor_jitter(lp, temp, f_vco)
        result.control_ceiling_ohm = phase.control_path_ceiling(lp, choices.control_path_s, temp, f_vco)
        result.ring_white_fm_max = phase.ring_ceiling(lp, choices.ring_s, f_vco)
        ring_power = result.vco.supply_a * choices.vdd
        result.ring_s = phase.ring_jitter(
            lp, phase.ring_white_fm(ring_power, temp, f_vco, result.ring_excess_db), f_vco)
        gm = lp.icp * choices.pump_gm_over_id
        gamma_n = gamma_at(gammas_n, result.corner, choices.pump_gm_over_id, "nfet")
        gamma_p = gamma_at(gammas_p, result.corner, choices.pump_gm_over_id, "pfet")
        # UP and DN mirrors, each an output device and its diode, for the reset pulse only
        duty = choices.reset_pulse_s / lp.period
        density = 2 * 4 * phase.BOLTZMANN * temp * gm * (gamma_n + gamma_p) * duty
        result.pump_s = phase.pump_jitter(lp, density, f_vco)
        up, down = lp.icp * (1 + choices.updn_mismatch), lp.icp
        result.static_s = phase.static_phase_error(choices.reset_pulse_s, up, down)
        result.ripple = phase.ripple(lp, choices.reset_pulse_s, up, down, f_vco, converter.slices)
        result.lock = lock_sweep(lp, result.vco, choices, spec, f_vco)

    verdicts = judge(results, choices, spec, budget, converter, flt.total, typical.mim_f_per_um2)
    ring_result = pick(results, lambda r: r.ring_white_fm_max, greatest=False)
    power_result = pick(results, lambda r: phase.ring_power(r.ring_white_fm_max, r.corner.temp_k, f_vco,
                                                           r.ring_excess_db))
    ring_power_w = phase.ring_power(power_result.ring_white_fm_max, power_result.corner.temp_k, f_vco,
                                    power_result.ring_excess_db)
    spur_target = phase.spur_from_periodic(converter.periodic_s, f_vco)
    design = Design(
        choices=choices,
        budget=budget,
        spec=spec,
        f_vco=f_vco,
        results=results,
        icp=icp,
        filter=flt,
        rule_corner=rule.corner.name,
        centre_gain=centre,
        verdicts=verdicts,
        picks={
            "highest f_low": pick(results, lambda r: r.vco.f_low).corner.name,
            "lowest f_high": pick(results, lambda r: r.vco.f_high, greatest=False).corner.name,
            "largest K_vco": pick(results, lambda r: r.vco.kvco).corner.name,
            "largest K_vco T / I_cp": rule.corner.name,
            "lowest f_c": pick(results, lambda r: r.crossover, greatest=False).corner.name,
            "least control-path margin": pick(results, lambda r: r.control_ohm / r.control_ceiling_ohm).corner.name,
            "tightest ring ceiling": ring_result.corner.name,
            "most ring power": power_result.corner.name,
            "largest loop gain": pick(results, lambda r: r.loop_gain).corner.name,
            "smallest loop gain": pick(results, lambda r: r.loop_gain, greatest=False).corner.name,
        },
        ring_period_ceiling_s=phase.period_jitter(ring_result.ring_white_fm_max, f_vco, converter.slices),
        ring_power_w=ring_power_w,
        spur_target_dbc=spur_target,
        stretch_spur_periodic_s=phase.periodic_from_spur(-spec.limits["reference_spur"], f_vco),
        crossover_target=crossover_target,
    )
    return design


def lock_sweep(lp, vco, choices, spec, f_vco):
    """Worst lock time for each preset direction over the divider's starting phase.

    Each entry is (lock time, starting phase, whether the bench's stop rule
    fired within the run), with the static error of the pump mismatch in
    either sense.
    """
    limit = spec.limits["lock_time"] * 1e-6
    horizon = limit + LOCK_EXTRA_PERIODS * lp.period
    span = choices.lock_start_span_s
    starts = [-span + 2 * span * step / choices.lock_start_steps for step in range(choices.lock_start_steps + 1)]
    strong = lp.icp * (1 + choices.updn_mismatch)
    worst = {}
    for direction, preset in (("above", choices.lock_preset_v), ("below", -choices.lock_preset_v)):
        for start in starts:
            for up, down in ((strong, lp.icp), (lp.icp, strong)):
                run = phase.simulate_lock(lp, f_vco, vco.v_lock, preset, start, choices.reset_pulse_s,
                                          up, down, horizon, choices.lock_band_s)
                held = worst.get(direction)
                if held is None or (run.lock_time, not run.settled) > (held[0], not held[2]):
                    worst[direction] = (run.lock_time, start, run.settled)
    return worst


def judge(results, choices, spec, budget, converter, capacitance, mim_f_per_um2):
    verdicts = []

    def add(item, corner, value, limit, met):
        verdicts.append(Verdict(item, corner, value, limit, met))

    shares = (choices.resistor_s, choices.control_path_s, choices.ring_s, choices.pump_s)
    total = math.sqrt(sum(share**2 for share in shares))
    add("noise shares fit the random jitter", "-", f"{total * 1e12:.2f} ps",
        f"{budget.timing.random_s * 1e12:.2f} ps", total <= budget.timing.random_s)
    area = capacitance / mim_f_per_um2
    add("C1 + C2 in the MIM area", "-", f"{area:.0f} um2 ({capacitance * 1e12:.1f} pF)",
        f"<= {choices.mim_area_um2:g} um2", area <= choices.mim_area_um2)
    low_window, high_window = choices.crossover_window_hz
    for r in results:
        name = r.corner.name
        add("K_vco at the lock point", name, f"{r.vco.kvco / 1e6:.0f} MHz/V",
            f"<= {choices.kvco_max_hz_per_v / 1e6:g}", r.vco.kvco <= choices.kvco_max_hz_per_v)
        add(f"f at {choices.control_low_v:g} V (vco_low)", name, f"{r.vco.f_low / 1e6:.1f} MHz",
            f"<= {spec.limits['vco_low']:g}", r.vco.f_low <= spec.limits["vco_low"] * 1e6)
        add(f"f at {choices.control_high_v:g} V (vco_high)", name, f"{r.vco.f_high / 1e6:.1f} MHz",
            f">= {spec.limits['vco_high']:g}", r.vco.f_high >= spec.limits["vco_high"] * 1e6)
        add("f_c, continuous", name, f"{r.crossover / 1e6:.3f} MHz",
            f"{low_window / 1e6:g} to {high_window / 1e6:g}", low_window <= r.crossover <= high_window)
        if r.sampled is None:
            add("sampled phase margin", name, "no crossover below f_ref/2", f">= {choices.sampled_margin_min_deg:g}",
                False)
        else:
            add("sampled phase margin", name, f"{r.sampled.margin_deg:.1f} deg",
                f">= {choices.sampled_margin_min_deg:g}", r.sampled.margin_deg >= choices.sampled_margin_min_deg)
        add("filter resistor jitter", name, f"{r.resistor_s * 1e12:.2f} ps",
            f"<= {choices.resistor_s * 1e12:g}", r.resistor_s <= choices.resistor_s * (1 + 1e-9))
        add("control path", name, f"{r.control_ohm / 1e3:.2f} kOhm",
            f"<= {r.control_ceiling_ohm / 1e3:.2f} kOhm", r.control_ohm <= r.control_ceiling_ohm)
        add("ring jitter at the VCO's power", name, f"{r.ring_s * 1e12:.2f} ps",
            f"<= {choices.ring_s * 1e12:g}", r.ring_s <= choices.ring_s)
        add("pump jitter", name, f"{r.pump_s * 1e12:.3f} ps", f"<= {choices.pump_s * 1e12:g}",
            r.pump_s <= choices.pump_s)
        for direction, (time, start, settled) in sorted(r.lock.items()):
            add(f"lock time, preset {direction}", name,
                f"{time * 1e6:.3f} us at {start * 1e9:+.1f} ns" + ("" if settled else ", stop rule not met"),
                f"<= {spec.limits['lock_time']:g}", time <= spec.limits["lock_time"] * 1e-6)
        add("static phase error", name, f"{abs(r.static_s) * 1e12:.1f} ps",
            f"<= {spec.limits['static_phase_error']:g}", abs(r.static_s) <= spec.limits["static_phase_error"] * 1e-12)
        add("periodic error from the pump", name, f"{r.ripple.periodic_s * 1e15:.2f} fs",
            f"<= {converter.periodic_s * 1e12:g} ps", r.ripple.periodic_s <= converter.periodic_s)
    return verdicts


# report

def text_table(header, rows):
    """Rows of cells as lines of left-aligned columns two spaces apart."""
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    return ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
            for row in [header] + rows]


def report_lines(design, sources):
    choices = design.choices
    timing = design.budget.timing
    flt = design.filter
    lines = [f"mach-skew loop {' '.join(str(source) for source in sources)}", ""]

    lines.append("Timing budget")
    lines += text_table(("share", "ps rms", "set by"), [
        ("static skew", f"{timing.static_skew_s * 1e12:.2f}", "phase_skew row"),
        ("periodic error", f"{timing.periodic_s * 1e12:.2f}",
         f"a reference spur of {design.spur_target_dbc:.1f} dBc; the stretch row's "
         f"-{design.spec.limits['reference_spur']:g} dBc would allow {design.stretch_spur_periodic_s * 1e12:.1f} ps"),
        ("random jitter", f"{timing.random_s * 1e12:.2f}", "the rest"),
        ("  filter resistor", f"{choices.resistor_s * 1e12:.2f}", "K_vco T / I_cp"),
        ("  control path", f"{choices.control_path_s * 1e12:.2f}", "noise referred to vctrl"),
        ("  ring", f"{choices.ring_s * 1e12:.2f}", "white FM of the ring"),
        ("  pump", f"{choices.pump_s * 1e12:.2f}", "pump and bias during the reset pulse"),
    ])
    lines.append("")

    lines.append("VCO at each corner")
    lines += text_table(("corner", "v_lock V", "K_vco MHz/V", f"f({choices.control_low_v:g}) MHz",
                     f"f({choices.control_high_v:g}) MHz", "VCO mW", "I_cp/nom", "R/nom", "C/nom"),
                    [(r.corner.name, f"{r.vco.v_lock:.3f}", f"{r.vco.kvco / 1e6:.0f}", f"{r.vco.f_low / 1e6:.1f}",
                      f"{r.vco.f_high / 1e6:.1f}", f"{r.vco.supply_a * choices.vdd * 1e3:.3f}", f"{r.bias:.3f}",
                      f"{r.r_factor:.3f}", f"{r.c_factor:.3f}") for r in design.results])
    lines += [f"  {what}: {corner}" for what, corner in design.picks.items()]
    lines.append("")

    lines.append("Loop")
    lines += text_table(("value", "", "how"), [
        ("I_cp", f"{design.icp * 1e6:.1f} uA", f"resistor share at {design.rule_corner}, the largest K_vco T / I_cp"),
        ("R", f"{flt.r / 1e3:.2f} kOhm", "at tt"),
        ("C1", f"{flt.c1 * 1e12:.1f} pF", "at tt"),
        ("C2", f"{flt.c2 * 1e12:.2f} pF", "at tt"),
        ("centre", f"{design.centre_gain / 1e6:.0f} MHz/V",
         "geometric mean of the extreme I_cp K_vco R, in the tt pump's and resistor's units"),
        ("f_c target", f"{design.crossover_target / 1e6:.3f} MHz",
         f"f_ref / {choices.crossover_divisor:g}, {choices.phase_margin_deg:g} deg"),
    ])
    lines.append("")

    lines.append("Per corner")
    lines += text_table(("corner", "I_cp uA", "f_c MHz", "sampled", "PM deg", "sampled", "R ps", "ctrl kOhm",
                     "ctrl max", "ring dB", "ring ps", "pump ps", "lock up us", "lock down us", "static ps",
                     "spur dBc"),
                    [(r.corner.name, f"{r.loop.icp * 1e6:.1f}", f"{r.crossover / 1e6:.3f}",
                      f"{r.sampled.crossover / 1e6:.3f}" if r.sampled else "none",
                      f"{r.margin_deg:.1f}", f"{r.sampled.margin_deg:.1f}" if r.sampled else "unstable",
                      f"{r.resistor_s * 1e12:.2f}", f"{r.control_ohm / 1e3:.2f}",
                      f"{r.control_ceiling_ohm / 1e3:.2f}", f"{r.ring_excess_db:+.2f}",
                      f"{r.ring_s * 1e12:.2f}", f"{r.pump_s * 1e12:.3f}",
                      f"{r.lock['above'][0] * 1e6:.2f}", f"{r.lock['below'][0] * 1e6:.2f}",
                      f"{r.static_s * 1e12:+.1f}", f"{r.ripple.spur_dbc:.1f}") for r in design.results])
    power_corner = next(r for r in design.results if r.corner.name == design.picks["most ring power"])
    lines.append(f"  ring: ph0 period jitter at most {design.ring_period_ceiling_s * 1e12:.2f} ps "
                 f"(the tightest corner, {design.picks['tightest ring ceiling']}); the ring needs "
                 f"{design.ring_power_w * 1e3:.2f} mW at {power_corner.corner.name} "
                 f"at its measured {power_corner.ring_excess_db:+.2f} dB over the bound")
    tightest = next(r for r in design.results if r.corner.name == design.picks["least control-path margin"])
    lines.append(f"  control path: {tightest.control_ohm / 1e3:.2f} kOhm referred to vctrl against at most "
                 f"{tightest.control_ceiling_ohm / 1e3:.2f} kOhm at {tightest.corner.name}, "
                 "the corner of least margin")
    lines.append("")

    missed = [verdict for verdict in design.verdicts if not verdict.met]
    lines.append(f"Verdicts: {len(design.verdicts) - len(missed)} met, {len(missed)} missed")
    lines += text_table(("", "item", "corner", "value", "limit"),
                    [("met" if v.met else "MISSED", v.item, v.corner, v.value, v.limit) for v in design.verdicts])
    return lines


def as_dict(design):
    """The design's figures in SI units, for --json and for the sizing step."""
    flt = design.filter
    return {
        "f_vco_hz": design.f_vco,
        "icp_a": design.icp,
        "r_ohm": flt.r,
        "c1_f": flt.c1,
        "c2_f": flt.c2,
        "crossover_target_hz": design.crossover_target,
        "rule_corner": design.rule_corner,
        "picks": design.picks,
        "spur_target_dbc": design.spur_target_dbc,
        "ring_period_ceiling_s": design.ring_period_ceiling_s,
        "ring_power_w": design.ring_power_w,
        "ring_corner": design.picks["tightest ring ceiling"],
        "control_path_ceiling_ohm": min(r.control_ceiling_ohm for r in design.results),
        "corners": {
            r.corner.name: {
                "v_lock_v": r.vco.v_lock,
                "kvco_hz_per_v": r.vco.kvco,
                "f_low_hz": r.vco.f_low,
                "f_high_hz": r.vco.f_high,
                "vco_supply_a": r.vco.supply_a,
                "icp_a": r.loop.icp,
                "r_ohm": r.loop.filter.r,
                "c1_f": r.loop.filter.c1,
                "c2_f": r.loop.filter.c2,
                "crossover_hz": r.crossover,
                "margin_deg": r.margin_deg,
                "sampled_crossover_hz": r.sampled.crossover if r.sampled else None,
                "sampled_margin_deg": r.sampled.margin_deg if r.sampled else None,
                "resistor_jitter_s": r.resistor_s,
                "control_path_ohm": r.control_ohm,
                "control_path_ceiling_ohm": r.control_ceiling_ohm,
                "ring_excess_db": r.ring_excess_db,
                "ring_white_fm_max_hz": r.ring_white_fm_max,
                "ring_jitter_s": r.ring_s,
                "pump_jitter_s": r.pump_s,
                "static_phase_error_s": r.static_s,
                "spur_dbc": r.ripple.spur_dbc if math.isfinite(r.ripple.spur_dbc) else None,
                "periodic_error_s": r.ripple.periodic_s,
                "grid_skew_s": r.ripple.grid_skew_s,
                "lock": {direction: {"time_s": time, "start_s": start, "stop_rule_met": settled}
                         for direction, (time, start, settled) in r.lock.items()},
            }
            for r in design.results
        },
        "verdicts": [{"item": v.item, "corner": v.corner, "value": v.value, "limit": v.limit, "met": v.met}
                     for v in design.verdicts],
    }
