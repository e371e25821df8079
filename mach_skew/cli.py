"""The mach-skew command."""

import argparse
import dataclasses
import json
import os
import sys
from pathlib import Path

from . import budget as budget_module
from . import loop_design, tables
from . import characterise
from . import size as size_module
from .converter import InputError, load, load_choices, load_size_choices


class Parser(argparse.ArgumentParser):
    # one line on bad arguments, like every other input error
    def error(self, message):
        raise InputError(message)


def budget_rows(converter, result):
    backoff = result.backoff
    timing = result.timing
    return [
        ("additive SNR", f"{result.additive_snr_db:.2f}", "dB", f"{converter.noise_bits:g} bits of noise"),
        ("best back-off", f"{backoff.dbfs:.2f}", "dBFS", "Gaussian input, rms against the full-scale peak"),
        ("  against a sine", f"{backoff.against_sine_db:.2f}", "dB", "against a full-scale sine"),
        ("  SNR there", f"{backoff.snr_db:.2f}", "dB", "noise and clipping"),
        ("skew SNR", f"{result.skew_snr_db:.2f}", "dB",
         f"less the back-off and {budget_module.BROADBAND_RELIEF_DB:.2f} dB broadband relief"),
        ("skew budget", f"{result.skew_rms_s * 1e12:.2f}", "ps rms", f"at f_max = {converter.f_max / 1e6:g} MHz"),
        ("  SNR with it", f"{result.snr_with_skew_db:.2f}", "dB", "noise, clipping and skew at the budget"),
        ("gain target", f"{result.gain_target_db:.2f}", "dB",
         f"rms slice gain mismatch under {result.gain_target_fraction * 100:.3f} %"),
        ("offset resolution", f"{result.offset_bits:.2f}", "bits",
         f"rms offset under {result.offset_fraction * 1e6:.1f} ppm of the full-scale range "
         f"({converter.offset_margin_bits:g} bit margin, {converter.channel_bw / 1e6:g} MHz channels)"),
        ("static skew", f"{timing.static_skew_s * 1e12:.2f}", "ps rms", "share: phase_skew row, rms of the four phases"),
        ("periodic error", f"{timing.periodic_s * 1e12:.2f}", "ps rms", "share: reference spur"),
        ("random jitter", f"{timing.random_s * 1e12:.2f}", "ps rms", "share: absolute jitter, the remainder"),
    ]


def budget_table(path, converter, result):
    rows = budget_rows(converter, result)
    widths = [max(len(row[column]) for row in rows) for column in range(3)]
    lines = [
        f"mach-skew budget {path}",
        f"{converter.slices} slices at fs = {converter.fs / 1e6:g} MHz, "
        f"f_ref = {converter.f_ref / 1e6:g} MHz x {converter.divide}",
        "",
    ]
    for name, value, unit, note in rows:
        lines.append(f"{name:<{widths[0]}}  {value:>{widths[1]}}  {unit:<{widths[2]}}  {note}")
    return "\n".join(lines)


def budget_json(path, converter, result):
    return json.dumps({
        "converter": str(path),
        "inputs": dataclasses.asdict(converter),
        "additive_snr_db": result.additive_snr_db,
        "backoff_dbfs": result.backoff.dbfs,
        "backoff_sine_db": result.backoff.against_sine_db,
        "backoff_snr_db": result.backoff.snr_db,
        "broadband_relief_db": budget_module.BROADBAND_RELIEF_DB,
        "skew_snr_db": result.skew_snr_db,
        "skew_rms_ps": result.skew_rms_s * 1e12,
        "snr_with_skew_db": result.snr_with_skew_db,
        "gain_target_db": result.gain_target_db,
        "gain_target_pct": result.gain_target_fraction * 100,
        "offset_bits": result.offset_bits,
        "offset_ppm": result.offset_fraction * 1e6,
        "static_skew_ps": result.timing.static_skew_s * 1e12,
        "periodic_ps": result.timing.periodic_s * 1e12,
        "random_jitter_ps": result.timing.random_s * 1e12,
    }, indent=2)


def converter_budget(path):
    converter = load(path)
    try:
        return converter, budget_module.converter_budget(converter)
    except budget_module.BudgetError as error:
        raise InputError(f"{path}: {error}") from None


def run_budget(arguments):
    converter, result = converter_budget(arguments.converter)
    if arguments.json:
        return budget_json(arguments.converter, converter, result)
    return budget_table(arguments.converter, converter, result)


def loop_from(arguments):
    converter, result = converter_budget(arguments.converter)
    choices = load_choices(arguments.converter)
    spec = loop_design.read_spec(arguments.spec)
    tuning = tables.read_tuning(arguments.tuning)
    passives = tables.read_passives(arguments.passives)
    nfet, _, _ = tables.read_sweeps(arguments.nfet, choices.bias_diode_l_um, choices.vdd / 2, "nfet_01v8")
    gamma_n, _ = tables.read_gamma(arguments.noise_nfet, choices.pump_mirror_l_um, "nfet_01v8")
    gamma_p, _ = tables.read_gamma(arguments.noise_pfet, choices.pump_mirror_l_um, "pfet_01v8")
    vco_noise = tables.read_vco_noise(arguments.vco_noise)
    design = loop_design.design_loop(converter, result, choices, spec, tuning, passives, nfet, gamma_n, gamma_p,
                                     vco_noise)
    return converter, result, design


def run_loop(arguments):
    _, _, design = loop_from(arguments)
    if arguments.json:
        return json.dumps(loop_design.as_dict(design), indent=2)
    sources = (arguments.converter, arguments.tuning)
    return "\n".join(loop_design.report_lines(design, sources))


def sizes_from(arguments, design, choices):
    nfet = size_module.DeviceTable(arguments.nfet, "nfet_01v8")
    pfet = size_module.DeviceTable(arguments.pfet, "pfet_01v8")
    passives = size_module.read_passives(arguments.passives)
    coefficients = size_module.read_pelgrom(arguments.pelgrom)
    return size_module.size(design, choices, nfet, pfet, passives, coefficients, arguments.pelgrom, arguments.spec)


INPUT_OPTIONS = ("converter", "tuning", "passives", "nfet", "pfet", "noise_nfet", "noise_pfet", "vco_noise",
                 "pelgrom", "spec")


def write_parameters(arguments, sizes):
    out = Path(arguments.out).resolve()
    for option in INPUT_OPTIONS:
        if Path(getattr(arguments, option)).resolve() == out:
            raise InputError(f"{arguments.out}: is the {option.replace('_', '-')} input; choose another --out")
    text = size_module.render(sizes, (arguments.converter, arguments.tuning))
    changed = size_module.write_atomically(arguments.out, text)
    return f"{'wrote' if changed else 'unchanged:'} {arguments.out}"


def sized_from(arguments):
    """Budget, loop and sizes of a converter file, with the parameter file written."""
    choices = load_size_choices(arguments.converter)
    converter, result, design = loop_from(arguments)
    sizes = sizes_from(arguments, design, choices)
    return converter, result, design, sizes, write_parameters(arguments, sizes)


def run_size(arguments):
    _, _, _, sizes, written = sized_from(arguments)
    if arguments.json:
        return json.dumps(dict(size_module.as_dict(sizes), parameter_file=str(arguments.out)), indent=2)
    sources = (arguments.converter, arguments.tuning)
    return "\n".join(size_module.report_lines(sizes, sources) + ["", written])


def run_design(arguments):
    converter, result, design, sizes, written = sized_from(arguments)
    if arguments.json:
        return json.dumps({
            "budget": json.loads(budget_json(arguments.converter, converter, result)),
            "loop": loop_design.as_dict(design),
            "size": size_module.as_dict(sizes),
            "parameter_file": str(arguments.out),
        }, indent=2)
    sources = (arguments.converter, arguments.tuning)
    return "\n\n".join([
        budget_table(arguments.converter, converter, result),
        "\n".join(loop_design.report_lines(design, sources)),
        "\n".join(size_module.report_lines(sizes, sources) + ["", written]),
    ])


def add_size_options(command):
    command.add_argument("converter", help="converter file with [loop], [noise] and [size] tables")
    command.add_argument("--out", default="design/pll_params.tcl", help="parameter file to write")
    command.add_argument("--tuning", default="data/vco_tuning_extracted.csv", help="VCO tuning table")
    command.add_argument("--passives", default="data/passives.csv", help="resistor and MIM table")
    command.add_argument("--nfet", default="data/mos_nfet_01v8.csv", help="nfet table")
    command.add_argument("--pfet", default="data/mos_pfet_01v8.csv", help="pfet table")
    command.add_argument("--noise-nfet", default="data/mos_noise_nfet_01v8.csv", help="nfet noise table")
    command.add_argument("--noise-pfet", default="data/mos_noise_pfet_01v8.csv", help="pfet noise table")
    command.add_argument("--vco-noise", default="data/vco_noise.csv", help="VCO control-path and ring noise table")
    command.add_argument("--pelgrom", default="data/pelgrom_fit.csv", help="Pelgrom coefficients")
    command.add_argument("--spec", default="signoff/pll.limits.toml", help="corners and limits")
    command.add_argument("--json", action="store_true", help="print JSON instead of the tables")


def parser():
    top = Parser(prog="mach-skew", description="Sizes the sampling-clock PLL of a time-interleaved ADC.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)
    budget = commands.add_parser("budget", help="back-off, skew, gain and offset budgets of the converter")
    budget.add_argument("converter", help="converter file, for example design/converter.toml")
    budget.add_argument("--json", action="store_true", help="print JSON instead of the table")
    budget.set_defaults(run=run_budget)

    loop = commands.add_parser("loop", help="pump current, filter and the loop's figures at every corner")
    loop.add_argument("converter", help="converter file with [loop] and [noise] tables")
    loop.add_argument("--tuning", default="data/vco_tuning_extracted.csv", help="VCO tuning table")
    loop.add_argument("--passives", default="data/passives.csv", help="resistor and MIM table")
    loop.add_argument("--nfet", default="data/mos_nfet_01v8.csv", help="nfet table, for the bias")
    loop.add_argument("--noise-nfet", default="data/mos_noise_nfet_01v8.csv", help="nfet noise table")
    loop.add_argument("--noise-pfet", default="data/mos_noise_pfet_01v8.csv", help="pfet noise table")
    loop.add_argument("--vco-noise", default="data/vco_noise.csv", help="VCO control-path and ring noise table")
    loop.add_argument("--spec", default="signoff/pll.limits.toml", help="corners and limits")
    loop.add_argument("--json", action="store_true", help="print JSON instead of the tables")
    loop.set_defaults(run=run_loop)

    size = commands.add_parser("size", help="bias, pump mirror and loop filter sizes, written to the parameter file")
    add_size_options(size)
    size.set_defaults(run=run_size)

    design = commands.add_parser("design", help="budget, loop and size in one run, written to the parameter file")
    add_size_options(design)
    design.set_defaults(run=run_design)

    characterise.register(commands)
    return top


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        output = arguments.run(arguments)
    except InputError as error:
        print(f"mach-skew: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("mach-skew: interrupted; the table under way was not written", file=sys.stderr)
        return 130
    try:
        sys.stdout.write(output + "\n")
        sys.stdout.flush()
    except OSError as error:
        # Point stdout at /dev/null, or the interpreter's own flush at exit prints a traceback.
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        print(f"mach-skew: cannot write the output ({error.strerror or error})", file=sys.stderr)
        return 2
    return 0
