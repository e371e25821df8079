# mach-skew

mach-skew sizes the sampling-clock PLL of a four-slice time-interleaved ADC on SKY130 at 1.8 V. It starts from the converter's own budgets (Gaussian back-off, skew as a multiplicative error, gain and offset) with the method of "Practical Considerations for Application Specific Time Interleaved ADCs", turns them into loop values and transistor sizes, and proves the method on a charge-pump PLL that it sizes, draws, lays out and signs off. The design notes are in doc/ and the open items are in signoff/pending.

The cells drawn so far are the ring VCO (doc/vco.rst), the bias (doc/bias.rst), the charge pump (doc/cp.rst), the loop filter (doc/lpf.rst), the phase-frequency detector (doc/pfd.rst), the divide-by-16 (doc/div16.rst) and the phase generator (its sizing in doc/size.rst, "Phase path", and case 5 of doc/design_review.rst); each has an xschem schematic and a Magic layout script that read their sizes from design/pll_params.tcl. The top level is listed in signoff/pending until it is built.

`mach-skew budget` turns the converter of design/converter.toml into its back-off, skew, gain and offset budgets and splits the skew budget between static skew, the periodic error at f_ref and random jitter (doc/budget.rst). `mach-skew characterise` sweeps the kit's devices and the VCO in ngspice into the tables of data/, including the VCO's control-path and ring-stage noise (doc/characterise.rst). `mach-skew loop` turns the budget and those tables into the pump current and loop filter, with crossover, margins, noise shares, lock time, static error and spur at every corner of the specification (doc/loop.rst), and `mach-skew size` turns the loop into device sizes, among them the phase generator's retiming flops and buffers for the skew budget, and writes the parameter file (doc/size.rst). `mach-skew design` runs all three, and `make params` runs it on design/converter.toml:

    mach-skew budget design/converter.toml          # a table
    mach-skew budget design/converter.toml --json   # the same figures as JSON
    make data                                       # mach-skew characterise, after make extract
    mach-skew loop design/converter.toml            # reads data/ and signoff/pll.limits.toml
    mach-skew size design/converter.toml            # the sizes, written to design/pll_params.tcl
    make params                                     # mach-skew design: budget, loop and sizes in one go

## Set-up

    python3 -m venv .venv
    .venv/bin/pip install -r requirements.txt
    .venv/bin/pip install --no-deps --no-build-isolation -e .
    make          # netlists, layouts and sign-off of every cell
    make test     # the tests, then sign-off; this is what CI runs

numpy 2.4.6 and scipy 1.17.1 are the newest releases that the package registry serves for Python 3.11, the Python of this machine. The tests run pytest from the project's root, so they and signoff's planted faults use the mach_skew folder of the tree that they run in.

`make lock` copies the locked specification from ../shared/lock into the project (developers only, CI never reads it).

## Tools

| Tool | Used for |
|---|---|
| xschem | batch netlists of the schematics in xschem/ |
| Magic | layouts from the scripts in layout/, with the kit's device generators |
| ngspice | the benches in benches/ |
| Netgen and KLayout | run by signoff for LVS and DRC |
| signoff | the project's sign-off: DRC, LVS, extraction, LEF and the specification table over corners |
| Python 3.11 | the mach-skew tool, bench post scripts and their tests |
| numpy, scipy, sympy, jinja2, spicelib | mach-skew's dependencies, pinned in pyproject.toml and, with pytest, pytest-xdist (the tests run spread over the cores) and their own dependencies, in requirements.txt; .ci/run installs them and mach-skew into .venv |
| sky130A | the process kit, in $PDK_ROOT |

`signoff` is a tool that the project needs and does not contain. Its configuration is signoff/pll.toml, which includes signoff/pll.limits.toml, an exact copy of the locked specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| mach_skew/ | the tool, installed as the command `mach-skew` |
| design/ | the converter file design/converter.toml, and the parameter file design/pll_params.tcl that schematics and layouts read |
| xschem/ | schematics and symbols |
| layout/ | Magic scripts that draw each cell |
| benches/ | ngspice benches and their post scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |
| tests/ | pytest tests of the tool and the project's own scripts; tests/cases/ holds their input files and tests/faults/ the planted faults |
